* model iv: output characteristic of a slice's pull-up and pull-down (the model's drive currents)
*
* One slice in DRIVE (EN high, TST and HOLD low), its output G swept from 0 to VDDH by a source in 33
* steps: first with PUON high (the pull-up on, the pull-down off), then with PDON high (the pull-down
* on). Its inputs are VDDH-level as the dead-time generator drives them. FB (the force bus) is
* idle at 0 V through 1 Mohm; the test switch stays open. Written to iv.txt (wrdata, one row a
* step): G, the pull-up's current into G, the pull-down's current out of G (amperes).
* benches/model.py supplies the models, the cells and the levels above them.

.csparam vdd_c={vdd}
vdh VDDH 0 {vdd}
vpuon PUON 0 {vdd}
vpdon PDON 0 0
ven EN 0 {vdd}
vlo LO 0 0
xs PUON PDON EN LO LO FB G VDDH arm0 VDDH 0 slice
rfb FB 0 1meg
vg G 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = vdd_c
let step = vh/32
dc vg 0 $&vh $&step
let ipu_up = i(vg)
alter vpuon dc = 0
alter vpdon dc = $&vh
dc vg 0 $&vh $&step
let ipd = -i(vg)
let g = v(G)
let ipu = dc1.ipu_up
wrdata iv.txt g ipu ipd
echo "model iv: done"
.endc
.end
