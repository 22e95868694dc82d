* model sense: the sense path's trip current at DC (the model's leak threshold)
*
* The force loop and sense path (floop: bias, fa, rsense, cmp, ls_dn) in TEST at DC: FEN_H high,
* BYP_H and CCLK_H low, IBIAS 10 uA in, ITREF 10 uA out. A leak current drawn from the force bus FB,
* which the loop holds at VREF, is swept from 0 to 20 uA; the trip is the leak at which V(SNS) falls
* to V(REF), where the comparator turns (its offset, kickback and the sequencer's timing are the
* threshold bench's, not this one's). Printed: ith_ua.
* benches/model.py supplies the models, the cells and the levels above them.

vdh VDDH 0 {vdd}
vdl VDDL 0 {vddl}
vfen FEN_H 0 {vdd}
vlo LO 0 0
ibias VDDH IBIAS 10u
itref ITREF 0 10u
ileak FB 0 0
xfl FB ITREF IBIAS FEN_H LO LO CMPL VBN VDDH VDDL 0 floop
ccmp CMPL 0 10f

.control
set num_threads=1
dc ileak 0 20u 0.1u
let margin = v(ITREF) - v(xfl.sns)
let m_trip = -1
meas dc m_trip when margin=0 cross=1
if m_trip > 0
  let ith = m_trip*1e6
  echo "ith_ua = $&ith"
else
  echo "model sense: V(SNS) never crossed V(REF) between 0 and 20 uA"
end
.endc
.end
