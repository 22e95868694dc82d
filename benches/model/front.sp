* model front: from a PWM edge to the output devices' gate drives (the model's delays and ramps)
*
* The drive path below the sequencer (osd_core, every block of it as in the IP), its supplies up by
* 60 ns, all four slices enabled, PWM at 10 MHz through 500 ohm from 0.15 us; the segment gates held
* at VDDH/2 by a source (a measurement stimulus, not the IP's load), so that the pre-drivers see a
* fixed output and the times depend on the front end alone; the segments' Miller charge back into the
* pull-up's gate is thus not in these times. Slice 0 is measured on the second PWM period (the first,
* 90 ns after the supplies, comes some 1 ns late at typical). A device counts as on when |Vgs| > 0.3 V
* (the architecture's rule), and its gate drive as full when its gate is within 10% of the rail. The
* pull-up is two parts (weak on GP, boost on GB; SHAPE low, so they switch together): it starts when the
* first part is on and its drive is full when both gates are within 10% of the rail; it is off when the
* last part is off.
* Printed (seconds):
*   td_pdoff_r  PWM rise (VDDL/2) to the pull-down off      td_puon_r   ... to the pull-up starting
*   tr_pu       pull-up starting to its gate at 10% of VDDH
*   td_puoff_f  PWM fall to the pull-up off                 td_pdon_f   ... to the pull-down starting
*   tr_pd       pull-down starting to its gate at 90% of VDDH
* Each figure is printed only when its measures succeeded and the transient reached its end.
* benches/model.py supplies the models, the cells and the levels above them.

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 10n 0 60n {vdd})
vdl VDDL 0 pwl(0 0 10n 0 60n {vddl})
* Bench currents: ideal sources with 100 Mohm of output resistance, ramped with VDDH.
ibias VDDH IBIAS pwl(0 0 10n 0 60n 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 10n 0 60n 10u)
ritref ITREF 0 100meg
vpwm pwm_s 0 pulse(0 {vddl} 0.15u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
* EN0..EN3 from 0.1 us, driven as the sequencer's output cells drive them; TST, FEN, BYP, CCLK low.
ven en_s 0 pwl(0 0 0.1u 0 0.101u {vddl})
xben EN en_s VDDL 0 sg13g2_buf_2
xtie LO VDDL 0 sg13g2_tielo
cpin_pwm PWM 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xc PWM EN EN EN EN LO LO LO LO LO LO LO CMPL IBIAS ITREF G0 G1 G2 G3 LO 0 VDDH VDDL 0 osd_core
ccmp CMPL 0 10f
bhalf HALF 0 v = v(VDDH)/2
vg0 G0 HALF 0
vg1 G1 HALF 0
vg2 G2 HALF 0
vg3 G3 HALF 0

.control
set num_threads=1
save v(PWM) v(VDDH) v(xc.xs0.gp) v(xc.xs0.gb) v(xc.xs0.gn)
* KLU: with ngspice's default Sparse solver the stock build took 4.1 and 3.1 min of analysis for the
* model bench's decks at slow_cold and fast in a whole sign-off run; with KLU 1.2 min at each (a run
* beside it), every printed figure the same.
option klu
* Maximum step 1.5 ns: with 2 ns the run stopped at fast 5 ns after the first PWM rise, on a first
* Newton failure, which ngspice 45 cannot recover from with the PSP model (doc/failures.md); at typ,
* slow and slow_cold both steps give every figure within 2 ps.
tran 0.02n 0.35u 0 1.5n
rusage time
let tend = time[length(time)-1]
if tend < 0.349u
  echo "model front: the transient stopped at $&tend s; no figure"
else
  let vh = vdd_c
  let mid = vddl_c/2
  let gp10 = 0.1*vh
  let gn90 = 0.9*vh
  * the pull-up's drive: the larger of the two parts' VDDH - V(gate); its gates' higher voltage
  let vsw = v(VDDH) - v(xc.xs0.gp)
  let vsb = v(VDDH) - v(xc.xs0.gb)
  let vsg = vsw*(vsw ge vsb) + vsb*(vsw lt vsb)
  let gpb = v(xc.xs0.gp)*(vsw lt vsb) + v(xc.xs0.gb)*(vsw ge vsb)
  let vgs = v(xc.xs0.gn)
  let ok = 1
  let t_pr = -1
  meas tran t_pr when v(PWM)=$&mid td=0.24u rise=1
  let t_pdoff = -1
  meas tran t_pdoff when vgs=0.3 td=0.24u fall=1
  let t_puon = -1
  meas tran t_puon when vsg=0.3 td=0.24u rise=1
  let t_gp10 = -1
  meas tran t_gp10 when gpb=$&gp10 td=0.24u fall=1
  let t_pf = -1
  meas tran t_pf when v(PWM)=$&mid td=0.29u fall=1
  let t_puoff = -1
  meas tran t_puoff when vsg=0.3 td=0.29u fall=1
  let t_pdon = -1
  meas tran t_pdon when vgs=0.3 td=0.29u rise=1
  let t_gn90 = -1
  meas tran t_gn90 when vgs=$&gn90 td=0.29u rise=1
  if t_pr < 0 | t_pdoff < 0 | t_puon < 0 | t_gp10 < 0 | t_pf < 0 | t_puoff < 0 | t_pdon < 0 | t_gn90 < 0
    echo "model front: a measure failed; no figure"
  else
    let td_pdoff_r = t_pdoff - t_pr
    let td_puon_r = t_puon - t_pr
    let tr_pu = t_gp10 - t_puon
    let td_puoff_f = t_puoff - t_pf
    let td_pdon_f = t_pdon - t_pf
    let tr_pd = t_gn90 - t_pdon
    echo "td_pdoff_r = $&td_pdoff_r"
    echo "td_puon_r = $&td_puon_r"
    echo "tr_pu = $&tr_pu"
    echo "td_puoff_f = $&td_puoff_f"
    echo "td_pdon_f = $&td_pdon_f"
    echo "tr_pd = $&tr_pd"
  end
end
.endc
.end
