Tamset datasheet
================

Tamset is a fully differential switched-capacitor gain stage with a gain of 4.00 for the sensor
channel of a data-acquisition chip on SKY130. It samples the input on the bottom plates of
C1 = 1.5 pF and C2 = 0.5 pF per side in phase 1 and flips C2 around a folded-cascode OTA in
phase 2, so the gain is 1 + C1/C2. It runs at 5 or 10 MS/s from the same pins and bias, from
1.7 to 1.9 V over -40 to 125 C. A
test mode lets a production tester short the inputs or force a level, hold the amplified sample
and read it on a two-wire test bus.

Every figure says where it comes from. "Extracted core" figures were simulated in ngspice with
the OTA, the CMFB and the capacitor array taken from their layouts, extracted by Magic with
capacitance only, and the other blocks from their schematics with estimated wire loads.
"Schematic" figures keep every block schematic, and "model" figures come from the behavioural
model. The performance table and the figures at each corner are from ``bash .ci/run`` on a
clean clone at commit 87d0a92. Unless another figure names its run, it is from ``signoff run
signoff/tamset.toml`` at commit 3c0c993. Both are at the corners of the locked limits (tt:
1.8 V, 27 C; ss_hot: 1.7 V, 125 C, high R and C; ss_cold: 1.7 V, -40 C, high R and C;
ff_cold: 1.9 V, -40 C, low R and C), at 5 MS/s unless a figure is marked 10 MS/s.

Between the two runs the drawn blocks came to be simulated from Magic's extraction with the
parallel fingers of each device joined (each device is its finger with m and mult at the
finger count), the held decks came to integrate with Gear, every OTA finger became 1.08 times
wider for the 45/55 clock (gm1 2.52 mS at ss_hot, schematic), the CMFB's cmc dummies were
resized so that the two held phases sit together, and every deck came to read the output
samples 0.5 ns before clk rises, ahead of the next stage's kick. The design notes give each
change with its runs.

A user who reruns a bench runs ``make layout`` first, which writes the joined netlists into
build/layout/, and then ``signoff sim signoff/tamset.toml BENCH --corner CORNER``. In the
clean-clone run at commit 87d0a92 a bench at one corner took from about 30 CPU-seconds (gain)
to 1.5 CPU-minutes (loop, noise), an SFDR run about 6 CPU-minutes, and the offset deck about
50 CPU-seconds a sample. The offset deck needs ``--samples 0`` for a single run, since its rows
carry 30 samples.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - vip, vin
     - analog in
     - differential input, common mode vcm +- 50 mV, 0.35 Vpp differential full scale
   * - vop, von
     - analog out
     - differential output, common mode vcm, 1.4 Vpp differential full scale, valid at the
       end of phase 2 until p2 falls, at least 0.87 ns after clk rises at either rate (see
       Clocking)
   * - vcm
     - analog in
     - 0.9 V common-mode reference, carries only switched-capacitor charge
   * - iref
     - analog in
     - 10 uA bias current into the pin
   * - clk
     - digital in
     - 5 or 10 MHz, high for 45% to 55% of the period, high for phase 1 (sampling), low for
       phase 2 (amplifying)
   * - rst_n
     - digital in
     - asynchronous reset, active low
   * - test_en, test_sel[1:0]
     - digital in
     - test mode and its selection (00 offset, 01 force, 1x no test); test_sel is set before
       test_en rises and held while it is high
   * - atp, atn
     - analog in/out
     - test bus to the pads, forced by the tester in force mode, read in both modes

Operating conditions
--------------------

Every bench drives the stage as listed here, and the figures hold under these conditions.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply vdd
     - 1.7 to 1.9 V
   * - temperature
     - -40 to 125 C
   * - clk
     - 5 or 10 MHz, high for 45% to 55% of the period (50% unless stated), 0.2 ns edges,
       through 100 ohm
   * - vcm
     - 0.9 V through 200 ohm
   * - iref
     - 10 uA into the pin, the source 10 Mohm in parallel with 1 pF
   * - input
     - differential, common mode vcm +- 50 mV, 0.35 Vpp differential full scale, through 100 ohm
       a side with 1 ns edges
   * - output load
     - the next stage, a transmission gate and 1 pF of cap_mim_m3_1 a side, sampling while clk
       is low
   * - test bus load
     - 5 pF of pad and a tester input of 1 Mohm in parallel with 10 pF on each of atp and atn

The phases are defined once the supply has reached its range. During a slow supply ramp the
clock generator can lag clk and let p1 and p2 overlap near 1.1 V, which connects vip and vin to
each other and to vop and von through the switches (a 50 us ramp at ss_cold with rst_n still
low, a run made for the design review at commit 4d7ad88), and the stage then settles within
0.4 us of the end of the ramp. Samples taken before that must be discarded.

Performance
-----------

Limits are the specification's, except where the row is marked as the project's own. The worst
figure over the four corners is given with its corner. The rows that depend on the clock rate
are given at both rates. The 10 MS/s rows are the project's own, against the specification's
limits, and the 10 MS/s SFDR row runs at tt and ff_cold in CI (the other two corners are from
``make sfdr10``, see below).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Limit
     - 5 MS/s, worst (corner)
     - 10 MS/s, worst (corner)
   * - Sample error against 4.00 x input, share of 1.4 V
     - extracted core
     - 1%
     - 0.176% (ss_hot)
     - 0.188% (ss_hot)
   * - Settling error after a 1.4 Vpp step: 90 ns into phase 2 at 5 MS/s, where clk rises at
       10 MS/s (44.3 ns into phase 2 at ss_hot)
     - extracted core
     - 0.1%
     - 0.0036% (ss_cold)
     - 0.030% (ss_hot)
   * - Settling error where clk rises, clk high for 55% of the period (project row)
     - extracted core
     - 0.1%
     -
     - 0.070% (ss_hot)
   * - Settling error 45 ns into phase 2 (stretch row, met)
     - extracted core
     - 0.1%
     - 0.026% (ss_hot)
     -
   * - Closed-loop gain
     - extracted core
     - 3.96 to 4.04
     - 3.987 (ss_hot)
     -
   * - Closed-loop gain, 30 mismatch samples of the MIM units and transistors
     - extracted core
     - 3.96 to 4.04
     - 3.989 to 3.992 (tt)
     -
   * - Phase margin, differential loop
     - extracted core
     - 55 degrees
     - 84.0 degrees (ff_cold)
     -
   * - Phase margin, common-mode loop, each phase held
     - extracted core
     - 55 degrees
     - 95.5 degrees (ss_hot)
     -
   * - Phase margins in test mode, sense gates closed onto the pad and tester (project rows)
     - extracted core
     - 55 degrees
     - 100.2 degrees common mode, 106.0 degrees differential (ff_cold)
     -
   * - Sampled output noise, differential, estimate
     - extracted core
     - 600 uV rms at ss_hot
     - 469 uV rms (ss_hot)
     -
   * - SFDR, 1.4 Vpp output, tone in bin 13 of 128 (507.8 kHz at 5 MS/s, 1.016 MHz at 10 MS/s)
     - extracted core
     - 60 dB
     - 77.1 dB (ss_hot)
     - 75.1 dB (ss_hot)
   * - SFDR, tone in bin 61 of 128, ``make sfdr61`` at commit 3c0c993
     - extracted core
     - 60 dB
     - 71.6 dB (ss_hot; 74.5 dB at tt)
     - 66.1 dB (ss_hot; 68.2 dB at tt)
   * - Input-referred offset, mean and 3 sigma of 30 samples
     - extracted core
     - 15 mV
     - -4.22 to +3.69 mV (tt)
     -
   * - Power, clocks running (design target 1.5 mW)
     - extracted core
     - 4.5 mW at tt
     - 1.45 mW (tt)
     - 1.47 mW (tt)
   * - Start-up from a 1 us supply ramp
     - extracted core
     - 10 us
     - 2.2 us (tt)
     -
   * - Held test-bus drift over 2 us, input-referred (project row)
     - extracted core
     - 0.5 mV
     - 0.342 mV (ss_hot)
     -
   * - Gain of the sample held in force mode (project row)
     - extracted core
     - 3.96 to 4.04
     - 3.988 (ss_hot)
     -
   * - Model against transistors 90 ns into phase 2, share of 1.4 V
     - model and extracted core
     - 0.05%
     - 0.015% (ss_hot)
     -
   * - Model against transistors 45 ns and 20 ns into phase 2 (project rows)
     - model and extracted core
     - 0.04%, 0.06%
     - 0.017% (ss_hot), 0.046% (ss_cold)
     -
   * - Test-mode logic: testbench failures, unknown outputs after reset
     - RTL in Icarus
     - 0, 0
     - 0, 0
     -
   * - Test-mode logic: routing violations, worst setup and hold slack, 100 ns clock
     - OpenROAD flow, slow and fast corners
     - 0, no negative slack
     - 0, 8.96 ns, 0.26 ns
     -

The figures at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - sample error, 5 MS/s / 10 MS/s, %
     - 0.146 / 0.146
     - 0.176 / 0.188
     - 0.138 / 0.140
     - 0.146 / 0.147
   * - settling error at 90 ns / 45 ns, 5 MS/s, %
     - 0.0015 / 0.0001
     - 0.0005 / 0.026
     - 0.0036 / 0.0023
     - 0.0002 / 0.0011
   * - settling error where clk rises, 10 MS/s, clk high 50% / 55%, %
     - 0.0024 / 0.0047
     - 0.030 / 0.070
     - 0.0038 / 0.0082
     - 0.0017 / 0.0021
   * - gain
     - 3.990
     - 3.987
     - 3.990
     - 3.990
   * - phase margin, differential / common mode (lower phase), degrees
     - 85.7 / 97.5
     - 87.9 / 95.5
     - 90.4 / 97.0
     - 84.0 / 98.4
   * - noise, uV rms (estimate; the row holds at ss_hot)
     - 412
     - 469
     - 366
     - 371
   * - SFDR, 5 MS/s / 10 MS/s, dB
     - 84.9 / 80.4
     - 77.1 / 75.1
     - 85.8 / 81.9
     - 91.1 / 87.7
   * - start-up, us
     - 2.2
     - 2.0
     - 2.0
     - 2.0
   * - held output common mode from vcm, phase 2 / phase 1, mV
     - -0.46 / -0.49
     - +2.36 / +2.84
     - +0.07 / +0.53
     - -2.76 / -2.29
   * - force-mode held gain / bus gain
     - 3.990 / 3.969
     - 3.988 / 3.959
     - 3.989 / 3.967
     - 3.990 / 3.975

The 10 MS/s SFDR at ss_hot and ss_cold is from ``make sfdr10`` at commit f11edba, which runs
the same deck outside CI. The SFDR deck integrates with Gear, since the trapezoidal rule rang
in the output common mode (design notes, "Settled check read in the next stage's kick"), and
reads each sample 0.5 ns before clk rises, ahead of the next stage's kick. The largest spur is
the third harmonic (bin 39) at every corner and rate, except at ss_cold and 10 MS/s, where it
is the fifth (folded into bin 63).

The stage holds its rows with clk high from 45% to 55% of the period. At 10 MS/s 55% is the
row above at every corner; at 45% the sampling phase is shorter, and the stage deck read 0.165%
of sample error at ss_hot and 0.139% at ff_cold with unchanged non-overlap and output-valid
time (``signoff sim`` at commit e0e0bfc). At 5 MS/s the settling row reads 90 ns into the
amplifying phase, which lasts about 92 ns at 50%, so a duty above about 52% leaves the error
to be read where clk rises: at 60% it read 0.0018% there, and at 40% the sample error read
0.160%, both at ss_hot alone (the same run).

The noise is an estimate. ngspice has no periodic noise analysis, so each phase is run in
.noise with its switches held, integrated from 1 kHz to 10 GHz, and the two phases are added
as in the lecture notes "Switched Capacitor Gain Stages" (section "SC Noise Analysis"). The
phase-1 term is the charge left on the top plates when p1e opens, referred to the output
through C2 with the OTA input capacitance that the deck measures at its held phase-1 point
(0.43 pF at ss_hot). The crossings of the specification's ranges, on the same extracted core,
are in the record Crossings (``make crossings`` at commit f11edba). There the noise reads
514.6 uV at worst (slow_low_passives), and the held common mode is 3.18 mV from vcm at worst.

Curves
------

Output of the stage against 4.00 times the input at tt, and its sample error (extracted core,
from the stage bench of the run at commit 3c0c993):

.. image:: plots/stage_tt.png

Settling of the 1.4 Vpp step at ss_hot, error against the final value (extracted core, settle
bench of the run at commit 3c0c993):

.. image:: plots/settle_ss_hot.png

Spectrum of the 128 samples of a 1.4 Vpp output sine at ss_hot (extracted core, sfdr bench of
the run at commit 3c0c993):

.. image:: plots/sfdr_ss_hot.png

Error at 90 ns across the input range at each corner (model, parameters from ``make
model-records`` on the working tree at commit 0bd321b; doc/model.rst gives the run):

.. image:: plots/model_linearity.png

Sampled output noise against temperature with the slow (ss_hot) and fast (ff_cold) capacitors
(model, the same run; only kT follows the temperature):

.. image:: plots/model_noise.png

The plots of the stage are made by ``make plots`` and those of the model by ``make
model-plots`` (tamset/plot.py).

Clocking
--------

The phases are made on chip from clk, behind two delay inverters. p1 and p2 do not overlap,
and p1e, which releases the top plates, falls before p1, so the input charge is taken when the
top plates are isolated. The generator is the same at both rates, so its gaps and delays are
the same in nanoseconds, and each phase lasts half a period less the gap and the delays.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - In the stage, 5 MS/s
     - In the stage, 10 MS/s
   * - Gap between p1 and p2
     - 1 to 3 ns
     - 1.13 ns (ff_cold) to 2.92 ns (ss_hot)
     - 1.12 ns (ff_cold) to 2.89 ns (ss_hot)
   * - p1e falls ahead of p1
     - 0.5 ns
     - 0.75 ns (ff_cold)
     - 0.74 ns (ff_cold)
   * - Amplifying phase, p2 rising to clk rising
     -
     - 94.3 ns (ss_hot) to 96.8 ns (ff_cold)
     - 44.3 ns (ss_hot) to 46.8 ns (ff_cold)

Output-valid time. The output holds its amplified value until p2 falls. In the non-overlap gap
after that the OTA runs open loop and the output jumps by up to 0.3 V, so a next stage must
sample (open its sampling gate) within the output-valid time after clk rises. The delays are
the same at both rates within 0.01 ns; the table gives the 5 MS/s run:

.. list-table::
   :header-rows: 1

   * - Corner
     - p2 falls after clk rises (output-valid time)
     - The bench's next-stage gate opens after clk rises
     - Margin (row at least 0.3 ns)
   * - tt
     - 1.17 ns
     - 0.38 ns
     - 0.79 ns
   * - ss_hot
     - 1.60 ns
     - 0.51 ns
     - 1.10 ns
   * - ss_cold
     - 1.48 ns
     - 0.52 ns
     - 0.97 ns
   * - ff_cold
     - 0.87 ns
     - 0.37 ns
     - 0.50 ns

Test mode
---------

In test mode the logic selects vcm or the test bus as the stage's input, lets the stage sample
it for four periods and then holds phase 2, so that the held output can be read on atp and atn
through the sense gates. clk keeps running from the tester throughout. The logic samples test_en
on the falling edges of clk and acts only on falling edges, so test_en may change at any time.
test_sel must be set before test_en rises and held while test_en is high. In the tables F0 is
the first falling edge of clk after test_en rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Offset mode (test_sel = 00)
     - Force mode (test_sel = 01)
   * - F0
     - test_en captured
     - test_en captured
   * - F1
     - input tied to vcm
     - input taken from atp and atn, which the tester drives
   * - F1 to F5
     - four sampling phases of vcm
     - four sampling phases of the forced level
   * - F5
     - phase 2 held with the last sample
     - phase 2 held with the last sample
   * - F6
     - sense gates close, vop and von drive atp and atn
     - input side of the bus opens and vcm takes the input; the tester releases atp and atn
       before F7
   * - F7
     -
     - sense gates close, vop and von drive atp and atn

The force selection opens one period after the hold, not at it. At the hold edge its channel
charge would reach the sampling capacitors just before p1e ends the last sampling phase, and
the held gain read 4.06 in place of 3.99 (design notes, "Input left open in the force-mode
hold"). Lowering test_en opens the bus and releases the clock at the second falling edge after
it, while clk is low, so the first phase after the test is a whole phase 1. test_sel = 1x
selects no test, and the stage keeps running as in normal operation.

Tester load
~~~~~~~~~~~

Every test-mode figure was simulated with this load on each of atp and atn, and with the stage
outputs loaded by the next stage as in normal operation:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - pad
     - 5 pF to vss
   * - tester input
     - 1 Mohm in parallel with 10 pF
   * - tester driver, force mode only
     - a voltage source behind 50 ohm and a relay that opens to high impedance

Test procedure
~~~~~~~~~~~~~~

1. Power-up. Hold rst_n low while the supply comes up, release it with clk running and wait
   15 periods (3 us at 5 MS/s). The stage settles within 2.2 us of a 1 us supply ramp at every
   corner.
2. Gain. Set test_sel = 01, drive atp to 0.975 V and atn to 0.825 V (0.15 V differential about
   vcm), and raise test_en. Keep driving until F6, release both drivers between F6 and F7, and
   read atp - atn as in step 4. Repeat with atp at 0.825 V and atn at 0.975 V. The bus gain is
   the difference of the two readings over 0.3 V.
3. Offset. Set test_sel = 00 and raise test_en. The tester does not drive the bus. Read atp -
   atn from F6 as in step 4. The input-referred offset is the reading over the bus gain of
   step 2, since both readings pass through the same sense gates and tester load.
4. Reading. Read the bus from 1 us after the sense edge (F6 in offset mode, F7 in force mode),
   and finish within 2 us of the first reading. The bus has settled well before, and the
   offset and force benches read it 0.6 us after the sense edge. Leakage into the held top
   plates grows with temperature: at 125 C (ss_hot) the reading drifts 0.325 mV,
   input-referred, over those 2 us, against 0.5 mV allowed. At tt the hold bench read
   0.005 mV over the same time (``signoff sim signoff/tamset.toml hold --corner tt`` on the
   working tree over commit 8071f9e).
5. Leave the test by lowering test_en. Wait two periods before the next test or normal use.

Expected readings and pass limits, from the force and offset benches on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Expected
     - Pass limit
   * - reading in step 2, +0.15 V forced
     - +593.6 mV (ss_hot) to +596.1 mV (ff_cold)
     - none on its own
   * - bus gain, step 2
     - 3.957 (ss_hot) to 3.974 (ff_cold)
     - 3.929 to 4.024
   * - input-referred offset, step 3
     - within -4.11 to +4.03 mV (mean and 3 sigma of 30 mismatch samples at tt)
     - 15 mV in magnitude

The bus reads less than the held output: the sense gates and the tester's 1 Mohm load the
held stage, which drops the bus gain by 0.41% (ff_cold) to 0.77% (ss_hot) from the held gain.
The pass limit on the bus gain is the specification's 3.96 to 4.04 reduced by that loss at its
worst and least. Before the sense gates close, the held sample itself has a gain of 3.988 to
3.990 (row test_force_gain), the closed-loop gain of normal operation.

Behavioural model
-----------------

The behavioural model (tamset/model.py) gives the amplifying phase of the stage from a few
parameters measured at the blocks' terminals at each corner. The model bench (``model`` in
signoff/tamset.toml) measures them on the OTA, switch and capacitor decks, runs the stage's
settling step on transistors at the same corner, and compares the two. The document Behavioural
model (doc/model.rst) gives each measurement, the choice of the slewing law and the records
that are too long for CI. The sections cited are those of the lecture notes "Switched Capacitor
Gain Stages" (Advanced Analog Integrated Circuits, B. E. Boser). Capacitances and currents are
per side, and the output and its error are differential::

    beta   = C2/(C1 + C2 + Cin + Cp)                       SC Noise Analysis
    C_Ltot = CL + C_cmfb + C_out + (1 - beta) C2           SC Noise Analysis
    G      = (1 + C1/C2)/(1 + 1/(A0 beta))                 Switched Capacitor Gain Stage
    s C_direct + sum s C_k/(1 + s tau_k) + beta gm1 exp(-s t_d) = 0,  tau = -1/s
    sinh(k e/2) = sinh(k e0/2) exp(-t/tau),  k = C_Ltot/(I_slew tau)
    vn^2   = 2 kT/beta (1/C2 + alpha gamma/C_Ltot)         SC Noise Analysis

The loop's time constant tau is taken at the slowest root of the second line, in which the
OTA's excess phase at 10 MHz acts as a delay t_d and the CMFB and the next stage each load the
output through a series resistance (branches C_k, tau_k). With no branch and no delay it is
C_Ltot/(beta gm1) of section "SC Noise Analysis", which misses the transistors by up to 11%. The
settling law takes each side's OTA current as I_slew tanh(gm v/I_slew), which the notes do not
cover. The error e starts at the whole final value, since phase 1 shorts the outputs together,
ramps at 2 I_slew/C_Ltot while it is well above the linear range and decays with tau inside
it. The noise is an estimate, as is the noise bench's.

Parameters at each corner, from the model bench of the run at commit 3c0c993 (extracted core); doc/model.rst
gives every parameter and how each is measured:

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
   * - tau, ns
     - 4.07
     - 5.58
     - 4.22
     - 3.09
   * - alpha gamma
     - 4.66
     - 4.97
     - 4.49
     - 4.41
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

The model's error 90 ns into the amplifying phase agrees with the transistors' within 0.0215%
of full scale (row model_agreement, at most 0.05%), and 45 ns into it within 0.0241% (project
row model_agreement_45ns, at most 0.04%). Both times fall after the stage has settled, so the
project row model_agreement_20ns compares the two 20 ns into the phase, where the stage still
slews at the slow corners, and holds them within 0.038% (ss_cold) against a bound of 0.06%. A
model with half the true slewing current differs there by 0.100% (ff_cold) to 0.80% (ss_hot),
and one with half the true gm1 by 2.3% and more, so the bound tests both.

The model's records are too long for CI. ``make model-records`` on the working tree at commit
0bd321b (model bench parameters of that run, extracted core, the same as those of the run
above; doc/model.rst gives each record in full) gave these figures, all from the model except
the transistors' columns:

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error at 90 ns for +-175 mV input, % of 1.4 V
     - -+0.113
     - -+0.141
     - -+0.112
     - -+0.113
   * - largest departure from a straight line, % of 1.4 V
     - 0.0020
     - 0.0071
     - 0.0022
     - 0.0012
   * - gain spread over 1,000 draws of the MIM units, 3 sigma
     - 0.057%
     - 0.057%
     - 0.057%
     - 0.057%
   * - settling, error 45 ns into phase 2, model / transistors, % of final value
     - 0.0020 / 0.0017
     - 0.0366 / 0.0428
     - 0.0030 / 0.0020
     - 0.0001 / 0.0064

The noise against temperature rises from 337.4 uV at -40 C to 441.0 uV at 125 C with the high
capacitors and from 374.5 to 489.4 uV with the low ones (curve above). Settled to 0.05% within
45 ns at every corner, the stage meets the stretch row and runs at 10 MS/s, and the model
agrees with it there.

Test-mode logic
---------------

The test-mode sequencer (rtl/tamset_test.sv) is synthesised by Yosys onto sky130_fd_sc_hd for
the stage benches, which simulate it as the kit's transistor netlists. It is signed off on its
own by two command benches of signoff/tamset.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - What runs
     - Figure
     - Limit
   * - logic
     - Icarus: a self-checking testbench around a model of the stage's test-mode behaviour,
       which walks every mode with test_en rising and falling at every phase of clk and in
       mid-sequence and reset in every state (481 tests, 125,729 checks)
     - 0 failures
     - 0
   * - logic
     - Icarus: the reset test, in which rst_n starts unknown and falls at 1 ns with clk high,
       and every output is checked from 2 ns
     - 0 unknown outputs
     - 0
   * - flow
     - the kit's stock OpenROAD flow (sky130hd), CORNERS = slow fast
       (sky130_fd_sc_hd__ss_n40C_1v60, sky130_fd_sc_hd__ff_n40C_1v95), 5% derate, 100 ns clock
       (10 MS/s, the faster rate)
     - 0 routing violations, setup slack 8.96 ns, hold slack 0.26 ns
     - 0 violations, no negative slack

rtl/ carries no initial values (a pytest test checks it), so the reset test can only pass
through the reset. The flow's setup slack is bound by the 10 ns allowed from test_en, test_sel
and rst_n, which come from the tester with no relation to clk, to the flops that read them.
OpenSTA infers no clock-gating check on the AND gate that makes clk_gated, so the margin of the
hold flag after clk falls at that gate is not checked by the flow. The force bench holds
phase 2 through the synthesised gates at every corner, as the offset bench does at tt and the
hold bench at ss_hot, and a runt phase 1 at the hold would short the outputs and lose the held
sample that each of them reads. A planted fault, the hold flag stored on the rising edge of
clk, is caught by the logic bench.

Layout
------

The OTA, the CMFB and the capacitor array are drawn in Magic from the kit's device
generators, one Tcl script a block under layout/. Each has its own configuration of kind
analog, which passed DRC, LVS and its row on the extracted block at all four corners in the
clean-clone run at commit 87d0a92:

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
     - Row on the extracted block
   * - tamset_ota
     - 61.5 x 79.5 um
     - input pair interdigitated in common centroid (28 fingers) between the NMOS cascodes,
       with end dummies and a guard ring; sinks and tail in rows of 34 fingers, the fixed and
       cmc sink halves interleaved about the row centre; PMOS sources in two mirrored rows of
       34 fingers
     - open-loop gain at the terminals with the outputs at vcm: 66.59 dB at worst (ss_hot),
       limit 66 dB
   * - tamset_cmfb
     - 45.5 x 27.1 um
     - capacitors and gates symmetric about the axis of the two outputs, charge dummies on cmc
       (nfet 0.85 of its gate, pfet 1.125 of its gate)
     - common-mode correction share 0.653 to 0.656 of the error each period (0.6 to 0.74),
       cmc moves 45.9 mV at least for 50 mV at the outputs (40 to 60), gate time constant
       4.58 ns at worst (ss_cold, limit 9.5 ns)
   * - tamset_caps
     - 124.4 x 102.7 um
     - C1 and C2 units in common centroid with a full ring of dummy units, both sides routed
       alike
     - C1/C2 ratio error 0.0047% at worst (ff_cold), limit 0.4%

The extracted array is about 4.5% above the schematic in each capacitor (Magic extracts about
22.5 fF between the plates of each unit besides the MIM device), which leaves the ratio
unchanged. The plots are from ``make layout-plots`` (flow/layout_png.py), the OTA at commit
87d0a92 (every finger 1.08 times its former width), the CMFB at commit 259843f (its resized
dummies) and the array at commit 3e5c52b, whose layouts are unchanged since.

.. image:: plots/layout_ota.png

.. image:: plots/layout_cmfb.png

.. image:: plots/layout_caps.png
