# Pitra

PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= python3
JOBS ?= 8
CORNER ?= tt

.PHONY: all setup sequencer test unit signoff typical review crossings cpu plots blocks flow datasheet clean

all: sequencer

setup:
	sh scripts/setup.sh

# Run the sequencer's reset test and map it to kit cells
sequencer: build/sequencer/sequencer_tb.log build/sequencer/pitra_sequencer_cells.spice

build/sequencer/pitra_sequencer_cells.spice: rtl/pitra_sequencer.sv scripts/synth_sequencer.sh
	sh scripts/synth_sequencer.sh

build/sequencer/sequencer_tb.log: rtl/pitra_sequencer.sv tests/blocks/sequencer_tb.sv scripts/build_sequencer.sh
	sh scripts/build_sequencer.sh

# Tests of the project's own measurement scripts
unit: setup
	$(PYTHON) -m pytest -v tests

# Every configuration, whole; then the open items and each bench's CPU time
signoff: sequencer
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	$(PYTHON) scripts/bench_times.py build/signoff/pitra; \
	exit $$status

test: setup sequencer unit signoff

# Run the stage at one corner and print its figures
typical: sequencer
	for bench in function gain settle power stability noise; do \
	    signoff sim signoff/pitra.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Operating-point table and switch on-resistance, into review/results
review: sequencer
	sh review/run_review.sh

# Block benches, ring amplifier, settle and stability at the crossing corners, into review/results
crossings: sequencer
	sh scripts/run_crossings.sh

# CPU seconds per simulated clock cycle of the whole stage at ss_cold
cpu: sequencer
	sh scripts/cpu_per_cycle.sh ss_cold

# Block benches at tt, outside sign-off
blocks:
	sh scripts/run_blocks.sh

# The README's settling plot, from the last sign-off run (needs python3-matplotlib), and the cmfb layout
plots: layout
	$(PYTHON) scripts/plot_settle.py build/signoff/pitra/spec/settle/tt/settle_wave.txt doc/settle_tt.png \
	    "Full-scale settling, tt, schematic (settle bench)"
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/cmfb.gds doc/cmfb_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/core.gds doc/core_layout.png

# The datasheet's table and curves, from the last sign-off runs (needs python3-matplotlib)
datasheet:
	$(PYTHON) scripts/datasheet_table.py build/signoff/pitra build/signoff/core --readme README.md
	$(PYTHON) scripts/plot_datasheet.py build/signoff/pitra doc --settle-run build/signoff/core --settle-row settle_full_scale_extracted

# Sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	sh flow/run_flow.sh

clean:
	rm -rf build

# Ring-amplifier core layout from the Magic script, and each drawn cell's schematic without its estimated wire loads
.PHONY: layout
layout: build/layout/cmfb.gds build/layout/ringamp.gds build/layout/dzbias.gds \
	build/layout/cmfb.spice build/layout/ringamp.spice build/layout/dzbias.spice build/layout/wide_space.txt

# One Magic run writes every cell
build/layout/cmfb.gds build/layout/ringamp.gds build/layout/dzbias.gds build/layout/core.gds &: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl </dev/null

# The kit's wide-line spacing rules (Metal1 and Metal(n) rules e and f), which its KLayout
# deck does not measure between two lines that are both wide; any marker fails the build
build/layout/wide_space.txt: build/layout/ringamp.gds build/layout/dzbias.gds build/layout/cmfb.gds scripts/wide_space.py
	$(PYTHON) scripts/wide_space.py build/layout/ringamp.gds build/layout/dzbias.gds build/layout/cmfb.gds > $@.new; \
	status=$$?; cat $@.new; test $$status -eq 0 && mv $@.new $@

build/layout/%.spice: circuits/%.spice
	mkdir -p build/layout
	sed '/ cparasitic /d' $< > $@

# The core configuration checks the built layout
signoff: layout
