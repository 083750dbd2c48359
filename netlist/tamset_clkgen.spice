.subckt tamset_clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b

* input delay, so that every phase lags clk and the next stage's gate has opened before p2 falls
* long channel sets the delay, small load on the logic's clock gate
xclk_delay_an clk_delay_a clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xclk_delay_ap clk_delay_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel sets the delay
xclk_delay_n clk_delay clk_delay_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xclk_delay_p clk_delay clk_delay_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input buffer
* minimum, drives the clk_buf inverter and one nand input
xclk_bar_n clk_bar clk_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xclk_bar_p clk_bar clk_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives one nand input
xclk_buf_n clk_buf clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xclk_buf_p clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 1 gate, released by p2b
* series pair, twice the inverter nmos
xnand1_na nand1 clk_buf nand1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair, twice the inverter nmos
xnand1_nb nand1_mid feedback2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one pmos pulls up alone
xnand1_pa nand1 clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one pmos pulls up alone
xnand1_pb nand1 feedback2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 2 gate, released by p1b
* series pair driving the p2 and p2b predrivers
xnand2_na nand2 clk_bar nand2_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair driving the p2 and p2b predrivers
xnand2_nb nand2_mid feedback1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one pmos pulls up alone
xnand2_pa nand2 clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one pmos pulls up alone
xnand2_pb nand2 feedback1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap delay, p1b to nand2
* long channel sets most of the non-overlap
xfeedback1_an feedback1_a p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets most of the non-overlap
xfeedback1_ap feedback1_a p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel sets most of the non-overlap
xfeedback1_n feedback1 feedback1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets most of the non-overlap
xfeedback1_p feedback1 feedback1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* non-overlap delay, p2b to nand1
* long channel sets most of the non-overlap
xfeedback2_an feedback2_a p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets most of the non-overlap
xfeedback2_ap feedback2_a p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel sets most of the non-overlap
xfeedback2_n feedback2 feedback2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets most of the non-overlap
xfeedback2_p feedback2 feedback2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* early and late phase 1
* drives the p1e chain and two gates
xearly1_n early1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nmos for equal edges
xearly1_p early1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* long channel sets the p1e lead
xchain1_n chain1 early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets the p1e lead
xchain1_p chain1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel sets the p1e lead
xchain2_n chain2 chain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets the p1e lead
xchain2_p chain2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel sets the p1e lead
xchain3_n chain3 chain2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets the p1e lead
xchain3_p chain3 chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* short channel squares up the slow chain edge
xlate1_n late1 chain3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* short channel squares up the slow chain edge
xlate1_p late1 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* p1 rises with early1 and falls with late1
* parallel nmos of the nor
xp1_drive_na p1_drive early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel nmos of the nor
xp1_drive_nb p1_drive late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pmos, four times the nmos
xp1_drive_pa p1_drive_mid early1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series pmos, four times the nmos
xp1_drive_pb p1_drive late1 p1_drive_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* p1e rises with late1 and falls with early1
* series pair, twice the inverter nmos
xp1e_drive_na p1e_drive early1 p1e_drive_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair, twice the inverter nmos
xp1e_drive_nb p1e_drive_mid late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one pmos pulls up alone
xp1e_drive_pa p1e_drive early1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one pmos pulls up alone
xp1e_drive_pb p1e_drive late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p1 driver, three stages
* fan-out of four from the nor
xp1_a_n p1_a p1_drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fan-out of four from the nor
xp1_a_p p1_a p1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* fan-out of four
xp1_b_n p1_b p1_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fan-out of four
xp1_b_p p1_b p1_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sized for a 1 pF budget in about 0.5 ns at ss_cold, about ten times the gates it drives
xp1_n p1 p1_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* sized for a 1 pF budget in about 0.5 ns at ss_cold, about ten times the gates it drives
xp1_p p1 p1_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* p1b driver, two stages
* one stage fewer than p1, so a larger fan-out
xp1b_a_n p1b_a p1_drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one stage fewer than p1, so a larger fan-out
xp1b_a_p p1b_a p1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* sized for a 1 pF budget in about 0.5 ns at ss_cold, about ten times the gates it drives
xp1b_n p1b p1b_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* sized for a 1 pF budget in about 0.5 ns at ss_cold, about ten times the gates it drives
xp1b_p p1b p1b_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* p1e driver, three stages
* fan-out of four from the nand
xp1e_a_n p1e_a p1e_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fan-out of four from the nand
xp1e_a_p p1e_a p1e_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fan-out of four
xp1e_b_n p1e_b p1e_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fan-out of four
xp1e_b_p p1e_b p1e_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* sized for a 0.4 pF budget in about 0.5 ns at ss_cold, about six times the gates it drives
xp1e_n p1e p1e_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sized for a 0.4 pF budget in about 0.5 ns at ss_cold, about six times the gates it drives
xp1e_p p1e p1e_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* p1eb driver, two stages
* one stage fewer than p1e, so a larger fan-out
xp1eb_a_n p1eb_a p1e_drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one stage fewer than p1e, so a larger fan-out
xp1eb_a_p p1eb_a p1e_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* sized for a 0.4 pF budget in about 0.5 ns at ss_cold, about six times the gates it drives
xp1eb_n p1eb p1eb_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sized for a 0.4 pF budget in about 0.5 ns at ss_cold, about six times the gates it drives
xp1eb_p p1eb p1eb_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* p2 driver, three stages
* fan-out of four from the nand
xp2_a_n p2_a nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fan-out of four from the nand
xp2_a_p p2_a nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* fan-out of four
xp2_b_n p2_b p2_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* fan-out of four
xp2_b_p p2_b p2_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sized for a 0.8 pF budget in about 0.5 ns at ss_cold, about three times the gates it drives
xp2_n p2 p2_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* sized for a 0.8 pF budget in about 0.5 ns at ss_cold, about three times the gates it drives
xp2_p p2 p2_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* p2b driver, two stages
* one stage fewer than p2, so a larger fan-out
xp2b_a_n p2b_a nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one stage fewer than p2, so a larger fan-out
xp2b_a_p p2b_a nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized for a 0.8 pF budget in about 0.5 ns at ss_cold, about three times the gates it drives
xp2b_n p2b p2b_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* sized for a 0.8 pF budget in about 0.5 ns at ss_cold, about three times the gates it drives
xp2b_p p2b p2b_a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* wire loads, estimates
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p1e p1e vss 15f
cw_p1eb p1eb vss 15f
cw_p2 p2 vss 20f
cw_p2b p2b vss 20f
cw_clk_delay clk_delay vss 2f
cw_nand1 nand1 vss 2f
cw_nand2 nand2 vss 2f
cw_early1 early1 vss 2f
cw_late1 late1 vss 2f
cw_feedback1 feedback1 vss 2f
cw_feedback2 feedback2 vss 2f
cw_p1_drive p1_drive vss 2f
cw_p1e_drive p1e_drive vss 2f
.ends
