# Orislicedrive: blocks and ports

The subcircuit of every block, its ports in order, and the conventions the levels above rely on.
Leaf cells are xschem schematics (xschem/NAME.sch, netlisted by `make netlists` to
build/xschem/NAME.spice); the levels above are hand-written SPICE (spice/).

## Conventions

- Supplies: VDDH (3.0-3.6 V), VDDL (1.08-1.32 V), VSS (0 V, also the segments' source and the
  substrate). Every rppd's body terminal is VSS.
- A signal ending in _H is a VDDH-level logic signal; plain names are VDDL-level.
- Bias unit: VBN is the gate of the IBIAS diode, one sg13_hv_nmos w=5u l=2u carrying 10 uA. An
  sg13_hv_nmos of l=2u and k times that width, source at VSS and gate at VBN, sinks about k x 10 uA.
- A device counts as on when |Vgs| > 0.3 V.
- Benches probe these inner nets by name, so they keep their names: in slice, GP (gate of the
  output pull-up's weak part), GB (gate of its boost part), GN (gate of the output pull-down NMOS), GT
  (gate of the test switch); in mpd, S (the sense node) and TOB (the time-out, low once run out); in fa,
  X (the first-stage output, the pass device's gate) and Z (the Miller capacitor's plate at the
  nulling resistor).
- Estimated wiring capacitance, the one rule: until a cell is drawn and its extracted netlist replaces
  the schematic, every net of every leaf cell, ports included, carries C = 1 fF + 0.3 fF per device
  terminal on it, to VSS (VSS itself none). `make netlists` adds these capacitors to each xschem
  netlist (scripts/wirecap.py, from build/xschem/sch/NAME.spice to build/xschem/NAME.spice, which is
  what signoff and the benches simulate). The sequencer's transistor netlist gets the same rule with
  each cell pin as one terminal (scripts/seq_views.py), and its d_cosim view puts on each input the
  Liberty input capacitance of the cell pins it drives plus that wiring. Long nets between blocks
  carry the wire loads of the levels above (spice/), estimated from the floorplan.

## Leaf cells (xschem/)

| cell | ports | job |
|---|---|---|
| ls_up | IN OUT OUTB HOLD VDDL VDDH VSS | IN (VDDL level) to OUT = IN, OUTB = not IN (VDDH level). HOLD_H high forces OUT low, OUTB high, whatever IN and VDDL; on HOLD's fall OUT starts from 0 and follows IN |
| lvok | VDDL HOLD HOLDB VDDH VSS | HOLD = VDDH while VDDL is below about 0.9 V (VDDL not yet good), 0 once it is above; HOLDB its complement |
| deadtime | IN PUON PDON VBN VDDH VSS | IN = PWM_H. PUON high turns the pull-ups on, PDON high the pull-downs; never both high; each turns on a dead time after the other turns off. Current-starved inverters (starving current mirrored from VBN) loaded with cap_cmim; outputs buffered to drive four slices |
| slice | PUON PDON EN TST HOLD FB G BST ARM VDDH VSS | one segment's output stage. HOLD=1 or EN=TST=0: OFF (pull-down on, pull-up off, test switch open). EN=1, TST=0: DRIVE (pull-up on PUON, pull-down on PDON). TST=1: TEST (both off, the test switch joins G to FB once the pull-down is off). The pull-up is a weak part (24u, on GP) and a boost part (76u, on GB): the weak part follows PUON; the boost part follows it while BST is high and waits for BST otherwise. ARM (out) is high while the weak part is commanded on. Local gate-sensing interlock: neither output device starts before the other's gate (both pull-up parts' gates) is past its off level. A slice with no mpd beside it (the block benches) has BST at VDDH |
| mpd | ARM SHAPE PDON DSNS VBN BST VDDH VSS | the Miller-plateau end detector beside each slice. SHAPE (SHAPE_H) low: BST high (the mode off). SHAPE high: BST low from ARM's rise until the switch node (DSNS, through a 96 fF sense capacitor) has fallen by most of VDDH, or until a time-out (starved from VBN) runs out, whichever comes first; BST falls with ARM. PDON (the slice's PDON) clamps the sense node while the pull-downs are on. No DC current in any state |
| bias | IBIAS FEN VBN ITAIL IB2 IB2R VDDH VSS | IBIAS: 10 uA into the pin, into the hv NMOS diode whose gate is VBN. ITAIL sinks the fa tail current, IB2 sinks 10 uA from FB, IB2R its matched copy from REF (both cascoded); ITAIL, IB2, IB2R only while FEN_H=1 |
| fa | INN OUT SNS VREF ITAIL FEN VDDH VSS | force amplifier. Non-inverting input VREF = VDDH/2 from an rppd divider inside (a port so that benches can probe it); inverting input INN; second stage is the hv PMOS pass device, source SNS, drain OUT (= FB). Miller Cc with nulling rppd from OUT to the first-stage output. FEN_H=0: tail, divider and pass device off, and OUT (FB) held at 0 V, its idle level |
| rsense | SNS REF BYP VDDH VSS | RS (SNS to VDDH) and RR (REF to VDDH), equal 20 kohm rppd; equal decoupling caps on SNS and REF; across RS the hv PMOS bypass switch in series with RB (31 kohm rppd), on while BYP_H=1, so that RS is lowered to about 12 kohm in CHARGE, not shorted; the same switch and resistor as dummies on REF (always off) |
| cmp | INP INN CLK OUT VDDH VSS | StrongARM comparator, hv NMOS inputs, with SR latch: at CLK's rise OUT = (V(INP) > V(INN)), held until the next rise. In the chip INP=REF, INN=SNS: OUT=1 flags a leak |
| ls_dn | IN OUT VDDL VSS | VDDH-level IN to VDDL-level OUT of the same polarity |

## Drawn blocks: their own benches

fa, rsense and cmp are drawn (layout/*.tcl); each has its own configuration (signoff/fa.toml,
rsense.toml, cmp.toml) that runs DRC, LVS, the extraction and a short bench of the block alone on its
extracted netlist. The blocks around it in those benches are schematics with the estimated wiring
capacitance (build/xschem/*.spice), as the IP's benches simulate them.

### fa (benches/blocks/fa_offset.sp, row fa_offset)

fa alone in closed loop, as the force loop uses it: INN wired to OUT (FB), SNS fed from VDDH through
RS (rppd, 20 kohm) and its 3.1 pF, FB loaded by I_B2, a 10 uA leak at VDDH/2 and 40 fF. The tail
current and I_B2 come from the bias cell itself (its schematic), wired as in floop and fed by the
IBIAS pin's 10 uA; its replica sink I_B2' takes its 10 uA from a replica of REF (RR from VDDH with the
ITREF pin's 10 uA). No mismatch: the figure is fa's systematic offset |V(INN) - V(VREF)|, averaged
over 3.5-4.5 us of a transient (limit 1 mV at every corner).

| corner | fa_offset, bias cell (mV) | before: ideal 20 and 10 uA sinks (mV) | tail / I_B2 from bias (uA) |
|---|---|---|---|
| typ | 0.036 | 0.035 | 19.55 / 9.97 |
| slow | 0.049 | 0.046 | 19.44 / 10.11 |
| slow_cold | 0.049 | 0.051 | 19.19 / 9.58 |
| fast | 0.025 | 0.026 | 19.68 / 9.80 |

Runs: `signoff sim signoff/fa.toml fa_offset --corner C` of the deck before and after the change, on
the extracted fa (the "before" column equals run R2's figures). `signoff run signoff/fa.toml` of
commit 6718c3e with FARM_NGSPICE=0 (2026-12-21; SIGNOFF PASS, the planted floating dummy caught by
LVS) gave the "bias cell" column again.

### cmp (benches/blocks/cmp_decide.sp, row decide; benches/blocks/cmp_offset.sp, row cmp_offset)

cmp_decide: five decisions at 3 mV either side of REF, at REF = VDDH - 0.4 V and VDDH - 0.2 V, CCLK from
a standard cell through ls_up, OUT through ls_dn into a standard-cell input; no wrong decision at any
corner in R2.

cmp_offset: the offset under the kit's mismatch models, on the extracted cmp. The same surroundings,
with rsense's drawn decoupling (3.1 pF on REF and SNS, as cmp_decide has it since it was cut from 9.6 pF). A
successive-approximation search over nine decisions moves SNS (a behavioural DAC behind RS, its RC lag
cancelled) towards the level where the decision flips; the deck prints each decision and the post
script benches/blocks/cmp_offset.py takes the middle of the bracket between the highest V(SNS) - V(REF)
decided 1 and the lowest decided 0 (about 0.25 mV wide; decisions inverted by up to 0.1 mV are taken,
doc/failures.md). One run is about 10 s of ngspice (reltol 1e-4). The row: 20 samples (seeds 1-20) at
typ, statistic mean +/- 3 sigma within +/-15 mV (architecture: |mean| + 3 sigma <= 15 mV). Without
mismatch the search gives -0.32 mV at typ.

Figures on the **extracted** cmp, from `signoff sim signoff/cmp.toml cmp_offset --corner C` with
FARM_NGSPICE=0 (30 samples at typ and slow, 20 at slow_cold and fast; seeds 1 to N); the mean and
sigma are worked out by hand from the mean +/- 3 sigma that signoff prints. The row itself, in
`signoff run signoff/cmp.toml` of commit 6718c3e with FARM_NGSPICE=0 (2026-12-21; SIGNOFF PASS):
mean +/- 3 sigma from -5.39 to +5.81 mV at typ over seeds 1-20 (mean 0.21, sigma 1.87, abs(mean) + 3
sigma 5.81 mV), about 3.6 processor-minutes of the run's 4.8.

| corner | samples | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | range of the samples (mV) |
|---|---|---|---|---|---|
| typ | 30 | 0.27 | 2.16 | 6.74 | -3.48 to 4.67 |
| slow | 30 | 0.25 | 2.12 | 6.62 | -3.46 to 4.67 |
| slow_cold | 20 | 0.20 | 1.84 | 5.73 | -2.57 to 4.46 |
| fast | 20 | 0.21 | 1.97 | 6.13 | -2.98 to 4.92 |
| typ, schematic | 20 | 0.26 | 1.90 | 5.97 | -4.88 to 2.68 |

The schematic (build/xschem/sch/cmp.spice, estimated wiring capacitance) with the former ramp bench
(9.6 pF decoupling, 1 mV a decision, 20 samples at typ; doc/crossings.md) gave mean +0.74 mV, sigma
1.92 mV, 6.5 mV.

## Levels above (spice/)

| subcircuit | file | ports |
|---|---|---|
| floop | spice/floop.spice | FB ITREF IBIAS FEN_H BYP_H CCLK_H CMPL VBN VDDH VDDL VSS: bias, fa, rsense, cmp and ls_dn, with wire loads on FB, SNS and REF; ITREF is the REF node's pin |
| osd_core | spice/orislicedrive.spice | everything but the sequencer (its 11 VDDL outputs are ports; then G0..G3, SHAPE, DSNS, VDDH, VDDL, VSS) |
| orislicedrive | spice/orislicedrive.spice | PWM CODE0 CODE1 TEST_EN TCLK RST_N IBIAS ITREF G0 G1 G2 G3 MASK0 MASK1 MASK2 MASK3 DONE SHAPE DSNS VDDH VDDL VSS |

The comparator's decision at VDDL (ls_dn's output, the sequencer's input CMP) is the net CMPL in the
SPICE levels and benches: no net carries the name of a drawn block (fa, rsense, cmp), since signoff
took an instance line holding a net CMP for an instance of the drawn cell cmp and rewrote the probes
through it (doc/failures.md, benches).

## Sequencer

rtl/seq.sv, module seq, scalar ports: TCLK RST_N TEST_EN CODE0 CODE1 CMP, outputs EN0..EN3,
TST0..TST3, FEN, BYP, CCLK, MASK0..MASK3, DONE. Synthesised onto sg13g2_stdcell into
build/seq/seq.v (gate level) and build/seq/seq.spice (.subckt seq with those ports, then VDDL VSS,
its cells the kit's transistor netlists). Its layout comes from the kit's stock OpenROAD flow
(flow/config.mk, flow/seq.sdc, run by flow/seq_flow.py: `make flow`, and the bench seq_flow), which
synthesises rtl/seq.sv itself; the layout is judged there and is not simulated.

## Model

model/orislicedrive.sv, module orislicedrive_model: a real-number SystemVerilog model of the IP for
Icarus. Ports: PWM, CODE0, CODE1, TEST_EN, TCLK, RST_N (logic), LEAK0_UA..LEAK3_UA (real: each
segment's gate leak at the forced voltage, uA), G0..G3 (real: gate voltages), MASK0..MASK3, DONE.
It instantiates rtl/seq.sv as it is; around it, the comparator flags the segment under test when its
leak exceeds the threshold, the force loop holds a segment in TEST at VDDH/2, and each slice drives
its gate by the equations in the model's header: the output devices' DC characteristics scaled by a
linear gate-drive ramp, into the segment's gate resistance and gate-charge curve (per number of
segments switching together), after the front end's delays. Its parameters come from block runs at
one corner (benches/model.py, the bench model: benches/model/front.sp, iv.sp, zg.sp, qg.sp, sense.sp),
which also runs the transistors' drive path at each code (benches/model/ref.sp) and prints
model.trise_err_pct, one value a code. The model neglects the gate strap between a slice and its
segment (1.2 ohm and 80 fF against the segment's own 36 ohm and some 3 pF): the planted fault
tests/faults/gate_strap_3mm.patch makes it ten times longer, which the model's row catches.
With +model_report it prints one line for each gate edge (delay and 10-90% time); tb/model_codes.sv
drives it through a self-test and every code for the bench; tb/seq_tb.sv is the sequencer's bench
around it.
