* mpd: the plateau detector alone, its supply current in each held state and its time-out (mpd.*)
*
* One mpd as in osd_core: VBN from the bias cell's diode (IBIAS 10 uA into the pin, ramped with VDDH,
* 100 Mohm, 20 fF; FEN low), ARM from the slice's weak-chain stage (an hv inverter as in the slice,
* driven at VDDH level by a bench source through 500 ohm), PDON its complement as the dead-time
* generator gives it (an inverter on the same bench signal), SHAPE at VDDH level from its level shifter
* (ls_up from a VDDL source), DSNS from a bench source standing for the switch node (held at VDDH, so
* the drain's fall never comes and BST can only come from the time-out), BST loaded by the slice's
* NAND2 input (a 16u/0.6u hv NMOS and a 4u/0.5u hv PMOS, ~30 fF). The mpd's VDDH current is read
* through the 0 V source vmeas. States, each held 0.3 us, the current averaged over its last 0.1 us:
*   A  SHAPE 0, ARM 0     B  SHAPE 0, ARM 1     C  SHAPE 1, ARM 0     D  SHAPE 1, ARM 1 (after BST)
* Printed:
*   idle_off_ua   the larger of A and B (SHAPE low: the mode off)
*   idle_on_ua    the larger of C and D (SHAPE high, the pull-up off or held on)
*   timeout_ns    ARM's rise (VDDH/2) to BST's rise (VDDH/2) in state D's start (no drain fall: the
*                 time-out alone)
* A figure is printed only when its measure succeeded and the transient reached its end.
.include ../../build/xschem/ls_up.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/mpd.spice

.csparam vdd_c={vdd}
vdh VDDH 0 pwl(0 0 20n 0 0.2u {vdd})
vdl VDDL 0 pwl(0 0 20n 0 0.2u {vddl})
ibias VDDH IBIAS pwl(0 0 20n 0 0.2u 10u)
ribias VDDH IBIAS 100meg
cpin_ibias IBIAS 0 20f
xbias IBIAS 0 VBN ITAIL IB2 IB2R VDDH 0 bias

* SHAPE: low until 0.9 us, then high (VDDL level, 500 ohm, 0.3 ns, 20 fF pin), through its level shifter
vsh sh_s 0 pwl(0 0 0.9u 0 0.9003u {vddl})
rsh sh_s SHAPE 500
csh SHAPE 0 20f
xls SHAPE SHAPE_H SHAPEB_H 0 VDDL VDDH 0 ls_up
* ARM: high 0.6-0.9 us (state B) and from 1.5 us (state D); an inverter as the slice's weak-chain stage
varm arm_s 0 pwl(0 {vdd} 0.6u {vdd} 0.6003u 0 0.9u 0 0.9003u {vdd} 1.5u {vdd} 1.5003u 0)
rarm arm_s ARMB 500
carmb ARMB 0 5f
xap ARM ARMB VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xan ARM ARMB 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
carm ARM 0 4f
xqp PDON ARM VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xqn PDON ARM 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
cpdon PDON 0 50f
* the switch node, held high (no fall)
vds DSNS 0 {vdd}
* the mpd, its VDDH through the ammeter
vmeas VDDH VDDHM 0
xdut ARM SHAPE_H PDON DSNS VBN BST VDDHM 0 mpd
* BST's load: the slice's NAND2 input
xbp bl BST VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xbn bl BST 0 0 sg13_hv_nmos w=16u l=0.6u ng=2 m=1
cbl bl 0 5f

.control
set num_threads=1
save v(ARM) v(BST) i(vmeas) v(SHAPE_H)
tran 0.05n 1.8u 0 2n
rusage time
let tend = time[length(time)-1]
if tend < 1.799u
  echo "mpd: the transient stopped at $&tend s; no figure"
else
  let vh = vdd_c
  let half = vh/2
  let ia = -1
  let ib = -1
  let ic = -1
  let id = -1
  let idd = -i(vmeas)
  meas tran ia avg idd from=0.5u to=0.6u
  meas tran ib avg idd from=0.8u to=0.9u
  meas tran ic avg idd from=1.4u to=1.5u
  meas tran id avg idd from=1.7u to=1.8u
  let t_arm = -1
  let t_bst = -1
  meas tran t_arm when v(ARM)=$&half td=1.49u rise=1
  meas tran t_bst when v(BST)=$&half td=1.49u rise=1
  if (ia > -1) & (ib > -1)
    let off = 1e6*max(abs(ia), abs(ib))
    echo "idle_off_ua = $&off"
  else
    echo "mpd: a measure of states A, B failed; no figure"
  end
  if (ic > -1) & (id > -1)
    let on = 1e6*max(abs(ic), abs(id))
    echo "idle_on_ua = $&on"
  else
    echo "mpd: a measure of states C, D failed; no figure"
  end
  if (t_arm > 0) & (t_bst > t_arm)
    let tout = (t_bst - t_arm)*1e9
    echo "timeout_ns = $&tout"
  else
    echo "mpd: ARM or BST did not rise in state D; no figure"
  end
end
.endc
.end
