.subckt tamset_ota vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* input pair
* 187u, gm1 2.57 mS at ss_hot for settling at 10 MS/s with a 55% clk duty, 81 um2 each for offset
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=107.8 l=0.75 nf=14 ad=31.262 as=31.262 pd=115.92 ps=142.683
* 187u, gm1 2.57 mS at ss_hot for settling at 10 MS/s with a 55% clk duty, 81 um2 each for offset
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=107.8 l=0.75 nf=14 ad=31.262 as=31.262 pd=115.92 ps=142.683

* tail
* 34 fingers of 1.1 bias units, 374u, so 187u a side and no slewing at ss_hot; vdsat 0.11 for the ss_cold headroom
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=187 l=1.4 nf=34 ad=54.23 as=54.23 pd=206.72 ps=217.616

* pmos sources and cascodes
* 34 fingers of 1.1 units, 374u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 589 um2 for offset
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=561 l=1.05 nf=34 ad=162.69 as=162.69 pd=580.72 ps=613.608
* 34 fingers of 1.1 units, 374u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 589 um2 for offset
xm5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=561 l=1.05 nf=34 ad=162.69 as=162.69 pd=580.72 ps=613.608
* 187u, wide for low vdsat at the 1.25 v output peak
xm6 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=374 l=0.5 nf=34 ad=108.46 as=108.46 pd=393.72 ps=415.61
* 187u, wide for low vdsat at the 1.25 v output peak
xm7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=374 l=0.5 nf=34 ad=108.46 as=108.46 pd=393.72 ps=415.61

* nmos cascodes
* 187u, vdsat 0.11, gm ro near 100
xm8 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=82.2434 ps=82.2434
* 187u, vdsat 0.11, gm ro near 100
xm9 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=82.2434 ps=82.2434

* sinks, fixed half and cmfb half
* twelve fingers of 1.1 bias units, 132u, with the cmc half the 187u of the branch
xm10 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=66 l=1.4 nf=12 ad=19.14 as=19.14 pd=86.0353 ps=86.0353
* twelve fingers of 1.1 bias units, 132u, with the cmc half the 187u of the branch
xm11 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=66 l=1.4 nf=12 ad=19.14 as=19.14 pd=86.0353 ps=86.0353
* five fingers of 1.1 bias units, 55u, scaled with the rest so cmc sits at vcmref
xm12 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1.4 nf=5 ad=7.975 as=7.975 pd=35.848 ps=35.848
* five fingers of 1.1 bias units, 55u, scaled with the rest so cmc sits at vcmref
xm13 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1.4 nf=5 ad=7.975 as=7.975 pd=35.848 ps=35.848

.ends
