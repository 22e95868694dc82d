v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=PUON}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=PDON}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=TST}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=HOLD}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=FB}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=G}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=BST}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=ARM}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=VDDH}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=VSS}
T {slice: one segment's output stage. The pull-up is two PMOS in parallel: the weak part MPUW (24u) on GP and the boost part MPUB (76u) on GB. D = EN and not TST and not HOLD (drive), T = TST and not HOLD (test). GP = NAND3(D, PUON, GNOFF) through two inverters, the first of which is ARM (high while the weak part is commanded on; to mpd); GB = NAND2(PB1, BST) where PB1 = NAND3(D, PUON, GNOFF) through one inverter, so the boost part follows the weak part while BST is high (SHAPE 0) and waits for mpd's BST otherwise; GN (PD gate) = not(D and not PDON or T or GPB) through two inverters; GT = T and GNOFF and SP2 through one inverter. Interlock: GNOFF (skewed inverter plus two buffers, high only once GN is below ~0.7 V) gates both pull-up chains and GT; GPB (skewed NAND2 of GP and GB plus two buffers, low only once both GP and GB are within ~0.7 V of VDDH) gates the PD chain, and SP2 (high only then) gates GT, so neither output device starts before the other's gates are all off. Enables enter the small first gates.} -400 -800 0 0 0.25 0.25 {}
T {All hv devices with VDDH gate drive: NMOS l >= 0.6u, PMOS l >= 0.5u (3.3 V gate rating, precaution of the design review).} -400 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MHBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l10 lab=VDDH}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 lab=HOLDB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l12 lab=HOLD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l13 lab=VDDH}
T {HOLD inverter: static signal, small} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MHBN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l14 lab=HOLDB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=HOLD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l17 lab=VSS}
T {HOLD inverter NMOS} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MEBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l19 lab=ENB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l20 lab=EN}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l21 lab=VDDH}
T {EN inverter: small, EN from ls_up} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MEBN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 lab=EN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l25 lab=VSS}
T {EN inverter NMOS} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l26 lab=VDDH}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 lab=PDONB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l28 lab=PDON}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l29 lab=VDDH}
T {PDON inverter: input load ~3 fF on the PDON wire} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MPBN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l30 lab=PDONB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 lab=PDON}
C {devices/lab_pin.sym} 620 0 0 0 {name=l33 lab=VSS}
T {PDON inverter NMOS} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MD1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l34 lab=VDDH}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l35 lab=D1}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l36 lab=ENB}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l37 lab=VDDH}
T {NOR3 D: three series PMOS 3x wide} 940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MD2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l38 lab=D1}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l39 lab=D2}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l40 lab=TST}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l41 lab=VDDH}
T {NOR3 D series PMOS} 940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MD3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l42 lab=D2}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l43 lab=D}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l44 lab=HOLD}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l45 lab=VDDH}
T {NOR3 D series PMOS} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MD4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 920 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l48 lab=ENB}
C {devices/lab_pin.sym} 920 0 0 0 {name=l49 lab=VSS}
T {NOR3 D NMOS} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MD5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l50 lab=D}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l52 lab=TST}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l53 lab=VSS}
T {NOR3 D NMOS} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MD6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l54 lab=D}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l56 lab=HOLD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l57 lab=VSS}
T {NOR3 D NMOS} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MNT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l58 lab=VDDH}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l59 lab=NT}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l60 lab=TST}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l61 lab=VDDH}
T {NAND2 NT = not (TST and not HOLD)} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=MNT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l62 lab=VDDH}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l63 lab=NT}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l64 lab=HOLDB}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l65 lab=VDDH}
T {NAND2 NT PMOS} 2140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNT3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l66 lab=NT}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l67 lab=NT1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l68 lab=TST}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l69 lab=VSS}
T {NAND2 NT series NMOS} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MNT4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l70 lab=NT1}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l72 lab=HOLDB}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l73 lab=VSS}
T {NAND2 NT series NMOS} 1840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l74 lab=VDDH}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l75 lab=T}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l76 lab=NT}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l77 lab=VDDH}
T {T inverter} 2440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MTN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l78 lab=T}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l80 lab=NT}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l81 lab=VSS}
T {T inverter NMOS} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MSNP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l82 lab=VDDH}
C {devices/lab_pin.sym} 20 330 0 0 {name=l83 lab=SN1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l84 lab=GN}
C {devices/lab_pin.sym} 20 300 0 0 {name=l85 lab=VDDH}
T {GN sense: weak long PMOS against a strong NMOS puts the threshold near the NMOS threshold (~0.6-0.8 V); it drives only a small inverter, so it stays fast} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MSNN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l86 lab=SN1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l88 lab=GN}
C {devices/lab_pin.sym} 20 500 0 0 {name=l89 lab=VSS}
T {GN sense NMOS, strong} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSN2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l90 lab=VDDH}
C {devices/lab_pin.sym} 20 730 0 0 {name=l91 lab=SN2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l92 lab=SN1}
C {devices/lab_pin.sym} 20 700 0 0 {name=l93 lab=VDDH}
T {GN sense buffer 1 (light load on SN1)} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MSN2N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l94 lab=SN2}
C {devices/lab_pin.sym} 20 830 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l96 lab=SN1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l97 lab=VSS}
T {GN sense buffer 1 NMOS} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MSN3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l98 lab=VDDH}
C {devices/lab_pin.sym} 320 730 0 0 {name=l99 lab=GNOFF}
C {devices/lab_pin.sym} 280 700 0 0 {name=l100 lab=SN2}
C {devices/lab_pin.sym} 320 700 0 0 {name=l101 lab=VDDH}
T {GN sense buffer 2: GNOFF drives NAND3 and GT NAND (~15 fF); the first cut had the weak PMOS drive this load, 1.9 ns slow} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MSN3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l102 lab=GNOFF}
C {devices/lab_pin.sym} 320 830 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 280 800 0 0 {name=l104 lab=SN2}
C {devices/lab_pin.sym} 320 800 0 0 {name=l105 lab=VSS}
T {GN sense buffer 2 NMOS} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MSPP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l106 lab=VDDH}
C {devices/lab_pin.sym} 320 330 0 0 {name=l107 lab=SP1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l108 lab=GP}
C {devices/lab_pin.sym} 320 300 0 0 {name=l109 lab=VDDH}
T {pull-up sense, skewed NAND2 of GP and GB: a strong PMOS for each gate against a weak long NMOS stack, SP1 falls only once both GP and GB are within ~0.7 V of VDDH (both pull-up parts nearly off)} 340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MSPN l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l110 lab=SP1}
C {devices/lab_pin.sym} 320 530 0 0 {name=l111 lab=SPX}
C {devices/lab_pin.sym} 280 500 0 0 {name=l112 lab=GP}
C {devices/lab_pin.sym} 320 500 0 0 {name=l113 lab=VSS}
T {pull-up sense NMOS (GP), weak: two 0.6u/1u in series are as weak as the single 0.3u/1u of the one-part pull-up, so the falling dead time keeps its figure} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 700 0 0 {name=MSP2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l114 lab=VDDH}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l115 lab=SP2}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l116 lab=SP1}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l117 lab=VDDH}
T {GP sense buffer 1} 2140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MSP2N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l118 lab=SP2}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l120 lab=SP1}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l121 lab=VSS}
T {GP sense buffer 1 NMOS} 2140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 700 0 0 {name=MSP3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l122 lab=VDDH}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l123 lab=GPB}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l124 lab=SP2}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l125 lab=VDDH}
T {GP sense buffer 2: GPB (high while the output PMOS may be on) drives the AOI} 2440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MSP3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l126 lab=GPB}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l128 lab=SP2}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l129 lab=VSS}
T {GP sense buffer 2 NMOS} 2440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MU1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l130 lab=VDDH}
C {devices/lab_pin.sym} 620 330 0 0 {name=l131 lab=PUB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l132 lab=D}
C {devices/lab_pin.sym} 620 300 0 0 {name=l133 lab=VDDH}
T {NAND3 PUB = not (D and PUON and GNOFF): first, small gate of the PU chain (enable at the input side)} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MU2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l134 lab=VDDH}
C {devices/lab_pin.sym} 920 330 0 0 {name=l135 lab=PUB}
C {devices/lab_pin.sym} 880 300 0 0 {name=l136 lab=PUON}
C {devices/lab_pin.sym} 920 300 0 0 {name=l137 lab=VDDH}
T {NAND3 PMOS} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MU3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l138 lab=VDDH}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l139 lab=PUB}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l140 lab=GNOFF}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l141 lab=VDDH}
T {NAND3 PMOS} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MU4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l142 lab=PUB}
C {devices/lab_pin.sym} 620 530 0 0 {name=l143 lab=U1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l144 lab=PUON}
C {devices/lab_pin.sym} 620 500 0 0 {name=l145 lab=VSS}
T {NAND3 series NMOS, PUON nearest the output} 640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MU5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l146 lab=U1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l147 lab=U2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l148 lab=GNOFF}
C {devices/lab_pin.sym} 620 600 0 0 {name=l149 lab=VSS}
T {NAND3 series NMOS} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MU6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l150 lab=U2}
C {devices/lab_pin.sym} 620 730 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 580 700 0 0 {name=l152 lab=D}
C {devices/lab_pin.sym} 620 700 0 0 {name=l153 lab=VSS}
T {NAND3 series NMOS} 640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MP1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l154 lab=VDDH}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l155 lab=ARM}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l156 lab=PUB}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l157 lab=VDDH}
T {weak chain stage 1, ARM: drives GP's inverter and mpd's ARM input (~15 fF); 2u/1u} 1540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MP1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l158 lab=ARM}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l160 lab=PUB}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l161 lab=VSS}
T {weak chain stage 1 NMOS} 1540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MP2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l162 lab=VDDH}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l163 lab=GP}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l164 lab=ARM}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l165 lab=VDDH}
T {weak chain last stage: GP carries ~0.1 pF (24u x 0.5u gate plus Miller); 4u/2u give GP edges of ~0.3 ns as the one-part pull-up's 16u/8u gave into 0.4 pF; its PMOS turns the weak part off} 1840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MP2N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l166 lab=GP}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l168 lab=ARM}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l169 lab=VSS}
T {weak chain last stage NMOS: turns the weak part on} 1840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MA1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l170 lab=VDDH}
C {devices/lab_pin.sym} 20 930 0 0 {name=l171 lab=A1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l172 lab=T}
C {devices/lab_pin.sym} 20 900 0 0 {name=l173 lab=VDDH}
T {AOI211 PDG = not (D and PDONB or T or GPB): three-high PMOS stack 3x wide} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MA2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l174 lab=A1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l175 lab=A2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l176 lab=GPB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l177 lab=VDDH}
T {AOI211 series PMOS} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MA3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l178 lab=A2}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l179 lab=PDG}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l180 lab=D}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l181 lab=VDDH}
T {AOI211 PMOS, parallel with MA4} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=MA4 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l182 lab=A2}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l183 lab=PDG}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l184 lab=PDONB}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l185 lab=VDDH}
T {AOI211 PMOS, parallel with MA3} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MA5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l186 lab=PDG}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l187 lab=A5}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l188 lab=PDONB}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l189 lab=VSS}
T {AOI211 NMOS series pair (D and PDONB)} 640 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MA6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l190 lab=A5}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l192 lab=D}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l193 lab=VSS}
T {AOI211 NMOS series pair} 640 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MA7 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l194 lab=PDG}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l196 lab=T}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l197 lab=VSS}
T {AOI211 NMOS (T)} 940 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MA8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l198 lab=PDG}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l200 lab=GPB}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l201 lab=VSS}
T {AOI211 NMOS (GPB)} 1240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MN1P l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l202 lab=VDDH}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l203 lab=PD1}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l204 lab=PDG}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l205 lab=VDDH}
T {PD chain stage 1: ~4x below the last stage} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MN1N l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l206 lab=PD1}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l208 lab=PDG}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l209 lab=VSS}
T {PD chain stage 1 NMOS} 1540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MN2P l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l210 lab=VDDH}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l211 lab=GN}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l212 lab=PD1}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l213 lab=VDDH}
T {PD chain last stage: GN carries ~0.3 pF (50u x 0.6u gate plus Miller); its PMOS turns the output NMOS on} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=MN2N l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l214 lab=GN}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l216 lab=PD1}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l217 lab=VSS}
T {PD chain last stage NMOS: turns the output NMOS off} 1840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MG1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l218 lab=VDDH}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l219 lab=GTB}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l220 lab=T}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l221 lab=VDDH}
T {NAND3 GTB = not (T and GNOFF and SP2): the test switch closes only once GN is off and GP is high (both output devices off)} 2440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 300 0 0 {name=MG2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l222 lab=VDDH}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l223 lab=GTB}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l224 lab=GNOFF}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l225 lab=VDDH}
T {NAND3 GTB PMOS} 2740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=MG5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l226 lab=VDDH}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l227 lab=GTB}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l228 lab=SP2}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l229 lab=VDDH}
T {NAND3 GTB PMOS (SP2 high = GP high, output PMOS off)} 2740 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MG3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l230 lab=GTB}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l231 lab=G1}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l232 lab=T}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l233 lab=VSS}
T {NAND3 GTB series NMOS} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MG4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l234 lab=G1}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l235 lab=G2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l236 lab=GNOFF}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l237 lab=VSS}
T {NAND3 GTB series NMOS} 2440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 600 0 0 {name=MG6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l238 lab=G2}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l240 lab=SP2}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l241 lab=VSS}
T {NAND3 GTB series NMOS} 2740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MGTP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l242 lab=VDDH}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l243 lab=GT}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l244 lab=GTB}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l245 lab=VDDH}
T {GT driver: test switch gate ~30 fF, GT to VDDH} 3040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=MGTN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l246 lab=GT}
C {devices/lab_pin.sym} 3020 530 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l248 lab=GTB}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l249 lab=VSS}
T {GT driver NMOS} 3040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 300 0 0 {name=MPUW l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l250 lab=VDDH}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l251 lab=G}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l252 lab=GP}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l253 lab=VDDH}
T {output pull-up, weak part: 24u of the pull-up's 100u/0.5u (6 um fingers), from the sweep of the weak width (doc/shape.md): alone it takes the drain through its fall 2.9-3.3x slower than the whole pull-up at typ, slow and fast (bench load) and 2.8-3.5x on the clamped inductive load, while reaching the drain's 5% point before mpd's time-out at slow (the delay row and the no-plateau rise cap that time-out)} 3440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 700 0 0 {name=MPD l=0.6u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 670 0 0 {name=l254 lab=G}
C {devices/lab_pin.sym} 3420 730 0 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 3380 700 0 0 {name=l256 lab=GN}
C {devices/lab_pin.sym} 3420 700 0 0 {name=l257 lab=VSS}
T {output pull-down: 50u/0.6u (10 um fingers), ~13 mA at ss 125C 3.0 V, fall at or below rise} 3440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 700 0 0 {name=MTS l=0.6u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 670 0 0 {name=l258 lab=FB}
C {devices/lab_pin.sym} 3820 730 0 0 {name=l259 lab=G}
C {devices/lab_pin.sym} 3780 700 0 0 {name=l260 lab=GT}
C {devices/lab_pin.sym} 3820 700 0 0 {name=l261 lab=VSS}
T {test switch G-FB, gate at VDDH (Vgs 1.35 V at 1.65 V, 3.0 V): R_on measured 10u: 1.83 kohm at ss 125C, 1.34 kohm at ss -40C, 0.59 typ; 30u gives ~0.61 kohm at ss 125C (<= 1 kohm)} 3840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MSPPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l300 lab=VDDH}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l301 lab=SP1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l302 lab=GB}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l303 lab=VDDH}
T {pull-up sense PMOS (GB), as MSPP} 640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 0 0 {name=MSPNB l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l304 lab=SPX}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l306 lab=GB}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l307 lab=VSS}
T {pull-up sense NMOS (GB), in series with MSPN} 640 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 100 0 0 {name=MPUB l=0.5u w=76u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l308 lab=VDDH}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l309 lab=G}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l310 lab=GB}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l311 lab=VDDH}
T {output pull-up, boost part: the rest of the 100u/0.5u (9.5 um fingers); with the weak part ~11 mA saturated at ss 125C 3.0 V: ~150-250 ohm, within the 200 ohm budget; rise ~0.75 ns typ into ~10 pC} 3440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MV1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l312 lab=VDDH}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l313 lab=PBB}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l314 lab=D}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l315 lab=VDDH}
T {NAND3 PBB = not (D and PUON and GNOFF): the boost chain's first gate, the weak chain's NAND3 again (the interlock enters both chains)} 1240 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=MV2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l316 lab=VDDH}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l317 lab=PBB}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l318 lab=PUON}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l319 lab=VDDH}
T {NAND3 PBB PMOS} 1540 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MV3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l320 lab=VDDH}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l321 lab=PBB}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l322 lab=GNOFF}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l323 lab=VDDH}
T {NAND3 PBB PMOS} 1840 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=MV5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l324 lab=PBB}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l325 lab=V1}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l326 lab=PUON}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l327 lab=VSS}
T {NAND3 PBB series NMOS, PUON nearest the output} 1240 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MV6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l328 lab=V1}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l329 lab=V2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l330 lab=GNOFF}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l331 lab=VSS}
T {NAND3 PBB series NMOS (interlock)} 1240 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1900 0 0 {name=MV7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l332 lab=V2}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l333 lab=VSS}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l334 lab=D}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l335 lab=VSS}
T {NAND3 PBB series NMOS} 1240 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MB1P l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l336 lab=VDDH}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l337 lab=PB1}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l338 lab=PBB}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l339 lab=VDDH}
T {boost chain stage 1: PB1 drives the last stage's 16u PMOS and 16u NMOS (~40 fF)} 2140 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1700 0 0 {name=MB1N l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=l340 lab=PB1}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l341 lab=VSS}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l342 lab=PBB}
C {devices/lab_pin.sym} 2120 1700 0 0 {name=l343 lab=VSS}
T {boost chain stage 1 NMOS} 2140 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=MB2P l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l344 lab=VDDH}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l345 lab=GB}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l346 lab=PB1}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l347 lab=VDDH}
T {boost last stage, NAND2 GB = not (PB1 and BST): GB carries ~0.3 pF (76u x 0.5u gate plus Miller), this PMOS turns the boost part off with the weak part} 2440 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1500 0 0 {name=MB3P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l348 lab=VDDH}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l349 lab=GB}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l350 lab=BST}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l351 lab=VDDH}
T {NAND2 PMOS (BST): holds the boost part off until mpd's BST; not timed} 2740 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1700 0 0 {name=MB2N l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1670 0 0 {name=l352 lab=GB}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l353 lab=B2}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l354 lab=BST}
C {devices/lab_pin.sym} 2420 1700 0 0 {name=l355 lab=VSS}
T {NAND2 series NMOS, BST (the late input when shaped) nearest the output; two 16u in series turn the boost part on as the one-part pull-up's 8u did} 2440 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1900 0 0 {name=MB3N l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l356 lab=B2}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l357 lab=VSS}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l358 lab=PB1}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l359 lab=VSS}
T {NAND2 series NMOS (PB1)} 2440 1880 0 0 0.2 0.2 {}
