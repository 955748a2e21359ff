v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -980 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 820 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -700 0 1 {name=p3 lab=iref}
C {iopin.sym} 3700 -140 0 0 {name=p4 lab=src}
C {iopin.sym} 3700 40 0 0 {name=p5 lab=snk}
C {ipin.sym} 0 380 0 0 {name=p6 lab=inp}
C {ipin.sym} 0 500 0 0 {name=p7 lab=inn}
C {ipin.sym} 0 620 0 0 {name=p8 lab=vcm}
C {opin.sym} 3700 -240 0 0 {name=p9 lab=iamp}
C {opin.sym} 3700 -340 0 0 {name=p10 lab=tbias}
C {ipin.sym} 0 740 0 0 {name=p11 lab=trim_on}
C {ipin.sym} 0 780 0 0 {name=p12 lab=trim_off}
T {plate bias: mirror 1 uA per PMOS finger, 0.4 uA per NMOS finger} 0 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MP1 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MP3 l=2u w=3.16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=MP4 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -600 0 0 {name=MP2 l=2u w=72u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -600 0 0 {name=MP5 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -600 0 0 {name=MP6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 -670 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MP1C l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MP3C l=1u w=3.16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -420 0 0 {name=MP2C l=1u w=72u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -420 0 0 {name=MP5C l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -420 0 0 {name=MP6C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MNB l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MPB l=12u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=MN5 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 740 170 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -170 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN1C l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MN1 l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 90 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -240 0 0 {name=M13A l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -240 0 0 {name=M13B l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -240 0 0 {name=M14 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2050 -330 2 1 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -80 0 0 {name=MN6 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 -110 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -80 0 0 {name=MN3 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -80 0 0 {name=MH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2060 -140 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 130 0 0 {name=CH model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 260 0 0 {name=MN4 l=2u w=18u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2380 290 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 100 0 0 {name=MN2C l=1u w=90u ng=90 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 260 0 0 {name=MN2 l=2u w=81u ng=81 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3550 -170 2 1 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3550 -270 2 1 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3550 -370 2 1 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3550 10 2 1 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 410 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 530 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 650 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
N 320 -630 320 -660 {lab=vdd}
N 320 -600 400 -600 {lab=vdd}
N 280 -600 250 -600 {lab=iref}
N 250 -600 250 -700 {lab=iref}
N 620 -630 620 -660 {lab=vdd}
N 620 -600 700 -600 {lab=vdd}
N 580 -600 550 -600 {lab=iref}
N 550 -600 550 -700 {lab=iref}
N 1220 -630 1220 -660 {lab=vdd}
N 1220 -600 1300 -600 {lab=vdd}
N 1180 -600 1150 -600 {lab=iref}
N 1150 -600 1150 -700 {lab=iref}
N 1520 -630 1520 -660 {lab=vdd}
N 1520 -600 1600 -600 {lab=vdd}
N 1480 -600 1450 -600 {lab=iref}
N 1450 -600 1450 -700 {lab=iref}
N 2780 -630 2780 -660 {lab=vdd}
N 2780 -600 2860 -600 {lab=vdd}
N 2740 -600 2710 -600 {lab=iref}
N 2710 -600 2710 -700 {lab=iref}
N 3080 -630 3080 -660 {lab=vdd}
N 3080 -600 3160 -600 {lab=vdd}
N 3040 -600 3010 -600 {lab=iref}
N 3010 -600 3010 -700 {lab=iref}
N 3380 -630 3380 -660 {lab=vdd}
N 3380 -600 3460 -600 {lab=vdd}
N 3340 -600 3310 -600 {lab=iref}
N 3310 -600 3310 -700 {lab=iref}
N 0 -700 100 -700 {lab=iref}
N 100 -700 180 -700 {lab=iref}
N 180 -700 250 -700 {lab=iref}
N 250 -700 550 -700 {lab=iref}
N 550 -700 1150 -700 {lab=iref}
N 1150 -700 1450 -700 {lab=iref}
N 1450 -700 2710 -700 {lab=iref}
N 2710 -700 3010 -700 {lab=iref}
N 3010 -700 3310 -700 {lab=iref}
N 320 -570 320 -510 {lab=pref}
N 320 -510 320 -450 {lab=pref}
N 280 -420 240 -420 {lab=cp}
N 320 -420 400 -420 {lab=vdd}
N 1220 -570 1220 -510 {lab=pnref}
N 1220 -510 1220 -450 {lab=pnref}
N 1180 -420 1140 -420 {lab=cp}
N 1220 -420 1300 -420 {lab=vdd}
N 2780 -570 2780 -510 {lab=psrc}
N 2780 -510 2780 -450 {lab=psrc}
N 2740 -420 2700 -420 {lab=cp}
N 2780 -420 2860 -420 {lab=vdd}
N 3080 -570 3080 -510 {lab=pamp}
N 3080 -510 3080 -450 {lab=pamp}
N 3040 -420 3000 -420 {lab=cp}
N 3080 -420 3160 -420 {lab=vdd}
N 3380 -570 3380 -510 {lab=ptest}
N 3380 -510 3380 -450 {lab=ptest}
N 3340 -420 3300 -420 {lab=cp}
N 3380 -420 3460 -420 {lab=vdd}
N 320 -390 320 -360 {lab=iref}
N 320 -360 180 -360 {lab=iref}
N 180 -360 180 -700 {lab=iref}
N 620 -570 620 140 {lab=cn}
N 620 140 620 200 {lab=cn}
N 620 200 620 230 {lab=cn}
N 620 200 560 200 {lab=cn}
N 560 200 560 260 {lab=cn}
N 560 260 580 260 {lab=cn}
N 620 140 740 140 {lab=cn}
N 740 140 840 140 {lab=cn}
N 840 140 840 260 {lab=cn}
N 840 260 880 260 {lab=cn}
N 920 -570 920 -540 {lab=cp}
N 920 -540 920 -300 {lab=cp}
N 920 -300 920 -200 {lab=cp}
N 920 -200 920 230 {lab=cp}
N 920 -540 860 -540 {lab=cp}
N 860 -540 860 -600 {lab=cp}
N 860 -600 880 -600 {lab=cp}
N 920 -200 1000 -200 {lab=cp}
N 920 -630 920 -660 {lab=vdd}
N 920 -600 1000 -600 {lab=vdd}
N 620 290 620 320 {lab=vss}
N 620 260 700 260 {lab=vss}
N 920 290 920 320 {lab=vss}
N 920 260 1000 260 {lab=vss}
N 1220 -390 1220 -100 {lab=gn}
N 1220 -100 1220 20 {lab=gn}
N 1220 20 1220 70 {lab=gn}
N 1220 20 1100 20 {lab=gn}
N 1100 20 1100 60 {lab=gn}
N 1100 60 1100 260 {lab=gn}
N 1100 260 1180 260 {lab=gn}
N 1100 60 1040 60 {lab=gn}
N 1220 130 1220 180 {lab=nref}
N 1220 180 1220 230 {lab=nref}
N 1180 100 1140 100 {lab=cn}
N 1220 100 1300 100 {lab=vss}
N 1220 290 1220 320 {lab=vss}
N 1220 260 1300 260 {lab=vss}
N 1520 -570 1520 -300 {lab=tail}
N 1520 -300 1520 -270 {lab=tail}
N 1520 -300 1570 -300 {lab=tail}
N 1570 -300 1720 -300 {lab=tail}
N 1720 -300 1770 -300 {lab=tail}
N 1770 -300 1920 -300 {lab=tail}
N 1920 -300 1970 -300 {lab=tail}
N 1970 -300 2050 -300 {lab=tail}
N 1520 -240 1570 -240 {lab=tail}
N 1570 -240 1570 -300 {lab=tail}
N 1720 -240 1770 -240 {lab=tail}
N 1770 -240 1770 -300 {lab=tail}
N 1720 -300 1720 -270 {lab=tail}
N 1920 -240 1970 -240 {lab=tail}
N 1970 -240 1970 -300 {lab=tail}
N 1920 -300 1920 -270 {lab=tail}
N 1480 -240 1440 -240 {lab=inp}
N 1680 -240 1640 -240 {lab=inn}
N 1880 -240 1840 -240 {lab=vcm}
N 1520 -210 1520 -170 {lab=dump}
N 1520 -170 1600 -170 {lab=dump}
N 1600 -170 1720 -170 {lab=dump}
N 1720 -210 1720 -170 {lab=dump}
N 1720 -170 1720 -140 {lab=dump}
N 1720 -140 1720 -110 {lab=dump}
N 1720 -140 1660 -140 {lab=dump}
N 1660 -140 1660 -80 {lab=dump}
N 1660 -80 1680 -80 {lab=dump}
N 1600 -170 1600 -140 {lab=dump}
N 1720 -50 1720 -20 {lab=vss}
N 1720 -80 1800 -80 {lab=vss}
N 1920 -210 1920 -170 {lab=trim}
N 1920 -170 1920 -140 {lab=trim}
N 1920 -140 1920 -110 {lab=trim}
N 1920 -140 1860 -140 {lab=trim}
N 1860 -140 1860 -80 {lab=trim}
N 1860 -80 1880 -80 {lab=trim}
N 1920 -50 1920 -20 {lab=vss}
N 1920 -80 2000 -80 {lab=vss}
N 1920 -170 2060 -170 {lab=trim}
N 2060 -170 2220 -170 {lab=trim}
N 2220 -170 2220 -110 {lab=trim}
N 2180 -80 2140 -80 {lab=trim_on}
N 2220 -80 2300 -80 {lab=vss}
N 2220 -50 2220 100 {lab=trimg}
N 2220 100 2220 260 {lab=trimg}
N 2220 260 2340 260 {lab=trimg}
N 2340 260 2380 260 {lab=trimg}
N 2380 260 2480 260 {lab=trimg}
N 2220 100 2300 100 {lab=trimg}
N 2520 290 2520 320 {lab=vss}
N 2520 260 2600 260 {lab=vss}
N 2780 130 2780 180 {lab=sink}
N 2780 180 2780 230 {lab=sink}
N 2780 180 2650 180 {lab=sink}
N 2650 180 2520 180 {lab=sink}
N 2520 180 2520 230 {lab=sink}
N 2740 100 2700 100 {lab=cn}
N 2780 100 2860 100 {lab=vss}
N 2740 260 2700 260 {lab=gn}
N 2780 290 2780 320 {lab=vss}
N 2780 260 2860 260 {lab=vss}
N 2780 -390 2780 -140 {lab=src}
N 2780 -140 3550 -140 {lab=src}
N 3550 -140 3700 -140 {lab=src}
N 3080 -390 3080 -240 {lab=iamp}
N 3080 -240 3550 -240 {lab=iamp}
N 3550 -240 3700 -240 {lab=iamp}
N 3380 -390 3380 -340 {lab=tbias}
N 3380 -340 3550 -340 {lab=tbias}
N 3550 -340 3700 -340 {lab=tbias}
N 2780 70 2780 40 {lab=snk}
N 2780 40 3550 40 {lab=snk}
N 3550 40 3700 40 {lab=snk}
N 0 380 120 380 {lab=inp}
N 120 380 200 380 {lab=inp}
N 0 500 120 500 {lab=inn}
N 120 500 200 500 {lab=inn}
N 0 620 120 620 {lab=vcm}
N 120 620 200 620 {lab=vcm}
C {lab_pin.sym} 320 -660 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 400 -600 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 620 -660 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 700 -600 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1220 -660 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1300 -600 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1520 -660 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1600 -600 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 2780 -660 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 2860 -600 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 3080 -660 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 3160 -600 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 3380 -660 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 3460 -600 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 100 -640 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -510 0 1 {name=l16 lab=pref}
C {lab_pin.sym} 240 -420 0 0 {name=l17 lab=cp}
C {lab_pin.sym} 400 -420 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 -510 0 1 {name=l19 lab=pnref}
C {lab_pin.sym} 1140 -420 0 0 {name=l20 lab=cp}
C {lab_pin.sym} 1300 -420 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2780 -510 0 1 {name=l22 lab=psrc}
C {lab_pin.sym} 2700 -420 0 0 {name=l23 lab=cp}
C {lab_pin.sym} 2860 -420 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 3080 -510 0 1 {name=l25 lab=pamp}
C {lab_pin.sym} 3000 -420 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 3160 -420 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3380 -510 0 1 {name=l28 lab=ptest}
C {lab_pin.sym} 3300 -420 0 0 {name=l29 lab=cp}
C {lab_pin.sym} 3460 -420 0 1 {name=l30 lab=vdd}
C {lab_wire.sym} 700 140 0 0 {name=l31 sig_type=std_logic lab=cn}
C {lab_pin.sym} 740 200 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 920 -300 0 0 {name=l33 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1000 -140 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 -660 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 -600 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 620 320 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 700 260 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 260 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 1220 -100 0 0 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1040 120 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l43 lab=nref}
C {lab_pin.sym} 1140 100 0 0 {name=l44 lab=cn}
C {lab_pin.sym} 1300 100 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 1650 -300 0 0 {name=l48 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1560 -170 0 0 {name=l49 sig_type=std_logic lab=dump}
C {lab_wire.sym} 2140 -170 0 0 {name=l50 sig_type=std_logic lab=trim}
C {lab_pin.sym} 2050 -360 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1440 -240 0 0 {name=l52 lab=inp}
C {lab_pin.sym} 1640 -240 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 1840 -240 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 1600 -80 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1720 -20 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1800 -80 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1920 -20 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2000 -80 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2060 -110 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2140 -80 0 0 {name=l61 lab=trim_on}
C {lab_pin.sym} 2300 -80 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2300 160 0 1 {name=l63 lab=vss}
C {lab_wire.sym} 2340 260 0 0 {name=l64 sig_type=std_logic lab=trimg}
C {lab_pin.sym} 2380 320 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2520 320 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2600 260 0 1 {name=l67 lab=vss}
C {lab_wire.sym} 2650 180 0 0 {name=l68 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2700 100 0 0 {name=l69 lab=cn}
C {lab_pin.sym} 2860 100 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2700 260 0 0 {name=l71 lab=gn}
C {lab_pin.sym} 2780 320 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2860 260 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3550 -200 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 3550 -300 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3550 -400 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 3550 -20 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 200 380 0 1 {name=l78 lab=inp}
C {lab_pin.sym} 120 440 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 200 500 0 1 {name=l80 lab=inn}
C {lab_pin.sym} 120 560 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 200 620 0 1 {name=l82 lab=vcm}
C {lab_pin.sym} 120 680 0 1 {name=l83 lab=vss}
T {iref 4 uA, 4 unit fingers
2u/2u, Vov near 0.25 V} 240 -840 0 0 0.2 0.2 {}
T {0.5 uA for the NMOS
cascode bias} 540 -840 0 0 0.2 0.2 {}
T {PMOS cascode bias, weak diode
sets about 0.4 V across
the mirror devices} 840 -840 0 0 0.2 0.2 {}
T {1.6 uA into the NMOS reference.
1.58u fingers offset the narrow-width
gain, so the sink balances the
source with the trim centred} 1140 -840 0 0 0.2 0.2 {}
T {trim tail 2 uA, no cascode
to keep the tail headroom
at ss with vcm = 1.5 V} 1440 -840 0 0 0.2 0.2 {}
T {plate source 36 uA
36 unit fingers, 9 x MP1} 2700 -840 0 0 0.2 0.2 {}
T {iamp 2 uA} 3000 -840 0 0 0.2 0.2 {}
T {tbias 1 uA, one unit
finger, tracks MP2} 3300 -840 0 0 0.2 0.2 {}
T {cascode, same density
as MP2C} 340 -375 0 0 0.2 0.2 {}
T {cascode} 1240 -375 0 0 0.2 0.2 {}
T {plate source cascode} 2800 -375 0 0 0.2 0.2 {}
T {cascode} 3100 -375 0 0 0.2 0.2 {}
T {keeps MP6 at the
same Vds as MP2} 3400 -395 0 0 0.2 0.2 {}
T {NMOS cascode bias
weak diode} 540 350 0 0 0.2 0.2 {}
T {0.5 uA for MPB} 860 350 0 0 0.2 0.2 {}
T {cascode, same density
as MN2C} 1330 110 0 0 0.2 0.2 {}
T {1.6 uA, 4 fingers
1u/2u, 0.4 uA each} 1160 350 0 0 0.2 0.2 {}
T {M13 halves sense the
common mode of inp, inn
weak inversion for gm} 1560 -420 0 0 0.2 0.2 {}
T {M14 = M13A + M13B} 1860 -380 0 0 0.2 0.2 {}
T {matches the drain
voltage of M13 to M14} 1620 20 0 0 0.2 0.2 {}
T {trim diode, 1 uA
at balance} 1880 20 0 0 0.2 0.2 {}
T {hold switch, closed
while trim_on is high} 2320 -40 0 0 0.2 0.2 {}
T {0.3 pF holds trimg
while trim_on is low} 2330 185 0 0 0.2 0.2 {}
T {trim output 3.6 x MN3
0 to 7.2 uA} 2440 350 0 0 0.2 0.2 {}
T {81 fingers, 32.4 uA
= 0.9 x 36 uA} 2740 350 0 0 0.2 0.2 {}
T {sink cascode carries
32.4 uA plus the trim} 2900 120 0 0 0.2 0.2 {}
T {gate bus of seven mirrors} 60 -620 0 0 0.2 0.2 {}
T {route to the amplifier} 3580 -230 0 0 0.2 0.2 {}
T {src route} 3580 -130 0 0 0.2 0.2 {}
T {snk route} 3580 50 0 0 0.2 0.2 {}
T {input routes} 280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 180 0 0 {name=MHD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2160 150 2160 100 {lab=trimg}
N 2160 100 2220 100 {lab=trimg}
N 2160 210 2160 260 {lab=trimg}
N 2160 260 2220 260 {lab=trimg}
C {lab_pin.sym} 2160 180 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 2120 180 0 0 {name=l201 lab=trim_off}
T {dummy, half of MH,
takes back its charge} 1980 220 0 0 0.2 0.2 {}
