v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 200 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 200 380 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 0 0 0 {name=p3 lab=on}
C {opin.sym} 1100 200 0 0 {name=p4 lab=en}
C {opin.sym} 1100 -200 0 0 {name=p5 lab=enb}
T {switch gate driver, both halves from one node} 200 -520 0 0 0.3 0.3 {}
N 200 0 300 0 {lab=on}
N 300 0 300 -200 {lab=on}
N 300 -200 780 -200 {lab=on}
N 300 0 300 200 {lab=on}
N 300 200 480 200 {lab=on}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MBP l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MBN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 -280 780 -200 {lab=on}
N 780 -200 780 -120 {lab=on}
N 820 -250 820 -200 {lab=enb}
N 820 -200 820 -150 {lab=enb}
N 820 -200 1000 -200 {lab=enb}
N 1000 -200 1100 -200 {lab=enb}
N 820 -310 820 -340 {lab=vdd}
N 820 -90 820 -60 {lab=vss}
C {lab_pin.sym} 820 -340 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=l4 lab=vss}
T {PMOS halves of up to three tgates,
one stage, so enb leads en
by the small inverter only} 860 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 120 0 0 {name=MCP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 280 0 0 {name=MCN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 120 480 200 {lab=on}
N 480 200 480 280 {lab=on}
N 520 150 520 200 {lab=c}
N 520 200 520 250 {lab=c}
N 520 200 650 200 {lab=c}
N 650 200 780 200 {lab=c}
N 520 90 520 60 {lab=vdd}
N 520 310 520 340 {lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 340 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 520 120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 280 0 1 {name=l8 lab=vss}
T {minimum inverter, keeps
the skew of en small} 380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MOP l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 0 0 {name=MON l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 120 780 200 {lab=c}
N 780 200 780 280 {lab=c}
N 820 150 820 200 {lab=en}
N 820 200 820 250 {lab=en}
N 820 200 1000 200 {lab=en}
N 1000 200 1100 200 {lab=en}
N 820 90 820 60 {lab=vdd}
N 820 310 820 340 {lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 340 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l12 lab=vss}
T {NMOS halves of up to three tgates,
about 0.3 ns edges} 860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -170 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 -140 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 230 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 260 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 650 230 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 650 260 0 1 {name=l15 lab=vss}
T {estimated routes} 960 -100 0 0 0.2 0.2 {}
