#!/usr/bin/env python3
"""Phase margin and crossover of the model over I_LOAD and C_PAR, from the parameters of one model bench run."""
import csv
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gulvo  # noqa: E402
from bench import SUPPLY_RESISTANCE  # noqa: E402

LOADS_MA = np.geomspace(0.05, 5, 31)
CPARS_PF = np.linspace(10, 150, 15)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: maps.py RUN_FOLDER CORNER OUT_FOLDER")
    run, corner, out = argv[1:]
    try:
        with open(os.path.join(run, "parameters.json")) as handle:
            parameters = json.load(handle)
        with open(os.path.join(run, "pm_points.csv")) as handle:
            points = list(csv.DictReader(handle))
    except (OSError, ValueError) as error:
        raise SystemExit(f"maps: cannot read the model bench's run in {run}: {error}")
    if len(points) == 0:
        raise SystemExit(f"maps: no checked points in {run}")
    core = gulvo.core_from_parameters(parameters)
    supply = parameters["supply"]
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"pm_map_{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["iload_ma", "cpar_pf", "pm_deg", "ugf_hz"])
        for load in LOADS_MA:
            v_in = supply - SUPPLY_RESISTANCE * load * 1e-3
            for cpar in CPARS_PF:
                pm, ugf = gulvo.margins(core, load * 1e-3, cpar * 1e-12, v_in)
                writer.writerow([f"{load:.5g}", f"{cpar:.5g}", f"{pm:.3f}", f"{ugf:.5g}"])
    with open(os.path.join(out, f"pm_points_{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["iload_ma", "cpar_pf", "pm_model_deg", "pm_tian_deg"])
        for point in points:
            writer.writerow([point["iload_ma"], point["cpar_pf"], f"{float(point['pm_model_deg']):.3f}",
                             f"{float(point['pm_tian_deg']):.3f}"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except gulvo.ModelError as error:
        raise SystemExit(f"maps: {error}")
