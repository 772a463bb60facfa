import os

import numpy as np

from common import MeasureError, command, run_folder
import periods

WAVE = ["vout", "vfilt", "lo", "rst", "valid"]
# VALID rises a gate delay after the LO edge that starts its first valid period
GUARD_PERIODS = 0.01


def read_plan(path):
    """The deck's sequence: 'period P', 'zero A B', 'settled A B', 'step NAME T END', 'refstop NAME T START END'."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    plan = {"steps": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "period" and len(words) == 2:
                    plan["period"] = float(words[1])
                elif words[0] in ("zero", "settled") and len(words) == 3:
                    plan[words[0]] = (float(words[1]), float(words[2]))
                elif words[0] == "step" and len(words) == 4:
                    plan["steps"].append((words[1], float(words[2]), None, float(words[3])))
                elif words[0] == "refstop" and len(words) == 5:
                    plan["steps"].append((words[1], float(words[2]), float(words[3]), float(words[4])))
                else:
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a plan line: {line.strip()!r}") from None
    for key in ("period", "zero", "settled"):
        if key not in plan:
            raise MeasureError(f"{path}: no {key} line")
    if not plan["steps"]:
        raise MeasureError(f"{path}: no step")
    return plan


class Record:
    """One chain transient: OUTP - OUTN, OFP - OFN, and lop, rst and VALID as 0 to 1 levels."""

    def __init__(self, time, wave, period):
        self.time = time
        self.wave = wave
        self.period = period
        self.edges = periods.rising_edges(time, wave["lo"])
        if len(self.edges) < 3:
            raise MeasureError("fewer than three rising LO edges in the record")
        self.starts, self.ends, self.means = periods.period_means(time, wave["vout"], self.edges)
        guard = GUARD_PERIODS * period
        self.counted = np.array([periods.high_throughout(time, wave["valid"], a + guard, b)
                                 for a, b in zip(self.starts, self.ends)])
        self.held = periods.held(time, self.edges) & (wave["valid"] > 0.5)

    def readings(self, start, end):
        """OUTP - OUTN over the whole periods inside [start, end], and OFP - OFN held there, VALID high."""
        inside = (self.starts >= start) & (self.ends <= end)
        if not np.any(inside) or not np.all(self.counted[inside]):
            raise MeasureError(f"VALID is not high over every period from {start:.6g} to {end:.6g} s")
        raw = float(np.mean(self.means[inside]))
        filtered = periods.window_mean(self.time, self.wave["vfilt"], start, end, self.held)
        return raw, filtered

    def segment(self, step, end, raw, filtered):
        """Worst errors after a step, % of the settled reading, with VALID high; VALID's return; resets."""
        raw_set, raw_zero = raw
        filt_set, filt_zero = filtered
        # a segment with no whole period, or no held sample, read with VALID high after the step has
        # no figure: it fails rather than reading 0
        if not np.any((self.starts >= step) & (self.ends <= end) & self.counted):
            raise MeasureError(f"no whole period with VALID high between {step:.6g} and {end:.6g} s")
        overlap = (self.ends > step) & (self.starts < end) & self.counted
        raw_err = float(np.max(np.abs(self.means[overlap] - raw_set)) / abs(raw_set - raw_zero) * 100)
        inside = (self.time > step) & (self.time <= end) & self.held
        if not np.any(inside):
            raise MeasureError(f"no held OFP - OFN sample with VALID high between {step:.6g} and {end:.6g} s")
        filt_err = float(np.max(np.abs(self.wave["vfilt"][inside] - filt_set)) / abs(filt_set - filt_zero) * 100)
        after = (self.time > step) & (self.time <= end)
        valid = self.wave["valid"][after]
        back = 0.0
        if np.any(valid < 0.5):
            if valid[-1] < 0.5:
                raise MeasureError(f"VALID is still low at {end:.6g} s, the end of the step at {step:.6g} s")
            rises = periods.rising_edges(self.time[after], valid)
            back = (rises[-1] - step) / self.period
        resets = len(periods.rising_edges(self.time[after], self.wave["rst"][after]))
        return raw_err, filt_err, back, resets

    def first_low(self, start, end):
        """Periods from start to VALID's first fall before end."""
        inside = (self.time >= start) & (self.time <= end)
        falls = periods.falling_edges(self.time[inside], self.wave["valid"][inside])
        if len(falls) == 0:
            raise MeasureError(f"VALID never falls between {start:.6g} and {end:.6g} s")
        return (falls[0] - start) / self.period


def figures(plan, record):
    zero = record.readings(*plan["zero"])
    settled = record.readings(*plan["settled"])
    if settled[0] == zero[0] or settled[1] == zero[1]:
        raise MeasureError("the settled reading equals the zero-tone reading")
    raw = (settled[0], zero[0])
    filtered = (settled[1], zero[1])
    out = {
        "reading_mv": (settled[0] - zero[0]) * 1e3,
        "filt_reading_mv": (settled[1] - zero[1]) * 1e3,
    }
    for name, step, restart, end in plan["steps"]:
        if restart is None:
            raw_err, filt_err, back, resets = record.segment(step, end, raw, filtered)
            out[f"{name}_valid_periods"] = back
        else:
            out[f"{name}_low_periods"] = record.first_low(step, restart)
            raw_err, filt_err, back, resets = record.segment(restart, end, raw, filtered)
            out[f"{name}_valid_periods"] = back
        out[f"{name}_out_err_pct"] = raw_err
        out[f"{name}_filt_err_pct"] = filt_err
        out[f"{name}_resets"] = resets
    return out


def main(argv):
    folder = run_folder(argv)
    plan = read_plan(os.path.join(folder, "steps_plan.txt"))
    time, wave = periods.read_wave(os.path.join(folder, "steps_wave.txt"), WAVE)
    for name, value in figures(plan, Record(time, wave, plan["period"])).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    command(main, "steps")
