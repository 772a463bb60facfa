import numpy as np
import pytest

import ofilt_loop
from common import MeasureError


def sweep(gains):
    icm = np.linspace(1.0, 3.0, len(gains))
    ocm = np.full(len(gains), 1.5)
    return icm, ocm, np.array(gains, dtype=float)


def test_range_is_the_run_about_the_reset_state():
    # reset state at 1.5 V (index 2); the gain is low at both ends and again in a far island
    icm, ocm, gain = sweep([500, 2000, 8000, 6000, 3000, 800, 5000, 5000, 900])
    assert ofilt_loop.input_cm_range(icm, ocm, gain) == (icm[1], icm[4])


def test_range_reaching_the_sweep_ends_reports_them():
    icm, ocm, gain = sweep([4000] * 9)
    assert ofilt_loop.input_cm_range(icm, ocm, gain) == (icm[0], icm[-1])


def test_low_gain_at_the_reset_state_fails():
    icm, ocm, gain = sweep([4000, 900, 4000, 4000, 4000])
    with pytest.raises(MeasureError):
        ofilt_loop.input_cm_range(icm, ocm, gain)


def write_sweep(path, icm, ocm, gain, shift):
    with open(path, "w") as handle:
        for row in zip(shift, icm, ocm, gain):
            handle.write(f"{row[0]} {row[1]} {row[0]} {row[2]} {row[0]} {row[3]}\n")


def test_down_and_up_sweeps_join_in_order(tmp_path):
    write_sweep(tmp_path / "icm_down.txt", [1.5, 1.4, 1.3], [1.5] * 3, [7000, 7100, 7200], [0, -0.1, -0.2])
    write_sweep(tmp_path / "icm_up.txt", [1.5, 1.6, 1.7], [1.5] * 3, [7000, 6900, 800], [0, 0.1, 0.2])
    icm, ocm, gain = ofilt_loop.read_cm_sweep(str(tmp_path))
    assert list(icm) == [1.3, 1.4, 1.5, 1.5, 1.6, 1.7]
    assert list(gain) == [7200, 7100, 7000, 7000, 6900, 800]
    assert ofilt_loop.input_cm_range(icm, ocm, gain) == (1.3, 1.6)
