cmfb switch on-resistance from 0.55 to 1.25 V and the time constant with Cs, phases at the rails

vsup vdd 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0

* both phases closed, so each side's two gates carry one current from vcm to its output and
* from vcmref to cmc, 20 mV end to end about the swept level
vlevel level 0 0.9
vhigh high level dc 0.01 ac 0
vhigh_ref high_ref level 0.01
vlow level low 0.01
vdvcm high vcm 0
vdvcmref high_ref vcmref 0
vdoutp outp low 0
vdoutn outn low 0
vdcmc cmc low 0

xcmfb vdd 0 outp outn vcm vcmref cmc p1 p1b p2 p2b tamset_cmfb

.control
set num_threads=1
let vsup = @vsup[dc]

* Cs with its own parasitics, from the current that vcm drives into both sides at 1 MHz with
* phase 1 closed and phase 2 open
alter vp2 dc = 0
alter vp2b dc = $&vsup
alter vhigh acmag = 1
ac lin 1 1meg 1meg
let cs_pf = 1e12*mag(i(vdvcm))/(2*pi*1e6)/2
set acplot = $curplot
alter vhigh acmag = 0
alter vp2 dc = $&vsup
alter vp2b dc = 0

dc vlevel 0.55 1.25 0.01

* drops across each gate, read on the labelled inner nets
let r_vcm_p = (v(vcm) - v(xcmfb.outsp))/i(vdoutp)
let r_out_p = (v(xcmfb.outsp) - v(outp))/i(vdoutp)
let r_vcm_n = (v(vcm) - v(xcmfb.outsn))/i(vdoutn)
let r_out_n = (v(xcmfb.outsn) - v(outn))/i(vdoutn)

* the two sides share vcmref and cmc, so each carries half of the cmc current; the printed
* mismatch of cmsp and cmsn shows how far that holds
let i_side = i(vdcmc)/2
let r_ref_p = (v(vcmref) - v(xcmfb.cmsp))/i_side
let r_cmc_p = (v(xcmfb.cmsp) - v(cmc))/i_side
let r_ref_n = (v(vcmref) - v(xcmfb.cmsn))/i_side
let r_cmc_n = (v(xcmfb.cmsn) - v(cmc))/i_side
let side_mismatch = abs(v(xcmfb.cmsp) - v(xcmfb.cmsn))/abs(v(vcmref) - v(cmc))

let points = length(r_vcm_p)
let cs_pf = {$acplot}.cs_pf
if points < 71
  echo "dc sweep stopped after $&points of 71 points"
else
  if cs_pf < 0.1
    echo "Cs reads $&cs_pf pF, so the ac run failed"
  else
    let ron_vcm = vecmax(r_vcm_p) > vecmax(r_vcm_n) ? vecmax(r_vcm_p) : vecmax(r_vcm_n)
    let ron_ref = vecmax(r_ref_p) > vecmax(r_ref_n) ? vecmax(r_ref_p) : vecmax(r_ref_n)
    let ron_out = vecmax(r_out_p) > vecmax(r_out_n) ? vecmax(r_out_p) : vecmax(r_out_n)
    let ron_cmc = vecmax(r_cmc_p) > vecmax(r_cmc_n) ? vecmax(r_cmc_p) : vecmax(r_cmc_n)
    let ron_p1 = ron_vcm > ron_ref ? ron_vcm : ron_ref
    let ron_p2 = ron_out > ron_cmc ? ron_out : ron_cmc
    let ron_kohm = (ron_p1 > ron_p2 ? ron_p1 : ron_p2)/1000
    let ron_vcm_kohm = ron_vcm/1000
    let ron_ref_kohm = ron_ref/1000
    let ron_out_kohm = ron_out/1000
    let ron_cmc_kohm = ron_cmc/1000
    let mismatch_pct = 100*vecmax(side_mismatch)

    * the two gates of each phase sit in series with Cs
    let tau_p1_ns = (ron_vcm + ron_ref)*cs_pf*1e-3
    let tau_p2_ns = (ron_out + ron_cmc)*cs_pf*1e-3
    let tau_ns = tau_p1_ns > tau_p2_ns ? tau_p1_ns : tau_p2_ns
    echo "ron_vcm_kohm = $&ron_vcm_kohm"
    echo "ron_vcmref_kohm = $&ron_ref_kohm"
    echo "ron_out_kohm = $&ron_out_kohm"
    echo "ron_cmc_kohm = $&ron_cmc_kohm"
    echo "ron_kohm = $&ron_kohm"
    echo "side_mismatch_pct = $&mismatch_pct"
    echo "cs_pf = $&cs_pf"
    echo "tau_p1_ns = $&tau_p1_ns"
    echo "tau_p2_ns = $&tau_p2_ns"
    echo "tau_ns = $&tau_ns"
  end
end
.endc
.end
