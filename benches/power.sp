tamset power with the clocks running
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
vinp vip_s vcm sin(0 0.0875 {13/(128*clock_period)})
vinn vin_s vcm sin(0 -0.0875 {13/(128*clock_period)})

.ic v(xdut.cmc)={cmc_start} v(xdut.tp)=0.9 v(xdut.tn)=0.9 v(xdut.b1p)=0.9 v(xdut.b1n)=0.9

.control
set num_threads=1
* no option klu: KLU stalls in the first nanoseconds of the extracted core at tt, so ngspice's own sparse solver runs
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk)
let period = @vperiod[dc]
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
tran 0.1n 2u 0 1n
let clk = v(clk)
wrdata power.dat clk
* whole periods at either rate, after a pre-roll of 1.2 us
let supply_a = 1
meas tran supply_a avg i(vdd) from=1.2u to=2u
meas tran supply_v avg v(vdd) from=1.2u to=2u
if supply_a < 0
  let power_mw = -1000*supply_a*supply_v
  echo "power_mw = $&power_mw"
end
.endc
.end
