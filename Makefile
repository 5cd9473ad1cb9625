CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/illtrim_cal_cosim.vvp
LAYOUT := build/layout/integrator_iq.gds
EXTRACTED := build/extracted/integrator_iq.merged.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_PACKAGES := numpy scipy pytest matplotlib

# records outside CI
JOBS ?= 2
CROSSINGS ?= tt_1v08,ff_1v08_hot,ss_1v32_cold,ss_1v08_cold_bcs,ff_1v32_hot_wcs,ss_1v08_hot
CROSSED_BENCHES ?= startup ota stability comparator recovery trim
MISMATCH_SAMPLES ?= 40
DRIFT := build/drift

.PHONY: all rtl layout extracted layout-plot python system test check crossed mismatch drift flow datasheet clean

all: rtl extracted

rtl: $(COSIM)

$(COSIM): rtl/illtrim_cal.sv benches/cosim/illtrim_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s illtrim_cal_cosim -o $@ $^

layout: $(LAYOUT)

$(LAYOUT): layout/integrator_iq.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator_iq.tcl

# Magic's netlist of the drawn core with its parallel fingers merged and its resistor bodies folded, for the filter's testbenches
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) cells/integrator_iq.sp cells/ota.sp cells/cmfb.sp cells/bank.sp layout/extracted_netlist.py
	signoff extract signoff/integrator_iq.toml integrator_iq
	python3 layout/extracted_netlist.py build/extracted/integrator_iq.spice $@

# the calibration logic through the stock OpenROAD flow, work and reports in build/flow
flow:
	python3 flow/run.py build/flow

# the datasheet's plots and tables, from the folder of a whole sign-off run
DATASHEET_RUN ?= build/signoff/illtrim
DATASHEET_OPTIONS ?=

datasheet: python
	python3 doc/datasheet.py $(DATASHEET_RUN) $(DATASHEET_OPTIONS)

layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/integrator_iq_layout.png

python:
	python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

system: rtl extracted python
	signoff sim signoff/illtrim.toml system --corner tt

test:
	python3 -m pytest -q tests

check: rtl extracted python test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The summary is written even when a run fails, and the target then fails.
crossed: rtl extracted python
	python3 benches/records.py crossed-config build/crossed/crossed.toml
	signoff sim build/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossed/run > build/crossed/sim.log 2>&1; status=$$?; cat build/crossed/sim.log; \
	python3 benches/records.py crossed-summary build/crossed/crossed.toml build/crossed/run $(CROSSINGS) \
		"$(CROSSED_BENCHES)" build/crossed/summary.md && exit $$status

# seeds 1 to 10 are those of sign-off
mismatch: rtl extracted python
	mkdir -p build/mismatch
	signoff sim signoff/illtrim.toml trim --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
		--out build/mismatch/run > build/mismatch/sim.log 2>&1; status=$$?; cat build/mismatch/sim.log; \
	python3 benches/records.py mismatch-summary build/mismatch/run $(MISMATCH_SAMPLES) build/mismatch/summary.md \
		&& exit $$status

# Each held code runs at one corner alone, so it takes a signoff sim call of its own.
drift: rtl extracted python
	rm -rf $(DRIFT)
	python3 benches/records.py drift-config $(DRIFT)/drift.toml
	signoff sim $(DRIFT)/drift.toml trim --corner tt_cold,tt_hot --samples 0 -j $(JOBS) \
		--out $(DRIFT)/found > $(DRIFT)/found.log 2>&1; status=$$?; cat $(DRIFT)/found.log; \
	if python3 benches/records.py drift-held $(DRIFT)/drift.toml $(DRIFT)/found $(DRIFT)/held.toml; then \
		for pair in tt_cold:tt_hot tt_hot:tt_cold; do \
			found=$${pair%:*}; held=$${pair#*:}; \
			signoff sim $(DRIFT)/held.toml trim_$${found}_code --corner $$held --samples 0 -j 1 \
				--out $(DRIFT)/held_at_$$held > $(DRIFT)/held_at_$$held.log 2>&1 || status=1; \
			cat $(DRIFT)/held_at_$$held.log; \
		done; \
	else status=1; fi; \
	python3 benches/records.py drift-summary $(DRIFT) $(DRIFT)/summary.md && exit $$status

clean:
	rm -rf build
