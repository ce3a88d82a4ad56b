#!/usr/bin/env python3
"""Ring-down after load steps: the time from each edge until VOUT is back inside a band and stays there.

Each wave file is a wrdata file (time, value). For every edge time the window runs to the next edge,
or to the end of the run after the last one; the ring-down is the last time the value stands outside
the band in that window, less the edge time (0 if it never leaves). A window that ends outside the
band has not rung down: by default that stops the script. With --min-window T, such a window prints its own
length instead, a lower bound of the ring-down, provided that it is at least T long (give T no shorter than the
bound that the figure is judged against, so that the lower bound fails it); a shorter window still stops the
script. Prints ringdown_us once for each file and edge.
"""
import argparse
import sys

import numpy as np


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"ringdown: cannot read {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise SystemExit(f"ringdown: {path} has {data.shape[1]} columns and {data.shape[0]} rows, need 2 and 10 or more")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"ringdown: {path} holds a value that is not a number")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise SystemExit(f"ringdown: time in {path} runs backwards")
    return time, value


def window_ends(time, edges):
    """End of each edge's window: the next edge, or the end of the run after the last one."""
    return [edges[index + 1] if index + 1 < len(edges) else float(time[-1]) for index in range(len(edges))]


def ringdown_times(time, value, edges, low, high):
    """Ring-down time after each edge, in seconds; None for an edge whose window ends outside the band."""
    if list(edges) != sorted(edges):
        raise ValueError("edges must rise")
    if edges[0] < time[0] or edges[-1] >= time[-1]:
        raise ValueError("an edge lies outside the run")
    results = []
    for index, (edge, end) in enumerate(zip(edges, window_ends(time, edges))):
        last_window = index + 1 == len(edges)
        window = (time >= edge) & ((time <= end) if last_window else (time < end))
        inside_indices = np.nonzero(window)[0]
        outside = (value < low) | (value > high)
        outside_indices = inside_indices[outside[inside_indices]]
        if len(outside_indices) == 0:
            results.append(0.0)
        elif outside_indices[-1] == inside_indices[-1]:
            results.append(None)
        else:
            results.append(float(time[outside_indices[-1] + 1] - edge))
    return results


def parse_time(text):
    units = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip()
    try:
        if text and text[-1] in units:
            return float(text[:-1]) * units[text[-1]]
        return float(text)
    except ValueError:
        raise SystemExit(f"ringdown: cannot read the time {text!r}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", nargs="+")
    parser.add_argument("--edges", required=True, help="edge start times, comma separated (20u,40u)")
    parser.add_argument("--low", type=float, default=0.882, help="band bottom, V")
    parser.add_argument("--high", type=float, default=0.918, help="band top, V")
    parser.add_argument("--name", default="ringdown_us")
    parser.add_argument("--min-window", help="print an unsettled window's length as a lower bound if it is at least this long (5u)")
    args = parser.parse_args(argv[1:])
    edges = [parse_time(text) for text in args.edges.split(",")]
    if not args.low < args.high:
        raise SystemExit("ringdown: the band's bottom must lie below its top")
    min_window = None if args.min_window is None else parse_time(args.min_window)
    if min_window is not None and min_window <= 0:
        raise SystemExit("ringdown: the shortest window must be longer than 0")
    for path in args.waves:
        time, value = read_wave(path)
        try:
            results = ringdown_times(time, value, edges, args.low, args.high)
        except ValueError as error:
            raise SystemExit(f"ringdown: {path}: {error}")
        for edge, end, result in zip(edges, window_ends(time, edges), results):
            if result is None:
                if min_window is None or end - edge < min_window:
                    raise SystemExit(f"ringdown: {path}: still outside {args.low} to {args.high} V at the end of the window after {edge * 1e6:g} us")
                print(f"ringdown: {path}: still outside {args.low} to {args.high} V at the end of the window after "
                      f"{edge * 1e6:g} us; its length is printed, a lower bound", file=sys.stderr)
                result = end - edge
            print(f"{args.name} = {result * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
