import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waitwin import measure

from waitwin.measure import (MeasureError, channel_errors, decode_codes, fit_max_error, main,
                             read_levels, read_wrdata, untoggled_bits)

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 120e6
LSB = 1.6 / 1024
RAMP = 0.1e-9
# residual orthogonal to a constant and a uniform ramp over five points
PATTERN = np.array([2.0, -3.0, 0.0, 1.0, 0.0])


def edges(count):
    return [(6 * index + 3) * PERIOD for index in range(count)]


def make_table(samples, vdd=1.8, hold_only_while_valid=False, step=0.1e-9):
    times = edges(len(samples))
    time = np.arange(0.0, (6 * len(samples) + 6) * PERIOD, step)

    valid_points = [0.0]
    valid_values = [0.0]
    for edge in times:
        valid_points += [edge, edge + RAMP, edge + PERIOD, edge + PERIOD + RAMP]
        valid_values += [0.0, vdd, vdd, 0.0]
    table = {"time": time, "dout_valid": np.interp(time, valid_points, valid_values)}

    def wave(levels):
        points = [0.0]
        values = [0.0]
        for edge, level in zip(times, levels):
            start = edge + RAMP
            points += [start, start + RAMP]
            values += [values[-1], level * vdd]
            if hold_only_while_valid:
                # the data is only good while dout_valid is high, so a late read sees its complement
                end = edge + PERIOD + 5 * RAMP
                points += [end, end + RAMP]
                values += [level * vdd, (1 - level) * vdd]
        return np.interp(time, points, values)

    for bit in range(10):
        table[f"dout_{bit}"] = wave([(code >> bit) & 1 for _, code in samples])
    table["dout_channel"] = wave([channel for channel, _ in samples])
    return table


def write_table(path, table, repeated_scale=False):
    names = ["time"] + [f"v(dout_{bit})" for bit in range(9, -1, -1)] + ["v(dout_valid)", "v(dout_channel)"]
    keys = ["time"] + [f"dout_{bit}" for bit in range(9, -1, -1)] + ["dout_valid", "dout_channel"]
    if repeated_scale:
        header = []
        columns = []
        for name, key in zip(names[1:], keys[1:]):
            header += ["time", name]
            columns += [table["time"], table[key]]
    else:
        header = names
        columns = [table[key] for key in keys]
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        np.savetxt(handle, data, fmt="%.8e")


def write_levels(path, levels):
    path.write_text("# channel level_volts\n" + "".join(f"{channel} {level:.9f}\n"
                                                          for channel, level in levels))


# line fit
def test_fit_known_answer():
    levels = np.array([-0.3, -0.1, 0.1, 0.3, 0.5])
    line = 512 + 600 * levels
    assert fit_max_error(levels, line + PATTERN) == pytest.approx(3.0, abs=1e-9)
    assert fit_max_error(levels, line - PATTERN) == pytest.approx(3.0, abs=1e-9)
    assert fit_max_error(levels, line + 2 * PATTERN) == pytest.approx(6.0, abs=1e-9)
    assert fit_max_error(levels / LSB, line + PATTERN) == pytest.approx(3.0, abs=1e-9)
    assert fit_max_error(levels, line) == pytest.approx(0.0, abs=1e-9)


def test_fit_catches_a_doubled_msb_weight():
    levels = np.linspace(-0.7, 0.7, 17) + 0.00031
    codes = np.floor(levels / LSB + 512)
    assert fit_max_error(levels, codes) < 1.0
    doubled = codes + 512 * (codes >= 512)
    assert fit_max_error(levels, doubled) > 100


def test_fit_picks_the_worse_channel_in_both_orders():
    levels = np.repeat([-0.3, -0.1, 0.1, 0.3, 0.5], 2)
    channels = np.tile([0, 1], 5)
    line = 512 + 600 * levels
    first = line + np.where(channels == 0, np.repeat(PATTERN, 2), 0.5 * np.repeat(PATTERN, 2))
    second = line + np.where(channels == 1, np.repeat(PATTERN, 2), 0.5 * np.repeat(PATTERN, 2))

    assert fit_max_error(levels, first, channels) == pytest.approx(3.0)
    assert fit_max_error(levels, second, channels) == pytest.approx(3.0)
    assert channel_errors(levels, first, channels) == pytest.approx({0: 3.0, 1: 1.5})
    assert channel_errors(levels, second, channels) == pytest.approx({0: 1.5, 1: 3.0})


def test_fit_fails_on_bad_points():
    with pytest.raises(MeasureError, match="at least 3 points"):
        fit_max_error([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasureError, match="do not pair"):
        fit_max_error([0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasureError, match="same"):
        fit_max_error([0.5, 0.5, 0.5], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="finite"):
        fit_max_error([0.0, 1.0, 2.0], [1.0, np.nan, 3.0])
    with pytest.raises(MeasureError, match="at least 3 points"):
        fit_max_error([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0, 5.0], [0, 0, 0, 1, 1])


# bit toggles
def test_untoggled_bits():
    assert untoggled_bits([1, 515]) == [0, 2, 3, 4, 5, 6, 7, 8]
    assert untoggled_bits([0b0101010101, 0b1010101010]) == []
    assert untoggled_bits(range(1024)) == []
    assert untoggled_bits([7, 7, 7]) == list(range(10))
    with pytest.raises(MeasureError):
        untoggled_bits([])
    with pytest.raises(MeasureError):
        untoggled_bits([3, 1024])


# decoding
SAMPLES = [(0, 100), (1, 923), (0, 512), (1, 511), (0, 1), (1, 1022)]


def test_decode_known_answer():
    decoded = decode_codes(make_table(SAMPLES), 1.8)
    assert [(channel, code) for _, channel, code in decoded] == SAMPLES
    for (time, _, _), edge in zip(decoded, edges(len(SAMPLES))):
        assert time == pytest.approx(edge + RAMP / 2, abs=0.1e-9)


def test_decode_reads_after_the_rising_edge():
    table = make_table(SAMPLES, hold_only_while_valid=True)
    decoded = decode_codes(table, 1.8)
    assert [(channel, code) for _, channel, code in decoded] == SAMPLES

    # an active-low dout_valid puts the edge where the data is already gone
    swapped = dict(table, dout_valid=1.8 - table["dout_valid"])
    decoded = decode_codes(swapped, 1.8)
    assert [code for _, _, code in decoded[:len(SAMPLES)]] == [1023 - code for _, code in SAMPLES]


def test_decode_threshold_follows_vdd():
    table = make_table(SAMPLES, vdd=1.2)
    assert [(channel, code) for _, channel, code in decode_codes(table, 1.2)] == SAMPLES
    assert decode_codes(table, 3.0) == []


def test_decode_fails_on_a_short_or_broken_table():
    table = make_table(SAMPLES)
    cut = np.searchsorted(table["time"], edges(len(SAMPLES))[-1] + 1e-9)
    short = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(MeasureError, match="before the code"):
        decode_codes(short, 1.8)
    with pytest.raises(MeasureError, match="no column dout_3"):
        decode_codes({name: values for name, values in table.items() if name != "dout_3"}, 1.8)
    backwards = dict(table, time=table["time"][::-1].copy())
    with pytest.raises(MeasureError, match="time does not increase"):
        decode_codes(backwards, 1.8)


def test_read_wrdata_in_both_ngspice_layouts(tmp_path):
    table = make_table(SAMPLES)
    for repeated_scale in (False, True):
        path = tmp_path / f"codes_{repeated_scale}.txt"
        write_table(path, table, repeated_scale)
        read = read_wrdata(path)
        assert sorted(read) == sorted(table)
        decoded = decode_codes(read, 1.8)
        assert [(channel, code) for _, channel, code in decoded] == SAMPLES


def test_read_wrdata_fails_on_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        read_wrdata(tmp_path / "absent.txt")

    path = tmp_path / "table.txt"
    path.write_text("0.0 1.0\n1.0 2.0\n")
    with pytest.raises(MeasureError, match="table.txt:1: no header"):
        read_wrdata(path)

    path.write_text(" time v(dout_valid)\n0.0 0.0\n1e-9 1.8x\n")
    with pytest.raises(MeasureError, match="table.txt:3: cannot read"):
        read_wrdata(path)

    path.write_text(" time v(dout_valid)\n0.0 0.0\n1e-9\n")
    with pytest.raises(MeasureError, match="table.txt:3: 1 fields"):
        read_wrdata(path)

    path.write_text(" time v(dout_valid)\n")
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(path)

    path.write_text(" time v(a) time v(b)\n0.0 0.0 1.0 0.0\n")
    with pytest.raises(MeasureError, match="column time appears twice"):
        read_wrdata(path)


def test_read_levels_fails_on_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_levels(tmp_path / "absent.txt")
    path = tmp_path / "levels.txt"
    for line in ("0 abc", "2 0.1", "0", "1 0.1 0.2", "1 nan"):
        path.write_text(f"# levels\n0 0.25\n{line}\n")
        with pytest.raises(MeasureError, match="levels.txt:3: expected"):
            read_levels(path)


# converter figure
def converter_case(tmp_path, pattern_channel, codes_b=None):
    index = np.arange(17)
    bump = np.zeros(17)
    bump[3:6] = [1, -2, 1]
    codes = {0: 100 + 37 * index, 1: 120 + 37 * index if codes_b is None else codes_b}
    codes[pattern_channel] = codes[pattern_channel] + bump.astype(int)
    levels = {0: (100 + 37 * index - 511.5) * LSB, 1: (120 + 37 * index - 511.5) * LSB}

    samples = []
    level_lines = []
    for position in range(17):
        for channel in (0, 1):
            samples.append((channel, int(codes[channel][position])))
            level_lines.append((channel, float(levels[channel][position])))
    table = tmp_path / "codes.txt"
    write_table(table, make_table(samples))
    level_file = tmp_path / "levels.txt"
    write_levels(level_file, level_lines)
    return table, level_file, samples, level_lines


@pytest.mark.parametrize("pattern_channel", [0, 1])
def test_converter_known_answer(tmp_path, capsys, pattern_channel):
    table, levels, samples, _ = converter_case(tmp_path, pattern_channel)
    for channel in (0, 1):
        assert untoggled_bits([code for owner, code in samples if owner == channel]) == []
    assert main(["converter", str(table), str(levels), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out == "max_error_lsb = 2.0000\n"


def test_converter_fails_on_an_untoggled_bit(tmp_path, capsys):
    table, levels, _, _ = converter_case(tmp_path, 0, codes_b=20 + 25 * np.arange(17))
    assert main(["converter", str(table), str(levels)]) == 1
    assert "channel B: bit 9 never takes both values" in capsys.readouterr().err


def test_converter_fails_on_count_or_order(tmp_path, capsys):
    table, levels, _, level_lines = converter_case(tmp_path, 0)
    write_levels(levels, level_lines + [(0, 0.1)])
    assert main(["converter", str(table), str(levels)]) == 1
    assert "34 codes were decoded but 35 levels" in capsys.readouterr().err

    write_levels(levels, [(1 - channel, level) for channel, level in level_lines])
    assert main(["converter", str(table), str(levels)]) == 1
    assert "code 1 comes from channel A where the levels give channel B" in capsys.readouterr().err


def test_converter_fails_on_missing_or_garbled_input(tmp_path, capsys):
    table, levels, _, _ = converter_case(tmp_path, 0)
    assert main(["converter", str(tmp_path / "absent.txt"), str(levels)]) == 1
    assert "absent.txt: no such file" in capsys.readouterr().err

    levels.write_text("0 0.1\n0 0.2 volts\n")
    assert main(["converter", str(table), str(levels)]) == 1
    assert "levels.txt:2:" in capsys.readouterr().err


def test_converter_command_line(tmp_path):
    table, levels, _, _ = converter_case(tmp_path, 1)
    command = [sys.executable, "-m", "waitwin.measure", "converter", str(table), str(levels)]
    environment = dict(os.environ, SIGNOFF_VDD="1.8")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "max_error_lsb = 2.0000\n"

    environment["SIGNOFF_VDD"] = "high"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


# sampling instants from the track signals
def instant_table(falls_a, falls_b, levels):
    time = np.linspace(0, 100e-9, 10001)

    def track(falls):
        high = np.zeros(time.size, dtype=bool)
        for fall in falls:
            high |= (time >= fall - 10e-9) & (time < fall)
        return np.where(high, 1.8, 0.0)

    track_a, track_b = track(falls_a), track(falls_b)
    level = np.interp(time, *zip(*levels))
    return {"time": time, "track_a": track_a, "track_b": track_b, "level": level}


def test_sampled_levels_read_at_falling_edges():
    table = instant_table([20e-9, 70e-9], [45e-9], [(0, 0.0), (100e-9, 1.0)])
    found = measure.sampled_levels(table, 1.8)
    assert [channel for _, channel, _ in found] == [0, 1, 0]
    assert [round(level, 3) for _, _, level in found] == [0.2, 0.45, 0.7]


def test_sampled_levels_ignore_rising_edges():
    table = instant_table([60e-9], [], [(0, 0.0), (100e-9, 1.0)])
    found = measure.sampled_levels(table, 1.8)
    assert len(found) == 1 and round(found[0][2], 3) == 0.6


def test_pair_levels_keeps_each_channel_order():
    instants = [(10e-9, 1, -0.3), (20e-9, 0, 0.5), (30e-9, 1, 0.1), (40e-9, 0, -0.2)]
    samples = [(25e-9, 1, 300), (35e-9, 0, 800), (45e-9, 1, 600), (55e-9, 0, 380)]
    codes, levels = measure.pair_levels(samples, instants)
    assert [code for _, _, code in codes] == [300, 800, 600, 380]
    assert levels == [(1, -0.3), (0, 0.5), (1, 0.1), (0, -0.2)]


def test_pair_levels_refuses_a_code_before_its_sample():
    with pytest.raises(measure.MeasureError, match="comes before"):
        measure.pair_levels([(5e-9, 0, 512)], [(10e-9, 0, 0.0)])


def test_pair_levels_refuses_more_codes_than_samples():
    with pytest.raises(measure.MeasureError, match="only 1 sampling"):
        measure.pair_levels([(15e-9, 0, 512), (25e-9, 0, 600)], [(10e-9, 0, 0.0)])


def test_sampled_levels_need_their_columns():
    with pytest.raises(measure.MeasureError, match="track_b"):
        measure.sampled_levels({"time": np.arange(3), "track_a": np.zeros(3), "level": np.zeros(3)}, 1.8)


# conversion time
def timing_table(dac_needs, decision_need=0.5e-9, tracking_need=3e-9, vdd=1.8):
    period = 1 / 120e6
    time = np.arange(0, 140e-9, 5e-12)
    rising = [2e-9 + k * period for k in range(20)]
    clk = np.where(((time - 2e-9) % period) < period / 2, vdd, 0.0)
    sample = rising[4]
    start = sample - 1.5 * period
    track = np.where((time >= start) & (time < sample), vdd, 0.0)
    strobes = [rising[4 + k] for k in range(1, 11)]
    strobe = np.zeros_like(time)
    latch_p = np.full_like(time, vdd)
    latch_n = np.full_like(time, vdd)
    for edge in strobes:
        high = (time >= edge) & (time < edge + period / 2)
        strobe[high] = vdd
        latch_p[(time >= edge + decision_need) & (time < edge + period / 2)] = 0.0
    top = np.full_like(time, 0.3)
    top[(time >= start) & (time < start + tracking_need)] = 0.1
    level = 0.2
    for number, edge in enumerate([sample + period / 2] + [strobe + period / 2 for strobe in strobes[:9]]):
        need = 0.5e-9 if number == 0 else dac_needs[number - 1]
        top[(time >= edge) & (time < edge + need)] = level + 0.05
        top[time >= edge + need] = level
        level -= 0.01
    return {"time": time, "clk": clk, "track_a": track, "strobe_a": strobe, "latch_p_a": latch_p,
            "latch_n_a": latch_n, "top_a": top, "track_b": np.zeros_like(time), "strobe_b": np.zeros_like(time),
            "latch_p_b": np.full_like(time, vdd), "latch_n_b": np.full_like(time, vdd), "top_b": np.zeros_like(time)}


def test_resolved_ns_known_answer():
    needs = [1.0e-9] * 9
    needs[2] = 2.0e-9
    value, where = measure.resolved_ns(timing_table(needs), 1.8)
    assert value == pytest.approx(100 * 2.0 / 4.1667, abs=0.3)
    assert where == "dac step 3 of channel A"


def test_resolved_ns_scales_with_the_need():
    needs = [1.0e-9] * 9
    needs[6] = 3.5e-9
    value, _ = measure.resolved_ns(timing_table(needs), 1.8)
    assert value == pytest.approx(100 * 3.5 / 4.1667, abs=0.3)


def test_resolved_ns_sees_a_slow_decision():
    value, where = measure.resolved_ns(timing_table([1.0e-9] * 9, decision_need=2.5e-9), 1.8)
    assert value == pytest.approx(60.0, abs=0.3)
    assert where.startswith("decision")


def test_resolved_ns_needs_its_columns():
    table = timing_table([1.0e-9] * 9)
    del table["latch_n_b"]
    with pytest.raises(measure.MeasureError, match="latch_n_b"):
        measure.resolved_ns(table, 1.8)


def test_resolved_ns_needs_a_conversion():
    table = timing_table([1.0e-9] * 9)
    table["strobe_a"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no complete conversion"):
        measure.resolved_ns(table, 1.8)


def test_sampled_levels_skip_a_fall_with_no_rise_before_it():
    table = instant_table([40e-9], [], [(0, 0.0), (100e-9, 1.0)])
    table["track_a"][:50] = 1.8
    found = measure.sampled_levels(table, 1.8)
    assert [round(level, 3) for _, _, level in found] == [0.4]


def test_resolved_ns_refuses_a_step_still_moving_at_its_strobe():
    needs = [1.0e-9] * 9
    needs[0] = 4.1e-9
    with pytest.raises(measure.MeasureError, match="dac step 1 of channel A is not settled"):
        measure.resolved_ns(timing_table(needs), 1.8)


# converter decks' levels
def deck_levels(name):
    """Each level of a converter deck's input in LSB, in slot order (channel b first)."""
    text = (ROOT / "benches" / name).read_text().replace("\n+", " ")
    waves = []
    for node in ("p", "n"):
        line = next(line for line in text.splitlines() if line.startswith(f"vinput_{node} input_{node} 0 pwl("))
        numbers = line[line.index("(") + 1:line.rindex(")")].replace("n", "e-9").split()
        waves.append(np.array(numbers, dtype=float).reshape(-1, 2))
    (times, positive), (_, negative) = waves[0].T, waves[1].T
    # a level holds 48 ns after its 2 ns ramp, so its middle is 26 ns after the ramp starts
    starts = times[2:-1:2]
    return (np.interp(starts + 26e-9, times, positive) - np.interp(starts + 26e-9, times, negative)) / LSB


def power_of_two_apart(levels):
    spacing = np.abs(levels[:, None] - levels[None, :])[np.triu_indices(levels.size, 1)]
    return np.any(np.abs(spacing / 4 - np.round(spacing / 4)) < 0.01)


# each channel's line at each corner, fitted to the converter bench's three levels a channel (code
# at 0 V, codes an LSB), and the codes that the three levels give on it
LINES = {
    "tt": {0: (511.265, 1.00024), 1: (511.611, 1.00074)},
    "ss": {0: (511.580, 0.99659), 1: (511.580, 0.99575)},
    "ff": {0: (511.616, 1.00389), 1: (511.627, 1.00323)},
}
CODES = {
    "tt": {0: [916, 509, 98], 1: [102, 509, 905]},
    "ss": {0: [915, 509, 100], 1: [104, 509, 903]},
    "ff": {0: [918, 509, 97], 1: [101, 509, 906]},
}


@pytest.mark.parametrize("name", ["converter.sp", "converter_gates.sp"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_converter_levels_toggle_every_bit_on_each_corner_line(name, corner):
    levels = deck_levels(name)
    assert levels.size == 6
    for channel, (offset, gain) in LINES[corner].items():
        mine = levels[1 - channel::2]
        codes = np.round(offset + gain * mine).astype(int)
        assert list(codes) == CODES[corner][channel]
        assert untoggled_bits(codes) == []
        assert not power_of_two_apart(mine)


def test_a_level_one_lsb_lower_stills_a_bit():
    levels = deck_levels("converter.sp")[1::2]
    levels[2] -= 1
    offset, gain = LINES["tt"][0]
    assert untoggled_bits(np.round(offset + gain * levels).astype(int)) == [1]
