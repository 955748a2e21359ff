v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rstb}
C {sg13g2_pr/cap_cmim.sym} 0 -700 0 0 {name=CA1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 -670 0 1 {name=l2 lab=xn}
T {C_INT 16 units a side, 0.25 pF each,
trimmed to 8 mV/mT at tt} -40 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -700 0 0 {name=CA2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 300 -670 0 1 {name=l4 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 600 -700 0 0 {name=CA3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -730 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 600 -670 0 1 {name=l6 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=CA4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -730 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 900 -670 0 1 {name=l8 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1200 -700 0 0 {name=CA5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 1200 -670 0 1 {name=l10 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=CA6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 1500 -670 0 1 {name=l12 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1800 -700 0 0 {name=CA7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 1800 -670 0 1 {name=l14 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=CA8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 2100 -670 0 1 {name=l16 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CA9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 0 -370 0 1 {name=l18 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CA10 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 300 -370 0 1 {name=l20 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CA11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 600 -370 0 1 {name=l22 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CA12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l23 lab=inp}
C {lab_pin.sym} 900 -370 0 1 {name=l24 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CA13 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l25 lab=inp}
C {lab_pin.sym} 1200 -370 0 1 {name=l26 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=CA14 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 1500 -370 0 1 {name=l28 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CA15 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 1800 -370 0 1 {name=l30 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 2100 -400 0 0 {name=CA16 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 1 {name=l31 lab=inp}
C {lab_pin.sym} 2100 -370 0 1 {name=l32 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CB1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l53 lab=inn}
C {lab_pin.sym} 600 230 0 1 {name=l54 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CB2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 900 230 0 1 {name=l56 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CB3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l57 lab=inn}
C {lab_pin.sym} 1200 230 0 1 {name=l58 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CB4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l59 lab=inn}
C {lab_pin.sym} 1500 230 0 1 {name=l60 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CB5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l61 lab=inn}
C {lab_pin.sym} 1800 230 0 1 {name=l62 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CB6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l63 lab=inn}
C {lab_pin.sym} 2100 230 0 1 {name=l64 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CB7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l65 lab=inn}
C {lab_pin.sym} 0 530 0 1 {name=l66 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CB8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l67 lab=inn}
C {lab_pin.sym} 300 530 0 1 {name=l68 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CB9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l69 lab=inn}
C {lab_pin.sym} 600 530 0 1 {name=l70 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CB10 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l71 lab=inn}
C {lab_pin.sym} 900 530 0 1 {name=l72 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CB11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l73 lab=inn}
C {lab_pin.sym} 1200 530 0 1 {name=l74 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CB12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 1500 530 0 1 {name=l76 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CB13 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 1800 530 0 1 {name=l78 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=CB14 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=l79 lab=inn}
C {lab_pin.sym} 2100 530 0 1 {name=l80 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CB15 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l81 lab=inn}
C {lab_pin.sym} 0 830 0 1 {name=l82 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CB16 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l83 lab=inn}
C {lab_pin.sym} 300 830 0 1 {name=l84 lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MNIN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l105 lab=xn}
C {lab_pin.sym} 1220 1130 0 1 {name=l106 lab=outn}
C {lab_pin.sym} 1180 1100 0 0 {name=l107 lab=rstb}
C {lab_pin.sym} 1220 1100 0 1 {name=l108 lab=vss}
T {integrate} 1160 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MPIN l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l109 lab=xn}
C {lab_pin.sym} 1520 1130 0 1 {name=l110 lab=outn}
C {lab_pin.sym} 1480 1100 0 0 {name=l111 lab=rst}
C {lab_pin.sym} 1520 1100 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MNIP l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l113 lab=xp}
C {lab_pin.sym} 1820 1130 0 1 {name=l114 lab=outp}
C {lab_pin.sym} 1780 1100 0 0 {name=l115 lab=rstb}
C {lab_pin.sym} 1820 1100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1100 0 0 {name=MPIP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l117 lab=xp}
C {lab_pin.sym} 2120 1130 0 1 {name=l118 lab=outp}
C {lab_pin.sym} 2080 1100 0 0 {name=l119 lab=rst}
C {lab_pin.sym} 2120 1100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNVN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l121 lab=xn}
C {lab_pin.sym} 20 1430 0 1 {name=l122 lab=vcm}
C {lab_pin.sym} -20 1400 0 0 {name=l123 lab=rst}
C {lab_pin.sym} 20 1400 0 1 {name=l124 lab=vss}
T {plate to vcm} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MPVN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l125 lab=xn}
C {lab_pin.sym} 320 1430 0 1 {name=l126 lab=vcm}
C {lab_pin.sym} 280 1400 0 0 {name=l127 lab=rstb}
C {lab_pin.sym} 320 1400 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNVP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l129 lab=xp}
C {lab_pin.sym} 620 1430 0 1 {name=l130 lab=vcm}
C {lab_pin.sym} 580 1400 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 620 1400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1400 0 0 {name=MPVP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l133 lab=xp}
C {lab_pin.sym} 920 1430 0 1 {name=l134 lab=vcm}
C {lab_pin.sym} 880 1400 0 0 {name=l135 lab=rstb}
C {lab_pin.sym} 920 1400 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MNFN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l137 lab=outn}
C {lab_pin.sym} 1220 1430 0 1 {name=l138 lab=inp}
C {lab_pin.sym} 1180 1400 0 0 {name=l139 lab=rst}
C {lab_pin.sym} 1220 1400 0 1 {name=l140 lab=vss}
T {output to input} 1160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MPFN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 1520 1430 0 1 {name=l142 lab=inp}
C {lab_pin.sym} 1480 1400 0 0 {name=l143 lab=rstb}
C {lab_pin.sym} 1520 1400 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MNFP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l145 lab=outp}
C {lab_pin.sym} 1820 1430 0 1 {name=l146 lab=inn}
C {lab_pin.sym} 1780 1400 0 0 {name=l147 lab=rst}
C {lab_pin.sym} 1820 1400 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=MPFP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l149 lab=outp}
C {lab_pin.sym} 2120 1430 0 1 {name=l150 lab=inn}
C {lab_pin.sym} 2080 1400 0 0 {name=l151 lab=rstb}
C {lab_pin.sym} 2120 1400 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 1 {name=l153 lab=xn}
C {lab_pin.sym} 0 1730 0 1 {name=l154 lab=vss}
T {bottom plates} -40 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 1670 0 1 {name=l155 lab=xp}
C {lab_pin.sym} 300 1730 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 1 {name=l157 lab=inp}
C {lab_pin.sym} 600 1730 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1700 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1670 0 1 {name=l159 lab=inn}
C {lab_pin.sym} 900 1730 0 1 {name=l160 lab=vss}
T {integ_cap: C_INT with reset and offset storage} -400 -1000 0 0 0.3 0.3 {}
