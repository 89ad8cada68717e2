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

.PHONY: all build netlists symbols rtl route layout plot plots model-tt thd unit lint-model sim bench review mismatch crossings wake-sweep modes \
        signoff test clean sequencer sequencer_reset sequencer_bench sequencer_flow

all: build

build: netlists rtl layout route

# ---------------------------------------------------------------- netlists
# Each xschem run gets its own undo store and a .xschem folder under HOME,
# without which parallel runs can exit with no netlist.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- symbols
# The leaf symbols are made by xschem's make_symbol and committed, and
# lavets_channel.sym is drawn by hand. A symbol's pin order sets the order
# of the netlist's subcircuit line, and make_symbol takes it from where the
# pins are placed in the schematic, so make unit checks every symbol
# against the netlists (tests/test_symbols.tcl).

symbols: $(LEAVES:%=xschem/%.sym)

xschem/%.sym: xschem/%.sch
	@mkdir -p $(HOME)/.xschem
	xschem -n -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    --command 'make_symbol [file normalize $<] yes; exit' $<
	@test -s $@ || { echo "make_symbol wrote no $@"; exit 1; }
	awk '$$1 == "P" && !top { top = $$5 } { lines[NR] = $$0 } END { \
	    print lines[1]; \
	    printf "T {$*.sym   symbol of $*, made by make symbols} -130 %d 0 0 0.2 0.2 {hide=instance}\n", top - 40; \
	    for (line = 2; line <= NR; line++) print lines[line] }' $@ > $@.tmp && mv $@.tmp $@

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

# ---------------------------------------------------------------- plots
# The datasheet's plots, from transistor runs at tt through signoff sim,
# two at a time. The core's PNG is drawn by make plot and only checked
# here, because its drawing needs the layout and not a simulation.

PLOTS    := build/plots
REVISION := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- 2>/dev/null || echo -modified)
PLOT_RUN  = $(PLOTS)/spec/$(1)/tt/$(1).txt

plots: build doc/lavets_core.png $(MODEL_TT)
	@command -v gnuplot > /dev/null || { echo "make plots needs gnuplot (Debian package gnuplot-nox)"; exit 1; }
	signoff sim $(CONFIG) plot_step_fast plot_step_slow plot_wake --corner tt -j 2 --out $(PLOTS)
	tclsh doc/plots/samples.tcl step $(call PLOT_RUN,plot_step_fast) 0.25 64 $(PLOTS)/step_fast.dat
	tclsh doc/plots/samples.tcl step $(call PLOT_RUN,plot_step_slow) 0.0625 96 $(PLOTS)/step_slow.dat
	tclsh doc/plots/samples.tcl common_mode $(call PLOT_RUN,plot_wake) $(PLOTS)/wake.dat
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I doc/plots -s model_step_tb -o $(PLOTS)/model_step_tb.vvp \
	    doc/plots/model_step_tb.sv $(MODEL_SOURCES) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	cd $(PLOTS) && vvp -n model_step_tb.vvp > model_step_tb.log
	@grep -q '^model_step_tb: failures = 0$$' $(PLOTS)/model_step_tb.log || \
	    { echo "the model's step run failed, see $(PLOTS)/model_step_tb.log"; exit 1; }
	gnuplot -e "data='$(PLOTS)'; revision='$(REVISION)'; model_revision='$(MODEL_REVISION)'" \
	    doc/plots/step_response.gp
	gnuplot -e "data='$(call PLOT_RUN,plot_wake)'; samples='$(PLOTS)/wake.dat'; revision='$(REVISION)'" \
	    doc/plots/wake_up.gp

# The model's parameters at tt come from the model bench's block runs, which
# take longer than the plots themselves, so they are kept in
# doc/plots/model_tt.svh and remade by make model-tt.
MODEL_TT       := doc/plots/model_tt.svh
MODEL_TT_RUN   := build/model_tt/spec/model/tt
MODEL_REVISION := $(shell sed -n 's|^// made at revision ||p' $(MODEL_TT) 2>/dev/null)

model-tt: build
	signoff sim $(CONFIG) model --corner tt --out build/model_tt
	@test -s $(MODEL_TT_RUN)/model_parameters.svh || { echo "the model bench wrote no parameters"; exit 1; }
	{ echo "// ------------------------------------------------------------------------"; \
	  echo "// model_tt.svh   model parameters at tt, made by make model-tt"; \
	  echo "// ------------------------------------------------------------------------"; \
	  echo "// made at revision $(REVISION)"; echo; \
	  cat $(MODEL_TT_RUN)/model_parameters.svh; } > $(MODEL_TT)

$(MODEL_TT):
	@echo "$(MODEL_TT) is missing; make model-tt makes it"; exit 1

doc/lavets_core.png:
	@echo "doc/lavets_core.png is missing; make plot draws it from the layout"; exit 1

rtl: build/rtl/lavets_sequencer.spice

build/rtl/lavets_sequencer.spice: rtl/lavets_sequencer.sv tools/synth_sequencer.tcl
	tclsh tools/synth_sequencer.tcl

# The routed sequencer, from the stock OpenROAD flow in build/flow on two
# threads, in about two minutes. The reset test simulates its netlist and
# sequencer_flow times it, so the flow runs once a build.
ROUTE_SOURCES := $(shell echo 'source flow/route_sources.tcl; puts [join $$route_sources]' | tclsh)
$(if $(filter rtl/lavets_sequencer.sv,$(ROUTE_SOURCES)),,$(error flow/route_sources.tcl gave no sources))

route: build/flow/lavets_sequencer.v

build/flow/lavets_sequencer.v: $(ROUTE_SOURCES)
	tclsh flow/route_sequencer.tcl

# ---------------------------------------------------------------- tests

unit: netlists
	tclsh tests/test_tools.tcl
	tclsh tests/test_symbols.tcl

# ---------------------------------------------------------------- THD
# A full-scale sine on transistors at tt, whose THD doc/model.rst sets
# beside the model's. It runs for about a quarter of an hour and is not
# part of CI.

thd: build
	signoff sim $(CONFIG) thd --corner tt --out build/thd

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
	signoff sim $(CONFIG) ota_cm --corner ss_1v62_m40C --schematic
	signoff sim $(CONFIG) switch_r --corner ss_1v62_m40C
	signoff sim $(CONFIG) clkgen --corner ff_1v98_85C
	signoff sim $(CONFIG) sequencer_tr --corner ss_1v62_m40C

# ---------------------------------------------------------------- sequencer
# The logic's three checks, also run by signoff as command benches.

sequencer: sequencer_reset sequencer_bench sequencer_flow

sequencer_reset: rtl route
	tclsh benches/sequencer_reset.tcl

sequencer_bench:
	tclsh benches/sequencer_bench.tcl

sequencer_flow: route
	tclsh flow/sequencer_flow.tcl

# ---------------------------------------------------------------- speeds 1/2 and 1/8
# The step_modes rows run at tt in CI, and at the three corners here, two
# runs at a time, outside CI.

modes: build
	signoff sim $(CONFIG) step_modes --corner tt,ss_1v62_m40C,ff_1v98_85C -j 2 --out build/modes

# ---------------------------------------------------------------- mismatch
# Fixed-seed draws recorded in doc/mismatch.rst: ten samples of the wake
# bench at the slow and ten at the fast corner, and the offset bench on a
# second seed of 30 samples beside CI's draw. Each takes tens of minutes,
# three cores at most.

MISMATCH_SEED := 7

mismatch: build
	signoff sim sweeps/mismatch.toml wake --corner ss_1v62_m40C,ff_1v98_85C --samples 10 \
	    --seed $(MISMATCH_SEED) -j 3 --out build/signoff/mismatch.wake
	signoff sim $(CONFIG) offset --corner tt --samples 30 \
	    --seed $(MISMATCH_SEED) -j 3 --out build/signoff/mismatch.offset

# Crossed corners, outside CI: each block's shortest bench and the wake
# bench once at every crossing of sweeps/crossings.toml, three runs at a
# time. Logs and reports go to build/crossings.
CROSSED  := ss_1v98_m40C,ss_1v62_85C,ff_1v62_85C,ff_1v98_m40C,ss_1v62_m40C_rclow,ff_1v98_85C_rchigh,sf_1v62_m40C,fs_1v62_m40C,sf_1v98_85C,fs_1v98_85C
CROSSING_BENCHES := bias_start ota_loop cmfb_loop switch_r clkgen sequencer_tr wake

crossings: build
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSED) -j 3 --out build/crossings

# Wake time against the enable phase, outside CI: the enable edge moves
# over one clock period in ten steps at the slow and the fast corner, four
# runs at a time. doc/wake_sweep.rst records every step.
WAKE_PHASES := 300n,310n,320n,330n,340n,350n,360n,370n,380n,390n

wake-sweep: build
	signoff sim $(CONFIG) wake_phase --corner ss_1v62_m40C,ff_1v98_85C \
	    --at enable_rise=$(WAKE_PHASES) -j 4 --out build/wake_sweep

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
