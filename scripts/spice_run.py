"""One ngspice batch run of a deck for the command benches (model/bench.py, benches/trim.py).

The deck and its log go into the run's folder; the run fails on a non-zero exit or on any line that says an
analysis failed or gave up.
"""
import os
import re
import subprocess


class SpiceError(Exception):
    pass


# a singular matrix on the way through gmin stepping is not a failure; a step that gives up is
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|doanalyses|timestep too small|no such vector|"
                     r"gmin stepping failed|source stepping failed|can't find|cannot find|unknown subckt|"
                     r"unable to find|non-existent node", re.IGNORECASE)


# From a cold start an operating point of the drawn core often needs ngspice's last resort, source stepping, after
# both gmin steppings give up; a bench that judges each point's value for itself may take those two warnings as
# steps on the way. Source stepping that fails ends the analysis, and is caught.
FAILURE_AFTER_GMIN = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|doanalyses|timestep too small|"
                                r"no such vector|source stepping failed|can't find|cannot find|unknown subckt|"
                                r"unable to find|non-existent node", re.IGNORECASE)


def run_deck(folder, name, text, timeout=600, failure=FAILURE):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s")
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines() if failure.search(line)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed (exit {result.returncode}): {'; '.join(bad[:3])}; see {log}")
    return output
