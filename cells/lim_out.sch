v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_out output pair} 0 -400 0 0 0.4 0.4 {}
T {4 units per side at 340 uA balanced} 760 -50 0 0 0.2 0.2 {}
T {11 tail units, 2.75 mA} 610 200 0 0 0.2 0.2 {}
T {100 ohm, 0.28 V swing into the line. 72 um2 bodies, because the servo nulls the output mean and a load mismatch shifts that null.} 780 -250 0 0 0.2 0.2 {}
T {30 ohm rail drop, 0.08 V at 2.75 mA. Drop plus swing exceeds the middle pair's rail drop by about 0.1 V for the same reason.} 630 -450 0 0 0.2 0.2 {}
T {wire estimates, removed once the cell is drawn} 1260 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=NB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VCC}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=TAIL2}
C {lab_pin.sym} 420 0 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=TAIL2}
C {lab_pin.sym} 720 0 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 250 0 0 {name=MT[10:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 220 0 0 {name=l9 lab=TAIL2}
C {lab_pin.sym} 530 250 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 570 280 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 570 250 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=RLN w=14e-6 l=5.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=RAIL2}
C {lab_pin.sym} 420 -170 0 0 {name=l14 lab=OUTN}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RLP w=14e-6 l=5.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 0 {name=l15 lab=RAIL2}
C {lab_pin.sym} 720 -170 0 0 {name=l16 lab=OUTP}
C {sg13g2_pr/rppd.sym} 570 -400 0 0 {name=RD w=10e-6 l=0.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 -430 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 570 -370 0 0 {name=l18 lab=RAIL2}
C {capa.sym} 1100 -200 0 0 {name=CWN value=8f m=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 1100 -170 0 0 {name=l20 lab=VSS}
C {capa.sym} 1200 -200 0 0 {name=CWP value=8f m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1200 -170 0 0 {name=l22 lab=VSS}
