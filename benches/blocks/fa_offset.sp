* fa systematic offset: |V(INN) - V(VREF)| of fa alone in closed loop, as the force loop uses it (figure fa_offset.vos_mv)
*
* Surroundings as in spice/floop.spice and benches/offset.sp. fa's tail current and I_B2 come from the
* bias cell itself, wired as in floop and fed by the IP's IBIAS pin current (an ideal 10 uA into the
* pin with 100 Mohm and 20 fF of pad and wiring, as the IP's benches feed it). bias is not drawn: the
* deck includes its xschem netlist with the estimated wiring capacitance (build/xschem/bias.spice,
* scripts/wirecap.py), as the IP's benches simulate it; fa is the drawn block (signoff puts its
* extracted netlist in place of the schematic). The other blocks are replaced by what they present
* to fa: INN wired to OUT (FB); the pass device's source SNS fed from VDDH through rsense's RS (rppd
* w=2u l=154u, 20 kohm) with its decoupling (2 x cap_cmim 32 x 32 um, SNS to VDDH); OUT loaded by
* bias's I_B2 and a 10 uA leak (a resistor of VDDH/2 / 10 uA, as benches/offset.sp draws it), plus
* FB's 40 fF of wiring; bias's replica sink I_B2' takes its 10 uA from REF, drawn as rsense's RR (the
* same rppd) from VDDH with the ITREF pin's 10 uA and 20 fF, so it works at its drain voltage in the
* IP (VDDH - 0.4 V); VBN carries 20 fF of wire to the dead-time generator. FEN high through 1 kohm,
* into fa and bias alike. No mismatch: the run gives the systematic part, the offset left by SNS
* sitting 0.4 V below VDDH while fa's mirror is referenced to VDDH.
* The operating point is taken from a transient, as in benches/offset.sp: the supply and pin currents
* ramp up over 10-60 ns, FEN rises at 0.5 us, FB slews from its idle 0 V, and V(INN) - V(VREF) is
* averaged over 3.5-4.5 us.
*   vos_mv  |V(INN) - V(VREF)| in mV, averaged over 3.5-4.5 us
* Also printed as info: the tail current and I_B2 that bias gives (averages over 3.5-4.5 us); a
* measure that failed is printed as such, in place of its number (each of the four outcomes was run
* once at typ, the failures made by measuring a vector that does not exist on a scratch edit).
* Printed only when the run reached its end, every measure succeeded, FB had settled (its mean over
* 3.5-4.5 us within 20 uV of its mean over 2.5-3.5 us) and the loop is in regulation (within 50 mV).
.include ../../build/xschem/bias.spice
.include ../../build/xschem/fa.spice
.option method=gear

vddh VDDH 0 pwl(0 0 10n 0 60n {vdd})
* the IBIAS and ITREF pins: ideal 10 uA currents with 100 Mohm of output resistance, ramped with VDDH
ibias VDDH IBIAS pwl(0 0 10n 0 60n 10u)
ribias VDDH IBIAS 100meg
cwibias IBIAS 0 20f
itref REF 0 pwl(0 0 10n 0 60n 10u)
ritref REF 0 100meg
vfen FENS 0 pwl(0 0 0.5u 0 0.502u {vdd})
rfen FENS FEN 1k

* bias as in floop; vmtail and vmb2 are ammeters (0 V, a wire) on the tail and on I_B2
xbias IBIAS FEN VBN ITAILB IB2 REF VDDH 0 bias
vmtail ITAIL ITAILB 0
vmb2 FB IB2 0
cwvbn VBN 0 20f
xdut FB FB SNS VREF ITAIL FEN VDDH 0 fa
* rsense's RS and its decoupling; RR for I_B2' (REF)
xrs VDDH SNS 0 rppd w=2u l=154u m=1 b=0
xcs SNS VDDH cap_cmim w=32u l=32u m=2
cwsns SNS 0 20f
xrr VDDH REF 0 rppd w=2u l=154u m=1 b=0
cwref REF 0 20f
* FB: the leak (10 uA at VDDH/2) and the wiring (I_B2 is bias's, above)
rleak FB 0 {vdd/2/10u}
cwfb FB 0 40f

.control
set num_threads=1
save v(FB) v(VREF) v(SNS) i(vmtail) i(vmb2)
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
* the tail current and I_B2 (about 20 and 10 uA at typ): -100 (A) stands for a failed measure, as
* on the measures above
let m_itail = -100
let m_ib2 = -100
meas tran m_itail avg i(vmtail) from=3.5u to=4.5u
meas tran m_ib2 avg i(vmb2) from=3.5u to=4.5u
let itail_ua = 1e6*m_itail
let ib2_ua = 1e6*m_ib2
if m_itail > -100
  if m_ib2 > -100
    echo "info: from bias: tail $&itail_ua uA, I_B2 $&ib2_ua uA"
  else
    echo "info: from bias: tail $&itail_ua uA; the measure of I_B2 failed"
  end
else
  if m_ib2 > -100
    echo "info: from bias: I_B2 $&ib2_ua uA; the measure of the tail current failed"
  else
    echo "info: from bias: the measures of the tail current and of I_B2 failed"
  end
end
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
