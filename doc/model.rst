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
the OTA runs open loop until p2 rises (1.3 to 2.7 ns in the runs at commit 566a6a4), and its
outputs reach -22 to -32 mV (transistor_start_mv of the bench). In the runs at commit 566a6a4,
starting the model from the transistors' output at the p2 edge instead of zero moved its 20 ns
difference from 0.021, -0.028, -0.043 and 0.017% of full scale (tt, ss_hot, ss_cold, ff_cold)
to -0.006, -0.122, -0.068 and 0.011%, which is worse at both slow corners, so the model keeps
the reset state. The capacitive divider would also give a small jump at the start of the
phase, which the transistors do not show, so the model has no initial jump.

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

The single pole C_Ltot/(beta gm1) of the notes misses the transistors' settling by up to 12.5%
(ff_cold). Two parts of the loop that it leaves out pull in opposite directions. The OTA's
transconductance lags by 0.027 to 0.034 rad at 10 MHz, which the model takes as a delay t_d of
0.42 to 0.54 ns, and that speeds the loop up by about t_d. Taken as one pole instead, the same
lag gave a tau 0.5 to 1.0% shorter in the runs at commit 566a6a4, further from the
transistors. Part of the output load sits behind a resistance: the CMFB's switched capacitors
behind their small switches, and the next stage's sampling capacitor behind its sampling
switch. Those branches slow the loop. The model takes tau as -1/s at the slowest real root
of::

    s C_direct + sum s C_k/(1 + s tau_k) + beta gm1 exp(-s t_d) = 0

with one branch C_k, tau_k for the CMFB and one for the next stage. C_direct is the rest of the
output load with C_out and (1 - beta) C2 added, as in C_Ltot. With no branches and no delay
tau is C_Ltot/(beta gm1). The notes take the OTA and the loads as ideal.

The branches' resistances depend on the output level, and the end of the settling runs at the
final output, so the loads are measured there. At ss_cold the CMFB branch has a time constant
of 2.5 ns at 1.25 and 0.55 V. In the runs at commit 566a6a4 it had 3.7 ns with both outputs at
0.9 V, and the loads taken at 0.9 V gave a tau of 5.0 ns. The table compares tau with the time
constant of the transistors' error from 11 to 20 ns into the phase, fitted as a straight line
through the logarithm of the error against the end of the record in the runs named under
Parameters:

.. list-table::
   :header-rows: 1

   * - Time constant, ns
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - transistors, 11 to 20 ns
     - 4.078
     - 5.624
     - 4.281
     - 3.080
   * - C_Ltot/(beta gm1)
     - 4.343 (+6.5%)
     - 5.594 (-0.5%)
     - 4.051 (-5.4%)
     - 3.465 (+12.5%)
   * - tau of the model
     - 4.072 (-0.2%)
     - 5.584 (-0.7%)
     - 4.218 (-1.5%)
     - 3.090 (+0.3%)

At ss_hot the branches and the delay nearly cancel, and the single pole comes as close as the
model's tau.

Slewing law
~~~~~~~~~~~

A hard switch-over, a ramp at 2 I_slew/C_Ltot down to the linear range and then an exponential,
was tried first. It assumes the whole slewing current at the edge of the linear range, where
the OTA delivers 0.78 of it (knee_share of the bench, from the OTA's DC current at a
differential input of 2 I_slew/gm1, where the tanh law gives 0.76). At 20 ns it differs from
the transistors by 0.041 to 0.191% of full scale, against 0.019 to 0.038% for the tanh law.
The bench still prints that law's figures (agreement20_piecewise_pct,
agreement45_piecewise_pct).

The tanh law keeps the ramp at 2 I_slew/C_Ltot and takes its transconductance from tau. The
other choice, gm1 in the tanh and time scaled to tau, also scales the ramp, and gave 0.023 to
0.055% at 20 ns in the runs at commit 566a6a4 (worst at ss_cold).

Switch resistance
~~~~~~~~~~~~~~~~~

The C2 switch in series with C2 and the rest of the top plate, and half the C1 switch in series
with C1, add a time constant of 3.3% (ff_cold) to 7.5% (ss_cold) of tau at the highest
on-resistance from 0.55 to 1.25 V (switch_tau_share_pct). They sit in the feedback path, and
with the OTA as one pole they moved the loop's slow root by 0.2% at most in the runs at commit
566a6a4. The model leaves them out of tau, and the on-resistances are printed as parameters.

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

The parameters at each corner are from the model bench of ``signoff run signoff/tamset.toml``
at commit 3c0c993, extracted core. The OTA, redrawn at its new sizes, the CMFB and the
capacitor array are their extracted layouts, and the other blocks are schematic:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm1, mS
     - 2.663
     - 2.213
     - 2.996
     - 3.121
   * - A0 to 0.7 V, dB (small-signal)
     - 67.7 (68.3)
     - 65.2 (66.7)
     - 67.5 (68.1)
     - 68.0 (68.4)
   * - I_slew, uA
     - 169.5
     - 168.3
     - 165.7
     - 171.2
   * - Cin, pF
     - 0.445
     - 0.432
     - 0.455
     - 0.458
   * - C_out, pF
     - 0.176
     - 0.190
     - 0.184
     - 0.163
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
     - 2.327
     - 2.555
     - 2.485
     - 2.111
   * - beta
     - 0.2012
     - 0.2064
     - 0.2048
     - 0.1952
   * - C_Ltot/(beta gm1), ns
     - 4.343
     - 5.594
     - 4.051
     - 3.465
   * - t_d, ns
     - 0.476
     - 0.537
     - 0.444
     - 0.423
   * - C_direct at the final output, pF
     - 0.771
     - 0.785
     - 0.814
     - 0.730
   * - CMFB branch, pF / ns
     - 0.218 / 1.55
     - 0.245 / 2.67
     - 0.242 / 2.46
     - 0.192 / 0.90
   * - next-stage branch, pF / ns
     - 0.677 / 0.32
     - 0.825 / 0.44
     - 0.754 / 0.38
     - 0.580 / 0.21
   * - tau, ns
     - 4.072
     - 5.584
     - 4.218
     - 3.090
   * - alpha gamma
     - 4.66
     - 4.97
     - 4.49
     - 4.41
   * - R_fb, R_mid, ohm
     - 259, 167
     - 355, 230
     - 464, 297
     - 182, 116
   * - gain G
     - 3.9910
     - 3.9887
     - 3.9911
     - 3.9910
   * - sampled noise, uV rms (estimate)
     - 402
     - 441
     - 332
     - 375
   * - CPU time of the bench, s
     - 82
     - 81
     - 117
     - 116

The CPU time follows the load of the machine.

C_Ltot at ss_hot is 2.55 pF where the settling budget of the plan took 1.88 pF. The switch
block on the output adds 0.26 pF that the budget left out, the CMFB presents 0.38 pF against
0.22 pF and the next stage 1.26 pF against 1.12 pF.

Agreement with the transistors
------------------------------

Both sides read the error of the differential output against 4.00 times the sampled input,
20, 45 and 90 ns into the amplifying phase (from p2 rising through half the supply), as a
share of the 1.4 V differential full scale. The row model_agreement (locked, at most 0.05%)
reads the 90 ns difference, and the project's rows model_agreement_45ns (at most 0.04%) and
model_agreement_20ns (at most 0.06%) the 45 and 20 ns ones. The bench also prints each
difference with gm1 or I_slew halved in the model (agreement20_gm1_half_pct and the like). The
figures are from the same runs as the parameters:

.. list-table::
   :header-rows: 1

   * - Figure, % of full scale
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error at 90 ns, model / transistors
     - -0.1130 / -0.1308
     - -0.1414 / -0.1629
     - -0.1119 / -0.1245
     - -0.1128 / -0.1303
   * - difference at 90 ns (model_agreement, 0.05)
     - 0.0179
     - 0.0215
     - 0.0127
     - 0.0174
   * - error at 45 ns, model / transistors
     - -0.1140 / -0.1331
     - -0.1596 / -0.1837
     - -0.1134 / -0.1273
     - -0.1129 / -0.1314
   * - difference at 45 ns (model_agreement_45ns, 0.04)
     - 0.0191
     - 0.0241
     - 0.0140
     - 0.0186
   * - difference at 45 ns with gm1 halved
     - 0.2033
     - 0.8067
     - 0.1821
     - 0.0298
   * - difference at 45 ns with I_slew halved
     - 0.0183
     - 0.0152
     - 0.0127
     - 0.0185
   * - error at 20 ns, model / transistors
     - -0.5709 / -0.5926
     - -1.7461 / -1.7191
     - -0.6677 / -0.6297
     - -0.2175 / -0.2361
   * - difference at 20 ns (model_agreement_20ns, 0.06)
     - 0.0216
     - 0.0270
     - 0.0380
     - 0.0186
   * - difference at 20 ns with gm1 halved
     - 4.169
     - 6.749
     - 3.918
     - 2.257
   * - difference at 20 ns with I_slew halved
     - 0.3340
     - 0.8027
     - 0.5241
     - 0.1004
   * - difference at 20 ns, hard switch-over
     - 0.1073
     - 0.1906
     - 0.0716
     - 0.0412
   * - transistors' output at the p2 edge, mV
     - -28.7
     - -32.3
     - -22.3
     - -23.0

At 90 ns the transistors have settled, so model_agreement compares the static error alone
(finite gain and C1/C2), which the model gets within 0.022% of full scale. Since the OTA was
scaled the stage has also nearly settled by 45 ns at every corner. Half the slewing current
moves the 45 ns figure by 0.009% at most (ss_hot). Half the gm1 gives 0.18 to 0.81% at tt,
ss_hot and ss_cold, but only 0.030% at ff_cold, inside the 0.04% bound. The 45 ns row
therefore misses a halved gm1 at ff_cold and a halved slewing current at every corner.

At 20 ns the true model differs from the transistors by 0.019% (ff_cold) to 0.038% (ss_cold).
Half the slewing current gives 0.100% (ff_cold) to 0.80% (ss_hot), and half the gm1 2.26% or
more. The bound of 0.06% therefore passes the true model and fails both halved models at every
corner, with the least margin at ss_cold for the true model and at ff_cold for the halved
slewing current. tests/test_model.py checks with typical parameters that half the slewing
current moves the 20 ns figure and leaves the 45 ns one.

The early read is at 20 ns, not 25 ns, because of ff_cold. In the runs at commit 566a6a4 the
stage there was within the model's static difference of its final value by about 23 ns, and
half the slewing current moved the 25 ns figure by 0.008% only. Earlier reads widened the true
model's difference at the slow corners (0.082% at 18 ns, ss_cold). At 20 ns the halved
slewing current at ff_cold now gives 5.4 times the true difference.

The transistors' record has a fine time grid on the last rise of p2: a source with corners
every 10 to 15 ps from 2 to 10 ns after the last clock fall, which drives nothing. In the runs
at commit 566a6a4 the settle deck's 0.5 ns step alone put the p2 crossing 0.24 ns early at
ss_hot and moved the transistors' 20 ns error by 0.053% of full scale against a run with a
0.05 ns step throughout. With the grid it stayed within 0.0005% of that run at tt and ss_hot.
The bench fails if p2 rises outside the grid.

Records
-------

These records are longer than CI allows. ``make model-records`` runs the model and settle
benches at each corner and then tamset/model_records.py on those runs. The figures below are
from ``make model-records`` on the working tree at commit 0bd321b (extracted core). They are
from the model with the parameters of that run, except the transistors' settling, which is
from the settle bench of the same run. Its model bench printed the same figures as the signoff
run named under Parameters.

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
     - -+0.1130
     - 3.99112
     - 0.0020
   * - ss_hot
     - -+0.1413
     - 3.98926
     - 0.0071
   * - ss_cold
     - -+0.1119
     - 3.99123
     - 0.0022
   * - ff_cold
     - -+0.1128
     - 3.99107
     - 0.0012

The error is odd in the input, so the model sees no second harmonic. The departure from a
straight line is at most 0.0071% of full scale (ss_hot), the bend of the OTA's gain towards the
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
     - 337.4
     - 368.6
     - 397.3
     - 424.0
     - 441.0
   * - low capacitors, uV rms
     - 374.5
     - 409.1
     - 440.9
     - 470.6
     - 489.4

Every figure is below the specification's 600 uV, which binds at ss_hot and 125 C (441.0 uV
here, where the noise bench read 466 uV on the extracted core in ``signoff run
signoff/tamset.toml`` at commit 3c0c993).

Gain spread
~~~~~~~~~~~

Over 1,000 draws of the MIM units (seed 20261225), the gain has a sigma of 0.000752 (0.0188%)
at every corner, and a 3 sigma of 0.0565%. At tt it ranges from 3.98881 to 3.99330 about a
mean of 3.99097, against the specification's 3.96 to 4.04.

Settling at 10 MS/s
~~~~~~~~~~~~~~~~~~~

The error 45 ns into the amplifying phase as a share of the final value, the definition of the
stretch row settling_45ns (at most 0.1%). The model's figure is given only where the 45 ns
agreement row holds, which it does at every corner in this run. The last column is from the
same settle bench clocked at 100 ns, which reads where clk rises (44.3 ns after p2 rises at
ss_hot):

.. list-table::
   :header-rows: 1

   * - Corner
     - model, %
     - transistors (settling_45ns), %
     - transistors at 10 MS/s (settling_10msps), %
   * - tt
     - 0.0020
     - 0.0017
     - 0.0042
   * - ss_hot
     - 0.0366
     - 0.0428
     - 0.0488
   * - ss_cold
     - 0.0030
     - 0.0020
     - 0.0061
   * - ff_cold
     - 0.0001
     - 0.0064
     - 0.0024

Planted fault
-------------

tests/faults/bias_reference_half_current.patch draws the reference diode of the bias block
(xm2) at twice the unit width, so every mirror leg carries half its current and the OTA runs at
half current with its mirrors still in ratio. The bias block stays schematic in the stage, so
the fault reaches the model. ``signoff run signoff/tamset_devices.toml`` at commit 3c0c993,
with every block schematic, caught it by the row ota_gm1 at every corner (1.33 mS at ss_hot,
against at least 2.14 mS). The model bench (extracted core) on a copy of the tree with the
patch applied (``signoff sim signoff/tamset.toml model`` at tt and ss_hot on a copy of commit
ee4751a) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, without / with the fault
     - ss_hot, without / with the fault
   * - gm1, mS
     - 2.66 / 1.50
     - 2.21 / 1.26
   * - I_slew, uA
     - 170 / 82
     - 168 / 82

The same runs read agreement20_pct of 0.28% (tt) and 0.40% (ss_hot), so the row
model_agreement_20ns fails on this fault as well. The model's form was chosen on the design at
its own current, and at half current it departs from the transistors by that much at 20 ns.

The previous fault, half the source of vbn, halved the tail and the fixed sink halves
together. With the scaled OTA it took the cmc sink halves out of saturation, and the model
bench stopped at its OTA operating points, so that fault no longer moved a model parameter.

Not covered
-----------

The model has no charge injection, no offset, no leakage and no common-mode path, and it starts
each amplifying phase from the reset state, not from where the non-overlap gap leaves the
outputs. Its loop time constant leaves out the switches in the feedback path and takes the
loads' series resistance at the final output only. Its noise is an estimate with alpha gamma
read at 10 MHz, and the noise record holds alpha gamma and the capacitances at their corner's
values across temperature. The comparisons that chose the model's form (delay against pole,
tanh scaling, start from the reset state, read time and time grid) were made in the runs at
commit 566a6a4 with the OTA on its schematic, and have not been repeated with the extracted
OTA. ``make model-records`` at commit 0bd321b ran once, with no failure.
