v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1260 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 120 0 0 {name=p3 lab=tbias}
C {iopin.sym} 2100 200 0 0 {name=p4 lab=inp}
C {iopin.sym} 2100 300 0 0 {name=p5 lab=inn}
C {iopin.sym} 0 60 0 1 {name=p6 lab=vcm}
C {ipin.sym} 0 400 0 0 {name=p7 lab=sel}
C {ipin.sym} 0 440 0 0 {name=p8 lab=selb}
C {ipin.sym} 0 480 0 0 {name=p9 lab=pol}
C {ipin.sym} 0 520 0 0 {name=p10 lab=polb}
T {test_mirror: tbias / 370 sourced and sunk, steered into inp and inn or dumped to vcm} 0 -1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 180 0 0 {name=MN1 l=8u w=148u ng=37 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -90 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 90 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 180 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 310 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 30 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -360 0 0 {name=MP10 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=MP11 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -540 0 0 {name=MP12 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -630 0 0 {name=MP13 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -720 0 0 {name=MP14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -810 0 0 {name=MP15 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -900 0 0 {name=MP16 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -990 0 0 {name=MP17 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1080 0 0 {name=MP18 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1170 0 0 {name=MP19 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 360 0 0 {name=MN10 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=MN11 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 540 0 0 {name=MN12 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 630 0 0 {name=MN13 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 720 0 0 {name=MN14 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 810 0 0 {name=MN15 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=MN16 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 990 0 0 {name=MN17 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1080 0 0 {name=MN18 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1170 0 0 {name=MN19 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -240 0 0 {name=MP30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -240 0 0 {name=MP31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MP32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -100 0 0 {name=MP33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 360 0 0 {name=MN30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 360 0 0 {name=MN31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MN32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 500 0 0 {name=MN33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 -270 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 330 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
N 0 120 240 120 {lab=tbias}
N 240 120 320 120 {lab=tbias}
N 320 120 320 150 {lab=tbias}
N 240 120 240 180 {lab=tbias}
N 240 180 280 180 {lab=tbias}
N 320 120 500 120 {lab=tbias}
N 500 120 500 180 {lab=tbias}
N 500 180 580 180 {lab=tbias}
N 320 210 320 240 {lab=vss}
N 320 180 400 180 {lab=vss}
N 0 60 540 60 {lab=vcm}
N 540 60 540 90 {lab=vcm}
N 540 90 580 90 {lab=vcm}
N 620 120 620 150 {lab=feed}
N 620 -60 620 -30 {lab=pgate}
N 620 -30 620 0 {lab=pgate}
N 620 0 620 60 {lab=pgate}
N 620 -30 560 -30 {lab=pgate}
N 560 -30 560 -90 {lab=pgate}
N 560 -90 580 -90 {lab=pgate}
N 620 -120 620 -150 {lab=vdd}
N 620 210 620 240 {lab=vss}
N 620 -90 700 -90 {lab=vdd}
N 620 90 700 90 {lab=vss}
N 620 180 700 180 {lab=vss}
N 620 0 700 0 {lab=pgate}
N 700 0 760 0 {lab=pgate}
N 760 0 840 0 {lab=pgate}
N 840 0 840 -360 {lab=pgate}
N 840 -360 840 -450 {lab=pgate}
N 840 -450 840 -540 {lab=pgate}
N 840 -540 840 -630 {lab=pgate}
N 840 -630 840 -720 {lab=pgate}
N 840 -720 840 -810 {lab=pgate}
N 840 -810 840 -900 {lab=pgate}
N 840 -900 840 -990 {lab=pgate}
N 840 -990 840 -1080 {lab=pgate}
N 840 -1080 840 -1170 {lab=pgate}
N 500 180 500 280 {lab=tbias}
N 500 280 760 280 {lab=tbias}
N 760 280 840 280 {lab=tbias}
N 840 280 840 360 {lab=tbias}
N 840 360 840 450 {lab=tbias}
N 840 450 840 540 {lab=tbias}
N 840 540 840 630 {lab=tbias}
N 840 630 840 720 {lab=tbias}
N 840 720 840 810 {lab=tbias}
N 840 810 840 900 {lab=tbias}
N 840 900 840 990 {lab=tbias}
N 840 990 840 1080 {lab=tbias}
N 840 1080 840 1170 {lab=tbias}
N 920 -390 920 -405 {lab=ps1}
N 920 -405 920 -420 {lab=ps1}
N 920 390 920 405 {lab=ns1}
N 920 405 920 420 {lab=ns1}
N 920 -480 920 -495 {lab=ps2}
N 920 -495 920 -510 {lab=ps2}
N 920 480 920 495 {lab=ns2}
N 920 495 920 510 {lab=ns2}
N 920 -570 920 -585 {lab=ps3}
N 920 -585 920 -600 {lab=ps3}
N 920 570 920 585 {lab=ns3}
N 920 585 920 600 {lab=ns3}
N 920 -660 920 -675 {lab=ps4}
N 920 -675 920 -690 {lab=ps4}
N 920 660 920 675 {lab=ns4}
N 920 675 920 690 {lab=ns4}
N 920 -750 920 -765 {lab=ps5}
N 920 -765 920 -780 {lab=ps5}
N 920 750 920 765 {lab=ns5}
N 920 765 920 780 {lab=ns5}
N 920 -840 920 -855 {lab=ps6}
N 920 -855 920 -870 {lab=ps6}
N 920 840 920 855 {lab=ns6}
N 920 855 920 870 {lab=ns6}
N 920 -930 920 -945 {lab=ps7}
N 920 -945 920 -960 {lab=ps7}
N 920 930 920 945 {lab=ns7}
N 920 945 920 960 {lab=ns7}
N 920 -1020 920 -1035 {lab=ps8}
N 920 -1035 920 -1050 {lab=ps8}
N 920 1020 920 1035 {lab=ns8}
N 920 1035 920 1050 {lab=ns8}
N 920 -1110 920 -1125 {lab=ps9}
N 920 -1125 920 -1140 {lab=ps9}
N 920 1110 920 1125 {lab=ns9}
N 920 1125 920 1140 {lab=ns9}
N 840 -360 880 -360 {lab=pgate}
N 920 -360 1000 -360 {lab=vdd}
N 840 -450 880 -450 {lab=pgate}
N 920 -450 1000 -450 {lab=vdd}
N 840 -540 880 -540 {lab=pgate}
N 920 -540 1000 -540 {lab=vdd}
N 840 -630 880 -630 {lab=pgate}
N 920 -630 1000 -630 {lab=vdd}
N 840 -720 880 -720 {lab=pgate}
N 920 -720 1000 -720 {lab=vdd}
N 840 -810 880 -810 {lab=pgate}
N 920 -810 1000 -810 {lab=vdd}
N 840 -900 880 -900 {lab=pgate}
N 920 -900 1000 -900 {lab=vdd}
N 840 -990 880 -990 {lab=pgate}
N 920 -990 1000 -990 {lab=vdd}
N 840 -1080 880 -1080 {lab=pgate}
N 920 -1080 1000 -1080 {lab=vdd}
N 840 -1170 880 -1170 {lab=pgate}
N 920 -1170 1000 -1170 {lab=vdd}
N 840 360 880 360 {lab=tbias}
N 920 360 1000 360 {lab=vss}
N 840 450 880 450 {lab=tbias}
N 920 450 1000 450 {lab=vss}
N 840 540 880 540 {lab=tbias}
N 920 540 1000 540 {lab=vss}
N 840 630 880 630 {lab=tbias}
N 920 630 1000 630 {lab=vss}
N 840 720 880 720 {lab=tbias}
N 920 720 1000 720 {lab=vss}
N 840 810 880 810 {lab=tbias}
N 920 810 1000 810 {lab=vss}
N 840 900 880 900 {lab=tbias}
N 920 900 1000 900 {lab=vss}
N 840 990 880 990 {lab=tbias}
N 920 990 1000 990 {lab=vss}
N 840 1080 880 1080 {lab=tbias}
N 920 1080 1000 1080 {lab=vss}
N 840 1170 880 1170 {lab=tbias}
N 920 1170 1000 1170 {lab=vss}
N 1000 -360 1000 -450 {lab=vdd}
N 1000 -450 1000 -540 {lab=vdd}
N 1000 -540 1000 -630 {lab=vdd}
N 1000 -630 1000 -720 {lab=vdd}
N 1000 -720 1000 -810 {lab=vdd}
N 1000 -810 1000 -900 {lab=vdd}
N 1000 -900 1000 -990 {lab=vdd}
N 1000 -990 1000 -1080 {lab=vdd}
N 1000 -1080 1000 -1170 {lab=vdd}
N 1000 -1170 1000 -1260 {lab=vdd}
N 1000 360 1000 450 {lab=vss}
N 1000 450 1000 540 {lab=vss}
N 1000 540 1000 630 {lab=vss}
N 1000 630 1000 720 {lab=vss}
N 1000 720 1000 810 {lab=vss}
N 1000 810 1000 900 {lab=vss}
N 1000 900 1000 990 {lab=vss}
N 1000 990 1000 1080 {lab=vss}
N 1000 1080 1000 1170 {lab=vss}
N 1000 1170 1000 1260 {lab=vss}
N 920 -1200 920 -1260 {lab=vdd}
N 0 -1260 920 -1260 {lab=vdd}
N 920 -1260 1000 -1260 {lab=vdd}
N 920 1200 920 1260 {lab=vss}
N 0 1260 920 1260 {lab=vss}
N 920 1260 1000 1260 {lab=vss}
N 920 -330 920 -300 {lab=pout}
N 920 -300 1060 -300 {lab=pout}
N 1060 -300 1220 -300 {lab=pout}
N 1220 -300 1720 -300 {lab=pout}
N 1720 -300 1720 -270 {lab=pout}
N 1220 -300 1220 -270 {lab=pout}
N 1220 -210 1220 -160 {lab=psel}
N 1220 -160 1220 -130 {lab=psel}
N 1220 -160 1340 -160 {lab=psel}
N 1340 -160 1470 -160 {lab=psel}
N 1470 -160 1470 -130 {lab=psel}
N 1720 -210 1720 -180 {lab=vcm}
N 920 330 920 300 {lab=nout}
N 920 300 1060 300 {lab=nout}
N 1060 300 1220 300 {lab=nout}
N 1220 300 1720 300 {lab=nout}
N 1720 300 1720 330 {lab=nout}
N 1220 300 1220 330 {lab=nout}
N 1220 390 1220 440 {lab=nsel}
N 1220 440 1220 470 {lab=nsel}
N 1220 440 1340 440 {lab=nsel}
N 1340 440 1470 440 {lab=nsel}
N 1470 440 1470 470 {lab=nsel}
N 1720 390 1720 420 {lab=vcm}
N 1220 -240 1300 -240 {lab=vdd}
N 1720 -240 1800 -240 {lab=vdd}
N 1220 -100 1300 -100 {lab=vdd}
N 1470 -100 1550 -100 {lab=vdd}
N 1220 360 1300 360 {lab=vss}
N 1720 360 1800 360 {lab=vss}
N 1220 500 1300 500 {lab=vss}
N 1470 500 1550 500 {lab=vss}
N 1180 -240 1140 -240 {lab=selb}
N 1680 -240 1640 -240 {lab=sel}
N 1180 -100 1140 -100 {lab=pol}
N 1430 -100 1390 -100 {lab=polb}
N 1180 360 1140 360 {lab=sel}
N 1680 360 1640 360 {lab=selb}
N 1180 500 1140 500 {lab=polb}
N 1430 500 1390 500 {lab=pol}
N 1470 -70 1470 -40 {lab=inn}
N 1470 -40 1960 -40 {lab=inn}
N 1960 -40 1960 300 {lab=inn}
N 1960 300 1960 620 {lab=inn}
N 1960 620 1220 620 {lab=inn}
N 1220 620 1220 530 {lab=inn}
N 1960 300 2100 300 {lab=inn}
N 1220 -70 1220 -20 {lab=inp}
N 1220 -20 1900 -20 {lab=inp}
N 1900 -20 1900 200 {lab=inp}
N 1900 200 1900 560 {lab=inp}
N 1900 560 1470 560 {lab=inp}
N 1470 560 1470 530 {lab=inp}
N 1900 200 2100 200 {lab=inp}
C {lab_pin.sym} 320 240 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 400 180 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 620 135 0 0 {name=l3 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 -150 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 700 -90 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 700 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 760 340 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 760 60 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -405 0 1 {name=l12 lab=ps1}
C {lab_pin.sym} 920 405 0 1 {name=l13 lab=ns1}
C {lab_pin.sym} 920 -495 0 1 {name=l14 lab=ps2}
C {lab_pin.sym} 920 495 0 1 {name=l15 lab=ns2}
C {lab_pin.sym} 920 -585 0 1 {name=l16 lab=ps3}
C {lab_pin.sym} 920 585 0 1 {name=l17 lab=ns3}
C {lab_pin.sym} 920 -675 0 1 {name=l18 lab=ps4}
C {lab_pin.sym} 920 675 0 1 {name=l19 lab=ns4}
C {lab_pin.sym} 920 -765 0 1 {name=l20 lab=ps5}
C {lab_pin.sym} 920 765 0 1 {name=l21 lab=ns5}
C {lab_pin.sym} 920 -855 0 1 {name=l22 lab=ps6}
C {lab_pin.sym} 920 855 0 1 {name=l23 lab=ns6}
C {lab_pin.sym} 920 -945 0 1 {name=l24 lab=ps7}
C {lab_pin.sym} 920 945 0 1 {name=l25 lab=ns7}
C {lab_pin.sym} 920 -1035 0 1 {name=l26 lab=ps8}
C {lab_pin.sym} 920 1035 0 1 {name=l27 lab=ns8}
C {lab_pin.sym} 920 -1125 0 1 {name=l28 lab=ps9}
C {lab_pin.sym} 920 1125 0 1 {name=l29 lab=ns9}
C {lab_pin.sym} 1060 -240 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1060 360 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1140 -300 0 1 {name=l32 lab=pout}
C {lab_wire.sym} 1340 -160 0 0 {name=l33 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1720 -180 0 1 {name=l34 lab=vcm}
C {lab_pin.sym} 1140 300 0 1 {name=l35 lab=nout}
C {lab_wire.sym} 1340 440 0 0 {name=l36 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 1720 420 0 1 {name=l37 lab=vcm}
C {lab_pin.sym} 1300 -240 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1800 -240 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1300 -100 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1550 -100 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1300 360 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1800 360 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 500 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1550 500 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1140 -240 0 0 {name=l46 lab=selb}
C {lab_pin.sym} 1640 -240 0 0 {name=l47 lab=sel}
C {lab_pin.sym} 1140 -100 0 0 {name=l48 lab=pol}
C {lab_pin.sym} 1390 -100 0 0 {name=l49 lab=polb}
C {lab_pin.sym} 1140 360 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 1640 360 0 0 {name=l51 lab=selb}
C {lab_pin.sym} 1140 500 0 0 {name=l52 lab=polb}
C {lab_pin.sym} 1390 500 0 0 {name=l53 lab=pol}
T {37 unit fingers 4u/8u
27 nA each, weak inversion} 160 270 0 0 0.2 0.2 {}
T {one unit, 27 nA} 420 -190 0 0 0.2 0.2 {}
T {cascode at vcm holds MN2 near
the drain voltage of MN1,
DIBL would add 3 % per volt} 240 -60 0 0 0.2 0.2 {}
T {one unit, 27 nA} 520 300 0 0 0.2 0.2 {}
T {10 units in series
2.70 nA = MP1 / 10} 620 -1000 0 0 0.2 0.2 {}
T {10 units in series
2.70 nA = tbias / 370} 620 1000 0 0 0.2 0.2 {}
T {minimum switches,
sel and selb move
in opposite sense so
their charge cancels} 1200 -440 0 0 0.2 0.2 {}
T {off: to vcm} 1740 -160 0 0 0.2 0.2 {}
T {off: to vcm} 1740 440 0 0 0.2 0.2 {}
T {pol = 0: into inp, out of inn} 1200 60 0 0 0.2 0.2 {}
T {tbias route} 780 350 0 0 0.2 0.2 {}
T {pgate route} 780 70 0 0 0.2 0.2 {}
T {pout route} 1020 -225 0 0 0.2 0.2 {}
T {nout route} 1020 375 0 0 0.2 0.2 {}
