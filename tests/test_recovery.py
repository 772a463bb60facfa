import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import recovery

CASE = {"bench": "steps", "corner": "ff_hot", "at": {"gain": 15}, "figures": ["up_out_err_pct", "up_valid_periods"]}
ROWS = ["step_up_out", "step_up_valid"]
FIGURES = "steps ff_hot gain=15.0: up_out_err_pct=0.0105, up_valid_periods=9.001\n"
UP_MET = "row step_up_out, met on the schematic: 0.0105 % (at most 2) at ff_hot gain=15.0\n"
REF_MET = "row step_up_valid, met on the schematic: 9.001 periods (at most 12) at ff_hot gain=15.0\n"
UNDER_NOT = ("row step_under_out, not measured: 1 of 1 runs gave no value: at ff_hot gain=15.0, "
             "no line 'under_out_err_pct = number' was printed\n")


CONFIG = "corners/recovery.toml"


def test_rows_follow_the_figures():
    at_15 = recovery.rows_for(CONFIG, dict(CASE, figures=["up_out_err_pct", "up_valid_periods"]))
    at_35 = recovery.rows_for(CONFIG, dict(CASE, at={"gain": 35}, figures=["up_out_err_pct", "under_out_err_pct"]))
    assert sorted(at_15) == ["step_up_out", "step_up_valid"]
    assert sorted(at_35) == ["step_under_out", "step_up_out"]
    refret = {"bench": "refret", "corner": "tt", "at": {"gain": 15, "hold": 1},
              "figures": ["bwhigh_low_periods", "bwhigh_filt_err_pct"]}
    assert sorted(recovery.rows_for(CONFIG, refret)) == ["refret_filt_bwhigh", "refret_valid_low_bwhigh"]


def test_a_row_whose_at_leaves_out_the_point_is_not_the_cases():
    # step_under_out is a 35 dB row: a 15 dB run is not judged on it
    at_15 = recovery.rows_for(CONFIG, dict(CASE, figures=["up_out_err_pct", "under_out_err_pct"]))
    assert at_15 == ["step_up_out"]
    # the power-up figures have a row on each ramp: the 1 ms run is judged on the slow ones alone
    slow = {"bench": "powerup", "corner": "tt", "at": {"ramp_us": 1000},
            "figures": ["release_lead_us", "couple_err_mv", "vout_mv"]}
    assert sorted(recovery.rows_for(CONFIG, slow)) == ["powerup_couple_slow", "powerup_release_slow",
                                                        "powerup_tone_slow"]
    fast = dict(slow, at={"ramp_us": 1})
    assert sorted(recovery.rows_for(CONFIG, fast)) == ["powerup_couple", "powerup_release", "powerup_tone"]


def test_every_case_has_rows_in_the_recovery_configuration():
    for case in recovery.CASES:
        assert recovery.rows_for(recovery.CONFIG, case)


def test_the_case_filter():
    again, wanted = recovery.chosen(["recovery.py", "--bench", "steps,refret", "--corner", "tt"])
    assert not again
    picked = [case for case in recovery.CASES if wanted(case)]
    assert sorted({(case["bench"], case["corner"]) for case in picked}) == [("refret", "tt"), ("steps", "tt")]
    assert len(picked) == 4
    again, wanted = recovery.chosen(["recovery.py", "--again"])
    assert again and all(wanted(case) for case in recovery.CASES)


def test_a_garbled_case_filter_is_refused():
    assert recovery.chosen(["recovery.py", "--bench"]) is None
    assert recovery.chosen(["recovery.py", "--bench", "nosuchbench"]) is None
    assert recovery.chosen(["recovery.py", "--corner", "tt,nokit_corner"]) is None
    assert recovery.chosen(["recovery.py", "stray"]) is None


def test_locked_rows_come_in_through_the_include():
    case = {"bench": "lin", "corner": "tt", "at": {"gain": 25, "pilot_khz": 20},
            "figures": ["err_pct", "thd_dbc", "ov_resets"]}
    assert sorted(recovery.rows_for(CONFIG, case)) == ["lin", "no_reset_overload", "thd"]


def test_no_row_for_the_figures_fails():
    with pytest.raises(SystemExit):
        recovery.rows_for(CONFIG, dict(CASE, figures=["no_such_figure"]))


def test_a_row_outside_the_point_is_set_aside_and_named():
    shown, word, passed = recovery.judge_at(CASE, 1, FIGURES + UP_MET + UNDER_NOT + REF_MET, ROWS)
    assert passed
    assert word.startswith("met on the schematic (step_up_out, step_up_valid)")
    assert "step_under_out" in word


def test_a_row_at_the_point_not_measured_fails():
    text = FIGURES + UP_MET + UNDER_NOT + REF_MET.replace("met on the schematic: 9.001 periods", "not measured: none")
    shown, word, passed = recovery.judge_at(CASE, 1, text, ROWS)
    assert not passed and word.startswith("FAILED") and "step_up_valid not measured" in word


def test_exit_1_with_nothing_outside_unmet_fails():
    shown, word, passed = recovery.judge_at(CASE, 1, FIGURES + UP_MET + REF_MET, ROWS)
    assert not passed and "exit 1" in word


def test_missing_figure_fails_even_with_rows_set_aside():
    shown, word, passed = recovery.judge_at(CASE, 1, UP_MET + UNDER_NOT + REF_MET, ROWS)
    assert not passed and word.startswith("FAILED")
