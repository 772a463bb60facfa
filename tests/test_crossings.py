import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings

RUN = {"block": "lodrv", "bench": "lodrv", "corner": "sf_hot_3v0", "parameter": None, "value": None,
       "figures": ["duty_pct", "overlap_ns"]}
MET = """lodrv sf_hot_3v0: tlr1=4.0002e-05, duty_pct=50.006, overlap_ns=1.1, both_low_ns=0
row lo_overlap, met on the schematic: 1.1 ns (at least 0.2) at sf_hot_3v0
row lo_duty, met on the schematic: 50.0062 % (at least 45, at most 55) at sf_hot_3v0
Not a sign-off. Schematic of lodrv, gilbert; runs in build/signoff/crossings.sim.lodrv/spec
"""


def test_met_run_reads_figures_and_rows():
    shown, verdict, passed = crossings.judge(RUN, 0, MET)
    assert passed
    assert shown == "duty_pct 50.006; overlap_ns 1.1"
    assert verdict == "met on the schematic (lo_overlap, lo_duty)"


def test_swept_run_reads_its_line():
    run = dict(RUN, bench="pa_loop", corner="fs_cold_3v6", parameter="gain", value=35, figures=["dm_pm_deg"])
    text = "pa_loop fs_cold_3v6 gain=35.0: dm_pm_deg=90.1, cm_pm_deg=67.87\nrow pa_pm, met on the schematic: 90.1 deg\n"
    figures, rows = crossings.parse(text, "pa_loop", "fs_cold_3v6")
    assert figures == {"dm_pm_deg": "90.1", "cm_pm_deg": "67.87"}
    assert crossings.judge(run, 0, text)[2]


def test_missed_row_fails():
    text = MET.replace("row lo_overlap, met on the schematic", "row lo_overlap, missed on the schematic")
    shown, verdict, passed = crossings.judge(RUN, 0, text)
    assert not passed and verdict.startswith("FAILED") and "lo_overlap missed" in verdict


def test_empty_or_garbled_output_fails():
    for text in ["", "lodrv sf_hot_3v0: duty_pct=fifty, overlap_ns=\n", "Segmentation fault\n"]:
        shown, verdict, passed = crossings.judge(RUN, 1, text)
        assert not passed and verdict.startswith("FAILED")


def test_exit_code_or_time_out_fails_despite_figures():
    assert not crossings.judge(RUN, 1, MET)[2]
    assert "timed out" in crossings.judge(RUN, None, MET)[1]


def test_missing_table_figure_fails():
    text = MET.replace("overlap_ns=1.1, ", "")
    shown, verdict, passed = crossings.judge(RUN, 0, text)
    assert not passed and "not printed: overlap_ns" in verdict


def test_another_corner_is_not_read():
    assert crossings.parse(MET, "lodrv", "sf_hot")[0] == {}


def test_failure_names_files_relative_to_the_project():
    text = f"row tia_pm, not measured: see {crossings.ROOT}/build/x/run.log | y\n"
    verdict = crossings.judge(RUN, 1, text)[1]
    assert crossings.ROOT not in verdict and "build/x/run.log" in verdict and "|" not in verdict


def test_chain_lists_the_extracted_leaves(tmp_path, monkeypatch):
    run = {"block": "chain", "bench": "lin", "corner": "fs_cold_3v6", "parameter": "gain", "value": 35,
           "figures": ["err_pct"]}
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    assert crossings.netlist(run) == "-"
    cells = tmp_path / crossings.folder(run) / "spec" / "lin" / "fs_cold_3v6_gain_35.0"
    cells.mkdir(parents=True)
    (cells / "cells.spice").write_text("* The cells of bench lin\n* tia, extracted by Magic\n.subckt tia a b\n"
                                       ".ends\n* bias\n.subckt bias c\n.ends\n* gilbert, extracted by Magic\n")
    assert crossings.netlist(run) == "extracted: tia gilbert"
    leaf = dict(run, block="bias")
    assert crossings.netlist(leaf) == "schematic"
    assert crossings.netlist(dict(run, block="tia")) == "extracted by Magic"


def test_again_takes_the_last_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    assert crossings.earlier(RUN) is None
    folder = tmp_path / crossings.folder(RUN)
    folder.mkdir(parents=True)
    (folder / "crossings.log").write_text(MET)
    assert crossings.earlier(RUN)[3]
    (folder / "crossings.exit").write_text("1\n")
    assert not crossings.earlier(RUN)[3]
    (folder / "crossings.exit").write_text("None\n")
    assert "timed out" in crossings.earlier(RUN)[2]
