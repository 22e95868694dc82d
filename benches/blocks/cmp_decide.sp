* cmp decisions at +/-3 mV, clocked as the sequencer clocks it (figure cmp_decide.errors)
*
* The drawn block's own row: the comparator decides right at 3 mV on either side of REF, at the
* architecture's decision level (REF = VDDH - 0.4 V, where SNS sits at the 10 uA threshold) and at the
* top of SNS's range (both inputs near VDDH - 0.2 V). As in floop: INP = REF, INN = SNS, OUT = 1 flags
* a leak (V(SNS) < V(REF)). Surroundings as benches/blocks/cmp.sp: CCLK from a standard cell
* (sg13g2_buf_2, as the sequencer's output cells) through its level shifter ls_up; OUT through ls_dn
* as CMPL into a standard-cell input (sg13g2_buf_1) and 10 fF of wiring; REF and SNS are bench sources
* behind rsense's impedance (20 kohm rppd, 3.1 pF cap_cmim to VDDH as rsense draws CS and CR (2 x 32 x
* 32 um), 20 fF of wiring), so the comparator's kickback lands where it does in the circuit.
* Five decisions, CCLK high for 125 ns (one TCLK cycle at 8 MHz), each read 240 ns after the clock's
* rise (the sequencer's write cycle); each input step comes 1.25 us (some twenty time constants of the
* sense node) before its clock, right after the previous read:
*   clock 2.0 us  REF = vdd - 0.4 V, SNS = REF + 3 mV   CMPL must be 0
*   clock 3.5 us  SNS = REF - 3 mV                      CMPL must be 1
*   clock 5.0 us  SNS = REF + 3 mV                      CMPL must be 0
*   clock 6.5 us  REF = vdd - 0.2 V, SNS = REF - 3 mV   CMPL must be 1
*   clock 8.0 us  SNS = REF + 3 mV                      CMPL must be 0
* V(SNS) - V(REF) 10 ns before each clock is printed as info.
* A decision is right when CMPL is within 10% of VDDL of the expected level at the read.
*   errors   the number of wrong decisions (0 to 5)
* Printed only when the transient reached its end and every read succeeded.
* Maximum time step 1 ns (about 9 s a corner on the extracted block); the same deck at 0.2 ns gave the
* same five decisions at typ and fast, and at +/-1 mV and +/-0.5 mV the extracted block still decided
* all five right at the four corners (runs while drawing the layout, not part of the row).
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
+ 3.5u 0 3.5003u {vddl} 3.625u {vddl} 3.6253u 0
+ 5u 0 5.0003u {vddl} 5.125u {vddl} 5.1253u 0
+ 6.5u 0 6.5003u {vddl} 6.625u {vddl} 6.6253u 0
+ 8u 0 8.0003u {vddl} 8.125u {vddl} 8.1253u 0)
xbck CCLK ck_s VDDL 0 sg13g2_buf_2
xlc CCLK CCLK_H CCLKB_H 0 VDDL VDDH 0 ls_up

* REF and SNS: sources behind 20 kohm rppd with 3.1 pF to VDDH (rsense's RR/RS and decoupling)
vref refs 0 pwl(0 0 0.1u 0 1.1u {vdd-0.4} 5.25u {vdd-0.4} 5.2503u {vdd-0.2})
xrr refs REF 0 rppd w=2u l=154u m=1 b=0
xcr REF VDDH cap_cmim w=32u l=32u m=2
cwref REF 0 20f
vsns snss 0 pwl(0 0 0.1u 0 1.1u {vdd-0.4+0.003} 2.25u {vdd-0.4+0.003} 2.2503u {vdd-0.4-0.003}
+ 3.75u {vdd-0.4-0.003} 3.7503u {vdd-0.4+0.003} 5.25u {vdd-0.4+0.003} 5.2503u {vdd-0.2-0.003}
+ 6.75u {vdd-0.2-0.003} 6.7503u {vdd-0.2+0.003})
xrs snss SNS 0 rppd w=2u l=154u m=1 b=0
xcs SNS VDDH cap_cmim w=32u l=32u m=2
cwsns SNS 0 20f

xdut REF SNS CCLK_H COUT VDDH 0 cmp
xdn COUT CMPL VDDL 0 ls_dn
xload CMPB CMPL VDDL 0 sg13g2_buf_1
ccmp CMPL 0 10f

.control
set num_threads=1
save v(CMPL) v(SNS) v(REF)
tran 0.02n 8.3u 0 1n
let tstop = 8.3e-6
let tend = time[length(time)-1]
let vl = vddl_c
echo "info: transient to $&tend s"
if tend > 0.999*tstop
  let m_d1 = -1
  let m_d2 = -1
  let m_d3 = -1
  let m_d4 = -1
  let m_d5 = -1
  meas tran m_d1 find v(CMPL) at=2.24u
  meas tran m_d2 find v(CMPL) at=3.74u
  meas tran m_d3 find v(CMPL) at=5.24u
  meas tran m_d4 find v(CMPL) at=6.74u
  meas tran m_d5 find v(CMPL) at=8.24u
  let dvm = 1000*(v(SNS) - v(REF))
  let m_v1 = -1000
  let m_v2 = -1000
  let m_v3 = -1000
  let m_v4 = -1000
  let m_v5 = -1000
  meas tran m_v1 find dvm at=1.99u
  meas tran m_v2 find dvm at=3.49u
  meas tran m_v3 find dvm at=4.99u
  meas tran m_v4 find dvm at=6.49u
  meas tran m_v5 find dvm at=7.99u
  echo "info: V(SNS) - V(REF) before the clocks: $&m_v1 $&m_v2 $&m_v3 $&m_v4 $&m_v5 mV"
  echo "info: CMPL at the reads: $&m_d1 $&m_d2 $&m_d3 $&m_d4 $&m_d5 V"
  let read = 0
  if m_d1 > -0.5
    if m_d2 > -0.5
      if m_d3 > -0.5
        if m_d4 > -0.5
          if m_d5 > -0.5
            let read = 1
          end
        end
      end
    end
  end
  if read > 0
    let lo = 0.1*vl
    let hi = 0.9*vl
    let errors = 0
    if m_d1 > lo
      let errors = errors + 1
    end
    if m_d2 < hi
      let errors = errors + 1
    end
    if m_d3 > lo
      let errors = errors + 1
    end
    if m_d4 < hi
      let errors = errors + 1
    end
    if m_d5 > lo
      let errors = errors + 1
    end
    echo "errors = $&errors"
  end
end
.endc
.end
