* modes: mode changes of the whole circuit (figure modes.errors)
*
* The analog blocks as transistors (osd_core); the sequencer's synthesised netlist in Icarus through
* d_cosim, its output cells as transistors (seq_cosim). Leaks 0/20/5/0 uA on G0..G3. TCLK 8 MHz.
*   A  VDDL up 1 us before VDDH; reset; a first test: MASK 0010, DONE.
*   B  TCLK stopped after DONE with TEST_EN still high; TEST_EN lowered: drive resumes at once
*      (CODE 3: G0, G2, G3); TEST_EN raised with TCLK stopped: drive stops at once and DONE reads 0;
*      lowered again: drive resumes.
*   C  a 375 ohm gate short appears on G3; TEST_EN raised, then TCLK restarted: a second test runs
*      (the synchroniser was not left stuck), DONE reads 0 until it ends, G1 is never forced (stays
*      below 0.3 V) and keeps its bit, G3 is flagged: MASK 1010.
*   D  TEST_EN lowered and raised: a third test; in the first SENSE phase TCLK stops and TEST_EN
*      falls: every gate goes below 0.3 V at once, DONE stays 0 and nothing drives with PWM on
*      (three PWM periods, 20.3-20.6 us, the end of the run).
* Errors counted (each one 1): a gate above 0.3 V when nothing may drive it (power-up, phase B with
* TEST_EN high, after the abort), a gate above 0.3 V for over 10 ns while its test switch is off
* during a test, an enabled gate that does not swing 10-90%, a disabled one above 0.3 V, a DONE or
* MASK bit that is wrong at its check time, any time with both output devices of a slice on (the pull-up
* as either of its parts, weak or boost).

.include ip.spice
.include ../build/seq/seq_cosim.spice

.param vddl=1.2
.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
* VDDL ramps at 0.1-0.6 us, VDDH at 1.1-1.6 us.
vdl VDDL 0 pwl(0 0 0.1u 0 0.6u {vddl})
vdh VDDH 0 pwl(0 0 1.1u 0 1.6u {vdd})
vdrn VDRN 0 {vdd}
* Bench currents, ramped with VDDH; ideal sources with 100 Mohm of output resistance.
ibias VDDH IBIAS pwl(0 0 1.1u 0 1.6u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 1.1u 0 1.6u 10u)
ritref ITREF 0 100meg

* TCLK (8 MHz, 1 ns edges, through 500 ohm): runs 2.05-10.05 us (64 cycles; DONE at about 9.7 us),
* stopped; runs again from 12.2 us (50 cycles, to 18.45 us; the second test tests G0, G2, G3 in
* 47 cycles), stopped; runs from 18.75 us for 11 cycles and stops in the third test's first SENSE
* phase (20.125 us).
vtk1 tk_a 0 pulse(0 {vddl} 2.05u 1n 1n 61.5n 125n 64)
vtk2 tk_b tk_a pulse(0 {vddl} 12.2u 1n 1n 61.5n 125n 50)
vtk3 tclk_s tk_b pulse(0 {vddl} 18.75u 1n 1n 61.5n 125n 11)
rtclk tclk_s TCLK 500
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vddl})
rrst rst_s RST_N 500
* TEST_EN: high 2.1-10.2 us, 10.7-11.2 us, 12.0-18.6 us, 18.7-20.2 us (the abort).
vten ten_s 0 pwl(0 0 2.1u 0 2.101u {vddl} 10.2u {vddl} 10.201u 0 10.7u 0 10.701u {vddl} 11.2u {vddl}
+ 11.201u 0 12u 0 12.001u {vddl} 18.6u {vddl} 18.601u 0 18.7u 0 18.701u {vddl} 20.2u {vddl} 20.201u 0)
rten ten_s TEST_EN 500
* PWM at 10 MHz in three bursts, CODE 3 throughout; each burst covers what a check or a mode change
* reads, and no check reads PWM in the tests or at 11.6-20.3 us.
*   10.45-10.9 us: the first drive window (10.4-10.6 us, TCLK stopped), the TEST_EN rise at 10.70 us
*     (PWM falls there: the enables and PWM_H change within a few ns, which the overlap integral reads)
*     and the first period of the quiet window (10.8-11.2 us, TEST_EN high, TCLK stopped);
*   11.05-11.6 us: the quiet window's last periods, the TEST_EN fall at 11.20 us (as PWM falls; PWM
*     runs over 11.1-11.3 us as it did before the trim) and the second drive window (11.4-11.6 us).
*     The quiet window's state holds between the bursts (TCLK stopped);
*   20.3-20.6 us: the window after the abort, to the end of the run.
vpw1 pw_a 0 pulse(0 {vddl} 10.45u 0.3n 0.3n 49.7n 100n 5)
vpw2 pw_b pw_a pulse(0 {vddl} 11.05u 0.3n 0.3n 49.7n 100n 6)
vpw3 pwm_s pw_b pulse(0 {vddl} 20.3u 0.3n 0.3n 49.7n 100n 3)
rpwm pwm_s PWM 500
vcode CODE 0 {vddl}

* Input pins: 20 fF each of pad, ESD and wiring (a pin with no capacitance of its own also stops
* ngspice at clock edges with 'timestep too small').
cpin_rst_n RST_N 0 20f
cpin_tclk TCLK 0 20f
cpin_test_en TEST_EN 0 20f
cpin_pwm PWM 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xseq TCLK RST_N TEST_EN CODE CODE CMPL EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK
+ MASK0 MASK1 MASK2 MASK3 DONE VDDL 0 seq_cosim
xc PWM EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK CMPL IBIAS ITREF G0 G1 G2 G3
+ SLO DRN VDDH VDDL 0 osd_core
* SHAPE tied low by a tie cell on VDDL (the shaped mode is the shape bench's and chip's).
xtieshape SLO VDDL 0 sg13g2_tielo
cm0 MASK0 0 10f
cm1 MASK1 0 10f
cm2 MASK2 0 10f
cm3 MASK3 0 10f
cdn DONE 0 10f

xload G0 G1 G2 G3 DRN VDRN 0 bench_load
rleak1 G1 0 {vdd/2/20u}
rleak2 G2 0 {vdd/2/5u}
* The gate short on G3 appears at 11.9 us: a bench switch in series with 375 ohm.
vsh sh 0 pwl(0 0 11.9u 0 11.91u 1)
ssh G3 G3S sh 0 short
rsh G3S 0 375
.model short sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.control
set num_threads=1
save v(G0) v(G1) v(G2) v(G3) v(VDDH) v(DONE) v(MASK0) v(MASK1) v(MASK2) v(MASK3)
save v(xc.tst_h0) v(xc.tst_h1) v(xc.tst_h2) v(xc.tst_h3)
save v(xc.xs0.gp) v(xc.xs1.gp) v(xc.xs2.gp) v(xc.xs3.gp)
save v(xc.xs0.gb) v(xc.xs1.gb) v(xc.xs2.gb) v(xc.xs3.gb)
save v(xc.xs0.gn) v(xc.xs1.gn) v(xc.xs2.gn) v(xc.xs3.gn)
* KLU: with the Sparse solver slow_cold and fast took 1.3 to 2.4 times as long (doc/failures.md). A
* 5 ns maximum step stopped the run at fast in the last PWM burst (doc/failures.md): 2 ns.
option klu
tran 0.1n 20.6u 0 2n
rusage time
let vh = vdd_c
let vl = vddl_c
let errors = 0

* Nothing may drive: power-up and reset (0-2.1 us), TEST_EN high with TCLK stopped (10.8-11.2 us),
* after the abort (20.3-20.6 us, PWM running).
compose q_from values 0 10.8u 20.3u
compose q_to values 2.1u 11.2u 20.6u
let w = 0
foreach win 0 1 2
  let t0 = q_from[$&w]
  let t1 = q_to[$&w]
  foreach s 0 1 2 3
    meas tran m_q max v(G$s) from=$&t0 to=$&t1
    if m_q > 0.3
      let errors = errors + 1
      echo "modes: G$s above 0.3 V in quiet window $win"
    end
  end
  let w = w + 1
end

* During the three tests: a gate above 0.3 V for over 10 ns while its test switch is off. G1 must
* not be forced in the second and third tests (its switch stays off, so this also covers that).
foreach s 0 1 2 3
  let ind = (v(G$s) gt 0.3) * (v(xc.tst_h$s) lt vh/2)
  meas tran m_stray integ ind from=2.1u to=10.2u
  meas tran m_stray2 integ ind from=12u to=20.3u
  let stray = m_stray + m_stray2
  if stray > 10n
    let errors = errors + 1
    echo "modes: G$s above 0.3 V outside its test"
  end
end
meas tran m_g1 max v(G1) from=12u to=20.3u
if m_g1 > 0.3
  let errors = errors + 1
  echo "modes: G1 forced again in a retest"
end

* Drive windows (CODE 3 with MASK 0010: G0, G2, G3 swing, G1 not): after TEST_EN fell with TCLK
* stopped (10.4-10.6 us) and after it fell again (11.4-11.6 us).
compose d_from values 10.4u 11.4u
compose d_to values 10.6u 11.6u
compose d_en values 1 0 1 1
let w = 0
foreach win 0 1
  let t0 = d_from[$&w]
  let t1 = d_to[$&w]
  let k = 0
  foreach s 0 1 2 3
    meas tran m_gmax max v(G$s) from=$&t0 to=$&t1
    meas tran m_gmin min v(G$s) from=$&t0 to=$&t1
    if d_en[$&k] > 0.5
      if (m_gmax < 0.9*vh) | (m_gmin > 0.1*vh)
        let errors = errors + 1
        echo "modes: drive window $win G$s does not swing"
      end
    else
      if m_gmax > 0.3
        let errors = errors + 1
        echo "modes: drive window $win G$s above 0.3 V while masked"
      end
    end
    let k = k + 1
  end
  let w = w + 1
end

* DONE and MASK at their check times: after the first test (10.1 us: 1, 0010), DONE right after each
* TEST_EN rise (10.75 and 12.05 us: 0), after the second test (18.5 us: 1, 1010), after the abort
* (20.58 us: DONE 0, MASK 1010).
compose c_t values 10.1u 10.75u 12.05u 18.5u 20.58u
compose c_done values 1 0 0 1 0
compose c_mask values 0 1 0 0  0 1 0 0  0 1 0 0  0 1 0 1  0 1 0 1
let w = 0
foreach chk 0 1 2 3 4
  let tc = c_t[$&w]
  meas tran m_dn find v(DONE) at=$&tc
  let bit = m_dn gt vl/2
  if bit ne c_done[$&w]
    let errors = errors + 1
    echo "modes: DONE wrong at check $chk"
  end
  let k = 0
  foreach s 0 1 2 3
    meas tran m_mk find v(MASK$s) at=$&tc
    let bit = m_mk gt vl/2
    let idx = w*4 + k
    if bit ne c_mask[$&idx]
      let errors = errors + 1
      echo "modes: MASK$s wrong at check $chk"
    end
    let k = k + 1
  end
  let w = w + 1
end

* Cross-conduction at any time.
foreach s 0 1 2 3
  let puon = ((v(VDDH) - v(xc.xs{$s}.gp) gt 0.3) + (v(VDDH) - v(xc.xs{$s}.gb) gt 0.3)) gt 0
  let both = puon * (v(xc.xs{$s}.gn) gt 0.3)
  meas tran m_both integ both from=0 to=20.6u
  if m_both > 0
    let errors = errors + 1
    echo "modes: slice $s cross-conducts"
  end
end

* Printed only when the transient reached its end: a run that ngspice stopped early gives no figure
* (the counts above would be of a partial waveform).
let tend = time[length(time)-1]
if tend < 20.59u
  echo "modes: the transient stopped at $&tend s; no figure"
else
  echo "errors = $&errors"
end
.endc
.end
