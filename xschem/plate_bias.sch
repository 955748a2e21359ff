v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=src}
C {iopin.sym} -400 160 0 0 {name=p5 lab=snk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=inn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcm}
C {opin.sym} -400 320 0 0 {name=p9 lab=iamp}
C {opin.sym} -400 360 0 0 {name=p10 lab=tbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MP1 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=pref}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {iref 4 uA, 4 unit fingers
2u/2u, Vov near 0.25 V} -40 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MP2 l=2u w=72u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l6 lab=psrc}
C {lab_pin.sym} 280 -700 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 320 -700 0 1 {name=l8 lab=vdd}
T {plate source 36 uA
36 unit fingers, 9 x MP1} 260 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=MP3 l=2u w=3.16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -670 0 1 {name=l10 lab=pnref}
C {lab_pin.sym} 580 -700 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 620 -700 0 1 {name=l12 lab=vdd}
T {1.6 uA into the NMOS reference.
1.58u fingers offset the narrow-width
gain, so the sink balances the
source with the trim centred} 560 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MP5 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 -670 0 1 {name=l14 lab=pamp}
C {lab_pin.sym} 880 -700 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 920 -700 0 1 {name=l16 lab=vdd}
T {iamp 2 uA} 860 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=MP6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=l18 lab=ptest}
C {lab_pin.sym} 1180 -700 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 1220 -700 0 1 {name=l20 lab=vdd}
T {tbias 1 uA, one unit
finger, tracks MP2} 1160 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=MP4 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 -670 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1480 -700 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 1520 -700 0 1 {name=l24 lab=vdd}
T {trim tail 2 uA, no cascode
to keep the tail headroom
at ss with vcm = 1.5 V} 1460 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -700 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 -670 0 1 {name=l26 lab=cn}
C {lab_pin.sym} 1780 -700 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 1820 -700 0 1 {name=l28 lab=vdd}
T {0.5 uA for the NMOS
cascode bias} 1760 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=MPB l=12u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 -670 0 1 {name=l30 lab=cp}
C {lab_pin.sym} 2080 -700 0 0 {name=l31 lab=cp}
C {lab_pin.sym} 2120 -700 0 1 {name=l32 lab=vdd}
T {PMOS cascode bias, weak diode
sets about 0.4 V across
the mirror devices} 2060 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MP1C l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l33 lab=pref}
C {lab_pin.sym} 20 -420 0 1 {name=l34 lab=iref}
C {lab_pin.sym} -20 -450 0 0 {name=l35 lab=cp}
C {lab_pin.sym} 20 -450 0 1 {name=l36 lab=vdd}
T {cascode, same density
as MP2C} -40 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MP2C l=1u w=72u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l37 lab=psrc}
C {lab_pin.sym} 320 -420 0 1 {name=l38 lab=src}
C {lab_pin.sym} 280 -450 0 0 {name=l39 lab=cp}
C {lab_pin.sym} 320 -450 0 1 {name=l40 lab=vdd}
T {plate source cascode} 260 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MP3C l=1u w=3.16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l41 lab=pnref}
C {lab_pin.sym} 620 -420 0 1 {name=l42 lab=gn}
C {lab_pin.sym} 580 -450 0 0 {name=l43 lab=cp}
C {lab_pin.sym} 620 -450 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=MP5C l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l45 lab=pamp}
C {lab_pin.sym} 920 -420 0 1 {name=l46 lab=iamp}
C {lab_pin.sym} 880 -450 0 0 {name=l47 lab=cp}
C {lab_pin.sym} 920 -450 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=MP6C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l49 lab=ptest}
C {lab_pin.sym} 1220 -420 0 1 {name=l50 lab=tbias}
C {lab_pin.sym} 1180 -450 0 0 {name=l51 lab=cp}
C {lab_pin.sym} 1220 -450 0 1 {name=l52 lab=vdd}
T {keeps MP6 at the
same Vds as MP2} 1160 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M13A l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1520 -170 0 1 {name=l54 lab=dump}
C {lab_pin.sym} 1480 -200 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 1520 -200 0 1 {name=l56 lab=tail}
T {M13 halves sense the
common mode of inp, inn
weak inversion for gm} 1460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M13B l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1820 -170 0 1 {name=l58 lab=dump}
C {lab_pin.sym} 1780 -200 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 1820 -200 0 1 {name=l60 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=M14 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 2120 -170 0 1 {name=l62 lab=trim}
C {lab_pin.sym} 2080 -200 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 2120 -200 0 1 {name=l64 lab=tail}
T {M14 = M13A + M13B} 2060 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1C l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l65 lab=gn}
C {lab_pin.sym} -20 100 0 0 {name=l66 lab=cn}
C {lab_pin.sym} 20 130 0 1 {name=l67 lab=nref}
C {lab_pin.sym} 20 100 0 1 {name=l68 lab=vss}
T {cascode, same density
as MN2C} -40 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2C l=1u w=90u ng=90 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l69 lab=snk}
C {lab_pin.sym} 280 100 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 320 130 0 1 {name=l71 lab=sink}
C {lab_pin.sym} 320 100 0 1 {name=l72 lab=vss}
T {sink cascode carries
32.4 uA plus the trim} 260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MN1 l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l73 lab=nref}
C {lab_pin.sym} -20 350 0 0 {name=l74 lab=gn}
C {lab_pin.sym} 20 380 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l76 lab=vss}
T {1.6 uA, 4 fingers
1u/2u, 0.4 uA each} -40 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 350 0 0 {name=MN2 l=2u w=81u ng=81 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l77 lab=sink}
C {lab_pin.sym} 280 350 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 320 380 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l80 lab=vss}
T {81 fingers, 32.4 uA
= 0.9 x 36 uA} 260 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 350 0 0 {name=MN4 l=2u w=18u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l81 lab=sink}
C {lab_pin.sym} 580 350 0 0 {name=l82 lab=trim}
C {lab_pin.sym} 620 380 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l84 lab=vss}
T {trim output 3.6 x MN3
0 to 7.2 uA} 560 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 350 0 0 {name=MN3 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l85 lab=trim}
C {lab_pin.sym} 880 350 0 0 {name=l86 lab=trim}
C {lab_pin.sym} 920 380 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l88 lab=vss}
T {trim diode, 1 uA
at balance} 860 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 350 0 0 {name=MN6 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l89 lab=dump}
C {lab_pin.sym} 1180 350 0 0 {name=l90 lab=dump}
C {lab_pin.sym} 1220 380 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l92 lab=vss}
T {matches the drain
voltage of M13 to M14} 1160 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 350 0 0 {name=MNB l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l93 lab=cn}
C {lab_pin.sym} 1780 350 0 0 {name=l94 lab=cn}
C {lab_pin.sym} 1820 380 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l96 lab=vss}
T {NMOS cascode bias
weak diode} 1760 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 350 0 0 {name=MN5 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l97 lab=cp}
C {lab_pin.sym} 2080 350 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 2120 380 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 350 0 1 {name=l100 lab=vss}
T {0.5 uA for MPB} 2060 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l101 lab=src}
C {lab_pin.sym} 600 -170 0 1 {name=l102 lab=vss}
T {src route} 560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l103 lab=snk}
C {lab_pin.sym} 900 -170 0 1 {name=l104 lab=vss}
T {snk route} 860 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l105 lab=trim}
C {lab_pin.sym} 1200 -170 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 650 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=l107 lab=inp}
C {lab_pin.sym} 600 680 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 650 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 620 0 1 {name=l109 lab=inn}
C {lab_pin.sym} 900 680 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 620 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 1200 680 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 650 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 620 0 1 {name=l113 lab=iref}
C {lab_pin.sym} 1500 680 0 1 {name=l114 lab=vss}
T {gate bus of seven mirrors} 1460 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 650 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1800 620 0 1 {name=l115 lab=gn}
C {lab_pin.sym} 1800 680 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 650 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 620 0 1 {name=l117 lab=cp}
C {lab_pin.sym} 2100 680 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 650 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 620 0 1 {name=l119 lab=cn}
C {lab_pin.sym} 2400 680 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 650 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 620 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 2700 680 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 650 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 620 0 1 {name=l123 lab=iamp}
C {lab_pin.sym} 3000 680 0 1 {name=l124 lab=vss}
T {route to the amplifier} 2960 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 650 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 620 0 1 {name=l125 lab=tbias}
C {lab_pin.sym} 3300 680 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 650 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 620 0 1 {name=l127 lab=dump}
C {lab_pin.sym} 3600 680 0 1 {name=l128 lab=vss}
T {plate bias: mirror 1 uA per PMOS finger, 0.4 uA per NMOS finger} -400 -900 0 0 0.3 0.3 {}
