PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 8

.PHONY: all deps logic layout layout-plots sim plots crossings sfdr61 sfdr10 test pytest signoff clean

all: logic

logic: build/tamset_logic.spice

deps:
	python3 -m pip install -q --root-user-action=ignore pytest numpy matplotlib

DRAWN := tamset_ota tamset_cmfb tamset_caps
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

# each script changes into build/layout itself, so its top cell keeps its own name. The same
# target extracts the drawn cell and joins its fingers into build/layout/CELL.spice, the netlist
# that signoff simulates, so that a patched layout never runs against the netlist of a clean one.
build/layout/%.gds: layout/%.tcl flow/extract.tcl flow/join_fingers.py netlist/%.spice
	mkdir -p build/layout
	rm -f $@ build/layout/$*.spice build/layout/$*.magic.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) flow/extract.tcl </dev/null > build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	test -s build/layout/$*.magic.spice
	python3 flow/join_fingers.py netlist/$*.spice build/layout/$*.magic.spice build/layout/$*.spice

build/tamset_logic.spice: rtl/tamset_test.sv flow/synth.tcl flow/logic_spice.py
	mkdir -p build
	yosys -q -c flow/synth.tcl
	python3 flow/logic_spice.py build/tamset_logic.json $@

sim: deps logic layout
	signoff sim signoff/tamset.toml stage --corner $(CORNER)
	python3 -m tamset.plot stage build/signoff/tamset.sim.stage/spec/stage/$(CORNER)/stage.dat build/stage_$(CORNER).png

# datasheet plots from the last `signoff run signoff/tamset.toml`, labelled with the commit it ran at
RUN := build/signoff/tamset/spec
RUN_COMMIT ?= $$(git rev-parse --short HEAD)
plots: deps
	mkdir -p doc/plots
	python3 -m tamset.plot stage $(RUN)/stage/tt/stage.dat doc/plots/stage_tt.png "extracted core, tt, signoff run at $(RUN_COMMIT)"
	python3 -m tamset.plot settle $(RUN)/settle/ss_hot/settle.dat doc/plots/settle_ss_hot.png "extracted core, ss_hot, signoff run at $(RUN_COMMIT)"
	python3 -m tamset.plot sfdr $(RUN)/sfdr/ss_hot/sfdr.dat doc/plots/sfdr_ss_hot.png "extracted core, ss_hot, signoff run at $(RUN_COMMIT)"

layout-plots: deps layout
	mkdir -p doc/plots
	for cell in $(DRAWN); do $${PYTHON_EXE:-python3} flow/layout_png.py build/layout/$$cell.gds doc/plots/layout_$${cell#tamset_}.png || exit 1; done

# once outside CI: each block's shortest bench at the crossings of the specification's ranges,
# on the extracted core as in CI, and the OTA's device rows on its schematic
crossings: deps logic layout
	mkdir -p build
	status=0; \
	for config in tamset_crossings tamset_crossings_devices; do \
		signoff run signoff/crossings/$$config.toml -j $(JOBS) || status=1; \
	done > build/crossings.log 2>&1; cat build/crossings.log; exit $$status

# SFDR with the tone in bin 61 of 128, outside CI
sfdr61: deps logic layout
	mkdir -p build
	for corner in tt ss_hot; do \
		signoff sim signoff/tamset.toml sfdr --corner $$corner --at tone_bin=61 --out build/signoff/sfdr61_$$corner || exit 1; \
	done > build/sfdr61.log 2>&1; status=$$?; cat build/sfdr61.log; exit $$status

# SFDR at 10 MS/s at the two corners that CI leaves out, outside CI
sfdr10: deps logic layout
	mkdir -p build
	for corner in ss_hot ss_cold; do \
		signoff sim signoff/tamset.toml sfdr --corner $$corner --at clock_period=100n --out build/signoff/sfdr10_$$corner || exit 1; \
	done > build/sfdr10.log 2>&1; status=$$?; cat build/sfdr10.log; exit $$status

# model records, outside CI: the model and settle benches at each corner, then the records from
# those runs; a failed run is listed by the records, which then end with an error
MODEL_RUNS := build/model_records
.PHONY: model-records
model-records: deps logic layout
	rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/tamset.toml model --corner $$corner --out $(MODEL_RUNS)/model_$$corner > $(MODEL_RUNS)/model_$$corner.log 2>&1; \
		signoff sim signoff/tamset.toml settle --corner $$corner --out $(MODEL_RUNS)/settle_$$corner > $(MODEL_RUNS)/settle_$$corner.log 2>&1; \
	done; true
	python3 -m tamset.model_records $(MODEL_RUNS) > $(MODEL_RUNS)/records.txt; status=$$?; cat $(MODEL_RUNS)/records.txt; exit $$status

# the model's datasheet curves from the runs that `make model-records` left
MODEL_COMMIT ?= $(RUN_COMMIT)
.PHONY: model-plots
model-plots: deps
	mkdir -p doc/plots
	python3 -m tamset.plot model-linearity $(MODEL_RUNS) doc/plots/model_linearity.png "model, make model-records at $(MODEL_COMMIT)"
	python3 -m tamset.plot model-noise $(MODEL_RUNS) doc/plots/model_noise.png "model, make model-records at $(MODEL_COMMIT)"

pytest: deps
	python3 -m pytest -q tests

signoff: logic layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: logic layout pytest signoff

clean:
	rm -rf build
