# Run times of the sign-off

Processor time of each bench at each corner, from one whole sign-off run: `bash .ci/run` in a clean
clone under `/usr/bin/time` (it runs `make test`: the project's own tests, then `signoff run
signoff/orislicedrive.toml`), on this project's 8-core machine on 2026-12-21 from 10:53, one ngspice
thread a run and eight runs at once. Each figure is ngspice's own "Total analysis time" of the run's
transient (`rusage time` in the deck; for thr, the sum over its steps), read from the run logs in
build/signoff/orislicedrive/spec/. loop, offset and settle print no such line; their figures are
from earlier `signoff sim` runs and marked "about". The architecture budgets the whole of CI at 180
processor-minutes, so that it ends within about 100 minutes on a 2-core machine.

| bench | typ | slow | slow_cold | fast | sum | budget | what runs, and its settings |
|---|---|---|---|---|---|---|---|
| chip | 31.3 min | 28.4 min | 32.1 min | 34.4 min | 126.2 min | 8 min a corner | whole circuit, sequencer as transistors, 11.35 us, gear, reltol 1e-4, KLU, 2 ns, a breakpoint every 1 us |
| thr | 11.2 min (8 samples, 36 steps) | 11.6 min (35 steps) | 15.6 min (35 steps) | 13.8 min (39 steps) | 52.2 min | 1.2 min a sample (38 min) | one 2.8 us self-test of G0 a step, sequencer in d_cosim, KLU, 5 ns |
| modes | 9.6 min | 8.7 min | 10.3 min | 9.9 min | 38.6 min | 5 min a corner | 21.1 us, three tests, sequencer in d_cosim, KLU, 2 ns |
| powerup | 4.7 min | 4.3 min | 8.2 min | 8.2 min | 25.2 min | 3 min a corner | 7 us, VDDL lost and ramped back, reltol 1e-4, 2 ns |
| edges | 1.8 min | 1.6 min | 3.7 min | 2.5 min | 9.6 min | 3 min a corner | drive path, 2.2 us, 2 ns |
| power | 1.9 min | | | | 1.9 min | 3 min | 2.5 us at code 3 |
| loop | about 0.3 min | about 0.3 min | about 0.3 min | about 0.4 min | about 1.3 min | 4 min | three AC sweeps |
| offset | about 1 min (30 samples) | | | | about 1 min | 10 min | a 4.5 us transient a sample |
| settle, and the planted fault's reruns | about 0.1 min each | | | | about 0.8 min | | 5.25 us of the force loop |
| **sum of the benches** | | | | | **about 257 min** | 180 | |

The whole of `.ci/run` took 258 processor-minutes (15429 s of user and 61 s of system time) and 36.5
minutes on the eight cores; on 2 cores it would take over two hours. The first whole run of the day,
before the changes below, took 353 processor-minutes and about 90 minutes; a run between, with KLU
but without the chip bench's breakpoints, took 265 and 37.7 (its chip run at fast stopped at 9.05 us).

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

## Why the budget is out of reach

The chip bench alone takes about two thirds of the budget: its transistor sequencer needs reltol
1e-4 (at the default it stops ngspice at TCLK edges at every corner; doc/failures.md lists about
twenty-five settings tried), and a corner costs 28-35 min of CPU against the 8 budgeted. The budget's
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
four corners fill 126 of the 180 minutes before thr (52), modes (39) and the rest. The whole
sign-off therefore stays over budget while the function rows run the sequencer as transistors at
every corner (architecture, R16 and R17); it stands in signoff/pending (ci_budget).

The figures are CPU times of runs that shared eight cores with seven others: single-core runs on an
idle machine are somewhat shorter.
