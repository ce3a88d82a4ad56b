import importlib.util
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def load(name):
    path = os.path.join(ROOT, "scripts", f"{name}.py")
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


loopgain = load("loopgain")
settle = load("settle")


def analytic_loop(frequency):
    s = 2j * np.pi * frequency
    r1, c1, r2, c2 = 1e3, 159.155e-9, 1e3, 1.59155e-9
    load_impedance = 11e3
    cap_impedance = 1 / (s * c2)
    parallel = cap_impedance * load_impedance / (cap_impedance + load_impedance)
    return 100 / (1 + s * r1 * c1) * parallel / (r2 + parallel) * 10 / 11


def run_loop(tmp_path, flip_probe=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = open(os.path.join(CASES, "tian_loop.sp")).read()
    out = tmp_path / "tian.txt"
    text = text.replace("{out}", str(out))
    if flip_probe:
        text = text.replace("Vprobe a inp", "Vprobe inp a")
    deck = tmp_path / "loop.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return out


def analytic_margin():
    frequency = np.logspace(1, 8, 200001)
    gain = analytic_loop(frequency)
    index = np.argmax(np.abs(gain) < 1)
    return 180 + math.degrees(np.angle(gain[index])), frequency[index]


def test_known_loop_margin(tmp_path):
    expected_pm, expected_ugf = analytic_margin()
    measured = loopgain.read_runs(run_loop(tmp_path))
    pm, ugf, gm, dc_db = loopgain.margins(measured[0], loopgain.loop_gain(*measured[1:]))
    assert abs(pm - expected_pm) < 0.5
    assert abs(ugf / expected_ugf - 1) < 0.02
    assert abs(dc_db - 20 * math.log10(abs(analytic_loop(np.array([10.0]))[0]))) < 0.1


def test_flipped_probe_is_not_the_same_loop(tmp_path):
    measured = loopgain.read_runs(run_loop(tmp_path, flip_probe=True))
    try:
        pm, *_ = loopgain.margins(measured[0], loopgain.loop_gain(*measured[1:]))
    except SystemExit:
        return
    assert abs(pm - analytic_margin()[0]) > 5


def test_loopgain_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(SystemExit):
        loopgain.read_runs(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 5 6\nnot numbers here\n")
    with pytest.raises(SystemExit):
        loopgain.read_runs(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3 4 5\n2 3 4 5 6\n3 4 5 6 7\n")
    with pytest.raises(SystemExit):
        loopgain.read_runs(short)


def band_pass_loop(frequency, gain):
    """A local loop with no gain at DC: a zero at 0, poles at 10 kHz and 1 MHz (twice)."""
    s = 2j * np.pi * frequency
    return gain * (s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e6)) ** 2


def test_local_loop_below_0_db_reads_180_and_only_with_local():
    frequency = np.logspace(2, 9, 1401)
    weak = band_pass_loop(frequency, 0.5)
    pm, ugf, gm, dc_db = loopgain.margins(frequency, weak, local=True)
    assert pm == 180.0 and ugf is None
    with pytest.raises(SystemExit):
        loopgain.margins(frequency, weak)


def test_local_loop_margin_at_its_downward_crossing():
    frequency = np.logspace(2, 9, 14001)
    strong = band_pass_loop(frequency, 10.0)
    pm, ugf, _, _ = loopgain.margins(frequency, strong, local=True)
    magnitude = np.abs(strong)
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    expected = 180 + math.degrees(np.angle(strong[index]))
    assert abs(ugf / frequency[index] - 1) < 0.01
    assert abs(pm - expected) < 0.5
    stronger = band_pass_loop(frequency, 30.0)
    assert loopgain.margins(frequency, stronger, local=True)[0] < pm - 10


def test_local_mode_leaves_a_main_loop_alone(tmp_path):
    measured = loopgain.read_runs(run_loop(tmp_path))
    plain = loopgain.margins(measured[0], loopgain.loop_gain(*measured[1:]))
    local = loopgain.margins(measured[0], loopgain.loop_gain(*measured[1:]), local=True)
    assert plain[:2] == local[:2]


def test_local_script_on_a_weak_loop(tmp_path):
    text = open(os.path.join(CASES, "tian_loop.sp")).read().replace("E1 n1 0 0 inp 100", "E1 n1 0 0 inp 0.5")
    out = tmp_path / "tian.txt"
    deck = tmp_path / "weak.sp"
    deck.write_text(text.replace("{out}", str(out)))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    script = os.path.join(ROOT, "scripts", "loopgain.py")
    assert subprocess.run([sys.executable, script, str(out)], capture_output=True).returncode != 0
    result = subprocess.run([sys.executable, script, str(out), "--local"], capture_output=True, text=True, check=True)
    assert "pm_deg = 180.00" in result.stdout
    peak = float(result.stdout.split("peak_gain_db = ")[1].split()[0])
    expected = 20 * math.log10(np.max(np.abs(analytic_loop(np.logspace(1, 8, 20001)))) * 0.5 / 100)
    assert abs(peak - expected) < 0.1


def test_split_runs_read_as_one(tmp_path):
    text = open(os.path.join(CASES, "tian_loop.sp")).read()
    text = text.replace("wrdata {out} ac1.vx1 ac1.ix1 vx2 ix2", "wrdata {out} ac1.vx1 ac1.ix1 vx2 ix2\nwrdata {out}_i vx2 ix2\nsetplot ac1\nwrdata {out}_v vx1 ix1")
    out = tmp_path / "tian.txt"
    deck = tmp_path / "split.sp"
    deck.write_text(text.replace("{out}", str(out)))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    whole = loopgain.read_runs(out)
    split = loopgain.read_split_runs(f"{out}_v", f"{out}_i")
    for joined, apart in zip(whole, split):
        assert np.allclose(joined, apart)
    with pytest.raises(SystemExit):
        loopgain.read_split_runs(f"{out}_i", tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.loadtxt(f"{out}_i")[:-1])
    with pytest.raises(SystemExit):
        loopgain.read_split_runs(f"{out}_v", short)


def exponential_wave(tau, final=0.9, start=10e-6, end=100e-6, overshoot=0.0):
    time = np.linspace(0, end, 20001)
    value = np.where(time < start, final * time / start, final)
    after = time >= start
    value[after] = final * (1 + overshoot * np.exp(-(time[after] - start) / tau))
    return time, value


def test_settle_known_exponential():
    tau = 3e-6
    time, value = exponential_wave(tau, overshoot=0.2)
    settled, final = settle.settle_time(time, value, 0.02)
    expected = 10e-6 + tau * math.log(0.2 / 0.02)
    assert abs(settled - expected) < 0.1e-6
    assert abs(final - 0.9) < 1e-4
    assert abs(np.max(value) - 1.08) < 1e-3


def test_settle_counts_from_the_start_given():
    time, value = exponential_wave(3e-6, overshoot=0.2)
    from_zero, _ = settle.settle_time(time, value, 0.02)
    from_five, _ = settle.settle_time(time, value, 0.02, start=5e-6)
    assert abs((from_zero - from_five) - 5e-6) < 1e-9


def test_settle_undershoot_and_overshoot_are_both_seen():
    time, high = exponential_wave(2e-6, overshoot=0.3)
    _, low = exponential_wave(2e-6, overshoot=-0.3)
    assert abs(settle.settle_time(time, high, 0.02)[0] - settle.settle_time(time, low, 0.02)[0]) < 0.05e-6
    slower = exponential_wave(4e-6, overshoot=0.3)[1]
    assert settle.settle_time(time, slower, 0.02)[0] > settle.settle_time(time, high, 0.02)[0]


def test_settle_script_fails_on_bad_input(tmp_path):
    script = os.path.join(ROOT, "scripts", "settle.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.txt")], capture_output=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-6 abc\n")
    assert subprocess.run([sys.executable, script, str(garbled)], capture_output=True).returncode != 0
    time = np.linspace(0, 1e-4, 1000)
    ringing = tmp_path / "ringing.txt"
    np.savetxt(ringing, np.column_stack([time, 0.9 + 0.1 * np.sin(2 * np.pi * 1e6 * time)]))
    assert subprocess.run([sys.executable, script, str(ringing)], capture_output=True).returncode != 0
    good = tmp_path / "good.txt"
    wave_time, wave = exponential_wave(2e-6, overshoot=0.1)
    np.savetxt(good, np.column_stack([wave_time, wave]))
    result = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True, check=True)
    assert "settle_us = " in result.stdout and "vout_peak_v = 0.99" in result.stdout


ACCURACY_BAND = (0.864, 0.936)


def settle_figures(path):
    script = os.path.join(ROOT, "scripts", "settle.py")
    result = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("final", [0.9, 0.45])
def test_settle_prints_the_final_value(tmp_path, final):
    time, value = exponential_wave(2e-6, final=final, overshoot=0.1)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, value]))
    assert settle_figures(wave)["vout_final_v"] == pytest.approx(final, abs=0.5e-3)


def test_start_up_to_the_wrong_voltage_is_seen():
    figures = settle_figures(os.path.join(CASES, "startup_low_final.txt"))
    assert figures["settle_us"] < 50 and figures["vout_peak_v"] < 0.95
    assert figures["vout_final_v"] == pytest.approx(0.80, abs=1e-3)
    assert not ACCURACY_BAND[0] <= figures["vout_final_v"] <= ACCURACY_BAND[1]
