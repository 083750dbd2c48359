tamset held output drift on the test bus, offset mode, 2 us from the first read to the last
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713
* the post step takes the period from the line the deck prints; this deck's fixed times are for 200 ns
.param clock_period=200n

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {clock_period/2 - 0.2n} {clock_period})
vperiod period 0 dc {clock_period}
rperiod period 0 1meg
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
* offset mode from the middle of the seventeenth sampling phase (clk high); the logic takes it
* at the next falling edge of clk
vten ten_s 0 pwl(0 0 3250n 0 3251n {vdd})
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0
vinp vip_s vcm 0
vinn vin_s vcm 0

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

* a copy of the OTA for its input capacitance, with its own bias and every other terminal on a
* source that the control block sets to the held levels of the stage's OTA after the transient;
* inp faces tn and inn faces tp, as in the stage. It loads nothing of the stage.
iref_cin vdd iref_cin dc 10u
rref_cin iref_cin 0 10meg
cref_cin iref_cin 0 1p
xbias_cin vdd 0 iref_cin vbn_cin vbnc_cin vbp_cin vbpc_cin vcmref_cin tamset_bias
xota_cin vdd 0 inp_cin inn_cin outp_cin outn_cin cmc_cin vbn_cin vbnc_cin vbp_cin vbpc_cin tamset_ota
vcin_p inp_cin 0 dc 0.9 ac 0
vcin_n inn_cin 0 dc 0.9 ac 0
vcout_p outp_cin 0 dc 0.9 ac 0
vcout_n outn_cin 0 dc 0.9 ac 0
vccmc cmc_cin 0 dc 0.7 ac 0

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(atp) v(atn) v(xdut.sense) v(xdut.tp) v(xdut.tn) v(vop) v(von) v(xdut.cmc) v(clk) i(vcin_p) i(vcin_n) v(inp_cin) v(inn_cin)
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
tran 0.1n 8u 0 1n
let vbus = v(atp) - v(atn)
let sense = v(xdut.sense)
let vtop = (v(xdut.tp) + v(xdut.tn))/2
let clk = v(clk)
wrdata hold.dat vbus sense vtop clk

* Input capacitance of the OTA at the held point, for the post step's one-sided referral: the
* copy's inputs, outputs and cmc at the stage's levels at the end of the record, outputs at ac
* ground, and an .ac point at 10 MHz. cin_pf is the capacitance of each input to a differential
* drive, as benches/model_ota.sp reads it; cin_cm_pf that to a common-mode drive, which is what a
* common-mode move of the top plates charges.
let last = length(time) - 1
let held_tn = v(xdut.tn)[last]
let held_tp = v(xdut.tp)[last]
let held_op = v(vop)[last]
let held_on = v(von)[last]
let held_cmc = v(xdut.cmc)[last]
alter vcin_p dc = held_tn
alter vcin_n dc = held_tp
alter vcout_p dc = held_op
alter vcout_n dc = held_on
alter vccmc dc = held_cmc
* differential, then common mode; the current into each input is minus that of its source
alter vcin_p acmag = 0.5
alter vcin_n acmag = -0.5
ac lin 1 10meg 10meg
let cin_pf = 1e12*imag((i(vcin_n) - i(vcin_p))/(v(inp_cin) - v(inn_cin)))/(2*pi*real(frequency))
echo "cin_pf = $&cin_pf"
alter vcin_n acmag = 0.5
ac lin 1 10meg 10meg
let cin_cm_pf = 1e12*imag(-(i(vcin_p) + i(vcin_n))/(v(inp_cin) + v(inn_cin)))/(2*pi*real(frequency))
echo "cin_cm_pf = $&cin_cm_pf"
.endc
.end
