v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDL}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=HOLD}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=HOLDB}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
T {lvok: VDDL-good detector in VDDH. MS (gate VDDL) pulls A low against the weak pull-up stack MU1-MU3 once VDDL passes ~0.6-0.9 V; A is squared by I1 (HB1), I2 (HOLD) and I3 (HOLDB). MF adds pull-up current while holding (hysteresis).} -400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MU1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l6 lab=VDDH}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l7 lab=U1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l9 lab=VDDH}
T {weak pull-up: three 0.3u/10u hv PMOS in series (l=30u total, model max l=10u a device) source ~1 uA: the static current once VDDL is good} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MU2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l10 lab=U1}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l11 lab=U2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l13 lab=VDDH}
T {second of the pull-up stack} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MU3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l14 lab=U2}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l17 lab=VDDH}
T {third of the pull-up stack} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=CA model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l19 lab=A}
T {A to VDDH: 40 um2 cap_cmim = 60 fF, ~6x A.s parasitic to VSS, so A (and HOLD) follows a fast VDDH ramp that the ~1 uA pull-up cannot; without it a 50 ns VDDH ramp left HOLD low and the latches free} -260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l20 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l23 lab=VSS}
T {VDDL sense: 1u/2u (W/L 0.5) sinks the ~1 uA pull-up current at VDDL 0.73-0.92 V over corners (release 0.92 V at ss -40C 3.6 V, 0.16 V below 1.08); 2u/1u released at 0.6 V, 0.5u/3u at 1.07 V} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MF l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l24 lab=U2}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l26 lab=HB1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l27 lab=VDDH}
T {hysteresis: while holding (HB1=0) it bypasses MU3, raising the pull-up current and with it the release level} 340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MI1P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l28 lab=VDDH}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l29 lab=HB1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l31 lab=VDDH}
T {I1: long devices limit the crowbar current while A moves slowly with the VDDL ramp} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MI1N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l32 lab=HB1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l35 lab=VSS}
T {I1 NMOS, long for low crowbar current} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MI2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l36 lab=VDDH}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l37 lab=HOLD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l38 lab=HB1}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l39 lab=VDDH}
T {I2 drives HOLD into 12 ls_up clamps and 4 slices (~60 fF with wire) in ~0.5 ns} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MI2N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l40 lab=HOLD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=HB1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l43 lab=VSS}
T {I2 NMOS} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MI3P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l44 lab=VDDH}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l45 lab=HOLDB}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l46 lab=HOLD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l47 lab=VDDH}
T {I3 makes the HOLDB port from HOLD, as strong as I2, so I1 (long devices) sees only I2} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MI3N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l48 lab=HOLDB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=HOLD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l51 lab=VSS}
T {I3 NMOS} 1240 -20 0 0 0.2 0.2 {}
