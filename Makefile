# Pitra

PYTHON ?= /usr/bin/python3
CONFIG := signoff/pitra.toml
JOBS ?= 8
CORNER ?= tt

.PHONY: all sequencer test unit signoff typical review cpu clean

all: sequencer

# Build the sequencer for d_cosim and run its reset test
sequencer: build/sequencer/pitra_sequencer.vvp

build/sequencer/pitra_sequencer.vvp: rtl/pitra_sequencer.sv tests/blocks/sequencer_tb.sv scripts/build_sequencer.sh
	sh scripts/build_sequencer.sh

# Tests of the project's own measurement scripts
unit:
	$(PYTHON) -m pytest -v tests

# The whole sign-off, then the open items
signoff: sequencer
	signoff run -j $(JOBS) $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	$(PYTHON) scripts/bench_times.py build/signoff/pitra; \
	exit $$status

test: sequencer unit signoff

# Run the stage at one corner and print its figures
typical: sequencer
	for bench in function gain settle power stability; do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Review runs: operating-point table and switch on-resistance
review: sequencer
	sh review/run_review.sh

# CPU seconds per simulated clock cycle of the whole stage
cpu: sequencer
	sh scripts/cpu_per_cycle.sh ss_cold

clean:
	rm -rf build
