tamset held output drift on the test bus, offset mode, 2 us from the first read to the last
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
* offset mode from the middle of the seventeenth sampling phase (clk high); the logic takes it
* at the next falling edge of clk
vten ten_s 0 pwl(0 0 3250n 0 3251n {vdd})
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0
vinp vip_s vcm 0
vinn vin_s vcm 0

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* ngspice's own sparse solver: KLU stalls in the first nanoseconds of the extracted core at tt
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(atp) v(atn) v(xdut.sense) v(xdut.tp) v(xdut.tn)
tran 0.1n 8u 0 1n
let vbus = v(atp) - v(atn)
let sense = v(xdut.sense)
let vtop = (v(xdut.tp) + v(xdut.tn))/2
wrdata hold.dat vbus sense vtop
.endc
.end
