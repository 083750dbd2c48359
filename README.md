# Tamset

Tamset is a fully differential switched-capacitor gain stage for SKY130 with a gain of 4.00,
clocked at 5 MS/s from a 1.7 to 1.9 V supply over -40 to 125 C. It is the first stage of the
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

Every figure below is from `signoff run signoff/tamset.toml` at commit f9cd1c3, in which the
OTA, the CMFB and the capacitor array are simulated from their layouts, extracted by Magic
with capacitance only, and the bias, switches, clock generator, test multiplexer and logic from
their schematics with estimated wire loads (marked "extracted core"). The phase margins and the
noise are from `signoff sim` of the loop, noise and test_loop benches at each corner at commit
9e02877, after the held decks' step limit changed. The model rows compare the behavioural model
with the extracted core. Limits are the specification's, and rows marked (project) are the
project's own.

| Figure | Source | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| sample error against 4.00 x input, % of 1.4 V | extracted core | 1 | 0.095 | 0.134 | 0.084 | 0.109 |
| settling error at 90 ns, 1.4 Vpp step, % | extracted core | 0.1 | 0.0030 | 0.0012 | 0.0056 | 0.0021 |
| settling error at 45 ns (stretch, gates nothing), % | extracted core | 0.1 | 0.119 | 0.716 | 0.118 | 0.021 |
| closed-loop gain, V/V | extracted core | 3.96 to 4.04 | 3.992 | 3.990 | 3.994 | 3.991 |
| gain, 30 mismatch samples, V/V | extracted core | 3.96 to 4.04 | 3.9897 to 3.9934 | | | |
| phase margin, differential loop, degrees | extracted core | 55 | 88.0 | 89.6 | 91.9 | 86.8 |
| phase margin, common-mode loop, lower held phase, degrees | extracted core | 55 | 88.3 | 87.1 | 87.7 | 90.2 |
| phase margins in test mode, differential / common mode, degrees | extracted core | 55 | 105.3 / 105.6 | 113.2 / 114.6 | 131.7 / 129.5 | 99.7 / 99.5 |
| sampled output noise, estimate, uV rms | extracted core | 600 at ss_hot | 390 | 443 | 339 | 352 |
| SFDR, 1.4 Vpp at 507.8 kHz, dB | extracted core | 60 | 77.1 | 81.9 | 79.4 | 74.5 |
| input-referred offset, mean and 3 sigma of 30 samples, mV | extracted core | 15 | -5.53 to +5.22 | | | |
| power, clocks running, mW | extracted core | 4.5 at tt | 0.835 | | | |
| start-up from a 1 us supply ramp, us | extracted core | 10 | 2.0 | 2.0 | 2.0 | 1.8 |
| output valid after clk rises (p2 falls), ns | extracted core | | 1.18 | 1.63 | 1.49 | 0.87 |
| held test-bus drift over 2 us at 125 C, input-referred, mV (project) | extracted core | 0.5 | | 0.313 | | |
| gain of the sample held in force mode (project) | extracted core | 3.96 to 4.04 | 3.991 | 3.989 | 3.990 | 3.992 |
| model against transistors at 90 ns, % of 1.4 V | model, extracted core | 0.05 | 0.009 | 0.011 | 0.004 | 0.010 |
| model against transistors at 45 ns, % of 1.4 V (project) | model, extracted core | 0.04 | 0.016 | 0.003 | 0.009 | 0.004 |
| test-mode logic: testbench failures, unknown outputs after reset | RTL in Icarus | 0, 0 | 0, 0 | | | |
| test-mode logic: routing violations, setup and hold slack, ns | OpenROAD, slow and fast | 0, >= 0, >= 0 | 0, 8.96, 0.26 | | | |

The noise limit and the power limit hold at the corner named. The noise at the other corners
is printed by the same bench and gates nothing. The OTA's device-level rows (open-loop gain,
headroom, gm1, offset) are from the schematic in `signoff run signoff/tamset_devices.toml`,
and each drawn block has its own configuration with DRC, LVS and one row on the extracted
block (signoff/tamset_ota.toml, tamset_cmfb.toml, tamset_caps.toml); the datasheet gives
their figures. The crossings of the specification's ranges are recorded in the document Crossings (doc/).
The behavioural model (tamset/model.py) is compared with the transistors at every corner by
the model bench, and the test-mode logic is signed off on its own by the logic bench (Icarus
testbench and reset test) and the flow bench (the kit's stock OpenROAD flow). signoff/pending,
which CI prints, is empty: every row of the specification is built and met, and the one row
that misses, settling in 45 ns, is a stretch row that gates nothing.

Layout of the drawn core (Magic, from the kit's device generators; plots by
`make layout-plots`):

| OTA, 62.7 x 61.1 um | CMFB, 45.5 x 27.1 um | capacitor array, 124.4 x 102.7 um |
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
`make` alone synthesises the test-mode logic into build/tamset_logic.spice. Three longer runs
stay outside CI. Two are recorded in the document Crossings: `make crossings` (the crossings of
the specification's ranges) and `make sfdr61` (SFDR with the tone in bin 61 of 128). The third,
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
| rtl/, flow/ | test-mode sequencer in SystemVerilog, its Yosys script, the SPICE writer, the logic bench's runner and the OpenROAD flow script with its configuration |
| benches/ | ngspice decks, one a figure group, with shared bench conditions in .inc files, and the logic testbenches under benches/logic/ |
| tamset/ | behavioural model and its bench, measurement code (settling, SFDR, noise, offset) and the datasheet plots |
| signoff/ | the configurations (stage, device-level, one for each drawn block, crossings), the locked limits copy and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes, crossings record and plots |
