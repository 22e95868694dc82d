* The IP for the benches: every leaf cell (xschem netlists, built by make) and the levels above.
* signoff replaces the leaf cells with its own copies of the listed cells.
.include ../build/xschem/ls_up.spice
.include ../build/xschem/lvok.spice
.include ../build/xschem/deadtime.spice
.include ../build/xschem/slice.spice
.include ../build/xschem/mpd.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/fa.spice
.include ../build/xschem/rsense.spice
.include ../build/xschem/cmp.spice
.include ../build/xschem/ls_dn.spice
.include levels.spice
* The kit's standard cells: the sequencer's netlists and the benches' drivers.
.include sg13g2_stdcell.spice
