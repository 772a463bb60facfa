import math
import os
import subprocess
import sys

import numpy as np
import pytest

import filt
import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMPLITUDES = [0, 2, 2 * math.sqrt(10), 20]
P = synthetic.PERIOD


def filt_record(slope=5e-3, first_top=0.995, compress=1.0, ripple=0.0):
    """lin's sequence up to the top: zero until 10 periods, then 8 periods a step, to 34."""
    readings = [0.0] * 10
    for amplitude in AMPLITUDES[1:]:
        readings += [slope * amplitude * (compress if amplitude == 20 else 1.0)] * 8
    readings[26] *= first_top
    time, wave = synthetic.record(readings, valid=[(7 * P + 5e-9, 34 * P)], rst=[(0, 2 * P)])
    wave["vfilt"] = wave["vfilt"] + ripple * np.sin(2 * math.pi * time / (0.5 * P))
    return time, wave


def figures(**kwargs):
    time, wave = filt_record(**kwargs)
    return filt.filter_figures(time, wave, P, AMPLITUDES)


def test_filter_follows_a_proportional_chain():
    out = figures()
    assert out["filt_err_pct"] < 1e-3
    assert out["filt_top_mv"] == pytest.approx(4 * 5e-3 * 20 * 1e3, rel=1e-3)


def test_filter_line_sees_a_compressed_top():
    # top at 0.97: slope (4 + 40 + 388) / 444, so the bottom step sits 2.70 % above the line
    out = figures(compress=0.97)
    slope = (4 + 40 + 400 * 0.97) / 444
    assert out["filt_err_pct"] == pytest.approx((1 - slope) * 100, rel=1e-2)


def test_filter_ripple_against_the_smallest_reading():
    # 0.1 mV peak-to-peak on a 40 mV bottom reading
    assert figures(ripple=0.05e-3)["filt_ripple_pct"] == pytest.approx(0.25, rel=0.05)


def test_filter_settling_one_period_after_the_raw_output():
    # the first top period reads 0.5 % low, within 1 %: the period after it holds that reading
    assert figures(first_top=0.995)["filt_settle_pct"] == pytest.approx(0.5, rel=0.02)
    # 2 % low: the raw output settles a period later, whose dump is whole
    assert figures(first_top=0.98)["filt_settle_pct"] < 1e-3


def write_case(folder, record=None):
    (folder / "filt_steps.txt").write_text("".join(f"{a}\n" for a in AMPLITUDES))
    (folder / "filt_period.txt").write_text(f"{P}\n")
    time, wave = record or filt_record()
    synthetic.write_wave(folder / "filt_wave.txt", time, wave, filt.WAVE)


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "filt.py"), str(folder)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    out = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(out["filt_err_pct"]) < 1e-3
    assert float(out["filt_top_mv"]) == pytest.approx(400, rel=1e-3)


def test_command_fails_without_wave(tmp_path):
    write_case(tmp_path)
    os.remove(tmp_path / "filt_wave.txt")
    assert run(tmp_path).returncode != 0


def test_command_fails_on_a_missing_step(tmp_path):
    write_case(tmp_path)
    (tmp_path / "filt_steps.txt").write_text("0\n2\n20\n")
    assert run(tmp_path).returncode != 0


def test_command_fails_on_garbled_wave(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "filt_wave.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "filt_wave.txt").write_text("\n".join(text) + "\n")
    assert run(tmp_path).returncode != 0
