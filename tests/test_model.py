import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import gulvo  # noqa: E402


def ideal_ota(offset=0.0, gain=1e9, supplies=(1.2,)):
    """Input needed = offset + (level - 0.6) / gain at every supply."""
    levels = np.linspace(0.05, 1.1, 211)
    row = offset + (levels - 0.6) / gain
    flat = np.ones(3)
    return gulvo.Ota(levels, np.array(supplies), np.array([row] * len(supplies)), np.array([0.1, 0.6, 1.1]),
                     50e-6 * flat, 1e-7 * flat, 20e-15, 1e12)


def linear_pass(transconductance=10e-3, threshold=0.3):
    """I = g (V_SG - V_0), independent of V_SD."""
    v_sg = np.linspace(threshold + 1e-4, 1.2, 400)
    row = transconductance * (v_sg - threshold)
    levels = np.array([0.1, 0.3, 0.5])
    return gulvo.PassDevice(v_sg, levels, np.array([row] * 3), np.array([0.1, 1.2]), np.full(2, 100e-15),
                            np.full(2, 50e-15))


def core(offset=0.0, gain=1e9, beta=0.5, supplies=(1.2,)):
    divider = gulvo.Divider(beta=beta, resistance=1e15, pole_hz=1e12)
    return gulvo.Core(ideal_ota(offset, gain, supplies), linear_pass(), divider, 5e-12, 0.0, 0.0)


# DC output

def test_divider_ratio_and_offset():
    # VOUT = (VREF + V_OS) / beta with beta 1 % high and a +2 mV offset
    model = core(offset=2e-3, beta=0.505)
    assert gulvo.vout(model, 1e-3, 1.2) == pytest.approx(0.452 / 0.505, abs=2e-6)


def test_offset_sign():
    assert gulvo.vout(core(offset=-2e-3), 1e-3, 1.2) == pytest.approx(0.448 / 0.5, abs=2e-6)


def test_sigma_vout():
    model = core()
    model.sigma_offset = 1e-3
    model.divider.sigma_beta = 1e-3
    # sqrt((1 mV / 0.5)^2 + (0.9 x 1e-3 / 0.5)^2)
    assert gulvo.sigma_vout(model, 0.9) == pytest.approx(math.hypot(2e-3, 1.8e-3), rel=1e-6)


def test_load_line():
    # gain 100, g_mp 10 mS, beta 0.5: R_OUT = 1 / (beta A g_mp) = 2 Ohm, VOUT falls with load
    model = core(gain=100)
    assert gulvo.output_resistance(model, 1e-3, 1.2) == pytest.approx(2.0, rel=0.01)
    assert gulvo.vout(model, 2e-3, 1.2) < gulvo.vout(model, 1e-3, 1.2)


def test_line_regulation():
    # the gate follows VIN one for one, so dVOUT/dVIN = 1 / (beta A) = 20 mV/V
    model = core(gain=100)
    assert gulvo.line_regulation(model, 1e-3, 1.2) == pytest.approx(0.02, rel=0.01)


# loop

def two_pole_terms(c_c=0.0):
    # with C_C = 0 the loop is beta g_ma g_mp / ((g_oa + s C1)(g_o + s C2)): poles at 10 kHz and 1 MHz
    return gulvo.SmallSignal(g_ma=50e-6, g_oa=2 * np.pi * 1e4 * 1e-12, g_mp=2e-3, g_o=2 * np.pi * 1e6 * 10e-12,
                             c_1=1e-12, c_2=10e-12, c_c=c_c)


def test_two_pole_margin():
    model = core()
    terms = two_pole_terms()
    dc_gain = 0.5 * terms.g_ma * terms.g_mp / (terms.g_oa * terms.g_o)
    p1, p2 = 1e4, 1e6
    crossover = math.sqrt((-(p1 ** 2 + p2 ** 2) + math.sqrt((p1 ** 2 + p2 ** 2) ** 2 + 4 * p1 ** 2 * p2 ** 2
                                                            * (dc_gain ** 2 - 1))) / 2)
    expected = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    pm, ugf = gulvo.phase_margin(model, terms)
    assert pm == pytest.approx(expected, abs=0.2)
    assert ugf == pytest.approx(crossover, rel=0.01)


def test_two_pole_roots():
    low, high, _ = gulvo.poles_and_zero(two_pole_terms(c_c=1e-30))
    assert low == pytest.approx(1e4, rel=1e-3)
    assert high == pytest.approx(1e6, rel=1e-3)


def test_miller_splits_and_zero_lags():
    terms = two_pole_terms(c_c=1e-12)
    low, high, zero = gulvo.poles_and_zero(terms)
    assert low < 1e4 and high > 1e6
    assert zero == pytest.approx(2e-3 / 1e-12 / (2 * np.pi), rel=1e-9)
    # a right-half-plane zero adds lag: the numerator's phase at the zero is -45 deg
    model = core()
    at_zero = gulvo.loop_gain(model, terms, np.array([zero]))[0]
    without = gulvo.loop_gain(model, gulvo.SmallSignal(**{**vars(terms), "c_c": 0.0}), np.array([zero]))[0]
    assert np.angle(at_zero / without, deg=True) < 0


# worst picks, both orders

def test_worst_difference_both_orders():
    model, transistors = [0.900, 0.897], [0.899, 0.900]
    assert bench.worst_difference(model, transistors) == pytest.approx(3e-3)
    assert bench.worst_difference(model[::-1], transistors[::-1]) == pytest.approx(3e-3)
    assert bench.worst_difference(transistors, model) == pytest.approx(3e-3)


def test_worst_signed_both_orders():
    assert bench.worst_signed([1.7, -2.5, 0.3]) == -2.5
    assert bench.worst_signed([0.3, -2.5, 1.7]) == -2.5
    assert bench.worst_signed([2.5, -1.7]) == 2.5
    assert bench.worst_signed([-1.7, 2.5]) == 2.5


# fits

def test_pole_from_phase():
    frequency = np.logspace(3, 8, 101)
    response = 50e-6 / (1 + 1j * frequency / 5e6)
    assert bench.pole_from_phase(frequency, response) == pytest.approx(5e6, rel=1e-3)


def test_core_parasitics():
    text = open(os.path.join(CASES, "model_core_netlist.spice")).read()
    units, between, gate_other, out_other = bench.core_parasitics(text)
    assert len(units) == 2
    assert between == pytest.approx(3e-15)
    assert gate_other == pytest.approx(12e-15)
    assert out_other == pytest.approx(16e-15)
    assert bench.rhigh_instances(text) == ["x4", "x5"]


def test_sensing_capacitor_is_not_counted_as_miller():
    text = open(os.path.join(CASES, "model_core_netlist_boost.spice")).read()
    units, between, gate_other, out_other = bench.core_parasitics(text)
    assert len(units) == 2
    assert all(bench.net(bottom) == "VOUT" for _, bottom, _, _ in units)
    assert between == pytest.approx(3e-15)


def test_miller_capacitor_on_the_wrong_net_fails():
    text = open(os.path.join(CASES, "model_core_netlist_miswired.spice")).read()
    with pytest.raises(bench.BenchError):
        bench.core_parasitics(text)


def test_noise_shares(tmp_path):
    shutil.copy(os.path.join(CASES, "model_noise_flat.txt"), tmp_path / "noise_spectrum.txt")
    total, divider, sources = bench.noise_shares(str(tmp_path), ["x1", "x2"])
    assert total == pytest.approx(100e-9 * math.sqrt(1e7 - 10), rel=1e-3)
    assert divider == pytest.approx(50, rel=1e-6)
    assert sources == pytest.approx(4, rel=1e-6)


def test_mismatch_sigma():
    lines = "\n".join(f"mismatch {offset:g} {beta:g}" for offset, beta in
                      zip([1e-3, -1e-3] * (bench.MISMATCH_COPIES // 2), [0.501, 0.499] * (bench.MISMATCH_COPIES // 2)))
    sigma_offset, sigma_beta = bench.fit_mismatch(lines)
    spread = math.sqrt(bench.MISMATCH_COPIES / (bench.MISMATCH_COPIES - 1))
    assert sigma_offset == pytest.approx(1e-3 * spread, rel=1e-6)
    assert sigma_beta == pytest.approx(1e-3 * spread, rel=1e-6)


# missing and garbled inputs

def test_missing_table(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(str(tmp_path / "ota_dc_0.txt"), 4)


def test_garbled_table():
    with pytest.raises(bench.BenchError):
        bench.read_table(os.path.join(CASES, "model_ota_dc_garbled.txt"), 4)


def test_table_with_wrong_columns():
    with pytest.raises(bench.BenchError):
        bench.read_table(os.path.join(CASES, "model_noise_flat.txt"), 4)


def test_truncated_log():
    text = open(os.path.join(CASES, "model_regulator_truncated.log")).read()
    with pytest.raises(bench.BenchError):
        bench.tagged(text, "regulator_dc", len(bench.DC_LOADS_MA))
    with pytest.raises(bench.BenchError):
        bench.tagged(text, "regulator_dc", 4)


def test_silent_divider_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "model_noise_silent_divider.txt"), tmp_path / "noise_spectrum.txt")
    with pytest.raises(bench.BenchError):
        bench.noise_shares(str(tmp_path), ["x1", "x2"])


def test_failed_ngspice_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "failing deck\nX1 a 0 no_such_cell\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.run_deck(str(tmp_path), "failing", deck)


def test_failed_run_log_is_seen():
    text = open(os.path.join(CASES, "model_regulator_failed.log")).read()
    assert any(bench.FAILURE.search(line) for line in text.splitlines())


def test_bench_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dc_error_mv" not in result.stdout


def test_outside_the_bench_range_fails():
    # an output level beyond the amplifier's sweep must not read the table's edge value
    model = core(gain=100)
    with pytest.raises(gulvo.ModelError):
        model.ota.offset(1.15, 1.2)
    with pytest.raises(gulvo.ModelError):
        model.device.drain_current(0.2, 0.3)
