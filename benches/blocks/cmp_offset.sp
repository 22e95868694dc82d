* cmp offset under mismatch: the input at which the decision flips, from a slow ramp (figure cmp_offset.*)
*
* Runs with the kit's mismatch libraries (mos_<corner>_mismatch) and one seed a run; the spread over the
* samples is the comparator's offset (architecture: |mean| + 3 sigma <= 15 mV). Same surroundings as
* benches/blocks/cmp.sp: REF at vdd - 0.4 V and SNS from bench sources behind 20 kohm rppd and 9.6 pF
* cap_cmim to VDDH, CCLK from a standard cell through ls_up, CMPL into a standard-cell input. CCLK runs at
* 4 MHz, high for 125 ns (one TCLK cycle at 8 MHz), from 1.5 us; SNS sits 20 mV below REF for the first
* two decisions (CMPL must then be 1), then ramps to REF + 20 mV over 2-12.5 us, about 1 mV a decision, so
* CMPL falls at the first clock where SNS - REF is past the offset.
*   vos_mv  V(SNS) - V(REF), in mV, 1 ns before the rise of CCLK_H whose decision first cleared CMPL
*           (resolution one ramp step, about 1 mV)
* Printed only when the transient reached its end, CMPL was 1 at 20 mV and fell within 125 ns of a clock.
.include ../../build/xschem/cmp.spice
.include ../../build/xschem/ls_dn.spice
.include ../../build/xschem/ls_up.spice
.include sg13g2_stdcell.spice
.option method=gear

.csparam vdd_c={vdd}
.csparam vddl_c={vddl}
vdh VDDH 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdl VDDL 0 pwl(0 0 0.1u 0 1.1u {vddl})

vck ck_s 0 pulse(0 {vddl} 1.5u 0.3n 0.3n 124.7n 250n)
xbck CCLK ck_s VDDL 0 sg13g2_buf_2
xlc CCLK CCLK_H CCLKB_H 0 VDDL VDDH 0 ls_up

vref refs 0 pwl(0 0 0.1u 0 1.1u {vdd-0.4})
xrr refs REF 0 rppd w=2u l=154u m=1 b=0
xcr REF VDDH cap_cmim w=40u l=40u m=4
cwref REF 0 20f
vsns snss 0 pwl(0 0 0.1u 0 1.1u {vdd-0.4-0.020} 2u {vdd-0.4-0.020} 12.5u {vdd-0.4+0.020})
xrs snss SNS 0 rppd w=2u l=154u m=1 b=0
xcs SNS VDDH cap_cmim w=40u l=40u m=4
cwsns SNS 0 20f

xdut REF SNS CCLK_H COUT VDDH 0 cmp
xdn COUT CMPL VDDL 0 ls_dn
xload CMPB CMPL VDDL 0 sg13g2_buf_1
ccmp CMPL 0 10f

.control
set num_threads=1
save v(CMPL) v(CCLK_H) v(SNS) v(REF)
tran 0.02n 12.7u 0 2n
let tstop = 12.7e-6
let tend = time[length(time)-1]
let vh = vdd_c
let vl = vddl_c
let mh = vh/2
let ml = vl/2
if tend > 0.999*tstop
  let m_v0 = -1
  meas tran m_v0 find v(CMPL) at=1.99u
  let m_tf = -1
  meas tran m_tf when v(CMPL)=$&ml td=2u fall=1
  if m_tf > 0
    if m_v0 > 0.9*vl
* the clock whose decision cleared CMPL: clocks rise every 250 ns from 1.5 us, decisions reach CMPL
* within 80 ns, so it is the last rise before the fall
      let k = floor((m_tf - 1.5e-6)/250e-9)
      let tck = 1.5e-6 + k*250e-9
      let tpre = tck - 1e-9
      let dt = (m_tf - tck)*1e9
      let dvm = 1000*(v(SNS) - v(REF))
      let m_dv = -1000
      meas tran m_dv find dvm at=$&tpre
      echo "info: CMPL fell at $&m_tf s, $&dt ns after the clock at $&tck s"
      if dt < 125
        if m_dv > -1000
          echo "vos_mv = $&m_dv"
        end
      end
    end
  end
end
.endc
.end
