v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {route: 300 um clock line per leg, three RC sections} 0 -300 0 0 0.4 0.4 {}
T {Metal3 at 2 um width, 300 squares at about 0.1 ohm/sq, 0.13 fF/um to substrate and neighbours} 0 -260 0 0 0.3 0.3 {}
N -100 0 -30 0 {lab=INP}
N 30 0 170 0 {lab=P1}
N 230 0 370 0 {lab=P2}
N 430 0 600 0 {lab=OUTP}
N -100 60 500 60 {lab=VSS}
N -100 200 -30 200 {lab=INN}
N 30 200 170 200 {lab=N1}
N 230 200 370 200 {lab=N2}
N 430 200 600 200 {lab=OUTN}
N 100 260 500 260 {lab=VSS}
C {iopin.sym} -100 0 0 1 {name=p1 lab=INP}
C {iopin.sym} -100 200 0 1 {name=p2 lab=INN}
C {iopin.sym} 600 0 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 600 200 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -100 60 0 1 {name=p5 lab=VSS}
C {res.sym} 0 0 3 0 {name=RP1 value='10*load_scale' m=1}
C {capa.sym} 100 30 0 0 {name=CP1 value='13.3e-15*load_scale' m=1}
C {lab_pin.sym} 170 0 0 0 {name=l2 lab=P1}
C {res.sym} 200 0 3 0 {name=RP2 value='10*load_scale' m=1}
C {capa.sym} 300 30 0 0 {name=CP2 value='13.3e-15*load_scale' m=1}
C {lab_pin.sym} 370 0 0 0 {name=l6 lab=P2}
C {res.sym} 400 0 3 0 {name=RP3 value='10*load_scale' m=1}
C {capa.sym} 500 30 0 0 {name=CP3 value='13.3e-15*load_scale' m=1}
C {res.sym} 0 200 3 0 {name=RN1 value='10*load_scale' m=1}
C {capa.sym} 100 230 0 0 {name=CN1 value='13.3e-15*load_scale' m=1}
C {lab_pin.sym} 170 200 0 0 {name=l14 lab=N1}
C {res.sym} 200 200 3 0 {name=RN2 value='10*load_scale' m=1}
C {capa.sym} 300 230 0 0 {name=CN2 value='13.3e-15*load_scale' m=1}
C {lab_pin.sym} 370 200 0 0 {name=l18 lab=N2}
C {res.sym} 400 200 3 0 {name=RN3 value='10*load_scale' m=1}
C {capa.sym} 500 230 0 0 {name=CN3 value='13.3e-15*load_scale' m=1}
C {lab_pin.sym} 100 260 0 0 {name=l16 lab=VSS}
