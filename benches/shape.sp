* shape: the Miller-plateau shaping (SHAPE) on the drive path (figures shape.trise_ns, skew_ns, dead_ns,
* overlap_ns, delay_ns, off_kick_v, errors, p_mw; the post script benches/shape.py adds dvdt_ratio)
*
* Starts from a finished test: the drive path below the sequencer (osd_core) as the edges bench runs it:
* EN inputs from the sequencer's output cells (sg13g2_buf_2, transistors, on VDDL), TST, FEN, BYP and
* CCLK held low by a tie cell, PWM at 10 MHz through 500 ohm with 0.3 ns edges, 20 fF on each input
* pin, the supplies ramped at 0.1-0.6 us. SHAPE comes from a VDDL-level source through an sg13g2_buf_2
* cell; the switch-node sense input DSNS is on the load's shared drain DRN. One continuous transient;
* the loads change in quiet low phases by bench-side elements (below).
*
* Schedule. PWM rises at t_k = 1.0 us + k x 100 ns (k = 0..14) and falls 50 ns later; the run ends at
* 2.47 us. "res" is the specification's bench load (bench_load: four segments, 500 ohm rppd to VDRN),
* "ind" the clamped inductive load, "0 V" the bench load with VDRN at 0 V (no plateau):
*   k  rise (us)  load  code  SHAPE at rise/fall  then, in the low phase after it (us)
*   0  1.0        res   0     0/0                 SHAPE 0->1 at 1.075
*   1  1.1        res   0     1/1                 relay off 1.160; load current 0->20 mA 1.162-1.172
*   2  1.2        ind   0     1/1                 SHAPE 1->0 at 1.275
*   3  1.3        ind   0     0/0                 relay on 1.360; current 20->0 mA 1.362-1.372;
*                                                 EN1 at 1.375
*   4  1.4        res   1     0/0                 SHAPE 0->1 at 1.475
*   5  1.5        res   1     1/1                 SHAPE 1->0 and EN2 at 1.575
*   6  1.6        res   2     0/0                 SHAPE 0->1 at 1.675
*   7  1.7        res   2     1/1                 SHAPE 1->0 and EN3 at 1.775
*   8  1.8        res   3     0/1                 (SHAPE 0->1 at 1.825, while PWM is high)
*   9  1.9        res   3     1/1                 (power from 1.875 ...)
*  10  2.0        res   3     1/1                 (... to 2.075); relay off 2.078; current 0->80 mA
*                                                 2.080-2.090
*  11  2.1        ind   3     1/0                 (SHAPE 1->0 at 2.125, while PWM is high)
*  12  2.2        ind   3     0/0                 relay on 2.260; current 80->0 mA 2.262-2.272;
*                                                 VDRN to 0 V 2.274-2.284
*  13  2.3        0 V   3     0/0                 SHAPE 0->1 at 2.375
*  14  2.4        0 V   3     1/1
* No settling periods: a newly enabled slice (EN1, EN2, EN3, each 25 ns before a rise, as in the edges
* bench) starts in an unshaped period (k = 4, 6, 8), from which the deck takes only the drain's window,
* G0's unshaped delay and the error checks; every figure of a shaped edge comes from a slice's second
* period or later. Checked once (not in this deck) against the same schedule with PWM and each EN one
* period earlier, at typ and slow: in its first period a newly enabled slice's gate reaches 90% up to
* 19 ps later (slow; 5 ps at typ) and its rise time differs by up to 8 ps from its second period's,
* while G0's delay moves by at most 6 ps and the drain's 80-20% fall by at most 1 ps; two consecutive
* identical periods agree within 1 ps.
*
* Loads, all bench elements outside the IP:
*   relay  an sg13_hv_nmos, 500u/0.6u (50 fingers of 10 um), between VDRN and the top of the bench
*          load's 500 ohm rppd, gate from a bench source at VDRN + 3.3 V (on: Vgs 3.3 V, its rating)
*          or 0 V (off): off during the inductive periods. On, it adds 0.74-1.30% to the rppd's
*          resistance over the four corners (0.96%, 4.8 ohm, at typ; 1.30% at slow; the deck prints
*          the ratio as an info line), well inside the rppd's own corner spread; its capacitance sits
*          on the rppd's top, not on the drain.
*   ind    a constant current (a PWL source from VDRN into DRN, as an inductor far larger than a
*          period holds it) of 20 mA per enabled segment: 20 mA at code 0, 80 mA at code 3; it flows
*          in the segments while they are on and in the clamp diode DFW (DRN to VDRN) while they are
*          off, as in a double-pulse test.
*   DFW    the external freewheel diode, a plain ngspice diode (model dfree below): a Schottky of the
*          load's size. is = 1 nA, n = 1.05, rs = 1 ohm: 0.47 V at 20 mA and 0.57 V at 80 mA at 25 C,
*          so the drain's plateau sits half a volt above VDRN as behind a real clamp; tt = 0 (no stored
*          charge, as a Schottky): no reverse-recovery current, so the turn-on is the segments taking
*          the load current and not the diode's recovery; cjo = 0.1 pF (vj 0.5 V, m 0.5), small against
*          the drain's own 1.8 pF at 0 V and 1.2 pF at 3.3 V (the four segments' junctions and
*          gate-drain capacitance, from a small-signal run at typ) and the DSNS sense line's 0.47 pF,
*          so the clamp barely loads the resistive periods it also sits in; eg = 0.69 eV and xti = 2
*          (a Schottky's temperature law): its leakage at 3.6 V is about 1 uA at 125 C, nothing
*          against the 6.6 mA of the bench load.
*   0 V    VDRN steps to 0 V (a PWL source) with the relay on: the drain sits at 0 V through the 500
*          ohm and falls no further at the rise, so mpd's sense never fires and the boost comes from
*          its time-out.
*
* Printed (each value only when its measure succeeded and the transient reached its end; a failed
* measure of any kind counts in errors, so a missing figure is never a pass):
*   trise_ns    10-90% of each enabled gate on every rise with SHAPE high (k = 1 2 5 7 9 10 11 14,
*               the no-plateau edge included)
*   skew_ns     latest minus earliest 50% crossing of the enabled gates, on every edge made with SHAPE
*               high at codes 1-3: rises k = 5 7 9 10 11 14, falls k = 5 7 8 9 10 14
*   dead_ns     every enabled slice on those edges at every code, as in the edges bench: the pull-up is
*               two parts (weak on GP, boost on GB) and counts as on while either part is (|Vgs| >
*               0.3 V): the rising dead time runs from the pull-down off to the first part on, the
*               falling one from the last part off to the pull-down on
*   overlap_ns  total time in the run with either pull-up part and the pull-down of a slice on
*   delay_ns    PWM's 50% to G0's 90%, shaped minus unshaped, for each pair: res code 0 (k 1 - k 0),
*               1 (5 - 4), 2 (7 - 6), 3 (9 - 8), ind code 0 (2 - 3), 3 (11 - 12), 0 V (14 - 13)
*   off_kick_v  the highest voltage of a disabled gate, or of an enabled gate from its fall through
*               0.3 V to the next rise, over the inductive periods (k = 2 3 11 12, and the low phases
*               before them from the load's switch-over: the turn-off kicks included)
*   errors      one for each: a disabled gate above 0.3 V anywhere in the run, or an enabled one above
*               0.3 V between its fall through 0.3 V and the next rise; an enabled gate below 90% of
*               VDDH at the end of a high phase or above 10% at the end of a low phase; in the two
*               periods with a SHAPE change while PWM is high (k = 8, 11), an enabled gate that drops
*               below 90% of VDDH after having reached it, or any overlap in the period; a measure that
*               failed
*   p_mw        mean VDDH plus VDDL supply power over two shaped code-3 periods on the bench load
*               (1.875-2.075 us, k = 9 and 10), as the power bench measures it: the EN and SHAPE
*               buffers counted, the drain supply VDRN and the bench's load elements not
* For the post script: the drain in shape_drain.txt, and a line "shape_window LABEL LOAD CODE MODE T0
* T1" for the twelve windows (k = 0..9, 11, 12; T0 = PWM's rise t_k, the drain still high, T1 = t_k +
* 50 ns, the end of PWM's high phase), then "shape_windows end". Info lines (not figures) tell, for
* each shaped rise and slice, when BST rose after ARM, whether mpd's sense (S) or its time-out (TOB)
* fired first, and the drain then; the boost gate GB after each SHAPE change while PWM is high; the
* highest voltage of each mpd's sense node S; the power of each supply; the relay's resistance.

.include ip.spice

.param vddl=1.2
* The supplies as control-language vectors.
.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 0.6u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 0.6u {vddl})
ibias VDDH IBIAS pwl(0 0 0.1u 0 0.6u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 0.1u 0 0.6u 10u)
ritref ITREF 0 100meg

* PWM through 500 ohm, 0.3 ns edges; first rise at 1 us.
vpwm pwm_s 0 pulse(0 {vddl} 1u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
* EN0 from 0.8 us (code 0); EN1 at 1.375 us (code 1); EN2 at 1.575 us; EN3 at 1.775 us.
ven0 en0_s 0 pwl(0 0 0.8u 0 0.801u {vddl})
ven1 en1_s 0 pwl(0 0 1.375u 0 1.376u {vddl})
ven2 en2_s 0 pwl(0 0 1.575u 0 1.576u {vddl})
ven3 en3_s 0 pwl(0 0 1.775u 0 1.776u {vddl})
xben0 EN0 en0_s VDDL 0 sg13g2_buf_2
xben1 EN1 en1_s VDDL 0 sg13g2_buf_2
xben2 EN2 en2_s VDDL 0 sg13g2_buf_2
xben3 EN3 en3_s VDDL 0 sg13g2_buf_2
* SHAPE: high 1.075-1.275, 1.475-1.575, 1.675-1.775, 1.825-2.125 and from 2.375 us (the schedule).
vsh sh_s 0 pwl(0 0 1.075u 0 1.076u {vddl} 1.275u {vddl} 1.276u 0 1.475u 0 1.476u {vddl}
+ 1.575u {vddl} 1.576u 0 1.675u 0 1.676u {vddl} 1.775u {vddl} 1.776u 0 1.825u 0 1.826u {vddl}
+ 2.125u {vddl} 2.126u 0 2.375u 0 2.376u {vddl})
xbsh SHAPE sh_s VDDL 0 sg13g2_buf_2
xtie LO VDDL 0 sg13g2_tielo

* Input pins: 20 fF each of pad, ESD and wiring (a pin with no capacitance of its own also stops
* ngspice at clock edges with 'timestep too small').
cpin_pwm PWM 0 20f
cpin_shape SHAPE 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xc PWM EN0 EN1 EN2 EN3 LO LO LO LO LO LO LO CMPL IBIAS ITREF G0 G1 G2 G3 SHAPE DRN VDDH VDDL 0 osd_core
ccmp CMPL 0 10f

* The load (bench elements, see the header): the bench load with its rppd's top RT behind the relay,
* the inductive load's current source and its clamp diode, the drain supply.
xload G0 G1 G2 G3 DRN RT 0 bench_load
vdrn VDRN 0 pwl(0 {vdd} 2.274u {vdd} 2.284u 0)
vrg RG 0 pwl(0 {vdd+3.3} 1.16u {vdd+3.3} 1.162u 0 1.36u 0 1.362u {vdd+3.3} 2.078u {vdd+3.3} 2.08u 0
+ 2.26u 0 2.262u {vdd+3.3} 2.274u {vdd+3.3} 2.284u 3.3)
xrelay VDRN RG RT 0 sg13_hv_nmos w=500u l=0.6u ng=50 m=1
iind VDRN DRN pwl(0 0 1.162u 0 1.172u 20m 1.362u 20m 1.372u 0 2.08u 0 2.09u 80m 2.262u 80m 2.272u 0)
dfw DRN VDRN dfree
.model dfree d(is=1n n=1.05 rs=1 cjo=0.1p vj=0.5 m=0.5 tt=0 eg=0.69 xti=2 bv=20)

.control
set num_threads=1
save v(G0) v(G1) v(G2) v(G3) v(VDDH) v(PWM) v(DRN) v(RT) v(VDRN) i(vdh) i(vdl)
save v(xc.xs0.gp) v(xc.xs1.gp) v(xc.xs2.gp) v(xc.xs3.gp)
save v(xc.xs0.gb) v(xc.xs1.gb) v(xc.xs2.gb) v(xc.xs3.gb)
save v(xc.xs0.gn) v(xc.xs1.gn) v(xc.xs2.gn) v(xc.xs3.gn)
save v(xc.bst0) v(xc.bst1) v(xc.bst2) v(xc.bst3) v(xc.arm0) v(xc.arm1) v(xc.arm2) v(xc.arm3)
save v(xc.xm0.tob) v(xc.xm1.tob) v(xc.xm2.tob) v(xc.xm3.tob)
save v(xc.xm0.s) v(xc.xm1.s) v(xc.xm2.s) v(xc.xm3.s)
* KLU, as the edges bench (with Sparse that deck took four times as long).
option klu
tran 0.02n 2.47u 0 2n
rusage time
let tend = time[length(time)-1]
if tend < 2.469u
  echo "shape: the transient stopped at $&tend s; no figure"
else
let vh = vdd_c
let vl = vddl_c
let lo = 0.1*vh
let hi = 0.9*vh
let mid = 0.5*vh
let pmid = 0.5*vl
let errors = 0

* The periods: code, load (0 res, 1 ind, 2 the bench load at VDRN = 0 V), SHAPE at the rise and at
* the fall (1 high), and the window each period gives the post script (0 none).
compose pcode values 0 0 0 0 1 1 2 2 3 3 3 3 3 3 3
compose pload values 0 0 1 1 0 0 0 0 0 0 0 1 1 2 2
compose pshr values 0 1 1 0 0 1 0 1 0 1 1 1 0 0 1
compose pshf values 0 1 1 0 0 1 0 1 1 1 1 0 0 0 1
compose pwin values 1 1 1 1 1 1 1 1 1 1 0 1 1 0 0
* Periods whose off intervals count in off_kick_v: 2 an inductive period, 1 the low phase before one
* from the load's switch-over (the relay's turn-off, pksw ns after the period's rise).
compose pkick values 0 1 2 2 0 0 0 0 0 0 1 2 2 0 0
compose pksw values 0 60 0 0 0 0 0 0 0 0 78 0 0 0 0
* G0's delay per period (PWM 50% to G0 90%), for the pairs.
compose dly values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* Before PWM starts: every gate off from the start (supplies ramping) to the first rise.
foreach seg 0 1 2 3
  let m_g = -1
  meas tran m_g max v(G$seg) from=0 to=1u
  if m_g < -0.5
    let errors = errors + 1
    echo "shape: G$seg before PWM not measured"
  end
  if m_g > 0.3
    let errors = errors + 1
    echo "shape: G$seg at $&m_g V before PWM starts"
  end
end

let kick = -1
let k = 0
while k < 15
  let tk = 1u + k*100n
  let t0 = tk - 5n
  let tf0 = tk + 45n
  let tfall = tk + 50n
  let tnext = tk + 100n
  if k > 13
    let tnext = tend
  end
  let ck = pcode[$&k]
  let shr = pshr[$&k]
  let shf = pshf[$&k]
  let kk = pkick[$&k]
  let tsw = tk + pksw[$&k]*1n
  let tr50max = 0
  let tr50min = 1
  let tf50max = 0
  let tf50min = 1
  let skew_ok = 1
  let s = 0
  foreach seg 0 1 2 3
    if s <= ck
*     Enabled: the edges, completion, and the gate after its fall.
      let m_pr = -1
      let m_g90 = -1
      meas tran m_pr when v(PWM)=$&pmid td=$&t0 rise=1
      meas tran m_g90 when v(G$seg)=$&hi td=$&t0 rise=1
      if m_pr < 0
        let errors = errors + 1
        echo "shape: period $&k: PWM's rise not found"
      end
      if m_g90 < 0
        let errors = errors + 1
        echo "shape: period $&k: G$seg's 90% not found"
      end
      if s eq 0
        if m_pr > 0
          if m_g90 > 0
            let dly[$&k] = m_g90 - m_pr
          end
        end
      end
      let m_vh = -1
      let m_vl = -1
      meas tran m_vh find v(G$seg) at=$&tfall
      meas tran m_vl find v(G$seg) at=$&tnext
      if m_vh < hi
        let errors = errors + 1
        echo "shape: period $&k: G$seg at $&m_vh V at the end of the high phase (or not measured)"
      end
      if m_vl > lo
        let errors = errors + 1
        echo "shape: period $&k: G$seg at $&m_vl V at the end of the low phase"
      end
      if m_vl < -0.5
        let errors = errors + 1
        echo "shape: period $&k: G$seg at the end of the low phase not measured"
      end
*     Off from its fall through 0.3 V (0.1 ns on: a max over an interval also takes the sample
*     before it, which lies above 0.3 V on the falling edge) to the next rise.
      let m_off = -1
      meas tran m_off when v(G$seg)=0.3 td=$&tf0 fall=1
      if m_off < 0
        let errors = errors + 1
        echo "shape: period $&k: G$seg's fall through 0.3 V not found"
      else
        let toff = m_off + 0.1n
        let m_g = -1
        meas tran m_g max v(G$seg) from=$&toff to=$&tnext
        if m_g < -0.5
          let errors = errors + 1
          echo "shape: period $&k: G$seg after its fall not measured"
        end
        if m_g > 0.3
          let errors = errors + 1
          echo "shape: period $&k: G$seg at $&m_g V after its fall"
        end
        if kk > 1.5
          let kick = max(kick, m_g)
        end
        if kk > 0.5
          if kk < 1.5
            let tkf = max(toff, tsw)
            let m_g = -1
            meas tran m_g max v(G$seg) from=$&tkf to=$&tnext
            if m_g < -0.5
              let errors = errors + 1
              echo "shape: period $&k: G$seg after the load's switch-over not measured"
            end
            let kick = max(kick, m_g)
          end
        end
      end
*     A rise with SHAPE high: its 10-90% time, its 50% crossing, the rising dead time, and how BST came.
      if shr > 0.5
        let m_tr = -1
        meas tran m_tr trig v(G$seg) val=$&lo td=$&t0 rise=1 targ v(G$seg) val=$&hi td=$&t0 rise=1
        if m_tr > 0
          let tr_ns = m_tr*1e9
          echo "trise_ns = $&tr_ns"
        else
          let errors = errors + 1
          echo "shape: period $&k: G$seg's rise time not measured"
        end
        let m_r50 = -1
        meas tran m_r50 when v(G$seg)=$&mid td=$&t0 rise=1
        if m_r50 > 0
          let tr50max = max(tr50max, m_r50)
          let tr50min = min(tr50min, m_r50)
        else
          let skew_ok = 0
          let errors = errors + 1
          echo "shape: period $&k: G$seg's 50% rise not found"
        end
        let vsw = v(VDDH) - v(xc.xs{$seg}.gp)
        let vsb = v(VDDH) - v(xc.xs{$seg}.gb)
        let vsg = vsw*(vsw ge vsb) + vsb*(vsw lt vsb)
        let vgs = v(xc.xs{$seg}.gn)
        let m_pdoff = -1
        let m_puon = -1
        meas tran m_pdoff when vgs=0.3 td=$&t0 fall=1
        meas tran m_puon when vsg=0.3 td=$&t0 rise=1
        if m_pdoff > 0
          if m_puon > 0
            let dr_ns = (m_puon - m_pdoff)*1e9
            echo "dead_ns = $&dr_ns"
          else
            let errors = errors + 1
            echo "shape: period $&k: slice $seg's pull-up turn-on not found"
          end
        else
          let errors = errors + 1
          echo "shape: period $&k: slice $seg's pull-down turn-off not found"
        end
        let m_arm = -1
        let m_bst = -1
        meas tran m_arm when v(xc.arm{$seg})=$&mid td=$&t0 rise=1
        meas tran m_bst when v(xc.bst{$seg})=$&mid td=$&t0 rise=1
        if m_arm > 0
          if m_bst > 0
            let m_vd = -1
            let m_tob = -1
            let m_vs = -1
            meas tran m_vd find v(DRN) at=$&m_bst
            meas tran m_tob find v(xc.xm{$seg}.tob) at=$&m_bst
            meas tran m_vs find v(xc.xm{$seg}.s) at=$&m_bst
            let b_ns = (m_bst - m_arm)*1e9
            if m_tob > mid
              echo "info: period $&k slice $seg: BST by the drain's sense, $&b_ns ns after ARM (drain $&m_vd V, S $&m_vs V)"
            else
              echo "info: period $&k slice $seg: BST by the time-out, $&b_ns ns after ARM (drain $&m_vd V, S $&m_vs V)"
            end
          end
        end
      end
*     A fall with SHAPE high: its 50% crossing and the falling dead time.
      if shf > 0.5
        let m_f50 = -1
        meas tran m_f50 when v(G$seg)=$&mid td=$&tf0 fall=1
        if m_f50 > 0
          let tf50max = max(tf50max, m_f50)
          let tf50min = min(tf50min, m_f50)
        else
          let skew_ok = 0
          let errors = errors + 1
          echo "shape: period $&k: G$seg's 50% fall not found"
        end
        let vsw = v(VDDH) - v(xc.xs{$seg}.gp)
        let vsb = v(VDDH) - v(xc.xs{$seg}.gb)
        let vsg = vsw*(vsw ge vsb) + vsb*(vsw lt vsb)
        let vgs = v(xc.xs{$seg}.gn)
        let m_puoff = -1
        let m_pdon = -1
        meas tran m_puoff when vsg=0.3 td=$&tf0 fall=1
        meas tran m_pdon when vgs=0.3 td=$&tf0 rise=1
        if m_puoff > 0
          if m_pdon > 0
            let df_ns = (m_pdon - m_puoff)*1e9
            echo "dead_ns = $&df_ns"
          else
            let errors = errors + 1
            echo "shape: period $&k: slice $seg's pull-down turn-on not found"
          end
        else
          let errors = errors + 1
          echo "shape: period $&k: slice $seg's pull-up turn-off not found"
        end
      end
*     A SHAPE change while PWM is high (k = 8, 11): the gate must stay above 90% once it got there.
      if shr ne shf
        if m_g90 > 0
          let tg = m_g90 + 0.1n
          let m_gmin = -1
          meas tran m_gmin min v(G$seg) from=$&tg to=$&tfall
          if m_gmin < hi
            let errors = errors + 1
            echo "shape: period $&k: G$seg drops to $&m_gmin V at the SHAPE change (or not measured)"
          end
          let tsc = tk + 25n
          let m_gb = -1
          meas tran m_gb max v(xc.xs{$seg}.gb) from=$&tsc to=$&tfall
          echo "info: period $&k slice $seg: GB up to $&m_gb V after the SHAPE change (boost part off above VDDH - 0.3 V)"
        end
      end
    else
*     Disabled: the gate over the whole period.
      let m_g = -1
      meas tran m_g max v(G$seg) from=$&tk to=$&tnext
      if m_g < -0.5
        let errors = errors + 1
        echo "shape: period $&k: disabled G$seg not measured"
      end
      if m_g > 0.3
        let errors = errors + 1
        echo "shape: period $&k: disabled G$seg at $&m_g V"
      end
      if kk > 1.5
        let kick = max(kick, m_g)
      end
      if kk > 0.5
        if kk < 1.5
          let m_g = -1
          meas tran m_g max v(G$seg) from=$&tsw to=$&tnext
          if m_g < -0.5
            let errors = errors + 1
            echo "shape: period $&k: disabled G$seg after the load's switch-over not measured"
          end
          let kick = max(kick, m_g)
        end
      end
    end
    let s = s + 1
  end
  if ck > 0
    if skew_ok > 0
      if shr > 0.5
        let skr = (tr50max - tr50min)*1e9
        echo "skew_ns = $&skr"
      end
      if shf > 0.5
        let skf = (tf50max - tf50min)*1e9
        echo "skew_ns = $&skf"
      end
    end
  end
* Any overlap in a period with a SHAPE change while PWM is high.
  if shr ne shf
    let tend_k = tk + 100n
    foreach seg 0 1 2 3
      let puon = ((v(VDDH) - v(xc.xs{$seg}.gp) gt 0.3) + (v(VDDH) - v(xc.xs{$seg}.gb) gt 0.3)) gt 0
      let both = puon * (v(xc.xs{$seg}.gn) gt 0.3)
      let m_both = -1
      meas tran m_both integ both from=$&tk to=$&tend_k
      if m_both < 0
        let errors = errors + 1
        echo "shape: period $&k: slice $seg's overlap not measured"
      end
      if m_both > 0
        let errors = errors + 1
        echo "shape: period $&k: slice $seg overlaps at the SHAPE change"
      end
    end
  end
  let k = k + 1
end

* The delay pairs (shaped, unshaped): res 0-3, ind 0 and 3, no plateau.
compose dsh values 1 5 7 9 2 11 14
compose dun values 0 4 6 8 3 12 13
let j = 0
while j < 7
  let ks = dsh[$&j]
  let ku = dun[$&j]
  let d_s = dly[$&ks]
  let d_u = dly[$&ku]
  if d_s > 0
    if d_u > 0
      let dd_ns = (d_s - d_u)*1e9
      echo "delay_ns = $&dd_ns"
    else
      let errors = errors + 1
      echo "shape: no unshaped delay in period $&ku"
    end
  else
    let errors = errors + 1
    echo "shape: no shaped delay in period $&ks"
  end
  let j = j + 1
end

if kick > -0.5
  echo "off_kick_v = $&kick"
else
  let errors = errors + 1
  echo "shape: the off gates over the inductive periods not measured"
end

* Cross-conduction over the whole run, all slices: either pull-up part on with the pull-down on.
let ovl = 0
let ovl_ok = 1
foreach seg 0 1 2 3
  let puon = ((v(VDDH) - v(xc.xs{$seg}.gp) gt 0.3) + (v(VDDH) - v(xc.xs{$seg}.gb) gt 0.3)) gt 0
  let both = puon * (v(xc.xs{$seg}.gn) gt 0.3)
  let m_both = -1
  meas tran m_both integ both from=0 to=$&tend
  if m_both < 0
    let ovl_ok = 0
  else
    let ovl = ovl + m_both
  end
end
if ovl_ok > 0
  let ovl_ns = ovl*1e9
  echo "overlap_ns = $&ovl_ns"
else
  let errors = errors + 1
  echo "shape: overlap not measured"
end

* mpd's sense node S of each slice: its highest voltage in the run (info: the drain's rise at each
* turn-off lifts it through the sense capacitor above VDDH, against the reset PMOS that holds it).
foreach seg 0 1 2 3
  let m_smax = -1
  meas tran m_smax max v(xc.xm{$seg}.s) from=1u to=$&tend
  echo "info: mpd $seg: S up to $&m_smax V"
end

* Supply power over two shaped code-3 periods (k = 9, 10). Source currents are negative when sourcing.
let m_ih = 1
let m_il = 1
meas tran m_ih avg i(vdh) from=1.875u to=2.075u
meas tran m_il avg i(vdl) from=1.875u to=2.075u
if m_ih < 0
  if m_il < 0
    let ph = -m_ih*vh*1e3
    let pl = -m_il*vl*1e3
    let pt = ph + pl
    echo "info: VDDH $&ph mW, VDDL $&pl mW"
    echo "p_mw = $&pt"
  else
    let errors = errors + 1
    echo "shape: VDDL power not measured"
  end
else
  let errors = errors + 1
  echo "shape: VDDH power not measured"
end

* The relay's on-resistance against the bench load's rppd, with the drain low (k = 9, 40 ns in).
let m_rt = -1
let m_vd = -1
meas tran m_rt find v(RT) at=1.94u
meas tran m_vd find v(DRN) at=1.94u
if m_rt > 0
  if m_vd > -0.5
    let ron_pct = 100*(vh - m_rt)/(m_rt - m_vd)
    echo "info: relay on-resistance $&ron_pct % of the bench load's rppd"
  end
end

echo "errors = $&errors"

* The drain and the windows for the post script (benches/shape.py); G0 and the gate drives of slice 0's
* two pull-up parts beside the drain for the datasheet's plot (doc/plots.py; no figure reads them).
set wr_singlescale
set wr_vecnames
wrdata shape_drain.txt v(DRN) v(G0) v(xc.xs0.gp) v(xc.xs0.gb)
let k = 0
while k < 15
  let w = pwin[$&k]
  if w > 0.5
    let tk = 1u + k*100n
    let t1 = tk + 50n
    let ck = pcode[$&k]
    let ld = pload[$&k]
    let shr = pshr[$&k]
    if ld eq 0
      if shr > 0.5
        echo "shape_window p$&k res $&ck shaped $&tk $&t1"
      else
        echo "shape_window p$&k res $&ck unshaped $&tk $&t1"
      end
    else
      if shr > 0.5
        echo "shape_window p$&k ind $&ck shaped $&tk $&t1"
      else
        echo "shape_window p$&k ind $&ck unshaped $&tk $&t1"
      end
    end
  end
  let k = k + 1
end
echo "shape_windows end"
end
.endc
.end
