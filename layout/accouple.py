import os
import sys

import klayout.db as db

# KIT PCELLS
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
LAYER = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "label": (10, 25),
         "Metal1 label": (8, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("accouple")
variants = {}

# FLOORPLAN
# The p half is drawn left of the axis and mirrored to the right for the n half, so that outp and outn
# carry equal wire and junction capacitance. Capacitors on top, the devices below the gap between them:
# the reset pair, then the pseudo-resistor row, then the substrate tie.
AXIS = 51.0
GAP = 4.0                   # between the two MIM plates
ROW = 3.0                   # pseudo-resistor active, bottom edge
VCM = ROW + 1.7             # Metal2 tracks
RESET = ROW + 2.5           # reset pair active, bottom edge
OUT = RESET + 1.9
CAP = OUT + 4.0             # MIM bottom edge
STACK = CAP - 2.6           # top plate via stacks
STRAP = AXIS - GAP / 2 - 3.0  # top plate strap and its Metal3 trunk, left half
INPUT = AXIS - GAP / 2 - 48 + 3.0  # bottom plate tab, left half
TIE = ROW - 2.6             # substrate tie, bottom edge


# DRAWING
def mirror(x):
    return 2 * AXIS - x


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pair(layer, x1, y1, x2, y2):
    """A shape of the p half and its mirror image in the n half."""
    rect(layer, x1, y1, x2, y2)
    rect(layer, mirror(x1), y1, mirror(x2), y2)


def vline(layer, x, y1, y2, width=0.3):
    pair(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, x1, x2, y, width=0.3):
    pair(layer, x1, y - width / 2, x2, y + width / 2)


def via(x, y, lower="Metal1", upper="Metal2", draw=pair):
    # 0.39 um pads keep lone pads above the minimum area
    for n in range(METALS.index(lower), METALS.index(upper)):
        draw(f"Via{n + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        draw(metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def place(name, x, y, angle=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DCplxTrans(1, angle, False, x, y)))


def label(net, x, y, layer="label"):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DText(net, db.DTrans(x, y)))


# COUPLING CAPACITORS xcp (left), xcn (right)
# top plate (PLUS, TopMetal1) to the output, bottom plate (MINUS, Metal5) to the input
for x in (AXIS - GAP / 2 - 48, AXIS + GAP / 2):
    place("cmim", x, CAP, w="48u", l="48u")
for x in (STRAP, mirror(STRAP)):
    # via_stack takes its counts as integers, not strings
    place("via_stack", x, STACK, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
pair("TopMetal1", STRAP - 0.82, CAP + 1.5, STRAP + 0.82, STACK - 0.82)
vline("Metal3", STRAP, OUT, STACK, 0.39)
via(STRAP, OUT, "Metal2", "Metal3")
# the input taken off the plate's outer corner, down to a Metal2 port
pair("Metal5", INPUT - 0.5, CAP, INPUT + 0.5, STACK - 0.195)
via(INPUT, STACK, "Metal2", "Metal5")

# PSEUDO-RESISTORS xpap xpbp | xpbn xpan
# one pmosHV of four 1 um fingers: diffusions outp, midp, vcm, midn, outn; each half is two
# diode-connected PMOS in series through its mid diffusion, the gates strapped to it below
FINGER = 1.38               # the kit's finger pitch at l = 1 um: gate and contact column
left = AXIS - (0.3 + 4 * FINGER) / 2
place("pmosHV", left, ROW, w="4u", l="1u", ng="4")
strips = [left + 0.15 + n * FINGER for n in range(5)]  # outp, midp, vcm, midn, outn
gates = [left + 0.34 + 0.5 + n * FINGER for n in range(2)]
pad = ROW - 0.44
pair("GatPoly", gates[0] - 0.5, pad - 0.26, gates[1] + 0.5, pad + 0.26)
for x in gates:
    pair("Cont", x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
pair("Metal1", gates[0] - 0.2, pad - 0.13, gates[1] + 0.2, pad + 0.13)
vline("Metal1", strips[1], pad, ROW + 0.5, 0.16)     # gate to mid diffusion
vline("Metal1", strips[0], ROW + 0.5, OUT, 0.16)     # outp up to its track
via(strips[0], OUT)
vline("Metal1", strips[2], ROW + 0.5, VCM, 0.16)     # vcm, drawn twice on the axis
via(strips[2], VCM)
# well ties both sides, 1 um wide for nBuLay
TAP = left - 1.2 - 1.0
for x in (TAP, mirror(TAP) - 1.0):
    place("ntap1", x, ROW, w="1.0u", l="1u")
vline("Metal1", TAP + 0.5, ROW + 0.5, VCM, 0.16)
via(TAP + 0.5, VCM)
rect("NWell", TAP - 0.62, ROW - 0.62, mirror(TAP) + 0.62, ROW + 1.62)

# RESET PAIR xsp, xsn
# one orientation for both (drain up, a translation of one another), so that a gate shift moves
# their charge injection alike; each device is symmetric, so the pair is a mirror image too
SWITCH = 0.6                # active edge from the axis
for x in (AXIS - SWITCH, mirror(AXIS - SWITCH - 0.5)):
    place("nmosHV", x, RESET, 90, w="0.5u", l="0.5u", ng="1")
column = AXIS - SWITCH - 0.25
vline("Metal1", column, RESET + 1.03, OUT, 0.16)     # drain up to outp
via(column, OUT)
vline("Metal1", column, VCM, RESET + 0.15, 0.16)     # source down to vcm
via(column, VCM)
# the two gates joined by poly across the axis, one contact on it to rst
gate = RESET + 0.59
rect("GatPoly", AXIS - SWITCH + 0.18, gate - 0.25, mirror(AXIS - SWITCH + 0.18), gate + 0.25)
rect("Cont", AXIS - 0.08, gate - 0.08, AXIS + 0.08, gate + 0.08)
via(AXIS, gate, draw=rect)
rect("Metal2", AXIS - 1.2, gate - 0.15, AXIS + 1.2, gate + 0.15)

# METAL2 TRACKS
hline("Metal2", STRAP - 0.195, column + 0.195, OUT)
hline("Metal2", TAP + 0.5 - 0.195, AXIS, VCM)

# one thick-oxide region over both rows: the PCells' own are closer than TGO.e
rect("ThickGateOx", TAP - 1.1, ROW - 1.1, mirror(TAP) + 1.1, RESET + 1.18 + 0.6)

# SUBSTRATE TIE (vss) and the spare vdda port
place("ptap1", AXIS - 1.0, TIE, w="2u", l="0.78u")
via(AXIS, TIE + 0.39, draw=rect)
rect("Metal2", AXIS - 1.0, TIE + 0.24, AXIS + 1.0, TIE + 0.54)
# vdda reaches no device (the reset needs only rst): a labelled piece of Metal2 alone
rect("Metal2", AXIS + 3.0, TIE + 0.24, AXIS + 4.0, TIE + 0.54)

# PORT LABELS on the top cell's Metal2
ports = {"inp": (INPUT, STACK), "inn": (mirror(INPUT), STACK), "outp": (STRAP, OUT), "outn": (mirror(STRAP), OUT),
         "vcm": (AXIS, VCM), "rst": (AXIS + 0.8, gate), "vss": (AXIS - 0.6, TIE + 0.39), "vdda": (AXIS + 3.5, TIE + 0.39)}
for net, (x, y) in ports.items():
    label(net, x, y)
# the inner nets that the chain's decks reach by name, labelled on their Metal1
for net, x in (("midp", strips[1]), ("midn", mirror(strips[1]))):
    label(net, x, pad, "Metal1 label")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/accouple.gds")
