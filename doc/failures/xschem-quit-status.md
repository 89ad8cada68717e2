# xschem exits with status 10 after a hierarchical netlist

The first symbol test treated any non-zero exit of `xschem -n -s -q -x` as a failure and failed every case,
although the netlist was complete. xschem 3.4.7 exits with status 10, and prints nothing, after netlisting
any schematic that places a subcircuit symbol. A two-pin leaf with a resistor behind a make_symbol symbol
does the same, while the leaf schematics netlisted alone exit with 0. tests/test_symbols.tcl now accepts
status 10 only with a netlist that it deleted before the run and that ends in `.end`, and every other
status fails.
