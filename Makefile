# Cedfold build, tests and sign-off

VENV = build/venv
PYTHON = $(VENV)/bin/python
PYTHON_PACKAGES = numpy pytest matplotlib klayout
CONFIG = signoff/cedfold.toml
CONVERT_RUN = build/signoff/cedfold.sim.convert/spec/convert/tt

# The sign-off benches call python3 from the PATH, so the project's
# environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all python logic test signoff check spectrum crossings netlists clean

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

# regenerate typed-out netlists
netlists: python
	$(PYTHON) spice/gen_cdac_array.py

# measurement and logic tests
test: python logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic test

# whole sign-off, then the open items
signoff: python logic
	signoff run $(CONFIG)

check: test signoff
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

# converter at tt and its spectrum
spectrum: python logic
	signoff sim $(CONFIG) convert --corner tt
	$(PYTHON) -m cedfold.plots spectrum $(CONVERT_RUN)/codes.txt doc/convert_spectrum_tt.png \
		"signoff sim $(CONFIG) convert --corner tt, schematic"

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: python
	signoff run crossings/crossings.toml

clean:
	rm -rf build
