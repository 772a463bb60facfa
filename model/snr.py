import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import numpy as np

from common import MeasureError, command, inline_deck, leaf_cells, read_columns, run_folder, run_ngspice
from noise import folded_noise, shot_noise, smallest_tone, snr_db

DECK = os.path.join(ROOT, "bench", "snr.sp")

TONE_HZ = 50e3
PHOTOCURRENT = 1e-6  # A, the photodiode's DC
TONE_PP = 0.2e-9  # A, the stretch row's tone
BANDWIDTH = 10.0  # Hz, output noise bandwidth
LAST_HARMONIC = 15  # least the deck must reach
SPECTRUM_HZ = (1e3, 1e6)
SCALE_TOLERANCE = 1e-6

NOTE = (
    "note: snr_db is an estimate from .noise at the operating point, because ngspice has no periodic noise "
    "analysis. The Gilbert cell's own noise is left out, because its quad switches at the LO and .noise "
    "would see it stopped on one side. Noise and phase are taken to the Gilbert input."
)


def same_scale(data, path):
    """The scale that wrdata writes before each vector, checked equal in every copy."""
    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], scale, rtol=SCALE_TOLERANCE, atol=0):
            raise MeasureError(f"{path}: column {column + 1} is not the scale of column 1")
    return scale


def read_harmonics(path):
    """Harmonic numbers, input-referred noise in A/rtHz and |H| in V/A from snr_harmonics.txt."""
    data = read_columns(path, 6, least_rows=(LAST_HARMONIC + 1) // 2)
    frequency = same_scale(data, path)
    harmonics, noise, gain = data[:, 1], data[:, 3], data[:, 5]
    odd = np.arange(1, 2 * len(harmonics), 2)
    if not np.allclose(harmonics, odd, rtol=0, atol=1e-6):
        raise MeasureError(f"{path}: harmonics are not 1, 3, 5, ...")
    if not np.allclose(frequency, odd * TONE_HZ, rtol=SCALE_TOLERANCE, atol=0):
        raise MeasureError(f"{path}: frequencies are not the odd harmonics of {TONE_HZ:g} Hz")
    if np.any(noise <= 0) or np.any(gain <= 0):
        raise MeasureError(f"{path}: noise and gain must be above zero")
    return odd, noise, gain


def read_spectrum(path):
    """Frequency in Hz, the TIA's and the whole path's input-referred noise in A/rtHz from snr_noise.txt,
    written with one scale column."""
    data = read_columns(path, 3, least_rows=3)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    low, high = SPECTRUM_HZ
    if frequency[0] > low * (1 + SCALE_TOLERANCE) or frequency[-1] < high * (1 - SCALE_TOLERANCE):
        raise MeasureError(f"{path}: spectrum does not span {low:g} to {high:g} Hz")
    if np.any(data[:, 1:] <= 0):
        raise MeasureError(f"{path}: noise must be above zero")
    return frequency, data[:, 1], data[:, 2]


def read_transfer(path):
    """The complex transfer in V/A at 50 kHz from snr_ac.txt (frequency, real, imaginary)."""
    data = read_columns(path, 3)
    if len(data) != 1 or not np.isclose(data[0, 0], TONE_HZ, rtol=SCALE_TOLERANCE, atol=0):
        raise MeasureError(f"{path}: expected one row at {TONE_HZ:g} Hz")
    return complex(data[0, 1], data[0, 2])


def estimate(harmonics, noise, gain, transfer):
    """The figures from the simulated noise and transfer, shot noise added at the input."""
    if not np.isclose(abs(transfer), gain[0], rtol=0.01):
        raise MeasureError(f"|H| at 50 kHz is {abs(transfer):.4g} V/A from .ac but {gain[0]:.4g} from .noise")
    phase = np.angle(transfer)
    shot = shot_noise(PHOTOCURRENT)
    total = np.sqrt(noise**2 + shot**2)
    noise_eq = folded_noise(harmonics, total, gain)
    return {
        "snr_db": snr_db(TONE_PP, noise_eq, BANDWIDTH, phase),
        "in_pa": noise[0] * 1e12,
        "in_shot_pa": shot * 1e12,
        "in_eq_pa": noise_eq * 1e12,
        "fold_db": 20 * np.log10(noise_eq / total[0]),
        "phase_deg": np.degrees(phase),
        "cos_phase": abs(np.cos(phase)),
        "mds_pa": smallest_tone(noise_eq, BANDWIDTH, 0.0, phase) * 1e12,
    }


def main(argv):
    folder = run_folder(argv)
    for name in ("snr_harmonics.txt", "snr_noise.txt", "snr_ac.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    run_ngspice(folder, "snr", "hokpilot snr noise at 35 dB", inline_deck(DECK, leaf_cells()))

    harmonics, noise, gain = read_harmonics(os.path.join(folder, "snr_harmonics.txt"))
    read_spectrum(os.path.join(folder, "snr_noise.txt"))
    transfer = read_transfer(os.path.join(folder, "snr_ac.txt"))
    figures = estimate(harmonics, noise, gain, transfer)

    print(NOTE)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    command(main, "snr")
