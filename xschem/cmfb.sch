v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1150 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 620 0 1 {name=p3 lab=nb}
C {iopin.sym} 0 40 0 1 {name=p4 lab=pb}
C {iopin.sym} 0 450 0 1 {name=p5 lab=vcm}
C {iopin.sym} 0 700 0 1 {name=p6 lab=outp}
C {iopin.sym} 0 1000 0 1 {name=p7 lab=outn}
C {iopin.sym} 2400 330 0 0 {name=p8 lab=cmc}
T {cmfb: output common-mode sense and error amplifier, drives cmc} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 450 760 0 0 {name=RCP w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/rhigh.sym} 450 940 2 1 {name=RCN w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 760 0 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 940 2 1 {name=CCN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 450 0 1 {name=ME1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=ME2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 620 0 0 {name=MET l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 150 0 0 {name=MD1 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 150 0 1 {name=MD2 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 150 0 0 {name=MS1 l=2u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 1 {name=MS2 l=2u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1650 880 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 360 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 0 700 300 700 {lab=outp}
N 300 700 450 700 {lab=outp}
N 450 700 450 730 {lab=outp}
N 300 700 300 730 {lab=outp}
N 450 790 450 850 {lab=cm}
N 450 850 450 910 {lab=cm}
N 300 790 300 850 {lab=cm}
N 300 850 300 910 {lab=cm}
N 0 1000 300 1000 {lab=outn}
N 300 1000 450 1000 {lab=outn}
N 450 970 450 1000 {lab=outn}
N 300 970 300 1000 {lab=outn}
N 300 850 450 850 {lab=cm}
N 450 850 560 850 {lab=cm}
N 560 850 1650 850 {lab=cm}
N 1650 850 1960 850 {lab=cm}
N 1960 450 1960 850 {lab=cm}
N 1920 450 1960 450 {lab=cm}
N 0 450 880 450 {lab=vcm}
N 920 450 1000 450 {lab=vss}
N 1800 450 1880 450 {lab=vss}
N 920 480 920 540 {lab=et}
N 920 540 1020 540 {lab=et}
N 1020 540 1400 540 {lab=et}
N 1400 540 1880 540 {lab=et}
N 1880 480 1880 540 {lab=et}
N 1400 540 1400 590 {lab=et}
N 0 620 1360 620 {lab=nb}
N 1400 650 1400 680 {lab=vss}
N 1400 620 1480 620 {lab=vss}
N 920 90 920 120 {lab=vdd}
N 840 150 920 150 {lab=vdd}
N 1180 90 1180 120 {lab=vdd}
N 1100 150 1180 150 {lab=vdd}
N 1880 90 1880 120 {lab=vdd}
N 1880 150 1960 150 {lab=vdd}
N 1620 90 1620 120 {lab=vdd}
N 1620 150 1700 150 {lab=vdd}
N 920 180 920 260 {lab=dd}
N 920 260 920 420 {lab=dd}
N 920 260 1000 260 {lab=dd}
N 1000 260 1100 260 {lab=dd}
N 1100 260 1180 260 {lab=dd}
N 1180 180 1180 260 {lab=dd}
N 960 150 1000 150 {lab=dd}
N 1000 150 1000 260 {lab=dd}
N 1880 180 1880 260 {lab=cmc}
N 1880 260 1880 330 {lab=cmc}
N 1880 330 1880 420 {lab=cmc}
N 1800 260 1880 260 {lab=cmc}
N 1620 260 1800 260 {lab=cmc}
N 1620 180 1620 260 {lab=cmc}
N 1800 150 1840 150 {lab=cmc}
N 1800 150 1800 260 {lab=cmc}
N 1880 330 2100 330 {lab=cmc}
N 2100 330 2400 330 {lab=cmc}
N 1220 150 1400 150 {lab=pb}
N 1400 150 1580 150 {lab=pb}
N 0 40 1400 40 {lab=pb}
N 1400 40 1400 150 {lab=pb}
C {lab_wire.sym} 560 850 0 0 {name=l1 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1650 910 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1000 450 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1800 450 0 0 {name=l4 lab=vss}
C {lab_wire.sym} 1020 540 0 0 {name=l5 sig_type=std_logic lab=et}
C {lab_pin.sym} 1400 680 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1480 620 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 90 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 840 150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1180 90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1100 150 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1880 90 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1960 150 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1620 90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1700 150 0 1 {name=l15 lab=vdd}
C {lab_wire.sym} 1100 260 0 0 {name=l16 sig_type=std_logic lab=dd}
C {lab_pin.sym} 2100 390 0 1 {name=l17 lab=vss}
T {average of the outputs, rhigh about
1 Mohm a side, bypassed by 10u x 10u cmim} 80 1060 0 0 0.2 0.2 {}
T {wire load} 1670 930 0 0 0.2 0.2 {}
T {error pair 2u/4u: enough gm to hold the output
common mode within 10 mV of vcm, little enough
that the common-mode loop keeps its margin} 1020 330 0 0 0.2 0.2 {}
T {tail 10 uA from nb} 1440 700 0 0 0.2 0.2 {}
T {diodes 4u/1u, MD1 mirrored 2.5x
by the ota loads} 1940 70 0 0 0.2 0.2 {}
T {3 uA each from pb into the diode nodes. A diode carries
2 uA at balance and up to 7 uA at full error, so the loads
can source more than the fold sinks take and the amplifier
leaves the state with its input pair cut off} 1000 -110 0 0 0.2 0.2 {}
T {wire load} 2120 410 0 0 0.2 0.2 {}
