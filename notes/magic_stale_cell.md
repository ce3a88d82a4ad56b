# Redrawn cell kept a use of an unsaved generated cell

## Symptom

A second batch run of the gulvo_pass driver in the same folder wrote an empty GDS, with "Failure to read entire
subtree of the cell. Failed on cell cap_cmim_5WJXWB."

## Cause

The first run saved gulvo_pass.mag but not the capacitor and transistor cells that the generators had made.
The second run's `load gulvo_pass` read that file, with a use of a cell that existed nowhere, and erasing
the paint left the use in place.

## Fix

Each draw proc deletes everything in its cell after loading it, draws afresh, and saves the generated cells
together with the cell (`writeall force`). A redraw in the same session or in a later one writes the same GDS.
