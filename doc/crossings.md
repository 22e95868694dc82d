# Crossings

The specification asks, before the corners count as closed, for each block's shortest bench to run
once at the crossings that its ranges allow beyond the four locked corners. This page records those
runs. Every figure here is from ngspice runs of the **schematics** (build/xschem/*.spice, netlisted
by `make netlists`, with no estimated wiring capacitance inside the leaf cells yet); no layout
exists. Nothing here is a sign-off: signoff runs the locked corners, and these runs are outside CI.

## How to run

`make crossings` runs `python3 scripts/crossings.py` after `make netlists`: 42 runs, three ngspice
processes at once, one thread each. A single run: `python3 scripts/crossings.py --block cmp --at slow`
(`--list` lists the runs). Each run has its folder, `build/crossings/BLOCK.CORNER/`, holding the deck
(`run.sp`), the log (`run.log`) and a copy of the kit's `.spiceinit`; `build/crossings/results.txt`
keeps the printed lines. The script writes the model header itself (signoff cannot place a deck at
another corner), in the order signoff writes it: cornerMOSlv, cornerMOShv, cornerRES, cornerCAP,
cornerHBT (passives' corner), cornerDIO (transistors' corner), the bond-pad library, then `.temp`,
`.param vdd` and `.param vddl`. It compares each printed `name = value` with the block's target and
prints PASS, FAIL or INCOMPLETE (ngspice failed, the transient ended early, or a figure is missing);
it exits with 1 when any run is INCOMPLETE. Its parsing and judging have tests in
tests/test_crossings.py.

| name | transistors | VDDH / VDDL | temp | passives (res, cap, hbt) | kind |
|---|---|---|---|---|---|
| typ | tt | 3.3 / 1.2 V | 25 C | typ | locked |
| slow | ss | 3.0 / 1.08 V | 125 C | wcs | locked |
| slow_cold | ss | 3.0 / 1.08 V | -40 C | wcs | locked; also the crossing "ss, cold, low supplies, wcs", so not repeated |
| fast | ff | 3.6 / 1.32 V | -40 C | bcs | locked |
| ff_hot_low | ff | 3.0 / 1.08 V | 125 C | bcs | crossing |
| tt_bcs | tt | 3.3 / 1.2 V | 25 C | bcs | crossing |
| tt_wcs | tt | 3.3 / 1.2 V | 25 C | wcs | crossing |
| ss_cold_hvddh | ss | 3.6 / 1.08 V | -40 C | wcs | crossing, ls_up only (review S1) |

The block benches are in benches/blocks/, one per block, each fed through a real source impedance
and edges and loaded by its next stage (the header of each deck says how). The new block benches also
run at the four locked corners, so that each crossing can be set beside them. fa, bias and rsense are
being redesigned: their existing benches, benches/loop.sp and benches/offset.sp, run at the three
crossings on the cells as they stood **before the redesign** (offset without mismatch, so its figure
is the systematic offset; its locked-corner figures below are signoff's, under mismatch).

All figures below come from one run of the `crossings` make target (`make netlists`, then
`python3 scripts/crossings.py --jobs 3`): 42 runs, 39 PASS, 3 FAIL, 0 INCOMPLETE, 7.1 min of CPU
(426 s user, 3 s system; the script's sum over its ngspice runs is 429 s) in 2 min 25 s of wall time
on the shared 8-core machine. Failing figures are in **bold**.

## ls_up (benches/blocks/ls_up.sp)

PWM copy loaded by the dead-time generator. Targets: delay <= 2 ns both ways, pulse distortion within
+/-0.3 ns, OUT below 0.3 V while HOLD is high with IN pulsing.

| corner | delay rise ns | delay fall ns | distortion ns | OUT under HOLD V | verdict |
|---|---|---|---|---|---|
| typ | 0.656 | 0.523 | -0.133 | 0.0007 | PASS |
| slow | 1.045 | 0.897 | -0.148 | 0.0006 | PASS |
| slow_cold | 0.801 | 0.784 | -0.017 | 0.0002 | PASS |
| fast | 0.449 | 0.348 | -0.101 | 0.0006 | PASS |
| ff_hot_low | 0.789 | 0.606 | -0.183 | 0.0008 | PASS |
| tt_bcs | 0.656 | 0.523 | -0.133 | 0.0007 | PASS |
| tt_wcs | 0.656 | 0.523 | -0.133 | 0.0007 | PASS |
| ss_cold_hvddh | 0.768 | 0.847 | +0.079 | 0.0002 | PASS |

ls_up has no passives, so tt_bcs and tt_wcs equal typ. At its headroom crossing (ss, -40 C, 3.6 V /
1.08 V) it flips both ways, as the hand run of review S1 found (0.74/0.84 ns, +0.11 ns there).

## lvok (benches/blocks/lvok.sp)

VDDH up, VDDL ramped 0 to vddl over 10 us; HOLD loaded by the twelve level shifters and four slices.
Targets: HOLD at VDDH while VDDL < 0.6 V (ratio >= 0.9), release between 0.73 and 0.95 V of VDDL, HOLD
below 0.3 V at the end.

| corner | HOLD/VDDH, VDDL low | release at VDDL V | HOLD at end V | verdict |
|---|---|---|---|---|
| typ | 1.000 | 0.835 | 0.000 | PASS |
| slow | 1.000 | 0.766 | 0.000 | PASS |
| slow_cold | 1.000 | 0.900 | 0.000 | PASS |
| fast | 1.000 | 0.855 | 0.000 | PASS |
| ff_hot_low | 1.000 | **0.680** | 0.000 | **FAIL** |
| tt_bcs | 1.000 | 0.834 | 0.000 | PASS |
| tt_wcs | 1.000 | 0.837 | 0.000 | PASS |

**ff_hot_low misses the window**: HOLD releases at 0.680 V of VDDL, 0.05 V below 0.73 V. The sensing hv
NMOS (MS, 1u/2u) has its lowest threshold at ff and 125 C. What it risks: the level shifters then work
from a VDDL below their range. The PWM shifter alone at that crossing with VDDL at 0.68 V still flips
(delay 15.7 ns rising, 9.5 ns falling, distortion -6.2 ns) and at 0.60 V it does not flip at all (ls_up
bench with vddl set by hand, not part of `make crossings`). A shifter that does not flip stays at its
held 0, and the slices' interlock keeps the two devices apart, so this crossing shows no hazard. But
the margin between the release and a shifter that does not work is under 0.1 V.
Proposed fix (measured on a copy of the lvok netlist with only MS changed, lvok bench, not committed):

| MS | ff_hot_low | slow | fast | slow_cold |
|---|---|---|---|---|
| 1u/2u (now) | 0.680 | 0.766 | 0.855 | 0.900 |
| 1u/2.5u | 0.711 | 0.797 | 0.897 | 0.936 |
| 1u/3u | 0.738 | not run | not run | 0.967 |

The release moves by 0.22-0.23 V between ff hot and ss cold, which is the whole width of the
0.73-0.95 V window, so no length of MS fits both ends. 1u/2.5u gives 0.71-0.94 V (0.14 V below
1.08 V at slow_cold, 0.03 V above where the PWM shifter still flips at ff hot). To fit the window
itself, the release's temperature coefficient must shrink (for example a pull-up current that falls with
temperature as MS's threshold does), or the lower bound must be set to 0.70 V, with the ls_up run
above as the reason. The block's owner decides.

## deadtime (benches/blocks/deadtime.sp)

Fed by ls_up from PWM through 500 ohm with 0.3 ns edges; IBIAS 10 uA into the bias cell's diode;
PUON/PDON through osd_core's tree to four slices. Dead time is between the 50% crossings of PUON0 and
PDON0. Targets: 0.5-5 ns both edges, no time with both above 0.3 V.

| corner | dead rise ns | dead fall ns | overlap ns | verdict |
|---|---|---|---|---|
| typ | 1.906 | 1.877 | 0 | PASS |
| slow | 1.859 | 1.806 | 0 | PASS |
| slow_cold | 1.927 | 1.902 | 0 | PASS |
| fast | 1.930 | 1.910 | 0 | PASS |
| ff_hot_low | 1.574 | 1.518 | 0 | PASS |
| tt_bcs | 1.755 | 1.722 | 0 | PASS |
| tt_wcs | 2.056 | 2.033 | 0 | PASS |

The dead time follows the capacitors (bcs 1.76, wcs 2.06 ns at tt), not the transistors (the
starving current is a mirror of IBIAS); its lowest is at ff_hot_low, 1.52 ns.

## slice (benches/blocks/slice.sp)

One slice with segment 0 of the bench load (the other three segments off on the shared drain, code 0),
driven by the real ls_up, deadtime and tree, three more slices OFF on the other branches. Targets:
rise and fall 10-90% <= 3 ns, dead time 0.5-5 ns at the output devices' gates, no overlap, and in TEST
the switch's on-resistance <= 1 kohm (FB at vdd/2, 20 uA leak) with both output devices off.

| corner | rise ns | fall ns | dead rise ns | dead fall ns | overlap ns | test R_on ohm | PU/PD gate drive in TEST V | verdict |
|---|---|---|---|---|---|---|---|---|
| typ | 0.764 | 0.540 | 1.437 | 1.666 | 0 | 193.5 | 0.000 / 0.000 | PASS |
| slow | 1.109 | 0.748 | 1.347 | 1.517 | 0 | 380.8 | 0.000 / 0.000 | PASS |
| slow_cold | 0.814 | 0.486 | 1.474 | 1.704 | 0 | 239.4 | 0.000 / 0.000 | PASS |
| fast | 0.568 | 0.425 | 1.576 | 1.743 | 0 | 110.4 | 0.000 / 0.000 | PASS |
| ff_hot_low | 0.912 | 0.703 | 1.121 | 1.267 | 0 | 277.1 | 0.000 / 0.000 | PASS |
| tt_bcs | 0.765 | 0.541 | 1.285 | 1.512 | 0 | 193.5 | 0.000 / 0.000 | PASS |
| tt_wcs | 0.765 | 0.541 | 1.590 | 1.824 | 0 | 193.5 | 0.000 / 0.000 | PASS |

The shortest dead time is 1.12 ns at ff_hot_low (the fast dead-time generator, ff interlock). The
test switch's R_on here is with its source at vdd/2 (VREF = VDDH/2), 381 ohm at slow.

## cmp + ls_dn (benches/blocks/cmp.sp)

REF at vdd - 0.4 V and SNS from bench sources behind 20 kohm rppd and 9.6 pF (as rsense has them now);
CCLK from a standard cell through ls_up, high for 125 ns (one TCLK cycle at 8 MHz); CMP loaded by a
standard-cell input. Decisions read 240 ns after CCLK's rise, as V(CMP)/VDDL. Targets: SNS 5 mV above
REF gives 0 (<= 0.1, twice), 5 mV below gives 1 (>= 0.9), SNS at 0 V gives 1; the 5 mV flag decision
reaches CMP within 125 ns of CCLK_H's rise.

| corner | +5 mV | -5 mV | SNS 0 V | decision ns | verdict |
|---|---|---|---|---|---|
| typ | 0.000 | 1.000 | 1.000 | 105.1 | PASS |
| slow | 0.000 | **0.000** | 1.000 | **2605** (CMP rose only at the SNS 0 V decision) | **FAIL** |
| slow_cold | 0.000 | 1.000 | 1.000 | 92.3 | PASS |
| fast | 0.000 | 1.000 | 1.000 | 65.5 | PASS |
| ff_hot_low | 0.000 | **0.000** | 1.000 | **2588** (as at slow) | **FAIL** |
| tt_bcs | 0.000 | 1.000 | 1.000 | 99.1 | PASS |
| tt_wcs | 0.000 | 1.000 | 1.000 | 113.1 | PASS |

**At 125 C the comparator does not flag 5 mV**, at the locked corner slow as well as at ff_hot_low. A missed
decision leaves the SR latch at its previous result (0 here). Cause: the output reaches the latch too
late, not a wrong decision. Probes on a copy of the bench with CCLK high for 250 ns (slow, SNS 5 mV
below REF) show the pair regenerating by 100 ns after the clock (ON 1.57 V, OP 2.97 V). But ON then
falls only as fast as the weak tail (0.5u/10u) discharges it with the 0.2 pF integration capacitors:
it reaches the low trip point of the buffers ahead of the latch (about 0.8 V) after about 180 ns, and
CCLK falls after 125 ns, so the StrongARM resets first. With CCLK at 250 ns it flags, 187 ns after the
clock at slow and 152 ns at ff_hot_low. Because the delay is set by the tail and not by the input, the
difference hardly matters: on copies of the bench at slow with SNS 50, 200 and 500 mV below REF, it
still does not flag within 125 ns. Only SNS at 0 V (a dead short) decides in time. At typ the margin
is already small (105 ns of 125).
What it costs: at TCLK = 8 MHz (the architecture's nominal clock, CCLK high one cycle) and 125 C, a
20 uA leak (SNS about 200 mV below REF) is not flagged. The thr, chip and modes benches run TCLK at
2 MHz (CCLK high 500 ns), so none of them shows this. A thr or chip run at 8 MHz and slow would.
Proposed fix (on a copy of the cmp netlist with only the tail changed, same bench, not committed):
tail 1u/10u (twice the current). Every case decides correctly, and the 5 mV decision takes:

| tail | typ | slow | slow_cold | fast | ff_hot_low | tt_bcs | tt_wcs |
|---|---|---|---|---|---|---|---|
| 0.5u/10u (now), 5 mV | 105.1 | **missed** | 92.3 | 65.5 | **missed** | 99.1 | 113.1 |
| 1u/10u, 5 mV | 53.8 | 97.3 | 45.6 | 31.8 | 77.3 | not run | 55.9 |
| 1u/10u, 1 mV | 53.6 | 97.0 | 46.5 | 31.7 | 77.3 | 49.8 | 57.1 |

(ns from CCLK_H to CMP. With 1 mV, the 1u/10u tail gave 0, 1, 0 and 1 for the four decisions at all
seven corners.) The wider tail must then be checked against the kickback and random-decision faults
recorded in doc/failures.md (the thr bench under mismatch), since a strong tail caused them before.
Alternatives: raise the trip point of the buffers after ON/OP (this gains the most time, but those
buffers were made low-trip to cure the wrong decisions), or keep CCLK high for two TCLK cycles in the
sequencer (the COMPARE phase then lasts 250 ns at 8 MHz; 187 ns is needed at slow with the tail as it
is now).

## fa, bias, rsense: loop and offset (cells before the redesign)

`make crossings` runs benches/loop.sp and benches/offset.sp at ff_hot_low, tt_bcs and tt_wcs, as they
are, under the header above with signoff's simulator options (gear, reltol 1e-4, abstol 1e-10). These
figures are from the fa, bias and rsense cells **as they stood before the redesign**. Targets: phase
margin >= 55 deg at each leak; offset, which runs without mismatch here, is judged on the
architecture's systematic budget (|V_os| <= 1 mV) and the I_B2' - I_B2 budget (<= 0.1 uA).

| corner | PM at 0 / 10 / 20 uA deg | V_os mV | I_B2' - I_B2 uA | source | verdict |
|---|---|---|---|---|---|
| typ | 90.1 ... 108.9 (3 leaks) | abs(mean)+3 sigma 2.92 (30 samples) | sigma 0.038 | signoff sim, locked | met |
| slow | 86.1 ... 105.5 | abs(mean)+3 sigma 2.91 | sigma 0.031 | signoff sim, locked | met |
| slow_cold | 111.5 ... 131.8 | abs(mean)+3 sigma 2.91 | sigma 0.040 | signoff sim, locked | met |
| fast | 88.6 ... 106.8 | abs(mean)+3 sigma 2.93 | sigma 0.043 | signoff sim, locked | met |
| ff_hot_low | 70.6 / 83.4 / 89.8 | -0.013 (systematic) | 0.001 | crossings | PASS |
| tt_bcs | 79.8 / 92.1 / 98.0 | -0.015 (systematic) | 0.002 | crossings | PASS |
| tt_wcs | 101.1 / 114.8 / 121.1 | -0.030 (systematic) | 0.001 | crossings | PASS |

The locked rows are from `signoff sim signoff/orislicedrive.toml loop --corner C` and `... offset
--corner C` on the same cells. The lowest phase margin is at ff_hot_low with no leak, 70.6 deg. The
nulling resistor is rppd, so bcs lowers it (79.8 deg at tt_bcs against 90.1 at typ). These rows must
run again on the redesigned cells.

## Failures met while writing the benches

- **deadtime at tt_bcs stopped with 'timestep too small' at 0.70 us** (during the supply ramp, node
  IBIAS). The bench's IBIAS pin had no capacitance of its own: an ideal current source with 100 Mohm.
  Fix: 20 fF of pad and wiring on the IBIAS pin in the ls_up, deadtime and slice benches, as on every
  other pin. With it all seven deadtime runs reach the end.
- **lvok bench took 100-130 s of CPU** with a 1 ns print step (ngspice then caps the time step at
  1 ns over 13 us). With a 10 ns step the figures are the same to 0.001 V and a run takes 10-26 s.

## Not run, not done

- The crossing ss, -40 C, 3.0 / 1.08 V, wcs equals the locked slow_cold corner and is not repeated.
- ls_up's headroom crossing is run for the block, not with the chip bench (the chip bench does not
  reach its end at any corner yet; signoff/pending).
- No run under mismatch at a crossing; offset runs without mismatch at the crossings.
- The block benches run on schematics without the estimated wiring capacitance inside the leaf
  cells (to be added at build time); they must run again once it is there.
- The lvok and cmp fixes above, and the cmp probes at 50, 200 and 500 mV, were run on local copies of
  the netlists or the bench only. The cells are unchanged and those runs are not part of
  `make crossings`.
- No thr or chip run at TCLK = 8 MHz: the comparator's missed decisions at 125 C are shown on the block
  bench only.
