tamset sampled output noise, two-phase estimate from .noise with the phases held
.include $ROOT/build/tamset_logic.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/held_stage.inc
.include $ROOT/benches/held_logic.inc
.include $ROOT/benches/loads.inc
.param cmc_start=0.713

* reference source for the noise command only
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k

* charge left on the top plates when p1e opens, referred to the output through C2, with the OTA
* input capacitance in pF on cin_value: zero until the control block sets it from the .ac point of the
* held phase 1
.param c1=1.5p c2=0.5p
vcin cin_value 0 dc 0
bcharge q1 0 v = (c1*(v(tp) - v(b1p)) + c2*(v(tp) - v(b2p)) + 1e-12*v(cin_value)*v(tp) - c1*(v(tn) - v(b1n)) - c2*(v(tn) - v(b2n)) - 1e-12*v(cin_value)*v(tn))/c2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let vsup = @vdd[dc]
set vsup = "$&vsup"
let cmc_default = @vhold_cmc[dc]
set cmc_default = "$&cmc_default"

foreach phase 2 1
  .include $ROOT/benches/held_op.ctl

  * phase 1 leaves the top-plate charge, phase 2 the closed-loop noise at the output.
  * The analysis solves its own operating point; at ss_hot in phase 1 Newton from zero ended in
  * the transient fallback at another point (10.8 uV), so it starts with gmin stepping, and
  * the post step fails the run if the log still shows a fallback.
  option noopiter
  if $phase = 2
    noise v(vop, von) vnoise_ref dec 20 1k 10g
  else
    * OTA input capacitance at the held point, each input to a differential drive: the loop
    * probes in series with the OTA inputs driven at 10 MHz, the current into each input minus
    * that of its probe, over the voltage at the OTA side of the probes; the probes back to zero
    alter vprobe_p acmag = 0.5
    alter vprobe_n acmag = -0.5
    ac lin 1 10meg 10meg
    let cin_pf = 1e12*imag((i(vprobe_n) - i(vprobe_p))/(v(tp_ota) - v(tn_ota)))/(2*pi*real(frequency))
    echo "cin_pf = $&cin_pf"
    alter vprobe_p acmag = 0
    alter vprobe_n acmag = 0
    alter vcin dc = cin_pf
    noise v(q1) vnoise_ref dec 20 1k 10g
  end
  setplot previous
  wrdata noise_phase{$phase}.dat onoise_spectrum
end
.endc
.end
