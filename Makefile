# ==============================================================================
# Makefile        Menip build, benches and tests
# ==============================================================================

CORNERS := tt ss ff
PYTHON  ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all models channel unit test lane lane-behavioural clean

all: models channel

# channel netlists, regenerated and compared with the committed ones
channel:
	$(PYTHON) channel/gen_channel.py --check

unit:
	$(PYTHON) -m pytest -q tests

# unit tests, then the sign-off of every configuration
test: all unit
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# lane at the typical corner, transistor blocks or bench-only stand-ins
lane: models
	tclsh bench/lane.tcl -corner tt

lane-behavioural: models
	tclsh bench/lane.tcl -corner tt -view behavioural

# model headers
models: $(foreach c,$(CORNERS),build/models/$(c).spice)

build/models/%.spice: tools/corner_header.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* > $@

clean:
	rm -rf build
