tamset loop gain in test mode, amplifying phase held with the sense gates closed onto the test bus
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/held_stage.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713

* logic outputs at their levels in the offset-mode hold: inputs shorted to vcm, sense closed,
* and the gated clock from the bench clock, which stops low so that phase 2 is held
vclk_gated clk clk_gated dc 0
vsel_norm sel_norm 0 dc 0
vsel_short sel_short 0 dc {vdd}
vsel_force sel_force 0 dc 0
vsense sense 0 dc {vdd}

* logic pins of the bench supplies, unused here
vrst rst_s 0 dc 0
vten ten_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel0 sel0_s 0 dc 0

.control
set num_threads=1
define gft(tv, ti) (tv*ti - 1)/(tv + ti + 2)
let vsup = @vdd[dc]
set vsup = "$&vsup"
let cmc_default = @vhold_cmc[dc]
set cmc_default = "$&cmc_default"

set phase = 2
.include $ROOT/benches/held_op.ctl

* the bus must follow the outputs, or the sense gates are open and the pad is not in the loop
let bus_p = abs(v(atp) - v(vop))
let bus_n = abs(v(atn) - v(von))
let op_bus_mv = 1000*bus_p
if bus_n > bus_p
  let op_bus_mv = 1000*bus_n
end
echo "op_bus_mv = $&op_bus_mv"

.include $ROOT/benches/loop_dm.ctl
.include $ROOT/benches/loop_cm.ctl
.endc
.end
