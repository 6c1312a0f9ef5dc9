import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
from test_model import LSB, ideal_channel  # noqa: E402
from waitwin import model  # noqa: E402


def transistor_like(channel, count=34):
    # b samples first, seven clock periods in, and the channels alternate every six
    edges = agreement.CLOCK_DELAY + agreement.CLOCK_PERIOD * (7 + 6 * np.arange(count))
    which = (np.arange(count) + 1) % 2
    codes = []
    for edge, index in zip(edges, which):
        pair = (agreement.CODES.offsets[index], agreement.CODES.gains[index])
        plate = model.sample(channel, agreement.AMPLITUDE, agreement.FREQUENCY,
                             -2 * np.pi * agreement.FREQUENCY * agreement.DELAY, np.array([edge]), pair[1])
        codes.append(int(model.quantise(channel, plate, pair, None)[0]))
    return [(edge + 90e-9, int(index), code) for edge, index, code in zip(edges, which, codes)], edges


def test_the_model_agrees_with_itself_and_sees_a_changed_code():
    channel = ideal_channel(bit8_steps=(256 * LSB * 1.03, 256 * LSB, 256 * LSB / 1.03))
    samples, edges = transistor_like(channel)
    differences, *_ = agreement.compare(samples, edges, channel, channel)
    assert all(values.size == 16 and np.all(values == 0) for values in differences.values())
    changed = list(samples)
    changed[6] = (changed[6][0], changed[6][1], changed[6][2] - 3)
    differences, *_ = agreement.compare(changed, edges, channel, channel)
    assert differences[changed[6][1]].max() == 3


def test_a_delay_counted_twice_shows_near_the_zero_crossings():
    # the skew deck's delay at tt, which the model adds to the edge it is given
    channel = ideal_channel(delay=(225e-12, 225e-12))
    samples, edges = transistor_like(channel)
    differences, *_ = agreement.compare(samples, edges + 225e-12, channel, channel)
    assert max(np.abs(values).max() for values in differences.values()) >= 1
    differences, *_ = agreement.compare(samples, edges, channel, channel)
    assert all(np.all(values == 0) for values in differences.values())


def test_start_up_codes_are_left_out():
    channel = ideal_channel()
    samples, edges = transistor_like(channel)
    *_, keep = agreement.compare(samples, edges, channel, channel)
    assert not keep[0] and not keep[1] and keep[2:].all()


def test_too_few_distinct_codes_or_too_narrow_a_span_fail():
    channel = ideal_channel()
    samples, edges = transistor_like(channel)
    with pytest.raises(agreement.AgreementError, match="distinct"):
        agreement.compare(samples[:32], edges[:32], channel, channel)
    repeated = list(samples)
    repeated[4] = (repeated[4][0], repeated[4][1], repeated[2][2])
    with pytest.raises(agreement.AgreementError, match="distinct codes"):
        agreement.compare(repeated, edges, channel, channel)
    narrow = [(time, which, 512 + index) for index, (time, which, _) in enumerate(samples)]
    with pytest.raises(agreement.AgreementError, match="spans"):
        agreement.compare(narrow, edges, channel, channel)


def test_nominal_edges_known_answer():
    falls = agreement.CLOCK_DELAY + agreement.CLOCK_PERIOD * np.array([7, 13, 19]) + np.array([0.18e-9, 0.32e-9, 1e-12])
    edges = agreement.nominal_edges(falls)
    assert np.allclose(edges, agreement.CLOCK_DELAY + agreement.CLOCK_PERIOD * np.array([7, 13, 19]), atol=1e-15)


def test_nominal_edges_refuse_a_fall_far_from_its_edge():
    falls = agreement.CLOCK_DELAY + agreement.CLOCK_PERIOD * np.array([7, 13]) + np.array([0.2e-9, 3e-9])
    with pytest.raises(agreement.AgreementError, match="after its clock edge"):
        agreement.nominal_edges(falls)


def spice_number(text):
    scale = {"meg": 1e6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|n|p)?", text)
    return float(match.group(1)) * scale.get(match.group(2), 1)


def test_the_constants_are_the_deck_own():
    deck = agreement.DECK.read_text()
    sine_p = re.search(r"^vinput_p input_p 0 sin\((.*)\)$", deck, re.MULTILINE).group(1).split()
    sine_n = re.search(r"^vinput_n input_n 0 sin\((.*)\)$", deck, re.MULTILINE).group(1).split()
    assert spice_number(sine_p[1]) - spice_number(sine_n[1]) == pytest.approx(agreement.AMPLITUDE)
    assert spice_number(sine_p[2]) == pytest.approx(agreement.FREQUENCY, rel=1e-9)
    assert spice_number(sine_p[3]) == pytest.approx(agreement.DELAY, rel=1e-9)
    clock = re.search(r"^vclock clock_source 0 pulse\((.*)\)$", deck, re.MULTILINE).group(1).split()
    assert spice_number(clock[2]) == pytest.approx(agreement.CLOCK_DELAY, rel=1e-9)
    assert spice_number(clock[6]) == pytest.approx(agreement.CLOCK_PERIOD, rel=1e-9)
