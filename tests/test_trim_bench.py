import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waitwin import trim
from waitwin.trim import TrimCodes, TrimError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim.py"

spec = importlib.util.spec_from_file_location("trim_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def bisect(threshold, centre, half_width, steps, flipped=False):
    # the deck's loop: sample, decide, step down after a high decision
    level = centre
    levels, decisions = [], []
    for step in range(steps):
        decision = level > threshold
        levels.append(level)
        decisions.append(decision)
        direction = -1 if decision else 1
        level += (-direction if flipped else direction) * half_width / 2 ** (step + 1)
    return levels, decisions


# transitions from levels and decisions
def test_transition_known_answer():
    assert bench.transition([0.0, 1.0, 0.5, 0.75], [False, True, False, True]) == pytest.approx(0.625)


@pytest.mark.parametrize("threshold", [-15.9e-3, -3.21e-3, 0.0, 7.77e-3, 15.9e-3])
def test_bisection_resolves_within_resolution(threshold):
    steps = bench.steps_for(16e-3)
    levels, decisions = bisect(threshold, 0.0, 16e-3, steps)
    assert abs(bench.transition(levels, decisions) - threshold) < bench.RESOLUTION


def test_steps_reach_resolution_and_no_further():
    for width in (0.3e-3, 1e-3, 4e-3, 16e-3, 64e-3):
        steps = bench.steps_for(width)
        assert width / 2 ** steps < bench.RESOLUTION
        assert width / 2 ** (steps - 1) >= bench.RESOLUTION


def test_reversed_step_direction_is_caught():
    levels, decisions = bisect(3e-3, 0.0, 16e-3, bench.steps_for(16e-3), flipped=True)
    with pytest.raises(bench.BracketError):
        bench.transition(levels, decisions)


def test_transition_outside_bracket_fails():
    levels, decisions = bisect(20e-3, 0.0, 16e-3, bench.steps_for(16e-3))
    with pytest.raises(bench.BracketError, match="above"):
        bench.transition(levels, decisions)
    levels, decisions = bisect(-20e-3, 0.0, 16e-3, bench.steps_for(16e-3))
    with pytest.raises(bench.BracketError, match="below"):
        bench.transition(levels, decisions)


def test_inverted_decisions_are_not_monotonic():
    levels, decisions = bisect(3e-3, 0.0, 16e-3, bench.steps_for(16e-3))
    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.transition(levels, [not decision for decision in decisions])


FLIP = 2e-3
TOP_GAIN = -0.9


def traces(schedule, thresholds, vdd=1.8, contradict=None):
    # ideal comparators on a stepped level, as the deck's bisection would drive them; the top
    # plate follows the level and crosses the flip point at each phase's transition
    time = np.linspace(0, schedule.stop, 20001)
    result = {}
    for channel in bench.CHANNELS:
        level = np.zeros_like(time)
        decision = np.zeros_like(time)
        top = np.zeros_like(time)
        for phase in bench.PHASES:
            for step, slot in enumerate(schedule.phase_slots[phase]):
                value = 1e-3 * slot if step else 0.0
                sample = time >= schedule.level_time(slot) - 1e-9
                level[sample] = value + (0.4 if phase == "upper" else 0.0)
                top[sample] = FLIP + TOP_GAIN * (level[sample][0] - thresholds[channel][phase])
                high = level[sample][0] > thresholds[channel][phase]
                if contradict == (channel, slot):
                    high = not high
                decision[time >= schedule.update_window(slot)[0]] = vdd if high else 0.0
        result[channel] = (level, decision, top)
    return time, result


def test_misses_of_a_pass_are_gathered():
    schedule = bench.Schedule((3, 3))
    thresholds = {"a": {"centre": 0.5e-3, "upper": 0.4015}, "b": {"centre": 1.5e-3, "upper": 0.5}}
    time, found = traces(schedule, thresholds)
    with pytest.raises(bench.BracketError) as caught:
        bench.read_pass("first", schedule, time, found, 1.8)
    assert caught.value.missed == (("b", "upper"),)


def test_probes_find_the_transition_from_the_flip_point():
    # the upper transitions lie inside and outside the probed levels 0.403 and 0.404
    schedule = bench.Schedule((3, 2), (bench.SEARCH, bench.PROBE))
    thresholds = {"a": {"centre": 0.5e-3, "upper": 0.40335}, "b": {"centre": 1.5e-3, "upper": 0.4055}}
    time, found = traces(schedule, thresholds)
    pair, flips = bench.read_pass("first", schedule, time, found, 1.8)
    assert flips["a"] == pytest.approx(FLIP, abs=1e-9) and flips["b"] == pytest.approx(FLIP, abs=1e-9)
    assert pair["a"].upper == pytest.approx(0.40335)
    assert pair["b"].upper == pytest.approx(0.4055)
    assert pair["a"].centre == pytest.approx(0.5e-3)


def test_probe_pass_takes_the_flip_point_it_is_given():
    schedule = bench.Schedule((2, 2), (bench.PROBE, bench.PROBE))
    thresholds = {"a": {"centre": 0.2e-3, "upper": 0.4032}, "b": {"centre": 0.8e-3, "upper": 0.4041}}
    time, found = traces(schedule, thresholds)
    pair, flips = bench.read_pass("second", schedule, time, found, 1.8, {"a": FLIP, "b": FLIP})
    assert flips == {}
    assert pair["a"].centre == pytest.approx(0.2e-3) and pair["b"].upper == pytest.approx(0.4041)
    # a flip point 45 uV off on the top plate moves the transition by 50 uV
    pair, _ = bench.read_pass("second", schedule, time, found, 1.8, {"a": FLIP + 45e-6, "b": FLIP})
    assert pair["a"].centre == pytest.approx(0.2e-3 - 50e-6)
    with pytest.raises(bench.BenchError, match="flip point"):
        bench.read_pass("second", schedule, time, found, 1.8)


def test_probe_waits_for_a_search_that_missed():
    # channel b's centre lies outside its search, so its upper probe has no flip point yet
    schedule = bench.Schedule((3, 2), (bench.SEARCH, bench.PROBE))
    thresholds = {"a": {"centre": 0.5e-3, "upper": 0.40335}, "b": {"centre": 9e-3, "upper": 0.4055}}
    time, found = traces(schedule, thresholds)
    with pytest.raises(bench.BracketError) as caught:
        bench.read_pass("first", schedule, time, found, 1.8)
    assert caught.value.missed == (("b", "centre"),)


def test_probe_decision_against_its_side_fails():
    schedule = bench.Schedule((2, 2), (bench.PROBE, bench.PROBE))
    thresholds = {"a": {"centre": 0.5e-3, "upper": 0.4032}, "b": {"centre": 0.5e-3, "upper": 0.4041}}
    time, found = traces(schedule, thresholds, contradict=("b", 1))
    with pytest.raises(bench.ProbeError, match="other side") as caught:
        bench.read_pass("second", schedule, time, found, 1.8, {"a": FLIP, "b": FLIP})
    assert caught.value.missed == (("b", "centre"),)


def test_contradicted_probe_is_searched_again(monkeypatch):
    calls = []

    def simulate(bench_self, tag, codes, brackets, temp, vdd, modes, flips):
        calls.append(modes)
        if len(calls) == 1:
            raise bench.ProbeError("probe", [("a", "upper")])
        return {}, {}

    monkeypatch.setattr(bench.Bench, "simulate", simulate)
    bench.Bench(None, None, 0.0, 0.0).measure("second", TrimCodes(), {}, (bench.PROBE, bench.PROBE), flips={})
    assert calls == [(bench.PROBE, bench.PROBE), (bench.PROBE, bench.SEARCH)]


def test_probe_far_from_its_transition_fails():
    with pytest.raises(bench.BenchError, match="more than"):
        bench.probed_transition([0.0, 1e-3], [False, False], [FLIP, FLIP + TOP_GAIN * 1e-3],
                                FLIP + TOP_GAIN * 20e-3)
    with pytest.raises(bench.BenchError, match="no slope"):
        bench.probed_transition([0.0, 1e-3], [False, True], [FLIP, FLIP], FLIP)


def test_pass_finds_both_transitions():
    schedule = bench.Schedule((3, 3))
    thresholds = {"a": {"centre": 0.5e-3, "upper": 0.4035}, "b": {"centre": 1.5e-3, "upper": 0.4045}}
    time, found = traces(schedule, thresholds)
    pair, flips = bench.read_pass("first", schedule, time, found, 1.8)
    assert flips["a"] == pytest.approx(FLIP, abs=1e-9)
    assert pair["a"].centre == pytest.approx(0.5e-3)
    assert pair["b"].upper == pytest.approx(0.4045)


def test_transition_fails_on_unpaired_or_empty_input():
    with pytest.raises(bench.BenchError):
        bench.transition([0.0, 1.0], [False])
    with pytest.raises(bench.BenchError):
        bench.transition([], [])


def test_decision_levels():
    assert bench.read_decision(1.79, 1.8) is True
    assert bench.read_decision(0.01, 1.8) is False
    assert bench.read_decision(1.65, 1.7) is True
    with pytest.raises(bench.BenchError):
        bench.read_decision(0.9, 1.8)


# offset and gain of a channel
def test_offset_and_gain_known_answer():
    channel = bench.Transitions(centre=-20e-3, upper=380e-3)
    assert channel.offset_mv == pytest.approx(20.0)
    assert channel.span == pytest.approx(0.8)
    assert channel.gain == pytest.approx(1.0)


def test_gain_follows_the_inverse_span():
    wide = bench.Transitions(0.0, 0.4)
    narrow = bench.Transitions(0.1, 0.3)
    assert narrow.gain == pytest.approx(2 * wide.gain)


def test_pair_figures_are_a_minus_b():
    channel_a = bench.Transitions(-1e-3, 0.395)
    channel_b = bench.Transitions(0.5e-3, 0.4005)
    offset, gain = bench.pair_figures(channel_a, channel_b)
    assert offset == pytest.approx(1.5)
    assert gain == pytest.approx(100 * (0.4 / 0.396 - 1))
    offset, gain = bench.pair_figures(channel_b, channel_a)
    assert offset == pytest.approx(-1.5)
    assert gain < 0


# trim codes to control levels
def test_offset_bits():
    raise_bits, lower_bits = bench.offset_bits(5)
    assert raise_bits == [1, 0, 1, 0, 0, 0] and lower_bits == [0] * 6
    raise_bits, lower_bits = bench.offset_bits(-34)
    assert raise_bits == [0] * 6 and lower_bits == [0, 1, 0, 0, 0, 1]
    assert bench.offset_bits(0) == ([0] * 6, [0] * 6)
    with pytest.raises(TrimError):
        bench.offset_bits(64)


def test_gain_bits():
    assert bench.gain_bits(32) == [0, 0, 0, 0, 0, 1]
    assert bench.gain_bits(63) == [1] * 6
    for code in (-1, 64, 2.5):
        with pytest.raises(TrimError):
            bench.gain_bits(code)


def test_added_mim_share():
    for percent in (2.0, 4.0, 0.5):
        side = bench.mim_side_um(percent)
        capacitance = bench.MIM_CAP_PER_UM2 * (side + bench.MIM_EDGE_UM) ** 2
        assert capacitance == pytest.approx(percent / 100 * bench.TOP_PLATE_CAP)


# brackets for the next measurement
def test_next_bracket_follows_the_code_change():
    measured = bench.Transitions(-20e-3, 380e-3)
    old = TrimCodes()
    new = TrimCodes(offset_a=44, gain_a=42)
    bracket = bench.next_bracket(measured, old, new, "a")
    assert bracket.centre == pytest.approx(-20e-3 - 44 * 0.45e-3)
    ratio = 1 / (1 + 10 * trim.GAIN_STEP)
    assert bracket.half_span == pytest.approx(0.4 * ratio)
    assert bracket.widths[0] > 0.1 * 44 * 0.45e-3
    assert bracket.widths[1] > 0.1 * (1 - ratio) * 0.4

    unchanged = bench.next_bracket(measured, old, old, "b")
    assert unchanged.centre == pytest.approx(-20e-3)
    assert unchanged.half_span == pytest.approx(0.4)


def test_first_centre_search_takes_five_slots():
    for pre_offset_mv in (20.0, -20.0):
        brackets = bench.first_brackets(pre_offset_mv, 2.0)
        assert brackets["a"].centre == pytest.approx(-1e-3 * pre_offset_mv)
        assert brackets["a"].widths[0] == pytest.approx(1.2e-3)
        assert brackets["b"].widths[0] == pytest.approx(1e-3)
        assert max(bench.steps_for(bracket.widths[0]) for bracket in brackets.values()) == 5
    # a mismatch sample searches its own comparator offset as well
    assert bench.steps_for(bench.first_brackets(20.0, 2.0, bench.MISMATCH_CENTRE_WIDTH)["a"].widths[0]) == 9


# sequencing
def test_slot_timing():
    schedule = bench.Schedule((3, 2))
    for slot in range(schedule.slot_count):
        sample = bench.rising(schedule.sample_cycle(slot))
        strobe = bench.rising(schedule.sample_cycle(slot) + 1)
        track_start, track_start_end = schedule.start_window(slot)
        compare_start, compare_end = schedule.compare_window(slot)
        update_start, update_end = schedule.update_window(slot)
        # track_start is low again before the sampling edge, so the driver's reset wins cleanly
        assert sample - track_start == pytest.approx(bench.PERIOD / 2)
        assert track_start_end + bench.CONTROL_DELAY + bench.EDGE < sample - 1e-9
        assert sample < compare_start < strobe < update_start < update_end < compare_end
        assert schedule.level_time(slot) < sample < schedule.level_time(slot) + 1e-9
        assert schedule.decision_time(slot) == update_end
        if slot:
            assert schedule.update_window(slot - 1)[1] < track_start
            assert schedule.compare_window(slot - 1)[1] == pytest.approx(track_start)
    slots = schedule.phase_slots
    assert [len(slots[phase]) for phase in bench.PHASES] == [3, 2]
    assert slots["centre"][-1] + 1 == slots["upper"][0]
    # the select moves after the last centre update and a whole tracking phase ahead of the sample
    upper = schedule.phase_start("upper")
    assert schedule.update_window(slots["centre"][-1])[1] <= upper < schedule.start_window(slots["upper"][0])[0]
    assert schedule.stop > schedule.decision_time(schedule.slot_count - 1)


def test_waves_follow_the_schedule():
    schedule = bench.Schedule((3, 2))
    waves = bench.waves(schedule, bench.first_brackets(20.0, 2.0))
    # one warm-up strobe and one a slot, and the MSB moved in the upper slots only
    assert sum(1 for time, value in waves["compare"] if value == 1.0) == 2 * (1 + schedule.slot_count)
    assert sum(1 for time, value in waves["upper"] if value == 1.0) == 2 * 2
    for name, points in waves.items():
        times = [time for time, _ in points]
        assert times == sorted(times), name
    # each step carries half the charge of the one before
    heights = [value for _, value in waves["weight_centre_a"] if value > 0][::2]
    assert heights[1] == pytest.approx(heights[0] / 2) and heights[2] == pytest.approx(heights[0] / 4)


def test_weight_moves_the_state_by_the_step():
    windows = [(10e-9, 12e-9)]
    points = bench.weight_wave(windows, [1e-3])
    charge = np.trapezoid([value for _, value in points], [time for time, _ in points])
    assert charge / bench.STATE_CAP == pytest.approx(1e-3)


# deck
def test_reduced_channel_keeps_the_trim_wiring():
    lines = bench.reduced_channel()
    assert any(line.startswith(".subckt trim_sampling_dac ") for line in lines)
    assert any(line.startswith(".subckt trim_channel ") for line in lines)
    switches = [line for line in lines if line.startswith("xswitch_")]
    assert len(switches) == 4
    assert sum(line.startswith("xswitch_p_idle ") or line.startswith("xswitch_n_idle ") for line in switches) == 2
    assert sum(line.startswith("xoffset_") for line in lines) == 12
    assert sum(line.startswith("xgain_") for line in lines) == 12
    array = next(line for line in lines if line.startswith("xarray "))
    assert "bottom_p8" in array and "bottom_n8" in array and "bottom_p7" not in array


def test_reduced_channel_fails_on_another_channel(monkeypatch, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "channel.spice").write_text(".subckt channel a b\n.ends channel\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="no longer"):
        bench.reduced_channel()


def test_codes_become_control_levels():
    levels = bench.code_levels(TrimCodes(offset_a=-5, gain_a=40, offset_b=3, gain_b=32))
    # -5 is pins 1000101: lower bits 2 and 0
    assert levels["offset_lower_a_2"] == 1 and levels["offset_lower_a_0"] == 1
    assert levels["offset_lower_a_1"] == 0 and levels["offset_raise_a_2"] == 0
    assert levels["offset_raise_b_1"] == 1 and levels["offset_raise_b_0"] == 1
    assert levels["gain_a_5"] == 1 and levels["gain_a_3"] == 1 and levels["gain_a_4"] == 0
    assert sum(levels.values()) == 2 + 2 + 2 + 1


KIT_LIBRARY = """* kit cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
.ends
"""


def test_deck_takes_only_the_buffer_from_the_kit_library(tmp_path):
    library = tmp_path / "kit.spice"
    library.write_text(KIT_LIBRARY)
    assert bench.kit_buffer(library) == KIT_LIBRARY.splitlines()[4:8]
    library.write_text(KIT_LIBRARY.replace("buf_2", "buf_8"))
    with pytest.raises(bench.BenchError, match="buf_2"):
        bench.kit_buffer(library)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.kit_buffer(tmp_path / "missing.spice")


def test_deck_and_pass_commands(tmp_path):
    paths = (tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice")
    paths[2].write_text(KIT_LIBRARY)
    lines = bench.deck_text(-2.0, paths)
    assert lines[0].startswith("Waitwin trim bench")
    assert f".include {paths[0]}" in lines and f".include {paths[1]}" in lines
    assert not any(str(paths[2]) in line for line in lines)
    assert sum(line.startswith(".subckt sky130_fd_sc_hd__buf_2 ") for line in lines) == 1
    # only track_start keeps a kit buffer
    buffers = [line.split()[0] for line in lines if line.startswith("x") and "sky130_fd_sc_hd__" in line]
    assert buffers == ["xstart_a", "xstart_b"]
    assert sum(line.startswith(("rarm_", "rcompare_")) for line in lines) == 4
    # channel A gets the base MIM less 2 %, so none at all
    assert not any(line.startswith("xadded_a") for line in lines)
    assert sum(line.startswith("xadded_b") for line in lines) == 2
    commands = bench.pass_commands(bench.Schedule((3, 2)), TrimCodes(offset_a=5), bench.first_brackets(20.0, -2.0),
                                   85.0, 1.9)
    assert commands[0] == "option temp=85.0"
    assert "alter vsupply dc=1.9" in commands and "alter vbench dc=1.9" in commands
    assert "alter voffset_raise_a_2 dc=1" in commands and "alter voffset_raise_a_1 dc=0" in commands
    assert "alter vbracket_centre_a dc=-2.000000000e-02" in commands
    assert commands[-1].startswith("tran ") and commands[-1].endswith(" uic")


class FakeSession:
    def __init__(self, delvto=1.25e-3):
        self.delvto = delvto
        self.commands = []
        self.output = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith(f"alter {bench.SHIFTED_DEVICE} = "):
            self.delvto = float(text.split(" = ")[1])
        return []

    def circuit(self, lines):
        self.lines = lines

    def value(self, expression):
        return self.delvto


def test_start_shifts_channel_a_input_device(monkeypatch, tmp_path):
    fake = FakeSession()
    monkeypatch.setattr(bench, "Session", lambda log: fake)
    paths = (tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice")
    paths[2].write_text(KIT_LIBRARY)
    bench.Bench(tmp_path, paths, 20.0, 2.0).start(None)
    # +20 mV of offset makes the p-side device 20 mV stronger, on top of its mismatch draw
    assert fake.delvto == pytest.approx(1.25e-3 - 20e-3)
    assert "set num_threads=1" in fake.commands


def test_start_fails_when_the_shift_does_not_hold(monkeypatch, tmp_path):
    fake = FakeSession()
    fake.command = lambda text: fake.commands.append(text) or []
    monkeypatch.setattr(bench, "Session", lambda log: fake)
    paths = (tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice")
    paths[2].write_text(KIT_LIBRARY)
    with pytest.raises(bench.BenchError, match="delvto"):
        bench.Bench(tmp_path, paths, 20.0, 2.0).start(None)


# the command
def run_command(environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_" in result.stderr
    assert "offset_residual_mv" not in result.stdout


def test_command_fails_on_a_garbled_parameter(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(header), SIGNOFF_PRE_OFFSET_MV="twenty",
                       SIGNOFF_PRE_GAIN_PCT="-2", SIGNOFF_TEMP="85", SIGNOFF_VDD="1.8")
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_PRE_OFFSET_MV" in result.stderr

    environment["SIGNOFF_PRE_OFFSET_MV"] = "20"
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    result = run_command(environment)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


# the whole procedure against a model channel pair
class ModelPair:
    offset_step_mv = 0.44
    gain_step = 0.00062

    def __init__(self, offsets_mv, half_spans, drift_mv=0.0):
        self.offsets_mv = offsets_mv
        self.half_spans = half_spans
        self.drift_mv = drift_mv
        self.calls = []

    def transitions(self, channel, codes, temp):
        index = bench.CHANNELS.index(channel)
        offset = self.offsets_mv[index] + codes.offsets[index] * self.offset_step_mv
        if temp != bench.TRIM_TEMP and channel == "a":
            offset += self.drift_mv
        half = self.half_spans[index] / (1 + (codes.gains[index] - 32) * self.gain_step)
        centre = -1e-3 * offset
        return bench.Transitions(centre, centre + half)

    def simulate(self, bench_self, tag, codes, brackets, temp, vdd, modes, flips):
        self.calls.append((tag, codes, brackets, temp, vdd))
        assert modes == ((bench.PROBE, bench.PROBE) if tag.startswith("second") else (bench.SEARCH, bench.PROBE))
        assert (flips is not None) == tag.startswith("second")
        pair = {}
        missed = []
        for channel in bench.CHANNELS:
            found = self.transitions(channel, codes, temp)
            bracket = brackets[channel]
            # the upper search starts from the centre that the same pass found
            expected = (bracket.centre, found.centre + bracket.half_span)
            for phase, value, guess, width, mode in zip(bench.PHASES, (found.centre, found.upper), expected,
                                                        bracket.widths, modes):
                # a probe finds a transition outside its levels too
                if mode == bench.SEARCH and abs(value - guess) > width:
                    missed.append((channel, phase))
            pair[channel] = found
        if missed:
            raise bench.BracketError(f"{tag} missed {missed}", missed)
        return pair, ({} if modes[0] == bench.PROBE else {channel: 0.0 for channel in bench.CHANNELS})


def run_model(monkeypatch, tmp_path, model, pre_offset_mv, pre_gain_pct, temp="85"):
    monkeypatch.chdir(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(header)), ("SIGNOFF_PRE_OFFSET_MV", str(pre_offset_mv)),
                        ("SIGNOFF_PRE_GAIN_PCT", str(pre_gain_pct)), ("SIGNOFF_TEMP", temp),
                        ("SIGNOFF_VDD", "1.9")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench.Bench, "start", lambda bench_self, log: None)
    monkeypatch.setattr(bench.Bench, "simulate", lambda bench_self, *arguments: model.simulate(bench_self, *arguments))
    bench.run()


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("pre_offset_mv, pre_gain_pct", [(20.0, -2.0), (-20.0, 2.0), (3.0, 0.5)])
def test_procedure_on_a_model_pair(monkeypatch, tmp_path, capsys, pre_offset_mv, pre_gain_pct):
    half_b = bench.EXPECTED_HALF_SPAN + 1.5e-3
    half_a = half_b * 1.02 / (1.02 + pre_gain_pct / 100)
    # both channels carry 0.6 mV of their own offset, inside the first bracket
    model = ModelPair((pre_offset_mv + 0.6, 0.6), (half_a, half_b), drift_mv=0.2)
    run_model(monkeypatch, tmp_path, model, pre_offset_mv, pre_gain_pct)
    figures = printed(capsys.readouterr().out)
    assert [call[0] for call in model.calls] == ["first", "second", "residual"]
    assert [call[3:] for call in model.calls] == [(27.0, 1.8), (27.0, 1.8), (85.0, 1.9)]
    assert figures["pre_offset_measured_mv"] == pytest.approx(pre_offset_mv, rel=1e-5)
    assert figures["pre_gain_measured_pct"] == pytest.approx(100 * (half_b / half_a - 1), rel=1e-5)
    # half a step plus the drift, and the gain within half a step
    assert abs(figures["offset_residual_mv"] - 0.2) <= 0.5 * model.offset_step_mv + 1e-9
    assert abs(figures["gain_residual_pct"]) <= 50 * model.gain_step + 1e-9
    # both channels take about half of the gain move
    assert abs(figures["gain_trim_a"] + figures["gain_trim_b"] - 64) <= 1


def test_procedure_widens_a_missed_bracket(monkeypatch, tmp_path, capsys):
    # channel B sits 3 mV off, outside the first bracket of 1 mV
    half = bench.EXPECTED_HALF_SPAN
    model = ModelPair((20.0, -3.0), (half * 1.02, half))
    run_model(monkeypatch, tmp_path, model, 20.0, -2.0)
    assert [call[0] for call in model.calls] == ["first", "first_wide1", "second", "residual"]
    assert "widening" in capsys.readouterr().err
    first, wide = model.calls[0][2], model.calls[1][2]
    assert wide["b"].widths == (4 * first["b"].widths[0], *first["b"].widths[1:])
    assert wide["a"].widths == first["a"].widths


def test_procedure_fails_when_no_bracket_holds(monkeypatch, tmp_path):
    half = bench.EXPECTED_HALF_SPAN
    model = ModelPair((20.0, 300.0), (half, half))
    with pytest.raises(bench.BracketError):
        run_model(monkeypatch, tmp_path, model, 20.0, -2.0)
