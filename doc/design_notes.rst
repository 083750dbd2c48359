Design notes
============

Each entry is a failure met while the stage was brought up, with its cause and the fix.
Figures are from the schematic at the corner named unless the entry says extracted. Those
that describe a failure were printed by ``signoff sim signoff/tamset.toml BENCH --corner
CORNER`` while it was open. Those that describe the state after a fix name their run: up to
the entry on CPU time they are from ``signoff run signoff/tamset.toml`` at commit 72049f5,
where no block was drawn, and later entries name their own run.

Clock non-overlap below 1 ns
----------------------------

The first clock generator gave a non-overlap of 0.61 ns at tt in the stage bench. The
release inverters between the two NAND halves were too fast to set the gap, and their
channels were lengthened to 1.2 um. The clock bench then read 1.39 ns at ff_cold, but the
stage read 0.91 ns there. The clock bench had been loaded with the plan's gate budget
(1 pF on p1), about ten times the real gates, so its drivers were slower than in the stage.
The clock bench now drives the switch and CMFB netlists themselves, and the release inverters
are 1.5 um long. The stage reads 1.12 ns at ff_cold and 2.71 ns at ss_hot.

Noise of the held phase read 51 mV
----------------------------------

The first noise run at tt gave 51.5 mV rms in phase 2. The 1 MH hold inductors resonate with
the 2 pF of a top plate near 100 Hz, and the sweep started at 1 Hz, so the undamped tank
dominated the integral. A 1 TH hold moved the resonance below 1 Hz but stopped the transient
that precedes the analysis (time step too small). The holds stay at 1 MH and every held-phase
sweep starts at 1 kHz, a decade above the resonance. Flicker noise below 1 kHz is therefore
not in the noise figure. The first run also aborted because the noise command referred to an
input source without an AC value. A separate reference source now serves it.

Settled check failed on a good record
-------------------------------------

The SFDR bench first compared the output common mode at the start of the record with the
median over the record. The sampled common mode moves by about 1.5 mV with the signal, so a
settled stage failed the 1 mV check. The check now compares the record's first sample with
the sample one record later, which sees the same input. The offset bench compares two
samples with the same input in the same way.

Slow common-mode loop
---------------------

With 0.1 pF switched capacitors the CMFB corrected about 12% of a common-mode error each
period, because cmc also carries about 0.6 pF of sink gates. Start-up took 6.4 us at tt,
and 26 of 30 offset samples had not settled 1.5 us into the run. The switched capacitors
are now 0.2 pF, start-up takes 2.0 us at tt, and the offset pre-roll is 1.3 us.

Held operating point far from the transient
-------------------------------------------

With cmc held at its transient level, the held operating point of phase 1 put the output
common mode 68 mV from vcm at tt, while the transient itself was 9 mV off. With cmc fixed the
output common mode has no feedback at DC, and a microvolt at cmc moves it by millivolts, so the
rounding of the transient reading decides it. The held benches now trim cmc by secant steps
until the outputs sit where the transient left them, and check that cmc stays within 10 mV
of its transient level (it moves by less than 0.1 mV).

A start of the held transient with clk high failed its first time step at ss_hot. Both held
transients now start with clk low, and a step source holds clk high for phase 1.

Output common mode in held phase 1
----------------------------------

In phase 1 the output common mode sits 9 mV above vcm at tt and 14 mV at ff_cold, against the
5 mV check of the held-phase benches, while phase 2 stays within 5 mV at every corner. In
phase 1 the switched capacitors leave cmc, which then follows the outputs only through the
0.1 pF Cc, so the charge that the opening phase-2 switches inject into cmc shifts the output
common mode by that charge over Cc. cmc sits near 0.7 V, where the nfet of each cmc gate
carries most of the channel charge, so the nfet and pfet of a gate do not cancel. Two
half-size dummies on cmc, source and drain shorted and gated by the opposite phase, now take
back the charge of each gate. With the drawn OTA and CMFB in the stage (``signoff sim
signoff/tamset.toml loop --corner CORNER`` at commit ef23418) the worse held phase sits
2.68 mV (tt), 1.66 (ss_hot), 2.00 (ss_cold) and 4.21 mV (ff_cold) from vcm, against 5 mV.

Held phase 1 off at the 125 C crossings
---------------------------------------

With half-size dummies on cmc, held phase 1 put the output common mode 9.44 mV below vcm at
fast_hot and 5.75 mV below at slow_low_passives in the crossings record, while the cold
corners sat above vcm (5.21 mV at ff_cold on the schematic). As cmc sits near the pfet's
threshold, the pfet of each cmc gate carries little charge when cold and much more when hot,
so no single dummy fraction fits both ends with half-size pfet dummies. Runs of the noise bench
on a scratch copy of the schematic (dummy widths in um, phase-1 common mode from vcm in mV):

.. list-table::
   :header-rows: 1

   * - nfet dummy
     - pfet dummy
     - fast_hot
     - ff_cold
   * - 0.5
     - 1 (as drawn before)
     - -9.44
     - +5.21
   * - 0.5
     - 0.5
     - -14.33
     - +4.65
   * - 0.5
     - 1.5
     - -3.59
     - +5.30
   * - 0.65
     - 1.5
     - -8.79
     - +0.15
   * - 0.6
     - 2
     - -1.06
     - +4.28

The pfet dummy moves the hot corner by about 11 mV a micron and the cold one by less than
1 mV, while the nfet dummy moves both by about 34 mV a micron, which gives the last pair. It
now holds every held phase within 5 mV of vcm at the eight corners and crossings on the
schematic (worst -4.78 mV, phase 2 at ss_cold, where the dummies changed nothing), and with
the drawn core the worse held phase of the noise bench sits 3.55 mV (tt), 1.65 (ss_hot), 1.98 (ss_cold) and 2.74 mV
(ff_cold) from vcm (``signoff sim signoff/tamset.toml noise --corner CORNER`` on a scratch copy
equal to commit a5fb337 in its netlists and layout). The CMFB layout passed DRC and LVS with
the new dummies.

CPU time of the whole-stage transient
-------------------------------------

The stage transient costs 8.5 to 15 CPU-seconds a simulated microsecond with eight runs side
by side, against the plan's 12. KLU cut it by about a quarter at ff_cold (since dropped, see
below). Removing the 1 ns
step limit tripled it, because the solver then rejected steps at every clock edge. The
whole ``signoff run`` still takes about 10 minutes on 8 cores. The stage bench prints the
figure at every corner (9.1 at ss_cold) and no row gates it, because CPU time depends on what
else the machine is running.

Unequal coupling onto cms in the drawn CMFB
-------------------------------------------

The first drawing of the CMFB ran the cms line past the p2 line but not past its complement,
so each clock edge coupled a net charge onto cms, and held phase 2 of the stage moved 0.4 mV
further from vcm at ss_cold (loop bench at ss_cold, run while the block was drawn, before it
was committed). The cms route now runs down to the p1 track and midway between
the p2 and p2b lines, so that each phase and its complement couple equally onto it.

Top-plate coupling in the drawn array
-------------------------------------

In the first drawing of the capacitor array the end contact of four C1 units faced the top
plate route of the other side, which coupled each top plate to the other side's C1 bottom
plate by 2.5 fF in the extracted array (extraction run while the block was drawn, before it was
committed). Those four units are turned, so no end contact faces the other side's route, and
the coupling is 0.69 fF in the extraction of ``signoff run signoff/tamset_caps.toml`` at
commit 927d861.

The extracted array is about 4.5% above the schematic
-----------------------------------------------------

Magic extracts about 22.5 fF between the two plates of each unit besides the MIM device itself
(67.6 fF across the three units of a C1), so the extracted C1 and C2 are both about 4.5% above
the schematic values: 1.567 and 0.5225 pF at tt in the array's own AC bench. The gain depends
on their ratio, whose error is 0.0020% to 0.0025% over the four corners there
(``signoff run signoff/tamset_caps.toml`` at commit 927d861). The larger capacitors slow settling slightly; the
settling row on the extracted core is in the datasheet.

Mismatch of the MIM capacitors in the kit
-----------------------------------------

The gain-mismatch row needs the MIM capacitors to carry a mismatch term. The kit's capacitor
models (models_capacitors.spice under the sky130A ngspice library) scale the capacitance per
area of sky130_fd_pr__cap_mim_m3_1 by a term in mismatch_factor, MC_MM_SWITCH, AGAUSS and
sw_mm_cmim over the square root of the area times the multiplier, with sw_mm_cmim 4.7e-3 in
models_global.spice, so each unit of the array varies by about 0.03% (one sigma). In 30
fixed-seed samples at tt the ratio C1/C2 of 3 varies by 0.00108 and 0.00085 (one sigma, the
two sides), that is 0.036% and 0.028%, and its error is 0.083% at worst
(``signoff sim signoff/tamset_caps.toml caps_ratio --corner tt --samples 30`` at commit
927d861), against the 1% that the gain row allows.

Settled check after the tail-current read was removed
-----------------------------------------------------

The sfdr, offset and startup benches checked that the stage had settled at the record start
from the OTA's tail current, read as a device current. Once the OTA is drawn the stage
simulates Magic's flat netlist, whose devices are renumbered, so that read would void the run.
The check moved to the supply current, which rings at every clock edge, so an instantaneous
reading failed settled stages. The benches now compare the mean supply current over a whole
clock period at the record start with the mean one record later.

Output read at an instant that no next stage sees
-------------------------------------------------

When p2 falls the OTA runs open loop through the non-overlap gap, and the output jumps by up
to 0.3 V at tt. The benches read the output 1 ns before p2 fell, an instant that no next
stage sees. Every bench now reads the output at clk rising, and the stage bench prints the
delay from clk rising to p2 falling and the delay to the opening of the next-stage sampling
gate. Two inverters of 0.8 um channel in the clock generator now delay the phases behind
clk, so that the next stage's gate has opened before p2 falls: at tt p2 falls 1.17 ns after
clk rises and the next-stage gate opens at 0.38 ns, a margin of 0.80 ns against the 0.3 ns of
the stage_output_valid row (stage bench at tt, commit af418d8).

Noise of the source pair
------------------------

The PMOS sources of the OTA (300/0.7 at 200 uA) had a transconductance of 1.59 times that of
the input pair at ss_hot, and with the sinks the OTA's thermal noise factor was 3.3. The
sources and their bias replicas are now 1.05 um long, which raises their Vdsat and lowers
their gm; the ota_headroom row then reads 60.7 mV against its 50 mV at worst (ff_cold,
signoff/tamset_devices.toml, commit 03a839e), which leaves little room for more. The noise at ss_hot fell from 451 to 448 uV on the schematic and
reads 443 uV with the extracted core (``signoff run signoff/tamset.toml`` at commit 8f65095),
against the limit of 600 uV. The aim of 425 uV is not reached. The phase-2 contributions
printed by the held deck of signoff/tamset_devices.toml at ss_hot (commit ef23418,
schematic) are the sinks 34.4%, the input pair 28.0% and the sources 20.2%. The row stays met with 26%
margin; the aim stays missed.

Noise operating point from the fallback
---------------------------------------

With the extracted core, the held phase-1 noise at ss_hot read 10.8 uV, against about 266 uV
at the other corners. The .noise analysis computed its own operating point, which failed gmin
and source stepping, and ngspice's transient fallback found another operating point with the
OTA off. The noise bench now sets ``option noopiter`` so that the operating point starts with
gmin stepping, and the noise measurement fails the run if the log shows that source stepping
failed or that the transient fallback started. Phase 1 then reads 266.4 uV at ss_hot
(``signoff run signoff/tamset.toml`` at commit 8f65095).

Hold drift estimate
-------------------

The datasheet first gave a hold-to-read time of 45 us at 125 C, estimated from the leakage of
each gate with both sides equal to within 5 pA. The hold bench holds phase 2 through the pad
load at ss_hot and reads the test bus 1 us and 3 us after the sense gates close. With equal
leakage on both sides the reading moves by 0.06 uV, so the bench also takes the drift that the
whole leakage would give from one side, from the fall of the top plates' common mode (0.40 mV
in the 2 us, about 150 pA a plate on C2 + Cin): 0.306 mV input-referred, against 0.5 mV
(``signoff run signoff/tamset.toml`` at commit 8f65095). The datasheet now gives 2 us at
125 C as the hold-to-read time.

Layout plots cut at the cell box
--------------------------------

The first layout plots took a square box about the origin and cut off the part of the cell
that lies outside it. The plot script now takes the box of the top cell from the GDS.

KLU stalled on the extracted core
---------------------------------

With the extracted OTA, CMFB and array in the stage, the settle and gain benches at tt,
ss_hot and ss_cold had not finished after ten CPU-minutes, where ff_cold took about one
minute. A copy of the settle deck at tt did not reach 20 ns in 80 CPU-seconds with
``option klu``, and reached 300 ns in 14 CPU-seconds, load and operating point included,
without it. The transient benches now use ngspice's own sparse solver, and settle and gain
take about a minute each at every corner (``signoff sim signoff/tamset.toml settle`` and
``gain`` at each corner, commit 95d1bdc).

Start-up read in the next stage's kick
--------------------------------------

With the extracted core the start-up bench gave no value at tt and ff_cold ("still settling
at the end of the record") and 6.6 us at ss_cold, where it had read 2.0 and 1.8 us on the
schematic. It still read the output common mode 1 ns before p2 fell, which since the phases
lag clk is after clk rises, when the next stage's sampling gate starts to switch, inside the
15 mV kick that the switching gives the outputs. It now reads at clk rising, as the other benches do. The reading then
still wandered by about 1.8 mV from period to period after the stage had settled, against
its 1 mV criterion: the trapezoidal rule rang from step to step (about 0.1 mV at each 2 ns
step) and the charge of the switched-capacitor common-mode loop drifted with it. A 1 ns step
limit left the wander as it was; Gear integration brought it to 0.09 mV and the start-up
time at tt to 2.0 us (a copy of the deck at tt), and the bench now uses Gear. The start-up
figures are in the datasheet.

Held transients stopped at 125 C with the schematic core
--------------------------------------------------------

The held decks that keep the core schematic, whose OTA and CMFB no longer carry estimated wire
loads since their layouts took over, stopped in their first time step at 125 C: the held deck of signoff/tamset_devices.toml at ss_hot (initial time point, at
xota.tail) and the held noise deck of the crossings at fast_hot and slow_low_passives (at
xota.foldn and at clk). Before that was seen, a held deck went on after a failed transient and
read its starting point; at fast_hot the secant trim of cmc then ran away to -13.5 V and
ngspice sat in source stepping. The decks now end when the held transient stops early, so
their rows fail.

Gear integration, itl4 = 200, gmin = 1e-15, rshunt = 1e12, cshunt of 1e-17 and 1e-15 F,
reltol = 1e-4, trtol = 1 and a first clock edge delayed by one period did not get the ss_hot
deck through (scratch copies). With the five 1 MH holds replaced by 1 Tohm resistors or set to
1 H the ss_hot deck ran through, and with 1 kH, 10 kH or 30 kH all three decks did, so the huge
inductors were the trouble; 100 kH failed again at slow_low_passives. The holds are now 10 kH through the held transient
and 1 MH again for the .op, .ac and .noise that follow, whose bands start a decade above the
1 MH resonance.

The size of the holds then moved the output common mode at the end of the phase-2 transient
at ff_cold: 4.59 mV from vcm with 10 kH, 4.94 with 30 kH, 3.44 with 100 kH and 3.45 with 1 MH
(held loop deck, trapezoidal rule). With Gear integration the same deck read 3.04 mV with
both 10 kH and 30 kH, and with damped trapezoidal integration (xmu = 0.4) 3.33 and 3.34 mV,
so the spread comes from the ringing of the trapezoidal rule, as in the start-up bench. But
Gear stopped the test-mode deck at ss_hot at a clock edge (1.7 us), with a 1 ns step limit it
stopped the schematic held deck at ss_hot, and xmu = 0.4 stopped that deck at 0.5 us. The
trapezoidal rule with 10 kH holds is the one setting that ran every held deck at the lock
corners and at the hot crossings, so it stays, and the held-phase common-mode figures carry
about 1.5 mV of integration spread; the worst, at ff_cold, is in the datasheet.

Datasheet SFDR plot off the bench's figure
------------------------------------------

The SFDR plot printed 82.6 dB at ss_hot where the bench read 81.8 dB from the same record. The
plot took the supply from the peak of p2, the bench from the corner, so the clk threshold,
and with it the reading instant, differed by a few picoseconds near the next stage's kick.
The plot now takes the supply from the deck of the run.

Input left open in the force-mode hold
--------------------------------------

The logic testbench counts 1148 failures on rtl/tamset_test.sv as at commit 8071f9e
(``python3 flow/logic_bench.py`` on a scratch copy), every one of them the same: in force mode, from
the hold edge (F5) until the logic left the test, none of sel_norm, sel_short and sel_force was
closed. The sequencer opened the force selection at the hold but closed nothing in its place,
so sip and sin floated through the hold. The first mend closed sel_short at the hold edge as it
opened sel_force, which the testbench passed.

The force bench then showed that the hold edge is the wrong place for either. The logic acts
on the falling edge of clk, and the force gates opened 0.5 ns after it, 1 ns before p1e fell
and ended the last sampling phase. Their channel charge reached the bottom plates while the top
plates were still held, and sip - sin moved from 150.0 mV to about 154 mV just before p1e fell
(at tt, on a scratch copy of the force bench with sip, sin, p1e and sel_force saved). The held
output read a gain of 4.06 from the forced level, against 3.99 in normal operation, and closing
sel_short at the same edge would have pulled the sample towards vcm as well. The force selection
now opens, and sel_short closes, at F6, one period after the hold, when p1 has long been open,
and the sense gates close at F7, one period later again. Offset mode is unchanged (sense at F6).
With this sequence the held output reads a gain of 3.991 at tt before the sense gates close
(``signoff sim signoff/tamset.toml force --corner tt`` on a scratch copy of the working tree),
and the testbench checks the new edges: it counts no failure, and 2046 on the sequence as at
commit 8071f9e.

The resynthesised logic has 361 transistors against 346. It is the first block of the stage,
so every fixed-seed mismatch sample of the stage now draws its devices afresh, and the offset
row at tt reads 5.14 mV (3 sigma of 30 samples, ``signoff sim signoff/tamset.toml offset
--corner tt`` on the same tree) where the last full run read 4.41 mV. Offset mode itself is
unchanged. The first three samples read -0.660, 1.118 and -0.654 mV with the old logic netlist,
the same to 6 uV with its cells in reverse order, and -0.714, 1.174 and -1.500 mV with the new
one (scratch copies of the same tree).

With the cmc dummies of commit a5fb337 as well, sample 16 of the new draw fails the offset
bench's settled check: its supply current at the start of the record is 0.113% from its value
one record later, against 0.1%, so the offset and gain_mismatch rows give no value
(``signoff run signoff/tamset.toml --only spec,faults``, working tree over commit ddc82cf).
The same sample with the old logic netlist reads 0.018% (scratch copy). With the final logic
netlist of the force-mode mend the samples are drawn afresh once more, and all 30 pass in
``signoff run signoff/tamset.toml`` at commit f9cd1c3 (offset from -5.53 to +5.22 mV about its
mean, 3 sigma). The settled checks themselves are unchanged, and their margin is thin: the
largest start_cm_mv of that run is 0.92 mV against 1 mV.

Slewing law of the behavioural model
------------------------------------

The model first slewed at the full slewing current down to the edge of the linear range and
then settled exponentially. At ss_hot the stage starts the amplifying phase right at that edge,
where the OTA delivers 0.79 of its slewing current, and that law read 0.0605% of full scale
from the transistors at 45 ns, and 0.0626% with half the slewing current, so no bound of the
45 ns agreement row could hold with it and still fail a halved slewing current. The model now
takes the OTA current as I_slew tanh(gm1 v/I_slew), whose settling has a closed form, and agrees
within 0.011% at every corner (``make model-records`` on the working tree at commit ddc82cf,
doc/model.rst).

Slow DC sweep in the model's OTA deck
-------------------------------------

Under the start-up settings that signoff gives ngspice, every operating point of the OTA deck
with its bench servos costs about 0.4 s, and a DC sweep of the output current over 241 input
levels took 125 CPU-seconds at ff_cold, against 1.4 s for the same deck run without those
settings (copies of the deck at ff_cold). The sweep now covers the edge of the linear range
only, eight levels from 0.06 to 0.2 V, and the model bench takes 39 to 73 CPU-seconds a corner.

Standard cells of the logic in a command bench
----------------------------------------------

The first settling run of the model bench stopped at an unknown subcircuit
(sky130_fd_sc_hd__a21bo_1) after the test-mode logic had been synthesised anew. A command bench
receives only the cells that it lists, and the synthesis chooses the logic's cells. The model
bench now adds the kit's own netlist of every standard cell that the logic netlist and the
bench loads use and the listed cells lack.

Extracted core in a deck run by hand
------------------------------------

A copy of the settling deck run by plain ngspice stopped at ff_cold in the BSIM parameter
check (u0 not positive in a clock-generator device), where signoff's own runs pass, because
signoff starts ngspice with its start-up file, which turns that check off. Decks copied out of a
signoff run must be run with SPICE_USERINIT_DIR set to that run's spice folder.

Held common mode off at ff_cold with the new logic netlist
----------------------------------------------------------

With the final test-mode logic the first full run (``signoff run signoff/tamset.toml`` at commit
f9cd1c3) missed noise_op_common_mode at ff_cold: held phase 1 read 5.18 mV from vcm in the noise
bench, where the loop bench, which holds the same phase the same way, read 1.89 mV. Reading the
output common mode every 10 to 20 ns through the held phase 1 of a scratch copy showed it
jumping between 4.3 and 5.5 mV with a 2 ns step limit, while held phase 2 stayed flat. This was
the ringing of the trapezoidal rule, not the circuit. With a 0.5 ns step limit the two benches
agree in phase 1 (1.21 and 1.17 mV), and the held transients now use it. With it the worse held
phase sits 3.86 mV (tt), 2.29 (ss_hot), 1.98 (ss_cold) and 4.66 mV (ff_cold, phase 2) from vcm
(``signoff sim signoff/tamset.toml noise|loop --corner CORNER`` at commit 9e02877). Phase 2 at
ff_cold still differs between the two benches (4.66 and 3.65 mV), and its margin against the
5 mV is the smallest of the held rows.

Clock gaps read between time points
-----------------------------------

With the lighter output switches the stage bench at ff_cold read gaps between p1 and p2 from
1.09 to 1.46 ns from one period to the next, and the gap at ss_hot jumped between 2.2 and
3.3 ns. The bench's 1 ns step limit let ngspice cross a 0.15 ns phase edge in one step of
0.8 ns, so the crossing read from the record was an interpolation. With a 0.25 ns step limit
the same corner reads 1.29 to 1.52 ns. The stage deck now uses that limit, and its transient
costs about 24 CPU-seconds a simulated microsecond at 5 MS/s and 45 at 10 MS/s, against 12
before (``signoff sim`` of the stage bench at ff_cold and ss_hot on a working copy of commit
41c22d2, OTA schematic).

Non-overlap after the output switches were lightened
----------------------------------------------------

The smaller C2 and output-short switches load p1 and p2 less, so the phases switch sooner and
the gap shrinks (same runs as above). Read with the 0.25 ns step, release inverters of 1.65 um gave 1.29 ns at
ff_cold but 3.19 ns at ss_hot, over the 3 ns of stage_nonoverlap_max, since the gap grows by a
factor of about 2.5 from ff_cold to ss_hot. With 1.55 um the stage reads 1.13 ns (ff_cold) and
2.92 ns (ss_hot) in ``signoff run signoff/tamset.toml`` at commit 3c0c993. The two ends of the range leave only 0.1 to 0.15 ns each, and the 1.15 ns
aimed at for the drawing of the switch block is missed by 0.02 ns.

Held output common mode of the scaled OTA
-----------------------------------------

With the OTA scaled by 1.7 and its cmc sink halves kept at 50 uA, held phase 2 put the output
common mode 5.30 mV (loop bench) and 6.50 mV (noise bench) below vcm at ff_cold, against the
5 mV of the held rows; phase 1 sat 1.0 to 1.8 mV above vcm at every corner (``signoff sim
signoff/tamset.toml loop|noise --corner CORNER`` at commit 3254b19). The cmc halves now carry
50 of the 170 uA of each cascode branch, where they carried 50 of 100, so a given mirror error
moves cmc, and the output common mode with it, 1.7 times as far. The vcmref replica unit in
the bias block is now 2% wider (5.1 um), which sets vcmref about 2 mV lower and lifts the
output common mode by about 2.3 mV in both phases. With it the worse held phase reads 4.17 mV
at ff_cold (phase 2) and 4.45 mV at ss_hot (phase 1) in ``signoff run signoff/tamset.toml`` at
commit 3c0c993. A unit 2.6% wider (5.13 um) stopped the
held transient of the loop bench at ss_hot at its first time step, while 5.1 and 5.15 um ran,
so the held decks' start remains fragile.

Bias fault broke the scaled OTA
-------------------------------

The bias fault of the first design halved the source that feeds vbn, which halves the tail and
the fixed sink halves together. With the scaled OTA the PMOS sources then leave 255 uA a side
that the fixed halves (60 uA) and the cmc halves must sink, and the cmc halves, sized for 50 uA,
fall out of saturation. The OTA bench printed no figure, and the model bench stopped at its OTA
operating points, so the fault no longer moved a model parameter. The fault is now the
reference diode of the bias block at twice the unit width, which halves every mirror leg. The
OTA keeps its balance at half current, and the model bench reads gm1 1.50 mS and I_slew 82 uA
at tt, against 2.66 mS and 170 uA (``signoff sim signoff/tamset.toml model --corner tt`` on a
patched copy of commit ee4751a).

Settled check read in the next stage's kick
-------------------------------------------

The SFDR bench at 10 MS/s and tt (``signoff sim`` with the OTA schematic, on the measurement
code's working copy of commit 41c22d2) failed its settled check by reading 1.3 mV of common-mode shift
between two samples with the same input. Both were read where clk rises, where the next
stage's sampling gates kick the output common mode by about 15 mV within 0.2 ns, so each
reading depended on where the simulator placed its time points. The check now reads the
common mode 0.5 ns before clk rises. At ff_cold the 10 MS/s record still failed, by 1.13 mV
in the full run at commit ab422f2, and by 1.37 mV on a copy with a 0.5 ns step limit, while
the supply current had settled to 0.01%. The trapezoidal rule rings from step to step, as
the start-up bench had found. With Gear integration the same copy read 0.008 mV, and the SFDR
deck now uses Gear at both rates. Its SFDR at ff_cold and 10 MS/s then read 75.1 dB, with the
largest spur in bin 14 beside the tone, where the trapezoidal run read 76.4 dB at 5 MS/s with
the third harmonic largest.

Start-up read during the supply ramp
------------------------------------

In the full run at commit ab422f2 the start-up bench gave no value at ss_hot: p2 rose for 5 ns
at 0.52 us, while the 1 us supply ramp stood near 0.9 V, and the post step stopped because p2
fell before the next clk edge. Below about 1.1 V the phases are not defined, so the post step
now reads only the amplifying phases that start after the ramp. Start-up then reads 2.2 us at
tt and ss_hot and 2.0 us at ss_cold and ff_cold (run at commit 3c0c993).

Held common mode at the crossings
---------------------------------

``make crossings`` at commit 83b7fd0, every block schematic, missed noise_op_common_mode: held
phase 2 sat 6.23 mV below vcm at slow_cold and held phase 1 5.29 mV above it at
fast_high_passives. slow_cold has the process, supply, temperature and passives of the lock's
ss_cold, where the extracted core reads 1.61 mV (phase 2) and 1.89 mV (phase 1). The held
common mode therefore moves by about 4.6 mV between the OTA's schematic and its extracted
layout, which the DC balance of the mirrors cannot explain, so the charge moved at the phase
edges must set it. The miss is listed in signoff/pending and not yet mended.

CI time with the scaled OTA
---------------------------

The stage configuration took 2508 s alone at commit ab422f2 (``signoff run
signoff/tamset.toml``, eight runs side by side), where the whole CI of the design before had
taken 1043 s. The same settle deck at tt took 105 s against 68 s at commit 4d7ad88 (two runs
side by side), because Magic extracts the redrawn OTA as 260 transistors where it found 154,
and the stage's other cost is the 0.25 ns step of the stage deck and the four 10 MS/s benches.
The 10 MS/s SFDR row now runs at tt and ff_cold, and ``make sfdr10`` records the other two
corners; the project rows run in the order written, the longest first. The CI time is still
above the 30 minutes aimed at (35.1 minutes for ``bash .ci/run`` on a clean clone at commit
c9acc6e), and the runs that could be shortened (the pre-rolls of the
offset and start-up benches) are left as they are.

Joined fingers took a wide device's corner
------------------------------------------

The drawn blocks are simulated from Magic's capacitance-only extraction with the parallel
fingers of each transistor joined (``flow/join_fingers.py``, run by the target that builds the
block's GDS). The first joined netlists wrote each device as one instance of the whole width
with nf fingers. They ran the settle deck at tt and 10 MS/s in 38.9 CPU-seconds against 58.8
with Magic's 260 single fingers of the OTA, and read the same settling within 0.0004%
(``signoff sim`` under GNU time, one run at a time, in clones at fec4381 with and without the
join, on a machine shared with other runs). The held output common mode, however, moved by
4.8 mV at ss_cold and 5.7 mV at ff_cold, and not at tt (loop deck at commit 61cc915 against
the clean-clone run at fec4381, both under the trapezoidal rule; phase 1 at ff_cold 8.56 mV
against 2.81 mV). The
kit's transistor models scale a corner's threshold shift by a factor in 1/w of the instance,
so an nf device takes the corner of a device as wide as all its fingers. In a device deck
run by hand with the models and init file that signoff uses, a 60 um nfet of twelve fingers
at l = 1.4 um (the OTA's sink) carried 1.66% more current than twelve single 5 um fingers at
ss_cold, 1.38% less at ff_cold and the same at tt, while the bias block's
replicas are single fingers. Each joined device is now its finger with m and mult at the
finger count: m gives the current of every finger at its own corner, exactly, and mult gives
the mismatch term the whole area, so the one draw that the copies share has the spread of the
whole device, as an nf instance has (one sink run by hand at ss_cold over 16 seeds: 0.94% of
current with m and mult, 1.05% as nf, 2.2% for a single finger). The held common mode then
reads within 0.3 mV of Magic's netlist at every corner (loop deck at commit 30b770c against the
run at fec4381, both under the trapezoidal rule), and within 0.01 mV at ss_hot under Gear (see
"Joined netlists against Magic's"). The schematic still carries nf devices, so the schematic configurations keep
the wide device's corner.

Floating substrate under the joined array
-----------------------------------------

The capacitor array has no substrate tap, and Magic names its substrate VSUBS. Left as a node
of its own in the joined netlist, it floated at DC, and every held operating point failed as
singular (loop deck at tt at commit cbf754f, cmc 52 mV from its transient level). The join
ties it to the
array's vss, as the chip's substrate is.

Joined netlist changed with each extraction
-------------------------------------------

Magic lists the devices and capacitors of one layout in a different order on each
extraction, and the noise deck's held transient at ss_hot failed its first time step with one
order and ran with another (two clones at commit 58fe5e9 whose extractions differed only in
order). The join now sorts the devices and capacitors and orders the nets
of each, so the same layout gives the same netlist.

Held start at ss_hot with the joined core
-----------------------------------------

With the joined core the noise deck's first held transient at ss_hot still stopped at 2.6e-16
s (time step too small on vcm; noise deck at commit 30b770c, and by hand with the clock quiet
for its first period). Its operating point had come from true gmin stepping after
Newton from zero and dynamic gmin stepping failed. A clock quiet for its first period did not
help. Every held transient now starts with noopiter, so its operating point comes from gmin
stepping at once, and every held deck starts at every corner.

Held common mode read through the trapezoidal rule's ringing
------------------------------------------------------------

Once every held deck started, the held output common mode at ff_cold read -3.91 mV in one
run of the loop deck and -5.52 mV in another that differed only in its start, and -4.95 mV
with a 0.1 ns step. The trapezoidal rule rings from step to step, and the common mode at the
end of a clocked period wandered by 2 mV from one period to the next. Under Gear integration
the same phase reads -3.83 mV at 0.5 ns and -3.79 mV at 0.1 ns. At ss_hot the rule had read
4.41 mV in phase 1 at 0.5 ns, where Gear reads 6.30 mV at 0.5 ns and 6.23 mV at 0.1 ns, and
the trapezoidal rule 6.62 mV at 0.1 ns. The held decks now integrate with Gear, and the loop
and noise decks read the same held point to the digit. Held phase 1 then sits 6.30 mV above
vcm at ss_hot (6.14 mV once the hold moved to eight periods, clean-clone run at commit 0498d81),
against the 5 mV of loop_op_common_mode and noise_op_common_mode, which stand in
signoff/pending. Phase 1 sits 4.4 to 8.2 mV above phase 2 at every corner (-1.34 and 4.56 mV
at tt, 1.37 and 6.30 at ss_hot, -0.97 and 3.39 at ss_cold, -3.83 and 4.41 at ff_cold), so a
vcmref setting would leave ss_hot and ff_cold on the limit at once. The mend is the charge
that the phase edges put on cmc, which is the held-point work. Runs: ``signoff sim
signoff/tamset.toml loop noise test_loop --corner CORNER`` at commit 44bbf15, and the same
decks by hand with the step and method changed.

Settle deck not settled at its step
-----------------------------------

The settle deck had no settled check at its record start. With the check of the other
transients (output common mode within 1 mV and period-mean supply current within 0.1%
between two periods of one input) its 4.75 periods of pre-roll failed at 10 MS/s: the common
mode still moved by 7.6 mV from the fourth period to the fifth at ff_cold. It takes about
eight periods from the .ic values. With the input step at 8.75 periods the check read 0.73 mV
at ff_cold and 5 MS/s, where the trapezoidal rule put a 1 mV dip into the settling common mode,
so the input now steps at 9.75 periods and the check is read over the two whole periods before
that one: 0.20 mV at worst (ff_cold, 5 MS/s) and 0.0056% (``signoff sim signoff/tamset.toml settle``
at both rates, every corner, commit b5353ad).

Joined netlists against Magic's
-------------------------------

The table compares the stage with the OTA, the CMFB and the array simulated from Magic's own
netlists and from the joined ones, on the decks of commit fec4381 with the held decks of
commit 44bbf15 in both (``signoff sim signoff/tamset.toml BENCH --corner CORNER``, one run at a
time, in clones at fec4381 and at fec4381 with the join). CPU-seconds a simulated microsecond
are the transient's own for the stage deck and the whole run's for the settle deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Magic
     - tt, joined
     - ss_hot, Magic
     - ss_hot, joined
   * - settling error at 90 ns, 5 MS/s, %
     - 0.0017
     - 0.0015
     - 0.00025
     - 0.00052
   * - settling error at 45 ns, 5 MS/s, %
     - 0.0017
     - 0.0010
     - 0.0428
     - 0.0412
   * - settling error where clk rises, 10 MS/s, %
     - 0.0042
     - 0.0035
     - 0.0488
     - 0.0473
   * - closed-loop gain
     - 3.9913
     - 3.9913
     - 3.9888
     - 3.9888
   * - sampled output noise, uV rms
     - 408.6
     - 408.8
     - 465.9
     - 465.8
   * - phase margin, differential, degrees
     - 86.3
     - 85.9
     - 88.5
     - 88.1
   * - phase margin, common mode, lower held phase, degrees
     - 97.3
     - 97.3
     - 95.0
     - 95.0
   * - stage deck, CPU-s a simulated us, 5 / 10 MS/s
     - 33.6 / 39.8
     - 20.5 / 24.5
     - 32.2 / 36.2
     - 19.9 / 23.5
   * - settle deck, CPU-s a simulated us, 5 / 10 MS/s
     - 15.8 / 15.2
     - 10.2 / 10.8
     - 14.9 / 15.1
     - 10.2 / 11.8

The joined netlists cost 1.4 to 1.6 times less and move no figure of the table by more than
its reading noise. The SFDR at ff_cold is the exception outside it: 73.6 dB at 5 MS/s in the
clean-clone run at commit c30c4b0 against 77.2 dB with Magic's netlists at commit 3c0c993, and
the SFDR deck's former 4 us pre-roll reads the same 73.6 dB on the joined netlists, so the
drop came with the netlists and not with the pre-roll. The largest spur lies in bin 14 beside
the tone, which a harmonic would not give, as the review found at ff_cold before; it is not
yet explained. The held point itself is the same in both (phase 1 at ss_hot 6.31 mV with Magic's
netlist, 6.30 mV joined). The offset row is a new mismatch draw with the joined netlists, since
each joined device draws once for its whole area where Magic's single fingers drew once each:
its 3 sigma reads -4.32 to +3.79 mV (30 samples at commit 30b770c, shortened offset deck),
against -4.11 to +4.03 mV with Magic's netlists at commit 3c0c993.

Records no longer than their checks need
----------------------------------------

Each transient starts from the same .ic values and passes the settled check at its record
start (output common mode within 1 mV, period-mean supply current within 0.1%). The pre-rolls
were cut as far as that check passes with 30% of margin at every corner, the check unchanged.
The figures below are from ``signoff sim`` of each deck at every corner and rate on the joined
netlists, between commits 30b770c and 0498d81, and the 30 offset samples at commit 30b770c.

- Offset and force. Under the trapezoidal rule the output common mode at ff_cold wandered by
  0.7 mV from period to period through the pre-roll, so two like instants read up to 1.05 mV
  (offset) and 1.5 mV (force), and the old force deck failed its check at ff_cold on the
  first joined netlists (1.008 mV). A longer pre-roll cannot mend that, so both decks
  integrate with Gear, as the SFDR and start-up decks already did, and the common mode then
  settles by about three times a period. The check moved from 2.5 and 2.7 us to 1.3 and
  1.5 us and every later time by the same six periods: the offset record ends at 4.0 us in
  place of 5.2 us, the force record at 6.8 us in place of 8.0 us. A check at 1.1 and 1.3 us
  read 0.56 to 0.85 mV, inside the margin. The offset record cannot come down to the 3 us of
  the budget without new .ic values: the outputs start at 0.32 V while reset is low, the
  common mode needs about 6.5 periods to come within 0.3 mV, and the test sequence after the
  check takes 2.7 us. All 30 mismatch samples pass the check (0.324 mV and 0.0070% at worst).
- Start-up. The record stops at 6 us in place of 12 us. Start-up reads 2.0 to 2.2 us, and the
  last four readings sit within 0.22 mV and 0.0021% of the final one. A design that started
  between about 5 and 10 us would now fail with "still settling" rather than pass the 10 us
  limit. Which reading comes first within 1 mV can move by one period (2.0 or 2.2 us at
  ss_hot) with the netlist, because readings near the end differ by about 0.1 mV.
- SFDR. The common mode of the SFDR deck settles by about 2.9 times a period at both rates, so
  its pre-roll is eight periods in place of 4 us, and the check reads at most 0.07 mV and
  0.0006%. The 1 ns step limit stays: with 2 ns the SFDR at tt and 5 MS/s fell from 89.1 to
  87.2 dB, and with 5 ns to 78.9 dB.
- Stage. With its 0.25 ns step limit over the whole record the stage deck still read the gaps
  between phases up to 0.2 ns off a run with 0.05 ns steps (1.12 ns for 1.33 ns at ff_cold,
  1.82 ns for 1.91 ns at tt). A source that drives only its resistor now puts breakpoints every
  0.25 ns through the first 8 ns after each clk edge, and the steps elsewhere may reach 5 ns
  (with no limit p2 fell 0.2 ns early at tt). The gaps then agree with the 0.05 ns run within
  0.02 ns, and the post step fails a run whose phase edges cross later than 7.5 ns after their
  clk edge.
- Held decks. The held transient now ends with the same check at the hold: the output common
  mode 0.5 ns before clk rises at the end of the last clocked period and the mean supply current
  over that period, each against one period earlier. The deck ends when the check fails, so
  every figure of the run is missing. Under the trapezoidal rule the schematic held deck failed
  it at ff_cold after fifteen periods (1.33 mV). Under Gear the common mode settles by about 2.8
  times a period, and the phase is now held after eight periods in place of fifteen. The check
  then reads at most 0.29 mV and 0.003% in every held deck at every corner, where seven periods
  read up to 0.82 mV at ss_hot, and the held common mode sits within 0.16 mV of where fifteen
  periods put it.

A single-corner offset run needs ``--samples 0``, because the offset rows carry 30 samples and
``signoff sim`` otherwise starts all of them.

Held phases set apart by the charge left on cmc
-----------------------------------------------

The held output common mode missed its 5 mV at ss_hot in phase 1 (+6.14 mV, with +1.23 mV in
phase 2), and phase 1 sat 4.4 to 8.2 mV above phase 2 at every corner (clean-clone CI run at
commit 0498d81). cmc floats at DC, and the OTA holds it where its sink halves balance, so the
output common mode follows the charge stored on cmc. In phase 1 cmc sees only Cc, so a charge
q_a left on it as p2 falls moves the output by q_a/(2 Cc). In phase 2 Cs joins it, and the
charge of the two edges of a period cancels over the period, so phase 2 moves little.

The error was taken apart on the extracted core with 0 V ammeters on every CMFB terminal and
clock-wire capacitor that touches cmc, cmsp and cmsn, in scratch copies of the loop deck, and
with cmc swept at each held point to find where the output sits at vcm (e2 and e1 below, cmc
less vcmref in each phase). The charge was integrated over each edge of the last clocked
period. Two parts set the phase-1 step: q_a, and a balance part, because the OTA's inputs sit
at vcm in phase 1 and 10 to 16 mV above it in phase 2, so its cmc gates need cmc about 0.5 mV
higher in phase 1 and take that charge from Cc. 2 Cc is 0.21 pF with the wires at typical MIM
(0.24 pF high, 0.18 pF low).

.. list-table::
   :header-rows: 1

   * - Condition
     - e2 / e1, mV
     - q_a, fC
     - q_a part, mV
     - Balance part, mV
     - Held phase 2 / phase 1, mV
   * - ss_hot, before
     - +1.17 / +1.64
     - -0.60
     - +2.48
     - +2.44
     - +1.22 / +6.14
   * - ss_hot, after
     - +2.22 / +2.72
     - +0.45
     - -1.84
     - +2.22
     - +2.33 / +2.71
   * - ff_cold, before
     - -4.49 / -3.94
     - -0.79
     - +4.33
     - +3.91
     - -3.71 / +4.54
   * - ff_cold, after
     - -3.68 / -3.11
     - +0.68
     - -3.71
     - +4.03
     - -2.81 / -2.39
   * - ss_cold (slow_cold), before
     - -1.35 / -0.80
     - -0.46
     - +1.89
     - +2.47
     - -0.83 / +3.53
   * - ss_cold (slow_cold), after
     - -0.52 / +0.06
     - +0.47
     - -1.93
     - +2.30
     - +0.05 / +0.42
   * - fast_high_passives, before
     - -4.42 / -3.94
     - -0.73
     - +2.99
     - +3.03
     - -4.01 / +2.01
   * - fast_high_passives, after
     - -3.62 / -3.11
     - +0.75
     - -3.10
     - +3.05
     - -3.16 / -3.22

Before is commit fd9de3f and after is the CMFB at commit f7180bf, before the OTA was scaled
for the 45/55 clock. Before the mend, q_a was made of -2.30 fC from the cmc-side nfets, +3.02 fC
from the nfet dummies, +1.07 fC from the pfets, -2.12 fC from the pfet dummies and -0.28 fC
through the clock wires (ss_hot). The sum of q_a with the charge of p2 rising and of p1
falling on cms stayed within -0.18 to +0.03 fC per period, so phase 2 did not move with the
mend, as the charge count says.

The mend sizes the cmc dummies so that they leave about +0.5 to +0.75 fC on cmc as p2 falls,
which pays for the balance part: the nfet dummies go from 0.6 to 0.85 um and the pfet dummies
from 2 to 2.25 um. The pfet dummy's charge per um is eight times larger at 125 C than at
-40 C, and its width was chosen from a straight-line fit of the measured charge per um of
each dummy over the corners. The phase-1 step is now -0.15 to +0.58 mV at all seven
conditions, against 4.4 to 8.2 mV. The nwell of the CMFB's pfet row grew from 1.92 to 2.05 um
each side of the row, where the first redraw left two nwell.2a errors. Cc and Cs are
unchanged, and so is the load on the outputs (4.94 fF of wire from cmc to each output).

With the phases together, what is left is the level at which the sink halves balance cmc
against vcmref, which moves by about 6 mV between ff at -40 C and ss at 125 C. With the
plain unit as vcmref's sink, fast_high_passives read -5.71 / -5.89 mV, with 2% -3.99 / -4.09
mV and with 3% -3.16 / -3.22 mV (loop deck, CMFB at f7180bf), so that unit is now 3% wider
than the sink finger. After the OTA was scaled (below) the loop deck read, phase 2 / phase 1:
tt -0.46 / -0.49, ss_hot +2.36 / +2.84, ss_cold +0.07 / +0.53, ff_cold -2.76 / -2.29,
fast_hot -2.37 / -2.07, slow_low_passives +2.48 / +3.18 and fast_high_passives -3.06 /
-3.01 mV (``signoff sim`` of the loop bench at commit 517b7e9, the crossings' corners added to
a scratch copy of the configuration).

Bias replicas off the OTA's finger width
----------------------------------------

For the 45/55 clock every finger of the OTA was first made 1.1 times wider, with the bias
block's replicas left at the 5 um unit. The held output common mode then read 6.7 to 17.8 mV
from vcm at every corner (``signoff run signoff/tamset.toml`` at commit 021c9e6), and cmc sat
12.7 to 14.2 mV below vcmref in the ota bench, against -3.0 to +0.7 mV before. A 5.5 um finger
and a 5 um unit sit at different points of the kit's model bin, so the mirror ratio was not
the ratio of widths. Every mirror leg of the bias block now has the geometry of one OTA finger,
with the reference diode still at the unit, and cmc sits -2.5 to +0.6 mV from vcmref (ota
bench at all four corners). At 1.1 the power at 10 MS/s reached 1.505 mW, over the 1.5 mW
target, so the OTA's fingers are 1.08 times their former width.

Settling with a 45/55 clock
---------------------------

The amplifying phase is the low half of clk, so a clock source held to 45/55 can take 5 ns
from it at 10 MS/s. With clk high for 55% of the period the settle deck read 0.112% at ss_hot
on the design at commit fec4381. The settle and stage decks now take the duty as a parameter
and print it beside the period, and the post steps check each clk high time against it. With
every OTA finger 1.08 times wider (gm1 2.32 to 2.52 mS at ss_hot, ``signoff run
signoff/tamset_devices.toml`` at commit 35cdc2f), the row settling_10msps_duty55 reads
0.0694% at ss_hot, and the power at 10 MS/s and tt is 1.474 mW (``signoff run
signoff/tamset.toml`` at commit e0e0bfc). The row costs 34 to 42 CPU-seconds a corner.

At 45% the amplifying phase is longer and the sampling phase shorter. The stage deck read
0.165% of sample error at ss_hot and 0.139% at ff_cold at 10 MS/s with unchanged
non-overlap and output-valid time (``signoff sim`` at commit e0e0bfc), so the stage holds from
45% to 55% at 10 MS/s. At 5 MS/s a 40% duty read 0.160% at ss_hot and 60% read 0.0018% where
clk rises, with a 74.3 ns amplifying phase, at ss_hot alone. The settling row at 5 MS/s reads
90 ns into the phase, which does not exist above a duty of about 52%.

The settle deck's start at ff_cold
----------------------------------

With the scaled OTA the settle deck at ff_cold and 5 MS/s failed its check before the step:
the output common mode moved 1.107 mV between two like instants, against 1 mV (``signoff run``
at commit e0e0bfc). cmc settles at 0.69 V at ss_hot, 0.71 V at tt, 0.72 V at ff_cold and
0.76 V at ss_cold, and the deck started it at 0.713 V. Started at 0.725 V, the check reads at
most 0.84 mV at every corner and rate, the largest at ff_cold with the 55% duty (``signoff
sim`` of the settle bench at commit 7063a7c). The other decks keep 0.713
V, since their checks pass with it.

Held start on the netlist's order
---------------------------------

The two failed starts of the held decks (the noise deck at slow_low_passives in the held
transient of phase 2, and the loop deck at ss_hot with a 2.6% wider vcmref unit) no longer
occur with the decks at commit fd9de3f, which start from gmin stepping (noopiter) and
integrate with Gear. Both were reproduced on their old decks: the noise deck at commit 61cc915
stopped at 1.0 fs on vcm, and the loop deck at commit 3c0c993 stopped for two of eight
orderings of its netlist. Run directly in ngspice with signoff's settings for 20 ns, with the
element lines of every tamset subcircuit shuffled with fixed seeds, the deck at 61cc915 with
clk rising at 0 stopped in 4 of 12 orders at slow_low_passives and fast_hot. Every failure
followed a start in which Newton from zero and dynamic gmin stepping failed and true gmin
stepping took over. The held decks now also keep clk low for their first 5 ns, which ran
every one of those orders, and 24 of 24 orders ran at slow_low_passives, fast_hot and ss_hot
on the new deck. The quiet clock alone is not enough: without noopiter one order still
stalled in the held transient at ss_hot. Every held figure moved by at most 0.022 mV and
0.001 degree, and each held deck still ends with its own message when its held transient
stops early.

SFDR samples read on the next stage's kick
------------------------------------------

Under Gear the SFDR record at ff_cold had its largest spur beside the tone (bin 14, 73.6 dB
at 5 MS/s and 74.4 dB at 10 MS/s). At ff_cold the next stage's sampling gates kick the output
within the clk edge, by about 5 mV differential and 6 mV common mode within 0.1 ns of its
midpoint, and the samples were read at that midpoint. Each sample then fell on the kick
wherever the simulator's steps of 33 to 40 ps put it, which added about 0.4 mV rms of error
from sample to sample, spread over every bin. Read 0.1 to 5 ns earlier, the same records
give 91.3 to 91.4 dB at 5 MS/s and 87.3 to 87.7 dB at 10 MS/s, with the third harmonic
largest, and the reading on the edge moves with the step limit where the earlier one does
not. The output common mode and the supply current over the record showed no drift or beat.
Every deck now reads the stage's output samples 0.5 ns before clk rises, as the settled check
already did. The sample error moves with it, from 0.138% to 0.146% at ff_cold and from 0.160%
to 0.176% at ss_hot (stage deck, ``signoff sim`` at commit 81ef35a against the run at
e0e0bfc). In the clean-clone CI run at commit 87d0a92 the SFDR at ff_cold reads 91.1 dB at 5
MS/s and 87.7 dB at 10 MS/s, and the lowest is at ss_hot: 77.1 dB at 5 MS/s and 75.1 dB at 10
MS/s (``make sfdr10`` at commit f11edba).

Crossings on the extracted views
--------------------------------

The crossings configuration now takes the OTA, the CMFB and the capacitor array from their
extracted layouts, as the stage configuration does, and ``make crossings`` builds them first.
Its ota bench reads the OTA's devices by their schematic names, which the extraction
renumbers, so that bench and its four rows moved to a schematic configuration of their own
(signoff/crossings/tamset_crossings_devices.toml), as the lock corners' device rows did. Both
take their corners from one file. ``make crossings`` at commit 517b7e9 met every row, the held
output common mode at 3.18 mV at slow_low_passives.

Cost of CI
----------

.ci/run prints the wall time and the CPU time of ``make test``, which GNU time counts over
every process that make and signoff wait for. The table gives each bench group's CPU-minutes
as the design review read them from the clean-clone run at commit fec4381 (37.2 minutes on an
idle 8-core machine), and from the clean-clone runs at commit 0498d81 (21.5 minutes on 8 cores)
and at commit 87d0a92 (16.5 minutes on 8 cores shared with no other simulation), as the user
and system time of each ngspice process read from /proc every 2 s while the run went on. The
run at 87d0a92 has the OTA scaled for the 45/55 clock and the row settling_10msps_duty55. The
plan's budget is given beside them.

.. list-table::
   :header-rows: 1

   * - Group
     - Runs
     - fec4381
     - 0498d81
     - 87d0a92
     - Budget
   * - SFDR
     - 6
     - 75
     - 37.9
     - 32.8
     - 44
   * - offset
     - 30
     - 47
     - 24.1
     - 20.8
     - 16
   * - noise
     - 4
     - 16
     - 5.2
     - 4.5
     - 9
   * - loop
     - 4
     - 15
     - 5.9
     - 5.1
     - 9
   * - stage
     - 8
     - 15
     - 6.2
     - 5.3
     - 9
   * - start-up
     - 4
     - 20
     - 4.4
     - 3.9
     - 6
   * - force
     - 4
     - 10
     - 5.1
     - 4.3
     - 6
   * - settling
     - 8, now 12
     - 7.5
     - 6.8
     - 7.7
     - 5
   * - device-level configuration
     - 12
     -
     - 4.7
     - 4.5
     -
   * - clock, gain, test-mode loop, hold, power, faults
     -
     -
     - 7.3
     - 6.4
     -
   * - model, logic, flow, layout, tests, drawn blocks' own configurations
     -
     -
     - 7.2
     - 6.6
     -
   * - whole make test
     -
     - about 230
     - 114.8
     - 101.9
     - 120

The whole meets the aim of 120 CPU-minutes, about an hour on 2 cores, and the run at 87d0a92
took 101.9 CPU-minutes with the new row's four settle runs (about 2.5 CPU-minutes) in it. The
SFDR decks and records are the same in both runs, and the machine was shared with other
simulations at 0498d81 and not at 87d0a92. The offset group stays above its budget: its 30
samples run 4.0 us each, which the .ic values do not let come down to the 3 us of the budget
(see "Records no longer than their checks need"). The settle group, with its ten periods of
pre-roll and now the 55% duty row, is 2.7 CPU-minutes over its budget.
A clean-clone run at commit c30c4b0, with the held decks still at fifteen periods, took 131.7
CPU-minutes in 27.6 minutes on 8 cores shared with other simulations. The 37.2-minute run at
fec4381 is from the review of the 10 MS/s design. The same commit run again here on 4 cores
shared with other runs took 284 CPU-minutes for the stage configuration alone and stopped when
its 10 MS/s SFDR run at ff_cold reached signoff's 30-minute time-out, so the longest single run
also sets a limit on a slow machine.

The run at c30c4b0 stopped after ``make test`` had passed, because the awk line that prints
the cost named one of its variables system, which is awk's own function.
