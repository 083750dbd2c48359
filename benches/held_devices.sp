tamset held phases, OTA devices: saturation, gm1 and the noise contributions of phase 2
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/held_stage.inc
.include $ROOT/benches/held_logic.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713

vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k

.control
set num_threads=1
define gft(tv, ti) (tv*ti - 1)/(tv + ti + 2)
let vsup = @vdd[dc]
set vsup = "$&vsup"
let cmc_default = @vhold_cmc[dc]
set cmc_default = "$&cmc_default"

foreach phase 2 1
  .include $ROOT/benches/held_op.ctl

  * every OTA device saturated
  let op_vds_margin_mv = 1e3
  foreach device xm1 xm2
    let margin = 1000*(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "vds-vdsat {$device} $&margin mV"
    if margin < op_vds_margin_mv
      let op_vds_margin_mv = margin
    end
  end
  foreach device xm3 xm8 xm9 xm10 xm11 xm12 xm13
    let margin = 1000*(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "vds-vdsat {$device} $&margin mV"
    if margin < op_vds_margin_mv
      let op_vds_margin_mv = margin
    end
  end
  foreach device xm4 xm5 xm6 xm7
    let margin = 1000*(@m.xota.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xota.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "vds-vdsat {$device} $&margin mV"
    if margin < op_vds_margin_mv
      let op_vds_margin_mv = margin
    end
  end
  echo "op_vds_margin_mv = $&op_vds_margin_mv"

  if $phase = 2
    * transconductance of the pair and of the sources and sinks that add their noise
    let gm1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gm_source = @m.xota.xm4.msky130_fd_pr__pfet_01v8[gm]
    let gm_sink = @m.xota.xm10.msky130_fd_pr__nfet_01v8[gm] + @m.xota.xm12.msky130_fd_pr__nfet_01v8[gm]
    let gm1_ms = 1000*gm1
    let source_ratio = gm_source/gm1
    let sink_ratio = gm_sink/gm1
    set gm1 = "$&gm1"
    echo "gm1_ms = $&gm1_ms"
    echo "gm_source_ratio = $&source_ratio"
    echo "gm_sink_ratio = $&sink_ratio"

    * load that the unity-gain frequency implies, with beta read on the top plates
    .include $ROOT/benches/loop_dm.ctl
    if unity > 0
      let c_ltot_pf = 1e12*$gm1*beta_dm/(2*pi*unity)
      echo "c_ltot_pf = $&c_ltot_pf"
    end

    * largest device contributions to the phase-2 output noise, integrated to 10 GHz
    noise v(vop, von) vnoise_ref dec 20 1k 10g 1
    print all > contributions.txt
  end
end
.endc
.end
