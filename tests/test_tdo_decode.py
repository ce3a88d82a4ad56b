import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "tdo_decode.py")

specification = importlib.util.spec_from_file_location("tdo_decode", SCRIPT)
tdo_decode = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tdo_decode)

# first frame bit launched on the rising edge at 7.5 us, sampled on the falling edge at 8 us,
# whose 5 ns ramp crosses half the rail 2.5 ns in
START_FALLING = 8.0025e-6
START_RISING = 8.5025e-6


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name, passed, fail_step", [
    ("tdo_pass.txt", True, 0),
    ("tdo_fail_check.txt", False, 1),
    ("tdo_fail_code_low.txt", False, 2),
    ("tdo_fail_code_mid.txt", False, 3),
    ("tdo_fail_code_high.txt", False, 4),
])
def test_known_frames(name, passed, fail_step):
    frame = tdo_decode.decode(tdo_decode.read_waveform(case(name)))
    assert frame.passed is passed
    assert frame.fail_step == fail_step
    assert frame.start_time == pytest.approx(START_FALLING, abs=1e-9)


def test_bit_order_check_and_last_code_differ():
    check = tdo_decode.decode(tdo_decode.read_waveform(case("tdo_fail_check.txt")))
    last = tdo_decode.decode(tdo_decode.read_waveform(case("tdo_fail_code_high.txt")))
    assert (check.fail_step, last.fail_step) == (1, 4)


def test_samples_on_falling_edge():
    columns = tdo_decode.read_waveform(case("tdo_pass.txt"))
    assert tdo_decode.SAMPLE_EDGE == "falling"
    rising = tdo_decode.decode(columns, edge="rising")
    assert rising.start_time == pytest.approx(START_RISING, abs=1e-9)


def test_return_to_zero_frame_needs_falling_edge():
    columns = tdo_decode.read_waveform(case("tdo_return_to_zero.txt"))
    frame = tdo_decode.decode(columns)
    assert (frame.passed, frame.fail_step) == (False, 3)
    with pytest.raises(tdo_decode.FrameError, match="no start bit"):
        tdo_decode.decode(columns, edge="rising")


def run(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def test_prints_figures_from_run_folder(tmp_path):
    shutil.copy(case("tdo_fail_code_mid.txt"), tmp_path / "seq_tdo.txt")
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["pass = 0", "fail_step = 3"]


@pytest.mark.parametrize("name, message", [
    ("tdo_garbled.txt", "not numbers"),
    ("tdo_pass_with_step.txt", "garbled frame"),
    ("tdo_short.txt", "short frame"),
    ("tdo_no_start.txt", "no start bit"),
    ("no_such_file.txt", "no waveform file"),
])
def test_bad_input_fails(name, message):
    result = run(case(name))
    assert result.returncode != 0
    assert message in result.stderr
    assert "pass =" not in result.stdout


def test_empty_run_folder_fails(tmp_path):
    result = run(folder=tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
