Tamset datasheet
================

Tamset is a fully differential switched-capacitor gain stage with a gain of 4.00 for the sensor
channel of a data-acquisition chip on SKY130. It samples the input on the bottom plates of
C1 = 1.5 pF and C2 = 0.5 pF per side in phase 1 and flips C2 around a folded-cascode OTA in
phase 2, so the gain is 1 + C1/C2. It runs at 5 MS/s from 1.7 to 1.9 V over -40 to 125 C.

Unless a figure says otherwise, it is from ``signoff run signoff/tamset.toml`` at commit
8f65095, simulated in ngspice at the corners of the locked limits with the OTA, the CMFB and
the capacitor array taken from their layouts, extracted by Magic with capacitance only, and
the other blocks from their schematics with estimated wire loads ("extracted core"). The
start-up figures are from ``signoff sim signoff/tamset.toml startup`` at each corner, commit
61ee9d5, and the phase margins, noise and test-mode margins from ``signoff sim`` of the loop,
noise and test_loop benches at each corner, commit ef23418, with the same core. Figures marked "schematic" are from
``signoff run signoff/tamset_devices.toml`` at commit 03a839e, which keeps every block
schematic, and figures of a drawn block alone from its own configuration at commit 03a839e.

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
     - 5 MHz, 50% duty, high for phase 1 (sampling), low for phase 2 (amplifying)
   * - rst_n
     - digital in
     - asynchronous reset, active low
   * - test_en, test_sel[1:0]
     - digital in
     - test mode and its selection (00 offset, 01 force, 1x no test)
   * - atp, atn
     - analog in/out
     - test bus to the pads, forced by the tester in force mode, read in both modes

Performance
-----------

Limits are the specification's. The worst figure over the four corners is given with its
corner; every figure is from the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst figure
     - Corner
   * - Sample error against 4.00 x input, share of 1.4 V
     - 1%
     - 0.134%
     - ss_hot
   * - Settling error 90 ns into phase 2, 1.4 Vpp step
     - 0.1%
     - 0.0054%
     - ss_cold
   * - Settling error 45 ns into phase 2 (stretch, not met)
     - 0.1%
     - 0.716%
     - ss_hot
   * - Closed-loop gain
     - 3.96 to 4.04
     - 3.990
     - ss_hot
   * - Closed-loop gain, 30 mismatch samples of the MIM units and transistors
     - 3.96 to 4.04
     - 3.9897 to 3.9925
     - tt
   * - Phase margin, differential loop
     - 55 degrees
     - 86.8 degrees
     - ff_cold
   * - Phase margin, common-mode loop, each phase held
     - 55 degrees
     - 87.0 degrees
     - ss_hot
   * - Phase margins in test mode, sense gates closed onto the pad and tester
     - 55 degrees
     - 99.5 degrees (common mode), 99.7 degrees (differential)
     - ff_cold
   * - Sampled output noise, differential, estimate
     - 600 uV rms
     - 443 uV rms
     - ss_hot
   * - SFDR, 1.4 Vpp output at 507.8 kHz, 128 samples
     - 60 dB
     - 75.4 dB
     - ff_cold
   * - SFDR, tone in bin 61 of 128 (2.3828 MHz), ``make sfdr61`` at commit 95d1bdc
     - 60 dB
     - 72.3 dB (73.9 dB at tt)
     - ss_hot
   * - Input-referred offset, 3 sigma, 30 samples
     - 15 mV
     - 4.41 mV
     - tt
   * - Power, clocks running
     - 4.5 mW
     - 0.84 mW
     - tt
   * - Start-up from a 1 us supply ramp
     - 10 us
     - 2.0 us
     - tt, ss_hot, ss_cold

The noise at the other corners is 390 uV (tt), 339 uV (ss_cold) and 352 uV (ff_cold). The
crossings of the specification's ranges, with every block schematic, are in the crossings
record, Crossings: every row is met there except the held phase-1 output common mode at the
two 125 C crossings (9.20 mV at fast_hot, against 5 mV), which is listed. The noise there is
496 uV at worst (slow_low_passives).

The noise is an estimate. ngspice has no periodic noise analysis, so each phase is run in
.noise with its switches held, integrated from 1 kHz to 10 GHz, and the two phases are added
as in the lecture notes "Switched Capacitor Gain Stages" (section "SC Noise Analysis"). The
phase-1 term is the charge left on the top plates when p1e opens, referred to the output
through C2 with the OTA input capacitance of the plan's budget (0.27 pF).

.. image:: plots/stage_tt.png

.. image:: plots/settle_ss_hot.png

.. image:: plots/sfdr_ss_hot.png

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
     - 1.05 ns (ff_cold) to 2.71 ns (ss_hot)
   * - p1e falls ahead of p1
     - 0.5 ns
     - 0.75 ns (ff_cold)

Output-valid time. The output holds its amplified value until p2 falls; in the non-overlap gap
after that the OTA runs open loop and the output jumps by up to 0.3 V. A next stage must
therefore sample (open its sampling gate) within the output-valid time after clk rises:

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

The logic samples test_en and acts on the falling edges of clk, which keeps running from the
tester. In the table F0 is the first falling edge after test_en rises.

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
   * - F5
     - phase 2 held
     - phase 2 held and the input side of the bus opened, so the tester stops forcing before F6
   * - F6
     - sense gates close, vop and von appear on atp and atn
     - sense gates close

The reading on atp - atn is 4 vid + vos/beta. In offset mode the input-referred offset is the
reading divided by the gain, which the tester measures in normal operation with two input
levels (the offset bench reads 600 ns after F6 into the 5 pF pad and a 1 Mohm, 10 pF tester
input). In force mode the sense gate (3.46 kohm at ss_cold in the switch bench of the run at
8f65095) against the tester's 1 Mohm reads the output about 0.35% low. Lowering test_en opens
the bus and returns to normal operation at the second falling edge after it, with the clock released while clk is low, so the first phase after the test
is a whole phase 1.

The held output drifts with the leakage of the top-plate switches, which is largest at 125 C.
The hold bench holds phase 2 in offset mode through the pad and tester load at ss_hot and takes
every leakage current from one side, so that the whole of it appears as a differential drift.
Over 2 us from the first reading to the last it drifts 0.31 mV input-referred, against the
0.5 mV of the hold_drift row, so the hold-to-read time is 2 us at 125 C. The bench reads
nothing at lower temperatures, where the leakage is orders of magnitude smaller.

Layout
------

The OTA, the CMFB and the capacitor array are drawn in Magic from the kit's device
generators, one Tcl script a block under layout/. Each has its own configuration of kind
analog, which at commit 03a839e passed DRC, LVS and its row on the extracted block at all four
corners:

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
     - capacitors and gates symmetric about the axis of the two outputs, half-size charge
       dummies on cmc
     - common-mode correction share 0.656 to 0.658 of the error each period (0.6 to 0.74),
       cmc moves 43.6 mV at least for 50 mV at the outputs (40 to 60), gate time constant
       4.58 ns at worst (ss_cold, limit 9.5 ns)
   * - tamset_caps
     - 124.4 x 102.7 um
     - C1 and C2 units in common centroid with a full ring of dummy units, both sides routed
       alike
     - C1/C2 ratio error 0.0025% at worst (ff_cold), limit 0.4%

The extracted array is about 4.5% above the schematic in each capacitor (Magic extracts about
22.5 fF between the plates of each unit besides the MIM device), which leaves the ratio
unchanged. The plots are from
``make layout-plots`` (flow/layout_png.py) at commit 3e5c52b.

.. image:: plots/layout_ota.png

.. image:: plots/layout_cmfb.png

.. image:: plots/layout_caps.png
