v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=gp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=gn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=dp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=dn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=fp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=fn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=cmc}
C {opin.sym} -400 400 0 0 {name=p11 lab=outp}
C {opin.sym} -400 440 0 0 {name=p12 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MB1 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {ibias 2 uA, 0.5 uA per finger} -40 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -700 0 0 {name=MB2 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 320 -670 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 -700 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 320 -700 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -670 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 580 -700 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 620 -700 0 1 {name=l12 lab=vdd}
T {PMOS reference 1 uA per finger} 560 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 -670 0 1 {name=l14 lab=vbnc}
C {lab_pin.sym} 880 -700 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 920 -700 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l17 lab=vbnc}
C {lab_pin.sym} 1220 -670 0 1 {name=l18 lab=xbn}
C {lab_pin.sym} 1180 -700 0 0 {name=l19 lab=vbnc}
C {lab_pin.sym} 1220 -700 0 1 {name=l20 lab=vss}
T {two stacked diodes} 1160 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -700 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l21 lab=xbn}
C {lab_pin.sym} 1520 -670 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1480 -700 0 0 {name=l23 lab=xbn}
C {lab_pin.sym} 1520 -700 0 1 {name=l24 lab=vss}
T {set the NMOS cascode gates} 1460 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -700 0 0 {name=MB7 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 1820 -670 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1780 -700 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1820 -700 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=MB8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l29 lab=xbp}
C {lab_pin.sym} 2120 -670 0 1 {name=l30 lab=vbpc}
C {lab_pin.sym} 2080 -700 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 2120 -700 0 1 {name=l32 lab=vdd}
T {two stacked diodes} 2060 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l34 lab=xbp}
C {lab_pin.sym} -20 -400 0 0 {name=l35 lab=xbp}
C {lab_pin.sym} 20 -400 0 1 {name=l36 lab=vdd}
T {set the PMOS cascode gates} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MT l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 280 -400 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 320 -400 0 1 {name=l40 lab=vdd}
T {tail 10 uA} 260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M1P l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 620 -370 0 1 {name=l42 lab=dp}
C {lab_pin.sym} 580 -400 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 620 -400 0 1 {name=l44 lab=tail}
T {weak inversion for gm} 560 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M1N l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 920 -370 0 1 {name=l46 lab=dn}
C {lab_pin.sym} 880 -400 0 0 {name=l47 lab=gn}
C {lab_pin.sym} 920 -400 0 1 {name=l48 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MSP l=2u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l49 lab=fp}
C {lab_pin.sym} 1220 -370 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1180 -400 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 1220 -400 0 1 {name=l52 lab=vss}
T {fold sinks 7 uA} 1160 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=MSN l=2u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l53 lab=fn}
C {lab_pin.sym} 1520 -370 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1480 -400 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 1520 -400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=MCNP l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l57 lab=o1p}
C {lab_pin.sym} 1820 -370 0 1 {name=l58 lab=fp}
C {lab_pin.sym} 1780 -400 0 0 {name=l59 lab=vbnc}
C {lab_pin.sym} 1820 -400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -400 0 0 {name=MCNN l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l61 lab=o1n}
C {lab_pin.sym} 2120 -370 0 1 {name=l62 lab=fn}
C {lab_pin.sym} 2080 -400 0 0 {name=l63 lab=vbnc}
C {lab_pin.sym} 2120 -400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MCPP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l65 lab=upp}
C {lab_pin.sym} 20 -70 0 1 {name=l66 lab=o1p}
C {lab_pin.sym} -20 -100 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 20 -100 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MCPN l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l69 lab=upn}
C {lab_pin.sym} 320 -70 0 1 {name=l70 lab=o1n}
C {lab_pin.sym} 280 -100 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 320 -100 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MLP l=1u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l74 lab=upp}
C {lab_pin.sym} 580 -100 0 0 {name=l75 lab=cmc}
C {lab_pin.sym} 620 -100 0 1 {name=l76 lab=vdd}
T {short loads keep the cmc pole high} 560 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MLN l=1u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l78 lab=upn}
C {lab_pin.sym} 880 -100 0 0 {name=l79 lab=cmc}
C {lab_pin.sym} 920 -100 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MFP l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l82 lab=g2p}
C {lab_pin.sym} 1180 -100 0 0 {name=l83 lab=o1p}
C {lab_pin.sym} 1220 -100 0 1 {name=l84 lab=vss}
T {source follower} 1160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=MFN l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1520 -70 0 1 {name=l86 lab=g2n}
C {lab_pin.sym} 1480 -100 0 0 {name=l87 lab=o1n}
C {lab_pin.sym} 1520 -100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=MFSP l=2u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l89 lab=g2p}
C {lab_pin.sym} 1820 -70 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} 1820 -100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=MFSN l=2u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l93 lab=g2n}
C {lab_pin.sym} 2120 -70 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2080 -100 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 2120 -100 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5P l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l97 lab=c2p}
C {lab_pin.sym} 20 230 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l99 lab=g2p}
C {lab_pin.sym} 20 200 0 1 {name=l100 lab=vss}
T {second stage} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M5N l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l101 lab=c2n}
C {lab_pin.sym} 320 230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l103 lab=g2n}
C {lab_pin.sym} 320 200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6P l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 620 230 0 1 {name=l106 lab=c2p}
C {lab_pin.sym} 580 200 0 0 {name=l107 lab=vbnc}
C {lab_pin.sym} 620 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M6N l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 920 230 0 1 {name=l110 lab=c2n}
C {lab_pin.sym} 880 200 0 0 {name=l111 lab=vbnc}
C {lab_pin.sym} 920 200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M7P l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l113 lab=u2p}
C {lab_pin.sym} 1220 230 0 1 {name=l114 lab=outp}
C {lab_pin.sym} 1180 200 0 0 {name=l115 lab=vbpc}
C {lab_pin.sym} 1220 200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=M7N l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l117 lab=u2n}
C {lab_pin.sym} 1520 230 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l119 lab=vbpc}
C {lab_pin.sym} 1520 200 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M8P l=2u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l122 lab=u2p}
C {lab_pin.sym} 1780 200 0 0 {name=l123 lab=pb}
C {lab_pin.sym} 1820 200 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=M8N l=2u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2120 230 0 1 {name=l126 lab=u2n}
C {lab_pin.sym} 2080 200 0 0 {name=l127 lab=pb}
C {lab_pin.sym} 2120 200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RZP w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l129 lab=outp}
C {lab_pin.sym} 0 530 0 1 {name=l130 lab=zp}
T {nulling resistor} -40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=RZN w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 1 {name=l131 lab=outn}
C {lab_pin.sym} 300 530 0 1 {name=l132 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l133 lab=o1p}
C {lab_pin.sym} 600 530 0 1 {name=l134 lab=zp}
T {Miller} 560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l135 lab=o1n}
C {lab_pin.sym} 900 530 0 1 {name=l136 lab=zn}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l137 lab=o1p}
C {lab_pin.sym} 1200 530 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l139 lab=o1n}
C {lab_pin.sym} 1500 530 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 1800 530 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=l143 lab=outn}
C {lab_pin.sym} 2100 530 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l145 lab=g2p}
C {lab_pin.sym} 0 830 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l147 lab=g2n}
C {lab_pin.sym} 300 830 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l149 lab=fp}
C {lab_pin.sym} 600 830 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l151 lab=fn}
C {lab_pin.sym} 900 830 0 1 {name=l152 lab=vss}
T {ota: folded cascode, followers, cascode second stage} -400 -1000 0 0 0.3 0.3 {}
