# make_symbol wrote nothing without a schematic to load

`xschem -n -q -x --command 'make_symbol FILE yes; exit'` exited with status 1 and wrote no symbol when no
schematic was named on the command line, and printed no message. Naming the schematic as the file to load
as well made the symbol. The symbols rule in the Makefile passes it both ways and checks that the symbol
was written.
