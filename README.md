# Lavets

Lavets is a pulse-integration filter for the receive channel of an
impulse-radar sensor in SKY130. It is a fully differential switched-capacitor
exponential averager that runs at the 10 MHz pulse repetition rate. Once a
period it samples the baseband input on Cs and shares that charge with the
integrating capacitor Ci around a folded-cascode OTA, so that

    y[n] = (1 - a) * y[n-1] + a * x[n],     a = Cs / (Cs + Ci)

with a = 1/2, 1/4, 1/8 or 1/16 chosen by the speed and double_speed pins.
The averaged level drives a 6-bit flash ADC. The DC gain is unity by construction and the coefficient is
a capacitor ratio of cap_mim_m3_1 units.

## Block diagram

    vin_p/n ──► lavets_sampler ──sum_p/n──► lavets_ota ──out_p/n──►┬──► vout_p/n ──► ADC (0.5 pF a side)
                 (Cs bank, Ci,      ◄──────── feedback ────────────┤
                  switches, reset)                lavets_cmfb ◄─────┘
               └──────────────── lavets_core ──────────────────┘
    clk ──► lavets_clkgen ──► phases      lavets_bias ──► currents, vcm, vxcm, vbref, bias_ready
    enable, bias_ready ──► lavets_sequencer ──► run, reset, ready          speed, double_speed ──► lavets_clkgen

The leaf cells are xschem schematics in xschem/. The core and the channel
above them are SPICE in spice/. The wake-up sequencer is SystemVerilog in
rtl/, synthesized to sky130_fd_sc_hd cells and simulated at transistor level
with the analog blocks. The core (sampler, OTA and CMFB) is drawn by one
Magic script, layout/lavets_core.tcl.

## Ports

The channel's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 10 MHz clock; high is the sample phase |
| enable | input | high runs the channel, low powers it down |
| speed | input | with double_speed, selects a (table below), three periods later |
| double_speed | input | doubles the coefficient that speed selects, three periods later |
| vin_p, vin_n | input | 1 V peak-to-peak differential full scale, common mode vdd/2 within 0.1 V |
| vout_p, vout_n | output | averaged output, valid at the end of the sample phase |
| ready | output | high once the output is valid after wake-up |

Each half of the sampler holds 16 cap_mim_m3_1 units: Cs0 (always
sampling), groups of 1, 2 and 4 units that take the sampling or the
integrating role, and a fixed Ci of 8 units. The pins set the roles as
listed below. The specification names a = 1/4 and 1/16, and a = 1/2 and
1/8 are judged by the channel's own rows.

| speed | double_speed | Cs, units | Ci, units | a | Time constant |
|---|---|---|---|---|---|
| 1 | 1 | 8 | 8 | 1/2 | 1.4 periods |
| 1 | 0 | 4 | 12 | 1/4 | 3.5 periods |
| 0 | 1 | 2 | 14 | 1/8 | 7.5 periods |
| 0 | 0 | 1 | 15 | 1/16 | 15.5 periods |

## Results

The table below gives every locked row at each corner, as printed by
`.ci/run` on a clean clone of revision 04d66db, the four-speed bank with
the redrawn core and the sequencer's settling hold. It is printed from the
run's values.csv files by tools/results_table.tcl. Rows of
signoff/lavets.toml simulate the sampler, OTA and CMFB from their extracted
layouts (capacitance only) and the bias, clock generator and sequencer as
schematics. The row of signoff/lavets_core.toml simulates the whole core
extracted. The offset row is the mean plus and minus three sigma of 30
mismatch samples at tt. The model rows compare the real-number model with
the transistors at both speeds, and the sequencer rows judge the RTL in
Icarus, the gate and routed netlists in Icarus and the routed hd cells in
OpenROAD.

| Row | Figure | tt | ss_1v62_m40C | ff_1v98_85C | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_tt | channel.tracking_error_pct | 0.1251 |  |  | 3.5 % max | leaves extracted | met |
| function | channel.tracking_error_pct | 0.1251 | 0.2228 | 0.157 | 3.5 % max | leaves extracted | met |
| dc_gain_fast | step_fast.dc_gain | 1.0006 | 0.9979 | 1.0003 | 0.98 to 1.02 | leaves extracted | met |
| dc_gain_slow | step_slow.dc_gain | 1 | 0.9975 | 0.9994 | 0.98 to 1.02 | leaves extracted | met |
| coefficient_fast | step_fast.coefficient | 0.2496 | 0.2496 | 0.2495 | 0.2375 to 0.2625 | leaves extracted | met |
| coefficient_slow | step_slow.coefficient | 0.06236 | 0.06237 | 0.06234 | 0.059375 to 0.065625 | leaves extracted | met |
| wake_time | wake.ready_ns | 850.1 | 901.3 | 801.1 | 1000 ns max | leaves extracted | met |
| wake_common_mode | wake.cm_error_mv | 0.9341 | 1.6343 | 0.9182 | 10 mV max | leaves extracted | met |
| noise | noise.output_uv | 225.8 |  |  | 500 uV max | leaves extracted | met |
| offset | offset.output_mv | -6.0671 to 5.6707 |  |  | -15 to 15 mV | leaves extracted | met |
| active_power | power.active_uw | 442.4 |  |  | 900 uW max | leaves extracted | met |
| powerdown_current | power.powerdown_ua |  |  | 0.1635 | 5 uA max | leaves extracted | met |
| ota_stability | ota_loop.phase_margin_deg | 84.71 | 83.45 | 84.65 | 60 deg min | leaves extracted | met |
| cmfb_stability | cmfb_loop.phase_margin_deg | 82.49 | 67.02 | 85.72 | 45 deg min | leaves extracted | met |
| bias_startup | bias_start.settle_ns | 173.2 | 205.3 | 176.6 | 500 ns max | leaves extracted | met |
| model_agreement | model.step_error_pct | 0.1013 | 0.0466 | 0.1057 | 1 % max | model against leaves extracted | met |
| thd | model.thd_db | -103.3 | -104.9 | -96.58 | -46 dB max | model | met (stretch) |
| sequencer_bench | sequencer_bench.failures | 0 |  |  | 0 max | RTL in the model, Icarus | met |
| sequencer_reset | sequencer_reset.unknown_outputs | 0 |  |  | 0 max | RTL and gates, Icarus | met |
| sequencer_setup_slow | sequencer_flow.setup_slack_slow_ns | 27.11 |  |  | 0 ns min | routed hd cells, OpenROAD | met |
| sequencer_setup_fast | sequencer_flow.setup_slack_fast_ns | 28.93 |  |  | 0 ns min | routed hd cells, OpenROAD | met |
| sequencer_hold_slow | sequencer_flow.hold_slack_slow_ns | 0.8742 |  |  | 0 ns min | routed hd cells, OpenROAD | met |
| sequencer_hold_fast | sequencer_flow.hold_slack_fast_ns | 0.0997 |  |  | 0 ns min | routed hd cells, OpenROAD | met |
| sequencer_violations | sequencer_flow.violations | 0 |  |  | 0 max | routed hd cells, OpenROAD | met |
| coefficient_slow | step_slow.coefficient | 0.06238 | 0.06238 | 0.06234 | 0.059375 to 0.065625 | core extracted | met |

In that run both configurations ended in SIGNOFF PASS, and `make unit`
passed 145 and 20 tests. The same run caught all six planted faults: the
missing via by LVS and the fixed Ci unit left out of each half by
coefficient_slow in signoff/lavets_core.toml, the stuck start-up branch by
bias_startup, and the early ready, the clear from bias_ready alone and the
clock gate tied open by sequencer_bench in signoff/lavets.toml. The drawn
core passed DRC and LVS, and its area was 34784 um2. The rows of a = 1/2
and 1/8 gave 1.0018, 0.49919, 1.0013 and 0.12505 at tt, and `make modes`
met them at the three corners (doc/datasheet.rst section 4). The row
wake_after_common_mode_mismatch (the wake bench's enable-after case on
eight mismatch samples at ss_1v62_m40C) gave 1.04 to 1.92 mV against its
10 mV. Ready rises two periods after the release of reset, so the wake
time is 801 to 901 ns and the worst common-mode error at ready 1.63 mV;
the settled output common mode lay 3.8 to 10.4 mV under vcm. `make test`
took 91.0 minutes of wall time on 8 cores and 600.5 CPU minutes, and 36.7
and 241.5 minutes for the same circuits on a faster 8-core machine
(revision 21c7730), over the 30 and 200 that CI is held to
(doc/ci_budget.rst sections 7 and 8).

The channel bench wakes the channel from power-down with the input at
-0.5 V differential and its common mode at vdd/2 - 0.1 V. It then steps the
input over the whole 1 V full scale, up and down, at 1/4 and then at 1/16.
The speed pin falls in a p1 and rises in a p2, each while the output is
still settling from a step, and 51 or 52 periods follow ready. The tracking error
is the largest difference, over every period after ready, between the
sampled output and the ideal averager run on the sampled input at the
coefficient that the speed pin selects, in % of the 1 V differential full
scale. The pins pass two flip-flops on clk and then role flip-flops on
the fall of p2e, so a period runs at the code that the pins held three
periods before it, and the tracking tool reads the pin that far back.

The wake common-mode error is the largest difference, over the ADC's
sample instants (the end of p1) after ready, between the output common mode
and its settled value at the same instant, taken as the mean of the last
four samples of a run that ends at least 1.5 us after ready. A run whose
last four samples spread by more than 1 mV fails. The wake bench also
prints the settled output common mode less vcm (cm_final_mv) and the
enable-to-bias_ready time. Its cases sit at the edges of the input common-mode
range: enable 1 ns before a rising clk edge and the 50 ns enable-low pulse
at vdd/2 + 0.1 V, enable 1 ns after the edge at vdd/2 - 0.1 V.

The step benches step the input from -0.5 to +0.5 V differential and the
DC gain is the difference of the fitted final values of the stretches
before and after the step over the input step. step_fast steps 5.75 periods
after reset is released, before the first stretch has settled, so the
fitter fits both stretches with one shared coefficient. step_slow settles
its first stretch at 1/4 for ten periods from a 400 ns release, and its
speed pin falls two periods ahead of the input step, so that the first
period that samples the step runs at 1/16. Each stretch is fitted with its
own coefficient, and the coefficient is that of the 128 periods after the
step. step_modes runs the code 1/2 from reset, steps the input up at 1/2
and fits 24 periods, then steps it back and changes the code to 1/8 two
periods into that settling, and fits the 64 periods at 1/8 that follow.
Its mode_step_mv is the largest difference from the ideal averager over
the periods around the change.

bias_start loads the bias with the core as it sits during start-up (clock
generator stopped, reset asserted, OTA running) and times the supply-ramp
case from the start of its 200 ns ramp. The power-down current is averaged
from 1.0 to 1.5 us after enable falls from a running channel.

The noise figure is an estimate from .noise of the frozen channel plus the
sampled kT/C and the OTA noise frozen on Ci, and the bench says so in its
output. Cs and Ci are measured at 1 MHz on two copies of the sampler frozen
in p1 and p2 at the deck's speed.

Runs outside CI are recorded in doc/: wake samples at ss_1v62_m40C and ff_1v98_85C and
a second offset draw (doc/mismatch.rst), the ten crossed corners
(doc/crossings.rst), the wake time against the enable phase
(doc/wake_sweep.rst), the transistors' THD (doc/model.rst) and the CI
budget (doc/ci_budget.rst). The datasheet is doc/datasheet.rst.

The thd row is the model's. It covers the OTA's measured DC transfer and
nothing else, and `make thd` gave -74.71 dB on transistors at tt (revision
68378ba, leaves extracted) against the model's -103.64 dB, with a second
harmonic that the model does not hold. Both meet the stretch row's -46 dB.

## Use

The project needs `signoff`, the sign-off tool of this flow, together with
ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, Verilator,
OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Tcl and the
sky130A kit under PDK_ROOT. `signoff run` ends in one verdict line, and
only SIGNOFF PASS is signed off. A locked row that is not met yet is listed
with its best figure in signoff/pending, and while any is listed the run
ends in SIGNOFF OPEN. The same file lists the project's own open items
(budgets, crossed corners, cases that no row catches) under keys without a
colon, which the verdict does not read.

Run the tests (netlists, layout and the synthesized and routed sequencer built from source, the tool
and symbol tests, the model's lint, then `signoff run` of
signoff/lavets.toml and signoff/lavets_core.toml side by side):

    make test

The make targets below serve design work and the records in doc/.

| Target | Runs |
|---|---|
| make sim | the whole channel at the typical corner |
| make bench BENCH=step_fast CORNER=tt | one bench at one corner |
| make layout | the core's layout into build/layout |
| make route | the sequencer through the stock OpenROAD flow into build/flow (part of the build) |
| make plot | doc/lavets_core.png from the layout |
| make plots | doc/step_response.png and doc/wake_up.png from transistor runs at tt and the model (doc/plots.rst) |
| make model-tt | doc/plots/model_tt.svh, the model's parameters from the model bench at tt |
| make modes | step_modes, the rows of a = 1/2 and 1/8, at the three corners |
| make thd | the model's 1 V peak-to-peak sine at 1/4 on transistors at tt, one coherent cycle of 128 periods (doc/model.rst) |
| make symbols | the leaf symbols in xschem/ from their schematics |
| make review | the block benches that no row names (input common-mode range, switch resistance, phase gaps, sequencer on transistors) |
| make mismatch | ten wake samples each at ss_1v62_m40C and ff_1v98_85C and a second offset draw, through sweeps/mismatch.toml |
| make crossings | the block benches and the wake bench at the ten crossed corners of sweeps/crossings.toml |
| make wake-sweep | the wake bench at ten enable phases over one clock period, at ss_1v62_m40C and ff_1v98_85C |
| make sequencer | the sequencer's reset test, testbench and the timing of its routed block, as their command benches run them |
| make lint-model | the channel model compiled in Icarus and linted in Verilator |

sweeps/mismatch.toml and sweeps/crossings.toml include signoff/lavets.toml
and serve `signoff sim` alone, outside CI. They are kept out of signoff/,
which holds only the configurations that CI signs off. The first adds unlocked mismatch
rows for the wake bench, the second adds the crossed corners.

## Symbols

Every leaf has an xschem symbol beside its schematic, made by `make
symbols` with xschem's make_symbol, and the channel has lavets_channel.sym,
drawn by hand. Each symbol lists its pins in the order of the subcircuit
line, so that a chip's xschem top level can place the leaves or the whole
channel. lavets_channel.sym has no schematic behind it. Its spice_sym_def
attribute writes an .include of spice/lavets_channel.spice into the
netlist, and the chip's deck must also include spice/lavets_core.spice, the
leaf netlists of build/xschem and build/rtl/lavets_sequencer.spice. `make
unit` places all six symbols in a scratch schematic, netlists it with
xschem and checks every call line against the subcircuit line
(tests/test_symbols.tcl).

## Files

The folders are laid out below.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols, lavets_channel.sym |
| spice | lavets_core.spice, lavets_channel.spice |
| rtl | lavets_sequencer.sv |
| model | lavets_channel_model.sv, the real-number model of the channel (doc/model.rst) |
| layout | lavets_core.tcl (Magic script of the core), plot_core.py (its PNG) |
| benches | ngspice decks |
| tools | Tcl: raw-file reader, step fitter, wake-time extractor, tracking error, coupling report, sequencer synthesis, model parameters |
| tests | tests of the tools and the symbols; cases/ holds the inputs that they use, faults/ the planted faults |
| signoff | lavets.toml, lavets_core.toml, the locked limits, pending |
| sweeps | crossings.toml, mismatch.toml: configurations for `signoff sim` outside CI |
| doc | design review, layout notes and PNG, datasheet plots (plots/ holds their scripts), design failure notes, CI budget, mismatch runs, crossed corners |
