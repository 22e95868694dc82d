# Run times of the sign-off

## R7, after the SHAPE mode

Processor time of each bench at each corner from one whole sign-off run, R7: `bash .ci/run` in a
clean clone of commit 0c359f9 with an empty HOME and FARM_NGSPICE=0 (the stock ngspice that CI
runs), on this project's 8-core machine on 2026-12-22 from 07:06: exit 0, every configuration (cmp,
fa, orislicedrive, rsense) SIGNOFF PASS, the four planted faults caught. For the decks each figure is
ngspice's own "Total analysis time" (`rusage time`; for thr the sum over its steps, for the model the
sum of its two drive-path decks), read from the run logs in build/signoff/orislicedrive/spec/; the
benches that print no such total are given as the wall time from each run folder's first file to its
last ("wall"). The plan's phase-4 budget: the whole of `.ci/run` at most 300 processor-minutes and 45
minutes on 8 cores, and a budget for each addition (below).

| bench | typ | slow | slow_cold | fast | sum | R4 (before the mode) |
|---|---|---|---|---|---|---|
| chip | 21.6 | 20.0 | 22.5 | 23.9 | 88.0 | 112.5 |
| thr | 8.1 (38 steps) | 6.4 (36) | 7.7 (37) | 8.0 (39) | 30.1 | 43.0 |
| modes | 8.7 | 8.3 | 8.9 | 9.2 | 35.1 | 42.6 |
| powerup | 2.3 | 3.3 | 16.7 | 12.2 | 34.6 | 20.4 |
| shape (new) | 2.3 | 1.9 | 2.4 | 2.1 | 8.7 | |
| edges | 1.1 | 1.0 | 1.2 | 1.1 | 4.4 | 5.5 |
| model (analysis of its drive-path decks; 6.0 min wall in all) | 0.9 | 0.8 | 1.1 | 1.3 | 4.1 | 4.7 (R5) |
| power | 2.0 | | | | 2.0 | 2.35 |
| slice (new, for slice_overlap) | 0.2 | 0.2 | 0.3 | 0.3 | 1.0 | |
| mpd (new) | 0.03 | 0.01 | 0.01 | 0.01 | 0.1 | |
| loop, settle, offset, seq_tb, seq_flow | | | | | 1.1, 0.3, 0.9, 0.7, 1.3 wall | 1.4, 0.5, 1.5, 1.6, 2.3 wall |
| planted faults (four) | | | | | 2.5 min wall | 2.9 min wall |

All times in minutes. The whole of `.ci/run` took **227.4 processor-minutes** (13569 s user, 78 s
system, from /usr/bin/time) and **40.6 minutes** on the eight cores: within the phase-4 budget of 300
and 45. The run's course: the build, the project's 160 tests and cmp.toml and fa.toml in the first
minute; orislicedrive's benches 37.3 min (its spec check: 2235 s), the faults 2.5 min; rsense.toml
0.3 min. R6, the same run on commit 223f97f before the loop bench's nodeset (its phase margin at fast
gave no value, so orislicedrive ended SIGNOFF FAIL and rsense.toml did not run), took 200.0
processor-minutes and 37.0 minutes; every other figure was the same as R7's.

The same decks cost less CPU than in R4 (chip 88.0 against 112.5, modes 35.1 against 42.6): the run
shares the machine differently (the same decks vary by some 20% from run to run: "Why the processor
budget is still missed" below), so the additions are measured side by side instead:

| addition | budget (phase 4) | measured | how |
|---|---|---|---|
| the split slice and mpd in the drive-path decks | <= 8% | **+13.3%** in chip at typ (1012.5 s to 1147.0 s of analysis); +28% in edges at typ (38.3 s to 48.5 s) | chip at typ before (commit 0064801's circuit) and after (the split slice and mpd, chip's schedule unchanged), the two run side by side with FARM_NGSPICE=0; edges likewise. The boost part's own pre-driver (a NAND3 and an inverter before its NAND2) costs about 7% of edges' time (45.6 s with it against 38.7 s with the NAND2 fed from the weak chain's first stage, mpd removed in both) and mpd with its sense capacitor on the drain about 12% |
| chip's shaped period | <= 2 processor-minutes over four corners | **0**: the shaped period is the period of the CODE change while PWM is high | as a period of its own it cost 69 s of analysis at typ (1147 s to 1216 s, about 4.6 min over four corners), so it now shares that period |
| the shape bench | <= 8 processor-minutes | **8.7** in R7 (7.9 in R6) | 15 PWM periods in one 2.47 us transient; two runs of the same deck differ by 10% |
| the mode's planted fault (the slice bench at four corners) | <= 3 | about 1.0 | the fault reruns slice_overlap's bench |
| the whole run | <= 300 and 45 min | 227.4 and 40.6 min | above |

The specification's aim of 30 minutes is not met (40.6 on 8 cores), and on 2 cores the run would take
at least 227.4 / 2 = 114 minutes of processing, plus its serial parts, against CI's 120 (design review
R20): the ci_budget row of signoff/pending stays, with these figures.

## R4 and before

Processor time of each bench at each corner, from one whole sign-off run, R4: `bash .ci/run` in a
clean clone of commit 167270a with an empty HOME and FARM_NGSPICE=0 (the stock ngspice that CI runs),
on this project's 8-core machine on 2026-12-22 from 00:10 (it runs `make test`: the build, the
project's own tests, then `signoff run` on signoff/cmp.toml, fa.toml, orislicedrive.toml and
rsense.toml), one ngspice thread a run and eight runs at once. For the decks each figure is ngspice's
own "Total analysis time" of the run's transient (`rusage time` in the deck; for thr, the sum over
its steps), read from the run logs in build/signoff/orislicedrive/spec/. loop, settle, offset and the
command benches model, seq_tb and seq_flow print no such total for the whole run: their figures are
the wall time of each run from its first file to its last in its run folder (the runs are
single-threaded but seq_flow, which runs the flow on 2 cores), marked "wall". The architecture's CI
row budgets the whole of `.ci/run` at 230 processor-minutes and 40 minutes on 8 cores.

| bench | typ | slow | slow_cold | fast | sum | what runs, and its settings |
|---|---|---|---|---|---|---|
| chip | 28.4 min | 26.0 min | 28.2 min | 30.0 min | 112.5 min | whole circuit, sequencer as transistors, 10.82 us (self-test, then one PWM period a code and the CODE change while PWM is high, TCLK running), gear, reltol 1e-4, KLU, 2 ns, breakpoints at the half microseconds |
| thr | 12.6 min (8 samples, 36 steps) | 9.5 min (35 steps) | 10.3 min (35 steps) | 10.6 min (37 steps) | 43.0 min | one 2.51 us self-test of G0 a step (16.3-21.0 s a step on average at a corner), sequencer in d_cosim, KLU, trapezoidal, 5 ns |
| modes | 10.3 min | 10.4 min | 10.6 min | 11.3 min | 42.6 min | 20.6 us, three tests, PWM in three bursts (14 periods), sequencer in d_cosim, KLU, 2 ns |
| powerup | 2.6 min | 3.5 min | 8.4 min | 5.9 min | 20.4 min | 6.3 us, VDDL lost and ramped back over 5 us, PWM while VDDL is 0.5-1.0 V (19-24 periods), reltol 1e-4, 2 ns |
| edges | 1.35 min | 1.32 min | 1.45 min | 1.36 min | 5.5 min | drive path, 1.8 us (two PWM periods a code), KLU, 2 ns |
| model | 1.5 min wall | 1.8 min wall | 2.1 min wall | 2.1 min wall | 7.5 min | block runs (front 0.35 us and the drive path's reference 0.65 us with KLU, iv, zg, sense, four gate-charge tests of 5.3 ns), the model in Icarus; ngspice's analysis 1.1, 1.1, 1.35 and 1.35 min |
| power | 2.35 min | | | | 2.35 min | 2.5 us at code 3 |
| loop | 0.4 min wall | 0.2 min wall | 0.2 min wall | 0.7 min wall | 1.4 min | three AC sweeps |
| offset | 1.5 min wall (30 samples) | | | | 1.5 min | a 4.5 us transient a sample |
| settle | 0.1 min wall | 0.1 min wall | 0.2 min wall | 0.2 min wall | 0.5 min | 5.25 us of the force loop |
| seq_tb | 1.6 min wall | | | | 1.6 min | Icarus: the bench around the model on the RTL and the netlist, the reset test (below) |
| seq_flow | 2.3 min wall | | | | about 3 min | the stock OpenROAD flow on 2 cores and its own timing at slow and fast |
| planted faults | | | | | about 8 min | 2.9 min of wall time: settle at four corners (fa's Miller capacitor, 0.6 min of runs), seq_tb (the drive selection, 1.0 min), the model at four corners (the gate straps, 5.6 min of runs), and their builds |
| drawn blocks: cmp.toml, fa.toml, rsense.toml | | | | | about 6 min | DRC (KLayout, one thread) 10-14 s each; LVS and extraction 1-2 s each; cmp's own rows 4.0 min of runs (its offset under mismatch, 20 samples at reltol 1e-4, and five decisions at four corners), fa's 0.1, rsense's 1.0; fa's layout fault 5 s |
| **sum of the benches** | | | | | **about 256 min** | |

The whole of `.ci/run` took **257.5 processor-minutes** (15362 s of user and 86 s of system time,
from /usr/bin/time) and **39.9 minutes** on the eight cores, against the 230 and 40 of the
architecture's CI row: the wall time is met, the processor time is 12% over. Its course: the build,
the project's tests and cmp.toml and fa.toml took the first 1.1 min; the IP's benches 35.7 min (the
four chip corners from the start to 26.0-30.0 min, the other benches on the other four cores, the
last powerup corner, slow_cold, ending at 35.6 min); its planted faults 2.9 min; rsense.toml 0.2 min.

R5, a repeat on the commit after the records (a320f89: since 167270a only documents, pending, a
comment in signoff/orislicedrive.toml and one in a block deck, and the curves changed), run the same
way on 2026-12-22 from 00:55: exit 0, every configuration SIGNOFF PASS, every figure the same as
R4's; 249.4 processor-minutes (14883 s user, 81 s system) and 38.0 minutes. Its benches: chip 110.4
min, thr 48.8 (the same 143 steps), modes 35.7, powerup 16.6, edges 5.5, the model's analysis 4.7.

R3, the run before (commit 7ff52f6, 2026-12-21 from 23:23: every trim below but edges' and the
model's KLU and chip's end at 10.82 us), took 264.6 processor-minutes (15788 s user, 86 s system) and
45.3 minutes: chip 29.4, 27.6, 29.3 and 32.1 min (118.4); thr 17.4, 14.0, 13.1 and 16.1 (60.6, the same
143 steps); modes 8.4, 7.8, 7.9 and 8.1 (32.1); powerup 2.3, 2.9, 7.4 and 5.0 (17.6); edges 2.0, 1.9,
5.6 and 4.5 (13.9); the model's analysis 1.2, 1.1, 4.1 and 3.1; its planted faults 6.5 min of wall
time. R2 (commit 3be585c, before this page's trims) took 319 processor-minutes and 52.9 minutes; R1
(commit 71020e1) 260 and 41.2.

## What changed, and what it saved

From R2 to R4 (the same checks, every row met at every corner in each run; doc/design_review.rst,
G1 and R19-R23):

- chip: the drive phase at one PWM period a code, then the CODE change while PWM is high and the
  period after it, TCLK running throughout; the run ends at 10.82 us instead of 11.35 (11 PWM edges
  instead of 21). 125.2 min in R2, 118.4 in R3, 112.5 in R4. The self-test before it, 8 us of the
  transistor sequencer at TCLK 8 MHz and reltol 1e-4, is most of what is left.
- modes: PWM in three bursts (10.45-10.9 us, 11.05-11.6 us and 20.3-20.6 us), each covering what a
  check or a mode change reads, both TEST_EN edges of phase B included (review R22), instead of
  10.25-11.85 and 20.3-21.1 us; the run ends at 20.6 us. 40.2 min in R2, 32.1 in R3, 42.6 in R4.
- powerup: PWM only while VDDL is between 0.5 and 1.0 V at the corner's VDDL (review R23), and
  0.7 us less of quiet circuit: 33.1 min in R2, 17.6 in R3, 20.4 in R4.
- thr: its step cheaper (TCLK with 10 ns edges, the run ended 50 ns after MASK0 is written,
  trapezoidal integration, a 0.2 us shorter prefix; review R21); 0.72 of the stock CPU a step in
  runs side by side (below). The same 143 steps: 66.7 min in R2, 60.6 in R3, 43.0 in R4.
- edges: two PWM periods a code instead of three, and KLU: 14.6 min in R2, 13.9 in R3 (two periods,
  Sparse), 5.5 in R4. At slow_cold the stock build took 334 s with Sparse and 88 s with KLU, every
  printed figure the same at all four corners.
- the model's front and reference decks with KLU: at slow_cold and fast 4.1 and 3.1 min of analysis
  in R3, 1.35 in R4; the gate-strap fault reruns the model at four corners and gains alike (its
  faults' wall time 6.5 min in R3, 2.9 in R4).
- added: cmp's offset under mismatch in its own configuration (review G5, about 3.6 min).

Earlier steps (R1 and before): KLU in the chip, modes and threshold-step decks (chip at slow_cold from
over 90 to 32 min; modes from 54 to 39 min), the threshold step at a 5 ns maximum step and a search
that probes at the sense margin's zero (52 min instead of 75), powerup at reltol 1e-4 (which it needs
at fast), and the chip bench's breakpoints at the half microseconds, with which it ends at every
corner (doc/failures.md).

The threshold step, measured side by side before its merge: the deck before and the deck after on two
cores of the shared machine on 2026-12-21 (load about 7), ngspice's "Total analysis time" of the
20 uA test of sample 1 and the first search test of sample 5 at each corner: typ 35.0 and 36.7 s
before, 29.2 and 26.3 after; slow 31.7 and 37.4, 24.7 and 20.9; slow_cold 37.9 and 38.6, 26.4 and
29.2; fast 32.7 and 41.7, 23.0 and 29.1; on average 36.5 s before and 26.1 after (0.72), with 0.71-0.75
of the Newton iterations. Every trip stayed within 0.0011 uA of the one before (doc/failures.md).

The powerup bench, measured before its merge (plain runs of the deck as signoff writes it, stock
ngspice, two at a time on the shared machine): 144.9, 186.4, 429.4 and 313.8 s at typ, slow,
slow_cold and fast. At slow_cold a third of it is the first microsecond (supply ramp, every latch
switched on, VDDL lost), most of the rest the PWM window; KLU stopped it at fast in the supply ramp
and a 5 ns step at fast in the PWM window.

## Why the processor budget is still missed

The same decks cost different processor time from run to run: thr took 60.6 min in R3, 43.0 in R4
and 48.8 in R5 for the same 143 steps of nearly the same deck (a step 25.4 s against 18.0 s on
average), modes 32.1 and 42.6 min, chip 118.4 and 112.5 (R1 and R2, the same decks: thr 50.4 and
66.7, chip 113.8 and 125.2). Eight runs share the machine's memory and caches, and what runs beside
a bench changes with the schedule; the figures are the runs' own CPU times, so they carry that
spread of some 20% a bench. At R4's figures the benches that the rows need at their present length
add to about 256 minutes: chip 112.5 (the self-test of the transistor sequencer at reltol 1e-4,
which G2 and the failure notes show it needs, is most of it: two thirds of a run of the faster build
at typ, before its last trim), thr 43 (four or five probes a sample at the floor the review names,
R21), modes 42.6, powerup 20.4, the rest 37. No further cut of a case fits the rules: chip's self-
test is the function rows' case, thr's probes are its rows', modes' and powerup's PWM windows are
the review's (R22, R23). So ci_budget stays in signoff/pending with the best figure, R5's 249.4
processor-minutes against 230 (R4: 257.5), the wall time 38.0 minutes within its 40 (R4: 39.9). On 2
cores (the documented size of every machine here) the run would take at least 249.4 / 2 = 125
minutes of processing alone, over CI's 120 (review R20): a 2-core CI is out of reach while the
function rows run the sequencer as transistors at every corner.

The figures are CPU times of runs that shared eight cores with seven others: single-core runs on an
idle machine are shorter.

## The sequencer's bench (seq_tb)

`python3 benches/seq_tb.py`, as signoff runs it (bench seq_tb; `make seq_tb` runs it alone). In R4
it took 1.6 min of wall time (R2: 1.0); each run's time is its compile (iverilog) and its run (vvp),
as the script prints it:

| run | what runs | R4 | R2 | first runs |
|---|---|---|---|---|
| bench_rtl | tb/seq_tb.sv around the model with rtl/seq.sv: 644 us simulated, 4183 checks | 40.3 s | 25.0 s | 6.2 s |
| bench_gate | the same with build/seq/seq.v and the kit's cell models | 38.8 s | 25.2 s | 13.6 s |
| reset_rtl | tb/seq_reset.sv, 324 instances of rtl/seq.sv | 2.8 s | 1.9 s | 2.5 s |
| reset_gate | the same with build/seq/seq.v (324 x 152 cells; about 6 s of it is the compile) | 12.9 s | 7.8 s | 14.7 s |

Since R4 the bench holds six more aborts from reset, so that TEST_EN falls in every phase of each
segment's test (SENSE of segment 1; CHARGE, SENSE, COMPARE of segment 2; CHARGE, SENSE of segment 3),
each without a full test after it: 684 us simulated, 4261 checks. Run alone (`make seq_tb`, not in a
sign-off run), one after the other on this machine, bench_rtl took 15.2 s and bench_gate 15.7 s,
against 16.3 s and 16.2 s for the bench before them, run the same way (the difference is within the
noise of such runs).

The first runs (on 2026-12-21 at 19:46, beside other jobs) had the model's first version, whose
gates moved by a constant-capacitance equation and which had the faults M1 and M2 (doc/failures.md);
the present model solves its drive current through the gate resistance at every step of a moving
gate; the benches around it took two to four times as long in R2 (not profiled further). The bench sets the model's integration step to
20 ps; at the first version's own 1 ps, vvp alone took 110 s (RTL) and 165 s (gate level).
