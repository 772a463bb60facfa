import math
import os
import re
import subprocess
import sys

import numpy as np


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command", re.I | re.M)


class MeasureError(Exception):
    pass


def run_folder(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: not a folder")
    return folder


def read_columns(path, columns, least_rows=1, comments=False):
    """Rows of exactly `columns` finite numbers; anything else is an error (or, with comments, a '#' line)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or (comments and line.lstrip().startswith("#")):
                continue
            fields = line.split()
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} columns, got {line.strip()!r}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def command(main, name):
    """Run main(sys.argv); a MeasureError prints and exits 1, so the bench reports no figure."""
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def leaf_cells(config=os.path.join(ROOT, "signoff", "hokpilot.toml")):
    """The leaves signoff supplies: the configuration's [library] cells."""
    import tomllib

    with open(config, "rb") as handle:
        return set(tomllib.load(handle)["library"]["cells"])


def inline_deck(path, leaves, top=True):
    """A deck with the project's includes written out in place, as signoff hands a deck to ngspice.

    The title is dropped; an include of a leaf's schematic (netlist/LEAF.sp) is dropped, since the
    run's netlist supplies the leaf; other project files are inlined, their own includes resolved
    beside them (or from the project's root); an absolute path stays an include, and a relative one
    that names no file fails.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if top:
        lines = lines[1:]
    out = []
    for line in lines:
        words = line.split()
        if words[:1] != [".include"] or len(words) != 2:
            out.append(line)
            continue
        name = words[1].strip("'\"")
        target = os.path.normpath(os.path.join(ROOT if top else os.path.dirname(path), name))
        if not os.path.isfile(target):
            target = os.path.normpath(os.path.join(ROOT, name))
        leaf = os.path.dirname(target) == os.path.join(ROOT, "netlist") and os.path.basename(target)[:-3] in leaves
        if leaf:
            continue
        if os.path.isabs(name):
            out.append(line)
            continue
        if not os.path.isfile(target):
            raise MeasureError(f"{path} includes {name}, which is missing")
        out.append(f"* {name}")
        out.append(inline_deck(target, leaves, top=False).rstrip("\n"))
    return "\n".join(out) + "\n"


def printed_figures(log, names):
    """The named figures from a run's 'name = number' lines; each must be printed exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times, once needed")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name}: not a number: {found[0]!r}") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{name}: not finite: {found[0]!r}")
    return figures


def signoff_files():
    """The corner's header and the listed cells' netlist, as signoff hands them to a command."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name, "")
        if not os.path.isfile(path):
            raise MeasureError(f"{name} names no file")
        paths.append(path)
    return paths


def run_ngspice(folder, name, title, text, netlist=None):
    """Write NAME.sp (title, the corner's header, the cells, then text) in folder and run it.

    A deck that ngspice rejects, aborts or leaves with an error line raises; the log is NAME.log.
    """
    header, cells = signoff_files()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist or cells}\n{text}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise MeasureError(f"ngspice failed; see {os.path.join(folder, name + '.log')}")
    return log
