# Load-step waveforms for the datasheet: ngspice read the file name as a variable

Writing the minimum-load waveforms from inside the load_step bench's foreach loop as
`wrdata wave_min_load_$capacitance.txt v(vout)` voided the run: ngspice stopped with "capacitance.txt: no such
variable", and the rows load_step and load_release gave no value (`signoff sim ... load_step --corner tt`).

Cause: ngspice takes the whole of `capacitance.txt` as the variable's name; the dot does not end it.

Fix: the files are written without an extension, `wrdata wave_min_load_$capacitance v(vout)`
(wave_min_load_20p, wave_min_load_100p), and scripts/plot_datasheet.py reads those names. The bench's figures
were unchanged in the next clean-clone CI run.
