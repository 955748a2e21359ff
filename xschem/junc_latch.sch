v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 200 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} 200 80 0 0 {name=p2 lab=vss}
C {ipin.sym} 300 -140 0 0 {name=p3 lab=set}
C {ipin.sym} 300 -50 0 0 {name=p4 lab=enable}
C {ipin.sym} 900 -60 0 0 {name=p5 lab=reset_a}
C {ipin.sym} 1100 -60 0 0 {name=p6 lab=reset_b}
C {ipin.sym} 1300 -60 0 0 {name=p7 lab=reset_c}
C {ipin.sym} 1500 -60 0 0 {name=p8 lab=reset_d}
C {opin.sym} 1820 -180 0 0 {name=p9 lab=on}
T {junction latch: set in its phase while enabled, reset in any other phase or in hold} 200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP1 l=1.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -330 420 -360 {lab=vdd}
C {lab_pin.sym} 420 -360 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2 l=1.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -330 1020 -360 {lab=vdd}
C {lab_pin.sym} 1020 -360 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l4 lab=vdd}
T {same loads as the bias latch, so
junctions and links close together} 1060 -400 0 0 0.2 0.2 {}
N 380 -300 340 -300 {lab=on}
N 340 -300 340 -220 {lab=on}
N 340 -220 960 -220 {lab=on}
N 960 -220 960 -250 {lab=on}
N 960 -250 1020 -250 {lab=on}
N 980 -300 900 -300 {lab=off}
N 900 -300 900 -250 {lab=off}
N 900 -250 420 -250 {lab=off}
N 420 -270 420 -250 {lab=off}
N 420 -250 420 -200 {lab=off}
N 420 -200 420 -170 {lab=off}
N 420 -200 560 -200 {lab=off}
C {sg13g2_pr/cap_cpara.sym} 560 -170 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 -140 0 1 {name=l5 lab=vss}
N 300 -140 380 -140 {lab=set}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -140 0 0 {name=MS1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -140 0 1 {name=l6 lab=vss}
N 420 -110 420 -80 {lab=stack}
N 300 -50 380 -50 {lab=enable}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MS2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -20 420 0 {lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l8 lab=vss}
T {series pair at twice the width
pulls as fast as one bias set} 460 -100 0 0 0.2 0.2 {}
N 1020 -270 1020 -250 {lab=on}
N 1020 -250 1020 -180 {lab=on}
N 1020 -180 1020 -90 {lab=on}
N 1020 -180 1220 -180 {lab=on}
N 1220 -180 1220 -90 {lab=on}
N 1220 -180 1420 -180 {lab=on}
N 1420 -180 1420 -90 {lab=on}
N 1420 -180 1620 -180 {lab=on}
N 1620 -180 1620 -90 {lab=on}
N 1620 -180 1720 -180 {lab=on}
N 1720 -180 1820 -180 {lab=on}
C {sg13g2_pr/cap_cpara.sym} 1720 -150 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1720 -120 0 1 {name=l9 lab=vss}
N 900 -60 980 -60 {lab=reset_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MR1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -30 1020 0 {lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l11 lab=vss}
N 1100 -60 1180 -60 {lab=reset_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=MR2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -30 1220 0 {lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -60 0 1 {name=l13 lab=vss}
N 1300 -60 1380 -60 {lab=reset_c}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MR3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 -30 1420 0 {lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1420 -60 0 1 {name=l15 lab=vss}
N 1500 -60 1580 -60 {lab=reset_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -60 0 0 {name=MR4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 -30 1620 0 {lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1620 -60 0 1 {name=l17 lab=vss}
T {the other three phases and hold;
the far phase defines the latch at power-up} 980 20 0 0 0.2 0.2 {}
T {estimated routes} 1680 -100 0 0 0.2 0.2 {}
