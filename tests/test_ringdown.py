import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ringdown.py")
specification = importlib.util.spec_from_file_location("ringdown", SCRIPT)
ringdown = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ringdown)


def ringing_step(edge, amplitude, decay, frequency, time):
    """0.9 V with a damped ring starting at the edge."""
    value = np.full_like(time, 0.9)
    after = time >= edge
    elapsed = time[after] - edge
    value[after] += amplitude * np.exp(-elapsed / decay) * np.cos(2 * np.pi * frequency * elapsed)
    return value


def test_known_ring_down():
    time = np.arange(0, 40e-6, 5e-9)
    value = ringing_step(10e-6, 0.1, 1e-6, 2e6, time)
    # envelope 0.1 exp(-t/1us) falls to 18 mV at ln(0.1/0.018) us = 1.715 us; the last peak outside is before that
    result = ringdown.ringdown_times(time, value, [10e-6], 0.882, 0.918)[0]
    assert 1.2e-6 < result < 1.75e-6


def test_slower_ring_takes_longer_and_a_factor_two_shows():
    time = np.arange(0, 40e-6, 5e-9)
    fast = ringdown.ringdown_times(time, ringing_step(10e-6, 0.1, 1e-6, 2e6, time), [10e-6], 0.882, 0.918)[0]
    slow = ringdown.ringdown_times(time, ringing_step(10e-6, 0.1, 2e-6, 2e6, time), [10e-6], 0.882, 0.918)[0]
    assert 1.7 < slow / fast < 2.3


def test_each_edge_has_its_own_window():
    time = np.arange(0, 40e-6, 5e-9)
    value = ringing_step(10e-6, 0.1, 0.5e-6, 2e6, time) + ringing_step(25e-6, -0.1, 2e-6, 2e6, time) - 0.9
    first, second = ringdown.ringdown_times(time, value, [10e-6, 25e-6], 0.882, 0.918)
    assert first < 1e-6
    assert 2.5e-6 < second < 4e-6
    swapped_value = ringing_step(10e-6, 0.1, 2e-6, 2e6, time) + ringing_step(25e-6, -0.1, 0.5e-6, 2e6, time) - 0.9
    first, second = ringdown.ringdown_times(time, swapped_value, [10e-6, 25e-6], 0.882, 0.918)
    assert 2.5e-6 < first < 4e-6
    assert second < 1e-6


def test_a_quiet_step_reads_zero():
    time = np.arange(0, 20e-6, 5e-9)
    assert ringdown.ringdown_times(time, np.full_like(time, 0.905), [5e-6], 0.882, 0.918) == [0.0]


def test_a_step_that_ends_outside_the_band_fails(tmp_path):
    time = np.arange(0, 20e-6, 5e-9)
    value = np.where(time > 5e-6, 0.95, 0.9)
    assert ringdown.ringdown_times(time, value, [5e-6], 0.882, 0.918) == [None]
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, value]))
    result = subprocess.run([sys.executable, SCRIPT, str(wave), "--edges", "5u"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ringdown_us" not in result.stdout


def test_missing_and_garbled_input_fail(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt"), "--edges", "5u"], capture_output=True, text=True)
    assert result.returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.9\n1e-6 x\n")
    result = subprocess.run([sys.executable, SCRIPT, str(garbled), "--edges", "5u"], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([sys.executable, SCRIPT, str(garbled), "--edges", "five"], capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_one_figure_per_file_and_edge(tmp_path):
    time = np.arange(0, 40e-6, 5e-9)
    paths = []
    for name, decay in (("a.txt", 0.5e-6), ("b.txt", 1e-6)):
        path = tmp_path / name
        np.savetxt(path, np.column_stack([time, ringing_step(10e-6, 0.1, decay, 2e6, time)]))
        paths.append(str(path))
    result = subprocess.run([sys.executable, SCRIPT, *paths, "--edges", "10u,30u"], capture_output=True, text=True, check=True)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("ringdown_us")]
    assert len(values) == 4
    assert values[1] == 0.0 and values[3] == 0.0
    assert values[0] < values[2]


def unsettled_wave(tmp_path):
    """0.9 V until 5 us, then 0.95 V to the run's end at 20 us: never back in the band."""
    time = np.linspace(0, 20e-6, 4001)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, np.where(time > 5e-6, 0.95, 0.9)]))
    return wave


def test_an_unsettled_window_prints_its_length_as_a_lower_bound(tmp_path):
    wave = unsettled_wave(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, str(wave), "--edges", "5u", "--min-window", "5u"],
                            capture_output=True, text=True, check=True)
    # the window runs from the edge at 5 us to the run's last point, 20 us
    assert result.stdout.strip() == "ringdown_us = 15.000"
    assert "lower bound" in result.stderr


def test_an_unsettled_window_shorter_than_the_least_fails(tmp_path):
    wave = unsettled_wave(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, str(wave), "--edges", "5u", "--min-window", "16u"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ringdown_us" not in result.stdout


def test_lower_bounds_follow_their_own_windows_in_both_orders(tmp_path):
    time = np.linspace(0, 40e-6, 8001)
    # out of the band from the first edge until the second, then settled: window 1 is 6 us long, window 2 reads 0
    first_unsettled = np.where((time > 4e-6) & (time < 10e-6), 0.95, 0.9)
    # settled after the first edge, out of the band from the second to the end: window 2 is 30 us long, to the run's end at 40 us
    second_unsettled = np.where(time > 10e-6, 0.85, 0.9)
    readings = []
    for name, value in (("a.txt", first_unsettled), ("b.txt", second_unsettled)):
        wave = tmp_path / name
        np.savetxt(wave, np.column_stack([time, value]))
        result = subprocess.run([sys.executable, SCRIPT, str(wave), "--edges", "4u,10u", "--min-window", "5u"],
                                capture_output=True, text=True, check=True)
        readings.append([float(line.split("=")[1]) for line in result.stdout.splitlines()])
    assert readings[0] == [6.0, 0.0]
    assert readings[1] == [0.0, 30.0]


def test_a_garbled_or_empty_least_window_fails(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, np.full_like(time, 0.9)]))
    for text in ("five", "0"):
        result = subprocess.run([sys.executable, SCRIPT, str(wave), "--edges", "5u", "--min-window", text],
                                capture_output=True, text=True)
        assert result.returncode != 0
