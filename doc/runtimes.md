# Run times of the sign-off

Processor time of each bench at each corner, from one whole sign-off run, R2: `bash .ci/run` in a
clean clone of commit 3be585c (the model, the sequencer's bench and flow, and the last planted faults
in; it runs `make test`: the project's own tests, then `signoff run` on signoff/cmp.toml, fa.toml,
orislicedrive.toml and rsense.toml), with FARM_NGSPICE=0 (the stock ngspice that CI runs), on this
project's 8-core machine on 2026-12-21 from 20:00, one ngspice thread a run and eight runs at once.
For the decks each figure is ngspice's own "Total analysis time" of the run's transient (`rusage
time` in the deck; for thr, the sum over its steps), read from the run logs in
build/signoff/orislicedrive/spec/. loop, settle and the command benches model, seq_tb and seq_flow
print no such total: their figures are the wall time of each run from its first file to its last in
its run folder (the runs are single-threaded but seq_flow, which runs the flow on 2 cores), marked
"wall"; offset's samples are too short to time so, and its figure is from an earlier `signoff sim`
run, marked "about". The architecture's CI row budgets the whole of `.ci/run` at 230
processor-minutes and 40 minutes on 8 cores.

| bench | typ | slow | slow_cold | fast | sum | what runs, and its settings |
|---|---|---|---|---|---|---|
| chip | 30.9 min | 28.2 min | 32.1 min | 34.0 min | 125.2 min | whole circuit, sequencer as transistors, 11.35 us, gear, reltol 1e-4, KLU, 2 ns, a breakpoint every 1 us at the half microseconds |
| thr | 16.8 min (8 samples, 36 steps) | 15.7 min (35 steps) | 16.7 min (35 steps) | 17.5 min (37 steps) | 66.7 min | one 2.8 us self-test of G0 a step, sequencer in d_cosim, KLU, 5 ns |
| modes | 10.2 min | 9.6 min | 10.2 min | 10.2 min | 40.2 min | 21.1 us, three tests, sequencer in d_cosim, KLU, 2 ns |
| powerup | 4.4 min | 4.2 min | 12.3 min | 12.2 min | 33.1 min | 7 us, VDDL lost and ramped back, reltol 1e-4, 2 ns |
| edges | 1.9 min | 1.7 min | 6.2 min | 4.8 min | 14.6 min | drive path, 2.2 us, 2 ns |
| model | 1.5 min wall | 1.4 min wall | 4.5 min wall | 3.7 min wall | 11.1 min | block runs (front 0.35 us, iv, zg, sense, four gate-charge tests of 5.3 ns), the model in Icarus (some 5 s), the drive path's reference (0.65 us); front and reference alone: 1.0, 0.9, 4.0 and 3.2 min of analysis |
| power | 1.9 min | | | | 1.9 min | 2.5 us at code 3 |
| loop | 0.4 min wall | 0.2 min wall | 0.2 min wall | 0.7 min wall | 1.5 min | three AC sweeps |
| offset | about 1 min (30 samples) | | | | about 1 min | a 4.5 us transient a sample |
| settle | 0.1 min wall | 0.1 min wall | 0.1 min wall | 0.1 min wall | 0.4 min | 5.25 us of the force loop |
| seq_tb | 1.0 min wall | | | | 1.0 min | Icarus: the bench around the model on the RTL (25.0 s) and the netlist (25.2 s), the reset test (1.9 and 7.8 s), compiles included |
| seq_flow | 1.6 min wall | | | | about 3 min | the stock OpenROAD flow on 2 cores and its own timing at slow and fast (2.9 and 3.0 processor-minutes in two `signoff sim` runs) |
| planted faults | | | | | about 12.5 min | 423 s of wall time: settle at four corners (fa's Miller capacitor), seq_tb (the drive selection), model at four corners (the gate straps, about 11 min) |
| drawn blocks: cmp.toml, fa.toml, rsense.toml | | | | | about 1.5 min | DRC (KLayout, one thread) 9, 8 and 10 s; LVS and extraction 1 s each; own rows 11, 2 and 9 s of wall time; fa's layout fault 3 s |
| **sum of the benches** | | | | | **about 314 min** | |

The whole of `.ci/run` took 319 processor-minutes (19031 s of user and 85 s of system time, from
/usr/bin/time) and 52.9 minutes on the eight cores, against the 230 and 40 of the architecture's CI
row; the build and the project's own tests take the remaining 5 or so. The new parts cost about 29
processor-minutes: the model 11.1, its planted fault's reruns about 11, seq_tb 1 and its fault 1,
seq_flow about 3. thr took 66.7 min for the same 143 steps that took 50.4 min (145 steps) in R1,
and chip 125.2 against 113.8: the same decks and circuits; the cause of the difference was not
looked into beyond that (the runs share the machine's memory with seven others). The wall time grew
by 11.7 minutes: powerup at slow_cold and fast (12 min each) started 33 minutes into the IP's
configuration, after the chip runs, and the planted faults (7 minutes) run after every bench.

R1, the run before (commit 71020e1 on 2026-12-21 from 14:27, the same benches but model, seq_tb and
seq_flow, whose rows were pending), took 260 processor-minutes (15514 s of user and 67 s of system
time) and 41.2 minutes; a second run of an earlier commit with the same circuits gave the same figures
in 270 processor-minutes and 42.9 minutes. R1's benches: chip 28.2, 26.0, 28.5 and 31.1 min (113.8);
thr 11.7, 10.6, 13.4 and 14.7 (50.4, 145 steps); modes 9.9, 8.9, 9.7 and 9.7 (38.2); powerup 4.0,
3.3, 13.0 and 12.8 (33.1); edges 1.6, 1.3, 6.0 and 4.7 (13.6); power 2.1. The run before the
layouts took 258 processor-minutes and 36.5 minutes.

## What changed, and what it saved

- KLU in the chip, modes and threshold-step decks (ngspice here uses Sparse unless told). The chip
  bench at slow_cold, which had not finished in 90 min with Sparse, ended in 32 min; at fast it went
  from 48 to 34 min. modes fell from 54 to 39 min over the four corners, most at slow_cold (20.4 to
  10.3) and fast (15.9 to 9.9).
- The threshold step at a 5 ns maximum step (it switches no PWM edge), and a search that probes at
  the sense margin's zero and then steps out by the resolution: 145 steps over the 32 samples (4 to
  7 a sample; the search before took 4 to 6, once 9) and 52 min instead of 75.
- powerup at reltol 1e-4, which it needs at fast (doc/failures.md): 25 min instead of about 10.
- The threshold step trimmed (review R21, after R2): TCLK with 10 ns edges, the run ended 50 ns
  after MASK0 is written (2.51 us instead of 2.8), trapezoidal integration, the prefix 0.2 us shorter
  (doc/failures.md, the threshold step's cost). Stock ngspice (FARM_NGSPICE=0), the deck before and
  the deck after side by side on two cores of the shared machine on 2026-12-21 (load about 7),
  ngspice's 'Total analysis time' of the 20 uA test of sample 1 and the first search test of sample
  5 at each corner: typ 35.0 and 36.7 s before, 29.2 and 26.3 after; slow 31.7 and 37.4, 24.7 and
  20.9; slow_cold 37.9 and 38.6, 26.4 and 29.2; fast 32.7 and 41.7, 23.0 and 29.1; on average 36.5 s
  before and 26.1 after (0.72), with 0.71-0.75 of the Newton iterations. The search takes the same
  143 tests over the 32 samples as before (36, 35, 35 and 37; 4 a sample in 17 samples, 5 in the
  others), and every trip is within 0.0011 uA of the one before. Scaled by 0.72, thr takes about 36
  processor-minutes from R1's 50.4 and 48 from R2's 66.7; not yet measured in a whole sign-off run.
  The machine was busier than in R1 and R2 (the step before took 36.5 s here against 28 s on
  average in R2 and 21 s in R1), so the ratio carries over, not these seconds.
- After R2, powerup with PWM only while VDDL is between 0.5 and 1.0 V (review R23: 24, 21 and 19
  periods at VDDL 1.08, 1.2 and 1.32 V, where it ran about 55 before) and 0.7 us less of quiet
  circuit (7 us to 6.3 us, the ramp still 5 us): 2.4, 3.1, 7.2 and 5.2 min at typ, slow, slow_cold
  and fast (144.9, 186.4, 429.4 and 313.8 s of "Total analysis time", plain runs of the deck as
  signoff writes it, stock ngspice, two at a time on the shared machine), 17.9 min against 33.1 in
  R2. At slow_cold a third of it is the first microsecond (supply ramp, every latch switched on,
  VDDL lost), and most of the rest the PWM window (doc/failures.md); KLU and a 5 ns step stopped it.
- The chip bench's breakpoint every 1 us, with which it ends at every corner (doc/failures.md),
  costs little: 126 min over the four corners against 120 in the run without them, whose run at
  fast stopped at 9.05 us after 20 min.
- With fa, rsense and cmp extracted, the breakpoints on the whole microseconds stopped the chip run
  at fast at 8.05 us; moved to the half microseconds they end at every corner (doc/failures.md), at
  26-31 min a corner.

## Why the budget is out of reach

The chip bench alone takes about two thirds of the budget: its transistor sequencer needs reltol
1e-4 (at the default it stops ngspice at TCLK edges at every corner; doc/failures.md lists about
twenty-five settings tried), and a corner costs 26-31 min of CPU against the 8 budgeted. The budget's
figure came from a run of the earlier chip bench measured at about 30 s a simulated microsecond; in
that bench TCLK ran at 2 MHz and only from 8.5 us, so most of the 14 us it measured had no clock
edge. At 8 MHz the first 4 us of today's bench (the supply and reset prefix, then 1.95 us of TCLK)
took 5054 time points, 16802 Newton iterations and 324 s at typ (plain ngspice, Sparse): about 4000
points for 31 TCLK half-cycles, some 125 a half-cycle where the 2 ns maximum step alone would give
31. A profile (perf) of one threshold step puts about three quarters of its time in the PSP model's
evaluation and the maths it calls, so the cost is iterations times transistors; of the settings
tried, none that reached the end lowered it further than KLU did. The PWM phase
from 10 us to the end took 690 of 1781 s at typ in a plain run with KLU, and the edges bench, the
same drive path, takes over 400 time points a PWM edge at reltol 1e-4 whether the source's edge is
0.3 or 1 ns (at typ with KLU: 12240 against 12403 points in 2.2 us). With chip at about 30 min a corner, the
four corners fill 114-125 of the 230 minutes before thr (50-67), modes (38-40), powerup (33) and the
rest (R1, R2). The whole sign-off therefore stays over budget while the function rows run the
sequencer as transistors at every corner (architecture, R16 and R17) and chip, modes, powerup and thr
keep their present length; the trims the architecture's CI row names (chip's drive phase, modes'
and powerup's PWM, thr's probes) are not made yet. It stands in signoff/pending (ci_budget).

The figures are CPU times of runs that shared eight cores with seven others: single-core runs on an
idle machine are somewhat shorter.

## The sequencer's bench (seq_tb)

`python3 benches/seq_tb.py`, as signoff runs it (bench seq_tb; `make seq_tb` runs it alone). In R2
it took 1.0 min of wall time; each run's time is its compile (iverilog) and its run (vvp), as the
script prints it:

| run | what runs | R2 | first runs |
|---|---|---|---|
| bench_rtl | tb/seq_tb.sv around the model with rtl/seq.sv: 644 us simulated, 4183 checks | 25.0 s | 6.2 s |
| bench_gate | the same with build/seq/seq.v and the kit's cell models | 25.2 s | 13.6 s |
| reset_rtl | tb/seq_reset.sv, 324 instances of rtl/seq.sv | 1.9 s | 2.5 s |
| reset_gate | the same with build/seq/seq.v (324 x 152 cells; about 6 s of it is the compile) | 7.8 s | 14.7 s |

The first runs (on 2026-12-21 at 19:46, beside other jobs) had the model's first version, whose
gates moved by a constant-capacitance equation and which had the faults M1 and M2 (doc/failures.md);
the present model solves its drive current through the gate resistance at every step of a moving
gate; the benches around it took two to four times as long in R2 (not profiled further). The bench sets the model's integration step to
20 ps; at the first version's own 1 ps, vvp alone took 110 s (RTL) and 165 s (gate level).
