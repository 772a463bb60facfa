"""usage: python3 scripts/phases.py

Runs the tone bench with SETTLE falling at other phases of the pilot period, and with a pilot
period 2% short, at tt and ss_cold through signoff sim; writes doc/release_phases.md.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join("build", "phases")
CORNERS = ["tt", "ss_cold"]
# SETTLE fall in periods from t = 0, pilot period in us
CASES = [(1.1, 20.0), (1.35, 20.0), (1.6, 20.0), (1.9, 20.0), (1.75, 19.608)]
NOMINAL_PERIOD = 20.0
COMMAND = "make release-phases"


class PhaseError(Exception):
    pass


def variant(text, phase, period):
    """The tone deck with SETTLE falling `phase` periods in and, if not nominal, its own pilot period."""
    fall = phase * period
    lines = text.split("\n")
    settle = [number for number, line in enumerate(lines) if line.lower().startswith("vsettle ")]
    if len(settle) != 1:
        raise PhaseError(f"expected one vsettle line, found {len(settle)}")
    lines[settle[0]] = f"vsettle sets 0 pwl(0 1 {fall:.6g}u 1 {fall + 0.002:.6g}u 0)"
    if settle[0] > 0 and lines[settle[0] - 1].startswith("* SETTLE"):
        lines[settle[0] - 1] = f"* SETTLE falls {phase:g} periods in"
    if period != NOMINAL_PERIOD:
        includes = [number for number, line in enumerate(lines) if line.lower().startswith(".include")]
        if not includes:
            raise PhaseError("no .include line to follow with the period")
        # a later .param overrides the one in chain.inc
        lines.insert(includes[-1] + 1, f".param period = {period:g}u")
    return "\n".join(lines)


def reading(log):
    """The last vout_mv the deck printed; a missing or garbled value is an error."""
    found = re.findall(r"^vout_mv\s*=\s*(\S+)", log, flags=re.M)
    if not found:
        raise PhaseError("no vout_mv in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise PhaseError(f"vout_mv is not a number: {found[-1]!r}") from None
    if not math.isfinite(value):
        raise PhaseError(f"vout_mv is not finite: {found[-1]!r}")
    return value


def stop_reason(log):
    """The simulator's first complaint in a log, shortened for the table."""
    for line in log.split("\n"):
        if re.search(r"timestep too small|error", line, flags=re.I):
            return re.sub(r"^doAnalyses:\s*TRAN:\s*", "", line.strip())[:90]
    return ""


def name(phase, period):
    return f"tone_{phase * 100:.0f}" + ("" if period == NOMINAL_PERIOD else f"_{period * 1000:.0f}ns")


def configuration(names):
    """The sign-off configuration, TIA extracted as there, with the deck variants as benches."""
    lines = ['include = "signoff/hokpilot.toml"', 'name = "phases"']
    for bench in names:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{BUILD}/{bench}.sp"']
    return "\n".join(lines) + "\n"


def simulate(bench, corner):
    """One bench at one corner in its own folder; (vout_mv or None, completed, note)."""
    out = os.path.join(BUILD, "sim", f"{bench}_{corner}")
    result = subprocess.run(["signoff", "sim", "-j", "1", os.path.join(BUILD, "phases.toml"), bench,
                             "--corner", corner, "--out", out], cwd=ROOT, capture_output=True, text=True)
    path = os.path.join(ROOT, out, "spec", bench, corner, "run.log")
    log = open(path, errors="replace").read() if os.path.isfile(path) else ""
    try:
        value = reading(log)
    except PhaseError as error:
        value, missing = None, str(error)
    else:
        missing = ""
    if result.returncode == 0 and value is not None:
        return value, True, ""
    note = stop_reason(log) or missing or (result.stdout + result.stderr).strip().split("\n")[-1][:90]
    # an aborted transient still prints its averages
    return None, False, note


def table(rows):
    lines = ["| SETTLE falls at (periods) | period (us) | corner | vout_mv | completed |", "|---|---|---|---|---|"]
    for phase, period, corner, value, completed, note in rows:
        shown = "-" if value is None else f"{value:.3f}"
        lines.append(f"| {phase:g} | {period:g} | {corner} | {shown} | "
                     + ("yes" if completed else f"no: {note}") + " |")
    return "\n".join(lines)


def document(rows):
    return "\n".join([
        "# Release at other SETTLE phases",
        "",
        f"Made by `{COMMAND}` (scripts/phases.py), outside CI. Each row is bench tone, 50 nA pp at "
        "25 dB less the zero-tone output, simulated through `signoff sim` with "
        "build/phases/phases.toml, which includes signoff/hokpilot.toml (so the TIA is its extracted layout "
        "and the other blocks are schematics) and adds the deck variants.",
        "",
        "We move the fall of SETTLE over the pilot period, so the couplers are released at the next "
        "rising LO edge from a different history of the LO driver and the release flip-flop. The last "
        f"case shortens the pilot period by 2% with SETTLE falling 1.75 periods in. Its tone stays at "
        "50 kHz, so the output beats at about 1 kHz against REF and its vout_mv is no tone reading. "
        "That row records whether the run completes.",
        "",
        table(rows),
        "",
    ])


def main():
    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)
    with open(os.path.join(ROOT, "bench", "tone.sp")) as handle:
        tone = handle.read()
    names = []
    for phase, period in CASES:
        names.append(name(phase, period))
        with open(os.path.join(ROOT, BUILD, names[-1] + ".sp"), "w") as handle:
            handle.write(variant(tone, phase, period))
    with open(os.path.join(ROOT, BUILD, "phases.toml"), "w") as handle:
        handle.write(configuration(names))

    # two runs at a time, one thread each
    jobs = [(bench, phase, period, corner) for bench, (phase, period) in zip(names, CASES) for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: simulate(job[0], job[3]), jobs))
    rows = [(phase, period, corner, *result) for (_, phase, period, corner), result in zip(jobs, results)]

    with open(os.path.join(ROOT, "doc", "release_phases.md"), "w") as handle:
        handle.write(document(rows))
    print(table(rows))
    failed = sum(not row[4] for row in rows)
    if failed:
        print(f"phases: {failed} of {len(rows)} runs did not complete", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
