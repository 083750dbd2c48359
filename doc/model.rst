Tamset behavioural model
========================

The behavioural model (tamset/model.py) describes the amplifying phase of the stage: its gain
with the OTA's finite gain, its settling with slewing, the gain spread from the matching of the
MIM units, and the two-phase kT/C noise. Its parameters are measured at the terminals of the
blocks at each corner, and it is compared with the stage on transistors at the same corner by
one command bench, ``model`` in signoff/tamset.toml (tamset/model_bench.py). The bench runs
four decks of its own through the models and netlist that signoff sets, the drawn blocks being
their extracted layouts (capacitance only):

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
   * - benches/model_ota.sp
     - OTA and bias block, open loop, held by bench servos and with its outputs held at 0.9 V
   * - benches/model_switch.sp
     - switch block in the amplifying phase, DC sweep from 0.55 to 1.25 V
   * - benches/model_caps.sp
     - capacitor array, switch block, CMFB, test multiplexer and next stage, amplifying phase,
       AC at 10 MHz with every node at 0.9 V, then the output loads at 10 and 40 MHz with the
       outputs at the final output of the step (1.25 and 0.55 V)
   * - benches/settle.sp, stopped at 1.25 us
     - the whole stage on transistors with the settle bench's sources, loads, clock and logic,
       and a fine time grid on the last rise of p2

No parameter is taken from the stage transient that the model is compared with, and no deck
reads a device quantity (@m).

Equations
---------

The sections named are those of "Switched Capacitor Gain Stages" (Advanced Analog Integrated
Circuits lecture notes, B. E. Boser). Capacitances and currents are per side, and the output
and its error are differential.

The feedback factor and the load of the OTA in the amplifying phase are those of section "SC
Noise Analysis" (Total Integrated Amplifier Noise), with the OTA input Cin and the top plate's
own parasitic Cp in the top-plate capacitance::

    beta   = C2/(C1 + C2 + Cin + Cp)
    C_Ltot = CL + C_cmfb + C_out + (1 - beta) C2

The gain is the charge conservation of section "Switched Capacitor Gain Stage" with the usual
finite-gain factor, which the notes do not cover::

    G = (1 + C1/C2)/(1 + 1/(A0 beta))

A0 is the OTA's gain from zero to the final output of the step, 0.7 V differential over the
input that holds it, since the static error of a sample is set by the gain over its whole
swing.

The notes do not cover slewing. Each side of the OTA delivers i = I_slew tanh(gm v/I_slew) for
an input v = beta e/2, the law of a differential pair with the measured slewing current, and
C_Ltot de/dt = -2 i. The transconductance is gm = C_Ltot/(beta tau), the one that gives the
loop's own time constant tau (below). With k = C_Ltot/(I_slew tau) the error e left of the
output step then follows::

    sinh(k e/2) = sinh(k e0/2) exp(-t/tau)

While e is well above the linear range 2/k the output ramps at 2 I_slew/C_Ltot, and well inside
it the error decays with tau. With tau = C_Ltot/(beta gm1) the law has the measured gm1.

The output starts each amplifying phase at zero, the reset state that phase 1 leaves by
shorting the outputs together, so e0 is the whole final value G vid. On the transistors the
outputs stay within 0.04 mV of zero until p1e falls. When p1 then opens the sampling switches,
the OTA runs open loop for the 1.3 to 2.7 ns before p2 rises, and its outputs reach -22 to
-32 mV (transistor_start_mv of the bench). Starting the model from the transistors' output at
the p2 edge instead of zero moves its 20 ns difference from 0.021, -0.028, -0.043 and 0.017%
of full scale (tt, ss_hot, ss_cold, ff_cold) to -0.006, -0.122, -0.068 and 0.011%, which is
worse at both slow corners, so the model keeps the reset state. The capacitive divider would
also give a small jump at the start of the phase, which the transistors do not show, so the
model has no initial jump.

The sampled noise is the sum of the two phases of section "SC Noise Analysis" (Total Noise from
Phases 1 & 2), twice for the two uncorrelated sides::

    vn^2 = 2 kT/beta (1/C2 + alpha gamma/C_Ltot)

It is an estimate, as the noise bench's figure is, and leaves out the switches' own noise in
phase 2 as the notes do. The gain spread draws each of the eight units of C1 and C2 with the
kit's relative sigma sw_mm_cmim/sqrt(W L) (4.7e-3 in the kit's global models, 0.0300% for
the 15.66 um units) about the measured C1/C2, and takes the mean of the two sides' gains. The
notes do not cover mismatch.

Loop time constant
~~~~~~~~~~~~~~~~~~

The single pole C_Ltot/(beta gm1) of the notes misses the transistors' settling by up to 11%.
Two parts of the loop that it leaves out pull in opposite directions. The OTA's
transconductance lags by 0.026 to 0.033 rad at 10 MHz, which the model takes as a delay t_d of
0.41 to 0.53 ns, and that speeds the loop up by about t_d. Taken as one pole instead, the same
lag gives a tau 0.5 to 1.0% shorter, further from the transistors. Part of the output load
sits behind a resistance: the CMFB's switched capacitors behind their small switches, and the
next stage's sampling capacitor behind its sampling switch. Those branches slow the loop. The
model takes tau as -1/s at the slowest real root of::

    s C_direct + sum s C_k/(1 + s tau_k) + beta gm1 exp(-s t_d) = 0

with one branch C_k, tau_k for the CMFB and one for the next stage. C_direct is the rest of the
output load with C_out and (1 - beta) C2 added, as in C_Ltot. With no branches and no delay
tau is C_Ltot/(beta gm1). The notes take the OTA and the loads as ideal.

The branches' resistances depend on the output level, and the end of the settling runs at the
final output, so the loads are measured there. At ss_cold the CMFB branch has a time constant
of 3.7 ns with both outputs at 0.9 V and 2.5 ns at 1.25 and 0.55 V, and the loads at 0.9 V
would give a tau of 5.0 ns. The table compares tau with the time constant of the transistors'
error from 11 to 20 ns into the phase, fitted in the runs named under Parameters:

.. list-table::
   :header-rows: 1

   * - Time constant, ns
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - transistors, 11 to 20 ns
     - 4.064
     - 5.574
     - 4.234
     - 3.103
   * - C_Ltot/(beta gm1)
     - 4.301 (+5.8%)
     - 5.519 (-1.0%)
     - 3.983 (-5.9%)
     - 3.451 (+11.2%)
   * - tau of the model
     - 4.044 (-0.5%)
     - 5.522 (-0.9%)
     - 4.168 (-1.5%)
     - 3.092 (-0.4%)

Slewing law
~~~~~~~~~~~

A hard switch-over, a ramp at 2 I_slew/C_Ltot down to the linear range and then an exponential,
was tried first. It assumes the whole slewing current at the edge of the linear range, where
the OTA delivers 0.78 to 0.79 of it (knee_share of the bench, from the OTA's DC current at a
differential input of 2 I_slew/gm1; the tanh law gives 0.76). At 20 ns it differs from the
transistors by 0.040 to 0.189% of full scale, against 0.017 to 0.043% for the tanh law. The
bench still prints that law's figures (agreement20_piecewise_pct, agreement45_piecewise_pct).

The tanh law keeps the ramp at 2 I_slew/C_Ltot and takes its transconductance from tau. The
other choice, gm1 in the tanh and time scaled to tau, also scales the ramp, and gives 0.023 to
0.055% at 20 ns (worst at ss_cold).

Switch resistance
~~~~~~~~~~~~~~~~~

The C2 switch in series with C2 and the rest of the top plate, and half the C1 switch in series
with C1, add a time constant of 3.2% (ff_cold) to 7.6% (ss_cold) of tau at the highest
on-resistance from 0.55 to 1.25 V (switch_tau_share_pct). They sit in the feedback path, and
with the OTA as one pole they move the loop's slow root by 0.2% at most. The model leaves them
out of tau, and the on-resistances are printed as parameters.

Parameters
----------

Each parameter is measured at a block's terminals:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measurement
   * - gm1
     - (i_p - i_n)/vid of the OTA with its outputs held at 0.9 V, AC at 1 MHz
   * - t_d
     - phase lag of the same current at 10 MHz over 2 pi 10 MHz
   * - A0
     - 0.7 V over the input that holds +0.7 V differential at the outputs, with servos holding
       their common mode at 0.9 V; the small-signal gain at zero output is printed as a0_small_db
   * - I_slew
     - (i_p - i_n)/2 with the outputs held, about 20 ns after a 0.4 V differential input step,
       mean of the two polarities
   * - Cin, C_out
     - OTA input with the outputs held, and OTA output with the inputs held, differential AC at 10 MHz
   * - alpha gamma
     - density of the short-circuit noise current i_p - i_n at 10 MHz over 8 kT gm1
   * - C1, C2, Cp
     - bottom-plate currents of the extracted array with its top plates driven, and the top
       plates' remaining load with the switch block's junctions on them
   * - CL
     - next stage while it samples, open test-bus gates, and the switch block on the output
       with the C2 switch closed (0.26 pF of CL)
   * - C_cmfb
     - CMFB in the amplifying phase with cmc held at the bias block's reference level
   * - C_direct, C_k, tau_k
     - the same output loads with the outputs at 1.25 and 0.55 V, capacitance C and
       conductance G at 10 and 40 MHz; see below
   * - R_fb, R_mid
     - highest on-resistance of the C2 and C1 switches from 0.55 to 1.25 V

A branch C_k behind a resistance R has G/w^2 = C_k tau_k/(1 + (w tau_k)^2) with tau_k = R C_k,
so the fall of G/w^2 from 10 to 40 MHz gives tau_k, G/w^2 at 10 MHz then gives C_k, and the
rest of the load's capacitance at 10 MHz is direct. A load whose G/w^2 does not fall is taken
whole behind one resistance, with tau_k = G/(w^2 C), which is the same to first order. The CMFB
and the next stage with the test bus are each split so, and the switch block's junctions are
direct.

The parameters at each corner are from the model bench at commit 566a6a4, run as ``signoff sim
CONFIG model --corner CORNER`` with a copy of signoff/tamset.toml that leaves the OTA on its
schematic, since the OTA was scaled by 1.7 and its layout is being redrawn. The CMFB and the
capacitor array are their extracted layouts:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm1, mS
     - 2.663
     - 2.227
     - 3.023
     - 3.093
   * - A0 to 0.7 V, dB (small-signal)
     - 67.7 (68.3)
     - 65.3 (66.8)
     - 67.7 (68.5)
     - 67.9 (68.2)
   * - I_slew, uA
     - 167.5
     - 167.9
     - 164.6
     - 167.3
   * - Cin, pF
     - 0.414
     - 0.402
     - 0.425
     - 0.427
   * - C_out, pF
     - 0.181
     - 0.200
     - 0.191
     - 0.164
   * - CL, pF
     - 1.394
     - 1.524
     - 1.466
     - 1.273
   * - C_cmfb, pF
     - 0.340
     - 0.376
     - 0.370
     - 0.303
   * - C1, C2, pF
     - 1.567, 0.522
     - 1.759, 0.587
     - 1.759, 0.587
     - 1.386, 0.462
   * - Cp, pF
     - 0.063
     - 0.063
     - 0.063
     - 0.062
   * - C_Ltot, pF
     - 2.332
     - 2.564
     - 2.491
     - 2.111
   * - beta
     - 0.2036
     - 0.2086
     - 0.2069
     - 0.1977
   * - C_Ltot/(beta gm1), ns
     - 4.301
     - 5.519
     - 3.983
     - 3.451
   * - t_d, ns
     - 0.464
     - 0.528
     - 0.436
     - 0.409
   * - C_direct at the final output, pF
     - 0.771
     - 0.785
     - 0.814
     - 0.730
   * - CMFB branch, pF / ns
     - 0.218 / 1.56
     - 0.245 / 2.68
     - 0.242 / 2.47
     - 0.192 / 0.90
   * - next-stage branch, pF / ns
     - 0.677 / 0.32
     - 0.825 / 0.44
     - 0.754 / 0.38
     - 0.580 / 0.21
   * - tau, ns
     - 4.044
     - 5.522
     - 4.168
     - 3.092
   * - alpha gamma
     - 4.68
     - 4.96
     - 4.47
     - 4.45
   * - R_fb, R_mid, ohm
     - 259, 167
     - 355, 230
     - 464, 297
     - 182, 116
   * - gain G
     - 3.9911
     - 3.9889
     - 3.9913
     - 3.9909
   * - sampled noise, uV rms (estimate)
     - 399
     - 438
     - 330
     - 373
   * - CPU time of the bench, s
     - 47
     - 40
     - 44
     - 48

The CPU time follows the load of the machine.

C_Ltot at ss_hot is 2.56 pF where the settling budget of the plan took 1.88 pF: the switch
block on the output adds 0.26 pF that the budget left out, the CMFB presents 0.38 pF against
0.22 pF and the next stage 1.26 pF against 1.12 pF.

Agreement with the transistors
------------------------------

Both sides read the error of the differential output against 4.00 times the sampled input,
20, 45 and 90 ns into the amplifying phase (from p2 rising through half the supply), as a
share of the 1.4 V differential full scale. The row model_agreement (locked, at most 0.05%)
reads the 90 ns difference and the row model_agreement_45ns (the project's, at most 0.04%) the
45 ns one. The bench prints the 20 ns figures as agreement20_pct, agreement20_gm1_half_pct and
agreement20_slew_half_pct. The figures are from the same runs as the parameters:

.. list-table::
   :header-rows: 1

   * - Figure, % of full scale
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error at 90 ns, model / transistors
     - -0.1118 / -0.1263
     - -0.1384 / -0.1553
     - -0.1090 / -0.1184
     - -0.1137 / -0.1273
   * - difference at 90 ns (model_agreement, 0.05)
     - 0.0145
     - 0.0169
     - 0.0095
     - 0.0136
   * - error at 45 ns, model / transistors
     - -0.1127 / -0.1283
     - -0.1551 / -0.1746
     - -0.1103 / -0.1209
     - -0.1138 / -0.1283
   * - difference at 45 ns (model_agreement_45ns, 0.04)
     - 0.0156
     - 0.0194
     - 0.0106
     - 0.0146
   * - difference at 45 ns with gm1 halved
     - 0.1972
     - 0.7707
     - 0.1697
     - 0.0334
   * - difference at 45 ns with I_slew halved
     - 0.0149
     - 0.0110
     - 0.0094
     - 0.0145
   * - error at 20 ns, model / transistors
     - -0.5584 / -0.5791
     - -1.6876 / -1.6599
     - -0.6398 / -0.5973
     - -0.2201 / -0.2369
   * - difference at 20 ns (agreement20_pct)
     - 0.0208
     - 0.0277
     - 0.0425
     - 0.0168
   * - difference at 20 ns with gm1 halved
     - 4.098
     - 6.626
     - 3.793
     - 2.252
   * - difference at 20 ns with I_slew halved
     - 0.3426
     - 0.8049
     - 0.5291
     - 0.1108
   * - difference at 20 ns, hard switch-over
     - 0.1061
     - 0.1890
     - 0.0642
     - 0.0401
   * - transistors' output at the p2 edge, mV
     - -28.7
     - -32.3
     - -22.5
     - -22.2

At 90 ns the transistors have settled, so model_agreement compares the static error alone
(finite gain and C1/C2), which the model gets within 0.017% of full scale. Since the OTA was
scaled the stage has also nearly settled by 45 ns at every corner. Half the slewing current
moves the 45 ns figure by 0.008% at most (ss_hot), and half the gm1 leaves it at 0.033% at
ff_cold, inside the 0.04% bound, so the 45 ns row no longer tests the settling.

At 20 ns the true model differs from the transistors by 0.017% (ff_cold) to 0.043% (ss_cold).
Half the slewing current gives 0.11% (ff_cold) to 0.80% (ss_hot), and half the gm1 2.25% or
more. A bound between 0.043% and 0.11% therefore passes the true model and fails both halved
models at every corner, with the least margin at ss_cold for the true model and at ff_cold for
the halved slewing current. tests/test_model.py checks with the tt parameters that half the
slewing current moves the 20 ns figure and leaves the 45 ns one.

The early read is at 20 ns, not 25 ns, because of ff_cold. There the stage is within the
model's static difference of its final value by about 23 ns, and at 25 ns half the slewing
current moves the figure by 0.008% only. Earlier reads widen the true model's difference at
the slow corners (0.082% at 18 ns, ss_cold). From 20 to 22 ns the smallest halved difference
stays 2.5 to 2.6 times the largest true one, and 20 ns keeps the most margin at ff_cold, where
the halved slewing current gives 6.6 times the true difference. With C_Ltot/(beta gm1) as tau
the true differences at 20 ns are 0.025 to 0.118%, and at 25 ns the worst of them (0.035%,
ss_cold) is within a factor of 1.5 of the smallest halved one (0.051%, ff_cold).

The transistors' record has a fine time grid on the last rise of p2: a source with corners
every 10 to 15 ps from 2 to 10 ns after the last clock fall, which drives nothing. With the
settle deck's 0.5 ns step alone the p2 crossing comes out 0.24 ns early at ss_hot, and the
transistors' 20 ns error moves by 0.053% of full scale against a run with a 0.05 ns step
throughout. With the grid it stays within 0.0005% of that run at tt and ss_hot. The bench
fails if p2 rises outside the grid.

Records
-------

These records are longer than CI allows. ``make model-records`` runs the model and settle
benches at each corner and then tamset/model_records.py on those runs. The figures below are
from ``make model-records`` on the working tree at commit ddc82cf (extracted core), before the
OTA was scaled and with C_Ltot/(beta gm1) as tau, and have not been rerun since. They are from
the model with the parameters of that run, except the transistors' settling, which is from the
settle bench of the same run.

Linearity
~~~~~~~~~

The error at 90 ns against 4.00 times the input, over inputs from -175 to +175 mV, with the
OTA's gain taken at each output level from the OTA deck's operating points:

.. list-table::
   :header-rows: 1

   * - Corner
     - error at +-175 mV, % of full scale
     - gain of the best straight line
     - largest departure from that line, % of full scale
   * - tt
     - -+0.1054
     - 3.99172
     - 0.0019
   * - ss_hot
     - -+0.1348
     - 3.98975
     - 0.0068
   * - ss_cold
     - -+0.1047
     - 3.99179
     - 0.0021
   * - ff_cold
     - -+0.1041
     - 3.99176
     - 0.0011

The error is odd in the input, so the model sees no second harmonic. The departure from a
straight line is at most 0.0068% of full scale (ss_hot), the bend of the OTA's gain towards the
ends of its swing.

Noise against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate with the parameters of ss_hot (high capacitors) and of ff_cold (low capacitors)
at every temperature. Only kT follows the temperature here, while alpha gamma, gm1 and the
capacitances stay at their corner's values:

.. list-table::
   :header-rows: 1

   * - Temperature, C
     - -40
     - 5
     - 50
     - 95
     - 125
   * - high capacitors, uV rms
     - 325.5
     - 355.5
     - 383.2
     - 409.0
     - 425.3
   * - low capacitors, uV rms
     - 356.8
     - 389.8
     - 420.1
     - 448.4
     - 466.3

Every figure is below the specification's 600 uV, which binds at ss_hot and 125 C (425.3 uV
here, where the noise bench read 443 uV on the extracted core in ``signoff run
signoff/tamset.toml`` at commit 8f65095).

Gain spread
~~~~~~~~~~~

Over 1,000 draws of the MIM units (seed 20261225), the gain has a sigma of 0.000752 (0.0188%)
at every corner, and a 3 sigma of 0.0565%. At tt it ranges from 3.98942 to 3.99392 about a
mean of 3.99159, against the specification's 3.96 to 4.04.

Settling at 10 MS/s
~~~~~~~~~~~~~~~~~~~

The error 45 ns into the amplifying phase as a share of the final value, the definition of the
stretch row settling_45ns (at most 0.1%). The model's figure is given only where the 45 ns
agreement row holds, which it does at every corner in this run:

.. list-table::
   :header-rows: 1

   * - Corner
     - model, %
     - transistors (settling_45ns), %
   * - tt
     - 0.173
     - 0.129
   * - ss_hot
     - 0.735
     - 0.716
   * - ss_cold
     - 0.115
     - 0.118
   * - ff_cold
     - 0.032
     - 0.021

Planted fault
-------------

tests/faults/bias_tail_half_current.patch gives the source that feeds the tail and sink gate
level in the bias block half its width. The bias block stays schematic in the stage, so the
fault reaches the model. ``signoff run signoff/tamset_devices.toml --only faults`` on the tree
at commit ddc82cf caught it by the row ota_gm1 (0.816 mS at ss_hot on the schematic, against
at least 0.96 mS). On a scratch copy of the same tree with the patch applied, the model bench
(``signoff sim signoff/tamset.toml model --corner CORNER``, extracted core) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, without / with the fault
     - ss_hot, without / with the fault
   * - gm1, mS
     - 1.554 / 0.948
     - 1.291 / 0.779
   * - I_slew, uA
     - 98.2 / 51.6
     - 97.7 / 50.8
   * - A0 to 0.7 V, dB
     - 67.6 / 56.3
     - 65.2 / 53.9
   * - tau, ns
     - 6.82 / 11.11
     - 8.85 / 14.58
   * - difference at 90 ns, % of full scale
     - 0.011 / 0.010
     - 0.011 / 0.146
   * - difference at 45 ns, % of full scale
     - 0.011 / 0.220
     - 0.003 / 0.111

With the fault the model no longer follows the stage within either bound at ss_hot, nor at
45 ns at tt, so the model's own rows also fail on it.

Not covered
-----------

The model has no charge injection, no offset, no leakage and no common-mode path, and it starts
each amplifying phase from the reset state, not from where the non-overlap gap leaves the
outputs. Its loop time constant leaves out the switches in the feedback path and takes the
loads' series resistance at the final output only. Its noise
is an estimate with alpha gamma read at 10 MHz, and the noise record holds alpha gamma and the
capacitances at their corner's values across temperature. ``make model-records`` ran twice on
that tree and gave the same records both times, with no failure.
