"""usage: python3 scripts/recovery.py [--again] [--bench NAME,...] [--corner NAME,...]

Runs, outside CI, the whole receiver's step-recovery bench (steps), REF's return (refret) and the output
filter's bench (filt) at the five sign-off corners, the power-up bench on the 1 ms ramp at tt, ss_cold and
ff_hot, and the lin and filt benches at 25 dB with a 20 kHz and a 100 kHz pilot at tt, ss_cold and ss_hot,
through signoff sim on corners/recovery.toml, and writes doc/recovery.md; exits 1 if any run failed,
missed a row or was not run. --again takes each run that has a log from the last one and simulates only
those without. --bench and --corner run only those cases; the others keep their last log where there is
one and are listed as not run where there is none.
"""
import concurrent.futures
import os
import re
import sys

from crossings import ROOT, judge, simulate
from datasheet import configuration

CONFIG = "corners/recovery.toml"
DOCUMENT = "doc/recovery.md"
PARALLEL = int(os.environ.get("RECOVERY_JOBS", "4"))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]

STEP_FIGURES = ["up_out_err_pct", "up_filt_err_pct", "up_valid_periods", "down_out_err_pct",
                "down_filt_err_pct", "down_valid_periods"]
CASES = []
for corner in CORNERS:
    for gain, extra in ((15, []), (35, ["under_out_err_pct", "under_filt_err_pct", "under_resets"])):
        CASES.append({"bench": "steps", "corner": corner, "at": {"gain": gain},
                      "figures": STEP_FIGURES + extra})
REF_FIGURES = [f"{bw}_{figure}" for bw in ("bwlow", "bwhigh")
               for figure in ("low_periods", "out_err_pct", "filt_err_pct")]
for corner in CORNERS:
    for hold in (0, 1):
        CASES.append({"bench": "refret", "corner": corner, "at": {"gain": 15, "hold": hold},
                      "figures": REF_FIGURES})
FILTER_FIGURES = ["filt_err_pct", "filt_ripple_pct", "filt_settle_pct"]
for corner in CORNERS:
    CASES.append({"bench": "filt", "corner": corner, "at": {"gain": 25}, "figures": FILTER_FIGURES})
for corner in ["tt", "ss_cold", "ff_hot"]:
    CASES.append({"bench": "powerup", "corner": corner, "at": {"ramp_us": 1000},
                  "figures": ["release_lead_us", "couple_err_mv", "vout_mv"]})
for pilot in (20, 100):
    for corner in ["tt", "ss_cold", "ss_hot"]:
        CASES.append({"bench": "lin", "corner": corner, "at": {"gain": 25, "pilot_khz": pilot},
                      "figures": ["err_pct", "thd_dbc", "ov_resets"]})
        CASES.append({"bench": "filt", "corner": corner, "at": {"gain": 25, "pilot_khz": pilot},
                      "figures": FILTER_FIGURES})


def at_point(row, case):
    """False where the row's own at lists one of the case's parameters without the case's value."""
    for key, value in case["at"].items():
        values = row.get("at", {}).get(key)
        if values is not None and value not in (values if isinstance(values, list) else [values]):
            return False
    return True


def rows_for(config, case):
    """Names of the configuration's rows that judge one of the figures the case is run for."""
    # the locked rows come in through the configuration's include
    spec = configuration(config).get("spec", [])
    wanted = {f"{case['bench']}.{figure}" for figure in case["figures"]}
    # the runs take no mismatch samples (--samples 0), so the sample rows are not theirs
    names = [row["name"] for row in spec
             if row.get("figure") in wanted and not row.get("samples") and at_point(row, case)]
    if not names:
        raise SystemExit(f"recovery: no row of {config} judges a figure of {case['bench']} {case['at']}")
    return names


def judge_at(case, returncode, text, rows):
    """judge() on the rows in `rows` alone. signoff sim judges every row of the bench at the point it is
    given, so a row whose figure the deck gives only at another point (gain, ramp) reads 'not measured'
    and the exit is 1; such rows are set aside and named, and the exit counts as 0 only when they alone
    were not met."""
    outside = {}
    kept = []
    for line in text.splitlines():
        match = re.match(r"^row (\S+), ([^:]+):", line)
        if match and match.group(1) not in rows:
            outside[match.group(1)] = match.group(2).strip()
            continue
        kept.append(line)
    kept_text = "\n".join(kept) + "\n"
    explained = returncode == 1 and any(not status.startswith("met") for status in outside.values())
    shown, word, passed = judge(case, 0 if explained else returncode, kept_text)
    if explained and not passed:
        word += f"; signoff sim exit {returncode}"
    if outside:
        word += "; not judged here, their rows hold at another point of the bench: " + ", ".join(sorted(outside))
    return shown, word, passed


def name(case):
    return case["corner"] + "".join(f"-{key}{value}" for key, value in case["at"].items())


def folder(case):
    return os.path.join("build", "signoff", "recovery", case["bench"], name(case))


def command(case):
    line = ["signoff", "sim", CONFIG, case["bench"], "--corner", case["corner"], "-j", "1", "--samples", "0",
            "--out", folder(case)]
    for key, value in case["at"].items():
        line += ["--at", f"{key}={value}"]
    return line


def execute(case):
    # no time limit: the 20 kHz runs of the whole receiver take most of an hour on a loaded machine
    text, returncode = simulate(command(case), timeout=None)
    os.makedirs(os.path.join(ROOT, folder(case)), exist_ok=True)
    with open(os.path.join(ROOT, folder(case), "recovery.log"), "w") as handle:
        handle.write(text)
    with open(os.path.join(ROOT, folder(case), "recovery.exit"), "w") as handle:
        handle.write(f"{returncode}\n")
    return judge_at(case, returncode, text, rows_for(CONFIG, case))


def earlier(case):
    path = os.path.join(ROOT, folder(case), "recovery.log")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        text = handle.read()
    with open(os.path.join(ROOT, folder(case), "recovery.exit")) as handle:
        word = handle.read().strip()
    return judge_at(case, None if word == "None" else int(word), text, rows_for(CONFIG, case))


def document(table):
    lines = [
        "# Step recovery, REF's return, the output filter and the slow power-up",
        "",
        "CI runs none of these: each run of the whole receiver's step-recovery bench (bench/steps.sp),",
        "REF-return bench (bench/refret.sp) and output-filter bench (bench/filt.sp) took 29 to 84 minutes",
        "in the last CI that held them, and the power-up bench on the 1 ms ramp (bench/powerup.sp) 50",
        "minutes. Here steps (15 and 35 dB),",
        "refret (15 dB, REF resuming high and low) and filt (25 dB) run at the five sign-off corners, powerup",
        "on the 1 ms ramp at tt, ss_cold and ff_hot, and the lin and filt benches at 25 dB with the pilot at",
        "20 kHz and at 100 kHz at tt, ss_cold and ss_hot.",
        "Every figure comes from `signoff sim`",
        "on corners/recovery.toml (the sign-off configuration with these benches and their rows), with the",
        "drawn blocks as their extracted layouts; the verdict quotes its rows, whose limits are the",
        "configuration's. A run is judged on the rows of the figures it is",
        "run for (the step deck steps just under the threshold at 35 dB only; lin at 25 dB",
        "is judged on the lin and thd rows, which CI runs at 35 dB); signoff sim also judges the bench's",
        "other rows, finds them not measured and exits 1, and the verdict names them.",
        "A run that failed, printed no figure or missed a row is marked FAILED; one left out of the run that",
        "wrote this record, with no log of an earlier one, is marked NOT RUN. Each run's deck and log are",
        "under build/signoff/recovery/.",
        "",
        "The table was made by",
        "",
        "    make recovery    # python3 scripts/recovery.py",
        "",
        "| bench | corner | at | figures | verdict |",
        "|---|---|---|---|---|",
    ]
    for case, shown, verdict in table:
        at = " ".join(f"{key}={value}" for key, value in case["at"].items())
        lines.append(f"| {case['bench']} | {case['corner']} | {at} | {shown} | {verdict} |")
    failed = sum(1 for *_, verdict in table if verdict.startswith("FAILED"))
    missing = sum(1 for *_, verdict in table if verdict.startswith("NOT RUN"))
    lines += ["", f"{len(table)} runs, {failed} failed, {missing} not run.", ""]
    return "\n".join(lines)


def chosen(argv):
    """(again, case filter) from the command line; None where it is not understood."""
    again = False
    only = {"bench": None, "corner": None}
    words = list(argv[1:])
    while words:
        word = words.pop(0)
        if word == "--again":
            again = True
        elif word in ("--bench", "--corner") and words:
            names = [name for name in words.pop(0).split(",") if name]
            if not names:
                return None
            only[word[2:]] = set(names)
        else:
            return None
    for key, names in only.items():
        known = {case[key] for case in CASES}
        if names is not None and not names <= known:
            print(f"recovery: no case has {key} {', '.join(sorted(names - known))}", file=sys.stderr)
            return None
    return again, lambda case: all(names is None or case[key] in names for key, names in only.items())


NOT_RUN = ("-", "NOT RUN: left out of this run of the record, and no log of an earlier one")


def main(argv):
    parsed = chosen(argv)
    if parsed is None:
        print(__doc__, file=sys.stderr)
        return 2
    again, wanted = parsed
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        # a case left out keeps its last log; one asked for is simulated unless --again finds its log
        kept = [earlier(case) if again or not wanted(case) else None for case in CASES]
        futures = []
        for case, result in zip(CASES, kept):
            if result is None and not wanted(case):
                result = NOT_RUN + (False,)
            futures.append(pool.submit(lambda result: result, result) if result else pool.submit(execute, case))
        table = []
        for case, future in zip(CASES, futures):
            shown, verdict, _ = future.result()
            table.append((case, shown, verdict))
            print(f"{case['bench']} {name(case)}: {verdict}", flush=True)
    with open(os.path.join(ROOT, DOCUMENT), "w") as handle:
        handle.write(document(table))
    failed = [row for row in table if row[2].startswith(("FAILED", "NOT RUN"))]
    if failed:
        print(f"recovery: {len(failed)} of {len(table)} runs failed or were not run, see {DOCUMENT}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
