# VOUT pulled below ground during power-up

In the first startup and selftest runs VOUT went below ground while VIN ramped.

## Cause

The bench modelled the island as a bare current source of 0.1 mA. Before the loop has a supply, the pass
device is off and nothing else holds VOUT, so the source discharges C_PAR below ground. A real island
is logic that draws no current when its supply is at 0 V.

## Fix

bench_island in benches/common.inc draws iload * tanh(VOUT / 50 mV): the full load above 0.1 V and a
resistance of about 50 mV / iload towards 0 V. The benches that use it start from VOUT at 0 V.
