# fa: the force amplifier (xschem/fa.sch) drawn in Magic on IHP SG13G2.
# Run by `make build/gds/fa.gds` (magic -dnull -noconsole -rcfile <kit magicrc>) in build/layout/fa/;
# writes fa.gds there, to which layout/extblock.py adds the rppd EXTBlock layer.
# Sizes are the schematic's, each with its reason beside the device there; this script only splits
# them into fingers and segments (as said at each place line) and places them, and LVS holds the two
# views to the same sizes.
#
# Floorplan (x right, y up, um; the devices are the kit's gencells, each in its own guard ring):
#   row 1 (y 0-11):   MIN, the input pair M1/M2 in one 14-finger row (w 10u, l 3u a finger):
#                     D ABBA ABBA ABBA D, A = M1 (gate INN), B = M2 (gate VREF), common source
#                     ITAIL; the end dummies have gate, source and drain on C1. MSD beside it.
#   row 2 (y 16-27):  the cascodes M1C/M2C as A BB A in three islands, the end dummies on C1;
#                     MFN and MFD.
#   row 3 (y 33-44):  the mirror M3/M4 in one 6-finger row (w 10u, l 6u a finger): D ABBA D,
#                     A = M3, B = M4, dummies and all gates on A; the pass device MP (4 fingers);
#                     MPO, MFP. PMOS rings tied to the VDDH rail (metal1) above the row.
#   right:            the VREF divider: 14 straight rppd segments of 1u x 48u side by side, the
#                     end ones dummies on VSS, the 12 others joined in series by metal1 at their
#                     ends: R1 = 4 units, R2 = 2, R3 = 6 (VREF = VDDH/2 from the ratio); RZ as
#                     four straight 1u x 47.5u segments in series; the Miller cap CC (30u x 30u).
# NMOS rings and resistor rings are p+ substrate rings on VSS (metal1 rail below row 1, plates
# between rows 1 and 2). Routing: the devices' metal2 strips, metal3 buses across them through
# via2, metal4 between rows through via3, metal3 tracks in the channels; CC's bottom plate (X) on
# metal5, its top plate (Z) on TopMetal1.

snap internal
load fa

proc f {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
  box [f $x1] [f $y1] [f $x2] [f $y2]
  paint $layer
}
# a device from the kit's generator, its fixed box's lower left at (x, y)
proc place {name dev x y args} {
  box [f $x] [f $y] [f $x] [f $y]
  eval magic::gencell sg13g2::$dev $name $args
  select clear
}
# the position (um) of a child's terminal label; fails loudly if it is missing
proc P {inst term} {
  box -999um -999um -999um -999um
  findlabel $inst/$term
  set b [box values]
  if {[lindex $b 0] < -900} { error "no label $inst/$term" }
  return [list [lindex $b 0] [lindex $b 1]]
}
proc PX {inst term} { return [lindex [P $inst $term] 0] }
proc PY {inst term} { return [lindex [P $inst $term] 1] }
# x of diffusion strip k of a multi-finger device (the generator labels all but the last strip)
proc PS {inst k} {
  set x0 [PX $inst D0]
  return [expr {$x0 + $k*([PX $inst S1] - $x0)}]
}

# via2 on a vertical metal2 strip (0.2 um wide): one column of cuts, metal3 pad around
proc v2v {x y {h 0.6}} {
  R via2 [expr {$x-0.1}] [expr {$y-$h/2}] [expr {$x+0.1}] [expr {$y+$h/2}]
  R m3 [expr {$x-0.2}] [expr {$y-$h/2-0.1}] [expr {$x+0.2}] [expr {$y+$h/2+0.1}]
}
# via2 on a horizontal metal2 gate stub (0.29 um tall)
proc v2h {x y {w 0.2}} {
  R via2 [expr {$x-$w/2}] [expr {$y-0.1}] [expr {$x+$w/2}] [expr {$y+0.1}]
  R m3 [expr {$x-$w/2-0.1}] [expr {$y-0.2}] [expr {$x+$w/2+0.1}] [expr {$y+0.2}]
}
# via2 with metal2 and metal3 pads, for a metal2 wire drawn here
proc v2 {x y} {
  R m2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R via2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc v1 {x y} {
  R m1 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R m2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R via1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc v3 {x y} {
  R m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  R m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  R via3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc v4 {x y} {
  R m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  R m5 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  R via4 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
# TopVia1: 0.62 um area (one 0.42 um cut, 0.1 um of metal5 around it), TopMetal1 pad 1.8 um
proc v5 {x y} {
  R m5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
  R m6 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
  R via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}
# a gate stub of a short gate is under metal2's minimum area: lengthen it away from the device
# (dir 1 up, -1 down); its metal2 is l - 0.22 um wide and 0.29 um tall
proc stubx {x y l dir} {
  set hw [expr {($l-0.22)/2}]
  if {$dir > 0} {
    R m2 [expr {$x-$hw}] [expr {$y-0.145}] [expr {$x+$hw}] [expr {$y+0.5}]
  } else {
    R m2 [expr {$x-$hw}] [expr {$y-0.5}] [expr {$x+$hw}] [expr {$y+0.145}]
  }
}
# a source strip to its own guard ring: metal2 out to the right past the ring, via1, metal1 back
# onto the ring's side (ring side at xr)
proc s2ring {x y xr} {
  H m2 $y $x [expr {$xr+0.85}] 0.3
  v1 [expr {$xr+0.6}] $y
  H m1 $y [expr {$xr-0.08}] [expr {$xr+0.85}] 0.5
}
# wires: horizontal (y centre, x from..to) and vertical (x centre, y from..to), width w
proc H {layer y x1 x2 {w 0.6}} {
  if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
  R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]
}
proc V {layer x y1 y2 {w 0.6}} {
  if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
  R $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
}
# a label on a shape painted here; port index n, or none for a plain label
proc lab {name layer x y {n 0}} {
  R $layer [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  label $name FreeSans 0.1 0 0 0 c $layer
  if {$n > 0} { port make $n }
}

# ---------------------------------------------------------------- devices
# input pair: fingers G0..G13 on strips D0/S1/.../D14 (3.38 um pitch)
place MIN sg13_hv_nmos 0 0 w 10 l 3 nf 14 guard 1
place MSD sg13_hv_nmos 52 0 w 10 l 0.45 nf 1 guard 1
# cascodes: CA1 = dummy + M1C finger, CB = the two M2C fingers, CA2 = M1C finger + dummy
place CA1 sg13_hv_nmos 14 16 w 10 l 1 nf 2 guard 1
place CB  sg13_hv_nmos 20 16 w 10 l 1 nf 2 guard 1
place CA2 sg13_hv_nmos 26 16 w 10 l 1 nf 2 guard 1
place MFN sg13_hv_nmos 50 16 w 0.5 l 0.6 nf 1 guard 1
place MFD sg13_hv_nmos 58 16 w 1 l 0.6 nf 1 guard 1
# mirror: 6 fingers D ABBA D; pass device 4 fingers
place MM  sg13_hv_pmos 0 33 w 10 l 6 nf 6 guard 1
place MP  sg13_hv_pmos 43 33 w 10 l 0.5 nf 4 guard 1
place MPO sg13_hv_pmos 50.5 42.0 w 1 l 0.5 nf 1 guard 1
place MFP sg13_hv_pmos 55 42.0 w 1 l 0.5 nf 1 guard 1
# divider: 14 segments of 1u x 48u (0 and 13 dummies); RZ: 4 segments of 1u x 47.5u
place RD rppd 66 0 w 1 l 48 nx 14 bar 0 guard 1
place RZ rppd 90 0 w 1 l 47.5 nx 4 bar 0 guard 1
place CC cap_cmim 98 0 w 30 l 30

# ---------------------------------------------------------------- row 1: input pair
set yc [PY MIN D0]
set ytop [PY MIN G0]
set ybot [expr {2*$yc - $ytop}]
set yT  [expr {$yc - 3.0}]
set yC1 $yc
set yC2 [expr {$yc + 3.2}]
foreach k {0 1 5 9 13 14} { v2v [PS MIN $k] $yC1 }
foreach k {2 4 6 8 10 12} { v2v [PX MIN D$k] $yT }
foreach k {3 7 11} { v2v [PX MIN S$k] $yC2 }
H m3 $yT  -3 [expr {[PX MIN D12]+0.2}] 0.8
H m3 $yC1 [expr {[PX MIN D0]-0.2}] [expr {[PS MIN 14]+0.2}] 0.8
H m3 $yC2 [expr {[PX MIN S3]-0.2}] [expr {[PX MIN S11]+0.2}] 0.8
# gates: A (M1, INN) by the top stubs, B (M2, VREF) by the bottom stubs
foreach k {1 4 5 8 9 12} { v2h [PX MIN G$k] $ytop 1.8 }
foreach k {2 3 6 7 10 11} { v2h [PX MIN G$k] $ybot 1.8 }
H m3 $ytop -3 [expr {[PX MIN G12]+1.0}] 0.4
H m3 $ybot [expr {[PX MIN G2]-1.0}] 46.4 0.4
# end dummies: gate stub joined to the outer strip (C1) in metal1 at the top
set s0 [PX MIN D0]
set s14 [PS MIN 14]
R m1 [expr {$s0-0.15}] [expr {$yc+4.9}] [expr {$s0+0.6}] [expr {$ytop+0.105}]
R m1 [expr {$s14-0.6}] [expr {$yc+4.9}] [expr {$s14+0.15}] [expr {$ytop+0.105}]
lab INN m3 -2.7 $ytop 1
lab ITAIL m3 -2.7 $yT 5

# ---------------------------------------------------------------- row 2: cascodes
set yc2 [PY CA1 D0]
set ytop2 [PY CA1 G0]
set y2C1 [expr {$yc2 - 3.6}]
set y2C2 [expr {$yc2 - 1.8}]
set y2A  [expr {$yc2 + 1.8}]
set y2X  [expr {$yc2 + 3.6}]
foreach {i k} {CA1 0 CA1 1 CA2 1 CA2 2} { v2v [PS $i $k] $y2C1 }
foreach {i k} {CB 0 CB 2} { v2v [PS $i $k] $y2C2 }
foreach {i k} {CA1 2 CA2 0} { v2v [PS $i $k] $y2A }
v2v [PX CB S1] $y2X
H m3 $y2C1 [expr {[PX CA1 D0]-0.2}] [expr {[PS CA2 2]+0.2}]
H m3 $y2C2 [expr {[PX CB D0]-0.2}] 24.9
H m3 $y2A  [expr {[PS CA1 2]-0.2}] [expr {[PX CA2 D0]+0.2}]
H m3 $y2X  [expr {[PX CB S1]-0.2}] 24.9
foreach {i t} {CA1 G1 CB G0 CB G1 CA2 G0} { v2h [PX $i $t] $ytop2 0.5 }
H m3 $ytop2 [expr {[PX CA1 G1]-0.4}] 29.3 0.4
# dummies (CA1 G0, CA2 G1) joined to their outer strips (C1)
set a [PX CA1 D0]
R m1 [expr {$a-0.15}] [expr {$yc2+4.9}] [expr {$a+0.5}] [expr {$ytop2+0.105}]
set a [PS CA2 2]
R m1 [expr {$a-0.5}] [expr {$yc2+4.9}] [expr {$a+0.15}] [expr {$ytop2+0.105}]
# C1, C2 from row 1; A and X on to row 3
set xa 18.6
set xb 24.6
v3 $xa $yC1 ; v3 $xa $y2C1 ; V m4 $xa $yC1 $y2C1
v3 $xb $yC2 ; v3 $xb $y2C2 ; V m4 $xb $yC2 $y2C2

# ---------------------------------------------------------------- row 3: mirror and pass device
set yc3 [PY MM D0]
set ytop3 [PY MM G0]
set y3X  [expr {$yc3 - 3.0}]
set y3V  [expr {$yc3}]
set y3A  [expr {$yc3 + 3.0}]
# strips: D0 S1 = A (dummy, M3), D2 = VDDH, S3 = X, D4 = VDDH, S5 D6 = A (M3, dummy)
foreach k {0 1 5 6} { v2v [PS MM $k] $y3A }
foreach t {D2 D4} { v2v [PX MM $t] $y3V }
v2v [PX MM S3] $y3X
H m3 $y3A [expr {[PX MM D0]-0.2}] [expr {[PS MM 6]+0.2}]
H m3 $y3V [expr {[PX MM D2]-0.2}] [expr {[PX MM D4]+0.2}]
# all six gates on A: one via2 on each top stub to the A gate bus
foreach k {0 1 2 3 4 5} { v2h [PX MM G$k] $ytop3 3.0 }
H m3 $ytop3 [expr {[PX MM D0]-0.2}] [expr {[PS MM 6]+0.2}] 0.4
V m3 [PX MM D0] $y3A $ytop3 0.4
# A and X from row 2
v3 $xa $y2A ; v3 $xa $y3A ; V m4 $xa $y2A $y3A
v3 $xb $y2X ; v3 $xb $y3X ; V m4 $xb $y2X $y3X
# pass device: D0 D2 D4 = OUT, S1 S3 = SNS, gates (X) each by a via2 on its top stub
set yO [expr {$yc3 - 1.6}]
set yS [expr {$yc3 + 1.6}]
foreach k {0 2 4} { v2v [PS MP $k] $yO }
foreach t {S1 S3} { v2v [PX MP $t] $yS }
H m3 $yO [expr {[PX MP D0]-0.2}] 47.9
H m3 $yS [expr {[PX MP S1]-0.2}] 48.6
lab SNS m3 48.3 $yS 3
set ybot3 [expr {2*$yc3 - $ytop3}]
foreach k {0 1 2 3} {
  set gx [PX MP G$k]
  v2h $gx $ytop3 0.2
  stubx $gx $ytop3 0.5 1
  stubx $gx $ybot3 0.5 -1
}
# X: mirror output bus to the pass gate, MPO's drain and on to CC
set xx 42.2
H m3 $y3X [expr {[PX MM S3]-0.2}] [expr {$xx+0.3}]
v3 $xx $y3X ; v3 $xx $ytop3 ; v3 $xx 30.7 ; V m4 $xx 30.7 $ytop3
H m3 $ytop3 [expr {$xx-0.3}] 49.9 0.4
# MPO: D (X) escapes left in metal2; below, G (FEN) from its bottom stub down in metal2 and
# S (VDDH) to its ring
set dy [PY MPO D]
H m2 $dy 49.45 [PX MPO D] 0.3
v2 49.7 $dy
V m3 49.7 $dy $ytop3 0.5
# MFP: D (FENB) escapes left in metal2; G (FEN) and S as MPO's
H m2 [PY MFP D] 53.75 [PX MFP D] 0.3
v2 54.0 [PY MFP D]
set yfen 41.0
foreach {i xr} {MPO 52.4 MFP 56.9} {
  set gx [PX $i G]
  set gb [expr {2*[PY $i D] - [PY $i G]}]
  V m2 $gx [expr {$yfen-0.25}] $gb 0.3
  v2 $gx $yfen
  stubx $gx [PY $i G] 0.5 1
  s2ring [PX $i S] [PY $i S] $xr
}
H m3 $yfen [PX MPO G] [PX MFP G] 0.5

# ---------------------------------------------------------------- FEN, FENB, OUT, DV, VSS ties
set xfen 53.0
set xfnb 54.0
# MSD: G (FEN) at its top stub, D (DV), S to the ring
v2h [PX MSD G] [PY MSD G] 0.2
stubx [PX MSD G] [PY MSD G] 0.45 1
stubx [PX MSD G] [expr {2*[PY MSD D] - [PY MSD G]}] 0.45 -1
v3 $xfen [PY MSD G]
H m3 [PY MSD G] [PX MSD G] $xfen 0.4
V m4 $xfen [PY MSD G] $yfen
v3 $xfen $yfen
lab FEN m4 $xfen 25.0 6
# MFN: G (FEN), D (FENB) escapes left, S to the ring
v2h [PX MFN G] [PY MFN G] 0.2
stubx [PX MFN G] [PY MFN G] 0.6 1
stubx [PX MFN G] [expr {2*[PY MFN D] - [PY MFN G]}] 0.6 -1
H m3 [PY MFN G] [PX MFN G] $xfen 0.4
v3 $xfen [PY MFN G]
H m2 [PY MFN D] 48.75 [PX MFN D] 0.3
v2 49.0 [PY MFN D]
V m3 49.0 15.0 [PY MFN D] 0.4
H m3 15.0 49.0 $xfnb 0.5
v3 $xfnb 15.0
v3 $xfnb [PY MFP D]
V m4 $xfnb 15.0 [PY MFP D]
# MFD: G (FENB) escapes up in metal2, D (OUT) straight up in metal4, S to the ring
V m2 [PX MFD G] [PY MFD G] 19.25 0.3
stubx [PX MFD G] [expr {2*[PY MFD D] - [PY MFD G]}] 0.6 -1
v2 [PX MFD G] 19.0
H m3 19.0 $xfnb [PX MFD G] 0.5
v3 $xfnb 19.0
set xo [PX MFD D]
v2v $xo [PY MFD D] 0.6
v3 $xo [PY MFD D]
# sources of the small NMOS to their rings
foreach {i xr} {MSD 53.85 MFN 52.0 MFD 60.0} { s2ring [PX $i S] [PY $i S] $xr }
# OUT: pass device drains, MFD's drain, RZ's end, on a metal3 track above row 3
set yout 47.0
v3 47.6 $yO ; V m4 47.6 $yO $yout ; v3 47.6 $yout
V m4 $xo [PY MFD D] $yout ; v3 $xo $yout

# ---------------------------------------------------------------- divider
# bottom heads R2_i at y ~0.7, top heads R1_i at ~49.3; series: VDDH at seg 1 bottom, then
# 1-2 top, 2-3 bottom, 3-4 top, VCN = 4-5 bottom, 5-6 top, VREF = 6-7 bottom, 7-8 top, 8-9
# bottom, 9-10 top, 10-11 bottom, 11-12 top, DV at seg 12 bottom
set hb [PY RD R2_1]
set ht [PY RD R1_1]
foreach {i j} {2 3 4 5 6 7 8 9 10 11} {
  R m1 [expr {[PX RD R2_$i]-0.3}] [expr {$hb-0.14}] [expr {[PX RD R2_$j]+0.3}] [expr {$hb+0.14}]
}
foreach {i j} {1 2 3 4 5 6 7 8 9 10 11 12} {
  R m1 [expr {[PX RD R1_$i]-0.3}] [expr {$ht-0.14}] [expr {[PX RD R1_$j]+0.3}] [expr {$ht+0.14}]
}
# dummies: both heads to the ring (VSS) in metal1
set ring_b [PY RD B]
foreach i {0 13} {
  set x [PX RD R2_$i]
  R m1 [expr {$x-0.3}] [expr {$ring_b}] [expr {$x+0.3}] $hb
  R m1 [expr {$x-0.3}] $ht [expr {$x+0.3}] [expr {$ht + ($hb - $ring_b)}]
}
# taps: via2 on the bottom heads
set xvd [PX RD R2_1]
set xvc [PX RD R2_4]
set xvr [PX RD R2_7]
set xdv [PX RD R2_12]
foreach x [list $xvd $xvc $xvr $xdv] { v2h $x $hb 0.6 }
# VREF: the M2 gate bus down to a track below row 1 and across to the divider
set yvr -1.6
set ydv -2.8
V m3 46.1 $yvr $ybot 0.6
H m3 $yvr 45.8 [expr {$xvr+0.3}]
V m3 $xvr $yvr $hb 0.6
lab VREF m3 60.0 $yvr 4
# DV: MSD's drain down in metal4, along a track to the divider
set xd [PX MSD D]
v2v $xd [PY MSD D] 0.6
v3 $xd [PY MSD D] ; V m4 $xd [PY MSD D] $ydv ; v3 $xd $ydv
H m3 $ydv $xd [expr {$xdv+0.3}]
V m3 $xdv $ydv $hb 0.6
# VCN: up in metal4 over the divider, along a channel above row 2, to the cascode gates
set yvcn 29.5
v3 $xvc $hb ; V m4 $xvc $hb $yvcn ; v3 $xvc $yvcn
H m3 $yvcn 28.7 $xvc
V m3 29.0 $ytop2 $yvcn 0.6
# VDDH: seg 1 up in metal4 to the VDDH rail
set yvdd 44.9
v3 $xvd $hb ; V m4 $xvd $hb $yvdd ; v3 $xvd $yvdd
H m3 $yvdd 61.0 $xvd
v3 61.0 $yvdd ; v2 61.0 $yvdd ; v1 61.0 $yvdd

# ---------------------------------------------------------------- RZ and CC
# RZ: OUT at segment 0's top, 0-1 bottom, 1-2 top, 2-3 bottom, Z at segment 3's top
set zb [PY RZ R2_0]
set zt [PY RZ R1_0]
R m1 [expr {[PX RZ R2_0]-0.3}] [expr {$zb-0.14}] [expr {[PX RZ R2_1]+0.3}] [expr {$zb+0.14}]
R m1 [expr {[PX RZ R1_1]-0.3}] [expr {$zt-0.14}] [expr {[PX RZ R1_2]+0.3}] [expr {$zt+0.14}]
R m1 [expr {[PX RZ R2_2]-0.3}] [expr {$zb-0.14}] [expr {[PX RZ R2_3]+0.3}] [expr {$zb+0.14}]
set xro [PX RZ R1_0]
v2h $xro $zt 0.6
H m3 $yout 47.3 [expr {$xro+0.3}]
V m3 $xro $yout $zt 0.6
lab OUT m3 75.0 $yout 2
# Z: RZ's segment 3 top down in metal4 (over the segment, under X's metal3 track at y 30.7) and
# over in metal3 to a stack up to TopMetal1 beside CC, which reaches CC's top plate (TopMetal1 over
# the MIM)
set xrz [PX RZ R1_3]
v2h $xrz $zt 0.6
set yz -2.4
v3 $xrz $zt ; V m4 $xrz $yz $zt 0.6 ; v3 $xrz $yz
H m3 $yz $xrz 96.6
v3 96.6 $yz ; v4 96.6 $yz ; v5 96.6 $yz
R m6 95.7 -3.3 101.0 2.0
lab Z m3 95.5 $yz
# X: along a metal3 track at y 30.7 to a stack onto CC's bottom plate (metal5) at its left edge
H m3 30.7 $xx 96.8
v3 96.8 30.7 ; v4 96.8 30.7
R m5 96.5 30.1 98.6 31.2
lab X m3 80.0 30.7

# ---------------------------------------------------------------- supply rails
# VSS: metal1 rail under row 1 over the bottom of its rings; plates from row 1's rings to row 2's
# (kept 0.24 um off MIN's ring, whose long gate stubs run along it: metal1 next to a wide
# line needs 0.22 um; MIN's ring joins at its corners)
R m1 -0.5 -1.0 95.6 -0.4
R m1 48.64 -1.0 95.6 0.05
R m1 -0.3 -1.0 0.3 0.0
R m1 48.04 -1.0 48.64 0.0
R m1 13.5 11.5 60.5 16.08
R m1 49.5 11.1 60.5 16.08
lab VSS m1 -0.2 -0.7 8
# VDDH: metal1 rail over the top of the PMOS rings; the mirror's sources up to it in metal4
R m1 -0.5 44.5 61.3 45.4
R m1 39.9 44.1 61.3 45.4
R m1 -0.3 44.1 0.3 44.5
R m1 39.0 44.1 39.6 44.5
set xvm 14.5
v3 $xvm $y3V ; V m4 $xvm $y3V $yvdd ; v3 $xvm $yvdd ; v2 $xvm $yvdd ; v1 $xvm $yvdd
lab VDDH m1 -0.2 44.95 7

select top cell
puts "FA_BBOX [box values]"
# (the GDS is written from memory; no .mag files are kept)
gds write fa
quit -noprompt
