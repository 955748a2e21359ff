v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clamp_drive: a pair's clamp on while its link is on and both its junctions are open} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 180 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=linkb}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=junc_a}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=junc_b}
C {opin.sym} 1100 -200 0 0 {name=p6 lab=en}
C {opin.sym} 1100 0 0 0 {name=p7 lab=enb}
N 0 -380 420 -380 {lab=vdd}
N 420 -380 920 -380 {lab=vdd}
N 0 180 320 180 {lab=vss}
N 320 180 520 180 {lab=vss}
N 520 180 720 180 {lab=vss}
N 720 180 920 180 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -300 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l3 lab=vdd}
N 420 -380 420 -330 {lab=vdd}
N 420 -270 420 -230 {lab=s1}
N 420 -170 420 -130 {lab=s2}
C {lab_wire.sym} 420 -250 0 0 {name=l4 sig_type=std_logic lab=s1}
C {lab_wire.sym} 420 -150 0 0 {name=l5 sig_type=std_logic lab=s2}
N 0 -300 200 -300 {lab=linkb}
N 200 -300 380 -300 {lab=linkb}
N 0 -200 380 -200 {lab=junc_a}
N 0 -100 380 -100 {lab=junc_b}
T {series stack, 3u each: the
clamp turns on a ns after
its link, with no hurry} 460 -340 0 0 0.2 0.2 {}
N 420 -70 420 20 {lab=en}
N 320 20 420 20 {lab=en}
N 420 20 520 20 {lab=en}
N 520 20 720 20 {lab=en}
N 720 20 850 20 {lab=en}
N 320 20 320 70 {lab=en}
N 520 20 520 70 {lab=en}
N 720 20 720 70 {lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=linkb}
C {lab_pin.sym} 480 100 0 0 {name=l7 lab=junc_a}
C {lab_pin.sym} 680 100 0 0 {name=l8 lab=junc_b}
C {lab_pin.sym} 320 100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l11 lab=vss}
N 320 130 320 180 {lab=vss}
N 520 130 520 180 {lab=vss}
N 720 130 720 180 {lab=vss}
T {any junction closing turns
the clamp off at once} 300 210 0 0 0.2 0.2 {}
N 850 20 850 -200 {lab=en}
N 850 -200 1100 -200 {lab=en}
N 850 20 880 20 {lab=en}
N 880 -100 880 20 {lab=en}
N 880 20 880 100 {lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l13 lab=vss}
N 920 -380 920 -130 {lab=vdd}
N 920 130 920 180 {lab=vss}
N 920 -70 920 0 {lab=enb}
N 920 0 920 70 {lab=enb}
N 920 0 1100 0 {lab=enb}
T {drives the clamp's
PMOS half} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -170 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -140 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 30 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 60 0 1 {name=l15 lab=vss}
