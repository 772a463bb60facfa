"""Bench model: the chain model against the transistor receiver, at typical.

Builds the model from the same block simulations as bench model_blocks (model/blocks.py), then runs
the whole receiver's tone transient at 50 nA pp, 25 dB, and prints both readings, OUTP - OUTN and
OFP - OFN, with their differences.
"""
import os
import sys

from blocks import AGREE_GAIN, AGREE_IPP, ROOT, TYPICAL, build, deck
from common import MeasureError, command, inline_deck, leaf_cells, printed_figures, run_folder, run_ngspice

# The compared case runs bench tone on the whole receiver: the output filter in place of its load,
# and OFP - OFN read as an ADC would, mid-period, in the zero-tone step and at the end.
LOAD_INCLUDE = ".include bench/load.inc"
FILTER_INCLUDE = ".include bench/filter.inc"
FILTER_READING = """let vfilt = v(OFP) - v(OFN)
meas tran f0 find vfilt at=190u
meas tran f1 find vfilt at=350u
let vfilt_mv = (f1 - f0) * 1000
echo "vfilt_mv = $&vfilt_mv"
"""


def whole_tone_deck(folder):
    with open(deck("tone.sp")) as handle:
        text = handle.read()
    if text.count(LOAD_INCLUDE) != 1 or text.count(".endc") != 1:
        raise MeasureError("bench/tone.sp: expected one load include and one .endc")
    path = os.path.join(folder, "tone_whole.sp")
    with open(path, "w") as handle:
        handle.write(text.replace(LOAD_INCLUDE, FILTER_INCLUDE).replace(".endc", FILTER_READING + ".endc"))
    return path


def chain_reading(folder, leaves):
    """The whole receiver's readings of the compared case, OUTP - OUTN and OFP - OFN."""
    body = inline_deck(whole_tone_deck(folder), leaves)
    log = run_ngspice(folder, "tone", "chain model: whole receiver, 50 nA pp at 25 dB", body)
    figures = printed_figures(log, ["vout_mv", "vfilt_mv"])
    return figures["vout_mv"], figures["vfilt_mv"]


def main(argv):
    folder = run_folder(argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner != TYPICAL:
        raise MeasureError(f"the model is compared with the transistor receiver at {TYPICAL} only, not at {corner}")
    leaves = leaf_cells()
    chain, _, _ = build(folder, leaves)
    vout_mv = chain.output(AGREE_IPP, AGREE_GAIN) * 1e3
    vfilt_mv = chain.filtered_output(AGREE_IPP, AGREE_GAIN) * 1e3
    chain_mv, chain_filt_mv = chain_reading(folder, leaves)
    print(f"vout_mv = {vout_mv:.4f}")
    print(f"chain_mv = {chain_mv:.4f}")
    print(f"err_pct = {abs(vout_mv - chain_mv) / abs(chain_mv) * 100:.4f}")
    print(f"vfilt_mv = {vfilt_mv:.4f}")
    print(f"chain_filt_mv = {chain_filt_mv:.4f}")
    print(f"filt_err_pct = {abs(vfilt_mv - chain_filt_mv) / abs(chain_filt_mv) * 100:.4f}")


if __name__ == "__main__":
    sys.path.insert(0, os.path.join(ROOT, "measure"))
    command(main, "model")
