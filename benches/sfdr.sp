tamset SFDR, 1.4 Vpp differential output sine coherent over 128 samples
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713
.param clock_period=200n

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {clock_period/2 - 0.2n} {clock_period})
vperiod period 0 dc {clock_period}
rperiod period 0 1meg
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
vten ten_s 0 0
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0

* tone in bin 13 of 128 samples, 0.35 Vpp differential at the input; make sfdr61 moves it
.param tone_bin=13
vinp vip_s vcm sin(0 0.0875 {tone_bin/(128*clock_period)})
vinn vin_s vcm sin(0 -0.0875 {tone_bin/(128*clock_period)})
vtone tone 0 dc {tone_bin}
rtone tone 0 1meg

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(vip_s) v(vin_s) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(clk) i(vdd)
* Gear integration: the trapezoidal rule rings from step to step and moved the output common mode
* by 1.1 mV between two like instants of the 10 MS/s record at ff_cold, over the settled check
option method=gear
* a pre-roll of eight periods, the record of 128 periods and one more period to show the pre-roll settled
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
let stop = 137.25*period
tran 0.1n $&stop 0 1n
let bin = @vtone[dc]
echo "tone_bin = $&bin"
let vod = v(vop) - v(von)
let vid = v(vip_s) - v(vin_s)
let voc = (v(vop) + v(von))/2
let isupply = -i(vdd)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let clk = v(clk)
wrdata sfdr.dat vod vid voc isupply p1 p1e p2 clk
.endc
.end
