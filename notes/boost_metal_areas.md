# Small metal islands in the boost path

## Symptom

The first draw of gulvo_boost had 23 errors in the kit's deck: 21 of M1.d, M2.d and M3.d (minimum areas 0.09,
0.144 and 0.144 um2) and the two M1.b of the note on short-finger gate contacts.

## Cause

A 0.5 um wide finger's column tied to its supply strip in Metal1 leaves its 0.2 by 0.44 um Metal2 column alone
(0.088 um2); so do the gate pads of 0.13 um fingers (0.2 by 0.29 um) and the Metal1 of 0.3 um columns. The
Metal3 pads under the via stacks that lift the input pair's columns to Metal4 were 0.3 um square.

## Fix

Those columns, pads and the 0.3 um columns' Metal1 are lengthened away from their neighbours, and the stacks'
Metal3 pads are 0.4 um square. The deck reports no error; layout/rules.py measures 6.23 um at the farthest
LU.b distance and no wide-metal violation.
