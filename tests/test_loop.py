import math
import os
import subprocess
import sys

import numpy as np
import pytest

import loop
from common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin_matches_hand_value():
    # 1000 x, poles at 1 kHz and 1 MHz: |L| = 1 at 0.786 MHz, PM = 180 - 89.93 - 38.17
    freq = np.logspace(1, 9, 4001)
    margin, crossing = loop.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    exact = 180 - math.degrees(math.atan(crossing / 1e3)) - math.degrees(math.atan(crossing / 1e6))
    assert abs(crossing - 0.786e6) < 0.01e6
    assert abs(margin - exact) < 0.1
    assert abs(margin - 51.9) < 0.3


def test_positive_feedback_has_no_margin():
    freq = np.logspace(1, 9, 2001)
    margin, _ = loop.phase_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))
    assert margin <= 0


def test_unstable_rest_of_the_circuit_keeps_its_margin():
    # -1000 / ((1 - s/1 kHz)(1 + s/1 MHz)): from -180 deg up by the right-half-plane pole
    freq = np.logspace(0, 9, 4001)
    s = 1j * freq
    margin, crossing = loop.phase_margin(freq, -1000 / ((1 - s / 1e3) * (1 + s / 1e6)))
    assert abs(crossing - 0.786e6) < 0.01e6
    assert abs(margin - 51.9) < 0.3


def crossing_case(first_phase, second_phase):
    freq = np.array([1e3, 1e4, 2e4, 1e5, 2e5, 1e6])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.radians([0.0, first_phase, first_phase, second_phase, second_phase, -170.0])
    return freq, magnitude * np.exp(1j * phase)


def test_worst_of_two_crossings_in_either_order():
    worse_first = loop.phase_margin(*crossing_case(-150.0, -100.0))
    worse_second = loop.phase_margin(*crossing_case(-100.0, -150.0))
    assert abs(worse_first[0] - 30.0) < 1e-6 and worse_first[1] < 2e4
    assert abs(worse_second[0] - 30.0) < 1e-6 and worse_second[1] > 1e5


def test_no_loop_gain_fails():
    freq = np.logspace(1, 9, 101)
    with pytest.raises(MeasureError):
        loop.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


def test_no_crossing_fails():
    freq = np.logspace(1, 3, 101)
    with pytest.raises(MeasureError):
        loop.phase_margin(freq, two_pole(freq, 1000, 1e6, 1e7))


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "loop.py"), str(folder)],
                          capture_output=True, text=True)


def write_sweep(path, freq, gain):
    with open(path, "w") as handle:
        for f, g in zip(freq, gain):
            handle.write(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n")


def test_command_prints_both_margins(tmp_path):
    freq = np.logspace(1, 9, 801)
    write_sweep(tmp_path / "loop_dm.txt", freq, two_pole(freq, 1000, 1e3, 1e6))
    write_sweep(tmp_path / "loop_cm.txt", freq, two_pole(freq, 100, 1e4, 1e8))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["dm_pm_deg"]) - 51.9) < 0.3
    assert float(figures["cm_pm_deg"]) > 80


def test_command_fails_on_missing_file(tmp_path):
    freq = np.logspace(1, 9, 801)
    write_sweep(tmp_path / "loop_dm.txt", freq, two_pole(freq, 1000, 1e3, 1e6))
    result = run(tmp_path)
    assert result.returncode != 0 and "loop_cm.txt" in result.stderr


def test_command_fails_on_garbled_line(tmp_path):
    for name in ("loop_dm.txt", "loop_cm.txt"):
        (tmp_path / name).write_text(" 1e3 10 0\n 1e4 nan? 0\n 1e5 0.1 -1\n")
    assert run(tmp_path).returncode != 0


def test_command_fails_on_frequencies_out_of_order(tmp_path):
    for name in ("loop_dm.txt", "loop_cm.txt"):
        (tmp_path / name).write_text(" 1e4 10 0\n 1e3 2 -1\n 1e5 0.1 -1\n")
    assert run(tmp_path).returncode != 0
