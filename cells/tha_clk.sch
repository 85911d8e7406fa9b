v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha_clk THA clock input, testbench load} 0 -460 0 0 0.4 0.4 {}
T {4 units per side, about 25 fF per leg over a full swing} 760 20 0 0 0.2 0.2 {}
T {60 ohm loads. The small swing keeps the pair out of saturation, because its bases sit less than 0.1 V below VTHA.} 780 -250 0 0 0.2 0.2 {}
T {8 tail units, 2 mA} 610 200 0 0 0.2 0.2 {}
T {opens the bias branch while PD is high} 180 -270 0 0 0.2 0.2 {}
T {6.2 kohm, about 250 uA into the diode} 180 -90 0 0 0.2 0.2 {}
T {pulls the tail gate to VSS while PD is high} -190 320 0 0 0.2 0.2 {}
N -200 -320 700 -320 {lab=VTHA}
N 100 -320 100 -280 {lab=VTHA}
N 420 -320 420 -230 {lab=VTHA}
N 700 -320 700 -230 {lab=VTHA}
N 420 -170 420 -30 {lab=OUTN}
N 700 -170 700 -30 {lab=OUTP}
N 250 0 380 0 {lab=INP}
N 740 0 950 0 {lab=INN}
N 420 30 420 100 {lab=TAIL}
N 420 100 700 100 {lab=TAIL}
N 700 100 700 30 {lab=TAIL}
N 560 100 560 220 {lab=TAIL}
N -200 -250 60 -250 {lab=PD}
N -150 -250 -150 250 {lab=PD}
N -150 250 -120 250 {lab=PD}
N 100 -220 100 -100 {lab=FEED}
N 100 -40 100 220 {lab=BIAS}
N -80 220 -80 150 {lab=BIAS}
N -80 150 100 150 {lab=BIAS}
N 140 250 140 180 {lab=BIAS}
N 140 180 100 180 {lab=BIAS}
N 140 250 520 250 {lab=BIAS}
C {iopin.sym} 250 0 0 1 {name=p1 lab=INP}
C {iopin.sym} 950 0 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -320 0 1 {name=p3 lab=VTHA}
C {iopin.sym} -200 -250 0 1 {name=p4 lab=PD}
C {iopin.sym} -200 -380 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx='load_scale'}
C {lab_pin.sym} 420 -100 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} 420 0 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 0 0 1 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx='load_scale'}
C {lab_pin.sym} 700 -100 2 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=RLN w='4e-6*load_scale' l=0.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RLP w='4e-6*load_scale' l=0.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 250 0 0 {name=MT[7:0] l=0.5u w='20e-6*load_scale' ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 560 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 560 250 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -250 0 0 {name=MP l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -250 2 0 {name=l20 lab=VTHA}
C {lab_pin.sym} 100 -160 0 0 {name=l19 lab=FEED}
C {sg13g2_pr/rppd.sym} 100 -70 0 0 {name=RB w=1e-6 l=23.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 100 0 0 {name=l22 lab=BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 250 0 1 {name=MD l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 100 250 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 250 0 0 {name=MS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 280 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -80 250 2 0 {name=l30 lab=VSS}
