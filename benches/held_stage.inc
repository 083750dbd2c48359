* held-phase stage: the analog blocks of tamset wired as in its top level, with loop probes at
* the OTA inputs and at cmc, and the nodes that float at DC held through 1 MH inductors. The
* deck adds the logic, or sources in its place. tests/test_wiring.py compares the instances
* with netlist/tamset.spice.

* inputs at vcm
vinp vip_s vcm dc 0
vinn vin_s vcm dc 0

* stage
xclk vdd 0 clk_gated p1 p1b p1e p1eb p2 p2b tamset_clkgen
xbias vdd 0 iref vbn vbnc vbp vbpc vcmref tamset_bias
xota vdd 0 tn_ota tp_ota vop von cmc_ota vbn vbnc vbp vbpc tamset_ota
xcmfb vdd 0 vop von vcm vcmref cmc p1 p1b p2 p2b tamset_cmfb
xcaps tp tn b1p b2p b1n b2n 0 tamset_caps
xsw vdd 0 sip sin vcm tp tn b1p b2p b1n b2n vop von p1 p1b p1e p1eb p2 p2b tamset_switches
xmux vdd 0 vip vin vcm atp atn vop von sel_norm sel_short sel_force sense sip sin tamset_testmux

* loop probes, series voltage toward the OTA and shunt current, all zero until an analysis sets them
vprobe_p tp_ota tp dc 0 ac 0
vprobe_n tn_ota tn dc 0 ac 0
vprobe_c cmc_ota cmc dc 0 ac 0
iprobe_p 0 tp dc 0 ac 0
iprobe_n 0 tn dc 0 ac 0
iprobe_c 0 cmc dc 0 ac 0

* holds: 1 MH resonates with the 2 pF of a plate near 100 Hz, so every analysed band starts at 1 kHz;
* the held transient lowers them to 10 kH while it runs
lhold_cmc cmc hold_cmc 1meg
lhold_tp tp hold_tp 1meg
lhold_tn tn hold_tn 1meg
lhold_b1p b1p hold_b1p 1meg
lhold_b1n b1n hold_b1n 1meg
vhold_cmc hold_cmc 0 dc {cmc_start}
vhold_tp hold_tp 0 dc 0.9
vhold_tn hold_tn 0 dc 0.9
vhold_b1p hold_b1p 0 dc 0.9
vhold_b1n hold_b1n 0 dc 0.9

* eight periods, then a step that holds phase 1 where the analysis asks for it
* every transient starts with clk low, because a start with clk high failed its first time step at ss_hot.
* clk first rises at 5 ns, so the transient leaves the operating point before any edge. With the
* edge at 0 the first time step failed on vcm at the 125 C crossings for some orderings of one netlist.
vclk clk_a 0 dc 0 pulse(0 {vdd} 5n 0.2n 0.2n 99.8n 200n 8)
vclk_hold clk_s clk_a dc 0 pwl(0 0 1605n 0 1605.2n 0)
