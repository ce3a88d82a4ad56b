# FB's filter capacitors' plates too close for wide Metal5

## Symptom

With XCbot's and XCtop's bottom plates 0.4 um apart, DRC, LVS and extraction passed, but layout/rules.py
counted one mx_very_wide_space violation.

## Cause

Both plates are Metal5 wider than 10 um facing each other over 17.5 um, where the layout rules ask for 0.6 um
between lines wider than 10 um over more than 10 um; the kit's deck does not check that rule as written.

## Fix

XCtop moves 0.2 um right, so the plates stand 0.6 um apart; their top plates stay joined on TopMetal1 across the
gap. rules.py then counts no violation.
