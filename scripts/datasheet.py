import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
from common import MeasureError  # noqa: E402
from loop import loop_phase_deg, phase_margin, read_sweep  # noqa: E402
import periods  # noqa: E402

PARTS = ("results", "response", "loops", "noise", "transfer", "steps")
GAINS = (15, 25, 35)
COLOURS = {15: "tab:blue", 25: "tab:green", 35: "tab:red"}
TYPICAL = "tt"
CHARGE = 1.602176634e-19
PHOTOCURRENT = 1e-6

# SOURCES BY BENCH
MODEL_BENCHES = {"model": "model", "model_blocks": "model", "snr": "model from .noise"}
CHAIN_BENCHES = ("power", "tone", "lin", "band", "chain_noise", "release", "supply", "powerup", "steps", "refret",
                 "filt")
TIA_BENCHES = ("tia_noise", "tia_loop")
BLOCK_BENCHES = ("pa_loop", "pa_kick", "coupler", "gilbert_op", "lodrv", "bias_op", "startup", "bias_valid", "stepdet",
                 "ofilt_op", "ofilt_loop")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["corner", "gain_db", "ipp_na", "source", "out_mv", "err_pct"]


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not finite: {text!r}")
    return value


def shown(value):
    return f"{value:.5g}"


# CONFIGURATION
def configuration(path):
    """The configuration with every file it includes; an included file's lists come first."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{path}: missing")
    with open(full, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in configuration(include).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def specs_of(config):
    specs = {}
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"a [[spec]] row has no name or figure: {spec}")
        specs[spec["name"]] = spec
    if not specs:
        raise DatasheetError("the configuration has no [[spec]] rows")
    return specs


def corners_of(config):
    corners = config.get("corner", [])
    if not corners:
        raise DatasheetError("the configuration has no corners")
    return corners


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise DatasheetError(f"row {spec.get('name')} has no min or max")
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def bench_netlists(run, bench, config):
    """{cell: 'extracted' or 'schematic'} for the cells a bench simulated, from the cells file that signoff
    wrote for each of its runs; a command bench, which has none, from its cell list and the run's netlists."""
    found = {}
    for path in sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice"))):
        with open(path) as handle:
            lines = [line.strip() for line in handle]
        # each cell's subcircuit follows a line naming it, with how it was extracted
        for label, line in zip(lines, lines[1:]):
            match = re.match(r"^\* (\w+)(, extracted\b.*)?$", label)
            if match and re.match(rf"^\.subckt\s+{match.group(1)}\s", line, re.I):
                found[match.group(1)] = "extracted" if match.group(2) else "schematic"
        if found:
            return found
    entry = next((b for b in config.get("bench", []) if b.get("name") == bench), None)
    if entry is None or "command" not in entry:
        return found
    cells = entry.get("cell", [])
    folder = os.path.join(run, "netlists")
    drawn = {c["name"] for c in config.get("cell", []) if c.get("layout")}
    if cells and not os.path.isdir(folder):
        return {}
    return {cell: "extracted" if cell in drawn and os.path.isfile(os.path.join(folder, f"{cell}.spice"))
            else "schematic" for cell in ([cells] if isinstance(cells, str) else cells)}


def netlist_words(netlists):
    extracted = [cell for cell, view in netlists.items() if view == "extracted"]
    return ", ".join(extracted) + " extracted" if extracted else "schematic"


def source(figure, netlists):
    """Where a row's figure comes from: the model, or the bench's netlists ({cell: view}) as words."""
    bench = figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    if bench not in CHAIN_BENCHES + TIA_BENCHES + BLOCK_BENCHES:
        raise DatasheetError(f"{figure}: bench {bench} has no source in the datasheet")
    if not netlists:
        raise DatasheetError(f"{figure}: the run folder says nothing of the bench's netlists, so its source is unknown")
    words = netlist_words(netlists)
    return f"chain, {words}" if bench in CHAIN_BENCHES else words


def run_command(run):
    """The configuration a run folder came from and the command that made it, from the folder's name."""
    base = os.path.basename(os.path.normpath(run))
    name, sim, benches = base.partition(".sim.")
    config = f"signoff/{name}.toml"
    if not os.path.isfile(os.path.join(ROOT, config)):
        raise DatasheetError(f"{run}: the folder's name points at {config}, which is missing")
    if sim:
        return config, f"`signoff sim {config} {' '.join(benches.split('+'))}`"
    return config, f"`signoff run {config}`"


def folder_point(folder, corners):
    """Corner and parameters of a run folder named corner[_name_value...], sample as a parameter."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            rest = folder[len(corner) + 1:]
            break
    else:
        raise DatasheetError(f"run folder {folder!r} starts with no corner")
    params = {}
    pattern = re.compile(r"([A-Za-z][A-Za-z0-9_]*?)_(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?:_|$)")
    position = 0
    while position < len(rest):
        match = pattern.match(rest, position)
        if not match:
            raise DatasheetError(f"run folder {folder!r}: cannot read {rest[position:]!r}")
        params[match.group(1)] = float(match.group(2))
        position = match.end()
    return corner, params


def bench_folders(run, bench, corners):
    """(corner, parameters, path) of every run of a bench."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing, the run has no {bench} bench")
    found = []
    for name in sorted(os.listdir(folder)):
        if os.path.isdir(os.path.join(folder, name)):
            corner, params = folder_point(name, corners)
            found.append((corner, params, os.path.join(folder, name)))
    if not found:
        raise DatasheetError(f"{folder}: no runs")
    return found


def one_folder(found, bench, corner, **params):
    hits = [path for c, p, path in found if c == corner and p == params]
    if len(hits) != 1:
        point = " ".join([corner] + [f"{k}={v:g}" for k, v in params.items()])
        raise DatasheetError(f"{len(hits)} {bench} runs at {point}, one needed")
    return hits[0]


def sweep(path):
    try:
        return read_sweep(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def corner_words(names, corners):
    names = sorted(set(names), key=[c["name"] for c in corners].index)
    if len(names) == len(corners):
        return "at every corner"
    return "at " + ", ".join(names)


# INPUTS
def read_values(path, specs):
    """(row, where, value, unit) of each line of spec/values.csv; a garbled line is an error."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for count, fields in enumerate(lines[1:], 2):
        where = f"{path}:{count}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: expected {len(VALUES_HEADER)} fields, got {','.join(fields)!r}")
        row, point, text, unit, _ = fields
        if row not in specs:
            raise DatasheetError(f"{where}: row {row!r} is not in the configuration")
        if not point.strip():
            raise DatasheetError(f"{where}: no corner")
        if unit != specs[row].get("unit", ""):
            raise DatasheetError(f"{where}: unit {unit!r}, the configuration says {specs[row].get('unit', '')!r}")
        values.append((row, point, number(text, where), unit))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def logged_figure(path, name):
    """The last `name = number` line of a log, None where the log prints none."""
    with open(path, errors="replace") as handle:
        found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", handle.read(), flags=re.M)
    if not found:
        return None
    return number(found[-1], f"{path}: {name}")


def read_results(run, config, doc):
    specs = specs_of(config)
    values = read_values(os.path.join(run, "spec", "values.csv"), specs)
    measured = {row for row, _, _, _ in values}
    sources = {name: source(spec["figure"], bench_netlists(run, spec["figure"].split(".")[0], config))
               if name in measured else "-" for name, spec in specs.items()}
    power = {}
    for corner in corners_of(config):
        name = corner["name"]
        power[name] = (figure_at(values, specs, "power.p_mw", name),
                       figure_at(values, specs, "tone.p_mw", name))
        if power[name][1] is None:
            power[name] = (power[name][0], tone_power(run, name))
    return {"specs": specs, "values": values, "sources": sources, "netlists": bench_netlists(run, "tone", config),
            "power": power,
            "corners": corners_of(config), "cells": config.get("cell", [])}


def figure_at(values, specs, figure, corner):
    rows = [name for name, spec in specs.items() if spec["figure"] == figure]
    found = [value for row, point, value, _ in values if row in rows and point == corner]
    return found[0] if found else None


def tone_power(run, corner):
    path = os.path.join(run, "spec", "tone", corner, "run.log")
    if not os.path.isfile(path):
        return "not run"
    value = logged_figure(path, "p_mw")
    return "not printed" if value is None else value


def read_response(run, config, doc):
    corners = corners_of(config)
    found = bench_folders(run, "band", [c["name"] for c in corners])
    curves = []
    for corner, params, path in found:
        if set(params) != {"gain"}:
            raise DatasheetError(f"{path}: a band run at other parameters than gain")
        freq, response = sweep(os.path.join(path, "band_response.txt"))
        curves.append((corner, params["gain"], freq, np.abs(response)))
    for gain in GAINS:
        one_folder(found, "band", TYPICAL, gain=float(gain))
    return {"curves": curves, "source": source("band.f_low_khz", bench_netlists(run, "band", config)),
            "corners": corners}


def read_loops(run, config, doc):
    names = [c["name"] for c in corners_of(config)]
    loops = []
    tia = one_folder(bench_folders(run, "tia_loop", names), "tia_loop", TYPICAL)
    folders = [("TIA", tia)]
    post = bench_folders(run, "pa_loop", names)
    folders += [(f"post-amp {gain} dB", one_folder(post, "pa_loop", TYPICAL, gain=float(gain))) for gain in GAINS]
    for label, folder in folders:
        for mode in ("dm", "cm"):
            path = os.path.join(folder, f"loop_{mode}.txt")
            freq, gain = sweep(path)
            try:
                margin, crossing = phase_margin(freq, gain)
            except MeasureError as error:
                raise DatasheetError(f"{path}: {error}") from None
            loops.append((label, mode, freq, gain, margin, crossing))
    return {"loops": loops, "tia": source("tia_loop.dm_pm_deg", bench_netlists(run, "tia_loop", config)),
            "post": source("pa_loop.dm_pm_deg", bench_netlists(run, "pa_loop", config))}


def read_noise_file(path):
    """f_hz, TIA alone and whole path in A/rtHz, three columns; '#' lines and an f_hz header are skipped."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if not rows and fields[0] == "f_hz":
                continue
            if len(fields) != 3:
                raise DatasheetError(f"{path}:{count}: expected 3 columns, got {line.strip()!r}")
            rows.append([number(field, f"{path}:{count}") for field in fields])
    if len(rows) < 3:
        raise DatasheetError(f"{path}: {len(rows)} rows, at least 3 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise DatasheetError(f"{path}: frequencies not positive and increasing")
    if np.any(data[:, 1:] <= 0):
        raise DatasheetError(f"{path}: a noise density at or below zero")
    return data


def read_noise(run, config, doc):
    names = [c["name"] for c in corners_of(config)]
    folder = one_folder(bench_folders(run, "snr", names), "snr", TYPICAL)
    return {"noise": read_noise_file(os.path.join(folder, "snr_noise.txt")), "source": source("snr.snr_db", {})}


def read_sweeps(path, corners):
    """Rows (corner, gain_db, ipp_na, source, out_mv, err_pct) of the model's sweep record."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            where = f"{path}:{count}"
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if not rows and fields == SWEEP_COLUMNS:
                continue
            if len(fields) != len(SWEEP_COLUMNS):
                raise DatasheetError(f"{where}: expected {len(SWEEP_COLUMNS)} columns, got {line.strip()!r}")
            corner, gain, amplitude, origin, output, error = fields
            if corner not in corners:
                raise DatasheetError(f"{where}: corner {corner!r} is not in the configuration")
            if origin not in ("model", "chain"):
                raise DatasheetError(f"{where}: source {origin!r} is neither model nor chain")
            amplitude = number(amplitude, where)
            if amplitude <= 0:
                raise DatasheetError(f"{where}: tone amplitude at or below zero")
            rows.append((corner, number(gain, where), amplitude, origin, number(output, where), number(error, where)))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_transfer(run, config, doc):
    specs = specs_of(config)
    if "lin" not in specs or "max" not in specs["lin"]:
        raise DatasheetError("the configuration has no row lin with a max")
    rows = read_sweeps(os.path.join(doc, "sweeps.tsv"), [c["name"] for c in corners_of(config)])
    bands = {}
    for gain in GAINS:
        for origin in ("model", "chain"):
            points = sorted((r[2], r[4], r[5]) for r in rows if r[0] == TYPICAL and r[1] == gain and r[3] == origin)
            if len(points) < 2:
                raise DatasheetError(f"sweeps.tsv: {len(points)} {origin} rows at {TYPICAL}, {gain} dB; two needed")
            points = np.array(points)
            if np.any(points[:, 1] <= 0):
                raise DatasheetError(f"sweeps.tsv: {origin} output at or below zero at {TYPICAL}, {gain} dB")
            bands[gain, origin] = points
    return {"bands": bands, "limit": specs["lin"]["max"]}


STEPS_GAIN = 35.0
STEPS_WAVE = ["vout", "vfilt", "lo", "rst", "valid"]


def read_steps(run, config, doc):
    """OUTP - OUTN by whole periods, OFP - OFN and VALID through the +200 nA step at 35 dB, BW low, tt."""
    names = [c["name"] for c in corners_of(config)]
    folder = one_folder(bench_folders(run, "steps", names), "steps", TYPICAL, gain=STEPS_GAIN)
    try:
        time, wave = periods.read_wave(os.path.join(folder, "steps_wave.txt"), STEPS_WAVE)
        edges = periods.rising_edges(time, wave["lo"])
        starts, ends, means = periods.period_means(time, wave["vout"], edges)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    plan = {}
    with open(os.path.join(folder, "steps_plan.txt")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["step", "up"]:
                plan["up"] = (float(words[2]), float(words[3]))
            elif words[:1] == ["period"]:
                plan["period"] = float(words[1])
    if set(plan) != {"up", "period"}:
        raise DatasheetError(f"{folder}: steps_plan.txt names no period or no up step")
    return {"time": time, "wave": wave, "starts": starts, "ends": ends, "means": means, "plan": plan,
            "source": source("steps.up_out_err_pct", bench_netlists(run, "steps", config))}


READERS = {"steps": read_steps, "results": read_results, "response": read_response, "loops": read_loops, "noise": read_noise,
           "transfer": read_transfer}


# TEXT
def worst(spec, values):
    """The value nearest failing its limit: the largest under a max, the smallest over a min."""
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    middle = (spec["max"] + spec["min"]) / 2
    return max(values, key=lambda v: abs(v - middle))


def split_point(point):
    """'ss_cold gain=15' into the corner, the at text and whether it is a mismatch sample."""
    words = point.split()
    sample = "sample" in words
    if sample:
        words = words[: words.index("sample")]
    return words[0], " ".join(words[1:]), sample


def results_text(data, command):
    corners = [c["name"] for c in data["corners"]]
    lines = [f"From {command}. {view_sentence(data['netlists'], data['cells'])} The limits are the "
             "specification's and the project's own rows. The netlist column of signoff's own table says "
             "schematic for every figure, so the source here follows from what each bench holds. A row of "
             "mismatch samples gives the worst of its samples; a dash is a corner its row does not run at.", "",
             "| row | limit | unit | source | at | " + " | ".join(corners) + " |",
             "|---|---|---|---|---|" + "---|" * len(corners)]
    for name, spec in data["specs"].items():
        first = [spec.get("about", name), limit_text(spec), spec.get("unit", ""), data["sources"][name]]
        table = {}
        for row, point, value, _ in data["values"]:
            if row != name:
                continue
            corner, at, sample = split_point(point)
            key = at + (" (samples)" if sample else "")
            table.setdefault(key, {}).setdefault(corner, []).append(value)
        if not table:
            lines.append("| " + " | ".join(first + ["", "not measured in this run"] + [""] * (len(corners) - 1)) + " |")
            continue
        for count, (at, by_corner) in enumerate(table.items()):
            cells = first if count == 0 else ["", "", "", ""]
            shown_values = [shown(worst(spec, by_corner[c])) if c in by_corner else "-" for c in corners]
            lines.append("| " + " | ".join(cells + [at or "", *shown_values]) + " |")
    lines += ["", "### Power", "",
              f"From {command}, {data['sources'].get('power', '-')}. Power from VDDA with the pilot running and "
              "no tone, averaged over whole pilot periods. Bench power runs at tt only, as its row asks. Bench "
              "tone takes the same average over its zero-tone step at every corner it runs.", "",
              "| corner | VDDA (V) | temperature (C) | bench power (mW) | bench tone, zero-tone step (mW) |",
              "|---|---|---|---|---|"]
    for corner in data["corners"]:
        power, tone = data["power"][corner["name"]]
        cells = [corner["name"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                 "not run" if power is None else shown(power), tone if isinstance(tone, str) else shown(tone)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def view_sentence(netlists, cells):
    """What the chain simulates, from the tone bench's netlists ({cell: view})."""
    if not netlists:
        return "The run says nothing of the chain's netlists."
    kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
    extracted = [cell for cell, view in netlists.items() if view == "extracted"]
    models = " The rows of benches model, model_blocks and snr come from the Python model."
    if not extracted:
        return "Every block is a schematic with estimated wire loads." + models
    parasitics = {c.get("name"): c.get("parasitics") for c in cells}
    detail = sorted({kinds[parasitics[c]] for c in extracted if parasitics.get(c) in kinds})
    detail = f" ({', '.join(detail)})" if detail else ""
    rest = [cell for cell in netlists if cell not in extracted]
    sentence = f"The {', '.join(extracted)} {'is' if len(extracted) == 1 else 'are'} simulated as extracted layout{detail}"
    if rest:
        sentence += f", and the {', '.join(rest)} as schematics with estimated wire loads between blocks"
    return sentence + "." + models


def image(name, alt, caption):
    return f"![{alt}]({name})\n\n{caption}"


# PLOTS
def figure(rows=1, ratios=None):
    pyplot.rcParams.update({"font.size": 9})
    return pyplot.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=rows > 1, squeeze=False,
                           gridspec_kw={"height_ratios": ratios} if ratios else None)


def plain(axis, minor=False):
    """Log-axis labels as plain numbers."""
    label = FuncFormatter(lambda value, _: f"{value:g}")
    axis.set_major_formatter(label)
    axis.set_minor_formatter(label if minor else NullFormatter())


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(fig)


def draw_response(data, path, command):
    fig, axes = figure()
    axis = axes[0, 0]
    others = [c for c in data["curves"] if c[0] != TYPICAL]
    for corner, gain, freq, magnitude in others:
        axis.loglog(freq, magnitude / 1e3, color=COLOURS.get(gain, "grey"), linewidth=0.6, alpha=0.3)
    for corner, gain, freq, magnitude in data["curves"]:
        if corner == TYPICAL:
            axis.loglog(freq, magnitude / 1e3, color=COLOURS.get(gain, "grey"), linewidth=1.5,
                        label=f"{gain:g} dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z|, IIN to Gilbert input (kOhm)")
    axis.set_ylim(10, 2e4)
    plain(axis.yaxis)
    axis.grid(which="major", alpha=0.3)
    axis.legend(loc="lower center")
    save(fig, path)
    drawn = corner_words([c[0] for c in data["curves"]], data["corners"])
    faint = ", the other corners faint" if others else ""
    return image("response.png", "chain frequency response",
                 f"Transimpedance from the photocurrent to the Gilbert input at 15, 25 and 35 dB, tt solid{faint}. "
                 f"From {command}, bench band {drawn}, {data['source']}.")


def draw_loops(data, path, command):
    fig, axes = figure(2, [1, 1])
    magnitude, phase = axes[0, 0], axes[1, 0]
    colours = {"TIA": "black"}
    colours.update({f"post-amp {gain} dB": COLOURS[gain] for gain in GAINS})
    for label, mode, freq, gain, margin, crossing in data["loops"]:
        style = "-" if mode == "dm" else "--"
        colour = colours[label]
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=colour, linewidth=1.0,
                           label=f"{label} {mode.upper()}")
        phase.semilogx(freq, loop_phase_deg(gain), style, color=colour, linewidth=1.0)
        magnitude.plot([crossing], [0], "o", color=colour, markersize=3)
        phase.plot([crossing], [margin - 180], "o", color=colour, markersize=3)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|loop gain| (dB)")
    magnitude.set_ylim(-40, None)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-360, 20)
    phase.set_yticks([-360, -270, -180, -90, 0])
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    magnitude.legend(fontsize=7, ncol=2, loc="lower left")
    save(fig, path)
    return image("loops.png", "loop gains",
                 f"Loop gains at tt, DM solid and CM dashed, dots at the unity crossing. From {command}, bench "
                 f"tia_loop ({data['tia']}) and bench pa_loop at 15, 25 and 35 dB ({data['post']}).")


def draw_noise(data, path, command):
    noise = data["noise"]
    shot = math.sqrt(2 * CHARGE * PHOTOCURRENT) * 1e12
    fig, axes = figure()
    axis = axes[0, 0]
    axis.loglog(noise[:, 0], noise[:, 1] * 1e12, color="black", linewidth=1.2, label="TIA alone")
    axis.loglog(noise[:, 0], noise[:, 2] * 1e12, color="tab:red", linewidth=1.2, label="whole path, to the Gilbert input")
    axis.axhline(shot, color="tab:blue", linestyle="--", linewidth=1.0,
                 label=f"photodiode shot noise, 1 uA DC ({shot:.3f} pA/rtHz)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    plain(axis.yaxis, minor=True)
    axis.grid(which="major", alpha=0.3)
    axis.legend()
    save(fig, path)
    return image("noise.png", "input-referred noise",
                 f"Input-referred current noise at tt, photodiode shot noise drawn as a line. From {command}, "
                 f"bench snr, {data['source']}.")


def draw_transfer(data, path, command):
    fig, axes = figure(2, [2, 1])
    upper, lower = axes[0, 0], axes[1, 0]
    limit = data["limit"]
    for gain in GAINS:
        colour = COLOURS[gain]
        model = data["bands"][gain, "model"]
        chain = data["bands"][gain, "chain"]
        slope = np.sum(model[:, 0] * model[:, 1]) / np.sum(model[:, 0] ** 2)
        line = slope * model[:, 0]
        upper.fill_between(model[:, 0], line * (1 - limit / 100), line * (1 + limit / 100), color=colour,
                           alpha=0.2, linewidth=0)
        upper.loglog(model[:, 0], model[:, 1], color=colour, linewidth=1.0, label=f"{gain} dB model")
        upper.loglog(chain[:, 0], chain[:, 1], "o", color=colour, markersize=3, label=f"{gain} dB chain")
        lower.semilogx(model[:, 0], model[:, 2], color=colour, linewidth=1.0)
        lower.semilogx(chain[:, 0], chain[:, 2], "o", color=colour, markersize=3)
    for bound in (-limit, limit):
        lower.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("output (mV)")
    plain(upper.yaxis)
    plain(lower.xaxis)
    upper.grid(which="major", alpha=0.3)
    upper.legend(fontsize=7, ncol=3, loc="lower right")
    lower.set_ylabel("from line (%)")
    lower.set_xlabel("tone (nA pp)")
    lower.grid(which="major", alpha=0.3)
    save(fig, path)
    return image("transfer.png", "output against tone amplitude",
                 f"Output less the zero-tone output at tt, model lines and chain points, with the {limit:g}% band "
                 "about the model's line. From the sweep record doc/sweeps.tsv (`make sweeps`): the model on block "
                 "simulations at tt, and bench lin, chain with TIA extracted.")


def draw_steps(data, path, command):
    period = data["plan"]["period"]
    step, _ = data["plan"]["up"]
    start, end = step - 3 * period, step + 14 * period
    time, wave = data["time"], data["wave"]
    inside = (time >= start) & (time <= end)
    fig, axes = figure(2, [2, 1])
    upper, lower = axes[0, 0], axes[1, 0]
    shown = (data["starts"] >= start) & (data["ends"] <= end)
    for begin, finish, mean in zip(data["starts"][shown], data["ends"][shown], data["means"][shown]):
        upper.plot([(begin - step) / period, (finish - step) / period], [mean * 1e3] * 2, color="tab:blue",
                   linewidth=1.5)
    upper.plot([], [], color="tab:blue", linewidth=1.5, label="OUTP - OUTN, each period's mean")
    upper.plot((time[inside] - step) / period, wave["vfilt"][inside] * 1e3 / 4, color="tab:red",
               linewidth=0.8, label="(OFP - OFN) / 4")
    upper.set_ylabel("output (mV)")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=7, loc="lower right")
    lower.plot((time[inside] - step) / period, wave["valid"][inside], color="black", linewidth=1.0, label="VALID")
    lower.plot((time[inside] - step) / period, wave["rst"][inside] * 0.9, color="tab:green", linewidth=0.8,
               label="couplers' reset")
    lower.set_ylabel("level (of VDDA)")
    lower.set_xlabel("periods after the step")
    lower.legend(fontsize=7, loc="center right")
    lower.grid(alpha=0.3)
    save(fig, path)
    return image("steps.png", "step recovery",
                 "A +200 nA DC photocurrent step at 35 dB under a 20 nA pp tone, SETTLE low, BW low, tt: the step "
                 "detector resets the couplers, VALID is low until 5 periods after their release, and both "
                 f"outputs are back on their reading by then. From {command}, bench steps, {data['source']}.")


DRAWERS = {"steps": draw_steps, "response": draw_response, "loops": draw_loops, "noise": draw_noise, "transfer": draw_transfer}


# DATASHEET
def markers(part):
    return f"<!-- {part}: generated by scripts/datasheet.py -->", f"<!-- end {part} -->"


def check_markers(text, part):
    start, end = markers(part)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(end) < text.index(start):
        raise DatasheetError(f"datasheet: expected one {start!r} followed by one {end!r}")


def replace_block(text, part, body):
    check_markers(text, part)
    start, end = markers(part)
    head = text[:text.index(start) + len(start)]
    return head + "\n" + body.rstrip("\n") + "\n" + text[text.index(end):]


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", help="a signoff run or signoff sim folder")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"), help="folder of datasheet.md and the PNGs")
    parser.add_argument("--only", default=",".join(PARTS), help="some of " + ",".join(PARTS))
    arguments = parser.parse_args(argv[1:])
    parts = [part for part in arguments.only.split(",") if part]
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise DatasheetError(f"--only: {','.join(unknown) or 'nothing'} is not one of {','.join(PARTS)}")
    if not os.path.isdir(arguments.run):
        raise DatasheetError(f"{arguments.run}: not a folder")

    config_path, command = run_command(arguments.run)
    config = configuration(config_path)
    sheet = os.path.join(arguments.doc, "datasheet.md")
    if not os.path.isfile(sheet):
        raise DatasheetError(f"{sheet}: missing")
    with open(sheet) as handle:
        text = handle.read()

    # every input first, so a failure writes nothing
    errors = []
    inputs = {}
    for part in parts:
        try:
            check_markers(text, part)
            inputs[part] = READERS[part](arguments.run, config, arguments.doc)
        except DatasheetError as error:
            errors.append(f"{part}: {error}")
    if errors:
        raise DatasheetError("\n".join(errors))

    for part in parts:
        if part == "results":
            body = results_text(inputs[part], command)
        else:
            body = DRAWERS[part](inputs[part], os.path.join(arguments.doc, f"{part}.png"), command)
        text = replace_block(text, part, body)
    with open(sheet, "w") as handle:
        handle.write(text)
    print(f"datasheet: {', '.join(parts)} from {command} into {os.path.relpath(sheet)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
