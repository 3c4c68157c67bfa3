v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vcm}
C {iopin.sym} 0 60 0 0 {name=p3 lab=vbe_hi}
C {iopin.sym} 0 90 0 0 {name=p4 lab=vbe_lo}
C {iopin.sym} 0 120 0 0 {name=p5 lab=gnd_bjt}
C {iopin.sym} 0 150 0 0 {name=p6 lab=vg}
C {iopin.sym} 0 180 0 0 {name=p7 lab=vint}
C {ipin.sym} 0 210 0 0 {name=p8 lab=v_top_gnd}
C {ipin.sym} 0 240 0 0 {name=p9 lab=v_top_hi}
C {ipin.sym} 0 270 0 0 {name=p10 lab=v_bot_cm_b}
C {ipin.sym} 0 300 0 0 {name=p11 lab=v_bot_vg_b}
C {ipin.sym} 0 330 0 0 {name=p12 lab=p_top_hi}
C {ipin.sym} 0 360 0 0 {name=p13 lab=p_top_lo}
C {ipin.sym} 0 390 0 0 {name=p14 lab=p_bot_cm_b}
C {ipin.sym} 0 420 0 0 {name=p15 lab=p_bot_vg_b}
C {ipin.sym} 0 450 0 0 {name=p16 lab=rst_b}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CV0 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=vbe_bot}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=vbe_top}
T {C_vbe unit, MINUS to the driven side, 8.1 um for about 100 fF} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CV1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l3 lab=vbe_bot}
C {lab_pin.sym} 200 230 0 1 {name=l4 lab=vbe_top}
T {as CV0, equal units set alpha} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CP0 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l5 lab=ptat_bot}
C {lab_pin.sym} 200 430 0 1 {name=l6 lab=ptat_top}
T {C_ptat unit, MINUS to the driven side, 14 units for alpha 7 from front_end_curvature} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CP1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l7 lab=ptat_bot}
C {lab_pin.sym} 200 630 0 1 {name=l8 lab=ptat_top}
T {as CP0, equal units set alpha} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CP2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l9 lab=ptat_bot}
C {lab_pin.sym} 200 830 0 1 {name=l10 lab=ptat_top}
T {as CP0, equal units set alpha} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CP3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l11 lab=ptat_bot}
C {lab_pin.sym} 200 1030 0 1 {name=l12 lab=ptat_top}
T {as CP0, equal units set alpha} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CP4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l13 lab=ptat_bot}
C {lab_pin.sym} 200 1230 0 1 {name=l14 lab=ptat_top}
T {as CP0, equal units set alpha} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CP5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l15 lab=ptat_bot}
C {lab_pin.sym} 200 1430 0 1 {name=l16 lab=ptat_top}
T {as CP0, equal units set alpha} 260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CP6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l17 lab=ptat_bot}
C {lab_pin.sym} 200 1630 0 1 {name=l18 lab=ptat_top}
T {as CP0, equal units set alpha} 260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CP7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l19 lab=ptat_bot}
C {lab_pin.sym} 200 1830 0 1 {name=l20 lab=ptat_top}
T {as CP0, equal units set alpha} 260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=CP8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 1 {name=l21 lab=ptat_bot}
C {lab_pin.sym} 200 2030 0 1 {name=l22 lab=ptat_top}
T {as CP0, equal units set alpha} 260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CP9 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 1 {name=l23 lab=ptat_bot}
C {lab_pin.sym} 200 2230 0 1 {name=l24 lab=ptat_top}
T {as CP0, equal units set alpha} 260 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CP10 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=ptat_bot}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=ptat_top}
T {as CP0, equal units set alpha} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CP11 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=ptat_bot}
C {lab_pin.sym} 620 230 0 1 {name=l28 lab=ptat_top}
T {as CP0, equal units set alpha} 680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 400 0 0 {name=CP12 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=ptat_bot}
C {lab_pin.sym} 620 430 0 1 {name=l30 lab=ptat_top}
T {as CP0, equal units set alpha} 680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 600 0 0 {name=CP13 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l31 lab=ptat_bot}
C {lab_pin.sym} 620 630 0 1 {name=l32 lab=ptat_top}
T {as CP0, equal units set alpha} 680 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 800 0 0 {name=CI0 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l33 lab=vg}
C {lab_pin.sym} 620 830 0 1 {name=l34 lab=vint}
T {C_int unit, MINUS to vint, 16 units keep the dead zone under one count} 680 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1000 0 0 {name=CI1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l35 lab=vg}
C {lab_pin.sym} 620 1030 0 1 {name=l36 lab=vint}
T {as CI0} 680 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1200 0 0 {name=CI2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l37 lab=vg}
C {lab_pin.sym} 620 1230 0 1 {name=l38 lab=vint}
T {as CI0} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1400 0 0 {name=CI3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l39 lab=vg}
C {lab_pin.sym} 620 1430 0 1 {name=l40 lab=vint}
T {as CI0} 680 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1600 0 0 {name=CI4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l41 lab=vg}
C {lab_pin.sym} 620 1630 0 1 {name=l42 lab=vint}
T {as CI0} 680 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1800 0 0 {name=CI5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l43 lab=vg}
C {lab_pin.sym} 620 1830 0 1 {name=l44 lab=vint}
T {as CI0} 680 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2000 0 0 {name=CI6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l45 lab=vg}
C {lab_pin.sym} 620 2030 0 1 {name=l46 lab=vint}
T {as CI0} 680 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2200 0 0 {name=CI7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 620 2230 0 1 {name=l48 lab=vint}
T {as CI0} 680 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CI8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l49 lab=vg}
C {lab_pin.sym} 1040 30 0 1 {name=l50 lab=vint}
T {as CI0} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CI9 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l51 lab=vg}
C {lab_pin.sym} 1040 230 0 1 {name=l52 lab=vint}
T {as CI0} 1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CI10 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l53 lab=vg}
C {lab_pin.sym} 1040 430 0 1 {name=l54 lab=vint}
T {as CI0} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CI11 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l55 lab=vg}
C {lab_pin.sym} 1040 630 0 1 {name=l56 lab=vint}
T {as CI0} 1100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CI12 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l57 lab=vg}
C {lab_pin.sym} 1040 830 0 1 {name=l58 lab=vint}
T {as CI0} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CI13 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l59 lab=vg}
C {lab_pin.sym} 1040 1030 0 1 {name=l60 lab=vint}
T {as CI0} 1100 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CI14 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l61 lab=vg}
C {lab_pin.sym} 1040 1230 0 1 {name=l62 lab=vint}
T {as CI0} 1100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CI15 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l63 lab=vg}
C {lab_pin.sym} 1040 1430 0 1 {name=l64 lab=vint}
T {as CI0} 1100 1440 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 1600 0 0 {name=MVTG w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l65 lab=vbe_top}
C {lab_pin.sym} 1020 1600 0 0 {name=l66 lab=v_top_gnd}
C {lab_pin.sym} 1060 1630 0 1 {name=l67 lab=gnd_bjt}
C {lab_pin.sym} 1060 1600 0 1 {name=l68 lab=vss}
T {Ron 2k into 0.2 pF, 0.4 ns} 1130 1640 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 1800 0 0 {name=MVTH w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l69 lab=vbe_top}
C {lab_pin.sym} 1020 1800 0 0 {name=l70 lab=v_top_hi}
C {lab_pin.sym} 1060 1830 0 1 {name=l71 lab=vbe_hi}
C {lab_pin.sym} 1060 1800 0 1 {name=l72 lab=vss}
T {Ron 2k into 0.2 pF, 0.4 ns} 1130 1840 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 2000 0 0 {name=MPTH w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l73 lab=ptat_top}
C {lab_pin.sym} 1020 2000 0 0 {name=l74 lab=p_top_hi}
C {lab_pin.sym} 1060 2030 0 1 {name=l75 lab=vbe_hi}
C {lab_pin.sym} 1060 2000 0 1 {name=l76 lab=vss}
T {Ron 1k, small beside 3.3k of the 8 uA node} 1130 2040 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 2200 0 0 {name=MPTL w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l77 lab=ptat_top}
C {lab_pin.sym} 1020 2200 0 0 {name=l78 lab=p_top_lo}
C {lab_pin.sym} 1060 2230 0 1 {name=l79 lab=vbe_lo}
C {lab_pin.sym} 1060 2200 0 1 {name=l80 lab=vss}
T {Ron 1k in series with 26k of vbe_lo} 1130 2240 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1460 0 0 0 {name=MVBC w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l81 lab=vbe_bot}
C {lab_pin.sym} 1440 0 0 0 {name=l82 lab=v_bot_cm_b}
C {lab_pin.sym} 1480 30 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 1480 0 0 1 {name=l84 lab=vcm}
T {as MVBV, so their charges cancel} 1550 40 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1460 200 0 0 {name=MVBV w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l85 lab=vbe_bot}
C {lab_pin.sym} 1440 200 0 0 {name=l86 lab=v_bot_vg_b}
C {lab_pin.sym} 1480 230 0 1 {name=l87 lab=vg}
C {lab_pin.sym} 1480 200 0 1 {name=l88 lab=vcm}
T {Ron 18k at slow_cold into 0.2 pF, 4 ns; its width leaks into vg} 1550 240 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1460 400 0 0 {name=MPBC w=4u l=0.45u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l89 lab=ptat_bot}
C {lab_pin.sym} 1440 400 0 0 {name=l90 lab=p_bot_cm_b}
C {lab_pin.sym} 1480 430 0 1 {name=l91 lab=vcm}
C {lab_pin.sym} 1480 400 0 1 {name=l92 lab=vcm}
T {as MPBV, so their charges cancel} 1550 440 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1460 600 0 0 {name=MPBV w=4u l=0.45u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l93 lab=ptat_bot}
C {lab_pin.sym} 1440 600 0 0 {name=l94 lab=p_bot_vg_b}
C {lab_pin.sym} 1480 630 0 1 {name=l95 lab=vg}
C {lab_pin.sym} 1480 600 0 1 {name=l96 lab=vcm}
T {Ron 4.6k at slow_cold, in series with 26k of vbe_lo; its width leaks into vg} 1550 640 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1460 800 0 0 {name=MRST w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l97 lab=vint}
C {lab_pin.sym} 1440 800 0 0 {name=l98 lab=rst_b}
C {lab_pin.sym} 1480 830 0 1 {name=l99 lab=vg}
C {lab_pin.sym} 1480 800 0 1 {name=l100 lab=vcm}
T {clears C_int in 30 ns, reset lasts 4 cycles} 1550 840 0 0 0.2 0.2 {}
