"""Chain records with known answers for the measurement tests: LO, demodulated and filtered outputs."""
import math

import numpy as np

PERIOD = 20e-6
POINTS = 400
FILTER_GAIN = 4.0
UPDATE_DELAY = 0.5e-6


def time_scale(periods):
    # samples half a step off the LO edges, so each edge lies midway between two samples
    step = PERIOD / POINTS
    return (np.arange(periods * POINTS) + 0.5) * step


def logic(time, intervals):
    """1 inside any (start, end) interval, else 0."""
    level = np.zeros(len(time))
    for start, end in intervals:
        level[(time >= start) & (time < end)] = 1.0
    return level


def record(readings, zero=5e-3, valid=(), rst=(), periods=None):
    """readings[k]: OUTP - OUTN's mean over period k less zero. OFP - OFN holds FILTER_GAIN times the
    previous period's whole mean from UPDATE_DELAY after each rising LO edge."""
    periods = periods or len(readings)
    time = time_scale(periods)
    phase = (time / PERIOD) % 1.0
    index = np.minimum((time // PERIOD).astype(int), len(readings) - 1)
    value = np.asarray(readings, dtype=float)
    vout = zero + value[index] * (math.pi / 2) * np.abs(np.sin(2 * math.pi * phase))
    held_index = np.where(phase * PERIOD >= UPDATE_DELAY, index - 1, index - 2)
    vfilt = np.where(held_index >= 0, FILTER_GAIN * (zero + value[np.maximum(held_index, 0)]), 0.0)
    wave = {
        "vout": vout,
        "vfilt": vfilt,
        "lo": (phase < 0.5).astype(float),
        "rst": logic(time, rst),
        "valid": logic(time, valid),
    }
    return time, wave


def write_wave(path, time, wave, names):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write("".join(f" {t:.12e} {wave[name][k]:.12e}" for name in names) + "\n")
