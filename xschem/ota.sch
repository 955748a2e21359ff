v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -350 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 340 0 1 {name=p3 lab=ibias}
C {iopin.sym} -200 100 0 1 {name=p4 lab=pb}
C {iopin.sym} -200 -160 0 1 {name=p5 lab=gp}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=gn}
C {iopin.sym} 3450 -440 0 0 {name=p7 lab=o1p}
C {iopin.sym} 3450 460 0 0 {name=p8 lab=o1n}
C {iopin.sym} 3650 -400 0 1 {name=p9 lab=fgp}
C {iopin.sym} 3650 500 0 1 {name=p10 lab=fgn}
C {iopin.sym} -200 600 0 1 {name=p11 lab=cmc}
C {iopin.sym} 4800 -275 0 0 {name=p12 lab=outp}
C {iopin.sym} 4800 625 0 0 {name=p13 lab=outn}
T {ota: folded cascode with regulated cascodes, chopped outside, follower and cascoded Miller second stage} -200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MB1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MB2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MB5 l=10u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MB7 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MB8 l=6u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 0 0 0 {name=MT l=2u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 180 0 0 {name=M1P l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 180 0 1 {name=M1N l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 680 0 0 {name=MSP l=8u w=11.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 680 0 1 {name=MSN l=8u w=11.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 440 0 0 {name=MCNP l=3u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 440 0 1 {name=MCNN l=3u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 180 0 0 {name=MCPP l=3u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 180 0 1 {name=MCPN l=3u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MLP l=1u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 0 0 1 {name=MLN l=1u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 530 0 1 {name=MGP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 530 0 0 {name=MGN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 350 0 1 {name=MGLP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 350 0 0 {name=MGLN l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -400 0 0 {name=MFP l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 500 0 0 {name=MFN l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 20 0 0 {name=MFSP l=8u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 920 0 0 {name=MFSN l=8u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -50 0 0 {name=M5P l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 850 0 0 {name=M5N l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -200 0 0 {name=M6P l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 700 0 0 {name=M6N l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -350 0 0 {name=M7P l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 550 0 0 {name=M7N l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -500 0 0 {name=M8P l=2u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 400 0 0 {name=M8N l=2u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4500 90 0 0 {name=RZP w=1e-6 l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4500 990 0 0 {name=RZN w=1e-6 l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3740 90 0 0 {name=CCP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3740 990 0 0 {name=CCN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 280 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4650 -245 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4650 655 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4100 -20 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4100 880 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1950 620 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2650 620 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
N 420 -60 420 -30 {lab=vdd}
N 420 0 500 0 {lab=vdd}
N 720 -60 720 -30 {lab=vdd}
N 720 0 800 0 {lab=vdd}
N 1020 -60 1020 -30 {lab=vdd}
N 1020 0 1100 0 {lab=vdd}
N 120 430 120 460 {lab=vss}
N 120 400 200 400 {lab=vss}
N 420 430 420 460 {lab=vss}
N 420 400 500 400 {lab=vss}
N 720 430 720 460 {lab=vss}
N 720 400 800 400 {lab=vss}
N 1020 430 1020 460 {lab=vss}
N 1020 400 1100 400 {lab=vss}
N -200 340 40 340 {lab=ibias}
N 40 340 40 400 {lab=ibias}
N 40 400 80 400 {lab=ibias}
N 120 340 120 370 {lab=ibias}
N 40 340 120 340 {lab=ibias}
N 40 400 40 520 {lab=ibias}
N 40 520 340 520 {lab=ibias}
N 340 520 940 520 {lab=ibias}
N 340 400 340 520 {lab=ibias}
N 340 400 380 400 {lab=ibias}
N 940 400 940 520 {lab=ibias}
N 940 400 980 400 {lab=ibias}
N 420 30 420 100 {lab=pb}
N 420 100 420 370 {lab=pb}
N -200 100 340 100 {lab=pb}
N 340 100 420 100 {lab=pb}
N 420 100 640 100 {lab=pb}
N 640 0 640 100 {lab=pb}
N 640 0 680 0 {lab=pb}
N 340 0 340 100 {lab=pb}
N 340 0 380 0 {lab=pb}
N 720 30 720 200 {lab=vbnc}
N 720 200 720 340 {lab=vbnc}
N 720 340 720 370 {lab=vbnc}
N 640 340 720 340 {lab=vbnc}
N 640 340 640 400 {lab=vbnc}
N 640 400 680 400 {lab=vbnc}
N 720 200 780 200 {lab=vbnc}
N 1020 30 1020 100 {lab=vbpc}
N 1020 100 1020 200 {lab=vbpc}
N 1020 200 1020 370 {lab=vbpc}
N 940 100 1020 100 {lab=vbpc}
N 940 0 940 100 {lab=vbpc}
N 940 0 980 0 {lab=vbpc}
N 1020 200 1080 200 {lab=vbpc}
N 1720 -60 1720 -30 {lab=vdd}
N 1720 710 1720 740 {lab=vss}
N 1720 0 1800 0 {lab=vdd}
N 1720 180 1800 180 {lab=vdd}
N 1720 440 1800 440 {lab=vss}
N 1720 680 1800 680 {lab=vss}
N 1640 0 1680 0 {lab=cmc}
N 1640 180 1680 180 {lab=vbpc}
N 1640 680 1680 680 {lab=ibias}
N 1720 30 1720 90 {lab=upp}
N 1720 90 1720 150 {lab=upp}
N 1720 210 1720 250 {lab=o1p}
N 1720 250 1720 410 {lab=o1p}
N 1720 470 1720 530 {lab=fp}
N 1720 530 1720 590 {lab=fp}
N 1720 590 1720 650 {lab=fp}
N 1720 250 1800 250 {lab=o1p}
N 1800 250 1900 250 {lab=o1p}
N 1430 290 1430 320 {lab=vdd}
N 1430 560 1430 590 {lab=vss}
N 1350 350 1430 350 {lab=vdd}
N 1350 530 1430 530 {lab=vss}
N 1470 350 1510 350 {lab=pb}
N 1430 380 1430 440 {lab=gbp}
N 1430 440 1430 500 {lab=gbp}
N 1430 440 1570 440 {lab=gbp}
N 1570 440 1680 440 {lab=gbp}
N 1470 530 1720 530 {lab=fp}
N 2170 100 2170 150 {lab=tail}
N 2170 180 2230 180 {lab=tail}
N 2230 100 2230 180 {lab=tail}
N 2170 210 2170 590 {lab=fp}
N 1720 590 1830 590 {lab=fp}
N 1830 590 1950 590 {lab=fp}
N 1950 590 2170 590 {lab=fp}
N 2880 -60 2880 -30 {lab=vdd}
N 2880 710 2880 740 {lab=vss}
N 2800 0 2880 0 {lab=vdd}
N 2800 180 2880 180 {lab=vdd}
N 2800 440 2880 440 {lab=vss}
N 2800 680 2880 680 {lab=vss}
N 2920 0 2960 0 {lab=cmc}
N 2920 180 2960 180 {lab=vbpc}
N 2920 680 2960 680 {lab=ibias}
N 2880 30 2880 90 {lab=upn}
N 2880 90 2880 150 {lab=upn}
N 2880 210 2880 250 {lab=o1n}
N 2880 250 2880 410 {lab=o1n}
N 2880 470 2880 530 {lab=fn}
N 2880 530 2880 590 {lab=fn}
N 2880 590 2880 650 {lab=fn}
N 2700 250 2800 250 {lab=o1n}
N 2800 250 2880 250 {lab=o1n}
N 3170 290 3170 320 {lab=vdd}
N 3170 560 3170 590 {lab=vss}
N 3170 350 3250 350 {lab=vdd}
N 3170 530 3250 530 {lab=vss}
N 3090 350 3130 350 {lab=pb}
N 3170 380 3170 440 {lab=gbn}
N 3170 440 3170 500 {lab=gbn}
N 2920 440 3030 440 {lab=gbn}
N 3030 440 3170 440 {lab=gbn}
N 2880 530 3130 530 {lab=fn}
N 2430 100 2430 150 {lab=tail}
N 2370 180 2430 180 {lab=tail}
N 2370 100 2370 180 {lab=tail}
N 2430 210 2430 590 {lab=fn}
N 2430 590 2650 590 {lab=fn}
N 2650 590 2770 590 {lab=fn}
N 2770 590 2880 590 {lab=fn}
N -200 -160 2090 -160 {lab=gp}
N 2090 -160 2090 180 {lab=gp}
N 2090 180 2130 180 {lab=gp}
N -200 -200 2510 -200 {lab=gn}
N 2510 -200 2510 180 {lab=gn}
N 2470 180 2510 180 {lab=gn}
N 2300 -60 2300 -30 {lab=vdd}
N 2300 0 2380 0 {lab=vdd}
N 2220 0 2260 0 {lab=pb}
N 2300 30 2300 100 {lab=tail}
N 2170 100 2230 100 {lab=tail}
N 2230 100 2300 100 {lab=tail}
N 2300 100 2335 100 {lab=tail}
N 2335 100 2370 100 {lab=tail}
N 2370 100 2430 100 {lab=tail}
N 3920 -460 3920 -430 {lab=vdd}
N 3920 -400 4000 -400 {lab=vss}
N 3920 20 4000 20 {lab=vss}
N 3920 50 3920 80 {lab=vss}
N 3840 20 3880 20 {lab=ibias}
N 3650 -400 3740 -400 {lab=fgp}
N 3740 -400 3880 -400 {lab=fgp}
N 3920 -370 3920 -200 {lab=g2p}
N 3920 -200 3920 -50 {lab=g2p}
N 3920 -50 3920 -10 {lab=g2p}
N 4320 -560 4320 -530 {lab=vdd}
N 4320 -20 4320 10 {lab=vss}
N 4320 -500 4400 -500 {lab=vdd}
N 4320 -350 4400 -350 {lab=vdd}
N 4320 -200 4400 -200 {lab=vss}
N 4320 -50 4400 -50 {lab=vss}
N 4240 -500 4280 -500 {lab=pb}
N 4240 -350 4280 -350 {lab=vbpc}
N 4240 -200 4280 -200 {lab=vbnc}
N 3920 -50 4100 -50 {lab=g2p}
N 4100 -50 4280 -50 {lab=g2p}
N 4320 -470 4320 -425 {lab=u2p}
N 4320 -425 4320 -380 {lab=u2p}
N 4320 -320 4320 -275 {lab=outp}
N 4320 -275 4320 -230 {lab=outp}
N 4320 -170 4320 -125 {lab=c2p}
N 4320 -125 4320 -80 {lab=c2p}
N 4320 -275 4500 -275 {lab=outp}
N 4500 -275 4650 -275 {lab=outp}
N 4650 -275 4800 -275 {lab=outp}
N 3740 -400 3740 60 {lab=fgp}
N 3740 120 3740 150 {lab=zp}
N 3740 150 4200 150 {lab=zp}
N 4200 150 4500 150 {lab=zp}
N 4500 120 4500 150 {lab=zp}
N 4500 -275 4500 60 {lab=outp}
N 3920 440 3920 470 {lab=vdd}
N 3920 500 4000 500 {lab=vss}
N 3920 920 4000 920 {lab=vss}
N 3920 950 3920 980 {lab=vss}
N 3840 920 3880 920 {lab=ibias}
N 3650 500 3740 500 {lab=fgn}
N 3740 500 3880 500 {lab=fgn}
N 3920 530 3920 700 {lab=g2n}
N 3920 700 3920 850 {lab=g2n}
N 3920 850 3920 890 {lab=g2n}
N 4320 340 4320 370 {lab=vdd}
N 4320 880 4320 910 {lab=vss}
N 4320 400 4400 400 {lab=vdd}
N 4320 550 4400 550 {lab=vdd}
N 4320 700 4400 700 {lab=vss}
N 4320 850 4400 850 {lab=vss}
N 4240 400 4280 400 {lab=pb}
N 4240 550 4280 550 {lab=vbpc}
N 4240 700 4280 700 {lab=vbnc}
N 3920 850 4100 850 {lab=g2n}
N 4100 850 4280 850 {lab=g2n}
N 4320 430 4320 475 {lab=u2n}
N 4320 475 4320 520 {lab=u2n}
N 4320 580 4320 625 {lab=outn}
N 4320 625 4320 670 {lab=outn}
N 4320 730 4320 775 {lab=c2n}
N 4320 775 4320 820 {lab=c2n}
N 4320 625 4500 625 {lab=outn}
N 4500 625 4650 625 {lab=outn}
N 4650 625 4800 625 {lab=outn}
N 3740 500 3740 960 {lab=fgn}
N 3740 1020 3740 1050 {lab=zn}
N 3740 1050 4200 1050 {lab=zn}
N 4200 1050 4500 1050 {lab=zn}
N 4500 1020 4500 1050 {lab=zn}
N 4500 625 4500 960 {lab=outn}
C {lab_pin.sym} 420 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 720 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1020 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 120 460 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 720 460 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1020 460 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l15 lab=vbnc}
C {lab_pin.sym} 1080 200 0 1 {name=l16 lab=vbpc}
C {lab_pin.sym} 1720 -60 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1720 740 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1800 180 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1800 440 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1800 680 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1640 0 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 1640 180 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 1640 680 0 0 {name=l25 lab=ibias}
C {lab_wire.sym} 1720 90 0 0 {name=l26 sig_type=std_logic lab=upp}
C {lab_pin.sym} 1900 250 0 1 {name=l27 lab=o1p}
C {lab_pin.sym} 1800 310 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1430 290 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1430 590 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1350 350 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1350 530 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1510 350 0 1 {name=l33 lab=pb}
C {lab_wire.sym} 1570 440 0 0 {name=l34 sig_type=std_logic lab=gbp}
C {lab_wire.sym} 1830 590 0 0 {name=l35 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1950 650 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2880 -60 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2880 740 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2800 0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2800 180 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2800 440 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2800 680 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2960 0 0 1 {name=l43 lab=cmc}
C {lab_pin.sym} 2960 180 0 1 {name=l44 lab=vbpc}
C {lab_pin.sym} 2960 680 0 1 {name=l45 lab=ibias}
C {lab_wire.sym} 2880 90 0 0 {name=l46 sig_type=std_logic lab=upn}
C {lab_pin.sym} 2700 250 0 0 {name=l47 lab=o1n}
C {lab_pin.sym} 2800 310 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 3170 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 3170 590 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 3250 350 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3250 530 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3090 350 0 0 {name=l53 lab=pb}
C {lab_wire.sym} 3030 440 0 0 {name=l54 sig_type=std_logic lab=gbn}
C {lab_wire.sym} 2770 590 0 0 {name=l55 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2650 650 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2300 -60 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 0 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l59 lab=pb}
C {lab_wire.sym} 2335 100 0 0 {name=l60 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3920 -460 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 4000 -400 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 4000 20 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3920 80 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 3840 20 0 0 {name=l65 lab=ibias}
C {lab_wire.sym} 3920 -200 0 0 {name=l66 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 4320 -560 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4320 10 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 4400 -500 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 4400 -350 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 4400 -200 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 4400 -50 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 4240 -500 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 4240 -350 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 4240 -200 0 0 {name=l75 lab=vbnc}
C {lab_wire.sym} 4320 -425 0 0 {name=l76 sig_type=std_logic lab=u2p}
C {lab_wire.sym} 4320 -125 0 0 {name=l77 sig_type=std_logic lab=c2p}
C {lab_wire.sym} 4200 150 0 0 {name=l78 sig_type=std_logic lab=zp}
C {lab_pin.sym} 4100 10 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4650 -215 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3920 440 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 4000 500 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 4000 920 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3920 980 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3840 920 0 0 {name=l85 lab=ibias}
C {lab_wire.sym} 3920 700 0 0 {name=l86 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 4320 340 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 4320 910 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 4400 400 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4400 550 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 4400 700 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4400 850 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 4240 400 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 4240 550 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 4240 700 0 0 {name=l95 lab=vbnc}
C {lab_wire.sym} 4320 475 0 0 {name=l96 sig_type=std_logic lab=u2n}
C {lab_wire.sym} 4320 775 0 0 {name=l97 sig_type=std_logic lab=c2n}
C {lab_wire.sym} 4200 1050 0 0 {name=l98 sig_type=std_logic lab=zn}
C {lab_pin.sym} 4100 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 4650 685 0 1 {name=l100 lab=vss}
T {ibias diode, 2 uA in 2u/8u. NMOS unit
1 uA per um of width at L 8u} -40 580 0 0 0.2 0.2 {}
T {1 uA into the pb diode,
PMOS unit 1 uA per 4u/2u} 300 180 0 0 0.2 0.2 {}
T {vbnc, long narrow diode 0.4u/10u.
Low bias keeps the M5 drain
near 0.5 V} 590 580 0 0 0.2 0.2 {}
T {vbpc, long narrow diode 0.8u/6u.
Low bias, so each output swings
0.6 V at ss_3v0_m40c} 1040 240 0 0 0.2 0.2 {}
T {tail 14 uA,
14 pb units} 2390 30 0 0 0.2 0.2 {}
T {M1P, M1N 64u/1u in weak
inversion, for gm and noise} 2190 300 0 0 0.2 0.2 {}
T {loads 10u/1u on cmc, about
5 uA each. Short, to keep
the cmc pole high} 1710 -110 0 0 0.2 0.2 {}
T {PMOS cascodes
12u/3u on vbpc} 1440 165 0 0 0.2 0.2 {}
T {regulated cascode. MCNP, MCNN 12u/3u,
boosters MGP, MGN 2u/2u on 1 uA from pb.
A1 near 110 dB, so the unchopped second-
stage offset over A1 stays in the nV range} 1300 620 0 0 0.2 0.2 {}
T {fold sinks 11.8 uA, L 8u in strong inversion,
so their mismatch adds little to the chopped
offset and their output resistance is high} 1710 780 0 0 0.2 0.2 {}
T {wire loads} 2000 680 0 0 0.2 0.2 {}
T {follower 8u/0.5u,
3 uA sink} 3940 -330 0 0 0.2 0.2 {}
T {M5 20u/0.5u, cascodes M6 on vbnc
and M7 on vbpc, M8 sources 14 uA
from pb (56u/2u)} 4410 -440 0 0 0.2 0.2 {}
T {Miller cap cmim 19u x 19u (0.54 pF) to the follower gate;
rppd 60u, about 15.6 kohm: its zero gives back phase
in the junction-open loop} 3800 200 0 0 0.2 0.2 {}
T {wire load} 4120 40 0 0 0.2 0.2 {}
T {wire load} 4670 -180 0 0 0.2 0.2 {}
T {follower 8u/0.5u,
3 uA sink} 3940 570 0 0 0.2 0.2 {}
T {M5 20u/0.5u, cascodes M6 on vbnc
and M7 on vbpc, M8 sources 14 uA
from pb (56u/2u)} 4410 460 0 0 0.2 0.2 {}
T {Miller cap cmim 19u x 19u (0.54 pF) to the follower gate;
rppd 60u, about 15.6 kohm: its zero gives back phase
in the junction-open loop} 3800 1100 0 0 0.2 0.2 {}
T {wire load} 4120 940 0 0 0.2 0.2 {}
T {wire load} 4670 720 0 0 0.2 0.2 {}
T {output chopper outside
this cell, o1 to fg} 3450 -360 0 0 0.2 0.2 {}
T {output chopper outside
this cell, o1 to fg} 3450 540 0 0 0.2 0.2 {}
