"""usage: python3 scripts/stress.py [--again] [COUNT]

Runs COUNT chain decks (bench stress, default 16) at each of ff_cold, ss_cold and fs_cold_3v6, with seeded
random SETTLE release phases, gains and tone steps, through signoff sim with the sign-off's own deck
options, and writes doc/stress.md; exits 1 if any deck did not complete. --again writes the record from
the logs of the last run without simulating.
"""
import concurrent.futures
import os
import random
import re
import sys

from crossings import ROOT, simulate

CONFIG = "corners/crossings.toml"
DOCUMENT = "doc/stress.md"
CORNERS = ["ff_cold", "ss_cold", "fs_cold_3v6"]
SEED = 20261223
END_US = 680.0
TIMEOUT_S = 3600
PARALLEL = int(os.environ.get("STRESS_JOBS", "4"))
TOP = {15: 200.0, 25: 60.0, 35: 20.0}


class StressError(Exception):
    pass


def cases(count, seed=SEED):
    """Every deck's corner and parameters, drawn from one seeded generator, corner by corner."""
    draw = random.Random(seed)
    found = []
    for corner in CORNERS:
        for number in range(count):
            gain = draw.choice(sorted(TOP))
            steps = [round(draw.uniform(0.0, 2.0 * TOP[gain]), 3) for _ in range(3)]
            release = round(draw.uniform(21.0, 59.0), 3)
            found.append({"name": f"{corner}-{number:02d}", "corner": corner, "gain": gain,
                          "release_us": release, "a1": steps[0], "a2": steps[1], "a3": steps[2]})
    return found


def folder(case):
    return os.path.join("build", "stress", case["name"])


def command(case):
    line = ["signoff", "sim", CONFIG, "stress", "--corner", case["corner"], "-j", "1", "--out", folder(case)]
    for name in ("gain", "release_us", "a1", "a2", "a3"):
        line += ["--at", f"{name}={case[name]}"]
    return line


def stopped_at(log):
    """The simulated time at which ngspice gave up, in us, from its run log; None if it names none."""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log) or \
        re.search(r"time = ([-+0-9.eE]+), timestep = ", log)
    return float(match.group(1)) * 1e6 if match else None


def verdict(output, log):
    """(completed, detail) from signoff sim's output and the run's ngspice log."""
    figures = dict(re.findall(r"(?m)^(end_us|zero_mv|step1_mv|step2_mv|step3_mv) = (\S+)\s*$", log))
    if len(figures) == 5 and all(re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", value, re.I) for value in figures.values()) \
            and float(figures["end_us"]) >= END_US - 0.1 and not re.search(r"(?i)\berror\b", output):
        return True, "; ".join(f"{name} {figures[name]}" for name in ("zero_mv", "step1_mv", "step2_mv", "step3_mv"))
    if "Transient op failed" in log or "operating point could not be simulated" in log:
        return False, "no operating point"
    time = stopped_at(log)
    if time is not None:
        return False, f"timestep too small at {time:.4f} us"
    if "end_us" in figures:
        return False, f"ended at {float(figures['end_us']):.4f} us"
    return False, "no figures printed and no stop time in the log"


def logs(case):
    """signoff sim's output and the ngspice log of a deck's last run; empty where missing."""
    output, log = "", ""
    for base, _, files in os.walk(os.path.join(ROOT, folder(case))):
        for name, text in (("stress.log", "output"), ("run.log", "log")):
            if name in files:
                with open(os.path.join(base, name), errors="replace") as handle:
                    if text == "output":
                        output = handle.read()
                    else:
                        log = handle.read()
    return output, log


def execute(case):
    output, returncode = simulate(command(case), TIMEOUT_S)
    if returncode is None:
        return False, f"timed out after {TIMEOUT_S} s"
    os.makedirs(os.path.join(ROOT, folder(case)), exist_ok=True)
    with open(os.path.join(ROOT, folder(case), "stress.log"), "w") as handle:
        handle.write(output)
    return verdict(*logs(case))


def document(count, table):
    completed = sum(1 for _, done, _ in table if done)
    lines = [
        "# Release-edge stress runs",
        "",
        "Chain transients with the couplers let go at a random phase and random tone steps, to show that the",
        "sign-off's own deck options carry every chain deck through the release edge and the steps. Each deck",
        "is bench stress: SETTLE falls at a time drawn between 21 and 59 us (the release follows at the next",
        "rising LO edge), then 8 periods of no tone and three steps of 8 periods at amplitudes drawn between",
        "zero and twice the band top, at a gain drawn from 15, 25 and 35 dB. The draws come from one seeded",
        f"generator (seed {SEED}), {count} decks a corner at {', '.join(CORNERS)}, one thread a run. The",
        "drawn blocks are simulated as their extracted layouts, the rest as schematics, as in the sign-off.",
        "",
        "The release edge is where such decks stopped before. At the first rising LO edge after SETTLE falls,",
        "the release flip-flop's slave flips, rst falls across the four reset gates and lop rises, all within",
        "a nanosecond. Newton resolves these switchings inside one time step, and the PSP models limit no",
        "iterate, so the iterates overshoot, to tens of volts at every REF edge (doc/failures.md); where one",
        "overflows, every shorter retry of that step fails too. Whether it overflows depends on the step the",
        "solver happens to take at the edge, and that follows from all that came before, so a deck that",
        "differs from bench lin only in its tone steps can stop where lin runs. The decks below vary",
        "exactly that history.",
        "",
        "The table was made by",
        "",
        f"    make stress    # python3 scripts/stress.py {count}",
        "",
        f"{len(table)} decks run, {completed} completed.",
        "",
        "| deck | corner | gain | SETTLE falls, us | steps, nA pp | result |",
        "|---|---|---|---|---|---|",
    ]
    for case, done, detail in table:
        steps = f"{case['a1']}, {case['a2']}, {case['a3']}"
        result = ("completed: " if done else "FAILED: ") + detail
        lines.append(f"| {case['name']} | {case['corner']} | {case['gain']} | {case['release_us']} | {steps} | {result} |")
    misses = [f"- {case['name']} at {case['corner']}: {detail}" for case, done, detail in table if not done]
    lines += ["", "## Misses", ""] + (misses or ["None."]) + [""]
    return "\n".join(lines)


def main(arguments):
    again = "--again" in arguments
    arguments = [word for word in arguments if word != "--again"]
    count = int(arguments[0]) if arguments else 16
    if count < 1:
        raise StressError("COUNT must be at least 1")
    chosen = cases(count)
    if again:
        results = [verdict(*logs(case)) for case in chosen]
    else:
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            results = list(pool.map(execute, chosen))
    table = [(case, done, detail) for case, (done, detail) in zip(chosen, results)]
    with open(os.path.join(ROOT, DOCUMENT), "w") as handle:
        handle.write(document(count, table))
    failed = [case["name"] for case, done, _ in table if not done]
    print(f"stress: {len(table)} decks, {len(table) - len(failed)} completed" + (f"; failed: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
