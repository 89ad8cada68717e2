# Role-line crossings found by a measure that fails

The first clkgen deck with role lines walked each line's crossings with `meas tran tc when
v($line)=$&th rise=$&n` for n = 1, 2, ... and stopped at the first n that found nothing. Every
figure came out (role_margin_ns 2.114, role_glitches 0, role_errors 0 at tt), but signoff
failed the run with `the measure tc found nothing, and other figures rest on it` (`signoff sim
signoff/lavets.toml clkgen --corner tt --out build/sim_clkgen` on the working tree after
17f6638, schematic). A measure that ends a search by failing can't be told apart from one that
missed its event.

The deck now counts each line's rises and falls on the saved samples inside the run window
first, and measures exactly that many crossings, so a measure that finds nothing is always a
failure. The runs named in doc/sequencer.rst section 7 are of the fixed deck.
