* fa systematic offset: |V(INN) - V(VREF)| of fa alone in closed loop, as the force loop uses it (figure fa_offset.vos_mv)
*
* Surroundings as in spice/floop.spice and benches/offset.sp, with the other blocks replaced by what
* they present to fa: INN wired to OUT (FB); the pass device's source SNS fed from VDDH through rsense's
* RS (rppd w=2u l=154u, 20 kohm) with its decoupling (2 x cap_cmim 32 x 32 um, SNS to VDDH); OUT loaded
* by I_B2 (an ideal 10 uA sink, as bias gives it) and a 10 uA leak (a resistor of VDDH/2 / 10 uA, as
* benches/offset.sp draws it), plus FB's 40 fF of wiring; ITAIL sunk by an ideal 20 uA source (bias's
* two units of 10 uA); FEN high through 1 kohm. No mismatch: the run gives the systematic part, the
* offset left by SNS sitting 0.4 V below VDDH while fa's mirror is referenced to VDDH.
* The operating point is taken from a transient, as in benches/offset.sp: the supply and currents ramp
* up over 10-60 ns, FEN rises at 0.5 us, FB slews from its idle 0 V, and V(INN) - V(VREF) is averaged
* over 3.5-4.5 us.
*   vos_mv  |V(INN) - V(VREF)| in mV, averaged over 3.5-4.5 us
* Printed only when the run reached its end, every measure succeeded, FB had settled (its mean over
* 3.5-4.5 us within 20 uV of its mean over 2.5-3.5 us) and the loop is in regulation (within 50 mV).
.include ../../build/xschem/fa.spice
.option method=gear

vddh VDDH 0 pwl(0 0 10n 0 60n {vdd})
* the tail: an ideal 20 uA sink with 100 Mohm of output resistance, ramped with VDDH
itail ITAIL 0 pwl(0 0 10n 0 60n 20u)
ritail ITAIL 0 100meg
vfen FENS 0 pwl(0 0 0.5u 0 0.502u {vdd})
rfen FENS FEN 1k

xdut FB FB SNS VREF ITAIL FEN VDDH 0 fa
* rsense's RS and its decoupling
xrs VDDH SNS 0 rppd w=2u l=154u m=1 b=0
xcs SNS VDDH cap_cmim w=32u l=32u m=2
cwsns SNS 0 20f
* FB: I_B2 (10 uA), the leak (10 uA at VDDH/2) and the wiring
ib2 FB 0 pwl(0 0 10n 0 60n 10u)
rib2 FB 0 100meg
rleak FB 0 {vdd/2/10u}
cwfb FB 0 40f

.control
set num_threads=1
save v(FB) v(VREF) v(SNS)
tran 2n 4.5u 0 10n
let npts = length(time)
let tlast = time[npts-1]
let m_vfb3 = -100
let m_vfb = -100
let m_vref = -100
let m_vsns = -100
meas tran m_vfb3 avg v(FB) from=2.5u to=3.5u
meas tran m_vfb avg v(FB) from=3.5u to=4.5u
meas tran m_vref avg v(VREF) from=3.5u to=4.5u
meas tran m_vsns avg v(SNS) from=3.5u to=4.5u
let vos = 1000*abs(m_vfb - m_vref)
let dvfb = 1e6*abs(m_vfb - m_vfb3)
echo "info: at $&tlast s: V(INN) = V(FB) $&m_vfb V(VREF) $&m_vref V(SNS) $&m_vsns, FB drift $&dvfb uV"
let ok = 0
if tlast > 4.5e-6 - 1e-9
  if m_vfb3 > -100
    if m_vref > -100
      if m_vsns > -100
        if abs(m_vfb - m_vfb3) < 20e-6
          if vos < 50
            let ok = 1
          end
        end
      end
    end
  end
end
if ok > 0
  echo "vos_mv = $&vos"
end
.endc
.end
