# Design failures

Each failure met on the way, with its cause and its fix. Figures are from ngspice runs of the
schematics (no layout exists yet) at the corner named.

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
  capacitance). **Open** (signoff/pending): the cell stays as it was, the crossing unmet.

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

## seq (synthesis to SPICE)

- **Two outputs shorted to their own output cells' inputs.** The synthesis top named the inner wire
  of each output `byp`, `cclk`, ... beside the ports `BYP`, `CCLK`; SPICE reads names without case, so
  in the transistor netlist each output cell's input and output were one node and BYP and CCLK sat at
  0.13 V: no bypass, no compare clock, every MASK bit 0 in the chip bench. The d_cosim view (Verilog,
  case-sensitive) did not show it. Fix: inner wires are c_NAME, and scripts/seq_views.py stops on any
  two nets that differ only in case.

## Benches and simulation

- **A bench current source at 0 A leaves its node undefined.** With IBIAS from an ideal current source
  held at 0 until VDDH was up, the chip run stopped with 'timestep too small' during the VDDH ramp.
  Fix: the bench's IBIAS and ITREF sources ramp with VDDH and have 100 Mohm of output resistance.
- **d_cosim cannot be reset.** After `reset`, Icarus reports that the VVP simulation has already run,
  and a second transient runs no test. Fix: the threshold search is a command bench
  (benches/thr.py), one ngspice process a step.
- **'Timestep too small' at edges.** The PSP transistors stop ngspice at a clock or PWM edge unless:
  every input pin carries its pad and wiring capacitance (20 fF; without it the sequencer's
  transistors stop at a TCLK edge); the maximum time step stays at 2 ns in benches where PWM switches
  (at 5 ns the first PWM edge stops the run in the dead-time generator's starved node; edges and
  power pass at 2 ns). **Still open:** in the chip and modes benches, where the first PWM edge comes
  after the 40 us self-test, ngspice stops at that edge in the dead-time generator's starved node
  (chip at typ: gear at 5 ns steps; gear with a source holding the step at 1 ns through the PWM
  phase; modes: gear and trapezoidal at 5 ns). The trapezoidal rule passed that edge in the edges
  bench but stopped the chip bench at a TCLK edge at 24.5 us in the sequencer's transistors; gear at
  2 ns was still running after an hour. Up to the PWM phase the chip run at typ is clean (DONE by
  41 us, MASK 0010, each gate under test within 4.1 mV of VREF, no stray gate, no cross-conduction),
  and so is the modes run's first phase. Relaxed tolerances (reltol 1e-3, vntol, abstol, rshunt,
  gmin, cshunt, itl4) were each tried on shorter runs and moved the stop, not removed it.
- **The whole circuit with four slices has no DC operating point at full supply** (the slices'
  interlock loops). Fix: every bench powers up from 0 V.
- **Icarus's $isunknown flagged outputs that showed no x** in the sequencer's smoke bench; it uses
  `^{...} === 1'bx` instead. An RTL reset held low from time 0 never fires in Icarus (no edge): the
  bench lowers RST_N at 10 ns.
