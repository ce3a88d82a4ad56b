# Error amplifier gain below 40 dB without cascodes

The first OTA had its NMOS output pair (M5, M6) at L = 3 to 4 um in weak inversion with no cascode. The ota
bench gave 36.7 dB at its peak and 33 dB with the output at 0.25 V, and the regulator lost 10 to 12 mV of VOUT
from 0.1 to 5 mA. Dropout at slow_cold and 100 C read 0.887 V, only 7 mV above the limit.

Cause: the kit's lv NMOS in weak inversion has an early voltage near 3 V even at L = 8 um (gds/Id about 0.3 to
0.4 /V at 0.45 V drain), so the output resistance, not the input pair's gm, set the gain.

Fix: NMOS cascodes on both output branches (M5C, M6C, so the two mirrors see the same drain voltage and no
systematic offset appears) and a 1 uA cascode bias (MBC, MCD). The ota bench now gives 54 dB at its peak and
42.5 dB or more at 0.25 V out at every corner. Load regulation dropped to about 1.3 mV and dropout at
slow_cold, 100 C to 0.898 V. The cascode bias costs 1 uA.
