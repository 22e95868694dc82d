# Run times of the sign-off

Processor time of each bench at each corner, from one whole sign-off run (`bash .ci/run` in a clean
clone, which runs `make test`: the project's own tests, then `signoff run
signoff/orislicedrive.toml`) on this project's 8-core machine on 2026-12-21, one ngspice thread a run
and eight runs at once. Each figure is ngspice's own "Total analysis time" of the run's transient
(`rusage time` in the deck; for thr, the sum over its steps), read from the run logs in
build/signoff/orislicedrive/spec/. The benches whose decks print no such line (loop, offset, settle,
their AC or short runs) are timed from separate `signoff sim` runs and marked so. The architecture
budgets the whole of CI at 180 processor-minutes, so that it ends within about 100 minutes on a
2-core machine.

| bench | typ | slow | slow_cold | fast | sum | budget | what runs |
|---|---|---|---|---|---|---|---|
| chip | 34.1 min | 31.4 min | over 90 min (not finished: stopped by its time limit) | 48.4 min | over 204 min | 8 min a corner | whole circuit, sequencer as transistors, 11.35 us, gear, reltol 1e-4 (doc/failures.md) |
| thr | 18.2 min (8 samples, 4-6 steps each) | 17.9 min | 19.0 min | 20.0 min | 75.1 min | 1.2 min a sample (38 min) | one 2.8 us self-test of G0 a step, sequencer in d_cosim |
| modes | 9.0 min | 8.2 min | 20.4 min | 15.9 min | 53.5 min | 5 min a corner | 21.1 us, three tests, sequencer in d_cosim |
| edges | 1.8 min | 1.6 min | 3.6 min | 2.6 min | 9.7 min | 3 min a corner | drive path, 2.2 us, 2 ns steps |
| powerup | 1.7 min | 1.9 min | stopped at 0.3 us | stopped at 0.2 us | 4.2 min | 3 min a corner | 7 us, VDDL lost and ramped back: the version before its last two changes; the landed one took 2.2, 2.1, 3.8 min and stopped at 1.1 us (0.5 min) at typ, slow, slow_cold, fast (`signoff sim`) |
| power | 1.5 min | | | | 1.5 min | 3 min | 2.5 us at code 3 |
| loop | about 0.3 min | about 0.3 min | about 0.3 min | about 0.4 min | about 1.3 min | 4 min | three AC sweeps (from `signoff sim`) |
| offset | about 1 min (30 samples) | | | | about 1 min | 10 min | a 4.5 us transient a sample (from `signoff sim`) |
| settle, and the planted fault's reruns | about 0.1 min each | | | | about 0.8 min | | 5.25 us of the force loop (from `signoff sim`) |
| **sum** | | | | | **about 350 min** (353 min of user time for the whole of .ci/run) | 180 | |

The sum is over the 180 processor-minutes the architecture budgets: the whole sign-off ends in about
90 minutes on this 8-core machine (inside CI's 120), but would take over two hours on 2 cores. The
chip bench alone is four times its budget: the sequencer's transistors stop ngspice at TCLK edges at
the default reltol (doc/failures.md), and at reltol 1e-4 each corner takes about half an hour. thr
takes 4-6 whole self-tests a sample (9 once at fast) and modes over 8 minutes a corner. This stands
open in signoff/pending (ci_budget). Since this run the chip bench's run is cut at 80 minutes
(signoff's `minutes`), so that the slow_cold run, which did not finish in 90, cannot take CI past its
120 minutes; the function row stands open there.

The figures are elapsed analysis times on a machine running eight simulations at once, so they are
upper figures for one core: the chip bench at typ took 31 min in an earlier run that shared the
machine with five to seven others, against 34 min here.
