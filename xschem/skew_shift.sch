v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd_core}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in}
C {opin.sym} -400 160 0 0 {name=p5 lab=on_n}
C {opin.sym} -400 200 0 0 {name=p6 lab=off_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MIP l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd_core}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=inb}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd_core}
T {weak pull-up, inb rises in
2.9 to 9 ns and sets the late edge} -40 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 20 -470 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -500 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {strong pull-down, inb falls at once} -40 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=MP1 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 720 -670 0 1 {name=l10 lab=on_n}
C {lab_pin.sym} 680 -700 0 0 {name=l11 lab=off_n}
C {lab_pin.sym} 720 -700 0 1 {name=l12 lab=vdd}
T {weak cross-coupled loads, no static current} 660 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=MP2 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1020 -670 0 1 {name=l14 lab=off_n}
C {lab_pin.sym} 980 -700 0 0 {name=l15 lab=on_n}
C {lab_pin.sym} 1020 -700 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l17 lab=on_n}
C {lab_pin.sym} 720 -470 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=l19 lab=in}
C {lab_pin.sym} 720 -500 0 1 {name=l20 lab=vss}
T {driven by in directly, so the
cell switches on without delay} 660 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l21 lab=off_n}
C {lab_pin.sym} 1020 -470 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 980 -500 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 1020 -500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l25 lab=on_n}
C {lab_pin.sym} 0 -170 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l27 lab=off_n}
C {lab_pin.sym} 300 -170 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l29 lab=inb}
C {lab_pin.sym} 600 -170 0 1 {name=l30 lab=vss}
T {estimated routes} -40 -140 0 0 0.2 0.2 {}
T {skewed level shifter: on_n falls at once when in rises, off_n falls late when in falls} -400 -900 0 0 0.3 0.3 {}
