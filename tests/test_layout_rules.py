import os
import subprocess
import sys

import klayout.db as kdb
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import rules  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")


def write_gds(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def figures(path):
    return dict(rules.measure(path))


def nplus(x1, y1, x2, y2):
    return (rules.ACTIV, (x1, y1, x2, y2))


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


# latch-up tie distance

def test_tie_at_19p9_um_passes(tmp_path):
    # the far edge of the N+ area lies 19.9 um from the tie
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)] + tie(19.9, 0, 20.9, 1))
    result = figures(gds)
    assert float(result["lub_worst_um"]) == pytest.approx(19.9, abs=0.01)
    assert result["lub_violations"] == "0"


def test_tie_at_20p1_um_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)] + tie(20.1, 0, 21.1, 1))
    result = figures(gds)
    assert float(result["lub_worst_um"]) == pytest.approx(20.1, abs=0.01)
    assert result["lub_violations"] == "1"


def test_tie_distance_is_euclidean(tmp_path):
    # corner to corner at 9 um by 12 um is 15 um, neither 21 nor 12
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)] + tie(9, 12, 10, 13))
    assert float(figures(gds)["lub_worst_um"]) == pytest.approx(15.0, abs=0.02)


def test_every_part_of_a_long_nplus_area_counts(tmp_path):
    # a tie at one end of a 30 um strip: the kit's deck passes it, the far end is 30 um away
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 30, 1)] + tie(-1.0, 0, -0.5, 1))
    result = figures(gds)
    assert float(result["lub_worst_um"]) == pytest.approx(30.5, abs=0.01)
    assert result["lub_violations"] == "1"


def test_nearest_of_two_ties_counts(tmp_path):
    # the far tie first, then the near one, and the other way round
    for first, second in ((tie(40, 0, 41, 1), tie(6, 0, 7, 1)), (tie(6, 0, 7, 1), tie(40, 0, 41, 1))):
        gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)] + first + second)
        assert float(figures(gds)["lub_worst_um"]) == pytest.approx(6.0, abs=0.01)


def test_nplus_in_nwell_is_not_judged(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1), (rules.NWELL, (-1, -1, 2, 2))] + tie(50, 0, 51, 1))
    assert figures(gds)["lub_violations"] == "0"


def test_nplus_with_no_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)])
    with pytest.raises(rules.RuleError):
        rules.measure(gds)


# wide-metal spacing

METAL2 = rules.METALS["metal2"]


def lines(wide_width, gap, run=5.0, wide_left=True):
    wide = (0.0, 0.0, wide_width, 5.0)
    if wide_left:
        narrow = (wide_width + gap, 0.0, wide_width + gap + 0.2, run)
        return [(METAL2, wide), (METAL2, narrow)]
    narrow = (-gap - 0.2, 0.0, -gap, run)
    return [(METAL2, narrow), (METAL2, wide)]


@pytest.mark.parametrize("wide_left", [True, False])
def test_metal2_0p23_beside_0p4_fails(tmp_path, wide_left):
    gds = write_gds(tmp_path / "m.gds", lines(0.4, 0.23, wide_left=wide_left))
    assert figures(gds)["mx_wide_space"] == "1"


def test_metal2_0p25_beside_0p4_passes(tmp_path):
    gds = write_gds(tmp_path / "m.gds", lines(0.4, 0.25))
    assert figures(gds)["mx_wide_space"] == "0"


def test_metal2_0p23_beside_0p38_passes(tmp_path):
    gds = write_gds(tmp_path / "m.gds", lines(0.38, 0.23))
    assert figures(gds)["mx_wide_space"] == "0"


def test_run_of_0p9_um_is_not_judged(tmp_path):
    gds = write_gds(tmp_path / "m.gds", lines(0.4, 0.23, run=0.9))
    assert figures(gds)["mx_wide_space"] == "0"


def test_metal1_uses_its_own_limits(tmp_path):
    # 0.21 um beside a 0.31 um Metal1 line fails M1.e; the same on Metal2 is no wide line
    shapes = [(rules.METALS["metal1"], (0, 0, 0.31, 5)), (rules.METALS["metal1"], (0.52, 0, 0.72, 5))]
    assert figures(write_gds(tmp_path / "m.gds", shapes))["m1_wide_space"] == "1"
    shapes = [(METAL2, (0, 0, 0.31, 5)), (METAL2, (0.52, 0, 0.72, 5))]
    assert figures(write_gds(tmp_path / "n.gds", shapes))["mx_wide_space"] == "0"


def test_very_wide_metal_needs_0p6(tmp_path):
    shapes = [(METAL2, (0, 0, 11, 12)), (METAL2, (11.5, 0, 11.7, 12))]
    result = figures(write_gds(tmp_path / "m.gds", shapes))
    assert result["mx_very_wide_space"] == "1"
    assert result["mx_wide_space"] == "0"


def test_topmetal2_wide_line(tmp_path):
    topmetal2 = rules.METALS["topmetal2"]
    shapes = [(topmetal2, (0, 0, 6, 60)), (topmetal2, (10, 0, 12, 60))]
    assert figures(write_gds(tmp_path / "m.gds", shapes))["tm2_wide_space"] == "1"
    shapes = [(topmetal2, (0, 0, 6, 60)), (topmetal2, (11, 0, 13, 60))]
    assert figures(write_gds(tmp_path / "n.gds", shapes))["tm2_wide_space"] == "0"


# inputs that must fail

def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "lub_worst_um" not in result.stdout


def test_empty_gds_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "empty.gds"))
    assert run_script(tmp_path / "empty.gds").returncode != 0


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a layout at all\n" * 8)
    assert run_script(tmp_path / "bad.gds").returncode != 0


def test_script_prints_every_figure(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)] + tie(5, 0, 6, 1))
    result = run_script(gds)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["lub_worst_um", "lub_violations"] + [rule[0] for rule in rules.SPACING_RULES]
