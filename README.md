# Orislicedrive

Orislicedrive is a segmented 3.3 V gate driver IP in IHP SG13G2 for the on-die power stage of an
integrated core regulator. It drives a power switch split into four gate segments, switching each
segment's gate in under 3 ns, and at boot tests each segment for gate leakage: a segment that leaks
is masked (held off) instead of scrapping the die. It carries to SG13G2 the self-testing segmented
gate driver first built in a silicon carbide CMOS process ("Design and Test of a Gate Driver with
Variable Drive and Self-Test Capability Implemented in a Silicon Carbide CMOS Process", University of
Arkansas, 2017, chapters 4 and 6).

Inputs: a 1.2 V PWM signal, a 2-bit CODE (CODE+1 segments switch), TEST_EN, the self-test clock TCLK,
the power-on reset RST_N, a 10 uA bias current (IBIAS) and a 10 uA test reference current (ITREF).
Outputs: the four segment gates G[3:0], the fault mask MASK[3:0] and DONE.

## Block diagram

```
 VDDL domain (1.2 V, sg13g2_stdcell / sg13_lv)     |  VDDH domain (3.3 V, sg13_hv)
                                                   |
 PWM ----------------------------------------> ls_up --> deadtime --PUON/PDON--> slice[0..3] --> G[3:0]
 CODE[1:0] --+                                     |                  (balanced tree)  |  ^      (segments)
 TEST_EN ----+--> seq --EN[3:0], TST[3:0]-----> ls_up x11 --EN_H,TST_H--------------+  |
 TCLK -------+     |   FEN, BYP, CCLK              |                                   FB (force bus)
 RST_N ------+     |                               |   VREF=VDDH/2 -> fa --pass PMOS drain--+
                   |<-- CMP ------- ls_dn <-- cmp <-- SNS (pass source) -- rsense: RS to VDDH
 MASK[3:0], DONE <-+                               |                  <-- REF = ITREF pin   : RR to VDDH
                                                   |   IBIAS pin --> bias --> deadtime, fa, replica sink
                                          VDDL --> lvok: while VDDL is low, every level shifter at 0, every slice OFF
```

Blocks, ports and conventions: doc/blocks.md. Leaf cells are xschem schematics (xschem/), the levels
above hand-written SPICE (spice/), the sequencer synthesisable SystemVerilog (rtl/seq.sv), the
benches plain ngspice decks (benches/). The design review and its cases: doc/design_review.rst;
design failures met on the way: doc/failures.md.

## Results

All figures below are from ngspice runs of the schematics, every net of every leaf cell and of the
sequencer's netlist with its estimated wiring capacitance (doc/blocks.md); no block is drawn yet, so
nothing is extracted and nothing comes from a model. Unless a cell says otherwise they come from one
whole sign-off run (`bash .ci/run` in a clean clone, which runs `make test`, i.e. `signoff run
signoff/orislicedrive.toml`) on this project's 8-core machine on 2026-12-21, at the locked corners
(typ: tt 3.3/1.2 V 25 C; slow: ss 3.0/1.08 V 125 C, wcs; slow_cold: ss 3.0/1.08 V -40 C, wcs; fast:
ff 3.6/1.32 V -40 C, bcs).

| row (limit) | typ | slow | slow_cold | fast | source |
|---|---|---|---|---|---|
| function_typ, function: chip.errors (0) | 0 | 0 | 0 | 0 | chip bench: power-up (VDDH 1 us before VDDL), the 8 us self-test with leaks 0/20/5/0 uA (MASK 0010), drive at each code; the sequencer as 1514 transistors (reltol 1e-4, KLU, a breakpoint every 1 us) |
| rise 10-90% (<= 3 ns; stretch 2 ns) | 0.759-0.765 ns | 1.101-1.107 ns | 0.810-0.817 ns | 0.567-0.570 ns | edges bench |
| fall 90-10% (<= 3 ns) | 0.530-0.545 ns | 0.738-0.748 ns | 0.476-0.491 ns | 0.418-0.427 ns | edges bench |
| skew (<= 0.3 ns) | 0 ns | 0 ns | 0 ns | 0 ns | edges bench (four identical slices and wires, no mismatch: 0 by symmetry) |
| dead time (0.5-5 ns) | 1.501-1.802 ns | 1.698-1.726 ns | 1.534-1.853 ns | 1.674-1.892 ns | edges bench |
| cross-conduction (0 ns) | 0 | 0 | 0 | 0 | edges bench |
| offset, abs(mean) + 3 sigma (<= 6 mV; stretch 3 mV) | 2.83 mV (30 samples; mean 0.21, sigma 0.88) | | | | offset bench, mismatch at typ (the row's samples) |
| threshold (8-12 uA), 8 samples | 9.91-10.24 uA | 9.88-10.21 uA | 9.90-10.24 uA | 9.81-10.25 uA | thr command bench, sequencer in d_cosim, mismatch |
| 20 uA flagged / 5 uA not, 8 samples | 8 of 8 / 8 of 8 | 8 of 8 / 8 of 8 | 8 of 8 / 8 of 8 | 8 of 8 / 8 of 8 | as above |
| phase margin (>= 55 deg), leak 0/10/20 uA | 90.6-98.1 deg | 95.6-102.8 deg | 82.2-89.5 deg | 87.2-96.1 deg | loop bench with slice 0 in TEST (at fast its operating point converges by ngspice's transient fallback) |
| power at 10 MHz, code 3 (<= 4 mW, typ only) | 1.80 mW (VDDH 1.796, VDDL 0.0003) | | | | power bench |
| modes.errors (project row, 0) | 0 | 0 | 0 | 0 | modes bench, sequencer in d_cosim |
| powerup.errors (project row, 0; review S4) | 0 | 0 | 0 | 0 | powerup bench (reltol 1e-4) |
| settle.settle_mv (project row, <= 2 mV) | 0.079 mV | 0.321 mV | 0.074 mV | 0.012 mV | settle bench, FB from 0 V |
| settle.slew_vus (project row, >= 6 V/us) | 14.7 | 13.2 | 13.1 | 16.4 | settle bench |
| model, sequencer bench, flow rows | not built | | | | |

Also printed, for the design review: the PWM level shifter's delay and pulse distortion (edges bench)
0.816/-0.162 ns typ, 1.314/-0.176 ns slow, 0.998/-0.027 ns slow_cold, 0.553/-0.126 ns fast; the force
amplifier's systematic offset (offset bench with no mismatch, `signoff sim ... offset --samples 0`)
-0.036/-0.050/-0.050/-0.025 mV at typ/slow/slow_cold/fast, and I_B2' - I_B2 there 0.0015/0.0007/
0.0009/0.0064 uA (-0.061 to +0.075 uA over the 30 mismatch samples at typ); the gates under test in
the chip bench's last SENSE cycle within 4.1 mV of VREF at typ, 8.0 mV at slow, 5.1 mV at slow_cold
and 2.5 mV at fast. The planted fault (fa's Miller capacitor at its old size) fails the settle row. Crossings beyond the locked corners: doc/crossings.md (one block,
lvok, misses there). Run times: doc/runtimes.md.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` come with the machine; `.ci/run` checks them and installs
the Debian packages the build uses):

    make typ     # builds every netlist and the sequencer, runs the whole circuit at typical
                 # (the chip bench, the sequencer as transistors; about 30 min) and prints its figures
    make test    # builds, runs the project's own tests, then `signoff run` on each configuration
                 # (about 40 min on 8 cores; doc/runtimes.md)

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges (doc/crossings.md).

`signoff` is the project's sign-off tool, which the project needs and does not contain (`signoff
help`). The last line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending with its reason; CI passes on it,
but it is not a sign-off.
