* chip: the whole circuit, the sequencer as transistors (figure chip.errors)
*
* VDDH comes up 1 us before VDDL; reset until 2 us; a self-test at TCLK 8 MHz with leaks of
* 0/20/5/0 uA on G0..G3, FB at 0 V when FEN rises; then PWM at 10 MHz, one period at each CODE 0..3,
* then one period that rises at CODE 3 with SHAPE high (the Miller-plateau shaping, its switch-node
* sense DSNS on the load's drain) and in which CODE changes to 1 while PWM is high, and the period
* after it, TCLK still running (the drive with the clock left on). Errors counted (each one 1):
*   - DONE not high 64 TCLK cycles (8 us) after TEST_EN rose;
*   - each MASK bit that differs from 4'b0010 (only G1 flagged);
*   - before TEST_EN rises (power-up and reset), each gate that exceeds 0.3 V;
*   - during the test, each gate above 0.3 V for more than 10 ns in total while its test switch is
*     off (a gate under test sits at VREF by design: that is the test);
*   - in the last SENSE cycle of each segment's test (50 ns before CCLK rises), each gate under test
*     that is not within 50 mV of VREF;
*   - each (code, segment) whose gate does not swing below 10% and above 90% of VDDH over the PWM
*     period of its code window when it should, or exceeds 0.3 V when it should not;
*   - each slice whose pull-up (either part, weak or boost) and pull-down are both on (|Vgs| > 0.3 V)
*     at any time in the run.
* A measure that fails voids the run (signoff), so every window measure here is a max/min/find.

.include ip.spice
.include ../build/seq/seq.spice

.param vddl=1.2
* The supplies as control-language vectors.
.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
* Supplies: VDDH ramps at 0.1-0.6 us, VDDL at 1.1-1.6 us (1 us later).
vdh VDDH 0 pwl(0 0 0.1u 0 0.6u {vdd})
vdl VDDL 0 pwl(0 0 1.1u 0 1.6u {vddl})
vdrn VDRN 0 {vdd}

* Bench currents: IBIAS 10 uA into the pin, ITREF 10 uA out of it, ramped with VDDH; ideal sources
* with 100 Mohm of output resistance (a bare current source leaves the node undefined at 0 A).
ibias VDDH IBIAS pwl(0 0 0.1u 0 0.6u 10u)
ribias VDDH IBIAS 100meg
itref ITREF 0 pwl(0 0 0.1u 0 0.6u 10u)
ritref ITREF 0 100meg

* VDDL-level inputs, each through 500 ohm with 1 ns (clock, reset, test enable) or 0.3 ns (PWM)
* edges. RST_N rises at 2 us, TCLK runs at 8 MHz from 2.05 us to the end, TEST_EN is high
* 2.1-10.15 us, PWM runs at 10 MHz from 10.3 us (rises at 10.3, 10.4, ... 10.8 us; the run ends at
* 10.82 us, the last rise's gates at full swing, before its fall). SHAPE is high from 10.675 to 10.775
* us, around the period that rises at 10.7 us (at CODE 3, shaped; CODE 1 from 10.725 us): the shaped
* period shares the CODE change's period, which costs no PWM period of its own.
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vddl})
rrst rst_s RST_N 500
vtclk tclk_s 0 pulse(0 {vddl} 2.05u 1n 1n 61.5n 125n)
rtclk tclk_s TCLK 500
vten ten_s 0 pwl(0 0 2.1u 0 2.101u {vddl} 10.15u {vddl} 10.151u 0)
rten ten_s TEST_EN 500
vpwm pwm_s 0 pulse(0 {vddl} 10.3u 0.3n 0.3n 49.7n 100n)
rpwm pwm_s PWM 500
* CODE (changed 25 ns after a PWM fall): 0 until 10.375 us, 1, 2 from 10.475, 3 from 10.575, then 1
* at 10.725 us while PWM is high (10.7-10.75 us).
vc0 c0_s 0 pwl(0 0 10.375u 0 10.376u {vddl} 10.475u {vddl} 10.476u 0 10.575u 0 10.576u {vddl})
rc0 c0_s CODE0 500
vc1 c1_s 0 pwl(0 0 10.475u 0 10.476u {vddl} 10.725u {vddl} 10.726u 0)
vsh sh_s 0 pwl(0 0 10.675u 0 10.676u {vddl} 10.775u {vddl} 10.776u 0)
rsh sh_s SHAPE 500
rc1 c1_s CODE1 500

* Pins: 20 fF each of pad, ESD and wiring.
cpin_rst_n RST_N 0 20f
cpin_tclk TCLK 0 20f
cpin_test_en TEST_EN 0 20f
cpin_pwm PWM 0 20f
cpin_code0 CODE0 0 20f
cpin_code1 CODE1 0 20f
cpin_shape SHAPE 0 20f
cpin_ibias IBIAS 0 20f
cpin_itref ITREF 0 20f
xdut PWM CODE0 CODE1 TEST_EN TCLK RST_N IBIAS ITREF G0 G1 G2 G3
+ MASK0 MASK1 MASK2 MASK3 DONE SHAPE DRN VDDH VDDL 0 orislicedrive
* Outputs read by an on-die controller: 10 fF each.
cm0 MASK0 0 10f
cm1 MASK1 0 10f
cm2 MASK2 0 10f
cm3 MASK3 0 10f
cdn DONE 0 10f

* The bench load: four 1 mm segments, a shared drain through 500 ohm to VDRN; the leaks.
xload G0 G1 G2 G3 DRN VDRN 0 bench_load
rleak1 G1 0 {vdd/2/20u}
rleak2 G2 0 {vdd/2/5u}

.control
set num_threads=1
save v(G0) v(G1) v(G2) v(G3) v(VDDH) v(VDDL) v(DONE) v(MASK0) v(MASK1) v(MASK2) v(MASK3) v(TEST_EN)
save v(xdut.xc.tst_h0) v(xdut.xc.tst_h1) v(xdut.xc.tst_h2) v(xdut.xc.tst_h3) v(xdut.xc.cclk_h)
save v(xdut.xc.xfl.vref)
save v(xdut.xc.xs0.gp) v(xdut.xc.xs1.gp) v(xdut.xc.xs2.gp) v(xdut.xc.xs3.gp)
save v(xdut.xc.xs0.gb) v(xdut.xc.xs1.gb) v(xdut.xc.xs2.gb) v(xdut.xc.xs3.gb)
save v(xdut.xc.xs0.gn) v(xdut.xc.xs1.gn) v(xdut.xc.xs2.gn) v(xdut.xc.xs3.gn)
* reltol 1e-4 for the transistor sequencer: looser settings stopped at TCLK edges or ended with a
* flop flipped (doc/failures.md). KLU: Sparse had not finished slow_cold in 90 min.
option reltol=1e-4 klu
* Breakpoints at the half microseconds and at 5 us, with which the run ends at every corner: where a
* first Newton failure falls (fatal in ngspice 45 with the PSP model) moves with the time grid
* (doc/failures.md).
stop when time = 0.5u
stop when time = 1.5u
stop when time = 2.5u
stop when time = 3.5u
stop when time = 4.5u
stop when time = 5.0u
stop when time = 5.5u
stop when time = 6.5u
stop when time = 7.5u
stop when time = 8.5u
stop when time = 9.5u
stop when time = 10.5u
tran 0.1n 10.82u 0 2n
repeat 12
  resume
end
rusage time
* Every figure only from a transient that reached its end (a partial waveform gives none).
let tend = time[length(time)-1]
if tend < 10.81u
  echo "chip: the transient stopped at $&tend s; no figure"
else

let vh = vdd_c
let vl = vddl_c
let errors = 0

* DONE 64 TCLK cycles after TEST_EN rose (2.1 us + 8 us), and the mask then.
meas tran m_done find v(DONE) at=10.1u
if m_done < vl/2
  let errors = errors + 1
  echo "chip: DONE low at 10.1 us"
end
compose mask_exp values 0 1 0 0
let k = 0
foreach s 0 1 2 3
  meas tran m_mask find v(MASK$s) at=10.25u
  let bit = m_mask gt vl/2
  if bit ne mask_exp[$&k]
    let errors = errors + 1
    echo "chip: MASK$s wrong"
  end
  let k = k + 1
end

* Power-up and reset: no gate above 0.3 V before TEST_EN rises.
foreach s 0 1 2 3
  meas tran m_pu max v(G$s) from=0 to=2.1u
  if m_pu > 0.3
    let errors = errors + 1
    echo "chip: G$s above 0.3 V during power-up"
  end
end

* During the test: gate above 0.3 V while its test switch is off.
foreach s 0 1 2 3
  let ind = (v(G$s) gt 0.3) * (v(xdut.xc.tst_h$s) lt vh/2)
  meas tran m_stray integ ind from=2.1u to=10.15u
  if m_stray > 10n
    let errors = errors + 1
    echo "chip: G$s above 0.3 V outside its test"
  end
end

* Forced voltage in the last SENSE cycle: CCLK rise k is segment k's compare (no bit set before).
let k = 1
let half = vh/2
foreach s 0 1 2 3
  meas tran m_cclk when v(xdut.xc.cclk_h)=$&half rise=$&k
  let tfind = m_cclk - 50n
  meas tran m_force find v(G$s) at=$&tfind
  meas tran m_vref find v(xdut.xc.xfl.vref) at=$&tfind
  let dforce = m_force - m_vref
  let dforce_mv = dforce*1000
  echo "forced_mv_g$s = $&dforce_mv"
  if abs(dforce) > 0.05
    let errors = errors + 1
    echo "chip: G$s not within 50 mV of VREF in SENSE"
  end
  let k = k + 1
end

* Drive: a window of one PWM period at each code; one over the shaped rise at code 3 and the CODE
* change while high (to the fall); one from that fall to the end (a low phase, then the next rise).
* Expected enables with MASK 0010: code 0 {0}, 1 {0,2}, 2 {0,2,3}, 3 {0,2,3}, 3 shaped {0,2,3} (G3
* rises, then falls at the change), then code 1 {0,2}.
compose wstart values 10.28u 10.38u 10.48u 10.58u 10.68u 10.75u
compose wstop  values 10.38u 10.48u 10.58u 10.68u 10.75u 10.82u
compose en_all values 1 0 0 0  1 0 1 0  1 0 1 1  1 0 1 1  1 0 1 1  1 0 1 0
let w = 0
foreach win 0 1 2 3 4 5
  let t0 = wstart[$&w]
  let t1 = wstop[$&w]
  let k = 0
  foreach s 0 1 2 3
    meas tran m_gmax max v(G$s) from=$&t0 to=$&t1
    meas tran m_gmin min v(G$s) from=$&t0 to=$&t1
    let idx = w*4 + k
    let want = en_all[$&idx]
    if want > 0.5
      if (m_gmax < 0.9*vh) | (m_gmin > 0.1*vh)
        let errors = errors + 1
        echo "chip: window $win G$s does not swing"
      end
    else
      if m_gmax > 0.3
        let errors = errors + 1
        echo "chip: window $win G$s above 0.3 V while disabled"
      end
    end
    let k = k + 1
  end
  let w = w + 1
end

* Cross-conduction: both output devices of a slice on at any time in the run (the pull-up as either
* part).
foreach s 0 1 2 3
  let puon = ((v(VDDH) - v(xdut.xc.xs{$s}.gp) gt 0.3) + (v(VDDH) - v(xdut.xc.xs{$s}.gb) gt 0.3)) gt 0
  let both = puon * (v(xdut.xc.xs{$s}.gn) gt 0.3)
  meas tran m_both integ both from=0 to=10.82u
  let both_ns = m_both*1e9
  echo "overlap_ns_s$s = $&both_ns"
  if m_both > 0
    let errors = errors + 1
    echo "chip: slice $s cross-conducts"
  end
end

echo "errors = $&errors"
end
.endc
.end
