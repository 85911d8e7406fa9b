v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {route: 300 um clock line per leg, three RC sections} 0 -300 0 0 0.4 0.4 {}
T {Metal3 at 2 um width, 300 squares at about 0.1 ohm/sq, 0.13 fF/um to substrate and neighbours} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
C {res.sym} 0 0 0 0 {name=RP1 value=10 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=P1}
C {capa.sym} 100 0 0 0 {name=CP1 value=13.3f m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=VSS}
C {res.sym} 200 0 0 0 {name=RP2 value=10 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=P1}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=P2}
C {capa.sym} 300 0 0 0 {name=CP2 value=13.3f m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=P2}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
C {res.sym} 400 0 0 0 {name=RP3 value=10 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=P2}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=OUTP}
C {capa.sym} 500 0 0 0 {name=CP3 value=13.3f m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=VSS}
C {res.sym} 0 200 0 0 {name=RN1 value=10 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=N1}
C {capa.sym} 100 200 0 0 {name=CN1 value=13.3f m=1}
C {lab_pin.sym} 100 170 0 0 {name=l15 lab=N1}
C {lab_pin.sym} 100 230 0 0 {name=l16 lab=VSS}
C {res.sym} 200 200 0 0 {name=RN2 value=10 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=N2}
C {capa.sym} 300 200 0 0 {name=CN2 value=13.3f m=1}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=N2}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=VSS}
C {res.sym} 400 200 0 0 {name=RN3 value=10 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=OUTN}
C {capa.sym} 500 200 0 0 {name=CN3 value=13.3f m=1}
C {lab_pin.sym} 500 170 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 500 230 0 0 {name=l24 lab=VSS}
