PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
SIGNOFF ?= signoff
CONFIG := signoff/addqfe.toml
JOBS ?= 2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
CELLS := addqfe_preamp addqfe_pz addqfe_shaper addqfe_buffer addqfe_tpgen
BENCHES := power pulse noise stability tail train linearity tpcharge startup function model modes tail100 modetrain modechange

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
LOOPS := build/loops/addqfe_preamp_loop.spice build/loops/addqfe_shaper_loop.spice build/loops/addqfe_buffer_loop.spice

.PHONY: all venv netlists lvs rtl loops layout layout-plot model test tt logic flow signoff offset-mismatch crossings crossing-runs model-sweeps model-sweep-runs plots datasheet-plots enc-curve tester-window clean
.DELETE_ON_ERROR:

all: venv netlists lvs rtl loops layout model

# measurement scripts and their test tools
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

netlists: $(NETLISTS)
lvs: $(LVS_NETLISTS) build/lvs/addqfe_core.spice
rtl: build/rtl/addqfe_tpseq.vvp
loops: $(LOOPS)

# xschem exits 0 on a missing symbol, so each netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_TCL)' -o $(abspath $(@D)) -N $(@F) $<
	grep -q '^\.subckt $* ' $@
	! grep -qi 'symbol not found\|\*\*\*\*\*' $@

build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_TCL); set lvs_netlist 1' -o $(abspath $(@D)) -N $(@F) $<
	grep -q '^\.subckt $* ' $@

# the drawn core is compared with its two leaves and the level above them
build/lvs/addqfe_core.spice: build/lvs/addqfe_preamp.spice build/lvs/addqfe_pz.spice spice/addqfe_core.spice
	cat $^ > $@

# the drawn core; magic leaves a GDS behind on errors, so the script itself exits non-zero
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/addqfe_core.gds
build/layout/addqfe_core.gds: layout/addqfe_core.tcl tools/extblock.py $(VENV)/.installed
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/addqfe_core.log 2>&1 || (tail -20 build/layout/addqfe_core.log; exit 1)
	$(PYTHON) tools/extblock.py $@

layout-plot: build/layout/addqfe_core.gds
	$(PYTHON) tools/plot_layout.py $< doc/addqfe_core_layout.png

# the channel's Verilog-A model for ngspice
model: build/model/addqfe_channel.osdi
build/model/addqfe_channel.osdi: model/addqfe_channel.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

build/rtl/addqfe_tpseq.vvp: rtl/addqfe_tpseq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# loop-gain copies for the stability bench, one opening group a loop
build/loops/addqfe_preamp_loop.spice: build/xschem/addqfe_preamp.spice tools/loopbreak.py
	python3 tools/loopbreak.py $< addqfe_preamp loop XM1:2@preamp -o $@

build/loops/addqfe_shaper_loop.spice: build/xschem/addqfe_shaper.spice tools/loopbreak.py
	python3 tools/loopbreak.py $< addqfe_shaper loop XMI1:2@integrator XMBP1:2@biquad XMR1:2@refcopy -o $@

build/loops/addqfe_buffer_loop.spice: build/xschem/addqfe_buffer.spice tools/loopbreak.py
	python3 tools/loopbreak.py $< addqfe_buffer loop XM1S:2:+@buffer XM1M:2:-@buffer XME1:2@buffer_cm -o $@

test: venv
	$(PYTHON) -m pytest -q

# the channel's benches at the typical corner
tt: all
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# sequencer bench and reset test in Icarus, and its run through the stock flow
logic: venv
	$(PYTHON) -m addqfe.logic build/logic

flow:
	flow/run.sh

signoff: all
	$(SIGNOFF) run $(CONFIG)

# shortest benches at the crossings, outside CI
# the longest benches come first so that both job slots stay busy to the end
CROSSINGS := ss_cold_high ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := tpcharge linearity startup stability pulse
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.txt))

crossings: venv netlists lvs loops layout
	rm -rf build/crossings
	$(MAKE) -j2 crossing-runs
	@failed=$$(grep -L '^exit status 0$$' $(CROSSING_RUNS)); if [ -n "$$failed" ]; then echo "crossings: runs that did not end with exit status 0:" $$failed; exit 1; fi

crossing-runs: $(CROSSING_RUNS)

# a run that fails still leaves its text, with signoff's exit status as the last line
build/crossings/%.txt:
	@mkdir -p $(@D)
	$(SIGNOFF) sim sweeps/crossings.toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

# the model's long sweeps at every corner, outside CI, each beside the transistor benches of its case;
# a corner that fails still leaves its text, with each step's exit status
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_SWEEP_RUNS := $(CORNERS:%=build/model_sweeps/%.txt)

model-sweeps: all
	rm -rf build/model_sweeps
	$(MAKE) -j2 model-sweep-runs
	@failed=$$(grep -L '^sweeps exit status 0$$' $(MODEL_SWEEP_RUNS)); if [ -n "$$failed" ]; then echo "model-sweeps: corners that did not finish:" $$failed; exit 1; fi

model-sweep-runs: $(MODEL_SWEEP_RUNS)

build/model_sweeps/%.txt:
	@mkdir -p $(basename $@)
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes')" > $@.part
	@for bench in model linearity train; do \
		folder=$(basename $@)/$$([ $$bench = model ] && echo fit || echo $$bench); \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $* --samples 0 -j 1 --out $$folder > $$folder.log 2>&1; \
		echo "$$bench exit status $$?" >> $@.part; \
	done
	$(PYTHON) -m addqfe.model_sweeps $* $(basename $@) >> $@.part 2>&1; echo "sweeps exit status $$?" >> $@.part
	mv $@.part $@

# resting offset in 30 fixed-seed samples at tt, outside CI; the spread is written even when a sample fails
offset-mismatch: all
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt --samples 30 -j $(JOBS) --out build/offset_mismatch > build/offset_mismatch.log 2>&1; \
	status=$$?; cat build/offset_mismatch.log; \
	$(PYTHON) -m addqfe.mismatch build/offset_mismatch/spec/pulse/tt_sample_* > build/offset_mismatch.txt || exit 1; \
	cat build/offset_mismatch.txt; exit $$status

# README plots from the last sign-off run's records
plots: venv
	$(PYTHON) -m pip install -q -e '.[plot]'
	$(PYTHON) tools/plot_pulses.py build/signoff/addqfe/spec doc

# datasheet plots from a sign-off run's records; COMMIT names the checkout, so set it when the run is older
RUN ?= build/signoff/addqfe
COMMIT ?= $(shell git describe --always --dirty --abbrev=7 2>/dev/null)
ENC_CURVE := build/enc_curve/spec
datasheet-plots: venv
	$(PYTHON) -m pip install -q -e '.[plot]'
	$(PYTHON) tools/plot_datasheet.py $(RUN)/spec doc --config $(CONFIG) --commit '$(COMMIT)' $(if $(wildcard $(ENC_CURVE)/enc_cdet),--enc-curve $(ENC_CURVE))

# the tester's window from the same run, with the crossings when their records are there
CROSSING_RECORDS ?= build/crossings
tester-window: venv
	$(PYTHON) -m addqfe.tester --derive $(RUN)/spec $(if $(wildcard $(CROSSING_RECORDS)),--crossings $(CROSSING_RECORDS))

# ENC against detector capacitance at tt, outside CI
ENC_CAPACITANCES ?= 5p,10p,15p,20p,30p,40p
enc-curve: all
	$(SIGNOFF) sim sweeps/enc.toml enc_cdet --corner tt --samples 0 -j $(JOBS) --at cstrip=$(ENC_CAPACITANCES) --out build/enc_curve

clean:
	rm -rf build $(VENV)
