import os

import numpy as np

from common import MeasureError, command, read_columns, run_folder
from loop import phase_margin, read_sweep

# leak of the integrator over a period, 2/A at a gain of 4: 0.2% at 60 dB
LEAST_GAIN = 1000


def input_cm_range(icm, ocm, gain, least=LEAST_GAIN):
    """Lowest and highest input CM of the run of points, about the one nearest the output CM
    (the state after a reset), where the amplifier's DC gain is at least `least`."""
    start = int(np.argmin(np.abs(icm - ocm)))
    if gain[start] < least:
        raise MeasureError(f"DC gain {gain[start]:.0f} at the reset state's input CM, under {least}")
    low = start
    while low > 0 and gain[low - 1] >= least:
        low -= 1
    high = start
    while high < len(gain) - 1 and gain[high + 1] >= least:
        high += 1
    return icm[low], icm[high]


def read_cm_sweep(folder):
    """Input CM, output CM and DC gain from the sweeps down and up from the reset state.

    wrdata writes each vector beside the sweep's scale (vshift), so the three are columns 1, 3, 5.
    """
    parts = [read_columns(os.path.join(folder, f"icm_{way}.txt"), 6, least_rows=3) for way in ("down", "up")]
    data = np.concatenate(parts)
    data = data[np.argsort(data[:, 1])]
    icm, ocm, gain = data[:, 1], data[:, 3], data[:, 5]
    if np.any(np.diff(icm) < 0):
        raise MeasureError(f"{folder}: input CM not in order")
    return icm, ocm, gain


def main(argv):
    folder = run_folder(argv)
    for loop in ("int_dm", "int_cm", "buf_dm", "buf_cm"):
        freq, gain = read_sweep(os.path.join(folder, f"loop_{loop}.txt"))
        margin, crossing = phase_margin(freq, gain)
        print(f"{loop}_pm_deg = {margin:.2f}")
        print(f"{loop}_fc_mhz = {crossing / 1e6:.4f}")
    low, high = input_cm_range(*read_cm_sweep(folder))
    print(f"int_icm_low_v = {low:.3f}")
    print(f"int_icm_high_v = {high:.3f}")


if __name__ == "__main__":
    command(main, "ofilt_loop")
