v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 620 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -520 0 1 {name=p3 lab=vdd_core}
C {ipin.sym} 0 0 0 0 {name=p4 lab=in}
C {opin.sym} 1600 0 0 0 {name=p5 lab=out}
C {opin.sym} 1600 -400 0 0 {name=p6 lab=outb}
T {level shifter: 1.2 V logic to vdd, complementary outputs with mirrored edges} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 3 1 {name=MTP l=0.4u w=1.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 460 1 1 {name=MTN l=0.45u w=0.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -100 0 1 {name=MP2 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP1 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 160 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 410 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MOP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=MOP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 30 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 -370 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1480 30 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1480 -370 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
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
N 160 0 160 380 {lab=in}
N 160 380 420 380 {lab=in}
N 470 320 420 320 {lab=in}
N 420 320 420 380 {lab=in}
N 420 380 420 440 {lab=in}
N 420 440 470 440 {lab=in}
N 530 320 580 320 {lab=ind}
N 580 320 580 380 {lab=ind}
N 580 380 580 440 {lab=ind}
N 580 440 530 440 {lab=ind}
N 500 280 500 250 {lab=vss}
N 500 320 500 350 {lab=vdd_core}
N 500 440 500 410 {lab=vss}
N 500 480 500 510 {lab=vdd_core}
N 320 0 400 0 {lab=inb}
N 400 0 480 0 {lab=inb}
N 480 0 480 100 {lab=inb}
N 480 100 580 100 {lab=inb}
N 480 100 480 130 {lab=inb}
N 580 380 700 380 {lab=ind}
N 700 380 840 380 {lab=ind}
N 840 380 840 100 {lab=ind}
N 840 100 880 100 {lab=ind}
N 620 -70 620 -20 {lab=b}
N 620 -20 620 0 {lab=b}
N 620 0 620 70 {lab=b}
N 620 -20 840 -20 {lab=b}
N 840 -20 840 -100 {lab=b}
N 840 -100 880 -100 {lab=b}
N 920 -70 920 0 {lab=a}
N 920 0 920 20 {lab=a}
N 920 20 920 70 {lab=a}
N 920 20 700 20 {lab=a}
N 700 20 700 -100 {lab=a}
N 700 -100 660 -100 {lab=a}
N 620 -130 620 -160 {lab=vdd}
N 920 -130 920 -160 {lab=vdd}
N 620 130 620 160 {lab=vss}
N 920 130 920 160 {lab=vss}
N 620 -100 540 -100 {lab=vdd}
N 920 -100 1000 -100 {lab=vdd}
N 620 100 700 100 {lab=vss}
N 920 100 1000 100 {lab=vss}
N 920 0 1020 0 {lab=a}
N 1020 0 1100 0 {lab=a}
N 1100 0 1240 0 {lab=a}
N 1240 0 1240 -100 {lab=a}
N 1240 -100 1280 -100 {lab=a}
N 1240 0 1240 100 {lab=a}
N 1240 100 1280 100 {lab=a}
N 840 -100 840 -400 {lab=b}
N 840 -400 1020 -400 {lab=b}
N 1020 -400 1100 -400 {lab=b}
N 1100 -400 1240 -400 {lab=b}
N 1240 -400 1240 -500 {lab=b}
N 1240 -500 1280 -500 {lab=b}
N 1240 -400 1240 -300 {lab=b}
N 1240 -300 1280 -300 {lab=b}
N 1320 -70 1320 0 {lab=out}
N 1320 0 1320 70 {lab=out}
N 1320 0 1480 0 {lab=out}
N 1480 0 1600 0 {lab=out}
N 1320 -470 1320 -400 {lab=outb}
N 1320 -400 1320 -330 {lab=outb}
N 1320 -400 1480 -400 {lab=outb}
N 1480 -400 1600 -400 {lab=outb}
N 1320 -130 1320 -160 {lab=vdd}
N 1320 130 1320 160 {lab=vss}
N 1320 -530 1320 -560 {lab=vdd}
N 1320 -270 1320 -240 {lab=vss}
N 1320 -100 1400 -100 {lab=vdd}
N 1320 100 1400 100 {lab=vss}
N 1320 -500 1400 -500 {lab=vdd}
N 1320 -300 1400 -300 {lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l1 lab=vdd_core}
C {lab_pin.sym} 400 -100 0 1 {name=l2 lab=vdd_core}
C {lab_pin.sym} 320 160 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 400 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 500 250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 500 350 0 1 {name=l6 lab=vdd_core}
C {lab_pin.sym} 500 410 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 510 0 1 {name=l8 lab=vdd_core}
C {lab_wire.sym} 400 0 0 0 {name=l9 sig_type=std_logic lab=inb}
C {lab_pin.sym} 480 190 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 760 380 0 0 {name=l11 sig_type=std_logic lab=ind}
C {lab_pin.sym} 700 440 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 -160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 160 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1000 -100 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 700 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_wire.sym} 1020 -400 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 -160 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 160 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1320 -560 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1320 -240 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1400 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1400 100 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1400 -500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1400 -300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1100 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 -340 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1480 60 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1480 -340 0 1 {name=l34 lab=vss}
T {input inverter at vdd_core} 180 -250 0 0 0.2 0.2 {}
T {always-on pass gate, delays ind
like inb so M1 and M2 switch
together (0.85u trimmed at tt, ss, ff
with 50 fF loads)} 380 550 0 0 0.2 0.2 {}
T {weak cross-coupled loads,
no static current} 440 -300 0 0 0.2 0.2 {}
T {pull-downs overcome MP1, MP2
at 1.08 V gate drive, ss, -40 C} 880 200 0 0 0.2 0.2 {}
T {equal inverters on a and b,
so out and outb mirror each other} 1440 -230 0 0 0.2 0.2 {}
T {estimated routes, a and b equal,
inb and ind equal} 760 470 0 0 0.2 0.2 {}
