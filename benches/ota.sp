tamset ota open loop

vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
iref vdd iref dc 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnc vbp vbpc vcmref tamset_bias
xdut vdd_ota 0 inp inn outp outn cmc vbn vbnc vbp vbpc tamset_ota

* cmfb held in phase 2
vcm vcm_src 0 0.9
rcm vcm_src vcm 200
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
xcmfb vdd 0 outp outn vcm vcmref cmc p1 p1b p2 p2b tamset_cmfb

* next stage and feedback network, loop opened at the top plates
xnextp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnextn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2p tp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2n tn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1p tp 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc1n tn 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
ltp tp vcm_src 1e6
ltn tn vcm_src 1e6

* bench servos
* the cmc servo is bench equipment that stands in for the cmfb and holds the output common mode at 0.9 v.
* the differential servo sets the output to its target at dc only, since 1 meg with 1 kf opens it above 1 hz.
ecm cm_drive 0 vol='v(vcmref) + 100*(0.5*v(outp) + 0.5*v(outn) - 0.9)'
lcm cm_drive cmc 1e6
vtarget output_target 0 dc 0
ediff diff_error 0 vol='v(output_target) - v(outp) + v(outn)'
rdiff diff_error diff_hold 1meg
cdiff diff_hold 0 1k
vicm icm 0 0.9
vac stimulus 0 dc 0 ac 1
einp inp icm vol='0.5*v(diff_hold) + 0.5*v(stimulus)'
einn inn icm vol='-0.5*v(diff_hold) - 0.5*v(stimulus)'

* the servo loops leave ngspice without a start at some sizes and corners, and its
* fallbacks then land on a point off target or one that the ac analysis does not share
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.7 v(xdut.tail)=0.3 v(xdut.sinkp)=0.25 v(xdut.sinkn)=0.25
+ v(xdut.foldp)={vdd - 0.2} v(xdut.foldn)={vdd - 0.2}

.control
set num_threads=1
setplot const
let failed = 0
let supply = 0
let tail = 0
let gm1 = 0
let ugf = 0
let gains = vector(3)
let margin_low = vector(3)
let targets = vector(3)
let targets[0] = 0
let targets[1] = 0.7
let targets[2] = -0.7

* gain at vcm and at the swing ends
let k = 0
while k < 3
  alter vtarget dc = targets[k]
  op
  let cm_error = abs(0.5*v(outp) + 0.5*v(outn) - 0.9)
  let diff_error = abs(v(outp) - v(outn) - targets[k])
  if cm_error > 0.005 or diff_error > 0.005
    let wanted = targets[k]
    echo "operating point off target at output $&wanted V"
    let failed = 1
  end
  if k = 0
    let supply = 1e6*i(vota)
    let tail = 1e6*@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
    let gm1 = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  end
  ac dec 20 10 10g
  let gdb = vdb(outp, outn)
  let gains[k] = gdb[0]
  if k = 0
    let above = gdb gt 0
    let n = mean(above)*length(above)
    if n > 0 and n < length(gdb)
      let f1 = real(frequency[n-1])
      let f2 = real(frequency[n])
      let g1 = gdb[n-1]
      let g2 = gdb[n]
      let ugf = 1e-6*exp(ln(f1) + (ln(f2) - ln(f1))*g1/(g1 - g2))
    end
  end
  let k = k + 1
end

* headroom at input common mode 0.95 v
alter vicm dc = 0.95
let k = 0
while k < 3
  alter vtarget dc = targets[k]
  op
  let cm_error = abs(0.5*v(outp) + 0.5*v(outn) - 0.9)
  let diff_error = abs(v(outp) - v(outn) - targets[k])
  if cm_error > 0.005 or diff_error > 0.005
    let wanted = targets[k]
    echo "operating point off target at output $&wanted V, input 0.95 V"
    let failed = 1
  end
  let m1 = 1000*(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m2 = 1000*(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m3 = 1000*(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let m4 = 1000*(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat])
  let m5 = 1000*(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
  let m6 = 1000*(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
  let m7 = 1000*(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])
  let m8 = 1000*(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  let m9 = 1000*(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let m10 = 1000*(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat])
  let m11 = 1000*(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat])
  let m12 = 1000*(@m.xdut.xm12.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm12.msky130_fd_pr__nfet_01v8[vdsat])
  let m13 = 1000*(@m.xdut.xm13.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm13.msky130_fd_pr__nfet_01v8[vdsat])
  let low = m1
  if m2 < low
    let low = m2
  end
  if m3 < low
    let low = m3
  end
  if m4 < low
    let low = m4
  end
  if m5 < low
    let low = m5
  end
  if m6 < low
    let low = m6
  end
  if m7 < low
    let low = m7
  end
  if m8 < low
    let low = m8
  end
  if m9 < low
    let low = m9
  end
  if m10 < low
    let low = m10
  end
  if m11 < low
    let low = m11
  end
  if m12 < low
    let low = m12
  end
  if m13 < low
    let low = m13
  end
  let margin_low[k] = low
  let wanted = targets[k]
  echo "vds-vdsat m1 $&m1 mV at differential output $&wanted V"
  echo "vds-vdsat m2 $&m2 mV at differential output $&wanted V"
  echo "vds-vdsat m3 $&m3 mV at differential output $&wanted V"
  echo "vds-vdsat m4 $&m4 mV at differential output $&wanted V"
  echo "vds-vdsat m5 $&m5 mV at differential output $&wanted V"
  echo "vds-vdsat m6 $&m6 mV at differential output $&wanted V"
  echo "vds-vdsat m7 $&m7 mV at differential output $&wanted V"
  echo "vds-vdsat m8 $&m8 mV at differential output $&wanted V"
  echo "vds-vdsat m9 $&m9 mV at differential output $&wanted V"
  echo "vds-vdsat m10 $&m10 mV at differential output $&wanted V"
  echo "vds-vdsat m11 $&m11 mV at differential output $&wanted V"
  echo "vds-vdsat m12 $&m12 mV at differential output $&wanted V"
  echo "vds-vdsat m13 $&m13 mV at differential output $&wanted V"
  let k = k + 1
end

if failed = 0
  let gain = gains[0]
  echo "gain_db = $&gain"
  let swing = gains[1]
  if gains[2] < swing
    let swing = gains[2]
  end
  echo "gain_swing_db = $&swing"
  echo "gm1_ms = $&gm1"
  if ugf > 0
    echo "ugf_mhz = $&ugf"
  else
    echo "unity-gain frequency not found"
  end
  let margin = margin_low[0]
  echo "vdsat_margin_mv = $&margin"
  let swing_margin = margin_low[1]
  if margin_low[2] < swing_margin
    let swing_margin = margin_low[2]
  end
  echo "vdsat_margin_swing_mv = $&swing_margin"
  echo "supply_ua = $&supply"
  echo "tail_ua = $&tail"
end
.endc
.end
