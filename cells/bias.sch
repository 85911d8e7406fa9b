v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: tracking reference, tail line and power-down} 0 -500 0 0 0.5 0.5 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=PD}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=NB}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=HOLDB}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=VCC}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VSS}
T {power-down inverters} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MI1P l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=PDB}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VCC}
T {drives three switch gates, MI2 and the hold RC} 50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MI1N l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {a third of the PMOS for equal edges} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI2P l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=PDD}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VCC}
T {drives the kick inverter} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MI2N l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=PDD}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
T {fast PDD fall releases NB early} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MKP l=0.45u w=140u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=PDD}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=KN}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=VCC}
T {swings KN within 0.3 ns into the kick capacitors} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MKN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l21 lab=KN}
C {lab_pin.sym} -20 350 0 0 {name=l22 lab=PDD}
C {lab_pin.sym} 20 380 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l24 lab=VSS}
T {power-down edge only, not timed} 50 340 0 0 0.2 0.2 {}
T {wake kicks} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 550 0 0 {name=CKN model=cap_cmim w=28.87e-6 l=28.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 0 580 0 0 {name=l26 lab=KN}
T {puts about 2 pC on NB at wake, so the 0.94 mA branch only trims the last few percent} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CKR model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l27 lab=RG}
C {lab_pin.sym} 0 730 0 0 {name=l28 lab=KN}
T {lifts RG most of the 1.8 V to its bias at wake. With a 7.75 um kick the tail line settled 1.1 ns later.} 30 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=CKP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l109 lab=PG}
C {lab_pin.sym} 0 880 0 0 {name=l110 lab=PDD}
T {pulls PG down to its bias when PDD falls, so the PMOS mirror gives NB its first charge before the reference is up} 30 840 0 0 0.2 0.2 {}
T {reference mirror} 600 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=SIU l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l29 lab=VCC}
C {lab_pin.sym} 580 -250 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} 620 -220 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} 620 -250 0 0 {name=l32 lab=VCC}
T {ties IREF to VCC while down, 30 mV at 100 uA} 650 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=SIS l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=IREF}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=PDD}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=RG}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=VCC}
T {opens the reference while down. A PMOS, because RG sits near 1.8 V where an NMOS switch would starve it} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=SRG l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l37 lab=RG}
C {lab_pin.sym} 580 50 0 0 {name=l38 lab=PDD}
C {lab_pin.sym} 620 80 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l40 lab=VSS}
T {only holds RG at VSS while down} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MR l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=RG}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=RG}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=VBE}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {one tail unit on the HBT diode, so IREF sits at a Vbe plus a Vgs, 1.75 to 2.05 V} 650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 350 0 0 {name=MN[2:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 580 350 0 0 {name=l46 lab=RG}
C {lab_pin.sym} 620 380 0 0 {name=l47 lab=VR}
C {lab_pin.sym} 620 350 0 0 {name=l48 lab=VSS}
T {three units near the density of MR, so their gate-source drops cancel and VR follows VBE} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=SPG l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=PDB}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=VCC}
T {only holds PG at VCC while down} 650 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 650 0 0 {name=MPD[2:0] l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 0 {name=l53 lab=VCC}
C {lab_pin.sym} 580 650 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 620 680 0 0 {name=l55 lab=PG}
C {lab_pin.sym} 620 650 0 0 {name=l56 lab=VCC}
T {PMOS mirror 3 to 8} 650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPO[7:0] l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=VCC}
T {8 units, about 0.94 mA into NB at typical. Channel-length modulation adds about 9% to the nominal ratio.} 650 790 0 0 0.2 0.2 {}
T {tail line} 1300 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -250 0 0 {name=MD[3:0] l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 1280 -250 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 1320 -220 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 -250 0 0 {name=l64 lab=VSS}
T {four tail units at 250 uA each set NB} 1350 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=SNB l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 1280 -100 0 0 {name=l66 lab=PDD}
C {lab_pin.sym} 1320 -70 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 -100 0 0 {name=l68 lab=VSS}
T {holds every tail off while down} 1350 -110 0 0 0.2 0.2 {}
T {hold release} 1300 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=MDIS l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l69 lab=DLY}
C {lab_pin.sym} 1280 150 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 1320 180 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 150 0 0 {name=l72 lab=VSS}
T {taken from PD itself so HOLDB falls within 0.3 ns} 1350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 300 0 0 {name=RD w=1e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 270 0 0 {name=l73 lab=PDB}
C {lab_pin.sym} 1300 330 0 0 {name=l74 lab=DLY}
T {16.7 kohm, release about 5 ns after wake at typical} 1330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 450 0 0 {name=CD model=cap_cmim w=14.00e-6 l=14.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 420 0 0 {name=l75 lab=DLY}
C {lab_pin.sym} 1300 480 0 0 {name=l76 lab=VSS}
T {RC of about 5 ns} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MI3P l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l77 lab=VCC}
C {lab_pin.sym} 1280 600 0 0 {name=l78 lab=DLY}
C {lab_pin.sym} 1320 630 0 0 {name=l79 lab=DLYB}
C {lab_pin.sym} 1320 600 0 0 {name=l80 lab=VCC}
T {raises DLYB quickly on the power-down edge} 1350 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MI3N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l81 lab=DLYB}
C {lab_pin.sym} 1280 700 0 0 {name=l82 lab=DLY}
C {lab_pin.sym} 1320 730 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1320 700 0 0 {name=l84 lab=VSS}
T {release edge is slow anyway} 1350 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 850 0 0 {name=MI4P l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 820 0 0 {name=l85 lab=VCC}
C {lab_pin.sym} 1280 850 0 0 {name=l86 lab=DLYB}
C {lab_pin.sym} 1320 880 0 0 {name=l87 lab=HOLDB}
C {lab_pin.sym} 1320 850 0 0 {name=l88 lab=VCC}
T {drives four hold PMOS gates} 1350 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 950 0 0 {name=MI4N l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 0 {name=l89 lab=HOLDB}
C {lab_pin.sym} 1280 950 0 0 {name=l90 lab=DLYB}
C {lab_pin.sym} 1320 980 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 950 0 0 {name=l92 lab=VSS}
T {pulls 0.2 pF of hold gates low in 0.1 ns} 1350 940 0 0 0.2 0.2 {}
T {tracking reference} 600 950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 1050 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1020 0 0 {name=l93 lab=VBE}
C {lab_pin.sym} 580 1050 0 0 {name=l94 lab=VBE}
C {lab_pin.sym} 620 1080 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 1050 2 0 {name=l96 lab=VSS}
T {the fixed voltage, one Vbe at IREF} 650 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R1 w=2e-6 l=23.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l97 lab=VR}
C {lab_pin.sym} 600 1230 0 0 {name=l98 lab=VSS}
T {3.1 kohm. Vbe over R1 gives about 255 uA that falls with temperature. Every load is rppd, so each swing and rail drop is set by a resistor ratio.} 630 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1350 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1320 0 0 {name=l99 lab=QC}
C {lab_pin.sym} 580 1350 0 0 {name=l100 lab=VBE}
C {lab_pin.sym} 620 1380 0 0 {name=l101 lab=VE}
C {lab_pin.sym} 620 1350 2 0 {name=l102 lab=VSS}
T {eight units on the base of QR, each at about a ninth of its current density} 650 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=R2 w=4e-6 l=9.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l103 lab=VE}
C {lab_pin.sym} 600 1530 0 0 {name=l104 lab=VSS}
T {the Vbe difference of QR and Q2 over R2 gives about 95 uA at typical that rises with temperature, which holds the swing flat from -40 to 85 C} 630 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1650 0 0 {name=MC l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 0 {name=l105 lab=PG}
C {lab_pin.sym} 580 1650 0 0 {name=l106 lab=RG}
C {lab_pin.sym} 620 1680 0 0 {name=l107 lab=QC}
C {lab_pin.sym} 620 1650 0 0 {name=l108 lab=VSS}
T {cascode on RG holds Q2 near 0.8 V of Vce running and takes its collector off PG while down} 650 1640 0 0 0.2 0.2 {}
