v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf3: three-stage staggered RC polyphase} 0 -400 0 0 0.5 0.5 {}
T {Stage poles 2.90, 1.30 and 1.94 GHz at typical, so 1.6 to 2.4 GHz stays inside the pole spread at bcs and wcs} 0 -340 0 0 0.3 0.3 {}
T {Impedance rises 200, 400, 500 ohm along the chain: the 50 ohm source sees a light load and the last stage keeps 160 fF, over five times a follower input} 0 -310 0 0 0.3 0.3 {}
T {Stage 1: 200 ohm (w 5 um, 17.9 um2) and 274 fF, pole 2.90 GHz} 0 -120 0 0 0.3 0.3 {}
T {Stage 2: 400 ohm (w 3 um, 13.1 um2) and 306 fF, pole 1.30 GHz} 600 -120 0 0 0.3 0.3 {}
T {Stage 3: 500 ohm (w 3 um, 16.5 um2) and 164 fF, pole 1.94 GHz} 1200 -120 0 0 0.3 0.3 {}
T {Input bias to VCC, 5 kohm, about 1% of the source's load} 0 420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -210 0 0 {name=p3 lab=P0}
C {iopin.sym} -300 -190 0 0 {name=p4 lab=P1}
C {iopin.sym} -300 -170 0 0 {name=p5 lab=P2}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=P3}
C {iopin.sym} -300 -130 0 0 {name=p7 lab=VCC}
C {iopin.sym} -300 -110 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R10 w=5e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A0}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C10 model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=A0}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R11 w=5e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 140 30 0 0 {name=l6 lab=A1}
C {sg13g2_pr/cap_cmim.sym} 140 200 0 0 {name=C11 model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 140 230 0 0 {name=l8 lab=A1}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R12 w=5e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 280 30 0 0 {name=l10 lab=A2}
C {sg13g2_pr/cap_cmim.sym} 280 200 0 0 {name=C12 model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 280 230 0 0 {name=l12 lab=A2}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R13 w=5e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=A3}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C13 model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 420 230 0 0 {name=l16 lab=A3}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R20 w=3e-6 l=4.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=A0}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=B0}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C20 model=cap_cmim w=14.3e-6 l=14.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l19 lab=A3}
C {lab_pin.sym} 600 230 0 0 {name=l20 lab=B0}
C {sg13g2_pr/rppd.sym} 740 0 0 0 {name=R21 w=3e-6 l=4.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l21 lab=A1}
C {lab_pin.sym} 740 30 0 0 {name=l22 lab=B1}
C {sg13g2_pr/cap_cmim.sym} 740 200 0 0 {name=C21 model=cap_cmim w=14.3e-6 l=14.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l23 lab=A0}
C {lab_pin.sym} 740 230 0 0 {name=l24 lab=B1}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R22 w=3e-6 l=4.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l25 lab=A2}
C {lab_pin.sym} 880 30 0 0 {name=l26 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=C22 model=cap_cmim w=14.3e-6 l=14.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 170 0 0 {name=l27 lab=A1}
C {lab_pin.sym} 880 230 0 0 {name=l28 lab=B2}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R23 w=3e-6 l=4.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=A3}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=B3}
C {sg13g2_pr/cap_cmim.sym} 1020 200 0 0 {name=C23 model=cap_cmim w=14.3e-6 l=14.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l31 lab=A2}
C {lab_pin.sym} 1020 230 0 0 {name=l32 lab=B3}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R30 w=3e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l33 lab=B0}
C {lab_pin.sym} 1200 30 0 0 {name=l34 lab=P0}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C30 model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l35 lab=B3}
C {lab_pin.sym} 1200 230 0 0 {name=l36 lab=P0}
C {sg13g2_pr/rppd.sym} 1340 0 0 0 {name=R31 w=3e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -30 0 0 {name=l37 lab=B1}
C {lab_pin.sym} 1340 30 0 0 {name=l38 lab=P1}
C {sg13g2_pr/cap_cmim.sym} 1340 200 0 0 {name=C31 model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l39 lab=B0}
C {lab_pin.sym} 1340 230 0 0 {name=l40 lab=P1}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=R32 w=3e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l41 lab=B2}
C {lab_pin.sym} 1480 30 0 0 {name=l42 lab=P2}
C {sg13g2_pr/cap_cmim.sym} 1480 200 0 0 {name=C32 model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l43 lab=B1}
C {lab_pin.sym} 1480 230 0 0 {name=l44 lab=P2}
C {sg13g2_pr/rppd.sym} 1620 0 0 0 {name=R33 w=3e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=B3}
C {lab_pin.sym} 1620 30 0 0 {name=l46 lab=P3}
C {sg13g2_pr/cap_cmim.sym} 1620 200 0 0 {name=C33 model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l47 lab=B2}
C {lab_pin.sym} 1620 230 0 0 {name=l48 lab=P3}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RBP w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l101 lab=VCC}
C {lab_pin.sym} 0 530 0 0 {name=l102 lab=INP}
C {sg13g2_pr/rppd.sym} 140 500 0 0 {name=RBN w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 470 0 0 {name=l103 lab=VCC}
C {lab_pin.sym} 140 530 0 0 {name=l104 lab=INN}
