.subckt tamset_ota vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* input pair
* gm/id 16 at 100u, 42 um2 each for offset
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.75 nf=8 ad=16.24 as=16.24 pd=60.64 ps=74.64
* gm/id 16 at 100u, 42 um2 each for offset
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.75 nf=8 ad=16.24 as=16.24 pd=60.64 ps=74.64

* tail
* twenty bias units, 200u, vdsat 0.11 for the ss_cold headroom
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1.4 nf=20 ad=29 as=29 pd=111.6 ps=121.6

* pmos sources and cascodes
* 200u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 315 um2 for offset
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1.05 nf=20 ad=87 as=87 pd=311.6 ps=341.6
* 200u so slewing uses the whole tail, long for vdsat 0.17 at ss_hot (noise), 315 um2 for offset
xm5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1.05 nf=20 ad=87 as=87 pd=311.6 ps=341.6
* 100u, wide for low vdsat at the 1.25 v output peak
xm6 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=211.6 ps=231.6
* 100u, wide for low vdsat at the 1.25 v output peak
xm7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=211.6 ps=231.6

* nmos cascodes
* 100u, vdsat 0.11, gm ro near 100
xm8 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=44.06 ps=44.06
* 100u, vdsat 0.11, gm ro near 100
xm9 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=44.06 ps=44.06

* sinks, fixed half and cmfb half
* five bias units, 50u, 35 um2
xm10 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=1.4 nf=5 ad=7.25 as=7.25 pd=32.9 ps=32.9
* five bias units, 50u, 35 um2
xm11 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=1.4 nf=5 ad=7.25 as=7.25 pd=32.9 ps=32.9
* five bias units, 50u, half the sink so the cm loop gain stays moderate
xm12 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=25 l=1.4 nf=5 ad=7.25 as=7.25 pd=32.9 ps=32.9
* five bias units, 50u, half the sink so the cm loop gain stays moderate
xm13 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=25 l=1.4 nf=5 ad=7.25 as=7.25 pd=32.9 ps=32.9

.ends
