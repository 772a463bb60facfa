import os

import pytest

import tia_loop
from common import MeasureError, inline_deck, leaf_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read(*path):
    with open(os.path.join(ROOT, *path)) as handle:
        return handle.read()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1].lower() == "x"}


def test_schematic_breaks_at_the_feedback_and_filter_resistors():
    broken = devices(tia_loop.break_loops(read("netlist", "tia.sp")))
    assert broken["xrfp"][1:3] == ["outp", "loopbreakp"]
    assert broken["xrfn"][1:3] == ["outn", "loopbreakn"]
    assert broken["xrcf"][1:3] == ["cmgate", "loopbreakc"]
    # the gates stay on the input nets
    assert broken["xm1a"][2] == "iin" and broken["xm2a"][2] == "dummy"
    assert broken["xsn"][2] == "sinkgate"


def test_extracted_form_breaks_either_terminal_order():
    broken = devices(tia_loop.break_loops(read("tests", "cases", "tia_extracted_excerpt.sp")))
    assert broken["X38"][1:3] == ["loopbreakn", "net_164_76_8"]
    assert broken["X86"][1:3] == ["net_164_81_52", "loopbreakp"]
    assert broken["X82"][1:3] == ["cmgate", "loopbreakc"]
    # a continued line is joined, and other elements keep their nets
    assert broken["X83"][-3:] == ["l=77u", "w=1u", "b=0"]
    assert broken["X13"][2] == "iin"
    assert "Cw0 iin vss 4.2f" in tia_loop.break_loops(read("tests", "cases", "tia_extracted_excerpt.sp"))


def test_two_resistors_on_one_input_fail():
    text = read("tests", "cases", "tia_extracted_excerpt.sp").replace("X47 net_86_57_79_16", "X47 iin")
    with pytest.raises(MeasureError):
        tia_loop.break_loops(text)


def test_no_resistor_on_an_input_fails():
    text = read("tests", "cases", "tia_extracted_excerpt.sp").replace("X82 cmgate sinkgate", "X82 cmgate other")
    with pytest.raises(MeasureError):
        tia_loop.break_loops(text)


def test_missing_or_unterminated_subcircuit_fails():
    with pytest.raises(MeasureError):
        tia_loop.break_loops(read("netlist", "accouple.sp"))
    with pytest.raises(MeasureError):
        tia_loop.break_loops(read("netlist", "tia.sp").replace(".ends", "* no end"))


def test_deck_drops_the_leaves_and_keeps_the_probes():
    body = inline_deck(tia_loop.DECK, leaf_cells())
    assert ".subckt tia " not in body and ".subckt postamp " not in body
    assert "vdp iin xt.loopbreakp" in body
    assert ".subckt tiaload tp tn vdda vss" in body
