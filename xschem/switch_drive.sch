v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=on_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=off_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {opin.sym} -400 200 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MOP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=out}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=on_n}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {equal inverters on on_n and off_n,
so out and outb mirror each other} -40 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=out}
C {lab_pin.sym} 20 -470 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -500 0 0 {name=l7 lab=on_n}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MOP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l10 lab=outb}
C {lab_pin.sym} 280 -700 0 0 {name=l11 lab=off_n}
C {lab_pin.sym} 320 -700 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -500 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l13 lab=outb}
C {lab_pin.sym} 320 -470 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 -500 0 0 {name=l15 lab=off_n}
C {lab_pin.sym} 320 -500 0 1 {name=l16 lab=vss}
T {50 fF of switch gates in about 0.3 ns} 260 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l17 lab=out}
C {lab_pin.sym} 0 -170 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l19 lab=outb}
C {lab_pin.sym} 300 -170 0 1 {name=l20 lab=vss}
T {estimated routes} -40 -140 0 0 0.2 0.2 {}
T {switch gate driver: out = not on_n, outb = not off_n} -400 -900 0 0 0.3 0.3 {}
