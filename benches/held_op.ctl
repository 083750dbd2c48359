* held operating point of the phase in $phase, for the .control block of a held-phase deck.
* The deck sets vsup and cmc_default first and includes this inside its loop over phases.

* the phase under test is held from 1500 ns (phase 2) or 1600 ns (phase 1) after the first clk
* edge and read 150 ns into it
let hold_rise = @vclk[pulse][2] + 1600n
let hold_step = hold_rise + 0.2n
set hold_rise = "$&hold_rise"
set hold_step = "$&hold_step"
if $phase = 2
  alter @vclk_hold[pwl] = [ 0 0 $hold_rise 0 $hold_step 0 ]
  alter vclk_hold dc = 0
  set p1_rail = 0
  set p2_rail = $vsup
  let tran_stop = hold_rise + 50n
else
  alter @vclk_hold[pwl] = [ 0 0 $hold_rise 0 $hold_step $vsup ]
  alter vclk_hold dc = $vsup
  set p1_rail = $vsup
  set p2_rail = 0
  let tran_stop = hold_rise + 150n
end
set stop = "$&tran_stop"
alter vhold_cmc dc = $cmc_default
alter vhold_tp dc = 0.9
alter vhold_tn dc = 0.9
alter vhold_b1p dc = 0.9
alter vhold_b1n dc = 0.9
* The holds are 10 kH through the transient and 1 MH again for the analyses: with 1 MH ngspice
* failed the first time step at 125 C with the schematic core.
foreach hold lhold_cmc lhold_tp lhold_tn lhold_b1p lhold_b1n
  alter $hold = 10k
end
* every held transient starts from gmin stepping: where Newton from zero failed and true gmin
* stepping took over, the first time step of the noise deck failed at ss_hot with the joined core
option noopiter
* Gear integration: under the trapezoidal rule the held output common mode rang by 2 mV from
* run to run at ff_cold, and at ss_hot it read 4.4 mV in phase 1 where a 0.1 ns step gives
* 6.2 mV; Gear reads within 0.1 mV of that at 0.5 ns
option method=gear
tran 0.1n $stop 0 0.5n
foreach hold lhold_cmc lhold_tp lhold_tn lhold_b1p lhold_b1n
  alter $hold = 1meg
end

* a transient that stopped early (time step too small) leaves no held state to read: the deck
* ends here, so that every figure of the run is missing and its rows fail
let tran_end = 0
if length(time) > 1
  let tran_end = time[length(time) - 1]
end
let tran_stop = $stop
if tran_end < tran_stop - 1n
  echo "the held transient of phase $phase stopped at $&tran_end s, before $stop"
  quit
end

* settled at the hold: the output common mode 0.5 ns before clk rises at the end of the last
* clocked period, and the mean supply current over that period, each against one period earlier.
* Phase 2 holds clk low over that rise, but its record up to it is the same as phase 1.
define point(t) floor(mean(time lt t)*length(time) + 0.5)
define at(y, t) y[point(t) - 1] + (y[point(t)] - y[point(t) - 1])*(t - time[point(t) - 1])/(time[point(t)] - time[point(t) - 1])
let hold_rise = $hold_rise
let clock = 200n
let voc_tran = (v(vop) + v(von))/2
let charge = integ(-i(vdd))
let charge_late = at(charge, hold_rise) - at(charge, hold_rise - clock)
let charge_early = at(charge, hold_rise - clock) - at(charge, hold_rise - 2*clock)
let hold_cm_shift_mv = 1000*abs(at(voc_tran, hold_rise - 0.5n) - at(voc_tran, hold_rise - clock - 0.5n))
let hold_supply_shift_pct = 100*abs(charge_late - charge_early)/abs(charge_late)
echo "hold_cm_shift_mv = $&hold_cm_shift_mv"
echo "hold_supply_shift_pct = $&hold_supply_shift_pct"
if hold_cm_shift_mv > 1 | hold_supply_shift_pct > 0.1
  echo "the stage had not settled when phase $phase was held"
  quit
end

* hold the floating nodes at their transient levels
let last = length(time) - 1
let cmc_held = v(cmc)[last]
let tp_held = v(tp)[last]
let tn_held = v(tn)[last]
let b1p_held = v(b1p)[last]
let b1n_held = v(b1n)[last]
let cm_target = (v(vop)[last] + v(von)[last])/2
let tran_cm_mv = 1000*(cm_target - v(vcm)[last])
echo "output common mode at the end of the transient $&tran_cm_mv mV from vcm"
set tranplot = $curplot
alter vhold_cmc dc = cmc_held
alter vhold_tp dc = tp_held
alter vhold_tn dc = tn_held
alter vhold_b1p dc = b1p_held
alter vhold_b1n dc = b1n_held

* with cmc held the output common mode has no feedback at DC, and 1 mV at cmc moves it by
* volts, so cmc is trimmed by secant steps until the outputs sit where the transient left them
op
let cm_now = (v(vop) + v(von))/2
set opplot = $curplot
setplot const
let cmc_low = {$tranplot}.cmc_held
let cm_goal = {$tranplot}.cm_target
let error_low = {$opplot}.cm_now - cm_goal
let cmc_high = cmc_low + 1e-4
repeat 8
  alter vhold_cmc dc = cmc_high
  op
  let cm_now = (v(vop) + v(von))/2
  set opplot = $curplot
  setplot const
  let error_high = {$opplot}.cm_now - cm_goal
  if abs(error_high - error_low) < 1e-9
    break
  end
  let cmc_next = cmc_high - error_high*(cmc_high - cmc_low)/(error_high - error_low)
  let cmc_low = cmc_high
  let error_low = error_high
  let cmc_high = cmc_next
end
alter vhold_cmc dc = cmc_high
op

* operating point of the held phase
print v(vop) v(von) v(vcm) v(cmc) v(tp) v(tn) v(p1) v(p1e) v(p2)
let op_cm_mv = 1000*abs((v(vop) + v(von))/2 - v(vcm))
let op_cmc_mv = 1000*abs(v(cmc) - {$tranplot}.cmc_held)
let op_p1_pct = 100*abs(v(p1) - $p1_rail)/$vsup
let op_p1e_pct = 100*abs(v(p1e) - $p1_rail)/$vsup
let op_p2_pct = 100*abs(v(p2) - $p2_rail)/$vsup
echo "op_cm_mv = $&op_cm_mv"
echo "op_cmc_mv = $&op_cmc_mv"
echo "op_phase_pct = $&op_p1_pct"
echo "op_phase_pct = $&op_p1e_pct"
echo "op_phase_pct = $&op_p2_pct"
