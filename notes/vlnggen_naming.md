# vlnggen library name and comments

## Symptom

`ngspice vlnggen` on the two .sv files wrote a library named `.so`, and an earlier try stopped with
Verilator error BADVLTPRAGMA on the first comment of the wrapper.

## Cause

vlnggen names the library after the first argument that ends in `.v` and ignores `.sv` files, so
with none it was left with an empty name. Verilator reads any comment whose first word is
"verilator" as a directive, and the wrapper's comment began with that word.

## Fix

The Makefile links rtl/gulvo_seq_cosim.sv as build/cosim/gulvo_seq_cosim.v and passes that link
last, so the library is build/cosim/gulvo_seq_cosim.so. Verilator parses a .v file as
SystemVerilog by default. The comment was reworded. Options for Verilator go after `--`, which
keeps ngspice from reading them as its own.
