Crossings
=========

The specification's ranges are checked at their four lock corners in CI. Its crossings, where
process, supply, temperature and the passives pull apart, are run once outside CI by
``make crossings``, which runs ``signoff run signoff/crossings/tamset_crossings.toml`` with
every block schematic and its estimated wire loads. The record below is from that run at
commit 9e02877 (``make crossings JOBS=4``), which ended SIGNOFF PASS with every row met. Every figure is from the
schematic. Results, failures too, are copied from the run folders under
build/signoff/tamset_crossings/spec/.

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
   * - ota_gain (ota), dB
     - at least 66
     - 68.18
     - 66.02
     - 66.66
     - 68.11
   * - ota_gain_swing (ota), dB
     - at least 60
     - 66.10
     - 61.14
     - 61.12
     - 67.03
   * - ota_headroom (ota), mV
     - at least 50
     - 60.99
     - 78.59
     - 80.98
     - 60.67
   * - ota_gm1 (ota), mS
     - at least 0.96
     - 1.842
     - 1.372
     - 1.351
     - 1.885
   * - switch_input_tau (switch), ns
     - at most 4
     - 2.770
     - 1.633
     - 2.177
     - 1.198
   * - clock_nonoverlap (clock), ns
     - at least 1
     - 2.201
     - 2.041
     - 2.666
     - 1.274
   * - clock_nonoverlap_max (clock), ns
     - at most 3
     - 2.307
     - 2.133
     - 2.740
     - 1.338
   * - clock_p1e_lead (clock), ns
     - at least 0.5
     - 1.339
     - 1.140
     - 1.433
     - 0.787
   * - function (stage), sample error, % of 1.4 V
     - at most 1
     - 0.0673
     - 0.1260
     - 0.1204
     - 0.0971
   * - function_input_common_mode (stage), %
     - at most 1
     - 0.0687 (+50 mV), 0.0665 (-50 mV)
     -
     -
     -
   * - stage_output_valid (stage), ns
     - at least 0.3
     - 0.956
     - 0.735
     - 1.105
     - 0.486
   * - noise (noise), uV rms
     - at most 600
     -
     -
     - 495.7
     -
   * - noise_op_common_mode (noise), mV, worse phase
     - at most 5
     - 4.65
     - 2.89
     - 4.44
     - 2.02

The noise bench printed a total of 345.7 uV at slow_cold, 490.1 uV at fast_hot and 324.9 uV
at fast_high_passives, where no row gates it.

Failures
--------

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

``make sfdr61`` runs the sfdr bench of signoff/tamset.toml with the tone in bin 61 of 128
(2.3828 MHz), whose harmonics fold near the tone, at tt and ss_hot, with the OTA, CMFB and
capacitor array extracted from their layouts. At commit 95d1bdc it read 73.86 dB at tt and
72.31 dB at ss_hot (largest spur in bin 55 at both), against the specification's 60 dB; the
record's settled checks at its start passed at both corners.
