#!/usr/bin/env python3
"""Draws the datasheet's curves from typical-corner runs of the benches.

Runs `signoff sim` for the start-up, load-step and stability benches at tt and
writes doc/startup.png, doc/load_step.png and doc/loop_gain.png.
"""
import glob
import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402

CONFIG = "signoff/gulvo.toml"


def run(bench, *at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt"]
    for item in at:
        command += ["--at", item]
    subprocess.run(command, check=True, capture_output=True)


def run_folder(bench, pattern):
    folders = glob.glob(f"build/signoff/gulvo.sim.{bench}/spec/{bench}/{pattern}")
    if len(folders) != 1:
        raise SystemExit(f"plot_datasheet: expected one run folder for {bench} {pattern}, found {len(folders)}")
    return folders[0]


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return fig, axis


def startup():
    run("startup", "iload=0.1m,5m", "cpar=100p")
    fig, axis = figure("Start-up, 10 us ramp of VIN, VREF and IBIAS (core extracted, tt, 100 pF)", "time (us)", "VOUT (V)")
    for load in ("0.1m", "5m"):
        data = np.loadtxt(os.path.join(run_folder("startup", f"tt*iload_{load}*"), "wave.txt"))
        axis.plot(data[:, 0] * 1e6, data[:, 1], label=f"{load}A")
    axis.axhspan(0.882, 0.918, color="green", alpha=0.1, label="2 % of 0.9 V")
    axis.set_xlim(0, 40)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/startup.png")


def load_step():
    run("load_step")
    data = np.loadtxt(os.path.join(run_folder("load_step", "tt"), "wave.txt"))
    fig, axis = figure("Load step 0.5 to 5 mA and back, 1 us edges, 100 pF (core extracted, tt)", "time (us)", "VOUT (V)")
    axis.plot(data[:, 0] * 1e6, data[:, 1])
    axis.set_xlim(10, 60)
    fig.tight_layout()
    fig.savefig("doc/load_step.png")


def loop_gain():
    run("stability", "iload=0.1m,5m", "cpar=100p")
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    magnitude.set_title("Loop gain by Tian probe, core alone, 100 pF (core extracted, tt)", fontsize=10)
    for load in ("0.1m", "5m"):
        frequency, *runs = loopgain.read_runs(os.path.join(run_folder("stability", f"tt*iload_{load}*"), "tian.txt"))
        gain = loopgain.loop_gain(*runs)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{load}A")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=f"{load}A")
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    magnitude.set_ylim(-40, 70)
    phase.set_ylim(-200, 20)
    fig.tight_layout()
    fig.savefig("doc/loop_gain.png")


def main():
    startup()
    load_step()
    loop_gain()
    return 0


if __name__ == "__main__":
    sys.exit(main())
