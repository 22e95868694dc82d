* rsense_match: RS against RR, the error it adds to the leak threshold (figure rsense_match.err_ua)
*
* The threshold compares I_leak + I_B2 through RS (SNS) with I_TREF + I_B2' through RR (REF): any
* difference between RS and RR, and between what leaks into SNS and into REF, moves it. Here both
* nodes carry the same 20 uA (the 10 uA threshold plus I_B2), drawn by ideal sources out of SNS and
* out of REF, with BYP = 0: the bypass switch MPB is off and leaks into SNS as its dummy MPBD leaks
* into REF (at the slow corner's 125 C too). The caps carry no current at the operating point.
*   err_ua  |V(SNS) - V(REF)| / RR in uA, RR taken as (V(VDDH) - V(REF)) / 20 uA (what RR shows
*           the threshold, its leak included): the threshold's error from RS against RR
* Printed only when the operating point solved and both drops are within 0.2-1.0 V (20 kohm at 20 uA,
* rppd's corners); without mismatch the drawn RS and RR are the same segments, and the figure is the
* solver's residue (as_printed). The mismatch samples (kit's rppd and MOS mismatch models) give its spread.
.include ../../build/xschem/rsense.spice

.csparam vdd_c={vdd}
vdh VDDH 0 {vdd}
vbyp BYP 0 0
isns SNS 0 20u
iref REF 0 20u
xdut SNS REF BYP VDDH 0 rsense

.control
set num_threads=1
op
let vh = vdd_c
let ds = v(VDDH) - v(SNS)
let dr = v(VDDH) - v(REF)
let rr = dr/20e-6
let err = 1e6*abs(v(SNS) - v(REF))/rr
let rs_k = ds/20e-6/1000
let rr_k = rr/1000
echo "info: VDDH $&vh V, RS $&rs_k kohm, RR $&rr_k kohm (drops over 20 uA)"
if ds > 0.2
  if ds < 1.0
    if dr > 0.2
      if dr < 1.0
        echo "err_ua = $&err"
      end
    end
  end
end
.endc
.end
