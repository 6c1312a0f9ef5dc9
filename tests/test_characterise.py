import io

import numpy as np
import pytest

from test_model import ideal_channel
from waitwin import blocks, characterise
from waitwin.ngspice import Session


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "part.spice").write_text(".subckt part a b\nr1 a b 1k\n.ends part\n")
    (tmp_path / "header.spice").write_text("* tt\n.temp 85.0\n.param vdd=1.9\n.option seed=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include part.spice\n.param gain_code_a=32 gain_code_b=32\n"
                    "xcell a b part\nvlogic x 0 $ROOT\n.end\n")
    return deck


def test_deck_takes_its_own_temperature_supply_and_codes(deck, tmp_path):
    lines = characterise.deck_lines(deck, tmp_path / "header.spice", "cells.spice", "kit.spice", 27, 1.8,
                                    {"gain_code_a": 0, "gain_code_b": 63})
    assert lines[0] == "Title line"
    assert ".temp 85.0" not in lines and ".param vdd=1.9" not in lines
    assert ".temp 27" in lines and ".param vdd=1.8" in lines and ".option seed=1" in lines
    assert ".param gain_code_a=0 gain_code_b=63" in lines
    assert "r1 a b 1k" in lines and not any(line.startswith(".include part") for line in lines)
    assert f"vlogic x 0 {characterise.ROOT}" in lines


def test_a_missing_include_or_parameter_fails(deck, tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.deck_lines(deck, tmp_path / "header.spice", "cells.spice", "kit.spice", 27, 1.8,
                                {"gain_code": 0})
    (tmp_path / "part.spice").unlink()
    with pytest.raises(characterise.CharacteriseError):
        characterise.deck_lines(deck, tmp_path / "header.spice", "cells.spice", "kit.spice", 27, 1.8)


def test_measured_reads_one_printed_value():
    output = ["stdout rise_a              =  9.278032e-04", "stdout delay_a_ps          =  9.95081e+00"]
    assert characterise.measured(output, "delay_a_ps") == pytest.approx(9.95081)
    with pytest.raises(characterise.CharacteriseError):
        characterise.measured(output, "delay_b_ps")
    with pytest.raises(characterise.CharacteriseError):
        characterise.measured(output + output, "delay_a_ps")
    with pytest.raises(characterise.CharacteriseError):
        characterise.measured(["delay_a_ps = failed"], "delay_a_ps")


RC_DECK = ["rc at a temperature", "vin in 0 pwl(0 0 1p 1)", "r1 in out 1k", "c1 out 0 1p", ".tran 5p 2n", ".end"]


@pytest.fixture(scope="module")
def session():
    session = Session(io.StringIO())
    session.command("set num_threads=1")
    return session


def test_a_deck_runs_at_its_temperature(session):
    output = characterise.run_deck(session, "rc", RC_DECK[:-1] + [".temp 85", ".end"], 85)
    assert any("TEMP = 85" in line for line in output)
    assert session.vector("v(out)")[-1] == pytest.approx(1 - np.exp(-2), abs=2e-3)


@pytest.mark.parametrize("lines", [RC_DECK[:-1] + [".temp 0", ".end"], RC_DECK[:-1] + [".temp 85.5", ".end"]])
def test_a_deck_at_another_temperature_fails(session, lines):
    with pytest.raises(characterise.CharacteriseError, match="not 85 C"):
        characterise.run_deck(session, "rc", lines, 85)


def test_gain_code_63_built_from_its_bits():
    channel = ideal_channel(bit8_steps=(1.03, 1.0, 0.97))
    assert characterise.built_error(channel, {32: 0.4, 63: 0.4 * 0.97}) == pytest.approx(0.0, abs=1e-12)
    assert characterise.built_error(channel, {32: -0.4, 63: -0.4 * 0.97 * 1.0004}) == pytest.approx(4e-4, rel=1e-3)
    for step in (0.4 * 0.97 * 1.001, 0.4 * 0.97 / 1.001, float("nan")):
        with pytest.raises(characterise.CharacteriseError):
            characterise.built_error(channel, {32: 0.4, 63: step})


def test_reset_noise_of_both_nodes_referred_to_the_input():
    # 2 kT / C of 30 fF at 85 C is 0.5747 mV rms, over a gain of 4
    assert characterise.reset_noise(30e-15, 85, 4) == pytest.approx(0.5747e-3 / 4, rel=1e-3)
    assert characterise.reset_noise(120e-15, 85, 4) == pytest.approx(0.5747e-3 / 8, rel=1e-3)


def test_node_capacitance_from_its_ac_voltage():
    frequency, conductance, capacitance = 1e9, 3e-4, 30e-15
    voltage = 1 / complex(conductance, 2 * np.pi * frequency * capacitance)
    assert blocks.node_capacitance([frequency], [voltage.real], [voltage.imag]) == pytest.approx(capacitance)
    inductive = voltage.conjugate()
    for values in ((frequency, inductive.real, inductive.imag), (frequency, float("nan"), voltage.imag),
                   (0.0, voltage.real, voltage.imag), ([frequency, frequency], voltage.real, voltage.imag)):
        with pytest.raises(blocks.BlockError):
            blocks.node_capacitance(*values)
