import math

import numpy as np
import pytest

from chain import BANDS, Chain, Filter, Gilbert, Response, Spectrum, period_mean, window_mean
from common import MeasureError, printed_figures

FREQUENCY = np.geomspace(1, 1e7, 141)


def flat(value):
    return Response(FREQUENCY, np.full(len(FREQUENCY), value, dtype=complex))


def linear_chain(k1=2.5, k3=0.0, zt=1e5, phase=0.0):
    post = {g: flat(10 ** (g / 20) * np.exp(1j * phase)) for g in (15, 25, 35)}
    c2 = {g: flat(1.0) for g in (15, 25, 35)}
    return Chain(flat(zt), flat(1.0), post, c2, Gilbert([k1, k3], 0.0, 0.5, (1, 3)))


# AVERAGING
def test_square_wave_averages():
    assert period_mean(np.sin, 0.5) == pytest.approx(2 / math.pi, rel=1e-12)
    assert period_mean(np.cos, 0.5) == pytest.approx(0, abs=1e-12)
    # duty d: (2/pi) sin(pi d)^2
    assert period_mean(np.sin, 0.25) == pytest.approx(1 / math.pi, rel=1e-12)
    assert period_mean(lambda t: np.sin(t) ** 3, 0.5) == pytest.approx(4 / (3 * math.pi), rel=1e-12)


def test_gilbert_phase_and_sign():
    cell = Gilbert([2.0], 1e-3, 0.5, (1,))
    assert cell.output(0.01) - cell.output(0) == pytest.approx(2.0 * 0.01 * 2 / math.pi, rel=1e-12)
    assert cell.output(0.01, math.pi / 3) - cell.output(0) == pytest.approx(0.01 * 2 / math.pi, rel=1e-12)
    assert cell.output(0.01, math.pi) - cell.output(0) == pytest.approx(-2.0 * 0.01 * 2 / math.pi, rel=1e-12)
    assert cell.conversion_gain() == pytest.approx(4 / math.pi, rel=1e-12)


def test_gilbert_fit_recovers_its_cell():
    truth = Gilbert([2.5, -3.0, 4.0], 2e-3, 0.5002, (1, 3, 5))
    amplitude = np.array([0, 2, 5, 10, 20, 40, 70, 100, 150, 200, 300, 400]) * 1e-3
    output = np.array([truth.output(a) for a in amplitude])
    fitted = Gilbert.fit(amplitude, output, 0.5002)
    assert fitted.offset == pytest.approx(2e-3, rel=1e-6)
    assert fitted.coefficients[0] == pytest.approx(2.5, rel=1e-6)
    assert fitted.coefficients[1] == pytest.approx(-3.0, rel=1e-4)
    assert fitted.fit_error_pct(amplitude, output) < 1e-6


def test_gilbert_fit_refuses_bad_steps():
    amplitude = np.array([0, 2, 5, 10, 20, 40, 70, 100]) * 1e-3
    with pytest.raises(MeasureError):
        Gilbert.fit(amplitude[::-1], amplitude[::-1], 0.5)
    with pytest.raises(MeasureError):
        Gilbert.fit(amplitude[1:], amplitude[1:], 0.5)
    with pytest.raises(MeasureError):
        Gilbert.fit(amplitude[:4], amplitude[:4], 0.5)
    with pytest.raises(MeasureError):
        Gilbert([2.0], 0, 0.9)


# RESPONSES
def test_response_reads_between_samples():
    corner = 100.0
    coarse = np.geomspace(1, 1e6, 61)
    highpass = Response(coarse, 1j * coarse / corner / (1 + 1j * coarse / corner))
    exact = 1j * 50.0 / corner / (1 + 1j * 50.0 / corner)
    assert abs(highpass.at(50.0) / exact - 1) < 2e-3
    assert np.angle(highpass.at(1e5)) == pytest.approx(np.angle(1j * 1e3 / (1 + 1j * 1e3)), abs=1e-4)
    with pytest.raises(MeasureError):
        highpass.at(2e6)


def test_response_and_spectrum_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 1 0\n10 2 1\n100 3 2\n")
    assert Response.read(str(good)).at(10) == pytest.approx(2 + 1j)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 1 0\n10 2\n")
    with pytest.raises(MeasureError):
        Response.read(str(garbled))
    with pytest.raises(MeasureError):
        Response.read(str(tmp_path / "missing.txt"))
    falling = tmp_path / "falling.txt"
    falling.write_text("10 1 0\n1 2 0\n")
    with pytest.raises(MeasureError):
        Response.read(str(falling))
    negative = tmp_path / "negative.txt"
    negative.write_text("1 1e-12\n10 -1e-12\n")
    with pytest.raises(MeasureError):
        Spectrum.read(str(negative))


# CHAIN
def test_output_is_the_product_of_the_blocks():
    chain = linear_chain()
    # 50 nA pp: 25 nA through 100 kOhm, 25 dB, 2.5 (2/pi)
    expected = 25e-9 * 1e5 * 10 ** (25 / 20) * 2.5 * 2 / math.pi
    assert chain.output(50e-9, 25) == pytest.approx(expected, rel=1e-12)
    # a chain phase of 60 degrees halves it
    assert linear_chain(phase=math.pi / 3).output(50e-9, 25) == pytest.approx(expected / 2, rel=1e-9)
    assert chain.linearity_pct(35) < 1e-9


def test_cubic_compression_gives_its_linearity_error():
    k1, k3 = 2.5, -50.0
    chain = linear_chain(k1, k3)
    amplitude, output = chain.sweep(15)
    peak = 0.5 * amplitude * 1e5 * 10 ** (15 / 20)
    assert np.allclose(output, 2 / math.pi * k1 * peak + 4 / (3 * math.pi) * k3 * peak**3, rtol=1e-10)
    slope = np.dot(amplitude, output) / np.dot(amplitude, amplitude)
    expected = np.max(np.abs((output - slope * amplitude) / output)) * 100
    assert chain.linearity_pct(15) == pytest.approx(expected, rel=1e-9)
    assert 0.1 < expected < 5


def test_largest_linear_tone_in_both_orders():
    soft = linear_chain(2.5, -5.0)
    hard = linear_chain(2.5, -20.0)
    top_soft = soft.largest_linear(15, 2e-6)
    top_hard = hard.largest_linear(15, 2e-6)
    assert top_hard < top_soft
    assert soft.linearity_pct(15, BANDS[15][0] * 1e-9, top_soft) == pytest.approx(2.0, abs=1e-3)
    # a linear cell stays within the limit up to the ceiling
    assert linear_chain().largest_linear(15, 2e-6) is None
    with pytest.raises(MeasureError):
        linear_chain(2.5, -2000.0).largest_linear(15, 2e-6)


def test_input_noise_adds_the_post_amp_over_the_front():
    chain = linear_chain()
    chain.in_tia = Spectrum(FREQUENCY, np.full(len(FREQUENCY), 0.6e-12))
    chain.en_post = {g: Spectrum(FREQUENCY, np.full(len(FREQUENCY), 80e-9)) for g in (15, 25, 35)}
    assert chain.input_noise(35, 50e3) == pytest.approx(math.hypot(0.6e-12, 0.8e-12), rel=1e-9)


def test_chain_without_a_gain_fails():
    with pytest.raises(MeasureError):
        Chain(flat(1e5), flat(1), {15: flat(1)}, {15: flat(1)}, Gilbert([1.0], 0, 0.5, (1,)))


# PRINTED FIGURES
def test_printed_figures():
    log = "vout_mv = 8.2e+01\nv0 = 1.0e-03 from= 1e-04 to= 2e-04\nduty = 0.5\n"
    assert printed_figures(log, ["vout_mv", "duty"]) == {"vout_mv": 82.0, "duty": 0.5}
    with pytest.raises(MeasureError):
        printed_figures(log, ["v0"])
    with pytest.raises(MeasureError):
        printed_figures(log + "duty = 0.6\n", ["duty"])
    with pytest.raises(MeasureError):
        printed_figures("duty = nan\n", ["duty"])
    with pytest.raises(MeasureError):
        printed_figures("duty = 0.5x\n", ["duty"])


# OUTPUT FILTER
def test_window_mean_of_a_whole_period_is_the_period_mean():
    for duty in (0.5, 0.45):
        whole = period_mean(lambda t: np.sin(t) ** 3 + 0.3, duty)
        assert window_mean(lambda t: np.sin(t) ** 3 + 0.3, duty, 0.4, 0.4 + 2 * math.pi) == pytest.approx(whole, rel=1e-12)


def test_window_mean_by_hand():
    # sin over [pi/2, 3 pi/2] with the LO high to pi and low after: (1 + 1) / pi
    assert window_mean(np.sin, 0.5, math.pi / 2, 3 * math.pi / 2) == pytest.approx(2 / math.pi, rel=1e-12)
    # a window that starts after the rising edge and ends past the next one
    assert window_mean(np.ones_like, 0.5, 0.5, 2 * math.pi + 0.25) == pytest.approx(
        (math.pi - 0.5 - math.pi + 0.25) / (2 * math.pi - 0.25), rel=1e-12)
    with pytest.raises(MeasureError):
        window_mean(np.sin, 0.5, 1.0, 1.0)


def test_filter_gain_window_and_iir():
    cell = Gilbert([2.0], 1e-3, 0.5, (1,))
    whole = Filter(4.0, 1e-9, 0.0, 1 / 64)
    # a window of nearly the whole period gives gain times the period average
    assert whole.output(cell, 0.01) == pytest.approx(4.0 * 2.0 * 0.01 * 2 / math.pi, rel=2e-4)
    # leaving out the first 1 us after the rising edge, where the wave is small, reads high
    short = Filter(4.0, 1e-6, 0.0, 1 / 64)
    assert short.output(cell, 0.01) > whole.output(cell, 0.01)
    # in quadrature the whole period reads nothing, and the window reads the missed part's
    # opposite: 4 x 2 x 0.01 x sin(theta) / (2 pi - theta), theta = pi / 10
    assert abs(whole.output(cell, 0.01, -math.pi / 2)) < 1e-5
    theta = math.pi / 10
    assert short.output(cell, 0.01, -math.pi / 2) == pytest.approx(0.08 * math.sin(theta) / (2 * math.pi - theta), rel=1e-9)
    assert whole.iir_periods() == pytest.approx(63.5, abs=0.01)
    assert whole.noise_bandwidth_hz() == pytest.approx(25e3 / 127, rel=1e-9)
    assert whole.noise_bandwidth_hz(iir=False) == pytest.approx(25e3, rel=1e-12)
    with pytest.raises(MeasureError):
        Filter(4.0, 0.5e-6, 1e-6, 1 / 64)
    with pytest.raises(MeasureError):
        Filter(4.0, 1e-6, 0.0, 1.5)


def test_whole_receiver_tone_deck(tmp_path, monkeypatch):
    import bench

    path = bench.whole_tone_deck(str(tmp_path))
    text = open(path).read()
    assert bench.FILTER_INCLUDE in text and bench.LOAD_INCLUDE not in text
    assert text.index('echo "vfilt_mv') < text.index(".endc")


def test_whole_receiver_tone_deck_refuses_an_unknown_deck(tmp_path, monkeypatch):
    import bench

    garbled = tmp_path / "tone.sp"
    garbled.write_text("title\n.include bench/chain.inc\n.control\ntran 1n 1u\n.endc\n")
    monkeypatch.setattr(bench, "deck", lambda name: str(garbled))
    with pytest.raises(MeasureError):
        bench.whole_tone_deck(str(tmp_path))
