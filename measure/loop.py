import math
import os

import numpy as np

from common import MeasureError, command, read_columns, run_folder


def read_sweep(path):
    data = read_columns(path, 3, least_rows=3)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{path}: frequencies not positive and increasing")
    return freq, data[:, 1] + 1j * data[:, 2]


def loop_phase_deg(gain):
    # The lowest frequency sets the branch: a loop whose gain there is negative starts at
    # -180 deg. With left-half-plane poles it feeds back positively and its margin comes out
    # at or below zero. Where the circuit left when the loop is broken has a right-half-plane
    # pole (the post-amp's CM loop at 15 and 25 dB: its ladders feed the output CM back in
    # phase), the phase rises from -180 deg and the margin is read at the crossing as usual.
    phase = np.unwrap(np.angle(gain))
    first = phase[0]
    if gain[0].real < 0 and first > 0:
        first -= 2 * math.pi
    phase = phase - phase[0] + first
    return np.degrees(phase)


def phase_margin(freq, gain):
    """Worst phase margin over every downward unity crossing, and its frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency: no loop to judge")
    phase = loop_phase_deg(gain)
    level = 20 * np.log10(magnitude)
    logf = np.log10(freq)
    crossings = []
    for i in range(len(freq) - 1):
        if level[i] > 0 >= level[i + 1]:
            share = level[i] / (level[i] - level[i + 1])
            crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
            crossing_freq = 10 ** (logf[i] + share * (logf[i + 1] - logf[i]))
            crossings.append((180.0 + crossing_phase, crossing_freq))
    if not crossings:
        raise MeasureError("loop gain never falls through one: extend the sweep")
    return min(crossings)


def print_margins(folder):
    """DM and CM margins and crossings from the loop gains a deck wrote in folder."""
    for mode in ("dm", "cm"):
        freq, gain = read_sweep(os.path.join(folder, f"loop_{mode}.txt"))
        margin, crossing = phase_margin(freq, gain)
        print(f"{mode}_pm_deg = {margin:.2f}")
        print(f"{mode}_fc_mhz = {crossing / 1e6:.4f}")


def main(argv):
    print_margins(run_folder(argv))


if __name__ == "__main__":
    command(main, "loop")
