* The specification's bench load, shared by every deck that drives G.
* Four segments of 1 mm each: sg13_hv_nmos w=1000u l=0.6u ng=100 (10 um fingers, inside the model's
* 0.3-10 um range; l = 0.6 um for the 3.3 V gate rating), sources at VSS, one shared drain pulled up
* to VDRN through one rppd of 500 ohm (w=10u: 70e-6/w + 260 ohm/sq * l/w = 500 ohm at l=18.97u, typ).
* The drain supply VDRN is the bench's and is not counted in the IP's power. D, the shared drain, is a
* port so that a deck can save it and feed the IP's switch-node sense input DSNS from it.
.subckt bench_load G0 G1 G2 G3 D VDRN VSS
xm0 D G0 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xm1 D G1 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xm2 D G2 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xm3 D G3 VSS VSS sg13_hv_nmos w=1000u l=0.6u ng=100 m=1
xrd VDRN D VSS rppd w=10u l=18.97u m=1 b=0
.ends bench_load
