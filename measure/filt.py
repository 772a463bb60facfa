import os

import numpy as np

from common import MeasureError, command, read_columns, run_folder
from lin import STEP_PERIODS, STEP_STARTS, proportional_error
import periods

# bench filt runs lin's sequence up to the top step: zero from the release at 2, then 8 periods a step
STEPS = STEP_STARTS[:4]
WAVE = ["vout", "vfilt", "lo", "valid"]


def filter_figures(time, wave, period, amplitude):
    """The output filter over the lin sequence: its readings' line, ripple and settling.

    Each step's held reading is OFP - OFN over its last 3 periods, outside the update windows and with
    VALID high; the ripple is the peak-to-peak there, % of the step's reading; the settling is the
    worst held OFP - OFN over the period after the first period whose OUTP - OUTN mean comes within 1%
    of the top step's reading, % of the filter's top reading.
    """
    edges = periods.rising_edges(time, wave["lo"])
    held = periods.held(time, edges) & (wave["valid"] > 0.5)
    readings, spreads = [], []
    for start in STEPS:
        end = start + STEP_PERIODS
        inside = (time >= (end - 3) * period) & (time <= end * period) & held
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no held OFP - OFN with VALID high in the step from period {start}")
        readings.append(float(np.mean(wave["vfilt"][inside])))
        spreads.append(float(np.ptp(wave["vfilt"][inside])))
    error, _ = proportional_error(amplitude, readings)
    ripple = max(spreads[k] / abs(readings[k] - readings[0]) * 100 for k in range(1, len(STEPS)))

    starts, ends, means = periods.period_means(time, wave["vout"], edges)
    top = STEPS[-1] * period
    final = np.mean(means[(starts >= top + 2.5 * period) & (ends <= top + 8.5 * period)])
    zero = np.mean(means[(starts >= 4.5 * period) & (ends <= 10.5 * period)])
    after = np.nonzero((starts >= top - 0.5 * period) & (ends <= top + 8.5 * period))[0]
    close = [k for k in after if abs(means[k] - final) <= 0.01 * abs(final - zero)]
    if not close or close[0] + 1 >= len(starts):
        raise MeasureError("OUTP - OUTN never settles within 1% in the top step")
    following = close[0] + 1
    inside = (time >= starts[following]) & (time <= ends[following]) & held
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no held OFP - OFN in the period after OUTP - OUTN settles")
    top_reading = readings[-1] - readings[0]
    settle = float(np.max(np.abs(wave["vfilt"][inside] - readings[-1])) / abs(top_reading) * 100)
    return {"filt_err_pct": error, "filt_ripple_pct": ripple, "filt_settle_pct": settle,
            "filt_top_mv": top_reading * 1e3}


def main(argv):
    folder = run_folder(argv)
    # filt_steps.txt: each step's tone in nA peak-to-peak, the zero-tone step first
    amplitude = read_columns(os.path.join(folder, "filt_steps.txt"), 1)[:, 0]
    if len(amplitude) != len(STEPS):
        raise MeasureError(f"filt_steps.txt holds {len(amplitude)} steps, {len(STEPS)} expected")
    period = float(read_columns(os.path.join(folder, "filt_period.txt"), 1)[0, 0])
    time, wave = periods.read_wave(os.path.join(folder, "filt_wave.txt"), WAVE)
    for name, value in filter_figures(time, wave, period, amplitude).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    command(main, "filt")
