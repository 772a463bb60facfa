import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import phases  # noqa: E402

TONE = """hokpilot tone: zero, then 50 nA peak-to-peak at 25 dB

.include bench/chain.inc
.include bench/tran_aid.inc

.param gain = 25
vdda VDDA 0 {vdd}

* SETTLE falls a quarter period before the third REF edge, so the release edge is unambiguous.
vsettle sets 0 pwl(0 1 35u 1 35.002u 0)
.end
"""


def test_variant_moves_settle_fall():
    text = phases.variant(TONE, 1.1, 20.0)
    assert "vsettle sets 0 pwl(0 1 22u 1 22.002u 0)" in text
    assert "* SETTLE falls 1.1 periods in" in text
    assert ".param period" not in text
    later = phases.variant(TONE, 1.9, 20.0)
    assert "pwl(0 1 38u 1 38.002u 0)" in later


def test_variant_short_period_follows_includes():
    lines = phases.variant(TONE, 1.75, 19.608).split("\n")
    assert "vsettle sets 0 pwl(0 1 34.314u 1 34.316u 0)" in lines
    period = lines.index(".param period = 19.608u")
    assert lines[period - 1] == ".include bench/tran_aid.inc"


def test_variant_without_settle_fails():
    with pytest.raises(phases.PhaseError):
        phases.variant(TONE.replace("vsettle", "* vsettle"), 1.1, 20.0)


def test_reading_takes_the_printed_figure():
    assert phases.reading("v0 = 1\nvout_mv = 83.0275\n") == pytest.approx(83.0275)
    assert phases.reading("vout_mv = -34.2688\n") == pytest.approx(-34.2688)


@pytest.mark.parametrize("log", ["", "vout_mv = \n", "vout_mv = abc\n", "vout_mv = nan\n", "v0 = 2\n"])
def test_reading_missing_or_garbled_fails(log):
    with pytest.raises(phases.PhaseError):
        phases.reading(log)


def test_stop_reason_names_the_abort():
    log = ("Initial Transient Solution\n"
           "doAnalyses: TRAN:  Timestep too small; time = 4.00009e-05, timestep = 6.25e-20: trouble\n"
           "vout_mv = 0\n")
    assert phases.stop_reason(log).startswith("Timestep too small; time = 4.00009e-05")
    assert phases.stop_reason("vout_mv = 83\n") == ""


def test_table_keeps_failures():
    rows = [(1.1, 20.0, "tt", 83.0275, True, ""), (1.75, 19.608, "ss_cold", None, False, "Timestep too small")]
    lines = phases.table(rows).split("\n")
    assert lines[2] == "| 1.1 | 20 | tt | 83.028 | yes |"
    assert lines[3] == "| 1.75 | 19.608 | ss_cold | - | no: Timestep too small |"
