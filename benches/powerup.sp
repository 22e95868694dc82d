* powerup: every level-shifter latch at 1, VDDL lost and ramped back slowly (figure powerup.errors)
*
* Design review S4. With VDDL at 0 both pull-downs of every ls_up are off, so a latch can sit at 1;
* lvok's HOLD must force every latch to 0 at once and keep every slice OFF until VDDL is good, and a
* slow VDDL ramp must then start every latch from 0. The bench makes the worst state physically, with
* no initial conditions: both supplies come up, then every input of the analog part goes high (EN0-3,
* TST0-3, FEN, BYP, CCLK and PWM at 0.65 us: each of the twelve latches at 1), then VDDL collapses to
* 0 with VDDH up and the inputs follow it, and VDDL ramps back from 0 to its corner value over 5 us
* (a thousand times the latches' switching time) with the inputs low, as the sequencer holds its
* outputs in reset, and PWM running at 10 MHz scaled by VDDL (its shifter must drive nothing either).
* Errors (each one 1): a latch output EN_H, TST_H, FEN_H, BYP_H, CCLK_H or PWM_H not high at 0.9 us
* (the worst state was not reached, so the case would not be tested); after VDDL is lost (1.5 us on),
* each gate that exceeds 0.3 V; each slice whose pull-up and pull-down are both on at any time from
* 1.1 us; each latch output above VDDH/2 at the end (a latch still stuck at 1).
* The inputs come from bench sources scaled by V(VDDL) through 500 ohm (the sequencer is not needed:
* in reset it holds every output low).

.include ip.spice

.param vddl=1.2
.csparam vdd_c={vdd}
vdh VDDH 0 pwl(0 0 0.1u 0 0.6u {vdd})
* VDDL: up with VDDH, lost at 1.0-1.1 us, back from 1.5 us to 6.5 us.
vdl VDDL 0 pwl(0 0 0.1u 0 0.6u {vddl} 1.0u {vddl} 1.1u 0 1.5u 0 6.5u {vddl})
vdrn VDRN 0 {vdd}
ibias VDDH IBIAS pwl(0 0 0.1u 0 0.6u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 0.1u 0 0.6u 10u)
ritref ITREF 0 100meg
* Every sequencer output high from 0.65 us (supplies up) until 1.05 us, then low; scaled by VDDL, each
* through 500 ohm.
vall all_r 0 pwl(0 0 0.65u 0 0.651u 1 1.05u 1 1.051u 0)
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
* PWM: high 0.65-1.05 us, then a 10 MHz square wave from 1.5 us, scaled by VDDL.
vpwa pwm_a 0 pwl(0 0 0.65u 0 0.651u 1 1.05u 1 1.051u 0)
vpwm pwm_r pwm_a pulse(0 1 1.5u 0.3n 0.3n 49.7n 100n)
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
+ VDDH VDDL 0 osd_core
ccmp CMPL 0 10f
xload G0 G1 G2 G3 VDRN 0 bench_load

.control
set num_threads=1
save v(G0) v(G1) v(G2) v(G3) v(VDDH)
save v(xc.en_h0) v(xc.en_h1) v(xc.en_h2) v(xc.en_h3) v(xc.tst_h0) v(xc.tst_h1) v(xc.tst_h2)
save v(xc.tst_h3) v(xc.fen_h) v(xc.byp_h) v(xc.cclk_h) v(xc.pwm_h)
save v(xc.xs0.gp) v(xc.xs1.gp) v(xc.xs2.gp) v(xc.xs3.gp)
save v(xc.xs0.gn) v(xc.xs1.gn) v(xc.xs2.gn) v(xc.xs3.gn)
* At the default reltol ngspice stopped this deck at fast as HOLD clears every latch with VDDL near
* 0 V; reltol 1e-4 carried it to its end at all four corners (doc/failures.md).
option reltol=1e-4
tran 0.1n 7u 0 2n
rusage time
* Every figure only from a transient that reached its end.
let tend = time[length(time)-1]
if tend < 6.99u
  echo "powerup: the transient stopped at $&tend s; no figure"
else
  let vh = vdd_c
  let errors = 0
  foreach n en_h0 en_h1 en_h2 en_h3 tst_h0 tst_h1 tst_h2 tst_h3 fen_h byp_h cclk_h pwm_h
    meas tran m_pre find v(xc.$n) at=0.9u
    if m_pre < vh/2
      let errors = errors + 1
      echo "powerup: $n not at 1 before VDDL is lost"
    end
    meas tran m_n find v(xc.$n) at=7u
    if m_n > vh/2
      let errors = errors + 1
      echo "powerup: $n stuck high"
    end
  end
  foreach s 0 1 2 3
    meas tran m_g max v(G$s) from=1.5u to=7u
    if m_g > 0.3
      let errors = errors + 1
      echo "powerup: G$s above 0.3 V"
    end
    let both = (v(VDDH) - v(xc.xs{$s}.gp) gt 0.3) * (v(xc.xs{$s}.gn) gt 0.3)
    meas tran m_both integ both from=1.1u to=7u
    if m_both > 0
      let errors = errors + 1
      echo "powerup: slice $s cross-conducts"
    end
  end
  echo "errors = $&errors"
end
.endc
.end
