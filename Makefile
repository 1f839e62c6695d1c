PYTHON ?= python3
CONFIG := signoff/titra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all setup typical decoder test pytest signoff clean

all: typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

typical: setup decoder
	$(PYTHON) scripts/typical.py $(CONFIG)

# the committed decoder netlist must equal one rebuilt from the RTL
decoder:
	$(PYTHON) scripts/decoder_spice.py --output build/decoder/titra_test_decoder.spice
	cmp build/decoder/titra_test_decoder.spice cells/titra_test_decoder.spice

test: setup decoder pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration is run and the pending list is printed whatever the verdicts
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
