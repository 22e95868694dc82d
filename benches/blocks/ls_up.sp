* ls_up: the PWM level shifter, loaded by the dead-time generator's input (figures ls_up.*)
*
* PWM (VDDL level, 10 MHz) through 500 ohm with 0.3 ns edges and a 20 fF pin into one ls_up; its OUT
* drives the dead-time generator (the real cell, biased from the bias cell's diode at 10 uA; 20 fF on IBIAS), as PWM_H
* does in osd_core. HOLD comes from a VDDH-level source through 1 kohm (lvok's output stage is about
* that strong) and rises while PWM is high. Corner, vdd and vddl come from the runner's header.
*   delay_r_ns, delay_f_ns  IN at VDDL/2 to OUT at VDDH/2, rising and falling (period at 1.6 us)
*   dist_ns                 OUT pulse width minus IN pulse width at those levels
*   hold_out_v              highest V(OUT) from 5 ns after HOLD rises until it falls, IN pulsing
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/deadtime.spice
.include ../../build/xschem/bias.spice
.option method=gear

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 1.1u {vddl})
ibias VDDH IBIAS pwl(0 0 0.1u 0 1.1u 10u)
ribias VDDH IBIAS 100meg
cpin_ibias IBIAS 0 20f

* PWM: first rise at 1.5 us; 500 ohm source, 20 fF of pad and wiring on the pin
vpwm pwm_s 0 pulse(0 {vddl} 1.5u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
cpin PWM 0 20f
* HOLD high from 1.81 us (PWM high) to 1.95 us (over the next PWM pulse too)
vhold hold_s 0 pwl(0 0 1.81u 0 1.8103u {vdd} 1.95u {vdd} 1.9503u 0)
rhold hold_s HOLD 1k

xdut PWM PWM_H PWMB_H HOLD VDDL VDDH 0 ls_up
* the next stage: the dead-time generator, FEN low (the bias block's mirrors off, its diode on)
xbias IBIAS 0 VBN ITAIL IB2 IB2R VDDH 0 bias
xdt PWM_H PUON PDON VBN VDDH 0 deadtime
cpuon PUON 0 200f
cpdon PDON 0 200f

.control
set num_threads=1
save v(PWM) v(PWM_H) v(HOLD)
tran 0.02n 2.05u 0 2n
let tstop = 2.05e-6
let tend = time[length(time)-1]
let vh = vdd_c
let vl = vddl_c
let ml = vl/2
let mh = vh/2
if tend > 0.999*tstop
  let m_inr = -1
  let m_inf = -1
  let m_outr = -1
  let m_outf = -1
  meas tran m_inr when v(PWM)=$&ml td=1.59u rise=1
  meas tran m_inf when v(PWM)=$&ml td=1.59u fall=1
  meas tran m_outr when v(PWM_H)=$&mh td=1.59u rise=1
  meas tran m_outf when v(PWM_H)=$&mh td=1.59u fall=1
  if m_inr > 0
    if m_outr > m_inr
      let dr = (m_outr - m_inr)*1e9
      echo "delay_r_ns = $&dr"
    end
  end
  if m_inf > 0
    if m_outf > m_inf
      let df = (m_outf - m_inf)*1e9
      echo "delay_f_ns = $&df"
      if m_outr > m_inr
        let dist = ((m_outf - m_outr) - (m_inf - m_inr))*1e9
        echo "dist_ns = $&dist"
      end
    end
  end
  let m_hr = -1
  let m_hf = -1
  meas tran m_hr when v(HOLD)=$&mh rise=1
  meas tran m_hf when v(HOLD)=$&mh fall=1
  if m_hr > 0
    if m_hf > m_hr
      let t1 = m_hr + 5n
      let m_hmax = -1
      meas tran m_hmax max v(PWM_H) from=$&t1 to=$&m_hf
      if m_hmax > -1
        echo "hold_out_v = $&m_hmax"
      end
    end
  end
end
.endc
.end
