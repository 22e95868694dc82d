# Crossings

The specification asks, before the corners count as closed, for each block's shortest bench to run
once at the crossings that its ranges allow beyond the four locked corners. This page records those
runs. Every figure here is from ngspice runs of the **schematics** (build/xschem/*.spice, netlisted
by `make netlists`, with the estimated wiring capacitance of scripts/wirecap.py on every net of the leaf cells), run
before fa, rsense and cmp were drawn; they have not been rerun on the extracted blocks. Nothing here is a sign-off: signoff runs the locked corners, and these runs are outside CI.

## How to run

`make crossings` runs `python3 scripts/crossings.py` after `make netlists`: 62 runs, three ngspice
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
| ff_hot_high | ff | 3.6 / 1.32 V | 125 C | bcs | crossing, the force loop's benches only (its lowest margins lie at ff and 125 C) |
| tt_bcs | tt | 3.3 / 1.2 V | 25 C | bcs | crossing |
| tt_wcs | tt | 3.3 / 1.2 V | 25 C | wcs | crossing |
| ss_cold_hvddh | ss | 3.6 / 1.08 V | -40 C | wcs | crossing, ls_up only (review S1) |

The block benches are in benches/blocks/, one per block, each fed through a real source impedance
and edges and loaded by its next stage (the header of each deck says how). The block benches also
run at the four locked corners, so that each crossing can be set beside them. The force loop's
benches (benches/loop.sp, benches/offset.sp, benches/settle.sp) run at the three crossings on the
redesigned fa, bias and rsense, with signoff's [spice] options (gear, abstol 1e-10, default reltol);
offset runs there without mismatch, so its figure is the systematic offset.

All figures below come from one run of the `crossings` make target (`make netlists`, then
`python3 scripts/crossings.py --jobs 3`) with a repaired lvok that was later withdrawn (see its
section): 52 runs, 52 PASS, 0 FAIL, 0 INCOMPLETE, 10.9 min of CPU
(650 s user, 5 s system; the script's sum over its ngspice runs is 655 s) in 3 min 40 s of wall time
on the shared 8-core machine. The raw lines are in build/crossings/results.txt after the run. The
lvok rows were then run again on the landed cell (`--block lvok`, `--block lvok_ramp`): 14 runs,
13 PASS, 1 FAIL (lvok's release at ff_hot_low); lvok_ramp05, added later, 7 PASS on it. No other
block bench contains lvok: they tie HOLD low, and ls_up's drives it from its own source.

## ls_up (benches/blocks/ls_up.sp)

PWM copy loaded by the dead-time generator. Targets: delay <= 2 ns both ways, pulse distortion within
+/-0.3 ns, OUT below 0.3 V while HOLD is high with IN pulsing.

| corner | delay rise ns | delay fall ns | distortion ns | OUT under HOLD V | verdict |
|---|---|---|---|---|---|
| typ | 0.816 | 0.654 | -0.162 | 0.0003 | PASS |
| slow | 1.314 | 1.136 | -0.178 | 0.0004 | PASS |
| slow_cold | 0.998 | 0.971 | -0.027 | 0.0002 | PASS |
| fast | 0.553 | 0.427 | -0.126 | 0.0003 | PASS |
| ff_hot_low | 0.984 | 0.759 | -0.225 | 0.0004 | PASS |
| tt_bcs | 0.815 | 0.654 | -0.161 | 0.0003 | PASS |
| tt_wcs | 0.816 | 0.654 | -0.162 | 0.0003 | PASS |
| ss_cold_hvddh | 0.958 | 1.032 | +0.074 | 0.0002 | PASS |

The wiring capacitance added 0.15-0.27 ns of delay against the run without it; the largest distortion
is -0.225 ns at ff_hot_low, 0.075 ns inside the limit.

## lvok (benches/blocks/lvok.sp, lvok_ramp.sp, lvok_ramp05.sp)

lvok.sp: VDDH up, VDDL ramped 0 to vddl over 10 us; HOLD loaded by the twelve level shifters and four
slices. Targets: HOLD at VDDH while VDDL < 0.6 V (ratio >= 0.9), release between 0.73 and 0.95 V of
VDDL, HOLD below 0.3 V at the end. lvok_ramp.sp: VDDH ramps to vdd in 50 ns with VDDL at 0, same
loads; target: HOLD/VDDH >= 0.9 from VDDH at 2.0 V on (below about 2 V the hv inverters that make
HOLD, and the latches it holds, do not switch yet). lvok_ramp05.sp (added with the last attempts):
VDDH ramps over 0.1-0.6 us as in the chip bench, VDDL at 0, the same loads; targets: HOLD >= 1.0 V
when VDDH reaches 1.1 V (hold_at_1v1) and HOLD within 90% of VDDH from VDDH <= 1.2 V on (grip_v).

| corner | HOLD/VDDH, VDDL low | release at VDDL V | HOLD at end V | HOLD/VDDH, 50 ns VDDH ramp | verdict |
|---|---|---|---|---|---|
| typ | 1.000 | 0.836 | 0.000 | 0.983 | PASS |
| slow | 1.000 | 0.767 | 0.000 | 0.976 | PASS |
| slow_cold | 1.000 | 0.901 | 0.000 | 0.985 | PASS |
| fast | 1.000 | 0.856 | 0.000 | 0.986 | PASS |
| ff_hot_low | 1.000 | **0.681** | 0.000 | 0.984 | **FAIL** (release below 0.73 V) |
| tt_bcs | 1.000 | 0.835 | 0.000 | 0.982 | PASS |
| tt_wcs | 1.000 | 0.838 | 0.000 | 0.983 | PASS |

These are the landed cell's figures (three long hv PMOS pull-ups, sense device 1u/2u, 60 fF on A), from
`python3 scripts/crossings.py --block lvok` and `--block lvok_ramp` after `make netlists`; lvok_ramp05
on it: hold_at_1v1 1.048-1.093 V, grip_v 0.851-1.089 V, PASS at all seven conditions. **Open:** at ff,
125 C, low supplies the release is 0.68 V, below the 0.73 V floor; the PWM shifter still flips there
at 0.68 V (15.7 ns, a hand run of benches/blocks/ls_up.sp, not part of `make crossings`) but not at
0.60 V, so no hazard was seen, with under 0.1 V of margin. It stands in signoff/pending. Why the
release moves: it sits where the sense device's current at the gate voltage VDDL equals the
pull-ups'; near 0.8 V an hv NMOS 1u/2u carries 1.5 times more at 125 C than at -40 C (tt) and the
ff-ss step is larger still, while the long PMOS pull-ups' current falls with temperature, so both
push the release down at ff, hot (0.68 V) and up at ss, cold (0.90 V).

Repairs tried, each a change of the cell judged by the lvok rows at the seven conditions (the later
ones as hand netlists in place of build/xschem/lvok.spice in a copy of the project, or in the
schematic) and by the IP's benches where they passed those:

| repair | release at VDDL V (typ, slow, slow_cold, fast, ff_hot_low, tt_bcs, tt_wcs) | in the 0.5 us VDDH ramp | in the IP's benches | verdict |
|---|---|---|---|---|
| rhigh pull-ups (3.0 Mohm at typ, their current rising with temperature), sense 1u/3.5u, 96 fF on A | 0.79-0.91 (all seven) | chip bench: HOLD 0.49 V at VDDH = 1.1 V (the landed cell 1.095 V), the EN and TST latches up at 1, G0 lifted to 0.28 V at typ; lvok_ramp05: hold_at_1v1 0.18-0.32 V at five conditions | | withdrawn |
| A: VDDL against VDDH/4 by matched hv NMOS, MS 0.9u/4u | 0.873, 0.812, 0.853, 0.928, 0.776, 0.870, 0.877 | hold_at_1v1 1.088-1.093 V, grip_v 0.79-1.06 V; lvok_ramp 0.979-0.987 | powerup bench: **errors 4** at typ, slow and slow_cold (every gate above 0.3 V): with VDDL lost and VDDH up, HOLD came back only as the pull-up (a copy of MR's current at VDDH/4, tens of nA at slow_cold) charged A, so the latches at 1 were cleared at 1.14, 1.38 and 3.60 us against VDDL lost at 0.8-0.9 us (the landed cell: 0.90-1.02 us); errors 0 at fast, where it released at VDDL 0.957 V on the 5 us ramp | failed |
| A with MS 0.5u/4u (= MR) | 0.951, 0.897, 0.896, 1.010, 0.877, 0.948, 0.955 | hold_at_1v1 1.088-1.093 V | | release too high at typ, fast, tt_wcs |
| A with MS 1.1u/4u | 0.847, 0.784, 0.837, 0.900, 0.743, 0.844, 0.850 | | | 7 PASS (lvok only), 13 mV above the floor |
| B: VDDL against 2/9 of VDDH (nine diodes), MS = MR 0.5u/4u | 0.748, **0.692**, 0.835, 0.753, **0.587**, 0.740, 0.756 | hold_at_1v1 1.088-1.093 V; lvok_ramp 0.978-0.986 | | release low at slow and ff_hot_low, HOLD not held below 0.6 V at ff_hot_low: at 0.67-0.80 V of gate the pair runs in deep subthreshold, where the leakage at A and the hysteresis branch are no longer matched |

A in detail: a reference of four equal diode-connected hv PMOS 0.3u/10u in series from VDDH to VSS,
each body at its own source (R1 = VDDH/4); MR (hv NMOS 0.5u/4u, gate R1) sinks from the diode of a hv
PMOS mirror (0.5u/4u), whose 1:1 copy is A's pull-up; while holding, a quarter more (0.5u/16u, in the
schematic tried as two 0.5u/8u in series) through a 0.3u/1u switch gated by HB1 is the hysteresis; MS
(hv NMOS 0.9u/4u, gate VDDL) pulls A down; CA and the three inverters as in the landed cell. MS and MR
are the same device, so the release follows VDDH (about 0.26-0.27 of it) and not process or
temperature. Drawn as a schematic it gave the figures of its row at all seven conditions; under the
kit's mismatch (20 seeds at each of ff_hot_low, fast and typ, by hand) the release's sigma was
6.4-6.7 mV (mean - 3 sigma 0.754 V at ff_hot_low, mean + 3 sigma 0.947 V at fast); its static current
from VDDH 0.13-1.57 uA. What failed it is the other edge of lvok's job: asserting HOLD again when VDDL
is lost with VDDH up (design review S4, the powerup bench), which the block benches do not run; a
pull-up strong enough for that at slow_cold (about 1 uA, some thirty times MR's current there) would
cost tens of uA at fast. The landed cell stays.

## deadtime (benches/blocks/deadtime.sp)

Fed by ls_up from PWM through 500 ohm with 0.3 ns edges; IBIAS 10 uA into the bias cell's diode;
PUON/PDON through osd_core's tree to four slices. Dead time is between the 50% crossings of PUON0 and
PDON0. Targets: 0.5-5 ns both edges, no time with both above 0.3 V.

| corner | dead rise ns | dead fall ns | overlap ns | verdict |
|---|---|---|---|---|
| typ | 1.970 | 1.931 | 0 | PASS |
| slow | 1.921 | 1.847 | 0 | PASS |
| slow_cold | 1.996 | 1.955 | 0 | PASS |
| fast | 1.999 | 1.970 | 0 | PASS |
| ff_hot_low | 1.632 | 1.558 | 0 | PASS |
| tt_bcs | 1.824 | 1.774 | 0 | PASS |
| tt_wcs | 2.122 | 2.084 | 0 | PASS |

The dead time follows the capacitors (bcs 1.77-1.82, wcs 2.08-2.12 ns at tt), not the transistors (the
starving current is a mirror of IBIAS); its lowest is at ff_hot_low, 1.56 ns.

## slice (benches/blocks/slice.sp)

One slice with segment 0 of the bench load (the other three segments off on the shared drain, code 0),
driven by the real ls_up, deadtime and tree, three more slices OFF on the other branches. Targets:
rise and fall 10-90% <= 3 ns, dead time 0.5-5 ns at the output devices' gates, no overlap, and in TEST
the switch's on-resistance <= 1 kohm (FB at vdd/2, 20 uA leak) with both output devices off.

| corner | rise ns | fall ns | dead rise ns | dead fall ns | overlap ns | test R_on ohm | PU/PD gate drive in TEST V | verdict |
|---|---|---|---|---|---|---|---|---|
| typ | 0.764 | 0.545 | 1.448 | 1.754 | 0 | 193.5 | 0.000 / 0.000 | PASS |
| slow | 1.112 | 0.750 | 1.727 | 1.684 | 0 | 380.8 | 0.000 / 0.000 | PASS |
| slow_cold | 0.812 | 0.492 | 1.479 | 1.803 | 0 | 239.4 | 0.000 / 0.000 | PASS |
| fast | 0.569 | 0.427 | 1.609 | 1.828 | 0 | 110.4 | 0.000 / 0.000 | PASS |
| ff_hot_low | 0.912 | 0.707 | 1.419 | 1.386 | 0 | 277.1 | 0.000 / 0.000 | PASS |
| tt_bcs | 0.762 | 0.543 | 1.298 | 1.596 | 0 | 193.5 | 0.000 / 0.000 | PASS |
| tt_wcs | 0.765 | 0.543 | 1.602 | 1.908 | 0 | 193.5 | 0.000 / 0.000 | PASS |

The shortest dead time is 1.30 ns at tt_bcs. The
test switch's R_on here is with its source at vdd/2 (VREF = VDDH/2), 381 ohm at slow.

## cmp + ls_dn (benches/blocks/cmp.sp, benches/blocks/cmp_offset.sp)

REF at vdd - 0.4 V and SNS from bench sources behind 20 kohm rppd and 9.6 pF (as rsense had them then; the decks now carry its drawn 3.1 pF, not rerun at the crossings);
CCLK from a standard cell through ls_up, high for 125 ns (one TCLK cycle at 8 MHz); CMP loaded by a
standard-cell input. Decisions read 240 ns after CCLK's rise, as V(CMP)/VDDL: SNS 1 mV above REF
(twice, <= 0.1), 1 mV below (>= 0.9), SNS at 0 V (>= 0.9). The deck runs the whole transient twice,
with a maximum step of 2 ns and of 0.2 ns; each figure below is 'first run / second run'. Decision
time: CCLK_H rising through VDDH/2 to CMP rising through VDDL/2, target <= 80 ns.

| corner | +1 mV | -1 mV | SNS 0 V | decision at -1 mV ns | decision at SNS 0 V ns | verdict |
|---|---|---|---|---|---|---|
| typ | 0 / 0 | 1 / 1 | 1 / 1 | 27.6 / 29.0 | 15.7 / 17.6 | PASS |
| slow | 0 / 0 | 1 / 1 | 1 / 1 | 49.9 / 52.0 | 30.3 / 31.3 | PASS |
| slow_cold | 0 / 0 | 1 / 1 | 1 / 1 | 25.3 / 25.6 | 15.4 / 15.5 | PASS |
| fast | 0 / 0 | 1 / 1 | 1 / 1 | 10.3 / 17.8 | 10.9 / 10.9 | PASS |
| ff_hot_low | 0 / 0 | 1 / 1 | 1 / 1 | 41.0 / 42.1 | 24.2 / 25.7 | PASS |
| tt_bcs | 0 / 0 | 1 / 1 | 1 / 1 | 26.0 / 27.4 | 14.8 / 16.8 | PASS |
| tt_wcs | 0 / 0 | 1 / 1 | 1 / 1 | 29.4 / 30.6 | 16.7 / 18.4 | PASS |

(0 and 1 stand for V(CMP)/VDDL below 1e-6 and above 0.99999.) The change: the clocked tail is
2u/10u (it was 0.5u/10u). Before it, at 125 C (slow and ff_hot_low) ON fell only as fast as the weak
tail discharged the 0.2 pF integration caps and crossed the buffers' trip point about 180 ns after
the clock, after CCLK had fallen, so the latch kept its old result for any input (50-500 mV too).
With 1u/10u the 5 mV decision took 97 ns at slow (earlier hand run). With 2u/10u the inner nodes
still take about 10 ns (slow) and 5 ns (fast) to integrate to where the latch fires (probed at slow
and fast, 1 mV), against about 3 ns in the recorded failure with a strong tail. The decision time at
fast changes with the step (10.3 / 17.8 ns) while the answer does not: at 1 mV the latch starts
from a small imbalance, so its resolution time is sensitive to the integration's rounding. Hand runs
of the same deck with +/-0.3 mV at fast and ff_hot_low (not part of `make crossings`) gave the right
answer at both steps (decision 16.2 / 18.0 ns and 40.5 / 42.6 ns).

Offset under mismatch, benches/blocks/cmp_offset.sp as it then was (a ramp; it is now a search over
nine decisions, run by signoff/cmp.toml on the extracted cmp: doc/blocks.md) at typ, 20 samples (the kit's mos_tt_mismatch,
res/cap/hbt typ_mismatch, `.option seed=1` ... `seed=20`, one ngspice process a sample, the header
written by hand as scripts/crossings.py writes it, with the _mismatch sections; not part of
`make crossings`): SNS ramps from 20 mV below REF to 20 mV above at about 1 mV a decision, and vos_mv
is SNS - REF before the clock whose decision first clears CMP (resolution about 1 mV). Without
mismatch it gives +0.21 mV. Over the 20 samples: mean +0.74 mV, sigma 1.92 mV, from -4.52 to
+3.10 mV, so |mean| + 3 sigma = 6.5 mV against the 15 mV budget (the mean and sigma were worked out
from the printed figures by hand; the project has no statistics script). A first set of 20 runs that
set the seed with `set rndseed` in .spiceinit was discarded: the same seed gave different samples
(seed 1: +1.17, then -3.61, then -0.75 mV), so that variable does not fix the kit's draws.

## fa, bias, rsense: loop, offset and settle

`make crossings` runs benches/loop.sp, benches/offset.sp and benches/settle.sp at ff_hot_low,
ff_hot_high, tt_bcs and tt_wcs, as they are, under the header above with signoff's [spice] options
(gear, abstol 1e-10). Targets: phase margin >= 55 deg in each phase the loop is closed in (SENSE,
BYP_H low; CHARGE, BYP_H high, RB across RS) at each leak (0, 10, 20 uA); offset, without mismatch
here, on the architecture's systematic budget (|V_os| <= 1 mV) and the I_B2' - I_B2 budget
(<= 0.1 uA); settle_mv <= 2 mV and slew_vus >= 6 V/us. These 12 runs were made again after the
force loop's CHARGE margin was mended (rsense's RB, fa's Rz 49 kohm), on the schematics of those
cells (`python3 scripts/crossings.py --jobs 3 --block loop --block offset --block settle`: 12 PASS,
66.8 s of ngspice CPU, the faster build):

| corner | PM SENSE at 0 / 10 / 20 uA deg | PM CHARGE at 0 / 10 / 20 uA deg | V_os mV (systematic) | I_B2' - I_B2 uA | settle mV | slew V/us | verdict |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 86.3 / 95.0 / 98.7 | 73.9 / 85.3 / 90.3 | -0.017 | 0.001 | 0.010 | 15.7 | PASS |
| ff_hot_high | 85.9 / 93.6 / 97.0 | 73.5 / 84.2 / 88.8 | -0.015 | 0.007 | 0.010 | 15.5 | PASS |
| tt_bcs | 84.6 / 89.0 / 92.2 | 76.8 / 83.4 / 87.2 | -0.023 | 0.002 | 0.003 | 16.2 | PASS |
| tt_wcs | 71.1 / 74.4 / 77.1 | 69.9 / 73.7 / 76.8 | -0.048 | 0.001 | 0.106 | 12.9 | PASS |

The lowest margin is at tt_wcs with no leak, 69.9 deg in CHARGE. Before the mend (RS shorted in
CHARGE, Rz 39 kohm) CHARGE was not run here; SENSE's lowest was 68.2 deg at ff_hot_low. The loop
bench on the extracted fa and rsense (`signoff sim signoff/orislicedrive.toml loop --corner fast --at
temp=125`, and with `--at vdd=3.0`) gives at ff and 125 C at least 70.2 deg (3.6 V) and 70.4 deg
(3.0 V), both in CHARGE with no leak; with RB but Rz still 39 kohm it gave 55.5 deg in CHARGE and
63.4-63.8 in SENSE there. The locked corners of these benches are signoff's rows and were not rerun
here.

## Failures met while writing the benches

- **deadtime at tt_bcs stopped with 'timestep too small' at 0.70 us** (during the supply ramp, node
  IBIAS). The bench's IBIAS pin had no capacitance of its own: an ideal current source with 100 Mohm.
  Fix: 20 fF of pad and wiring on the IBIAS pin in the ls_up, deadtime and slice benches, as on every
  other pin. With it all seven deadtime runs reach the end.
- **lvok bench took 100-130 s of CPU** with a 1 ns print step (ngspice then caps the time step at
  1 ns over 13 us). With a 10 ns step the figures are the same to 0.001 V and a run takes 10-26 s.

## Not run, not done

- The crossing ss, -40 C, 3.0 / 1.08 V, wcs equals the locked slow_cold corner and is not repeated.
- ls_up's headroom crossing is run for the block, not with the chip bench.
- Mismatch: only the comparator's offset at typ (20 samples, above); offset runs without mismatch at
  the crossings. No comparator mismatch run at another corner.
- The locked-corner rows of loop, offset and settle (signoff sim) were not rerun with the changed
  cmp and lvok; neither cell is in those benches' path except cmp as a load in settle.
- No thr or chip run at TCLK = 8 MHz with the new comparator: its decision time is shown on the block
  bench only.
