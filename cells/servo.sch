v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo: output mean to the CML1 offset correction} 0 -500 0 0 0.4 0.4 {}
T {sense low-pass, pole near 15 MHz with the input pair's gates} 0 -420 0 0 0.3 0.3 {}
T {6 kohm, 1.6% of the output swing. No DC current, so their mismatch adds no offset.} 60 -330 0 0 0.2 0.2 {}
T {integrator} 600 -420 0 0 0.3 0.3 {}
T {405 um2 each for 0.5 mV of pair offset. Short channels keep their transit frequency well above the loop's crossover.} 660 -130 0 0 0.2 0.2 {}
T {1600 um2 each. Their doublet sits a decade below crossover, and weak inversion keeps the input pair's drain 0.17 V above its source at slow.} 660 -330 0 0 0.2 0.2 {}
T {about 4 uA from NB} 660 120 0 0 0.2 0.2 {}
T {9 pF to VCC, so the held level tracks the mirror's diode through supply steps. Sets crossover at 1.8 to 6.4 MHz.} 1100 -330 0 0 0.2 0.2 {}
T {opens while HOLDB is low, so the correction is held through power-down and the first 5 ns of wake} 1100 -130 0 0 0.2 0.2 {}
T {level shift} 1600 -420 0 0 0.3 0.3 {}
T {gain about 5 and a shift to 0.7 V. The CB side copies the CA side from a static copy of the mirror's diode (XR, half the sense tail), so CA = CB near the integrator's own balance and the loop reaches the steering pair through CA alone.} 1660 -450 0 0 0.2 0.2 {}
T {about 40 uA per side, 2.5 kohm and 17.4 kohm} 1860 -200 0 0 0.2 0.2 {}
T {open each leg while NB is down} 1660 0 0 0 0.2 0.2 {}
T {steering tail bias, 50 uA mirrored 1 to 5 in lim_in} 1660 120 0 0 0.2 0.2 {}
T {wire estimates to the core} 2300 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=CA}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=CB}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=PB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=HOLDB}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VCC}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RSP w=1e-6 l=22.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=SP}
C {sg13g2_pr/rppd.sym} 150 -300 0 0 {name=RSN w=1e-6 l=22.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -330 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 150 -270 0 0 {name=l4 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CLP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l5 lab=SP}
C {lab_pin.sym} 300 -270 0 0 {name=l6 lab=SN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M3 l=20u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l7 lab=VCC}
C {lab_pin.sym} 580 -300 0 0 {name=l8 lab=X1}
C {lab_pin.sym} 620 -270 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 620 -300 2 0 {name=l10 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M4 l=20u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l11 lab=VCC}
C {lab_pin.sym} 780 -300 0 0 {name=l12 lab=X1}
C {lab_pin.sym} 820 -270 0 0 {name=l13 lab=INTO}
C {lab_pin.sym} 820 -300 2 0 {name=l14 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M1 l=1.5u w=270u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l15 lab=X1}
C {lab_pin.sym} 580 -100 0 0 {name=l16 lab=SP}
C {lab_pin.sym} 620 -70 0 0 {name=l17 lab=ST}
C {lab_pin.sym} 620 -100 2 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M2 l=1.5u w=270u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l19 lab=INTO}
C {lab_pin.sym} 780 -100 0 0 {name=l20 lab=SN}
C {lab_pin.sym} 820 -70 0 0 {name=l21 lab=ST}
C {lab_pin.sym} 820 -100 2 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l23 lab=ST}
C {lab_pin.sym} 680 100 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 720 130 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 720 100 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 1 0 {name=MSW l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -180 0 0 {name=l27 lab=INTO}
C {lab_pin.sym} 1100 -220 0 0 {name=l28 lab=HOLD}
C {lab_pin.sym} 1130 -180 2 0 {name=l29 lab=INT}
C {lab_pin.sym} 1100 -180 0 0 {name=l30 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CINT model=cap_cmim w=78e-6 l=78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l31 lab=VCC}
C {lab_pin.sym} 1100 -270 0 0 {name=l32 lab=INT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l33 lab=VCC}
C {lab_pin.sym} 1080 0 0 0 {name=l34 lab=HOLDB}
C {lab_pin.sym} 1120 30 0 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 1120 0 2 0 {name=l36 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} 1080 100 0 0 {name=l38 lab=HOLDB}
C {lab_pin.sym} 1120 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 100 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 1620 -380 0 0 {name=RSA w=2e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -410 0 0 {name=l41 lab=VCC}
C {lab_pin.sym} 1620 -350 0 0 {name=l42 lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MLA l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l43 lab=SA}
C {lab_pin.sym} 1580 -300 0 0 {name=l44 lab=INT}
C {lab_pin.sym} 1620 -270 0 0 {name=l45 lab=CA}
C {lab_pin.sym} 1620 -300 2 0 {name=l46 lab=VCC}
C {sg13g2_pr/rppd.sym} 1620 -200 0 0 {name=RLA w=2e-6 l=134e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -230 0 0 {name=l47 lab=CA}
C {lab_pin.sym} 1620 -170 0 0 {name=l48 lab=LBA}
C {sg13g2_pr/rppd.sym} 1820 -380 0 0 {name=RSB w=2e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -410 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 1820 -350 0 0 {name=l50 lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MLB l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l51 lab=SB}
C {lab_pin.sym} 1780 -300 0 0 {name=l52 lab=XR}
C {lab_pin.sym} 1820 -270 0 0 {name=l53 lab=CB}
C {lab_pin.sym} 1820 -300 2 0 {name=l54 lab=VCC}
C {sg13g2_pr/rppd.sym} 1820 -200 0 0 {name=RLB w=2e-6 l=134e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -230 0 0 {name=l55 lab=CB}
C {lab_pin.sym} 1820 -170 0 0 {name=l56 lab=LBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -50 0 0 {name=MLSA l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=l57 lab=LBA}
C {lab_pin.sym} 1580 -50 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 1620 -20 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 -50 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -50 0 0 {name=MLSB l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 0 {name=l69 lab=LBB}
C {lab_pin.sym} 1780 -50 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 1820 -20 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 -50 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=M3R l=20u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 1980 -300 0 0 {name=l74 lab=XR}
C {lab_pin.sym} 2020 -270 0 0 {name=l75 lab=XR}
C {lab_pin.sym} 2020 -300 2 0 {name=l76 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l77 lab=XR}
C {lab_pin.sym} 1980 -100 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 2020 -70 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 -100 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=MPP l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} 1580 100 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1620 130 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 1620 100 2 0 {name=l60 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=MNP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l61b lab=PB}
C {lab_pin.sym} 1580 250 0 0 {name=l62b lab=NB}
C {lab_pin.sym} 1620 280 0 0 {name=l63b lab=VSS}
C {lab_pin.sym} 1620 250 2 0 {name=l64b lab=VSS}
C {capa.sym} 2300 -200 0 0 {name=CWA value=10f m=1}
C {lab_pin.sym} 2300 -230 0 0 {name=l65 lab=CA}
C {lab_pin.sym} 2300 -170 0 0 {name=l66 lab=VSS}
C {capa.sym} 2400 -200 0 0 {name=CWB value=10f m=1}
C {lab_pin.sym} 2400 -230 0 0 {name=l67 lab=CB}
C {lab_pin.sym} 2400 -170 0 0 {name=l68 lab=VSS}
