# Design failures

Each failure met on the way, with its cause and its fix. Figures are from ngspice runs of the
schematics at the corner named, except in the section on the layouts (fa, rsense and cmp are drawn in
Magic Tcl; the failures there are DRC or LVS findings on the drawn blocks, or figures of their
extracted netlists).

## ls_up

- **Latch PMOS too weak.** At 0.5u/2u the latch node rose slowly and the PWM shifter's pulse
  distortion was -1.0 to -1.75 ns. Fix: latch PMOS 0.5u/0.5u against 6u/0.45u hv NMOS pull-downs,
  about 250 uA against 110 uA at the headroom corner (ss, -40 C, 3.6 V / 1.08 V): +0.007 ns at
  slow_cold.

## lvok

- **Released too early.** With the VDDL-sensing hv NMOS at 2u/1u, HOLD released at 0.6-0.8 V of
  VDDL; at 0.5u/3u at 1.07 V (too close to 1.08 V). Fix: 1u/2u, release at 0.73-0.92 V over the
  corners and the ls_up crossing.
- **Did not hold during a 50 ns VDDH ramp.** The weak pull-up let its sense node lag VDDH, HOLD stayed
  low, the latches came up free and a gate rose to 3.06 V. Fix: 60 fF cap_cmim from the sense node to
  VDDH, so it follows a fast ramp.

- **Releases at 0.68 V of VDDL at ff, 125 C, low supplies** (a crossing; target 0.73-0.95 V; the
  level shifters flip at 0.68 V there but not at 0.60 V). The PMOS pull-ups' current falls with
  temperature while the sense device's threshold drops: the release moves 0.22 V over the corners.
  Tried: rhigh pull-ups (their current rises with temperature) with the sense device at 1u/3.5u and
  96 fF on A: 0.79-0.91 V at all seven conditions of make crossings. Withdrawn: in the chip bench's
  0.5 us VDDH ramp HOLD then reached only 0.49 V at VDDH = 1.1 V (the old cell 1.095 V), the EN and
  TST latches came up at 1 and the force loop lifted G0 to 0.28 V at typ (old cell 0.03 V). On the
  way, an rhigh split in three stopped ngspice at tt with bcs passives (a joint with only wiring
  capacitance). The cell stays as it was (and after the attempts below): the crossing unmet.
- **Two more attempts at the release crossing** (doc/crossings.md has the figures and the netlist),
  judged by the lvok, lvok_ramp and lvok_ramp05 rows (the last: HOLD in the chip bench's 0.5 us
  VDDH ramp, which catches the rhigh repair's failure: HOLD 0.18-0.32 V at VDDH = 1.1 V). Why the
  release moves: it sits where MS's current at the gate voltage VDDL equals the pull-up's; near
  0.8 V an hv NMOS 1u/2u carries 1.5 times more at 125 C than at -40 C (tt) and the ff-ss step is
  larger still, while the long PMOS pull-ups' current falls with temperature, so both push the
  release down at ff, hot (0.68 V) and up at ss, cold (0.90 V). (A) VDDL compared with VDDH/4 by
  matched hv NMOS (MR at VDDH/4 sets the pull-up through a PMOS mirror; MS 0.9u/4u against MR
  0.5u/4u; a quarter more pull-up while holding): release 0.776-0.928 V at all seven conditions,
  HOLD 1.088-1.093 V at VDDH = 1.1 V (the landed cell 1.048-1.093 V), lvok_ramp 0.979-0.987: meets
  both block targets (but see the next note). With MS equal to MR the release was 0.88-1.01 V, too
  high at VDDH 3.3 and 3.6 V. (B) The same with MS equal to MR and the reference at 2/9 of VDDH (nine diodes):
  release 0.587-0.835 V, and at ff_hot_low HOLD let go below 0.6 V: at 0.67-0.80 V of gate the
  pair runs in deep subthreshold (tens of nA), where the leakage at A and the hysteresis branch's
  offset are no longer matched. Failed.
- **Attempt A failed the power-up bench.** Drawn in the schematic (the 0.5u/16u hysteresis copy as two
  0.5u/8u in series, the same block figures; release sigma under mismatch 6.4-6.7 mV), it was run in
  the powerup bench at the four corners (`signoff sim`, faster build): errors 4 at typ, slow and
  slow_cold, every gate above 0.3 V. With VDDL lost and VDDH up, MS turns off and A rises only as
  fast as its pull-up, a copy of MR's current at VDDH/4 (tens of nA at slow_cold), charges it: the
  latches left at 1 were cleared at 1.14, 1.38 and 3.60 us (VDDL lost at 0.8-0.9 us; the landed cell
  clears them by 0.90-1.02 us), and drove their segments until then. At fast, errors 0, but the
  release came at VDDL 0.957 V on the bench's 5 us ramp. The block benches ramp VDDL only upward, so
  they could not show it. A pull-up fast enough at slow_cold (about 1 uA, some thirty times MR's
  current there) would draw tens of uA at fast. **Open** (signoff/pending): the landed cell stays,
  the crossing unmet at 0.68 V (doc/crossings.md).

## deadtime

- **Dead time too short.** With starving devices at eight times the bias diode, td was 0.95 ns. Fix:
  five times (about 50 uA), td about 1.65 ns.

## slice

- **Pull-up turn-on delayed.** The weak gate-sensing inverter drove the NAND3 directly, adding 1.9 ns:
  dead time 1.94 ns on one edge and 0.78 ns on the other. Fix: two buffers after each sensing inverter.
- **Test switch too resistive.** At 10u it was 1.83 kohm at slow and 1.34 kohm at slow_cold (limit
  1 kohm). Fix: 30u/0.6u, 610 ohm at slow.
- **Test switch closed while the pull-up was still on.** Entering TEST with PWM high, the switch gate
  rose while the pull-up was turning off. Fix: the switch gate also waits for the pull-up gate to be
  high (off).

## slice's split pull-up and mpd (the SHAPE mode)

Met while designing the mode, on a prototype of the two cells in plain SPICE (the drive path as
benches/edges.sp runs it, the bench load, a clamped inductive load and a drain at 0 V; mpd alone against
drain ramps of 2 to 16 V/ns), with the faster ngspice build, at typ, slow and fast.

- **A slope detector on the drain ended its fall 0.6-1 ns late.** The first mpd sensed the drain's
  slope: a sense capacitor into the source of a common-gate hv NMOS biased from VBN, its drain loaded by
  a current source or a diode, and a latch for "fall seen, then fall ended". The end of the fall is the
  decay of that current below its threshold, and the sensor's nodes recover only as fast as their own
  current allows: the common-gate source S, pulled 0.3-0.5 V below its rest, is recharged through the
  same device, and the comparison node swings by a volt or more at tens of uA into 15-25 fF; the hv
  logic after it added about 0.1-0.15 ns a stage over 5-6 stages. Variants tried, each run against the
  ramps: diode load (2u, 4u), current-source load (1u/1u, 1u/0.5u), a mirror into a VBN-biased sink,
  clamps on the drain node (gate at VBN), a cascode with its gate at VDDL, two- and three-inverter
  squaring, a delayed set path. The best still found the end 0.5-0.9 ns after the drain's last 5% at
  typ (1.1-1.6 ns at slow), so the time-out fired first at every corner and the detector decided
  nothing; with it the shaped delay was 1.37 ns at typ and 1.65 ns at slow (limit 1.5). Fix: the
  drain's fall measured by its size, not its slope: S is reset to VDDH while the mode is not armed and
  left floating on the 96 fF sense capacitor while it is, so it follows about 0.9 of the drain's fall;
  a NAND3 input with a low threshold (~1.2 V) turns BST on once the drain has fallen by ~2.3 V of its
  ~3.3 V, and the ~0.2 ns of BST and the boost pre-driver land the boost after the drain's 20% point
  (shaped delay 0.70, 1.11 and 0.46 ns at typ, slow and fast on the bench load). No static current: S
  and the time-out's capacitor are dynamic nodes. It assumes a switch node that swings from about
  VDDH (the bench load's and the clamped load's do); one that swings much less never trips it, and its
  edges boost at the time-out (doc/shape.md).
- **The boost's own pre-driver cost 0.35-0.5 ns from BST.** With BST entering a NAND4 at the first gate
  of the boost chain, BST reached the boost part's gate through three stages (0.5 ns at typ). Fix: the
  chain's last stage is a NAND2 of PB1 and BST (two 16u NMOS in series, as strong as the one-part
  pull-up's 8u), so BST drives the last stage directly (0.05-0.1 ns); PUON still enters at the first
  gate, and with SHAPE low BST is static high.
- **The time-out's capacitor shared its charge with the starving node.** With the switch above the
  starving NMOS, CT dropped from VDDH to 1.9 V when EN rose (a 2u switch and a 15u starving device
  against 19 fF); with the starving device above the switch, its source was degenerated by the switch's
  drop and its current fell to a quarter (the time-out 4.6 ns). Fix: a 1u switch above a 20u/2u starving
  NMOS and CT of 11 fF plus the nodes' own: the drop is small and fixed, and four inverters square the
  slow ramp (with two, TOB's edge took 0.3 ns and BST came 0.35 ns after it).
- **The no-plateau edge at slow and the clamped load's plateau at slow pull the time-out opposite
  ways.** The edge with the drain at 0 V must be boosted early enough for the delay row (shaped g90 at
  most 1.5 ns after unshaped: the boost at most ~1.9 ns after the weak part's command at slow), while
  the clamped inductive load's drain passes its 20% point only ~1.9 ns after it at slow with a 20u weak
  part. Fix: the weak part at 24u (ratio on the clamped load 0.40-0.43 against 0.5), TOB at 1.75 ns at
  slow with a fast NAND3 after it; the time-out then lands the boost just past the clamped load's 20%
  point at slow (figures in doc/shape.md).

- **The loop bench's operating point failed again at fast.** With the pull-up split, the loop
  bench's slice in TEST had new nodes between off series devices (the boost chain's NAND3 and NAND2,
  the pull-up sense's NAND2) with nothing to define them but leakage; at fast, where the operating
  point already rested on ngspice's transient fallback, the third leak's (20 uA) fallback stopped with
  'timestep too small' in a whole sign-off run. Fix: the TEST state's nodeset takes the boost chain's
  nodes too (benches/loop.sp): phase margin 85.3-98.2 deg at fast, as before the split.

## fa and the force loop

- **Phase margin 55.5 deg at no leak (typ).** RS degenerates the pass device below about 1 MHz, so
  the second pole sits near 1.7 MHz, and a 10 kohm nulling resistor (below 1/gm, about 24 kohm) put
  the Miller zero in the right half plane. Fix: Rz = 26 kohm: 86.9 deg or more at every corner.

- **Slewed too slowly for the 8 us self-test.** A 5 uA tail into a 2.9 pF Miller capacitor slewed at
  1.7 V/us; from FB at 0 V the swing took 1.9 us, longer than WARM + CHARGE + SENSE at 8 MHz (review
  R13). Fix: tail 20 uA, Cc 1.35 pF, mirror 20u/6u (same current density): 13-16 V/us (settle bench).
- **Degenerated input pair starved the tail while slewing.** With 20 kohm in each source the whole
  tail crossed one resistor, ITAIL fell to 0.34 V and the slew to about 6.6 V/us. Fix: no
  degeneration; stability from a larger nulling resistor instead.
- **Phase margin 47 deg at no leak (typ) with the smaller SNS decoupling (3 pF) and Rz 26 kohm.** RS
  degenerates the pass device below about 2.5 MHz. Fix: Rz 39 kohm, whose zero with Cc cancels the
  pass stage's pole: 82-103 deg over the corners and leaks.
- **Phase margin 39-52 deg in CHARGE** (BYP_H high), against 55 at every corner, while the loop
  bench tied BYP_H low and showed SENSE alone (85-107 deg). Cause: the bypass switch shorted RS, so
  the pass device lost its degeneration, the loop's crossover doubled (6.4 to 12.4 MHz at typ) and
  met the pole at FB; Cc and Rz had been sized against the degenerated stage. Tried on the
  schematics (loop bench in both phases): a source resistor inside fa between the pass device and
  SNS (2-6 kohm) left CHARGE at 30-43 deg, since SNS's decoupling still grounds its other end; a
  larger Rz (49-59 kohm, Cc up to 1.63 pF) with the full bypass made CHARGE worse (16-44 deg); a
  resistor RB in series with the bypass switch (5-34 kohm) gave 58-88 deg with no leak at the four
  corners, but with RB 31 kohm alone the extracted loop kept 55.5 deg at ff, 125 C (both supplies)
  in CHARGE and 63.4-63.8 in SENSE. Fix: RB 31 kohm (rsense, with its dummy RBD behind MPBD) and Rz
  49 kohm (fa): 73.6-98.7 deg over the four corners, both phases and every leak, and 70.2-70.4 deg
  at ff, 125 C (both supplies), extracted; the gate under test overshoots less when CHARGE starts
  (at most 1.73 V against 2.13 V at typ in the settle bench, schematic).
- **The loop bench's operating point at fast, again.** With RB the operating point at fast failed
  (gmin and source stepping), and ngspice's transient fallback then stopped in CHARGE with no leak, or
  landed on a point whose margin came out up to 5 deg off a converged one. Fix: rshunt 1 Tohm in the
  loop bench (at most 3.6 pA a node against its 1 nA no-leak case): the operating point converges
  directly at every corner, phase and leak, and the margins at typ did not move.
- **FB floated while FEN was low.** Fix: a pull-down holds FB at 0 V while FEN_H = 0 (its defined idle
  level); every test starts from FB at 0 V, the case the settle bench runs.
- **The offset bench's operating point failed at fast** and at 8 of 30 mismatch samples there (2 of 30
  at slow_cold); ngspice's transient fallback left the comparator's and the slice's latches mid-rail
  and the loop out of regulation (vos -1.26 mV, I_B2' - I_B2 1.18 uA, both artefacts). Fix: the offset
  and settle benches power up from 0 V and take their values from a transient, averaged over the last
  microsecond (instantaneous currents carried +/-0.4 uA of step noise).

## rsense

- **SNS settled too slowly for a 1 us SENSE.** 9.6 pF of decoupling on 20 kohm (about 230 ns at wcs)
  left 5.9 mV after SENSE (review R15). Fix: 3.07 pF on SNS and on REF alike; with the pass device,
  the bypass drain, the comparator's gate and wiring, about 85 ns at wcs.

## cmp

- **Wrong or random decisions.** A strong tail discharged the inner nodes in about 3 ns with the input
  pair in triode, and the SR latch loaded the two outputs unequally by its state: wrong decisions for
  inputs up to 40 mV, changing with the simulator's time step. Fix: weak tail (l = 10u), 0.2 pF
  integration caps on the inner nodes, longer latch devices (l = 2u), low-trip-point buffers ahead of
  a NOR latch.

- **Missed its decision at 125 C at TCLK 8 MHz** (the slow corner and ff, 125 C, low supplies; found
  by make crossings). After regeneration the losing output fell only as fast as the 0.5u/10u tail
  discharged the 0.2 pF integration caps and crossed the latch buffers' trip point about 180 ns after
  CCLK rose, after CCLK had fallen at 125 ns: the latch kept its old result whatever the input. Fix:
  tail 2u/10u: 50 ns at slow; the inner nodes still integrate for 5-10 ns, so the earlier failure (3 ns)
  does not come back; +/-1 mV and SNS at 0 V decided right at all seven conditions and at two
  maximum time steps (2 ns and 0.2 ns).

## Layouts (fa, rsense, cmp in Magic Tcl)

rsense:
- **Metal2 pads on the gates.** Magic's DRC flagged M2.b (two fingers) and M2.d (one finger) inside
  the kit's MOS generator cells, which put metal2 on the gate contacts by default. Fix: `viagate 0`,
  gates joined on metal1, one-sided gate contacts on BYP's inverter.
- **Via enclosure.** Stacked vias painted at exactly the via's size failed M2.c1, V2.c1 and M3.c1.
  Fix: each metal of a stack 0.1 um larger than its via; the metal3 spines then 1.2 um wide, since
  1 um spines under wider pads left M3.b notches.
- **TopMetal1 plates 1.6 um apart (TM1.b, 1.64 um).** The two stacked caps of a column with touching
  metal5. Fix: 1 um more between them.
- **Latch-up spacing (LU.b, KLayout deck).** BYP inverter's n+ was about 22 um from the p+ ring (20 um
  allowed). Fix: a p+ tap beside it under its VSS line.
- **Half-grid offsets.** The centre of a `findlabel` box is 2.5 nm off the grid, which put via2 off
  the 0.2 um drain strips. Fix: the label's lower-left corner.
- **RS 1.2% higher when cut into segments** (20.17 against 19.93 kohm at typ, from 16 resistor heads
  instead of 2). Not repaired: RS and RR rise alike, so the threshold (their ratio) does not move, and
  SNS's time constant goes from about 85 to 86 ns.

fa:
- **A strip with no label.** The script stopped on 'no label MIN/D14': the kit's MOS generator
  labels every diffusion strip but the last. Fix: each strip's position from D0 and the D0-S1 pitch.
- **X split in two in LVS.** CC's bottom plate was a net of its own: a via3 was missing where the
  metal4 riser meets the metal3 track to CC. Fix: the via.
- **pSD.i, pSD.j on the small switches.** One gate contact turned off (topc 0 or botc 0), so that a
  source could run straight to its ring in metal1, brings the pSD implant too close to the gate. Fix:
  both gate contacts kept; each source reaches its ring by a metal2 escape and via1.
- **M1.e (21 places).** Metal1 beside a line wider than 0.15 um over more than 1 um needs 0.22 um:
  rails lying on the rings made them wide along the input pair's and mirror's long gate stubs, 0.185 um
  away, and so did metal1 gate bars. Fix: rails 0.24 um off those rings, joined at the ring corners;
  gates tied through via2 to metal3.
- **M2.d (11 places).** The generator's metal2 gate stubs for l <= 0.6 um are under the 0.144 um2
  minimum area. Fix: each stub lengthened by 0.35 um in metal2, away from the device.
- **M3.b.** A 0.07 um notch between a via pad and a wire of the same net. Fix: equal widths.
- **The loop bench's operating point failed at fast on the extracted fa** (gmin and source stepping,
  then the transient fallback) for the no-leak case, drawn as a 1.8e15 ohm resistor, a conductance far
  below gmin. Fix: 'no leak' is 1 nA (1.8 Gohm); the margins at 10 and 20 uA did not move.

cmp:
- **An offset of 0.5-1 mV drawn into the layout.** The first clean draft decided wrong at fast at
  +/-1 mV (REF at VDDH - 0.2 V) and +/-0.5 mV, where the schematic decided right; it leaned to flagging.
  Cause: the tail's drain strip and track sat on one side, so D2 coupled more to T; the second row's
  dummy ties crossed the block; D1's dummy contacts lay under the input tracks and D2's did not; OP's
  track ran over the p+ ring and ON's did not (D1 18.7 fF against D2 19.6 fF, ON 9.8 against OP 10.2).
  Fix: the tail as two fingers with its drain on the axis, dummies tied locally, INP and INN tracks
  the full width, the ON/OP crossing between the rings: D1 17.6 and D2 17.8 fF, ON and OP equal; right
  at +/-0.5 mV at the four corners (one-off decks, not the configuration's row, which runs +/-3 mV).
- **Metal2 spacing on the 1 um devices.** Gate stubs drawn from the contact's centre reached 0.19 um
  (diagonally) from the strip ends. Fix: stubs start 0.15 um further out.
- **MIM.e in Magic's own DRC** (spacing of TopMetal1 tabs to unrelated metal6) on tabs connected to
  the caps: the kit's KLayout deck, which is the sign-off's, reports nothing there; left as drawn.

## seq (synthesis to SPICE)

- **Two outputs shorted to their own output cells' inputs.** The synthesis top named the inner wire
  of each output `byp`, `cclk`, ... beside the ports `BYP`, `CCLK`; SPICE reads names without case, so
  in the transistor netlist each output cell's input and output were one node and BYP and CCLK sat at
  0.13 V: no bypass, no compare clock, every MASK bit 0 in the chip bench. The d_cosim view (Verilog,
  case-sensitive) did not show it. Fix: inner wires are c_NAME, and scripts/seq_views.py stops on any
  two nets that differ only in case.

## seq (the stock OpenROAD flow, flow/)

- **Output delays ate the bounds of the unclocked paths.** The first flow/seq.sdc gave every output a
  TCLK output delay of 105 ns (a 20 ns budget) and bounded TEST_EN, RST_N and CODE to the outputs by
  set_max_delay 20; OpenSTA subtracts the output delay from such a bound, and those paths read -85.8
  ns of slack (OpenSTA on the project's own netlist, before any flow run). Fix: the outputs carry no
  output delay, only set_max_delay 20 to every output, which times the registered outputs from
  TCLK's rise and the gated ones from their inputs.
- **Hold allowance of jitter.** With 0.25 ns of clock uncertainty on hold as well as setup, the flow
  added some 34 delay buffers for hold (66 timing-repair buffers against 32). Jitter does not move
  a flop against another on the same edge: hold keeps 0.05 ns.
- **Synthesis's delay target read as 0.** The platform takes ABC's target from a line 'set clk_period'
  or a literal -period in the SDC; the SDC named its variable otherwise, and ABC ran with -D 0. Fix:
  the variable is clk_period. The netlist came out the same on this block.
- **A minute on one short.** With the platform's placement density (0.65) the cells sat packed in
  the core's middle and the detailed router spent a minute of its 117 s on one stubborn short. Fix:
  PLACE_DENSITY 0.4, detailed route 36 s.

## Benches and simulation

- **Probes through an instance lost their hierarchy once cmp was drawn.** With cmp's layout key set,
  signoff rewrote v(xfl.xfa.X) in the settle bench to v(xfl.xfa_X), as for a net inside a flattened
  drawn cell, and ngspice found no such vector; every two-level probe under xfl was rewritten, into
  bias (not drawn) too. Cause, found by trial: the instance line of xfl holds the net CMP, which
  signoff matched, without regard to case, to the cell name cmp; with the net renamed (and nothing
  else changed) the probes stayed as written. Fix: the net is CMPL in every SPICE level and bench, and
  no net is named after a drawn block. The command's behaviour is recorded here, not changed.

- **cmp's offset search stopped with 'timestep too small' as the comparator decided.** The search
  (benches/blocks/cmp_offset.sp, nine or ten decisions a run on the extracted cmp under mismatch) at
  ngspice's default reltol (1e-3): 4 of 150 runs stopped, each 16-36 ns after a clock's rise, with
  ngspice naming a VDDL-side node that sat within 0.1 uV of 0 V (the clock buffer's inner node, ls_up's
  input inverter); the one-decision ramp bench before it had not shown it. Tried on the stopped runs:
  itl4 = 50 (still stopped), a 1 ns maximum step (another sample stopped), the search's feedback cut
  after its last step (still stopped, so the bench's behavioural sources are not the cause). Fix:
  reltol 1e-4 in that deck; three of the stopped runs, rerun so, reached their end, and so did 100 of
  100 runs of the final deck. Cost: twice the run time.
- **The offset search's decisions were not monotonic by a few uV.** In 3 of 90 runs (slow and fast)
  the comparator decided 1 at a V(SNS) - V(REF) 7.5 to 26 uV above one it had decided 0, and the post
  script, which demanded strict order, gave no figure. Fix: an inversion up to 0.1 mV (against an
  offset sigma of about 2 mV) is taken, and the figure is the middle of the disputed span.
- **A bench current source at 0 A leaves its node undefined.** With IBIAS from an ideal current source
  held at 0 until VDDH was up, the chip run stopped with 'timestep too small' during the VDDH ramp.
  Fix: the bench's IBIAS and ITREF sources ramp with VDDH and have 100 Mohm of output resistance.
- **d_cosim cannot be reset.** After `reset`, Icarus reports that the VVP simulation has already run,
  and a second transient runs no test. Fix: the threshold search is a command bench
  (benches/thr.py), one ngspice process a step.
- **'Timestep too small' at PWM edges in the dead-time generator.** Its starved sources S1 and S2 had
  no capacitance of their own and hovered within microvolts of 0 V; ngspice stopped there at the first
  PWM edge after a long self-test (chip, modes) and in edges at fast. Fix: the estimated wiring
  capacitance on every net of every leaf cell (1 fF + 0.3 fF a terminal, doc/blocks.md): the
  dead-time generator alone, fed by ls_up from a 0.3 ns PWM source, then ran 20 us (175 PWM edges)
  at all four corners at ngspice's default reltol with 2 ns and 5 ns maximum steps, and edges, power,
  modes and the chip bench's PWM phase reached their end.
- **A pad pin with no capacitance stops ngspice.** The IBIAS pin stopped the power-up bench at fast
  during the supply ramp (and a block bench at tt with bcs passives). Fix: 20 fF of pad, ESD and
  wiring on IBIAS and ITREF as on every other pin.
- **'Timestep too small' at TCLK edges in the sequencer's transistors.** With every net of the
  sequencer's netlist loaded by the rule, the transistor sequencer still stops ngspice at a TCLK
  edge, reported at a gate-only input node (RST_N, TCLK) or at the inner node of a cell driving one.
  Runs of the sequencer alone (its transistor netlist with its pins driven as in the chip bench, 6 or
  10.2 us at TCLK 8 MHz), each changing one thing at gear and default reltol, stopped between 2.2 and
  5.2 us: abstol 1e-8, 1e-9 or 1e-12, vntol 1e-4 and 1e-5, gmin 1e-11, maxord 1, trap, reltol 3e-4,
  200 fF on RST_N, RST_N from the source with no resistance (the stop moved to TCLK), 10 kohm from
  RST_N to VSS, every input from a kit buffer cell (the stop moved into the buffer), TCLK edges of 3
  and 5 ns, inputs 20 mV beyond the rails, and the kit's gate-current and GIDL switches off in a copy
  of its models outside the project. With every input from a kit buffer, abstol 1e-9 and chgtol
  1e-16 each ran the whole of a 6 us run at fast (one run each). The kit's cells with the rule on
  their inner nets ran 6 us at typ; with buffer drivers as well, 10.2 us at fast; but signoff
  simulates the kit's own cell netlists, so that does not serve the sign-off. Only reltol 1e-4 carried the
  sequencer alone through 10.2 us at typ, slow and fast, at about twice the cost (55 s a simulated us
  alone). The whole chip bench at reltol 1e-4 with 2 ns steps reached its end with no error at typ
  in two runs on earlier netlists (31 min of CPU each) and stopped at fast at 9.43 us (RST_N) after
  25 min; with kit buffers driving the inputs it stopped at fast at 7.74 us (IBIAS). In the sign-off
  run (pads on IBIAS and ITREF, the landed cells) it ended with errors = 0 at typ, slow and fast (34,
  31 and 48 min) and had not finished at slow_cold after 90 min. So chip carries reltol 1e-4 in its
  deck and its cost sets the sign-off's (doc/runtimes.md). Later attempts at the default reltol,
  plain ngspice on the committed decks: (a)
  the rule's capacitance also on the inner nets of the kit's cells, added from the sequencer's own
  netlist by hierarchical node names (so signoff's copies of the kit's cells get them too): the
  sequencer alone still stopped at fast (3.99 us); (b) that and kit buffers (sg13g2_buf_2) driving
  every input of the whole chip bench: stopped at typ at 4.43 us; (c) the KLU solver: the sequencer
  alone stopped earlier (2.30, 2.80 and 2.68 us at fast, typ and slow_cold); (d) Sparse with pivrel
  0.1 or 0.5: the same stop as with the default (4.925 us at fast); (e) at reltol 1e-4, a 10 ns
  maximum step: stopped at typ at 3.24 us. The node ngspice names (rst_n) is the first node of the
  deck that failed its convergence test, not necessarily where the trouble is. A profile (perf) of a
  threshold step puts about three quarters of its time in the PSP model's evaluation: the cost is the number
  of Newton iterations times the devices. The first 4 us of the chip bench at typ, reltol 1e-4, took
  5054 time points, 16802 iterations and 324 s: about 4000 points for the 31 TCLK half-cycles after
  2.05 us, some 125 a half-cycle where the 2 ns maximum step alone would give 31. At reltol 1e-4
  with KLU, plain runs with a breakpoint every 1 us (a stop and a resume, set to watch the run's
  progress) ended with errors 0 at all four corners, slow_cold in 29 min of CPU; in the next whole
  sign-off run, the same deck without those breakpoints ended with errors 0 at typ, slow and
  slow_cold but stopped at fast at 9.05 us, at a TCLK edge. So where a run stops is set by its time
  grid, not by the circuit: at typ, slow and slow_cold the gates under test sat at the same
  voltages (forced_mv the same to the microvolt) with and without the breakpoints. The chip deck keeps them: with a breakpoint every
  1 us it reached its end with errors 0 at all four corners in `signoff sim` (29-35 min of CPU a
  corner). A run that stops still gives no figure, and signoff voids any run in which ngspice
  reports an error, so a rerun inside the deck would not serve.
- **The chip bench stopped at fast again once fa, rsense and cmp were extracted** (at 8.05 us, a TCLK
  rise, 'trouble with node rst_n'; typ, slow and slow_cold ended with errors 0 in the same sign-off
  run). Plain runs of that run's deck at fast, one change each: as it was, the same stop (the run is
  repeatable); the 35 floating rppd-body nets of the extraction tied down by 1 Gohm instead of
  1e15 ohm: stopped at 7.80 us; a 1 ns maximum step: 8.68 us; Sparse instead of KLU: 4.30 us; 1 pF on
  the RST_N pin (20 fF before): 5.93 us; 1 pF on RST_N, TEST_EN, CODE0 and CODE1: 8.30 us ('trouble
  with node tclk'); breakpoints every 0.5 us: reached its end, errors 0; breakpoints moved to the half
  microseconds (0.5, 1.5 ... 10.5 us): reached its end, errors 0 (29 min of CPU), and then at typ,
  slow and slow_cold too. Every stop falls about 0.55 ns into a TCLK rise, with the step at 2.5e-21 s.
  The deck keeps the half-microsecond breakpoints; the cause was found later (next item).
- **The chip bench stopped at fast again with the bypass resistor RB and Rz 49 kohm** (5.30 us, 0.55
  ns into a TCLK rise, 'trouble with node rst_n', the stock and the faster ngspice alike; typ, slow
  and slow_cold ended with errors 0). Cause, found with a logging wrapper around the kit's PSP model
  (a scratch copy outside the project, not committed): at a TCLK edge one Newton solve of a
  sequencer flop (a node between two series devices) ran away over its 100 iterations to about
  1e7 V, where the PSP model (no voltage limiting) returned NaN; ngspice 45 evaluates OSDI devices
  at the last iterate and does not restore it after a rejected step, so every retry, however small
  the step, started from NaN ('trouble with node rst_n' is a stale label: ngspice's convergence test
  returns on NaN without naming the node). With the wrapper restoring the last accepted solution
  after a failed solve, the unchanged deck ended at fast with errors 0 after 13 recovered failures,
  each about 0.7 ns into a TCLK rise. So any first Newton failure is fatal, and where one falls is
  set by the time grid, not by the circuit: of six grids tried at fast, four stopped (the half
  microseconds, breakpoints at 0.75 us plus whole microseconds, every 0.5 us, a 1.9 ns maximum step)
  and two ended (breakpoints at 0.25 us plus whole microseconds; the half microseconds and 5.0 us),
  each with errors 0 at all four corners and the same figures to the microvolt; 3 ns and 5 ns TCLK edges stopped too, and cshunt did
  not move the stop. A 0.1 ns maximum step had no failure up to 2.75 us but costs about ten times
  the time. Fix: one more breakpoint, at 5.0 us: the run ends with errors 0 at all four corners,
  the forced voltages as before. The real fix (restoring the last accepted solution in ngspice's
  transient loop) is in the simulator, which the project does not build; a later change of the
  netlist may again put a first failure on the grid. The model bench's front deck stopped the same
  way at fast, 5 ns after its first PWM rise: with a 1.5 ns maximum step (2 ns before) it ends at
  every corner, its figures within 2 ps of the 2 ns runs at typ, slow and slow_cold.
- **A finished run can still be wrong: the sequencer stuck in WARM at fast.** A chip run at fast with
  loose tolerances (reltol 5e-3, vntol 5e-5, abstol 1e-11, rshunt 1e11) reached its end with FEN
  high from 10.5 us but TST0 and CCLK never rising and DONE low (13 errors), while the same deck at
  reltol 1e-4 passed the first compare (the review of the whole circuit ran both). Cause: the
  tolerances, by that comparison; the mechanism inside the sequencer was not traced. The case stays as the chip bench at fast (the
  function row), which at reltol 1e-4 passes WARM and the whole test with errors = 0 (sign-off run);
  no bench runs at those loose settings.
- **A finished run can be wrong at the default reltol too: a mask flop flipped (G2).** The chip bench
  at ngspice's default reltol, with every input of the sequencer written as a PWL with a corner every
  0.1 ns along its 1 ns edges (so that the input edges do not stop the run), reached its end at ss,
  125 C (typical supplies) with errors = 8: MASK1, written 1 at its WRITE edge at 6.05 us, fell to 0 at
  7.73 us, just as CMPL fell with the next segment's decision while TCLK was high. No flop of the kit
  changes state without a clock edge; the same deck at reltol 1e-4 ended with errors 0. (Review of the
  four-corner sign-off, G2; run outside the project's benches, not repeated here.) Cause: the
  integration error of the transistor sequencer at the looser tolerance. Fix: every bench with the
  sequencer as transistors (chip) keeps reltol 1e-4, and the cost trims of the sign-off shorten what
  the benches simulate, never their tolerances.
- **The power-up bench stopped at the IBIAS node at fast.** Attempts, each run at
  the four corners: (1) the first version started from initial conditions (uic) with every latch at
  1 and VDDH up, and never reached its end (over 27 min of CPU a corner, 27 us at 2 ns steps; its
  slices' pre-driver nodes started at 0 V, a bench artifact); (2) the bench now makes the worst state
  physically (both supplies up with every input high, then VDDL lost and ramped back over 5 us, 7 us
  in all, no initial conditions): errors 0 at typ and slow, but at slow_cold and fast ngspice stopped
  in the supply ramp at 0.31 and 0.23 us, node IBIAS; 20 fF on the IBIAS and ITREF pins carried fast
  through once, with the repaired lvok that was later withdrawn; (3) the supply and bench-current
  ramps slowed to the chip bench's (0.1-0.6 us): slow_cold stops at 1.13 us (as VDDL is lost) and fast
  at 0.44 us, still at IBIAS; (4) the inputs raised only once both supplies are up (0.65 us), so
  that the force loop and bias mirrors are off through the supply ramp as in the chip bench: errors 0
  at typ, slow and slow_cold; fast stops at 1.10 us, at IBIAS, as VDDL is lost and the mirrors switch
  off. The same node stopped the loop bench's operating point at fast (every
  method ngspice has, gmin and source stepping and the transient fallback); with .nodesets (slice 0 in
  its TEST state, the loop near regulation, IBIAS and VBN near their values) its transient fallback
  now converges there (signoff notes that fallback), and either nodeset alone still failed. The
  power-up bench has no operating point to guide. (5) Where it stops: with every node saved up to
  1.097 us at fast, lvok's HOLD_H is rising there (0.01 to 0.75 V in 6 ns) as VDDL reaches 36 mV,
  so every latch and slice is being cleared at once; IBIAS sits still at 1.78 V, so the node ngspice
  names is not where it fails (the name is the first node that failed its convergence test, and
  IBIAS is among the first nodes of the deck). A 0.5 ns maximum step and the KLU solver each stopped
  at the same point (KLU after 9 min of CPU). Fix: reltol 1e-4 in the deck, as in the chip bench:
  errors 0 at all four corners (3.6, 3.7, 8.0 and 6.9 min of CPU at typ, slow, slow_cold, fast,
  plain ngspice on the bench as committed).
- **The power-up bench's trim (review R23): KLU and a 5 ns maximum step stopped it; a gate check
  started too early.** PWM now runs only while VDDL is between 0.5 and 1.0 V, and the quiet stretches
  are shorter (VDDL lost at 0.8 us, the ramp from 1.1 to 6.1 us, the end at 6.3 us). Tried on the way
  (plain runs, stock ngspice): (1) the ramp from 1.0 us with the gate check from there: 4 errors at
  slow, every gate at 1.50 V at 1.0 us, since at ss, 125 C HOLD clears the latches only at 1.02 us
  (0.12 us after VDDL reached 0; 0.90-0.94 us at the other corners); fix: the ramp and the gate check from
  1.1 us. (2) The KLU solver, which halved chip and modes at the slow corners: stopped at fast at
  0.102 us, in the supply ramp ('timestep too small', node IBIAS). (3) A 5 ns maximum step: stopped
  at 4.49 us, inside the PWM window, at the dead-time generator's starved source S1 (node
  xc.xdt.s1), as modes did at 5 ns; that run was at ff, -40 C, VDDL 1.32 V but VDDH 3.0 V (a slip in
  the hand-made deck, not rerun at 3.6 V). (4) The worst state held 0.05 us instead of 0.15 us before
  VDDL is lost: errors 0 but 547 s at slow_cold against 444 s. The deck keeps Sparse, 2 ns and the
  loss at 0.8 us. Where the time goes at slow_cold (the deck with the ramp from 1.0 us, 444 s; runs
  of it cut short): 53 s to 0.64 us (the supply ramp), 51 s to 0.79 us (every latch and the force
  loop switching on), 42 s to 1.0 us (VDDL lost), 11 s for the 2.3 us of quiet ramp up to the PWM
  window, 287 s in the window and after: about 100 time points a PWM period while HOLD is high and
  about 320 once lvok has released (the dead-time generator and the slices' drivers switch). Cutting
  0.8 us of quiet circuit saved only 6 s there (444 s against 450 s).
- **A 5 ns maximum step stopped the modes bench at fast.** With KLU and 5 ns, modes ran to its end
  with errors 0 at typ, slow and slow_cold but stopped at fast at 20.8 us, in the last PWM burst, at
  the dead-time generator's starved source S1; with KLU and 2 ns it ran to its end at all four
  corners (errors 0). Fix: modes keeps 2 ns and takes KLU. The threshold step (no PWM edge in its
  run) runs at 5 ns with KLU at all four corners, its sense margin within 5 uV of the 2 ns runs.
- **The Sparse solver made slow corners crawl.** The chip bench at slow_cold (reltol 1e-4) had not
  finished after 90 min in the sign-off run; with KLU it ended with errors 0 after 29 min of CPU.
  modes at slow_cold and fast took 20.4 and 15.9 min with Sparse in the sign-off run, 9.1 and 9.3
  with KLU; at slow_cold, Sparse took 22.0 min in a run beside the KLU ones (plain ngspice, seven to
  ten runs sharing the eight cores). Fix: chip, modes and the threshold step select KLU in their
  decks.
- **The threshold step's cost (review R21): trims that failed or did not pay.** A step of the deck
  before (2.8 us) took 2467 time points, 578 rejected, and 8522 Newton iterations at typ (sample 1,
  10.03 uA); its time points by phase: power-up and reset to 0.45 us 384, the three TCLK cycles to
  FEN 191, WARM 245, CHARGE 519, SENSE 632, COMPARE 168, WRITE to the end 328. In SENSE, where the
  sequencer's outputs stand still, each TCLK cycle took about 79 points against 25 at the 5 ns
  maximum step: each edge of the TCLK pulse is two breakpoints, after each of which ngspice restarts
  from a tenth of its step. Tried, each on that step unless said:
  (1) `.option trtol` 1, 7 or 20: the same run to the point, since ngspice sets trtol to 1 in any
  deck with XSPICE devices ('Reducing trtol to 1 for xspice A devices').
  (2) `.option xtrtol=7`, which overrides that: 37% fewer iterations alone, 45% with the trims kept,
  the margin within 26 uV of the deck before at the tests that bracket every sample's trip at typ
  and slow; but at slow_cold sample 1 MASK0 came out 1 at 10.118 uA and 0 at 10.218 uA (the deck
  before: 0 and 1), CMPL rising 20 ns after CCLK_H and falling back 9 ns later, and typ sample 5
  flipped at 9.997 uA. The comparator decides slowly near its trip (CMPL 30 ns after CCLK_H at
  slow_cold with 4.6 mV of margin, at most 2.2 mV beyond its trip), and the looser truncation error
  spoils that race. Not used.
  (3) TCLK as a digital source (XSPICE d_source into d_cosim, no analog TCLK): no extra points at
  TCLK edges at all (1344 points up to 2.65 us), but ngspice stopped there, at the MASK0 write, with
  'time reversal (2.6505e-06->2.649923e-06) in Icarus Shim VPI': the analog step that held the
  digital event was rejected after Icarus had run past it. Not used.
  (4) A smooth TCLK (tanh of a sine, no breakpoints): with edges of about 1 ns, 2489 points and 890
  rejected; with edges of about 10 ns in the new deck, more iterations than its pulse (6196 against
  6154). Not used.
  (5) The sequencer's ten unused output buffers (EN1-3, TST1-3, MASK1-3, DONE) taken out of the
  step: no fewer iterations (6212 against 6154), and the margin moved from 0.124 to 1.046 mV (cause
  not traced; their output nets were left with no device). Not used.
  (6) The prefix shortened by 0.2 us saved some 15 time points: the supplies' ramp costs about 230
  points, and the new step 1750-1784 whether the ramp takes 20, 50 or 100 ns; TEST_EN still needs
  three TCLK cycles to start the test. Kept, as it does no harm. A 10 ns maximum step saved 3% of
  the iterations: not used.
  What paid, as committed: TCLK with 10 ns edges, their middles where the 1 ns edges had theirs (9%
  fewer time points), the run ended 50 ns after MASK0 is written, at 2.51 us instead of 2.8 (6%),
  and trapezoidal integration in this deck (18%): 1750 points and 6154 iterations at typ; 25-29%
  fewer iterations at each corner and 28% less stock CPU a step (doc/runtimes.md). The margin stays
  within 25 uV of the deck before (3 uV at typ, 2 at fast) and MASK0 the same at 63 of the 64 tests
  that bracket the 32 samples' trips at the four corners (the other: next item); the whole bench at
  the four corners gives every sample's trip within 0.0011 uA of the deck before, in the same
  bracket, with the same 143 tests.
  The search: its first search test sits at the margin's zero and brackets the trip with the next
  one in 17 of the 32 samples; the others miss by 0.1-0.2 uA, the comparator's offset, which no
  margin shows, so a fit through more margins cannot place the tests better (the margin at the first
  search test is within 0.35 mV, 0.02 uA, of zero at every corner). The search now steps by the
  resolution four times before doubling, which saves a test where a trip lies 0.2-0.3 uA from the
  zero (none of the 32 does).
- **The trip carries some 0.03 uA of numerical scatter at slow_cold.** At slow_cold sample 8 the
  deck before flags 10.054 uA and not 10.044, the new deck flags 10.0765 and not 10.074, and the new
  deck with a 4.9 ns maximum step instead of 5 flags 10.064 and 10.074: the slow decision (previous
  item) moves with the time grid by some 0.5 mV of margin. So a trip within about 0.03 uA of a
  search test can fall on either side of it, and the reported trip can move by the resolution from
  one deck to another (in the whole bench it did not: the new deck flagged 10.0734 uA there). The
  trips (9.92-10.22 uA) lie at least 1.78 uA inside the row's 8-12 uA.
- **The whole circuit with four slices has no DC operating point at full supply** (the slices'
  interlock loops). Fix: every bench powers up from 0 V.
- **Icarus's $isunknown flagged outputs that showed no x** in the sequencer's smoke bench (since
  replaced by tb/seq_tb.sv), and again in the reset test on an element of an array of output
  vectors (5952 unknown outputs reported, every one printed as 0 or 1); both benches use
  `^{...} === 1'bx` or `!==` against 0 and 1 instead. An RTL reset held low from time 0 never fires
  in Icarus (no edge): the benches start RST_N unknown and lower it later.

## The model and the sequencer's bench

Found by the sequencer's bench (tb/seq_tb.sv) around the model (model/orislicedrive.sv). Both came
from the model's device events being transport delays (nonblocking assignments with an
intra-assignment delay), which a later command did not cancel. Fix, for both: each slice's command
changes count up a number; a start lands only if no change came after it and the other device is off
(the slice's own interlock does this in the circuit), the force only if TST is still high; a turn-off
always lands. With it the bench gives 0 failures on the RTL and on the netlist; its cases stay in it,
last, named "model fault".

- **M1: an EN pulse shorter than 1.8 ns left both output devices of its slice on.** The
  pull-up's start, 3.8 ns after the command's rise, landed after its stop, 2.0 ns after the fall; the
  pull-down's start, 3.6 ns after the fall, then joined it. Case: MASK 0000, CODE 0 to 3 at 49 ns into
  the 50 ns PWM high (1 ns before PWM falls): G1-G3 rose to 3.30 V, then sat at 1.01 V with both
  devices on for 98.6 ns, until 2.2 ns after the next PWM rise. TEST_EN falling 0.5 ns before PWM
  falls, after a test at CODE 3, did the same to all four slices. In the gate-level run the zero-delay
  netlist pulses an EN for zero time where two CODE bits change at once (CODE 1 to 2, 2 to 1), which
  the model took as such a pulse.
- **M2: a TST pulse shorter than t_force (400 ns) left its gate forced with the slice OFF.**
  The force scheduled at TST's rise landed after TST had fallen and held the gate at VFORCE until TST
  next fell. Case: an abort at TCLK rise 6 of a test from reset (TEST_EN falls 165 ns into CHARGE of
  segment 0): G0 stayed at 1.650 V with DONE low and nothing driving.
- **The model's 1 ps integration step made the bench slow**: each PWM period with gates switching
  cost about 1500 steps of all four segments, 0.26 s of Icarus. Fix: the bench sets the model's step
  to 20 ps (the shortest time constant of the model's default parameters is some 0.66 ns). At 1 ps, with
  the model as it was before M1 and M2 were mended, the same checks failed with the same messages but
  for the depth of one dip; the mended model was not run at 1 ps (doc/runtimes.md).
- **The bench's aborts left five phases of the segments' tests without one.** Its aborts with TCLK
  running reached SENSE in segment 0 only, no phase of segment 2 but WRITE (where no TST is high)
  and neither CHARGE nor SENSE of segment 3; only the abort with TCLK stopped fell in CHARGE of
  segment 2. A slip of rtl/seq.sv that keeps one TST high after TEST_EN falls, until the next TCLK
  rise, in one phase of one segment (tried on a scratch copy, not committed; a flop beside tst_q that
  the test reset sets from the phase it cuts short, ORed into that TST) failed no check in SENSE of
  segments 1, 2, 3, in COMPARE of segment 2 and in CHARGE of segment 3. Fix: six more aborts from
  reset, at rises 26, 34, 40, 45, 48 and 54, so that TEST_EN falls in every phase of each segment's
  test; the bench names the phase of each abort from the sequence it expects and stops without a
  figure if a phase of a segment's test has none. The same twelve slips (CHARGE, SENSE, COMPARE of
  each segment; in WRITE no TST is high) now fail 2 to 8 checks and monitors each; segment 2 in SENSE
  fails 3 (TST not low at once after the abort, the monitor of test outputs with TEST_EN low, G2 left
  at VFORCE in the microsecond after it), against 0 before. The bench went from 4183 checks to 4261.
- **Icarus 13 traps met on the way:** it stops with an assertion (elab_expr.cc) on a member of a
  packed struct read straight from an array element (the bench copies the element first); it refuses
  `return` in a function that a fork-join_none block calls (the bench's gate() assigns its name);
  `before` is a keyword in -g2012; it does not support a parameter that is an unpacked array, nor a
  function with an output argument (the bench's phase_at and seg_at are two functions).
