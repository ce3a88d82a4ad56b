# Error amplifier layout kept shapes from an earlier run

## Symptom

After the d5 band over the pmos mirror was replaced by a thin gate track, the written GDS still held the
old 1.3 um metal3 band beside the new track, and the extracted d5 wiring did not move (43.6 fF).

## Cause

`load gulvo_ota` reads gulvo_ota.mag when the working folder holds one from an earlier run, so the
proc painted the new layout over the old one. DRC and LVS still passed: the stale band was on the same net.

## Fix

draw_gulvo_ota selects everything in the loaded cell and deletes it before drawing, and writes the cell
with its device cells, so a second run in the same folder gives the same GDS as the first (compared
shape by shape in KLayout).
