* The cells of bench probe
* route
.subckt route INP INN OUTP OUTN VSS
RP1 INP P1 10 m=1
CP1 P1 VSS 13.3f m=1
RP2 P1 P2 10 m=1
CP2 P2 VSS 13.3f m=1
RP3 P2 OUTP 10 m=1
CP3 OUTP VSS 13.3f m=1
RN1 INN N1 10 m=1
CN1 N1 VSS 13.3f m=1
RN2 N1 N2 10 m=1
CN2 N2 VSS 13.3f m=1
RN3 N2 OUTN 10 m=1
CN3 OUTN VSS 13.3f m=1
.ends route
