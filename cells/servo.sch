v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo: output mean to the CML1 offset correction} 0 -700 0 0 0.4 0.4 {}
T {sense low-pass, pole near 4 MHz with the input pair's gates} 0 -560 0 0 0.3 0.3 {}
T {6 kohm, 1.6% of the output swing. No DC current, so their mismatch adds no offset.} 0 -200 0 0 0.2 0.2 {}
T {integrator} 600 -560 0 0 0.3 0.3 {}
T {1620 um2 each for 0.25 mV of pair offset. At the running lock the servo nulls the output mean against this offset, so it moves the sampling edge by about 0.3 deg per mV. 4.5 um channels keep the transit frequency above crossover.} 880 -10 0 0 0.2 0.2 {}
T {800 um2 each. At 0.5 uA they hold X1 and XR near 1.58 V at slow, so the input pair's drain sits 0.23 V above its source and stays saturated with the integrator 0.11 V below XR. A wider mirror lifts XR further and takes CA and CB down, which cuts the correction range.} 600 -510 0 0 0.2 0.2 {}
T {about 1 uA from NB, which keeps crossover well under the sense pole that the input pair's gates set} 560 40 0 0 0.2 0.2 {}
T {9 pF to VCC, so the held level tracks the mirror's diode through supply steps. Sets crossover at 0.37 to 1.68 MHz.} 1100 -540 0 0 0.2 0.2 {}
T {opens while HOLDB is low, so the correction is held through power-down and the first 5 ns of wake} 1140 -130 0 0 0.2 0.2 {}
T {level shift} 1900 -680 0 0 0.3 0.3 {}
T {gain about 5 and a shift to 0.5 V. The CB side copies the CA side from a static copy of the mirror's diode (XR, half the sense tail), so CA = CB near the integrator's own balance and the loop reaches the steering pair through CA alone.} 1900 -640 0 0 0.2 0.2 {}
T {about 30 uA per side, 2.5 kohm and 17.4 kohm} 2620 -490 0 0 0.2 0.2 {}
T {open each leg while NB is down} 1960 -60 0 0 0.2 0.2 {}
T {steering tail bias, 250 uA: MNP a copy of a tail unit and MPP a copy of MCT in lim_in, so both mirrors are 1 to 1 and track at every corner, and the current mismatch that reaches the CML1 tail, and with it the buffer's delay, stays near 2% (steering source note)} 2000 100 0 0 0.2 0.2 {}
T {wire estimates to the core} 2640 -190 0 0 0.2 0.2 {}
N -50 -100 70 -100 {lab=OUTP}
N 130 -100 560 -100 {lab=SP}
N 250 -100 250 0 {lab=SP}
N -50 160 70 160 {lab=OUTN}
N 130 160 860 160 {lab=SN}
N 250 60 250 160 {lab=SN}
N 860 160 860 -100 {lab=SN}
N 840 -100 860 -100 {lab=SN}
N 640 -300 760 -300 {lab=X1}
N 600 -270 600 -130 {lab=D1}
N 800 -270 800 -130 {lab=INTO}
N 600 -70 600 -40 {lab=ST}
N 600 -40 800 -40 {lab=ST}
N 800 -40 800 -70 {lab=ST}
N 700 -40 700 70 {lab=ST}
N 800 -200 1070 -200 {lab=INTO}
N 1000 -380 1100 -380 {lab=HOLD}
N 1100 -380 1100 -240 {lab=HOLD}
N 1200 -230 1200 -200 {lab=INT}
N 1130 -200 1780 -200 {lab=INT}
N 1780 -200 1780 -330 {lab=INT}
N 1780 -330 1880 -330 {lab=INT}
N 1920 -390 1920 -360 {lab=SA}
N 1920 -300 1920 -260 {lab=CA}
N 1920 -280 2100 -280 {lab=CA}
N 1920 -200 1920 -170 {lab=LBA}
N 2520 -390 2520 -360 {lab=SB}
N 2520 -300 2520 -260 {lab=CB}
N 2520 -280 2700 -280 {lab=CB}
N 2520 -200 2520 -170 {lab=LBB}
N 2260 -300 2260 -170 {lab=XRD}
N 2300 -330 2480 -330 {lab=XR}
N 1920 130 1920 220 {lab=PB}
N 1880 100 1860 100 {lab=PB}
N 1860 100 1860 160 {lab=PB}
N 1860 160 1920 160 {lab=PB}
N 1920 190 2060 190 {lab=PB}
N 1780 250 1880 250 {lab=NB}
C {iopin.sym} -50 -100 0 1 {name=p1 lab=OUTP}
C {iopin.sym} -50 160 0 1 {name=p2 lab=OUTN}
C {iopin.sym} 2100 -280 0 0 {name=p3 lab=CA}
C {iopin.sym} 2700 -280 0 0 {name=p4 lab=CB}
C {iopin.sym} 2060 190 0 0 {name=p5 lab=PB}
C {iopin.sym} 1780 250 0 1 {name=p6 lab=NB}
C {iopin.sym} 880 -380 0 1 {name=p7 lab=HOLDB}
C {iopin.sym} -50 -420 0 1 {name=p8 lab=VCC}
C {iopin.sym} -50 -390 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -100 3 0 {name=RSP w=1e-6 l=22.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -100 0 0 {name=l2 lab=SP}
C {sg13g2_pr/rppd.sym} 100 160 3 0 {name=RSN w=1e-6 l=22.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 160 0 0 {name=l4 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 250 30 0 0 {name=CLP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -300 0 1 {name=M3 l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l7 lab=VCC}
C {lab_pin.sym} 600 -200 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 600 -300 0 0 {name=l10 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=M4 l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l11 lab=VCC}
C {lab_pin.sym} 800 -300 2 0 {name=l14 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -100 0 0 {name=M1 l=4.5u w=360u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=ST}
C {lab_pin.sym} 600 -100 2 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -100 0 1 {name=M2 l=4.5u w=360u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 950 -200 0 0 {name=l19 lab=INTO}
C {lab_pin.sym} 800 -100 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MS l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 700 130 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 700 100 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -220 1 0 {name=MSW l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -270 0 0 {name=l28 lab=HOLD}
C {lab_pin.sym} 1300 -200 0 0 {name=l29 lab=INT}
C {lab_pin.sym} 1100 -200 2 0 {name=l30 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 0 0 {name=CINT model=cap_cmim w=78e-6 l=78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -290 0 0 {name=l31 lab=VCC}
C {sg13g2_pr/rppd.sym} 1920 -420 0 0 {name=RSA w=2e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -450 0 0 {name=l41 lab=VCC}
C {lab_pin.sym} 1920 -370 0 0 {name=l42 lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -330 0 0 {name=MLA l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 2 0 {name=l46 lab=VCC}
C {sg13g2_pr/rppd.sym} 1920 -230 0 0 {name=RLA w=2e-6 l=134e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -180 0 0 {name=l48 lab=LBA}
C {sg13g2_pr/rppd.sym} 2520 -420 0 0 {name=RSB w=2e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -450 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 2520 -370 0 0 {name=l50 lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -330 0 0 {name=MLB l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 2 0 {name=l54 lab=VCC}
C {sg13g2_pr/rppd.sym} 2520 -230 0 0 {name=RLB w=2e-6 l=134e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -180 0 0 {name=l56 lab=LBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -140 0 0 {name=MLSA l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -140 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 1920 -110 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1920 -140 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -140 0 0 {name=MLSB l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -140 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 2520 -110 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2520 -140 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -330 0 1 {name=M3R l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -360 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 2260 -220 0 0 {name=l75 lab=XRD}
C {lab_pin.sym} 2260 -330 0 0 {name=l76 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -140 0 1 {name=MNR l=32u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -140 2 0 {name=l78 lab=NB}
C {lab_pin.sym} 2260 -110 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2260 -140 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MPP l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} 1920 100 2 0 {name=l60b lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 250 0 0 {name=MNP l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 280 0 0 {name=l63b lab=VSS}
C {lab_pin.sym} 1920 250 2 0 {name=l64b lab=VSS}
C {capa.sym} 2060 -250 0 0 {name=CWA value=10f m=1}
C {lab_pin.sym} 2060 -220 2 0 {name=l66 lab=VSS}
C {capa.sym} 2660 -250 0 0 {name=CWB value=10f m=1}
C {lab_pin.sym} 2660 -220 2 0 {name=l68 lab=VSS}
T {diode hold, a copy of the integrator switch so that their pedestals cancel through the mirror} 300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -820 0 0 {name=MHX l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -820 0 0 {name=lMHXg lab=HOLD}
C {lab_pin.sym} 420 -850 0 0 {name=lMHXs lab=X1}
C {lab_pin.sym} 420 -820 2 0 {name=lMHXb lab=VCC}
C {lab_pin.sym} 420 -790 0 0 {name=lMHXd lab=D1}
T {half-size dummies on HOLDBD take back each switch's channel charge: on only once the switches are open, off before they close} 600 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -820 0 0 {name=MHXD l=0.45u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -820 0 0 {name=lMHXDg lab=HOLDBD}
C {lab_pin.sym} 720 -850 0 0 {name=lMHXDs lab=X1}
C {lab_pin.sym} 720 -820 2 0 {name=lMHXDb lab=VCC}
C {lab_pin.sym} 720 -790 0 0 {name=lMHXDd lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -820 0 0 {name=MSWD l=0.45u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -820 0 0 {name=lMSWDg lab=HOLDBD}
C {lab_pin.sym} 920 -850 0 0 {name=lMSWDs lab=INT}
C {lab_pin.sym} 920 -820 2 0 {name=lMSWDb lab=VCC}
C {lab_pin.sym} 920 -790 0 0 {name=lMSWDd lab=INT}
T {reference hold. XR carries no signal, so a small switch and its dummy do.} 1900 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -820 0 0 {name=MHR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -820 0 0 {name=lMHRg lab=HOLD}
C {lab_pin.sym} 2020 -850 0 0 {name=lMHRs lab=XR}
C {lab_pin.sym} 2020 -820 2 0 {name=lMHRb lab=VCC}
C {lab_pin.sym} 2020 -790 0 0 {name=lMHRd lab=XRD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -820 0 0 {name=MHRD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -820 0 0 {name=lMHRDg lab=HOLDBD}
C {lab_pin.sym} 2220 -850 0 0 {name=lMHRDs lab=XR}
C {lab_pin.sym} 2220 -820 2 0 {name=lMHRDb lab=VCC}
C {lab_pin.sym} 2220 -790 0 0 {name=lMHRDd lab=XR}
C {lab_pin.sym} 700 -300 3 0 {name=l9x lab=X1}
C {lab_pin.sym} 2380 -330 3 0 {name=l75x lab=XR}
T {9 pF on each held diode gate, as CINT. While down, the held mirrors' drains rise to VCC and their channel charge lifts X1 by 54 mV and XR by 63 mV at typical, and a wake after a long power-down undid that only over hundreds of ns, with 0.058 deg of edge drift in its last 10 ns. With these the lifts are 31 and 27 mV and the drift 0.017 deg (held drains note). CX1 also lowers the mirror doublet, and the phase margin rises.} 2500 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -820 0 0 {name=CXR model=cap_cmim w=78e-6 l=78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -850 0 0 {name=lCXRt lab=VCC}
C {lab_pin.sym} 2700 -790 0 0 {name=lCXRb lab=XR}
C {sg13g2_pr/cap_cmim.sym} 2900 -820 0 0 {name=CX1 model=cap_cmim w=78e-6 l=78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -850 0 0 {name=lCX1t lab=VCC}
C {lab_pin.sym} 2900 -790 0 0 {name=lCX1b lab=X1}
T {hold sequencer. HOLD = NAND(HOLDB, HBD) opens the switches at once when HOLDB falls and closes them only after HBD, HOLDB delayed by about 0.6 to 1.0 ns, has risen.} 300 -1420 0 0 0.2 0.2 {}
T {HOLDBD = OR(HOLDB, HBD) turns the dummies on only after HBD falls, once the switches are open, and off as soon as HOLDB rises, before they close. All static CMOS, so it draws nothing while down.} 300 -1390 0 0 0.2 0.2 {}
T {MD1: 1 um channels set most of the delay, 1.0 ns to HBD at typical. With 0.45 um the dummies turned off only as the switches began to close.} 300 -1260 0 0 0.2 0.2 {}
T {MD2: drives the 54 um of gate on HBD} 560 -1260 0 0 0.2 0.2 {}
T {NAND: 24 um each pulls the 124 um of switch gate (about 0.3 pF) over in about 0.2 ns, and its HOLDB inputs load HOLDB about as the dummies did} 860 -1340 0 0 0.2 0.2 {}
T {NOR and inverter: 12/6 um turns the 62 um of dummy gate in about 0.2 ns} 1400 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1200 0 0 {name=MD1P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1200 0 0 {name=lMD1Pg lab=HOLDB}
C {lab_pin.sym} 420 -1230 0 0 {name=lMD1Pt lab=VCC}
C {lab_pin.sym} 420 -1200 2 0 {name=lMD1Pb lab=VCC}
C {lab_pin.sym} 420 -1170 0 0 {name=lMD1Po lab=HBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1100 0 0 {name=MD1N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -1100 0 0 {name=lMD1Ng lab=HOLDB}
C {lab_pin.sym} 420 -1130 0 0 {name=lMD1Nt lab=HBN}
C {lab_pin.sym} 420 -1100 2 0 {name=lMD1Nb lab=VSS}
C {lab_pin.sym} 420 -1070 0 0 {name=lMD1No lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1200 0 0 {name=MD2P l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1200 0 0 {name=lMD2Pg lab=HBN}
C {lab_pin.sym} 620 -1230 0 0 {name=lMD2Pt lab=VCC}
C {lab_pin.sym} 620 -1200 2 0 {name=lMD2Pb lab=VCC}
C {lab_pin.sym} 620 -1170 0 0 {name=lMD2Po lab=HBD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1100 0 0 {name=MD2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1100 0 0 {name=lMD2Ng lab=HBN}
C {lab_pin.sym} 620 -1130 0 0 {name=lMD2Nt lab=HBD}
C {lab_pin.sym} 620 -1100 2 0 {name=lMD2Nb lab=VSS}
C {lab_pin.sym} 620 -1070 0 0 {name=lMD2No lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1200 0 0 {name=MGP1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1200 0 0 {name=lMGP1g lab=HOLDB}
C {lab_pin.sym} 920 -1230 0 0 {name=lMGP1t lab=VCC}
C {lab_pin.sym} 920 -1200 2 0 {name=lMGP1b lab=VCC}
C {lab_pin.sym} 920 -1170 0 0 {name=lMGP1o lab=HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -1200 0 0 {name=MGP2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -1200 0 0 {name=lMGP2g lab=HBD}
C {lab_pin.sym} 1120 -1230 0 0 {name=lMGP2t lab=VCC}
C {lab_pin.sym} 1120 -1200 2 0 {name=lMGP2b lab=VCC}
C {lab_pin.sym} 1120 -1170 0 0 {name=lMGP2o lab=HOLD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -1100 0 0 {name=MGN1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1100 0 0 {name=lMGN1g lab=HOLDB}
C {lab_pin.sym} 920 -1130 0 0 {name=lMGN1t lab=HOLD}
C {lab_pin.sym} 920 -1100 2 0 {name=lMGN1b lab=VSS}
C {lab_pin.sym} 920 -1070 0 0 {name=lMGN1o lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -1000 0 0 {name=MGN2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1000 0 0 {name=lMGN2g lab=HBD}
C {lab_pin.sym} 920 -1030 0 0 {name=lMGN2t lab=GN}
C {lab_pin.sym} 920 -1000 2 0 {name=lMGN2b lab=VSS}
C {lab_pin.sym} 920 -970 0 0 {name=lMGN2o lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1300 0 0 {name=MOP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1300 0 0 {name=lMOP1g lab=HOLDB}
C {lab_pin.sym} 1420 -1330 0 0 {name=lMOP1t lab=VCC}
C {lab_pin.sym} 1420 -1300 2 0 {name=lMOP1b lab=VCC}
C {lab_pin.sym} 1420 -1270 0 0 {name=lMOP1o lab=ON1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1200 0 0 {name=MOP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1200 0 0 {name=lMOP2g lab=HBD}
C {lab_pin.sym} 1420 -1230 0 0 {name=lMOP2t lab=ON1}
C {lab_pin.sym} 1420 -1200 2 0 {name=lMOP2b lab=VCC}
C {lab_pin.sym} 1420 -1170 0 0 {name=lMOP2o lab=NORO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1100 0 0 {name=MON1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -1100 0 0 {name=lMON1g lab=HOLDB}
C {lab_pin.sym} 1420 -1130 0 0 {name=lMON1t lab=NORO}
C {lab_pin.sym} 1420 -1100 2 0 {name=lMON1b lab=VSS}
C {lab_pin.sym} 1420 -1070 0 0 {name=lMON1o lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -1100 0 0 {name=MON2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -1100 0 0 {name=lMON2g lab=HBD}
C {lab_pin.sym} 1620 -1130 0 0 {name=lMON2t lab=NORO}
C {lab_pin.sym} 1620 -1100 2 0 {name=lMON2b lab=VSS}
C {lab_pin.sym} 1620 -1070 0 0 {name=lMON2o lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1200 0 0 {name=MDP l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1200 0 0 {name=lMDPg lab=NORO}
C {lab_pin.sym} 1820 -1230 0 0 {name=lMDPt lab=VCC}
C {lab_pin.sym} 1820 -1200 2 0 {name=lMDPb lab=VCC}
C {lab_pin.sym} 1820 -1170 0 0 {name=lMDPo lab=HOLDBD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -1100 0 0 {name=MDN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -1100 0 0 {name=lMDNg lab=NORO}
C {lab_pin.sym} 1820 -1130 0 0 {name=lMDNt lab=HOLDBD}
C {lab_pin.sym} 1820 -1100 2 0 {name=lMDNb lab=VSS}
C {lab_pin.sym} 1820 -1070 0 0 {name=lMDNo lab=VSS}
