v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=a}
C {iopin.sym} 1000 100 0 0 {name=p2 lab=b}
C {ipin.sym} 0 0 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=enb}
C {iopin.sym} 0 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p6 lab=vss}
T {tgate: transmission gate, a to b while en is high} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=0.45u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 1 {name=MP1 l=0.45u w=31.5u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 -70 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 130 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
N 0 -100 160 -100 {lab=a}
N 160 -100 320 -100 {lab=a}
N 320 -100 680 -100 {lab=a}
N 320 -100 320 -30 {lab=a}
N 680 -100 680 -30 {lab=a}
N 320 30 320 100 {lab=b}
N 320 100 680 100 {lab=b}
N 680 100 860 100 {lab=b}
N 860 100 1000 100 {lab=b}
N 680 30 680 100 {lab=b}
N 0 0 280 0 {lab=en}
N 0 -200 780 -200 {lab=enb}
N 780 -200 780 0 {lab=enb}
N 780 0 720 0 {lab=enb}
N 320 0 400 0 {lab=vss}
N 680 0 600 0 {lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 160 -40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 860 160 0 1 {name=l4 lab=vss}
T {20u/0.45u, 166 ohm at 1.5 V
at ss_3v0_m40c with MP1.
Odd ng keeps a and b equal} 240 130 0 0 0.2 0.2 {}
T {1.575 x MN1 nulls the released
charge at vdd/2 at tt.
ss and ff leave +-2.7 fC a side} 820 -80 0 0 0.2 0.2 {}
T {a strap} 120 -20 0 0 0.2 0.2 {}
T {b strap} 820 175 0 0 0.2 0.2 {}
