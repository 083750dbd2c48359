tamset loop gain, differential and common mode, phases held
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/held_stage.inc
.include $ROOT/benches/held_logic.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713

.control
set num_threads=1
define gft(tv, ti) (tv*ti - 1)/(tv + ti + 2)
let vsup = @vdd[dc]
set vsup = "$&vsup"
let cmc_default = @vhold_cmc[dc]
set cmc_default = "$&cmc_default"

foreach phase 2 1
  .include $ROOT/benches/held_op.ctl
  if $phase = 2
    .include $ROOT/benches/loop_dm.ctl
  end
  .include $ROOT/benches/loop_cm.ctl
end
.endc
.end
