v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNIT SOURCES} 0 -160 0 0 0.4 0.4 {}
T {SENSING PAIR} 0 240 0 0 0.4 0.4 {}
T {WIRE LOADS} 0 540 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 90 0 0 {name=p4 lab=vbe_hi}
C {opin.sym} -400 120 0 0 {name=p5 lab=vbe_lo}
C {iopin.sym} -400 150 0 0 {name=p6 lab=gnd_bjt}
C {devices/hv_pmos.sym} 0 0 0 0 {name=ML w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbe_lo}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {same unit as the core mirror} 40 40 0 0 0.15 0.15 {}
C {devices/hv_pmos.sym} 400 0 0 0 {name=MH[7:0] w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vbe_hi}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
T {8 units for the 1:8 ratio} 440 40 0 0 0.15 0.15 {}
C {devices/npn13G2.sym} 0 400 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1 selft=0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vbe_lo}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vbe_lo}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=gnd_bjt}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {equal to QH} 40 440 0 0 0.15 0.15 {}
C {devices/npn13G2.sym} 400 400 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1 selft=0}
C {lab_pin.sym} 420 370 0 1 {name=l13 lab=vbe_hi}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=vbe_hi}
C {lab_pin.sym} 420 430 0 1 {name=l15 lab=gnd_bjt}
C {lab_pin.sym} 420 400 0 1 {name=l16 lab=vss}
T {equal to QL} 440 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l17 lab=vbe_lo}
C {lab_pin.sym} 0 730 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l19 lab=vbe_hi}
C {lab_pin.sym} 200 730 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=l21 lab=gnd_bjt}
C {lab_pin.sym} 400 730 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l23 lab=pbias}
C {lab_pin.sym} 600 730 0 1 {name=l24 lab=vss}
