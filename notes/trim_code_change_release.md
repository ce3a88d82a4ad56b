# Trim: a large code change looked like a load release to the boost path

## Symptom

The first run of benches/trim_change.sp (the core's schematic, tt) missed trim_change_low at every point: after the
code went from +7 to -8, VOUT fell to 0.841 V at 0.1 mA and 100 pF and to 0.853 V at 5 mA, 15 to 28 mV below the new
level of 0.869 V. With BOOST_EN low the same change left 0.6 mV.

## Cause

The sixteen switches joined the selected tap straight to FB, so a change of fifteen codes moved FB by about 30 mV
at once. The boost path's release comparator trips at 15 to 18 mV above VREF on FB: it took the jump for a load
release and pulled GATE up beside the amplifier, and the pass device, at 0.1 mA in weak inversion, nearly turned
off; VOUT fell at up to 1 V/us until the comparator let go 30 mV above the target, and then past it. Weakening the
release pull-up to a tenth still left 9 mV; edges of 0.5 and 2 us on the selects left FB open or two taps joined for
longer and did not help.

## Fix

A filter between the switches and FB (cells/gulvo_trimsel.spice): four rhigh units (about 0.5 MOhm) from the
switches to FB, 0.8 pF from FB to VOUT and 0.4 pF from FB to VSS. With the gates already on FB, VOUT reaches FB
through a capacitive ratio near one half, as through the resistive divider, so the loop sees no new pole (phase
margin on the schematic went from 66.8 to 73.9 deg at worst), and the boost path still sees VOUT's edges at once; a
code change moves FB over about a microsecond, which the loop follows. Tried first with ideal parts: 0.5 MOhm with
0.5 pF each way left 0.03 mV, 0.5 MOhm with 0.2 pF each way 14 mV, 0.25 MOhm with 0.3 pF each way 15 mV. A first
cut with 1 MOhm and 0.4 and 0.2 pF also worked; the larger capacitors and the smaller resistor were kept for their
lower noise and smaller resistor, since the capacitors can sit over the divider. After the fix the excursion was
under 0.07 mV at tt, slow_cold and fast_hot on the schematic.

## Cost

About 800 um2 of MIM, placed over the divider, and 100 um2 of rhigh in the core, and the filter resistor's noise
on FB: kT/C on about 1.4 pF is about 54 uV rms at FB, up to twice that at VOUT inside the loop's bandwidth (the
output noise is an estimate that gates nothing; the model bench prints it).
