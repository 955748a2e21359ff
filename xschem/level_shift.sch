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
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {opin.sym} -400 200 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd_core}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=inb}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd_core}
T {input inverter at vdd_core} -40 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 20 -470 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -500 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MTP l=0.4u w=1.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l9 lab=in}
C {lab_pin.sym} 320 -670 0 1 {name=l10 lab=ind}
C {lab_pin.sym} 280 -700 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 -700 0 1 {name=l12 lab=vdd_core}
T {always-on pass gate, delays ind
like inb so M1 and M2 switch
together (0.85u trimmed at tt, ss, ff
with 50 fF loads)} 260 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -500 0 0 {name=MTN l=0.45u w=0.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l13 lab=ind}
C {lab_pin.sym} 320 -470 0 1 {name=l14 lab=in}
C {lab_pin.sym} 280 -500 0 0 {name=l15 lab=vdd_core}
C {lab_pin.sym} 320 -500 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=MP1 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -670 0 1 {name=l18 lab=a}
C {lab_pin.sym} 680 -700 0 0 {name=l19 lab=b}
C {lab_pin.sym} 720 -700 0 1 {name=l20 lab=vdd}
T {weak cross-coupled loads, no static current} 660 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=MP2 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 -670 0 1 {name=l22 lab=b}
C {lab_pin.sym} 980 -700 0 0 {name=l23 lab=a}
C {lab_pin.sym} 1020 -700 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l25 lab=a}
C {lab_pin.sym} 720 -470 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=l27 lab=ind}
C {lab_pin.sym} 720 -500 0 1 {name=l28 lab=vss}
T {pull-downs overcome MP1, MP2
at 1.08 V gate drive, ss, -40 C} 660 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l29 lab=b}
C {lab_pin.sym} 1020 -470 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 980 -500 0 0 {name=l31 lab=inb}
C {lab_pin.sym} 1020 -500 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=MOP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -670 0 1 {name=l34 lab=out}
C {lab_pin.sym} 1380 -700 0 0 {name=l35 lab=a}
C {lab_pin.sym} 1420 -700 0 1 {name=l36 lab=vdd}
T {equal inverters on a and b,
so out and outb mirror each other} 1360 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -500 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1420 -470 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1380 -500 0 0 {name=l39 lab=a}
C {lab_pin.sym} 1420 -500 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -700 0 0 {name=MOP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 -670 0 1 {name=l42 lab=outb}
C {lab_pin.sym} 1680 -700 0 0 {name=l43 lab=b}
C {lab_pin.sym} 1720 -700 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -500 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l45 lab=outb}
C {lab_pin.sym} 1720 -470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1680 -500 0 0 {name=l47 lab=b}
C {lab_pin.sym} 1720 -500 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l49 lab=a}
C {lab_pin.sym} 0 -170 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l51 lab=b}
C {lab_pin.sym} 300 -170 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l53 lab=inb}
C {lab_pin.sym} 600 -170 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l55 lab=ind}
C {lab_pin.sym} 900 -170 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1200 -170 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l59 lab=outb}
C {lab_pin.sym} 1500 -170 0 1 {name=l60 lab=vss}
T {estimated routes, a and b equal, inb and ind equal} -40 -140 0 0 0.2 0.2 {}
T {level shifter: 1.2 V logic to vdd, complementary outputs with mirrored edges} -400 -900 0 0 0.3 0.3 {}
