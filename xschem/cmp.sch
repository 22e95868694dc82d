v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: StrongARM latch, hv NMOS inputs, buffered into a NOR SR latch} -400 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -180 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -400 -160 0 0 {name=p_CLK lab=CLK}
C {devices/opin.sym} -400 -140 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -400 -120 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -400 -100 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MT w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=T}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
T {clocked tail 2u/10u, about 19 uA at ss 125 C and 90 uA at ff -40 C 3.6 V: the 0.2 pF inner nodes take 10 ns (slow) and 5 ns (fast) to integrate down to where the latch fires, not the 3 ns of the strong tail that left the pair in triode and gave time-step-dependent decisions; and once the latch has decided, this current pulls the losing output through the buffers trip point in time: CMP 50 ns after CCLK_H at slow for a 1 mV input (0.5u/10u: 180 ns, after CCLK had fallen; 1u/10u: 97 ns). Decides right at +/-0.3 mV at ff, same answers at 2 ns and 0.2 ns steps} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M1 w=20u l=1.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 lab=D1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 lab=VSS}
T {input: WL 24 um2, 3 sigma 6 mV of the 15 mV} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M2 w=20u l=1.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l9 lab=D2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l12 lab=VSS}
T {input, identical to M1} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=M3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l13 lab=ON}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l14 lab=OP}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l15 lab=D1}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l16 lab=VSS}
T {latch NMOS: long l, regeneration over some ns} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=OP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=ON}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=D2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {latch NMOS, identical to M3} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M5 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l21 lab=ON}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=OP}
C {devices/lab_pin.sym} 420 170 0 0 {name=l23 lab=VDDH}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VDDH}
T {latch PMOS, long l as M3} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M6 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l25 lab=OP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=ON}
C {devices/lab_pin.sym} 820 170 0 0 {name=l27 lab=VDDH}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=VDDH}
T {latch PMOS, identical to M5} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CD1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l29 lab=D1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l30 lab=VSS}
T {integration cap 0.2 pF: the input pair integrates over about 30 ns, not 3 ns, so the input difference is built up before the latch fires} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CD2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l31 lab=D2}
C {devices/lab_pin.sym} 0 530 0 0 {name=l32 lab=VSS}
T {integration cap, identical to CD1} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MR1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l33 lab=ON}
C {devices/lab_pin.sym} 380 500 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 420 470 0 0 {name=l35 lab=VDDH}
C {devices/lab_pin.sym} 420 500 0 0 {name=l36 lab=VDDH}
T {reset while CLK low} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MR2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l37 lab=OP}
C {devices/lab_pin.sym} 780 500 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 820 470 0 0 {name=l39 lab=VDDH}
C {devices/lab_pin.sym} 820 500 0 0 {name=l40 lab=VDDH}
T {reset while CLK low} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MR3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l41 lab=D1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l43 lab=VDDH}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l44 lab=VDDH}
T {reset of the inner node: no memory between decisions} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MR4 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l45 lab=D2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 20 770 0 0 {name=l47 lab=VDDH}
C {devices/lab_pin.sym} 20 800 0 0 {name=l48 lab=VDDH}
T {reset of the inner node} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MIP1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l49 lab=ONB}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 lab=ON}
C {devices/lab_pin.sym} 420 770 0 0 {name=l51 lab=VDDH}
C {devices/lab_pin.sym} 420 800 0 0 {name=l52 lab=VDDH}
T {buffer, trip point near 0.8 V (weak PMOS): only the losing side, falling to 0, sets the latch; the common-mode dip of ON and OP does not. Equal, state-independent loads on ON and OP} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MIN1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l53 lab=ONB}
C {devices/lab_pin.sym} 780 800 0 0 {name=l54 lab=ON}
C {devices/lab_pin.sym} 820 830 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l56 lab=VSS}
T {buffer, strong NMOS for the low trip point} 840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MIP2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l57 lab=OPB}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l58 lab=OP}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l59 lab=VDDH}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l60 lab=VDDH}
T {buffer, identical to MIP1} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MIN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 lab=OPB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l62 lab=OP}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l64 lab=VSS}
T {buffer, identical to MIN1} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=MQ1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l65 lab=NQ}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l66 lab=OPB}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l67 lab=VDDH}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l68 lab=VDDH}
T {SR NOR: OPB high (INP < INN) clears OUT} 440 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1100 0 0 {name=MQ2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l70 lab=QB}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l71 lab=NQ}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l72 lab=VDDH}
T {SR NOR} 840 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MQ3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l74 lab=OPB}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l76 lab=VSS}
T {SR NOR} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MQ4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l77 lab=OUT}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l78 lab=QB}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l80 lab=VSS}
T {SR NOR} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MB1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l81 lab=NB}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l82 lab=ONB}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l83 lab=VDDH}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l84 lab=VDDH}
T {SR NOR: ONB high (INP > INN) sets OUT} 440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=MB2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l87 lab=NB}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l88 lab=VDDH}
T {SR NOR} 840 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MB3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l90 lab=ONB}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l92 lab=VSS}
T {SR NOR} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MB4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l93 lab=QB}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l94 lab=OUT}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l96 lab=VSS}
T {SR NOR} 40 1740 0 0 0.15 0.15 {}
