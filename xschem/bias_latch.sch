v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 200 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} 200 80 0 0 {name=p2 lab=vss}
C {ipin.sym} 300 -60 0 0 {name=p3 lab=set_a}
C {ipin.sym} 500 -60 0 0 {name=p4 lab=set_b}
C {ipin.sym} 900 -60 0 0 {name=p5 lab=reset_a}
C {ipin.sym} 1100 -60 0 0 {name=p6 lab=reset_b}
C {opin.sym} 1420 -180 0 0 {name=p7 lab=on}
T {bias latch: set in either of two phases, reset in the other two, 1.2 V inputs to vdd} 200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP1 l=1.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -330 420 -360 {lab=vdd}
C {lab_pin.sym} 420 -360 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2 l=1.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -330 1020 -360 {lab=vdd}
C {lab_pin.sym} 1020 -360 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l4 lab=vdd}
T {weak and long: on rises slowly, so the
switches it closes follow the ones
that open by about 0.6 ns} 1060 -400 0 0 0.2 0.2 {}
N 380 -300 340 -300 {lab=on}
N 340 -300 340 -220 {lab=on}
N 340 -220 960 -220 {lab=on}
N 960 -220 960 -250 {lab=on}
N 960 -250 1020 -250 {lab=on}
N 980 -300 900 -300 {lab=off}
N 900 -300 900 -250 {lab=off}
N 900 -250 420 -250 {lab=off}
N 420 -270 420 -250 {lab=off}
N 420 -250 420 -180 {lab=off}
N 420 -180 420 -90 {lab=off}
N 420 -180 620 -180 {lab=off}
N 620 -180 720 -180 {lab=off}
N 620 -180 620 -90 {lab=off}
C {sg13g2_pr/cap_cpara.sym} 720 -150 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l5 lab=vss}
N 300 -60 380 -60 {lab=set_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=MS1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -30 420 0 {lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=vss}
N 500 -60 580 -60 {lab=set_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MS2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 -30 620 0 {lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l9 lab=vss}
T {strong pull-downs, so 1.08 V
inputs overpower the loads} 380 20 0 0 0.2 0.2 {}
N 1020 -270 1020 -250 {lab=on}
N 1020 -250 1020 -180 {lab=on}
N 1020 -180 1020 -90 {lab=on}
N 1020 -180 1220 -180 {lab=on}
N 1220 -180 1220 -90 {lab=on}
N 1220 -180 1320 -180 {lab=on}
N 1320 -180 1420 -180 {lab=on}
C {sg13g2_pr/cap_cpara.sym} 1320 -150 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 -120 0 1 {name=l10 lab=vss}
N 900 -60 980 -60 {lab=reset_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MR1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -30 1020 0 {lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l12 lab=vss}
N 1100 -60 1180 -60 {lab=reset_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=MR2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -30 1220 0 {lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1220 -60 0 1 {name=l14 lab=vss}
T {reset pulls on low at once,
so switches open without delay} 980 20 0 0 0.2 0.2 {}
T {one pull-down is always on, except for
a few ns at a phase change, so the
latch holds with no static current} 200 120 0 0 0.2 0.2 {}
T {estimated routes} 1280 -100 0 0 0.2 0.2 {}
