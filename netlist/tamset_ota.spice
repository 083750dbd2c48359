.subckt tamset_ota vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* input pair
* 184u, gm1 2.52 mS at ss_hot for settling at 10 MS/s with a 55% clk duty, 79 um2 each for offset
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=105.84 l=0.75 nf=14 ad=30.6936 as=30.6936 pd=113.96 ps=140.27
* 184u, gm1 2.52 mS at ss_hot for settling at 10 MS/s with a 55% clk duty, 79 um2 each for offset
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=105.84 l=0.75 nf=14 ad=30.6936 as=30.6936 pd=113.96 ps=140.27

* tail
* 34 fingers of 1.08 bias units, 367u, so 184u a side and no slewing at ss_hot; vdsat 0.11 for the ss_cold headroom
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=183.6 l=1.4 nf=34 ad=53.244 as=53.244 pd=203.32 ps=214.037

* pmos sources and cascodes
* 34 fingers of 1.08 units, 367u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 578 um2 for offset
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=550.8 l=1.05 nf=34 ad=159.732 as=159.732 pd=570.52 ps=602.831
* 34 fingers of 1.08 units, 367u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 578 um2 for offset
xm5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=550.8 l=1.05 nf=34 ad=159.732 as=159.732 pd=570.52 ps=602.831
* 184u, wide for low vdsat at the 1.25 v output peak
xm6 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=367.2 l=0.5 nf=34 ad=106.488 as=106.488 pd=386.92 ps=408.432
* 184u, wide for low vdsat at the 1.25 v output peak
xm7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=367.2 l=0.5 nf=34 ad=106.488 as=106.488 pd=386.92 ps=408.432

* nmos cascodes
* 184u, vdsat 0.11, gm ro near 100
xm8 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=64.8 l=0.5 nf=12 ad=18.792 as=18.792 pd=80.8908 ps=80.8908
* 184u, vdsat 0.11, gm ro near 100
xm9 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=64.8 l=0.5 nf=12 ad=18.792 as=18.792 pd=80.8908 ps=80.8908

* sinks, fixed half and cmfb half
* twelve fingers of 1.08 bias units, 130u, with the cmc half the 184u of the branch
xm10 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=64.8 l=1.4 nf=12 ad=18.792 as=18.792 pd=84.6202 ps=84.6202
* twelve fingers of 1.08 bias units, 130u, with the cmc half the 184u of the branch
xm11 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=64.8 l=1.4 nf=12 ad=18.792 as=18.792 pd=84.6202 ps=84.6202
* five fingers of 1.08 bias units, 54u, scaled with the rest so cmc sits at vcmref
xm12 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=27 l=1.4 nf=5 ad=7.83 as=7.83 pd=35.2584 ps=35.2584
* five fingers of 1.08 bias units, 54u, scaled with the rest so cmc sits at vcmref
xm13 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=27 l=1.4 nf=5 ad=7.83 as=7.83 pd=35.2584 ps=35.2584

.ends
