import math
import os

import numpy as np

from common import MeasureError, command, read_columns, run_folder
import periods

TONE_HZ = 50e3
HARMONICS = 9
# the deck's sequence in periods: zero from the release at 2, then 8 periods a step, twice the top last
STEP_STARTS = (2, 10, 18, 26, 34)
STEP_PERIODS = 8
OVERLOAD_END = 39


def proportional_error(amplitude, reading):
    """Worst deviation from the least-squares line through the origin, % of reading.

    The first row is the zero-tone step and is subtracted from the others.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    reading = np.asarray(reading, dtype=float)
    if len(amplitude) < 3 or amplitude[0] != 0:
        raise MeasureError("need the zero-tone step first and at least two tone steps")
    if np.any(amplitude[1:] <= 0) or np.any(np.diff(amplitude) <= 0):
        raise MeasureError("tone amplitudes must rise from step to step")
    tone = amplitude[1:]
    signal = reading[1:] - reading[0]
    if np.any(signal == 0):
        raise MeasureError("a tone step reads exactly the zero-tone output")
    slope = float(np.dot(tone, signal) / np.dot(tone, tone))
    residual = signal - slope * tone
    return float(np.max(np.abs(residual / signal)) * 100.0), slope


def harmonic_distortion_dbc(time, value, frequency=TONE_HZ, harmonics=HARMONICS):
    """THD of a uniformly sampled record of whole periods, in dBc."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 8 * harmonics:
        raise MeasureError("too few samples for the harmonics asked")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise MeasureError("samples are not uniform in time")
    span = time[-1] - time[0] + np.mean(step)
    periods = span * frequency
    if abs(periods - round(periods)) > 0.01 or round(periods) < 1:
        raise MeasureError(f"record holds {periods:.3f} periods, not a whole number")
    phase = 2 * math.pi * frequency * (time - time[0])
    amplitudes = []
    for order in range(1, harmonics + 1):
        component = 2 * np.mean(value * np.exp(-1j * order * phase))
        amplitudes.append(abs(component))
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if distortion == 0:
        raise MeasureError("no distortion at all: the record is not a simulated waveform")
    return 20 * math.log10(distortion / fundamental)


def overload_resets(time, rst, period):
    """Rising edges of rst over the twice-the-top step at the end of the sequence."""
    overload = (time > STEP_STARTS[4] * period) & (time <= OVERLOAD_END * period)
    return len(periods.rising_edges(time[overload], rst[overload]))


def main(argv):
    folder = run_folder(argv)
    # lin_steps.txt: tone in nA peak-to-peak, averaged output in uV; the zero-tone step first
    steps = read_columns(os.path.join(folder, "lin_steps.txt"), 2, least_rows=3)
    if len(steps) != len(STEP_STARTS) - 1:
        raise MeasureError(f"lin_steps.txt holds {len(steps)} steps, {len(STEP_STARTS) - 1} expected")
    error, slope = proportional_error(steps[:, 0], steps[:, 1])
    period = float(read_columns(os.path.join(folder, "lin_period.txt"), 1)[0, 0])
    wave = read_columns(os.path.join(folder, "lin_wave.txt"), 2, least_rows=64)
    thd = harmonic_distortion_dbc(wave[:, 0], wave[:, 1], frequency=1 / period)
    time, wave = periods.read_wave(os.path.join(folder, "lin_reset.txt"), ["rst"])
    print(f"err_pct = {error:.4f}")
    print(f"slope_mv_per_na = {slope / 1000:.6f}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"ov_resets = {overload_resets(time, wave['rst'], period)}")


if __name__ == "__main__":
    command(main, "lin")
