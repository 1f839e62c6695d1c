PYTHON ?= python3
CONFIG := signoff/titra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all setup typical decoder layout extract flow datasheet test pytest signoff clean offset-gm crossings

all: typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

typical: setup decoder extract
	$(PYTHON) scripts/typical.py $(CONFIG)

# signoff's rebuilt check compares this netlist with the committed one
decoder:
	$(PYTHON) scripts/decoder_spice.py --output build/decoder/titra_test_decoder.spice

# the drawn output stage; Magic exits cleanly after a script error, so the GDS is checked
layout:
	mkdir -p build/layout
	rm -f build/layout/titra_output_stage.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/titra_output_stage.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/titra_output_stage.gds || { cat build/layout/magic.log; exit 1; }

# Magic extracts one device a finger, which made the stage bench sixteen times slower, so the
# parallel fingers are merged into the schematic's devices with their extracted junctions and
# all of the wiring capacitance; merged= makes signoff extract Magic's own netlist
extract: layout
	signoff extract signoff/titra_output_stage.toml titra_output_stage -D merged= --out build/extract/log --to build/extract
	mkdir -p build/extracted
	$(PYTHON) scripts/merge_fingers.py cells/titra_output_stage.spice \
		build/extract/titra_output_stage.spice build/extracted/titra_output_stage.merged.spice

# the decoder through the stock OpenROAD flow; the flow bench runs the same script in its own folder
flow:
	bash scripts/decoder_flow.sh build/flow

test: setup decoder extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration is run and the pending list is printed whatever the verdicts
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# tables and plots of the datasheet from the last whole runs of both configurations
datasheet: setup
	$(PYTHON) scripts/datasheet.py

# sweep with the auxiliary pair on and held off
offset-gm: setup
	$(PYTHON) scripts/offset_gm.py

# shortest benches at the crossings, outside CI
crossings: setup
	$(PYTHON) scripts/crossings.py -j 2

clean:
	rm -rf build spec
