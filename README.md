# Tamset

Tamset is a fully differential switched-capacitor gain stage for SKY130 with a gain of 4.00,
clocked at 5 or 10 MS/s from a 1.7 to 1.9 V supply over -40 to 125 C, with the same pins and
bias at both rates. It is the first stage of the
sensor channel of an industrial and automotive data-acquisition chip. The gain is set by the
ratio of MIM capacitors (1 + C1/C2, C1 = 1.5 pF and C2 = 0.5 pF per side), so it does not drift
with poly resistors, and its sampled noise follows kT/C. A test mode lets a production tester
short the inputs, force a level and read the held output on a two-wire analog test bus.

The stage is the flip-around amplifier: in phase 1 the bottom plates of C1 and C2 track the
input while the early phase p1e holds the top plates at VCM, and in phase 2 C2 closes the loop
around a folded-cascode OTA while the two C1 bottom plates are shorted together. p1e falls
about 1 ns before p1, so the charge is taken on the bottom plates and the input switches
inject no signal-dependent charge.

```
             +------------- tamset_testmux -------------+
 vip, vin -->| sel_norm / sel_short / sel_force   sense |<--> atp, atn (test bus)
 vcm ------->|                                          |
             +----+-------------------------------^-----+
                  | sip, sin                      | vop, von
             +----v------------+   tp, tn   +-----+-----+       +-------------+
             | tamset_switches |<---------->| tamset_ota |<------| tamset_cmfb |
             | tamset_caps     |            +-----^------+  cmc  +-------------+
             +----^------------+                  | vbn vbnc vbp vbpc   ^ vcmref
                  | p1 p1e p2              +------+------+              |
 clk --> tamset_logic --> tamset_clkgen    | tamset_bias |<-- iref -----+
 rst_n, test_en, test_sel[1:0]             +-------------+
```

## Results

Every figure below is from `bash .ci/run` on a clean clone at commit 87d0a92, in which the OTA,
the CMFB and the capacitor array are simulated from their layouts, extracted by Magic with
capacitance only and with the parallel fingers of each device joined, and the bias, switches,
clock generator, test multiplexer and logic from their schematics with estimated wire loads
(marked "extracted core"). The 10 MS/s SFDR at ss_hot and ss_cold is from `make sfdr10` at
commit f11edba. The model rows compare the behavioural model with the extracted core. Limits
are the specification's, and rows marked (project) are the project's own, the 10 MS/s rows
among them.

| Figure | Source | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| sample error against 4.00 x input, % of 1.4 V | extracted core | 1 | 0.146 | 0.176 | 0.138 | 0.146 |
| sample error at 10 MS/s, % of 1.4 V (project) | extracted core | 1 | 0.146 | 0.188 | 0.140 | 0.147 |
| settling error at 90 ns, 1.4 Vpp step, % | extracted core | 0.1 | 0.0015 | 0.0005 | 0.0036 | 0.0002 |
| settling error at 45 ns (stretch), % | extracted core | 0.1 | 0.0001 | 0.026 | 0.0023 | 0.0011 |
| settling error where clk rises at 10 MS/s, % (project) | extracted core | 0.1 | 0.0024 | 0.030 | 0.0038 | 0.0017 |
| the same with clk high for 55% of the period, % (project) | extracted core | 0.1 | 0.0047 | 0.070 | 0.0082 | 0.0021 |
| closed-loop gain, V/V | extracted core | 3.96 to 4.04 | 3.990 | 3.987 | 3.990 | 3.990 |
| gain, 30 mismatch samples, V/V | extracted core | 3.96 to 4.04 | 3.989 to 3.992 | | | |
| phase margin, differential loop, degrees | extracted core | 55 | 85.7 | 87.9 | 90.4 | 84.0 |
| phase margin, common-mode loop, lower held phase, degrees | extracted core | 55 | 97.5 | 95.5 | 97.0 | 98.4 |
| phase margins in test mode, differential / common mode, degrees | extracted core | 55 | 116.0 / 106.3 | 130.2 / 115.2 | 126.3 / 127.7 | 106.0 / 100.2 |
| sampled output noise, estimate, uV rms | extracted core | 600 at ss_hot | 412 | 469 | 366 | 371 |
| SFDR, 1.4 Vpp, bin 13 of 128, dB | extracted core | 60 | 84.9 | 77.1 | 85.8 | 91.1 |
| SFDR at 10 MS/s, bin 13 of 128, dB (project) | extracted core | 60 | 80.4 | 75.1 | 81.9 | 87.7 |
| input-referred offset, mean and 3 sigma of 30 samples, mV | extracted core | 15 | -4.22 to +3.69 | | | |
| power, clocks running, 5 MS/s / 10 MS/s, mW | extracted core | 4.5 at tt | 1.45 / 1.47 | | | |
| start-up from a 1 us supply ramp, us | extracted core | 10 | 2.2 | 2.0 | 2.0 | 2.0 |
| output valid after clk rises (p2 falls), ns | extracted core | | 1.13 | 1.57 | 1.44 | 0.85 |
| held common mode, worse phase, from vcm, mV (project) | extracted core | 5 | 0.49 | 2.84 | 0.53 | 2.76 |
| held test-bus drift over 2 us at 125 C, input-referred, mV (project) | extracted core | 0.5 | | 0.342 | | |
| gain of the sample held in force mode (project) | extracted core | 3.96 to 4.04 | 3.990 | 3.988 | 3.989 | 3.990 |
| model against transistors at 90 ns, % of 1.4 V | model, extracted core | 0.05 | 0.006 | 0.015 | 0.0002 | 0.0008 |
| model against transistors at 45 ns, % of 1.4 V (project) | model, extracted core | 0.04 | 0.007 | 0.017 | 0.001 | 0.002 |
| model against transistors at 20 ns, % of 1.4 V (project) | model, extracted core | 0.06 | 0.010 | 0.033 | 0.046 | 0.005 |
| test-mode logic: testbench failures, unknown outputs after reset | RTL in Icarus | 0, 0 | 0, 0 | | | |
| test-mode logic: routing violations, setup and hold slack at a 100 ns clock, ns | OpenROAD, slow and fast | 0, >= 0, >= 0 | 0, 8.96, 0.26 | | | |

The noise limit and the power limit hold at the corner named. The noise at the other corners
is printed by the same bench and gates nothing. The stage settles to 0.1% within 45 ns at every
corner, so the same block, pins and bias serve 5 and 10 MS/s, and at 10 MS/s it still does
with clk high for 55% of the period (a 45/55 clock source). The OTA's device-level rows
(open-loop gain, headroom, gm1 of at least 2.14 mS, offset) are from the schematic in
`signoff run signoff/tamset_devices.toml`, and each drawn block has its own configuration with
DRC, LVS and one row on the extracted block (signoff/tamset_ota.toml, tamset_cmfb.toml,
tamset_caps.toml); the datasheet gives their figures. The crossings of the specification's
ranges are recorded in the document Crossings, on the same extracted core. The behavioural
model (tamset/model.py) is compared with the transistors at every corner by the model bench,
and the test-mode logic is signed off on its own by the logic bench (Icarus testbench and
reset test) and the flow bench (the kit's stock OpenROAD flow).

Every configuration ends SIGNOFF PASS, and signoff/pending is empty. The output samples are
read 0.5 ns before clk rises, ahead of the next stage's kick, so the sample errors and SFDR
above are not comparable one for one with runs before commit 81ef35a (design notes, "SFDR
samples read on the next stage's kick").

### Cost of CI

`.ci/run` prints the wall time and the CPU time (user and system) of `make test`. At commit
87d0a92, on an 8-core machine running no other simulation, it took 16.5 minutes and 101.9
CPU-minutes, about 50 minutes on a 2-core machine. At commit 0498d81, before the OTA was scaled
for the 45/55 clock, it took 21.5 minutes and 114.8 CPU-minutes on 8 cores shared with other
simulations. At commit fec4381, before the fingers were joined and the records shortened, the
stage configuration alone took 284 CPU-minutes on 4 cores shared with other runs and stopped
when its 10 MS/s SFDR run at ff_cold reached signoff's 30-minute time-out, and an earlier
clean-clone run on an idle 8-core machine took 37.2 minutes and about 230 CPU-minutes. The
cost of each bench group is in the design notes.

Layout of the drawn core (Magic, from the kit's device generators; plots by
`make layout-plots`):

| OTA, 61.5 x 79.5 um | CMFB, 45.5 x 27.1 um | capacitor array, 124.4 x 102.7 um |
|---|---|---|
| ![OTA](doc/plots/layout_ota.png) | ![CMFB](doc/plots/layout_cmfb.png) | ![array](doc/plots/layout_caps.png) |

## Set-up and use

Two commands do everything on a fresh machine with the tools below, from a clone:

| What | Command |
|---|---|
| run the stage at the typical corner and plot its output (build/stage_tt.png) | `make sim` |
| install the packages and pass every test and sign-off check | `bash .ci/run` |

`.ci/run` installs the Debian and Python packages that the project uses and then runs
`make test`, which synthesises the test-mode logic, draws the core with `make layout`, runs the
measurement tests with pytest and then `signoff run` on every configuration in signoff/.
`make layout` also extracts each drawn block with Magic (flow/extract.tcl) and writes the
netlist that the benches simulate, build/layout/CELL.spice, with the parallel fingers of each
device joined by flow/join_fingers.py.
`make` alone synthesises the test-mode logic into build/tamset_logic.spice. Four longer runs
stay outside CI. Three are recorded in the document Crossings: `make crossings` (the crossings
of the specification's ranges), `make sfdr61` (SFDR with the tone in bin 61 of 128) and
`make sfdr10` (SFDR at 10 MS/s at ss_hot and ss_cold, the corners that CI leaves out). The fourth,
`make model-records` (the model's linearity, noise against temperature, gain spread and
settling at 10 MS/s), is recorded in the document Behavioural model, and `make model-plots`
draws its two datasheet curves from that run.

The project needs these tools on PATH, as the machine image provides them: ngspice, Icarus
Verilog (iverilog and vvp), Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME (default /opt/orfs/flow), Magic and Netgen (layout, extraction and LVS), KLayout's
Python module for the layout plots, and `signoff`, the sign-off command that judges the benches
against the locked limits. SKY130 (sky130A) must be under PDK_ROOT (default /opt/pdk). The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing check is listed in signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the top level tamset.spice |
| layout/ | one Magic Tcl script a drawn block (OTA, CMFB, capacitor array); `make layout` writes build/layout/ |
| rtl/, flow/ | test-mode sequencer in SystemVerilog, its Yosys script, the SPICE writer, the logic bench's runner, the OpenROAD flow script with its configuration, the Magic extraction of a drawn block and the script that joins its fingers |
| benches/ | ngspice decks, one a figure group, with shared bench conditions in .inc files, and the logic testbenches under benches/logic/ |
| tamset/ | behavioural model and its bench, measurement code (settling, SFDR, noise, offset) and the datasheet plots |
| signoff/ | the configurations (stage, device-level, one for each drawn block, crossings), the locked limits copy and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes, crossings record and plots |
