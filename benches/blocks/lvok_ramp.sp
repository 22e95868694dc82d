* lvok: the hold during a fast VDDH ramp with VDDL still at 0 (figures lvok_ramp.*)
*
* VDDH ramps from 0 to vdd in 50 ns (the fastest supply ramp the chip is specified for) while VDDL
* stays at 0: HOLD must follow VDDH, so that no level shifter comes up free. lvok's sense node A is
* pulled up by a weak resistor that cannot follow such a ramp; its cap_cmim to VDDH carries it.
* Loads as in lvok.sp: the HOLD inputs of the twelve level shifters and of the four slices, 100 fF of
* wiring. Corner, vdd and vddl come from the runner's header.
*   hold_ramp_frac  lowest V(HOLD)/V(VDDH) from VDDH at 2.0 V until 2 us (held through the ramp and after; below
*                  about 2 V the hv inverters that make HOLD do not yet switch, nor do the latches it holds)
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/lvok.spice
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/slice.spice
.option method=gear

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 0.15u {vdd})
vdl VDDL 0 0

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
save v(HOLD) v(VDDH)
tran 0.5n 2u 0 2n
let tstop = 2e-6
let tend = time[length(time)-1]
if tend > 0.999*tstop
  let m_t15 = -1
  meas tran m_t15 when v(VDDH)=2.0 rise=1
  if m_t15 > 0
    let frac = v(HOLD)/(v(VDDH) + 1e-6)
    let m_fmin = -1
    meas tran m_fmin min frac from=$&m_t15 to=2u
    if m_fmin > -1
      echo "hold_ramp_frac = $&m_fmin"
    end
  end
end
.endc
.end
