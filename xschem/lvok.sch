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
T {lvok: VDDL-good detector in VDDH. MS (gate VDDL) pulls A low against the weak rhigh pull-up RU1+RU3 once VDDL passes about 0.76-0.9 V; A is squared by I1 (HB1), I2 (HOLD) and I3 (HOLDB). MF adds pull-up current while holding (hysteresis).} -400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RU1 w=0.5u l=680u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l6 lab=VDDH}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l7 lab=U2}
T {pull-up, upper part: rhigh 0.5u x 680u, 2.0 Mohm at typ (1360 ohm/sq, 1020-1700 over bcs-wcs). Its current, (VDDH - V(A))/R, rises with temperature (rhigh tc1 -2300 ppm/K: 1.47x from -40 to 125 C) as the current that MS sinks at a given VDDL does, so the release level drifts far less than with the PMOS pull-up it replaces (0.68-0.90 V, 0.22 V over the corners: that pull-up's current fell with temperature). One straight device: two rhigh in series with only the wiring capacitance at their joint stopped ngspice in the supply ramp (tt, bcs)} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -250 0 0 {name=RU3 w=0.5u l=340u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l14 lab=U2}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l15 lab=A}
T {pull-up, lower part: 0.5u x 340u, 1.0 Mohm at typ, bypassed by MF while holding (hysteresis). Whole pull-up 3.0 Mohm at typ: about 1.1 uA at 3.3 V once VDDL is good (1.6 uA at 3.6 V, bcs), the block's only static current} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=CA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l19 lab=A}
T {A to VDDH: 64 um2 cap_cmim = 96 fF, many times A's capacitance to VSS (wiring, MS drain, I1 gates, the rhigh end), so A (and HOLD) follows a fast VDDH ramp that the 1 uA pull-up cannot (lvok_ramp bench: 50 ns ramp). 40 um2 held HOLD at 0.90 of VDDH at tt bcs, the least margin; without the cap a 50 ns VDDH ramp left HOLD low and the latches free} -260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS l=3.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l20 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l23 lab=VSS}
T {VDDL sense, the same hv NMOS as the level shifters pull-downs (gate at VDDL): 1u/3.5u sinks the pull-up current at VDDL 0.79-0.91 V over the seven crossings (inside the 0.73-0.95 V window: above ls_up flipping at 0.68 V at ff 125 C, 0.17 V or more below 1.08 V). 1u/3u released at 0.76-0.88 V, 1u/4u at 0.81-0.91 V with this pull-up} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MF l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l24 lab=U2}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l26 lab=HB1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l27 lab=VDDH}
T {hysteresis: while holding (HB1=0) it parallels RU3 (1 Mohm; its own on-resistance, estimated at several hundred kohm), raising the pull-up current and with it the release level; off once released} 340 -420 0 0 0.2 0.2 {}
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
