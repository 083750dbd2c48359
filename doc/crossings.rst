Crossings
=========

The specification's ranges are checked at their four lock corners in CI. Its crossings, where
process, supply, temperature and the passives pull apart, are run once outside CI by
``make crossings``. It runs ``signoff run signoff/crossings/tamset_crossings.toml`` with the
OTA, the CMFB and the capacitor array extracted from their layouts, as CI simulates them, and
the other blocks from their schematics with estimated wire loads, and then the OTA's device
rows, which read its devices by their schematic names, in
``signoff/crossings/tamset_crossings_devices.toml`` on the schematic. The record below is from
that run at commit f11edba (``make crossings JOBS=3``), whose netlists and benches are those of
the clean-clone CI run at commit 87d0a92. Both configurations ended SIGNOFF PASS. Results,
failures too, are copied from the run folders under build/signoff/tamset_crossings/spec/ and
build/signoff/tamset_crossings_devices/spec/.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.7 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.7 V
     - 125 C
     - low
   * - slow_low_passives
     - ss
     - 1.7 V
     - 125 C
     - low
   * - fast_high_passives
     - ff
     - 1.9 V
     - -40 C
     - high

The stage also runs at slow_cold with its input common mode at vcm + 50 mV and vcm - 50 mV
(row function_input_common_mode). slow_cold is the lock's ss_cold with high passives.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_cold
     - fast_hot
     - slow_low_passives
     - fast_high_passives
   * - ota_gain (ota, schematic), dB
     - at least 66
     - 68.28
     - 66.20
     - 66.70
     - 68.41
   * - ota_gain_swing (ota, schematic), dB
     - at least 60
     - 66.17
     - 61.16
     - 61.03
     - 67.28
   * - ota_headroom (ota, schematic), mV
     - at least 50
     - 62.22
     - 80.09
     - 82.25
     - 62.10
   * - ota_gm1 (ota, schematic), mS
     - at least 2.14
     - 3.458
     - 2.555
     - 2.522
     - 3.531
   * - switch_input_tau (switch), ns
     - at most 4
     - 2.770
     - 1.633
     - 2.177
     - 1.198
   * - clock_nonoverlap (clock), ns
     - at least 1
     - 2.296
     - 2.133
     - 2.793
     - 1.329
   * - clock_nonoverlap_max (clock), ns
     - at most 3
     - 2.405
     - 2.232
     - 2.878
     - 1.392
   * - clock_p1e_lead (clock), ns
     - at least 0.5
     - 1.339
     - 1.140
     - 1.433
     - 0.787
   * - function (stage), sample error, % of 1.4 V
     - at most 1
     - 0.138
     - 0.187
     - 0.194
     - 0.130
   * - function_input_common_mode (stage), %
     - at most 1
     - 0.144 (+50 mV), 0.169 (-50 mV)
     -
     -
     -
   * - settling_10msps (settle), error where clk rises at 10 MS/s, %
     - at most 0.1
     - 0.0038
     - 0.0062
     - 0.0100
     - 0.0022
   * - stage_output_valid (stage), ns
     - at least 0.3
     - 0.920
     - 0.700
     - 1.063
     - 0.475
   * - noise (noise), uV rms
     - at most 600
     -
     -
     - 514.6
     -
   * - noise_op_common_mode (noise), mV from vcm, phase 2 / phase 1
     - at most 5
     - +0.07 / +0.53
     - -2.37 / -2.07
     - +2.48 / +3.18
     - -3.06 / -3.01

The noise bench printed a total of 366.2 uV at slow_cold, 506.0 uV at fast_hot and 335.4 uV
at fast_high_passives, where no row gates it.

Failures
--------

The run at commit 83b7fd0, with every block schematic, missed noise_op_common_mode: held phase
2 sat 6.23 mV below vcm at slow_cold and held phase 1 5.29 mV above it at fast_high_passives.
slow_cold has the conditions of the lock's ss_cold, where the extracted core read 1.61 and 1.89
mV, so the held common mode moved by several millivolts between the OTA's schematic and its
layout (design notes, "Held common mode at the crossings"). The crossings are now judged on
the extracted core, as CI is. On that view the run at commit 6bad1cb still missed the row at
slow_low_passives (7.83 mV in phase 1), where the charge left on cmc as p2 falls set phase 1
apart from phase 2. The CMFB's resized dummies mend it (design notes, "Held phases set apart
by the charge left on cmc"), and the run at commit 517b7e9 and the run above met every row. The
record before the OTA was scaled (commit 9e02877) met every row, with 4.65 mV at slow_cold at
worst.

The run at commit ef23418 missed noise_op_common_mode at the two 125 C crossings: held phase 1
put the output common mode 9.20 mV from vcm at fast_hot and 5.37 mV at slow_low_passives,
against 5 mV. The charge that the CMFB's cmc gates inject as phase 2 ends set it, and the
half-size charge dummies on cmc that cancelled it at the cold corners left too little pfet
charge when hot. The dummies are now 0.6 of the nfet gate and equal to the pfet gate (design
notes, "Held phase 1 off at the 125 C crossings"). In the run above held phase 1 sits within
2.75 mV of vcm at every crossing, and the worse phase is phase 2 at slow_cold (4.65 mV), which
the dummies did not change. An earlier run at commit a5fb337, with the held transients' 2 ns
step limit, also met every row.

The first run of this record, at commit 03a839e, gave no noise figure at the two 125 C
crossings: the held transient stopped in its first time step (at xota.foldn at fast_hot, at
clk at slow_low_passives), and signoff failed both runs from the log. Before that commit the
held decks went on after a failed transient and read the operating point from its first
point; at fast_hot the secant trim of cmc then ran away (cmc at -13.5 V in the fourth step)
and ngspice sat in source stepping for more than ten minutes. The held decks now end when
their transient stops early, and since commit ef23418 their five 1 MH holds are 10 kH through
the held transient, which let both crossings run (design notes, "Held transients stopped at
125 C with the schematic core"). Run without signoff's ``ng_nomodcheck``, the fast_hot deck
stops at the kit's parameter check: "u0 at current temperature = -0.00213785 is not positive"
for the nfet_01v8 bin used by a clock-generator inverter at ff and 125 C; the runs above keep
signoff's setting, under which the check is skipped.

SFDR with the tone in bin 61
----------------------------

``make sfdr61`` runs the sfdr bench of signoff/tamset.toml with the tone in bin 61 of 128,
whose harmonics fold near the tone, at tt and ss_hot, with the OTA, CMFB and capacitor array
extracted from their layouts. Since the deck takes the clock period, the target runs it at both
rates (2.3828 MHz at 5 MS/s, 4.7656 MHz at 10 MS/s). At commit 3c0c993 it read 74.53 dB at tt
and 71.65 dB at ss_hot at 5 MS/s, and 68.20 dB at tt and 66.08 dB at ss_hot at 10 MS/s (largest
spur in bin 55 in all four), against the specification's 60 dB. The record's settled checks at
its start passed in all four. The run at commit 95d1bdc, before the OTA was scaled, read 73.86
and 72.31 dB at 5 MS/s.

SFDR at 10 MS/s at ss_hot and ss_cold
-------------------------------------

CI runs the 10 MS/s SFDR row at tt and ff_cold only, to keep its run time. ``make sfdr10`` runs
the same deck at the other two lock corners, with the OTA, CMFB and capacitor array extracted.
At commit f11edba it read 75.08 dB at ss_hot (largest spur the third harmonic, bin 39) and
81.95 dB at ss_cold (the fifth, folded into bin 63), against 60 dB, and the settled checks at
the record start passed at both corners (0.17 and 0.19 mV of common mode). The samples are read
0.5 ns before clk rises since commit 81ef35a. At commit 3c0c993, with the OTA before its last
scaling and the samples read on the clk edge, it read 75.49 and 80.02 dB.
