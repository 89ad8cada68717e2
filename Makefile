# ------------------------------------------------------------------------
# Makefile   Lavets build, benches and sign-off
# ------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
export TMPDIR := /tmp

CONFIG   := signoff/lavets.toml
LEAVES   := lavets_sampler lavets_ota lavets_cmfb lavets_bias lavets_clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CORNER   ?= tt
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE     := lavets_sampler lavets_ota lavets_cmfb

.PHONY: all build netlists rtl layout plot unit lint-model sim bench review mismatch crossings signoff test clean

all: build

build: netlists rtl layout

# ---------------------------------------------------------------- netlists
# Each xschem run gets its own undo store and a .xschem folder under HOME,
# without which parallel runs can exit with no netlist.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layout
# Magic keeps reading commands from stdin after an error in the script,
# so the run reads /dev/null and the last file written is checked.

layout: build/layout/lavets_core.mag build/layout/lavets_core.spice

build/layout/lavets_core.mag: layout/lavets_core.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lavets_core.tcl < /dev/null
	@test -s build/layout/lavets_core.gds || { echo "layout/lavets_core.tcl stopped early"; exit 1; }

# schematic of the drawn core: the core and its leaves
build/layout/lavets_core.spice: spice/lavets_core.spice $(CORE:%=build/xschem/%.spice) build/layout/lavets_core.mag
	cat $(CORE:%=build/xschem/%.spice) spice/lavets_core.spice > $@

plot: build/layout/lavets_core.mag
	$(PYTHON_EXE) layout/plot_core.py build/layout/lavets_core.gds doc/lavets_core.png

rtl: build/rtl/lavets_sequencer.spice

build/rtl/lavets_sequencer.spice: rtl/lavets_sequencer.sv tools/synth_sequencer.tcl
	tclsh tools/synth_sequencer.tcl

# ---------------------------------------------------------------- tests

unit:
	tclsh tests/test_tools.tcl

# ---------------------------------------------------------------- model
# The channel model and the sequencer compile in Icarus with the kit's own
# cell models, and lint clean in Verilator with those read as libraries.
KIT_VERILOG   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
MODEL_SOURCES := model/lavets_channel_model.sv rtl/lavets_sequencer.sv

lint-model:
	@mkdir -p build/model
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s lavets_channel_model -o build/model/lavets_channel_model.vvp \
	    $(MODEL_SOURCES) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	verilator --lint-only -Wall --timing --timescale 1ns/1ps -DFUNCTIONAL -DUNIT_DELAY=#1 \
	    --top-module lavets_channel_model $(MODEL_SOURCES) \
	    -v $(KIT_VERILOG)/primitives.v -v $(KIT_VERILOG)/sky130_fd_sc_hd.v

sim: build
	signoff sim $(CONFIG) channel --corner $(CORNER)

# one bench at one corner: make bench BENCH=step_fast CORNER=tt
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Block benches that no locked row names, so signoff run leaves them out:
# each at the corner that its design-review finding is about.
review: build
	signoff sim $(CONFIG) ota_cm --corner ss_1v62_m40C
	signoff sim $(CONFIG) switch_r --corner ss_1v62_m40C
	signoff sim $(CONFIG) clkgen --corner ff_1v98_85C
	signoff sim $(CONFIG) sequencer_tr --corner ss_1v62_m40C

# ---------------------------------------------------------------- mismatch
# Fixed-seed draws recorded in doc/mismatch.rst: ten samples of the wake
# bench at the slow corner, and the offset bench on a second seed of 30
# samples beside CI's draw. Each takes tens of minutes, three cores at most.

MISMATCH_SEED := 7

mismatch: build
	signoff sim signoff/mismatch.toml wake --corner ss_1v62_m40C --samples 10 \
	    --seed $(MISMATCH_SEED) -j 3 --out build/signoff/mismatch.wake
	signoff sim $(CONFIG) offset --corner tt --samples 30 \
	    --seed $(MISMATCH_SEED) -j 3 --out build/signoff/mismatch.offset

# Crossed corners, outside CI: each block's shortest bench and the wake
# bench once at every crossing of signoff/crossings.toml, three runs at a
# time. Logs and reports go to build/crossings.
CROSSED  := ss_1v98_m40C,ss_1v62_85C,ff_1v62_85C,ff_1v98_m40C,ss_1v62_m40C_rclow,ff_1v98_85C_rchigh,sf_1v62_m40C,fs_1v62_m40C,sf_1v98_85C,fs_1v98_85C
CROSSING_BENCHES := bias_start ota_loop cmfb_loop switch_r clkgen sequencer_tr wake

crossings: build
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSED) -j 3 --out build/crossings

# Both configurations run side by side, each into its own log, which is
# printed whole once both have ended. Each log ends with the verdict, the
# wall time and the CPU time of that configuration's simulations,
# extractions and checks.
CONFIGS  := signoff/lavets.toml signoff/lavets_core.toml

signoff: build
	@mkdir -p build/logs; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( /usr/bin/time -f "signoff $$config: %e s wall, %U s user and %S s system CPU" \
	        signoff run $$config > build/logs/$$name.log 2>&1; \
	      echo $$? > build/logs/$$name.status ) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

test: build unit lint-model signoff

clean:
	rm -rf build
