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
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "ThickGateOx": (44, 0), "label": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gilbert")
variants = {}
tracks = {}  # (net, y) of a Metal2 track: x of the vias on it
reaches = {}  # (net, y): x the track runs on to without a via


# DRAWING
def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vline(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, x1, x2, y, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def via(x, y, lower="Metal1", upper="Metal2"):
    # 0.39 um pads keep lone pads above the minimum area
    for n in range(METALS.index(lower), METALS.index(upper)):
        rect(f"Via{n + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        rect(metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def drop(x, track, lower="Metal1"):
    """A via onto a Metal2 track (net, y); each track is drawn through all of its vias at the end."""
    key = (track[0], round(track[1], 3))
    via(x, key[1], lower, "Metal2" if lower == "Metal1" else "Metal3")
    tracks.setdefault(key, []).append(x)


def reach(track, *xs):
    reaches.setdefault((track[0], round(track[1], 3)), []).extend(xs)


def place(name, x, y, angle=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DCplxTrans(1, angle, False, x, y)))


def stub(x, bottom, top_edge, targets):
    """A Metal1 stub from a strip to the farthest of its tracks, leaving by the edge that faces them."""
    far = max((t[1] for t in targets), key=lambda t: abs(t - bottom))
    vline("Metal1", x, top_edge if far > top_edge else bottom, far, 0.16)
    for target in targets:
        drop(x, target)


def mos(w, l, ng, x, y, gate, strips, tie=(), shift=0.0):
    """Draw a PCell nmosHV at Activ corner (x, y) with a poly gate strap below it. gate names a Metal2 track
    (net, y) below the strap, reached at the gate centre plus shift; each strip names its tracks and stubs to
    them up or down. tie lists the strips joined to the gate on the strap (diodes and dummies)."""
    place("nmosHV", x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    height, pitch = w / ng, l + 0.38  # the kit's finger pitch: gate and contact column
    fingers = [x + 0.34 + n * pitch + l / 2 for n in range(ng)]
    strip = [x + 0.15 + n * pitch for n in range(ng + 1)]
    pad = y - 0.44
    rect("GatPoly", x + 0.34, pad - 0.26, fingers[-1] + l / 2, pad + 0.26)
    for xf in fingers:
        rect("Cont", xf - 0.08, pad - 0.08, xf + 0.08, pad + 0.08)
    # 0.12 um past the outer contacts: a strip stub passing down clears it at l = 0.5 um
    rect("Metal1", fingers[0] - 0.12, pad - 0.13, fingers[-1] + 0.12, pad + 0.13)
    for n in tie:
        rect("Metal1", strip[n] + (0.08 if n else -0.08), pad - 0.13, fingers[-1 if n else 0], pad + 0.13)
        vline("Metal1", strip[n], pad, y, 0.16)
    if gate is not None:
        centre = (fingers[0] + fingers[-1]) / 2 + shift
        vline("Metal1", centre, pad, gate[1], 0.3)
        drop(centre, gate)
    for xs, targets in zip(strip, strips):
        if targets:
            stub(xs, y, y + height, targets)
    return (x, y, strip[-1] + 0.15, y + height)


def tap(x, y, height, targets):
    """A substrate tap strip with a Metal1 stub to its tracks."""
    place("ptap1", x, y, w="0.78u", l=f"{height}u")
    stub(x + 0.39, y + height / 2, y + height / 2, targets)
    return (x, y, x + 0.78, y + height)


def oxide(boxes):
    """One thick-oxide marker over a row: the PCells' own markers stand closer than its 0.86 um space (TGO.e)."""
    rect("ThickGateOx", min(b[0] for b in boxes) - 1.1, min(b[1] for b in boxes) - 1.1,
         max(b[2] for b in boxes) + 1.1, max(b[3] for b in boxes) + 1.1)


def trunk(x, net, on_tracks, lines=()):
    """A vertical Metal3 trunk joining Metal2 tracks and Metal4 lines."""
    ys = [*on_tracks, *lines]
    vline("Metal3", x, min(ys), max(ys), 0.39)  # as wide as the via pads: no notches
    for y in on_tracks:
        drop(x, (net, y), "Metal2")
    for y in lines:
        via(x, y, "Metal3", "Metal4")


def row(x, gap, cells):
    """Left edges of cells of the given widths, gap apart, from x."""
    edges = []
    for width in cells:
        edges.append(x)
        x += width + gap
    return edges


# FLOORPLAN
# Bottom to top: degeneration resistor, tail sinks and bias diode, lower pair, quad, loads; each row is
# mirrored about CENTRE. Between rows run horizontal Metal2 tracks, reached by Metal1 stubs from the strips;
# the pair's gate tracks sit below it and the LO tracks below the quad, so the pair and its drain tracks
# stand between inp/inn and lop/lon. vss tracks shield the LO tracks on both sides: unshielded, the upper
# LO track coupled more into outp than the lower one, across the quad.
CENTRE = 32.75
LOAD_X, LOAD_LENGTH, LOAD_PITCH = 6.0, 53.5, 2.3
LEFT_EDGE, RIGHT_EDGE = 2.5, 61.0
DEGENERATION = 1.0
SINK_Y = 4.5
IB = SINK_Y - 0.44
VSS_LOW, SENSEP, SENSEN, VSS_MID, INN, INP = (SINK_Y + 2.8 + 0.8 * n for n in range(6))
PAIR_Y = INP + 0.8 + 0.44
DRAINP, DRAINN, VSS_HIGH, LOP, LON, VSS_TOP = (PAIR_Y + 10.8 + 0.8 * n for n in range(6))
QUAD_Y = VSS_TOP + 0.8 + 0.44
OUTP, OUTN = QUAD_Y + 4.8, QUAD_Y + 5.6
LOAD_Y = OUTN + 2.2
VSS_TRUNKS = (CENTRE - 14.5, CENTRE + 14.5)
OUTP_TRUNK, OUTN_TRUNK = 4.0, 3.0

# DEGENERATION RESISTOR xrs, centred under the sinks, sensep on its left head and sensen on its right
place("rppd", CENTRE - 20, DEGENERATION + 1.0, 270, w="2u", l="40u", b="0")
for head, net, track in ((CENTRE - 20.28, "sensep", SENSEP), (CENTRE + 20.28, "sensen", SENSEN)):
    via(head, DEGENERATION, "Metal1", "Metal3")
    vline("Metal3", head, DEGENERATION, track, 0.39)
    drop(head, (net, track), "Metal2")

# TAIL SINKS xs1, xs2 and BIAS DIODE xmb between them
# drains outermost and sources next to the diode, mirrored; gates on the ib track under the row
vss, sensep, sensen, ib = [("vss", VSS_LOW)], [("sensep", SENSEP)], [("sensen", SENSEN)], ("ib", IB)
left, s1, mb, s2, right = row(CENTRE - 17.51, 1.0, [0.78, 12.2, 5.06, 12.2, 0.78])
sinks = [tap(left, SINK_Y, 2, vss),
         mos(10, 2, 5, s1, SINK_Y, ib, [sensep, vss] * 3),          # xs1
         mos(4, 2, 2, mb, SINK_Y, ib, [[], vss, []], tie=(0, 2)),   # xmb
         mos(10, 2, 5, s2, SINK_Y, ib, [vss, sensen] * 3),          # xs2
         tap(right, SINK_Y, 2, vss)]
oxide(sinks)

# LOWER PAIR: dummy, A B B A, dummy; A is xm1 (inp), B is xm2 (inn), one 10 um finger each
# sources stub down to the sense tracks, drains up to the quad's source tracks
vss = [("vss", VSS_MID)]
PAIR = {"A": (("inp", INP), [("sensep", SENSEP)], [("drainp", DRAINP)]),
        "B": (("inn", INN), [("sensen", SENSEN)], [("drainn", DRAINN)])}
edges = row(CENTRE - 9.32, 1.0, [0.78] + [1.68] * 6 + [0.78])
pair = [tap(edges[0], PAIR_Y, 10, vss), tap(edges[-1], PAIR_Y, 10, vss)]
for n, (side, x) in enumerate(zip("DABBAD", edges[1:-1])):
    if side == "D":  # shorted to vss, dropped by LVS
        pair.append(mos(10, 1, 1, x, PAIR_Y, None, [vss, vss], tie=(0,)))
        continue
    gate, source, drain = PAIR[side]
    pair.append(mos(10, 1, 1, x, PAIR_Y, gate, [source, drain] if n < 3 else [drain, source]))
oxide(pair)

# QUAD: dummy, q1 q2 q3 q4 q4 q3 q2 q1, dummy; one 4 um finger each, mirrored about the centre
# Each LO line gates one outp and one outn unit on each side, and every gate line and drain stub is mirrored,
# so lop and lon couple alike into both outputs. Units alternate in orientation, so that neighbours face
# drain to drain and source to source: no output strip stands beside a source strip of the other pair.
# Sources stub down to the pair's drain tracks.
vss = [("vss", VSS_TOP)]
QUAD = {"q1": ("lop", "outn", "drainp"),   # xq1
        "q2": ("lon", "outp", "drainp"),   # xq2
        "q3": ("lop", "outp", "drainn"),   # xq3
        "q4": ("lon", "outn", "drainn")}   # xq4
TRACK = {"lop": LOP, "lon": LON, "outp": OUTP, "outn": OUTN, "drainp": DRAINP, "drainn": DRAINN}
units = ["q1", "q2", "q3", "q4", "q4", "q3", "q2", "q1"]
edges = row(CENTRE - 12.18, 1.0, [0.78] + [1.18] * 10 + [0.78])
quad = [tap(edges[0], QUAD_Y, 4, vss), tap(edges[-1], QUAD_Y, 4, vss),
        mos(4, 0.5, 1, edges[1], QUAD_Y, None, [vss, vss], tie=(0,)),
        mos(4, 0.5, 1, edges[-2], QUAD_Y, None, [vss, vss], tie=(0,))]
for n, (unit, x) in enumerate(zip(units, edges[2:-2])):
    gate, drain, source = ((net, TRACK[net]) for net in QUAD[unit])
    source_left = n % 2 == 0
    strips = [[source], [drain]] if source_left else [[drain], [source]]
    # the gate via leans away from the source stub that passes it
    quad.append(mos(4, 0.5, 1, x, QUAD_Y, gate, strips, shift=0.11 if source_left else -0.11))
oxide(quad)

# VSS TRUNKS joining the four vss tracks, one each side
for x in VSS_TRUNKS:
    trunk(x, "vss", [VSS_LOW, VSS_MID, VSS_HIGH, VSS_TOP])


# LOADS xrp (A) and xrn (B): four 53.5 um stripes each, interleaved ABBAABBA, common centroid
# Each is a series chain from its lowest stripe; its straps alternate right and left. A's straps are Metal2
# on the heads, B's Metal1 stepped outside them. Both chains end on the left heads: outputs at the bottom,
# vdda at the top.
def stripes(x, y0, w, l, pitch, pattern):
    chains = {}
    for n, name in enumerate(pattern):
        place("rppd", x, y0 + n * pitch + w / 2, 270, w=f"{w}u", l=f"{l}u", b="0")
        chains.setdefault(name, []).append(y0 + n * pitch)
    heads = (x - 0.28, x + l + 0.28)
    for order, name in enumerate(sorted(chains)):
        ys = chains[name]
        for n in range(len(ys) - 1):
            right = n % 2 == 0
            head = heads[right]
            if order == 0:
                via(head, ys[n])
                via(head, ys[n + 1])
                vline("Metal2", head, ys[n], ys[n + 1], 0.39)
            else:
                step = head + (0.9 if right else -0.9)
                for y in ys[n:n + 2]:
                    hline("Metal1", head, step, y, w - 0.04)
                vline("Metal1", step, ys[n] - (w - 0.04) / 2, ys[n + 1] + (w - 0.04) / 2)
    return {name: (ys[0], ys[-1]) for name, ys in chains.items()}, heads[0]


loads, head = stripes(LOAD_X, LOAD_Y, 2.0, LOAD_LENGTH, LOAD_PITCH, "ABBAABBA")
for net, y, x, track in (("outp", loads["A"][0], OUTP_TRUNK, OUTP), ("outn", loads["B"][0], OUTN_TRUNK, OUTN)):
    via(head, y, "Metal1", "Metal4")
    hline("Metal4", x, head, y)
    trunk(x, net, [track], [y])
for y in (loads["A"][1], loads["B"][1]):
    via(head, y)
vline("Metal2", head, loads["B"][1], loads["A"][1], 0.39)

# METAL2 TRACKS through every via placed on them; the ports run on to the edges
reach(("ib", IB), LEFT_EDGE)
reach(("vss", VSS_LOW), LEFT_EDGE)
reach(("sensep", SENSEP), LEFT_EDGE)
reach(("lop", LOP), LEFT_EDGE)
reach(("lon", LON), LEFT_EDGE)
reach(("vss", VSS_HIGH), LEFT_EDGE)
reach(("vss", VSS_TOP), LEFT_EDGE)
reach(("vss", VSS_MID), RIGHT_EDGE)
reach(("sensen", SENSEN), RIGHT_EDGE)
reach(("inp", INP), RIGHT_EDGE)
reach(("inn", INN), RIGHT_EDGE)
for (net, y), xs in tracks.items():
    xs = xs + reaches.get((net, y), [])
    hline("Metal2", min(xs) - 0.195, max(xs) + 0.195, y)

# PORT LABELS on the top cell's Metal2
ports = {"inp": (RIGHT_EDGE, INP), "inn": (RIGHT_EDGE, INN), "lop": (LEFT_EDGE, LOP), "lon": (LEFT_EDGE, LON),
         "outp": (OUTP_TRUNK, OUTP), "outn": (OUTN_TRUNK, OUTN), "sensep": (LEFT_EDGE, SENSEP),
         "sensen": (RIGHT_EDGE, SENSEN), "ib": (LEFT_EDGE, IB), "vdda": (head, loads["A"][1]),
         "vss": (LEFT_EDGE, VSS_LOW)}
for net, (x, y) in ports.items():
    top.shapes(layout.layer(*LAYER["label"])).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/gilbert.gds")
