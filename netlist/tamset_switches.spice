.subckt tamset_switches vdd vss sip sin vcm tp tn b1p b2p b1n b2n outp outn p1 p1b p1e p1eb p2 p2b

* top plates to vcm, early phase
xtopnp tp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 0.6 kohm at vcm, ss_cold, fewer drain strips on tp
xtoppp tp p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same w and l as the nfet so their channel charge cancels
xtopnn tn p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xtopnp
xtoppn tn p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xtoppp

* input sampling
xin1np b1p p1 sip vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3x the c2 gate for equal tau, l 0.35 for vth at ss_cold
xin1pp b1p p1b sip vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ equal to the nfet
xin2np b2p p1 sip vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xin1 0.8 kohm into 2 pf at ss_cold
xin2pp b2p p1b sip vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the nfet
xin1nn b1n p1 sin vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as xin1np
xin1pn b1n p1b sin vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as xin1pp
xin2nn b2n p1 sin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xin2np
xin2pn b2n p1b sin vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xin2pp

* output reset
xshortn outp p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 1.6 kohm at ss_cold, about 1.5 ns across the outputs' load, small so it adds little to it; odd nf keeps outp and outn equal
xshortp outp p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ equal to the nfet

* c1 bottom plates together
xmidn b1p p2 b1n vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.35 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 0.3 kohm across, in series with c1 in the loop
xmidp b1p p2b b1n vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ equal to the nfet

* c2 to the outputs
xfbnp outp p2 b2p vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 0.5 kohm at ss_cold, pole near 600 mhz with c2; the output on the two inner strips
xfbpp outp p2b b2p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ equal to the nfet
xfbnn outn p2 b2n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ as xfbnp
xfbpn outn p2b b2n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ as xfbpp

* wire loads, estimates
* the plate and output lines carry 25 fF each, what a drawn block of this size adds
cwsip sip vss 10f
cwsin sin vss 10f
cwvcm vcm vss 10f
cwtp tp vss 25f
cwtn tn vss 25f
cwb1p b1p vss 25f
cwb1n b1n vss 25f
cwb2p b2p vss 25f
cwb2n b2n vss 25f
cwoutp outp vss 25f
cwoutn outn vss 25f
cwp1 p1 vss 20f
cwp1b p1b vss 20f
cwp1e p1e vss 10f
cwp1eb p1eb vss 10f
cwp2 p2 vss 15f
cwp2b p2b vss 15f
.ends
