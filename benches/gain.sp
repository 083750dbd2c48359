tamset closed-loop gain at the sampling instant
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
vten ten_s 0 0
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0

* +-0.6 V of output, alternating every period after a pre-roll of four
vinp vip_s vcm pwl(0 0.075 950n 0.075 951n -0.075 1150n -0.075 1151n 0.075 1350n 0.075 1351n -0.075 1550n -0.075 1551n 0.075)
vinn vin_s vcm pwl(0 -0.075 950n -0.075 951n 0.075 1150n 0.075 1151n -0.075 1350n -0.075 1351n 0.075 1550n 0.075 1551n -0.075)

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(vip_s) v(vin_s) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(clk)
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
tran 0.1n 2.05u 0 1n
let vod = v(vop) - v(von)
let vid = v(vip_s) - v(vin_s)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let clk = v(clk)
wrdata gain.dat vod vid p1 p1e p2 clk
.endc
.end
