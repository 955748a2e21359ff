v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.45u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {20u/0.45u, 166 ohm at 1.5 V
at ss_3v0_m40c with MP1.
Odd ng keeps a and b equal} -40 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=31.5u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
T {1.575 x MN1 nulls the released
charge at vdd/2 at tt.
ss and ff leave +-2.7 fC a side} -40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -50 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 -80 0 1 {name=l9 lab=a}
C {lab_pin.sym} 400 -20 0 1 {name=l10 lab=vss}
T {a strap} 360 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -50 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l11 lab=b}
C {lab_pin.sym} 600 -20 0 1 {name=l12 lab=vss}
T {b strap} 560 -5 0 0 0.2 0.2 {}
