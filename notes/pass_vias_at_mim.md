# Vias beside the Miller capacitor

## Symptom

The first draw of gulvo_pass had 8 errors in Magic's DRC: "Via4 cannot contact MiM cap bottom plate (MIM.i)"
along the lower edge of the capacitor array, and "Metal6 overlap of via5 < 0.32" at the two GATE landings.

## Cause

The Via4 rows that join the VOUT strap to the capacitors' Metal5 plate ended 0.8 um from the MIM edge, and
Magic's rules keep Via4 at least 0.81 um from MIM. The TopVia1 cuts of the GATE landings had 0.3 um of
TopMetal1 around them, against 0.32 um.

## Fix

Via4 now stops 1.1 um short of the MIM, and TopMetal1 surrounds TopVia1 by 0.4 um. Magic's DRC and the kit's
deck report no error.
