tamset start-up from a supply ramp
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/loads.inc
* the post step takes the period from the line the deck prints; this deck's fixed times are for 200 ns
.param clock_period=200n

* supplies ramp from zero in 1 us, with the clock already running
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 1u {vdd})
vcm_source vcm_s 0 pwl(0 0 1u 0.9)
rvcm vcm_s vcm 200
iref vdd iref dc 10u
rref iref 0 10meg
cref iref 0 1p
rclk clk_s clk 100
rinp vcm vip 100
rinn vcm vin 100
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {clock_period/2 - 0.2n} {clock_period})
vperiod period 0 dc {clock_period}
rperiod period 0 1meg
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
vten test_en 0 0
vsel1 test_sel1 0 0
vsel0 test_sel0 0 0

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(vcm) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(clk) i(vdd)
* Gear integration: the trapezoidal rule rings from step to step and lets the output common mode
* wander by about 1 mV from period to period, the size of the settled criterion
option method=gear
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
tran 0.1n 6u 0 2n
let voc = (v(vop) + v(von))/2
let vcm = v(vcm)
let isupply = -i(vdd)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let clk = v(clk)
wrdata startup.dat voc vcm isupply p1 p1e p2 clk
.endc
.end
