v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 440 0 1 {name=p2 lab=vss}
C {opin.sym} 900 0 0 0 {name=p3 lab=vcm}
T {vcm_gen: vdd/2 from an rhigh divider, held by caps to both rails} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 300 -350 0 0 {name=R1 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 -250 0 0 {name=R2 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 -150 0 0 {name=R3 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 -50 0 0 {name=R4 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 50 0 0 {name=R5 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 150 0 0 {name=R6 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 250 0 0 {name=R7 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 350 0 0 {name=R8 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 0 -440 300 -440 {lab=vdd}
N 300 -440 500 -440 {lab=vdd}
N 300 -440 300 -380 {lab=vdd}
N 300 -320 300 -300 {lab=rt1}
N 300 -300 300 -280 {lab=rt1}
N 300 -220 300 -200 {lab=rt2}
N 300 -200 300 -180 {lab=rt2}
N 300 -120 300 -100 {lab=rt3}
N 300 -100 300 -80 {lab=rt3}
N 300 -20 300 0 {lab=vcm}
N 300 0 300 20 {lab=vcm}
N 300 80 300 100 {lab=rb1}
N 300 100 300 120 {lab=rb1}
N 300 180 300 200 {lab=rb2}
N 300 200 300 220 {lab=rb2}
N 300 280 300 300 {lab=rb3}
N 300 300 300 320 {lab=rb3}
N 300 380 300 440 {lab=vss}
N 0 440 300 440 {lab=vss}
N 300 440 500 440 {lab=vss}
N 500 440 700 440 {lab=vss}
N 500 -440 500 -230 {lab=vdd}
N 300 0 500 0 {lab=vcm}
N 500 0 700 0 {lab=vcm}
N 700 0 900 0 {lab=vcm}
N 500 -170 500 0 {lab=vcm}
N 500 0 500 170 {lab=vcm}
N 500 230 500 440 {lab=vss}
N 700 0 700 170 {lab=vcm}
N 700 230 700 440 {lab=vss}
C {lab_wire.sym} 300 -300 0 0 {name=l1 sig_type=std_logic lab=rt1}
C {lab_wire.sym} 300 -200 0 0 {name=l2 sig_type=std_logic lab=rt2}
C {lab_wire.sym} 300 -100 0 0 {name=l3 sig_type=std_logic lab=rt3}
C {lab_wire.sym} 300 100 0 0 {name=l4 sig_type=std_logic lab=rb1}
C {lab_wire.sym} 300 200 0 0 {name=l5 sig_type=std_logic lab=rb2}
C {lab_wire.sym} 300 300 0 0 {name=l6 sig_type=std_logic lab=rb3}
T {8 equal rhigh units
about 200 kohm each} 120 -130 0 0 0.2 0.2 {}
T {equal caps to both rails
keep vcm at vdd/2
while vdd ramps. 20u x 20u
so that 0.5 pF of gate load
settles in 5 us at ss} 600 -330 0 0 0.2 0.2 {}
T {vcm route} 720 250 0 0 0.2 0.2 {}
