* slice: one output slice with its segment, DRIVE then TEST (figures slice.*)
*
* Drive path as in osd_core: PWM (VDDL level, 10 MHz) through 500 ohm with 0.3 ns edges and a 20 fF
* pin, ls_up, the dead-time generator (starved from the bias cell's diode at IBIAS 10 uA, 20 fF on the pin), the PUON/PDON
* tree (5 ohm, 50 fF a branch). Branch 0 feeds the slice under test; branches 1-3 feed three slices held
* OFF, the generator's real load. EN and TST come from VDDL sources (500 ohm, 0.3 ns) through their own
* level shifters. The slice's G runs over the strap (1.2 ohm, 80 fF) to segment 0 of the bench load
* (benches/bench_load.spice; segments 1-3 off on the shared drain, so segment 0 pulls the drain alone:
* code 0, the largest Miller plateau). Supplies up in 0.2 us, EN high at 0.3 us; two PWM pulses (0.5
* and 0.6 us) in DRIVE; EN low at 0.66 us and high again at 0.72 us while PWM's third pulse (0.7 us) is
* high, so that the pull-up is commanded while the pull-down is still on and only the slice's interlock
* keeps them apart (the CODE change while PWM is high); EN low at 0.775 us and TST high at 0.78 us: TEST, the force bus FB held at vdd/2 by a
* bench source through the force-bus wiring, a leak of 20 uA at vdd/2 from G to VSS. SHAPE is not in
* this bench: BST is tied to VDDH, so the boost part follows the weak part as with SHAPE low. Corner,
* vdd, vddl from the runner's header (or signoff's, where the bench slice of signoff/orislicedrive.toml
* runs it for its overlap row).
*   trise_ns, tfall_ns   10-90% of V(G0), second pulse
*   dead_r_ns, dead_f_ns on-going device on (|Vgs| = 0.3 V) minus off-going device off (0.3 V)
*   overlap_ns           time from 0.3 us to the end with both output devices on (|Vgs| > 0.3 V; the
*                        pull-up as either of its parts), the EN race at 0.72 us included
*   test_ron_ohm         (V(FB) - V(G)) at the slice's pins over the current from FB, at 0.849 us
*   test_pu_vsg_v, test_pd_vgs_v  the output devices' gate drive in TEST at 0.849 us (off: < 0.3 V)
* (The run was 2.3 us long, with a 1 us supply ramp, until the bench also served the overlap row at
* every corner: every figure the same within 0.4% at typ.)
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/deadtime.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/slice.spice
.include ../bench_load.spice
.option method=gear

.csparam vdd_c={vdd}
vdh VDDH 0 pwl(0 0 20n 0 0.2u {vdd})
vdl VDDL 0 pwl(0 0 20n 0 0.2u {vddl})
vdrn VDRN 0 {vdd}
ibias VDDH IBIAS pwl(0 0 20n 0 0.2u 10u)
ribias VDDH IBIAS 100meg
cpin_ibias IBIAS 0 20f

* PWM: three pulses, 50 ns high, rises at 0.5, 0.6 and 0.7 us; EN from 0.3 to 0.66 us and from 0.72
* to 0.775 us; TST from 0.78 us
vpwm pwm_s 0 pwl(0 0 0.5u 0 0.5003u {vddl} 0.55u {vddl} 0.5503u 0 0.6u 0 0.6003u {vddl}
+ 0.65u {vddl} 0.6503u 0 0.7u 0 0.7003u {vddl} 0.75u {vddl} 0.7503u 0)
rpwm pwm_s PWM 500
cpin PWM 0 20f
ven en_s 0 pwl(0 0 0.3u 0 0.3003u {vddl} 0.66u {vddl} 0.6603u 0 0.72u 0 0.7203u {vddl} 0.775u {vddl}
+ 0.7753u 0)
ren en_s EN 500
cen EN 0 20f
vtst tst_s 0 pwl(0 0 0.78u 0 0.7803u {vddl})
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
* KLU: the same figures as Sparse, in less time.
option klu
tran 0.02n 0.85u 0 2n
rusage time
let tstop = 0.85e-6
let tend = time[length(time)-1]
let vh = vdd_c
let lo = 0.1*vh
let hi = 0.9*vh
if tend > 0.999*tstop
  let m_tr = -1
  let m_tf = -1
  meas tran m_tr trig v(G0) val=$&lo td=0.59u rise=1 targ v(G0) val=$&hi td=0.59u rise=1
  meas tran m_tf trig v(G0) val=$&hi td=0.64u fall=1 targ v(G0) val=$&lo td=0.64u fall=1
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
  meas tran m_pdoff when vgs=0.3 td=0.59u fall=1
  meas tran m_puon when vsg=0.3 td=0.59u rise=1
  meas tran m_puoff when vsg=0.3 td=0.64u fall=1
  meas tran m_pdon when vgs=0.3 td=0.64u rise=1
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
  meas tran m_both integ both from=0.3u to=0.85u
  if m_both > -1
    let ovl = m_both*1e9
    echo "overlap_ns = $&ovl"
  end
  let drop = v(FB0) - v(GS0)
  let ifb = -i(vfb)
  let m_drop = -1
  let m_ifb = -1
  meas tran m_drop find drop at=0.849u
  meas tran m_ifb find ifb at=0.849u
  if m_ifb > 1e-6
    if m_drop > -1
      let ron = m_drop/m_ifb
      echo "test_ron_ohm = $&ron"
    end
  end
  let m_vsg = -10
  let m_vgs = -10
  meas tran m_vsg find vsg at=0.849u
  meas tran m_vgs find vgs at=0.849u
  if m_vsg > -10
    echo "test_pu_vsg_v = $&m_vsg"
  end
  if m_vgs > -10
    echo "test_pd_vgs_v = $&m_vgs"
  end
end
.endc
.end
