Tamset behavioural model
========================

The behavioural model (tamset/model.py) describes the amplifying phase of the stage: its gain
with the OTA's finite gain, its settling with slewing, the gain spread from the matching of the
MIM units, and the two-phase kT/C noise. Its parameters are measured at the terminals of the
blocks at each corner, and it is compared with the stage on transistors at the same corner by
one command bench, ``model`` in signoff/tamset.toml (tamset/model_bench.py). The bench runs
four decks of its own through the models and netlist that signoff sets, the OTA, CMFB and
capacitor array being their extracted layouts (capacitance only):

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
       AC at 10 MHz
   * - benches/settle.sp, stopped at 1.25 us
     - the whole stage on transistors with the settle bench's sources, loads, clock and logic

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
    tau    = C_Ltot/(beta gm1)

The gain is the charge conservation of section "Switched Capacitor Gain Stage" with the usual
finite-gain factor, which the notes do not cover::

    G = (1 + C1/C2)/(1 + 1/(A0 beta))

A0 is the OTA's gain from zero to the final output of the step, 0.7 V differential over the
input that holds it, since the static error of a sample is set by the gain over its whole
swing.

The notes do not cover slewing. Each side of the OTA delivers i = I_slew tanh(gm1 v/I_slew) for
an input v = beta e/2, the law of a differential pair with the measured gm1 and slewing
current, and C_Ltot de/dt = -2 i. With k = beta gm1/I_slew the error e left of the output step
then follows::

    sinh(k e/2) = sinh(k e0/2) exp(-t/tau)

The output starts each amplifying phase at zero, as the circuit's does, since phase 1 shorts
the outputs together, so e0 is the whole final value G vid. While e is well above the linear
range 2 I_slew/(beta gm1) the output ramps at 2 I_slew/C_Ltot, and well inside it the error
decays with tau. The capacitive divider would give a jump of 4.4 to 5.3 mV at the start of the
phase, which the transistors do not show: their output falls by 19 to 26 mV in the non-overlap
gap before p2 rises (transistor_start_mv of the bench) and then ramps up with no step, so the
model has no initial jump.

The sampled noise is the sum of the two phases of section "SC Noise Analysis" (Total Noise from
Phases 1 & 2), twice for the two uncorrelated sides::

    vn^2 = 2 kT/beta (1/C2 + alpha gamma/C_Ltot)

It is an estimate, as the noise bench's figure is, and leaves out the switches' own noise in
phase 2 as the notes do. The gain spread draws each of the eight units of C1 and C2 with the
kit's relative sigma sw_mm_cmim/sqrt(W L) (4.7e-3 in the kit's global models, 0.0300% for
the 15.66 um units) about the measured C1/C2, and takes the mean of the two sides' gains. The
notes do not cover mismatch.

Slewing law
~~~~~~~~~~~

A hard switch-over, a ramp at 2 I_slew/C_Ltot down to the linear range and then an exponential,
was tried first. It assumes the whole slewing current at the edge of the linear range, where
the OTA delivers 0.79 of it (knee_share of the bench, from the OTA's DC current at a
differential input of 2 I_slew/gm1; the tanh law gives 0.76). At ss_hot, where the stage starts
the phase right at that edge, the hard switch-over differs from the transistors by 0.0605% of
full scale at 45 ns. With half the slewing current it differs by 0.0626% there and by less at
the other corners (the parameters of the run named below), so no bound could both hold with
that law and fail it with half the slewing current. The bench still prints that law's figure
(agreement45_piecewise_pct) beside the tanh law's.

Switch resistance
~~~~~~~~~~~~~~~~~

The C2 switch in series with C2 and the rest of the top plate, and half the C1 switch in series
with C1, add a time constant of 1.3% (ff_cold) to 3.5% (ss_cold) of tau at the highest
on-resistance from 0.55 to 1.25 V (switch_tau_share_pct). These are non-dominant poles, which
shift the closed-loop pole by a few per cent. The model leaves them out of tau, and the
on-resistances are printed as parameters.

Parameters
----------

Each parameter is measured at a block's terminals:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measurement
   * - gm1
     - (i_p - i_n)/vid of the OTA with its outputs held at 0.9 V, AC at 1 MHz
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
       with the C2 switch closed (0.34 pF of CL)
   * - C_cmfb
     - CMFB in the amplifying phase with cmc held at the bias block's reference level
   * - R_fb, R_mid
     - highest on-resistance of the C2 and C1 switches from 0.55 to 1.25 V

The parameters at each corner, from the model bench in ``make model-records`` on the working
tree at commit ddc82cf, with the model and the test-mode logic not yet committed (extracted core):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm1, mS
     - 1.554
     - 1.291
     - 1.749
     - 1.823
   * - A0 to 0.7 V, dB (small-signal)
     - 67.6 (68.2)
     - 65.2 (66.6)
     - 67.4 (68.2)
     - 68.0 (68.3)
   * - I_slew, uA
     - 98.2
     - 97.7
     - 95.6
     - 98.8
   * - Cin, pF
     - 0.254
     - 0.247
     - 0.260
     - 0.261
   * - C_out, pF
     - 0.107
     - 0.116
     - 0.112
     - 0.100
   * - CL, pF
     - 1.472
     - 1.601
     - 1.528
     - 1.351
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
     - 0.038
     - 0.038
     - 0.038
     - 0.037
   * - C_Ltot, pF
     - 2.327
     - 2.548
     - 2.467
     - 2.116
   * - beta
     - 0.2195
     - 0.2230
     - 0.2219
     - 0.2153
   * - tau, ns
     - 6.82
     - 8.85
     - 6.36
     - 5.39
   * - alpha gamma
     - 4.69
     - 5.00
     - 4.52
     - 4.43
   * - R_fb = R_mid, ohm
     - 167
     - 230
     - 297
     - 116
   * - gain G
     - 3.9916
     - 3.9894
     - 3.9916
     - 3.9917
   * - sampled noise, uV rms (estimate)
     - 385
     - 425
     - 320
     - 357
   * - CPU time of the bench, s
     - 61
     - 39
     - 56
     - 63

The CPU time follows the load of the machine. An earlier run of the same bench took 41, 39, 40
and 73 s.

C_Ltot at ss_hot is 2.55 pF where the settling budget of the plan took 1.88 pF: the switch
block on the output adds 0.34 pF that the budget left out, the CMFB presents 0.38 pF against
0.22 pF and the next stage 1.26 pF against 1.12 pF. With the measured load the model's tau is
within 1% of the time constant of the transistors' settling tail at ss_hot (8.85 against
8.81 ns, the tail read from 15 to 35 ns into the phase of the same run). The tails at the other
corners are 5% (tt), 2% (ss_cold) and 6% (ff_cold) faster than tau, as the non-dominant poles
and zeros of the loop differ. A single-pole figure on the budget's load, as in row W3 of the
design review, is about an eighth of the transistors' error at 45 ns.

Agreement with the transistors
------------------------------

Both sides read the error of the differential output against 4.00 times the sampled input,
45 and 90 ns into the amplifying phase (from p2 rising through half the supply), as a share of
the 1.4 V differential full scale. The transistor figures are the extracted core in the
settle bench's conditions. The row model_agreement (locked, at most 0.05%) reads the 90 ns
difference and the row model_agreement_45ns (the project's, at most 0.04%) the 45 ns one. The
figures are from the same runs as the parameters:

.. list-table::
   :header-rows: 1

   * - Figure, % of full scale
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error at 90 ns, model / transistors
     - -0.1054 / -0.1162
     - -0.1349 / -0.1460
     - -0.1048 / -0.1093
     - -0.1041 / -0.1147
   * - difference at 90 ns (model_agreement, 0.05)
     - 0.0109
     - 0.0111
     - 0.0045
     - 0.0106
   * - error at 45 ns, model / transistors
     - -0.1915 / -0.1806
     - -0.4991 / -0.5023
     - -0.1623 / -0.1710
     - -0.1202 / -0.1243
   * - difference at 45 ns (model_agreement_45ns, 0.04)
     - 0.0109
     - 0.0032
     - 0.0087
     - 0.0041
   * - difference at 45 ns with gm1 halved
     - 1.885
     - 3.730
     - 1.506
     - 0.812
   * - difference at 45 ns with I_slew halved
     - 0.083
     - 0.208
     - 0.059
     - 0.014
   * - difference at 45 ns, hard switch-over
     - 0.006
     - 0.060
     - 0.021
     - 0.008

At 90 ns the transistors have settled to a few ppm, so model_agreement compares the static
error alone (finite gain and C1/C2), which the model gets within 0.011% of full scale. The
45 ns row also tests the settling. Its bound of 0.04% lies above the model's worst difference
(0.011%, tt) and below the difference that the model gives with half the slewing current at
tt, ss_hot and ss_cold (0.059% and more), so a model with half the true slewing current fails
the row at three corners. At ff_cold the stage barely slews and halving the current moves the
figure by 0.014% only. A model with half the true gm1 fails the row at every corner, by at
least twenty times the bound. A pytest test (tests/test_model.py) checks both moves with the
tt parameters.

Records
-------

These records are longer than CI allows. ``make model-records`` runs the model and settle
benches at each corner and then tamset/model_records.py on those runs. The figures below are
from the model, with the parameters above (the run named there), except the transistors'
settling, which is from the settle bench of the same run (extracted core).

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
fault reaches the model. ``signoff run signoff/tamset_devices.toml --only faults`` on the same
tree caught it by the row ota_gm1 (0.816 mS at ss_hot on the schematic, against at least
0.96 mS). On a scratch copy of the same tree with the patch applied, the model bench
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

The model has no charge injection, no offset, no leakage and no common-mode path. Its noise
is an estimate with alpha gamma read at 10 MHz, and the noise record holds alpha gamma and the
capacitances at their corner's values across temperature. ``make model-records`` ran twice on
that tree and gave the same records both times, with no failure.
