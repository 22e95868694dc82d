* model qg: gate charge of n segments switching together (the model's gate-charge curves)
*
* The bench load (four segments on one drain, pulled up to VDRN through 500 ohm) and four slices.
* The first n slices are in DRIVE with both output devices off (PUON low; PDON high until 1.1 ns, so
* that each gate starts at 0 V), the others OFF, holding their gates low as in the IP. From 2.5 ns
* (1.4 ns after PDON fell: at 0.4 ns the pull-down was still on at typical), each of the n gates
* takes a constant current i0 until it reaches VDDH (a gate-charge test: some 10 pC, 0.7 ns), holds,
* and from 4.2 ns gives i0 back until it reaches 0 V; the current falls smoothly to zero within some
* 10 mV of the rail. Written to qg.txt (wrdata, every time point, at
* most 10 ps apart): time, V(G0) (g0) and the current into G0 (iq). benches/model.py supplies
* .param n, the models, the cells and the levels above them.

* i0: about the pull-up's current at mid-swing (some 15 mA at typical), so that the drain moves on the
* plateau at about the rate it does in the drive; the curve is read behind the gate resistance, which
* takes out most of what the rate changes.
.param i0=15m
.param i1={n >= 2 ? i0 : 0} i2={n >= 3 ? i0 : 0} i3={n >= 4 ? i0 : 0}
.param en1={n >= 2 ? vdd : 0} en2={n >= 3 ? vdd : 0} en3={n >= 4 ? vdd : 0}
* VDDH and the slices' inputs ramp up over 0.5 ns from 0 V (an operating point with them at full
* failed at fast); the drain supply is on from the start.
vdh VDDH 0 pwl(0 0 0.5n {vdd})
vdrn VDRN 0 {vdd}
vlo LO 0 0
vpd PDN 0 pwl(0 0 0.5n {vdd} 1.1n {vdd} 1.2n 0)
ven0 EN0 0 pwl(0 0 0.5n {vdd})
ven1 EN1 0 pwl(0 0 0.5n {en1})
ven2 EN2 0 pwl(0 0 0.5n {en2})
ven3 EN3 0 pwl(0 0 0.5n {en3})
xs0 LO PDN EN0 LO LO FB G0 VDDH arm0 VDDH 0 slice
xs1 LO PDN EN1 LO LO FB G1 VDDH arm1 VDDH 0 slice
xs2 LO PDN EN2 LO LO FB G2 VDDH arm2 VDDH 0 slice
xs3 LO PDN EN3 LO LO FB G3 VDDH arm3 VDDH 0 slice
* The force bus idle at 0 V through 1 Mohm: the test switches stay open.
rfb FB 0 1meg
xload G0 G1 G2 G3 DRN VDRN 0 bench_load
vup up 0 pwl(0 0 2.5n 0 2.55n 1 4n 1 4.05n 0)
vdn dn 0 pwl(0 0 4.2n 0 4.25n 1)
bq0 0 Q0 i = {i0}*(v(up)*0.5*(1 - tanh((v(G0) - {vdd})/0.01)) - v(dn)*0.5*(1 + tanh(v(G0)/0.01)))
vq0 Q0 G0 0
bq1 0 G1 i = {i1}*(v(up)*0.5*(1 - tanh((v(G1) - {vdd})/0.01)) - v(dn)*0.5*(1 + tanh(v(G1)/0.01)))
bq2 0 G2 i = {i2}*(v(up)*0.5*(1 - tanh((v(G2) - {vdd})/0.01)) - v(dn)*0.5*(1 + tanh(v(G2)/0.01)))
bq3 0 G3 i = {i3}*(v(up)*0.5*(1 - tanh((v(G3) - {vdd})/0.01)) - v(dn)*0.5*(1 + tanh(v(G3)/0.01)))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(G0) i(vq0)
tran 1p 5.3n 0 10p
let tend = time[length(time)-1]
if tend < 5.29n
  echo "model qg: the transient stopped at $&tend s"
else
  let g0 = v(G0)
  let iq = i(vq0)
  wrdata qg.txt g0 iq
  echo "model qg: done"
end
.endc
.end
