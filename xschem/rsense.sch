v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rsense: matched sense RS and replica RR, equal decoupling, bypass across RS} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_SNS lab=SNS}
C {devices/iopin.sym} -400 -180 0 0 {name=p_REF lab=REF}
C {devices/ipin.sym} -400 -160 0 0 {name=p_BYP lab=BYP}
C {devices/iopin.sym} -400 -140 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -400 -120 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RS w=2u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=SNS}
T {sense resistor 20 kohm: 400 mV at the 10 uA threshold} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RR w=2u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l3 lab=VDDH}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l4 lab=REF}
T {replica resistor, identical to RS (interdigitated later)} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CS model=cap_cmim w=32u l=32u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l5 lab=SNS}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l6 lab=VDDH}
T {SNS decoupling 3.1 pF (with the pass source, bypass drain, comparator gate and wiring about 3.3 pF): RS x C_SNS about 85 ns at wcs, so SNS settles to 2 mV (5.4 tau) well inside the 1 us SENSE; keeps the pass device's source grounded above 2.5 MHz for the loop} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CR model=cap_cmim w=32u l=32u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l7 lab=REF}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l8 lab=VDDH}
T {REF decoupling, identical to CS} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPB w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 lab=SNB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=BYPB}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=VDDH}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=VDDH}
T {bypass: puts RB across RS while FB charges (CHARGE); l 0.5u, R_on a few hundred ohm against RB} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPBD w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l13 lab=REFB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=VDDH}
C {devices/lab_pin.sym} 420 170 0 0 {name=l15 lab=VDDH}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=VDDH}
T {dummy of MPB, always off, behind RBD as MPB is behind RB: the same junction leakage into REF as into SNS} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPI w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l17 lab=BYPB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 lab=BYP}
C {devices/lab_pin.sym} 820 170 0 0 {name=l19 lab=VDDH}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 lab=VDDH}
T {inverter for the bypass gate} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNI w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l21 lab=BYPB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l22 lab=BYP}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l24 lab=VSS}
T {inverter for the bypass gate} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RB w=1u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l25 lab=SNB}
C {devices/lab_pin.sym} 0 530 0 0 {name=l26 lab=SNS}
T {bypass resistor, 31 kohm typ in series with MPB: in CHARGE the pass device's source sees RS || RB, about 12 kohm, and keeps most of its degeneration. Bypassed by MPB alone it lost it, and the force loop's phase margin in CHARGE fell to 39-52 deg (loop bench); with RB the gate under test also overshoots less when CHARGE starts (settle bench)} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RBD w=1u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l27 lab=REFB}
C {devices/lab_pin.sym} 400 530 0 0 {name=l28 lab=REF}
T {dummy of RB, identical, in series with MPBD: keeps REF's side the mirror of SNS's} 440 540 0 0 0.15 0.15 {}
