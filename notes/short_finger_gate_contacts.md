# Gate contacts of narrow 0.13 um fingers

## Symptom

Generated alone with a gate contact on top, sg13_lv_nmos 0.15/0.13 and 0.3/0.13 and sg13_lv_pmos 0.5/0.13 failed
M2.b (and the two nmos M1.b and V1.b) in the kit's deck: the gate contact's Metal2 pad sat 0.08 um above the
corners of the source and drain columns. In gulvo_boost, the two 0.13 um fingers of XPoffu and XPen, and of
XPrep, sharing one diffusion, also failed M1.b: their gate contacts' Metal1 were 0.08 um apart.

## Cause

The generator places the poly contact 0.22 um from the gate (gate_to_polycont), enough for wide fingers but
not for a column whose metal reaches the diffusion's top edge. Two 0.13 um fingers 0.51 um apart have
contacts wider than that pitch allows.

## Fix

ota_fet and ota_group take the contact distance as an optional argument (0.22 by default, so the error
amplifier is drawn as before) and gulvo_boost gives 0.4 um to its narrow 0.13 um fingers; ota_fet moves the
finger's centre to match, and for a dogboned finger by half the dogbone more, as the generator does. The
paired fingers share a gate net, so their contacts are joined with Metal1 and Metal2. The deck reports no
error in the core.
