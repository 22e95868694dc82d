* cmp offset: the input at which the decision flips, by a successive-approximation search over nine decisions (figure cmp_offset.vos_mv)
*
* Run with the kit's mismatch models (a [[spec]] row with samples: one seed a run); the spread over the
* samples is the comparator's offset (architecture: |mean| + 3 sigma <= 15 mV). Without mismatch the run
* gives the systematic part. Surroundings as benches/blocks/cmp_decide.sp: REF at vdd - 0.4 V and SNS
* from bench sources behind rsense's impedance as rsense has it (RS and RR: rppd w=2u l=154u, 20 kohm;
* CS and CR: 2 x cap_cmim 32 x 32 um, 3.1 pF, to VDDH; 20 fF of wiring), so the comparator's kickback
* lands where it does in the circuit; CCLK from a standard cell (sg13g2_buf_2) through its level
* shifter ls_up, high for 125 ns (one TCLK cycle at 8 MHz), every 250 ns from 0.75 us (the supplies
* ramp over 0.1-0.4 us); OUT through ls_dn as CMPL into a standard-cell input
* (sg13g2_buf_1) and 10 fF of wiring. As in floop: INP = REF, INN = SNS, CMPL = 1 flags SNS below REF
* (plus the offset).
*
* The search (a bench instrument, not part of the IP): SNS's source is REF's less 16 mV, plus the output
* of an integrator DAC. After each decision (100-140 ns after the clock, when CMPL has long settled: the
* decision takes under 80 ns) the DAC ramps by 16 mV x 0.55^k at the k-th decision (k = 0, 1, ...), up if
* CMPL = 1 and down if CMPL = 0. The source also carries tauc times the DAC's slope, which cancels the
* lag of the RC sense node (tau = 20 kohm x 3.3 pF = 66 ns at typ, the comparator's gate and the wiring
* included), so SNS reaches each new value by 140 ns and sits still for 110 ns before the next clock.
* Steps shrinking by 0.55 rather than 0.5 let the search recover from a wrong guess of tau (res wcs and
* bcs, temperature) and from the kickback. From its start the search spans -51 to +19 mV; nine decisions
* leave a bracket of about 0.25 mV (a model of the search, an ideal comparator behind the RC with tauc
* off by 25% either way: at most 0.27 mV over offsets of -14 to +14 mV), against a 3 sigma near 6 mV.
*
* For each decision k = 0..8 the deck prints a line 'sar: k d c': d = V(SNS) - V(REF) in mV 1 ns before
* the clock's rise at the standard cell's input, c = V(CMPL) at 240 ns after it (the sequencer's read).
* benches/blocks/cmp_offset.py (the bench's post script) reads these lines from run.log and prints
*   vos_mv  the middle of the bracket between the highest d decided 1 and the lowest d decided 0
* and fails, printing no figure, if a line is missing or garbled, a decision is not within 10% of a rail,
* the decisions are inverted (a d decided 1 above one decided 0) by more than 0.1 mV, or the bracket is
* wider than 1 mV. The lines are printed only if the transient reached its end and every measure
* succeeded.
* Maximum time step 2 ns, as the former ramp bench (one decision a mV over 40 mV): in hand runs of that
* bench on the extracted cmp at typ without mismatch, 1 ns flipped CMPL at the same clock as 2 ns, while
* at 5 ns CMPL glitched low at a clock 9 mV from the offset. reltol 1e-4 (ngspice's default is 1e-3):
* with a first version of the search (ten decisions, steps shrinking by 0.6, first clock at 1.25 us), 4
* of 150 runs under mismatch at 1e-3 (30 samples at typ with 2 ns and with 1 ns steps, 30 at each of
* slow, slow_cold and fast) stopped with 'timestep too small' as the comparator decided (typ samples 21
* and 28, fast samples 21 and 23); at 1e-4, typ 21 and fast 21 and 23 ran to their end, and this
* deck ran 100 of 100 (30 samples at typ and slow, 20 at slow_cold and fast). It doubles the run's
* time (about 10 s of ngspice at typ).
.include ../../build/xschem/cmp.spice
.include ../../build/xschem/ls_dn.spice
.include ../../build/xschem/ls_up.spice
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
* the search: first clock, clock period, first step (V), step ratio, RC lag compensated (ns)
.param t0=0.75u tck=250n s0=16m ratio=0.55 tauc=66
.csparam t0_c={t0}
.csparam tck_c={tck}

vdh VDDH 0 pwl(0 0 0.1u 0 0.4u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 0.4u {vddl})

* the compare clock: a VDDL standard cell, then the level shifter as in osd_core
vck ck_s 0 pulse(0 {vddl} {t0} 0.3n 0.3n 124.7n {tck})
xbck CCLK ck_s VDDL 0 sg13g2_buf_2
xlc CCLK CCLK_H CCLKB_H 0 VDDL VDDH 0 ls_up

* REF: a source behind rsense's RR and its decoupling CR
vref refs 0 pwl(0 0 0.1u 0 0.4u {vdd-0.4})
xrr refs REF 0 rppd w=2u l=154u m=1 b=0
xcr REF VDDH cap_cmim w=32u l=32u m=2
cwref REF 0 20f

* SNS: its source (REF's less 16 mV, plus the DAC and its lag compensation) behind RS and CS.
* WIN is 1 over 100-140 ns after each clock; RATE is the DAC's slope in V/ns: 16 mV x 0.55^k over 40 ns,
* k counted from the first clock and advanced 200 ns after each clock (WIN is 0 there), signed by CMPL.
vwin WIN 0 pulse(0 1 {t0+100n} 0.5n 0.5n 39.5n {tck})
brate RATE 0 V = {s0}*pow({ratio}, floor((time - {t0} + 50n)/{tck}))/40*v(WIN)*tanh(50*(v(CMPL) - {vddl/2}))
* the DAC: 1 pF integrating 1 mA per V/ns of RATE (1 V/ns), with 1 Tohm to ground for the operating point
bdac 0 DAC I = 1m*v(RATE)
cdac DAC 0 1p
rdac DAC 0 1T
vsb sbase 0 pwl(0 0 0.1u 0 0.4u {vdd-0.4-0.016})
bsns snss 0 V = v(sbase) + v(DAC) + {tauc}*v(RATE)
xrs snss SNS 0 rppd w=2u l=154u m=1 b=0
xcs SNS VDDH cap_cmim w=32u l=32u m=2
cwsns SNS 0 20f

xdut REF SNS CCLK_H COUT VDDH 0 cmp
xdn COUT CMPL VDDL 0 ls_dn
xload CMPB CMPL VDDL 0 sg13g2_buf_1
ccmp CMPL 0 10f

.control
set num_threads=1
save v(CMPL) v(SNS) v(REF) v(DAC)
tran 0.02n 3u 0 2n
let tstop = 3e-6
let tend = time[length(time)-1]
echo "info: transient to $&tend s"
if tend > 0.999*tstop
  let dvm = 1000*(v(SNS) - v(REF))
  let npts = 9
  let k = 0
  let ok = 1
  let dk = vector(9)
  let ck = vector(9)
  while k < npts
    let tpre = t0_c + k*tck_c - 1e-9
    let tread = t0_c + k*tck_c + 240e-9
    let m_d = -1000
    let m_c = -1
    meas tran m_d find dvm at=$&tpre
    meas tran m_c find v(CMPL) at=$&tread
    if m_d < -999
      let ok = 0
    end
    if m_c < -0.5
      let ok = 0
    end
    let dk[k] = m_d
    let ck[k] = m_c
    let k = k + 1
  end
  if ok > 0
    echo "sar: vddl $&vddl_c"
    let k = 0
    while k < npts
      let d = dk[k]
      let c = ck[k]
      echo "sar: $&k $&d $&c"
      let k = k + 1
    end
    echo "sar: end"
  end
end
.endc
.end
