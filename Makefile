# ==============================================================================
# Makefile        Menip build, benches and tests
# ==============================================================================

PYTHON  ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel channel-check layout layout-plot unit test lane lane_2g0 budget block mismatch crossed flow flow-plot plots clean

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

# The sign-off starts its runs in the order of the rows, one a place, and
# the flow's rows stand last, behind 48 mismatch samples. With only eight
# places the flow, the longest bench, started 12 minutes late, so the runs
# get more places than the machine has cores.
SIGNOFF_PLACES ?= 32

# unit tests, then the sign-off of every configuration
test: all channel-check unit
	@for config in $(CONFIGS); do \
	    echo "signoff run -j $(SIGNOFF_PLACES) $$config"; \
	    signoff run -j $(SIGNOFF_PLACES) $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Hand runs through signoff sim, with the sign-off's own corners
# ------------------------------------------------------------------------------

CORNER ?= tt
JOBS   ?= 1
AT     ?=

# signoff sim prints a bench's output only when the bench ends, so its run
# folder's logs are followed meanwhile. Arguments: the sim's arguments, its
# run folder, the logs to follow under that folder.
define sim_follow
	@echo "signoff sim $(1)"
	@rm -rf $(2)
	@output=$$(mktemp); \
	signoff sim $(1) > $$output 2>&1 & sim=$$!; \
	tclsh bench/follow_logs.tcl $$sim '$(2)/$(3)'; \
	wait $$sim; status=$$?; \
	cat $$output; rm -f $$output; exit $$status
endef

# The lane and budget benches list the drawn front end, whose extraction
# needs its GDS, so they build the layout first.

# transistor lane at one corner: make lane CORNER=ss
lane: layout
	$(call sim_follow,-j $(JOBS) signoff/menip.toml lane --corner $(CORNER),build/signoff/menip.sim.lane,spec/lane/*/command.log)

# the same lane at 2.0 GBd, at tt only
lane_2g0: layout
	$(call sim_follow,-j $(JOBS) signoff/menip.toml lane_2g0 --corner tt,build/signoff/menip.sim.lane_2g0,spec/lane_2g0/*/command.log)

# block runs, model and training without the lane: make budget CORNER=ss
budget: layout
	$(call sim_follow,-j $(JOBS) signoff/menip.toml budget --corner $(CORNER),build/signoff/menip.sim.budget,spec/budget/*/command.log)

# one block bench at one corner: make block BENCH=rx_summer CORNER=ss [AT=code=42]
block:
	@test -n "$(BENCH)" || { echo "usage: make block BENCH=NAME [CORNER=tt] [AT=NAME=VALUE]"; exit 2; }
	$(call sim_follow,-j $(JOBS) bench/blocks.toml $(BENCH) --corner $(CORNER)$(if $(AT), --at $(AT)),build/signoff/blocks.sim.$(BENCH),spec/$(BENCH)/*/run.log)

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

FLOW_OUT    := build/flow
FLOW_RESULT := spec/flow/tt/orfs/results/sky130hd/menip_logic/base/6_final.gds
FLOW_GDS    := $(FLOW_OUT)/$(FLOW_RESULT)

flow:
	signoff sim signoff/menip.toml flow --out $(FLOW_OUT)

# the committed picture of the routed logic, drawn from the last make flow
flow-plot:
	@test -s $(FLOW_GDS) || { echo "no routed logic in $(FLOW_OUT), run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py --routing $(FLOW_GDS) doc/plots/flow_layout.png

# ------------------------------------------------------------------------------
# Committed plots, every one from one sign-off run and its build
# ------------------------------------------------------------------------------

# make plots RUN=/path/to/clone/build/signoff/menip NAME="clean-clone CI run of commit abc1234"
RUN  ?=
NAME ?= run of commit $(shell git -C $(RUN) log -1 --format=%h 2>/dev/null)
PLOTS := doc/plots

plots:
	@test -d "$(RUN)/spec/lane" || { echo "usage: make plots RUN=CLONE/build/signoff/menip [NAME='run name']"; exit 2; }
	$(PYTHON) bench/plot_lane.py $(RUN) --corner ss --name "$(NAME)" --out $(PLOTS)/lane_eye_ss.png
	$(PYTHON) doc/plots/plot_bathtub.py $(RUN) --corner tt --name "$(NAME)" --out $(PLOTS)/bathtub_tt.png
	$(PYTHON) doc/plots/plot_bathtub.py $(RUN) --corner ss --name "$(NAME)" --out $(PLOTS)/bathtub_ss.png
	$(PYTHON) bench/logic/plot_training.py $(RUN) --corner tt --name "$(NAME)" --out $(PLOTS)/training_trace_tt.png
	$(PYTHON) channel/plot_channel_loss.py $(RUN) --name "$(NAME)" --out $(PLOTS)/channel_loss.png
	$(PYTHON_EXE) layout/plot_layout.py $(RUN)/../../layout/rx_front.gds $(PLOTS)/front_layout.png
	$(PYTHON_EXE) layout/plot_layout.py --routing $(RUN)/$(FLOW_RESULT) $(PLOTS)/flow_layout.png

clean:
	rm -rf build
