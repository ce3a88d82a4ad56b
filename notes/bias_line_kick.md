# OTA bias current kicked when the test copies switch

The first gulvo_bias passed its steady-state check (the OTA copy moved by 0.01 % between mission mode and
everything on), but the OTA copy's current swung by up to 740 % of its value at tt for about 160 ns when
SINK_ON and WIN_EN rose, and reversed in the OTA's diode. When the 50 uA reference turned off 8 us after
SINK_ON fell, the OTA copy dropped by 23 % for a similar time.

## Cause

The switched copies (a 5-unit copy for the sink reference and one unit for each comparator) were cut in
the drain, so while off their drains sat at 0 V with the channel fully formed. When a switch closed, the
drain jumped by about 0.6 V and the channel charge coupled about half the gate capacitance into the shared
gate line, which rose by 60 mV against its own 0.5 pF. In weak inversion that is a change of several times
the current in every copy, the OTA's included.

## Fix

The sink reference now takes one unit (1 uA) from the line and the PMOS mirror gives the gain of 48, so
the largest switched gate on the line is one unit. The OTA copy's gate is fed from the line through 1 MOhm
of rhigh with 1 pF of cap_cmim, which averages the remaining kicks. The sink bench prints the largest
excursion of the OTA copy over the whole test sequence (ib_ota_swing_pct): 0.7 to 1.8 % at the three
corners. The filter's time constant is 1 to 2 us, which the OTA's bias now lags at power-up.
