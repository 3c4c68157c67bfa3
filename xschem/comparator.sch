v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vddd}
C {iopin.sym} 0 60 0 0 {name=p3 lab=vss}
C {ipin.sym} 0 90 0 0 {name=p4 lab=clk}
C {ipin.sym} 0 120 0 0 {name=p5 lab=inp}
C {ipin.sym} 0 150 0 0 {name=p6 lab=inn}
C {opin.sym} 0 180 0 0 {name=p7 lab=sel}
C {opin.sym} 0 210 0 0 {name=p8 lab=selb}
C {opin.sym} 0 240 0 0 {name=p9 lab=cmp}
C {devices/hv_nmos.sym} 200 0 0 0 {name=MTAIL w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {tail, 1 um keeps the clock load small} 290 40 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 200 200 0 0 {name=MINP w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
T {input pair, offset is harmless in the loop} 290 240 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 200 400 0 0 {name=MINN w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {input pair, as MINP} 290 440 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 200 600 0 0 {name=MLNP w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 220 630 0 1 {name=l15 lab=drain_p}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=vss}
T {latch, 1 um, its offset is harmless in the loop} 290 640 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 200 800 0 0 {name=MLNN w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} 180 800 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 220 830 0 1 {name=l19 lab=drain_n}
C {lab_pin.sym} 220 800 0 1 {name=l20 lab=vss}
T {latch, 1 um, its offset is harmless in the loop} 290 840 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 1000 0 0 {name=MLPP w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 180 1000 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 220 1030 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 220 1000 0 1 {name=l24 lab=vdda}
T {latch, 1 um, its offset is harmless in the loop} 290 1040 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 1200 0 0 {name=MLPN w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 180 1200 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 220 1230 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 220 1200 0 1 {name=l28 lab=vdda}
T {latch, 1 um, its offset is harmless in the loop} 290 1240 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 1400 0 0 {name=MRS_out_p w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l29 lab=out_p}
C {lab_pin.sym} 180 1400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 220 1430 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 220 1400 0 1 {name=l32 lab=vdda}
T {precharge, 0.6 um is ample for half a cycle} 290 1440 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 1600 0 0 {name=MRS_out_n w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 180 1600 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 220 1630 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 220 1600 0 1 {name=l36 lab=vdda}
T {precharge, 0.6 um is ample for half a cycle} 290 1640 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 1800 0 0 {name=MRS_drain_p w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l37 lab=drain_p}
C {lab_pin.sym} 180 1800 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 220 1830 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 220 1800 0 1 {name=l40 lab=vdda}
T {precharge, 0.6 um is ample for half a cycle} 290 1840 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 2000 0 0 {name=MRS_drain_n w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l41 lab=drain_n}
C {lab_pin.sym} 180 2000 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 220 2030 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 220 2000 0 1 {name=l44 lab=vdda}
T {precharge, 0.6 um is ample for half a cycle} 290 2040 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 200 2200 0 0 {name=MP_buffer_p w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l45 lab=decide_p_b}
C {lab_pin.sym} 180 2200 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 220 2230 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 220 2200 0 1 {name=l48 lab=vdda}
T {same load on either output} 290 2240 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 620 0 0 0 {name=MN_buffer_p w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l49 lab=decide_p_b}
C {lab_pin.sym} 600 0 0 0 {name=l50 lab=out_p}
C {lab_pin.sym} 640 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l52 lab=vss}
T {same load on either output} 710 40 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 620 200 0 0 {name=MP_buffer_n w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l53 lab=decide_n_b}
C {lab_pin.sym} 600 200 0 0 {name=l54 lab=out_n}
C {lab_pin.sym} 640 230 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 640 200 0 1 {name=l56 lab=vdda}
T {same load on either output} 710 240 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 620 400 0 0 {name=MN_buffer_n w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l57 lab=decide_n_b}
C {lab_pin.sym} 600 400 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 640 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 640 400 0 1 {name=l60 lab=vss}
T {same load on either output} 710 440 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 620 600 0 0 {name=MP_set_drive w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l61 lab=set_b}
C {lab_pin.sym} 600 600 0 0 {name=l62 lab=decide_p_b}
C {lab_pin.sym} 640 630 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 640 600 0 1 {name=l64 lab=vdda}
T {minimum logic, small CV2f} 710 640 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 620 800 0 0 {name=MN_set_drive w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l65 lab=set_b}
C {lab_pin.sym} 600 800 0 0 {name=l66 lab=decide_p_b}
C {lab_pin.sym} 640 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=l68 lab=vss}
T {minimum logic, small CV2f} 710 840 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 620 1000 0 0 {name=MP_reset_drive w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l69 lab=reset_b}
C {lab_pin.sym} 600 1000 0 0 {name=l70 lab=decide_n_b}
C {lab_pin.sym} 640 1030 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 640 1000 0 1 {name=l72 lab=vdda}
T {minimum logic, small CV2f} 710 1040 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 620 1200 0 0 {name=MN_reset_drive w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l73 lab=reset_b}
C {lab_pin.sym} 600 1200 0 0 {name=l74 lab=decide_n_b}
C {lab_pin.sym} 640 1230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 1200 0 1 {name=l76 lab=vss}
T {minimum logic, small CV2f} 710 1240 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 620 1400 0 0 {name=MPA_set w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l77 lab=sel}
C {lab_pin.sym} 600 1400 0 0 {name=l78 lab=set_b}
C {lab_pin.sym} 640 1430 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 640 1400 0 1 {name=l80 lab=vdda}
T {minimum logic, small CV2f} 710 1440 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 620 1600 0 0 {name=MPB_set w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l81 lab=sel}
C {lab_pin.sym} 600 1600 0 0 {name=l82 lab=selb}
C {lab_pin.sym} 640 1630 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 640 1600 0 1 {name=l84 lab=vdda}
T {minimum logic, small CV2f} 710 1640 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 620 1800 0 0 {name=MNA_set w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l85 lab=sel}
C {lab_pin.sym} 600 1800 0 0 {name=l86 lab=set_b}
C {lab_pin.sym} 640 1830 0 1 {name=l87 lab=set_x}
C {lab_pin.sym} 640 1800 0 1 {name=l88 lab=vss}
T {minimum logic, small CV2f} 710 1840 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 620 2000 0 0 {name=MNB_set w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 1 {name=l89 lab=set_x}
C {lab_pin.sym} 600 2000 0 0 {name=l90 lab=selb}
C {lab_pin.sym} 640 2030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 640 2000 0 1 {name=l92 lab=vss}
T {minimum logic, small CV2f} 710 2040 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 620 2200 0 0 {name=MPA_reset w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l93 lab=selb}
C {lab_pin.sym} 600 2200 0 0 {name=l94 lab=reset_b}
C {lab_pin.sym} 640 2230 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 640 2200 0 1 {name=l96 lab=vdda}
T {minimum logic, small CV2f} 710 2240 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1040 0 0 0 {name=MPB_reset w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l97 lab=selb}
C {lab_pin.sym} 1020 0 0 0 {name=l98 lab=sel}
C {lab_pin.sym} 1060 30 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1060 0 0 1 {name=l100 lab=vdda}
T {minimum logic, small CV2f} 1130 40 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 200 0 0 {name=MNA_reset w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l101 lab=selb}
C {lab_pin.sym} 1020 200 0 0 {name=l102 lab=reset_b}
C {lab_pin.sym} 1060 230 0 1 {name=l103 lab=reset_x}
C {lab_pin.sym} 1060 200 0 1 {name=l104 lab=vss}
T {minimum logic, small CV2f} 1130 240 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 400 0 0 {name=MNB_reset w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l105 lab=reset_x}
C {lab_pin.sym} 1020 400 0 0 {name=l106 lab=sel}
C {lab_pin.sym} 1060 430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l108 lab=vss}
T {minimum logic, small CV2f} 1130 440 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1040 600 0 0 {name=MPDN w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l109 lab=sel_low_b}
C {lab_pin.sym} 1020 600 0 0 {name=l110 lab=sel}
C {lab_pin.sym} 1060 630 0 1 {name=l111 lab=vddd}
C {lab_pin.sym} 1060 600 0 1 {name=l112 lab=vddd}
T {hv, only 1.08 V of drive at slow_cold} 1130 640 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 800 0 0 {name=MNDN w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l113 lab=sel_low_b}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=sel}
C {lab_pin.sym} 1060 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l116 lab=vss}
T {hv, full vdda drive, so narrower than MPDN} 1130 840 0 0 0.2 0.2 {}
C {devices/hv_pmos.sym} 1040 1000 0 0 {name=MP_cmp w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l117 lab=cmp}
C {lab_pin.sym} 1020 1000 0 0 {name=l118 lab=sel_low_b}
C {lab_pin.sym} 1060 1030 0 1 {name=l119 lab=vddd}
C {lab_pin.sym} 1060 1000 0 1 {name=l120 lab=vddd}
T {lv output stage, minimum logic} 1130 1040 0 0 0.2 0.2 {}
C {devices/hv_nmos.sym} 1040 1200 0 0 {name=MN_cmp w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l121 lab=cmp}
C {lab_pin.sym} 1020 1200 0 0 {name=l122 lab=sel_low_b}
C {lab_pin.sym} 1060 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l124 lab=vss}
T {lv output stage, minimum logic} 1130 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=CW_out_p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l125 lab=out_p}
C {lab_pin.sym} 1040 1430 0 1 {name=l126 lab=vss}
T {estimated wiring, latch node and its buffer} 1100 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1600 0 0 {name=CW_out_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l127 lab=out_n}
C {lab_pin.sym} 1040 1630 0 1 {name=l128 lab=vss}
T {estimated wiring, latch node and its buffer} 1100 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=CW_drain_p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 1 {name=l129 lab=drain_p}
C {lab_pin.sym} 1040 1830 0 1 {name=l130 lab=vss}
T {estimated wiring, local node} 1100 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2000 0 0 {name=CW_drain_n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l131 lab=drain_n}
C {lab_pin.sym} 1040 2030 0 1 {name=l132 lab=vss}
T {estimated wiring, local node} 1100 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2200 0 0 {name=CW_tail model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 1040 2230 0 1 {name=l134 lab=vss}
T {estimated wiring, local node} 1100 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 0 0 0 {name=CW_decide_p_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l135 lab=decide_p_b}
C {lab_pin.sym} 1460 30 0 1 {name=l136 lab=vss}
T {estimated wiring, local node} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 200 0 0 {name=CW_decide_n_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l137 lab=decide_n_b}
C {lab_pin.sym} 1460 230 0 1 {name=l138 lab=vss}
T {estimated wiring, local node} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 400 0 0 {name=CW_set_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l139 lab=set_b}
C {lab_pin.sym} 1460 430 0 1 {name=l140 lab=vss}
T {estimated wiring, local node} 1520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 600 0 0 {name=CW_reset_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l141 lab=reset_b}
C {lab_pin.sym} 1460 630 0 1 {name=l142 lab=vss}
T {estimated wiring, local node} 1520 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 800 0 0 {name=CW_sel model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l143 lab=sel}
C {lab_pin.sym} 1460 830 0 1 {name=l144 lab=vss}
T {estimated wiring, routed to the switch driver} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1000 0 0 {name=CW_selb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l145 lab=selb}
C {lab_pin.sym} 1460 1030 0 1 {name=l146 lab=vss}
T {estimated wiring, routed to the switch driver} 1520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1200 0 0 {name=CW_sel_low_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l147 lab=sel_low_b}
C {lab_pin.sym} 1460 1230 0 1 {name=l148 lab=vss}
T {estimated wiring, local node} 1520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1400 0 0 {name=CW_cmp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l149 lab=cmp}
C {lab_pin.sym} 1460 1430 0 1 {name=l150 lab=vss}
T {estimated wiring, routed to the logic} 1520 1440 0 0 0.2 0.2 {}
