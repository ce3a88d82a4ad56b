# Two d_cosim libraries in one deck crashed ngspice

## Symptom

With the sequencer (benches/seq.inc) and the trim decoder (benches/trim.inc) in one deck, as benches/whole.inc
holds them, ngspice stopped with a segmentation fault; once that was avoided, TSEL8 stayed at 0 V with the decoder's
input at code 0.

## Cause

Two separate causes. Both d_cosim instances had the default irreversible=1, and two instances with the same value
crashed. And every library that `ngspice vlnggen` builds holds a model class of the same name, while d_cosim opens
its libraries with RTLD_GLOBAL: the second library loaded ran the first one's model.

## Fix

benches/trim.inc sets irreversible=2 (the sequencer keeps 1), and the Makefile relinks both libraries from
vlnggen's objects with -Wl,-Bsymbolic, so each binds its own symbols, and checks the flag with readelf. One deck with
both then ran the sequencer to DONE with MUX_SEL rising at the same time as with the sequencer alone (77.517 us), and
the decoder's selects followed its input.
