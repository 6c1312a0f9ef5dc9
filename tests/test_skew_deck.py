import re
from pathlib import Path

import pytest

from waitwin.trim import TrimCodes

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    lines, inside = [], False
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        if line.startswith(f".subckt {name} "):
            inside = True
            continue
        if inside and line.startswith(".ends"):
            return lines
        if inside and line and not line.startswith("*"):
            lines.append(line.split())
    raise AssertionError(f"no subcircuit {name} in {path}")


# the skew deck's reduced sampling network must keep the channel's own switches and array wiring
def test_tracking_dac_follows_the_channel():
    channel = {line[0]: line for line in subcircuit(ROOT / "cells" / "channel.spice", "sampling_dac")}
    deck = {line[0]: line for line in subcircuit(ROOT / "benches" / "tracking_dac.spice", "tracking_dac")}
    for name in [name for name in channel if name.startswith(("xsample_", "xgain_"))]:
        assert deck[name] == channel[name], name
    for side in "pn":
        assert channel[f"xswitch_{side}8"][3:] == deck[f"xswitch_{side}8"][3:]
    array_channel, array_deck = channel["xarray"], deck["xarray"]
    assert len(array_channel) == len(array_deck) and array_deck[-1] == "cdac_array"
    for ours, theirs in zip(array_deck[1:], array_channel[1:]):
        idle = re.fullmatch(r"bottom_([pn])[0-7]", theirs)
        if idle:
            assert ours == f"bottom_{idle.group(1)}_idle", theirs
        elif theirs.startswith("offset_"):
            assert ours == "vcm", theirs
        else:
            assert ours == theirs


def test_skew_deck_includes_the_reduced_network():
    assert ".include tracking_dac.spice" in (ROOT / "benches" / "skew.sp").read_text().splitlines()


def skew_trimmed_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("skew_trimmed_bench", ROOT / "benches" / "skew_trimmed.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_skew_trimmed_adds_the_trim_benchs_mim():
    bench = skew_trimmed_bench()
    sides = {}
    for pre_gain_pct in (-2, 0, 2):
        for line in bench.added_mim(pre_gain_pct):
            name, plate, ground, model, width, length, mult = line.split()
            assert ground == "vcm" and model == "sky130_fd_pr__cap_mim_m3_1" and mult == "mult=1"
            assert width[2:] == length[2:]
            sides[(pre_gain_pct, plate)] = float(width[2:])
    plates = {(pre_gain_pct, f"{plate}_{channel}") for pre_gain_pct in (-2, 0, 2) for plate in ("top_p", "top_n")
              for channel in "ab"}
    assert set(sides) == plates - {(-2, "top_p_a"), (-2, "top_n_a")}
    base = sides[(0, "top_p_b")]
    assert base == pytest.approx(bench.trim_bench.mim_side_um(bench.trim_bench.BASE_MIM_PCT), abs=1e-4)
    assert sides[(0, "top_n_a")] == base and sides[(-2, "top_p_b")] == base
    # A at +2 % has twice the base's area, edge included
    assert (sides[(2, "top_p_a")] + 0.15) ** 2 == pytest.approx(2 * (base + 0.15) ** 2, rel=1e-3)


def test_skew_trimmed_sets_each_gain_bit():
    bench = skew_trimmed_bench()
    commands = bench.code_commands(TrimCodes(gain_a=13, gain_b=50))
    levels = {line.split()[1]: float(line.split("=")[1]) for line in commands}
    assert [levels[f"vgain_a_{bit}"] for bit in range(6)] == [1.8, 0, 1.8, 1.8, 0, 0]
    assert [levels[f"vgain_b_{bit}"] for bit in range(6)] == [0, 1.8, 0, 0, 1.8, 1.8]
    deck = (ROOT / "benches" / "skew_trimmed_gain.sp").read_text()
    assert all(f"\nvgain_{channel}_{bit} gain_{channel}_{bit} 0 " in deck for channel in "ab" for bit in range(6))


def test_skew_trimmed_puts_the_mim_before_the_end():
    bench = skew_trimmed_bench()
    lines = bench.with_mim(["title", "r1 a 0 1", ".end"], 2)
    assert lines[-1] == ".end" and lines[1] == "r1 a 0 1" and len(lines) == 3 + 1 + 4
    with pytest.raises(bench.characterise.CharacteriseError):
        bench.with_mim(["title", ".end", "r1 a 0 1"], 2)
