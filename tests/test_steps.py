import os
import subprocess
import sys
import tempfile

import pytest

import steps
import synthetic
from common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
P = synthetic.PERIOD
PLAN = f"period {P}\nzero {7 * P} {10 * P}\nsettled {17 * P} {20 * P}\nstep up {20.5 * P} {33 * P}\n"


def up_step(before=0.99, after=1.005, garbage=0.5, end=33):
    """0.1 V of reading from period 10; the step spoils period 20 to before x, VALID falls at 21.2
    periods with rst high until 24, periods 21 to 23 read garbage, and from 24 on the reading is after x."""
    readings = [0.0] * 10 + [0.1] * 10 + [0.1 * before] + [garbage] * 3 + [0.1 * after] * (end - 24)
    valid = [(7 * P, 10 * P), (17 * P, 21.2 * P), (29 * P, end * P)]
    rst = [(0, 2 * P), (10 * P, 12 * P), (21.2 * P, 24 * P)]
    return synthetic.record(readings, valid=valid, rst=rst)


def plan_of(text):
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write(text)
    try:
        return steps.read_plan(handle.name)
    finally:
        os.remove(handle.name)


def figures(plan_text, time, wave):
    return steps.figures(plan_of(plan_text), steps.Record(time, wave, P))


def test_worst_error_before_the_trip():
    out = figures(PLAN, *up_step(before=0.99, after=1.005))
    assert out["up_out_err_pct"] == pytest.approx(1.0, rel=5e-3)
    assert out["up_filt_err_pct"] == pytest.approx(1.0, rel=5e-3)
    assert out["up_valid_periods"] == pytest.approx(8.5, abs=1e-3)
    assert out["up_resets"] == 1
    assert out["reading_mv"] == pytest.approx(100.0, rel=1e-4)
    assert out["filt_reading_mv"] == pytest.approx(400.0, rel=1e-4)


def test_worst_error_after_the_return():
    out = figures(PLAN, *up_step(before=0.995, after=1.015))
    assert out["up_out_err_pct"] == pytest.approx(1.5, rel=5e-3)
    assert out["up_filt_err_pct"] == pytest.approx(1.5, rel=5e-3)


def test_a_low_reading_counts_as_much_as_a_high_one():
    out = figures(PLAN, *up_step(before=0.97, after=1.005))
    assert out["up_out_err_pct"] == pytest.approx(3.0, rel=5e-3)


def test_valid_never_back_fails():
    readings = [0.0] * 10 + [0.1] * 23
    time, wave = synthetic.record(readings, valid=[(7 * P, 10.5 * P), (17 * P, 21.2 * P)], rst=[])
    with pytest.raises(MeasureError):
        figures(PLAN, time, wave)


def test_settled_window_must_have_valid_high():
    readings = [0.0] * 10 + [0.1] * 23
    time, wave = synthetic.record(readings, valid=[(7 * P, 10.5 * P), (18 * P, 33 * P)])
    with pytest.raises(MeasureError):
        figures(PLAN, time, wave)


def test_ref_stop_low_periods():
    readings = [0.0] * 10 + [0.1] * 30
    valid = [(7 * P, 10.5 * P), (17 * P, 28.5 * P), (37 * P, 40 * P)]
    time, wave = synthetic.record(readings, valid=valid, rst=[(28.5 * P, 30 * P)])
    plan = f"period {P}\nzero {7 * P} {10 * P}\nsettled {17 * P} {20 * P}\nrefstop ref {25 * P} {30 * P} {40 * P}\n"
    out = figures(plan, time, wave)
    assert out["ref_low_periods"] == pytest.approx(3.5, abs=1e-3)
    assert out["ref_valid_periods"] == pytest.approx(7.0, abs=1e-3)
    assert out["ref_out_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_ref_return_with_no_whole_valid_period_fails():
    readings = [0.0] * 10 + [0.1] * 30
    valid = [(7 * P, 10.5 * P), (17 * P, 28.5 * P), (39.5 * P, 40 * P)]
    time, wave = synthetic.record(readings, valid=valid, rst=[(28.5 * P, 30 * P)])
    plan = f"period {P}\nzero {7 * P} {10 * P}\nsettled {17 * P} {20 * P}\nrefstop ref {25 * P} {30 * P} {40 * P}\n"
    with pytest.raises(MeasureError):
        figures(plan, time, wave)


@pytest.mark.parametrize("text", ["period x\n", f"period {P}\nzero 1\n", f"period {P}\nsettled 1 2\n",
                                  f"period {P}\nzero 1 2\nsettled 3 4\n", f"period {P}\nzero 1 2\nsettled 3 4\nhop a 1 2\n"])
def test_garbled_or_short_plans_fail(text):
    with pytest.raises(MeasureError):
        plan_of(text)


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "steps.py"), str(folder)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    time, wave = up_step()
    synthetic.write_wave(tmp_path / "steps_wave.txt", time, wave, steps.WAVE)
    (tmp_path / "steps_plan.txt").write_text(PLAN)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    out = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(out["up_out_err_pct"]) == pytest.approx(1.0, rel=5e-3)
    assert out["up_resets"] == "1"


def test_command_fails_without_plan(tmp_path):
    time, wave = up_step()
    synthetic.write_wave(tmp_path / "steps_wave.txt", time, wave, steps.WAVE)
    assert run(tmp_path).returncode != 0


def test_command_fails_on_a_garbled_wave(tmp_path):
    time, wave = up_step()
    synthetic.write_wave(tmp_path / "steps_wave.txt", time, wave, steps.WAVE)
    text = (tmp_path / "steps_wave.txt").read_text().replace("e-05", "e-0x", 1)
    (tmp_path / "steps_wave.txt").write_text(text)
    (tmp_path / "steps_plan.txt").write_text(PLAN)
    assert run(tmp_path).returncode != 0
