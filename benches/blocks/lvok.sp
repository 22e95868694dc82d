* lvok: the VDDL-good hold on a VDDL ramp with VDDH up (figures lvok.*)
*
* VDDH ramps to vdd in 1 us and stays; VDDL stays at 0 until 2 us, then ramps from 0 to vddl over
* 10 us (about 0.1 V/us). HOLD drives what it drives in osd_core: the HOLD inputs of the twelve level
* shifters and of the four slices (the real cells, inputs at rest: PWM low, EN, TST, FEN... low), with
* 100 fF for the HOLD net's wiring across the driver. Corner, vdd and vddl come from the runner's header.
*   hold_low_frac  lowest V(HOLD)/V(VDDH) from 1.5 us until VDDL reaches 0.6 V (held while VDDL is low)
*   release_v      V(VDDL) when HOLD falls through VDDH/2 (release on the ramp)
*   hold_end_v     V(HOLD) at the end, VDDL at vddl for 1 us (released)
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/lvok.spice
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/slice.spice
.option method=gear

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdl VDDL 0 pwl(0 0 2u 0 12u {vddl})

xdut VDDL HOLD HOLDB VDDH 0 lvok
cw HOLD 0 100f

* the loads: twelve level shifters (inputs low) and four slices (OFF, PWM low)
xl0  0 o0  ob0  HOLD VDDL VDDH 0 ls_up
xl1  0 o1  ob1  HOLD VDDL VDDH 0 ls_up
xl2  0 o2  ob2  HOLD VDDL VDDH 0 ls_up
xl3  0 o3  ob3  HOLD VDDL VDDH 0 ls_up
xl4  0 o4  ob4  HOLD VDDL VDDH 0 ls_up
xl5  0 o5  ob5  HOLD VDDL VDDH 0 ls_up
xl6  0 o6  ob6  HOLD VDDL VDDH 0 ls_up
xl7  0 o7  ob7  HOLD VDDL VDDH 0 ls_up
xl8  0 o8  ob8  HOLD VDDL VDDH 0 ls_up
xl9  0 o9  ob9  HOLD VDDL VDDH 0 ls_up
xl10 0 o10 ob10 HOLD VDDL VDDH 0 ls_up
xl11 0 o11 ob11 HOLD VDDL VDDH 0 ls_up
xs0 0 VDDH o1 o5 HOLD 0 g0 VDDH arm0 VDDH 0 slice
xs1 0 VDDH o2 o6 HOLD 0 g1 VDDH arm1 VDDH 0 slice
xs2 0 VDDH o3 o7 HOLD 0 g2 VDDH arm2 VDDH 0 slice
xs3 0 VDDH o4 o8 HOLD 0 g3 VDDH arm3 VDDH 0 slice
cg0 g0 0 80f
cg1 g1 0 80f
cg2 g2 0 80f
cg3 g3 0 80f

.control
set num_threads=1
save v(HOLD) v(VDDH) v(VDDL)
tran 10n 13u
let tstop = 13e-6
let tend = time[length(time)-1]
let vh = vdd_c
let mh = vh/2
if tend > 0.999*tstop
  let m_t06 = -1
  meas tran m_t06 when v(VDDL)=0.6 rise=1
  if m_t06 > 0
    let frac = v(HOLD)/(v(VDDH) + 1e-6)
    let m_fmin = -1
    meas tran m_fmin min frac from=1.5u to=$&m_t06
    if m_fmin > -1
      echo "hold_low_frac = $&m_fmin"
    end
  end
  let m_trel = -1
  meas tran m_trel when v(HOLD)=$&mh fall=1 td=1.5u
  if m_trel > 0
    let m_vrel = -1
    meas tran m_vrel find v(VDDL) at=$&m_trel
    if m_vrel > -1
      echo "release_v = $&m_vrel"
    end
  end
  let m_vend = -1
  meas tran m_vend find v(HOLD) at=12.99u
  if m_vend > -1
    echo "hold_end_v = $&m_vend"
  end
end
.endc
.end
