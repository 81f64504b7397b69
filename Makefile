# ==============================================================================
# Makefile        Menip build, benches and tests
# ==============================================================================

PYTHON  ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel channel-check layout layout-plot unit test lane block mismatch crossed flow flow-plot clean

all: channel layout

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

# ------------------------------------------------------------------------------
# Drawn front end: Magic scripts in batch, leaves before the top cell
# ------------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := rx_term rx_summer rx_slicer rx_front

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT); do \
	    echo "magic layout/$$cell.tcl"; \
	    rm -f build/layout/$$cell.gds; \
	    MENIP_LAYOUT=build/layout $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	        < /dev/null > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	    test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no GDS"; tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# the committed floorplan picture, drawn from the GDS
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/rx_front.gds doc/plots/front_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# unit tests, then the sign-off of every configuration
test: all channel-check unit
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Hand runs through signoff sim, with the sign-off's own corners
# ------------------------------------------------------------------------------

CORNER ?= tt
JOBS   ?= 1

# transistor lane at one corner: make lane CORNER=ss
lane:
	signoff sim -j $(JOBS) signoff/menip.toml lane --corner $(CORNER)

# one block bench at one corner: make block BENCH=rx_summer CORNER=ss
block:
	@test -n "$(BENCH)" || { echo "usage: make block BENCH=NAME [CORNER=tt]"; exit 2; }
	signoff sim -j $(JOBS) bench/blocks.toml $(BENCH) --corner $(CORNER)

# slicer trim and summer rejection with their 8 seeds at tt, ss and ff
mismatch:
	signoff sim -j $(JOBS) bench/blocks.toml slicer_trim summer_rejection --corner tt,ss,ff

# shortest bench of each block at the crossed corners, against first-cut targets
CROSSED := tx_serializer tx_driver tx_decap rx_term rx_bias rx_summer rx_slicer \
           rx_retimer rx_clock_fe rx_clock_delay rx_divider
crossed:
	signoff sim -j $(JOBS) bench/crossed.toml $(CROSSED)

# ------------------------------------------------------------------------------
# Logic through the stock OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------

FLOW_OUT := build/flow
FLOW_GDS := $(FLOW_OUT)/spec/flow/tt/orfs/results/sky130hd/menip_logic/base/6_final.gds

flow:
	signoff sim signoff/menip.toml flow --out $(FLOW_OUT)

# the committed picture of the routed logic, drawn from the last make flow
flow-plot:
	@test -s $(FLOW_GDS) || { echo "no routed logic in $(FLOW_OUT), run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py --routing $(FLOW_GDS) doc/plots/flow_layout.png

clean:
	rm -rf build
