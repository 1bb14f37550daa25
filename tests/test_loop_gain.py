import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from benches import loop_gain

ROOT = pathlib.Path(__file__).resolve().parents[1]


def poles_loop(gain, poles_hz, frequency):
    ratio = numpy.full(frequency.shape, gain, dtype=complex)
    for pole in poles_hz:
        ratio /= 1 + 1j * frequency / pole
    return ratio


def write_wrdata(path, frequency, ratio):
    with open(path, "w") as handle:
        for f, value in zip(frequency, ratio):
            handle.write(f" {f:.10e}  {value.real:.10e} {value.imag:.10e} \n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.loop_gain"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


FREQUENCY = numpy.logspace(3, 11, 801)


def two_pole_answer(gain, first, second):
    # |T| = 1 solves a quadratic in the square of the frequency
    square = numpy.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2])
    unity = math.sqrt(max(square.real))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def test_two_pole_margin_matches_closed_form():
    gain, first, second = 10.0, 1e6, 40e6
    expected, unity = two_pole_answer(gain, first, second)
    assert 80 < expected < 90

    margin, found = loop_gain.phase_margin(FREQUENCY, poles_loop(gain, [first, second], FREQUENCY))
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(unity, rel=0.01)


def test_phase_is_unwrapped_past_minus_180():
    gain, pole = 20.0, 1e6
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(unity / pole))
    assert expected < 0

    margin, _ = loop_gain.phase_margin(FREQUENCY, poles_loop(gain, [pole] * 3, FREQUENCY))
    assert margin == pytest.approx(expected, abs=0.3)


def test_swapped_sign_is_refused():
    with pytest.raises(ValueError):
        loop_gain.phase_margin(FREQUENCY, -poles_loop(10.0, [1e6, 40e6], FREQUENCY))


def test_script_reads_the_deck_file(tmp_path):
    write_wrdata(tmp_path / "loop_gain.txt", FREQUENCY, poles_loop(10.0, [1e6, 40e6], FREQUENCY))
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected, unity = two_pole_answer(10.0, 1e6, 40e6)
    assert float(figures["phase_margin_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(figures["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.01)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_gain.txt").write_text("Error: no such vector\n 1e3 abc\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_loop_that_never_reaches_unity_fails(tmp_path):
    write_wrdata(tmp_path / "loop_gain.txt", FREQUENCY[:200], poles_loop(10.0, [1e6], FREQUENCY[:200]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout
