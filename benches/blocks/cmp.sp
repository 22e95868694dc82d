* cmp + ls_dn: decisions at +/-1 mV around REF near VDDH - 0.4 V, and with SNS at 0 V (figures cmp.*)
*
* As in floop: INP = REF, INN = SNS, OUT = 1 flags a leak (V(SNS) < V(REF)); ls_dn brings it to VDDL
* as CMPL, which drives a standard-cell input (sg13g2_buf_1) and 10 fF of wiring, as the sequencer's
* input. CCLK comes from a standard cell (sg13g2_buf_2, as the sequencer's output cells) through its
* level shifter. REF and SNS are bench sources behind the sense nodes' impedance as rsense has it now:
* 20 kohm rppd from the source, 3.1 pF cap_cmim to VDDH as rsense draws CS and CR (2 x 32 x 32 um),
* plus 20 fF of wiring. REF sits at vdd - 0.4 V.
* Four decisions, CCLK high for 125 ns (one TCLK cycle at 8 MHz) from 2, 3, 4 and 5.5 us, each read
* 240 ns after the clock's rise (the sequencer's write cycle): SNS = REF + 1 mV, REF - 1 mV, REF + 1 mV,
* then SNS stepped to 0 V at 4.25 us (1.25 us, some twenty time constants, before the last clock).
* The whole transient runs twice, with a maximum time step of 2 ns and of 0.2 ns: a decision that
* changes with the time step shows as a figure off its target in one of the two runs. Per run:
*   out_p1mv   V(CMPL)/VDDL, SNS 1 mV above REF (no flag: <= 0.1), printed for decisions 1 and 3
*   out_m1mv   V(CMPL)/VDDL, SNS 1 mV below REF (flag: >= 0.9)
*   out_sns0   V(CMPL)/VDDL, SNS near 0 V, a dead gate short (flag: >= 0.9)
*   dec_ns     CCLK_H rising through VDDH/2 to CMPL rising through VDDL/2 at the 1 mV flag decision
*   dec0_ns    the same at the SNS = 0 V decision (CMPL falls at clock 3, so it rises again here)
* A figure is printed only when its measure succeeded and that transient reached its end.
.include ../../build/xschem/cmp.spice
.include ../../build/xschem/ls_dn.spice
.include ../../build/xschem/ls_up.spice
.include sg13g2_stdcell.spice
.option method=gear

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 1.1u {vddl})

* the compare clock: a VDDL standard cell, then the level shifter as in osd_core
vck ck_s 0 pwl(0 0 2u 0 2.0003u {vddl} 2.125u {vddl} 2.1253u 0
+ 3u 0 3.0003u {vddl} 3.125u {vddl} 3.1253u 0
+ 4u 0 4.0003u {vddl} 4.125u {vddl} 4.1253u 0
+ 5.5u 0 5.5003u {vddl} 5.625u {vddl} 5.6253u 0)
xbck CCLK ck_s VDDL 0 sg13g2_buf_2
xlc CCLK CCLK_H CCLKB_H 0 VDDL VDDH 0 ls_up

* REF and SNS: sources behind 20 kohm rppd with 3.1 pF to VDDH (rsense's RR/RS and decoupling)
vref refs 0 pwl(0 0 0.1u 0 1.1u {vdd-0.4})
xrr refs REF 0 rppd w=2u l=154u m=1 b=0
xcr REF VDDH cap_cmim w=32u l=32u m=2
cwref REF 0 20f
vsns snss 0 pwl(0 0 0.1u 0 1.1u {vdd-0.4+0.001} 2.25u {vdd-0.4+0.001} 2.2503u {vdd-0.4-0.001}
+ 3.25u {vdd-0.4-0.001} 3.2503u {vdd-0.4+0.001} 4.25u {vdd-0.4+0.001} 4.2503u 0)
xrs snss SNS 0 rppd w=2u l=154u m=1 b=0
xcs SNS VDDH cap_cmim w=32u l=32u m=2
cwsns SNS 0 20f

xdut REF SNS CCLK_H COUT VDDH 0 cmp
xdn COUT CMPL VDDL 0 ls_dn
xload CMPB CMPL VDDL 0 sg13g2_buf_1
ccmp CMPL 0 10f

.control
set num_threads=1
save v(CMPL) v(CCLK_H) v(SNS) v(REF)
foreach maxstep 2n 0.2n
  tran 0.02n 5.8u 0 $maxstep
  let tstop = 5.8e-6
  let vh = vdd_c
  let vl = vddl_c
  let mh = vh/2
  let ml = vl/2
  let tend = time[length(time)-1]
  echo "info: maximum step $maxstep, transient to $&tend s"
  if tend > 0.999*tstop
    let m_d1 = -1
    let m_d2 = -1
    let m_d3 = -1
    let m_d4 = -1
    meas tran m_d1 find v(CMPL) at=2.24u
    meas tran m_d2 find v(CMPL) at=3.24u
    meas tran m_d3 find v(CMPL) at=4.24u
    meas tran m_d4 find v(CMPL) at=5.74u
    if m_d1 > -1
      let f = m_d1/vl
      echo "out_p1mv = $&f"
    end
    if m_d2 > -1
      let f = m_d2/vl
      echo "out_m1mv = $&f"
    end
    if m_d3 > -1
      let f = m_d3/vl
      echo "out_p1mv = $&f"
    end
    if m_d4 > -1
      let f = m_d4/vl
      echo "out_sns0 = $&f"
    end
    let m_ck = -1
    let m_out = -1
    meas tran m_ck when v(CCLK_H)=$&mh td=2.9u rise=1
    meas tran m_out when v(CMPL)=$&ml td=2.9u rise=1
    if m_ck > 0
      if m_out > m_ck
        let dly = (m_out - m_ck)*1e9
        echo "dec_ns = $&dly"
      end
    end
    let m_ck0 = -1
    let m_out0 = -1
    meas tran m_ck0 when v(CCLK_H)=$&mh td=5.4u rise=1
    meas tran m_out0 when v(CMPL)=$&ml td=5.4u rise=1
    if m_ck0 > 0
      if m_out0 > m_ck0
        let dly0 = (m_out0 - m_ck0)*1e9
        echo "dec0_ns = $&dly0"
      end
    end
    let m_ref = -1
    let m_sns = -1
    meas tran m_ref find v(REF) at=2.99u
    meas tran m_sns find v(SNS) at=5.49u
    let dvm = 1000*(v(SNS) - v(REF))
    let m_dv1 = -1000
    let m_dv2 = -1000
    meas tran m_dv1 find dvm at=1.99u
    meas tran m_dv2 find dvm at=2.99u
    echo "info: V(REF) $&m_ref V at 2.99 us; V(SNS) - V(REF) $&m_dv1 mV and $&m_dv2 mV before clocks 1 and 2; V(SNS) $&m_sns V before clock 4"
  end
  destroy all
end
.endc
.end
