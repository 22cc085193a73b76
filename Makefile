PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH ?= ac
CORNER ?= tt
JOBS ?= 8

.PHONY: all setup build gds test unit signoff sim trim headroom crossings model-params datasheet flow clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

build: gds
	$(PYTHON) -m py_compile measure/*.py benches/*.py doc/*.py
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one sign-off run a configuration
signoff-%:
	signoff run signoff/$*.toml

# the unit tests and each configuration's run side by side, each target's output kept together
test: build
	$(MAKE) --no-print-directory -j $(words unit $(CONFIGS)) -Otarget unit $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

sim:
	signoff sim signoff/heir_biquad.toml $(BENCH) --corner $(CORNER)

trim:
	signoff sim signoff/heir_biquad.toml trim --corner tt

headroom:
	signoff sim signoff/heir_biquad.toml headroom --schematic --corner tt,ss_rchigh_hot,sf_rclow_cold,ff_rchigh_cold,fs_rclow_hot --samples 0

CROSSINGS ?= ac tone cmfb noise noise_trim startup model
NETLIST ?= extracted
CROSSING_RECORD ?= $(NETLIST)
CROSSING_RUN := build/signoff/crossings.sim.$(subst $(eval) ,+,$(CROSSINGS))

crossings:
	mkdir -p build doc/crossings
	$(PYTHON) sweep/crossings.py config > build/crossings.toml
	-signoff sim build/crossings.toml $(CROSSINGS) --corner $$($(PYTHON) sweep/crossings.py corners) \
		--samples 0 -j $(JOBS) $(if $(filter schematic,$(NETLIST)),--schematic) > build/crossings.log 2>&1
	$(PYTHON) sweep/crossings.py report $(CROSSING_RUN) build/crossings.log $(NETLIST) $(CROSSINGS) > doc/crossings/$(CROSSING_RECORD).rst

# every corner of the run; a corner with no file leaves its params_drift row unmeasured
MODEL_CORNERS := tt ss_rchigh_hot sf_rclow_cold ff_rchigh_cold fs_rclow_hot

model-params:
	-signoff run signoff/heir_biquad.toml --only spec
	$(PYTHON) measure/model_params.py install build/signoff/heir_biquad/spec/model model/params $(MODEL_CORNERS)

# from the last `make signoff`
# the search figure comes from a gear run of the search at tt, which rings less on its edges
SEARCH_FIGURE_RUN := build/signoff/heir_biquad.sim.trimsearch_gear

datasheet:
	signoff sim signoff/heir_biquad.toml trimsearch_gear --corner tt --samples 0
	$(PYTHON) doc/plot_datasheet.py build/signoff/heir_biquad doc --search $(SEARCH_FIGURE_RUN) trimsearch_gear \
		--bench-label "trimsearch=signoff sim signoff/heir_biquad.toml trimsearch_gear"
	$(PYTHON) doc/datasheet_tables.py build/signoff/heir_biquad build/signoff/heir_core doc/datasheet

# the search logic through the stock OpenROAD flow, its leakage and its picture
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
FLOW_GDS := build/flow/results/sky130hd/heir_trim_search/base/6_final.gds

flow:
	flow/run.sh
	$(PYTHON) flow/leakage.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $(FLOW_GDS) doc/heir_trim_search_layout.png --cell heir_trim_search --width 600 --routed

clean:
	rm -rf build
