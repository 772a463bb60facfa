"""Bench model_blocks: the chain model built from block simulations at this corner, and its figures.

Runs the block benches alone (bias, TIA and C1, post-amp and C2, Gilbert cell, output filter), builds
the model (model/chain.py) and prints each block's figure, the model's linearity, smallest and largest
tone in every band, and its own reading of the compared case. No chain transient runs here: the
comparison with the transistor receiver is bench model, at typical only.
"""
import os
import sys

import numpy as np

from chain import BANDS, GAINS, ROOT, Chain, Filter, Gilbert, Response, Spectrum, TONE_HZ
from common import MeasureError, command, inline_deck, leaf_cells, printed_figures, run_folder, run_ngspice
import noise

BIAS = ["itia_ua", "ipa_ua", "igil_ua", "vcmt_v", "vcm1_v", "vcmp_v", "vcmd_v"]
GILBERT_STEPS = 12
PHOTOCURRENT = 1e-6
BANDWIDTH_HZ = 10.0
HARMONICS = (1, 3, 5, 7, 9, 11, 13, 15)
# the case the model and the transistors are compared on
AGREE_IPP = 50e-9
AGREE_GAIN = 25
TYPICAL = "tt"


def deck(name):
    return os.path.join(ROOT, "bench", name)


def simulate(folder, leaves, name, title, params=""):
    return run_ngspice(folder, name, title, params + inline_deck(deck(f"{name}.sp"), leaves))


def bias_levels(folder, leaves):
    """The bias block's currents and levels at this corner, from its own transient."""
    figures = printed_figures(simulate(folder, leaves, "bias_op", "chain model: bias block"), BIAS)
    return (
        f".param ib_tia={figures['itia_ua']:.6g}u ib_pa={figures['ipa_ua']:.6g}u ib_gil={figures['igil_ua']:.6g}u\n"
        f".param vcmt={figures['vcmt_v']:.6g} vcm1={figures['vcm1_v']:.6g} vcmp={figures['vcmp_v']:.6g}"
        f" vcmd={figures['vcmd_v']:.6g}\n"
    )


def gilbert_cell(folder, leaves, params):
    names = [f"{kind}{k}" for k in range(GILBERT_STEPS) for kind in ("x", "a")] + ["duty"]
    figures = printed_figures(simulate(folder, leaves, "model_gilbert", "chain model: Gilbert cell", params), names)
    amplitude = np.array([figures[f"x{k}"] for k in range(GILBERT_STEPS)])
    output = np.array([figures[f"a{k}"] for k in range(GILBERT_STEPS)])
    amplitude[0] = 0.0 if abs(amplitude[0]) < 1e-9 else amplitude[0]
    cell = Gilbert.fit(amplitude, output, figures["duty"])
    return cell, cell.fit_error_pct(amplitude, output), amplitude


FILTER = ["gain", "iir_periods", "t_open_us", "t_close_us"]


def output_filter(folder, leaves):
    """The output filter's gain, window and IIR at this corner, from its own transient."""
    figures = printed_figures(simulate(folder, leaves, "ofilt_op", "chain model: output filter"), FILTER)
    share = 1.0 - np.exp(-1.0 / figures["iir_periods"])
    return Filter(figures["gain"], figures["t_open_us"] * 1e-6, figures["t_close_us"] * 1e-6, share)


OUTPUTS = ["front_zt.txt", "front_c1.txt", "front_noise.txt"] + [
    f"post{kind}_{g}.txt" for g in GAINS for kind in ("", "_c2", "_noise")
]


def build(folder, leaves):
    # no file of an earlier run may stand in for one a deck failed to write
    for name in OUTPUTS:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    params = bias_levels(folder, leaves)
    simulate(folder, leaves, "model_front", "chain model: TIA and C1", params)
    simulate(folder, leaves, "model_post", "chain model: post-amp and C2", params)
    zt = Response.read(os.path.join(folder, "front_zt.txt"))
    c1 = Response.read(os.path.join(folder, "front_c1.txt"))
    post = {g: Response.read(os.path.join(folder, f"post_{g}.txt")) for g in GAINS}
    c2 = {g: Response.read(os.path.join(folder, f"post_c2_{g}.txt")) for g in GAINS}
    in_tia = Spectrum.read(os.path.join(folder, "front_noise.txt"))
    en_post = {g: Spectrum.read(os.path.join(folder, f"post_noise_{g}.txt")) for g in GAINS}
    gilbert, fit_pct, steps = gilbert_cell(folder, leaves, params)
    ofilt = output_filter(folder, leaves)
    return Chain(zt, c1, post, c2, gilbert, in_tia, en_post, ofilt), fit_pct, steps


def smallest_tone(chain, gain):
    """Tone (A pp) read at 0 dB SNR in 10 Hz, photodiode shot noise included, LO harmonics folded."""
    frequency = TONE_HZ * np.array(HARMONICS)
    density = np.sqrt(chain.input_noise(gain, frequency) ** 2 + noise.shot_noise(PHOTOCURRENT) ** 2)
    magnitude = np.abs(np.array([chain.transfer(gain, f) for f in frequency]))
    equivalent = noise.folded_noise(np.array(HARMONICS), density, magnitude)
    phase = np.angle(chain.transfer(gain))
    return noise.smallest_tone(equivalent, BANDWIDTH_HZ, phase=phase)


def main(argv):
    folder = run_folder(argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    leaves = leaf_cells()
    chain, fit_pct, steps = build(folder, leaves)
    vout_mv = chain.output(AGREE_IPP, AGREE_GAIN) * 1e3
    vfilt_mv = chain.filtered_output(AGREE_IPP, AGREE_GAIN) * 1e3

    # BLOCKS
    print(f"zt_kohm = {abs(chain.zt.at(TONE_HZ)) / 1e3:.4f}")
    print(f"c1_gain = {abs(chain.c1.at(TONE_HZ)):.5f}")
    for g in GAINS:
        print(f"pa_{g}_db = {20 * np.log10(abs(chain.post[g].at(TONE_HZ))):.4f}")
    print(f"c2_gain = {abs(chain.c2[AGREE_GAIN].at(TONE_HZ)):.5f}")
    print(f"gilbert_gain = {chain.gilbert.conversion_gain():.5f}")
    print(f"gilbert_fit_pct = {fit_pct:.4f}")
    print(f"gilbert_offset_mv = {chain.gilbert.offset * 1e3:.4f}")
    top = abs(chain.gilbert_input(BANDS[AGREE_GAIN][1] * 1e-9, AGREE_GAIN))
    print(f"gilbert_comp_pct = {(1 - chain.gilbert.output(top) / (top * chain.gilbert.conversion_gain())) * 100:.4f}")
    print(f"duty_pct = {chain.gilbert.duty * 100:.4f}")
    for g in GAINS:
        print(f"phase_{g}_deg = {np.degrees(np.angle(chain.transfer(g))):.3f}")
    print(f"in_pa = {chain.input_noise(35, TONE_HZ) * 1e12:.4f}")
    print(f"filt_gain = {chain.filter.gain:.5f}")
    print(f"iir_periods = {chain.filter.iir_periods():.3f}")
    print(f"filt_bw_hz = {chain.filter.noise_bandwidth_hz(iir=False):.1f}")
    print(f"iir_bw_hz = {chain.filter.noise_bandwidth_hz():.2f}")

    # SWEEPS AND DYNAMIC RANGE
    rows = []
    for g in GAINS:
        amplitude, output = chain.sweep(g)
        print(f"lin_{g}_pct = {chain.linearity_pct(g):.4f}")
        slope = np.dot(amplitude, output) / np.dot(amplitude, amplitude)
        rows += [(g, a * 1e9, o * 1e3, (o - slope * a) / o * 100) for a, o in zip(amplitude, output)]
        print(f"mds_{g}_pa = {smallest_tone(chain, g) * 1e12:.4f}")
        # the Gilbert steps' largest amplitude bounds the fit
        ceiling = steps[-1] / abs(chain.transfer(g)) * 2
        top = chain.largest_linear(g, min(ceiling, 2 * PHOTOCURRENT))
        if top is None:
            print(f"model: {g} dB stays within 2% up to {min(ceiling, 2 * PHOTOCURRENT) * 1e9:.0f} nA pp, the fit's reach")
        else:
            print(f"top_{g}_na = {top * 1e9:.2f}")
    with open(os.path.join(folder, "model_sweep.txt"), "w") as handle:
        handle.write("# gain_db ipp_na out_mv err_pct, from the model at this corner\n")
        for row in rows:
            handle.write("%d %.6g %.6g %.5f\n" % row)
    print(f"vout_mv = {vout_mv:.4f}")
    print(f"vfilt_mv = {vfilt_mv:.4f}")


if __name__ == "__main__":
    sys.path.insert(0, os.path.join(ROOT, "measure"))
    command(main, "model_blocks")
