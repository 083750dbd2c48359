tamset stage, sample error against 4.00 x input
.include $ROOT/netlist/tamset.spice
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713
.param clock_period=200n
.param clock_duty=0.5

xdut vdd 0 vip vin vop von vcm iref clk rst_n test_en test_sel1 test_sel0 atp atn tamset

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {clock_duty*clock_period - 0.2n} {clock_period})
vperiod period 0 dc {clock_period}
rperiod period 0 1meg
vduty duty 0 dc {clock_duty}
rduty duty 0 1meg
vrst rst_s 0 pwl(0 0 50n 0 51n {vdd})
vten ten_s 0 0
vsel1 sel1_s 0 0
vsel0 sel0_s 0 0

* input common mode from vcm, moved only by the crossing runs
.param input_cm=0
vicm vcm_in vcm dc {input_cm}

* twelve levels across the full scale, each changed in phase 2 a quarter period before clk rises,
* after a pre-roll of four periods
vinp vip_s vcm_in pwl(0 0 {3.75*clock_period} 0 {3.75*clock_period + 1n} -0.0875 {4.75*clock_period} -0.0875 {4.75*clock_period + 1n} -0.0625 {5.75*clock_period} -0.0625 {5.75*clock_period + 1n} -0.0375 {6.75*clock_period} -0.0375 {6.75*clock_period + 1n} -0.0125 {7.75*clock_period} -0.0125 {7.75*clock_period + 1n} 0.0125 {8.75*clock_period} 0.0125 {8.75*clock_period + 1n} 0.0375 {9.75*clock_period} 0.0375 {9.75*clock_period + 1n} 0.0625 {10.75*clock_period} 0.0625 {10.75*clock_period + 1n} 0.0875 {11.75*clock_period} 0.0875 {11.75*clock_period + 1n} 0.075 {12.75*clock_period} 0.075 {12.75*clock_period + 1n} -0.075 {13.75*clock_period} -0.075 {13.75*clock_period + 1n} 0.025 {14.75*clock_period} 0.025 {14.75*clock_period + 1n} -0.025)
vinn vin_s vcm_in pwl(0 0 {3.75*clock_period} 0 {3.75*clock_period + 1n} 0.0875 {4.75*clock_period} 0.0875 {4.75*clock_period + 1n} 0.0625 {5.75*clock_period} 0.0625 {5.75*clock_period + 1n} 0.0375 {6.75*clock_period} 0.0375 {6.75*clock_period + 1n} 0.0125 {7.75*clock_period} 0.0125 {7.75*clock_period + 1n} -0.0125 {8.75*clock_period} -0.0125 {8.75*clock_period + 1n} -0.0375 {9.75*clock_period} -0.0375 {9.75*clock_period + 1n} -0.0625 {10.75*clock_period} -0.0625 {10.75*clock_period + 1n} -0.0875 {11.75*clock_period} -0.0875 {11.75*clock_period + 1n} -0.075 {12.75*clock_period} -0.075 {12.75*clock_period + 1n} 0.075 {13.75*clock_period} 0.075 {13.75*clock_period + 1n} -0.025 {14.75*clock_period} -0.025 {14.75*clock_period + 1n} 0.025)

* breakpoints every 0.25 ns through the first 8 ns after each clk edge give the phase edges fine
* time points; this source drives only its resistor. Between the edges the steps may reach 5 ns,
* because with no limit at all p2 fell 0.2 ns early at tt.
vedge edge 0 pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 5.25n 1 5.5n 0 5.75n 1 6n 0 6.25n 1 6.5n 0 6.75n 1 7n 0 7.25n 1 7.5n 0 7.75n 1 8n 0 {clock_duty*clock_period} 0 {clock_duty*clock_period + 0.25n} 1 {clock_duty*clock_period + 0.5n} 0 {clock_duty*clock_period + 0.75n} 1 {clock_duty*clock_period + 1n} 0 {clock_duty*clock_period + 1.25n} 1 {clock_duty*clock_period + 1.5n} 0 {clock_duty*clock_period + 1.75n} 1 {clock_duty*clock_period + 2n} 0 {clock_duty*clock_period + 2.25n} 1 {clock_duty*clock_period + 2.5n} 0 {clock_duty*clock_period + 2.75n} 1 {clock_duty*clock_period + 3n} 0 {clock_duty*clock_period + 3.25n} 1 {clock_duty*clock_period + 3.5n} 0 {clock_duty*clock_period + 3.75n} 1 {clock_duty*clock_period + 4n} 0 {clock_duty*clock_period + 4.25n} 1 {clock_duty*clock_period + 4.5n} 0 {clock_duty*clock_period + 4.75n} 1 {clock_duty*clock_period + 5n} 0 {clock_duty*clock_period + 5.25n} 1 {clock_duty*clock_period + 5.5n} 0 {clock_duty*clock_period + 5.75n} 1 {clock_duty*clock_period + 6n} 0 {clock_duty*clock_period + 6.25n} 1 {clock_duty*clock_period + 6.5n} 0 {clock_duty*clock_period + 6.75n} 1 {clock_duty*clock_period + 7n} 0 {clock_duty*clock_period + 7.25n} 1 {clock_duty*clock_period + 7.5n} 0 {clock_duty*clock_period + 7.75n} 1 {clock_duty*clock_period + 8n} 0 {clock_period} 0) r=0
redge edge 0 1meg

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vop) v(von) v(vip_s) v(vin_s) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(clk) v(ns) v(nsb)
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
let duty = @vduty[dc]
echo "clock_duty = $&duty"
let stop = 16.25*period
tran 0.1n $&stop 0 5n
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
