Design review
=============

The plan was reviewed before design work by reviewers given only the specification and the plan,
who worked concrete cases through it by hand; a second reading of the plan added the cases S1-S5.
After the first whole circuit stood, a review of it ran the landed decks at the corners (F1-F5), and
two more rounds reviewed the change to an 8 us self-test (R13-R15) and where the sequencer runs as
transistors (R16-R18). L1-L3 are findings on the drawn blocks (fa, rsense, cmp) and their extraction.
A review of the four-corner sign-off ran the landed decks again and found G1-G5 (cost, numerical trust,
two block benches), and a fourth round reviewed the sign-off's budget (R19-R23). A fifth round
reviewed the plan of the SHAPE mode and of the blocks still to draw (R24-R28), and a review of the
model, the sequencer's verification and the cost trims ran them and found M1-M5.
Each fault below is in the plan as fixed. The last column names the test or run that covers it and
what that run gave; "not run yet" means the covering run is written but its result is not in yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covering test or run, result
   * - R1
     - VDDH up before VDDL: every level-shifter latch settles by mismatch, and an untested segment
       can be driven or left floating.
     - serious
     - lvok (VDDL-good hold in VDDH) forces every slice OFF and FEN, BYP, CCLK low while VDDL is low.
     - chip bench (VDDH 1 us before VDDL), modes bench (VDDL before VDDH): any gate above 0.3 V is an
       error. Result (sign-off run): chip.errors 0 at all four corners (gates at most 0.04 V through
       power-up and reset); modes.errors 0 at all four corners.
   * - R2
     - Drive depended on the self-test clock: with TCLK stopped after DONE, TEST_EN did not start
       or stop the drive.
     - serious
     - EN = DONE & ~TEST_EN & sel(CODE, MASK), combinational; the synchroniser only starts a test.
     - modes bench phase B (TCLK stopped after DONE, TEST_EN toggled) and the sequencer's bench
       tb/seq_tb.sv (cases "TCLK stopped low/high after DONE": EN and DONE 1 ps after each TEST_EN
       edge, the gates within 15 ns). Result: those cases pass on the RTL and the gate-level netlist
       (and passed in the smoke bench it replaced, 48 checks each); modes.errors 0 at all four corners
       (sign-off run).
   * - R3
     - The self-test forced masked segments on (MASK reset to 1111; a retest forced G1 again).
     - serious
     - MASK resets to 0000, EN needs DONE, a flagged segment is never forced again until RST_N.
     - modes bench phase C (G1 stays below 0.3 V and keeps its bit in a second test). Result:
       modes.errors 0 at all four corners; G1 at most 0.038 V in the retests.
   * - R4
     - The threshold bench alone would overrun CI (transistor sequencer, ten transients a run).
     - serious
     - thr and modes run the sequencer's synthesised netlist in Icarus (d_cosim), its output cells as
       transistors; edges and power start from a finished test; chip alone runs it as transistors.
     - Run time of each bench at each corner, recorded in doc/runtimes.md. Result: thr 2.2-2.5 min a
       sample (4-6 steps), chip about half an hour a corner: both over budget (see R14).
   * - R5
     - The offset budget did not close (small pair, drain-voltage difference of the mirror).
     - serious
     - Input pair WL >= 150 um2, l >= 3 um; systematic offset <= 1 mV.
     - offset bench, 30 samples, and fa's own row (signoff/fa.toml: the systematic offset of fa
       alone in closed loop, at most 1 mV at every corner), both on fa as drawn and extracted.
       Result (sign-off run): abs(mean) + 3 sigma = 1.95 mV at typ (2.83 mV on the schematic before
       fa was drawn); fa_offset 0.035, 0.046, 0.051, 0.026 mV at typ, slow, slow_cold, fast.
   * - R6
     - The replica sink I_B2' ran at another drain voltage than I_B2 (12 uA against 10 uA).
     - serious
     - Both sinks cascoded; budget <= 0.1 uA.
     - offset bench prints ib2_diff_ua = I_B2' - I_B2 at each corner; thr at every corner. Result:
       0.0015, 0.0007, 0.0009, 0.0064 uA with no mismatch at typ, slow, slow_cold, fast; -0.061 to
       +0.075 uA over 30 mismatch samples at typ; trip 9.81-10.25 uA over 8 samples at each of the
       four corners (sign-off run).
   * - R7
     - Output devices oversized; the power lines were wrong.
     - minor
     - PU ~100 um, PD ~50 um from an R_on budget of 200 ohm at slow; lines re-split.
     - power bench prints p_vddh_mw and p_vddl_mw beside p_mw. Result: 1.796 + 0.0003 mW at typ.
   * - R8
     - The sense drop at threshold is 400 mV, and the comparator must decide at SNS = 0 V.
     - minor
     - Numbers corrected; the comparator's inputs are hv NMOS, SNS's low range checked.
     - modes bench phase C: a 375 ohm gate short on G3 must be flagged. Result: MASK 1010 after the
       second test at all four corners (modes.errors 0).
   * - R9
     - chip.errors' forced-voltage check would count the bypass transient and the switch's drop.
     - minor
     - Judged 50 ns before CCLK rises, in the last SENSE cycle; test switch R_on <= 1 kohm.
     - chip bench prints forced_mv_gN, the gate under test minus VREF at that time. Result: +0.041,
       -4.1, -1.0, +0.045 mV at typ and +0.20, -8.0, -1.9, +0.18 mV at slow for G0..G3 (leaks
       0/20/5/0 uA).
   * - R10
     - The bench load's fingers were 20 um wide, outside the model's range.
     - minor
     - ng = 100 (10 um fingers).
     - benches/bench_load.spice, used by every deck that drives G.
   * - R11
     - 3.6 V exceeds the hv devices' 3.3 V drain-source rating at the fast corner.
     - minor
     - The limit stands; the datasheet states it. Gate lengths 0.6 um (NMOS) and 0.5 um (PMOS) or more
       on devices whose gate sees 3.3 V.
     - doc/datasheet.md, Operating conditions: states that 3.6 V exceeds the 3.3 V maximum of the kit's hv
       model header, while the specification's range stands; the fast corner runs at 3.6 V.
   * - R12
     - An lv NMOS under an hv cascode weakens ls_up at slow_cold.
     - minor
     - Plain hv NMOS pull-downs gated at VDDL.
     - edges bench prints pwm_delay_ns and pwm_distortion_ns at each corner. Result: delay 0.55-1.31 ns,
       distortion -0.176 to -0.027 ns over the four corners (with wiring capacitance).
   * - S1
     - ls_up sized at slow_cold only: at ss, -40 C, VDDH 3.6 V with VDDL 1.08 V the latch PMOS is
       1.3-1.6 times stronger, and a shifter with 25% margin at slow_cold does not flip.
     - serious
     - ls_up's headroom corner is ss, -40 C, 3.6 V / 1.08 V; all twelve copies are sized there.
     - ls_up block bench at that crossing in make crossings (doc/crossings.md): it flips both ways.
   * - S2
     - A second test never starts if TCLK was stopped before TEST_EN fell (the synchroniser keeps 1).
     - serious
     - The synchroniser and edge-detect flops are cleared asynchronously while TEST_EN is low.
     - modes bench phases B-C (TCLK stopped with TEST_EN high, TEST_EN lowered, then raised with
       TCLK restarted: a second test runs) and tb/seq_tb.sv (the same sequence, the second test
       compared cycle by cycle). Result: that case passes on the RTL and the netlist; modes.errors 0
       at all four corners.
   * - S3
     - DONE still shows the last test's result when a retest is requested; a controller waiting for
       DONE lowers TEST_EN before the test has started.
     - serious
     - DONE pin = done & (~TEST_EN | finished), finished cleared asynchronously while TEST_EN is low
       and set when a test ends; EN keeps the internal done.
     - modes bench: DONE must read 0 50 ns after each TEST_EN rise; tb/seq_tb.sv: DONE 0 1 ps after
       every TEST_EN rise of its self-tests. Result: that check passes in every test on the RTL and the
       netlist; modes.errors 0 at all four corners.
   * - S4
     - lvok releases the slices before the level shifters can overwrite their power-up state: on a
       slow VDDL ramp a latch at 1 stays live while the hv pull-down has little overdrive.
     - serious
     - lvok's HOLD also forces every ls_up latch to its 0 state in VDDH, so release starts from 0.
     - powerup bench (a project row): every latch at 1, VDDL lost, then ramped back over 5 us. Result:
       powerup.errors 0 at all four corners (sign-off run; the deck runs at reltol 1e-4, without
       which ngspice stopped at fast as HOLD clears every latch, doc/failures.md). Since review R23
       (PWM as bursts at chosen VDDL levels would miss lvok's release band) PWM runs at 10 MHz while
       VDDL is between 0.5 and 1.0 V at every corner and nowhere else; the deck prints VDDL at lvok's
       release and at each latch's last fall and counts an error when PWM was not running from the
       release to the latest of them (tests/test_powerup.py runs its measurements on known edges).
       Plain runs of that deck (stock ngspice): errors 0 at all four corners, lvok releasing at
       VDDL 0.857, 0.795, 0.920 and 0.873 V at typ, slow, slow_cold and fast.
   * - S5
     - Aborting a test as TCLK stops leaves the segment under test forced on indefinitely (TST and FEN
       were registered behind the synchroniser).
     - serious
     - TST, FEN, BYP and CCLK are gated combinationally with TEST_EN, as EN is.
     - modes bench phase D (TCLK stopped in SENSE, TEST_EN lowered: every gate below 0.3 V) and
       tb/seq_tb.sv (TCLK stopped in CHARGE, TEST_EN lowered: TST, FEN, BYP, CCLK low 1 ps later).
       Result: that case passes on the RTL and the netlist; modes.errors 0 at all four corners.
   * - F1
     - chip and modes stopped before their end ('timestep too small') at every corner tried, so
       function_typ, function and modes were unmet.
     - serious
     - Every net of every leaf cell and of the sequencer's transistor netlist carries its estimated
       wiring capacitance by one rule (doc/blocks.md); every pad pin (IBIAS and ITREF too) 20 fF;
       each bench's settings from runs that reach the end (doc/runtimes.md).
     - Sign-off run: every bench reaches its end at all four corners. The sequencer's transistors
       still stop ngspice at TCLK edges at the default reltol, so chip carries reltol 1e-4, KLU and a
       breakpoint every 1 us (at the half microseconds since fa, rsense and cmp are extracted), and
       powerup reltol 1e-4 (doc/failures.md records the settings tried and why each was kept).
   * - F2
     - The sign-off took about 500 processor-minutes: over 4 hours on 2 cores, past CI's 120 minutes.
     - serious
     - The 8 us self-test (TCLK 8 MHz) and every bench shortened with it; default reltol where it
       holds; the sign-off's processor time recorded bench by bench.
     - doc/runtimes.md: 260 processor-minutes and 41.2 minutes on 8 cores with the blocks drawn
       (258 before them, 353 before KLU, the 5 ns threshold step and its shorter search), over the
       180 budgeted: chip needs reltol 1e-4 and takes 26-31 min a corner; out of reach while chip runs the sequencer as transistors at
       every corner (doc/runtimes.md gives the analysis; ci_budget in signoff/pending).
   * - F3
     - benches/edges.sp printed overlap_ns = 0 and skew_ns from a transient that had stopped early.
     - minor
     - Every deck prints no figure from a transient that ended early (edges, power, powerup, chip,
       modes, thr_step, settle, offset check the last time point first).
     - Read in each deck's .control. The chip runs that stopped at a TCLK edge printed no figure
       (build/signoff/.../chip/fast/run.log: "the transient stopped at ...; no figure").
   * - F4
     - The offset bench stood in for the slice with a smaller test switch and for the bench load's
       resistor with another length.
     - minor
     - benches/offset.sp instantiates the slice (in TEST) and includes benches/bench_load.spice.
     - offset row met: 2.83 mV over 30 samples at typ on the schematics; 1.95 mV with fa and rsense
       extracted (sign-off run after the layouts).
   * - F5
     - rtl/seq.sv opened with twenty lines restating the plan; benches/thr.py with a 25-line docstring.
     - minor (style)
     - seq.sv opens with its purpose and operation in three sentences, thr.py with one line.
     - Read in both files.
   * - R13
     - Slew, not bandwidth, set settling at 8 MHz: FB floated while FEN = 0 and could sit at 0 V, and
       a 5 uA tail into 2.9 pF took 1.9 us to swing, so a healthy first segment was flagged.
     - serious
     - fa holds FB at 0 V while FEN = 0 (its idle level); tail 20 uA, Cc 1.35 pF, Rz 39 kohm.
     - settle bench (FB from 0 V, WARM, CHARGE, SENSE at 8 MHz), rows settle and slew: slew 13.1-16.4
       V/us, SNS within 0.012-0.321 mV of its final value at the end of SENSE over the four
       corners; chip and thr start their tests with FB at 0 V (thr: flag5 0 in all 32 samples).
       The planted fault (Cc at 2.9 pF) fails the settle row (3.47 mV at typ, 2.38 mV at slow).
   * - R14
     - The CI budget did not add up (209-302 processor-minutes at the plan's own figures).
     - serious
     - Shorter fixed prefixes (chip: VDDH 1 us ahead of VDDL, reset by 2 us), the shorter test,
       single-core times recorded.
     - doc/runtimes.md, from the sign-off run: not met, 260 processor-minutes (ci_budget in
       signoff/pending, with the analysis of why).
   * - R15
     - The SNS settling rule was the 2 MHz one: 9.6 pF at wcs left 5.9 mV after a 1 us SENSE.
     - minor
     - SNS and REF decoupling 3.07 pF each (about 85 ns with everything on SNS at wcs).
     - settle row: 0.385 mV at slow, 0.097 mV at slow_cold (wcs); thr trip 9.92-10.22 uA (sign-off
       run with fa, rsense and cmp extracted; 0.321 mV, 0.074 mV and 9.81-10.25 uA on the schematics).
   * - R16
     - Through d_cosim the function rows would not measure the sequencer's transistors.
     - serious
     - chip keeps the sequencer as transistors (build/seq/seq.spice), every net loaded.
     - chip bench, rows function_typ and function. Result: errors 0 at all four corners; the gates
       under test within 8.0 mV of VREF in the last SENSE cycle.
   * - R17
     - A one-segment transistor bench never reaches DONE, so the done and mask flops would run as
       transistors in no bench.
     - serious
     - As R16: the whole test to DONE, then drive, on the transistor sequencer at every corner.
     - As R16.
   * - R18
     - The cost did not force the change to d_cosim (about 6 min a corner estimated for chip).
     - minor
     - The CI row restated with chip on transistors; the d_cosim view puts on CMP the Liberty input
       capacitance of the cells it drives (13.3 fF with wiring, build/seq/seq_cosim.spice).
     - The chip bench costs 26-31 min a corner, not 6 (doc/runtimes.md, R14). The estimate's
       30 s a simulated us was measured on the earlier bench, whose TCLK ran at 2 MHz and only from
       8.5 us: most of the 14 us measured had no clock edge. At 8 MHz and reltol 1e-4 a TCLK
       half-cycle of the transistor sequencer takes about 125 time points.
   * - L1
     - The drawn comparator leaned towards flagging a leak (an offset of 0.5-1 mV that the schematic
       does not have): the tail's drain and the dummy ties sat on one side, so D1 and D2, ON and OP
       carried unequal wiring (18.7 against 19.6 fF, 9.8 against 10.2 fF).
     - minor
     - The tail as two fingers with its drain on the pair's axis, dummies tied locally, the input
       tracks the full width and the ON/OP crossing between the rings: D1 17.6 and D2 17.8 fF, ON and
       OP equal (doc/failures.md).
     - cmp's own row (signoff/cmp.toml: five decisions at +/-3 mV around REF, extracted, at every
       corner): 0 wrong. One-off decks at +/-1 and +/-0.5 mV decided right at the four corners; they
       are not in the configuration. cmp's mismatch offset runs on the extracted cmp in its own
       configuration too (row cmp_offset, benches/blocks/cmp_offset.sp, 20 samples at typ): see
       doc/blocks.md; and inside the threshold row.
   * - L2
     - Segmenting RS and RR adds resistor heads: RS is 1.2% higher drawn than in one piece (20.17
       against 19.93 kohm at typ).
     - minor
     - Not changed: RS and RR are cut alike, so the threshold (their ratio) does not move; SNS's time
       constant grows from about 85 to 86 ns.
     - rsense's own row (signoff/rsense.toml: abs(V(SNS) - V(REF)) / RR at 20 uA each, 30 mismatch
       samples at each corner, at most 0.1 uA) and the threshold and settle rows with rsense
       extracted. Result: see the README's Layout table.
   * - L3
     - Magic extracts each rppd body as a net of its own, joined to the resistor's ends by nothing
       (only 1e15 ohm to ground): the body's capacitance to the substrate and its neighbours loads
       none of the resistor's nets in the extracted netlist.
     - minor
     - Not changed: the bodies' capacitance is some fF a segment, against pF of decoupling on SNS and
       REF and a 1.35 pF Miller capacitor beside RZ.
     - Read in the extracted netlists (build/extracted/, the Rfloat lines); not simulated otherwise.
   * - G1
     - The whole sign-off cost 260-270 processor-minutes of the stock ngspice (41-43 min on 8
       cores); the chip bench alone 26-31 min a corner, and no setting found makes it cheaper
       without losing trust. A 2-core CI cannot end inside 120 minutes.
     - serious
     - Trims of what no row reads: chip's drive phase to one PWM period a code and the period after
       the CODE change while PWM is high, TCLK left running; modes' PWM to three bursts (across both
       TEST_EN edges of phase B and the windows its checks read, R22); powerup's PWM to the span
       where VDDL is between 0.5 and 1.0 V (R23); thr's step cheaper (R21); edges at two PWM periods
       a code; edges and the model's drive-path decks with the KLU solver (edges at slow_cold: 334 s
       of the stock build with Sparse, 88 s with KLU, the same figures). The budget is the
       architecture's CI row (R19, R20).
     - The whole of `.ci/run` in a clean clone, run R4 (doc/runtimes.md): 257.5 processor-minutes
       and 39.9 min on 8 cores, against 230 and 40; R5, a repeat on the commit after the records:
       249.4 and 38.0. The wall time is met; the processor time is 8-12% over, so ci_budget stays in
       signoff/pending with the best figure and the analysis (doc/runtimes.md). Every row met at every
       corner in both runs (README).
   * - G2
     - A run that ends cleanly can still be wrong: the chip bench at the default reltol, with the
       sequencer's input edges drawn densely, ended at ss 125 C with MASK1 fallen from 1 to 0
       without a clock edge (errors 8).
     - serious
     - Every bench with the transistor sequencer (chip) keeps reltol 1e-4; the trims shorten what
       the benches simulate, never their tolerances. The case is a failure note (doc/failures.md).
     - chip bench at reltol 1e-4 (its deck's option line), run R4: chip.errors 0 at all four
       corners.
   * - G3
     - The ngspice command here is a wrapper that runs a build about four times faster when
       FARM_NGSPICE=1, which interactive shells set; CI runs the stock build, so a timing taken
       without care is four times too short.
     - minor
     - Every run time recorded with FARM_NGSPICE=0.
     - doc/runtimes.md: run R4 was `bash .ci/run` with FARM_NGSPICE=0; the block-bench timings
       quoted beside it name their build.
   * - G4
     - fa's own bench loaded fa with ideal 20 uA and 10 uA sinks where the bias cell's mirrors stand
       in the IP: an ideal source standing in for an analog block.
     - minor
     - benches/blocks/fa_offset.sp feeds fa from the bias cell (its schematic with estimated wiring
       capacitance), itself fed by the IBIAS pin's 10 uA; I_B2' sinks from a replica of REF.
     - fa's own row (signoff/fa.toml, fa extracted), run R4: 0.036, 0.049, 0.049 and 0.025 mV at
       typ, slow, slow_cold and fast (limit 1 mV; with the ideal sinks in R2: 0.035, 0.046, 0.051
       and 0.026 mV); the tail 19.2-19.7 uA and I_B2 9.6-10.1 uA from bias (doc/blocks.md).
   * - G5
     - cmp's own row (extracted) ran no mismatch; its mismatch offset ran on the schematic only.
     - minor
     - cmp's own configuration runs its offset under mismatch on the extracted cmp: a
       successive-approximation search over nine decisions (benches/blocks/cmp_offset.sp, its post
       script benches/blocks/cmp_offset.py with tests), 20 samples at typ with fixed seeds, row
       cmp_offset (mean +/- 3 sigma within 15 mV, the architecture's comparator budget). Its
       decision benches carry rsense's drawn 3.1 pF on REF and SNS (cmp_decide had 9.6 pF of an
       earlier rsense).
     - signoff/cmp.toml, run R4: cmp_offset mean +/- 3 sigma -5.39 to +5.81 mV (mean 0.21, sigma
       1.87) over 20 samples at typ; cmp_decide 0 wrong decisions at the four corners. Runs of 20-30
       samples at each corner outside the sign-off: |mean| + 3 sigma 5.7-6.7 mV (doc/blocks.md).
   * - R19
     - The CI budget's per-bench figures, with the build, the tests and the planted faults' reruns,
       came to about 239 processor-minutes, not the 200 planned.
     - serious
     - The budget rebuilt from measured floors, faults included: 230 processor-minutes.
     - doc/runtimes.md from run R4, bench by bench and corner by corner, the planted faults and the
       drawn blocks included: 257.5 processor-minutes in all.
   * - R20
     - 200 processor-minutes does not fit a 2-core CI: at least 4 minutes are serial, runs vary by
       4%, and a chip corner started last leaves a core idle.
     - serious
     - A 2-core CI is recorded as out of reach while the function rows run the sequencer as
       transistors at every corner (signoff/pending's ci_budget row names it); the budget is 230
       processor-minutes and 40 minutes on 8 cores.
     - Run R4: 257.5 processor-minutes and 39.9 min on 8 cores (doc/runtimes.md); R5: 249.4 and 38.0,
       that is at least 125 minutes of processing on 2 cores, over CI's 120.
   * - R21
     - thr's budget was under its floor: a sample needs four probes at least (20 and 5 uA, two 0.1
       uA apart to bracket the trip).
     - serious
     - thr keeps its 20 and 5 uA probes and its 0.1 uA resolution; its step is cheaper (TCLK with 10
       ns edges, the run ended 50 ns after MASK0 is written, trapezoidal integration, a shorter
       prefix: 0.72 of the stock CPU a step); the search steps by the resolution four times before
       doubling. Fewer probes gained nothing: the first search probe already sits within 0.02 uA of
       the margin's zero, and the trip is off it by the comparator's offset.
     - Run R4: thr 43.0 processor-minutes for 143 steps over the 32 samples (4 or 5 a sample;
       doc/runtimes.md); every sample's trip within 0.0011 uA of the deck before in runs of the four
       corners outside the sign-off (doc/failures.md); threshold 9.92-10.22 uA, 20 uA flagged and 5
       uA passed in every sample.
   * - R22
     - Cutting modes' PWM to its check windows would drop the interlock race at a mode change:
       TEST_EN rises at 10.70 us just as PWM falls, and only the whole-run overlap integral reads
       that moment.
     - serious
     - modes keeps PWM running across its TEST_EN edges (bursts at 10.45-10.9 us and 11.05-11.6 us,
       and 20.3-20.6 us after the abort) and cuts only the periods no check or mode change reads.
     - modes bench, run R4: modes.errors 0 at all four corners (overlap integral 0 in every slice).
   * - R23
     - powerup's PWM as bursts at chosen VDDL levels would miss lvok's release band: a latch
       clearing 50 mV after lvok releases would drive its segment for about two pulses unseen.
     - serious
     - powerup runs PWM while VDDL is between 0.5 and 1.0 V at every corner (the times from the
       corner's VDDL), prints the VDDL at lvok's release and at each latch's last fall, and counts
       an error when PWM was not running over that span (tests/test_powerup.py).
     - powerup bench, run R4: powerup.errors 0 at all four corners; lvok released at VDDL 0.857,
       0.795, 0.920 and 0.873 V at typ, slow, slow_cold and fast, inside PWM's span; the twelve
       latches left at 1 were cleared by HOLD as VDDL was lost (last falls at 0.90-1.02 us, VDDL
       near 0 V), and the PWM latch's last fall (VDDL 0.99-1.01 V) closes the span, inside PWM's
       window.
   * - R24
     - A quarter-width weak pull-up cannot halve the drain's slope at code 0: the drain's fall is set
       by the segment's channel emptying the shared drain, and only a third to a half of the
       pull-up's current goes into Cgd (estimated ratio 0.55-0.75).
     - serious
     - The weak width is sized from a sweep at typ, slow and fast, run once outside CI and recorded.
     - scripts/shape_sweep.py (`make shape_sweep`), its run recorded in doc/shape.md (schematic,
       2026-12-22): with the weak part alone the ratio is 0.28-0.36 at 24u (1/4), 0.39-0.46 at 33u,
       0.22-0.27 at 16.5u over both loads, both codes and the three corners; 24u chosen (the smallest
       margin, the clamped load at slow, 0.36; its drain at 5% before mpd's time-out at slow).
       shape.dvdt_ratio at every code and corner in the sign-off run: 0.28-0.34 at typ, 0.30-0.37 at slow, 0.28-0.34 at slow_cold, 0.30-0.35 at fast (run R7, limit 0.5).
   * - R25
     - A level cannot mark the plateau's end (the plateau moves 0.5-1 V with the load current), and a
       2/3 VDDH fallback breaks the rise limit at slow on the edge with the drain already low.
     - serious
     - mpd finds the end by the drain's fall through a capacitor on DSNS (a dynamic node reset to
       VDDH while the mode is not armed: it follows the drain and trips a NAND3 input once the drain
       has fallen by most of VDDH), with a time-out from the weak part's command (a starved delay
       biased from VBN, like deadtime's) sized for a 3 ns rise at slow with no plateau. A first
       detector on the drain's slope was too slow (doc/failures.md).
     - shape bench's no-plateau edge (VDRN at 0 V) at every corner in the sign-off run: shape.trise_ns
       1.59, 2.23, 1.65 and 1.23 ns at typ, slow, slow_cold and fast, shape.delay_ns 0.97, 1.36, 0.99
       and 0.77 ns (limits 3 and 1.5 ns; run R7), BST by the time-out 1.41, 1.97, 1.43 and 1.12 ns
       after ARM; on the bench load BST came from the drain's sense at every corner, on the clamped
       load from the time-out at slow; mpd's own bench: time-out 1.21-1.99 ns.
   * - R26
     - Every deck read the pull-up as one node (GP): a boost part overlapping the pull-down would
       read as no overlap, and the dead time would be judged on the weak part alone.
     - serious
     - The pull-up counts as on while either part is, in the slice's interlock and gate sensing
       (the pull-down and the test switch wait for both gates) and in every deck: edges, chip,
       modes, powerup, the model's front deck, the slice bench (rising dead time from the first part
       on, falling from the last part off; overlap on either part). A planted fault (the boost
       pre-driver ignoring the interlock) is caught by the slice bench's overlap row.
     - Sign-off run R7: edges.overlap_ns 0 and edges.dead_ns 1.51-1.99 ns at every corner, slice_overlap 0
       at every corner, the planted fault tests/faults/boost_no_interlock.patch caught (0.26-0.51 ns of
       overlap).
   * - R27
     - "Peak dV/dt" is not a measurable figure: a derivative's maximum on ngspice's adaptive grid moves
       10-30% with step control, the no-plateau edge gives 0/0, and no deck saved the drain.
     - serious
     - The drain's 80% to 20% fall time by interpolated crossings, shaped and unshaped printed apart,
       their ratio; the no-plateau edge judged on rise, delay and errors only.
     - benches/shape.py with tests/test_shape.py (linear and bent falls of known 80-20 time on
       irregular grids, windows in either order, a swapped edge, small swings, missing, garbled,
       unpaired and duplicate inputs all fail); the sweep's run at a 5 ps maximum step moved the
       ratios by at most 0.01 (doc/shape.md).
   * - R28
     - The cost plan could not hold: with the new benches, the split slice and mpd in every
       drive-path deck, chip's extra period and the new configurations, the whole run would grow by
       40-70 processor-minutes.
     - serious
     - A budget for each addition (shape <= 8 processor-minutes, chip's period <= 2, split slice and
       mpd <= 8% on the drive-path decks, the mode's fault <= 3), the whole run <= 300
       processor-minutes and 45 min on 8 cores, each measured.
     - doc/runtimes.md from run R7: 227.4 processor-minutes and 40.6 min on 8 cores; shape 8.7 (R6:
       7.9) against 8, the split slice and mpd +13.3% in chip at typ against 8% (signoff/pending,
       shape_cost), chip's shaped period 0 (it shares the CODE change's period), the fault about 1.
   * - M1
     - The model's falls are about 10% fast at every corner (5-12%), while its rises are within 3.3%;
       no row judges the fall.
     - serious
     - Find the cause, bring falls and delays within 5%, judge fall and delay agreement as project
       rows (<= 15%).
     - Taken by the next step (every leaf block drawn): not done yet; the model bench still prints
       the falls (5.1-12.1% in R4) without a row.
   * - M2
     - Skew is 0 by symmetry: four identical slices and no mismatch.
     - serious
     - A project row under mismatch on a short slices-and-tree deck at code 3, SHAPE at 0 and 1, 30
       fixed samples at typ.
     - Taken by the next step (every leaf block drawn): not done yet.
   * - M3
     - The abort path of each test output was checked thinly: one slip on one segment's test output
       was caught by one check of 4183.
     - minor
     - Each segment's TST output checked low at once when TEST_EN falls, at every phase of its test
       (CHARGE, SENSE, COMPARE of each segment; six more aborts from reset), the bench stopping
       without a figure if a phase has none.
     - tb/seq_tb.sv, 4261 checks, 0 failed on the RTL and the netlist (`make seq_tb`, and the
       sign-off run R7's seq_tb bench); a slip holding one segment's TST high through TEST_EN's fall
       in one phase fails 2-8 checks in each of the 12 (segment, phase) cases tried, 5 of which no
       check caught before.
   * - M4
     - fa_offset's information line on bias's tail current and I_B2 started its measures at 0: a
       failed measure would print 0 uA.
     - minor
     - The measures start at the deck's sentinel; the line says which measure failed instead.
     - benches/blocks/fa_offset.sp; `signoff sim signoff/fa.toml fa_offset --corner typ`: "from bias:
       tail 19.5506 uA, I_B2 9.96579 uA", and the failing forms checked once on a deck with a
       missing vector.
   * - M5
     - The sign-off's cost stays over the plan's 230 processor-minutes (249.4 at best).
     - serious
     - The plan's phase 4 gives each new bench its own budget (R28); the whole run <= 300.
     - doc/runtimes.md, run R7: 227.4 processor-minutes and 40.6 min on 8 cores, within 300 and 45.
