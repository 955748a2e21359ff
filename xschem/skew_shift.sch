v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 340 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -260 0 1 {name=p3 lab=vdd_core}
C {ipin.sym} 0 0 0 0 {name=p4 lab=in}
C {opin.sym} 1300 0 0 0 {name=p5 lab=on_n}
C {opin.sym} 1300 -200 0 0 {name=p6 lab=off_n}
T {skewed level shifter: on_n falls at once when in rises, off_n falls late when in falls} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MIP l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -100 0 1 {name=MP2 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP1 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 160 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 30 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 -170 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
N 0 0 160 0 {lab=in}
N 160 0 240 0 {lab=in}
N 240 0 240 -100 {lab=in}
N 240 -100 280 -100 {lab=in}
N 240 0 240 100 {lab=in}
N 240 100 280 100 {lab=in}
N 320 -130 320 -160 {lab=vdd_core}
N 320 -100 400 -100 {lab=vdd_core}
N 320 130 320 160 {lab=vss}
N 320 100 400 100 {lab=vss}
N 320 -70 320 0 {lab=inb}
N 320 0 320 70 {lab=inb}
N 320 0 400 0 {lab=inb}
N 400 0 480 0 {lab=inb}
N 480 0 480 100 {lab=inb}
N 480 100 580 100 {lab=inb}
N 480 100 480 130 {lab=inb}
N 160 0 160 260 {lab=in}
N 160 260 840 260 {lab=in}
N 840 260 840 100 {lab=in}
N 840 100 880 100 {lab=in}
N 620 -70 620 -20 {lab=off_n}
N 620 -20 620 0 {lab=off_n}
N 620 0 620 70 {lab=off_n}
N 620 -20 840 -20 {lab=off_n}
N 840 -20 840 -100 {lab=off_n}
N 840 -100 880 -100 {lab=off_n}
N 920 -70 920 0 {lab=on_n}
N 920 0 920 20 {lab=on_n}
N 920 20 920 70 {lab=on_n}
N 920 20 700 20 {lab=on_n}
N 700 20 700 -100 {lab=on_n}
N 700 -100 660 -100 {lab=on_n}
N 620 -130 620 -160 {lab=vdd}
N 920 -130 920 -160 {lab=vdd}
N 620 130 620 160 {lab=vss}
N 920 130 920 160 {lab=vss}
N 620 -100 540 -100 {lab=vdd}
N 920 -100 1000 -100 {lab=vdd}
N 620 100 700 100 {lab=vss}
N 920 100 1000 100 {lab=vss}
N 920 0 1100 0 {lab=on_n}
N 1100 0 1300 0 {lab=on_n}
N 840 -100 840 -200 {lab=off_n}
N 840 -200 1100 -200 {lab=off_n}
N 1100 -200 1300 -200 {lab=off_n}
C {lab_pin.sym} 320 -160 0 1 {name=l1 lab=vdd_core}
C {lab_pin.sym} 400 -100 0 1 {name=l2 lab=vdd_core}
C {lab_pin.sym} 320 160 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 400 100 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 480 190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 920 -160 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 160 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1000 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 700 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1100 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 -140 0 1 {name=l16 lab=vss}
T {weak pull-up, inb rises in
2.9 to 9 ns and sets the late edge} 180 -250 0 0 0.2 0.2 {}
T {strong pull-down, inb falls at once} 180 190 0 0 0.2 0.2 {}
T {weak cross-coupled loads, no static current} 560 -260 0 0 0.2 0.2 {}
T {driven by in directly, so the
cell switches on without delay} 870 190 0 0 0.2 0.2 {}
T {estimated routes} 1160 -80 0 0 0.2 0.2 {}
