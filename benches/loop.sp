* loop: force-loop phase margin by Tian's method at fa's inverting input
* The loop is broken between FB (fa OUT, the driving side) and fa INN. Run 1 injects a voltage in series
* (vbrk), run 2 a current into FB (iinj); T = -1/(1-1/(2(i1 v2 - v1 i2) + v1 + i2)), v = V(FB),
* i = current in vbrk. PM = 180 + phase(T) where |T| = 1. FEN_H = 1. The loop is closed in two phases of each
* segment's test, and the row binds in both: SENSE (BYP_H low, RS in the pass device's source) and CHARGE
* (BYP_H high, rsense's bypass across RS); each at leaks 0, 10 and 20 uA, SENSE first. pm_deg is printed
* once a phase and leak: SENSE's three, then CHARGE's three.
* Load: slice 0 in TEST (its test switch and off output devices), then the segment under test, whose drain
* (shared with three other, off, segments) is pulled up to VDDH through 500 ohm.
.include ../build/xschem/bias.spice
.include ../build/xschem/fa.spice
.include ../build/xschem/rsense.spice
.include ../build/xschem/slice.spice
.include bench_load.spice
.param ileak=10u

* supplies and bench currents
vddh VDDH 0 {vdd}
ibias VDDH IBIAS 10u
itref ITREF 0 10u
* FEN_H high, and BYP_H at byp x VDDH (0: SENSE, 1: CHARGE), through a 1 kohm source impedance, as a
* VDDH-level driver would give
.param byp=0
vfen FENS 0 {vdd}
rfen FENS FEN_H 1k
vbyp BYPS 0 {byp*vdd}
rbyp BYPS BYP_H 1k

* the blocks (as floop wires them, with the loop opened at INN)
xbias IBIAS FEN_H VBN ITAIL FB ITREF VDDH 0 bias
xfa INN FB SNS VREF ITAIL FEN_H VDDH 0 fa
xrs SNS ITREF BYP_H VDDH 0 rsense
* estimated wire loads, as in floop (FB runs to four slices, SNS and REF about 200 um)
cwfb FB 0 40f
cwsns SNS 0 20f
cwref ITREF 0 20f

* Tian probe: 0 V in series (run 1: ac 1), current into FB (run 2: ac 1)
.param vinj=1 iinj=0
vbrk FB INN dc 0 ac {vinj}
iinj 0 FB dc 0 ac {iinj}

* slice 0 in its TEST state (TST_H = VDDH, EN_H = 0, HOLD = 0, PWM low: PUON low, PDON high), its
* test switch joining FB to the gate strap and segment G0 (the force bus and strap wiring as in
* osd_core); the bench load: segment 0 under test, the other three held off, one 500 ohm drain pull-up.
vtst TST_H 0 {vdd}
ven EN_H 0 0
vhold HOLD_H 0 0
vpuon PUON 0 0
vpdon PDON 0 {vdd}
xs0 PUON PDON EN_H TST_H HOLD_H FB GS0 VDDH arm0 VDDH 0 slice
rg0 GS0 G 1.2
cg0 G 0 80f
xload G 0 0 0 DRN VDDH 0 bench_load
* the leak under test (a fault model, not part of the IP): draws ileak at VDDH/2. "No leak" is 1 nA
* (1.8 Gohm at fast): with 1e-15 A (1.8e15 ohm, a conductance far below gmin) the operating point of
* the extracted fa failed at fast, gmin and source stepping and then the transient fallback.
rleak G 0 {vdd/2/ileak}

* At fast, with every net's wiring capacitance, ngspice's operating point failed at the IBIAS node
* (gmin and source stepping, then its transient fallback). It converges at every corner when it starts
* with slice 0 in its TEST state (pull-up and pull-down gates off, test switch on), the loop near
* regulation and the bias diode's two nodes near their values (two hv NMOS diodes at 10 uA); either
* nodeset alone still failed at fast. With the pull-up split in two parts (weak on GP, boost on GB) the
* boost part's chain joins the TEST state's nodeset (its NAND3 output high, PB1 low, ARM low, the
* pull-up sense's SP1 low, the internal nodes of the off series stacks): without it the operating
* point failed again at fast, at one leak of three.
.nodeset v(xs0.gp)={vdd} v(xs0.gb)={vdd} v(xs0.gn)=0 v(xs0.gt)={vdd} v(FB)={vdd/2} v(G)={vdd/2}
.nodeset v(xs0.pbb)={vdd} v(xs0.pb1)=0 v(arm0)=0 v(xs0.pub)={vdd} v(xs0.sp1)=0 v(xs0.spx)=0
.nodeset v(xs0.v1)=0 v(xs0.v2)=0 v(xs0.u1)=0 v(xs0.u2)=0 v(xs0.b2)={vdd-0.8}
.nodeset v(IBIAS)=1.4 v(VBN)=0.75
* With the bypass's resistor RB the operating point at fast failed again (gmin and source stepping), and
* ngspice's transient fallback then stopped in CHARGE with no leak, or landed where the margin came out up
* to 5 deg apart from a converged point. 1 Tohm from every node to ground (rshunt) lets the operating
* point converge directly at every corner, phase and leak: at most 3.6 pA a node, against the 1 nA of the
* no-leak case; the margins at typ did not move.
.option rshunt=1e12

.control
set num_threads=1
foreach ph 0 1
 if $ph = 0
  set phase = SENSE
 else
  set phase = CHARGE
 end
 alterparam byp=$ph
 foreach il 1e-9 10e-6 20e-6
  alterparam ileak=$il
  alterparam vinj=1
  alterparam iinj=0
  reset
  op
  let vfb = v(FB)
  let vref = v(VREF)
  let vsns = v(SNS)
  echo "info: $phase, leak $il A: V(FB) $&vfb V(VREF) $&vref V(SNS) $&vsns"
  ac dec 40 100 1g
  set p1 = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 40 100 1g
  let v1 = {$p1}.v(FB)
  let i1 = {$p1}.i(vbrk)
  let v2 = v(FB)
  let i2 = i(vbrk)
  let tl = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  * The loop gain's curve for the datasheet's plot (doc/plots.py), into the run folder; no figure reads it.
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$phase}_ileak_{$il}.txt tdb tph
  let ugf = 0
  let phu = 1000
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  let t0 = tdb[0]
  let f180 = 0
  let gmarg = 0
  meas ac f180 when tph=-180 cross=1
  if f180 > 0
    meas ac gmarg find tdb at=f180
    let gmd = -gmarg
    echo "info: $phase, leak $il A: gain margin $&gmd dB at $&f180 Hz"
  end
  if ugf > 0
    if phu < 999
      let pm = 180 + phu
      let fu = ugf/1e6
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&fu"
      echo "info: $phase, leak $il A: phase margin $&pm deg at $&fu MHz, T(100 Hz) $&t0 dB"
    end
  end
 end
end
.endc
.end
