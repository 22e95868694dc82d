* deadtime: the dead-time generator fed by the PWM level shifter, loaded by the four slices (deadtime.*)
*
* PWM (VDDL level, 10 MHz) through 500 ohm with 0.3 ns edges and a 20 fF pin into ls_up, whose OUT is
* the generator's IN, as in osd_core. Starving bias: IBIAS 10 uA (ramped with VDDH, 100 Mohm, 20 fF on the pin) into the
* bias cell's diode (FEN low: its fa and I_B2 mirrors off), VBN to the generator. PUON and PDON run
* through osd_core's tree (5 ohm, 50 fF a branch) to four slices, which are OFF (EN, TST, HOLD low), so
* that the outputs see the slices' real input gates. Corner, vdd and vddl come from the runner's header.
*   dead_r_ns   PWM rising: PDON0 falling through VDDH/2 to PUON0 rising through VDDH/2 (at 1.6 us)
*   dead_f_ns   PWM falling: PUON0 falling through VDDH/2 to PDON0 rising through VDDH/2
*   overlap_ns  time from 1.2 us to the end with PUON0 and PDON0 both above 0.3 V
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/deadtime.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/slice.spice
.option method=gear

.csparam vdd_c={vdd}
vdh VDDH 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 1.1u {vddl})
ibias VDDH IBIAS pwl(0 0 0.1u 0 1.1u 10u)
ribias VDDH IBIAS 100meg
cpin_ibias IBIAS 0 20f

* PWM: first rise at 1.5 us; 500 ohm source, 20 fF of pad and wiring on the pin
vpwm pwm_s 0 pulse(0 {vddl} 1.5u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
cpin PWM 0 20f
xls PWM PWM_H PWMB_H 0 VDDL VDDH 0 ls_up

xbias IBIAS 0 VBN ITAIL IB2 IB2R VDDH 0 bias
xdut PWM_H PUON PDON VBN VDDH 0 deadtime

* osd_core's PUON/PDON tree and the four slices (OFF)
rpu0 PUON PUON0 5
cpu0 PUON0 0 50f
rpu1 PUON PUON1 5
cpu1 PUON1 0 50f
rpu2 PUON PUON2 5
cpu2 PUON2 0 50f
rpu3 PUON PUON3 5
cpu3 PUON3 0 50f
rpd0 PDON PDON0 5
cpd0 PDON0 0 50f
rpd1 PDON PDON1 5
cpd1 PDON1 0 50f
rpd2 PDON PDON2 5
cpd2 PDON2 0 50f
rpd3 PDON PDON3 5
cpd3 PDON3 0 50f
xs0 PUON0 PDON0 0 0 0 0 g0 VDDH arm0 VDDH 0 slice
xs1 PUON1 PDON1 0 0 0 0 g1 VDDH arm1 VDDH 0 slice
xs2 PUON2 PDON2 0 0 0 0 g2 VDDH arm2 VDDH 0 slice
xs3 PUON3 PDON3 0 0 0 0 g3 VDDH arm3 VDDH 0 slice
cg0 g0 0 80f
cg1 g1 0 80f
cg2 g2 0 80f
cg3 g3 0 80f

.control
set num_threads=1
save v(PUON0) v(PDON0) v(PWM)
tran 0.02n 1.75u 0 2n
let tstop = 1.75e-6
let tend = time[length(time)-1]
let vh = vdd_c
let mh = vh/2
if tend > 0.999*tstop
  let m_pdoff = -1
  let m_puon = -1
  let m_puoff = -1
  let m_pdon = -1
  meas tran m_pdoff when v(PDON0)=$&mh td=1.59u fall=1
  meas tran m_puon when v(PUON0)=$&mh td=1.59u rise=1
  meas tran m_puoff when v(PUON0)=$&mh td=1.64u fall=1
  meas tran m_pdon when v(PDON0)=$&mh td=1.64u rise=1
  if m_pdoff > 0
    if m_puon > 0
      let dr = (m_puon - m_pdoff)*1e9
      echo "dead_r_ns = $&dr"
    end
  end
  if m_puoff > 0
    if m_pdon > 0
      let df = (m_pdon - m_puoff)*1e9
      echo "dead_f_ns = $&df"
    end
  end
  let both = (v(PUON0) gt 0.3) * (v(PDON0) gt 0.3)
  let m_both = -1
  meas tran m_both integ both from=1.2u to=1.75u
  if m_both > -1
    let ovl = m_both*1e9
    echo "overlap_ns = $&ovl"
  end
end
.endc
.end
