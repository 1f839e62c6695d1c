PYTHON ?= python3
CONFIG := signoff/titra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all setup typical decoder layout extract flow datasheet test pytest signoff clean offset-gm crossings readout-yield

all: typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

typical: setup decoder extract
	$(PYTHON) scripts/typical.py $(CONFIG)

# signoff's rebuilt check compares this netlist with the committed one
decoder:
	$(PYTHON) scripts/decoder_spice.py --output build/decoder/titra_test_decoder.spice

# the drawn blocks; Magic exits cleanly after a script error, so each GDS is checked
DRAWN := titra_output_stage titra_driver

layout:
	mkdir -p build/layout
	for block in $(DRAWN); do \
		rm -f build/layout/$$block.gds; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			layout/$$block.tcl </dev/null >build/layout/$$block.log 2>&1; \
		test -s build/layout/$$block.gds || { cat build/layout/$$block.log; exit 1; }; \
	done

# Magic extracts one device a finger, which made the stage bench sixteen times slower, so the
# parallel fingers are merged into the schematic's devices with their extracted junctions and
# all of the wiring capacitance; merged= makes signoff extract Magic's own netlist
extract: layout
	mkdir -p build/extracted
	for block in $(DRAWN); do \
		signoff extract signoff/$$block.toml $$block -D merged= --out build/extract/log --to build/extract && \
		$(PYTHON) scripts/merge_fingers.py cells/$$block.spice \
			build/extract/$$block.spice build/extracted/$$block.merged.spice || exit 1; \
	done

# the decoder through the stock OpenROAD flow; the flow bench runs the same script in its own folder
flow:
	bash scripts/decoder_flow.sh build/flow

test: setup decoder extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration is run and the pending list is printed whatever the verdicts
# The configurations run side by side, because the whole amplifier's longest benches leave
# cores idle for minutes, and each log is printed once all have ended.
signoff:
	mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# tables and plots of the datasheet from the last whole runs of both configurations
datasheet: setup
	$(PYTHON) scripts/datasheet.py

# sweep with the auxiliary pair on and held off
offset-gm: setup
	$(PYTHON) scripts/offset_gm.py

# the DC readout over 100 mismatch draws at ss_cold, outside CI
readout-yield: setup
	$(PYTHON) scripts/readout_yield.py --samples 100

# shortest benches at the crossings, outside CI
crossings: setup
	$(PYTHON) scripts/crossings.py -j 2

clean:
	rm -rf build spec
