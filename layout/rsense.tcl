# rsense: the sense resistor RS (SNS to VDDH), its replica RR (REF to VDDH), their decoupling caps CS
# and CR, the bypass switch MPB with its resistor RB across RS, their matched dummies MPBD and RBD on
# REF, and BYP's inverter (MPI, MNI). Schematic: xschem/rsense.sch. Run by `make build/gds/rsense.gds` (Magic, the kit's magicrc, in
# build/layout/rsense/); layout/extblock.py then adds rppd's EXTBlock. Units are um.
# Sizes are the schematic's, each with its reason beside the device there; this script only splits
# them into segments and places them, and LVS holds the two views to the same sizes.
#
# Floorplan (x to the right, y up; the block is mirror-symmetric about x = 26.5 but for BYP/BYPB):
#   left column   CR: two cap_cmim 32 x 32 stacked, metal5 bottom plate (VDDH), TopMetal1 top (REF)
#   left spines   VDDH and REF on metal3, between CR and the p+ ring
#   centre        inside one p+ ring (VSS): the resistor array at the bottom, MNI above it, the
#                 n-well with its n+ ring (VDDH) holding MPBD (left), MPI (centre), MPB (right), and
#                 above the n-well a row of RBD (left) and RB (right)
#   right spines  SNS and VDDH on metal3; right column CS, the mirror image of CR.
# Resistor array: RS and RR are each 8 straight rppd segments of w 2 x l 19.25 (8 x 19.25 = 154 um)
# joined in series by metal (never bent), in one row of 16 at 3 um pitch with one dummy at each end:
#   D A B B A A B B A A B B A A B B A D      (A = RS, B = RR; positions 0..17)
# RS at 1 4 5 8 9 12 13 16 and RR at 2 3 6 7 10 11 14 15 share their centroid (8.5): common-centroid
# along the row, every segment with a neighbour on both sides. The dummies' two ends and body are
# tied to VSS (the p+ ring), so LVS drops them. RS runs VDDH (1) -> SNS (16), RR runs REF (2) ->
# VDDH (15), so SNS and CS sit on the right, REF and CR on the left, the mirror image.
# Links: RS top (1,4)(5,8)(9,12)(13,16) on a metal2 track above the row, RS bottom (4,5)(8,9)(12,13)
# metal1 at the heads; RR top (2,3)(6,7)(10,11)(14,15) metal1 at the heads, RR bottom (3,6)(7,10)(11,14)
# on a metal2 track below the row.
# MPB and MPBD: one gencell each with the same parameters (hv pmos, 2 fingers of 10 x 0.5), the same
# orientation and mirror positions in one n-well; the middle strip is the drain (SNB, REFB), the outer
# strips the source (VDDH).
# RB and RBD: each 12 straight rppd segments of w 1 x l 10 (12 x 10 = 120 um) in series, joined by
# metal1 at the heads, at 2 um pitch in a row above the n-well: RBD at x 0..22 and RB at 31..53, the
# mirror images about x = 26.5. Each starts at the segment nearest its device (22, 31), where a metal3
# strap from the device's drain arrives, and ends at the segment nearest its spine (0 to REF, 53 to SNS).

snap internal
load rsense

# --- helpers -----------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
# vias from metal lo up to metal hi over one area (stacked contacts)
# (each metal 0.1 um larger than the vias, for the enclosure rules)
proc stack {x1 y1 x2 y2 lo hi} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set vias {via1 via2 via3 via4 via5}
    for {set k $lo} {$k <= $hi} {incr k} {
        rect [lindex $metals [expr {$k - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    box $x1 $y1 $x2 $y2
    for {set k $lo} {$k < $hi} {incr k} { paint [lindex $vias [expr {$k - 1}]] }
}
# a tap ring: diffusion rails w wide on the box x1 y1 x2 y2 (outer edge), metal1 over them, contacts
# down their middle (the horizontal contact strips stop short of the vertical ones)
proc ring {x1 y1 x2 y2 w diff cont} {
    foreach r [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
                   [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        rect $diff {*}$r
        rect metal1 {*}$r
    }
    set e [expr {$w * 0.25}]
    set g [expr {$w + 0.3}]
    rect $cont [expr {$x1 + $e}] [expr {$y1 + $g}] [expr {$x1 + $w - $e}] [expr {$y2 - $g}]
    rect $cont [expr {$x2 - $w + $e}] [expr {$y1 + $g}] [expr {$x2 - $e}] [expr {$y2 - $g}]
    rect $cont [expr {$x1 + $g}] [expr {$y1 + $e}] [expr {$x2 - $g}] [expr {$y1 + $w - $e}]
    rect $cont [expr {$x1 + $g}] [expr {$y2 - $w + $e}] [expr {$x2 - $g}] [expr {$y2 - $e}]
}
# position of a child's terminal label (a point label: the lower left of the box findlabel sets)
proc term {inst lbl} {
    findlabel $inst/$lbl
    return [lrange [box values] 0 1]
}
proc place {x y} { box $x $y $x $y }

# --- resistor array ----------------------------------------------------------------------------
set P 3.0             ;# pitch of the segments (2 um wide, 1 um apart)
set L 19.25           ;# segment length: 8 in series make RS (or RR) = w 2 x l 154
set nseg 18
set rs {1 4 5 8 9 12 13 16}
set rr {2 3 6 7 10 11 14 15}
for {set i 0} {$i < $nseg} {incr i} {
    place [expr {$i * $P}] 0
    magic::gencell sg13g2::rppd R$i w 2 l $L bar 0 guard 0
}
proc cx {i} { return [expr {$i * 3.0 + 1.0}] }
# head metal: from the generated cell (polycont label R1 top, R2 bottom)
set ytop [lindex [term R0 R1] 1]
set ybot [lindex [term R0 R2] 1]
set hw 0.145           ;# half height of the head's metal1
# metal1 strap between the heads of two neighbours (top or bottom)
proc hstrap {i j y} {
    global hw
    rect metal1 [cx $i] [expr {$y - $hw}] [cx $j] [expr {$y + $hw}]
}
# metal2 link between the heads of segments i and j over a track at y (0.5 um high)
proc track {i j yh yt} {
    set t1 [expr {min($yh, $yt)}]
    set t2 [expr {max($yh, $yt)}]
    foreach k [list $i $j] { rect metal2 [expr {[cx $k] - 0.3}] $t1 [expr {[cx $k] + 0.3}] $t2 }
    if {$yt > $yh} {
        rect metal2 [expr {[cx $i] - 0.3}] [expr {$yt - 0.5}] [expr {[cx $j] + 0.3}] $yt
    } else {
        rect metal2 [expr {[cx $i] - 0.3}] $yt [expr {[cx $j] + 0.3}] [expr {$yt + 0.5}]
    }
}
set ytrk_t [expr {$ytop + 1.2}]     ;# top of RS's track above the row
set ytrk_b [expr {$ybot - 1.2}]     ;# bottom of RR's track below the row
foreach {i j} {1 4 5 8 9 12 13 16} { track $i $j $ytop $ytrk_t }
foreach {i j} {4 5 8 9 12 13} { hstrap $i $j $ybot }
foreach {i j} {2 3 6 7 10 11 14 15} { hstrap $i $j $ytop }
foreach {i j} {3 6 7 10 11 14} { track $i $j $ybot $ytrk_b }

# --- p+ ring (VSS) around the centre ----------------------------------------------------------
set pr_x1 -4.0 ; set pr_x2 57.0 ; set pr_y1 -9.0 ; set pr_y2 59.5 ; set rw 0.6
ring $pr_x1 $pr_y1 $pr_x2 $pr_y2 $rw psd psc
# dummies: both heads to the ring (VSS)
foreach y [list $ytop $ybot] {
    rect metal1 [expr {$pr_x1 + $rw - 0.1}] [expr {$y - $hw}] [cx 0] [expr {$y + $hw}]
    rect metal1 [cx 17] [expr {$y - $hw}] [expr {$pr_x2 - $rw + 0.1}] [expr {$y + $hw}]
}

# --- bottom: VDDH bus, REF and SNS out ----------------------------------------------------------
set vl1 -9.5 ; set vl2 -8.5         ;# left VDDH spine (metal3)
set fl1 -7.0 ; set fl2 -6.0         ;# REF spine (metal3)
set sr1 59.0 ; set sr2 60.0         ;# SNS spine (metal3)
set vr1 61.5 ; set vr2 62.5         ;# right VDDH spine (metal3)
# VDDH bus (metal2) from spine to spine, fed by RS's head 1 and RR's head 15
rect metal2 $vl1 -3.5 $vr2 -2.5
foreach i {1 15} { rect metal2 [expr {[cx $i] - 0.3}] -3.0 [expr {[cx $i] + 0.3}] $ybot }
foreach x1 [list $vl1 $vr1] { stack $x1 -3.5 [expr {$x1 + 1.0}] -2.5 2 3 }
# REF (head 2) and SNS (head 16): metal1 down across the bus, then metal2 out to their spines
foreach {i xa xb} [list 2 $fl1 [cx 2] 16 [cx 16] $sr2] {
    rect metal1 [expr {[cx $i] - 0.3}] -6.3 [expr {[cx $i] + 0.3}] $ybot
    stack [expr {[cx $i] - 0.3}] -6.3 [expr {[cx $i] + 0.3}] -5.7 1 2
    rect metal2 $xa -6.3 $xb -5.7
}
stack $fl1 -6.3 $fl2 -5.7 2 3
stack $sr1 -6.3 $sr2 -5.7 2 3

# --- MNI (hv nmos, body = substrate = VSS) above the array, gate contact on top only -------------
place 25.935 23.5
magic::gencell sg13g2::sg13_hv_nmos MNI w 1 l 0.45 nf 1 guard 0 viagate 0 topc 1 botc 0

# --- n-well, n+ ring (VDDH), MPBD, MPI, MPB ------------------------------------------------------
set nr_x1 10.0 ; set nr_x2 43.0 ; set nr_y1 28.5 ; set nr_y2 44.0
rect nwell [expr {$nr_x1 - 0.7}] [expr {$nr_y1 - 0.7}] [expr {$nr_x2 + 0.7}] [expr {$nr_y2 + 0.7}]
ring $nr_x1 $nr_y1 $nr_x2 $nr_y2 $rw hvnsd hvnsc
# MPBD and MPB: the same cell (gates joined top and bottom on metal1, no metal2 on the gates)
set ym 30.6
place 12.35 $ym
magic::gencell sg13g2::sg13_hv_pmos MPBD w 10 l 0.5 nf 2 guard 0 conn_gates 1 viagate 0
place 37.35 $ym
magic::gencell sg13g2::sg13_hv_pmos MPB w 10 l 0.5 nf 2 guard 0 conn_gates 1 viagate 0
# MPI, gate contact at the bottom only (towards MNI)
place 25.29 32.0
magic::gencell sg13g2::sg13_hv_pmos MPI w 2 l 0.5 nf 1 guard 0 viagate 0 topc 0 botc 1

# strips of the two-finger devices (from the cell's labels): outer (source, VDDH), middle (drain)
set xo [expr {[lindex [term MPBD S1] 0] - [lindex [term MPBD D0] 0]}]    ;# strip pitch
set ygs [expr {[lindex [term MPBD G] 1] - 0.08}]                         ;# bottom of the top gate strap
foreach dev {MPBD MPB} {
    set xm($dev) [lindex [term $dev S1] 0]
    # VDDH: via2 on both outer strips' metal2, for a metal3 strap into the n+ ring
    foreach x [list [expr {$xm($dev) - $xo}] [expr {$xm($dev) + $xo}]] {
        rect via2 [expr {$x - 0.1}] 33.0 [expr {$x + 0.1}] 33.4
    }
    # drain: via2 on the middle strip, for a metal3 strap to the REF or SNS spine
    rect via2 [expr {$xm($dev) - 0.1}] 39.0 [expr {$xm($dev) + 0.1}] 39.4
}
# left (MPBD): VDDH strap to the ring's left rail, metal2 on to the left VDDH spine
rect metal3 $nr_x1 33.0 [expr {$xm(MPBD) + $xo + 0.2}] 33.4
stack $nr_x1 33.0 [expr {$nr_x1 + $rw}] 33.4 1 3
rect metal2 $vl1 33.0 $nr_x1 33.4
stack $vl1 33.0 $vl2 33.4 2 3
# right (MPB): the mirror image
rect metal3 [expr {$xm(MPB) - $xo - 0.2}] 33.0 $nr_x2 33.4
stack [expr {$nr_x2 - $rw}] 33.0 $nr_x2 33.4 1 3
rect metal2 $nr_x2 33.0 $vr2 33.4
stack $vr1 33.0 $vr2 33.4 2 3
# MPBD's gates to VDDH: metal1 up from the top gate strap into the ring's top rail
rect metal1 [expr {$xm(MPBD) - 0.15}] $ygs [expr {$xm(MPBD) + 0.15}] [expr {$nr_y2 - $rw + 0.1}]
# MPB's gates to BYPB: metal1 up, across to x = 24, where BYPB goes down on metal3
rect metal1 [expr {$xm(MPB) - 0.15}] $ygs [expr {$xm(MPB) + 0.15}] 42.8
rect metal1 23.6 42.3 [expr {$xm(MPB) + 0.15}] 42.8
stack 23.7 42.3 24.3 42.8 1 3
rect metal3 23.7 24.17 24.3 42.8
# BYPB at MPI's drain (left strip) and MNI's drain (left strip)
set pD [term MPI D] ; set pS [term MPI S]
set yi [lindex $pD 1]
rect metal1 23.6 [expr {$yi - 0.2}] [lindex $pD 0] [expr {$yi + 0.2}]
stack 23.7 [expr {$yi - 0.2}] 24.3 [expr {$yi + 0.2}] 1 3
set nD [term MNI D] ; set nS [term MNI S] ; set nG [term MNI G]
set yn [lindex $nD 1]
rect metal1 23.6 [expr {$yn - 0.2}] [lindex $nD 0] [expr {$yn + 0.2}]
stack 23.7 [expr {$yn - 0.2}] 24.3 [expr {$yn + 0.2}] 1 3
# MPI's source to the ring's bottom rail (VDDH); MNI's source to the p+ ring's right rail (VSS)
rect metal1 [lindex $pS 0] [expr {$yi - 0.2}] 29.15 [expr {$yi + 0.2}]
rect metal1 28.85 [expr {$nr_y1 + $rw - 0.1}] 29.15 [expr {$yi + 0.2}]
rect metal1 [lindex $nS 0] [expr {$yn - 0.2}] [expr {$pr_x2 - $rw + 0.1}] [expr {$yn + 0.2}]
# a p+ tap under that line beside MNI: the p+ ring is over 20 um from MNI's n+ (LU.b)
rect psd 28.4 [expr {$yn - 0.4}] 29.4 [expr {$yn + 0.4}]
rect psc 28.6 [expr {$yn - 0.2}] 29.2 [expr {$yn + 0.2}]
# BYP: MNI's top gate contact and MPI's bottom gate contact, joined on metal2 across the ring's rail
set pG [term MPI G]
set xg [lindex $nG 0]
set yg1 [lindex $nG 1] ; set yg2 [lindex $pG 1]
rect metal1 [expr {$xg - 0.2}] [expr {$yg1 - 0.08}] [expr {$xg + 0.2}] [expr {$yg1 + 0.8}]
stack [expr {$xg - 0.2}] [expr {$yg1 + 0.4}] [expr {$xg + 0.2}] [expr {$yg1 + 0.8}] 1 2
rect metal1 [expr {$xg - 0.2}] [expr {$yg2 - 0.8}] [expr {$xg + 0.2}] [expr {$yg2 + 0.08}]
stack [expr {$xg - 0.2}] [expr {$yg2 - 0.8}] [expr {$xg + 0.2}] [expr {$yg2 - 0.4}] 1 2
rect metal2 [expr {$xg - 0.2}] [expr {$yg1 + 0.4}] [expr {$xg + 0.2}] [expr {$yg2 - 0.4}]

# --- RB and RBD: the row above the n-well ---------------------------------------------------------
set yr 47.0           ;# bottom of the row
set LB 10.0           ;# segment length: 12 in series make RB (or RBD) = w 1 x l 120
proc bx {k side} {
    # centre x of segment k of RB (side 1) or RBD (side -1), k = 0 at the device's end
    if {$side > 0} { return [expr {31.0 + 2.0 * $k}] }
    return [expr {22.0 - 2.0 * $k}]
}
foreach {name side} {RB 1 RBD -1} {
    for {set k 0} {$k < 12} {incr k} {
        place [expr {[bx $k $side] - 0.5}] $yr
        magic::gencell sg13g2::rppd $name$k w 1 l $LB bar 0 guard 0
    }
}
set bt [lindex [term RB0 R1] 1]
set bb [lindex [term RB0 R2] 1]
foreach side {1 -1} {
    # tops (0,1)(2,3)...(10,11), bottoms (1,2)(3,4)...(9,10): both ends at the bottom
    foreach {i j} {0 1 2 3 4 5 6 7 8 9 10 11} {
        rect metal1 [expr {min([bx $i $side], [bx $j $side])}] [expr {$bt - $hw}] \
                    [expr {max([bx $i $side], [bx $j $side])}] [expr {$bt + $hw}]
    }
    foreach {i j} {1 2 3 4 5 6 7 8 9 10} {
        rect metal1 [expr {min([bx $i $side], [bx $j $side])}] [expr {$bb - $hw}] \
                    [expr {max([bx $i $side], [bx $j $side])}] [expr {$bb + $hw}]
    }
    # both ends' heads up to metal3 (the generated head already carries via1 and metal2)
    foreach k {0 11} {
        set x [bx $k $side]
        stack [expr {$x - 0.13}] [expr {$bb - 0.13}] [expr {$x + 0.13}] [expr {$bb + 0.13}] 2 3
    }
}
set yh1 45.6 ; set yh2 46.0          ;# the metal3 straps' track between the n-well and the row
# the drains (middle strips, via2 at y 39) up on metal3, along the track, up to each resistor's start
foreach {dev side} {MPB 1 MPBD -1} {
    set x0 [bx 0 $side]
    rect metal3 [expr {$xm($dev) - 0.2}] 39.0 [expr {$xm($dev) + 0.2}] $yh2
    rect metal3 [expr {min($xm($dev), $x0) - 0.2}] $yh1 [expr {max($xm($dev), $x0) + 0.2}] $yh2
    rect metal3 [expr {$x0 - 0.2}] $yh1 [expr {$x0 + 0.2}] [expr {$bb + 0.2}]
}
# the ends along the track to the spines: RB to SNS, RBD to REF
foreach {side xa xb} [list 1 [expr {[bx 11 1] - 0.2}] $sr2 -1 $fl1 [expr {[bx 11 -1] + 0.2}]] {
    set x [bx 11 $side]
    rect metal3 [expr {$x - 0.2}] $yh1 [expr {$x + 0.2}] [expr {$bb + 0.2}]
    rect metal3 $xa $yh1 $xb $yh2
}

# --- spines --------------------------------------------------------------------------------------
# (1.2 um wide: as wide as the via stacks' metal on them, so no notches)
rect metal3 [expr {$vl1 - 0.1}] -8.45 [expr {$vl2 + 0.1}] 33.5
rect metal3 [expr {$vr1 - 0.1}] -8.45 [expr {$vr2 + 0.1}] 33.5
rect metal3 [expr {$fl1 - 0.1}] -6.4 [expr {$fl2 + 0.1}] [expr {$yh2 + 0.1}]
rect metal3 [expr {$sr1 - 0.1}] -6.4 [expr {$sr2 + 0.1}] [expr {$yh2 + 0.1}]

# --- decoupling caps: CR (two) on the left, CS (two) on the right, mirror images --------------------
# cap_cmim 32 x 32 as the schematic has it: the kit's rules allow up to 5625 um2 a MIM (MIM.g), Magic's
# generator stops at 30 um unless its wmax and lmax are raised with the size.
set cw 33.2             ;# a cap's metal5 square
set cg 1.0              ;# between the two caps of a column (their TopMetal1 plates 1.64 apart, TM1.b)
set cy0 -14.95
foreach {name x} [list CR1 [expr {-11.5 - $cw}] CS1 64.5] {
    place $x $cy0
    magic::gencell sg13g2::cap_cmim $name w 32 l 32 wmax 32 lmax 32
}
foreach {name x} [list CR2 [expr {-11.5 - $cw}] CS2 64.5] {
    place $x [expr {$cy0 + $cw + $cg}]
    magic::gencell sg13g2::cap_cmim $name w 32 l 32 wmax 32 lmax 32
}
foreach k {0 1} {
    set cy [expr {$cy0 + ($cw + $cg) * $k + $cw / 2.0}]
    # bottom plates (metal5) to the VDDH spines
    rect metal5 -11.6 [expr {$cy - 10}] $vl2 [expr {$cy - 6}]
    stack $vl1 [expr {$cy - 10}] $vl2 [expr {$cy - 6}] 3 5
    rect metal5 $vr1 [expr {$cy - 10}] 64.6 [expr {$cy - 6}]
    stack $vr1 [expr {$cy - 10}] $vr2 [expr {$cy - 6}] 3 5
    # top plates (TopMetal1) to the REF and SNS spines
    rect metal6 -13.0 [expr {$cy + 6}] [expr {$fl2 + 0.5}] [expr {$cy + 9}]
    stack $fl1 [expr {$cy + 6.5}] $fl2 [expr {$cy + 8.5}] 3 6
    rect metal6 [expr {$sr1 - 0.5}] [expr {$cy + 6}] 66.0 [expr {$cy + 9}]
    stack $sr1 [expr {$cy + 6.5}] $sr2 [expr {$cy + 8.5}] 3 6
}

# --- ports, in the schematic's order -------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2 n} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $n
}
pin SNS metal3 $sr1 0 $sr2 1 1
pin REF metal3 $fl1 0 $fl2 1 2
pin BYP metal2 [expr {$xg - 0.2}] 27.0 [expr {$xg + 0.2}] 27.4 3
pin VDDH metal2 20.0 -3.5 22.0 -2.5 4
pin VSS metal1 20.0 $pr_y1 22.0 [expr {$pr_y1 + $rw}] 5

select top cell
puts "rsense bbox [box values]"
writeall force
gds write rsense
quit -noprompt
