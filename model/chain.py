import math
import os
import sys

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from common import MeasureError, read_columns  # noqa: E402
from lin import proportional_error  # noqa: E402

TONE_HZ = 50e3
GAINS = (15, 25, 35)
# the specification's bands, nA peak-to-peak
BANDS = {15: (20.0, 200.0), 25: (6.0, 60.0), 35: (2.0, 20.0)}
SWEEP_POINTS = 16
LIN_LIMIT_PCT = 2.0
ODD_ORDERS = (1, 3, 5, 7, 9)


class Sweep:
    """Values sampled at positive, rising frequencies, read only inside the sweep."""

    def __init__(self, frequency, name):
        frequency = np.asarray(frequency, dtype=float)
        if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise MeasureError(f"{name}: frequencies not positive and rising")
        self.frequency = frequency
        self.name = name
        self._logf = np.log(frequency)

    def _log_inside(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise MeasureError(f"{self.name}: {frequency} Hz is outside the sweep")
        return np.log(frequency)


class Response(Sweep):
    """A complex transfer sampled over frequency, read between samples in log f."""

    def __init__(self, frequency, value, name="response"):
        super().__init__(frequency, name)
        value = np.asarray(value, dtype=complex)
        if value.shape != self.frequency.shape or np.any(value == 0):
            raise MeasureError(f"{name}: a zero or a missing value in the response")
        self.value = value
        self._logmag = np.log(np.abs(value))
        self._phase = np.unwrap(np.angle(value))

    @classmethod
    def read(cls, path, name=None):
        """wrdata of one complex vector: frequency, real, imaginary."""
        data = read_columns(path, 3, least_rows=2)
        return cls(data[:, 0], data[:, 1] + 1j * data[:, 2], name or os.path.basename(path))

    def at(self, frequency):
        logf = self._log_inside(frequency)
        magnitude = np.exp(np.interp(logf, self._logf, self._logmag))
        return magnitude * np.exp(1j * np.interp(logf, self._logf, self._phase))


class Spectrum(Sweep):
    """A noise density sampled over frequency, read between samples in log-log."""

    def __init__(self, frequency, density, name="spectrum"):
        super().__init__(frequency, name)
        density = np.asarray(density, dtype=float)
        if density.shape != self.frequency.shape or np.any(density <= 0):
            raise MeasureError(f"{name}: a density at or below zero, or a missing one")
        self.density = density
        self._logd = np.log(density)

    @classmethod
    def read(cls, path, name=None):
        """wrdata of one real vector: frequency, density."""
        data = read_columns(path, 2, least_rows=2)
        return cls(data[:, 0], data[:, 1], name or os.path.basename(path))

    def at(self, frequency):
        return np.exp(np.interp(self._log_inside(frequency), self._logf, self._logd))


# AVERAGING OVER ONE PERIOD
# Gauss-Legendre nodes on each half of the LO: the integrand is smooth between the LO's edges.
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(96)


def period_mean(function, duty):
    """(1/2pi) times the integral over one period of s(theta) function(theta).

    s is the LO seen by the quad: +1 for theta in [0, 2 pi duty), -1 for the rest of the period.
    """
    total = 0.0
    for low, high, sign in ((0.0, 2 * math.pi * duty, 1.0), (2 * math.pi * duty, 2 * math.pi, -1.0)):
        theta = 0.5 * (high - low) * _NODES + 0.5 * (high + low)
        total += sign * 0.5 * (high - low) * np.dot(_WEIGHTS, function(theta))
    return total / (2 * math.pi)


def window_mean(function, duty, start, end):
    """(1/(end - start)) times the integral of s(theta) function(theta) from start to end.

    start and end are angles in radians and may pass 2 pi; s is the LO of period_mean, repeated.
    """
    if not end > start:
        raise MeasureError("the window must end after it starts")
    cuts = {start, end}
    for turn in range(math.floor(start / (2 * math.pi)), math.floor(end / (2 * math.pi)) + 1):
        for edge in (2 * math.pi * turn, 2 * math.pi * (turn + duty)):
            if start < edge < end:
                cuts.add(edge)
    cuts = sorted(cuts)
    total = 0.0
    for low, high in zip(cuts[:-1], cuts[1:]):
        middle = 0.5 * (low + high) % (2 * math.pi)
        sign = 1.0 if middle < 2 * math.pi * duty else -1.0
        theta = 0.5 * (high - low) * _NODES + 0.5 * (high + low)
        total += sign * 0.5 * (high - low) * np.dot(_WEIGHTS, function(theta))
    return total / (end - start)


class Gilbert:
    """Demodulator: out = offset + mean over a period of s(theta) g(v(theta)), g odd.

    g(x) = sum_j k_j x^j over the odd orders j; x is the differential input in volts.
    """

    def __init__(self, coefficients, offset, duty, orders=ODD_ORDERS):
        if not 0.3 < duty < 0.7:
            raise MeasureError(f"LO duty {duty} is not a square wave's")
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.orders = tuple(orders)
        self.offset = float(offset)
        self.duty = float(duty)

    def g(self, x):
        return sum(k * x**j for k, j in zip(self.coefficients, self.orders))

    def output(self, amplitude, phase=0.0):
        """Averaged output for an input amplitude sin(theta + phase), offset included."""
        return self.offset + period_mean(lambda t: self.g(amplitude * np.sin(t + phase)), self.duty)

    def window_output(self, amplitude, phase, start, end):
        """Mean output over the LO angles start to end for an input amplitude sin(theta + phase)."""
        return self.offset + window_mean(lambda t: self.g(amplitude * np.sin(t + phase)), self.duty, start, end)

    def conversion_gain(self):
        """Small-signal output per input peak for an in-phase tone, k1 (2/pi) sin(pi duty)^2."""
        return self.coefficients[0] * period_mean(np.sin, self.duty)

    @classmethod
    def fit(cls, amplitude, output, duty, orders=ODD_ORDERS):
        """Least squares of the averaged outputs of in-phase tones; the first step has no tone."""
        amplitude = np.asarray(amplitude, dtype=float)
        output = np.asarray(output, dtype=float)
        if len(amplitude) != len(output) or len(amplitude) < len(orders) + 2:
            raise MeasureError("too few Gilbert steps for the fit")
        if amplitude[0] != 0 or np.any(np.diff(amplitude) <= 0):
            raise MeasureError("Gilbert steps: the zero-tone step first, then rising amplitudes")
        scale = amplitude[-1]
        columns = [np.ones_like(amplitude)]
        for j in orders:
            columns.append(np.array([period_mean(lambda t: (a / scale * np.sin(t)) ** j, duty) for a in amplitude]))
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, output, rcond=None)
        coefficients = [solution[1 + n] / scale**j for n, j in enumerate(orders)]
        model = cls(coefficients, solution[0], duty, orders)
        if model.coefficients[0] == 0:
            raise MeasureError("Gilbert fit: no conversion gain")
        return model

    def fit_error_pct(self, amplitude, output):
        """Worst difference of fit and steps, % of each step's tone output (steps after the first)."""
        amplitude = np.asarray(amplitude, dtype=float)
        output = np.asarray(output, dtype=float)
        tone = output[1:] - output[0]
        fitted = np.array([self.output(a) for a in amplitude[1:]]) - self.output(0.0)
        return float(np.max(np.abs(fitted - tone) / np.abs(tone)) * 100)


class Filter:
    """Output filter: integrates OUTP - OUTN over its window in each period and holds the result.

    gain is the held output per DC input. The window runs from open_s after a rising LO edge, when the
    integrator leaves reset, to close_s after the next one, when the hold lets go. With BW high the
    hold is a first-order IIR that takes the share a of each new value.
    """

    def __init__(self, gain, open_s, close_s, a, period=1 / TONE_HZ):
        if not 0 <= close_s < open_s < period:
            raise MeasureError(f"filter window from {open_s} s to {close_s} s after the edge is not inside a period")
        if not 0 < a < 1:
            raise MeasureError(f"IIR share {a} is not between 0 and 1")
        self.gain = float(gain)
        self.start = 2 * math.pi * open_s / period
        self.end = 2 * math.pi * (1 + close_s / period)
        self.a = float(a)
        self.period = float(period)

    def output(self, gilbert, amplitude, phase=0.0):
        """Held OFP - OFN for a tone at the Gilbert input, zero-tone output subtracted."""
        return self.gain * (gilbert.window_output(amplitude, phase, self.start, self.end)
                            - gilbert.window_output(0.0, 0.0, self.start, self.end))

    def iir_periods(self):
        return -1.0 / math.log(1.0 - self.a)

    def noise_bandwidth_hz(self, iir=True):
        """Equivalent noise bandwidth of the held output for white noise at its input."""
        dump = 1.0 / (2 * self.period)
        return dump * self.a / (2 - self.a) if iir else dump


class Chain:
    """IIN to OUT: TIA, C1, post-amp at a gain, C2, Gilbert cell, averaged over whole periods.

    zt (V/A), c1, c2 and post[gain] are complex responses; the tone's phasor at the Gilbert
    input is (Ipp/2) zt c1 post c2 at the tone's frequency, and the output is the Gilbert cell's
    average for that amplitude and phase, less its zero-tone output.
    in_tia (A/rtHz at IIN) and en_post[gain] (V/rtHz at the post-amp input) are the noise.
    """

    def __init__(self, zt, c1, post, c2, gilbert, in_tia=None, en_post=None, filter=None):
        missing = [g for g in GAINS if g not in post or g not in c2]
        if missing:
            raise MeasureError(f"no post-amp response at {missing} dB")
        self.zt = zt
        self.c1 = c1
        self.post = post
        self.c2 = c2
        self.gilbert = gilbert
        self.in_tia = in_tia
        self.en_post = en_post
        self.filter = filter

    def transfer(self, gain, frequency=TONE_HZ):
        """Photocurrent to the Gilbert input, V/A, complex."""
        return self.zt.at(frequency) * self.c1.at(frequency) * self.post[gain].at(frequency) * self.c2[gain].at(frequency)

    def gilbert_input(self, ipp, gain):
        """Tone phasor at the Gilbert input, V peak, for ipp amperes peak-to-peak."""
        return 0.5 * ipp * self.transfer(gain)

    def output(self, ipp, gain):
        """Averaged output, volts, zero-tone output subtracted."""
        phasor = self.gilbert_input(ipp, gain)
        return self.gilbert.output(abs(phasor), np.angle(phasor)) - self.gilbert.output(0.0)

    def filtered_output(self, ipp, gain):
        """Held OFP - OFN, volts, zero-tone output subtracted."""
        if self.filter is None:
            raise MeasureError("the chain has no output filter")
        phasor = self.gilbert_input(ipp, gain)
        return self.filter.output(self.gilbert, abs(phasor), np.angle(phasor))

    def sweep(self, gain, low=None, high=None, points=SWEEP_POINTS):
        """Outputs at log-spaced amplitudes (A pp) from low to high, the band's ends by default."""
        band = BANDS[gain]
        low = band[0] * 1e-9 if low is None else low
        high = band[1] * 1e-9 if high is None else high
        amplitude = np.geomspace(low, high, points)
        return amplitude, np.array([self.output(i, gain) for i in amplitude])

    def linearity_pct(self, gain, low=None, high=None, points=SWEEP_POINTS):
        """Worst deviation from the least-squares line through the origin, % of reading."""
        amplitude, output = self.sweep(gain, low, high, points)
        error, _ = proportional_error(np.concatenate(([0.0], amplitude)), np.concatenate(([0.0], output)))
        return error

    def largest_linear(self, gain, ceiling, limit=LIN_LIMIT_PCT):
        """Largest tone (A pp) whose sweep from the band's bottom stays within limit; None if ceiling does."""
        low = BANDS[gain][0] * 1e-9
        if self.linearity_pct(gain, low, ceiling) <= limit:
            return None
        inside = BANDS[gain][1] * 1e-9
        if self.linearity_pct(gain, low, inside) > limit:
            raise MeasureError(f"{gain} dB: the band itself is past {limit}%")
        # the error rises with the sweep's top: its crossing of the limit, in log amplitude
        def excess(log_top):
            return self.linearity_pct(gain, low, math.exp(log_top)) - limit

        return math.exp(brentq(excess, math.log(inside), math.log(ceiling), xtol=1e-9))

    def input_noise(self, gain, frequency):
        """Input-referred current noise at IIN, A/rtHz: the TIA's, and the post-amp's over zt c1."""
        if self.in_tia is None or self.en_post is None:
            raise MeasureError("the chain has no noise figures")
        front = np.abs(self.zt.at(frequency) * self.c1.at(frequency))
        return np.sqrt(self.in_tia.at(frequency) ** 2 + (self.en_post[gain].at(frequency) / front) ** 2)
