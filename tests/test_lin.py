import math
import os
import subprocess
import sys

import numpy as np
import pytest

import lin
import synthetic
from common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_proportional_error_hand_value_worst_at_bottom():
    # signal 1 and 2.5 above a 5 mV zero: slope 6/5, residuals -0.2 (20 %) and +0.1 (4 %)
    error, slope = lin.proportional_error([0, 1, 2], [5, 6, 7.5])
    assert abs(slope - 1.2) < 1e-12
    assert abs(error - 20.0) < 1e-9


def test_proportional_error_hand_value_worst_in_middle():
    # slope 103/105; the middle step is 1 against 1.962: 96.2 % of its reading
    error, _ = lin.proportional_error([0, 1, 2, 10], [0, 1, 1, 10])
    assert abs(error - (2 * 103 / 105 - 1) * 100) < 1e-9


def test_zero_step_is_subtracted_not_fitted():
    exact, slope = lin.proportional_error([0, 2, 6.3, 20], [-40, -40 + 2 * 3, -40 + 6.3 * 3, -40 + 20 * 3])
    assert exact < 1e-9 and abs(slope - 3) < 1e-12


def test_negative_slope_is_kept():
    _, slope = lin.proportional_error([0, 1, 2], [0, -1, -2])
    assert slope < 0


@pytest.mark.parametrize("amplitude", [[1, 2, 3], [0, 2, 1], [0, 1]])
def test_bad_steps_fail(amplitude):
    with pytest.raises(MeasureError):
        lin.proportional_error(amplitude, [0.0] * len(amplitude))


def sampled(harmonic, periods=5, points=400, phase=0.3):
    time = np.arange(periods * points) / (points * lin.TONE_HZ)
    wave = np.sin(2 * math.pi * lin.TONE_HZ * time + phase) + 0.2
    wave += harmonic * np.sin(3 * 2 * math.pi * lin.TONE_HZ * time)
    return time, wave


def test_thd_of_one_percent_third_is_minus_forty():
    assert abs(lin.harmonic_distortion_dbc(*sampled(0.01)) + 40.0) < 0.01
    assert abs(lin.harmonic_distortion_dbc(*sampled(0.02)) + 33.98) < 0.01


def test_thd_needs_whole_periods():
    time, wave = sampled(0.01)
    with pytest.raises(MeasureError):
        lin.harmonic_distortion_dbc(time[:-100], wave[:-100])


def test_thd_needs_uniform_samples():
    time, wave = sampled(0.01)
    time = time.copy()
    time[10] += 0.3 * (time[11] - time[10])
    with pytest.raises(MeasureError):
        lin.harmonic_distortion_dbc(time, wave)


AMPLITUDES = [0, 2, 2 * math.sqrt(10), 20]
P = synthetic.PERIOD


def reset_record(reset_in_overload=False):
    """rst over the lin sequence: high until the release at 2 periods, and once in the overload."""
    rst = [(0, 2 * P)] + ([(35.3 * P, 37 * P)] if reset_in_overload else [])
    time, wave = synthetic.record([0.0] * 39, rst=rst)
    return time, wave


def write_case(folder, steps, wave, reset_in_overload=False):
    (folder / "lin_steps.txt").write_text("".join(f"{a} {v}\n" for a, v in steps))
    (folder / "lin_wave.txt").write_text("".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(*wave)))
    (folder / "lin_period.txt").write_text(f"{P}\n")
    time, record = reset_record(reset_in_overload)
    synthetic.write_wave(folder / "lin_reset.txt", time, record, ["rst"])


def test_release_before_the_overload_is_not_counted():
    time, wave = reset_record()
    assert lin.overload_resets(time, wave["rst"], P) == 0


def test_reset_in_the_overload_is_counted():
    time, wave = reset_record(reset_in_overload=True)
    assert lin.overload_resets(time, wave["rst"], P) == 1


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "lin.py"), str(folder)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_case(tmp_path, [(a, 5 + 5 * a) for a in AMPLITUDES], sampled(0.01))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["err_pct"]) < 1e-6
    assert abs(float(figures["thd_dbc"]) + 40.0) < 0.01
    assert figures["ov_resets"] == "0"


def test_command_counts_a_reset_in_the_overload(tmp_path):
    write_case(tmp_path, [(a, 5 + 5 * a) for a in AMPLITUDES], sampled(0.01), reset_in_overload=True)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ov_resets = 1" in result.stdout.splitlines()


def test_command_fails_without_reset_record(tmp_path):
    write_case(tmp_path, [(0, 5), (1, 6), (2, 7.5), (3, 9)], sampled(0.01))
    os.remove(tmp_path / "lin_reset.txt")
    assert run(tmp_path).returncode != 0


def test_command_fails_without_wave(tmp_path):
    (tmp_path / "lin_steps.txt").write_text("0 5\n1 6\n2 7.5\n")
    assert run(tmp_path).returncode != 0


def test_command_fails_on_garbled_steps(tmp_path):
    write_case(tmp_path, [(0, 5), (1, 6), (2, 7.5)], sampled(0.01))
    (tmp_path / "lin_steps.txt").write_text("0 5\n1 six\n2 7.5\n")
    assert run(tmp_path).returncode != 0
