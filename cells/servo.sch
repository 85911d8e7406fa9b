v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo: output mean to the CML1 offset correction} 0 -700 0 0 0.4 0.4 {}
T {sense low-pass, pole near 15 MHz with the input pair's gates} 0 -560 0 0 0.3 0.3 {}
T {6 kohm, 1.6% of the output swing. No DC current, so their mismatch adds no offset.} 0 -200 0 0 0.2 0.2 {}
T {integrator} 600 -560 0 0 0.3 0.3 {}
T {405 um2 each for 0.5 mV of pair offset. Short channels keep their transit frequency well above the loop's crossover.} 880 -10 0 0 0.2 0.2 {}
T {1600 um2 each. Their doublet sits a decade below crossover, and weak inversion keeps the input pair's drain 0.17 V above its source at slow.} 600 -510 0 0 0.2 0.2 {}
T {about 5 uA from NB through the NBS filter} 560 40 0 0 0.2 0.2 {}
T {9 pF to VCC, so the held level tracks the mirror's diode through supply steps. Sets crossover at 1.8 to 6.4 MHz.} 1100 -540 0 0 0.2 0.2 {}
T {opens while HOLD is high, so the correction is held through power-down and until the drains are restored at wake. 8/0.45 um, because about half of its channel charge stays on INT over a power-down cycle. At 60 um that left INT 4.7 mV low after a wake.} 1140 -130 0 0 0.2 0.2 {}
T {level shift} 1900 -680 0 0 0.3 0.3 {}
T {gain about 5 and a shift to 0.7 V. The CB side copies the CA side from a static copy of the mirror's diode (XR, half the sense tail), so CA = CB near the integrator's own balance and the loop reaches the steering pair through CA alone.} 1900 -640 0 0 0.2 0.2 {}
T {about 40 uA per side, 2.5 kohm and 17.4 kohm} 2620 -490 0 0 0.2 0.2 {}
T {open each leg while NB is down} 1960 -60 0 0 0.2 0.2 {}
T {steering tail bias, 50 uA mirrored 1 to 5 in lim_in} 2000 100 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -300 0 1 {name=M3 l=20u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l7 lab=VCC}
C {lab_pin.sym} 600 -200 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 600 -300 0 0 {name=l10 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=M4 l=20u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l11 lab=VCC}
C {lab_pin.sym} 800 -300 2 0 {name=l14 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -100 0 0 {name=M1 l=1.5u w=270u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=ST}
C {lab_pin.sym} 600 -100 2 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -100 0 1 {name=M2 l=1.5u w=270u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 950 -200 0 0 {name=l19 lab=INTO}
C {lab_pin.sym} 800 -100 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l24 lab=NBS}
C {lab_pin.sym} 700 130 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 700 100 2 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -220 1 0 {name=MSW l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 -270 1100 -240 {lab=HOLD}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -330 0 1 {name=M3R l=20u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -360 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 2260 -220 0 0 {name=l75 lab=XRD}
C {lab_pin.sym} 2260 -330 0 0 {name=l76 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -140 0 1 {name=MNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -140 2 0 {name=l78 lab=NB}
C {lab_pin.sym} 2260 -110 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2260 -140 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MPP l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} 1920 100 2 0 {name=l60b lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 250 0 0 {name=MNP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 280 0 0 {name=l63b lab=VSS}
C {lab_pin.sym} 1920 250 2 0 {name=l64b lab=VSS}
C {capa.sym} 2060 -250 0 0 {name=CWA value=10f m=1}
C {lab_pin.sym} 2060 -220 2 0 {name=l66 lab=VSS}
C {capa.sym} 2660 -250 0 0 {name=CWB value=10f m=1}
C {lab_pin.sym} 2660 -220 2 0 {name=l68 lab=VSS}
T {diode hold, 8/0.45 um like the integrator switch so that their pedestals cancel through the mirror} 300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -820 0 0 {name=MHX l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -820 0 0 {name=lMHXg lab=HOLD}
C {lab_pin.sym} 420 -850 0 0 {name=lMHXs lab=X1}
C {lab_pin.sym} 420 -820 2 0 {name=lMHXb lab=VCC}
C {lab_pin.sym} 420 -790 0 0 {name=lMHXd lab=D1}
T {half-size dummies on HOLDBD take back each switch's channel charge. HOLDBD turns them on only after HOLD has opened the switches, and off before it closes them.} 600 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -820 0 0 {name=MHXD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -820 0 0 {name=lMHXDg lab=HOLDBD}
C {lab_pin.sym} 720 -850 0 0 {name=lMHXDs lab=X1}
C {lab_pin.sym} 720 -820 2 0 {name=lMHXDb lab=VCC}
C {lab_pin.sym} 720 -790 0 0 {name=lMHXDd lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -820 0 0 {name=MSWD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {hold sequence} 0 1140 0 0 0.3 0.3 {}
T {HOLD opens the switches within three gates of HOLDB falling. At wake it closes them a delay after HOLDB rises, once the drains are restored (about 10 ns at typical, set by RLATE and CLATE). HOLDBD is the complement of HOLD. It falls only once HOLD is high, and at release it rises before HOLD falls, so a dummy or restore switch is never on with its hold switch.} 0 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MQ1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=lMQ1Pg lab=HOLDB}
C {lab_pin.sym} 20 1270 0 0 {name=lMQ1Pt lab=VCC}
C {lab_pin.sym} 20 1300 2 0 {name=lMQ1Pb lab=VCC}
C {lab_pin.sym} 20 1330 0 0 {name=lMQ1Pm lab=HOLDN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MQ1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=lMQ1Ng lab=HOLDB}
C {lab_pin.sym} 20 1370 0 0 {name=lMQ1Nt lab=HOLDN}
C {lab_pin.sym} 20 1400 2 0 {name=lMQ1Nb lab=VSS}
C {lab_pin.sym} 20 1430 0 0 {name=lMQ1Nm lab=VSS}
T {HOLDN empties CLATE at once on entry, so a short power-down still gives the full delay} 0 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MQD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=lMQDg lab=HOLDN}
C {lab_pin.sym} 220 1370 0 0 {name=lMQDt lab=DLYS}
C {lab_pin.sym} 220 1400 2 0 {name=lMQDb lab=VSS}
C {lab_pin.sym} 220 1430 0 0 {name=lMQDm lab=VSS}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=RLATE w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=lRLATEt lab=HOLDB}
C {lab_pin.sym} 300 1330 0 0 {name=lRLATEm lab=DLYS}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CLATE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=lCLATEt lab=DLYS}
C {lab_pin.sym} 400 1430 0 0 {name=lCLATEm lab=VSS}
T {20.8 kohm and 0.6 pF} 300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1300 0 0 {name=MQ2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=lMQ2Pg lab=DLYS}
C {lab_pin.sym} 520 1270 0 0 {name=lMQ2Pt lab=VCC}
C {lab_pin.sym} 520 1300 2 0 {name=lMQ2Pb lab=VCC}
C {lab_pin.sym} 520 1330 0 0 {name=lMQ2Pm lab=LATEN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1400 0 0 {name=MQ2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1400 0 0 {name=lMQ2Ng lab=DLYS}
C {lab_pin.sym} 520 1370 0 0 {name=lMQ2Nt lab=LATEN}
C {lab_pin.sym} 520 1400 2 0 {name=lMQ2Nb lab=VSS}
C {lab_pin.sym} 520 1430 0 0 {name=lMQ2Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 1300 0 0 {name=MQ3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 630 1300 0 0 {name=lMQ3Pg lab=LATEN}
C {lab_pin.sym} 670 1270 0 0 {name=lMQ3Pt lab=VCC}
C {lab_pin.sym} 670 1300 2 0 {name=lMQ3Pb lab=VCC}
C {lab_pin.sym} 670 1330 0 0 {name=lMQ3Pm lab=LATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1400 0 0 {name=MQ3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 1400 0 0 {name=lMQ3Ng lab=LATEN}
C {lab_pin.sym} 670 1370 0 0 {name=lMQ3Nt lab=LATE}
C {lab_pin.sym} 670 1400 2 0 {name=lMQ3Nb lab=VSS}
C {lab_pin.sym} 670 1430 0 0 {name=lMQ3Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 1300 0 0 {name=MSTA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 830 1300 0 0 {name=lMSTAg lab=HOLDB}
C {lab_pin.sym} 870 1270 0 0 {name=lMSTAt lab=VCC}
C {lab_pin.sym} 870 1300 2 0 {name=lMSTAb lab=VCC}
C {lab_pin.sym} 870 1330 0 0 {name=lMSTAm lab=STOP}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 1300 0 0 {name=MSTB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 930 1300 0 0 {name=lMSTBg lab=LATE}
C {lab_pin.sym} 970 1270 0 0 {name=lMSTBt lab=VCC}
C {lab_pin.sym} 970 1300 2 0 {name=lMSTBb lab=VCC}
C {lab_pin.sym} 970 1330 0 0 {name=lMSTBm lab=STOP}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 1400 0 0 {name=MSTC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 1400 0 0 {name=lMSTCg lab=HOLDB}
C {lab_pin.sym} 870 1370 0 0 {name=lMSTCt lab=STOP}
C {lab_pin.sym} 870 1400 2 0 {name=lMSTCb lab=VSS}
C {lab_pin.sym} 870 1430 0 0 {name=lMSTCm lab=SN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 1500 0 0 {name=MSTD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 1500 0 0 {name=lMSTDg lab=LATE}
C {lab_pin.sym} 870 1470 0 0 {name=lMSTDt lab=SN1}
C {lab_pin.sym} 870 1500 2 0 {name=lMSTDb lab=VSS}
C {lab_pin.sym} 870 1530 0 0 {name=lMSTDm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 1300 0 0 {name=MGPA l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 1300 0 0 {name=lMGPAg lab=HOLDB}
C {lab_pin.sym} 1170 1270 0 0 {name=lMGPAt lab=VCC}
C {lab_pin.sym} 1170 1300 2 0 {name=lMGPAb lab=VCC}
C {lab_pin.sym} 1170 1330 0 0 {name=lMGPAm lab=GP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 1300 0 0 {name=MGPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1300 0 0 {name=lMGPBg lab=LATE2}
C {lab_pin.sym} 1270 1270 0 0 {name=lMGPBt lab=VCC}
C {lab_pin.sym} 1270 1300 2 0 {name=lMGPBb lab=VCC}
C {lab_pin.sym} 1270 1330 0 0 {name=lMGPBm lab=GP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 1400 0 0 {name=MGNA l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1400 0 0 {name=lMGNAg lab=HOLDB}
C {lab_pin.sym} 1170 1370 0 0 {name=lMGNAt lab=GP}
C {lab_pin.sym} 1170 1400 2 0 {name=lMGNAb lab=VSS}
C {lab_pin.sym} 1170 1430 0 0 {name=lMGNAm lab=GN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 1500 0 0 {name=MGNB l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1500 0 0 {name=lMGNBg lab=LATE2}
C {lab_pin.sym} 1170 1470 0 0 {name=lMGNBt lab=GN1}
C {lab_pin.sym} 1170 1500 2 0 {name=lMGNBb lab=VSS}
C {lab_pin.sym} 1170 1530 0 0 {name=lMGNBm lab=VSS}
T {HOLDB is the top series input, so entry takes one gate} 1100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=MG1P l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=lMG1Pg lab=GP}
C {lab_pin.sym} 1520 1270 0 0 {name=lMG1Pt lab=VCC}
C {lab_pin.sym} 1520 1300 2 0 {name=lMG1Pb lab=VCC}
C {lab_pin.sym} 1520 1330 0 0 {name=lMG1Pm lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MG1N l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=lMG1Ng lab=GP}
C {lab_pin.sym} 1520 1370 0 0 {name=lMG1Nt lab=GN}
C {lab_pin.sym} 1520 1400 2 0 {name=lMG1Nb lab=VSS}
C {lab_pin.sym} 1520 1430 0 0 {name=lMG1Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 1300 0 0 {name=MG2P l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 1300 0 0 {name=lMG2Pg lab=GN}
C {lab_pin.sym} 1670 1270 0 0 {name=lMG2Pt lab=VCC}
C {lab_pin.sym} 1670 1300 2 0 {name=lMG2Pb lab=VCC}
C {lab_pin.sym} 1670 1330 0 0 {name=lMG2Pm lab=HOLD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 1400 0 0 {name=MG2N l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1400 0 0 {name=lMG2Ng lab=GN}
C {lab_pin.sym} 1670 1370 0 0 {name=lMG2Nt lab=HOLD}
C {lab_pin.sym} 1670 1400 2 0 {name=lMG2Nb lab=VSS}
C {lab_pin.sym} 1670 1430 0 0 {name=lMG2Nm lab=VSS}
T {HOLD drives 124 um of switch gate and the buffer tail switches} 1500 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1300 0 0 {name=MDPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1300 0 0 {name=lMDPAg lab=STOP}
C {lab_pin.sym} 1920 1270 0 0 {name=lMDPAt lab=VCC}
C {lab_pin.sym} 1920 1300 2 0 {name=lMDPAb lab=VCC}
C {lab_pin.sym} 1920 1330 0 0 {name=lMDPAm lab=DP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=MDPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=lMDPBg lab=HOLD}
C {lab_pin.sym} 2020 1270 0 0 {name=lMDPBt lab=VCC}
C {lab_pin.sym} 2020 1300 2 0 {name=lMDPBb lab=VCC}
C {lab_pin.sym} 2020 1330 0 0 {name=lMDPBm lab=DP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1400 0 0 {name=MDNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1400 0 0 {name=lMDNAg lab=HOLD}
C {lab_pin.sym} 1920 1370 0 0 {name=lMDNAt lab=DP}
C {lab_pin.sym} 1920 1400 2 0 {name=lMDNAb lab=VSS}
C {lab_pin.sym} 1920 1430 0 0 {name=lMDNAm lab=DN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1500 0 0 {name=MDNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1500 0 0 {name=lMDNBg lab=STOP}
C {lab_pin.sym} 1920 1470 0 0 {name=lMDNBt lab=DN1}
C {lab_pin.sym} 1920 1500 2 0 {name=lMDNBb lab=VSS}
C {lab_pin.sym} 1920 1530 0 0 {name=lMDNBm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 1300 0 0 {name=MD1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 1300 0 0 {name=lMD1Pg lab=DP}
C {lab_pin.sym} 2170 1270 0 0 {name=lMD1Pt lab=VCC}
C {lab_pin.sym} 2170 1300 2 0 {name=lMD1Pb lab=VCC}
C {lab_pin.sym} 2170 1330 0 0 {name=lMD1Pm lab=DN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1400 0 0 {name=MD1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 1400 0 0 {name=lMD1Ng lab=DP}
C {lab_pin.sym} 2170 1370 0 0 {name=lMD1Nt lab=DN}
C {lab_pin.sym} 2170 1400 2 0 {name=lMD1Nb lab=VSS}
C {lab_pin.sym} 2170 1430 0 0 {name=lMD1Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1300 0 0 {name=MD2P l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1300 0 0 {name=lMD2Pg lab=DN}
C {lab_pin.sym} 2320 1270 0 0 {name=lMD2Pt lab=VCC}
C {lab_pin.sym} 2320 1300 2 0 {name=lMD2Pb lab=VCC}
C {lab_pin.sym} 2320 1330 0 0 {name=lMD2Pm lab=HOLDBD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1400 0 0 {name=MD2N l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1400 0 0 {name=lMD2Ng lab=DN}
C {lab_pin.sym} 2320 1370 0 0 {name=lMD2Nt lab=HOLDBD}
C {lab_pin.sym} 2320 1400 2 0 {name=lMD2Nb lab=VSS}
C {lab_pin.sym} 2320 1430 0 0 {name=lMD2Nm lab=VSS}
T {HOLDBD drives the dummies and the restore switches} 2150 1240 0 0 0.2 0.2 {}
T {NBS lags NB by about 2.4 ns, so at entry the sense tail stays on until HOLD has opened the switches} 600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 350 0 0 {name=RTS w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 320 0 0 {name=lRTSt lab=NB}
C {lab_pin.sym} 600 380 0 0 {name=lRTSm lab=NBS}
C {sg13g2_pr/cap_cmim.sym} 750 350 0 0 {name=CTS model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 320 0 0 {name=lCTSt lab=NBS}
C {lab_pin.sym} 750 380 0 0 {name=lCTSm lab=VSS}
T {drain restore} 0 1800 0 0 0.3 0.3 {}
T {While down, nothing sinks the held mirrors, so D1, INTO and XRD rise to VCC and the channel charge of M3, M4 and M3R lifts the held gates. After the tail line returns, each drain is put on a unity-gain copy of its held node until HOLD releases, which undoes the lift and leaves nothing to share at release. The buffers run from NB, so they draw nothing while down.} 0 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MBXA l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=lMBXAg lab=X1}
C {lab_pin.sym} 20 2070 0 0 {name=lMBXAt lab=NX}
C {lab_pin.sym} 20 2100 2 0 {name=lMBXAb lab=VSS}
C {lab_pin.sym} 20 2130 0 0 {name=lMBXAm lab=TX}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 2100 0 0 {name=MBXB l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2100 0 0 {name=lMBXBg lab=BX}
C {lab_pin.sym} 140 2070 0 0 {name=lMBXBt lab=BX}
C {lab_pin.sym} 140 2100 2 0 {name=lMBXBb lab=VSS}
C {lab_pin.sym} 140 2130 0 0 {name=lMBXBm lab=TX}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MBXC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=lMBXCg lab=NX}
C {lab_pin.sym} 20 1970 0 0 {name=lMBXCt lab=VCC}
C {lab_pin.sym} 20 2000 2 0 {name=lMBXCb lab=VCC}
C {lab_pin.sym} 20 2030 0 0 {name=lMBXCm lab=NX}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2000 0 0 {name=MBXD l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2000 0 0 {name=lMBXDg lab=NX}
C {lab_pin.sym} 140 1970 0 0 {name=lMBXDt lab=VCC}
C {lab_pin.sym} 140 2000 2 0 {name=lMBXDb lab=VCC}
C {lab_pin.sym} 140 2030 0 0 {name=lMBXDm lab=BX}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 2320 0 0 {name=MBXT l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2320 0 0 {name=lMBXTg lab=NBH}
C {lab_pin.sym} 80 2290 0 0 {name=lMBXTt lab=TX}
C {lab_pin.sym} 80 2320 2 0 {name=lMBXTb lab=VSS}
C {lab_pin.sym} 80 2350 0 0 {name=lMBXTm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2000 0 0 {name=MRX l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2000 0 0 {name=lMRXg lab=HOLDBD}
C {lab_pin.sym} 280 1970 0 0 {name=lMRXt lab=BX}
C {lab_pin.sym} 280 2000 2 0 {name=lMRXb lab=VCC}
C {lab_pin.sym} 280 2030 0 0 {name=lMRXm lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2100 0 0 {name=MBIA l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=lMBIAg lab=INT}
C {lab_pin.sym} 520 2070 0 0 {name=lMBIAt lab=NI}
C {lab_pin.sym} 520 2100 2 0 {name=lMBIAb lab=VSS}
C {lab_pin.sym} 520 2130 0 0 {name=lMBIAm lab=TI}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2100 0 0 {name=MBIB l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2100 0 0 {name=lMBIBg lab=BI}
C {lab_pin.sym} 640 2070 0 0 {name=lMBIBt lab=BI}
C {lab_pin.sym} 640 2100 2 0 {name=lMBIBb lab=VSS}
C {lab_pin.sym} 640 2130 0 0 {name=lMBIBm lab=TI}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2000 0 0 {name=MBIC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2000 0 0 {name=lMBICg lab=NI}
C {lab_pin.sym} 520 1970 0 0 {name=lMBICt lab=VCC}
C {lab_pin.sym} 520 2000 2 0 {name=lMBICb lab=VCC}
C {lab_pin.sym} 520 2030 0 0 {name=lMBICm lab=NI}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2000 0 0 {name=MBID l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2000 0 0 {name=lMBIDg lab=NI}
C {lab_pin.sym} 640 1970 0 0 {name=lMBIDt lab=VCC}
C {lab_pin.sym} 640 2000 2 0 {name=lMBIDb lab=VCC}
C {lab_pin.sym} 640 2030 0 0 {name=lMBIDm lab=BI}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2320 0 0 {name=MBIT l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2320 0 0 {name=lMBITg lab=NBH}
C {lab_pin.sym} 580 2290 0 0 {name=lMBITt lab=TI}
C {lab_pin.sym} 580 2320 2 0 {name=lMBITb lab=VSS}
C {lab_pin.sym} 580 2350 0 0 {name=lMBITm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2000 0 0 {name=MRI l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2000 0 0 {name=lMRIg lab=HOLDBD}
C {lab_pin.sym} 780 1970 0 0 {name=lMRIt lab=BI}
C {lab_pin.sym} 780 2000 2 0 {name=lMRIb lab=VCC}
C {lab_pin.sym} 780 2030 0 0 {name=lMRIm lab=INTO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2100 0 0 {name=MBRA l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=lMBRAg lab=XR}
C {lab_pin.sym} 1020 2070 0 0 {name=lMBRAt lab=NR}
C {lab_pin.sym} 1020 2100 2 0 {name=lMBRAb lab=VSS}
C {lab_pin.sym} 1020 2130 0 0 {name=lMBRAm lab=TR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2100 0 0 {name=MBRB l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2100 0 0 {name=lMBRBg lab=BR}
C {lab_pin.sym} 1140 2070 0 0 {name=lMBRBt lab=BR}
C {lab_pin.sym} 1140 2100 2 0 {name=lMBRBb lab=VSS}
C {lab_pin.sym} 1140 2130 0 0 {name=lMBRBm lab=TR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2000 0 0 {name=MBRC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=lMBRCg lab=NR}
C {lab_pin.sym} 1020 1970 0 0 {name=lMBRCt lab=VCC}
C {lab_pin.sym} 1020 2000 2 0 {name=lMBRCb lab=VCC}
C {lab_pin.sym} 1020 2030 0 0 {name=lMBRCm lab=NR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 2000 0 0 {name=MBRD l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2000 0 0 {name=lMBRDg lab=NR}
C {lab_pin.sym} 1140 1970 0 0 {name=lMBRDt lab=VCC}
C {lab_pin.sym} 1140 2000 2 0 {name=lMBRDb lab=VCC}
C {lab_pin.sym} 1140 2030 0 0 {name=lMBRDm lab=BR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 2320 0 0 {name=MBRT l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2320 0 0 {name=lMBRTg lab=NBH}
C {lab_pin.sym} 1080 2290 0 0 {name=lMBRTt lab=TR}
C {lab_pin.sym} 1080 2320 2 0 {name=lMBRTb lab=VSS}
C {lab_pin.sym} 1080 2350 0 0 {name=lMBRTm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2000 0 0 {name=MRR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 2000 0 0 {name=lMRRg lab=HOLDBD}
C {lab_pin.sym} 1280 1970 0 0 {name=lMRRt lab=BR}
C {lab_pin.sym} 1280 2000 2 0 {name=lMRRb lab=VCC}
C {lab_pin.sym} 1280 2030 0 0 {name=lMRRm lab=XRD}
T {The tail (6/0.5 um, about 70 uA from NBH) runs only while HOLD is high, so the buffers draw nothing while the servo runs. A held mirror in triode puts about half its 1600 um2 of gate on its drain, so the restore moves about 0.6 pC and takes about 8 ns. Input pair 8/1 um, small so that its channel charge moves a held node by under 1 mV.} 0 2430 0 0 0.2 0.2 {}
T {restore switch 4/0.45 um. It turns off before HOLD releases.} 0 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1700 0 0 {name=MQ4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1700 0 0 {name=lMQ4Pg lab=LATE}
C {lab_pin.sym} 520 1670 0 0 {name=lMQ4Pt lab=VCC}
C {lab_pin.sym} 520 1700 2 0 {name=lMQ4Pb lab=VCC}
C {lab_pin.sym} 520 1730 0 0 {name=lMQ4Pm lab=LATE3}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1800 0 0 {name=MQ4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=lMQ4Ng lab=LATE}
C {lab_pin.sym} 520 1770 0 0 {name=lMQ4Nt lab=LATE3}
C {lab_pin.sym} 520 1800 2 0 {name=lMQ4Nb lab=VSS}
C {lab_pin.sym} 520 1830 0 0 {name=lMQ4Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 1700 0 0 {name=MQ5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 630 1700 0 0 {name=lMQ5Pg lab=LATE3}
C {lab_pin.sym} 670 1670 0 0 {name=lMQ5Pt lab=VCC}
C {lab_pin.sym} 670 1700 2 0 {name=lMQ5Pb lab=VCC}
C {lab_pin.sym} 670 1730 0 0 {name=lMQ5Pm lab=LATE4}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1800 0 0 {name=MQ5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 1800 0 0 {name=lMQ5Ng lab=LATE3}
C {lab_pin.sym} 670 1770 0 0 {name=lMQ5Nt lab=LATE4}
C {lab_pin.sym} 670 1800 2 0 {name=lMQ5Nb lab=VSS}
C {lab_pin.sym} 670 1830 0 0 {name=lMQ5Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1700 0 0 {name=MQ6P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1700 0 0 {name=lMQ6Pg lab=LATE4}
C {lab_pin.sym} 820 1670 0 0 {name=lMQ6Pt lab=VCC}
C {lab_pin.sym} 820 1700 2 0 {name=lMQ6Pb lab=VCC}
C {lab_pin.sym} 820 1730 0 0 {name=lMQ6Pm lab=LATE5}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MQ6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=lMQ6Ng lab=LATE4}
C {lab_pin.sym} 820 1770 0 0 {name=lMQ6Nt lab=LATE5}
C {lab_pin.sym} 820 1800 2 0 {name=lMQ6Nb lab=VSS}
C {lab_pin.sym} 820 1830 0 0 {name=lMQ6Nm lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 1700 0 0 {name=MQ7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 930 1700 0 0 {name=lMQ7Pg lab=LATE5}
C {lab_pin.sym} 970 1670 0 0 {name=lMQ7Pt lab=VCC}
C {lab_pin.sym} 970 1700 2 0 {name=lMQ7Pb lab=VCC}
C {lab_pin.sym} 970 1730 0 0 {name=lMQ7Pm lab=LATE2}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 1800 0 0 {name=MQ7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 1800 0 0 {name=lMQ7Ng lab=LATE5}
C {lab_pin.sym} 970 1770 0 0 {name=lMQ7Nt lab=LATE2}
C {lab_pin.sym} 970 1800 2 0 {name=lMQ7Nb lab=VSS}
C {lab_pin.sym} 970 1830 0 0 {name=lMQ7Nm lab=VSS}
T {LATE2 follows LATE by four gates, so at release HOLDBD has turned the dummies and restore switches off before HOLD closes the switches} 500 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2100 0 0 {name=MBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2100 0 0 {name=lMBPg lab=HOLD}
C {lab_pin.sym} 1520 2070 0 0 {name=lMBPt lab=NB}
C {lab_pin.sym} 1520 2100 2 0 {name=lMBPb lab=VSS}
C {lab_pin.sym} 1520 2130 0 0 {name=lMBPm lab=NBH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2300 0 0 {name=MBQ l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2300 0 0 {name=lMBQg lab=GN}
C {lab_pin.sym} 1520 2270 0 0 {name=lMBQt lab=NBH}
C {lab_pin.sym} 1520 2300 2 0 {name=lMBQb lab=VSS}
C {lab_pin.sym} 1520 2330 0 0 {name=lMBQm lab=VSS}
T {NBH is NB while HOLD is high and VSS otherwise, so the buffer tails run only between the tail line returning and the release. Switching the tail gates keeps every buffer node on a device to VSS while off. A series switch under each tail left the tail nodes to leakage, and the full-correction sweep of the levels testbench did not converge at slow_cold.} 1500 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1900 0 0 {name=MBXE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1900 0 0 {name=lMBXEg lab=HOLD}
C {lab_pin.sym} 400 1870 0 0 {name=lMBXEt lab=VCC}
C {lab_pin.sym} 400 1900 2 0 {name=lMBXEb lab=VCC}
C {lab_pin.sym} 400 1930 0 0 {name=lMBXEm lab=NX}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2100 0 0 {name=MBXF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2100 0 0 {name=lMBXFg lab=HOLD}
C {lab_pin.sym} 400 2070 0 0 {name=lMBXFt lab=VCC}
C {lab_pin.sym} 400 2100 2 0 {name=lMBXFb lab=VCC}
C {lab_pin.sym} 400 2130 0 0 {name=lMBXFm lab=BX}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1900 0 0 {name=MBIE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1900 0 0 {name=lMBIEg lab=HOLD}
C {lab_pin.sym} 900 1870 0 0 {name=lMBIEt lab=VCC}
C {lab_pin.sym} 900 1900 2 0 {name=lMBIEb lab=VCC}
C {lab_pin.sym} 900 1930 0 0 {name=lMBIEm lab=NI}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2100 0 0 {name=MBIF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2100 0 0 {name=lMBIFg lab=HOLD}
C {lab_pin.sym} 900 2070 0 0 {name=lMBIFt lab=VCC}
C {lab_pin.sym} 900 2100 2 0 {name=lMBIFb lab=VCC}
C {lab_pin.sym} 900 2130 0 0 {name=lMBIFm lab=BI}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1900 0 0 {name=MBRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1900 0 0 {name=lMBREg lab=HOLD}
C {lab_pin.sym} 1400 1870 0 0 {name=lMBREt lab=VCC}
C {lab_pin.sym} 1400 1900 2 0 {name=lMBREb lab=VCC}
C {lab_pin.sym} 1400 1930 0 0 {name=lMBREm lab=NR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2100 0 0 {name=MBRF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2100 0 0 {name=lMBRFg lab=HOLD}
C {lab_pin.sym} 1400 2070 0 0 {name=lMBRFt lab=VCC}
C {lab_pin.sym} 1400 2100 2 0 {name=lMBRFb lab=VCC}
C {lab_pin.sym} 1400 2130 0 0 {name=lMBRFm lab=BR}
T {While HOLD is low each buffer is parked at VCC (MBXE, MBXF and their copies, 1/0.45 um). Left to leakage, the operating point of the servo testbench at fast did not converge.} 0 2510 0 0 0.2 0.2 {}
