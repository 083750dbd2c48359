.subckt tamset_ota vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* input pair
* 170u, gm1 2.3 mS at ss_hot (floor 2.14 for 5.6 ns), 73 um2 each for offset
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=98 l=0.75 nf=14 ad=28.42 as=28.42 pd=106.12 ps=130.62
* 170u, gm1 2.3 mS at ss_hot (floor 2.14 for 5.6 ns), 73 um2 each for offset
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=98 l=0.75 nf=14 ad=28.42 as=28.42 pd=106.12 ps=130.62

* tail
* 34 bias units, 340u, so 170u a side and no slewing at ss_hot; vdsat 0.11 for the ss_cold headroom
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=170 l=1.4 nf=34 ad=49.3 as=49.3 pd=189.72 ps=199.72

* pmos sources and cascodes
* 34 units, 340u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 535 um2 for offset
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=510 l=1.05 nf=34 ad=147.9 as=147.9 pd=529.72 ps=559.72
* 34 units, 340u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 535 um2 for offset
xm5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=510 l=1.05 nf=34 ad=147.9 as=147.9 pd=529.72 ps=559.72
* 170u, wide for low vdsat at the 1.25 v output peak
xm6 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=34 ad=98.6 as=98.6 pd=359.72 ps=379.72
* 170u, wide for low vdsat at the 1.25 v output peak
xm7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=34 ad=98.6 as=98.6 pd=359.72 ps=379.72

* nmos cascodes
* 170u, vdsat 0.11, gm ro near 100
xm8 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=75.48 ps=75.48
* 170u, vdsat 0.11, gm ro near 100
xm9 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=75.48 ps=75.48

* sinks, fixed half and cmfb half
* twelve bias units, 120u, takes the whole rise of the tail so cmc sits at vcmref
xm10 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1.4 nf=12 ad=17.4 as=17.4 pd=78.96 ps=78.96
* twelve bias units, 120u, takes the whole rise of the tail so cmc sits at vcmref
xm11 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1.4 nf=12 ad=17.4 as=17.4 pd=78.96 ps=78.96
* five bias units, 50u, kept so the gate load on cmc and the cmfb correction stay as built
xm12 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=25 l=1.4 nf=5 ad=7.25 as=7.25 pd=32.9 ps=32.9
* five bias units, 50u, kept so the gate load on cmc and the cmfb correction stay as built
xm13 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=25 l=1.4 nf=5 ad=7.25 as=7.25 pd=32.9 ps=32.9

.ends
