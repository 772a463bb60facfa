import numpy as np

ELECTRON_CHARGE = 1.602176634e-19  # C


def shot_noise(current):
    """Shot noise density sqrt(2 q I) of a DC current: current in A, result in A/rtHz."""
    return np.sqrt(2 * ELECTRON_CHARGE * np.abs(current))


def folded_noise(harmonics, noise, gain):
    """Equivalent input noise density of a square-wave demodulator, in A/rtHz.

    The LO (4/pi) sum sin(n w t)/n passes the noise at each odd harmonic n f0 with weight 1/n^2
    against the fundamental, so N_eq^2 = sum i_n^2 |H(n f0)/H(f0)|^2 / n^2. harmonics holds the odd
    n, starting at 1; noise the input-referred densities at n f0 in A/rtHz; gain the chain's gain
    magnitude at n f0 (any unit, V/A from .noise).
    """
    harmonics = np.asarray(harmonics, dtype=float)
    noise = np.asarray(noise, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if not harmonics.ndim == 1 or harmonics.shape != noise.shape or harmonics.shape != gain.shape:
        raise ValueError("harmonics, noise and gain must be vectors of one length")
    if harmonics.size == 0 or harmonics[0] != 1:
        raise ValueError("the harmonics must start at the fundamental, n = 1")
    if np.any(harmonics % 2 != 1) or np.any(np.diff(harmonics) <= 0):
        raise ValueError("the harmonics must be odd whole numbers in rising order")
    if np.any(noise < 0) or gain[0] <= 0:
        raise ValueError("noise must not be negative and the gain at f0 must be above zero")

    weight = (gain / gain[0]) ** 2 / harmonics**2
    return float(np.sqrt(np.sum(noise**2 * weight)))


def snr_db(tone_pp, noise_eq, bandwidth, phase=0.0):
    """SNR in dB of a tone of tone_pp A peak-to-peak, phase rad from the LO, in an output noise
    bandwidth in Hz, with noise_eq the equivalent input noise density in A/rtHz.

    SNR = (Ipp/2)^2 cos^2(phase) / (2 B N_eq^2), which for a sine LO is Irms^2 / (B i^2).
    """
    signal = (tone_pp / 2) ** 2 * np.cos(phase) ** 2
    return float(10 * np.log10(signal / (2 * bandwidth * noise_eq**2)))


def smallest_tone(noise_eq, bandwidth, snr=0.0, phase=0.0):
    """The tone in A peak-to-peak that gives snr dB in an output noise bandwidth in Hz, with noise_eq
    in A/rtHz and phase in rad from the LO; the inverse of snr_db."""
    return float(2 * np.sqrt(2 * bandwidth * noise_eq**2 * 10 ** (snr / 10)) / np.abs(np.cos(phase)))
