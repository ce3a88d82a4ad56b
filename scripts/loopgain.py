#!/usr/bin/env python3
"""Loop gain from a Tian probe: two AC runs, voltage then current injection.

Input: the wrdata file of a deck that ran the probe twice (or one file for each run), columns
frequency, then real and imaginary parts of v(x) and i(probe) of the voltage
run, then of v(x) and i(probe) of the current run. Node x is the amplifier
input side of the probe, with the current source injecting into it.
Prints pm_deg, ugf_hz, gm_db and dc_gain_db.

With --local, for a local loop that may have little or no gain at low frequency: the margin is taken at the
first downward crossing of 0 dB, and a loop whose gain stays below 0 dB at every frequency, which cannot ring,
prints pm_deg = 180 with its peak gain and no crossover.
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


def read_split_runs(voltage_path, current_path):
    """The same from two wrdata files, one for each run: frequency, then v(x) and i(probe) as real and imaginary."""
    runs = []
    for path in (voltage_path, current_path):
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"loopgain: cannot read {path}: {error}")
        if data.shape[1] != 5 or data.shape[0] < 3:
            raise SystemExit(f"loopgain: {path} has {data.shape[1]} columns and {data.shape[0]} rows, need 5 and 3 or more")
        if not np.all(np.isfinite(data)):
            raise SystemExit(f"loopgain: {path} holds a value that is not a number")
        runs.append(data)
    voltage, current = runs
    if voltage.shape != current.shape or np.any(voltage[:, 0] != current[:, 0]):
        raise SystemExit(f"loopgain: {voltage_path} and {current_path} do not share their frequencies")
    frequency = voltage[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"loopgain: frequencies in {voltage_path} do not rise")
    return (frequency, voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
            current[:, 1] + 1j * current[:, 2], current[:, 3] + 1j * current[:, 4])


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


def margins(frequency, gain, local=False):
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0 and not local:
        raise SystemExit("loopgain: the loop gain is below 0 dB at the lowest frequency")
    if local and np.max(magnitude_db) < 0:
        return 180.0, None, None, magnitude_db[0]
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
    arguments = [argument for argument in argv[1:] if argument != "--local"]
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: loopgain.py WRDATA_FILE [--local] or loopgain.py VOLTAGE_RUN CURRENT_RUN [--local]")
    local = len(arguments) < len(argv) - 1
    if len(arguments) == 1:
        frequency, *runs = read_runs(arguments[0])
    else:
        frequency, *runs = read_split_runs(*arguments)
    gain = loop_gain(*runs)
    pm, ugf, gm, dc_db = margins(frequency, gain, local)
    print(f"pm_deg = {pm:.2f}")
    if ugf is None:
        print(f"peak_gain_db = {np.max(20 * np.log10(np.abs(gain))):.2f}")
        print(f"dc_gain_db = {dc_db:.2f}")
        return 0
    print(f"ugf_hz = {ugf:.4g}")
    print(f"dc_gain_db = {dc_db:.2f}")
    if gm is not None:
        print(f"gm_db = {gm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
