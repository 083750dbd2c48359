cmfb common-mode correction, outputs held 50 mV above vcm, phases from bench sources

vsup vdd 0 {vdd}

* references through the impedances they see in the stage
vcm_source vcm_s 0 0.9
rvcm vcm_s vcm 200
vcmref_source vcmref_s 0 0.7
rvcmref vcmref_s vcmref 5k

* outputs 50 mV above vcm
vout_source out_s 0 0.95
routp out_s outp 100
routn out_s outn 100

* non-overlapping phases, 5 MHz, 1.4 ns gaps and 0.3 ns edges
vp1 p1_s 0 pulse(0 {vdd} 1n 0.3n 0.3n 97n 200n)
vp1b p1b_s 0 pulse({vdd} 0 1n 0.3n 0.3n 97n 200n)
vp2 p2_s 0 pulse(0 {vdd} 100n 0.3n 0.3n 97n 200n)
vp2b p2b_s 0 pulse({vdd} 0 100n 0.3n 0.3n 97n 200n)
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100

xcmfb vdd 0 outp outn vcm vcmref cmc p1 p1b p2 p2b tamset_cmfb

* cmc starts at vcmref, 50 mV below where the held outputs will put it
.ic v(cmc)=0.7 v(xcmfb.cmsp)=0.7 v(xcmfb.cmsn)=0.7 v(xcmfb.outsp)=0.9 v(xcmfb.outsn)=0.9

.control
set num_threads=1
save v(cmc) v(vcm) v(vcmref) v(outp) v(outn)
tran 0.1n 2900n

* cmc at the end of each phase 1, once before the first phase 2 and then every period
let failed = 0
let samples = vector(15)
let k = 0
while k < 15
  let t_sample = 99e-9 + k*200e-9
  * a failed meas keeps the old value, so each one starts from a level cmc never takes
  let cmc_k = -1
  meas tran cmc_k find v(cmc) at=$&t_sample
  if cmc_k < 0
    let failed = 1
  else
    let samples[k] = cmc_k
  end
  let k = k + 1
end
let vcm_end = -1
let vcmref_end = -1
let outp_end = -1
let outn_end = -1
meas tran vcm_end find v(vcm) at=2899n
meas tran vcmref_end find v(vcmref) at=2899n
meas tran outp_end find v(outp) at=2899n
meas tran outn_end find v(outn) at=2899n
if vcm_end < 0 | vcmref_end < 0 | outp_end < 0 | outn_end < 0
  let failed = 1
end

if failed = 0
  let final = samples[14]
  let move_mv = 1000*(final - samples[0])
  echo "cmc_move_mv = $&move_mv"

  * share of the remaining error that each of the first three periods removes
  let n = 1
  while n < 4
    let share = (samples[n] - samples[n - 1])/(final - samples[n - 1])
    echo "share = $&share"
    let n = n + 1
  end

  * what is left at cmc against the held output common mode, the error that the loop would
  * see at its output
  let offset_mv = 1000*(final - vcmref_end - ((outp_end + outn_end)/2 - vcm_end))
  echo "offset_mv = $&offset_mv"
else
  echo "a sample of cmc was not found"
end
.endc
.end
