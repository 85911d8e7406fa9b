v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* quadclk from spice/quadclk.spice and the leaf cell netlists in build/netlist"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 120 -110 120 110 {}
L 4 120 110 -120 110 {}
L 4 -120 110 -120 -110 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 120 -70 140 -70 {}
L 4 120 -50 140 -50 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 120 50 140 50 {}
L 4 120 70 140 70 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=INP dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=INN dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=IREF dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=PD dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=CK0P dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=CK0N dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=CK90P dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=CK90N dir=out}
B 5 137.5 7.5 142.5 12.5 {name=CK180P dir=out}
B 5 137.5 27.5 142.5 32.5 {name=CK180N dir=out}
B 5 137.5 47.5 142.5 52.5 {name=CK270P dir=out}
B 5 137.5 67.5 142.5 72.5 {name=CK270N dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VCC dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {INP} -115 -76 0 0 0.15 0.15 {}
T {INN} -115 -56 0 0 0.15 0.15 {}
T {IREF} -115 24 0 0 0.15 0.15 {}
T {PD} -115 44 0 0 0.15 0.15 {}
T {CK0P} 115 -76 0 1 0.15 0.15 {}
T {CK0N} 115 -56 0 1 0.15 0.15 {}
T {CK90P} 115 -36 0 1 0.15 0.15 {}
T {CK90N} 115 -16 0 1 0.15 0.15 {}
T {CK180P} 115 4 0 1 0.15 0.15 {}
T {CK180N} 115 24 0 1 0.15 0.15 {}
T {CK270P} 115 44 0 1 0.15 0.15 {}
T {CK270N} 115 64 0 1 0.15 0.15 {}
T {VCC} -11 -105 0 0 0.15 0.15 {}
T {VSS} -11 92 0 0 0.15 0.15 {}
T {@symname} -45 -30 0 0 0.3 0.3 {}
T {@name} 125 -130 0 0 0.2 0.2 {}
