v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 560 0 1 {name=p2 lab=vss}
C {opin.sym} 1000 0 0 0 {name=p3 lab=vcm}
T {vcm_gen: vdd/2 from an rhigh divider, buffered by a class-AB follower pair} 0 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 200 -440 0 0 {name=R1 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 -340 0 0 {name=R2 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 -240 0 0 {name=R3 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 -140 0 0 {name=R4 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -50 0 0 {name=MDN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 50 0 0 {name=MDP l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 200 140 0 0 {name=R5 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 210 0 0 {name=R6 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 280 0 0 {name=R7 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 350 0 0 {name=R8 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 420 0 0 {name=R9 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 490 0 0 {name=R10 w=0.5e-6 l=67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -80 0 0 {name=MFN l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 80 0 0 {name=MFP l=2u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CGN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CGP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 0 -500 200 -500 {lab=vdd}
N 200 -500 400 -500 {lab=vdd}
N 400 -500 600 -500 {lab=vdd}
N 400 -500 400 -230 {lab=vdd}
N 400 -170 400 -80 {lab=gn}
N 600 -500 800 -500 {lab=vdd}
N 200 -500 200 -470 {lab=vdd}
N 200 -410 200 -370 {lab=rt1}
N 200 -310 200 -270 {lab=rt2}
N 200 -210 200 -170 {lab=rt3}
N 200 -110 200 -80 {lab=gn}
N 160 -50 160 -80 {lab=gn}
N 160 -80 200 -80 {lab=gn}
N 200 -80 400 -80 {lab=gn}
N 400 -80 560 -80 {lab=gn}
N 200 -50 240 -50 {lab=vss}
N 200 -20 200 0 {lab=mid}
N 200 0 200 20 {lab=mid}
N 200 0 260 0 {lab=mid}
N 260 0 260 50 {lab=mid}
N 200 50 260 50 {lab=mid}
N 160 50 160 80 {lab=gp}
N 160 80 200 80 {lab=gp}
N 200 80 400 80 {lab=gp}
N 400 80 560 80 {lab=gp}
N 400 80 400 170 {lab=gp}
N 400 230 400 560 {lab=vss}
N 200 80 200 110 {lab=gp}
N 200 170 200 180 {lab=rb1}
N 200 240 200 250 {lab=rb2}
N 200 310 200 320 {lab=rb3}
N 200 380 200 390 {lab=rb4}
N 200 450 200 460 {lab=rb5}
N 200 520 200 560 {lab=vss}
N 0 560 200 560 {lab=vss}
N 200 560 400 560 {lab=vss}
N 400 560 600 560 {lab=vss}
N 600 560 800 560 {lab=vss}
N 800 560 900 560 {lab=vss}
N 600 -500 600 -110 {lab=vdd}
N 600 -80 640 -80 {lab=vss}
N 600 -50 600 0 {lab=vcm}
N 600 0 600 50 {lab=vcm}
N 600 80 640 80 {lab=vcm}
N 640 80 640 0 {lab=vcm}
N 600 0 640 0 {lab=vcm}
N 640 0 800 0 {lab=vcm}
N 800 0 900 0 {lab=vcm}
N 900 0 1000 0 {lab=vcm}
N 600 110 600 560 {lab=vss}
N 800 -500 800 -180 {lab=vdd}
N 800 -120 800 0 {lab=vcm}
N 800 0 800 120 {lab=vcm}
N 800 180 800 560 {lab=vss}
N 900 0 900 120 {lab=vcm}
N 900 180 900 560 {lab=vss}
C {lab_pin.sym} 240 -50 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 640 -80 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 200 -390 0 0 {name=l3 sig_type=std_logic lab=rt1}
C {lab_wire.sym} 200 -290 0 0 {name=l4 sig_type=std_logic lab=rt2}
C {lab_wire.sym} 200 -190 0 0 {name=l5 sig_type=std_logic lab=rt3}
C {lab_wire.sym} 480 -80 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_wire.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_wire.sym} 480 80 0 0 {name=l8 sig_type=std_logic lab=gp}
C {lab_wire.sym} 200 175 0 0 {name=l9 sig_type=std_logic lab=rb1}
C {lab_wire.sym} 200 245 0 0 {name=l10 sig_type=std_logic lab=rb2}
C {lab_wire.sym} 200 315 0 0 {name=l11 sig_type=std_logic lab=rb3}
C {lab_wire.sym} 200 385 0 0 {name=l12 sig_type=std_logic lab=rb4}
C {lab_wire.sym} 200 455 0 0 {name=l13 sig_type=std_logic lab=rb5}
T {4 units above the diodes and 6 below,
about 180 kohm each, so that mid sits
at vdd/2 with the n diode's body effect
(0.84 uA at tt)} -330 -330 0 0 0.2 0.2 {}
T {diode pair, sources on mid, so
that each follower sees its diode's
bias and body: vcm follows mid} -330 -40 0 0 0.2 0.2 {}
T {followers at twice the diode size:
about 1.7 uA standing current at tt,
class AB for the step that C_INT
draws at reset entry. PMOS body on vcm} 660 -300 0 0 0.2 0.2 {}
T {40u x 40u to both rails, 4.8 pF in all:
with less, the follower pair and C_INT
on vcm rang with the amplifier's CMFB,
and the loop deck's operating point
failed at ss_3v0_m40c} 940 -260 0 0 0.2 0.2 {}
T {gates held by 0.6 pF each,
so that the followers do not
turn inductive at the load} 430 -330 0 0 0.2 0.2 {}
T {vcm route} 920 220 0 0 0.2 0.2 {}
