v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 0 -160 0 0 0.4 0.4 {}
T {START-UP AND FLAG} 2100 -1400 0 0 0.4 0.4 {}
T {VCM} 1200 -160 0 0 0.4 0.4 {}
T {WIRE LOADS} 0 1140 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vss}
C {opin.sym} -400 90 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 120 0 0 {name=p5 lab=iref_op}
C {opin.sym} -400 150 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 180 0 0 {name=p7 lab=bias_ok_hv}
C {devices/hv_pmos.sym} 0 0 0 0 {name=MP2 w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {core branch at a quarter unit (W/L 1/32)
to save 1.5 uA, 1 um wide like the
units it sets} 40 40 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 300 0 0 0 {name=MP1 w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {matched to MP2, 32 um2 each:
moves the unit current 0.6%} 340 40 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 600 0 0 0 {name=MPS w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {unit source, NMOS bias
for the follower sink} 640 40 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 900 0 0 0 {name=MPR w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=iref_op}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {unit source, op-amp bias} 940 40 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 1200 0 0 0 {name=MPV w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vgr}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
T {unit source, vcm reference} 1240 40 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 0 300 0 0 {name=MN2 w=36u l=18u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=e2r}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
T {matched pair in weak inversion, 648 um2
each: its offset moves the unit current
0.5% against 5.7% at 8 um2} 40 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 300 300 0 0 {name=MN1 w=36u l=18u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=e1}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
T {matched to MN2} 340 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 600 300 0 0 {name=MND w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=x}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=x}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vss}
T {mirror unit, long L} 640 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 1200 300 0 0 {name=MNR w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=vgr}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=vgr}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=vr}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {replica of one follower
device, cancels its VGS} 1240 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 1500 300 0 0 {name=MNF[2:0] w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=vgr}
C {lab_pin.sym} 1520 330 0 1 {name=l43 lab=vcm}
C {lab_pin.sym} 1520 300 0 1 {name=l44 lab=vss}
T {follower, wide for weak
inversion gm at 3 units} 1540 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 1800 300 0 0 {name=MNB[2:0] w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=vcm}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1820 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l48 lab=vss}
T {follower sink, 3 units} 1840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 600 0 0 {name=R1 w=0.5e-6 l=302.1e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=e2r}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=e2}
T {dVBE/R gives 0.24 uA at 25 C and the units
0.97 uA, which holds the op-amp's bias at
slow_cold, where its GBW floor binds} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1220 600 0 0 {name=RV w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=13 m=1}
C {lab_pin.sym} 1220 570 0 1 {name=l51 lab=vr}
C {lab_pin.sym} 1220 630 0 1 {name=l52 lab=ve}
T {PTAT part of vcm, ratioed
to R1} 1260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1520 600 0 0 {name=CG model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l53 lab=vgr}
C {lab_pin.sym} 1520 630 0 1 {name=l54 lab=vss}
T {holds the follower gate
against its Cgs} 1560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1820 630 0 1 {name=l56 lab=vss}
T {2 pF, a larger value
recovers slower} 1860 640 0 0 0.15 0.15 {}
C {devices/npn13G2.sym} 0 900 0 0 {name=Q2[95:0] model=npn13G2 spiceprefix=X Nx=1 selft=0}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=e2}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=e2}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=vss}
T {96 instances, 16 times Q1 for
71.2 mV of dVBE} 40 940 0 0 0.15 0.15 {}
C {devices/npn13G2.sym} 300 900 0 0 {name=Q1[5:0] model=npn13G2 spiceprefix=X Nx=1 selft=0}
C {lab_pin.sym} 320 870 0 1 {name=l61 lab=e1}
C {lab_pin.sym} 280 900 0 0 {name=l62 lab=e1}
C {lab_pin.sym} 320 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l64 lab=vss}
T {6 instances, each with its own emitter
area draw: the draw moves the unit current
1.8% against 4.5% with one} 340 940 0 0 0.15 0.15 {}
C {devices/npn13G2.sym} 1200 900 0 0 {name=QV model=npn13G2 spiceprefix=X Nx=1 selft=0}
C {lab_pin.sym} 1220 870 0 1 {name=l65 lab=ve}
C {lab_pin.sym} 1180 900 0 0 {name=l66 lab=ve}
C {lab_pin.sym} 1220 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l68 lab=vss}
T {VBE part of vcm} 1240 940 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 2400 300 0 0 {name=MPI w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l89 lab=okb}
C {lab_pin.sym} 2380 300 0 0 {name=l90 lab=z}
C {lab_pin.sym} 2420 330 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 2420 300 0 1 {name=l92 lab=vdda}
T {minimum inverter, okb is high
while the flag is low} 2440 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 2400 600 0 0 {name=MNI w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=okb}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=z}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l125 lab=pbias}
C {lab_pin.sym} 0 1330 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l127 lab=n1}
C {lab_pin.sym} 200 1330 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l129 lab=e1}
C {lab_pin.sym} 400 1330 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l131 lab=e2}
C {lab_pin.sym} 600 1330 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l133 lab=e2r}
C {lab_pin.sym} 800 1330 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l135 lab=x}
C {lab_pin.sym} 1000 1330 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l137 lab=y}
C {lab_pin.sym} 1200 1330 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1300 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 1 {name=l139 lab=vgr}
C {lab_pin.sym} 1400 1330 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l141 lab=vr}
C {lab_pin.sym} 1600 1330 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 1 {name=l143 lab=ve}
C {lab_pin.sym} 1800 1330 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1300 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 1 {name=l145 lab=vcm}
C {lab_pin.sym} 2000 1330 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 1300 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 1270 0 1 {name=l147 lab=iref_op}
C {lab_pin.sym} 2200 1330 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1300 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 1 {name=l149 lab=okb}
C {lab_pin.sym} 2400 1330 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1300 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1270 0 1 {name=l155 lab=bias_ok_hv}
C {lab_pin.sym} 3000 1330 0 1 {name=l156 lab=vss}
C {devices/hv_pmos.sym} 900 600 0 0 {name=MPK w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l200 lab=y}
C {lab_pin.sym} 880 600 0 0 {name=l201 lab=pbias}
C {lab_pin.sym} 920 630 0 1 {name=l202 lab=vdda}
C {lab_pin.sym} 920 600 0 1 {name=l203 lab=vdda}
T {unit source against the weak
pull-down starts the core} 940 640 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 2100 300 0 0 {name=MPJ w=0.45u l=2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l204 lab=n1}
C {lab_pin.sym} 2080 300 0 0 {name=l205 lab=y}
C {lab_pin.sym} 2120 330 0 1 {name=l206 lab=vdda}
C {lab_pin.sym} 2120 300 0 1 {name=l207 lab=vdda}
T {start-up injector, L=2u
limits the kick} 2140 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 2100 -300 0 0 {name=MNW1 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l210 lab=y}
C {lab_pin.sym} 2080 -300 0 0 {name=l211 lab=vdda}
C {lab_pin.sym} 2120 -270 0 1 {name=l212 lab=w1}
C {lab_pin.sym} 2120 -300 0 1 {name=l213 lab=vss}
T {weak pull-down, ten in series give
about 0.35 uA, gate on vdda so the
core starts without vddd} 2140 -260 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 2400 -300 0 0 {name=MNW2 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l214 lab=w1}
C {lab_pin.sym} 2380 -300 0 0 {name=l215 lab=vdda}
C {lab_pin.sym} 2420 -270 0 1 {name=l216 lab=w2}
C {lab_pin.sym} 2420 -300 0 1 {name=l217 lab=vss}
C {devices/hv_nmos.sym} 2700 -300 0 0 {name=MNW3 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l218 lab=w2}
C {lab_pin.sym} 2680 -300 0 0 {name=l219 lab=vdda}
C {lab_pin.sym} 2720 -270 0 1 {name=l220 lab=w3}
C {lab_pin.sym} 2720 -300 0 1 {name=l221 lab=vss}
C {devices/hv_nmos.sym} 3000 -300 0 0 {name=MNW4 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l222 lab=w3}
C {lab_pin.sym} 2980 -300 0 0 {name=l223 lab=vdda}
C {lab_pin.sym} 3020 -270 0 1 {name=l224 lab=w4}
C {lab_pin.sym} 3020 -300 0 1 {name=l225 lab=vss}
C {devices/hv_nmos.sym} 3300 -300 0 0 {name=MNW5 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l226 lab=w4}
C {lab_pin.sym} 3280 -300 0 0 {name=l227 lab=vdda}
C {lab_pin.sym} 3320 -270 0 1 {name=l228 lab=w5}
C {lab_pin.sym} 3320 -300 0 1 {name=l229 lab=vss}
C {devices/hv_nmos.sym} 2100 -600 0 0 {name=MNW6 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l230 lab=w5}
C {lab_pin.sym} 2080 -600 0 0 {name=l231 lab=vdda}
C {lab_pin.sym} 2120 -570 0 1 {name=l232 lab=w6}
C {lab_pin.sym} 2120 -600 0 1 {name=l233 lab=vss}
C {devices/hv_nmos.sym} 2400 -600 0 0 {name=MNW7 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l234 lab=w6}
C {lab_pin.sym} 2380 -600 0 0 {name=l235 lab=vdda}
C {lab_pin.sym} 2420 -570 0 1 {name=l236 lab=w7}
C {lab_pin.sym} 2420 -600 0 1 {name=l237 lab=vss}
C {devices/hv_nmos.sym} 2700 -600 0 0 {name=MNW8 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=l238 lab=w7}
C {lab_pin.sym} 2680 -600 0 0 {name=l239 lab=vdda}
C {lab_pin.sym} 2720 -570 0 1 {name=l240 lab=w8}
C {lab_pin.sym} 2720 -600 0 1 {name=l241 lab=vss}
C {devices/hv_nmos.sym} 3000 -600 0 0 {name=MNW9 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l242 lab=w8}
C {lab_pin.sym} 2980 -600 0 0 {name=l243 lab=vdda}
C {lab_pin.sym} 3020 -570 0 1 {name=l244 lab=w9}
C {lab_pin.sym} 3020 -600 0 1 {name=l245 lab=vss}
C {devices/hv_nmos.sym} 3300 -600 0 0 {name=MNW10 w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l246 lab=w9}
C {lab_pin.sym} 3280 -600 0 0 {name=l247 lab=vdda}
C {lab_pin.sym} 3320 -570 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 3320 -600 0 1 {name=l249 lab=vss}
C {devices/hv_pmos.sym} 2400 -900 0 0 {name=MPZ w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 1 {name=l260 lab=z}
C {lab_pin.sym} 2380 -900 0 0 {name=l261 lab=pbias}
C {lab_pin.sym} 2420 -870 0 1 {name=l262 lab=vdda}
C {lab_pin.sym} 2420 -900 0 1 {name=l263 lab=vdda}
T {unit source, flag comparator} 2440 -860 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 2400 -1200 0 0 {name=MNZ w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1230 0 1 {name=l264 lab=z}
C {lab_pin.sym} 2380 -1200 0 0 {name=l265 lab=x}
C {lab_pin.sym} 2420 -1170 0 1 {name=l266 lab=zs}
C {lab_pin.sym} 2420 -1200 0 1 {name=l267 lab=vss}
T {Four times MND, degenerated by RZA: sinks more
than a unit at low current and less above the
threshold, which is about half the unit current at
every corner because RZA and R1 are both rppd.} 2440 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2720 -1200 0 0 {name=RZA w=0.5e-6 l=450e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -1230 0 1 {name=l270 lab=zs}
C {lab_pin.sym} 2720 -1170 0 1 {name=l271 lab=zh}
T {rising threshold 41 to 52% of the unit current} 2760 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3020 -1200 0 0 {name=RZB w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -1230 0 1 {name=l272 lab=zh}
C {lab_pin.sym} 3020 -1170 0 1 {name=l273 lab=vss}
T {hysteresis, falling threshold
24 to 31% with RZA} 3060 -1160 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 3300 -1200 0 0 {name=MNH w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -1230 0 1 {name=l274 lab=zh}
C {lab_pin.sym} 3280 -1200 0 0 {name=l275 lab=okb}
C {lab_pin.sym} 3320 -1170 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 3320 -1200 0 1 {name=l277 lab=vss}
T {shorts RZB while the flag is low} 3340 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -1200 0 0 {name=CZ model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1230 0 1 {name=l296 lab=z}
C {lab_pin.sym} 2100 -1170 0 1 {name=l297 lab=vss}
T {About 150 fF, more than the gates on x,
so z rises no faster than x and the flag
does not lead the sink at start-up} 2140 -1160 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 2700 -900 0 0 {name=MNY w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 1 {name=l278 lab=z}
C {lab_pin.sym} 2680 -900 0 0 {name=l279 lab=yb}
C {lab_pin.sym} 2720 -870 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 2720 -900 0 1 {name=l281 lab=vss}
T {Holds the flag low while the start-up
node reads no core current, where MPZ
and MNZ would both be off.} 2740 -860 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 3000 -900 0 0 {name=MPY w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 1 {name=l282 lab=yb}
C {lab_pin.sym} 2980 -900 0 0 {name=l283 lab=y}
C {lab_pin.sym} 3020 -870 0 1 {name=l284 lab=vdda}
C {lab_pin.sym} 3020 -900 0 1 {name=l285 lab=vdda}
T {minimum inverter} 3040 -860 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 3300 -900 0 0 {name=MNYI w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -930 0 1 {name=l286 lab=yb}
C {lab_pin.sym} 3280 -900 0 0 {name=l287 lab=y}
C {lab_pin.sym} 3320 -870 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 3320 -900 0 1 {name=l289 lab=vss}
C {devices/hv_pmos.sym} 2700 300 0 0 {name=MPO w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l117 lab=bias_ok_hv}
C {lab_pin.sym} 2680 300 0 0 {name=l118 lab=okb}
C {lab_pin.sym} 2720 330 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 2720 300 0 1 {name=l120 lab=vdda}
T {output inverter, drives the
switch driver's hold} 2740 340 0 0 0.15 0.15 {}
C {devices/hv_nmos.sym} 2700 600 0 0 {name=MNO w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l121 lab=bias_ok_hv}
C {lab_pin.sym} 2680 600 0 0 {name=l122 lab=okb}
C {lab_pin.sym} 2720 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2720 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 1300 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 1270 0 1 {name=l268 lab=z}
C {lab_pin.sym} 3200 1330 0 1 {name=l269 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 1300 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 1270 0 1 {name=l290 lab=zs}
C {lab_pin.sym} 3400 1330 0 1 {name=l291 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1300 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3600 1270 0 1 {name=l292 lab=zh}
C {lab_pin.sym} 3600 1330 0 1 {name=l293 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1300 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 1270 0 1 {name=l294 lab=yb}
C {lab_pin.sym} 3800 1330 0 1 {name=l295 lab=vss}
