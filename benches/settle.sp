tamset settling, 1.4 Vpp differential step, amplifying phase held for 2 us
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
* cmc starts near its ff_cold level (0.72 V), the corner whose common mode settles last here
.param cmc_start=0.725
.param clock_period=200n
.param clock_duty=0.5

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

* ten periods and the high part of an eleventh, then clk held low so the last amplifying phase
* lasts 2 us; the common mode takes about eight periods from the .ic values to settle within the
* post step's 1 mV
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {clock_duty*clock_period - 0.2n} {clock_period} 11)
vperiod period 0 dc {clock_period}
rperiod period 0 1meg
vduty duty 0 dc {clock_duty}
rduty duty 0 1meg
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
vten ten_s 0 0
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0

* -0.7 V of output until the step in the middle of phase 2, +0.7 V after it
vinp vip_s vcm pwl(0 -0.0875 {9.75*clock_period} -0.0875 {9.75*clock_period + 1n} 0.0875)
vinn vin_s vcm pwl(0 0.0875 {9.75*clock_period} 0.0875 {9.75*clock_period + 1n} -0.0875)

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(vip_s) v(vin_s) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(clk) i(vdd)
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
let duty = @vduty[dc]
echo "clock_duty = $&duty"
let stop = (10 + duty)*period + 2.1u
tran 0.1n $&stop 0 0.5n
let vod = v(vop) - v(von)
let vid = v(vip_s) - v(vin_s)
let voc = (v(vop) + v(von))/2
let isupply = -i(vdd)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let clk = v(clk)
wrdata settle.dat vod vid voc isupply p1 p1e p2 clk
.endc
.end
