# Pin instances without their library folder

The first version of the order test in tests/test_symbols.tcl found no pins in lavets_bias.sch and
lavets_clkgen.sch and failed both cells. Those schematics place their pins as `{iopin.sym}`, while the
other three place `{devices/iopin.sym}`, and the test matched only the second form. It now matches both,
and an empty pin list fails the cell.
