v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 360 0 1 {name=p2 lab=vss}
C {iopin.sym} -240 -180 0 1 {name=p3 lab=a}
C {iopin.sym} -240 -120 0 1 {name=p4 lab=b}
C {iopin.sym} 2460 120 0 0 {name=p5 lab=ya}
C {iopin.sym} 2460 240 0 0 {name=p6 lab=yb}
C {ipin.sym} -240 -20 0 0 {name=p7 lab=chop}
C {ipin.sym} -240 20 0 0 {name=p8 lab=chopb}
T {chopper: four complementary switches, straight in state A, crossed in state B} -240 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNAS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPAS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPBS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNAX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPAX l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNBX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPBX l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 -150 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -100 -90 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2300 150 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2300 270 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l1 lab=vss}
N 320 0 400 0 {lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l2 lab=vdd}
N -20 0 -60 0 {lab=chopb}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=chopb}
N 280 0 240 0 {lab=chop}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=chop}
N 20 -30 20 -60 {lab=b}
N 320 -30 320 -60 {lab=b}
N 20 -60 170 -60 {lab=b}
N 170 -60 320 -60 {lab=b}
N 170 -60 170 -120 {lab=b}
N 20 30 20 60 {lab=yb}
N 320 30 320 60 {lab=yb}
N 20 60 170 60 {lab=yb}
N 170 60 320 60 {lab=yb}
N 170 60 170 240 {lab=yb}
N 620 0 700 0 {lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l5 lab=vss}
N 920 0 1000 0 {lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l6 lab=vdd}
N 580 0 540 0 {lab=chop}
C {lab_pin.sym} 540 0 0 0 {name=l7 lab=chop}
N 880 0 840 0 {lab=chopb}
C {lab_pin.sym} 840 0 0 0 {name=l8 lab=chopb}
N 620 -30 620 -60 {lab=b}
N 920 -30 920 -60 {lab=b}
N 620 -60 770 -60 {lab=b}
N 770 -60 920 -60 {lab=b}
N 770 -60 770 -120 {lab=b}
N 620 30 620 60 {lab=ya}
N 920 30 920 60 {lab=ya}
N 620 60 770 60 {lab=ya}
N 770 60 920 60 {lab=ya}
N 770 60 770 120 {lab=ya}
N 1220 0 1300 0 {lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l9 lab=vss}
N 1520 0 1600 0 {lab=vdd}
C {lab_pin.sym} 1600 0 0 1 {name=l10 lab=vdd}
N 1180 0 1140 0 {lab=chop}
C {lab_pin.sym} 1140 0 0 0 {name=l11 lab=chop}
N 1480 0 1440 0 {lab=chopb}
C {lab_pin.sym} 1440 0 0 0 {name=l12 lab=chopb}
N 1220 -30 1220 -60 {lab=a}
N 1520 -30 1520 -60 {lab=a}
N 1220 -60 1370 -60 {lab=a}
N 1370 -60 1520 -60 {lab=a}
N 1370 -60 1370 -180 {lab=a}
N 1220 30 1220 60 {lab=yb}
N 1520 30 1520 60 {lab=yb}
N 1220 60 1370 60 {lab=yb}
N 1370 60 1520 60 {lab=yb}
N 1370 60 1370 240 {lab=yb}
N 1820 0 1900 0 {lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l13 lab=vss}
N 2120 0 2200 0 {lab=vdd}
C {lab_pin.sym} 2200 0 0 1 {name=l14 lab=vdd}
N 1780 0 1740 0 {lab=chopb}
C {lab_pin.sym} 1740 0 0 0 {name=l15 lab=chopb}
N 2080 0 2040 0 {lab=chop}
C {lab_pin.sym} 2040 0 0 0 {name=l16 lab=chop}
N 1820 -30 1820 -60 {lab=a}
N 2120 -30 2120 -60 {lab=a}
N 1820 -60 1970 -60 {lab=a}
N 1970 -60 2120 -60 {lab=a}
N 1970 -60 1970 -180 {lab=a}
N 1820 30 1820 60 {lab=ya}
N 2120 30 2120 60 {lab=ya}
N 1820 60 1970 60 {lab=ya}
N 1970 60 2120 60 {lab=ya}
N 1970 60 1970 120 {lab=ya}
C {lab_pin.sym} 1060 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -100 -60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2300 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2300 300 0 1 {name=l20 lab=vss}
N -240 -180 1060 -180 {lab=a}
N 1060 -180 1370 -180 {lab=a}
N 1370 -180 1970 -180 {lab=a}
N -240 -120 -100 -120 {lab=b}
N -100 -120 170 -120 {lab=b}
N 170 -120 770 -120 {lab=b}
N 770 120 1970 120 {lab=ya}
N 1970 120 2300 120 {lab=ya}
N 2300 120 2460 120 {lab=ya}
N 170 240 1370 240 {lab=yb}
N 1370 240 2300 240 {lab=yb}
N 2300 240 2460 240 {lab=yb}
T {L 0.45 um on both types, the shortest hv NMOS gate,
for the least charge per edge. PMOS twice as
wide as NMOS, for the lower hole mobility} 0 290 0 0 0.2 0.2 {}
T {straight, state A} -10 75 0 0 0.2 0.2 {}
T {crossed, state B} 590 75 0 0 0.2 0.2 {}
T {crossed, state B} 1190 75 0 0 0.2 0.2 {}
T {straight, state A} 1790 75 0 0 0.2 0.2 {}
T {wire load} 1040 -100 0 0 0.2 0.2 {}
T {wire load} -120 -40 0 0 0.2 0.2 {}
T {wire loads} 2280 320 0 0 0.2 0.2 {}
