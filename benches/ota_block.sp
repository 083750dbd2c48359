tamset ota open-loop gain at its terminals
.include $ROOT/netlist/tamset_bias.spice

vsupply vdd 0 {vdd}
iref vdd iref dc 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnc vbp vbpc vcmref tamset_bias
xdut vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpc tamset_ota

* next stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bench servos
* the cmc servo stands in for the cmfb and holds the output common mode at 0.9 v.
* the differential servo sets the output to zero at dc only, since 1 meg with 1 kf opens it above 1 hz.
ecm cm_drive 0 vol='v(vcmref) + 100*(0.5*v(outp) + 0.5*v(outn) - 0.9)'
lcm cm_drive cmc 1e6
ediff diff_error 0 vol='v(outn) - v(outp)'
rdiff diff_error diff_hold 1meg
cdiff diff_hold 0 1k
vicm icm 0 0.9
vac stimulus 0 dc 0 ac 1
einp inp icm vol='0.5*v(diff_hold) + 0.5*v(stimulus)'
einn inn icm vol='-0.5*v(diff_hold) - 0.5*v(stimulus)'

* the servo loops make the operating point hard to find, so it starts at the target
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.7

.control
set num_threads=1
op
let cm_mv = 1000*abs(0.5*v(outp) + 0.5*v(outn) - 0.9)
let diff_mv = 1000*abs(v(outp) - v(outn))
set cm_mv = "$&cm_mv"
if cm_mv > 5 or diff_mv > 5
  echo "operating point off target"
else
  ac dec 10 10 100
  let gdb = vdb(outp, outn)
  let gain = gdb[0]
  echo "gain_db = $&gain"
  echo "op_cm_mv = $cm_mv"
end
.endc
.end
