v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_in follower and first pair} 0 -400 0 0 0.4 0.4 {}
T {4 units at 190 uA, repeated so their Is draws average} 60 -50 0 0 0.2 0.2 {}
T {3 tail units, 0.75 mA} 60 200 0 0 0.2 0.2 {}
T {holds EF at VCC while the tail is off. At 10u/0.45u EF rises slowly enough at power-down that the tails are off first (20u took a middle pair to 1.57 V of Vce), yet it still holds EF while the tail line comes up at wake.} 60 -300 0 0 0.2 0.2 {}
T {4 units per side at 156 uA balanced} 760 -50 0 0 0.2 0.2 {}
T {split tail, 3 units per side, 0.75 mA each: 1.25 mA for the pair plus the 0.25 mA that the steering pair returns} 430 330 0 0 0.2 0.2 {}
T {140 ohm between the emitters. The 0.25 mA steering current through it moves the input null by up to 20 mV, over 5 sigma of the buffer's offset. 1 pF across it restores the pair's gain at the signal frequency.} 430 110 0 0 0.2 0.2 {}
T {290 ohm, 0.36 V swing} 780 -250 0 0 0.2 0.2 {}
T {380 ohm rail drop, 0.48 V at 1.25 mA. With the 0.36 V swing it keeps the on device under 0.2 V forward Vbc at slow and 85 C, and it sets the high level that the middle pair is sized against.} 630 -450 0 0 0.2 0.2 {}
T {offset correction: steers 0.25 mA between the two emitters, so the pair's total current, and the level at its loads, stays the same at every setting} 1000 50 0 0 0.2 0.2 {}
T {Vov about 0.45 V with the body at VCC, full steering at about 0.65 V of CA - CB} 1060 230 0 0 0.2 0.2 {}
T {0.25 mA from PB, 0.4 V of headroom at 2.375 V} 1060 30 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=EF}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=EFX}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=HOLDB}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=CA}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=CB}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=PB}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VCC}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=TA}
C {iopin.sym} -400 -20 0 0 {name=p14 lab=TB}
C {iopin.sym} -400 0 0 0 {name=p15 lab=RAIL1}
C {iopin.sym} -400 20 0 0 {name=p16 lab=CS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=EF}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MF[2:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 lab=EF}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 20 280 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 250 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MH l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=HOLDB}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=EF}
C {lab_pin.sym} 20 -250 2 0 {name=l12 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=EF}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=TA}
C {lab_pin.sym} 420 0 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=EFX}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=TB}
C {lab_pin.sym} 720 0 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 570 150 1 0 {name=RE w=4e-6 l=1.89e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 150 0 0 {name=l21 lab=TA}
C {lab_pin.sym} 600 150 2 0 {name=l22 lab=TB}
C {sg13g2_pr/cap_cmim.sym} 570 60 1 0 {name=CE model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l55 lab=TA}
C {lab_pin.sym} 600 60 2 0 {name=l56 lab=TB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MTA[2:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l23 lab=TA}
C {lab_pin.sym} 380 250 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 420 280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 420 250 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MTB[2:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l27 lab=TB}
C {lab_pin.sym} 680 250 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 720 280 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 720 250 2 0 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=RLN w=4e-6 l=4.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l31 lab=RAIL1}
C {lab_pin.sym} 420 -170 0 0 {name=l32 lab=OUTN}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RLP w=4e-6 l=4.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 0 {name=l33 lab=RAIL1}
C {lab_pin.sym} 720 -170 0 0 {name=l34 lab=OUTP}
C {sg13g2_pr/rppd.sym} 570 -400 0 0 {name=RD w=4e-6 l=5.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 -430 0 0 {name=l35 lab=VCC}
C {lab_pin.sym} 570 -370 0 0 {name=l36 lab=RAIL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MCT l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=VCC}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=CS}
C {lab_pin.sym} 1020 0 2 0 {name=l40 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MCA l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=CS}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=CA}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=TA}
C {lab_pin.sym} 920 200 2 0 {name=l44 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=MCB l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l45 lab=CS}
C {lab_pin.sym} 1080 200 0 0 {name=l46 lab=CB}
C {lab_pin.sym} 1120 230 0 0 {name=l47 lab=TB}
C {lab_pin.sym} 1120 200 2 0 {name=l48 lab=VCC}
