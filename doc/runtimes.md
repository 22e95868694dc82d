# Run times of the sign-off

Processor time of each bench at each corner, from one whole sign-off run: `bash .ci/run` in a clean
clone under `/usr/bin/time` (it runs `make test`: the project's own tests, then `signoff run
signoff/orislicedrive.toml`), on this project's 8-core machine on 2026-12-21 from 09:31, one ngspice
thread a run and eight runs at once. Each figure is ngspice's own "Total analysis time" of the run's
transient (`rusage time` in the deck; for thr, the sum over its steps), read from the run logs in
build/signoff/orislicedrive/spec/. loop, offset and settle print no such line; their figures are
from earlier `signoff sim` runs and marked "about". The architecture budgets the whole of CI at 180
processor-minutes, so that it ends within about 100 minutes on a 2-core machine.

| bench | typ | slow | slow_cold | fast | sum | budget | what runs, and its settings |
|---|---|---|---|---|---|---|---|
| chip | 33.7 min | 31.0 min | 35.2 min | 19.9 min (stopped at 9.05 us: no figure) | 119.8 min | 8 min a corner | whole circuit, sequencer as transistors, 11.35 us, gear, reltol 1e-4, KLU, 2 ns |
| thr | 13.2 min (8 samples, 36 steps) | 11.1 min (35 steps) | 14.3 min (35 steps) | 17.3 min (39 steps) | 55.9 min | 1.2 min a sample (38 min) | one 2.8 us self-test of G0 a step, sequencer in d_cosim, KLU, 5 ns |
| modes | 11.2 min | 10.6 min | 11.7 min | 12.1 min | 45.6 min | 5 min a corner | 21.1 us, three tests, sequencer in d_cosim, KLU, 2 ns |
| powerup | 5.1 min | 5.2 min | 9.1 min | 9.1 min | 28.5 min | 3 min a corner | 7 us, VDDL lost and ramped back, reltol 1e-4, 2 ns |
| edges | 1.7 min | 1.4 min | 3.6 min | 2.7 min | 9.5 min | 3 min a corner | drive path, 2.2 us, 2 ns |
| power | 2.3 min | | | | 2.3 min | 3 min | 2.5 us at code 3 |
| loop | about 0.3 min | about 0.3 min | about 0.3 min | about 0.4 min | about 1.3 min | 4 min | three AC sweeps |
| offset | about 1 min (30 samples) | | | | about 1 min | 10 min | a 4.5 us transient a sample |
| settle, and the planted fault's reruns | about 0.1 min each | | | | about 0.8 min | | 5.25 us of the force loop |
| **sum of the benches** | | | | | **about 265 min** | 180 | |

The whole of `.ci/run` took 265 processor-minutes (15851 s of user and 64 s of system time) and 37.7
minutes on the eight cores; on 2 cores it would take over two hours. The previous whole run (the
same day, before the changes below) took 353 processor-minutes and about 90 minutes.

## What changed, and what it saved

- KLU in the chip, modes and threshold-step decks (ngspice here uses Sparse unless told). The chip
  bench at slow_cold, which had not finished in 90 min with Sparse, ended in 35 min; at fast it went
  from 48 to 20 min before it stopped. modes fell from 54 to 46 min over the four corners: slow_cold
  from 20.4 to 11.7 and fast from 15.9 to 12.1, while typ and slow rose from 9.0 and 8.2 to 11.2 and
  10.6.
- The threshold step at a 5 ns maximum step (it switches no PWM edge), and a search that probes at
  the sense margin's zero and then steps out by the resolution: 145 steps over the 32 samples (4 to
  7 a sample; the search before took 4 to 6, once 9) and 56 min instead of 75.
- powerup at reltol 1e-4, which it needs at fast (doc/failures.md): 28.5 min instead of about 10.

## Why the budget is out of reach

The chip bench alone takes about two thirds of the budget: its transistor sequencer needs reltol
1e-4 (at the default it stops ngspice at TCLK edges at every corner; doc/failures.md lists about
twenty-five settings tried), and a corner costs 20-35 min of CPU against the 8 budgeted. The budget's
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
four corners fill 120 of the 180 minutes before thr (56), modes (46) and the rest. The whole
sign-off therefore stays over budget while the function rows run the sequencer as transistors at
every corner (architecture, R16 and R17); it stands in signoff/pending (ci_budget).

The figures are CPU times of runs that shared eight cores with seven others: single-core runs on an
idle machine are somewhat shorter.
