v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ARM}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=SHAPE}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=PDON}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=DSNS}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=BST}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=VDDH}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=VSS}
T {mpd: Miller-plateau end for one slice. BST enables the slice's boost pull-up: BST = not SHAPE, or the drain's fall has ended, or the time-out has run out. EN = SHAPE and ARM (ARM high while the slice's weak pull-up is commanded on). Drain's fall: the sense capacitor CS from DSNS (the switch node) into S, S reset to VDDH by MR while EN is low and left floating while it is high, so that it follows the drain's fall (about 0.75 of it, CS against S's own ~30 fF); the NAND3 below turns BST on when S passes its low input threshold (~0.6-0.8 V): the drain has then fallen by most of its ~VDDH, and the ~0.2 ns of BST and the boost pre-driver land the boost at the drain's last few per cent. Time-out: a current-starved inverter (starving current mirrored from VBN, like deadtime's) discharging CT, then four inverters to square its slow ramp: BST ~1.2 ns after ARM at fast, 1.5 at typ, 2.0 at slow with no plateau, so that such an edge (drain already low, or DSNS tied to VSS) still rises 10-90% within 3 ns at slow. Clamp: every turn-off's drain rise couples into S; MCL holds S near VDDH while PDON is high, the pull-downs' phase in which that rise comes. No DC current in any state: S and CT are dynamic nodes, every gate is static CMOS.} -400 -900 0 0 0.25 0.25 {}
T {All hv devices with VDDH gate drive: NMOS l >= 0.6u, PMOS l >= 0.5u (3.3 V gate rating).} -400 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=ME1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=SHAPE}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDH}
T {NAND2 ENB = not (SHAPE and ARM): ENB starts the time-out and releases S} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=ME2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=VDDH}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=ARM}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=VDDH}
T {NAND2 PMOS (ARM)} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=ME1N l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=E1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=ARM}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {NAND2 series NMOS, ARM (the late input) nearest the output; 3u so ENB falls in ~0.1 ns} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=ME2N l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l13 lab=E1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 lab=SHAPE}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
T {NAND2 series NMOS (SHAPE, static)} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=ME3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l19 lab=ENB}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDDH}
T {EN inverter: drives the starved inverter's switch, its reset PMOS and MR (~8 fF)} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=ME3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=ENB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
T {EN inverter NMOS} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MTP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l25 lab=VDDH}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l26 lab=CT}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 lab=VDDH}
T {time-out reset: CT back to VDDH at once when EN falls (not starved)} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MTN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=CT}
C {devices/lab_pin.sym} 920 30 0 0 {name=l30 lab=TS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 lab=VSS}
T {time-out switch above the starving NMOS: small, so CT shares little charge with TS when EN rises} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MTS l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=TS}
C {devices/lab_pin.sym} 920 230 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=VSS}
T {starving NMOS, 4x the 5u/2u VBN diode: ~40 uA from IBIAS's mirror, the time-out tracks IBIAS and not the process; ng=2 shares the drain on TS} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=CCT model=cap_cmim w=2.7u l=2.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l37 lab=CT}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l38 lab=VSS}
T {CT: 7.3 um2 cap_cmim = 11 fF, with ~10 fF of the nodes' own: BST ~1.1-2.0 ns from ARM over the corners with no plateau (3.3u gave 0.25 ns more)} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MT1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l39 lab=VDDH}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l40 lab=T1}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l41 lab=CT}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l42 lab=VDDH}
T {first squaring inverter: smallest load on the slow ramp CT} 1540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MT1N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l43 lab=T1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l45 lab=CT}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l46 lab=VSS}
T {first squaring inverter NMOS} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MT2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l47 lab=VDDH}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l48 lab=T2}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l49 lab=T1}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l50 lab=VDDH}
T {second squaring inverter} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MT2N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l51 lab=T2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l53 lab=T1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l54 lab=VSS}
T {second squaring inverter NMOS} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=MT3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l55 lab=VDDH}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l56 lab=T3}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l57 lab=T2}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l58 lab=VDDH}
T {third inverter, 2x up} 2140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MT3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l59 lab=T3}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l61 lab=T2}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l62 lab=VSS}
T {third inverter NMOS} 2140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MT4P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l63 lab=VDDH}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l64 lab=TOB}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l65 lab=T3}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l66 lab=VDDH}
T {TOB driver (low at the time-out): the NAND3's 8u PMOS and 3u NMOS, TOB edge ~50 ps (two inverters gave a 0.3 ns edge and 0.35 ns more to BST)} 2440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MT4N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l67 lab=TOB}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l69 lab=T3}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l70 lab=VSS}
T {TOB driver NMOS} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 100 0 0 {name=CCS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l71 lab=DSNS}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l72 lab=S}
T {CS: 64 um2 cap_cmim = 96 fF from the switch node into S; against S's own ~30 fF (MCL's junctions mostly) S moves by ~0.75 of the drain's fall} 2740 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l73 lab=VDDH}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l74 lab=S}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l75 lab=EN}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l76 lab=VDDH}
T {MR: S reset to VDDH while EN is low (no DC path: S only sees CS, MR, MCL and gates); small, so that its turn-off at arming moves S by little; it also restores S after MCL's turn-off kick (~1.5 ns before any arming)} 3040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -200 0 0 {name=MB1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 0 {name=l77 lab=VDDH}
C {devices/lab_pin.sym} 3320 -170 0 0 {name=l78 lab=BST}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l79 lab=SHAPE}
C {devices/lab_pin.sym} 3320 -200 0 0 {name=l80 lab=VDDH}
T {NAND3 BST = not (SHAPE and TOB and S): SHAPE low holds BST at VDDH (boost follows the pull-up as before the mode)} 3340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -200 0 0 {name=MB2P l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l81 lab=VDDH}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l82 lab=BST}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l83 lab=TOB}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l84 lab=VDDH}
T {NAND3 PMOS (TOB): the time-out edge into the slice's ~30 fF BST input in ~0.1 ns} 3640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -200 0 0 {name=MB3P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -230 0 0 {name=l85 lab=VDDH}
C {devices/lab_pin.sym} 3920 -170 0 0 {name=l86 lab=BST}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l87 lab=S}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l88 lab=VDDH}
T {NAND3 PMOS (S), strong against the weak S NMOS: sets S's low input threshold (~0.6-0.8 V at 3.3 V)} 3940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MB1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l89 lab=BST}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l90 lab=B1}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l91 lab=S}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l92 lab=VSS}
T {NAND3 series NMOS (S), weak and nearest the output: S's threshold sits low} 3340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=MB2N l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 70 0 0 {name=l93 lab=B1}
C {devices/lab_pin.sym} 3320 130 0 0 {name=l94 lab=B2}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l95 lab=TOB}
C {devices/lab_pin.sym} 3320 100 0 0 {name=l96 lab=VSS}
T {NAND3 series NMOS (TOB)} 3340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MB3N l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 0 {name=l97 lab=B2}
C {devices/lab_pin.sym} 3320 230 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l99 lab=SHAPE}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l100 lab=VSS}
T {NAND3 series NMOS (SHAPE)} 3340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MQP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l700 lab=VDDH}
C {devices/lab_pin.sym} 620 430 0 0 {name=l701 lab=PDONB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l702 lab=PDON}
C {devices/lab_pin.sym} 620 400 0 0 {name=l703 lab=VDDH}
T {PDON inverter: PDONB low while the pull-downs are commanded on (the drain may rise); drives MCL's ~70 fF gate} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MQN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l704 lab=PDONB}
C {devices/lab_pin.sym} 620 630 0 0 {name=l705 lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l706 lab=PDON}
C {devices/lab_pin.sym} 620 600 0 0 {name=l707 lab=VSS}
T {PDON inverter NMOS} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 400 0 0 {name=MCL l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 370 0 0 {name=l708 lab=VDDH}
C {devices/lab_pin.sym} 3320 430 0 0 {name=l709 lab=S}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l710 lab=PDONB}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l711 lab=VDDH}
T {MCL, S's clamp to VDDH while the pull-downs are commanded on, when every turn-off's drain rise comes: the clamped load's 80 mA turn-off (60 V/ns) couples ~6 mA into S through CS; 48u (~50 ohm) keeps S within ~0.35-0.45 V of VDDH (MR alone let it reach 6 V, 24u 0.6-0.75 V); off from PDON's fall, 1.5 ns or more before any pull-up starts, so MR absorbs its turn-off kick before mpd arms} 3340 380 0 0 0.2 0.2 {}
