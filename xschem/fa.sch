v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fa: force amplifier, cascoded NMOS pair, PMOS mirror to VDDH, hv PMOS pass device as second stage. Tail 20 uA (bias) into Cc 1.35 pF: first-stage slew 20 uA/(1.35 + 0.1 pF) = 14 V/us typ, about 12 V/us at wcs (8 MHz self-test: at least 6). FEN=0: tail, divider and pass device off, OUT (FB) held at 0 V} -400 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p_INN lab=INN}
C {devices/iopin.sym} -400 -180 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -400 -160 0 0 {name=p_SNS lab=SNS}
C {devices/opin.sym} -400 -140 0 0 {name=p_VREF lab=VREF}
C {devices/iopin.sym} -400 -120 0 0 {name=p_ITAIL lab=ITAIL}
C {devices/ipin.sym} -400 -100 0 0 {name=p_FEN lab=FEN}
C {devices/iopin.sym} -400 -80 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -400 -60 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1u l=192u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=VCN}
T {divider top, 2 units of 24.7 kohm: VCN = 2/3 VDDH} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2 w=1u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l3 lab=VCN}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l4 lab=VREF}
T {divider, 1 unit} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R3 w=1u l=288u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l6 lab=DV}
T {divider bottom, 3 units: VREF = VDDH/2, 22 uA total} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MSD w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l7 lab=DV}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l8 lab=FEN}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l10 lab=VSS}
T {divider off while FEN=0} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 w=60u l=3u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=C1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=ITAIL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l14 lab=VSS}
T {input pair: WL 180 um2 (l 3u), 3 sigma 2.2 mV; near weak inversion at 10 uA, gm about 0.25 mS} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 w=60u l=3u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l15 lab=C2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l16 lab=VREF}
C {devices/lab_pin.sym} 420 230 0 0 {name=l17 lab=ITAIL}
C {devices/lab_pin.sym} 420 200 0 0 {name=l18 lab=VSS}
T {input pair, identical to M1} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M1C w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 780 200 0 0 {name=l20 lab=VCN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l21 lab=C1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=VSS}
T {cascode: holds M1/M2 drains equal though A and X differ} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M2C w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l23 lab=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l24 lab=VCN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l25 lab=C2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l26 lab=VSS}
T {cascode, identical to M1C} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M3 w=20u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l27 lab=A}
C {devices/lab_pin.sym} -20 500 0 0 {name=l28 lab=A}
C {devices/lab_pin.sym} 20 470 0 0 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 20 500 0 0 {name=l30 lab=VDDH}
T {mirror diode, 10 uA: w 20u keeps the current density of the 5 uA/5u first cut, so VSG (1.1 V) still equals pass VSG + RS drop at 10 uA leak (systematic offset under 0.1 mV); long l for 0.6 mV 3 sigma} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=M4 w=20u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l32 lab=A}
C {devices/lab_pin.sym} 420 470 0 0 {name=l33 lab=VDDH}
C {devices/lab_pin.sym} 420 500 0 0 {name=l34 lab=VDDH}
T {mirror output, identical to M3} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MP w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 780 500 0 0 {name=l36 lab=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l37 lab=SNS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l38 lab=VDDH}
T {pass device: 10-30 uA near threshold, high gm for the second pole} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPO w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l40 lab=FEN}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l41 lab=VDDH}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l42 lab=VDDH}
T {FEN=0: pulls X to VDDH, pass device off} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RZ w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 0 830 0 0 {name=l44 lab=Z}
T {nulling resistor 49 kohm, above 1/gm of the pass device in SENSE (degenerated by RS, 24 kohm) and in CHARGE (by RS || RB, about 16 kohm): its zero with Cc (2.4 MHz) cancels the pass stage's pole; 70 deg or more in both phases and at every leak at the four corners and at ff, 125 C, on the extracted fa and rsense (loop bench; 39 kohm left 55 deg at ff, 125 C in CHARGE)} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l45 lab=Z}
C {devices/lab_pin.sym} 400 830 0 0 {name=l46 lab=X}
T {Miller cap 1.35 pF: sets the slew with the 20 uA tail; loop crossover 7.5-20 MHz over the corners, phases and leaks} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MFP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l47 lab=FENB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l48 lab=FEN}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l50 lab=VDDH}
T {FEN inverter: static, drives one small gate} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MFN w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l51 lab=FENB}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l52 lab=FEN}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l54 lab=VSS}
T {FEN inverter NMOS} 440 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MFD w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l56 lab=FENB}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l58 lab=VSS}
T {FEN=0: holds OUT (the force bus FB) at 0 V, a defined idle level; no current, the pass device is off. Small: only junction leakage to hold, and little load on FB} 840 1140 0 0 0.15 0.15 {}
