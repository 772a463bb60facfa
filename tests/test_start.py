"""The chain decks' start check (bench/start.inc) on a stand-in deck with a known release.

SETTLE falls at 35 us and the first rising LO edge after it is at 40.011 us: only an rst that is
high at 35 us and falls within 1 us after that edge lets the deck print its figure.
"""
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASE = os.path.join(ROOT, "tests", "cases", "start_check.sp")
INCLUDE = os.path.join(ROOT, "bench", "start.inc")


def run(tmp_path, t_rst, rst_from=3.3, rst_to=0.0, include=INCLUDE):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = open(CASE).read().replace("START_INC", include)
    deck = re.sub(r"\.param t_rst = \S+ rst_from = \S+ rst_to = \S+",
                  f".param t_rst = {t_rst} rst_from = {rst_from} rst_to = {rst_to}", deck)
    path = tmp_path / "case.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def printed(output):
    return re.search(r"^figure = 1$", output, re.M) is not None


def test_release_at_the_first_edge_prints(tmp_path):
    output = run(tmp_path, "40.02u")
    assert printed(output)
    lag = float(re.search(r"start: rst released (\S+) ns", output).group(1))
    assert 8 < lag < 12


@pytest.mark.parametrize("t_rst", ["60.02u", "42u", "39u", "30u"])
def test_release_late_or_early_prints_nothing(tmp_path, t_rst):
    # a period late, 2 us late, before the edge, before SETTLE falls
    output = run(tmp_path, t_rst)
    assert not printed(output)
    assert "start: rst was not released" in output


def test_rising_rst_prints_nothing(tmp_path):
    # rst low from the start and rising at the edge: the sign swapped
    assert not printed(run(tmp_path, "40.02u", rst_from=0.0, rst_to=3.3))


def test_rst_never_falls_prints_nothing(tmp_path):
    assert not printed(run(tmp_path, "200u"))


def test_missing_include_prints_nothing(tmp_path):
    assert not printed(run(tmp_path, "40.02u", include=str(tmp_path / "none.inc")))
