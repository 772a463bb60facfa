import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import stress  # noqa: E402

OUTPUT = "stress ff_cold gain=35.0: end_us=680, zero_mv=-4.77e-05, step1_mv=102.64, step2_mv=124.08, step3_mv=103.94\n"
DONE = "end_us = 680\nzero_mv = -4.77e-05\nstep1_mv = 102.64\nstep2_mv = 124.08\nstep3_mv = 103.94\n"
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 4.000093e-05, timestep = 1.25e-19: trouble with node \"xchip.xbias.px1\"\n"


def test_cases_are_seeded_and_inside_their_ranges():
    first = stress.cases(5)
    assert first == stress.cases(5)
    assert first != stress.cases(5, seed=stress.SEED + 1)
    assert len(first) == 5 * len(stress.CORNERS)
    assert [case["corner"] for case in first[:6]] == ["ff_cold"] * 5 + ["ss_cold"]
    for case in first:
        top = stress.TOP[case["gain"]]
        assert 21.0 <= case["release_us"] <= 59.0
        assert all(0.0 <= case[name] <= 2.0 * top for name in ("a1", "a2", "a3"))


def test_command_passes_every_drawn_parameter():
    case = stress.cases(1)[0]
    line = stress.command(case)
    assert line[:5] == ["signoff", "sim", stress.CONFIG, "stress", "--corner"]
    assert f"release_us={case['release_us']}" in line and f"a3={case['a3']}" in line


def test_completed_deck_reads_its_steps():
    done, detail = stress.verdict(OUTPUT, DONE)
    assert done and detail.startswith("zero_mv -4.77e-05; step1_mv 102.64")


def test_stopped_deck_gives_its_time():
    output = "stress ff_cold gain=35.0: ngspice: Error: ... see run.log\n"
    done, detail = stress.verdict(output, STOPPED)
    assert not done and detail == "timestep too small at 40.0009 us"
    assert stress.stopped_at(STOPPED) == pytest.approx(40.00093)


def test_short_or_garbled_run_fails():
    short = DONE.replace("end_us = 680", "end_us = 412.5")
    assert stress.verdict(OUTPUT, short) == (False, "ended at 412.5000 us")
    assert not stress.verdict(OUTPUT, DONE.replace("step3_mv = 103.94", "step3_mv = nan"))[0]
    assert not stress.verdict(OUTPUT, DONE.replace("step2_mv = 124.08\n", ""))[0]
    assert not stress.verdict("stress ff_cold: ngspice: Error: x\n", DONE)[0]
    assert not stress.verdict("", "")[0]
    assert stress.verdict("", "Error: Transient op failed, timestep too small\n") == (False, "no operating point")


def test_record_rebuilt_from_logs(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "ROOT", str(tmp_path))
    case = stress.cases(1)[0]
    assert stress.logs(case) == ("", "")
    runs = tmp_path / stress.folder(case) / "spec" / "stress" / "ff_cold"
    runs.mkdir(parents=True)
    (runs / "run.log").write_text(DONE)
    (tmp_path / stress.folder(case) / "stress.log").write_text(OUTPUT)
    assert stress.verdict(*stress.logs(case))[0]


def test_count_must_be_positive():
    with pytest.raises(stress.StressError):
        stress.main(["0"])
