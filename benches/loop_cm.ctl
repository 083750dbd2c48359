* common-mode loop of the held phase, broken at cmc

alter vprobe_c acmag = 1
ac dec 20 1k 10g
let tv = -v(cmc)/v(cmc_ota)
set voltage_plot = $curplot
alter vprobe_c acmag = 0
alter iprobe_c acmag = 1
ac dec 20 1k 10g
let ix = -i(vprobe_c)
let ti = -(ix - 1)/ix
let loop_gain = gft({$voltage_plot}.tv, ti)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let unity = -1
meas ac unity when loop_db=0 fall=1
* a failed meas leaves the phase at a value that no loop can have
let phase_at_unity = 1e6
if unity > 0
  meas ac phase_at_unity find loop_phase at=unity
end
if unity <= 0
  echo "common-mode loop gain never crosses 0 dB in phase $phase"
else
  if phase_at_unity > 1e5
    echo "phase at the unity-gain frequency not found in phase $phase"
  else
    let pm_cm = 180 + phase_at_unity
    echo "pm_cm_deg = $&pm_cm"
  end
end
alter iprobe_c acmag = 0
