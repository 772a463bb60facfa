import math
import os

import numpy as np
import pytest

import snr
from common import MeasureError, inline_deck
from noise import folded_noise, shot_noise, smallest_tone, snr_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# no absolute floor: approx's default passes any two values below 1e-12
def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


def case(name):
    return os.path.join(CASES, name)


def garbled(tmp_path, name, edit):
    with open(case(name)) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


def replace_field(line, column, value):
    fields = line.split()
    fields[column] = value
    return " ".join(fields)


# NOISE EQUATIONS
def test_shot_noise_of_one_microampere():
    assert shot_noise(1e-6) == near(0.5661e-12, rel=2e-4)
    assert shot_noise(4e-6) == near(2 * shot_noise(1e-6))


def test_white_noise_with_flat_gain_folds_by_pi_squared_over_eight():
    harmonics = np.arange(1, 200001, 2)
    noise = np.full(harmonics.size, 1e-12)
    gain = np.full(harmonics.size, 3e6)
    folded = folded_noise(harmonics, noise, gain)
    assert folded**2 == near(math.pi**2 / 8 * 1e-24, rel=1e-5)


def test_gain_zero_above_the_fundamental_gives_no_penalty():
    harmonics = [1, 3, 5, 7]
    assert folded_noise(harmonics, [0.8e-12, 5e-12, 5e-12, 5e-12], [4e6, 0, 0, 0]) == near(0.8e-12)


def test_harmonic_weight_is_gain_squared_over_n_squared():
    # unequal noise and gain at the third harmonic, in both orders
    assert folded_noise([1, 3], [1e-12, 2e-12], [2e6, 1e6]) ** 2 == near(1e-24 * (1 + 4 * 0.25 / 9))
    assert folded_noise([1, 3], [2e-12, 1e-12], [1e6, 2e6]) ** 2 == near(1e-24 * (4 + 4 / 9))


def test_folding_is_referred_to_the_gain_at_the_fundamental():
    noise = [1e-12, 1e-12, 1e-12]
    assert folded_noise([1, 3, 5], noise, [1, 0.5, 0.2]) == near(folded_noise([1, 3, 5], noise, [4e6, 2e6, 0.8e6]))


def test_harmonics_that_are_not_odd_from_one_fail():
    for harmonics in ([3, 5], [1, 2], [1, 5, 3], [1, 3.5]):
        with pytest.raises(ValueError):
            folded_noise(harmonics, [1e-12] * len(harmonics), [1.0] * len(harmonics))
    with pytest.raises(ValueError):
        folded_noise([1, 3], [1e-12, 1e-12], [0.0, 1.0])
    with pytest.raises(ValueError):
        folded_noise([1, 3], [1e-12], [1.0, 1.0])


def test_snr_at_known_numbers():
    # 0.2 nA pp, 1 pA/rtHz, 10 Hz: (1e-10)^2 / (2 * 10 * 1e-24) = 500
    assert snr_db(0.2e-9, 1e-12, 10) == pytest.approx(10 * math.log10(500), abs=1e-9)
    # a sine-LO lock-in gives Irms^2 / (B i^2)
    irms = 0.2e-9 / 2 / math.sqrt(2)
    assert snr_db(0.2e-9, 1e-12, 10) == pytest.approx(10 * math.log10(irms**2 / (10 * 1e-24)), abs=1e-9)
    # twice the bandwidth loses 3 dB, twice the noise 6 dB, 60 deg off the LO 6 dB, either sign
    assert snr_db(0.2e-9, 1e-12, 20) == pytest.approx(26.990 - 3.010, abs=1e-3)
    assert snr_db(0.2e-9, 2e-12, 10) == pytest.approx(26.990 - 6.021, abs=1e-3)
    assert snr_db(0.2e-9, 1e-12, 10, math.radians(60)) == pytest.approx(26.990 - 6.021, abs=1e-3)
    assert snr_db(0.2e-9, 1e-12, 10, math.radians(-60)) == pytest.approx(26.990 - 6.021, abs=1e-3)


def test_smallest_tone_inverts_snr():
    # 0 dB in 10 Hz at 1 pA/rtHz: 2 sqrt(2 * 10) pA pp
    assert smallest_tone(1e-12, 10) == near(2 * math.sqrt(20) * 1e-12)
    for target in (0.0, 20.0, -3.0):
        for phase in (0.0, math.radians(-35), math.radians(35)):
            tone = smallest_tone(1.1e-12, 10, target, phase)
            assert snr_db(tone, 1.1e-12, 10, phase) == pytest.approx(target, abs=1e-9)


# WRDATA FILES
def test_harmonics_file_reads_by_column():
    harmonics, noise, gain = snr.read_harmonics(case("snr_harmonics.txt"))
    assert list(harmonics) == [1, 3, 5, 7, 9, 11, 13, 15]
    assert noise[0] == near(8.2088587182e-13)
    assert noise[-1] == near(8.2150952746e-13)
    assert gain[0] == near(4.0676803618e6)
    assert gain[-1] == near(1.6485929281e6)


def test_missing_files_fail(tmp_path):
    for reader in (snr.read_harmonics, snr.read_spectrum, snr.read_transfer):
        with pytest.raises(MeasureError):
            reader(str(tmp_path / "snr_none.txt"))


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [line.rsplit(None, 1)[0] for line in lines],  # a column short
        lambda lines: [replace_field(lines[0], 2, "5.1e4")] + lines[1:],  # scales disagree
        lambda lines: [replace_field(lines[0], 3, "nan")] + lines[1:],  # not finite
        lambda lines: [replace_field(lines[0], 3, "8.2e-13,")] + lines[1:],  # not a number
        lambda lines: lines[:2] + lines[3:],  # a harmonic skipped
        lambda lines: lines[:7],  # short of 15 f0
        lambda lines: [replace_field(lines[0], 5, "-4.07e6")] + lines[1:],  # negative gain
        lambda lines: [replace_field(replace_field(replace_field(lines[0], 0, "6e4"), 2, "6e4"), 4, "6e4")]
        + lines[1:],  # not at 50 kHz
    ],
)
def test_garbled_harmonics_fail(tmp_path, edit):
    with pytest.raises(MeasureError):
        snr.read_harmonics(garbled(tmp_path, "snr_harmonics.txt", edit))


def test_spectrum_file_reads_by_column():
    frequency, tia, total = snr.read_spectrum(case("snr_noise.txt"))
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    assert tia[2] == near(6.7301585844e-13)
    assert total[2] == near(8.0214597780e-13)


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [line.rsplit(None, 1)[0] for line in lines],  # a column short
        lambda lines: [line + " 1e3" for line in lines],  # the scale before each vector
        lambda lines: lines[:-1],  # stops short of 1 MHz
        lambda lines: lines[1:],  # starts above 1 kHz
        lambda lines: [replace_field(lines[0], 2, "inf")] + lines[1:],
        lambda lines: lines[::-1],  # falling
        lambda lines: [replace_field(lines[0], 1, "0")] + lines[1:],
    ],
)
def test_garbled_spectrum_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        snr.read_spectrum(garbled(tmp_path, "snr_noise.txt", edit))


def test_transfer_file_reads_real_and_imaginary():
    assert snr.read_transfer(case("snr_ac.txt")) == near(complex(4.0149126973e6, -6.5306933693e5))


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines * 2,  # two rows
        lambda lines: [replace_field(lines[0], 0, "5e5")],  # another frequency
        lambda lines: [lines[0].rsplit(None, 1)[0]],  # no imaginary part
        lambda lines: [],
    ],
)
def test_garbled_transfer_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        snr.read_transfer(garbled(tmp_path, "snr_ac.txt", edit))


# ESTIMATE
def test_estimate_adds_shot_noise_before_folding():
    harmonics = np.array([1, 3])
    noise = np.array([0.8e-12, 0.8e-12])
    gain = np.array([4e6, 2e6])
    figures = snr.estimate(harmonics, noise, gain, complex(0, -4e6))
    total = 0.8e-12**2 + shot_noise(1e-6) ** 2
    noise_eq = math.sqrt(total * (1 + 0.25 / 9))
    assert figures["in_pa"] == pytest.approx(0.8)
    assert figures["in_shot_pa"] == pytest.approx(0.5661, rel=2e-4)
    assert figures["in_eq_pa"] == pytest.approx(noise_eq * 1e12)
    assert figures["fold_db"] == pytest.approx(10 * math.log10(1 + 0.25 / 9))
    assert figures["phase_deg"] == pytest.approx(-90)
    assert figures["cos_phase"] == pytest.approx(0, abs=1e-12)


def test_estimate_at_the_tone_and_bandwidth_of_the_row():
    figures = snr.estimate(np.array([1]), np.array([1e-12]), np.array([4e6]), complex(-4e6, 0))
    noise_eq = math.sqrt(1e-24 + shot_noise(1e-6) ** 2)
    assert figures["snr_db"] == pytest.approx(10 * math.log10(1e-20 / (2 * 10 * noise_eq**2)))
    assert figures["cos_phase"] == pytest.approx(1)
    assert figures["mds_pa"] == pytest.approx(2 * math.sqrt(20) * noise_eq * 1e12)


def test_ac_and_noise_transfers_must_agree():
    with pytest.raises(MeasureError):
        snr.estimate(np.array([1]), np.array([1e-12]), np.array([4e6]), complex(4.1e6, 0))


# DECK
def test_deck_holds_the_chain_without_leaves():
    leaves = {"tia", "accouple", "postamp", "gilbert", "lodrv", "bias", "stepdet", "ofilt"}
    body = inline_deck(snr.DECK, leaves)
    assert "netlist/" not in body.replace("* netlist/hokpilot.sp", "")
    assert "xchip VDDA 0 IIN REF G1 G0 SETTLE OUTP OUTN VALID lop hold vcmp ib_flt hokpilot_afe" in body
    assert "xrfp OUTP filtersum 0 rhigh" in body
    assert "cpd IIN 0 4p" in body
    assert "lc2p xchip.dp xchip.vcmd {choke}" in body
    assert ".param gain = 35" in body
    assert ".subckt hokpilot " in body and ".subckt hokpilot_afe " in body
    assert not any(f".subckt {leaf} " in body for leaf in leaves)


def test_missing_bench_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include bench/none.inc\n")
    with pytest.raises(MeasureError):
        inline_deck(str(deck), set())
