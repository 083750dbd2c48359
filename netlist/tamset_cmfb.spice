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
* cmc sits near 0.7 v, where the nmos of each cmc gate carries most of the channel charge when
* cold and the pmos gains on it when hot. the sizes set held phase 1 within 5 mv of vcm from
* -40 to 125 c: half-size dummies left fast_hot at -9.4 mv and ff_cold at +5.2 mv
* 0.6 of xm11, takes back its channel charge as p2 falls
xm17 cmc p2b cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* equal to xm12, takes back its channel charge as p2b rises
xm18 cmc p2 cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xm17
xm19 cmc p2b cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* as xm18
xm20 cmc p2 cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
