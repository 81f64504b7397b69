# ==============================================================================
# Makefile        Menip build, benches and tests
# ==============================================================================

CORNERS := tt ss ff
PYTHON  ?= python3

.PHONY: all models clean

all: models

# model headers
models: $(foreach c,$(CORNERS),build/models/$(c).spice)

build/models/%.spice: tools/corner_header.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* > $@

clean:
	rm -rf build
