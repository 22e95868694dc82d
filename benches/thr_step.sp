* thr_step: one self-test of segment 0 at one leak, the sequencer acting (run by benches/thr.py)
*
* The analog blocks that test G0 as transistors (below: force loop, sense resistors, comparator,
* slice 0 and the bench load), the sequencer's synthesised netlist in Icarus through d_cosim with its
* output cells as transistors (seq_cosim). A leak on G0 alone: a resistor to VSS of (VDDH/2)/ileak, which
* draws ileak at the forced 1.65 V (scaled with VDDH). Powers up (0.02-0.12 us), resets until 0.15 us,
* raises TEST_EN at 0.25 us; with TCLK at 8 MHz from 0.2 us, FEN rises at the third TCLK rise after
* TEST_EN (0.575 us) and MASK0 is written at the 18th (2 synchroniser, the start, 2 warm-up, 4 charge,
* 8 sense, 1 compare): 2.45 us. MASK0 is read at 2.50 us and printed as mask0 (1 = flagged); the run
* ends at 2.51 us. FB is at 0 V when FEN rises (fa holds it there). benches/thr.py supplies the
* models, the cells, .param ileak and the path of the compiled sequencer, and includes this file.
* The prefix before TEST_EN is 0.2 us shorter than it was (supplies ramped in 0.1 us instead of
* 0.2 us, reset released 0.2 us earlier) and the run ends 50 ns after MASK0 is written instead of 150 ns:
* the test itself, from TEST_EN to MASK0, is unchanged (doc/failures.md, the threshold step's cost).

vdh VDDH 0 pwl(0 0 0.02u 0 0.12u {vdd})
vdl VDDL 0 pwl(0 0 0.02u 0 0.12u {vddl})
vdrn VDRN 0 {vdd}
* Bench currents: ideal sources with 100 Mohm of output resistance, ramped with VDDH.
ibias VDDH IBIAS pwl(0 0 0.02u 0 0.12u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 0.02u 0 0.12u 10u)
ritref ITREF 0 100meg

vrst rst_s 0 pwl(0 0 0.15u 0 0.151u {vddl})
rrst rst_s RST_N 500
* TCLK at 8 MHz with 10 ns edges, each edge's middle where the 1 ns edges had theirs (first rise at
* 0.2005 us, high for 62.5 ns between the middles): every pulse corner is a breakpoint after which
* ngspice restarts from a tenth of its step; in SENSE an edge cost about 27 time points at 1 ns, 21 at
* 10 ns.
vtclk tclk_s 0 pulse(0 {vddl} 195.5n 10n 10n 52.5n 125n)
rtclk tclk_s TCLK 500
vten ten_s 0 pwl(0 0 0.25u 0 0.251u {vddl})
rten ten_s TEST_EN 500
vpwm PWM 0 0
vcode CODE 0 0

* Input pins: 20 fF each of pad, ESD and wiring (a pin with no capacitance of its own also stops
* ngspice at clock edges with 'timestep too small').
cpin_rst_n RST_N 0 20f
cpin_tclk TCLK 0 20f
cpin_test_en TEST_EN 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xseq TCLK RST_N TEST_EN CODE CODE CMPL EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK
+ MASK0 MASK1 MASK2 MASK3 DONE VDDL 0 seq_cosim
* The part of osd_core that tests G0 (spice/orislicedrive.spice, with its names and wire loads): lvok,
* the level shifters of PWM, EN0, TST0, FEN, BYP and CCLK, the dead-time generator, slice 0, the
* force bus with its four taps, the force loop. The other three slices are off in a test of G0 and
* only load the force bus through their open test switches: 30u/0.6u hv NMOS, gate at 0, one drain
* each on a tap. Their gates are held low, as their slices hold them.
xlvok VDDL HOLD_H HOLDB_H VDDH 0 lvok
xlsp PWM PWM_H PWMB_H HOLD_H VDDL VDDH 0 ls_up
xlse0 EN0 EN_H0 ENB_H0 HOLD_H VDDL VDDH 0 ls_up
xlst0 TST0 TST_H0 TSTB_H0 HOLD_H VDDL VDDH 0 ls_up
xlsf FEN FEN_H FENB_H HOLD_H VDDL VDDH 0 ls_up
xlsb BYP BYP_H BYPB_H HOLD_H VDDL VDDH 0 ls_up
xlsc CCLK CCLK_H CCLKB_H HOLD_H VDDL VDDH 0 ls_up
xdt PWM_H PUON PDON VBN VDDH 0 deadtime
rpu0 PUON PUON0 5
cpu0 PUON0 0 50f
rpd0 PDON PDON0 5
cpd0 PDON0 0 50f
rfbt FB FBT 5
cfbt FB 0 60f
rfb0 FBT FB0 2.5
cfb0 FB0 0 22f
rfb1 FBT FB1 2.5
cfb1 FB1 0 22f
rfb2 FBT FB2 2.5
cfb2 FB2 0 22f
rfb3 FBT FB3 2.5
cfb3 FB3 0 22f
xsw1 FB1 0 0 0 sg13_hv_nmos w=30u l=0.6u ng=1 m=1
xsw2 FB2 0 0 0 sg13_hv_nmos w=30u l=0.6u ng=1 m=1
xsw3 FB3 0 0 0 sg13_hv_nmos w=30u l=0.6u ng=1 m=1
xs0 PUON0 PDON0 EN_H0 TST_H0 HOLD_H FB0 GS0 VDDH arm0 VDDH 0 slice
rg0 GS0 G0 1.2
cg0 G0 0 80f
xfl FB ITREF IBIAS FEN_H BYP_H CCLK_H CMPL VBN VDDH VDDL 0 floop
cm0 MASK0 0 10f
xload G0 0 0 0 DRN VDRN 0 bench_load
rleak0 G0 0 {vdd/2/ileak}

.csparam vddl_c={vddl}
.control
set num_threads=1
save v(MASK0) v(ITREF) v(xfl.sns)
* KLU and a 5 ns maximum step: in the deck before (gear, 1 ns TCLK edges, 2.8 us) at 10.05 uA these
* ran to the end at all four corners with the margin within 5 uV of the 2 ns, Sparse runs, 6-41%
* faster (doc/failures.md). No PWM edge falls in this run.
* Trapezoidal integration here (gear elsewhere, from signoff's options): with it, the 10 ns TCLK edges
* and the shorter run, a step takes 28% fewer Newton iterations at typ than the deck before, MASK0 the
* same and the margin within 25 uV at 63 of the 64 tests that bracket the 32 samples' trips at the
* four corners (the other is in doc/failures.md, the trip's numerical scatter). ngspice holds trtol
* at 1 in a deck with XSPICE devices; raising it (xtrtol 7) turned the comparator's slow decisions at
* slow_cold wrong and is not used (doc/failures.md, the threshold step's cost).
option klu method=trap
tran 0.1n 2.51u 0 5n
rusage time
* Figures only from a transient that reached its end (thr.py fails the step when one is missing).
let tend = time[length(time)-1]
if tend < 2.50u
  echo "thr_step: the transient stopped at $&tend s; no figure"
else
  meas tran m_mask find v(MASK0) at=2.50u
  let bit = m_mask gt vddl_c/2
  echo "mask0 = $&bit"
* The sense margin 50 ns before CCLK rises (2.325 us): V(REF) - V(SNS), positive for a leak above the
* sense path's own trip point (the comparator's offset aside). benches/thr.py uses it to place its
* first probe.
  meas tran m_ref find v(ITREF) at=2.275u
  meas tran m_sns find v(xfl.sns) at=2.275u
  let margin = (m_ref - m_sns)*1000
  echo "margin_mv = $&margin"
end
.endc
.end
