v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=tbias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inp}
C {iopin.sym} -400 160 0 0 {name=p5 lab=inn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sel}
C {ipin.sym} -400 280 0 0 {name=p8 lab=selb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=pol}
C {ipin.sym} -400 360 0 0 {name=p10 lab=polb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=8u w=148u ng=37 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=tbias}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=tbias}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {37 unit fingers 4u/8u
27 nA each, weak inversion} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=feed}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=tbias}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {one unit, 27 nA} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 280 50 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 320 80 0 1 {name=l11 lab=feed}
C {lab_pin.sym} 320 50 0 1 {name=l12 lab=vss}
T {cascode at vcm holds MN2 near
the drain voltage of MN1,
DIBL would add 3 % per volt} 260 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -220 0 1 {name=l14 lab=pgate}
C {lab_pin.sym} 280 -250 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=vdd}
T {one unit, 27 nA} 260 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 50 0 0 {name=MN10 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l17 lab=nout}
C {lab_pin.sym} 680 50 0 0 {name=l18 lab=tbias}
C {lab_pin.sym} 720 80 0 1 {name=l19 lab=ns1}
C {lab_pin.sym} 720 50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 140 0 0 {name=MN11 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l21 lab=ns1}
C {lab_pin.sym} 680 140 0 0 {name=l22 lab=tbias}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=ns2}
C {lab_pin.sym} 720 140 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 230 0 0 {name=MN12 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 200 0 1 {name=l25 lab=ns2}
C {lab_pin.sym} 680 230 0 0 {name=l26 lab=tbias}
C {lab_pin.sym} 720 260 0 1 {name=l27 lab=ns3}
C {lab_pin.sym} 720 230 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=MN13 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l29 lab=ns3}
C {lab_pin.sym} 680 320 0 0 {name=l30 lab=tbias}
C {lab_pin.sym} 720 350 0 1 {name=l31 lab=ns4}
C {lab_pin.sym} 720 320 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 410 0 0 {name=MN14 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 380 0 1 {name=l33 lab=ns4}
C {lab_pin.sym} 680 410 0 0 {name=l34 lab=tbias}
C {lab_pin.sym} 720 440 0 1 {name=l35 lab=ns5}
C {lab_pin.sym} 720 410 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MN15 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l37 lab=ns5}
C {lab_pin.sym} 680 500 0 0 {name=l38 lab=tbias}
C {lab_pin.sym} 720 530 0 1 {name=l39 lab=ns6}
C {lab_pin.sym} 720 500 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 590 0 0 {name=MN16 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 560 0 1 {name=l41 lab=ns6}
C {lab_pin.sym} 680 590 0 0 {name=l42 lab=tbias}
C {lab_pin.sym} 720 620 0 1 {name=l43 lab=ns7}
C {lab_pin.sym} 720 590 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 680 0 0 {name=MN17 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l45 lab=ns7}
C {lab_pin.sym} 680 680 0 0 {name=l46 lab=tbias}
C {lab_pin.sym} 720 710 0 1 {name=l47 lab=ns8}
C {lab_pin.sym} 720 680 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 770 0 0 {name=MN18 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 740 0 1 {name=l49 lab=ns8}
C {lab_pin.sym} 680 770 0 0 {name=l50 lab=tbias}
C {lab_pin.sym} 720 800 0 1 {name=l51 lab=ns9}
C {lab_pin.sym} 720 770 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 860 0 0 {name=MN19 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l53 lab=ns9}
C {lab_pin.sym} 680 860 0 0 {name=l54 lab=tbias}
C {lab_pin.sym} 720 890 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l56 lab=vss}
T {10 units in series
2.70 nA = tbias / 370} 660 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 50 0 0 {name=MP10 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l57 lab=ps1}
C {lab_pin.sym} 1020 80 0 1 {name=l58 lab=pout}
C {lab_pin.sym} 980 50 0 0 {name=l59 lab=pgate}
C {lab_pin.sym} 1020 50 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -40 0 0 {name=MP11 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l61 lab=ps2}
C {lab_pin.sym} 1020 -10 0 1 {name=l62 lab=ps1}
C {lab_pin.sym} 980 -40 0 0 {name=l63 lab=pgate}
C {lab_pin.sym} 1020 -40 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -130 0 0 {name=MP12 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -160 0 1 {name=l65 lab=ps3}
C {lab_pin.sym} 1020 -100 0 1 {name=l66 lab=ps2}
C {lab_pin.sym} 980 -130 0 0 {name=l67 lab=pgate}
C {lab_pin.sym} 1020 -130 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -220 0 0 {name=MP13 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -250 0 1 {name=l69 lab=ps4}
C {lab_pin.sym} 1020 -190 0 1 {name=l70 lab=ps3}
C {lab_pin.sym} 980 -220 0 0 {name=l71 lab=pgate}
C {lab_pin.sym} 1020 -220 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -310 0 0 {name=MP14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 1 {name=l73 lab=ps5}
C {lab_pin.sym} 1020 -280 0 1 {name=l74 lab=ps4}
C {lab_pin.sym} 980 -310 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 1020 -310 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP15 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l77 lab=ps6}
C {lab_pin.sym} 1020 -370 0 1 {name=l78 lab=ps5}
C {lab_pin.sym} 980 -400 0 0 {name=l79 lab=pgate}
C {lab_pin.sym} 1020 -400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -490 0 0 {name=MP16 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -520 0 1 {name=l81 lab=ps7}
C {lab_pin.sym} 1020 -460 0 1 {name=l82 lab=ps6}
C {lab_pin.sym} 980 -490 0 0 {name=l83 lab=pgate}
C {lab_pin.sym} 1020 -490 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -580 0 0 {name=MP17 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -610 0 1 {name=l85 lab=ps8}
C {lab_pin.sym} 1020 -550 0 1 {name=l86 lab=ps7}
C {lab_pin.sym} 980 -580 0 0 {name=l87 lab=pgate}
C {lab_pin.sym} 1020 -580 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -670 0 0 {name=MP18 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -700 0 1 {name=l89 lab=ps9}
C {lab_pin.sym} 1020 -640 0 1 {name=l90 lab=ps8}
C {lab_pin.sym} 980 -670 0 0 {name=l91 lab=pgate}
C {lab_pin.sym} 1020 -670 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -760 0 0 {name=MP19 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1020 -730 0 1 {name=l94 lab=ps9}
C {lab_pin.sym} 980 -760 0 0 {name=l95 lab=pgate}
C {lab_pin.sym} 1020 -760 0 1 {name=l96 lab=vdd}
T {10 units in series
2.70 nA = MP1 / 10} 960 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l97 lab=pout}
C {lab_pin.sym} 1420 -170 0 1 {name=l98 lab=psel}
C {lab_pin.sym} 1380 -200 0 0 {name=l99 lab=selb}
C {lab_pin.sym} 1420 -200 0 1 {name=l100 lab=vdd}
T {minimum switches,
sel and selb move
in opposite sense so
their charge cancels} 1360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=MP31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l101 lab=pout}
C {lab_pin.sym} 1720 -170 0 1 {name=l102 lab=vcm}
C {lab_pin.sym} 1680 -200 0 0 {name=l103 lab=sel}
C {lab_pin.sym} 1720 -200 0 1 {name=l104 lab=vdd}
T {off: to vcm} 1660 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -450 0 0 {name=MP32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 1 {name=l105 lab=psel}
C {lab_pin.sym} 1420 -420 0 1 {name=l106 lab=inp}
C {lab_pin.sym} 1380 -450 0 0 {name=l107 lab=pol}
C {lab_pin.sym} 1420 -450 0 1 {name=l108 lab=vdd}
T {pol = 0: into inp, out of inn} 1360 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -450 0 0 {name=MP33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -480 0 1 {name=l109 lab=psel}
C {lab_pin.sym} 1720 -420 0 1 {name=l110 lab=inn}
C {lab_pin.sym} 1680 -450 0 0 {name=l111 lab=polb}
C {lab_pin.sym} 1720 -450 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MN30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l113 lab=nout}
C {lab_pin.sym} 1380 300 0 0 {name=l114 lab=sel}
C {lab_pin.sym} 1420 330 0 1 {name=l115 lab=nsel}
C {lab_pin.sym} 1420 300 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=MN31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l117 lab=nout}
C {lab_pin.sym} 1680 300 0 0 {name=l118 lab=selb}
C {lab_pin.sym} 1720 330 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 1720 300 0 1 {name=l120 lab=vss}
T {off: to vcm} 1660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 550 0 0 {name=MN32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 1 {name=l121 lab=nsel}
C {lab_pin.sym} 1380 550 0 0 {name=l122 lab=polb}
C {lab_pin.sym} 1420 580 0 1 {name=l123 lab=inn}
C {lab_pin.sym} 1420 550 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 550 0 0 {name=MN33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 520 0 1 {name=l125 lab=nsel}
C {lab_pin.sym} 1680 550 0 0 {name=l126 lab=pol}
C {lab_pin.sym} 1720 580 0 1 {name=l127 lab=inp}
C {lab_pin.sym} 1720 550 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l129 lab=tbias}
C {lab_pin.sym} 2000 30 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2150 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2150 -30 0 1 {name=l131 lab=pgate}
C {lab_pin.sym} 2150 30 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l133 lab=pout}
C {lab_pin.sym} 2300 30 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2450 0 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2450 -30 0 1 {name=l135 lab=nout}
C {lab_pin.sym} 2450 30 0 1 {name=l136 lab=vss}
