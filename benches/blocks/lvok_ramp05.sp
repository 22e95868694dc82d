* lvok: the hold during the chip bench's 0.5 us VDDH ramp with VDDL at 0 (figures lvok_ramp05.*)
*
* VDDH ramps from 0 to vdd over 0.1-0.6 us, as in the chip bench's power-up, while VDDL stays at 0:
* HOLD must follow VDDH from about 1 V on, where the hv inverters that make HOLD start to switch and
* the latches it holds could come up at 1 (a repair of lvok with a 3 Mohm rhigh pull-up met the
* release crossing but left HOLD at 0.49 V at VDDH = 1.1 V in the chip bench, and G0 rose to
* 0.28 V; doc/failures.md). Loads as in lvok.sp. Corner, vdd and vddl come from the runner's header.
*   hold_at_1v1  V(HOLD) when VDDH first reaches 1.1 V (the landed cell: 1.05-1.09 V)
*   grip_v       V(VDDH) where V(HOLD)/V(VDDH) last crosses 0.9 (from there on HOLD follows VDDH)
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/lvok.spice
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/slice.spice
.option method=gear

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 0.6u {vdd})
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
  let frac = v(HOLD)/(v(VDDH) + 1e-6)
  let m_tg = -1
  meas tran m_tg when frac=0.9 cross=last from=0.11u
  if m_tg > 0
    let m_vg = -1
    meas tran m_vg find v(VDDH) at=$&m_tg
    if m_vg > -1
      echo "grip_v = $&m_vg"
    end
  end
  let m_t11 = -1
  meas tran m_t11 when v(VDDH)=1.1 rise=1
  if m_t11 > 0
    let m_h11 = -1
    meas tran m_h11 find v(HOLD) at=$&m_t11
    if m_h11 > -1
      echo "hold_at_1v1 = $&m_h11"
    end
  end
end
.endc
.end
