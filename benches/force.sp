tamset force mode, tester-forced levels of both signs read back on the test bus
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713
.param vforce=0.15
* the post step takes the period from the line the deck prints; this deck's fixed times are for 200 ns
.param clock_period=200n

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {clock_period/2 - 0.2n} {clock_period})
vperiod period 0 dc {clock_period}
rperiod period 0 1meg
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
vsel1 sel1_s 0 0
vsel0 sel0_s 0 {vdd}
vinp vip_s vcm 0
vinn vin_s vcm 0

* force mode entered twice, each time in the middle of a sampling phase (clk high), and left
* once between the two through the second falling edge after test_en falls
vten ten_s 0 pwl(0 0 2050n 0 2051n {vdd} 4250n {vdd} 4251n 0 4650n 0 4651n {vdd})

* tester driver: +vforce, then -vforce, each released between the force-opening and sense edges
vforcep force_p 0 pwl(0 {0.9 + vforce/2} 4000n {0.9 + vforce/2} 4001n {0.9 - vforce/2})
vforcen force_n 0 pwl(0 {0.9 - vforce/2} 4000n {0.9 - vforce/2} 4001n {0.9 + vforce/2})
vrelay relay 0 pwl(0 1 3400n 1 3401n 0 4550n 0 4551n 1 6000n 1 6001n 0)
srelayp force_p atp relay 0 tester_relay
srelayn force_n atn relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=50 roff=1e12

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(atp) v(atn) v(xdut.sense) v(xdut.p2) v(relay) v(clk) i(vdd)
* Gear integration: the trapezoidal rule rings from step to step and moved the output common mode
* by 1.5 mV between two like instants of the pre-roll at ff_cold, over the settled check
option method=gear
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
tran 0.1n 6.8u 0 1n
let vod = v(vop) - v(von)
let voc = (v(vop) + v(von))/2
let isupply = -i(vdd)
let vbus = v(atp) - v(atn)
let sense = v(xdut.sense)
let p2 = v(xdut.p2)
let relay = v(relay)
let clk = v(clk)
wrdata force.dat vod voc isupply vbus sense p2 relay clk
.endc
.end
