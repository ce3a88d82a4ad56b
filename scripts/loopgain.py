#!/usr/bin/env python3
"""Loop gain from a Tian probe: two AC runs, voltage then current injection.

Input: the wrdata file of a deck that ran the probe twice, columns
frequency, then real and imaginary parts of v(x) and i(probe) of the voltage
run, then of v(x) and i(probe) of the current run. Node x is the amplifier
input side of the probe, with the current source injecting into it.
Prints pm_deg, ugf_hz, gm_db and dc_gain_db.
"""
import math
import sys

import numpy as np


def read_runs(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"loopgain: cannot read {path}: {error}")
    if data.shape[1] != 9 or data.shape[0] < 3:
        raise SystemExit(f"loopgain: {path} has {data.shape[1]} columns and {data.shape[0]} rows, need 9 and 3 or more")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"loopgain: {path} holds a value that is not a number")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"loopgain: frequencies in {path} do not rise")
    voltage_run_v = data[:, 1] + 1j * data[:, 2]
    voltage_run_i = data[:, 3] + 1j * data[:, 4]
    current_run_v = data[:, 5] + 1j * data[:, 6]
    current_run_i = data[:, 7] + 1j * data[:, 8]
    return frequency, voltage_run_v, voltage_run_i, current_run_v, current_run_i


def loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i):
    a = voltage_run_v
    b = -voltage_run_i
    c = current_run_v
    d = -current_run_i
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def crossing(frequency, values, level):
    """Log-frequency interpolation of the first downward crossing of level."""
    for index in range(1, len(values)):
        if values[index - 1] >= level > values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low)), index - 1, share
    return None


def margins(frequency, gain):
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise SystemExit("loopgain: the loop gain is below 0 dB at the lowest frequency")
    unity = crossing(frequency, magnitude_db, 0.0)
    if unity is None:
        raise SystemExit("loopgain: the loop gain never falls through 0 dB")
    ugf, index, share = unity
    phase_at_ugf = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    pm = 180.0 + phase_at_ugf - 360.0 * round(phase_deg[0] / 360.0)
    turned = crossing(frequency, -(phase_deg - phase_deg[0]), 180.0)
    gm = None
    if turned is not None:
        _, index, share = turned
        gm = -(magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index]))
    return pm, ugf, gm, magnitude_db[0]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: loopgain.py WRDATA_FILE")
    frequency, *runs = read_runs(argv[1])
    pm, ugf, gm, dc_db = margins(frequency, loop_gain(*runs))
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_hz = {ugf:.4g}")
    print(f"dc_gain_db = {dc_db:.2f}")
    if gm is not None:
        print(f"gm_db = {gm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
