v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=outp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=outn}
C {opin.sym} -400 240 0 0 {name=p7 lab=cmc}
C {sg13g2_pr/rhigh.sym} 0 -700 0 0 {name=RCP w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 -670 0 1 {name=l2 lab=cm}
T {R_CM about 1 Mohm} -40 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -700 0 0 {name=RCN w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 300 -730 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 300 -670 0 1 {name=l4 lab=cm}
C {sg13g2_pr/cap_cmim.sym} 600 -700 0 0 {name=CCP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -730 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 600 -670 0 1 {name=l6 lab=cm}
T {bypass} 560 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=CCN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -730 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 900 -670 0 1 {name=l8 lab=cm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=ME1 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l9 lab=cmc}
C {lab_pin.sym} 1220 -670 0 1 {name=l10 lab=et}
C {lab_pin.sym} 1180 -700 0 0 {name=l11 lab=cm}
C {lab_pin.sym} 1220 -700 0 1 {name=l12 lab=vss}
T {long and narrow, low gm for the CM loop} 1160 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -700 0 0 {name=ME2 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l13 lab=dd}
C {lab_pin.sym} 1520 -670 0 1 {name=l14 lab=et}
C {lab_pin.sym} 1480 -700 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 1520 -700 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -700 0 0 {name=MET l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l17 lab=et}
C {lab_pin.sym} 1820 -670 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1780 -700 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1820 -700 0 1 {name=l20 lab=vss}
T {tail 4 uA} 1760 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=MD1 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2120 -670 0 1 {name=l22 lab=cmc}
C {lab_pin.sym} 2080 -700 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 2120 -700 0 1 {name=l24 lab=vdd}
T {loads are 2.5 x this diode} 2060 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MD2 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l26 lab=dd}
C {lab_pin.sym} -20 -400 0 0 {name=l27 lab=dd}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 -400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l29 lab=cm}
C {lab_pin.sym} 300 -370 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l31 lab=cmc}
C {lab_pin.sym} 600 -370 0 1 {name=l32 lab=vss}
T {cmfb: resistor averaging, error amplifier} -400 -1000 0 0 0.3 0.3 {}
