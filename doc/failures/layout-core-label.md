# Core labels landed in the last leaf

The first core was built in the same Magic session as its leaves, with `load lavets_core`, getcell of the
three leaves, metal2 joins and `label` with `port make`. The save then tried to rename lavets_cmfb to
lavets_core, and the written core held the CMFB's contents. The window's root moved to lavets_cmfb at the
first `label`, because in batch mode the box stays in the last leaf that it was used in and a later load
of a new cell does not take it along. Loading the core twice or loading lavets_cmfb first did not help.
The script now writes lavets_core.mag as text (the three uses, one metal2 line a net and the port labels)
and loads it back only to write the GDS. `signoff extract signoff/lavets_core.toml` then matched the
schematic.
