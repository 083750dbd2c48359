.subckt tamset_bias vdd vss iref vbn vbnc vbp vbpc vcmref

* reference
* level shift that keeps the iref pin apart from vb0
xm1 iref iref vb0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias unit, 10u
xm2 vb0 vb0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos source bias
* bias unit, its drain sits near the diode level
xm3 vbp vb0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one bias unit of the pmos source, whose 34 fingers are 1.1 units each
xm4 psrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1.05 ad=4.35 as=4.35 pd=30.58 ps=30.58
* the pmos cascode at its current density, 10 of its 187u
xm5 vbp vbpc psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascode bias
* bias unit
xm6 vbpc vb0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* triode, sets the pmos source vds near vdsat + 80 mV
xm7 ptri vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.7 ad=0.696 as=0.696 pd=5.38 ps=5.38
* the pmos cascode at its current density, 10 of its 187u
xm8 vbpc vbpc ptri vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos cascode bias
* one bias unit of the pmos source, whose 34 fingers are 1.1 units each
xm9 nsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1.05 ad=4.35 as=4.35 pd=30.58 ps=30.58
* the pmos cascode at its current density, 10 of its 187u
xm10 vbnc vbpc nsrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the nmos cascode at its current density, 10 of its 187u
xm11 vbnc vbnc ntri vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* triode, sets the sink vds near vdsat + 110 mV
xm12 ntri vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmfb reference level
* one bias unit of the pmos source, whose 34 fingers are 1.1 units each
xm13 csrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1.05 ad=4.35 as=4.35 pd=30.58 ps=30.58
* the pmos cascode at its current density, 10 of its 187u
xm14 vcmref vbpc csrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the nmos cascode at its current density, 10 of its 187u
xm15 vcmref vbnc csink vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* a cmc sink unit made 2% wider: vcmref sits 2 mV low, which centres the held output common
* mode between the two phases now that the cmc halves carry 55 of 187 uA
xm16 csink vcmref vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.4 ad=1.479 as=1.479 pd=10.78 ps=10.78

* tail and sink gate level
* one bias unit of the pmos source, whose 34 fingers are 1.1 units each
xm17 nbsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1.05 ad=4.35 as=4.35 pd=30.58 ps=30.58
* the pmos cascode at its current density, 10 of its 187u
xm18 vbn vbpc nbsrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the nmos cascode at its current density, 10 of its 187u
xm19 vbn vbnc nbsink vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* bias unit, replica of the sink at its own vds
xm20 nbsink vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads, estimates
cw1 vbn vss 20f
cw2 vbnc vss 20f
cw3 vbp vss 20f
cw4 vbpc vss 20f
cw5 vcmref vss 20f
cw6 vb0 vss 10f
.ends
