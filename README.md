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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off tool of this flow, together with
ngspice, xschem, Yosys, Tcl and the sky130A kit under PDK_ROOT. `signoff run`
ends in one verdict line, and only SIGNOFF PASS is signed off. A row that is
not met yet is listed with its best figure in signoff/pending.

Run the whole channel at the typical corner:

    make sim

Run the tests (netlists and sequencer built from source, the tool tests, then
`signoff run signoff/lavets.toml`):

    make test

One bench at one corner is `make bench BENCH=step_fast CORNER=tt`.

## Files

The folders are laid out below.

| Folder | Contents |
|---|---|
| xschem | leaf cells |
| spice | lavets_core.spice, lavets_channel.spice |
| rtl | lavets_sequencer.sv |
| benches | ngspice decks |
| tools | Tcl: raw-file reader, step fitter, wake-time extractor, tracking error, sequencer synthesis |
| tests | tests of the tools; cases/ holds the inputs that they use |
| signoff | lavets.toml, the locked limits, pending |
| doc | design review, design failure notes, CI budget |
