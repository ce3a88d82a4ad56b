# Fine string and trim switches: salicide block, wide VSS strap and small pads

Three rules that shaped the first trim layout still hold for the 1.5 um by 9 um fine string. Each was re-run on
the final layout with the one dimension changed back (signoff run signoff/gulvo_core.toml --only drc).

## Salicide block between main and fine units (Sal.d)

With 0.36 um between the bodies of a main unit and a fine unit (columns 2.11 um apart), the deck reported 24
Sal.d errors: each unit's salicide block ends 0.2 um beyond its poly, so the two blocks stood 0.04 um apart
beside the other unit's poly. Fix: 0.4 um between bodies (columns 2.15 um apart), so the two blocks meet; a fine
head's contact then clears the main unit's block by 0.36 um and a main head's contact the fine unit's by 0.28 um.

## Lowest fine heads beside the wide VSS strap (M2.e)

The taps on the fine string's lowest heads reach their risers through Metal2 pads. With those heads 2.3 um up,
the pads stood 0.15 um above the 2 um wide Metal2 and Metal3 VSS strap: 4 M2.b, 2 M2.e and 4 M3.b errors, and
two mx_wide_space violations in layout/rules.py. Fix: the lowest heads 2.4 um up, 0.25 um of Metal2 clearance,
above the 0.24 um that lines wider than 0.195 um ask for.

## Pads under the gate stacks (M3.d)

A trim switch's gate climbs from its poly contact through Via2 and Via3 to Metal4. A Metal3 pad of 0.3 by 0.3 um
there gave 16 M3.d errors (0.09 against 0.144 um2). Fix: Metal3 pads of 0.3 by 0.5 um; the Metal2 stubs are
0.3 by 0.495 um (0.148 um2), and the Metal2 to Metal4 pads of the FB stack on the filter's near end 0.3 by 0.5 um.
