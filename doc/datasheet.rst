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
model. Unless a figure names another run, it is from ``signoff run signoff/tamset.toml`` at
commit f9cd1c3, at the corners of the locked limits (tt: 1.8 V, 27 C; ss_hot: 1.7 V, 125 C,
high R and C; ss_cold: 1.7 V, -40 C, high R and C; ff_cold: 1.9 V, -40 C, low R and C). The
benches that hold a phase for .op, .ac and .noise (loop, noise and test_loop) were run again
with ``signoff sim signoff/tamset.toml BENCH --corner CORNER`` at commit 9e02877, after
their transient's step limit changed, and their figures are from those runs.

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
       end of phase 2 until p2 falls, at least 0.87 ns after clk rises (see Clocking)
   * - vcm
     - analog in
     - 0.9 V common-mode reference, carries only switched-capacitor charge
   * - iref
     - analog in
     - 10 uA bias current into the pin
   * - clk
     - digital in
     - 5 or 10 MHz, 50% duty, high for phase 1 (sampling), low for phase 2 (amplifying)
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
     - 5 or 10 MHz, 50% duty, 0.2 ns edges, through 100 ohm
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
clock generator can lag clk and let p1 and p2 overlap for a few nanoseconds near 1.1 V (a
50 us ramp at ss_cold with rst_n still low, a run made for the design review at commit
4d7ad88), and the stage then settles within 0.4 us of the end of the ramp. Samples taken before that must be discarded.

Performance
-----------

Limits are the specification's, except where the row is marked as the project's own. The worst
figure over the four corners is given with its corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Limit
     - Worst figure
     - Corner
   * - Sample error against 4.00 x input, share of 1.4 V
     - extracted core
     - 1%
     - 0.134%
     - ss_hot
   * - Settling error 90 ns into phase 2, 1.4 Vpp step
     - extracted core
     - 0.1%
     - 0.0056%
     - ss_cold
   * - Settling error 45 ns into phase 2 (stretch, not met)
     - extracted core
     - 0.1%
     - 0.716%
     - ss_hot
   * - Closed-loop gain
     - extracted core
     - 3.96 to 4.04
     - 3.990
     - ss_hot
   * - Closed-loop gain, 30 mismatch samples of the MIM units and transistors
     - extracted core
     - 3.96 to 4.04
     - 3.9897 to 3.9934
     - tt
   * - Phase margin, differential loop
     - extracted core
     - 55 degrees
     - 86.8 degrees
     - ff_cold
   * - Phase margin, common-mode loop, each phase held
     - extracted core
     - 55 degrees
     - 87.1 degrees
     - ss_hot
   * - Phase margins in test mode, sense gates closed onto the pad and tester
     - extracted core
     - 55 degrees
     - 99.5 degrees (common mode), 99.7 degrees (differential)
     - ff_cold
   * - Sampled output noise, differential, estimate
     - extracted core
     - 600 uV rms at ss_hot
     - 443 uV rms
     - ss_hot
   * - SFDR, 1.4 Vpp output at 507.8 kHz, 128 samples
     - extracted core
     - 60 dB
     - 74.5 dB
     - ff_cold
   * - SFDR, tone in bin 61 of 128 (2.3828 MHz), ``make sfdr61`` at commit 95d1bdc
     - extracted core
     - 60 dB
     - 72.3 dB (73.9 dB at tt)
     - ss_hot
   * - Input-referred offset, mean and 3 sigma of 30 samples
     - extracted core
     - 15 mV
     - -5.53 to +5.22 mV
     - tt
   * - Power, clocks running
     - extracted core
     - 4.5 mW at tt
     - 0.835 mW
     - tt
   * - Start-up from a 1 us supply ramp
     - extracted core
     - 10 us
     - 2.0 us
     - tt, ss_hot, ss_cold
   * - Held test-bus drift over 2 us, input-referred (project row)
     - extracted core
     - 0.5 mV
     - 0.313 mV
     - ss_hot
   * - Gain of the sample held in force mode (project row)
     - extracted core
     - 3.96 to 4.04
     - 3.989
     - ss_hot
   * - Model against transistors, error 90 ns into phase 2, share of 1.4 V
     - model and extracted core
     - 0.05%
     - 0.0111%
     - ss_hot
   * - Model against transistors, 45 ns into phase 2 (project row)
     - model and extracted core
     - 0.04%
     - 0.0162%
     - tt
   * - Test-mode logic: testbench failures, unknown outputs after reset
     - RTL in Icarus
     - 0, 0
     - 0, 0
     -
   * - Test-mode logic: routing violations, worst setup and hold slack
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
   * - sample error, %
     - 0.095
     - 0.134
     - 0.084
     - 0.109
   * - settling error at 90 ns / 45 ns, %
     - 0.0030 / 0.119
     - 0.0012 / 0.716
     - 0.0056 / 0.118
     - 0.0021 / 0.021
   * - gain
     - 3.992
     - 3.990
     - 3.994
     - 3.991
   * - phase margin, differential / common mode (lower phase), degrees
     - 88.0 / 88.3
     - 89.6 / 87.1
     - 91.9 / 87.7
     - 86.8 / 90.2
   * - noise, uV rms (estimate; the row holds at ss_hot)
     - 390
     - 443
     - 339
     - 352
   * - SFDR, dB
     - 77.1
     - 81.9
     - 79.4
     - 74.5
   * - start-up, us
     - 2.0
     - 2.0
     - 2.0
     - 1.8
   * - force-mode held gain / bus gain
     - 3.991 / 3.957
     - 3.989 / 3.938
     - 3.990 / 3.957
     - 3.992 / 3.968

The noise is an estimate. ngspice has no periodic noise analysis, so each phase is run in
.noise with its switches held, integrated from 1 kHz to 10 GHz, and the two phases are added
as in the lecture notes "Switched Capacitor Gain Stages" (section "SC Noise Analysis"). The
phase-1 term is the charge left on the top plates when p1e opens, referred to the output
through C2 with the OTA input capacitance of the plan's budget (0.27 pF). The crossings of the
specification's ranges, with every block schematic, are in the record Crossings, where every
row is met (``make crossings`` at commit 9e02877), with a noise of 495.7 uV at worst
(slow_low_passives).

Curves
------

Output of the stage against 4.00 times the input at tt, and its sample error (extracted core,
from the stage bench of the run above):

.. image:: plots/stage_tt.png

Settling of the 1.4 Vpp step at ss_hot, error against the final value (extracted core, settle
bench of the run above):

.. image:: plots/settle_ss_hot.png

Spectrum of the 128 samples of a 1.4 Vpp output sine at ss_hot (extracted core, sfdr bench of
the run above):

.. image:: plots/sfdr_ss_hot.png

Error at 90 ns across the input range at each corner (model, parameters from ``make
model-records`` on the working tree at commit ddc82cf; doc/model.rst gives the run):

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
top plates are isolated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst in the stage
   * - Gap between p1 and p2
     - 1 to 3 ns
     - 1.11 ns (ff_cold) to 2.66 ns (ss_hot)
   * - p1e falls ahead of p1
     - 0.5 ns
     - 0.74 ns (ff_cold)

Output-valid time. The output holds its amplified value until p2 falls. In the non-overlap gap
after that the OTA runs open loop and the output jumps by up to 0.3 V, so a next stage must
sample (open its sampling gate) within the output-valid time after clk rises:

.. list-table::
   :header-rows: 1

   * - Corner
     - p2 falls after clk rises (output-valid time)
     - The bench's next-stage gate opens after clk rises
     - Margin (row at least 0.3 ns)
   * - tt
     - 1.18 ns
     - 0.38 ns
     - 0.80 ns
   * - ss_hot
     - 1.63 ns
     - 0.51 ns
     - 1.12 ns
   * - ss_cold
     - 1.49 ns
     - 0.53 ns
     - 0.96 ns
   * - ff_cold
     - 0.87 ns
     - 0.38 ns
     - 0.49 ns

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
   15 periods (3 us). The stage settles within 2.0 us of a 1 us supply ramp at every corner.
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
   plates grows with temperature: at 125 C (ss_hot) the reading drifts 0.313 mV,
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
     - +590.7 mV (ss_hot) to +595.2 mV (ff_cold)
     - none on its own
   * - bus gain, step 2
     - 3.938 (ss_hot) to 3.968 (ff_cold)
     - 3.909 to 4.016
   * - input-referred offset, step 3
     - within -5.53 to +5.22 mV (mean and 3 sigma of 30 mismatch samples at tt)
     - 15 mV in magnitude

The bus reads less than the held output: the sense gates and the tester's 1 Mohm load the
held stage, which drops the bus gain by 0.59% (ff_cold) to 1.28% (ss_hot) from the held gain.
The pass limit on the bus gain is the specification's 3.96 to 4.04 reduced by that loss at its
worst and least. Before the sense gates close, the held sample itself has a gain of 3.989 to
3.992 (row test_force_gain), the closed-loop gain of normal operation.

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
    tau    = C_Ltot/(beta gm1)                             SC Noise Analysis
    G      = (1 + C1/C2)/(1 + 1/(A0 beta))                 Switched Capacitor Gain Stage
    sinh(k e/2) = sinh(k e0/2) exp(-t/tau),  k = beta gm1/I_slew
    vn^2   = 2 kT/beta (1/C2 + alpha gamma/C_Ltot)         SC Noise Analysis

The settling law takes each side's OTA current as I_slew tanh(gm1 v/I_slew), which the notes do
not cover. The error e starts at the whole final value, since phase 1 shorts the outputs
together, ramps at 2 I_slew/C_Ltot while it is well above the linear range and decays with tau
inside it. The noise is an estimate, as is the noise bench's.

Parameters at each corner, from the model bench of the run above (extracted core):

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
   * - A0 to 0.7 V, dB
     - 67.6
     - 65.2
     - 67.4
     - 68.0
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
   * - C1 / C2, pF
     - 1.567 / 0.522
     - 1.759 / 0.587
     - 1.759 / 0.587
     - 1.386 / 0.462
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
   * - C2 and C1 switch on-resistance, ohm
     - 167
     - 230
     - 297
     - 116
   * - gain G
     - 3.9916
     - 3.9894
     - 3.9916
     - 3.9917
   * - noise, uV rms (estimate)
     - 385
     - 425
     - 320
     - 357
   * - error at 90 ns, model / transistors, % of 1.4 V
     - -0.1054 / -0.1145
     - -0.1349 / -0.1460
     - -0.1048 / -0.1093
     - -0.1041 / -0.1146
   * - error at 45 ns, model / transistors, % of 1.4 V
     - -0.1915 / -0.1753
     - -0.4991 / -0.5023
     - -0.1623 / -0.1709
     - -0.1202 / -0.1241

The model's error 90 ns into the amplifying phase agrees with the transistors' within 0.0111%
of full scale (row model_agreement, at most 0.05%). At 90 ns the transistors have settled to a
few ppm, so that row tests the static error alone. The row model_agreement_45ns holds the same
difference 45 ns into the phase to at most 0.04% of full scale, and is met within 0.0162%. A
model with half the true slewing current misses that bound at tt, ss_hot and ss_cold (it
differs by 0.059% and more), and one with half the true gm1 misses it at every corner (0.81%
and more), so the bound tests the settling too. The 10 MS/s figures of the model are published
only where the 45 ns row holds.

The model's records are too long for CI. ``make model-records`` on the working tree at commit
ddc82cf (model bench parameters of that run, extracted core; doc/model.rst gives each record in
full) gave these figures, all from the model except the transistors' 45 ns column:

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error at 90 ns for +-175 mV input, % of 1.4 V
     - -+0.105
     - -+0.135
     - -+0.105
     - -+0.104
   * - largest departure from a straight line, % of 1.4 V
     - 0.0019
     - 0.0068
     - 0.0021
     - 0.0011
   * - gain spread over 1,000 draws of the MIM units, 3 sigma
     - 0.057%
     - 0.057%
     - 0.057%
     - 0.057%
   * - settling at 10 MS/s, error 45 ns into phase 2, model / transistors, % of final value
     - 0.173 / 0.129
     - 0.735 / 0.716
     - 0.115 / 0.118
     - 0.032 / 0.021

The noise against temperature rises from 325.5 uV at -40 C to 425.3 uV at 125 C with the high
capacitors and from 356.8 to 466.3 uV with the low ones (curve above). At 10 MS/s the stage
misses the stretch row's 0.1% at tt, ss_hot and ss_cold, as the transistors do.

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
       (sky130_fd_sc_hd__ss_n40C_1v60, sky130_fd_sc_hd__ff_n40C_1v95), 5% derate, 200 ns clock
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
analog, which at commit f9cd1c3 passed DRC, LVS and its row on the extracted block at all four
corners (``signoff run`` of each):

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
     - Row on the extracted block
   * - tamset_ota
     - 62.7 x 61.1 um
     - input pair interdigitated in common centroid with end dummies and a guard ring,
       sources and sinks each in one matched row
     - open-loop gain at the terminals with the outputs at vcm: 66.6 dB at worst (ss_hot),
       limit 66 dB
   * - tamset_cmfb
     - 45.5 x 27.1 um
     - capacitors and gates symmetric about the axis of the two outputs, charge dummies on cmc
       (nfet 0.6 of its gate, pfet equal to its gate)
     - common-mode correction share 0.653 to 0.655 of the error each period (0.6 to 0.74),
       cmc moves 42.4 mV at least for 50 mV at the outputs (40 to 60), gate time constant
       4.58 ns at worst (ss_cold, limit 9.5 ns)
   * - tamset_caps
     - 124.4 x 102.7 um
     - C1 and C2 units in common centroid with a full ring of dummy units, both sides routed
       alike
     - C1/C2 ratio error 0.0025% at worst (ff_cold), limit 0.4%

The extracted array is about 4.5% above the schematic in each capacitor (Magic extracts about
22.5 fF between the plates of each unit besides the MIM device), which leaves the ratio
unchanged. The plots are from ``make layout-plots`` (flow/layout_png.py), the CMFB at commit
f9cd1c3 and the OTA and array at commit 3e5c52b, whose layouts are unchanged since.

.. image:: plots/layout_ota.png

.. image:: plots/layout_cmfb.png

.. image:: plots/layout_caps.png
