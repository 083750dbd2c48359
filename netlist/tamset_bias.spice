.subckt tamset_bias vdd vss iref vbn vbnc vbp vbpc vcmref

* reference
* level shift that keeps the iref pin apart from vb0
xm1 iref iref vb0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias unit, 10u
xm2 vb0 vb0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* every mirror leg copies one finger of the ota, 1.08 units, and not the unit: a finger of
* another width sits elsewhere in its model bin, which put cmc 13 mV from vcmref

* pmos source bias
* a tail finger, 1.08 units, its drain sits near the diode level
xm3 vbp vb0 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1.4 ad=1.566 as=1.566 pd=11.38 ps=11.38
* one of the 34 fingers of the pmos source
xm4 psrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.2 l=1.05 ad=4.698 as=4.698 pd=32.98 ps=32.98
* the pmos cascode at its current density
xm5 vbp vbpc psrc vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 ad=6.264 as=6.264 pd=43.78 ps=43.78

* pmos cascode bias
* a tail finger, 1.08 units
xm6 vbpc vb0 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1.4 ad=1.566 as=1.566 pd=11.38 ps=11.38
* triode, sets the pmos source vds near vdsat + 80 mV
xm7 ptri vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.59 l=0.7 ad=0.7511 as=0.7511 pd=5.76 ps=5.76
* the pmos cascode at its current density
xm8 vbpc vbpc ptri vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 ad=6.264 as=6.264 pd=43.78 ps=43.78

* nmos cascode bias
* one of the 34 fingers of the pmos source
xm9 nsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.2 l=1.05 ad=4.698 as=4.698 pd=32.98 ps=32.98
* the pmos cascode at its current density
xm10 vbnc vbpc nsrc vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
* the nmos cascode at its current density
xm11 vbnc vbnc ntri vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.5 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
* triode, sets the sink vds near vdsat + 110 mV
xm12 ntri vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=1.7 ad=0.3132 as=0.3132 pd=2.74 ps=2.74

* cmfb reference level
* one of the 34 fingers of the pmos source
xm13 csrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.2 l=1.05 ad=4.698 as=4.698 pd=32.98 ps=32.98
* the pmos cascode at its current density
xm14 vcmref vbpc csrc vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
* the nmos cascode at its current density
xm15 vcmref vbnc csink vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.5 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
* a cmc sink finger made 3% wider, which sets vcmref a few mv low. the two held phases sit
* together, but the level at which the sink halves balance cmc moves by about 6 mv between ff
* at -40 c and ss at 125 c, and this width centres the held output common mode between them
xm16 csink vcmref vss vss sky130_fd_pr__nfet_01v8 w=5.56 l=1.4 ad=1.6124 as=1.6124 pd=11.7 ps=11.7

* tail and sink gate level
* one of the 34 fingers of the pmos source
xm17 nbsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.2 l=1.05 ad=4.698 as=4.698 pd=32.98 ps=32.98
* the pmos cascode at its current density
xm18 vbn vbpc nbsrc vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
* the nmos cascode at its current density
xm19 vbn vbnc nbsink vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.5 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
* a sink finger, replica of the sink at its own vds
xm20 nbsink vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1.4 ad=1.566 as=1.566 pd=11.38 ps=11.38

* wire loads, estimates
cw1 vbn vss 20f
cw2 vbnc vss 20f
cw3 vbp vss 20f
cw4 vbpc vss 20f
cw5 vcmref vss 20f
cw6 vb0 vss 10f
.ends
