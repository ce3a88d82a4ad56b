import math
import os
import re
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
    # a divider with no filter: beta_hf = beta, so beta(s) = beta at every frequency
    divider = gulvo.Divider(beta=beta, resistance=1e15, beta_hf=beta, tau=1e-6)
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
    # the dummy X8, both ends on VSS, makes no noise; X7's size sits on a continuation line
    assert bench.rhigh_instances(text) == ["x4", "x5", "x7"]
    assert bench.core_ports(text) == bench.CORE_PORTS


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
    # divider units 50 nV/rtHz each, filter units 30 and 40 nV/rtHz, supply resistor 20 nV/rtHz, all of 100 nV/rtHz
    shutil.copy(os.path.join(CASES, "model_noise_flat.txt"), tmp_path / "noise_spectrum.txt")
    total, divider, fb_filter, sources = bench.noise_shares(str(tmp_path), ["x1", "x2"], ["x3", "x4"])
    assert total == pytest.approx(100e-9 * math.sqrt(1e7 - 10), rel=1e-3)
    assert divider == pytest.approx(50, rel=1e-6)
    assert fb_filter == pytest.approx(25, rel=1e-6)
    assert sources == pytest.approx(4, rel=1e-6)
    # one column too few or too many for the units named fails
    with pytest.raises(bench.BenchError):
        bench.noise_shares(str(tmp_path), ["x1", "x2"], ["x3"])
    with pytest.raises(bench.BenchError):
        bench.noise_shares(str(tmp_path), ["x1", "x2"], ["x3", "x4", "x5"])


def test_silent_filter_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "model_noise_silent_filter.txt"), tmp_path / "noise_spectrum.txt")
    with pytest.raises(bench.BenchError):
        bench.noise_shares(str(tmp_path), ["x1", "x2"], ["x3", "x4"])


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
        bench.noise_shares(str(tmp_path), ["x1", "x2"], ["x3", "x4"])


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


# netlists of the core

def test_rhigh_paths_through_the_schematic():
    text = open(os.path.join(CASES, "model_core_schematic.spice")).read()
    assert bench.rhigh_instances(text) == ["xdiv.xtop.xr1", "xdiv.xtop.xr2", "xdiv.xf1", "xdiv.xbottom.xr1",
                                           "xdiv.xbottom.xr2", "xtrim.xrs1", "xtrim.xrs2", "xr9"]
    # the filter's units by their size; their inner nets named from gulvo_core, FB (a port) left out
    divider, fb_filter, inner = bench.split_rhigh(bench.rhigh_units(text), (500.0, 40000.0))
    assert fb_filter == ["xtrim.xrs1", "xtrim.xrs2"]
    assert divider == ["xdiv.xtop.xr1", "xdiv.xtop.xr2", "xdiv.xf1", "xdiv.xbottom.xr1", "xdiv.xbottom.xr2", "xr9"]
    assert inner == ["tap", "xtrim.rs1"]
    # the filter's capacitors have their top plates on FB: the Miller array is XC1 alone
    units, _, _, _ = bench.core_parasitics(text)
    assert units == [("GATE", "VOUT", "30.3u", "30.3u")]
    assert bench.noise_vectors(["xdiv.xf1"])[1] == "onoise_n.xcore.xdiv.xf1.nr1"


def test_core_without_the_selects_fails():
    text = open(os.path.join(CASES, "model_core_netlist_no_selects.spice")).read()
    with pytest.raises(bench.BenchError):
        bench.core_ports(text)
    with pytest.raises(bench.BenchError):
        bench.core_ports("* no core here\n.subckt other A B\n.ends other\n")


def test_regulator_deck_wires_code_zero():
    deck = bench.regulator_deck("header.spice", "core.spice", 1.2, ["x4"], ["tap", "xtrim.rs1"])
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(xcore.tap)=0.45" in nodeset.split() and "v(xcore.xtrim.rs1)=0.45" in nodeset.split()
    line = next(line for line in deck.splitlines() if line.startswith("XCORE"))
    fields = line.split()
    assert fields[-1] == "gulvo_core"
    assert len(fields) - 2 == len(bench.CORE_PORTS)
    selects = dict(zip(bench.CORE_PORTS, fields[1:-1]))
    assert selects["TSEL8"] == "vin"
    assert all(selects[f"TSEL{index}"] == "0" for index in range(16) if index != 8)
    assert selects["BOOST_EN"] == "vin"


# the trim string

def divider_text():
    return open(os.path.join(ROOT, "cells", "gulvo_divider.spice")).read()


def equal_units(ratio=1.0, taps=tuple(range(20, 4, -1))):
    return gulvo.TrimString(units=36, shunt_from=17, shunt_to=19, fine_units=24, tap_nodes=taps, code_zero=8,
                            ratio=ratio)


def test_trim_equal_units_known_answer():
    # r_f = r_u: R_p = 2 x 24 / 26 = 24/13, R_total = 34 + 24/13 = 466/13, R_below(c) = 17 + (12 - c) / 13
    # = (233 - c) / 13, so VOUT(c) = 0.45 x 466 / (233 - c): 0.9 V at code 0
    trim = equal_units()
    assert list(trim.codes()) == list(range(-8, 8))
    for code in trim.codes():
        assert trim.vout(code, 0.45) == pytest.approx(0.45 * 466 / (233 - code), rel=1e-12)
    steps = trim.steps(0.45)
    assert len(steps) == 15
    # code 0 to 1: 209.7 / (232 x 233) = 3.8794 mV, positive as the code rises
    assert steps[8] == pytest.approx(209.7 / (232 * 233), rel=1e-9)
    assert steps[0] == pytest.approx(209.7 / (240 * 241), rel=1e-9)
    assert steps[-1] == pytest.approx(209.7 / (226 * 227), rel=1e-9)
    assert trim.vout(7, 0.45) - trim.vout(0, 0.45) == pytest.approx(209.7 / 226 - 0.9, rel=1e-9)
    assert trim.vout(0, 0.45) - trim.vout(-8, 0.45) == pytest.approx(0.9 - 209.7 / 241, rel=1e-9)


def test_trim_fine_units_twice_as_long():
    # r_f = 2 r_u: R_p = 2 x 48 / 50 = 1.92, R_total = 35.92, R_below(1) = 17 + 11 x 1.92 / 24 = 17.88
    trim = equal_units(ratio=2.0)
    assert trim.shunt() == pytest.approx(1.92, rel=1e-12)
    assert trim.vout(0, 0.45) == pytest.approx(0.9, rel=1e-12)
    assert trim.vout(1, 0.45) == pytest.approx(0.45 * 35.92 / 17.88, rel=1e-12)


def test_trim_taps_in_the_other_order_step_down():
    steps = equal_units(taps=tuple(range(5, 21))).steps(0.45)
    assert all(step < 0 for step in steps)


def test_trim_bad_parameters_fail():
    for ratio in (0.0, -1.0, float("nan")):
        with pytest.raises(gulvo.ModelError):
            equal_units(ratio=ratio)
    with pytest.raises(gulvo.ModelError):
        equal_units(taps=tuple(range(25, 9, -1)))
    with pytest.raises(gulvo.ModelError):
        gulvo.TrimString(36, 19, 17, 24, tuple(range(20, 4, -1)), 8, 1.0)
    with pytest.raises(gulvo.ModelError):
        equal_units().vout(8, 0.45)


def test_divider_structure_of_the_schematic():
    structure = bench.divider_structure(divider_text())
    assert (structure["units"], structure["shunt_from"], structure["shunt_to"]) == (36, 17, 19)
    # 24 fine units, the end one at each side doubled: the shunt is 23 units long
    assert (structure["thi"], structure["tlo"], structure["fine_units"]) == (17, 19, 23)
    # FINE0 (code -8) on shunt node 20 from THI, 19.5 units along it; FINE15 (code +7) on node 5, 4.5 units
    assert structure["tap_nodes"] == [node - 0.5 for node in range(20, 4, -1)]
    assert structure["main_size"]["w"] == pytest.approx(2e-6) and structure["main_size"]["l"] == pytest.approx(12e-6)
    assert structure["fine_size"]["w"] == pytest.approx(1.5e-6) and structure["fine_size"]["l"] == pytest.approx(9e-6)


def test_twin_removed_lengthens_the_shunt():
    # without XF1B the first fine unit counts whole: 23.5 units, every tap half a unit farther from THI
    structure = bench.divider_structure(without_line(divider_text(), "XF1B "))
    assert structure["fine_units"] == 23.5
    assert structure["tap_nodes"] == [float(node) for node in range(20, 4, -1)]


def test_trim_from_the_schematic_with_equal_units():
    # r_f = r_u, N_f = 23: R_p = 2 x 23 / 25 = 1.84, R_total = 35.84, R_below(c) = 17 + (11.5 - c) 0.08, so
    # VOUT(c) = 0.45 x 448 / (224 - c), and the step from code 0 to 1 is 201.6 / (223 x 224) = 4.036 mV
    units = "units 8000 8000\n"
    trim, r_main, r_fine = bench.fit_trim(bench.divider_structure(divider_text()), units)
    assert trim.ratio == 1.0 and r_main == 8000
    for code in trim.codes():
        assert trim.vout(code, 0.45) == pytest.approx(0.45 * 448 / (224 - code), rel=1e-12)
    assert trim.steps(0.45)[8] == pytest.approx(201.6 / (223 * 224), rel=1e-9)


def without_line(text, start):
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("change", ["main unit gone", "fine unit gone", "port gone", "third size", "bad value",
                                    "no ends", "empty", "other cell"])
def test_garbled_divider_fails(change):
    text = divider_text()
    if change == "main unit gone":
        text = without_line(text, "XR5 ")
    elif change == "fine unit gone":
        text = without_line(text, "XF10 ")
    elif change == "port gone":
        text = text.replace(" FINE3 FINE4", " FINE4", 1)
    elif change == "third size":
        text = re.sub(r"^(XF7 .* w=)\S+", r"\g<1>1.7u", text, count=1, flags=re.MULTILINE)
        assert "w=1.7u" in text
    elif change == "bad value":
        text = re.sub(r"^(XR20 .* w=)\S+", r"\g<1>2x", text, count=1, flags=re.MULTILINE)
        assert "w=2x" in text
    elif change == "no ends":
        text = text.replace(".ends gulvo_divider", "")
    elif change == "empty":
        text = ""
    elif change == "other cell":
        text = text.replace("gulvo_divider", "gulvo_divider_old")
    with pytest.raises(bench.BenchError):
        bench.divider_structure(text)


def test_garbled_unit_and_tap_lines_fail():
    structure = bench.divider_structure(divider_text())
    for output in ("", "units 8000\n", "units 8000 nan\n", "units 8000 -8000\n", "units 8000 8k\n"):
        with pytest.raises((bench.BenchError, gulvo.ModelError)):
            bench.fit_trim(structure, output)
    good = "divider_taps " + " ".join(f"{0.5 + 0.002 * (8 - index):g}" for index in range(16))
    assert bench.divider_taps(good)[8] == pytest.approx(0.5)
    for output in ("", good.rsplit(" ", 1)[0], good.replace("0.5 ", "1.5 "), good + "\n" + good):
        with pytest.raises(bench.BenchError):
            bench.divider_taps(output)


# the divider and FB's filter: a compensated divider

def filtered(beta=0.5, beta_hf=0.25, tau=1e-6):
    return gulvo.Divider(beta=beta, resistance=72e3, beta_hf=beta_hf, tau=tau)


def test_compensated_divider_known_answers():
    divider = filtered()
    # DC: the resistive ratio; far above 1 / tau: the capacitive one
    assert divider.transfer(0) == pytest.approx(0.5, rel=1e-12)
    assert divider.transfer(1j * 1e12) == pytest.approx(0.25, rel=1e-6)
    # s = 1 / tau: the arithmetic midpoint (0.5 + 0.25) / 2
    assert divider.transfer(1e6) == pytest.approx(0.375, rel=1e-12)
    # s = j / tau: (0.5 + 0.25 j) / (1 + j) = 0.375 - 0.125 j, its real part the midpoint, lagging as it falls
    assert divider.transfer(1j * 1e6) == pytest.approx(0.375 - 0.125j, rel=1e-12)
    # a rising ratio (beta_hf above beta) leads: 0.375 + 0.125 j at s = j / tau with the two swapped
    assert filtered(beta=0.25, beta_hf=0.5).transfer(1j * 1e6) == pytest.approx(0.375 + 0.125j, rel=1e-12)
    # tau twice as long moves the midpoint to s = j / (2 us): at j / (1 us) it is (0.5 + 0.5 j) / (1 + 2 j)
    assert filtered(tau=2e-6).transfer(1j * 1e6) == pytest.approx((0.5 + 0.5j) / (1 + 2j), rel=1e-12)
    assert abs(filtered(tau=2e-6).transfer(1j * 1e6) - divider.transfer(1j * 1e6)) > 0.05


def test_loop_gain_carries_the_divider():
    # the same loop with the filtered divider and with a flat one differs by beta(s) / beta at every frequency
    terms = two_pole_terms(c_c=1e-12)
    flat = core()
    with_filter = core()
    with_filter.divider = filtered()
    frequency = np.array([1e3, 1 / (2 * np.pi * 1e-6), 1e8])
    ratio = gulvo.loop_gain(with_filter, terms, frequency) / gulvo.loop_gain(flat, terms, frequency)
    assert ratio == pytest.approx(filtered().transfer(2j * np.pi * frequency) / 0.5, rel=1e-9)
    assert ratio[1] == pytest.approx(0.75 - 0.25j, rel=1e-9)


def test_crossover_beta():
    # the Miller rule's crossover w_u = beta g_ma / C_C = 0.5 x 50 uS / 5 pF = 5e6 rad/s; tau 1 us: |beta(5e6 j)|
    model = core()
    model.divider = filtered()
    assert gulvo.crossover_beta(model, 50e-6) == pytest.approx(abs((0.5 + 5j * 0.25) / (1 + 5j)), rel=1e-12)
    assert gulvo.crossover_beta(core(), 50e-6) == pytest.approx(0.5, rel=1e-12)


def test_bad_divider_fails():
    for beta, beta_hf, tau in ((0.5, 1.2, 1e-6), (0.5, 0.0, 1e-6), (1.5, 0.5, 1e-6), (0.5, 0.5, 0.0),
                               (0.5, 0.5, -1e-6), (0.5, float("nan"), 1e-6), (0.5, 0.5, float("nan"))):
        with pytest.raises(gulvo.ModelError):
            filtered(beta, beta_hf, tau)


FREQUENCY = np.logspace(3, 9, 121)


def rc_impedance(resistance=1.16e6, capacitance=0.75e-12):
    return resistance / (1 + 2j * np.pi * FREQUENCY * resistance * capacitance)


def test_fb_filter_from_its_impedance():
    resistance, capacitance = bench.fb_filter(FREQUENCY, rc_impedance())
    assert resistance == pytest.approx(1.16e6, rel=1e-9)
    assert capacitance == pytest.approx(0.75e-12, rel=1e-9)
    # an inductive or negative response is no RC
    with pytest.raises(bench.BenchError):
        bench.fb_filter(FREQUENCY, np.conj(rc_impedance()))
    with pytest.raises(bench.BenchError):
        bench.fb_filter(FREQUENCY, -rc_impedance())
    with pytest.raises(bench.BenchError):
        bench.fb_filter(FREQUENCY[:30], rc_impedance()[:30])


def test_compensated_divider_fit():
    tau = 1.16e6 * 0.75e-12
    response = filtered(0.5, 0.525, tau).transfer(2j * np.pi * FREQUENCY)
    assert bench.compensated_divider(FREQUENCY, response, 0.5, tau) == pytest.approx(0.525, rel=1e-9)
    # the ratios the other way round: 0.525 at DC falling to 0.5
    swapped = filtered(0.525, 0.5, tau).transfer(2j * np.pi * FREQUENCY)
    assert bench.compensated_divider(FREQUENCY, swapped, 0.525, tau) == pytest.approx(0.5, rel=1e-9)
    step = filtered(0.5, 0.25, tau).transfer(2j * np.pi * FREQUENCY)
    assert bench.compensated_divider(FREQUENCY, step, 0.5, tau) == pytest.approx(0.25, rel=1e-9)
    # a ratio that ends above 1 is no divider
    with pytest.raises(bench.BenchError):
        bench.compensated_divider(FREQUENCY, 3 * response, 0.5, tau)


def write_ac(path, values):
    with open(path, "w") as handle:
        handle.write(" frequency v(fb)\n")
        for frequency, value in zip(FREQUENCY, values):
            handle.write(f"{frequency:.10e} {value.real:.10e} {value.imag:.10e}\n")


def test_fit_divider_from_its_runs(tmp_path):
    tau = 1.16e6 * 0.75e-12
    write_ac(tmp_path / "divider_ac.txt", filtered(0.5, 0.525, tau).transfer(2j * np.pi * FREQUENCY))
    write_ac(tmp_path / "divider_zfb.txt", rc_impedance())
    divider, r_th, c_fb, error = bench.fit_divider(str(tmp_path), "divider_dc 0.5 72000\n", 1e-3)
    assert (divider.beta, divider.resistance, divider.sigma_beta) == (0.5, 72000, 1e-3)
    assert divider.beta_hf == pytest.approx(0.525, rel=1e-6)
    assert divider.tau == pytest.approx(tau, rel=1e-6)
    assert (r_th, c_fb) == (pytest.approx(1.16e6, rel=1e-6), pytest.approx(0.75e-12, rel=1e-6))
    assert error < 1e-6


@pytest.mark.parametrize("change", ["no transfer", "no impedance", "garbled", "other frequencies", "no dc line",
                                    "ratio above 1"])
def test_fit_divider_bad_runs_fail(tmp_path, change):
    tau = 1.16e6 * 0.75e-12
    output = "divider_dc 0.5 72000\n"
    write_ac(tmp_path / "divider_ac.txt", filtered(0.5, 0.525, tau).transfer(2j * np.pi * FREQUENCY))
    write_ac(tmp_path / "divider_zfb.txt", rc_impedance())
    if change == "no transfer":
        os.remove(tmp_path / "divider_ac.txt")
    elif change == "no impedance":
        os.remove(tmp_path / "divider_zfb.txt")
    elif change == "garbled":
        text = (tmp_path / "divider_ac.txt").read_text().splitlines()
        text[10] = text[10].split()[0] + " 0.5 x"
        (tmp_path / "divider_ac.txt").write_text("\n".join(text) + "\n")
    elif change == "other frequencies":
        text = (tmp_path / "divider_zfb.txt").read_text().splitlines()
        (tmp_path / "divider_zfb.txt").write_text("\n".join(text[:-1]) + "\n")
    elif change == "no dc line":
        output = ""
    elif change == "ratio above 1":
        output = "divider_dc 1.5 72000\n"
    with pytest.raises(bench.BenchError):
        bench.fit_divider(str(tmp_path), output, 1e-3)


def test_filter_capacitors_are_not_counted_as_miller():
    text = open(os.path.join(CASES, "model_core_netlist_fb_filter.spice")).read()
    units, between, gate_other, out_other = bench.core_parasitics(text)
    assert [(top, bottom) for top, bottom, _, _ in units] == [("gate__a_1t0", "VOUT__label3xt1"),
                                                               ("gate__a_1t1", "VOUT")]
    assert between == pytest.approx(3e-15)
    assert gate_other == pytest.approx(12e-15)
    # FB's wiring to VOUT loads VOUT; FB's to VSS does not
    assert out_other == pytest.approx(80e-15)
    # the flat core's filter units by size, written in two forms, and their inner net
    divider, fb_filter, inner = bench.split_rhigh(bench.rhigh_units(text), (500.0, 40000.0))
    assert divider == ["x4", "x5"] and fb_filter == ["x11", "x12"] and inner == ["net_1", "tap"]


def test_core_without_filter_units_fails():
    text = open(os.path.join(CASES, "model_core_netlist.spice")).read()
    with pytest.raises(bench.BenchError):
        bench.split_rhigh(bench.rhigh_units(text), (500.0, 40000.0))


def trimsel_text():
    return open(os.path.join(ROOT, "cells", "gulvo_trimsel.spice")).read()


def test_fb_filter_structure_of_the_schematic():
    assert bench.fb_filter_structure(trimsel_text()) == ((500.0, 40000.0), 8)


@pytest.mark.parametrize("change", ["unit gone", "third size", "cap on vout", "cap gone", "port gone", "other cell"])
def test_garbled_trim_selector_fails(change):
    text = trimsel_text()
    if change == "unit gone":
        text = without_line(text, "XRS4 ")
    elif change == "third size":
        text = re.sub(r"^(XRS2 .* l=)\S+", r"\g<1>30u", text, count=1, flags=re.MULTILINE)
        assert "l=30u" in text
    elif change == "cap on vout":
        text = text.replace("XCtop FB VOUT", "XCtop VOUT FB")
    elif change == "cap gone":
        text = without_line(text, "XCbot ")
    elif change == "port gone":
        text = text.replace(" TSEL15 FB\n", " FB\n", 1)
    elif change == "other cell":
        text = text.replace("gulvo_trimsel", "gulvo_trimsel_old")
    with pytest.raises(bench.BenchError):
        bench.fb_filter_structure(text)
