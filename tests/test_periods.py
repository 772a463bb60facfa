import math

import numpy as np
import pytest

import periods
import synthetic
from common import MeasureError


def test_rising_edge_interpolated_and_not_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 0.25, 0.75, 1.0, 0.0])
    assert np.allclose(periods.rising_edges(time, level), [1.5])
    assert np.allclose(periods.falling_edges(time, level), [3.5])


def test_edges_of_the_synthetic_lo_fall_on_whole_periods():
    time, wave = synthetic.record([0.1] * 5)
    edges = periods.rising_edges(time, wave["lo"])
    assert np.allclose(edges, np.arange(1, 5) * synthetic.PERIOD)


def test_period_means_of_a_rectified_sine():
    time, wave = synthetic.record([0.1, 0.2, 0.05, 0.3], zero=0.0)
    edges = periods.rising_edges(time, wave["lo"])
    starts, ends, means = periods.period_means(time, wave["vout"], edges)
    assert np.allclose(means, [0.2, 0.05], rtol=1e-4)
    assert np.allclose(ends - starts, synthetic.PERIOD)


def test_period_means_need_two_edges_inside_the_record():
    time, wave = synthetic.record([0.1] * 3)
    with pytest.raises(MeasureError):
        periods.period_means(time, wave["vout"], [synthetic.PERIOD])
    with pytest.raises(MeasureError):
        periods.period_means(time, wave["vout"], [synthetic.PERIOD, 5 * synthetic.PERIOD])


def test_held_leaves_out_each_update_window():
    time = np.linspace(0, 10e-6, 11)
    outside = periods.held(time, [2e-6, 6e-6], window=1.5e-6)
    assert list(np.nonzero(~outside)[0]) == [2, 3, 6, 7]


def test_high_throughout_sees_a_dip_and_the_ends():
    time = np.arange(10.0)
    level = np.ones(10)
    level[5] = 0.0
    assert periods.high_throughout(time, level, 0, 4)
    assert not periods.high_throughout(time, level, 3, 7)
    assert not periods.high_throughout(time, level, 3.5, 4.6)
    with pytest.raises(MeasureError):
        periods.high_throughout(time, level, 4.5, 4.9)


def test_read_wave_refuses_two_time_scales(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {k} {k * 2} {k + (k == 50)} {k * 3}\n" for k in range(200)))
    with pytest.raises(MeasureError):
        periods.read_wave(str(path), ["a", "b"])


def test_read_wave_gives_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {k} {k * 2} {k} {k * 3}\n" for k in range(200)))
    time, wave = periods.read_wave(str(path), ["a", "b"])
    assert wave["a"][10] == 20 and wave["b"][10] == 30 and time[10] == 10
