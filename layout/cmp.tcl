# cmp: the StrongARM comparator (xschem/cmp.sch), drawn in Magic for IHP SG13G2.
# Run by `make build/gds/cmp.gds` (magic -dnull -noconsole -rcfile <kit magicrc> layout/cmp.tcl, in
# build/layout/cmp/); writes cmp.gds in the current folder.
# Sizes are the schematic's, each with its reason beside the device there; this script only splits
# them into fingers (as said at each place line) and places them, and LVS holds the two views to the
# same sizes.
#
# Floorplan, bottom to top, mirror-symmetric about x = 0 (left half: D1, ON, ONB; right half: D2, OP, OPB):
#   CD1 | CD2        the two 11.5 x 11.5 um cap_cmim side by side; top plates (TopMetal1) to D1/D2
#                    through TopVia1 islands on the axis side, bottom plates (Metal5) to the VSS ring
#   MT               tail, 2/10 um as two 1 um fingers, drain strip on the axis; gate (CLK) at the bottom
#   pair row 1       10 um fingers: dummy A B dummy        A = M1 (INP, drain D1), B = M2 (INN, drain D2)
#   pair row 2       10 um fingers: dummy B A dummy        (a 2 x 2 common centroid, each pair of
#                    fingers sharing the tail strip T; each dummy's gate is tied by a short Metal3
#                    piece to the drain strip it borders, so gate, source and drain are on one net
#                    and LVS drops it; D1 and D2 each have two outer strips, two drain strips and
#                    two dummies, one in each row)
#   latch nmos row   MB4 MB3 MIN1 M3 | M4 MIN2 MQ3 MQ4    (gates up)
#   latch pmos row   MB2 MB1 MIP1 M5 | M6 MIP2 MQ1 MQ2    (gates down; each above the nmos with the
#                    same gate, joined by one straight Metal2 column)
#   reset row        MR3 MR1 | MR2 MR4                    (gates up, to CLK)
# The nmos (and the caps) sit inside one p+ ring to VSS; the pmos inside an n-well with an n+ ring to
# VDDH. Routing: Metal2 vertical stubs from device strips and gate contacts, Metal3 horizontal tracks in
# the channels between rows, Metal4 vertical trunks between channels. Each left-half track has its
# mirror image on the right at the same height; the three crossings the circuit needs (INP/INN between
# the pair rows, D1/D2 above row 2, ON/OP between the rings) are pairs of mirror-image tracks at
# neighbouring heights with like surroundings. Extracted (Magic, c only): D1 17.6 fF and D2 17.8 fF of
# wiring and junction, ON and OP 10.9 fF each; the extracted block decides right at +/-0.5 mV at all
# four corners (a first draft, with the tail's drain and the dummy ties off the axis, did not at fast).
# Ports: INP, CLK on Metal3 at the left edge; INN, OUT on Metal3 at the right edge; VSS on the p+ ring,
# VDDH on the n+ ring (Metal1).

snap internal
load cmp

# ---- drawing helpers (um) ----
proc f {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
# wires 0.3 um wide, ends extended by half a width so that they cover the vias at their ends
proc hw {layer x1 x2 y {w 0.3}} {
    set h [expr {$w/2.0}]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1-$h}] [expr {$y-$h}] [expr {$x2+$h}] [expr {$y+$h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w/2.0}]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x-$h}] [expr {$y1-$h}] [expr {$x+$h}] [expr {$y2+$h}]
}
# via n joins metal n and metal n+1: 0.3 um pads on both, the cut drawn 0.2 um (Magic's via size)
proc via {n x y} {
    set lo metal$n
    set hi metal[expr {$n+1}]
    rect $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# from metal 'from' down to metal 'to' at (x, y), each via 0.6 um further along (dx, dy), never stacked
proc stack {x y from to dx dy} {
    for {set n [expr {$from-1}]} {$n >= $to} {incr n -1} {
        via $n $x $y
        if {$n > $to} {
            set x2 [expr {$x+$dx}]
            set y2 [expr {$y+$dy}]
            if {$dx != 0} { hw metal$n $x $x2 $y } else { vw metal$n $x $y $y2 }
            set x $x2
            set y $y2
        }
    }
}

# ---- devices ----
# place a kit device so that the centre of its diffusion is at (cx, cy) (every device's outline is
# symmetric left to right); remember its finger width
proc place {name type cx cy w args} {
    global W
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w {*}$args
    if {[lindex $args [expr {[lsearch $args nf]+1}]] > 1} {
        findlabel $name/D0
    } else {
        findlabel $name/D
    }
    set y0 [lindex [box values] 1]
    select cell $name
    set bb [box values]
    set x0 [expr {([lindex $bb 0]+[lindex $bb 2])/2.0}]
    move to [f [expr {[lindex $bb 0]+$cx-$x0}]] [f [expr {[lindex $bb 1]+$cy-$y0}]]
    select clear
    set W($name) $w
}
# a terminal label's position {x y}; the last strip of a multi-finger device has no label
proc pin {name lab} {
    if {$lab eq "D4"} {
        set a [pin $name D2]
        set b [pin $name S3]
        return [list [expr {2*[lindex $b 0]-[lindex $a 0]}] [lindex $a 1]]
    }
    if {$lab eq "S2"} {
        set a [pin $name D0]
        set b [pin $name S1]
        return [list [expr {2*[lindex $b 0]-[lindex $a 0]}] [lindex $a 1]]
    }
    findlabel $name/$lab
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}
# Metal2 stub from a diffusion strip's end (the side away from the gate contacts) to a track at y,
# with a via2 onto the track
proc sstub {name lab y} {
    global W
    lassign [pin $name $lab] x yc
    set e [expr {$W($name)/2.0 - 0.13}]
    if {$y > $yc} { set y0 [expr {$yc+$e}] } else { set y0 [expr {$yc-$e}] }
    vw metal2 $x $y0 $y
    via 2 $x $y
}
# Metal2 stub from a gate contact (its end at the contact's centre, clear of the strips' ends) to a track at y, dx off the contact's centre
proc gstub {name lab y {dx 0}} {
    lassign [pin $name $lab] x yp
    set x [expr {$x+$dx}]
    if {$y > $yp} { set yp [expr {$yp+0.15}] } else { set yp [expr {$yp-0.15}] }
    vw metal2 $x $yp $y
    via 2 $x $y
}
# a dummy's gate to the diffusion strip beside it: via2 on the gate contact, Metal3 over to the strip
# and along it by 0.8 um, via2 onto the strip
proc tie {name g strip} {
    lassign [pin $name $g] xg yg
    lassign [pin $name $strip] xs ys
    if {$yg > $ys} { set y2 [expr {$yg-0.8}] } else { set y2 [expr {$yg+0.8}] }
    via 2 $xg $yg
    hw metal3 $xg $xs $yg
    vw metal3 $xs $yg $y2
    via 2 $xs $y2
}
# Metal2 column joining the gate contacts of an nmos and the pmos above it
proc column {n p} {
    lassign [pin $n G] x y1
    lassign [pin $p G] x2 y2
    vw metal2 $x [expr {$y1+0.15}] [expr {$y2-0.15}]
}

set hvn sg13_hv_nmos
set hvp sg13_hv_pmos
set nb  {guard 0 topc 0 botc 1}
set nt  {guard 0 topc 1 botc 0}

# tail: 2 um wide, 10 um long, drawn as two 1 um fingers (LVS merges them) so that its drain, the
# middle strip, sits on the axis under the pair's tail strips and both outer strips go to VSS
place MT $hvn 0 12.92 1 l 10 nf 2 {*}$nb
# input pair, two rows of four 10 um fingers (dummy, A/B, B/A, dummy)
place PR1 $hvn 0 20.5 10 l 1.2 nf 4 {*}$nt
place PR2 $hvn 0 34.72 10 l 1.2 nf 4 {*}$nb
# latch and logic nmos: diffusions start at y = 44.8, gates up
place M3   $hvn -3 45.8 2 l 2 nf 1 {*}$nt
place M4   $hvn  3 45.8 2 l 2 nf 1 {*}$nt
place MIN1 $hvn -6 46.8 4 l 0.45 nf 1 {*}$nt
place MIN2 $hvn  6 46.8 4 l 0.45 nf 1 {*}$nt
place MB3  $hvn -8 45.3 1 l 0.45 nf 1 {*}$nt
place MQ3  $hvn  8 45.3 1 l 0.45 nf 1 {*}$nt
place MB4  $hvn -10 45.3 1 l 0.45 nf 1 {*}$nt
place MQ4  $hvn  10 45.3 1 l 0.45 nf 1 {*}$nt
# latch and logic pmos: diffusions start at y = 53.42, gates down
place M5   $hvp -3 54.42 2 l 2 nf 1 {*}$nb
place M6   $hvp  3 54.42 2 l 2 nf 1 {*}$nb
place MIP1 $hvp -6 53.67 0.5 l 1 nf 1 {*}$nb
place MIP2 $hvp  6 53.67 0.5 l 1 nf 1 {*}$nb
place MB1  $hvp -8 54.42 2 l 0.5 nf 1 {*}$nb
place MQ1  $hvp  8 54.42 2 l 0.5 nf 1 {*}$nb
place MB2  $hvp -10 54.42 2 l 0.5 nf 1 {*}$nb
place MQ2  $hvp  10 54.42 2 l 0.5 nf 1 {*}$nb
# reset switches: diffusions start at y = 59.4, gates up
place MR1  $hvp -3 60.4 2 l 0.5 nf 1 {*}$nt
place MR2  $hvp  3 60.4 2 l 0.5 nf 1 {*}$nt
place MR3  $hvp -7 60.4 2 l 0.5 nf 1 {*}$nt
place MR4  $hvp  7 60.4 2 l 0.5 nf 1 {*}$nt
# integration caps, centred at (-7.5, 0) and (7.5, 0): Metal5 plates 12.7 um square
box [f -13.85] [f -6.35] [f -13.85] [f -6.35]
magic::gencell sg13g2::cap_cmim CD1 w 11.5 l 11.5
box [f 1.15] [f -6.35] [f 1.15] [f -6.35]
magic::gencell sg13g2::cap_cmim CD2 w 11.5 l 11.5

# ---- trunks (Metal4, vertical) ----
set xT 0.6 ;# two tail trunks at -xT and xT, pair row 1 to pair row 2
set xON -0.9 ; set xOP 0.9
set xD1 -2.8 ; set xD2 2.8
set xONB -4.6 ; set xOPB 4.6
set xQB -9.0 ; set xOUT 9.0
set xCK 11.5
set xE 15.8   ;# block edge
set xRP 14.9  ;# centre of the p+ ring's sides
set xRN 11.6  ;# centre of the n+ ring's sides

# ---- caps: top plates to D1/D2, bottom plates to VSS ----
foreach s {-1 1} xd [list $xD1 $xD2] {
    # TopMetal1 tab from the top plate to a TopVia1 on a Metal5 island above the plate
    rect metal6 [expr {$xd-0.82}] 4.5 [expr {$xd+0.82}] 8.7
    rect metal5 [expr {$xd-0.5}] 7.55 [expr {$xd+0.5}] 9.55
    rect via5 [expr {$xd-0.31}] 7.74 [expr {$xd+0.31}] 8.36
    via 4 $xd 9.05
    # bottom plate: Metal5 tab out to the ring, down to Metal1
    rect metal5 [expr {$s*13.8}] -0.5 [expr {$s*($xRP+0.3)}] 0.5
    stack [expr {$s*$xRP}] 0 5 1 0 -0.6
}

# ---- channel 0: CLK ----
set y 10.4
gstub MT G0 $y
gstub MT G1 $y
hw metal3 -$xE $xCK $y
via 3 -$xCK $y
via 3 $xCK $y

# ---- channel 1: MT strips up, pair row 1 strips down ----
set ya 14.1 ; set yb 14.7
sstub MT D0 $ya ; sstub MT S2 $ya  ;# outer strips: VSS, out to the ring
hw metal3 -$xRP -10.38 $ya ; stack -$xRP $ya 3 1 0 -0.6
hw metal3 10.38 $xRP $ya ; stack $xRP $ya 3 1 0 -0.6
sstub MT S1 $ya ; sstub PR1 D2 $ya ;# middle strips: T, straight up; two T trunks either side
hw metal3 -$xT $xT $ya
via 3 -$xT $ya ; via 3 $xT $ya
sstub PR1 D0 $yb ; sstub PR1 S1 $yb ;# D1
sstub PR1 S3 $yb ; sstub PR1 D4 $yb ;# D2
hw metal3 -3.16 -1.58 $yb
hw metal3 1.58 3.16 $yb
via 3 $xD1 $yb
via 3 $xD2 $yb

# ---- channel 2: the pair's gates ----
set c1 27.3 ; set c2 27.9
# dummies to the strips they border: row 1 left D1, right D2; row 2 left D2, right D1
tie PR1 G0 D0 ; tie PR1 G3 D4 ; tie PR2 G0 D0 ; tie PR2 G3 D4
# INP: row 1 finger 1, row 2 finger 2; INN: row 1 finger 2, row 2 finger 1. Both tracks run the full
# width, so that each passes over one D1 and one D2 dummy contact
gstub PR1 G1 $c1 -0.3
gstub PR2 G2 $c1 -0.3
hw metal3 -$xE $xE $c1
gstub PR1 G2 $c2 0.3
gstub PR2 G1 $c2 0.3
hw metal3 -$xE $xE $c2

# ---- channel 3: pair row 2 strips up, latch nmos strips down ----
set e0 40.4 ; set e1 41.0 ; set e2 41.6 ; set e3 42.2 ; set e4 42.8 ; set e5 43.4 ; set e6 44.0
# T: row 2's middle strip reaches the two T trunks through a Metal3 piece across the row's middle,
# away from the D1 and D2 tracks
lassign [pin PR2 D2] x yT
via 2 0 $yT ; hw metal3 -$xT $xT $yT ; via 3 -$xT $yT ; via 3 $xT $yT
sstub PR2 S3 $e1 ; sstub PR2 D4 $e1 ; hw metal3 $xD1 3.16 $e1 ; via 3 $xD1 $e1   ;# D1
sstub PR2 D0 $e2 ; sstub PR2 S1 $e2 ; hw metal3 -3.16 $xD2 $e2 ; via 3 $xD2 $e2  ;# D2
vw metal4 -$xT $ya $yT ; vw metal4 $xT $ya $yT
# M3 source D1 (outer strip), drain ON (inner); M4 mirrored
sstub M3 D $e3 ; hw metal3 -4.19 $xD1 $e3 ; via 3 $xD1 $e3
sstub M4 S $e3 ; hw metal3 $xD2 4.19 $e3 ; via 3 $xD2 $e3
sstub M3 S $e4 ; hw metal3 -1.81 $xON $e4 ; via 3 $xON $e4
sstub M4 D $e4 ; hw metal3 $xOP 1.81 $e4 ; via 3 $xOP $e4
# VSS: outer strips of MIN, MB3/MB4, MQ3/MQ4, out to the ring
foreach {n l} {MIN1 D MB3 D MB4 D} { sstub $n $l $e5 }
foreach {n l} {MIN2 S MQ3 S MQ4 S} { sstub $n $l $e5 }
hw metal3 -$xRP -6.415 $e5 ; stack -$xRP $e5 3 1 0 -0.6
hw metal3 6.415 $xRP $e5 ; stack $xRP $e5 3 1 0 -0.6
# ONB, OPB (buffer nmos drains); QB (MB3, MB4 drains); OUT (MQ3, MQ4 drains)
sstub MIN1 S $e6 ; hw metal3 -5.585 $xONB $e6 ; via 3 $xONB $e6
sstub MIN2 D $e6 ; hw metal3 $xOPB 5.585 $e6 ; via 3 $xOPB $e6
sstub MB3 S $e6 ; sstub MB4 S $e6 ; hw metal3 -9.585 -7.585 $e6 ; via 3 $xQB $e6
sstub MQ3 D $e6 ; sstub MQ4 D $e6 ; hw metal3 7.585 9.585 $e6 ; via 3 $xOUT $e6

# ---- middle channel: gate columns nmos to pmos, cross connections ----
column M3 M5 ; column M4 M6 ; column MIN1 MIP1 ; column MIN2 MIP2
column MB3 MB1 ; column MQ3 MQ1 ; column MB4 MB2 ; column MQ4 MQ2
set m0 49.8 ; set m1 50.4 ; set m2 51.0 ; set m3 51.6 ; set m4 52.2
# ONB to MB3/MB1, OPB to MQ3/MQ1
hw metal3 -8 $xONB $m0 ; via 2 -8 $m0 ; via 3 $xONB $m0
hw metal3 $xOPB 8 $m0 ; via 2 8 $m0 ; via 3 $xOPB $m0
# OUT to MB4/MB2 and out to the right edge
hw metal3 -10 $xE $m1 ; via 2 -10 $m1 ; via 3 $xOUT $m1
# ON to M4/M6 and MIN1/MIP1; OP to M3/M5 and MIN2/MIP2: the crossing pair between the rings, each
# with a static net on its other side
hw metal3 -6 3 $m2 ; via 2 -6 $m2 ; via 2 3 $m2 ; via 3 $xON $m2
hw metal3 -3 6 $m3 ; via 2 -3 $m3 ; via 2 6 $m3 ; via 3 $xOP $m3
# QB to MQ4/MQ2
hw metal3 $xQB 10 $m4 ; via 2 10 $m4 ; via 3 $xQB $m4

# ---- channel between the pmos rows ----
set g0 56.2 ; set g1 56.8 ; set g2 57.4 ; set g3 58.0 ; set g4 58.6
# NB (MB1-MB2), NQ (MQ1-MQ2)
sstub MB1 S $g0 ; sstub MB2 S $g0 ; hw metal3 -9.56 -7.56 $g0
sstub MQ1 D $g0 ; sstub MQ2 D $g0 ; hw metal3 7.56 9.56 $g0
# ONB, OPB (buffer pmos drains); QB (MB2 drain), OUT (MQ2 drain)
sstub MIP1 S $g1 ; hw metal3 -5.31 $xONB $g1 ; via 3 $xONB $g1
sstub MIP2 D $g1 ; hw metal3 $xOPB 5.31 $g1 ; via 3 $xOPB $g1
sstub MB2 D $g1 ; hw metal3 -10.44 $xQB $g1 ; via 3 $xQB $g1
sstub MQ2 S $g1 ; hw metal3 $xOUT 10.44 $g1 ; via 3 $xOUT $g1
# ON: M5 and MR1 drains; OP: M6 and MR2
sstub M5 S $g2 ; sstub MR1 S $g2 ; hw metal3 -2.56 $xON $g2 ; via 3 $xON $g2
sstub M6 D $g2 ; sstub MR2 D $g2 ; hw metal3 $xOP 2.56 $g2 ; via 3 $xOP $g2
# VDDH: every pmos source, out to the n+ ring
foreach {n l} {M5 D MIP1 D MB1 D MR1 D MR3 D M6 S MIP2 S MQ1 S MR2 S MR4 S} { sstub $n $l $g3 }
hw metal3 -$xRN $xRN $g3
stack -$xRN $g3 3 1 0 -0.6
stack $xRN $g3 3 1 0 -0.6
# D1, D2: MR3, MR4 drains
sstub MR3 S $g4 ; hw metal3 -6.56 $xD1 $g4 ; via 3 $xD1 $g4
sstub MR4 D $g4 ; hw metal3 $xD2 6.56 $g4 ; via 3 $xD2 $g4

# ---- top channel: CLK to the reset switches ----
set yc 62.4
foreach n {MR1 MR2 MR3 MR4} { gstub $n G $yc }
hw metal3 -$xCK $xCK $yc
via 3 -$xCK $yc
via 3 $xCK $yc

# ---- trunks ----
vw metal4 $xD1 9.05 $g4 ; vw metal4 $xD2 9.05 $g4
vw metal4 $xON $e4 $g2 ; vw metal4 $xOP $e4 $g2
vw metal4 $xONB $e6 $g1 ; vw metal4 $xOPB $e6 $g1
vw metal4 $xQB $e6 $g1 ; vw metal4 $xOUT $e6 $g1
vw metal4 -$xCK 10.4 $yc ; vw metal4 $xCK 10.4 $yc

# ---- guard rings ----
# p+ ring (thick-oxide substrate tap) to VSS around the nmos and the caps: sides 0.6 um wide
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.6}]  $x1 [expr {$y2-0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.6}] $y2  [expr {$x2-0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y1+0.45}] \
                            [expr {$x1+0.15}] [expr {$y2-0.45}] [expr {$x2-0.15}] [expr {$y2-0.15}] \
                            [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x1+0.45}] [expr {$y2-0.15}] \
                            [expr {$x2-0.45}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]] {
        rect $cont $a $b $c $d
    }
}
ring hvpsd hvpsc -15.2 -7.6 15.2 50.6
# n-well over the pmos, with an n+ ring to VDDH
rect nwell -12.6 51.3 12.6 64.5
ring hvnsd hvnsc -11.9 52.0 11.9 63.8

# ---- ports, in the schematic's order ----
proc portlabel {name layer x y n} {
    box [f $x] [f $y] [f $x] [f $y]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $n
}
portlabel INP metal3 [expr {-$xE+0.1}] $c1 1
portlabel INN metal3 [expr {$xE-0.1}] $c2 2
portlabel CLK metal3 [expr {-$xE+0.1}] 10.4 3
portlabel OUT metal3 [expr {$xE-0.1}] $m1 4
portlabel VDDH metal1 -$xRN 60.0 5
portlabel VSS metal1 -$xRP 20.0 6

select top cell
writeall force
gds write cmp
quit -noprompt
