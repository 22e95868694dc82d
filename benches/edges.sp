* edges: gate edges of the drive path at each code (figures edges.trise_ns, tfall_ns, skew_ns,
* dead_ns, overlap_ns; and the PWM level shifter's pwm_delay_ns and pwm_distortion_ns)
*
* Starts from a finished test: the drive path below the sequencer (osd_core), its EN inputs driven as
* the sequencer's output cells drive them (sg13g2_buf_2, transistors, on VDDL) for CODE 0..3 with all
* four segments healthy; TST, FEN, BYP and CCLK held low by a tie cell. PWM at 10 MHz; each code runs
* two periods, changed while PWM is low, and is measured in its second (the first brings a newly
* enabled slice's gate and the shared drain to their periodic state). Every figure is printed only
* when the transient reached its end.
*   trise_ns, tfall_ns  10-90% of each enabled gate, each code (every value printed)
*   skew_ns             per edge and code 1..3, latest minus earliest 50% crossing of enabled gates
*   dead_ns             per enabled slice and edge: on-going device turning on (|Vgs| = 0.3 V)
*                       minus off-going device turning off (|Vgs| = 0.3 V); the pull-up is two parts
*                       (weak on GP, boost on GB) and counts as on while either part is: the rising dead
*                       time runs to the first part on, the falling one from the last part off
*   overlap_ns          total time in the run with both output devices of any slice on (the pull-up as
*                       either part)
* SHAPE is tied low (a tie cell): the edges are unshaped, as the specification's rows judge them; the
* switch-node sense input DSNS is on the load's shared drain, as an application would wire it.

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

* PWM through 500 ohm, 0.3 ns edges; first rise at 1 us.
vpwm pwm_s 0 pulse(0 {vddl} 1u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
* EN0 from 0.8 us (code 0); EN1 at 1.175 us (code 1); EN2 at 1.375 us; EN3 at 1.575 us.
ven0 en0_s 0 pwl(0 0 0.8u 0 0.801u {vddl})
ven1 en1_s 0 pwl(0 0 1.175u 0 1.176u {vddl})
ven2 en2_s 0 pwl(0 0 1.375u 0 1.376u {vddl})
ven3 en3_s 0 pwl(0 0 1.575u 0 1.576u {vddl})
xben0 EN0 en0_s VDDL 0 sg13g2_buf_2
xben1 EN1 en1_s VDDL 0 sg13g2_buf_2
xben2 EN2 en2_s VDDL 0 sg13g2_buf_2
xben3 EN3 en3_s VDDL 0 sg13g2_buf_2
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
save v(G0) v(G1) v(G2) v(G3) v(VDDH) v(PWM) v(xc.pwm_h)
save v(xc.xs0.gp) v(xc.xs1.gp) v(xc.xs2.gp) v(xc.xs3.gp)
save v(xc.xs0.gb) v(xc.xs1.gb) v(xc.xs2.gb) v(xc.xs3.gb)
save v(xc.xs0.gn) v(xc.xs1.gn) v(xc.xs2.gn) v(xc.xs3.gn)
* KLU: with ngspice's default Sparse solver the stock build took 334 s at slow_cold, with KLU 88 s,
* every printed figure the same.
option klu
tran 0.02n 1.8u 0 2n
rusage time
let tend = time[length(time)-1]
if tend < 1.79u
  echo "edges: the transient stopped at $&tend s; no figure"
else
let vh = vdd_c
let vl = vddl_c

* Code c is measured in the period starting at tp[c]: rise at tp, fall at tp + 50 ns.
compose tp values 1.1u 1.3u 1.5u 1.7u
let c = 0
foreach code 0 1 2 3
  let t0 = tp[$&c] - 5n
  let tf0 = tp[$&c] + 45n
  let tr50max = 0
  let tr50min = 1
  let tf50max = 0
  let tf50min = 1
  let s = 0
  foreach seg 0 1 2 3
    if s <= c
      let lo = 0.1*vh
      let hi = 0.9*vh
      let mid = 0.5*vh
      meas tran m_tr trig v(G$seg) val=$&lo td=$&t0 rise=1 targ v(G$seg) val=$&hi td=$&t0 rise=1
      meas tran m_tf trig v(G$seg) val=$&hi td=$&tf0 fall=1 targ v(G$seg) val=$&lo td=$&tf0 fall=1
      let tr_ns = m_tr*1e9
      let tf_ns = m_tf*1e9
      echo "trise_ns = $&tr_ns"
      echo "tfall_ns = $&tf_ns"
      meas tran m_r50 when v(G$seg)=$&mid td=$&t0 rise=1
      meas tran m_f50 when v(G$seg)=$&mid td=$&tf0 fall=1
      let tr50max = max(tr50max, m_r50)
      let tr50min = min(tr50min, m_r50)
      let tf50max = max(tf50max, m_f50)
      let tf50min = min(tf50min, m_f50)
      * dead time: the pull-up is on when either part's VDDH - V(GP), VDDH - V(GB) exceeds 0.3 V (the
      * larger of the two), the NMOS when V(GN) > 0.3 V.
      let vsw = v(VDDH) - v(xc.xs{$seg}.gp)
      let vsb = v(VDDH) - v(xc.xs{$seg}.gb)
      let vsg = vsw*(vsw ge vsb) + vsb*(vsw lt vsb)
      let vgs = v(xc.xs{$seg}.gn)
      meas tran m_pdoff when vgs=0.3 td=$&t0 fall=1
      meas tran m_puon when vsg=0.3 td=$&t0 rise=1
      meas tran m_puoff when vsg=0.3 td=$&tf0 fall=1
      meas tran m_pdon when vgs=0.3 td=$&tf0 rise=1
      let dr_ns = (m_puon - m_pdoff)*1e9
      let df_ns = (m_pdon - m_puoff)*1e9
      echo "dead_ns = $&dr_ns"
      echo "dead_ns = $&df_ns"
    end
    let s = s + 1
  end
  if c > 0
    let skr = (tr50max - tr50min)*1e9
    let skf = (tf50max - tf50min)*1e9
    echo "skew_ns = $&skr"
    echo "skew_ns = $&skf"
  end
  let c = c + 1
end

* Cross-conduction over the whole run, all slices: either pull-up part on with the pull-down on.
let ovl = 0
foreach seg 0 1 2 3
  let puon = ((v(VDDH) - v(xc.xs{$seg}.gp) gt 0.3) + (v(VDDH) - v(xc.xs{$seg}.gb) gt 0.3)) gt 0
  let both = puon * (v(xc.xs{$seg}.gn) gt 0.3)
  meas tran m_both integ both from=0 to=1.8u
  let ovl = ovl + m_both
end
let ovl_ns = ovl*1e9
echo "overlap_ns = $&ovl_ns"

* The PWM level shifter (design review R12): delay of the rise at 1.5 us, and pulse distortion.
let ml = vl/2
let mh = vh/2
meas tran m_in_r when v(PWM)=$&ml td=1.49u rise=1
meas tran m_in_f when v(PWM)=$&ml td=1.49u fall=1
meas tran m_out_r when v(xc.pwm_h)=$&mh td=1.49u rise=1
meas tran m_out_f when v(xc.pwm_h)=$&mh td=1.49u fall=1
let dly = (m_out_r - m_in_r)*1e9
let dist = ((m_out_f - m_out_r) - (m_in_f - m_in_r))*1e9
echo "pwm_delay_ns = $&dly"
echo "pwm_distortion_ns = $&dist"

* Waveforms for the datasheet's plots (doc/plots.py), written into the run folder: the gates and, for
* slice 0, its output devices' gate drives. No figure above reads them.
set wr_singlescale
set wr_vecnames
wrdata edges_wave.txt v(G0) v(G1) v(G2) v(G3) v(VDDH) v(xc.xs0.gp) v(xc.xs0.gn) v(xc.xs0.gb)
end
.endc
.end
