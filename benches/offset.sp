* offset: force-amplifier offset V(INN) - V(VREF) in closed loop, leak 10 uA, FEN_H = 1, BYP_H = 0
* The loop is closed as in floop (fa's INN wired to FB) and loaded as in loop.sp: slice 0 in its TEST
* state (its test switch joining FB to the gate strap) and the bench load (segment 0 under test, the
* other three held off, the shared drain pulled up to VDDH through 500 ohm). Mismatch samples are drawn
* by the run (the kit's mismatch model library); a run without mismatch gives the systematic part, the
* offset left by SNS sitting below VDDH while fa's mirror is referenced to VDDH. Also printed: I_B2' -
* I_B2, the replica sink's error at the drain voltages it works at (REF near VDDH - 0.4 V, FB at VDDH/2).
* The operating point is taken from a transient: the supplies and bench currents ramp up from 0 V over
* 10-60 ns, FEN_H rises at 0.5 us, FB slews from its idle 0 V, and the values are averaged over 3.5-4.5 us.
* ngspice's operating point at full supply does not converge here at every corner and mismatch sample
* (the slice's latches), and its fallback left the loop short of regulation at fast. The figures are printed only if the run reached its end, FB
* has settled and the loop is in regulation.
.include ../build/xschem/bias.spice
.include ../build/xschem/fa.spice
.include ../build/xschem/rsense.spice
.include ../build/xschem/slice.spice
.include bench_load.spice
.param ileak=10u

* supplies and bench currents
vddh VDDH 0 pwl(0 0 10n 0 60n {vdd})
* ideal current sources with 100 Mohm of output resistance, ramped with VDDH
ibias VDDH IBIAS pwl(0 0 10n 0 60n 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 10n 0 60n 10u)
ritref ITREF 0 100meg
* FEN_H high and BYP_H low through a 1 kohm source impedance, as a VDDH-level driver would give
vfen FENS 0 pwl(0 0 0.5u 0 0.502u {vdd})
rfen FENS FEN_H 1k
vbyp BYPS 0 0
rbyp BYPS BYP_H 1k

* the blocks, wired as in floop; vmb2 and vmb2r are ammeters (0 V, a wire) on the two I_B2 sinks
xbias IBIAS FEN_H VBN ITAIL IB2 IB2R VDDH 0 bias
vmb2 FB IB2 0
vmb2r ITREF IB2R 0
xfa FB FB SNS VREF ITAIL FEN_H VDDH 0 fa
xrs SNS ITREF BYP_H VDDH 0 rsense
* estimated wire loads, as in floop
cwfb FB 0 40f
cwsns SNS 0 20f
cwref ITREF 0 20f

* slice 0 in its TEST state (TST_H = VDDH, EN_H = 0, HOLD = 0, PWM low: PUON low, PDON high), its
* test switch joining FB to the gate strap and segment G0, as in loop.sp
vtst TST_H 0 pwl(0 0 10n 0 60n {vdd})
ven EN_H 0 0
vhold HOLD_H 0 0
vpuon PUON 0 0
vpdon PDON 0 pwl(0 0 10n 0 60n {vdd})
xs0 PUON PDON EN_H TST_H HOLD_H FB GS0 VDDH arm0 VDDH 0 slice
rg0 GS0 G 1.2
cg0 G 0 80f
xload G 0 0 0 DRN VDDH 0 bench_load
* the leak (a fault model, not part of the IP): draws ileak at VDDH/2
rleak G 0 {vdd/2/ileak}

.control
set num_threads=1
save v(FB) v(VREF) v(SNS) v(G) i(vmb2) i(vmb2r)
tran 2n 4.5u 0 10n
let npts = length(time)
let tlast = time[npts-1]
* averages over the last microsecond (the instantaneous currents carry the integration's step noise)
let m_vfb3 = -100
let m_vfb = -100
let m_vref = -100
let m_vsns = -100
let m_vg = -100
let m_ib2 = -100
let m_ib2r = -100
meas tran m_vfb3 avg v(FB) from=2.5u to=3.5u
meas tran m_vfb avg v(FB) from=3.5u to=4.5u
meas tran m_vref avg v(VREF) from=3.5u to=4.5u
meas tran m_vsns avg v(SNS) from=3.5u to=4.5u
meas tran m_vg avg v(G) from=3.5u to=4.5u
meas tran m_ib2 avg i(vmb2) from=3.5u to=4.5u
meas tran m_ib2r avg i(vmb2r) from=3.5u to=4.5u
let vos = 1000*(m_vfb - m_vref)
let dib = 1e6*(m_ib2r - m_ib2)
let m_ib2u = 1e6*m_ib2
echo "info: at $&tlast s: V(FB) $&m_vfb V(G) $&m_vg V(VREF) $&m_vref V(SNS) $&m_vsns I_B2 $&m_ib2u uA"
* judged only at the run's end, with every measure taken, settled (FB's mean over 3.5-4.5 us within 20 uV
* of its mean over 2.5-3.5 us) and in regulation (FB within 50 mV of VREF, the gate within 50 mV of FB)
let ok = 0
if tlast > 4.5e-6 - 1e-9
  if m_vfb3 > -100
    if abs(m_vfb - m_vfb3) < 20e-6
      if m_ib2 > -100
        if m_ib2r > -100
          if abs(vos) < 50
            if abs(m_vg - m_vfb) < 0.05
              let ok = 1
            end
          end
        end
      end
    end
  end
end
if ok > 0
  echo "vos_mv = $&vos"
  echo "ib2_diff_ua = $&dib"
end
.endc
.end
