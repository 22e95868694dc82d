* model zg: a segment's gate resistance (the model's series R between the driver and the gate charge)
*
* One segment of the bench load, its gate biased at VDDH/2 (on, its drain low), the others off; the
* real part of the gate's input impedance at 100 MHz, where the reactance of its some 3 pF is about
* 500 ohm. The kit's hv NMOS model carries a gate resistance of its own (some 36 ohm at typical for
* one 1 mm segment), which slows the gate's last part of an edge: the model takes it from here.
* Printed: rg (ohm). benches/model.py supplies the models, the cells and the levels above them.

vdrn VDRN 0 {vdd}
vg GB 0 dc {vdd/2} ac 1
vz GB G0 0
xload G0 0 0 0 DRN VDRN 0 bench_load

.control
set num_threads=1
ac lin 1 100meg 100meg
let zr = real(1/i(vz))
let rg = zr
if rg > 0
  echo "rg = $&rg"
else
  echo "model zg: no positive gate resistance ($&rg)"
end
.endc
.end
