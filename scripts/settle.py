#!/usr/bin/env python3
"""Settling time, peak and final value of a waveform written by wrdata (time, value).

The final value is the mean over the last 5 % of the run; settle_us is the last time the
value stands outside final +- band, counted from the start time given. Prints settle_us,
vout_peak_v and vout_final_v (or the names given).
"""
import argparse
import sys

import numpy as np


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"settle: cannot read {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise SystemExit(f"settle: {path} has {data.shape[1]} columns and {data.shape[0]} rows, need 2 and 10 or more")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"settle: {path} holds a value that is not a number")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise SystemExit(f"settle: time in {path} runs backwards")
    return time, value


def settle_time(time, value, band, start=0.0, tail=0.05):
    """Last time outside the band around the final value, less start; None if the final window leaves the band."""
    span = time[-1] - time[0]
    final_window = time >= time[-1] - tail * span
    final = float(np.mean(value[final_window]))
    outside = np.abs(value - final) > band * abs(final)
    if np.any(outside[final_window]):
        return None, final
    if not np.any(outside):
        return max(time[0] - start, 0.0), final
    last = np.nonzero(outside)[0][-1]
    return time[last + 1] - start, final


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--band", type=float, default=0.02, help="share of the final value")
    parser.add_argument("--start", type=float, default=0.0, help="time the settling is counted from, s")
    parser.add_argument("--settle-name", default="settle_us")
    parser.add_argument("--peak-name", default="vout_peak_v")
    parser.add_argument("--final-name", default="vout_final_v")
    args = parser.parse_args(argv[1:])
    time, value = read_wave(args.wave)
    settled, final = settle_time(time, value, args.band, args.start)
    if settled is None:
        raise SystemExit(f"settle: the waveform leaves the band in its last part (final {final:.4f})")
    print(f"{args.settle_name} = {settled * 1e6:.3f}")
    print(f"{args.peak_name} = {np.max(value):.5f}")
    print(f"{args.final_name} = {final:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
