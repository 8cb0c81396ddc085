# Cedfold build, tests and sign-off

VENV = build/venv
PYTHON = $(VENV)/bin/python
PYTHON_PACKAGES = numpy pytest matplotlib klayout
CONFIG = signoff/cedfold.toml
CORE_CONFIG = signoff/sampling_core.toml
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BLOCKS = clkgen sampsw cdac_array
CORE_GDS = build/layout/sampling_core.gds

# The sign-off benches call python3 from the PATH, so the project's
# environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all python logic layout rules layout-plot datasheet-plots test signoff check spectrum crossings netlists clean

all: logic

# build the Python environment
python: $(VENV)/ready

$(VENV)/ready:
	@echo "building the Python environment in $(VENV)"
	/usr/bin/python3 -c 'import ensurepip, venv' 2> /dev/null \
		|| { apt-get update -q && apt-get install -y -q python3-venv; }
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q $(PYTHON_PACKAGES)
	touch $@

# build the sequencer's d_cosim library
logic:
	$(MAKE) -C logic

# draw the blocks, then place them as the sampling core
layout: $(CORE_GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }

$(CORE_GDS): layout/sampling_core.tcl $(BLOCKS:%=build/layout/%.gds)
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/sampling_core.log 2>&1 || { tail -20 build/layout/sampling_core.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/sampling_core.log; echo "no $@"; exit 1; }

# measure the kit's latch-up and wide-metal rules on the core
rules: python layout
	$(PYTHON) -m cedfold.layout_rules $(CORE_GDS)

# plot the drawn core for the README
layout-plot: python layout
	$(PYTHON) -m cedfold.layout_plot --width 600 $(CORE_GDS) doc/sampling_core.png "make layout"

# draw the datasheet's curves from a sign-off run, named by RUN_LABEL
SIGNOFF_RUN ?= build/signoff/cedfold
datasheet-plots: python
	@test -n "$(RUN_LABEL)" || { echo "give RUN_LABEL, the run that made $(SIGNOFF_RUN)"; exit 1; }
	$(PYTHON) -m cedfold.datasheet_plots $(SIGNOFF_RUN) doc --label "$(RUN_LABEL)"

# regenerate typed-out netlists
netlists: python
	$(PYTHON) spice/gen_cdac_array.py

# measurement and logic tests
test: python logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic test

# whole sign-off of the converter and of the drawn core, then the open items
signoff: python logic layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

check: test rules signoff
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

# converter at tt and its spectrum, written under build/ and labelled with its run
SPECTRUM_RUN = build/spectrum
spectrum: python logic layout
	@echo "spectrum: simulating convert at tt in $(SPECTRUM_RUN), about 20 minutes of one core"
	@signoff sim $(CONFIG) convert --corner tt --out $(SPECTRUM_RUN) > $(SPECTRUM_RUN).log 2>&1 & \
	simulation=$$!; start=$$(date +%s); \
	while kill -0 $$simulation 2> /dev/null; do \
		sleep 60; echo "spectrum: $$(( ($$(date +%s) - start) / 60 )) min, still simulating"; \
	done; \
	wait $$simulation || { tail -20 $(SPECTRUM_RUN).log; exit 1; }
	@grep "sndr_db" $(SPECTRUM_RUN).log
	$(PYTHON) -m cedfold.plots spectrum $(SPECTRUM_RUN)/spec/convert/tt/codes.txt $(SPECTRUM_RUN)/convert_spectrum_tt.png \
		"signoff sim $(CONFIG) convert --corner tt, extracted sampling core, commit $$(git rev-parse --short HEAD 2> /dev/null || echo unknown)"

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: python logic layout
	signoff run crossings/crossings.toml

clean:
	rm -rf build
