# Frozen-core control part: a comparison read as a redirect

The first noise deck on the shared frozen-core fixture took the deck's speed as
`let fast_units = v(hold_b) > v(vdd)/2`. In ngspice's control language `>` redirects the
output of the line to a file, so fast_units was never made and the sum of the switched Cs
units failed with `RHS "cs_f + fast_units*unit_f" invalid` (`signoff sim signoff/lavets.toml
noise --corner tt`, no figure). The same revision's ota_loop stopped on `vector
{tran13}.last_out_p is not available`, because an `if` line does not expand a `{$plot}.name`
reference. Comparisons in control code use `gt` and `lt`, and plot references are copied into a
vector before an `if` tests them. The noise deck now measures Cs and Ci on two frozen samplers
and needs no speed flag at all.
