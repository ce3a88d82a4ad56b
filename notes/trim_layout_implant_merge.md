# Resistor implants joined with the divider row's upper tie

## Symptom

The first build of the core with the 1.5 um by 9 um fine string and FB's filter stopped in layout/fix_gds.py:
"pSD over a resistor also covers Activ at (35090,17300;121910,17800)", the whole upper tie of the divider row.
The GDS held one pSD area over the tie, the filter's four units and the fine string.

## Cause

The fine string stands higher than the main row, so the upper tie (pSD 17.27 to 17.83 um) ran beside its first
column, 0.34 um from its implant, and the filter's implant started 0.34 um above the tie's. Both gaps clear the
deck's pSD.b (0.31 um), but Magic's output filled them and joined the three implants; fix_gds.py would then have
given the tie's Activ the resistors' nSD and EXTBlock.

## Fix

The upper tie stops 0.6 um short of the fine string's implant and the filter's implant starts 0.6 um above the
tie's, the distance that kept the first trim string's implant apart from the tie. fix_gds.py then reports 70
rhigh bodies under 2 implant areas (the divider's and the filter's), DRC and LVS pass.
