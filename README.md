# Orislicedrive

Orislicedrive is a segmented 3.3 V gate driver IP in IHP SG13G2 for the on-die power stage of an
integrated core regulator. It drives a power switch split into four gate segments, switching each
segment's gate in under 3 ns, and at boot tests each segment for gate leakage: a segment that leaks
is masked (held off) instead of scrapping the die. It carries to SG13G2 the self-testing segmented
gate driver first built in a silicon carbide CMOS process ("Design and Test of a Gate Driver with
Variable Drive and Self-Test Capability Implemented in a Silicon Carbide CMOS Process", University of
Arkansas, 2017, chapters 4 and 6).

Inputs: a 1.2 V PWM signal, a 2-bit CODE (CODE+1 segments switch), TEST_EN, the self-test clock TCLK,
the power-on reset RST_N, a 10 uA bias current (IBIAS) and a 10 uA test reference current (ITREF);
SHAPE (1.2 V level) and DSNS (the switch node, sensed through a capacitor) for the Miller-plateau
shaping below. Outputs: the four segment gates G[3:0], the fault mask MASK[3:0] and DONE.

SHAPE, Miller-plateau turn-on shaping (beyond the specification, its later work): with SHAPE at 1 each
enabled gate's pull-up drives weakly (24u of its 100u) until the switch node has fallen, then in full.
The switch node (the segments' drain) then falls 2.7-3.6 times more slowly on the bench load and on
a clamped inductive load, while the gate still rises within the specification's 3 ns (at most 2.24
ns, at slow). The end of the plateau is found by each slice's plateau detector (mpd): the drain's fall, sensed
through a capacitor on DSNS; at the latest a time-out (1.1-2.0 ns from the weak part's turn-on) boosts
an edge with no plateau (a drain already low, or DSNS tied to VSS). With SHAPE at 0 every edge is as
before the mode (the boost part follows the weak part). SHAPE is static: change it while PWM is low (a
change while PWM is high gives no overlap and no glitch on the gate). Details and figures:
doc/shape.md.

## Block diagram

```
 VDDL domain (1.2 V, sg13g2_stdcell / sg13_lv)     |  VDDH domain (3.3 V, sg13_hv)
                                                   |
 SHAPE --------------------------------------> ls_up --SHAPE_H--> mpd[0..3] <--ARM, PDON-- slice
                                                   |   DSNS (switch node) --> mpd --BST--> slice (boost part)
 PWM ----------------------------------------> ls_up --> deadtime --PUON/PDON--> slice[0..3] --> G[3:0]
 CODE[1:0] --+                                     |                  (balanced tree)  |  ^      (segments)
 TEST_EN ----+--> seq --EN[3:0], TST[3:0]-----> ls_up x11 --EN_H,TST_H--------------+  |
 TCLK -------+     |   FEN, BYP, CCLK              |                                   FB (force bus)
 RST_N ------+     |                               |   VREF=VDDH/2 -> fa --pass PMOS drain--+
                   |<-- CMP ------- ls_dn <-- cmp <-- SNS (pass source) -- rsense: RS to VDDH
 MASK[3:0], DONE <-+                               |                  <-- REF = ITREF pin   : RR to VDDH
                                                   |   IBIAS pin --> bias --> deadtime, fa, replica sink
                                          VDDL --> lvok: while VDDL is low, every level shifter at 0, every slice OFF
```
Each slice's pull-up is two parts: the weak part (24u) on its own pre-driver, the boost part (76u) on
a pre-driver whose last stage waits for mpd's BST; the slice's interlock senses both.

Blocks, ports and conventions: doc/blocks.md. Leaf cells are xschem schematics (xschem/), the levels
above hand-written SPICE (spice/), the sequencer synthesisable SystemVerilog (rtl/seq.sv), the
benches plain ngspice decks (benches/). The design review and its cases: doc/design_review.rst;
design failures met on the way: doc/failures.md. The datasheet (pins, operating conditions,
characteristics with their sources, curves, the model, and what changed from the silicon carbide
design): doc/datasheet.md.

A real-number SystemVerilog model of the IP, model/orislicedrive.sv, runs the sequencer's own RTL
with the analog part as its equations (doc/blocks.md, Model): per code the delay and 10-90% rise and
fall of each enabled gate, from each segment's leak the mask and DONE. Its parameters come from
block runs at each corner (the bench model, benches/model.py), which also compares its rise time
with the transistors'. The sequencer's self-checking bench (tb/seq_tb.sv) and reset test
(tb/seq_reset.sv) run around it in Icarus, on the RTL and on the synthesised netlist; the sequencer's
layout comes from the kit's stock OpenROAD flow (flow/).

## Results

All figures below are from ngspice runs, but for the logic rows (Icarus) and the flow rows (OpenROAD). fa, rsense and cmp are drawn (see Layout below), and every
bench simulates them as Magic extracts them from their GDS (capacitance only); the other leaf cells
(ls_up, lvok, deadtime, slice, mpd, bias, ls_dn) and the sequencer's transistor netlist are schematics,
every net with its estimated wiring capacitance (doc/blocks.md); the model row compares the model
with those transistors, and the logic and flow rows come from Icarus and OpenROAD. The
offset and threshold rows, which the specification puts on extracted transistors, are met with fa,
rsense and cmp extracted; bias (which sets I_B2 and I_B2') and the slice are schematics in those
benches too, so signoff's table says "met on the schematic" for every row. Unless a cell says
otherwise the figures come from one whole sign-off run, R7 (`bash .ci/run` in a clean clone of commit
0c359f9, which runs `make test`, with the stock ngspice; every configuration SIGNOFF PASS), on this
project's 8-core machine on 2026-12-22, at the locked corners (typ: tt 3.3/1.2 V 25 C; slow: ss
3.0/1.08 V 125 C, wcs; slow_cold: ss 3.0/1.08 V -40 C, wcs; fast: ff 3.6/1.32 V -40 C, bcs).

| row (limit) | typ | slow | slow_cold | fast | source |
|---|---|---|---|---|---|
| function_typ, function: chip.errors (0) | 0 | 0 | 0 | 0 | chip bench: power-up (VDDH 1 us before VDDL), the 8 us self-test with leaks 0/20/5/0 uA (MASK 0010), drive at one PWM period a code, then a period that rises at code 3 with SHAPE high and changes CODE to 1 while PWM is high, TCLK running; the sequencer as 1514 transistors (reltol 1e-4, KLU, breakpoints at the half microseconds) |
| rise 10-90% (<= 3 ns; stretch 2 ns) | 0.751-0.754 ns | 1.092-1.098 ns | 0.800-0.808 ns | 0.557 ns | edges bench (two PWM periods a code, measured in the second; SHAPE low) |
| fall 90-10% (<= 3 ns) | 0.532-0.540 ns | 0.740-0.750 ns | 0.478-0.492 ns | 0.419-0.427 ns | edges bench |
| skew (<= 0.3 ns) | 0 ns | 0 ns | 0 ns | 0 ns | edges bench (four identical slices and wires, no mismatch: 0 by symmetry) |
| dead time (0.5-5 ns) | 1.507-1.887 ns | 1.746-1.777 ns | 1.544-1.928 ns | 1.714-1.994 ns | edges bench (the pull-up on while either of its parts is) |
| cross-conduction (0 ns) | 0 | 0 | 0 | 0 | edges bench |
| offset, abs(mean) + 3 sigma (<= 6 mV; stretch 3 mV) | 1.95 mV (30 samples; mean -0.02, sigma 0.64) | | | | offset bench, mismatch at typ (the row's samples); fa and rsense extracted |
| threshold (8-12 uA), 8 samples | 9.76-10.21 uA | 9.83-10.13 uA | 9.85-10.19 uA | 9.76-10.20 uA | thr command bench, sequencer in d_cosim, mismatch; fa, rsense and cmp extracted |
| 20 uA flagged / 5 uA not, 8 samples | 8 of 8 / 8 of 8 | 8 of 8 / 8 of 8 | 8 of 8 / 8 of 8 | 8 of 8 / 8 of 8 | as above |
| phase margin (>= 55 deg), leak 0/10/20 uA | 90.9-102.2 deg | 94.5-107.1 deg | 88.0-98.0 deg | 85.3-98.2 deg | loop bench with slice 0 in TEST ("no leak" is 1 nA; at fast the operating point converges by ngspice's transient fallback) |
| power at 10 MHz, code 3 (<= 4 mW, typ only) | 1.94 mW | | | | power bench (SHAPE low) |
| model_rise: model.trise_err_pct (<= 15%), each code | 0.72-1.10% | 1.07-1.55% | 1.36-1.82% | 0.34-0.98% | model command bench: the model's parameters from block runs at the corner, against the drive path's transistors at each code; also printed: falls within 5.0-12.4%, delays within 3.4% |
| modes.errors (project row, 0) | 0 | 0 | 0 | 0 | modes bench, sequencer in d_cosim; PWM across both TEST_EN edges of its phase B (review R22) |
| powerup.errors (project row, 0; review S4) | 0 | 0 | 0 | 0 | powerup bench (reltol 1e-4; PWM at 10 MHz while VDDL is between 0.5 and 1.0 V, review R23): lvok releases at VDDL 0.857, 0.795, 0.920 and 0.873 V, inside PWM's window |
| settle.settle_mv (project row, <= 2 mV) | 0.099 mV | 0.386 mV | 0.097 mV | 0.016 mV | settle bench, FB from 0 V |
| settle.slew_vus (project row, >= 6 V/us) | 14.6 | 13.1 | 13.1 | 16.3 | settle bench |
| slice_overlap: slice.overlap_ns (project row, 0) | 0 | 0 | 0 | 0 | slice bench: one slice and its segment, an EN rise while PWM is high (the interlock's race), then TEST |
| shape_dvdt: shape.dvdt_ratio (project row, <= 0.5) | 0.28-0.34 | 0.30-0.37 | 0.28-0.34 | 0.30-0.35 | shape bench: the drain's 80-20% fall unshaped over shaped, bench load at codes 0-3 and clamped inductive load (20 mA a segment) at codes 0 and 3 (benches/shape.py) |
| shape_rise: shape.trise_ns (project row, <= 3 ns) | 1.35-1.59 ns | 2.04-2.24 ns | 1.51-1.65 ns | 0.97-1.23 ns | shape bench: every shaped edge, the no-plateau edge (drain supply at 0 V) included |
| shape_delay: shape.delay_ns (project row, <= 1.5 ns) | 0.69-0.97 ns | 1.09-1.36 ns | 0.80-0.99 ns | 0.47-0.77 ns | shape bench: PWM to G0's 90%, shaped minus unshaped, each load and code and the no-plateau edge (the largest) |
| shape_skew, shape_dead, shape_overlap (<= 0.3 ns; 0.5-5 ns; 0) | 0; 1.52-1.91 ns; 0 | 0; 1.76-1.79 ns; 0 | 0; 1.56-1.95 ns; 0 | 0; 1.72-2.02 ns; 0 | shape bench, shaped periods |
| shape_errors: shape.errors (project row, 0) | 0 | 0 | 0 | 0 | shape bench: an off or masked gate above 0.3 V (the clamped load's turn-off kick included: off gates at most 0.14, 0.19, 0.13 and 0.10 V), a glitch or overlap at a SHAPE change while PWM is high (both ways), an edge not completed |
| shape_power: shape.p_mw (project row, <= 4 mW, typ only) | 2.03 mW | | | | shape bench: two shaped code-3 periods on the bench load |
| mpd_idle_on, mpd_idle_off: mpd.idle_on_ua, idle_off_ua (project rows, <= 10 uA; <= 0.01 uA) | 0.010 uA; 0.0008 uA | 0.015; 0.0012 | 0.0005; 0.0006 | 0.007; 0.0005 | mpd bench: the plateau detector alone, its supply current in each held state with SHAPE high and low |
| logic_bench: seq_tb.failures (0) | 0 | | | | seq_tb command bench in Icarus: tb/seq_tb.sv around the model, 4261 checks (every leak pattern, retests, aborts in every phase of each segment's test, TCLK stopped, CODE changed while PWM is high), on the RTL and the netlist |
| logic_reset: seq_tb.unknown_outputs (0) | 0 | | | | same bench: tb/seq_reset.sv, 324 power-on combinations of the inputs, RTL and netlist |
| flow_route: seq_flow.route_violations (0) | 0 | | | | seq_flow command bench: the kit's stock OpenROAD flow on seq (rtl/seq.sv read by slang), DRC and antenna check of the final layout with fill cells, and the router's own count; 183 cells, 2780 um2 |
| flow_setup, flow_hold: seq_flow.setup_slack_ns, .hold_slack_ns (>= 0) | 18.03 ns, 0.13 ns | | | | same bench: worst of slow (setup) and fast (hold), OpenSTA one corner at a time on the final layout with the flow's extracted parasitics, TCLK 125 ns and a 5% derate |

Before the SHAPE mode (R4, commit 167270a: the pull-up one 100u device) the unshaped rise was
0.759-0.765 ns at typ, the dead time 1.500-1.892 ns, the power 1.80 mW, the threshold 9.92-10.22 uA
(the threshold's mismatch samples moved with the slice's new devices), the model's rise within
1.8-2.6%; every other row the same. Before the blocks were drawn (the same benches on their schematics
with estimated wire loads) the offset was 2.83 mV (sigma 0.88 mV), the threshold 9.81-10.25 uA, settle
at most 0.321 mV and the phase margin 82.2-102.8 deg. Also printed, for the design review: the force
amplifier's systematic offset (fa's own row below); the gates under test in the chip bench's last
SENSE cycle within 4.1 mV of VREF at typ, 8.0 mV at slow, 5.1 mV at slow_cold and 2.5 mV at fast.
The planted faults, each caught in R7: fa's Miller capacitor at its old size (schematic and layout
alike) fails the settle row (4.08 mV at typ); an input-pair dummy of fa left floating fails fa's
LVS; the gate straps estimated for 3 mm of wire instead of 300 um fail the model's row (18.9-22.4%),
the transistors' rise slowing by a quarter while the model neglects the strap; the sequencer's drive
selection counting masked segments too fails logic_bench (350 failed checks); the boost part's
pre-driver ignoring the interlock fails slice_overlap (0.26-0.51 ns of overlap). SHAPE's weak width
was chosen from a sweep outside CI (`make shape_sweep`, doc/shape.md). Crossings beyond the locked
corners: doc/crossings.md (one block, lvok, misses there; the crossings ran before the SHAPE mode).
Run times: doc/runtimes.md.

## Layout

The three blocks whose matching sets the offset and the threshold are drawn, each by one short Magic
Tcl script from the kit's device generators (layout/fa.tcl, layout/rsense.tcl, layout/cmp.tcl; `make
layout` writes build/gds/, after layout/extblock.py adds the EXTBlock layer that Magic leaves out of
rppd resistors). Each has its own configuration of kind analog (signoff/fa.toml, signoff/rsense.toml,
signoff/cmp.toml): zero errors in the kit's KLayout DRC deck, an LVS match (Magic and netgen), the
extraction (capacitance only) that every bench of the IP simulates, and one row of the block alone on
a short bench at the four corners. Figures from the same sign-off run (R7; the same as in R4).

| block | area (BLOCK.area_um2) | matching drawn | own row (limit) | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|---|---|
| fa | 7331.8 um2 (about 132 x 56 um) | input pair M1/M2 common-centroid, D ABBA ABBA ABBA D in 10 um fingers; mirror M3/M4 D ABBA D and cascodes A BB A, dummies tied; VREF divider of 12 equal 48 um rppd segments with end dummies; guard rings | fa_offset: systematic offset in closed loop, tail and I_B2 from the bias cell (<= 1 mV) | 0.036 mV | 0.049 mV | 0.049 mV | 0.025 mV |
| rsense | 9597.8 um2 (142.4 x 67.4 um) | RS and RR as 8 straight 19.25 um segments each, D ABBA ABBA ABBA ABBA D (common centroid), end dummies; CS and CR two 32 um squares each, mirror images; MPB and MPBD alike; guard rings | rsense_match: abs(V(SNS) - V(REF)) / RR at 20 uA each, 30 mismatch samples at each corner (<= 0.1 uA) | 0.068 uA (worst of 30; rms 0.029) | 0.069 uA (0.029) | 0.068 uA (0.029) | 0.068 uA (0.029) |
| cmp | 2308.6 um2 (31.6 x 72 um) | input pair 2 x 2 common-centroid (dummy A B dummy over dummy B A dummy); latch, resets and integration caps mirror-symmetric about the pair's axis; guard rings | decide: wrong decisions of five at +/-3 mV around REF (0) | 0 | 0 | 0 | 0 |
| | | | cmp_offset: offset under mismatch on the extracted cmp, mean +/- 3 sigma over 20 samples at typ (within +/-15 mV) | -5.39 to +5.81 mV (mean 0.21, sigma 1.87) | | | |

Pictures, generated from the GDS by layout/png.py (`make pngs`): doc/layout_fa.png,
doc/layout_rsense.png, doc/layout_cmp.png. Not run on the layouts: density and antenna rules, and
mismatch in fa's own row (its systematic offset; the offset and threshold rows run mismatch with the
blocks extracted); cmp's own configuration runs its offset under mismatch on the extracted cmp.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` come with the machine; `.ci/run` checks them and installs
the Debian packages the build uses):

    make typ     # builds every netlist, the sequencer and the layouts, runs the whole circuit at typical
                 # (the chip bench, the sequencer as transistors; about 30 min) and prints its figures
    make test    # builds, runs the project's own tests, then `signoff run` on each configuration
                 # (cmp, fa, orislicedrive, rsense: the IP and its three drawn blocks; 40.6 min and
                 # 227.4 processor-minutes on 8 cores in R7; doc/runtimes.md)

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges (doc/crossings.md); `make seq_tb` runs the sequencer's bench and reset test alone, `make flow`
the sequencer through the stock OpenROAD flow into build/flow/, `make shape_sweep` the sweep of the
SHAPE mode's weak width (doc/shape.md), and `make plots` draws the
datasheet's curves (doc/curve_*.png) from a sign-off run's folder (PLOTS_FROM, default
build/signoff/orislicedrive; PLOTS_RUN names the run), with matplotlib installed from PyPI into
build/plots-venv.

`signoff` is the project's sign-off tool, which the project needs and does not contain (`signoff
help`). The last line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending with its reason; CI passes on it,
but it is not a sign-off. In R7 every configuration ended SIGNOFF PASS, while signoff/pending still
holds the project's own rows that no check of signoff judges: lvok's crossing (three repairs tried,
doc/crossings.md), the CI budget (227.4 processor-minutes and 40.6 minutes, within the plan's 300 and
45 but not the specification's 30-minute aim, and out of reach on 2 cores), and the SHAPE mode's own
cost budgets (doc/runtimes.md).
