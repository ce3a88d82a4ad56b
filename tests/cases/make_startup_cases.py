#!/usr/bin/env python3
"""Writes the start-up waveform cases of the settle measurement beside this script.

startup_low_final.txt follows a 10 us supply ramp and settles cleanly, but at 0.80 V.
"""
import math
import os

STEP = 200e-9
END = 100e-6
RAMP_START = 10e-9
RAMP = 10e-6
TAU = 1e-6


def start_up(final, lag=0.03):
    """VOUT that follows the supply ramp to (1 - lag) of its final value, then closes the gap with TAU."""
    knee = final * (1 - lag)
    knee_time = RAMP_START + RAMP * (1 - lag)
    points = []
    for index in range(int(round(END / STEP)) + 1):
        time = index * STEP
        if time < RAMP_START:
            value = 0.0
        elif time < knee_time:
            value = final * (time - RAMP_START) / RAMP
        else:
            value = final - (final - knee) * math.exp(-(time - knee_time) / TAU)
        points.append((time, value))
    return points


def write(path, points):
    with open(path, "w") as handle:
        handle.write(f"# written by {os.path.basename(__file__)}\n")
        for time, value in points:
            handle.write(f" {time:.6e}  {value:.6e}\n")


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    write(os.path.join(folder, "startup_low_final.txt"), start_up(0.80))


if __name__ == "__main__":
    main()
