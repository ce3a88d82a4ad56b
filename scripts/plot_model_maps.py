#!/usr/bin/env python3
"""Draws doc/model_pm_map.png from the model's maps in build/model (make model-maps)."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def read(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"plot_model_maps: {error}")
    if not rows:
        raise SystemExit(f"plot_model_maps: {path} is empty")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_model_maps.py MAP_FOLDER PNG")
    folder, target = argv[1:]
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        grid = read(os.path.join(folder, f"pm_map_{corner}.csv"))
        points = read(os.path.join(folder, f"pm_points_{corner}.csv"))
        loads, cpars = np.unique(grid["iload_ma"]), np.unique(grid["cpar_pf"])
        pm = grid["pm_deg"].reshape(len(loads), len(cpars)).T
        contours = axis.contour(loads, cpars, pm, levels=np.arange(45, 95, 5), cmap="viridis", linewidths=0.8)
        axis.clabel(contours, fontsize=7, fmt="%d")
        axis.scatter(points["iload_ma"], points["cpar_pf"], s=12, color="k", zorder=3)
        for load, cpar, tian in zip(points["iload_ma"], points["cpar_pf"], points["pm_tian_deg"]):
            axis.annotate(f"{tian:.0f}", (load, cpar), textcoords="offset points", xytext=(3, 3), fontsize=6)
        axis.set_xscale("log")
        axis.set_xlabel("I_LOAD (mA)")
        axis.set_title(f"{corner}, lowest {pm.min():.1f} deg", fontsize=9)
    axes[0].set_ylabel("C_PAR (pF)")
    figure.suptitle("phase margin of the model (contours, deg) at tt, slow_cold and fast_hot; "
                    "dots: Tian points of the extracted core, their margin", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
