# Cedfold build, tests and sign-off

PYTHON ?= python3
CONFIG = signoff/cedfold.toml
CONVERT_RUN = build/signoff/cedfold.sim.convert/spec/convert/tt

.PHONY: all logic test signoff check spectrum netlists clean

all: logic

# build the sequencer's d_cosim library
logic:
	$(MAKE) -C logic

# regenerate typed-out netlists
netlists:
	$(PYTHON) spice/gen_cdac_array.py

# measurement and logic tests
test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic test

# whole sign-off, then the open items
signoff: logic
	signoff run $(CONFIG)

check: test signoff
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

# converter at tt and its spectrum
spectrum: logic
	signoff sim $(CONFIG) convert --corner tt
	$(PYTHON) -m cedfold.plots spectrum $(CONVERT_RUN)/codes.txt doc/convert_spectrum_tt.png \
		"signoff sim $(CONFIG) convert --corner tt, schematic"

clean:
	rm -rf build
