* floop: the drain-force loop and sense path of the gate-leakage self-test.
* bias -> fa (INN tied to FB, VREF = VDDH/2) -> pass device drain FB; pass source SNS over rsense's RS;
* REF (the ITREF pin) over the replica RR; cmp decides V(REF) > V(SNS) at CCLK_H's rise (a leak);
* ls_dn brings the decision to VDDL as CMPL. The deck includes this file and the leaf cells.
* While FEN_H = 0, fa holds FB at 0 V (its idle level) and fa, the VREF divider, I_B2 and I_B2' draw
* nothing; each test starts from FB at 0 V and fa's first stage slews it to VREF within WARM.
.subckt floop FB ITREF IBIAS FEN_H BYP_H CCLK_H CMPL VBN VDDH VDDL VSS
* bias: the tail into fa, I_B2 sunk from FB, its replica I_B2' sunk from REF (= ITREF)
xbias IBIAS FEN_H VBN ITAIL FB ITREF VDDH VSS bias
* fa: the inverting input is wired to FB here (kept a port so the loop bench can break it)
xfa FB FB SNS VREF ITAIL FEN_H VDDH VSS fa
xrs SNS ITREF BYP_H VDDH VSS rsense
* comparator: INP = REF, INN = SNS; OUT = 1 flags a leak (V(SNS) < V(REF))
xcmp ITREF SNS CCLK_H COUT VDDH VSS cmp
xls COUT CMPL VDDL VSS ls_dn
* Estimated wire loads (routing to the slices' test switches, and to the comparator), not devices:
* FB runs to four slices (about 400 um of metal at ~0.1 fF/um);
cwfb FB VSS 40f
* SNS and REF run from rsense to the pass device, the comparator and the pin (about 200 um each).
cwsns SNS VSS 20f
cwref ITREF VSS 20f
.ends floop
