v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -70 -140 -70 {lab=INP}
N -180 -50 -140 -50 {lab=INN}
N -180 30 -140 30 {lab=IREF}
N -180 50 -140 50 {lab=PD}
N 140 -70 180 -70 {lab=CK0P}
N 140 -50 180 -50 {lab=CK0N}
N 140 -30 180 -30 {lab=CK90P}
N 140 -10 180 -10 {lab=CK90N}
N 140 10 180 10 {lab=CK180P}
N 140 30 180 30 {lab=CK180N}
N 140 50 180 50 {lab=CK270P}
N 140 70 180 70 {lab=CK270N}
N 0 -170 0 -130 {lab=VCC}
N 0 130 0 170 {lab=VSS}
C {quadclk.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -180 -70 0 0 {name=p1 lab=INP}
C {ipin.sym} -180 -50 0 0 {name=p2 lab=INN}
C {ipin.sym} -180 30 0 0 {name=p3 lab=IREF}
C {ipin.sym} -180 50 0 0 {name=p4 lab=PD}
C {lab_pin.sym} 180 -70 2 0 {name=l5 lab=CK0P}
C {lab_pin.sym} 180 -50 2 0 {name=l6 lab=CK0N}
C {lab_pin.sym} 180 -30 2 0 {name=l7 lab=CK90P}
C {lab_pin.sym} 180 -10 2 0 {name=l8 lab=CK90N}
C {lab_pin.sym} 180 10 2 0 {name=l9 lab=CK180P}
C {lab_pin.sym} 180 30 2 0 {name=l10 lab=CK180N}
C {lab_pin.sym} 180 50 2 0 {name=l11 lab=CK270P}
C {lab_pin.sym} 180 70 2 0 {name=l12 lab=CK270N}
C {lab_pin.sym} 0 -170 3 0 {name=l13 lab=VCC}
C {lab_pin.sym} 0 170 1 0 {name=l14 lab=VSS}
