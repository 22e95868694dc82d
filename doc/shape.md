# SHAPE: Miller-plateau turn-on shaping

## Weak width

With SHAPE at 1 each slice turns on only its weak pull-up part (MPUW, gate GP) until mpd sets BST,
then the boost part (MPUB, gate GB) too. The weak part's width is a compromise: narrow enough that
the switch node falls at most half as fast as unshaped (the mode's ratio t_unshaped / t_shaped <=
0.5), wide enough that it takes the drain through its fall before mpd's time-out, which the
no-plateau edge's rise (3 ns at slow) and the delay row (shaped gate 90% at most 1.5 ns after
unshaped) cap. scripts/shape_sweep.py is the sweep behind the drawn 24u ng=4.

**The sweep.** The edges bench (benches/edges.sp) as signoff runs it (its [spice] options: gear,
abstol 1e-10) at typ, slow and fast, on the specification's bench load ("res") and on the clamped
inductive load of benches/shape.sp ("ind": 20 mA per enabled segment into the shared drain, its
freewheel diode to VDRN). On each it runs the deck as it is (SHAPE low: the whole 100u pull-up,
unshaped) and five decks with the weak part alone at 33u ng=6, 24u ng=4, 20u ng=4, 16.5u ng=3 and
10u ng=2 (about 1/3, 1/4, 1/5, 1/6 and 1/10; fingers of 5-6 um): osd_core's slices get BST tied to
VSS (the boost part held off, 76u ng=8 as drawn) and the slice netlist's MPUW that width. At codes 0
and 3 it takes, from the saved G0, drain and GP: the drain's 80-20% fall (benches/shape.py's
measurement), its ratio to the unshaped fall, G0's 10-90% rise, and the times from the weak part
turning on (VDDH - V(GP) = 0.3 V) to the drain's 20% and 5% points and to G0's 90% point. `make
shape_sweep` (outside CI) runs the 36 decks, four ngspice at once with one thread each, into
build/shape_sweep/ (a folder a run; results.txt holds the table); `python3 scripts/shape_sweep.py
--help` for one load, corner or width. A run that fails is reported and makes the script exit 1.

**The run.** All figures below are from the schematic (the xschem netlists with their estimated
wiring capacitance): `FARM_NGSPICE=1 make shape_sweep` on 2026-12-22 on commit c73733d's circuit
(the script as committed with this page), ngspice's faster build on this machine: 36 runs, none
failed, 33.8 processor-minutes of ngspice, 8.7 minutes on 8 cores shared with other runs. Each cell
is code 0 / code 3.

| ratio t_unshaped / t_shaped, weak part alone | res typ | res slow | res fast | ind typ | ind slow | ind fast |
|---|---|---|---|---|---|---|
| 33u ng=6 (1/3) | 0.432 / 0.397 | 0.434 / 0.399 | 0.440 / 0.407 | 0.444 / 0.387 | 0.463 / 0.387 | 0.447 / 0.396 |
| **24u ng=4 (1/4)** | 0.332 / 0.306 | 0.338 / 0.304 | 0.340 / 0.309 | 0.339 / 0.284 | **0.360** / 0.293 | 0.339 / 0.288 |
| 20u ng=4 (1/5) | 0.288 / 0.260 | 0.291 / 0.260 | 0.289 / 0.261 | 0.295 / 0.240 | 0.314 / 0.253 | 0.289 / 0.241 |
| 16.5u ng=3 (1/6) | 0.241 / 0.217 | 0.248 / 0.220 | 0.241 / 0.216 | 0.248 / 0.199 | 0.272 / 0.210 | 0.239 / 0.196 |
| 10u ng=2 (1/10) | 0.158 / 0.140 | 0.164 / 0.143 | 0.156 / 0.134 | 0.164 / 0.127 | 0.182 / 0.138 | 0.149 / 0.117 |
| unshaped drain fall 80-20% (ns) | 0.085 / 0.061 | 0.139 / 0.096 | 0.058 / 0.042 | 0.084 / 0.064 | 0.134 / 0.099 | 0.057 / 0.044 |
| unshaped G0 rise 10-90% (ns) | 0.753 / 0.754 | 1.096 / 1.092 | 0.558 / 0.559 | 0.755 / 0.759 | 1.102 / 1.099 | 0.563 / 0.565 |

At slow, from the weak part turning on (ns; ARM, where mpd's time-out starts, leads it by 0.04-0.09
ns):

| pull-up | res: to drain 20% | res: to drain 5% | ind: to drain 20% | ind: to drain 5% | ind: G0 10-90% |
|---|---|---|---|---|---|
| 100u, unshaped (to G0 90%: res 1.39 / 1.38, ind 1.40 / 1.39) | 0.66 / 0.57 | 0.72 / 0.61 | 0.73 / 0.66 | 0.81 / 0.74 | 1.10 / 1.10 |
| 33u alone | 1.17 / 0.99 | 1.30 / 1.08 | 1.37 / 1.28 | 1.55 / 1.48 | 3.01 / 3.01 |
| **24u alone** | 1.34 / 1.12 | 1.49 / 1.23 | 1.63 / 1.53 | **1.86 / 1.79** | 4.05 / 4.06 |
| 20u alone | 1.48 / 1.23 | 1.66 / 1.35 | 1.83 / 1.72 | 2.10 / 2.03 | 4.80 / 4.81 |
| 16.5u alone | 1.67 / 1.39 | 1.87 / 1.52 | 2.09 / 1.99 | 2.41 / 2.35 | 5.79 / 5.80 |
| 10u alone | 2.39 / 1.98 | 2.71 / 2.19 | 3.09 / 2.99 | 3.61 / 3.56 | 9.37 / 9.40 |

At typ and fast every width has more room: 24u takes the clamped load's drain to 5% 1.07 / 1.00 ns
(typ) and 0.68 / 0.64 ns (fast) after its turn-on.

**The choice: 24u ng=4.** The ratio is largest, so its margin smallest, on the clamped inductive
load at slow, code 0: 0.463 at 33u leaves 0.04 against 0.5, too little for a figure that the boost
can only raise and that moves by about 0.01 with the time grid (below); 24u leaves 0.14 (0.360).
Narrower parts leave more, but take too long through the plateau at slow. mpd's time-out sets BST
1.99 ns after ARM at slow (timeout_ns of `FARM_NGSPICE=1 signoff sim signoff/orislicedrive.toml mpd
--corner slow`, the same commit and day; 1.47 ns at typ, 1.21 ns at fast). It cannot come later: it
alone boosts the edge with no plateau, whose rise must stay within 3 ns at slow. Counted from ARM
(the table's times plus ARM's lead), 24u takes the clamped load's drain to its 5% point before it,
at 1.93 / 1.87 ns; 20u does not (2.16 / 2.09 ns: the time-out cuts into the end of the fall), and
16.5u does not even reach the 20% point (2.16 / 2.05 ns). The delay row says the same: with the
boost at the drain's 5% point and the gate's rise from there as unshaped, the shaped gate's 90%
point comes 1.05 ns later than unshaped at 24u, 1.28-1.29 ns at 20u and 1.60-1.61 ns at 16.5u (limit
1.5), not counting mpd's own delay from the drain to the boost. The design review, R24, expected a
ratio of 0.55-0.75 from a quarter-width part and asked for about 1/6; on the schematic the weak part
alone gives 0.28-0.36 at 24u.

**Not drawn: strong up to below the threshold, then weak.** Unshaped, the whole pull-up takes G0
from 10% to the drain's 95% point (the plateau's start) in 0.07-0.14 ns at typ and fast on both
loads, and at slow in 0.15-0.17 ns on the bench load and 0.22-0.24 ns on the clamped load (to the
drain's 80% point: 0.09-0.30 ns over all); from its turn-on to G0's 10% it takes 0.14-0.30 ns. So
the statement that a detector reacting in 100-300 ps cannot stop the full pull-up before the plateau
holds at typ and fast, where the window is at or below the fastest such reaction; at slow the window
lies inside that range, and only a detector reacting within 0.15 ns at slow would catch it, which hv
logic at slow is not (mpd's own path from its sense node to the boost's gate takes about 0.2 ns, as
its schematic notes). The variant was not drawn.

**Checks.** The time grid: the same decks with the transient's maximum step cut from 2 ns to 5 ps
(`FARM_NGSPICE=1 python3 scripts/shape_sweep.py --at slow --load res --load ind --variant w24
--max-step 5p`, the same commit and day; 201 processor-minutes, 52 minutes) gave falls up to 5%
shorter, ratios within 0.01 (on the clamped load 0.353 / 0.292 against 0.360 / 0.293, on the bench
load 0.329 / 0.299 against 0.338 / 0.304) and the times above within 0.03 ns. Without signoff's
[spice] options (ngspice's default trapezoidal integration), a first run of this sweep (commit
89f5764, the same day) stopped at 1.004 us at fast on the bench load (timestep too small at the
drain), and its unshaped falls at slow on the clamped load were up to half again as long as with
gear: the sweep runs its decks with signoff's options.

## The circuit

**slice** (xschem/slice.sch). The pull-up is two hv PMOS in parallel: the weak part MPUW (24u, gate
GP) on the slice's first pre-driver (NAND3 of D, PUON and GNOFF, then two inverters, the first of
which is ARM) and the boost part MPUB (76u, gate GB) on a pre-driver of its own: the same NAND3 of
D, PUON and GNOFF, one inverter (PB1), then a NAND2 of PB1 and BST that drives GB. With BST high
(SHAPE low) the boost part follows the weak part, and the edges are as before the mode (rise at typ
0.752-0.753 ns against 0.759-0.765 ns before); with BST low it waits. Both chains take GNOFF (the
pull-down's gate is off), and the pull-down's chain and the test switch wait for both pull-up gates
(a skewed NAND2 of GP and GB senses them): neither output device starts before the other's gates are
all off (design review R26).

**mpd** (xschem/mpd.sch), one beside each slice. EN = SHAPE and ARM. BST = not SHAPE, or the drain's
fall has ended, or the time-out has run out (a NAND3 of SHAPE, TOB and S):
- the drain's fall: a 96 fF cap_cmim from DSNS (the switch node) into the node S, which MR holds at
  VDDH while EN is low and leaves floating while it is high; S then follows about 0.75 of the drain's
  fall, and the NAND3 turns BST on when S passes its low input threshold, once the drain has fallen by
  most of VDDH. With BST and the boost pre-driver's ~0.2 ns the boost arrives at the drain's last few
  per cent. This measures the fall's size, not its slope (a slope detector was too slow in hv logic:
  doc/failures.md), and so assumes a switch node that swings from about VDDH, as the bench load's and
  the clamped load's do; a node that swings much less never trips it, and its edges boost at the
  time-out;
- the time-out: a current-starved inverter (its current mirrored from VBN, as deadtime's) discharges
  CT from EN's rise, four inverters square the ramp; BST by the time-out alone comes 1.1-2.0 ns after
  ARM over the corners, for the edge with no plateau (drain already low, or DSNS tied to VSS);
- the clamp MCL: every turn-off's drain rise couples into S through the same capacitor (the clamped
  load's 80 mA turn-off rises at some 60 V/ns), and MCL (48u, on while PDON is high, the pull-downs'
  phase in which that rise comes) holds S within about 0.35-0.45 V of VDDH; MR alone let S reach 6 V.
No DC current in any state (S and CT are dynamic, every gate static CMOS; mpd's own bench: under
0.02 uA in each held state); mpd never touches the gate, so nothing of it loads a gate under test.

**Top level** (spice/orislicedrive.spice). SHAPE enters through a thirteenth ls_up, held at 0 by lvok
like the others; the sequencer does not touch it. DSNS runs along the row to the four mpds.

## The bench and its figures

benches/shape.sp (the bench shape of signoff/orislicedrive.toml, every corner) runs the drive path as
the edges bench does, one continuous 2.47 us transient of 15 PWM periods: the bench load at codes 0-3,
shaped and unshaped; the clamped inductive load (20 mA a segment into the shared drain, a Schottky
freewheel diode to VDRN, switched in by a bench relay in series with the bench load's rppd) at codes 0
and 3; SHAPE changed while PWM is high, both ways; two edges with the drain supply at 0 V (no
plateau), shaped and unshaped. Its header gives the schedule. benches/shape.py, its post script (tests:
tests/test_shape.py), measures the drain's 80-20% fall of each window by interpolated crossings and
prints dvdt_ratio = t_unshaped / t_shaped.

Figures of the sign-off run R7 (commit 0c359f9, 2026-12-22, stock ngspice; schematic drive path,
DSNS on the load's drain). The drain's 80-20% fall, unshaped / shaped (ns), and their ratio:

| load, code | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| bench load, 0 | 0.084 / 0.256, 0.329 | 0.137 / 0.408, 0.337 | 0.090 / 0.286, 0.315 | 0.058 / 0.171, 0.339 |
| bench load, 1 | 0.070 / 0.220, 0.317 | 0.112 / 0.354, 0.317 | 0.075 / 0.253, 0.297 | 0.048 / 0.147, 0.325 |
| bench load, 2 | 0.063 / 0.206, 0.308 | 0.102 / 0.328, 0.311 | 0.067 / 0.238, 0.283 | 0.044 / 0.139, 0.314 |
| bench load, 3 | 0.060 / 0.199, 0.302 | 0.096 / 0.313, 0.307 | 0.065 / 0.231, 0.281 | 0.041 / 0.134, 0.306 |
| clamped load, 0 | 0.085 / 0.253, 0.338 | 0.137 / 0.372, 0.369 | 0.097 / 0.287, 0.336 | 0.060 / 0.173, 0.346 |
| clamped load, 3 | 0.064 / 0.226, 0.282 | 0.102 / 0.336, 0.303 | 0.074 / 0.263, 0.282 | 0.045 / 0.153, 0.295 |

Rows (limits are the project's): shape.dvdt_ratio 0.28-0.37 (<= 0.5); shape.trise_ns 1.35-1.59 ns at
typ, 2.04-2.24 at slow, 1.51-1.65 at slow_cold, 0.97-1.23 at fast (<= 3); shape.delay_ns 0.69-0.97,
1.09-1.36, 0.80-0.99 and 0.47-0.77 ns (<= 1.5; the largest each time the no-plateau edge); skew 0,
overlap 0, dead time 1.52-2.02 ns, errors 0 at every corner; the shaped power 2.03 mW at typ (<= 4).
On the bench load BST came from the drain's sense at every corner, 0.96-1.13 ns after ARM at typ; on
the clamped load at slow from the time-out (1.8-1.9 ns after ARM, the drain at 0.3 V, past its 20%
point); with no plateau from the time-out, 1.41, 1.97, 1.43 and 1.12 ns after ARM at typ, slow,
slow_cold and fast. The off gates reached at most 0.14, 0.19, 0.13 and 0.10 V during the clamped
load's turn-off. mpd's own bench (the bench mpd): its static current at most 0.015 uA with SHAPE high
and 0.0012 uA with SHAPE low (rows: 10 uA and 0.01 uA).

Open: the sense node S overshoots VDDH by up to 0.35-0.45 V (3.64, 3.44, 3.45 and 3.95 V at typ,
slow, slow_cold and fast) for a few hundred ps at the clamped load's 80 mA turn-off; a change of SHAPE
while PWM is high turns the boost part off until the time-out (the gate holds on the weak part,
above 90% of VDDH: shape.errors counts a drop below); the mode assumes a switch node that swings from about VDDH. Not run: the mode
under mismatch, and on drawn slices (the next step); the model has no SHAPE.
