import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "netlist")
LEAVES = ["tia", "accouple", "postamp", "gilbert", "lodrv", "bias", "stepdet", "ofilt"]
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim"}
TOP_PINS = ["VDDA", "VSS", "IIN", "REF", "G1", "G0", "SETTLE", "BW", "OUTP", "OUTN", "OFP", "OFN", "VALID"]


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    return lines


def subcircuits(path):
    """Each .subckt in a file: name, pins and its element lines."""
    found = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            pins = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = words[1]
            found[current] = (pins, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def instance_target(words):
    names = [w for w in words[1:] if "=" not in w]
    return names[-1]


def leaf_problems(path, leaf):
    cells = subcircuits(path)
    if list(cells) != [leaf]:
        return [f"{path} must hold exactly one subcircuit, {leaf}"]
    _, elements = cells[leaf]
    if not elements:
        return [f"{leaf} is empty"]
    problems = []
    for words in elements:
        if words[0][0].lower() != "x" or instance_target(words) not in KIT:
            problems.append(f"{leaf}: {' '.join(words)} is not a kit device")
    return problems


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_holds_kit_devices_only(leaf):
    assert leaf_problems(os.path.join(NETLIST, f"{leaf}.sp"), leaf) == []


AFE_PINS = ["VDDA", "VSS", "IIN", "REF", "G1", "G0", "SETTLE", "OUTP", "OUTN", "VALID",
            "lop", "hold", "vcmp", "ib_flt"]


def level_parts(elements, allowed):
    """The cells that a level instantiates; anything else in it must be a wire load to VSS in fF."""
    used = []
    for words in elements:
        kind = words[0][0].lower()
        if kind == "x":
            target = instance_target(words)
            assert target in allowed, f"{' '.join(words)}"
            assert not any(w.lower().startswith("m=") for w in words), f"m= on {target}"
            used.append(target)
        else:
            assert kind == "c" and words[2] == "VSS", f"{' '.join(words)} is not a wire load"
            assert re.fullmatch(r"[0-9.]+f", words[3]), f"wire load {words[3]} not in fF"
    return used


def test_top_has_one_supply_and_only_leaves_and_wire_loads():
    cells = subcircuits(os.path.join(NETLIST, "hokpilot.sp"))
    assert list(cells) == ["hokpilot", "hokpilot_afe"]
    pins, elements = cells["hokpilot"]
    assert pins == TOP_PINS
    assert sorted(level_parts(elements, ["hokpilot_afe", "ofilt"])) == ["hokpilot_afe", "ofilt"]
    pins, elements = cells["hokpilot_afe"]
    assert pins == AFE_PINS
    used = level_parts(elements, LEAVES)
    assert set(used) | {"ofilt"} == set(LEAVES) and "ofilt" not in used


def test_filter_include_wires_the_filter_as_the_top_does():
    """bench/filter.inc puts ofilt on bench/chain.inc's receiver: the same instance and pin loads."""
    _, elements = subcircuits(os.path.join(NETLIST, "hokpilot.sp"))["hokpilot"]
    top = [" ".join(words).replace("VSS", "0") for words in elements if instance_target(words) != "hokpilot_afe"]
    bench = [line for line in logical_lines(os.path.join(ROOT, "bench", "filter.inc"))
             if line.split()[0].lower() in ("xflt", "cwofp", "cwofn")]
    assert bench == top
    chain = [line for line in logical_lines(os.path.join(ROOT, "bench", "chain.inc")) if line.startswith("xchip ")]
    afe = next(words for words in elements if instance_target(words) == "hokpilot_afe")
    assert chain == [" ".join(["xchip"] + afe[1:]).replace("VSS", "0")]


@pytest.mark.parametrize("case, count", [("leaf_ideal_resistor.sp", 1), ("leaf_other_kit.sp", 2)])
def test_checker_refuses_foreign_devices(case, count):
    assert len(leaf_problems(os.path.join(ROOT, "tests", "cases", case), "tia")) == count
