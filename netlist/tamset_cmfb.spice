.subckt tamset_cmfb vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b

* continuous caps, 0.1 pf each
xc1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* switched caps, 0.2 pf each, twice cc so the common mode settles in a few periods
xc3 cmsp outsp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc4 cmsn outsn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* phase 1, caps to vcm and vcmref
* long channel for mid-rail conduction at ss_cold
xm1 outsp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm2 outsp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mid-rail conduction at ss_cold
xm3 cmsp p1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm4 cmsp p1b vcmref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mid-rail conduction at ss_cold
xm5 outsn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm6 outsn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mid-rail conduction at ss_cold
xm7 cmsn p1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm8 cmsn p1b vcmref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2, caps across output and cmc
* long channel for mid-rail conduction at ss_cold
xm9 outsp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm10 outsp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mid-rail conduction at ss_cold
xm11 cmsp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm12 cmsp p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mid-rail conduction at ss_cold
xm13 outsn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm14 outsn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mid-rail conduction at ss_cold
xm15 cmsn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt length, small charge injection
xm16 cmsn p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge dummies on cmc, source and drain shorted, gates on the opposite phase
* cmc floats in phase 1, so the charge left on it as p2 falls moves held phase 1 by that charge
* over 2 cc. the ota's cmc gates also need cmc about 0.5 mv higher in phase 1, where its inputs
* sit at vcm and not up to 16 mv above it, and their 0.6 pf or more takes that charge from cc,
* which lifts phase 1 by up to 4 mv. the dummies leave up to 0.75 fc on cmc as p2 falls to pay
* for it, so the two held phases sit within 0.6 mv of each other from -40 to 125 c
* 0.85 of xm11, sized with xm18 for the charge above
xm17 cmc p2b cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
* 1.125 of xm12: the pfet's channel charge grows when hot, and the extra width evens the
* residue between -40 and 125 c
xm18 cmc p2 cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* as xm17
xm19 cmc p2b cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
* as xm18
xm20 cmc p2 cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

.ends
