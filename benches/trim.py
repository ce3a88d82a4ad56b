#!/usr/bin/env python3
"""Command bench of the output trim, one mismatch sample at one corner a run.

The drawn core (signoff's netlist for the corner and sample) with the sources and neighbours of
benches/regulation.sp, BOOST_EN high. First run: VOUT at each of the 16 codes at the tester's trimming point, the
nominal 1.2 V supply and 1 mA at the corner's process and temperature, from which the steps and the range, and the
code that the tester's computation (scripts/trim_code.py) picks from VOUT at code 0. The trimming point sits in the
middle of the supply range, so that the line regulation that is left after the trim falls on both sides of it.
Second run, the same netlist and seed and so the same sample: that code over 1.14 to 1.32 V and
0.1 to 5 mA, with code 0 at the trimming point again, which must read as in the first run.
Prints name = value lines; exits non-zero when a run fails or its output cannot be read.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_code  # noqa: E402

TRIM_SUPPLY = 1.2
TRIM_LOAD = 1e-3
LINE_V = [1.14, 1.2, 1.32]
LOADS = [0.1e-3, 0.5e-3, 1e-3, 2e-3, 5e-3]
SAME_SAMPLE_V = 1e-6

# From a cold start the operating point often needs ngspice's last resort, source stepping, after both gmin
# steppings give up; those two warnings are steps on the way. Source stepping that fails ends the analysis.
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|doanalyses|timestep too small|no such vector|"
                     r"source stepping failed|can't find|cannot find|unknown subckt|unable to find", re.IGNORECASE)
RESULT = re.compile(r"^trim_point\s+(\d+)\s+(\S+)\s*$")


class BenchError(Exception):
    pass


def deck(header, netlist, supply, selects):
    """The core at its select levels; the control block runs `selects` (code, supply, load) points."""
    ports = " ".join(f"tsel{i}" for i in range(16))
    lines = [f"gulvo trim bench, {len(selects)} points",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT}/benches/common.inc"',
             f"XSOURCES vin vref ibn bench_core_sources level={supply}",
             "XCORE vin 0 vref ibn fb fb vout tlo thi vin",
             f"+ {ports} gulvo_core",
             "XNEXT vin vref vout thi tlo ibn bench_core_next",
             # the island as in bench_island (benches/common.inc), resistive towards 0 V so that no operating
             # point balances with VOUT below ground; its current set by a source that the control block alters
             f"Vload load_set 0 {TRIM_LOAD}",
             "Bisland vout 0 I = v(load_set) * tanh(v(vout) / 0.05)",
             "Cpar vout 0 100p"]
    lines += [f"Vsel{i} tsel{i} 0 0" for i in range(16)]
    lines += [".control"]
    for point, (code, level, load) in enumerate(selects):
        index = code + 8
        lines += [f"alter vsel{index} dc = {level}",
                  f"alter v.xsources.vsupply dc = {level}",
                  f"alter vload dc = {load}",
                  "op",
                  "let out = v(vout)",
                  f'echo "trim_point {point} $&out"',
                  "destroy",
                  f"alter vsel{index} dc = 0"]
    # quit here: a batch run would otherwise go on to an operating point of its own, with every select low
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past 900 s")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): {'; '.join(bad[:3])}")
    return output


def points(output, expected):
    """VOUT of each asked (code, supply, load) point, in the order asked; every point exactly once."""
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        index = int(match.group(1))
        if index in found or index >= len(expected):
            raise BenchError(f"point {index} printed twice or never asked")
        found[index] = float(match.group(2))
    if len(found) != len(expected):
        raise BenchError(f"{len(expected) - len(found)} of {len(expected)} points missing")
    for index, value in found.items():
        if not 0.3 < value < 1.4:
            raise BenchError(f"VOUT {value} V at {expected[index]} is not a regulated output")
    return [found[index] for index in range(len(expected))]


def worst_error(values, target=trim_code.TARGET_V):
    """The deviation from the target with the largest magnitude, with its sign."""
    if not values:
        raise BenchError("no trimmed values")
    return max((value - target for value in values), key=abs)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"signoff's environment is incomplete: {error}")

    # every code at the trimming point
    sweep = [(code, TRIM_SUPPLY, TRIM_LOAD) for code in trim_code.CODES]
    values = points(run(folder, "codes", deck(header, netlist, TRIM_SUPPLY, sweep)), sweep)
    vout = {code: value for (code, _, _), value in zip(sweep, values)}
    code = trim_code.pick(vout[0])

    # the picked code over line and load, and code 0 at the trimming point again
    check = [(0, TRIM_SUPPLY, TRIM_LOAD)] + [(code, level, load) for level in LINE_V for load in LOADS]
    again, *trimmed = points(run(folder, "trimmed", deck(header, netlist, TRIM_SUPPLY, check)), check)
    if abs(again - vout[0]) > SAME_SAMPLE_V:
        raise BenchError(f"code 0 reads {again} V in the second run against {vout[0]} V: not the same sample")

    print(f"untrimmed_vout_v = {vout[0]:.6f}")
    print(f"trim_code = {code}")
    for low in list(trim_code.CODES)[:-1]:
        print(f"step_mv = {1e3 * (vout[low + 1] - vout[low]):.4f}")
    print(f"range_up_mv = {1e3 * (vout[7] - vout[0]):.4f}")
    print(f"range_down_mv = {1e3 * (vout[0] - vout[-8]):.4f}")
    print(f"trimmed_at_trim_v = {vout[code]:.6f}")
    for value in trimmed:
        print(f"trimmed_vout_v = {value:.6f}")
    print(f"trimmed_error_mv = {1e3 * (worst_error(trimmed)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
