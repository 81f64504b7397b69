# ==============================================================================
# Makefile        Menip build, benches and tests
# ==============================================================================

CORNERS := tt ss ff
PYTHON  ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all models channel channel-check unit test lane lane-behavioural block clean

all: models channel

# channel netlists, regenerated and compared with the committed ones
channel:
	@mkdir -p build/channel
	$(PYTHON) channel/generate_channel.py --out build/channel
	@for file in channel_twisted.spice channel_untwisted.spice channel_twist.txt; do \
	    cmp build/channel/$$file channel/$$file || { echo "channel/$$file is stale"; exit 1; }; \
	done

# DC resistance, loss at 800 MHz, pulse against the AC response's FFT
channel-check:
	$(PYTHON) channel/channel_check.py

unit:
	$(PYTHON) -m pytest -q tests

# unit tests, then the sign-off of every configuration
test: all channel-check unit
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# lane at the typical corner, transistor blocks or bench-only stand-ins
lane: models
	tclsh bench/lane.tcl -corner tt

lane-behavioural: models
	tclsh bench/lane.tcl -corner tt -view behavioural

# one block bench at one corner: make block BENCH=tx_serializer CORNER=ss
CORNER ?= tt
block: models
	tclsh tools/run_bench.tcl bench/blocks/$(BENCH).spice $(CORNER)

# model headers
models: $(foreach c,$(CORNERS),build/models/$(c).spice)

build/models/%.spice: tools/corner_header.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* > $@

clean:
	rm -rf build
