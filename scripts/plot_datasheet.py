#!/usr/bin/env python3
"""Draws the datasheet's curves from runs of the benches.

Runs `signoff sim` for the regulation bench at tt, slow_cold and fast_hot, and for the start-up,
load-step, stability and self-test benches at tt, and writes doc/regulation.png, doc/startup.png,
doc/load_step.png, doc/loop_gain.png and doc/selftest.png, or those named on the command line. The drawn
core is simulated from its extracted layout; the other blocks are schematics.
"""
import glob
import os
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402

CONFIG = "signoff/gulvo.toml"


CORES = "4"


def run(bench, *at, corners="tt"):
    """Runs a bench into an emptied folder. signoff sim exits 1 when a row is missed, which the curve still
    shows (the 0.1 to 5 mA undershoot); any other exit stops the script, and a run that wrote no waveform
    stops it in load()."""
    shutil.rmtree(f"build/signoff/gulvo.sim.{bench}", ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0", "-j", CORES]
    for item in at:
        command += ["--at", item]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise SystemExit(f"plot_datasheet: {' '.join(command)} exited with {result.returncode}:\n{result.stderr[-2000:]}")


def load(folder, name, skip=0):
    path = os.path.join(folder, name)
    data = np.loadtxt(path, skiprows=skip, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"plot_datasheet: {path} holds no waveform")
    return data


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
    for current in ("0.1m", "5m"):
        data = load(run_folder("startup", f"tt*iload_{current}*"), "wave.txt")
        axis.plot(data[:, 0] * 1e6, data[:, 1], label=f"{current}A")
    axis.axhspan(0.882, 0.918, color="green", alpha=0.1, label="2 % of 0.9 V")
    axis.set_xlim(0, 40)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/startup.png")


def regulation():
    run("regulation", corners="tt,slow_cold,fast_hot")
    fig, axis = figure("VOUT against load, core alone (core extracted; each corner at its own VIN)", "I_LOAD (mA)", "VOUT (V)")
    for corner, vin in (("tt", "1.2"), ("slow_cold", "1.14"), ("fast_hot", "1.32")):
        data = load(run_folder("regulation", f"{corner}_vdd_{vin}"), "regulation.txt")
        axis.plot(data[:, 0] * 1e3, data[:, 1], label=f"{corner}, {vin} V")
    axis.set_ylim(0.890, 0.905)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/regulation.png")


def load_step():
    run("load_step")
    folder = run_folder("load_step", "tt")
    folder_off = run_folder("load_step", "tt_boost_0")
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100, sharey=True)
    fig.suptitle("Load steps to 5 mA and back, 1 us edges, BOOST_EN high and low (core extracted, tt)", fontsize=10)
    for axis, capacitance in zip(axes, ("20p", "100p")):
        boost_on = load(folder, f"wave_light_{capacitance}")
        boost_off = load(folder_off, f"wave_light_{capacitance}")
        axis.plot(boost_off[:, 0] * 1e6, boost_off[:, 1], color="grey", label="BOOST_EN low")
        axis.plot(boost_on[:, 0] * 1e6, boost_on[:, 1], label="BOOST_EN high")
        axis.axhspan(0.882, 0.918, color="green", alpha=0.1, label="0.9 V +-2 %")
        axis.set_title(f"from 0.1 mA, {capacitance[:-1]} pF", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_xlim(1, 19)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig("doc/load_step.png")


def loop_gain():
    run("stability", "iload=0.1m,5m", "cpar=100p")
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    magnitude.set_title("Tian loop gain, core alone, 100 pF, BOOST_EN high (extracted core, tt)", fontsize=10)
    for load in ("0.1m", "5m"):
        frequency, *runs = loopgain.read_runs(os.path.join(run_folder("stability", f"tt_cpar_100p_iload_{load}"), "tian.txt"))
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


def selftest():
    run("selftest")
    data = load(run_folder("selftest", "tt"), "selftest_wave.txt", skip=1)
    time = data[:, 0] * 1e6
    vout, sink, flag_hi, flag_lo, tdo, win_en = (data[:, k] for k in range(1, 7))
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.4), dpi=100, sharex=True)
    top.set_title("Self-test at 0.1 mA island load, tester at 1 MHz (core extracted, tt)", fontsize=10)
    top.plot(time, vout)
    top.axhspan(0.864, 0.936, color="green", alpha=0.1, label="accuracy band")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(0.85, 0.95)
    top.set_xlim(25, 135)
    top.legend(fontsize=8, loc="lower left")
    middle.plot(time, np.abs(sink) * 1e3)
    middle.set_ylabel("SGND (mA)")
    bottom.plot(time, win_en, label="WIN_EN")
    bottom.plot(time, flag_hi + 1.5, label="FLAG_HI + 1.5 V")
    bottom.plot(time, flag_lo + 3.0, label="FLAG_LO + 3 V")
    bottom.plot(time, tdo + 4.5, label="TDO + 4.5 V")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper left", ncol=2)
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig("doc/selftest.png")


CURVES = {"regulation": regulation, "startup": startup, "load_step": load_step, "loop_gain": loop_gain,
          "selftest": selftest}


def main(argv):
    names = argv[1:] or list(CURVES)
    unknown = [name for name in names if name not in CURVES]
    if unknown:
        raise SystemExit(f"plot_datasheet: no curve named {', '.join(unknown)}; curves: {', '.join(CURVES)}")
    for name in names:
        CURVES[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
