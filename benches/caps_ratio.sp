tamset capacitor array ratio

* top plates held at ac ground through the current probes
vtp tp 0 0.9
vtn tn 0 0.9
vb1p b1p 0 0.9 ac 0
vb2p b2p 0 0.9 ac 0
vb1n b1n 0 0.9 ac 0
vb2n b2n 0 0.9 ac 0
xdut tp tn b1p b2p b1n b2n 0 tamset_caps

.control
set num_threads=1
setplot const
let omega = 2*pi*1e6
let caps = vector(4)
let failed = 0

* drive one bottom plate at a time
let k = 0
while k < 4
  alter @vb1p[acmag] = 0
  alter @vb2p[acmag] = 0
  alter @vb1n[acmag] = 0
  alter @vb2n[acmag] = 0
  if k = 0
    alter @vb1p[acmag] = 1
  end
  if k = 1
    alter @vb2p[acmag] = 1
  end
  if k = 2
    alter @vb1n[acmag] = 1
  end
  if k = 3
    alter @vb2n[acmag] = 1
  end
  ac lin 1 1meg 1meg
  if k < 2
    let caps[k] = imag(i(vtp))/omega
  else
    let caps[k] = imag(i(vtn))/omega
  end
  if caps[k] <= 0
    let failed = 1
  end
  let k = k + 1
end

if failed = 0
  let c1p = caps[0]*1e12
  let c2p = caps[1]*1e12
  let c1n = caps[2]*1e12
  let c2n = caps[3]*1e12
  let ratio_p = caps[0]/caps[1]
  let ratio_n = caps[2]/caps[3]
  let error_p = 100*abs(ratio_p/3 - 1)
  let error_n = 100*abs(ratio_n/3 - 1)
  let worst = error_p
  if error_n > error_p
    let worst = error_n
  end
  echo "c1p_pf = $&c1p"
  echo "c2p_pf = $&c2p"
  echo "c1n_pf = $&c1n"
  echo "c2n_pf = $&c2n"
  echo "ratio_p = $&ratio_p"
  echo "ratio_n = $&ratio_n"
  echo "ratio_error_pct = $&worst"
else
  echo "a top plate current was missing or of the wrong sign"
end
.endc
.end
