import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import datasheet  # noqa: E402

SPECS = {
    "power": {"name": "power", "figure": "power.p_mw", "max": 1.8, "unit": "mW"},
    "tone": {"name": "tone", "figure": "tone.vout_mv", "min": 40, "max": 160, "unit": "mV"},
}
GOOD = "row,where,value,unit,netlist\npower,tt,1.33348,mW,schematic\ntone,ss_cold,90.0574,mV,schematic\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_values_read_in_order(tmp_path):
    values = datasheet.read_values(write(tmp_path, GOOD), SPECS)
    assert values == [("power", "tt", 1.33348, "mW"), ("tone", "ss_cold", 90.0574, "mV")]


@pytest.mark.parametrize("line", ["tone,tt,abc,mV,schematic", "tone,tt,nan,mV,schematic", "tone,tt,82.2,mV",
                                  "tone,,82.2,mV,schematic", "toner,tt,82.2,mV,schematic",
                                  "tone,tt,82.2,V,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, GOOD + line + "\n"), SPECS)


def test_values_without_header_or_file_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, GOOD.split("\n", 1)[1]), SPECS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "none.csv"), SPECS)


def test_limit_text():
    assert datasheet.limit_text({"min": 40, "max": 160}) == "at least 40, at most 160"
    assert datasheet.limit_text({"max": 1.8}) == "at most 1.8"
    assert datasheet.limit_text({"min": -1, "max": 1}) == "at least -1, at most 1"
    assert datasheet.limit_text({"min": 20, "stretch": True}) == "at least 20 (stretch)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text({"name": "open"})


CHAIN = {"tia": "extracted", "accouple": "extracted", "postamp": "schematic", "bias": "schematic"}


def test_source_by_bench():
    assert datasheet.source("model.err_pct", CHAIN) == "model"
    assert datasheet.source("snr.snr_db", {}) == "model from .noise"
    assert datasheet.source("tone.vout_mv", CHAIN) == "chain, tia, accouple extracted"
    assert datasheet.source("tia_loop.dm_pm_deg", {"tia": "extracted", "postamp": "schematic"}) == "tia extracted"
    assert datasheet.source("pa_loop.cm_pm_deg", {"postamp": "schematic"}) == "schematic"
    assert datasheet.source("tone.vout_mv", {"tia": "schematic"}) == "chain, schematic"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("tone.vout_mv", {})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("other.figure", CHAIN)


def test_bench_netlists_from_cells_files(tmp_path):
    folder = tmp_path / "spec" / "coupler" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench coupler\n* accouple, extracted by Magic\n"
                                        ".subckt accouple a b\n* inner\n.ends\n* postamp\n.subckt postamp c\n.ends\n")
    found = datasheet.bench_netlists(str(tmp_path), "coupler", {})
    assert found == {"accouple": "extracted", "postamp": "schematic"}
    assert datasheet.bench_netlists(str(tmp_path), "lin", {}) == {}


def test_bench_netlists_of_a_command_bench(tmp_path):
    config = {"bench": [{"name": "tia_loop", "command": "x", "cell": ["tia", "postamp"]}],
              "cell": [{"name": "tia", "layout": "build/gds/tia.gds"}]}
    assert datasheet.bench_netlists(str(tmp_path), "tia_loop", config) == {}
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "tia.spice").write_text("")
    assert datasheet.bench_netlists(str(tmp_path), "tia_loop", config) == {"tia": "extracted", "postamp": "schematic"}


def test_view_sentence():
    cells = [{"name": "tia", "parasitics": "c"}, {"name": "accouple", "parasitics": "c"}]
    text = datasheet.view_sentence(CHAIN, cells)
    assert text.startswith("The tia, accouple are simulated as extracted layout (capacitance only), and the "
                           "postamp, bias as schematics")
    assert datasheet.view_sentence({"tia": "schematic"}, cells).startswith("Every block is a schematic")
    assert datasheet.view_sentence({}, cells).startswith("The run says nothing")


def test_folder_point():
    corners = ["tt", "ss_hot", "ss_cold"]
    assert datasheet.folder_point("ss_cold_gain_35", corners) == ("ss_cold", {"gain": 35.0})
    assert datasheet.folder_point("tt_gain_15.0", corners) == ("tt", {"gain": 15.0})
    assert datasheet.folder_point("tt_ramp_us_1000", corners) == ("tt", {"ramp_us": 1000.0})
    assert datasheet.folder_point("ss_hot", corners) == ("ss_hot", {})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.folder_point("ff_hot_gain_15", corners)


def test_sweep_record_garbled_fails(tmp_path):
    path = tmp_path / "sweeps.tsv"
    path.write_text("# record\ntt 25 50 model 82.2 0.01\n")
    assert datasheet.read_sweeps(str(path), ["tt"]) == [("tt", 25.0, 50.0, "model", 82.2, 0.01)]
    for line in ["tt 25 50 spice 82.2 0.01", "tt 25 50 model 82.2", "tt 25 -5 model 82.2 0.01",
                 "ff_cold 25 50 model 82.2 0.01"]:
        path.write_text(f"# record\n{line}\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_sweeps(str(path), ["tt"])


def test_noise_file(tmp_path):
    path = tmp_path / "snr_noise.txt"
    path.write_text("f_hz tia path\n1e3 7e-13 9e-13\n1e4 6.8e-13 8.5e-13\n1e5 7e-13 9e-13\n")
    assert datasheet.read_noise_file(str(path)).shape == (3, 3)
    path.write_text("1e3 7e-13 9e-13\n1e4 6.8e-13\n1e5 7e-13 9e-13\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_noise_file(str(path))


def test_block_replaced_between_markers():
    text = "a\n<!-- results: generated by scripts/datasheet.py -->\nold\n<!-- end results -->\nb\n"
    assert datasheet.replace_block(text, "results", "new") == text.replace("old", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("a\n<!-- end results -->\n", "results", "new")
