* differential loop of the held amplifying phase, voltage then current injection at the OTA
* inputs. Leaves unity (Hz, -1 if the gain never crosses 0 dB) and beta_dm in the const plot.

alter vprobe_p acmag = 0.5
alter vprobe_n acmag = -0.5
ac dec 20 1k 10g
let tv = -(v(tp) - v(tn))/(v(tp_ota) - v(tn_ota))
let beta_mag = mag((v(tp) - v(tn))/(v(vop) - v(von)))
let beta = 0
meas ac beta find beta_mag at=1e6
set voltage_plot = $curplot
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = -0.5
ac dec 20 1k 10g
let ix = -(i(vprobe_p) - i(vprobe_n))
let ti = -(ix - 1)/ix
let loop_gain = gft({$voltage_plot}.tv, ti)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let unity = -1
meas ac unity when loop_db=0 fall=1
set loop_plot = $curplot
* a failed meas leaves the phase at a value that no loop can have
let phase_at_unity = 1e6
if unity > 0
  meas ac phase_at_unity find loop_phase at=unity
end
if unity > 0
  if phase_at_unity > 1e5
    echo "phase at the unity-gain frequency not found"
    let unity = -1
  end
end
if unity > 0
  let pm_dm = 180 + phase_at_unity
  let ugf_dm = unity/1e6
  let beta_dm = {$voltage_plot}.beta
  echo "pm_dm_deg = $&pm_dm"
  echo "ugf_dm_mhz = $&ugf_dm"
  echo "beta = $&beta_dm"
else
  echo "differential loop gain never crosses 0 dB"
end
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
