#!/usr/bin/env python3
"""Command bench of the output trim, one mismatch sample at one corner a run.

The drawn core (signoff's netlist for the corner and sample) with the sources and neighbours of
benches/regulation.sp, BOOST_EN high. The selects come from the supply through a code source, as the decoder drives
them: TSEL[c + 8] high for code c, so that a DC sweep of the code steps through the taps, each point starting from
the one before.
First run: VOUT at each of the 16 codes at the tester's trimming point, the nominal 1.2 V supply and 1 mA at the
corner's process and temperature, from which the steps and the range, and the code that the tester's computation
(scripts/trim_code.py) picks from VOUT at code 0. The trimming point sits in the middle of the supply range, so that
the line regulation that is left after the trim falls on both sides of it.
Second run, the same netlist and seed and so the same sample: the first run's code sweep again, which must read the
same, then the picked code over 0.1 to 5 mA in 0.1 mA steps at 1.14, 1.20, 1.26 and 1.32 V.
An analysis's first operating point may reach source stepping after both gmin steppings give up, which is taken as
a step on the way; source stepping that fails, or ngspice's fall-back to a transient, fails the run.
Prints name = value lines; exits non-zero when a run fails or its output cannot be read.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spice_run  # noqa: E402
import trim_code  # noqa: E402

TRIM_SUPPLY = 1.2
TRIM_LOAD = 1e-3
LOADS = (1e-4, 5e-3, 1e-4)
SUPPLIES = (1.14, 1.32, 0.06)
# the second run repeats the first run's code sweep: on the same sample it reads the same to rounding
SAME_SAMPLE_V = 1e-9

BenchError = spice_run.SpiceError


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def deck(header, netlist, control):
    """The core with its sources, neighbours and island; `control` is the control block's body."""
    selects = [f"Bsel{i} tsel{i} 0 V = v(vin) * u(0.5 - abs(v(code) - {i - 8}))" for i in range(16)]
    lines = ["gulvo trim bench",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT}/benches/common.inc"',
             # the sources of bench_core_sources (benches/common.inc), here at the top so that a sweep reaches them
             f"Vsupply vin_src 0 {TRIM_SUPPLY}",
             "Rsupply vin_src vin 0.2",
             "Vreference vref_src 0 0.45",
             "Rreference vref_src vref 10k",
             "Ibias ibn 0 1u",
             "Rbias ibn 0 100meg",
             "XCORE vin 0 vref ibn fb fb vout tlo thi vin",
             "+ " + " ".join(f"tsel{i}" for i in range(16)) + " gulvo_core",
             "XNEXT vin vref vout thi tlo ibn bench_core_next",
             # the island as bench_island, resistive towards 0 V so that no operating point balances with VOUT below
             # ground; its current is the voltage of a source that a sweep can step
             f"Vload load_set 0 {TRIM_LOAD}",
             "Bisland vout 0 I = v(load_set) * tanh(v(vout) / 0.05)",
             "Cpar vout 0 100p",
             "Vcode code 0 0"] + selects
    lines += [".control", "set wr_singlescale", "set wr_vecnames"] + control
    # quit here: a batch run would otherwise go on to an operating point of its own
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# steps of 4 mV read to a few microvolts: the code sweep runs with the solver's tolerance a hundred times tighter
# than the header's, the load and line sweep with the header's
TIGHT = "option reltol=1e-6 vntol=1e-8"
USUAL = "option reltol=1e-4 vntol=1e-6"


def codes_control():
    return [TIGHT, "dc vcode -8 7 1", "wrdata codes.txt v(vout)"]


def trimmed_control(code):
    return [TIGHT, "dc vcode -8 7 1", "wrdata again.txt v(vout)", "destroy", USUAL,
            f"alter vcode dc = {code}",
            f"dc vload {LOADS[0]:g} {LOADS[1]:g} {LOADS[2]:g} vsupply {SUPPLIES[0]:g} {SUPPLIES[1]:g} {SUPPLIES[2]:g}",
            "wrdata trimmed.txt v(vout)"]


def read_vout(path, count):
    """The VOUT column of a wrdata file with its header line: exactly `count` regulated values."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(header) != 2 or data.shape != (count, 2):
        raise BenchError(f"{path}: {data.shape} values under {header}, expected {count} rows of 2 columns")
    values = data[:, 1]
    if not np.all(np.isfinite(values)) or np.any(values < 0.3) or np.any(values > 1.4):
        raise BenchError(f"{path}: VOUT outside a regulated output ({values.min():.4f} to {values.max():.4f} V)")
    return [float(value) for value in values]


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

    spice_run.run_deck(folder, "codes", deck(header, netlist, codes_control()), failure=spice_run.FAILURE_AFTER_GMIN)
    vout = dict(zip(trim_code.CODES, read_vout(os.path.join(folder, "codes.txt"), len(trim_code.CODES))))
    code = trim_code.pick(vout[0])

    spice_run.run_deck(folder, "trimmed", deck(header, netlist, trimmed_control(code)),
                       failure=spice_run.FAILURE_AFTER_GMIN)
    again = read_vout(os.path.join(folder, "again.txt"), len(trim_code.CODES))
    if max(abs(a - b) for a, b in zip(again, vout.values())) > SAME_SAMPLE_V:
        raise BenchError("the second run's code sweep reads other values than the first's: not the same sample")
    trimmed = read_vout(os.path.join(folder, "trimmed.txt"), sweep_points(*LOADS) * sweep_points(*SUPPLIES))

    print(f"untrimmed_vout_v = {vout[0]:.6f}")
    print(f"trim_code = {code}")
    for low in list(trim_code.CODES)[:-1]:
        print(f"step_mv = {1e3 * (vout[low + 1] - vout[low]):.4f}")
    print(f"range_up_mv = {1e3 * (vout[7] - vout[0]):.4f}")
    print(f"range_down_mv = {1e3 * (vout[0] - vout[-8]):.4f}")
    print(f"trimmed_at_trim_v = {vout[code]:.6f}")
    print(f"trimmed_vout_v = {min(trimmed):.6f}")
    print(f"trimmed_vout_v = {max(trimmed):.6f}")
    print(f"trimmed_error_mv = {1e3 * worst_error(trimmed):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
