# Design notes

Each entry gives a failure met while building the channel, its cause and its fix.

## xschem wrote the leaf cells without a .subckt line

The known-issues list of this machine gives `--tcl 'set top_subckt 1'` for netlisting a schematic with pins as a subcircuit. xschem 3.4.7 ignores that variable and writes a flat deck. The variable it reads is `top_is_subckt`, so the Makefile passes `set top_is_subckt 1` and stops when a netlist has no `.subckt` line for its cell.
