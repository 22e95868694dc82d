* settle: the force loop's start and sense settling in one self-test step at 8 MHz, leak 10 uA
* The force loop as spice/floop.spice wires it (bias, fa, rsense, cmp, ls_dn, with its wire loads), the
* force bus as osd_core routes it (trunk, four taps), slice 0 in its TEST state with its segment, and the
* three other slices' open test switches on their taps. FB starts at 0 V: fa holds it there while FEN_H = 0,
* and the figures are printed only if FB is within 50 mV of 0 V when FEN_H rises. Sequence at TCLK 8 MHz:
*   t = 0-0.06 us  VDDH, VDDL and the bench currents ramp up from 0 (ngspice's operating point at full
*                  supply fails at some corners: the comparator's and the slice's latches)
*   t = 0.3 us     one comparator clock pulse sets its output latch
*   t = 0.5 us     FEN_H rises (WARM, 2 cycles, 0.25 us). Before it, the supply ramp's charge on fa's Miller
*                  capacitor drains through the nulling resistor into fa's FB pull-down (about 70 ns a time
*                  constant at wcs), so FB is at 0 V, as it is in the chip microseconds after power-up
*   t = 0.75 us    TST_H and BYP_H rise (CHARGE, 4 cycles, 0.5 us: FB charges G0 through the bypassed RS)
*   t = 1.25 us    BYP_H falls (SENSE, 8 cycles, 1 us)
*   t = 2.25 us    end of SENSE, where the comparator would be clocked
*   t = 5.25 us    SNS settled (3 us later)
* Figures:
*   settle_mv  |V(SNS) at the end of SENSE - V(SNS) settled| in mV (row: at most 2 mV)
*   slew_vus   fa's first-stage slew rate in V/us, I_tail/(Cc + C_X), measured during WARM on the voltage
*              across fa's Miller capacitor, V(Z) - V(X) (Z: Cc's plate at the nulling resistor, X: the
*              first-stage output; inner nets of fa probed by name). It starts at -VDDH (FB at 0 V, X held
*              at VDDH while FEN_H = 0) and rises at the slew rate while the first stage is saturated
*              (FB more than 0.3 V below VREF); the rate from -0.6 VDDH to -0.3 VDDH.
* Nothing is printed under a figure's name if a measure failed or the transient ended early, and
* settle_mv only with the loop in regulation (G0 within 50 mV of VREF at the end of SENSE).
.include ../build/xschem/bias.spice
.include ../build/xschem/fa.spice
.include ../build/xschem/rsense.spice
.include ../build/xschem/cmp.spice
.include ../build/xschem/ls_dn.spice
.include ../build/xschem/slice.spice
.include ../spice/floop.spice
.include bench_load.spice
.param ileak=10u

* supplies and bench currents (the bench's, outside the IP)
vddh VDDH 0 pwl(0 0 10n 0 60n {vdd})
vddl VDDL 0 pwl(0 0 10n 0 60n {vddl})
* the load's drain supply, apart from VDDH (not the IP's power)
vdrn VDRN 0 pwl(0 0 10n 0 60n {vdd})
* ideal current sources with 100 Mohm of output resistance, ramped with VDDH
ibias VDDH IBIAS pwl(0 0 10n 0 60n 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 10n 0 60n 10u)
ritref ITREF 0 100meg
* FEN_H, TST_H, BYP_H: VDDH-level steps with 2 ns edges through 1 kohm, as a level shifter drives them
vfen FENS 0 pwl(0 0 0.5u 0 0.502u {vdd})
rfen FENS FEN_H 1k
vtst TSTS 0 pwl(0 0 0.75u 0 0.752u {vdd})
rtst TSTS TST_H 1k
vbyp BYPS 0 pwl(0 0 0.75u 0 0.752u {vdd} 1.25u {vdd} 1.252u 0)
rbyp BYPS BYP_H 1k
* the comparator loads SNS and REF with its input pair; one clock pulse at 0.3 us sets its output latch,
* so the idle supply current below is the IP's own
vcclk CCLKS 0 pwl(0 0 300n 0 302n {vdd} 320n {vdd} 322n 0)
rcclk CCLKS CCLK_H 1k

* the force loop
xfl FB ITREF IBIAS FEN_H BYP_H CCLK_H CMPL VBN VDDH VDDL 0 floop
ccmpl CMPL 0 10f

* the force bus as osd_core routes it: trunk, then a tap to each slice's test switch
rfbt FB FBT 5
cfbt FB 0 60f
rfb0 FBT FB0 2.5
cfb0 FB0 0 22f
rfb1 FBT FB1 2.5
cfb1 FB1 0 22f
rfb2 FBT FB2 2.5
cfb2 FB2 0 22f
rfb3 FBT FB3 2.5
cfb3 FB3 0 22f
* slices 1-3 are OFF in a test of G0: only their open test switches (30u/0.6u, gate low) load their taps
xsw1 FB1 0 0 0 sg13_hv_nmos w=30u l=0.6u ng=1 m=1
xsw2 FB2 0 0 0 sg13_hv_nmos w=30u l=0.6u ng=1 m=1
xsw3 FB3 0 0 0 sg13_hv_nmos w=30u l=0.6u ng=1 m=1

* slice 0: TST_H from the source above, EN_H = 0, HOLD = 0, PWM low (PUON low, PDON high)
ven EN_H 0 0
vhold HOLD_H 0 0
vpuon PUON 0 0
vpdon PDON 0 {vdd}
xs0 PUON PDON EN_H TST_H HOLD_H FB0 GS0 VDDH arm0 VDDH 0 slice
rg0 GS0 G0 1.2
cg0 G0 0 80f
* the bench load: segment 0 under test, the other three held off, the shared drain pulled up to VDRN
xload G0 0 0 0 DRN VDRN 0 bench_load
* the leak under test (a fault model, not part of the IP): draws ileak at VDDH/2
rleak G0 0 {vdd/2/ileak}


.control
set num_threads=1
save v(FB) v(xfl.SNS) v(G0) v(ITREF) v(FEN_H) v(VDDH) v(xfl.xfa.X) v(xfl.xfa.Z) v(xfl.VREF) i(vddh)
tran 1n 5.25u 0 5n
let tstop = 5.25e-6
let npts = length(time)
let tlast = time[npts-1]
echo "info: last time point $&tlast s"
let vfb0 = 1
meas tran vfb0 find v(FB) at=0.5u
echo "info: V(FB) when FEN_H rises: $&vfb0 V"
let ok = 0
if tlast > tstop - 1e-9
  if abs(vfb0) < 0.05
    let ok = 1
  end
end
if ok > 0
  let vdh = v(VDDH)[npts-1]
  let lo = -0.6*vdh
  let hi = -0.3*vdh
  let vcc = v(xfl.xfa.Z) - v(xfl.xfa.X)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vcc=lo rise=1 from=0.5u to=2.25u
  meas tran t2 when vcc=hi rise=1 from=0.5u to=2.25u
  let iidle = 0
  meas tran iidle avg i(vddh) from=400n to=495n
  let iidle_ua = -1e6*iidle
  echo "info: VDDH current while FEN_H = 0 (0.4-0.495 us): $&iidle_ua uA, the bench's IBIAS and ITREF (10 uA each) included"
  let vsen = -100
  let vfin = -100
  meas tran vsen find v(xfl.SNS) at=2.25u
  meas tran vfin find v(xfl.SNS) at=5.25u
  let vg = -100
  meas tran vg find v(G0) at=2.25u
  let vrf = 100
  meas tran vrf find v(xfl.VREF) at=2.25u
  echo "info: at the end of SENSE V(G0) $&vg V, V(VREF) $&vrf V; V(SNS) $&vsen then $&vfin V"
* judged only with the loop in regulation: the gate under test within 50 mV of VREF at the end of SENSE
  if vsen > -100
    if vfin > -100
      if abs(vg - vrf) < 0.05
        let smv = 1000*abs(vsen - vfin)
        echo "settle_mv = $&smv"
      end
    end
  end
  if t1 > 0
    if t2 > t1
      let sr = (hi - lo)/(t2 - t1)/1e6
      echo "slew_vus = $&sr"
    end
  end
end
.endc
.end
