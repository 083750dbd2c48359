Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and
the specification added D1 and D2. The first whole-stage schematic was reviewed in turn (V1
to V6), then the plan for the drawn core, the model and the logic (W1 to W5), and last the
landed design with the plan for 10 MS/s (Y1 to Y13), and last the cost of CI and the
simulation of the drawn blocks (Z1, Z5, Z9 and Z12), then the held points and the clock's
duty (Z2, Z3, Z4, Z6, Z8 and Z10; Z7 and Z11 belong to the power-down mode, not yet built). Each row gives the failing case, its severity, the fix and the test or run that covers
it.

Results are from ``signoff run signoff/tamset.toml`` at commit 8f65095, in which the OTA,
the CMFB and the capacitor array are simulated from their layouts, extracted by Magic with
capacitance only, and every other block from its schematic with its estimated wire loads
("extracted core"). Rows that name another run are from that run. Rows W2, W3 and W5 are
from ``signoff run signoff/tamset.toml`` at commit f9cd1c3, and row V1 from the held benches
at commit 9e02877, after the CMFB's dummies and the held decks' step limit changed. Figures marked "schematic"
are from signoff/tamset_devices.toml, which keeps every block schematic: its ota and
ota_offset benches at commit 03a839e, its held deck at commit ef23418. These rows describe the
design before the OTA was scaled for 10 MS/s.

Rows Y1 to Y13 are from ``signoff run signoff/tamset.toml`` at commit 3c0c993, with the OTA
redrawn at its new sizes and the CMFB and the array extracted as before, and from
``signoff run signoff/tamset_devices.toml`` at the same commit for the schematic rows. Rows
that name another run are from that run. Rows Z1, Z5, Z9 and Z12 are from ``bash .ci/run`` on
a clean clone at commit 0498d81, and rows Z2, Z3, Z4, Z6, Z8 and Z10 from the runs they
name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - In held-phase .op, .ac and .noise, cmc, tp, tn and the C1 node have no DC path, so
       gmin places them and the OTA sits at a rail.
     - serious
     - The loop and noise benches run the clocked transient, stop the clock in the phase
       under test, and hold those nodes at their transient levels through 1 MH inductors.
       cmc is then trimmed so that the outputs sit where the transient left them, because
       with cmc held the output common mode has no DC feedback.
     - loop and noise benches, rows loop_op_* and noise_op_*, every corner and both phases.
       Phases within 0.0004% of the supply of their rails, cmc within 0.011 mV of its
       transient level, and the output common mode within 4.21 mV of vcm in the loop bench and
       4.20 mV in the noise bench, both phases, at every corner (see V1). Every OTA device
       saturated at every corner (lowest Vds - Vdsat 60.4 mV, ff_cold) in the held deck of
       signoff/tamset_devices.toml, which keeps the core schematic. The holds are 10 kH
       through the held transient, since with 1 MH the schematic core failed its first time
       step at 125 C, and a held deck ends when its transient stops early, so its rows fail
       rather than read the starting point. Held-phase figures here and in V1, V2, V4 and R7
       are from ``signoff sim`` of the loop, noise, test_loop and held benches at each corner,
       commit ef23418.
   * - R2
     - The latch clock gate has no reset, so with clk held high at a DC analysis the phases
       are undefined.
     - serious
     - Hold flag in sky130_fd_sc_hd__dfrtn on the falling edge of clk, ANDed with clk.
     - clock bench, .op in reset with clk high and with clk low at every corner, rows
       clock_reset_*: p1 and p1e at the supply and p2 at 0 V with clk high, the reverse with
       clk low, at all four corners. The Icarus reset test passes with no unknown output (W5).
   * - R3
     - Transients start inside start-up, so one railed sample spoils SFDR.
     - serious
     - .ic on the floating nodes, a pre-roll before every record, and a settled check at the
       record start.
     - sfdr and offset benches fail unless the output common mode is within 1 mV and the mean
       supply current over a clock period within 0.1% of a later sample with the same input
       (the OTA's tail current can no longer be read once it is drawn, W1). sfdr at every
       corner and offset in all 30 samples passed it. The whole-stage transient with the
       extracted core costs 12.7 (tt) to 17.8 (ff_cold) CPU-seconds a simulated microsecond
       (stage bench, with five runs side by side), above the plan's 12. The figure is printed
       and gates nothing, because CPU time depends on the load of the machine.
   * - R4
     - OTA gain at the swing peaks falls about 3 times, so HD3 approaches the SFDR limit.
     - serious
     - Gain of at least 60 dB with each output at vcm +- 0.35 V, headroom budgeted at ss_hot.
     - ota bench (signoff/tamset_devices.toml, schematic), rows ota_gain and
       ota_gain_swing: 66.7 dB at vcm and 61.1 dB at the swing ends, worst at ss_hot. The
       drawn OTA's own configuration reads 66.6 dB at its terminals (ss_hot). sfdr row 75.4 dB
       at worst (ff_cold), extracted core.
   * - R5
     - nfet_01v8 input pair leaves the tail in triode at ss_cold.
     - serious
     - nfet_01v8_lvt pair near 100 uA a device, gm/Id above 14.
     - ota bench with the input common mode at vcm + 50 mV, row ota_headroom
       (signoff/tamset_devices.toml, schematic): lowest Vds - Vdsat 60.7 mV (ff_cold), limit
       50 mV.
   * - R6
     - Offset budget against the kit's mismatch coefficients is marginal.
     - serious
     - Pair of at least 40 um2 a device (42 um2 used), pfet_01v8 sources of 315 um2 (210 um2
       before V2 lengthened them), nfet_01v8 sinks of 70 um2 a side.
     - offset row, 30 samples at tt, extracted core: 4.41 mV 3 sigma input-referred, limit
       15 mV. OTA-only row ota_offset (signoff/tamset_devices.toml, schematic): met, see V3.
   * - R7
     - Settling budget used nominal capacitors and single-pole settling.
     - serious
     - Floor recomputed at high capacitance: tau <= 8.8 ns, gm1 >= 0.96 mS.
     - settle row at every corner, extracted core: 0.0054% worst at 90 ns (ss_cold). loop
       bench: differential phase margin 86.8 degrees at worst (ff_cold), unity-gain frequency
       17.9 MHz at ss_hot. ota bench gm1 1.35 mS at ss_hot, and the held deck of
       signoff/tamset_devices.toml (schematic) reads an implied C_Ltot of 2.45 (ff_cold) to
       2.85 pF (ss_hot), above the budget's 1.88 pF. Settling still meets its row with a wide
       margin.
   * - R8
     - Phase 2 moves the OTA input common mode by -0.65 times the input common-mode error.
     - minor
     - Input common mode specified as vcm +- 50 mV, sources referred to the vcm pin.
     - The benches refer the sources to the vcm pin. Crossing run with the input common mode
       at vcm + 50 mV and vcm - 50 mV at slow_cold: sample error 0.069% and 0.066%, limit 1%
       (the crossings record).
   * - R9
     - Leakage at 125 C makes the held test-mode output drift.
     - minor
     - The datasheet gives the longest hold-to-read time against temperature.
     - hold bench at ss_hot, extracted core, row hold_drift: phase 2 held through the pad
       load with every leakage current taken from one side drifts 0.306 mV input-referred
       over the datasheet's 2 us, limit 0.5 mV.
   * - R10
     - Minimum-length lvt switches are about 3 times slower at ss_cold.
     - minor
     - Every gate uses L = 0.35 um for both devices and is sized at ss_cold.
     - switch bench at every corner, row switch_input_tau: 2.77 ns at ss_cold against
       4 ns.
   * - D1
     - The settling, gain and phase-margin rows hold on the extracted core, but nothing puts
       the extracted OTA, CMFB and capacitor array into the stage decks. 8 fF of wiring
       across C2 moves the gain to 3.95 while the schematic deck reads 4.00.
     - serious
     - The settle, gain and loop decks must take the extracted netlists of tamset_ota,
       tamset_cmfb and tamset_caps in the stage and fail if one is missing. Schematics still
       simulated keep their wire loads.
     - signoff/tamset.toml gives the three drawn cells their layout with capacitance-only
       extraction, so every stage bench simulates them. Their schematics no longer carry wire loads; the blocks still schematic keep
       theirs. Gain 3.990 (ss_hot) to 3.994 (ss_cold) on the extracted core.
   * - D2
     - The 1 pF next-stage load stays on in phase 1, where the next stage has disconnected it
       and C2 has left the outputs, so the phase-1 common-mode loop is checked with four
       times too much load.
     - serious
     - The next stage is a kit transmission gate and a 1 pF MIM capacitor per side, closed
       only while clk is low, with its plate returned to vcm while clk is high. The
       common-mode loop is measured with each phase held and the lower margin is reported.
     - loop bench at every corner, extracted core: common-mode phase margin 86.97 degrees
       at worst (ss_hot, the lower of the two held phases), limit 55 degrees.
   * - V1
     - Held phase 1 put the output common mode 9.3 mV (tt) to 15.1 mV (ff_cold) from vcm,
       against the 5 mV of loop_op_common_mode and noise_op_common_mode, because the CMFB's
       phase-2 gates at cmc inject unequal channel charge while Cc alone holds cmc.
     - serious
     - Charge dummies on cmc, source and drain shorted, gated by the opposite phase, take
       back the charge of each cmc gate. Half-size dummies left the hot crossings 9.4 mV
       below vcm, so the nfet dummy is now 0.6 of its gate and the pfet dummy equal to its
       gate (design notes, "Held phase 1 off at the 125 C crossings").
     - loop and noise benches at every corner, extracted core: the output common mode within
       3.86 (tt), 2.29 (ss_hot), 1.98 (ss_cold) and 4.66 mV (ff_cold) of vcm in the worse held
       phase of the two benches; both rows met. The crossings record meets
       the noise bench's row at every crossing (4.65 mV at worst, slow_cold, at commit 9e02877).
   * - V2
     - The OTA's PMOS sources had gm of 1.59 gm1 at ss_hot and the thermal noise factor was
       3.3; phase-2 noise 359 uV at ss_hot.
     - serious
     - Sources and their bias replicas lengthened from 0.7 to 1.05 um, which raises their
       Vdsat; the ota_headroom row then reads 60.7 mV against 50 mV at worst. The held bench of
       signoff/tamset_devices.toml prints the largest device contributions of phase 2.
     - noise bench at ss_hot, extracted core: 443.2 uV (phase 1 266.4, phase 2 354.2), limit
       600 uV; the aim of 425 uV is missed and the row is met. Phase-2 contributions printed by
       the held deck of signoff/tamset_devices.toml (schematic) at ss_hot: sinks 34.4%, input
       pair 28.0%, sources 20.2%.
   * - V3
     - The OTA-only offset bench read a mean of -0.47 mV over 30 samples.
     - serious
     - Without mismatch the bench reads 1.8e-12 mV, so neither bench nor circuit has a
       systematic term. 300 samples at tt give a mean of -0.17 mV with a standard error of
       0.09 mV and a sigma of 1.52 mV, so -0.47 mV was the sampling error of 30 samples.
     - ota_offset row of signoff/tamset_devices.toml, 30 samples at tt: 3 sigma -4.68 to
       +3.79 mV (sigma 1.41 mV), limit 5.34 mV, met. Stage offset bench on a scratch copy with
       5 mV in series with one OTA input (a source between tn and the OTA's inn): 5.599 mV
       against 0.0004 mV without it, predicted 5 x 2.27 / 2.0 = 5.675 mV, within 1.4%.
   * - V4
     - No bench measured the loop margins with the sense gates closed onto the 5 pF pad and
       10 pF tester.
     - serious
     - test_loop deck: phase 2 held, the logic outputs driven from sources at their levels in
       the offset-mode hold, and a row that fails unless the bus follows the outputs at the
       operating point.
     - rows test_mode_phase_margin_differential, test_mode_phase_margin_common_mode and
       test_mode_sense_closed at every corner, extracted core: differential margin 105.3
       (tt), 113.2 (ss_hot), 131.7 (ss_cold) and 99.7 degrees (ff_cold), common-mode margin
       105.6, 114.7, 129.6 and 99.5 degrees, limit 55; the bus within 2.19 mV of the outputs
       at the operating point at every corner (limit 10 mV; an open gate leaves it near 0 V).
   * - V5
     - benches/held_stage.inc repeats the top-level wiring by hand.
     - minor
     - tests/test_wiring.py compares the instances of the held stage and of the test-mode deck
       with netlist/tamset.spice, apart from the probed nets tp, tn and cmc and the five logic
       outputs that the test-mode deck drives.
     - pytest in CI, passing.
   * - V6
     - When p2 falls the output jumps by up to 0.3 V, so a next stage that samples after p2
       falls takes a large error.
     - serious
     - Every bench reads the output at clk rising. Two inverters of 0.8 um channel delay the
       phases behind clk so that the next-stage gate has opened before p2 falls.
     - stage bench at every corner, row stage_output_valid (at least 0.3 ns between the
       opening of the next-stage gate and p2 falling), extracted core: p2 falls 1.18 (tt),
       1.63 (ss_hot), 1.49 (ss_cold) and 0.87 ns (ff_cold) after clk rises, the next-stage
       gate opens at 0.38, 0.51, 0.53 and 0.38 ns, margins 0.80, 1.12, 0.96 and 0.49 ns. The
       datasheet gives the delay from clk rising to p2 falling as the output-valid time.
   * - W1
     - Once the OTA is drawn the stage simulates Magic's flat netlist with renumbered
       devices, so every @m read would void its run.
     - serious
     - The benches of signoff/tamset.toml read only nets and currents of bench sources; the
       settled checks use the mean supply current over a clock period. The device-level rows
       (ota_*, held_op_saturation, gm1 and the implied C_Ltot, the noise contributions) are
       in signoff/tamset_devices.toml, every block schematic.
     - No deck of signoff/tamset.toml contains an @m read (benches/ota.sp and
       benches/held_devices.sp, which do, belong to signoff/tamset_devices.toml). Both
       configurations run in CI. In the run above every stage bench took the three drawn cells
       from Magic's extraction (its cell netlists say "extracted by Magic"), and settling,
       gain and both phase margins are met at every corner.
   * - W2
     - A circuit fault planted in a drawn block changes nothing that the stage simulates.
     - serious
     - The fault that moves the model goes into a block that stays schematic.
     - The first bias fault halved the source that feeds the tail and sink gate level in the
       bias block. signoff/tamset_devices.toml caught it by ota_gm1 (0.816 mS at ss_hot, limit
       0.96 mS), and it moved the model's gm1 from 1.554 to 0.948 mS and I_slew from 98.2 to
       51.6 uA at tt. Y4 gives the fault that replaced it.
   * - W3
     - At 90 ns the transistors have settled, so model agreement there compares static gain
       error only.
     - serious
     - A project row comparing model and transistors at 45 ns at every corner.
     - model bench at every corner: model_agreement 0.0111% at worst (ss_hot, limit 0.05%),
       model_agreement_45ns 0.0162% at worst (tt, limit 0.04%). With half the slewing current
       the model differs by 0.059% or more at tt, ss_hot and ss_cold, and with half the gm1
       by 0.81% or more at every corner, so either fails the 45 ns row.
   * - W4
     - The loop bench holds the logic in reset, which opens the sense gates, so a test-mode
       margin measured there prints the normal-mode margins.
     - serious
     - The test-mode deck of V4, with its own operating-point check.
     - test_mode_sense_closed at every corner, see V4; the wiring test lists the five logic
       outputs as the only exceptions of that deck.
   * - W5
     - A reset test that starts with rst_n low gives no reset event, and initial values in
       the RTL would pass it.
     - serious
     - One command bench named logic runs both Icarus runs, rst_n starts unknown and falls at
       1 ns with clk high.
     - logic bench: 0 failures over 481 tests and 0 unknown outputs (rows logic_bench and
       logic_reset); tests/test_rtl.py fails on any initial value in rtl/. The planted fault
       (hold flag on the rising edge of clk) is caught by logic_bench.
   * - Y1
     - The load of the OTA at ss_hot is 2.55 pF where the first budget took 1.88 pF, so tau is
       8.85 ns and the stretch row reads 0.716% at 45 ns; clocked at 10 MS/s the stage reads
       0.80% where clk rises at ss_hot.
     - serious
     - The output switches lightened (C2 switch 28/0.35 at 464 ohm at ss_cold, output short
       9/0.35), the OTA scaled by 1.7 in current and width, the bias ratios with it.
     - settling_45ns met at every corner (0.043% at worst, ss_hot). At 10 MS/s: settling where
       clk rises 0.049% at worst (ss_hot), sample error 0.17% (ss_hot), SFDR 75.1 dB at worst
       (ff_cold; 75.5 and 80.0 dB at ss_hot and ss_cold from make sfdr10), power 1.35 mW at
       tt. The model bench reads gm1 2.21 mS, I_slew 168 uA and C_Ltot 2.555 pF at
       ss_hot.
   * - Y2
     - At 10 MS/s the amplifying phase ends 44 ns after p2 rises at ss_hot, before a 45 ns read.
     - serious
     - The 10 MS/s settling row reads where clk rises.
     - settle bench at 100 ns, every corner: the phase from p2 rising to clk rising lasts
       44.3 ns at ss_hot, and settling_10msps reads there.
   * - Y3
     - Halving the CMFB's Cs repeats the slow common-mode loop, and scaled sinks would put
       0.95 pF of gate on cmc.
     - serious
     - The CMFB stays as built and the cmc sink halves keep five units. Only the fixed halves
       grow (twelve units).
     - cmfb_correction_share 0.653 to 0.655 (signoff/tamset_cmfb.toml), the startup row
       (2.2 us at worst, tt and ss_hot), and the settled checks at every record start.
   * - Y4
     - Both circuit faults stop being caught once their blocks are drawn, and the bias fault
       (0.82 mS) passes a gm1 floor of 0.96 mS.
     - serious
     - ota_gm1 rises to 2.14 mS. The old bias slip (half the source of vbn) now takes the OTA
       out of saturation, so the fault is the reference diode at twice the unit, which the
       OTA survives at half current. The faults of drawn blocks come with the drawing of the
       switch and bias blocks.
     - signoff/tamset_devices.toml catches the bias fault by ota_gm1 (1.33 mS at ss_hot); the
       model bench then reads gm1 1.50 mS and I_slew 82 uA at tt. Open: the switch and bias
       blocks are still schematic, so both circuit faults still patch schematics.
   * - Y5
     - Half the slewing current moves the 45 ns agreement by 0.008% at ss_hot, inside its
       bound.
     - serious
     - The model's time constant now includes the OTA's excess phase and the output loads'
       series resistance, and a project row compares model and transistors 20 ns into phase 2
       (at 25 ns ff_cold has settled to the model's static difference).
     - model_agreement_20ns, bound 0.06%: the model reads 0.038% at worst (ss_cold), half the
       slewing current 0.100% (ff_cold) to 0.80% (ss_hot), half the gm1 2.3% or more.
   * - Y6
     - The noise probe and the hold referral use the budget's Cin of 0.27 pF.
     - minor
     - The noise and hold decks measure Cin at their own held point.
     - noise deck prints cin_pf (0.43 pF at ss_hot) and the noise row reads 466 uV;
       hold_drift 0.325 mV at ss_hot.
   * - Y7
     - The measurement code fixes the period, record and sample count, so a 10 MS/s deck stops.
     - minor
     - Period, record and count taken from the deck.
     - tests/test_post.py at both rates; every 10 MS/s row.
   * - Y8
     - During a 50 us supply ramp at ss_cold p1 and p2 overlap near 1.1 V.
     - minor
     - None in the circuit. The datasheet states that the phases are defined from the end of
       the supply ramp, and the start-up bench reads from the end of its ramp.
     - startup row, 2.2 us at worst (tt, ss_hot). A p2 pulse during the 1 us ramp at ss_hot had
       stopped the post step before it read from the end of the ramp.
   * - Y9
     - A post step sees a deck parameter only when a row sets it, so a post that reads the
       period as a parameter fails every 5 MS/s row.
     - serious
     - Each transient deck prints clock_period_ns, and the post checks it against the clk
       edges of its record.
     - every stage row at both rates; a test with a disagreeing record and one with no line.
   * - Y10
     - The 10 MS/s power row needs the power deck to take the period.
     - serious
     - The power deck takes it.
     - power_10msps, 1.35 mW at tt (design target 1.5 mW).
   * - Y11
     - Scaled fixed halves with unchanged cmc halves leave cmc 20 to 40 mV high.
     - serious
     - The fixed halves take the whole rise (tail 34 units, fixed halves 12, cmc halves 5).
       The held common mode still read 5.3 to 6.5 mV below vcm in phase 2 at ff_cold, and
       vcmref is now set 2 mV low by a 2% wider replica unit.
     - loop_op_common_mode and noise_op_common_mode: 4.45 mV at worst (ss_hot, phase 1) and
       4.17 mV (ff_cold, phase 2); common-mode phase margin 95.0 degrees at worst;
       held_op_saturation 60.3 mV at worst (ff_cold, schematic). Open: with every block
       schematic the crossings miss the 5 mV at slow_cold (6.23 mV) and fast_high_passives
       (5.29 mV), listed in signoff/pending until row Z2 mended it.
   * - Y12
     - Resized netlists leave the fault patches stale.
     - serious
     - Patches made again against the resized netlists.
     - every [[fault]] caught in CI: the C2-switch and logic faults in signoff/tamset.toml,
       the array's layout fault in signoff/tamset_caps.toml and the bias fault in
       signoff/tamset_devices.toml.
   * - Y13
     - Drawing the switch block adds wire load on the plates and outputs, which the sizing
       did not carry.
     - serious
     - Sized with 25 fF on tp, tn, b1p, b1n, b2p, b2n and each output, aiming at 0.07% where
       clk rises at ss_hot and 1.15 ns of non-overlap at ff_cold.
     - 0.049% at ss_hot. The non-overlap reads 1.13 ns at ff_cold, 0.02 ns short of the aim,
       with 2.92 ns at ss_hot, so the gap range is nearly used up at both ends (design note "Non-overlap after the output
       switches were lightened").
   * - Z1
     - CI at commit fec4381 spends about 230 CPU-minutes (SFDR 75, offset 47, start-up 20,
       noise 16, stage 15, loop 15, force 10, settling 7.5), 37.2 minutes on 8 cores and
       about two hours, the CI's limit, on 2 cores. Magic extracts the OTA as 260 single
       fingers where the schematic has 13 devices.
     - serious
     - Each drawn block is simulated from its extraction with the fingers of each device
       joined (m and mult at the finger count, design note "Joined fingers took a wide
       device's corner"), and the offset, force, start-up, SFDR and settle records are no
       longer than their settled checks need.
     - .ci/run prints the wall and CPU-minutes of make test: 21.5 minutes and 114.8
       CPU-minutes on 8 cores on a clean clone at commit 0498d81; the design notes keep the
       cost by bench group (entry "Cost of CI").
   * - Z2
     - The held output common mode misses its 5 mV at ss_hot in phase 1 (6.14 mV, clean-clone
       run at commit 0498d81), and with every block schematic at two crossings, moving in
       opposite directions, so no vcmref setting centres it.
     - serious
     - Taken apart on the extracted core: the charge left on cmc as p2 falls and the OTA's
       need for a slightly higher cmc in phase 1 set phase 1 apart from phase 2. The cmc
       dummies are sized to pay for both (design note "Held phases set apart by the charge
       left on cmc"), and the vcmref unit is 3% wider to centre the corners.
     - loop_op_common_mode and noise_op_common_mode at every corner, and at every crossing
       in ``make crossings``; the phase-1 step is -0.15 to +0.58 mV at seven conditions.
   * - Z3
     - The noise deck stops in its first held time step at ss, 1.7 V, 125 C with low
       passives, and the loop deck did at ss_hot with a 2.6% wider vcmref unit.
     - serious
     - Both came from starts that fell back to true gmin stepping, and both depend on the
       netlist's element order. Every held deck starts from gmin stepping (noopiter),
       integrates with Gear and keeps clk low for its first 5 ns, and ends with its own
       message when its held transient stops early.
     - every held deck at every lock corner and every crossing; 24 of 24 shuffled netlist
       orders at slow_low_passives, fast_hot and ss_hot (design note "Held start on the
       netlist's order").
   * - Z4
     - With clk high for 55% of the period at 10 MS/s the stage reads 0.112% where clk rises
       at ss_hot, and the datasheet gives no duty range.
     - serious
     - The settle and stage decks take the duty as a parameter and print it, the post steps
       check each clk high time against it, and the row settling_10msps_duty55 runs at
       every corner. The datasheet gives 45% to 55% at both rates.
     - settling_10msps_duty55; tests/test_post.py with records at 0.45, 0.5 and 0.55 and
       one whose clk disagrees with the printed duty, which fails.
   * - Z5
     - The settle deck has no settled check at its record start, and the power deck prints
       its period but nothing checks it against its clock.
     - minor
     - The settle deck checks the two periods before its step as the other transients do,
       with ten periods of pre-roll, and the power deck's post step checks its clk record
       against the printed period.
     - tests/test_post.py: a settle record whose common mode moves by 1.1 mV fails, one
       that moves by 0.9 mV passes; power records at 100 and 200 ns against the other
       printed period fail. The settle check reads 0.20 mV and 0.0056% at worst.
   * - Z6
     - Under Gear the SFDR record at ff_cold has its largest spur beside the tone, which a
       harmonic would not give.
     - minor
     - The samples were read on the clk edge, where the next stage's sampling gates already
       kick the output, and followed the simulator's steps there. Every deck now reads the
       output samples 0.5 ns before clk rises.
     - sfdr and sfdr_10msps at ff_cold, with the third harmonic largest (design note "SFDR
       samples read on the next stage's kick").
   * - Z8
     - Two duty readings give an effective tau of 6.05 ns at ss_hot, so about 2% less tau
       leaves 0.098% at 55%, which drawing the switch block would take back.
     - serious
     - Every OTA finger is 1.08 times wider (gm1 2.52 mS at ss_hot), with every bias mirror
       leg at the geometry of one OTA finger, and the power at 10 MS/s stays within the 1.5
       mW target.
     - settling_10msps_duty55 at 0.0694% at ss_hot, power_10msps 1.474 mW at tt
       (``signoff run signoff/tamset.toml`` at commit e0e0bfc).
   * - Z9
     - A joined netlist that is made apart from the GDS lets a fault whose build remakes the
       GDS run a patched layout against a clean netlist.
     - serious
     - The make target of each block's GDS extracts it and writes the joined netlist
       (build/layout/CELL.spice) in the same recipe, and the cell's extracted key gives that
       netlist to signoff, which matches it against the schematic and checks its
       capacitance against Magic's.
     - the array's layout fault is caught by lvs on the joined netlist, the C2-switch and
       logic faults by their rows, and signoff's lvs and pex pass on the three joined
       netlists (clean-clone run at commit 0498d81).
   * - Z10
     - The crossings configuration keeps every block schematic, which CI does not run, and
       about 4.6 mV of the 6.23 mV held miss is the schematic's.
     - serious
     - The crossings configuration takes the drawn cells with their layout and extracted
       keys, and the OTA's device rows move to a schematic crossings configuration of their
       own.
     - ``make crossings`` at commit 517b7e9: both configurations end SIGNOFF PASS.
   * - Z12
     - With joined fingers SFDR stays near 44 CPU-minutes, and later rows add about 20, so
       the whole lands above 120 CPU-minutes.
     - minor
     - The cost is recorded by bench group in the design notes against the aim, and each
       new row states its cost.
     - 114.8 CPU-minutes against the aim of 120, with the offset group at 24.1 against its
       16 and the settle group at 6.8 against its 5 (design note "Cost of CI").
