v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha_clk THA clock input, testbench load} 0 -400 0 0 0.4 0.4 {}
T {4 units per side, about 25 fF per leg over a full swing} 760 -50 0 0 0.2 0.2 {}
T {60 ohm loads. The small swing keeps the pair out of saturation, because its bases sit less than 0.1 V below VTHA.} 780 -250 0 0 0.2 0.2 {}
T {8 tail units, 2 mA} 610 200 0 0 0.2 0.2 {}
T {opens the bias branch while PD is high} 60 -300 0 0 0.2 0.2 {}
T {6.2 kohm, about 250 uA into the diode} 80 -120 0 0 0.2 0.2 {}
T {pulls the tail gate to VSS while PD is high} -190 200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VTHA}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=PD}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 420 0 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 720 0 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=RLN w=4e-6 l=0.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VTHA}
C {lab_pin.sym} 420 -170 0 0 {name=l10 lab=OUTN}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RLP w=4e-6 l=0.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 0 {name=l11 lab=VTHA}
C {lab_pin.sym} 720 -170 0 0 {name=l12 lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 250 0 0 {name=MT[7:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 220 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 530 250 0 0 {name=l14 lab=BIAS}
C {lab_pin.sym} 570 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 570 250 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l17 lab=VTHA}
C {lab_pin.sym} -20 -250 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 20 -220 0 0 {name=l19 lab=FEED}
C {lab_pin.sym} 20 -250 2 0 {name=l20 lab=VTHA}
C {sg13g2_pr/rppd.sym} 20 -70 0 0 {name=RB w=1e-6 l=23.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -100 0 0 {name=l21 lab=FEED}
C {lab_pin.sym} 20 -40 0 0 {name=l22 lab=BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MD l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=BIAS}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=BIAS}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 250 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 250 0 0 {name=MS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 220 0 0 {name=l27 lab=BIAS}
C {lab_pin.sym} -270 250 0 0 {name=l28 lab=PD}
C {lab_pin.sym} -230 280 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -230 250 2 0 {name=l30 lab=VSS}
