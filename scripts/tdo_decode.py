#!/usr/bin/env python3
import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

# Frame on TDO, most significant bit first: start bit 1, PASS, failing step in 3 bits
# (0 none, 1 detector check, 2 to 4 the sink codes). TDO changes on the rising edge of
# TCK, so it is sampled on the falling edge, half a period away from every change.
FRAME_BITS = 5
LAST_STEP = 4
SAMPLE_EDGE = "falling"

LOGIC_LOW = 0.3
LOGIC_HIGH = 0.7


class FrameError(Exception):
    pass


@dataclass
class Frame:
    passed: bool
    fail_step: int
    start_time: float


def read_waveform(path):
    """Columns of a wrdata file by name: time, tck, tdo and, where written, mux_sel and done."""
    if not os.path.isfile(path):
        raise FrameError(f"no waveform file {path}")

    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise FrameError(f"{path} is empty")

    names = ["time", "tck", "tdo", "mux_sel", "done"]
    if not _is_number(lines[0][0]):
        names = [_bare_name(word) for word in lines[0]]
        lines = lines[1:]

    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise FrameError(f"{path} holds a line that is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 3:
        raise FrameError(f"{path} has no time, tck and tdo columns")

    columns = dict(zip(names, table.T))
    for name in ("time", "tck", "tdo"):
        if name not in columns:
            raise FrameError(f"{path} has no {name} column")
    if np.any(np.diff(columns["time"]) < 0):
        raise FrameError(f"{path} has time running backwards")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _bare_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word.rsplit(".", 1)[-1]


def edge_times(time, signal, threshold, edge):
    """Times at which signal crosses threshold in the given direction, interpolated."""
    above = signal > threshold
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = signal[index] - threshold
    after = signal[index + 1] - threshold
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def decode(columns, edge=SAMPLE_EDGE):
    time = columns["time"]
    clock = columns["tck"]
    data = columns["tdo"]

    high = np.max(clock)
    if high <= 0:
        raise FrameError("TCK never rises")
    threshold = high / 2

    start_search = time[0]
    if "mux_sel" in columns:
        rises = edge_times(time, columns["mux_sel"], threshold, "rising")
        if rises.size == 0:
            raise FrameError("no start bit: MUX_SEL never rises")
        start_search = rises[0]

    instants = edge_times(time, clock, threshold, edge)
    instants = instants[instants > start_search]
    levels = np.interp(instants, time, data) / high

    bits = []
    for instant, level in zip(instants, levels):
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise FrameError(f"garbled frame: TDO at {level * high:.3f} V at {instant * 1e6:.3f} us")
        bits.append(int(level >= LOGIC_HIGH))

    if 1 not in bits:
        raise FrameError("no start bit on TDO")
    first = bits.index(1)
    frame = bits[first:first + FRAME_BITS]
    if len(frame) < FRAME_BITS:
        raise FrameError(f"short frame: {len(frame)} of {FRAME_BITS} bits")

    # TDO falls with DONE once the frame is out
    trailing = bits[first + FRAME_BITS:first + FRAME_BITS + 1]
    if trailing and trailing[0] != 0:
        raise FrameError("garbled frame: TDO still high after the last bit")

    passed = frame[1] == 1
    fail_step = 0
    for bit in frame[2:]:
        fail_step = (fail_step << 1) | bit
    if passed != (fail_step == 0) or fail_step > LAST_STEP:
        raise FrameError(f"garbled frame: bits {''.join(map(str, frame))}")

    return Frame(passed, fail_step, instants[first])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode the self-test frame from TDO.")
    parser.add_argument("waveform", nargs="?",
                        help="wrdata file (default: seq_tdo.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    path = arguments.waveform
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("tdo_decode: no waveform named and SIGNOFF_DIR not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "seq_tdo.txt")

    try:
        frame = decode(read_waveform(path))
    except FrameError as error:
        print(f"tdo_decode: {error}", file=sys.stderr)
        return 1

    print(f"pass = {int(frame.passed)}")
    print(f"fail_step = {frame.fail_step}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
