import os
import re

from common import MeasureError, command, inline_deck, leaf_cells, run_folder, run_ngspice, signoff_files
from loop import print_margins

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "tia_loop.sp")

# net, device model, probe node: the feedback resistors at the inputs, the CMFB filter at the sinks
BREAKS = [("iin", "rppd", "loopbreakp"), ("dummy", "rppd", "loopbreakn"), ("sinkgate", "rhigh", "loopbreakc")]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loops(text, cell="tia"):
    """The netlist with, inside `cell`, each resistor that ends on a break net moved to its probe node.

    Exactly one resistor of the named model may touch each net, in the schematic as in an extraction.
    """
    lines = logical_lines(text)
    starts = [n for n, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of subcircuit {cell}")
    start = starts[0]
    end = next((n for n in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[n], re.I)), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    for net, model, probe in BREAKS:
        hits = []
        for n in range(start + 1, end):
            words = lines[n].split()
            if not words or words[0][0].lower() != "x":
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes[-1].lower() == model and net in nodes[:2]:
                hits.append((n, words, nodes[:2].index(net) + 1))
        if len(hits) != 1:
            raise MeasureError(f"{len(hits)} {model} resistors end on {net} in {cell}; the loop needs one")
        n, words, position = hits[0]
        words[position] = probe
        lines[n] = " ".join(words)
    return "\n".join(lines) + "\n"


def main(argv):
    folder = run_folder(argv)
    with open(signoff_files()[1]) as handle:
        broken = break_loops(handle.read())
    with open(os.path.join(folder, "tia_broken.spice"), "w") as handle:
        handle.write(broken)
    deck = inline_deck(DECK, leaf_cells())
    run_ngspice(folder, "tia_loop", "tia loop gains at series probes", deck, netlist="tia_broken.spice")
    print_margins(folder)


if __name__ == "__main__":
    command(main, "tia_loop")
