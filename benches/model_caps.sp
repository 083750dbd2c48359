tamset model capacitances of the array, switches, cmfb and loads in the amplifying phase
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include next_stage.spice

* every node at dc, and each measured pair of nodes driven differentially at 10 mhz
vsupply vdd 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vcm vcm 0 0.9
vlevel level 0 0.9
iref vdd iref dc 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnc vbp vbpc vcmref tamset_bias

* array: c1 and c2 from the bottom-plate currents, the top plate's whole load from its own
vtp tp 0 dc 0.9 ac 0.5
vtn tn 0 dc 0.9 ac -0.5
vb1p b1p 0 0.9
vb2p b2p 0 0.9
vb1n b1n 0 0.9
vb2n b2n 0 0.9
xcaps tp tn b1p b2p b1n b2n 0 tamset_caps

* switches on the top plates
vswitch_tp switch_tp 0 dc 0.9 ac 0.5
vswitch_tn switch_tn 0 dc 0.9 ac -0.5
vtop_b1p top_b1p 0 0.9
vtop_b1n top_b1n 0 0.9
vtop_outp top_outp 0 0.9
vtop_outn top_outn 0 0.9
xswitch_top vdd 0 level level vcm switch_tp switch_tn top_b1p top_b2p top_b1n top_b2n top_outp top_outn p1 p1b p1e p1eb p2 p2b tamset_switches

* switches on the outputs, c2 switch closed onto its bottom plate
vswitch_outp switch_outp 0 dc 0.9 ac 0.5
vswitch_outn switch_outn 0 dc 0.9 ac -0.5
vout_b1p out_b1p 0 0.9
vout_b1n out_b1n 0 0.9
xswitch_out vdd 0 level level vcm level level out_b1p out_b2p out_b1n out_b2n switch_outp switch_outn p1 p1b p1e p1eb p2 p2b tamset_switches

* cmfb, cmc held at the cmfb reference level
vcmfb_outp cmfb_outp 0 dc 0.9 ac 0.5
vcmfb_outn cmfb_outn 0 dc 0.9 ac -0.5
vcmc cmc vcmref 0
xcmfb vdd 0 cmfb_outp cmfb_outn vcm vcmref cmc p1 p1b p2 p2b tamset_cmfb

* next stage sampling, and the test bus open in normal mode
vload_outp load_outp 0 dc 0.9 ac 0.5
vload_outn load_outn 0 dc 0.9 ac -0.5
vbus_p bus_p 0 0
vbus_n bus_n 0 0
xmux vdd 0 level level vcm bus_p bus_n load_outp load_outn vdd 0 0 0 level level tamset_testmux
xnextp vdd 0 load_outp vcm vdd 0 0 vdd next_stage
xnextn vdd 0 load_outn vcm vdd 0 0 vdd next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 10meg 10meg
let w = 2*pi*real(frequency)
let c1p = imag(i(vb1p))/(w*0.5)
let c2p = imag(i(vb2p))/(w*0.5)
let c1n = -imag(i(vb1n))/(w*0.5)
let c2n = -imag(i(vb2n))/(w*0.5)
let tp_total = -imag(i(vtp))/(w*0.5)
let tn_total = imag(i(vtn))/(w*0.5)
let switch_tp = -imag(i(vswitch_tp))/(w*0.5)
let switch_tn = imag(i(vswitch_tn))/(w*0.5)
let switch_outp = -imag(i(vswitch_outp))/(w*0.5)
let switch_outn = imag(i(vswitch_outn))/(w*0.5)
let cmfb_outp = -imag(i(vcmfb_outp))/(w*0.5)
let cmfb_outn = imag(i(vcmfb_outn))/(w*0.5)
let load_outp = -imag(i(vload_outp))/(w*0.5)
let load_outn = imag(i(vload_outn))/(w*0.5)
wrdata caps.dat c1p c2p c1n c2n tp_total tn_total switch_tp switch_tn switch_outp switch_outn cmfb_outp cmfb_outn load_outp load_outn

* output loads at the final output of the step, 0.9 V +- 0.35 V, at two frequencies for their series resistance
alter vswitch_outp dc = 1.25
alter vswitch_outn dc = 0.55
alter vcmfb_outp dc = 1.25
alter vcmfb_outn dc = 0.55
alter vload_outp dc = 1.25
alter vload_outn dc = 0.55
ac lin 4 10meg 40meg
let w = 2*pi*real(frequency)
let switch_c = (imag(i(vswitch_outn)) - imag(i(vswitch_outp)))/w
let switch_g = real(i(vswitch_outn)) - real(i(vswitch_outp))
let cmfb_c = (imag(i(vcmfb_outn)) - imag(i(vcmfb_outp)))/w
let cmfb_g = real(i(vcmfb_outn)) - real(i(vcmfb_outp))
let load_c = (imag(i(vload_outn)) - imag(i(vload_outp)))/w
let load_g = real(i(vload_outn)) - real(i(vload_outp))
wrdata loads.dat switch_c switch_g cmfb_c cmfb_g load_c load_g
.endc
.end
