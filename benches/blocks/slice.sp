* slice: one output slice with its segment, DRIVE then TEST (figures slice.*)
*
* Drive path as in osd_core: PWM (VDDL level, 10 MHz) through 500 ohm with 0.3 ns edges and a 20 fF
* pin, ls_up, the dead-time generator (starved from the bias cell's diode at IBIAS 10 uA, 20 fF on the pin), the PUON/PDON
* tree (5 ohm, 50 fF a branch). Branch 0 feeds the slice under test; branches 1-3 feed three slices held
* OFF, the generator's real load. EN and TST come from VDDL sources (500 ohm, 0.3 ns) through their own
* level shifters. The slice's G runs over the strap (1.2 ohm, 80 fF) to segment 0 of the bench load
* (benches/bench_load.spice; segments 1-3 off on the shared drain, so segment 0 pulls the drain alone:
* code 0, the largest Miller plateau). Two PWM pulses (1.5 and 1.6 us) in DRIVE, then EN low at
* 1.75 us and TST high at 1.8 us: TEST, the force bus FB held at vdd/2 by a bench source through the
* force-bus wiring, a leak of 20 uA at vdd/2 from G to VSS. Corner, vdd, vddl from the runner's header.
*   trise_ns, tfall_ns   10-90% of V(G0), second pulse
*   dead_r_ns, dead_f_ns on-going device on (|Vgs| = 0.3 V) minus off-going device off (0.3 V)
*   overlap_ns           time from 1.2 us to the end with both output devices on (|Vgs| > 0.3 V)
*   test_ron_ohm         (V(FB) - V(G)) at the slice's pins over the current from FB, at 2.29 us
*   test_pu_vsg_v, test_pd_vgs_v  the output devices' gate drive in TEST at 2.29 us (off: < 0.3 V)
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/deadtime.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/slice.spice
.include ../bench_load.spice
.option method=gear

.csparam vdd_c={vdd}
vdh VDDH 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 1.1u {vddl})
vdrn VDRN 0 {vdd}
ibias VDDH IBIAS pwl(0 0 0.1u 0 1.1u 10u)
ribias VDDH IBIAS 100meg
cpin_ibias IBIAS 0 20f

* PWM: two pulses, 50 ns high, rises at 1.5 and 1.6 us; EN from 1.2 to 1.75 us; TST from 1.8 us
vpwm pwm_s 0 pwl(0 0 1.5u 0 1.5003u {vddl} 1.55u {vddl} 1.5503u 0 1.6u 0 1.6003u {vddl}
+ 1.65u {vddl} 1.6503u 0)
rpwm pwm_s PWM 500
cpin PWM 0 20f
ven en_s 0 pwl(0 0 1.2u 0 1.2003u {vddl} 1.75u {vddl} 1.7503u 0)
ren en_s EN 500
cen EN 0 20f
vtst tst_s 0 pwl(0 0 1.8u 0 1.8003u {vddl})
rtst tst_s TST 500
ctst TST 0 20f
xlp PWM PWM_H PWMB_H 0 VDDL VDDH 0 ls_up
xle EN EN_H ENB_H 0 VDDL VDDH 0 ls_up
xlt TST TST_H TSTB_H 0 VDDL VDDH 0 ls_up

xbias IBIAS 0 VBN ITAIL IB2 IB2R VDDH 0 bias
xdt PWM_H PUON PDON VBN VDDH 0 deadtime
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

* force bus: bench source at vdd/2 (vfb is also the ammeter), trunk and tap as in osd_core
vfb FBS 0 {vdd/2}
rfbt FBS FBT 5
cfbt FBS 0 60f
rfb0 FBT FB0 2.5
cfb0 FB0 0 22f

* the slice under test, its strap and segment; the leak draws 20 uA at vdd/2
xs0 PUON0 PDON0 EN_H TST_H 0 FB0 GS0 VDDH arm0 VDDH 0 slice
rg0 GS0 G0 1.2
cg0 G0 0 80f
xload G0 0 0 0 DRN VDRN 0 bench_load
rleak G0 0 {vdd/2/20u}
* three slices OFF on the other branches
xs1 PUON1 PDON1 0 0 0 0 g1 VDDH arm1 VDDH 0 slice
xs2 PUON2 PDON2 0 0 0 0 g2 VDDH arm2 VDDH 0 slice
xs3 PUON3 PDON3 0 0 0 0 g3 VDDH arm3 VDDH 0 slice
cg1 g1 0 80f
cg2 g2 0 80f
cg3 g3 0 80f

.control
set num_threads=1
save v(G0) v(GS0) v(FB0) v(VDDH) v(xs0.gp) v(xs0.gb) v(xs0.gn) i(vfb)
tran 0.02n 2.3u 0 2n
let tstop = 2.3e-6
let tend = time[length(time)-1]
let vh = vdd_c
let lo = 0.1*vh
let hi = 0.9*vh
if tend > 0.999*tstop
  let m_tr = -1
  let m_tf = -1
  meas tran m_tr trig v(G0) val=$&lo td=1.59u rise=1 targ v(G0) val=$&hi td=1.59u rise=1
  meas tran m_tf trig v(G0) val=$&hi td=1.64u fall=1 targ v(G0) val=$&lo td=1.64u fall=1
  if m_tr > 0
    let tr = m_tr*1e9
    echo "trise_ns = $&tr"
  end
  if m_tf > 0
    let tf = m_tf*1e9
    echo "tfall_ns = $&tf"
  end
  * the pull-up: the larger of its two parts' VDDH - V(gate) (on while either part is)
  let vsw = v(VDDH) - v(xs0.gp)
  let vsb = v(VDDH) - v(xs0.gb)
  let vsg = vsw*(vsw ge vsb) + vsb*(vsw lt vsb)
  let vgs = v(xs0.gn)
  let m_pdoff = -1
  let m_puon = -1
  let m_puoff = -1
  let m_pdon = -1
  meas tran m_pdoff when vgs=0.3 td=1.59u fall=1
  meas tran m_puon when vsg=0.3 td=1.59u rise=1
  meas tran m_puoff when vsg=0.3 td=1.64u fall=1
  meas tran m_pdon when vgs=0.3 td=1.64u rise=1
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
  let both = (vsg gt 0.3) * (vgs gt 0.3)
  let m_both = -1
  meas tran m_both integ both from=1.2u to=2.3u
  if m_both > -1
    let ovl = m_both*1e9
    echo "overlap_ns = $&ovl"
  end
  let drop = v(FB0) - v(GS0)
  let ifb = -i(vfb)
  let m_drop = -1
  let m_ifb = -1
  meas tran m_drop find drop at=2.29u
  meas tran m_ifb find ifb at=2.29u
  if m_ifb > 1e-6
    if m_drop > -1
      let ron = m_drop/m_ifb
      echo "test_ron_ohm = $&ron"
    end
  end
  let m_vsg = -10
  let m_vgs = -10
  meas tran m_vsg find vsg at=2.29u
  meas tran m_vgs find vgs at=2.29u
  if m_vsg > -10
    echo "test_pu_vsg_v = $&m_vsg"
  end
  if m_vgs > -10
    echo "test_pd_vgs_v = $&m_vgs"
  end
end
.endc
.end
