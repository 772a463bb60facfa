import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import records  # noqa: E402
from common import MeasureError  # noqa: E402


def test_deviation_from_the_line_through_the_origin():
    amplitude = np.array([1.0, 2.0, 4.0])
    assert np.allclose(records.deviation_pct(amplitude, 3 * amplitude), 0)
    # a reading 1% high at the top: the line moves up, the top reads above it, the others below
    deviation = records.deviation_pct(amplitude, 3 * amplitude * np.array([1, 1, 1.01]))
    assert deviation[2] > 0 > deviation[0]
    slope = 3 * (1 + 4 + 16 * 1.01) / (1 + 4 + 16)
    assert deviation[0] == pytest.approx((3 - slope) / 3 * 100, rel=1e-12)


def test_model_read_between_its_points():
    grid = np.geomspace(2, 20, 16)
    sweep = (grid, 5 * grid)
    assert records.model_at(sweep, np.array([6.3])) == pytest.approx([31.5], rel=1e-12)
    with pytest.raises(MeasureError):
        records.model_at(sweep, np.array([21.0]))


def write_run(root, corner_lines, lin_rows):
    for corner in records.CORNERS:
        folder = root / "spec" / "model_blocks" / corner
        folder.mkdir(parents=True)
        (folder / "model_sweep.txt").write_text("# gain_db ipp_na out_mv err_pct\n" + corner_lines)
        for gain in records.GAINS:
            lin = root / "spec" / "lin" / f"{corner}_gain_{gain}"
            lin.mkdir(parents=True)
            (lin / "lin_steps.txt").write_text(lin_rows)


def test_a_missing_or_garbled_run_is_recorded_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "DOC", str(tmp_path))
    lines = "".join(f"{g} {a:.6g} {a * 0.5:.6g} 0\n" for g in records.GAINS for a in np.geomspace(1, 300, 16))
    write_run(tmp_path / "run", lines, "0 1000\n2 2000\n6.3 4150\n20 11000\n")
    records.sweeps(str(tmp_path / "run"))
    text = (tmp_path / "sweeps.md").read_text()
    assert "failed" not in text
    # the chain reads 1 mV at 2 nA less its zero-tone 1 mV step; the model 1 mV: 0% apart
    assert "| tt | 35 |" in text and "+0.00" in text
    (tmp_path / "run" / "spec" / "lin" / "ff_hot_gain_25" / "lin_steps.txt").write_text("0 1000\n2 x\n")
    with pytest.raises(MeasureError):
        records.sweeps(str(tmp_path / "run"))
    assert "| ff_hot | 25 | failed:" in (tmp_path / "sweeps.md").read_text()
    with pytest.raises(MeasureError):
        records.dynamic(str(tmp_path / "run"))
    assert "failed:" in (tmp_path / "dynamic_range.md").read_text()
