v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R1 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=rt1}
T {8 equal rhigh units
about 200 kohm each} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R2 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=rt1}
C {lab_pin.sym} 0 -270 0 1 {name=l4 lab=rt2}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R3 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=rt2}
C {lab_pin.sym} 0 -170 0 1 {name=l6 lab=rt3}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R4 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l7 lab=rt3}
C {lab_pin.sym} 0 -70 0 1 {name=l8 lab=vcm}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R5 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 0 30 0 1 {name=l10 lab=rb1}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R6 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l11 lab=rb1}
C {lab_pin.sym} 0 130 0 1 {name=l12 lab=rb2}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R7 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=rb2}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=rb3}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R8 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l15 lab=rb3}
C {lab_pin.sym} 0 330 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 300 -70 0 1 {name=l18 lab=vcm}
T {equal caps to both rails
keep vcm at vdd/2
while vdd ramps. 20u x 20u
so that 0.5 pF of gate load
settles in 5 us at ss} 260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 300 130 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=vss}
