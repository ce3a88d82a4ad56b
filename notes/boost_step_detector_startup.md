# Boost path: the step detector lifted the start-up peak to 0.952 V

With the step side's pull-down limited by 80 bias units (13.8 uA at tt), the start-up bench of the whole analog
part (`signoff sim signoff/gulvo.toml startup --schematic`) peaked at 0.9518 V at slow_cold, 5 mA, 100 pF (0.9515 V
at 20 pF), over the specification's 0.95 V; the same bench without the pull-down peaked at 0.906 V.

Cause: the step detector's sense diode hangs from VIN. During the 10 us supply ramp at 5 mA and slow_cold, VIN rises
faster than VOUT, which the detector reads as VOUT falling, and its pull-down, three times the amplifier's 4 uA,
held GATE low until the ramp ended; VOUT then overshot.

Tried: a sense diode on VSS (NMOS, fed from a unit copy, with a detector at equal density) does not see the supply,
but it only trips once VOUT has fallen most of the way, because the coupled current can do no more than switch its
diode off; the undershoot stayed at 84 to 106 mV and it fired on the fall that follows a release at 100 pF (130 to
220 mV overshoot). Kept the VIN-side detector.

Fix: the pull-down is limited by 32 units (4.2 uA at tt, 3.3 to 5.0 uA over the corners), about the amplifier's
own pull-up, so the supply ramp cannot hold GATE against it. Start-up peaks at 0.907 to 0.915 V at the three
corners, and the undershoot from 0.1 mA is 73 to 86 mV against 72 to 84 mV with the stronger limit (core's
schematic). The datasheet lists the supply-ramp trip as a limitation.
