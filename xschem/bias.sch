v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IBIAS into a cascoded hv NMOS diode stack; tail and I_B2/I_B2 replica sinks switched by FEN} -400 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p_IBIAS lab=IBIAS}
C {devices/ipin.sym} -400 -180 0 0 {name=p_FEN lab=FEN}
C {devices/opin.sym} -400 -160 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} -400 -140 0 0 {name=p_ITAIL lab=ITAIL}
C {devices/iopin.sym} -400 -120 0 0 {name=p_IB2 lab=IB2}
C {devices/iopin.sym} -400 -100 0 0 {name=p_IB2R lab=IB2R}
C {devices/iopin.sym} -400 -80 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -400 -60 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN0 w=5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
T {bias unit: 10 uA diode, gate VBN (project convention)} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MC0 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 lab=VSS}
T {cascode reference diode: its gate (IBIAS node) biases MC1/MC2 so their sources sit at VBN, matching MN0 drain} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MB1 w=23.5u l=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l9 lab=NB1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l11 lab=SB1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l12 lab=VSS}
T {I_B2 sink 10 uA: WL 235 um2 for 0.1 uA 3 sigma against MB2, w tuned for 10 uA at l 10u} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MC1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l13 lab=IB2}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l15 lab=NB1}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l16 lab=VSS}
T {I_B2 cascode: FB (VDDH/2) vs REF (VDDH-0.4) drain difference stays off MB1} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS1 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=SB1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=FEN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {enable switch: under 1 mV drop at 10 uA} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MB2 w=23.5u l=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=NB2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=SB2}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
T {I_B2 replica sink: identical to MB1 (common centroid later)} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MC2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=IB2R}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=NB2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=VSS}
T {I_B2 replica cascode, identical to MC1} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MS2 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=SB2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=FEN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
T {enable switch, identical to MS1} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MT w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=ITAIL}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 lab=ST}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=VSS}
T {fa tail 20 uA: two bias units; sets fa's slew (20 uA into Cc 1.35 pF) and gm1} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MST w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l37 lab=ST}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 lab=FEN}
C {devices/lab_pin.sym} 420 530 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l40 lab=VSS}
T {tail enable switch: about 30 mV at 20 uA} 440 540 0 0 0.15 0.15 {}
