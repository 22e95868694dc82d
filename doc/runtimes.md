# Run times of the sign-off

Processor time of each bench at each corner, from one whole sign-off run: `bash .ci/run` in a clean
clone of the commit that drew fa, rsense and cmp into every bench (it runs `make test`: the project's
own tests, then `signoff run` on signoff/cmp.toml, fa.toml, orislicedrive.toml and rsense.toml), on
this project's 8-core machine on 2026-12-21 from 14:27, one ngspice thread a run and eight runs at
once. Each figure is ngspice's own "Total analysis time" of the run's transient (`rusage time` in the
deck; for thr, the sum over its steps), read from the run logs in build/signoff/orislicedrive/spec/.
loop, offset and settle print no such line; their figures are from `signoff sim` runs and marked
"about". The architecture budgets the whole of CI at 180 processor-minutes, so that it ends within
about 100 minutes on a 2-core machine.

| bench | typ | slow | slow_cold | fast | sum | budget | what runs, and its settings |
|---|---|---|---|---|---|---|---|
| chip | 28.2 min | 26.0 min | 28.5 min | 31.1 min | 113.8 min | 8 min a corner | whole circuit, sequencer as transistors, 11.35 us, gear, reltol 1e-4, KLU, 2 ns, a breakpoint every 1 us at the half microseconds |
| thr | 11.7 min (8 samples, 36 steps) | 10.6 min (35 steps) | 13.4 min (35 steps) | 14.7 min (37 steps) | 50.4 min | 1.2 min a sample (38 min) | one 2.8 us self-test of G0 a step, sequencer in d_cosim, KLU, 5 ns |
| modes | 9.9 min | 8.9 min | 9.7 min | 9.7 min | 38.2 min | 5 min a corner | 21.1 us, three tests, sequencer in d_cosim, KLU, 2 ns |
| powerup | 4.0 min | 3.3 min | 13.0 min | 12.8 min | 33.1 min | 3 min a corner | 7 us, VDDL lost and ramped back, reltol 1e-4, 2 ns |
| edges | 1.6 min | 1.3 min | 6.0 min | 4.7 min | 13.6 min | 3 min a corner | drive path, 2.2 us, 2 ns |
| power | 2.1 min | | | | 2.1 min | 3 min | 2.5 us at code 3 |
| loop | about 0.7 min | about 0.7 min | about 0.7 min | about 0.7 min | about 2.8 min | 4 min | three AC sweeps (42 s of wall time for the four corners at once in `signoff sim`) |
| offset | about 1 min (30 samples) | | | | about 1 min | 10 min | a 4.5 us transient a sample |
| settle, and the planted fault's reruns | about 0.1 min each | | | | about 0.8 min | | 5.25 us of the force loop |
| drawn blocks: cmp.toml, fa.toml, rsense.toml | | | | | about 1.5 min | | DRC (KLayout, one thread) 8, 6 and 10 s; LVS and extraction 1 s each; own rows 11, 2 and 9 s of wall time (cmp_decide 9 s a corner; rsense_match 120 operating points); fa's layout fault 3 s |
| **sum of the benches** | | | | | **about 257 min** | 180 | |

The whole of `.ci/run` took 260 processor-minutes (15514 s of user and 67 s of system time) and 41.2
minutes on the eight cores; on 2 cores it would take over two hours. A second run, of the commit
that only moved the drawn blocks' corners into signoff/drawn.limits.toml, gave the same figures in
270 processor-minutes and 42.9 minutes (chip 29.6, 27.2, 30.5 and 32.0 min): the times vary by some
4% from run to run on this machine. The run before it, the same
but for the chip bench's breakpoints (on the whole microseconds), took 221 processor-minutes and
37.1 minutes, because its chip run at fast stopped at 8.05 us after 13 min (doc/failures.md). The
last run before the layouts took 258 processor-minutes and 36.5 minutes: the extracted blocks cost
little over all (chip 114 against 126 min, thr 50 against 52, but powerup 33 against 25 and edges 14
against 10, most at slow_cold and fast).

The flow bench seq_flow (the sequencer through the stock OpenROAD flow and its own timing at slow
and fast, flow/seq_flow.py) was not in that run. Two runs of `signoff sim signoff/orislicedrive.toml
seq_flow` on 2026-12-21, on this machine shared with other work, took 2.3 and 2.5 minutes of wall
time and 2.9 and 3.0 processor-minutes (user and system time of the command and its children, from
/usr/bin/time; the flow runs on 2 cores), with the same figures.

## What changed, and what it saved

- KLU in the chip, modes and threshold-step decks (ngspice here uses Sparse unless told). The chip
  bench at slow_cold, which had not finished in 90 min with Sparse, ended in 32 min; at fast it went
  from 48 to 34 min. modes fell from 54 to 39 min over the four corners, most at slow_cold (20.4 to
  10.3) and fast (15.9 to 9.9).
- The threshold step at a 5 ns maximum step (it switches no PWM edge), and a search that probes at
  the sense margin's zero and then steps out by the resolution: 145 steps over the 32 samples (4 to
  7 a sample; the search before took 4 to 6, once 9) and 52 min instead of 75.
- powerup at reltol 1e-4, which it needs at fast (doc/failures.md): 25 min instead of about 10.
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
four corners fill 114 of the 180 minutes before thr (50), modes (38) and the rest. The whole
sign-off therefore stays over budget while the function rows run the sequencer as transistors at
every corner (architecture, R16 and R17); it stands in signoff/pending (ci_budget).

The figures are CPU times of runs that shared eight cores with seven others: single-core runs on an
idle machine are somewhat shorter.

## The sequencer's bench (seq_tb)

`python3 benches/seq_tb.py`, as signoff runs it (bench seq_tb; `make seq_tb` runs it alone), on this
project's 8-core machine on 2026-12-21 at 19:46, beside other jobs (load average 3 to 4), one process
at a time, FARM_NGSPICE=0 (the bench runs no ngspice): 37 s of wall time, 36 s of user CPU. Each
run's time is its compile (iverilog) and its run (vvp), as the script prints it:

| run | what runs | time |
|---|---|---|
| bench_rtl | tb/seq_tb.sv around the model with rtl/seq.sv: 644 us simulated, 4183 checks | 6.2 s |
| bench_gate | the same with build/seq/seq.v and the kit's cell models | 13.6 s |
| reset_rtl | tb/seq_reset.sv, 324 instances of rtl/seq.sv | 2.5 s |
| reset_gate | the same with build/seq/seq.v (324 x 152 cells; about 6 s of it is the compile) | 14.7 s |

Two more runs, `make seq_tb` and `signoff sim signoff/orislicedrive.toml seq_tb`, took about 28 and 30 s. The gate-level bench takes
longer with the model as it stands than it would with the model's faults M1 and M2 fixed (5.2 s in
a scratch copy of the model with them fixed, doc/failures.md): while both devices of a slice are on,
the model's integrator never rests. The bench sets the model's integration step to 20 ps; at the
model's own 1 ps, vvp alone took 110 s (RTL) and 165 s (gate level), with the same checks failing
and the same messages but for the depth of one dip (0.505 V at 1 ps, 0.567 V at 20 ps).
