* Orislicedrive: the levels above the leaf cells (hand-written).
*
* osd_core      every analog block: level shifters, lvok, dead-time generator, four slices with their
*               plateau detectors (mpd) and the force loop, with estimated wire loads; the sequencer's
*               eleven outputs are its ports, and so are SHAPE (VDDL level) and DSNS (the switch node's
*               sense input; tie it to VSS where no switch node is at hand: then every shaped edge boosts
*               at mpd's time-out).
* orislicedrive osd_core with the sequencer (build/seq/seq.spice, sg13g2_stdcell as transistors).
*
* Leaf cells (xschem, build/xschem/*.spice), the force loop (spice/floop.spice) and the sequencer are
* included by the deck, not here.
*
* Estimated wire loads (plain R and C: wiring, not devices). Floorplan assumed: the four slices in a
* row at a 150 um pitch beside their segments, deadtime at the row's middle, the force loop 300 um
* from the row. Metal3/Metal4, 2 um wide: about 0.2 fF/um to substrate plus neighbours, 0.04 ohm/sq.
*   PUON/PDON   deadtime to each slice, balanced H-tree: 250 um a branch: 50 fF, 5 ohm
*   G[i]        slice output to its segment's gate bus: 10 um wide strap, 300 um: 80 fF, 1.2 ohm
*   FB          force bus from the force loop to the four test switches: 300 um trunk + 450 um run
*               along the row: 150 fF, 15 ohm, split as a trunk and four taps
*   SHAPE_H     from its level shifter at the row's middle to the four mpds, 450 um: 90 fF (static)
*   DSNS        from the pin along the row to the four mpds' sense capacitors, 450 um, 1 um wide: 90 fF,
*               20 ohm, split as four taps
*   ARM, BST    each slice to its mpd beside it, 20 um: 4 fF each
*   SNS, REF    inside floop (spice/floop.spice)

.subckt osd_core PWM EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK CMPL IBIAS ITREF
+ G0 G1 G2 G3 SHAPE DSNS VDDH VDDL VSS

* VDDL-good hold: while VDDL is low every level shifter sits at 0 and every slice is OFF.
xlvok VDDL HOLD_H HOLDB_H VDDH VSS lvok

* Level shifters: PWM, then the sequencer's eleven outputs, then SHAPE (the sequencer does not touch it).
xlsp  PWM  PWM_H  PWMB_H  HOLD_H VDDL VDDH VSS ls_up
xlse0 EN0  EN_H0  ENB_H0  HOLD_H VDDL VDDH VSS ls_up
xlse1 EN1  EN_H1  ENB_H1  HOLD_H VDDL VDDH VSS ls_up
xlse2 EN2  EN_H2  ENB_H2  HOLD_H VDDL VDDH VSS ls_up
xlse3 EN3  EN_H3  ENB_H3  HOLD_H VDDL VDDH VSS ls_up
xlst0 TST0 TST_H0 TSTB_H0 HOLD_H VDDL VDDH VSS ls_up
xlst1 TST1 TST_H1 TSTB_H1 HOLD_H VDDL VDDH VSS ls_up
xlst2 TST2 TST_H2 TSTB_H2 HOLD_H VDDL VDDH VSS ls_up
xlst3 TST3 TST_H3 TSTB_H3 HOLD_H VDDL VDDH VSS ls_up
xlsf  FEN  FEN_H  FENB_H  HOLD_H VDDL VDDH VSS ls_up
xlsb  BYP  BYP_H  BYPB_H  HOLD_H VDDL VDDH VSS ls_up
xlsc  CCLK CCLK_H CCLKB_H HOLD_H VDDL VDDH VSS ls_up
xlsh  SHAPE SHAPE_H SHAPEB_H HOLD_H VDDL VDDH VSS ls_up
cshh  SHAPE_H VSS 90f

* Dead-time generator, its bias from the force loop's bias block (VBN).
xdt PWM_H PUON PDON VBN VDDH VSS deadtime

* PUON/PDON tree: equal branches to the four slices.
rpu0 PUON PUON0 5
cpu0 PUON0 VSS 50f
rpu1 PUON PUON1 5
cpu1 PUON1 VSS 50f
rpu2 PUON PUON2 5
cpu2 PUON2 VSS 50f
rpu3 PUON PUON3 5
cpu3 PUON3 VSS 50f
rpd0 PDON PDON0 5
cpd0 PDON0 VSS 50f
rpd1 PDON PDON1 5
cpd1 PDON1 VSS 50f
rpd2 PDON PDON2 5
cpd2 PDON2 VSS 50f
rpd3 PDON PDON3 5
cpd3 PDON3 VSS 50f

* Force bus: trunk from the force loop, then a tap to each slice's test switch.
rfbt FB FBT 5
cfbt FB VSS 60f
rfb0 FBT FB0 2.5
cfb0 FB0 VSS 22f
rfb1 FBT FB1 2.5
cfb1 FB1 VSS 22f
rfb2 FBT FB2 2.5
cfb2 FB2 VSS 22f
rfb3 FBT FB3 2.5
cfb3 FB3 VSS 22f

* Slices, each with its plateau detector (mpd) beside it.
xs0 PUON0 PDON0 EN_H0 TST_H0 HOLD_H FB0 GS0 BST0 ARM0 VDDH VSS slice
xs1 PUON1 PDON1 EN_H1 TST_H1 HOLD_H FB1 GS1 BST1 ARM1 VDDH VSS slice
xs2 PUON2 PDON2 EN_H2 TST_H2 HOLD_H FB2 GS2 BST2 ARM2 VDDH VSS slice
xs3 PUON3 PDON3 EN_H3 TST_H3 HOLD_H FB3 GS3 BST3 ARM3 VDDH VSS slice
xm0 ARM0 SHAPE_H PDON0 DSNS0 VBN BST0 VDDH VSS mpd
xm1 ARM1 SHAPE_H PDON1 DSNS1 VBN BST1 VDDH VSS mpd
xm2 ARM2 SHAPE_H PDON2 DSNS2 VBN BST2 VDDH VSS mpd
xm3 ARM3 SHAPE_H PDON3 DSNS3 VBN BST3 VDDH VSS mpd
carm0 ARM0 VSS 4f
carm1 ARM1 VSS 4f
carm2 ARM2 VSS 4f
carm3 ARM3 VSS 4f
cbst0 BST0 VSS 4f
cbst1 BST1 VSS 4f
cbst2 BST2 VSS 4f
cbst3 BST3 VSS 4f

* Switch-node sense line: a tap to each mpd.
rds0 DSNS DSNS0 5
cds0 DSNS0 VSS 22f
rds1 DSNS DSNS1 5
cds1 DSNS1 VSS 22f
rds2 DSNS DSNS2 5
cds2 DSNS2 VSS 22f
rds3 DSNS DSNS3 5
cds3 DSNS3 VSS 22f

* Segment gate straps.
rg0 GS0 G0 1.2
cg0 G0 VSS 80f
rg1 GS1 G1 1.2
cg1 G1 VSS 80f
rg2 GS2 G2 1.2
cg2 G2 VSS 80f
rg3 GS3 G3 1.2
cg3 G3 VSS 80f

* Force loop and sense path: bias, fa, rsense, cmp, ls_dn.
xfl FB ITREF IBIAS FEN_H BYP_H CCLK_H CMPL VBN VDDH VDDL VSS floop
.ends osd_core

.subckt orislicedrive PWM CODE0 CODE1 TEST_EN TCLK RST_N IBIAS ITREF G0 G1 G2 G3
+ MASK0 MASK1 MASK2 MASK3 DONE SHAPE DSNS VDDH VDDL VSS
xseq TCLK RST_N TEST_EN CODE0 CODE1 CMPL EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK
+ MASK0 MASK1 MASK2 MASK3 DONE VDDL VSS seq
xc PWM EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK CMPL IBIAS ITREF G0 G1 G2 G3
+ SHAPE DSNS VDDH VDDL VSS osd_core
.ends orislicedrive
