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
         "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "label": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia")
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
    near = [x0 for x0 in tracks.get(key, []) if abs(x0 - x) < 0.8]
    if near and lower == "Metal1":  # share the neighbour's via
        rect("Metal1", x, key[1] - 0.195, near[0], key[1] + 0.195)
        return
    via(x, key[1], lower, "Metal2" if lower == "Metal1" else "Metal3")
    tracks.setdefault(key, []).append(x)


def reach(track, *xs):
    reaches.setdefault((track[0], round(track[1], 3)), []).extend(xs)


def place(name, x, y, angle=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1, angle, False, x, y)
    top.insert(db.DCellInstArray(variants[key].cell_index(), trans))
    return variants[key], trans


def ends(cell, trans):
    """Centres of a resistor's two Metal1 heads, lowest first."""
    pins = [trans * shape.dbbox().center() for shape in cell.shapes(layout.layer(8, 2)).each()]
    return sorted(pins, key=lambda p: (p.y, p.x))


def stub(x, y, targets):
    """A Metal1 stub from y to the farthest of its tracks, with a via on each."""
    vline("Metal1", x, y, max((t[1] for t in targets), key=lambda t: abs(t - y)), 0.16)
    for target in targets:
        drop(x, target)


def mos(model, w, l, ng, x, y, gate, strips, up=True, tied=False):
    """Draw a PCell MOS at Activ corner (x, y) with a poly gate strap on one side and Metal1 stubs from
    each source or drain strip to its tracks on the other. up: stubs go up, the strap is below.
    gate and each strip name Metal2 tracks as (net, y), a strip one or more of them."""
    place(model, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    height, pitch = w / ng, l + 0.38  # the kit's finger pitch: gate and contact column
    fingers = [x + 0.34 + n * pitch + l / 2 for n in range(ng)]
    edge, pad = (y + height, y - 0.44) if up else (y, y + height + 0.44)
    rect("GatPoly", x + 0.34, pad - 0.26, fingers[-1] + l / 2, pad + 0.26)
    for xf in fingers:
        rect("Cont", xf - 0.08, pad - 0.08, xf + 0.08, pad + 0.08)
    rect("Metal1", fingers[0] - 0.2, pad - 0.13, fingers[-1] + 0.2, pad + 0.13)
    centre = x + (0.3 + ng * pitch) / 2
    if tied:  # gate to the first strip
        rect("Metal1", x + 0.07, pad - 0.13, fingers[0], pad + 0.13)
        vline("Metal1", x + 0.15, pad, y, 0.16)
    elif gate is not None:
        if abs(gate[1] - pad) > 0.01:
            vline("Metal1", centre, pad, gate[1], 0.4)
        drop(centre, gate)
    for n, targets in enumerate(strips):
        stub(x + 0.15 + n * pitch, edge, targets)
    return (x, y, x + 0.3 + ng * pitch, y + height)


def tap(kind, x, y, height, targets):
    """A well or substrate tap strip with a Metal1 stub to its tracks."""
    width = 1.0 if kind == "ntap1" else 0.78  # ntap1 draws nBuLay, which is at least 1 um wide
    place(kind, x, y, w=f"{width}u", l=f"{height}u")
    stub(x + width / 2, y + height / 2, targets)
    return (x, y, x + width, y + height)


def well(boxes, layer, margin):
    rect(layer, min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
         max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)


def trunk(x, net, on_tracks, lines=(), stretch=()):
    """A vertical Metal3 trunk joining Metal2 tracks and Metal4 lines, stretching on to a via stack."""
    ys = [*on_tracks, *lines, *stretch]
    vline("Metal3", x, min(ys), max(ys), 0.39)  # as wide as the via pads: no notches
    for y in on_tracks:
        drop(x, (net, y), "Metal2")
    for y in lines:
        via(x, y, "Metal3", "Metal4")


def stripes(x, y0, w, l, pitch, pattern):
    """Two rppd resistors drawn as interleaved straight stripes, left ends at x, stripe n centred at
    y0 + n pitch. Each is a series chain from its lowest stripe; its straps alternate right and left.
    The first resistor's straps are Metal2 on the heads, the second's Metal1 stepped outside them.
    Returns each resistor's first and last stripe centres."""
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


def to_trunk(head, y, x):
    """A resistor head taken up to Metal4 and left to the trunk at x."""
    via(head, y, "Metal1", "Metal4")
    hline("Metal4", x, head, y)
    return y


# FLOORPLAN
# One row holds, left to right, the CMFB diodes and pair, the input pair and the transresistance stage
# with its sinks, so that midn and midp are each one straight Metal2 track from the input drains to the
# shunt resistors. Loads and bias sit above, the input gates below, the resistor bank on the right.
ROW_TOP = 93.9
INPUT_BOTTOM = ROW_TOP - 12.5
# UPPER: Metal2 tracks between the row and the loads; no two opposite phases are neighbours, and left
# of the input pair the same heights carry the CMFB nets
MIDN, SHIELD, MIDP, TAIL = 94.8, 96.1, 97.4, 98.7
OUTN, VDDA_MID, OUTP, VDDA = 99.7, 100.7, 101.7, 102.7
CMGATE, CMDUMP, LOW_VSS, CMTAIL, IB = MIDN, SHIELD, MIDP, TAIL, OUTN
LOAD_BOTTOM = VDDA + 1.0
IB_GATES = LOAD_BOTTOM + 4 + 0.44
# MIDDLE: input and CMFB gates below the row; the feedback resistors start on dummy and iin
FEEDBACK_PITCH = 1.18
SENSE, LOW_SHIELD, CMGATE_LOW, VSS, DUMMY = 73.7, 74.5, 75.35, 76.5, 77.3
IIN, VCM = DUMMY + FEEDBACK_PITCH, 80.2
# LOCAL: diode gates, and the transresistance stage's drains and the sink gates under it
CMGATE_PAD, CMDUMP_PAD = 90.6, 89.8
STAGE_VSS, STAGE_OUTN, STAGE_SHIELD, STAGE_OUTP, SINKGATE = 89.1, 88.3, 87.5, 86.7, 85.9
LEFT = {"ib": 0.6, "cmgate": 1.4, "cmdump": 2.2, "vss": 3.0}
RIGHT = {"sinkgate": 90.5, "vss": 109.2, "dummy": 111.0, "sense": 113.4, "outn": 114.6, "outp": 116.6}
BANK = 118.0

# LOADS AND BIAS (VDDA wells, gates on ib above, drains down)
vdda = [("vdda", VDDA)]


def load(x, w, ng, drain, rail=vdda):
    group.append(mos("pmosHV", w, 2, ng, x, LOAD_BOTTOM, ("ib", IB_GATES),
                     [rail if n % 2 == 0 else [drain] for n in range(ng + 1)], up=False))
    return group[-1][2] + 1.0


group = [tap("ntap1", 5.0, LOAD_BOTTOM, 4, vdda)]
x = load(7.2, 8, 2, ("ib", IB))            # xpb
x = load(x, 8, 2, ("cmtail", CMTAIL))      # xpc
group.append(tap("ntap1", x + 0.2, LOAD_BOTTOM, 4, vdda))
well(group, "NWell", 0.62)
well(group, "ThickGateOx", 1.1)
group = [tap("ntap1", 31.3, LOAD_BOTTOM, 4, vdda)]
x = load(33.5, 48, 12, ("tail", TAIL))     # xpt
group.append(tap("ntap1", x + 0.2, LOAD_BOTTOM, 4, vdda))
well(group, "NWell", 0.62)
well(group, "ThickGateOx", 1.1)
# the loads over the stage, a vdda track between their drains
group = [tap("ntap1", 93.0, LOAD_BOTTOM, 4, vdda)]
x = load(95.2, 12, 3, ("outn", OUTN), vdda + [("vdda", VDDA_MID)])   # xln
x = load(x, 12, 3, ("outp", OUTP), vdda + [("vdda", VDDA_MID)])      # xlp
group.append(tap("ntap1", x + 0.2, LOAD_BOTTOM, 4, vdda))
well(group, "NWell", 0.62)
well(group, "ThickGateOx", 1.1)
reach(("vdda", VDDA_MID), RIGHT["outp"])
trunk(LEFT["ib"], "ib", [IB_GATES, IB])

# CMFB DIODES xmd, xmdd (gates on local tracks, drains up)
row, vss = [], [("vss", LOW_VSS)]
row.append(tap("ptap1", 4.6, ROW_TOP - 2, 2, vss))
row.append(mos("nmosHV", 2, 4, 1, 6.4, ROW_TOP - 2, ("cmgate", CMGATE_PAD), [vss, [("cmgate", CMGATE)]]))    # xmd
row.append(mos("nmosHV", 2, 4, 1, 12.08, ROW_TOP - 2, ("cmdump", CMDUMP_PAD), [vss, [("cmdump", CMDUMP)]]))  # xmdd

# CMFB PAIR (cmtail well)
# two 10 um fingers each, level with the input pair's top
cmtail = [("cmtail", CMTAIL)]
cmfb = [mos("pmosHV", 20, 1, 2, 18.6, ROW_TOP - 10, ("sense", SENSE), [cmtail, [("cmgate", CMGATE)], cmtail]),   # xc1
        mos("pmosHV", 20, 1, 2, 22.6, ROW_TOP - 10, ("vcm", VCM), [cmtail, [("cmdump", CMDUMP)], cmtail])]       # xc2
cmfb.append(tap("ntap1", 26.86, ROW_TOP - 10, 10, cmtail))
well(cmfb, "NWell", 0.62)
reach(("vcm", VCM), 26.0)

# INPUT PAIR (tail well): dummy, A B B A, tap, B A A B, dummy; A on iin, B on the dummy input
# tail on the track above midp and on the shield between midn and midp
tail, pair, x = [("tail", TAIL), ("tail", SHIELD)], [], 33.7
pair.append(tap("ntap1", 31.5, INPUT_BOTTOM, 12.5, tail))
for side in "DABBA|BAABD":
    if side == "|":  # a tie mid-row keeps the pair within the latch-up distance (LU.a)
        pair.append(tap("ntap1", x + 0.26, INPUT_BOTTOM, 12.5, tail))
        x += 2.46
        continue
    if side == "D":  # shorted to tail, dropped by LVS
        pair.append(mos("pmosHV", 25, 1, 2, x, INPUT_BOTTOM, None, [tail] * 3, tied=True))
    else:
        drain, gate = (("midn", MIDN), ("iin", IIN)) if side == "A" else (("midp", MIDP), ("dummy", DUMMY))
        pair.append(mos("pmosHV", 25, 1, 2, x, INPUT_BOTTOM, gate, [tail, [drain], tail]))
    x += 4.0
pair.append(tap("ntap1", x + 0.26, INPUT_BOTTOM, 12.5, tail))
well(pair, "NWell", 0.62)

# TRANSRESISTANCE STAGE: matched sinks xsn, xsp (drains up), then xap, xan (gates up, drains down)
# vss on the shield and the track above midp over the stage
vss = [("vss", TAIL), ("vss", SHIELD)]
row.append(tap("ptap1", 79.1, ROW_TOP - 6.1, 6.1, vss))
row.append(mos("nmosHV", 12.2, 4, 2, 80.88, ROW_TOP - 6.1, ("sinkgate", SINKGATE), [vss, [("midn", MIDN)], vss]))  # xsn
row.append(mos("nmosHV", 12.2, 4, 2, 90.94, ROW_TOP - 6.1, ("sinkgate", SINKGATE), [vss, [("midp", MIDP)], vss]))  # xsp
vss = [("vss", STAGE_VSS)]
row.append(mos("nmosHV", 4, 1, 1, 101.0, ROW_TOP - 4, ("midp", MIDP), [vss, [("outp", STAGE_OUTP)]], up=False))  # xap
row.append(mos("nmosHV", 4, 1, 1, 103.68, ROW_TOP - 4, ("midn", MIDN), [vss, [("outn", STAGE_OUTN)]], up=False))  # xan
row.append(tap("ptap1", 106.36, ROW_TOP - 6.1, 6.1, [("vss", TAIL), ("vss", SHIELD)]))
reach(("vss", STAGE_SHIELD), 101.0, RIGHT["outp"])
reach(("vss", SHIELD), BANK - 0.9)  # on to the shunt resistors' heads
well(row + cmfb + pair, "ThickGateOx", 1.1)

# LEFT TRUNKS
trunk(LEFT["cmgate"], "cmgate", [CMGATE, CMGATE_PAD, CMGATE_LOW])
trunk(LEFT["cmdump"], "cmdump", [CMDUMP, CMDUMP_PAD])
trunk(LEFT["vss"], "vss", [LOW_VSS, VSS, LOW_SHIELD])

# FEEDBACK RESISTORS: xrfp (A, iin to outp) and xrfn (B, dummy to outn) interleaved, common centroid
feedback, head = stripes(BANK, DUMMY, 1.0, 77, FEEDBACK_PITCH, "BABAABAB")
drop(head, ("dummy", DUMMY))  # straight from the input pair
drop(head, ("iin", IIN))
outp = [to_trunk(head, feedback["A"][1], RIGHT["outp"])]
outn = [to_trunk(head, feedback["B"][1], RIGHT["outn"])]

# SHUNT RESISTORS xrtn, xrtp, their mid heads on the midn and midp tracks
cell, trans = place("rppd", BANK, MIDN + 0.5, 270, w="1u", l="96u", b="3")
low, high = ends(cell, trans)
outn.append(to_trunk(low.x, low.y, RIGHT["outn"]))
drop(high.x, ("midn", high.y))
cell, trans = place("rppd", BANK, MIDP + 4.04, 270, w="1u", l="96u", b="3")
low, high = ends(cell, trans)
drop(low.x, ("midp", low.y))
outp.append(to_trunk(high.x, high.y, RIGHT["outp"]))

# CMFB SENSE RESISTORS: xrsp (A, outp to sense) and xrsn (B, outn to sense) interleaved
# the output ends at the bottom, next to the other output heads
sensing, head = stripes(BANK, MIDP + 4.04 + 1.5, 0.5, 96, 0.68, "ABABBABA" * 4)
outp.append(to_trunk(head, sensing["A"][0], RIGHT["outp"]))
outn.append(to_trunk(head, sensing["B"][0], RIGHT["outn"]))
sense = [to_trunk(head, sensing["A"][1], RIGHT["sense"]), to_trunk(head, sensing["B"][1], RIGHT["sense"])]

# CMFB FILTER RESISTOR xrcf below the feedback pair
cell, trans = place("rhigh", BANK, DUMMY - 0.5 - 1.2, 270, w="0.5u", l="93u", b="3")
low, high = ends(cell, trans)
sinkgate = [to_trunk(low.x, low.y, RIGHT["sinkgate"])]
drop(high.x, ("cmgate", high.y))

# CAPACITORS: xccf (sinkgate) and xcd (dummy), bottom plates on vss
CAP_TOP, STACK, VSS_BUS = 66.0, 68.6, 70.0
for size, x, plate, net in ((44.7, RIGHT["sinkgate"] + 1.5 - 44.7, RIGHT["sinkgate"], "sinkgate"),
                            (51.6, RIGHT["dummy"] - 1.4, RIGHT["dummy"], "dummy")):
    place("cmim", x, CAP_TOP - size, w=f"{size}u", l=f"{size}u")
    # via_stack takes its counts as integers, not strings
    place("via_stack", plate, STACK, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    rect("TopMetal1", plate - 0.82, CAP_TOP - 1.5, plate + 0.82, STACK + 0.82)
    ground = x + 2.0 if net == "sinkgate" else x + size - 2.0
    rect("Metal5", ground - 0.5, CAP_TOP, ground + 0.5, VSS_BUS + 0.3)
    via(ground, VSS_BUS, "Metal2", "Metal5")
    tracks.setdefault(("vss", VSS_BUS), []).append(ground)

# RIGHT TRUNKS under the sinks and between the stage and the bank
trunk(RIGHT["sinkgate"], "sinkgate", [SINKGATE], sinkgate, [STACK])
trunk(RIGHT["vss"], "vss", [TAIL, SHIELD, STAGE_VSS, STAGE_SHIELD, VSS, LOW_SHIELD, VSS_BUS])
trunk(RIGHT["dummy"], "dummy", [DUMMY], stretch=[STACK])
trunk(RIGHT["sense"], "sense", [SENSE], sense)
trunk(RIGHT["outn"], "outn", [STAGE_OUTN, OUTN], outn)
trunk(RIGHT["outp"], "outp", [STAGE_OUTP, OUTP], outp)

# METAL2 TRACKS through every via placed on them
for (net, y), xs in tracks.items():
    xs = xs + reaches.get((net, y), [])
    hline("Metal2", min(xs) - 0.195, max(xs) + 0.195, y)

# PORT LABELS on the top cell's Metal2
ports = {"iin": (BANK - 2, IIN), "outp": (RIGHT["outp"] - 2, OUTP), "outn": (RIGHT["outn"] - 2, OUTN),
         "vcm": (26.0, VCM), "ib": (LEFT["ib"], IB_GATES), "vdda": (10.0, VDDA), "vss": (10.0, VSS)}
for net, (x, y) in ports.items():
    top.shapes(layout.layer(*LAYER["label"])).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/tia.gds")
