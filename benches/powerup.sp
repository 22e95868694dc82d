* powerup: every level-shifter latch at 1, VDDL lost and ramped back slowly (figure powerup.errors)
*
* Design review S4 and R23. With VDDL at 0 both pull-downs of every ls_up are off, so a latch can sit
* at 1; lvok's HOLD must force every latch to 0 at once and keep every slice OFF until VDDL is good,
* and a slow VDDL ramp must then start every latch from 0. The bench makes the worst state
* physically, with no initial conditions: both supplies come up, then every input of the analog part
* goes high (EN0-3, TST0-3, FEN, BYP, CCLK and PWM at 0.65 us: each of the twelve latches at 1), then
* VDDL collapses to 0 with VDDH up and the inputs follow it, and VDDL ramps back from 0 to its corner
* value over 5 us (a thousand times the latches' switching time) with the inputs low, as the
* sequencer holds its outputs in reset, and PWM at 10 MHz scaled by VDDL while VDDL is between 0.5
* and 1.0 V (its shifter must drive nothing either; the window's reasons are beside its source).
* Errors (each one 1): a latch output EN_H, TST_H, FEN_H, BYP_H, CCLK_H or PWM_H not high at 0.78 us
* (the worst state was not reached, so the case would not be tested); from the ramp's start (1.1 us
* on), each gate that exceeds 0.3 V; each slice whose pull-up (either part) and pull-down are both on at any time
* from 0.9 us (VDDL at 0); each latch output above VDDH/2 at the end (a latch still stuck at 1); each
* of those figures not measured; lvok's release (HOLD_H falling through VDDH/2 for the last time) not
* found; each latch whose last fall through VDDH/2 is not found; PWM not running over the whole span
* from lvok's release to the latest of the release and the twelve last falls (review R23: a latch
* still at 1 after the release would drive its segment only while PWM runs, so the gate check sees it
* only then).
* Printed: vddl_release (V(VDDL) at lvok's release), vddl_fall_NAME (V(VDDL) at each latch's last
* fall, with its time on an info line; a latch that HOLD cleared as VDDL was lost falls at 0.90-1.02
* us, with VDDL at 0), pwm_span (1 when PWM ran over the span, else 0). tests/test_powerup.py runs
* this .control on a stand-in for osd_core with known edges (release, last falls, missing ones).
* The inputs come from bench sources scaled by V(VDDL) through 500 ohm (the sequencer is not needed:
* in reset it holds every output low).

.include ip.spice

.param vddl=1.2
.csparam vdd_c={vdd}
* Times: every input high at 0.65 us (supplies up), checked at 0.78 us; VDDL lost at 0.8-0.9 us, the
* inputs low from 0.85 us; VDDL at 0 until tr0 = 1.1 us (HOLD clears every latch by 0.94 us but at
* slow, 125 C, only by 1.02 us, and the gates it drove fall within nanoseconds), back over 5 us to its
* corner value at tr1 = 6.1 us; the end 0.2 us later (tstop), where a latch still at 1 is an error.
* (The first version lost VDDL at 1.0 us and ramped from 1.5 us to 6.5 us, run to 7 us: the same
* case with 0.7 us more of quiet circuit.)
.param tchk=0.78u tloss=0.8u tr0=1.1u tr1={tr0 + 5u} tstop={tr1 + 0.2u}
.csparam tchk_c={tchk}
.csparam tz_c={tloss + 0.1u}
.csparam tr0_c={tr0}
.csparam tstop_c={tstop}
vdh VDDH 0 pwl(0 0 0.1u 0 0.6u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 0.6u {vddl} {tloss} {vddl} {tloss + 0.1u} 0 {tr0} 0 {tr1} {vddl})
vdrn VDRN 0 {vdd}
ibias VDDH IBIAS pwl(0 0 0.1u 0 0.6u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 0.1u 0 0.6u 10u)
ritref ITREF 0 100meg
* Every sequencer output high from 0.65 us until 0.85 us (VDDL half lost), then low; scaled by VDDL,
* each through 500 ohm.
vall all_r 0 pwl(0 0 0.65u 0 0.651u 1 {tloss + 0.05u} 1 {tloss + 0.051u} 0)
ball all_s 0 v = v(all_r)*v(VDDL)
ren0 all_s EN0 500
ren1 all_s EN1 500
ren2 all_s EN2 500
ren3 all_s EN3 500
rts0 all_s TST0 500
rts1 all_s TST1 500
rts2 all_s TST2 500
rts3 all_s TST3 500
rfen all_s FEN 500
rbyp all_s BYP 500
rcck all_s CCLK 500
* PWM: high 0.65-0.85 us (the PWM latch at 1 before VDDL is lost, as every other latch), then a
* 10 MHz square wave, scaled by VDDL, only while VDDL is between 0.5 and 1.0 V on its ramp (review
* R23), the times derived from the corner's vddl (1.08, 1.2 or 1.32 V: the window starts at 3.41,
* 3.18 or 2.99 us). Why there: below 0.5 V no level shifter can flip (the PWM shifter flips at
* 0.68 V at ff, 125 C, low supplies, not at 0.60 V), and lvok releases at 0.73-0.95 V by its
* target, while a latch that HOLD failed to clear would clear by its own hv NMOS only at about
* 0.84-0.9 V; at 1.0 V every one of those has happened at every corner, and the span check below
* fails the run if one has not. Whole periods from VDDL = 0.5 V until the first period end past
* 1.0 V: npw periods (24, 21 and 19 at the three vddl values); none elsewhere, where no check reads it.
.param tpon={tr0 + 5u*0.5/vddl}
.param npw={ceil(5u*0.5/vddl/100n)}
.param tpwe={tpon + npw*100n}
.csparam tpon_c={tpon}
.csparam tpwe_c={tpwe}
vpwa pwm_a 0 pwl(0 0 0.65u 0 0.651u 1 {tloss + 0.05u} 1 {tloss + 0.051u} 0)
vpwm pwm_r pwm_a pulse(0 1 {tpon} 0.3n 0.3n 49.7n 100n {npw})
bpwm pwm_s 0 v = v(pwm_r)*v(VDDL)
rpwm pwm_s PWM 500

* Input pins: 20 fF each of pad, ESD and wiring; the sequencer's output cells' drains on the others.
cpin_pwm PWM 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
cen0 EN0 0 5f
cen1 EN1 0 5f
cen2 EN2 0 5f
cen3 EN3 0 5f
cts0 TST0 0 5f
cts1 TST1 0 5f
cts2 TST2 0 5f
cts3 TST3 0 5f
cfen FEN 0 5f
cbyp BYP 0 5f
ccck CCLK 0 5f
xc PWM EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK CMPL IBIAS ITREF G0 G1 G2 G3
+ SLO DRN VDDH VDDL 0 osd_core
* SHAPE tied low by a tie cell on VDDL (the shaped mode is the shape bench's and chip's).
xtieshape SLO VDDL 0 sg13g2_tielo
ccmp CMPL 0 10f
xload G0 G1 G2 G3 DRN VDRN 0 bench_load

.control
set num_threads=1
save v(G0) v(G1) v(G2) v(G3) v(VDDH) v(VDDL) v(xc.hold_h)
save v(xc.en_h0) v(xc.en_h1) v(xc.en_h2) v(xc.en_h3) v(xc.tst_h0) v(xc.tst_h1) v(xc.tst_h2)
save v(xc.tst_h3) v(xc.fen_h) v(xc.byp_h) v(xc.cclk_h) v(xc.pwm_h)
save v(xc.xs0.gp) v(xc.xs1.gp) v(xc.xs2.gp) v(xc.xs3.gp)
save v(xc.xs0.gb) v(xc.xs1.gb) v(xc.xs2.gb) v(xc.xs3.gb)
save v(xc.xs0.gn) v(xc.xs1.gn) v(xc.xs2.gn) v(xc.xs3.gn)
* At the default reltol ngspice stopped this deck at fast as HOLD clears every latch with VDDL near
* 0 V; reltol 1e-4 carried it to its end at all four corners (doc/failures.md). Sparse and a 2 ns
* maximum step: KLU stopped it at fast in the supply ramp, a 5 ns step at fast in the PWM window.
option reltol=1e-4
tran 0.1n $&tstop_c 0 2n
rusage time
* Every figure only from a transient that reached its end. A failed measure keeps the value of the
* one before, so each is set to a sentinel first (-1: no voltage, time or integral here is below
* 0 by as much) and a measure left at it counts as an error: a missing figure is never a pass.
let tend = time[length(time)-1]
if tend < 0.999*tstop_c
  echo "powerup: the transient stopped at $&tend s; no figure"
else
  let vh = vdd_c
  let vh2 = vh/2
  let tpon = tpon_c
  let tpwe = tpwe_c
  let errors = 0
  let t1 = tpon*1e6
  let t2 = tpwe*1e6
  echo "info: PWM runs from $&t1 us to $&t2 us"
* lvok's release: HOLD_H's last fall through VDDH/2 (after VDDL was lost).
  let t_rel = -1
  meas tran t_rel when v(xc.hold_h)=$&vh2 fall=last from=$&tchk_c
  let t_span = t_rel
  let spanok = 1
  if t_rel < 0
    let errors = errors + 1
    let spanok = 0
    echo "powerup: lvok's release not found"
  else
    let m_v = -1
    meas tran m_v find v(VDDL) at=$&t_rel
    if m_v < -0.5
      let errors = errors + 1
      let spanok = 0
      echo "powerup: VDDL at lvok's release not found"
    else
      let t1 = t_rel*1e6
      echo "vddl_release = $&m_v"
      echo "info: lvok releases at $&t1 us"
    end
  end
  foreach n en_h0 en_h1 en_h2 en_h3 tst_h0 tst_h1 tst_h2 tst_h3 fen_h byp_h cclk_h pwm_h
    let m_pre = -1
    meas tran m_pre find v(xc.$n) at=$&tchk_c
    if m_pre < vh2
      let errors = errors + 1
      echo "powerup: $n not at 1 before VDDL is lost (or not measured)"
    end
    let m_n = -1
    meas tran m_n find v(xc.$n) at=$&tstop_c
    if m_n < -0.5
      let errors = errors + 1
      echo "powerup: $n at the end not measured"
    end
    if m_n > vh2
      let errors = errors + 1
      echo "powerup: $n stuck high"
    end
*   The latch's last fall through VDDH/2 after its worst state (0.9 us on), and VDDL there.
    let t_f = -1
    meas tran t_f when v(xc.$n)=$&vh2 fall=last from=$&tchk_c
    if t_f < 0
      let errors = errors + 1
      let spanok = 0
      echo "powerup: last fall of $n not found"
    else
      let m_v = -1
      meas tran m_v find v(VDDL) at=$&t_f
      if m_v < -0.5
        let errors = errors + 1
        let spanok = 0
        echo "powerup: VDDL at the last fall of $n not found"
      else
        let t1 = t_f*1e6
        echo "vddl_fall_$n = $&m_v"
        echo "info: $n last falls at $&t1 us"
      end
      if t_f > t_span
        let t_span = t_f
      end
    end
  end
* PWM must run over the span from lvok's release to the latest of the release and the last falls
* (a latch that fell before the release was cleared while HOLD kept its slice OFF).
  if t_rel < tpon
    let spanok = 0
  end
  if t_span > tpwe
    let spanok = 0
  end
  echo "pwm_span = $&spanok"
  if spanok < 1
    let errors = errors + 1
    echo "powerup: PWM was not running from lvok's release to the last latch fall"
  end
  foreach s 0 1 2 3
    let m_g = -1
    meas tran m_g max v(G$s) from=$&tr0_c to=$&tstop_c
    if m_g < -0.5
      let errors = errors + 1
      echo "powerup: G$s not measured"
    end
    if m_g > 0.3
      let errors = errors + 1
      echo "powerup: G$s above 0.3 V"
    end
    let puon = ((v(VDDH) - v(xc.xs{$s}.gp) gt 0.3) + (v(VDDH) - v(xc.xs{$s}.gb) gt 0.3)) gt 0
    let both = puon * (v(xc.xs{$s}.gn) gt 0.3)
    let m_both = -1
    meas tran m_both integ both from=$&tz_c to=$&tstop_c
    if m_both < 0
      let errors = errors + 1
      echo "powerup: slice $s overlap not measured"
    end
    if m_both > 0
      let errors = errors + 1
      echo "powerup: slice $s cross-conducts"
    end
  end
  echo "errors = $&errors"
end
.endc
.end
