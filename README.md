# Lavets

Lavets is a pulse-integration filter for the receive channel of an
impulse-radar sensor in SKY130. It is a fully differential switched-capacitor
exponential averager that runs at the 10 MHz pulse repetition rate. Once a
period it samples the baseband input on Cs and shares that charge with the
integrating capacitor Ci around a folded-cascode OTA, so that

    y[n] = (1 - a) * y[n-1] + a * x[n],     a = Cs / (Cs + Ci)

with a = 1/4 or 1/16 chosen by the speed pin. The averaged level drives a
6-bit flash ADC. The DC gain is unity by construction and the coefficient is
a capacitor ratio of cap_mim_m3_1 units.

## Block diagram

    vin_p/n ──► lavets_sampler ──sum_p/n──► lavets_ota ──out_p/n──►┬──► vout_p/n ──► ADC (0.5 pF a side)
                 (Cs bank, Ci,      ◄──────── feedback ────────────┤
                  switches, reset)                lavets_cmfb ◄─────┘
               └──────────────── lavets_core ──────────────────┘
    clk ──► lavets_clkgen ──► phases      lavets_bias ──► currents, vcm, vxcm, vbref, bias_ready
    enable, bias_ready ──► lavets_sequencer ──► run, reset, ready          speed ──► lavets_clkgen

The leaf cells are xschem schematics in xschem/. The core and the channel
above them are SPICE in spice/. The wake-up sequencer is SystemVerilog in
rtl/, synthesized to sky130_fd_sc_hd cells and simulated at transistor level
with the analog blocks.

## Ports

The channel's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 10 MHz clock; high is the sample phase |
| enable | input | high runs the channel, low powers it down |
| speed | input | 1 selects a = 1/4, 0 selects a = 1/16, from the next period |
| vin_p, vin_n | input | 1 V peak-to-peak differential full scale, common mode vdd/2 within 0.1 V |
| vout_p, vout_n | output | averaged output, valid at the end of the sample phase |
| ready | output | high once the output is valid after wake-up |

## Results

The table below gives the figures of the locked rows. Every figure is from
the schematic. The rows whose benches were reworked for full-scale input,
start-up into the core and power-down after a running channel (function,
dc_gain, coefficient, bias_startup, powerdown_current) and the rows on the
frozen-core fixture (noise, ota_stability, cmfb_stability) were printed by
`signoff sim signoff/lavets.toml BENCH --corner CORNER` on revision c6ef9bc,
whose OTA, CMFB and bias predate the reset cut and the leaf layouts merged
later, and were not rerun on the merged circuit. The clock generator then
got a second gap cell in each chain, after which channel and step_fast at tt
gave 0.072 %, 1.0033 and 0.2495 (doc/crossings.rst). The power bench was
rerun at ff_1v98_85C alone, so active_power at tt
and ss_1v62_m40C is still the figure of the earlier power bench, and
powerdown_current has no figure at those corners. The other figures were
printed by `signoff run signoff/lavets.toml` on an earlier revision and were
not rerun. Rows marked open are listed in
signoff/pending.

| Row | Bench | tt | ss_1v62_m40C | ff_1v98_85C | Limit | Status |
|---|---|---|---|---|---|---|
| function_tt, function | channel, tracking_error_pct | 0.043 % | 0.041 % | 0.048 % | 3.5 % max | met |
| dc_gain_fast | step_fast, dc_gain | 0.9990 | 0.9989 | 1.0027 | 0.98 to 1.02 | met |
| dc_gain_slow | step_slow, dc_gain | 0.9992 | 0.9992 | 0.9983 | 0.98 to 1.02 | met |
| coefficient_fast | step_fast, coefficient | 0.2500 | 0.2500 | 0.2491 | 0.2375 to 0.2625 | met |
| coefficient_slow | step_slow, coefficient | 0.06250 | 0.06251 | 0.06255 | 0.059375 to 0.065625 | met |
| wake_time | wake, ready_ns | 650 ns | 702 ns | 601 ns | 1000 ns max | met |
| wake_common_mode | wake, cm_error_mv | 0.44 mV | 1.84 mV | 4.42 mV | 10 mV max | met |
| noise | noise, output_uv (estimate) | 301 uV | | | 500 uV max, tt | met |
| offset | offset, output_mv, 3 sigma of 30 | -7.8 to 7.2 mV | | | 15 mV max, tt | met |
| active_power | power, active_uw | 405 uW | 243 uW | 638 uW | 900 uW max, tt | met |
| powerdown_current | power, powerdown_ua | | | 0.12 uA | 5 uA max, ff | met |
| ota_stability | ota_loop, phase_margin_deg | 83.4 | 84.4 | 82.9 | 60 min | met |
| cmfb_stability | cmfb_loop, phase_margin_deg | 78.3 | 74.4 | 78.6 | 45 min | met |
| bias_startup | bias_start, settle_ns | 172 ns | 207 ns | 178 ns | 500 ns max | met |
| model_agreement, thd | model | | | | 1 %, -46 dB | open, model not built |
| sequencer rows | sequencer_bench, sequencer_reset, sequencer_flow | | | | | open, not built |

The channel bench wakes the channel from power-down with the input at
-0.5 V differential and its common mode at vdd/2 - 0.1 V. It then steps the
input over the whole 1 V full scale, up and down, at 1/4 and then at 1/16.
The speed pin falls in a p1 and rises in a p2, each while the output is
still settling from a step, and 53 periods follow ready. The tracking error
is the largest difference, over every period after ready, between the
sampled output and the ideal averager run on the sampled input at the
coefficient that the speed pin selects, in % of the 1 V differential full
scale. A period runs at the speed that the pin has at its rising clk edge.

The wake common-mode error is the largest difference, over the ADC's
sample instants (the end of p1) after ready, between the output common mode
and its settled value at the same instant, taken as the mean of the last
four samples of a run that ends at least 1.5 us after ready. A run whose
last four samples spread by more than 1 mV fails, and the bench also prints
the settled output common mode less vcm (cm_final_mv).

The step benches step the input from -0.5 to +0.5 V differential, 5.75
periods after reset is released. The stretch before the step has not
settled, so the fitter fits both stretches with one shared coefficient, and
the DC gain is the difference of their fitted final values over the input
step.

bias_start loads the bias with the core as it sits during start-up (clock
generator stopped, reset asserted, OTA running) and times the supply-ramp
case from the start of its 200 ns ramp. The ramp case sets settle_ns at
every corner (the enable case is 41, 46 and 40 ns). The power-down current
is averaged from 1.0 to 1.5 us after enable falls from a running channel.

The noise figure is an estimate from .noise of the frozen channel plus the
sampled kT/C and the OTA noise frozen on Ci, and the bench says so in its
output. Cs and Ci are measured at 1 MHz on two copies of the sampler frozen
in p1 and p2 at the deck's speed (53.0 and 795.7 fF at tt).

The wake bench also prints the enable-to-bias_ready time (174, 209 and
142 ns), the settled output common mode less vcm (-1.4, -6.6 and 3.5 mV)
and the summing-node common mode one period after ready. The wake figures
are from `signoff sim` of wake at each corner, and ten mismatch samples at
ss_1v62_m40C are in doc/mismatch.rst. `make mismatch` runs the fixed-seed
mismatch draws that doc/mismatch.rst records, ten wake samples at
ss_1v62_m40C and a second draw of the offset, which take about an hour on
three cores.

The sampler, OTA and CMFB are now drawn (layout/lavets_core.tcl, see
doc/layout.rst), and signoff/lavets.toml simulates them extracted in every
row. The rows above have not been rerun on the extracted leaves. The drawn
core has its own configuration, signoff/lavets_core.toml, with DRC, LVS and
coefficient_slow on the extracted core.

## Use

The project needs `signoff`, the sign-off tool of this flow, together with
ngspice, xschem, Yosys, Tcl and the sky130A kit under PDK_ROOT. `signoff run`
ends in one verdict line, and only SIGNOFF PASS is signed off. A row that is
not met yet is listed with its best figure in signoff/pending, and while any
is listed the run ends in SIGNOFF OPEN.

Run the whole channel at the typical corner:

    make sim

Run the tests (netlists and sequencer built from source, the tool tests, then
`signoff run signoff/lavets.toml`):

    make test

One bench at one corner is `make bench BENCH=step_fast CORNER=tt`, and
`make review` runs the block benches that no row names (input common-mode
range, switch resistance, phase gaps, sequencer on transistors).
`make crossings` runs the block benches and the wake bench at the ten
crossed corners of signoff/crossings.toml, three runs at a time, outside CI.
Its results are in doc/crossings.rst.

The wake bench also prints the enable-to-bias_ready time (174, 209 and
142 ns), the settled output common mode less vcm (-1.4, -6.6 and 3.5 mV)
and the summing-node common mode one period after ready. The wake figures
are from `signoff sim` of wake at each corner, and ten mismatch samples at
ss_1v62_m40C are in doc/mismatch.rst. `make mismatch` runs the fixed-seed
mismatch draws that doc/mismatch.rst records, ten wake samples at
ss_1v62_m40C and a second draw of the offset, which take about an hour on
three cores.

## Files

The folders are laid out below.

| Folder | Contents |
|---|---|
| xschem | leaf cells |
| spice | lavets_core.spice, lavets_channel.spice |
| rtl | lavets_sequencer.sv |
| layout | lavets_core.tcl (Magic script of the core), plot_core.py (its PNG) |
| benches | ngspice decks |
| tools | Tcl: raw-file reader, step fitter, wake-time extractor, tracking error, coupling report, sequencer synthesis |
| tests | tests of the tools; cases/ holds the inputs that they use, faults/ the planted faults |
| signoff | lavets.toml, the locked limits, pending |
| doc | design review, layout notes, design failure notes, CI budget, mismatch runs |
