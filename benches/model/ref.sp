* model ref: the transistors' gate edges at each code, against which the model is judged
*
* The drive path below the sequencer (osd_core) with the bench load, as in the edges bench, but one
* PWM period a code: supplies up by 60 ns, EN0 from 0.1 us, PWM at 10 MHz from 0.15 us, then EN1,
* EN2 and EN3 raised one by one while PWM is low, so that code c (CODE+1 segments) is measured on the
* PWM period starting at tp = 0.25 + 0.1 c us. For each code and enabled segment s it prints, when
* every measure succeeded and the transient reached its end:
*   ref c s trise tfall delay_r delay_f
* trise and tfall 10-90% (seconds), delay_r and delay_f from PWM's VDDL/2 crossing to the gate's
* VDDH/2 crossing. benches/model.py supplies the models, the cells and the levels above them.

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 10n 0 60n {vdd})
vdl VDDL 0 pwl(0 0 10n 0 60n {vddl})
vdrn VDRN 0 {vdd}
* Bench currents: ideal sources with 100 Mohm of output resistance, ramped with VDDH.
ibias VDDH IBIAS pwl(0 0 10n 0 60n 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 10n 0 60n 10u)
ritref ITREF 0 100meg
* PWM through 500 ohm, 0.3 ns edges, first rise at 0.15 us; EN1..EN3 rise at 0.325, 0.425, 0.525 us.
vpwm pwm_s 0 pulse(0 {vddl} 0.15u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
ven0 en0_s 0 pwl(0 0 0.1u 0 0.101u {vddl})
ven1 en1_s 0 pwl(0 0 0.325u 0 0.326u {vddl})
ven2 en2_s 0 pwl(0 0 0.425u 0 0.426u {vddl})
ven3 en3_s 0 pwl(0 0 0.525u 0 0.526u {vddl})
xben0 EN0 en0_s VDDL 0 sg13g2_buf_2
xben1 EN1 en1_s VDDL 0 sg13g2_buf_2
xben2 EN2 en2_s VDDL 0 sg13g2_buf_2
xben3 EN3 en3_s VDDL 0 sg13g2_buf_2
xtie LO VDDL 0 sg13g2_tielo
* Input pins: 20 fF each of pad, ESD and wiring.
cpin_pwm PWM 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xc PWM EN0 EN1 EN2 EN3 LO LO LO LO LO LO LO CMPL IBIAS ITREF G0 G1 G2 G3 LO DRN VDDH VDDL 0 osd_core
ccmp CMPL 0 10f
xload G0 G1 G2 G3 DRN VDRN 0 bench_load

.control
set num_threads=1
save v(G0) v(G1) v(G2) v(G3) v(PWM)
* KLU: with ngspice's default Sparse solver the stock build took 4.1 and 3.1 min of analysis for the
* model bench's decks at slow_cold and fast in a whole sign-off run; with KLU 1.2 min at each (a run
* beside it), every printed figure the same.
option klu
tran 0.02n 0.65u 0 2n
rusage time
let tend = time[length(time)-1]
if tend < 0.649u
  echo "model ref: the transient stopped at $&tend s; no figure"
else
  let vh = vdd_c
  let lo = 0.1*vh
  let hi = 0.9*vh
  let gmid = 0.5*vh
  let pmid = vddl_c/2
  let c = 0
  while c < 4
    let tp = 0.25u + c*0.1u
    let t0 = tp - 5n
    let tf0 = tp + 45n
    let m_pr = -1
    meas tran m_pr when v(PWM)=$&pmid td=$&t0 rise=1
    let m_pf = -1
    meas tran m_pf when v(PWM)=$&pmid td=$&tf0 fall=1
    let s = 0
    while s <= c
      let m_tr = -1
      meas tran m_tr trig v(G$&s) val=$&lo td=$&t0 rise=1 targ v(G$&s) val=$&hi td=$&t0 rise=1
      let m_tf = -1
      meas tran m_tf trig v(G$&s) val=$&hi td=$&tf0 fall=1 targ v(G$&s) val=$&lo td=$&tf0 fall=1
      let m_r50 = -1
      meas tran m_r50 when v(G$&s)=$&gmid td=$&t0 rise=1
      let m_f50 = -1
      meas tran m_f50 when v(G$&s)=$&gmid td=$&tf0 fall=1
      if m_pr > 0 & m_pf > 0 & m_tr > 0 & m_tf > 0 & m_r50 > 0 & m_f50 > 0
        let dr = m_r50 - m_pr
        let df = m_f50 - m_pf
        echo "ref $&c $&s $&m_tr $&m_tf $&dr $&df"
      else
        echo "model ref: a measure failed at code $&c segment $&s"
      end
      let s = s + 1
    end
    let c = c + 1
  end
end
.endc
.end
