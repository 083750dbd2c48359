Crossings
=========

The specification's ranges are checked at their four lock corners in CI. Its crossings, where
process, supply, temperature and the passives pull apart, are run once outside CI by
``make crossings``, which runs ``signoff run signoff/crossings/tamset_crossings.toml`` with
every block schematic and its estimated wire loads. The record below is from that run at
commit 03a839e (``make crossings JOBS=4``), which ended SIGNOFF FAIL. Every figure is from the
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
     - 2.306
     - 2.131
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
     - 0.0674
     - 0.1264
     - 0.1205
     - 0.0968
   * - function_input_common_mode (stage), %
     - at most 1
     - 0.0687 (+50 mV), 0.0665 (-50 mV)
     -
     -
     -
   * - stage_output_valid (stage), ns
     - at least 0.3
     - 0.955
     - 0.734
     - 1.104
     - 0.491
   * - noise (noise), uV rms
     - at most 600
     -
     -
     - no value: run failed
     -
   * - noise_op_common_mode (noise), mV, worse phase
     - at most 5
     - 4.71
     - no value: run failed
     - no value: run failed
     - 3.81

The noise bench printed a total of 345.7 uV at slow_cold and 324.9 uV at fast_high_passives,
where no row gates it.

Failures
--------

The held-phase noise bench failed at both 125 C crossings. Its transient, which brings the
stage to the held phase before the operating point is read, stopped in its first time step:
at fast_hot with "Timestep too small; time = 2.79934e-16 ... trouble with node xota.foldn",
and at slow_low_passives with "Timestep too small; time = 7.70086e-14 ... trouble with node
clk". signoff failed both runs from the log. The stage bench, which starts the same circuit
from initial conditions rather than from the held operating point, runs at both crossings and
meets its rows there, and the noise bench runs at the lock's ss_hot (ss, 1.7 V, 125 C, high
passives).

Before commit 03a839e the held-phase decks went on after a failed transient and read the
operating point from its first point; at these two crossings the secant trim of cmc then ran
away (cmc at -13.5 V in the fourth step at fast_hot) and ngspice sat in source stepping for
more than ten minutes. The decks now end when the held transient stops early, so every figure
of the run is missing and its rows fail.

Five variants on a scratch copy of the fast_hot and slow_low_passives decks did not get the
transient through: a first step of 0.1 ns with a 1 ns limit, Gear integration, and a gmin of
1e-15 at fast_hot; Gear with a 0.05 ns step at slow_low_passives; and rshunt = 1e12 at both,
which passed the first step at slow_low_passives but had not reached 3 us after 400 s. Run
without signoff's ``ng_nomodcheck``, the fast_hot deck stops at the kit's parameter check:
"u0 at current temperature = -0.00213785 is not positive" for the nfet_01v8 bin used by a
clock-generator inverter at ff and 125 C. Whether that bin causes the failure is not shown.

The failure is listed in signoff/pending as crossings_noise_hot. The noise row at the lock
corners is met (see the datasheet).

SFDR with the tone in bin 61
----------------------------

``make sfdr61`` runs the sfdr bench of signoff/tamset.toml with the tone in bin 61 of 128
(2.3828 MHz), whose harmonics fold near the tone, at tt and ss_hot, with the OTA, CMFB and
capacitor array extracted from their layouts. At commit 95d1bdc it read 73.86 dB at tt and
72.31 dB at ss_hot (largest spur in bin 55 at both), against the specification's 60 dB; the
record's settled checks at its start passed at both corners.
