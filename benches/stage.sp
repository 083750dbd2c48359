tamset stage, sample error against 4.00 x input
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
vten ten_s 0 0
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0

* input common mode from vcm, moved only by the crossing runs
.param input_cm=0
vicm vcm_in vcm dc {input_cm}

* twelve levels across the full scale, each changed in the middle of phase 2
vinp vip_s vcm_in pwl(0 0 750n 0 751n -0.0875 950n -0.0875 951n -0.0625 1150n -0.0625 1151n -0.0375 1350n -0.0375 1351n -0.0125 1550n -0.0125 1551n 0.0125 1750n 0.0125 1751n 0.0375 1950n 0.0375 1951n 0.0625 2150n 0.0625 2151n 0.0875 2350n 0.0875 2351n 0.075 2550n 0.075 2551n -0.075 2750n -0.075 2751n 0.025 2950n 0.025 2951n -0.025)
vinn vin_s vcm_in pwl(0 0 750n 0 751n 0.0875 950n 0.0875 951n 0.0625 1150n 0.0625 1151n 0.0375 1350n 0.0375 1351n 0.0125 1550n 0.0125 1551n -0.0125 1750n -0.0125 1751n -0.0375 1950n -0.0375 1951n -0.0625 2150n -0.0625 2151n -0.0875 2350n -0.0875 2351n -0.075 2550n -0.075 2551n 0.075 2750n 0.075 2751n -0.025 2950n -0.025 2951n 0.025)

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* ngspice's own sparse solver: KLU stalls in the first nanoseconds of the extracted core at tt
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(vip_s) v(vin_s) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(clk) v(ns) v(nsb)
tran 0.1n 3.25u 0 1n
rusage trantime
let vod = v(vop) - v(von)
let vid = v(vip_s) - v(vin_s)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let clk = v(clk)
let ns = v(ns)
let nsb = v(nsb)
wrdata stage.dat vod vid p1 p1e p2 clk ns nsb
.endc
.end
