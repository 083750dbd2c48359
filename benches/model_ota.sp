tamset model parameters of the ota at its terminals
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
vicm icm 0 0.9

* open loop with free outputs, for the gain
iref vdd iref dc 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnc vbp vbpc vcmref tamset_bias
xdut vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpc tamset_ota

* bench servos
* the cmc servo stands in for the cmfb and holds the output common mode at 0.9 v.
* the differential servo sets the output to its target at dc only, since 1 meg with 1 kf opens it above 1 hz.
ecm cm_drive 0 vol='v(vcmref) + 100*(0.5*v(outp) + 0.5*v(outn) - 0.9)'
lcm cm_drive cmc 1e6
vtarget output_target 0 dc 0
ediff diff_error 0 vol='v(output_target) - v(outp) + v(outn)'
rdiff diff_error diff_hold 1meg
cdiff diff_hold 0 1k
einp inp icm vol='0.5*v(diff_hold)'
einn inn icm vol='-0.5*v(diff_hold)'
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.7

* outputs held at 0.9 v, for the short-circuit transconductance, capacitances, noise and slewing
iref_held vdd iref_held dc 10u
rref_held iref_held 0 10meg
cref_held iref_held 0 1p
xbias_held vdd 0 iref_held vbn_held vbnc_held vbp_held vbpc_held vcmref_held tamset_bias
xheld vdd 0 inp_held inn_held outp_held outn_held cmc_held vbn_held vbnc_held vbp_held vbpc_held tamset_ota
vout_p outp_held 0 dc 0.9 ac 0
vout_n outn_held 0 dc 0.9 ac 0
vcmc cmc_held 0 dc 0.7
vstep step 0 dc 0 ac 1 pwl(0 0 2n 0 3n 0.4 30n 0.4 31n -0.4)
einp_held inp_drive icm vol='0.5*v(step)'
einn_held inn_drive icm vol='-0.5*v(step)'
vsense_p inp_drive inp_held 0
vsense_n inn_drive inn_held 0

* noiseless copies of the output currents, since .noise reads a voltage
hnoise_p noise_p 0 vout_p 1
hnoise_n noise_n 0 vout_n 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* cmc of the free outputs at vcm holds the held outputs without common-mode current
op
let cmc_level = v(cmc)
alter vcmc dc = cmc_level

* input that holds each differential output
foreach target -0.7 -0.525 -0.35 -0.175 -0.01 0 0.01 0.175 0.35 0.525 0.7
  alter vtarget dc = $target
  op
  let vod = v(outp) - v(outn)
  let vin = v(diff_hold)
  let cm = 0.5*v(outp) + 0.5*v(outn)
  echo "transfer $target $&vod $&vin $&cm"
end
alter vtarget dc = 0

* transconductance and input capacitance, outputs shorted to ac ground
ac lin 10 1meg 10meg
let f = real(frequency)
let gm_real = real(i(vout_p) - i(vout_n))
let gm_imag = imag(i(vout_p) - i(vout_n))
let cin_p = imag(i(vsense_p))/(2*pi*f*0.5)
let cin_n = -imag(i(vsense_n))/(2*pi*f*0.5)
wrdata ota_input.dat gm_real gm_imag cin_p cin_n

* output capacitance, inputs at ac ground
alter vstep acmag = 0
alter vout_p acmag = 0.5
alter vout_n acmag = -0.5
ac lin 10 1meg 10meg
let f = real(frequency)
let cout_p = -imag(i(vout_p))/(2*pi*f*0.5)
let cout_n = imag(i(vout_n))/(2*pi*f*0.5)
wrdata ota_output.dat cout_p cout_n
alter vout_p acmag = 0
alter vout_n acmag = 0
alter vstep acmag = 1

* short-circuit output noise current, i_p - i_n
noise v(noise_p, noise_n) vstep dec 10 1meg 100meg
setplot previous
wrdata ota_noise.dat onoise_spectrum

* output current against a large input step, then at dc around the edge of the linear range
tran 0.05n 60n
let current = (i(vout_p) - i(vout_n))/2
wrdata ota_step.dat current
dc vstep 0.06 0.2 0.02
let current = (i(vout_p) - i(vout_n))/2
wrdata ota_current.dat current
.endc
.end
