v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ya}
C {iopin.sym} -400 200 0 0 {name=p6 lab=yb}
C {ipin.sym} -400 240 0 0 {name=p7 lab=chop}
C {ipin.sym} -400 280 0 0 {name=p8 lab=chopb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MNAS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=ya}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=chopb}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {straight in state A} -40 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MPAS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l5 lab=a}
C {lab_pin.sym} 320 -670 0 1 {name=l6 lab=ya}
C {lab_pin.sym} 280 -700 0 0 {name=l7 lab=chop}
C {lab_pin.sym} 320 -700 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -700 0 0 {name=MNBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l9 lab=b}
C {lab_pin.sym} 620 -670 0 1 {name=l10 lab=yb}
C {lab_pin.sym} 580 -700 0 0 {name=l11 lab=chopb}
C {lab_pin.sym} 620 -700 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MPBS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l13 lab=b}
C {lab_pin.sym} 920 -670 0 1 {name=l14 lab=yb}
C {lab_pin.sym} 880 -700 0 0 {name=l15 lab=chop}
C {lab_pin.sym} 920 -700 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=MNAX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l17 lab=a}
C {lab_pin.sym} 1220 -670 0 1 {name=l18 lab=yb}
C {lab_pin.sym} 1180 -700 0 0 {name=l19 lab=chop}
C {lab_pin.sym} 1220 -700 0 1 {name=l20 lab=vss}
T {crossed in state B} 1160 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=MPAX l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l21 lab=a}
C {lab_pin.sym} 1520 -670 0 1 {name=l22 lab=yb}
C {lab_pin.sym} 1480 -700 0 0 {name=l23 lab=chopb}
C {lab_pin.sym} 1520 -700 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -700 0 0 {name=MNBX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1820 -670 0 1 {name=l26 lab=ya}
C {lab_pin.sym} 1780 -700 0 0 {name=l27 lab=chop}
C {lab_pin.sym} 1820 -700 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=MPBX l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l29 lab=b}
C {lab_pin.sym} 2120 -670 0 1 {name=l30 lab=ya}
C {lab_pin.sym} 2080 -700 0 0 {name=l31 lab=chopb}
C {lab_pin.sym} 2120 -700 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 -400 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l33 lab=a}
C {lab_pin.sym} 0 -370 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -400 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l35 lab=b}
C {lab_pin.sym} 300 -370 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l37 lab=ya}
C {lab_pin.sym} 600 -370 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l39 lab=yb}
C {lab_pin.sym} 900 -370 0 1 {name=l40 lab=vss}
T {chopper: four complementary switches} -400 -1000 0 0 0.3 0.3 {}
