v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 1320 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 0 0 1 {name=p3 lab=inp}
C {iopin.sym} -300 800 0 1 {name=p4 lab=inn}
C {iopin.sym} 5500 1160 0 0 {name=p5 lab=outp}
C {iopin.sym} 5500 360 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 440 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 480 0 0 {name=p8 lab=rst}
C {ipin.sym} -300 520 0 0 {name=p9 lab=rstb}
T {integ_cap: C_INT with reset and offset storage} -300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CA1 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=CA2 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=CA3 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 60 0 0 {name=CA4 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 60 0 0 {name=CA5 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=CA6 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=CA7 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 60 0 0 {name=CA8 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 60 0 0 {name=CA9 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 60 0 0 {name=CA10 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 60 0 0 {name=CA11 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 60 0 0 {name=CA12 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 60 0 0 {name=CA13 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 60 0 0 {name=CA14 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 60 0 0 {name=CA15 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 60 0 0 {name=CA16 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=CB1 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 860 0 0 {name=CB2 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 860 0 0 {name=CB3 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 860 0 0 {name=CB4 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 860 0 0 {name=CB5 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 860 0 0 {name=CB6 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 860 0 0 {name=CB7 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 860 0 0 {name=CB8 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 860 0 0 {name=CB9 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 860 0 0 {name=CB10 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 860 0 0 {name=CB11 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 860 0 0 {name=CB12 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 860 0 0 {name=CB13 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 860 0 0 {name=CB14 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 860 0 0 {name=CB15 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 860 0 0 {name=CB16 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 240 0 0 {name=MNIN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 240 0 0 {name=MPIN l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1040 0 0 {name=MNIP l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 1040 0 0 {name=MPIP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 240 0 0 {name=MNVN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 240 0 0 {name=MPVN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1040 0 0 {name=MNVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1040 0 0 {name=MPVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -140 0 0 {name=MNFN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -140 0 0 {name=MPFN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 660 0 0 {name=MNFP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 660 0 0 {name=MPFP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3950 150 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3950 950 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -150 30 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -150 830 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 0 0 0 30 {lab=inp}
N 0 90 0 120 {lab=xn}
N 200 0 200 30 {lab=inp}
N 200 90 200 120 {lab=xn}
N 400 0 400 30 {lab=inp}
N 400 90 400 120 {lab=xn}
N 600 0 600 30 {lab=inp}
N 600 90 600 120 {lab=xn}
N 800 0 800 30 {lab=inp}
N 800 90 800 120 {lab=xn}
N 1000 0 1000 30 {lab=inp}
N 1000 90 1000 120 {lab=xn}
N 1200 0 1200 30 {lab=inp}
N 1200 90 1200 120 {lab=xn}
N 1400 0 1400 30 {lab=inp}
N 1400 90 1400 120 {lab=xn}
N 1600 0 1600 30 {lab=inp}
N 1600 90 1600 120 {lab=xn}
N 1800 0 1800 30 {lab=inp}
N 1800 90 1800 120 {lab=xn}
N 2000 0 2000 30 {lab=inp}
N 2000 90 2000 120 {lab=xn}
N 2200 0 2200 30 {lab=inp}
N 2200 90 2200 120 {lab=xn}
N 2400 0 2400 30 {lab=inp}
N 2400 90 2400 120 {lab=xn}
N 2600 0 2600 30 {lab=inp}
N 2600 90 2600 120 {lab=xn}
N 2800 0 2800 30 {lab=inp}
N 2800 90 2800 120 {lab=xn}
N 3000 0 3000 30 {lab=inp}
N 3000 90 3000 120 {lab=xn}
N 4520 -140 4600 -140 {lab=vss}
C {lab_pin.sym} 4600 -140 0 1 {name=l1 lab=vss}
N 4820 -140 4900 -140 {lab=vdd}
C {lab_pin.sym} 4900 -140 0 1 {name=l2 lab=vdd}
N 4480 -140 4440 -140 {lab=rst}
C {lab_pin.sym} 4440 -140 0 0 {name=l3 lab=rst}
N 4780 -140 4740 -140 {lab=rstb}
C {lab_pin.sym} 4740 -140 0 0 {name=l4 lab=rstb}
N 4520 -170 4520 -200 {lab=outn}
N 4820 -170 4820 -200 {lab=outn}
N 4520 -200 4670 -200 {lab=outn}
N 4670 -200 4820 -200 {lab=outn}
N 4520 -110 4520 -80 {lab=inp}
N 4820 -110 4820 -80 {lab=inp}
N 4520 -80 4670 -80 {lab=inp}
N 4670 -80 4820 -80 {lab=inp}
N 4220 240 4300 240 {lab=vss}
C {lab_pin.sym} 4300 240 0 1 {name=l5 lab=vss}
N 4520 240 4600 240 {lab=vdd}
C {lab_pin.sym} 4600 240 0 1 {name=l6 lab=vdd}
N 4180 240 4140 240 {lab=rst}
C {lab_pin.sym} 4140 240 0 0 {name=l7 lab=rst}
N 4480 240 4440 240 {lab=rstb}
C {lab_pin.sym} 4440 240 0 0 {name=l8 lab=rstb}
N 4220 210 4220 180 {lab=xn}
N 4520 210 4520 180 {lab=xn}
N 4220 180 4370 180 {lab=xn}
N 4370 180 4520 180 {lab=xn}
N 4220 270 4220 300 {lab=rvn}
N 4520 270 4520 300 {lab=rvn}
N 4220 300 4370 300 {lab=rvn}
N 4370 300 4520 300 {lab=rvn}
N 4820 240 4900 240 {lab=vss}
C {lab_pin.sym} 4900 240 0 1 {name=l9 lab=vss}
N 5120 240 5200 240 {lab=vdd}
C {lab_pin.sym} 5200 240 0 1 {name=l10 lab=vdd}
N 4780 240 4740 240 {lab=rstb}
C {lab_pin.sym} 4740 240 0 0 {name=l11 lab=rstb}
N 5080 240 5040 240 {lab=rst}
C {lab_pin.sym} 5040 240 0 0 {name=l12 lab=rst}
N 4820 210 4820 180 {lab=xn}
N 5120 210 5120 180 {lab=xn}
N 4820 180 4970 180 {lab=xn}
N 4970 180 5120 180 {lab=xn}
N 4820 270 4820 300 {lab=outn}
N 5120 270 5120 300 {lab=outn}
N 4820 300 4970 300 {lab=outn}
N 4970 300 5120 300 {lab=outn}
C {lab_pin.sym} -150 60 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 3950 180 0 1 {name=l14 lab=vss}
N -300 0 -150 0 {lab=inp}
N -150 0 4670 0 {lab=inp}
N 4670 -80 4670 0 {lab=inp}
C {lab_pin.sym} 0 120 0 0 {name=l15 lab=xn}
N 0 120 3950 120 {lab=xn}
N 3950 120 4370 120 {lab=xn}
N 4370 120 4970 120 {lab=xn}
N 4370 180 4370 120 {lab=xn}
N 4970 180 4970 120 {lab=xn}
N 4370 300 4370 340 {lab=rvn}
C {sg13g2_pr/rhigh.sym} 4370 370 0 0 {name=RVN w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4370 400 0 1 {name=l16 lab=vcm}
N 4970 300 4970 360 {lab=outn}
N 4970 360 5400 360 {lab=outn}
N 5400 360 5500 360 {lab=outn}
N 5400 360 5400 -260 {lab=outn}
N 5400 -260 4670 -260 {lab=outn}
N 4670 -260 4670 -200 {lab=outn}
T {C_INT, 16 units of 0.33 pF a side (5.3 pF), trimmed for 8 mV/mT at tt} 0 -60 0 0 0.2 0.2 {}
T {reset, output to input, so C_INT stores the offset.
2 um / 4 um, small for the charge at release} 3900 -230 0 0 0.2 0.2 {}
T {reset, plate to vcm. 2 um, so that the plate
settles from the rail within the reset at ss} 4080 460 0 0 0.2 0.2 {}
T {about 30 kohm: a zero that lifts the reset
common-mode loop from 9 to about 80 deg
(C_INT on a buffered vcm)} 4420 350 0 0 0.2 0.2 {}
T {integrate. 10 um / 20 um for a low R_on,
as C_eff carries 1 + R_on G_D} 4680 410 0 0 0.2 0.2 {}
T {wire load} -200 80 0 0 0.2 0.2 {}
T {wire load, bottom
plates and route} 3900 200 0 0 0.2 0.2 {}
N 0 800 0 830 {lab=inn}
N 0 890 0 920 {lab=xp}
N 200 800 200 830 {lab=inn}
N 200 890 200 920 {lab=xp}
N 400 800 400 830 {lab=inn}
N 400 890 400 920 {lab=xp}
N 600 800 600 830 {lab=inn}
N 600 890 600 920 {lab=xp}
N 800 800 800 830 {lab=inn}
N 800 890 800 920 {lab=xp}
N 1000 800 1000 830 {lab=inn}
N 1000 890 1000 920 {lab=xp}
N 1200 800 1200 830 {lab=inn}
N 1200 890 1200 920 {lab=xp}
N 1400 800 1400 830 {lab=inn}
N 1400 890 1400 920 {lab=xp}
N 1600 800 1600 830 {lab=inn}
N 1600 890 1600 920 {lab=xp}
N 1800 800 1800 830 {lab=inn}
N 1800 890 1800 920 {lab=xp}
N 2000 800 2000 830 {lab=inn}
N 2000 890 2000 920 {lab=xp}
N 2200 800 2200 830 {lab=inn}
N 2200 890 2200 920 {lab=xp}
N 2400 800 2400 830 {lab=inn}
N 2400 890 2400 920 {lab=xp}
N 2600 800 2600 830 {lab=inn}
N 2600 890 2600 920 {lab=xp}
N 2800 800 2800 830 {lab=inn}
N 2800 890 2800 920 {lab=xp}
N 3000 800 3000 830 {lab=inn}
N 3000 890 3000 920 {lab=xp}
N 4520 660 4600 660 {lab=vss}
C {lab_pin.sym} 4600 660 0 1 {name=l17 lab=vss}
N 4820 660 4900 660 {lab=vdd}
C {lab_pin.sym} 4900 660 0 1 {name=l18 lab=vdd}
N 4480 660 4440 660 {lab=rst}
C {lab_pin.sym} 4440 660 0 0 {name=l19 lab=rst}
N 4780 660 4740 660 {lab=rstb}
C {lab_pin.sym} 4740 660 0 0 {name=l20 lab=rstb}
N 4520 630 4520 600 {lab=outp}
N 4820 630 4820 600 {lab=outp}
N 4520 600 4670 600 {lab=outp}
N 4670 600 4820 600 {lab=outp}
N 4520 690 4520 720 {lab=inn}
N 4820 690 4820 720 {lab=inn}
N 4520 720 4670 720 {lab=inn}
N 4670 720 4820 720 {lab=inn}
N 4220 1040 4300 1040 {lab=vss}
C {lab_pin.sym} 4300 1040 0 1 {name=l21 lab=vss}
N 4520 1040 4600 1040 {lab=vdd}
C {lab_pin.sym} 4600 1040 0 1 {name=l22 lab=vdd}
N 4180 1040 4140 1040 {lab=rst}
C {lab_pin.sym} 4140 1040 0 0 {name=l23 lab=rst}
N 4480 1040 4440 1040 {lab=rstb}
C {lab_pin.sym} 4440 1040 0 0 {name=l24 lab=rstb}
N 4220 1010 4220 980 {lab=xp}
N 4520 1010 4520 980 {lab=xp}
N 4220 980 4370 980 {lab=xp}
N 4370 980 4520 980 {lab=xp}
N 4220 1070 4220 1100 {lab=rvp}
N 4520 1070 4520 1100 {lab=rvp}
N 4220 1100 4370 1100 {lab=rvp}
N 4370 1100 4520 1100 {lab=rvp}
N 4820 1040 4900 1040 {lab=vss}
C {lab_pin.sym} 4900 1040 0 1 {name=l25 lab=vss}
N 5120 1040 5200 1040 {lab=vdd}
C {lab_pin.sym} 5200 1040 0 1 {name=l26 lab=vdd}
N 4780 1040 4740 1040 {lab=rstb}
C {lab_pin.sym} 4740 1040 0 0 {name=l27 lab=rstb}
N 5080 1040 5040 1040 {lab=rst}
C {lab_pin.sym} 5040 1040 0 0 {name=l28 lab=rst}
N 4820 1010 4820 980 {lab=xp}
N 5120 1010 5120 980 {lab=xp}
N 4820 980 4970 980 {lab=xp}
N 4970 980 5120 980 {lab=xp}
N 4820 1070 4820 1100 {lab=outp}
N 5120 1070 5120 1100 {lab=outp}
N 4820 1100 4970 1100 {lab=outp}
N 4970 1100 5120 1100 {lab=outp}
C {lab_pin.sym} -150 860 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3950 980 0 1 {name=l30 lab=vss}
N -300 800 -150 800 {lab=inn}
N -150 800 4670 800 {lab=inn}
N 4670 720 4670 800 {lab=inn}
C {lab_pin.sym} 0 920 0 0 {name=l31 lab=xp}
N 0 920 3950 920 {lab=xp}
N 3950 920 4370 920 {lab=xp}
N 4370 920 4970 920 {lab=xp}
N 4370 980 4370 920 {lab=xp}
N 4970 980 4970 920 {lab=xp}
N 4370 1100 4370 1140 {lab=rvp}
C {sg13g2_pr/rhigh.sym} 4370 1170 0 0 {name=RVP w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4370 1200 0 1 {name=l32 lab=vcm}
N 4970 1100 4970 1160 {lab=outp}
N 4970 1160 5400 1160 {lab=outp}
N 5400 1160 5500 1160 {lab=outp}
N 5400 1160 5400 540 {lab=outp}
N 5400 540 4670 540 {lab=outp}
N 4670 540 4670 600 {lab=outp}
T {C_INT, 16 units of 0.33 pF a side (5.3 pF), trimmed for 8 mV/mT at tt} 0 740 0 0 0.2 0.2 {}
T {reset, output to input, so C_INT stores the offset.
2 um / 4 um, small for the charge at release} 3900 570 0 0 0.2 0.2 {}
T {reset, plate to vcm. 2 um, so that the plate
settles from the rail within the reset at ss} 4080 1260 0 0 0.2 0.2 {}
T {about 30 kohm: a zero that lifts the reset
common-mode loop from 9 to about 80 deg
(C_INT on a buffered vcm)} 4420 1150 0 0 0.2 0.2 {}
T {integrate. 10 um / 20 um for a low R_on,
as C_eff carries 1 + R_on G_D} 4680 1210 0 0 0.2 0.2 {}
T {wire load} -200 880 0 0 0.2 0.2 {}
T {wire load, bottom
plates and route} 3900 1000 0 0 0.2 0.2 {}
T {L 0.45 um on every switch, the shortest hv NMOS gate} 4200 1300 0 0 0.2 0.2 {}
C {lab_wire.sym} 4370 320 0 0 {name=l90 sig_type=std_logic lab=rvn}
C {lab_wire.sym} 4370 1120 0 0 {name=l91 sig_type=std_logic lab=rvp}
