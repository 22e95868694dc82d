* power: supply power at 10 MHz with four segments (figure power.p_mw; and p_vddh_mw, p_vddl_mw)
*
* Starts from a finished test: the drive path below the sequencer (osd_core) at CODE 3, its EN
* inputs driven as the sequencer's output cells drive them (sg13g2_buf_2 on VDDL, counted), TST, FEN,
* BYP and CCLK low (the force loop and sense path off). Mean VDDH plus VDDL power over ten PWM periods
* after five of settling. The load's drain supply VDRN is not counted. The sequencer's own idle power
* (its clock stopped after a test) is not in this bench.

.include ip.spice

.param vddl=1.2
* The supplies as control-language vectors.
.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 0.6u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 0.6u {vddl})
vdrn VDRN 0 {vdd}
ibias VDDH IBIAS pwl(0 0 0.1u 0 0.6u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 0.1u 0 0.6u 10u)
ritref ITREF 0 100meg

vpwm pwm_s 0 pulse(0 {vddl} 1u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
ven en_s 0 pwl(0 0 0.8u 0 0.801u {vddl})
xben0 EN0 en_s VDDL 0 sg13g2_buf_2
xben1 EN1 en_s VDDL 0 sg13g2_buf_2
xben2 EN2 en_s VDDL 0 sg13g2_buf_2
xben3 EN3 en_s VDDL 0 sg13g2_buf_2
xtie LO VDDL 0 sg13g2_tielo

* Input pins: 20 fF each of pad, ESD and wiring (a pin with no capacitance of its own also stops
* ngspice at clock edges with 'timestep too small').
cpin_pwm PWM 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xc PWM EN0 EN1 EN2 EN3 LO LO LO LO LO LO LO CMPL IBIAS ITREF G0 G1 G2 G3 LO DRN VDDH VDDL 0 osd_core
ccmp CMPL 0 10f
xload G0 G1 G2 G3 DRN VDRN 0 bench_load

.control
set num_threads=1
save v(G0) i(vdh) i(vdl)
tran 0.05n 2.5u 0 2n
rusage time
* Ten periods, 1.5-2.5 us, after five of settling. Source currents are negative when sourcing.
* Printed only when the transient reached its end.
let tend = time[length(time)-1]
if tend < 2.49u
  echo "power: the transient stopped at $&tend s; no figure"
else
  meas tran m_ih avg i(vdh) from=1.5u to=2.5u
  meas tran m_il avg i(vdl) from=1.5u to=2.5u
  let ph = -m_ih*vdd_c*1e3
  let pl = -m_il*vddl_c*1e3
  let pt = ph + pl
  echo "p_vddh_mw = $&ph"
  echo "p_vddl_mw = $&pl"
  echo "p_mw = $&pt"
end
.endc
.end
