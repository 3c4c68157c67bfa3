v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -360 0 0 {name=p1 lab=vdda}
C {iopin.sym} -800 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=fast_hv}
C {ipin.sym} -800 -300 0 0 {name=p4 lab=chop_hv}
C {ipin.sym} -800 -280 0 0 {name=p5 lab=chop_hv_b}
C {ipin.sym} -800 -260 0 0 {name=p6 lab=iref_op}
C {ipin.sym} -800 -240 0 0 {name=p7 lab=inp}
C {ipin.sym} -800 -220 0 0 {name=p8 lab=inn}
C {opin.sym} -800 -200 0 0 {name=p9 lab=out}
C {devices/hv_pmos.sym} 0 0 0 0 {name=M1a w=111.6u l=0.55u ng=12 as=23.994p ad=21.204p ps=135.36u pd=116.16u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=tail}
T {input pair, gate area for offset\nfast: if 1.67, gm/ID 19.4 /V\nlowpower: if 0.129, gm/ID 24.8 /V} 60 20 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 300 0 0 0 {name=M1b w=111.6u l=0.55u ng=12 as=23.994p ad=21.204p ps=135.36u pd=116.16u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=d1b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=g1b}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=tail}
T {input pair, gate area for offset\nfast: if 1.67, gm/ID 19.4 /V\nlowpower: if 0.129, gm/ID 24.8 /V} 360 20 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 0 200 0 0 {name=M3a w=35.2u l=1.8u ng=4 as=9.328p ad=6.688p ps=54.92u pd=36.72u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=d1a}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=mg}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {mirror, inversion equal to M2\nfast: if 7.41, gm/ID 14.7 /V\nlowpower: if 0.57, gm/ID 25.5 /V} 60 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 300 200 0 0 {name=M3b w=35.2u l=1.8u ng=4 as=9.328p ad=6.688p ps=54.92u pd=36.72u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=d1b}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=mg}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {mirror, inversion equal to M2\nfast: if 7.41, gm/ID 14.7 /V\nlowpower: if 0.57, gm/ID 25.5 /V} 360 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 700 200 0 0 {name=M2 w=157.6u l=0.85u ng=16 as=32.899p ad=29.944p ps=183.98u pd=163.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=out}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
T {second stage, gm for the second pole, gate voltage of the mirror in fast mode\nfast: if 4.85, gm/ID 16.9 /V\nlowpower: if 0.248, gm/ID 27.2 /V} 760 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 900 200 0 0 {name=M2S w=80u l=0.85u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=g2s}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=vss}
T {second-stage segment, low power only, gate voltage of the mirror\nlowpower: if 0.248, gm/ID 27.2 /V} 960 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 900 400 0 0 {name=MSW w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 880 400 0 0 {name=l26 lab=fast_b}
C {lab_pin.sym} 920 430 0 1 {name=l27 lab=g2s}
C {lab_pin.sym} 920 400 0 1 {name=l28 lab=vss}
T {segment gate switch, no DC current, 2 um for the spacing of the drawn tracks} 960 420 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 900 600 0 0 {name=MSP w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l29 lab=g2s}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=fast_hv}
C {lab_pin.sym} 920 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l32 lab=vss}
T {segment off in fast mode, 2 um for the spacing of the drawn tracks} 960 620 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} -700 -400 0 0 {name=MIP w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -430 0 1 {name=l33 lab=fast_b}
C {lab_pin.sym} -720 -400 0 0 {name=l34 lab=fast_hv}
C {lab_pin.sym} -680 -370 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} -680 -400 0 1 {name=l36 lab=vdda}
T {mode inverter, 2 um for the spacing of the drawn tracks} -640 -380 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} -700 -600 0 0 {name=MIN w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -630 0 1 {name=l37 lab=fast_b}
C {lab_pin.sym} -720 -600 0 0 {name=l38 lab=fast_hv}
C {lab_pin.sym} -680 -570 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -680 -600 0 1 {name=l40 lab=vss}
T {mode inverter, 2 um for the spacing of the drawn tracks} -640 -580 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 700 -200 0 0 {name=M4 w=152.6u l=4.35u ng=14 as=32.264p ad=28.994p ps=180.32u pd=157.92u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l41 lab=out}
C {lab_pin.sym} 680 -200 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 720 -170 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l44 lab=vdda}
T {second-stage source\nfast: if 73, gm/ID 5.26 /V\nlowpower: if 5.62, gm/ID 14.2 /V} 760 -180 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 150 -200 0 0 {name=M5 w=43.6u l=4.35u ng=4 as=11.554p ad=8.284p ps=67.52u pd=45.12u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 130 -200 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 170 -170 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 170 -200 0 1 {name=l48 lab=vdda}
T {tail, 4 units\nfast: if 73, gm/ID 5.26 /V\nlowpower: if 5.62, gm/ID 14.2 /V} 210 -180 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} -400 -200 0 0 {name=MB3 w=10.9u l=4.35u ng=1 as=3.706p ad=3.706p ps=22.48u pd=22.48u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l49 lab=pb}
C {lab_pin.sym} -420 -200 0 0 {name=l50 lab=pb}
C {lab_pin.sym} -380 -170 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} -380 -200 0 1 {name=l52 lab=vdda}
T {bias diode, 1 unit\nfast: if 73, gm/ID 5.26 /V\nlowpower: if 5.62, gm/ID 14.2 /V} -340 -180 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} -700 200 0 0 {name=MB1 w=33.6u l=4u ng=8 as=7.644p ad=6.384p ps=45.64u pd=36.64u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 170 0 1 {name=l53 lab=iref_op}
C {lab_pin.sym} -720 200 0 0 {name=l54 lab=iref_op}
C {lab_pin.sym} -680 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -680 200 0 1 {name=l56 lab=vss}
T {reference diode, 8 units at inversion 2 with L 4 um\nfast: if 2.01, gm/ID 20.9 /V\nlowpower: if 2.01, gm/ID 20.9 /V} -640 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} -400 200 0 0 {name=MB2 w=12.6u l=4u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l57 lab=pb}
C {lab_pin.sym} -420 200 0 0 {name=l58 lab=iref_op}
C {lab_pin.sym} -380 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l60 lab=vss}
T {bias mirror, both modes, 3 units give a quarter of the low-power tail\nfast: if 2.01, gm/ID 20.9 /V\nlowpower: if 2.01, gm/ID 20.9 /V} -340 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} -200 200 0 0 {name=MB2F w=151.2u l=4u ng=36 as=29.988p ad=28.728p ps=173.88u pd=164.88u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l61 lab=pb}
C {lab_pin.sym} -220 200 0 0 {name=l62 lab=iref_op}
C {lab_pin.sym} -180 230 0 1 {name=l63 lab=nf}
C {lab_pin.sym} -180 200 0 1 {name=l64 lab=vss}
T {bias mirror, fast mode only, 36 units that with MB2 give a quarter of the fast tail\nfast: if 2.01, gm/ID 20.9 /V} -140 220 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} -200 400 0 0 {name=MSF w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l65 lab=nf}
C {lab_pin.sym} -220 400 0 0 {name=l66 lab=fast_hv}
C {lab_pin.sym} -180 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -180 400 0 1 {name=l68 lab=vss}
T {fast-mode switch at the source, full gate drive} -140 420 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 0 -400 0 0 {name=MCAN w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l69 lab=inn}
C {lab_pin.sym} -20 -400 0 0 {name=l70 lab=chop_hv}
C {lab_pin.sym} 20 -370 0 1 {name=l71 lab=g1a}
C {lab_pin.sym} 20 -400 0 1 {name=l72 lab=inp}
T {input chopper, well at vcm, width capped by leakage on vg} 60 -380 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 300 -400 0 0 {name=MCBP w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l73 lab=inp}
C {lab_pin.sym} 280 -400 0 0 {name=l74 lab=chop_hv}
C {lab_pin.sym} 320 -370 0 1 {name=l75 lab=g1b}
C {lab_pin.sym} 320 -400 0 1 {name=l76 lab=inp}
T {input chopper, well at vcm, as MCAN so both pair gates see the same switch} 360 -380 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 0 -600 0 0 {name=MCAP w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l77 lab=inp}
C {lab_pin.sym} -20 -600 0 0 {name=l78 lab=chop_hv_b}
C {lab_pin.sym} 20 -570 0 1 {name=l79 lab=g1a}
C {lab_pin.sym} 20 -600 0 1 {name=l80 lab=inp}
T {input chopper, swapped state, as MCAN so both pair gates see the same switch} 60 -580 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 300 -600 0 0 {name=MCBN w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l81 lab=inn}
C {lab_pin.sym} 280 -600 0 0 {name=l82 lab=chop_hv_b}
C {lab_pin.sym} 320 -570 0 1 {name=l83 lab=g1b}
C {lab_pin.sym} 320 -600 0 1 {name=l84 lab=inp}
T {input chopper, swapped state, width capped by leakage on vg} 360 -580 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 0 400 0 0 {name=MCAD w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l85 lab=d1a}
C {lab_pin.sym} -20 400 0 0 {name=l86 lab=chop_hv_b}
C {lab_pin.sym} 20 430 0 1 {name=l87 lab=mg}
C {lab_pin.sym} 20 400 0 1 {name=l88 lab=vss}
T {mirror chopper, M3a as diode, 8 um, the sizing's limit, as its Ron costs phase} 60 420 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 300 400 0 0 {name=MCBX w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l89 lab=d1b}
C {lab_pin.sym} 280 400 0 0 {name=l90 lab=chop_hv_b}
C {lab_pin.sym} 320 430 0 1 {name=l91 lab=x1}
C {lab_pin.sym} 320 400 0 1 {name=l92 lab=vss}
T {mirror chopper, M1b drives M2, 8 um, the sizing's limit, as its Ron costs phase} 360 420 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 0 600 0 0 {name=MCBD w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l93 lab=d1b}
C {lab_pin.sym} -20 600 0 0 {name=l94 lab=chop_hv}
C {lab_pin.sym} 20 630 0 1 {name=l95 lab=mg}
C {lab_pin.sym} 20 600 0 1 {name=l96 lab=vss}
T {mirror chopper, swapped state, M3b as diode, 8 um, the sizing's limit, as its Ron costs phase} 60 620 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 300 600 0 0 {name=MCAX w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l97 lab=d1a}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=chop_hv}
C {lab_pin.sym} 320 630 0 1 {name=l99 lab=x1}
C {lab_pin.sym} 320 600 0 1 {name=l100 lab=vss}
T {mirror chopper, swapped state, M1a drives M2, 8 um, the sizing's limit, as its Ron costs phase} 360 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rz w=0.5e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l101 lab=x1}
C {lab_pin.sym} 1200 30 0 0 {name=l102 lab=nc}
T {zero moved off the RHP in fast mode\n1.784 kOhm} 1240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=Cc[24:0] model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l103 lab=nc}
C {lab_pin.sym} 1200 230 0 0 {name=l104 lab=out}
T {Miller capacitor, 25 units, 2.432 pF} 1240 200 0 0 0.2 0.2 {}
