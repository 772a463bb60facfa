"""usage: python3 scripts/crossings.py [--again] [CONFIG]

Runs each leaf's shortest benches at the corner crossings of CONFIG (default corners/crossings.toml)
through signoff sim and writes doc/crossings.md; exits 1 if any run failed or missed a row. --again
takes each run that has a log from the last one and simulates only those without.
"""
import concurrent.futures
import glob
import os
import re
import signal
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "corners/crossings.toml"
DOCUMENT = "doc/crossings.md"
TIMEOUT_S = 3600
PARALLEL = int(os.environ.get("CROSSINGS_JOBS", "2"))

# CORNERS
PASSIVES = ["ss_cold_fastrc", "ff_hot_3v0_slowrc"]
SKEWED = ["sf_hot_3v0", "sf_cold_3v6", "fs_hot_3v0", "fs_cold_3v6"]
LO_SKEWED = ["sf_hot_3v6", "sf_cold_3v0", "fs_hot_3v6", "fs_cold_3v0"]
SIGNOFF = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
EVERY = SIGNOFF + PASSIVES + SKEWED + LO_SKEWED

# LEAVES AND BENCHES
# block, bench, swept parameter and its values, corners, figures for the table
CASES = [
    ("bias", "bias_op", None, [None], PASSIVES + SKEWED,
     ["vcmt_v", "vcm1_v", "vcmp_v", "vcmd_v", "ibias_ua", "vcmp_shift_mv", "vcmd_shift_mv", "release_ns"]),
    ("bias", "startup", "ramp_us", [1, 1000], PASSIVES + SKEWED, ["t_settle_us", "iref_ua", "por_us"]),
    ("postamp", "pa_loop", "gain", [15, 25, 35], PASSIVES + SKEWED,
     ["gain_err_db", "dm_pm_deg", "cm_pm_deg", "f_high_khz", "out_cm_err_mv", "idd_ua"]),
    ("lodrv", "lodrv", None, [None], PASSIVES + SKEWED + LO_SKEWED,
     ["duty_pct", "overlap_ns", "both_low_ns", "ilo_ua"]),
    ("gilbert", "gilbert_op", None, [None], PASSIVES,
     ["out_39_mv", "gain", "lin_err_pct", "tail_margin_mv", "in_ratio", "ivdda_ua"]),
    ("accouple", "coupler", None, [None], PASSIVES, ["c1_gain", "c2_gain", "c1_hp_hz", "c2_hp_hz"]),
    # the TIA benches change most often: run them last
    ("tia", "tia_loop", None, [None], PASSIVES, ["dm_pm_deg", "cm_pm_deg", "dm_fc_mhz", "cm_fc_mhz"]),
    ("tia", "tia_noise", None, [None], PASSIVES, ["in_pa", "zt_kohm"]),
    # the whole chain from its operating point, at every corner of the configuration
    ("chain", "tone", None, [None], EVERY, ["vout_mv", "p_mw"]),
    ("chain", "lin", "gain", [35], EVERY, ["err_pct", "thd_dbc", "vin_top_mv"]),
    # and with ten mismatch samples where the chain's edges are fastest
    ("chain", "lin", "gain", [35], ["ff_cold"], ["err_pct", "thd_dbc"], 10),
]


def runs(cases=CASES):
    for block, bench, parameter, values, corners, figures, *samples in cases:
        for corner in corners:
            for value in values:
                yield {"block": block, "bench": bench, "corner": corner, "parameter": parameter,
                       "value": value, "figures": figures, "samples": samples[0] if samples else 0}


def folder(run):
    name = run["corner"] if run["parameter"] is None else f"{run['corner']}-{run['parameter']}{run['value']}"
    if run.get("samples"):
        name += f"-samples{run['samples']}"
    return os.path.join("build", "signoff", "crossings", run["bench"], name)


def command(config, run):
    line = ["signoff", "sim", config, run["bench"], "--corner", run["corner"], "-j", "1", "--out", folder(run),
            "--samples", str(run.get("samples", 0))]
    if run["parameter"] is not None:
        line += ["--at", f"{run['parameter']}={run['value']}"]
    return line


def parse(text, bench, corner):
    """Figures from the line 'BENCH CORNER [at]: a=1, b=2' and each 'row NAME, STATUS: detail'."""
    figures = {}
    rows = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$", line)
        if match:
            for item in match.group(1).split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    continue
                try:
                    float(value)
                except ValueError:
                    continue
                figures[name.strip()] = value.strip()
            continue
        match = re.match(r"^row (\S+), ([^:]+): (.*)$", line)
        if match:
            rows[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
    return figures, rows


def judge(run, returncode, text):
    """Table cells for one run: figures and verdict; a run with no figure or a missed row fails."""
    figures, rows = parse(text, run["bench"], run["corner"])
    shown = [f"{name} {figures[name]}" for name in run["figures"] if name in figures]
    missing = [name for name in run["figures"] if name not in figures]
    problems = []
    if returncode is None:
        problems.append(f"timed out after {TIMEOUT_S} s")
    elif returncode != 0:
        problems.append(f"signoff sim exit {returncode}")
    if not figures:
        problems.append("no figures printed")
    elif missing:
        problems.append("not printed: " + " ".join(missing))
    if not rows:
        problems.append("no row judged")
    for name, (status, detail) in rows.items():
        if not status.startswith("met"):
            problems.append(f"row {name} {status}: {detail}")
    if problems:
        # signoff's messages name some files by absolute path
        reason = "; ".join(problems).replace(ROOT + os.sep, "").replace("|", "/")
        return "; ".join(shown), "FAILED: " + reason, False
    statuses = sorted(set(status for status, _ in rows.values()))
    return "; ".join(shown), " and ".join(statuses) + " (" + ", ".join(rows) + ")", True


def descendants(pid):
    children = {}
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            try:
                with open(f"/proc/{entry}/stat") as handle:
                    parent = int(handle.read().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                continue
            children.setdefault(parent, []).append(int(entry))
    found = []
    stack = [pid]
    while stack:
        for child in children.get(stack.pop(), []):
            found.append(child)
            stack.append(child)
    return found


def netlist(run):
    """How the run's cells file says the block came in: schematic, extracted, or '-' with no file.
    For the chain, the leaves that came in extracted."""
    pattern = os.path.join(ROOT, folder(run), "spec", run["bench"], "*", "cells.spice")
    extracted = []
    for path in glob.glob(pattern):
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\* (\w+)(, (extracted.*))?$", line.strip())
                if match and match.group(1) == run["block"]:
                    return match.group(3) or "schematic"
                if match and match.group(3):
                    extracted.append(match.group(1))
        if run["block"] == "chain":
            return ("extracted: " + " ".join(extracted)) if extracted else "schematic"
    return "-"


def simulate(line, timeout=TIMEOUT_S):
    """signoff's output and exit code; the code is None after a time-out."""
    process = subprocess.Popen(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        text, _ = process.communicate(timeout=timeout)
        return text, process.returncode
    except subprocess.TimeoutExpired:
        # signoff starts each ngspice in a session of its own: end them by id, then signoff
        for pid in descendants(process.pid):
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        process.kill()
        text, _ = process.communicate()
        return text, None


def execute(config, run):
    text, returncode = simulate(command(config, run))
    os.makedirs(os.path.join(ROOT, folder(run)), exist_ok=True)
    with open(os.path.join(ROOT, folder(run), "crossings.log"), "w") as handle:
        handle.write(text)
    with open(os.path.join(ROOT, folder(run), "crossings.exit"), "w") as handle:
        handle.write(f"{returncode}\n")
    return (netlist(run),) + judge(run, returncode, text)


def earlier(run):
    """The judged result of the last run's log, or None where there is no log."""
    path = os.path.join(ROOT, folder(run), "crossings.log")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        text = handle.read()
    returncode = 0
    exit_path = os.path.join(ROOT, folder(run), "crossings.exit")
    if os.path.isfile(exit_path):
        with open(exit_path) as handle:
            word = handle.read().strip()
        returncode = None if word == "None" else int(word)
    return (netlist(run),) + judge(run, returncode, text)


def document(config, table, again=False):
    lines = [
        "# Corner crossings",
        "",
        "The sign-off corners move transistors, resistors and capacitors together. Here we run each leaf's",
        "shortest benches once at the crossings that the specification's ranges allow, outside CI: slow",
        "transistors cold at 3.0 V with fast resistors and capacitors (ss_cold_fastrc), fast transistors hot",
        "at 3.0 V with slow ones (ff_hot_3v0_slowrc), and for the blocks with ratioed logic or latches (bias,",
        "the post-amp's gain decode, lodrv) the skewed MOS corners mos_sf and mos_fs at 3.0 V 85 C and at",
        "3.6 V -40 C with typical resistors and capacitors. The corners are in corners/crossings.toml, which",
        "includes the sign-off configuration, so every bench and row is the sign-off's own. The LO driver",
        "also runs at the other skewed cases (3.6 V at 85 C, 3.0 V at -40 C). The whole chain, from its",
        "operating point, runs the tone bench and the lin bench at 35 dB at every corner of the",
        "configuration, the five sign-off corners included, and lin once more with ten fixed-seed mismatch",
        "samples at ff_cold, where the logic's edges are fastest. Runs without samples leave out the rows",
        "that take them.",
        "",
        "Every figure comes from `signoff sim`, one bench at one corner. The block netlist column is what the",
        "run's own cells file says of the block: its schematic, or its extracted layout and the extractor.",
        "The other leaves in a bench are as the sign-off configuration has them. A run that failed, printed",
        "no figure or missed a row is marked FAILED. The verdict quotes `signoff sim`, which says \"on the",
        "schematic\" for the TIA's rows too, where the block netlist column shows the extracted layout was",
        "simulated. Each run's deck and log are under build/signoff/crossings/BENCH/.",
        "",
        "The table was made by",
        "",
        f"    make crossings    # python3 scripts/crossings.py {config}",
        "",
    ]
    if again:
        lines += [f"and written again with `python3 scripts/crossings.py --again {config}`, which takes each run",
                  "that has a log from the run before and simulates only those without (here, runs whose folders",
                  "were removed after a fix).", ""]
    lines += [
        "| block | bench | corner | at | block netlist | figures | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for run, source, shown, verdict in table:
        at = "" if run["parameter"] is None else f"{run['parameter']}={run['value']}"
        at += f" samples={run['samples']}" if run.get("samples") else ""
        lines.append(f"| {run['block']} | {run['bench']} | {run['corner']} | {at} | {source} | {shown} | {verdict} |")
    failed = sum(1 for *_, verdict in table if verdict.startswith("FAILED"))
    lines += ["", f"{len(table)} runs, {failed} failed.", ""]
    return "\n".join(lines)


def main(argv):
    again = "--again" in argv
    argv = [word for word in argv if word != "--again"]
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    config = argv[1] if len(argv) == 2 else CONFIG
    if not os.path.isfile(os.path.join(ROOT, config)):
        print(f"crossings: {config} is missing", file=sys.stderr)
        return 1
    planned = list(runs())
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        kept = [earlier(run) if again else None for run in planned]
        futures = [pool.submit(lambda result: result, result) if result else pool.submit(execute, config, run)
                   for run, result in zip(planned, kept)]
        table = []
        for run, future in zip(planned, futures):
            source, shown, verdict, passed = future.result()
            table.append((run, source, shown, verdict))
            at = "" if run["parameter"] is None else f" {run['parameter']}={run['value']}"
            print(f"{run['bench']} {run['corner']}{at}: {verdict}", flush=True)
    with open(os.path.join(ROOT, DOCUMENT), "w") as handle:
        handle.write(document(config, table, again))
    failed = [row for row in table if row[3].startswith("FAILED")]
    if failed:
        print(f"crossings: {len(failed)} of {len(table)} runs failed, see {DOCUMENT}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
