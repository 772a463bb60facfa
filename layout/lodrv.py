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
         "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "label": (10, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lodrv")
variants = {}
tracks = {}  # (net, y) of a Metal2 track: x of the vias on it

# FLOORPLAN
# An NMOS row under a PMOS row, each column a PMOS over an NMOS with one poly gate through the channel
# between them. The input inverters sit at the centre, the lop half of the latch to the right and the lon
# half to the left as its mirror image: NAND, two buffers, the delay pair, from the centre outwards.
# Local x u runs outwards from the centre line; a column's gate contact is on its inner side and its
# drain line on its outer side. The quad is above: lop and lon leave on Metal2 across the PMOS row.
NMOS_TOP, PMOS_BOTTOM = 0.0, 4.0
# channel tracks: the signal chain of each half, the feedback line out of its delay pair and the one into
# its NAND, the reference nets. The feedback lines change tracks at the centre, so that each half is the
# other's mirror image and each line runs half its length beside either chain.
CHAIN, DELAY_OUT, DELAY_IN, REFERENCE, REF = 3.4, 2.7, 2.0, 1.3, 0.6
NTAP_BOTTOM, PTAP_TOP = PMOS_BOTTOM + 2.6, NMOS_TOP - 1.9
LINK = NMOS_TOP - 1.35  # the NAND stacks' middle node, under the NMOS row
EDGE = 16.6  # the tap rails' half length
OUTPUT = 7.8 + 0.98  # the output buffer's drain line
TOP, BOTTOM = NTAP_BOTTOM + 1.0 + 1.1, PTAP_TOP - 0.78 - 1.1


# DRAWING
def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vline(layer, x, y1, y2, width=0.16):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, cut="Via1"):
    # 0.39 um pads keep lone pads above the minimum area
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in ("Metal1", "Metal2") if cut == "Via1" else ("Metal2", "Metal3"):
        rect(metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def drop(x, net, y):
    """A via onto a Metal2 track; each track is drawn through all of its vias at the end."""
    via(x, y)
    tracks.setdefault((net, y), []).append(x)


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(x, y)))


def column(side, u, gate, pmos, nmos, out=None):
    """A PMOS over an NMOS at local x u on one side (+1 right, -1 left), gate on the track (net, y).
    pmos and nmos: (w, l, right strip); a right strip is a track (net, y), "vss" or None. The PMOS's
    left strip goes up to vdda, the NMOS's down to vss, or to the stack link where nmos has a fourth
    item "link". out: a track that both right strips share through one drain line."""
    def x(local):
        return side * (u + local)

    (wp, lp, p_right), (wn, ln, n_right) = pmos, nmos[:3]
    for model, w, l, y in (("pmosHV", wp, lp, PMOS_BOTTOM), ("nmosHV", wn, ln, NMOS_TOP - wn)):
        width = 0.68 + l
        place(model, x(0) if side > 0 else x(width), y, w=f"{w}u", l=f"{l}u", ng="1")
    # gate: poly through the channel, a contact on the inner side on the gate track
    vline("GatPoly", x(0.34 + lp / 2), NMOS_TOP + 0.18, PMOS_BOTTOM - 0.18, lp)
    rect("GatPoly", x(-0.37), gate[1] - 0.18, x(0.34 + lp / 2), gate[1] + 0.18)
    rect("Cont", x(-0.28), gate[1] - 0.08, x(-0.12), gate[1] + 0.08)
    drop(x(-0.2), *gate)
    # sources to the rails
    vline("Metal1", x(0.15), PMOS_BOTTOM + wp, NTAP_BOTTOM + 0.5)
    vline("Metal1", x(0.15), NMOS_TOP - wn, LINK - 0.1 if len(nmos) > 3 else PTAP_TOP - 0.5)
    # drains
    p_strip, n_strip = x(0.68 + lp - 0.15), x(0.68 + ln - 0.15)
    if out:
        if n_strip == p_strip:
            vline("Metal1", p_strip, NMOS_TOP, PMOS_BOTTOM)
        else:  # the long NMOS's drain joins on the track
            vline("Metal1", p_strip, out[1], PMOS_BOTTOM)
            vline("Metal1", n_strip, NMOS_TOP, out[1] + 0.08)
            rect("Metal1", p_strip, out[1] - 0.08, n_strip, out[1] + 0.08)
        drop(p_strip, *out)
        return
    if p_right:
        vline("Metal1", p_strip, p_right[1] - 0.1, PMOS_BOTTOM)
        drop(p_strip, *p_right)
    if n_right == "vss":
        vline("Metal1", n_strip, NMOS_TOP - wn, PTAP_TOP - 0.5)


def half(side, net):
    """One half of the latch; net maps the lop side's names to this side's."""
    def track(name, y):
        return (net.get(name, name), y)

    # NAND: the refbar input inside, the feedback input outside, their NMOS stacked through the link
    column(side, 2.4, track("refbar", REFERENCE), (1, 0.45, None), (1, 0.45, None, "link"),
           out=track("lopnand", CHAIN))
    column(side, 4.2, track("londelay", DELAY_IN),
           (1, 0.45, track("lopnand", CHAIN)), (1, 0.45, "vss", "link"))
    rect("Metal1", side * 2.47, LINK - 0.1, side * 4.43, LINK + 0.1)
    # output buffers
    column(side, 6.0, track("lopnand", CHAIN), (1, 0.45, None), (0.5, 0.45, None), out=track("lopbar", CHAIN))
    column(side, OUTPUT - 0.98, track("lopbar", CHAIN), (2, 0.45, None), (1, 0.45, None),
           out=track("lop", CHAIN))
    # lop leaves on Metal2 towards the quad above
    vline("Metal2", side * OUTPUT, CHAIN, TOP, 0.3)
    # feedback delay: a weak long pull-down, then an inverter onto the feedback line
    column(side, 9.6, track("lop", CHAIN), (1, 0.45, None), (0.3, 4, None), out=track("lopinv", CHAIN))
    column(side, 14.95, track("lopinv", CHAIN), (1, 0.45, None), (0.5, 0.45, None),
           out=track("lopdelay", DELAY_OUT))


# INPUT INVERTERS at the centre: refbar to the right, refbuf to the left
column(1, 0.6, ("ref", REF), (1, 0.45, None), (0.5, 0.45, None), out=("refbar", REFERENCE))
column(-1, 0.6, ("refbar", REFERENCE), (1, 0.45, None), (0.5, 0.45, None), out=("refbuf", REFERENCE))
vline("Metal2", 0.4, BOTTOM, REF, 0.3)  # ref in from below

# FEEDBACK CROSSING: lopdelay jogs down on Metal2, londelay hops over it on Metal3
for net, x, y in (("lopdelay", 0.0, DELAY_OUT), ("lopdelay", 0.0, DELAY_IN), ("londelay", -0.7, DELAY_OUT),
                  ("londelay", 0.7, DELAY_IN)):
    tracks.setdefault((net, y), []).append(x)
vline("Metal2", 0.0, DELAY_IN, DELAY_OUT, 0.3)
for x, y in ((-0.7, DELAY_OUT), (0.7, DELAY_IN)):
    via(x, y, "Via2")
rect("Metal3", -0.895, DELAY_OUT - 0.195, 0.895, DELAY_OUT + 0.195)
rect("Metal3", 0.505, DELAY_IN - 0.195, 0.895, DELAY_OUT + 0.195)

# LATCH HALVES, mirror images
half(1, {})
half(-1, {"refbar": "refbuf", "lopnand": "lonnand", "lopbar": "lonbar", "lop": "lon", "lopinv": "loninv",
          "lopdelay": "londelay", "londelay": "lopdelay"})

# TAP RAILS: vdda on an ntap strip over the PMOS row, vss on a ptap strip under the NMOS row
place("ntap1", -EDGE, NTAP_BOTTOM, w=f"{2 * EDGE}u", l="1u")
place("ptap1", -EDGE, PTAP_TOP - 0.78, w=f"{2 * EDGE}u", l="0.78u")
rect("NWell", -EDGE - 0.62, PMOS_BOTTOM - 0.62, EDGE + 0.62, NTAP_BOTTOM + 1.0 + 0.62)
rect("ThickGateOx", -EDGE - 1.1, BOTTOM, EDGE + 1.1, TOP)
# Metal2 pins on the rails' ends
for y in (NTAP_BOTTOM + 0.5, PTAP_TOP - 0.39):
    for side in (1, -1):
        for x in (EDGE - 0.5, EDGE - 1.5, EDGE - 2.5):
            via(side * x, y)
        rect("Metal2", side * (EDGE - 0.3), y - 0.195, side * (EDGE - 2.7), y + 0.195)

# METAL2 TRACKS through every via placed on them
for (net, y), xs in tracks.items():
    rect("Metal2", min(xs) - 0.195, y - 0.15, max(xs) + 0.195, y + 0.15)

# PORT LABELS on the top cell's Metal2
ports = {"ref": (0.4, BOTTOM + 0.3), "lop": (OUTPUT, TOP - 0.3), "lon": (-OUTPUT, TOP - 0.3),
         "vdda": (-EDGE + 1.5, NTAP_BOTTOM + 0.5), "vss": (-EDGE + 1.5, PTAP_TOP - 0.39)}
for net, (x, y) in ports.items():
    top.shapes(layout.layer(*LAYER["label"])).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/lodrv.gds")
