import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from waitwin import command  # noqa: E402
from waitwin.ngspice import Session, SimulationError  # noqa: E402
from waitwin.trim import (GAIN_NOMINAL, GAIN_STEP, OFFSET_STEP_MV, TrimCodes, TrimError,  # noqa: E402
                          TrimPass, first_pass_codes, gain_bits, offset_bits, second_pass_codes)

PERIOD = 1 / 120e6
EDGE = 80e-12
FIRST_RISE = 2.04e-9
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
VCM = 0.9
VREF = 0.89
FULL_SCALE = 1.6
CHANNELS = ("a", "b")
PHASES = ("centre", "upper")

# added MIM on every top plate, as a share of C_T (about 5.2 pF at tt)
TOP_PLATE_CAP = 5.2e-12
MIM_CAP_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
BASE_MIM_PCT = 2.0

SHIFTED_DEVICE = "@m.xchannel_a.xcomparator.xinput_p.msky130_fd_pr__nfet_01v8[delvto]"

# A search phase bisects a transition with the comparator, one decision a slot. A probe phase
# samples two levels about the expected transition and finds it where the differential top-plate
# voltage at the strobe equals the flip point, the top-plate voltage at which the same comparator
# flipped in a search at the same temperature and supply. The offset at 27 C comes from a search,
# and the gain and the second pass from probes, which take two slots where a search takes six to nine.
SEARCH, PROBE = "search", "probe"
PROBE_SLOTS = 2
MIN_PROBE_WIDTH = 1e-3
MAX_EXTRAPOLATION = 10e-3
# a probe's decision must agree with its level's side of the transition beyond this distance
# (0.05 % of the span), or the pass is run again with a search for that transition
PROBE_AGREEMENT = 0.2e-3

# bisection
RESOLUTION = 40e-6
# without mismatch the first pass finds each channel's centre within 0.1 mV of the applied offset
FIRST_CENTRE_WIDTH = 1e-3
# the shifted input device moves A's centre by the applied offset to within 0.6 % at tt and ss,
# so a 20 mV shift keeps the first search at five slots
PRE_OFFSET_UNCERTAINTY = 0.01
MISMATCH_CENTRE_WIDTH = 16e-3
FIRST_SPAN_WIDTH = 8e-3
STEP_UNCERTAINTY = 0.1
MIN_CENTRE_WIDTH = 0.5e-3
MIN_SPAN_WIDTH = 0.3e-3
DRIFT_WIDTH = 2e-3
RETRY_WIDENING = 4
RETRIES = 2

# channel B's half span at the nominal gain code with the base MIM on the drawn array: the trim
# bench's residual passes give 0.396 V at tt, 0.398 V at ss and 0.395 V at ff
EXPECTED_HALF_SPAN = 0.396

# slot timing: a slot is two clock cycles, sample on the first rising edge and strobe on the next
FIRST_SAMPLE = 3
CONTROL_DELAY = 0.2e-9
START_LENGTH = 2.5e-9
UPDATE_DELAY = 1.5e-9
UPDATE_LENGTH = 2.0e-9
LEVEL_LEAD = 0.3e-9
RAMP = 0.1e-9
STATE_CAP = 1e-12
# about a kit buffer's output resistance
CONTROL_RESISTANCE = 300
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"


class BenchError(TrimError):
    pass


class BracketError(BenchError):
    def __init__(self, message, missed=()):
        super().__init__(message)
        self.missed = tuple(missed)


class ProbeError(BracketError):
    pass


def rising(cycle):
    return FIRST_RISE + cycle * PERIOD


def falling(cycle):
    return rising(cycle) + PERIOD / 2


@dataclass(frozen=True)
class Schedule:
    steps: tuple
    modes: tuple = (SEARCH, SEARCH)

    @property
    def phase_slots(self):
        slots, first = {}, 0
        for phase, count in zip(PHASES, self.steps):
            slots[phase] = list(range(first, first + count))
            first += count
        return slots

    @property
    def slot_count(self):
        return sum(self.steps)

    @staticmethod
    def sample_cycle(slot):
        return FIRST_SAMPLE + 2 * slot

    def start_window(self, slot):
        start = falling(self.sample_cycle(slot) - 1)
        return start, start + START_LENGTH

    def compare_window(self, slot):
        cycle = self.sample_cycle(slot)
        return falling(cycle), falling(cycle + 1)

    def update_window(self, slot):
        start = rising(self.sample_cycle(slot) + 1) + UPDATE_DELAY
        return start, start + UPDATE_LENGTH

    def level_time(self, slot):
        return rising(self.sample_cycle(slot)) - LEVEL_LEAD

    def decision_time(self, slot):
        return self.update_window(slot)[1]

    def strobe_time(self, slot):
        # the strobe is the clock gated by compare_enable, so a decision starts at this edge
        return rising(self.sample_cycle(slot) + 1)

    def phase_start(self, phase):
        return self.update_window(self.phase_slots[phase][0] - 1)[1]

    @property
    def stop(self):
        return self.decision_time(self.slot_count - 1) + 0.2e-9


def steps_for(half_width):
    # the last step leaves the transition within its own size of the estimate
    return max(2, math.floor(math.log2(half_width / RESOLUTION)) + 1)


# waves, as 0 to 1 and scaled to the bench supply in the deck
def pulse_wave(windows, delay=CONTROL_DELAY):
    points = [(0.0, 0.0)]
    for start, end in sorted(windows):
        points += [(start + delay, 0.0), (start + delay + EDGE, 1.0), (end + delay, 1.0), (end + delay + EDGE, 0.0)]
    return points


def weight_wave(windows, areas):
    points = [(0.0, 0.0)]
    for (start, end), area in zip(windows, areas):
        height = STATE_CAP * area / (end - start - RAMP)
        points += [(start, 0.0), (start + RAMP, height), (end - RAMP, height), (end, 0.0)]
    return points


def waves(schedule, brackets):
    slots = range(schedule.slot_count)
    phase_slots = schedule.phase_slots
    compare = [schedule.compare_window(slot) for slot in slots]
    # a warm-up strobe ahead of the first sample sets the comparator's latch
    warm_up = (falling(FIRST_SAMPLE - 2), falling(FIRST_SAMPLE - 1))
    result = {
        "start": pulse_wave([schedule.start_window(slot) for slot in slots]),
        "compare": pulse_wave([warm_up] + compare),
        "upper": pulse_wave([schedule.compare_window(slot) for slot in phase_slots["upper"]]),
        "select_upper": [(0.0, 0.0), (schedule.phase_start("upper"), 0.0), (schedule.phase_start("upper") + RAMP, 1.0)],
    }
    for channel in CHANNELS:
        for phase, width, mode in zip(PHASES, brackets[channel].widths, schedule.modes):
            slots = phase_slots[phase]
            if mode == SEARCH:
                areas = [width / 2 ** (step + 1) for step in range(len(slots))]
                windows = [schedule.update_window(slot) for slot in slots]
                result[f"weight_{phase}_{channel}"] = weight_wave(windows, areas)
                result[f"probe_{phase}_{channel}"] = [(0.0, 0.0), (1.0, 0.0)]
            else:
                result[f"weight_{phase}_{channel}"] = [(0.0, 0.0), (1.0, 0.0)]
                result[f"probe_{phase}_{channel}"] = probe_wave(schedule, slots, probe_offsets(width))
    return result


def probe_offsets(width):
    half = max(width, MIN_PROBE_WIDTH) / 2
    return [-half, half]


def probe_wave(schedule, slots, offsets):
    # each level is set in the update window before its slot and held until the next
    points, value = [(0.0, 0.0)], 0.0
    for slot, offset in zip(slots, offsets):
        start = schedule.update_window(slot - 1)[0]
        points += [(start, value), (start + RAMP, offset)]
        value = offset
    end = schedule.update_window(slots[-1])[0]
    return points + [(end, value), (end + RAMP, 0.0)]


# trim codes to control levels
def code_levels(codes):
    levels = {}
    for index, channel in enumerate(CHANNELS):
        raise_bits, lower_bits = offset_bits(codes.offsets[index])
        for bit in range(6):
            levels[f"offset_raise_{channel}_{bit}"] = raise_bits[bit]
            levels[f"offset_lower_{channel}_{bit}"] = lower_bits[bit]
            levels[f"gain_{channel}_{bit}"] = gain_bits(codes.gains[index])[bit]
    return levels


def mim_side_um(percent):
    area = percent / 100 * TOP_PLATE_CAP / MIM_CAP_PER_UM2
    return math.sqrt(area) - MIM_EDGE_UM


# brackets and transitions
@dataclass(frozen=True)
class Bracket:
    centre: float
    half_span: float
    widths: tuple

    def widened(self, factor, phases=PHASES):
        widths = tuple(factor * width if phase in phases else width
                       for phase, width in zip(PHASES, self.widths))
        return Bracket(self.centre, self.half_span, widths)


@dataclass(frozen=True)
class Transitions:
    centre: float
    upper: float

    @property
    def span(self):
        # the MSB moves the transition by half the full scale, from the centre up
        return 2 * (self.upper - self.centre)

    @property
    def offset_mv(self):
        # codes rise when the first comparison flips at a lower input
        return -1e3 * self.centre

    @property
    def gain(self):
        return FULL_SCALE / 2 / self.span


def transition(levels, decisions):
    # highest input that decided low and lowest that decided high
    if len(levels) != len(decisions) or not levels:
        raise BenchError(f"{len(levels)} input levels do not pair with {len(decisions)} decisions")
    low = [level for level, decision in zip(levels, decisions) if not decision]
    high = [level for level, decision in zip(levels, decisions) if decision]
    if not low or not high:
        side = "above" if not high else "below"
        raise BracketError(f"every decision was {int(bool(high))}, so the transition lies {side} "
                           f"{1e3 * min(levels):+.4f} to {1e3 * max(levels):+.4f} mV")
    below, above = max(low), min(high)
    if below > above + 2 * RESOLUTION:
        raise BenchError(f"decisions are not monotonic: low at {1e3 * below:+.4f} mV, "
                         f"high at {1e3 * above:+.4f} mV")
    return 0.5 * (below + above)


def flip_point(levels, decisions, tops, found):
    # the top-plate voltage at the transition, between the two levels that bracket it
    low = max((level, top) for level, decision, top in zip(levels, decisions, tops) if not decision)
    high = min((level, top) for level, decision, top in zip(levels, decisions, tops) if decision)
    if high[0] - low[0] <= 0:
        return 0.5 * (low[1] + high[1])
    return low[1] + (high[1] - low[1]) * (found - low[0]) / (high[0] - low[0])


def probed_transition(levels, decisions, tops, flip):
    # the level at which the top-plate voltage equals the flip point, by the line through the probes
    (level_1, level_2), (top_1, top_2) = levels, tops
    if abs(top_2 - top_1) < 1e-9 or abs(level_2 - level_1) < 1e-9:
        raise BenchError(f"the probes at {1e3 * level_1:+.4f} and {1e3 * level_2:+.4f} mV gave top-plate "
                         f"voltages {1e3 * top_1:+.4f} and {1e3 * top_2:+.4f} mV that set no slope")
    found = level_1 + (flip - top_1) * (level_2 - level_1) / (top_2 - top_1)
    if abs(found - 0.5 * (level_1 + level_2)) > MAX_EXTRAPOLATION:
        raise BenchError(f"the transition at {1e3 * found:+.4f} mV lies more than {1e3 * MAX_EXTRAPOLATION:g} mV "
                         f"from the probes at {1e3 * level_1:+.4f} and {1e3 * level_2:+.4f} mV")
    for level, decision in zip(levels, decisions):
        if abs(level - found) > PROBE_AGREEMENT and decision != (level > found):
            raise ProbeError(f"the probe at {1e3 * level:+.4f} mV decided {int(decision)} on the other side of "
                             f"the transition at {1e3 * found:+.4f} mV that its top-plate voltage gives")
    return found


def read_decision(value, vdd):
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise BenchError(f"decision at {value:.3f} V is neither low nor high with vdd at {vdd} V")


def pair_figures(transitions_a, transitions_b):
    offset = transitions_a.offset_mv - transitions_b.offset_mv
    gain = 100 * (transitions_a.gain / transitions_b.gain - 1)
    return offset, gain


def first_brackets(pre_offset_mv, pre_gain_pct, centre_width=FIRST_CENTRE_WIDTH):
    widths = (centre_width + PRE_OFFSET_UNCERTAINTY * 1e-3 * abs(pre_offset_mv), FIRST_SPAN_WIDTH)
    scale_a = (100 + BASE_MIM_PCT) / (100 + BASE_MIM_PCT + pre_gain_pct)
    return {
        "a": Bracket(-1e-3 * pre_offset_mv, EXPECTED_HALF_SPAN * scale_a, widths),
        "b": Bracket(0.0, EXPECTED_HALF_SPAN, (centre_width, FIRST_SPAN_WIDTH)),
    }


def next_bracket(measured, old_codes, new_codes, channel, drift=0.0):
    index = CHANNELS.index(channel)
    offset_change = new_codes.offsets[index] - old_codes.offsets[index]
    ratio = (1 + (old_codes.gains[index] - GAIN_NOMINAL) * GAIN_STEP) / (
        1 + (new_codes.gains[index] - GAIN_NOMINAL) * GAIN_STEP)
    shift = 1e-3 * offset_change * OFFSET_STEP_MV
    half_span = measured.span / 2 * ratio
    centre_width = STEP_UNCERTAINTY * abs(shift) + MIN_CENTRE_WIDTH + drift
    span_width = STEP_UNCERTAINTY * abs(1 - ratio) * half_span + MIN_SPAN_WIDTH + drift
    return Bracket(measured.centre - shift, half_span, (centre_width, span_width))


# deck
def reduced_channel():
    # bits 7 to 0 stay at vcm throughout, so their bottom plates share the 256-unit switch size
    renamed = {".subckt sampling_dac ": ".subckt trim_sampling_dac ", ".subckt channel ": ".subckt trim_channel ",
               ".ends channel": ".ends trim_channel"}
    lines, removed = [], 0
    for line in (ROOT / "cells" / "channel.spice").read_text().splitlines():
        if re.match(r"xswitch_[pn][0-7] ", line):
            removed += 1
            continue
        for old, new in renamed.items():
            if line.startswith(old):
                line = line.replace(old, new)
        if line.startswith("xarray "):
            line = re.sub(r"\bbottom_([pn])[0-7]\b", r"bottom_\1_idle", line)
        elif line.startswith("xsampling_dac "):
            line = re.sub(r" sampling_dac$", " trim_sampling_dac", line)
        elif line.startswith(".ends sampling_dac"):
            lines += ["xswitch_p_idle raise_7 lower_7 bottom_p_idle vrefp vrefn vcm vdd vss dac_switch_256",
                      "xswitch_n_idle lower_7 raise_7 bottom_n_idle vrefp vrefn vcm vdd vss dac_switch_256"]
            line = ".ends trim_sampling_dac"
        lines.append(line)
    if removed != 16 or sum(line.count("_idle ") for line in lines if line.startswith("xarray ")) != 16 \
            or not any(line.endswith(" trim_sampling_dac") for line in lines):
        raise BenchError("cells/channel.spice no longer has the DAC switches and array ports this bench reduces")
    return lines


def drive(name, source, output):
    # static or slow controls of the switches, whose own inverters set their edges
    return f"r{name} {source} {output} {CONTROL_RESISTANCE}"


def buffer(name, source, output):
    # track_start keeps a kit buffer, whose delay sets when tracking starts
    return f"x{name} {source} 0 0 bench bench {output} {BUFFER_CELL}"


def kit_buffer(library):
    # the buffer's own subcircuit, which saves ngspice about 4 CPU seconds of reading the library
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise BenchError(f"the kit's cell library can't be read: {error}") from None
    match = re.search(rf"^\.subckt {BUFFER_CELL} .*?^\.ends\b.*?$", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{library} holds no subcircuit {BUFFER_CELL}")
    return match.group(0).splitlines()


def channel_lines(channel):
    bits = [f"idle_{channel}"] * 9 + [f"lower_{channel}_8"] + [f"idle_{channel}"] * 8
    bits += [f"offset_raise_{channel}_{bit}" for bit in range(5, -1, -1)]
    bits += [f"offset_lower_{channel}_{bit}" for bit in range(5, -1, -1)]
    bits += [f"gain_trim_{channel}_{bit}" for bit in range(5, -1, -1)]
    lines = [
        "",
        f"* channel {channel}",
        buffer(f"start_{channel}", "start_source", f"track_start_{channel}"),
        drive(f"arm_{channel}", "bench", f"arm_{channel}"),
        drive(f"compare_{channel}", "compare_source", f"compare_enable_{channel}"),
        f"xsample_{channel} clk arm_{channel} track_start_{channel} track_{channel} track_b_{channel} "
        "vdd 0 sample_driver",
        f"xstrobe_{channel} clk compare_enable_{channel} strobe_{channel} vdd 0 strobe_driver",
        drive(f"lower_{channel}_8", "preset_lower_source", f"lower_{channel}_8"),
        drive(f"idle_{channel}", "0", f"idle_{channel}")]
    for bit in range(5, -1, -1):
        for name in ("offset_raise", "offset_lower"):
            lines += [f"v{name}_{channel}_{bit} {name}_{channel}_{bit}_code 0 0",
                      f"b{name}_{channel}_{bit} {name}_{channel}_{bit}_source 0 "
                      f"v=v(compare_source)*v({name}_{channel}_{bit}_code)",
                      drive(f"{name}_{channel}_{bit}", f"{name}_{channel}_{bit}_source", f"{name}_{channel}_{bit}")]
        lines += [f"vgain_{channel}_{bit} gain_{channel}_{bit}_code 0 0",
                  f"bgain_{channel}_{bit} gain_{channel}_{bit}_source 0 "
                  f"v=v(bench)*v(codes_on)*v(gain_{channel}_{bit}_code)",
                  drive(f"gain_{channel}_{bit}", f"gain_{channel}_{bit}_source", f"gain_trim_{channel}_{bit}")]
    lines += [f"xchannel_{channel} vinp_{channel} vinn_{channel} vrefp vrefn vcm track_{channel} "
              f"track_b_{channel} strobe_{channel} {' '.join(bits)} decision_{channel} vdd 0 trim_channel",
              f"cdecision_load_{channel} decision_{channel} 0 2f"]

    # the input steps down after a high decision and up after a low one
    lines.append(f"bdirection_{channel} direction_{channel} 0 v=-tanh(40*(v(decision_{channel})/v(bench)-0.5))")
    for phase in PHASES:
        lines += [f"vbracket_{phase}_{channel} bracket_{phase}_{channel} 0 0",
                  f"vprobe_{phase}_{channel} probe_{phase}_{channel} 0 pwl(0 0 1 0)",
                  f"vweight_{phase}_{channel} weight_{phase}_{channel} 0 pwl(0 0 1 0)",
                  f"bstep_{phase}_{channel} 0 state_{phase}_{channel} "
                  f"i=v(weight_{phase}_{channel})*v(direction_{channel})",
                  f"cstate_{phase}_{channel} state_{phase}_{channel} 0 {STATE_CAP}",
                  f"rstate_{phase}_{channel} state_{phase}_{channel} 0 1e12"]
    level = (f"v(bracket_centre_{channel})+v(state_centre_{channel})+v(probe_centre_{channel})"
             f"+v(select_upper)*(v(bracket_upper_{channel})+v(state_upper_{channel})+v(probe_upper_{channel}))")
    lines += [f"blevel_{channel} level_{channel} 0 v={level}",
              f"binput_p_{channel} input_p_{channel} 0 v={VCM}+0.5*v(level_{channel})",
              f"binput_n_{channel} input_n_{channel} 0 v={VCM}-0.5*v(level_{channel})",
              f"rinput_p_{channel} input_p_{channel} vinp_{channel} 25",
              f"rinput_n_{channel} input_n_{channel} vinn_{channel} 25"]
    return lines


def deck_text(pre_gain_pct, paths):
    header, netlist, library = paths
    lines = [f"Waitwin trim bench, pre-trim gain {pre_gain_pct:+g} %",
             f".include {header}",
             f".include {netlist}",
             *kit_buffer(library),
             *reduced_channel(),
             "",
             "* supply and references"]
    for source, node, value, resistance, inductance in (("vsupply", "vdd", TRIM_VDD, 0.5, "1n"),
                                                          ("vvrefp", "vrefp", VCM + VREF / 2, 1, "0.5n"),
                                                          ("vvrefn", "vrefn", VCM - VREF / 2, 1, "0.5n"),
                                                          ("vvcm", "vcm", VCM, 1, "0.5n")):
        lines += [f"{source} {node}_source 0 {value}", f"r{node} {node}_source {node}_wire {resistance}",
                  f"l{node} {node}_wire {node} {inductance}"]
    lines += ["",
             "* decoupling of reference_decap as kit MIM: 0.4 nF between the references, 0.1 nF on vcm, 0.2 nF on vdd",
             "xdecap_vref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=220 mult=220",
             "xdecap_vcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 mult=55",
             "xdecap_vdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110 mult=110",
             "",
             "* clock, 120 MHz through 50 ohm with 80 ps edges, straight to the drivers",
             f"vclock clock_source 0 pulse(0 {TRIM_VDD} 2n 80p 80p {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "rclock clock_source clk 50",
             "",
             "* bench logic, on a supply that follows vdd",
             f"vbench bench 0 {TRIM_VDD}",
             "vselect_upper select_upper 0 pwl(0 0 1 0)",
             "* gain codes come up just after power-up",
             "vcodes codes_on 0 pwl(0 0 0.5n 0 0.6n 1)"]
    for name, source in (("start", "start"), ("compare", "compare"), ("upper", "preset_lower")):
        lines += [f"v{name} {name}_wave 0 pwl(0 0 1 0)", f"b{source} {source}_source 0 v=v(bench)*v({name}_wave)"]
    for channel in CHANNELS:
        lines += channel_lines(channel)

    lines += ["", "* gain mismatch as added MIM, bottom plates at vcm"]
    lines += added_mim(pre_gain_pct, lambda channel, plate: f"xchannel_{channel}.{plate}")
    return lines + [".end"]


def added_mim(pre_gain_pct, plate_node):
    """Kit MIM from each top plate, named plate_node(channel, plate), to vcm."""
    # a negative capacitance can't be added, so both channels carry a base of added MIM on
    # each top plate and channel A a further pre_gain_pct (A 0 to 4 %, B 2 %)
    lines = []
    for channel, percent in (("b", BASE_MIM_PCT), ("a", BASE_MIM_PCT + pre_gain_pct)):
        if percent > 0 and mim_side_um(percent) > 0:
            side = mim_side_um(percent)
            for plate in ("top_p", "top_n"):
                lines.append(f"xadded_{channel}_{plate} {plate_node(channel, plate)} vcm "
                             f"sky130_fd_pr__cap_mim_m3_1 w={side:.4f} l={side:.4f} mult=1")
    return lines


def pass_commands(schedule, codes, brackets, temp, vdd):
    commands = [f"option temp={temp}", f"alter vsupply dc={vdd}", f"alter vbench dc={vdd}",
                f"alter @vclock[pulse] = [ 0 {vdd} 2n 80p 80p {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]"]
    for name, level in code_levels(codes).items():
        commands.append(f"alter v{name} dc={level}")
    for channel in CHANNELS:
        bracket = brackets[channel]
        for phase, value in zip(PHASES, (bracket.centre, bracket.half_span)):
            commands.append(f"alter vbracket_{phase}_{channel} dc={value:.9e}")
    return commands + [f"tran 0.5n {schedule.stop:.6e} uic"]


# sessions
@dataclass
class Bench:
    directory: Path
    paths: tuple
    pre_offset_mv: float
    pre_gain_pct: float
    session: Session = None
    passes: int = 0

    def start(self, log):
        self.session = Session(log)
        self.session.command("set num_threads=1")
        self.session.circuit(deck_text(self.pre_gain_pct, self.paths))
        self.session.command("option noinit")
        before = self.session.value(SHIFTED_DEVICE)
        self.session.command(f"alter {SHIFTED_DEVICE} = {before - 1e-3 * self.pre_offset_mv:.9e}")
        after = self.session.value(SHIFTED_DEVICE)
        # ngspice prints six digits
        if abs(after - before + 1e-3 * self.pre_offset_mv) > 1e-6 * max(1.0, abs(after)):
            raise BenchError(f"delvto of channel A's input device reads {after} after the shift, {before} before")
        self.session.command("save time v(vdd) " + " ".join(
            f"v(level_{channel}) v(decision_{channel}) v(xchannel_{channel}.top_p) v(xchannel_{channel}.top_n)"
            for channel in CHANNELS))

    def simulate(self, tag, codes, brackets, temp, vdd, modes, flips):
        steps = tuple(max(steps_for(brackets[channel].widths[index]) for channel in CHANNELS)
                      if mode == SEARCH else PROBE_SLOTS for index, mode in enumerate(modes))
        schedule = Schedule(steps, modes)
        for name, points in waves(schedule, brackets).items():
            self.session.alter_vector(f"@v{name}[pwl]", [value for point in points for value in point])
        start = len(self.session.output)
        for command in pass_commands(schedule, codes, brackets, temp, vdd):
            self.session.command(command)
        self.passes += 1
        temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)",
                                                             "\n".join(self.session.output[start:]))]
        if temperatures != [temp]:
            raise BenchError(f"{tag} ran at {temperatures} C, not {temp} C")
        time = self.session.vector("time")
        if time[-1] < schedule.stop * (1 - 1e-6):
            raise BenchError(f"{tag} stopped at {time[-1]:.4e} s, short of {schedule.stop:.4e} s")
        supply = np.mean(np.interp(np.linspace(0.5 * schedule.stop, schedule.stop, 200), time,
                                   self.session.vector("v(vdd)")))
        if abs(supply - vdd) > 0.02:
            raise BenchError(f"vdd averaged {supply:.4f} V in {tag}, not {vdd} V")
        traces = {channel: (self.session.vector(f"v(level_{channel})"), self.session.vector(f"v(decision_{channel})"),
                            self.session.vector(f"v(xchannel_{channel}.top_p)")
                            - self.session.vector(f"v(xchannel_{channel}.top_n)"))
                  for channel in CHANNELS}
        return read_pass(tag, schedule, time, traces, vdd, flips)

    def measure(self, tag, codes, brackets, modes, temp=TRIM_TEMP, vdd=TRIM_VDD, flips=None):
        # returns the transitions of both channels and each channel's flip point from a search
        for attempt in range(RETRIES + 1):
            try:
                return self.simulate(tag if attempt == 0 else f"{tag}_wide{attempt}", codes, brackets, temp, vdd,
                                     modes, flips)
            except ProbeError as error:
                if attempt == RETRIES:
                    raise
                print(f"trim bench: {error}; searching for those transitions", file=sys.stderr)
                searched = {phase for _, phase in error.missed}
                modes = tuple(SEARCH if phase in searched else mode for phase, mode in zip(PHASES, modes))
            except BracketError as error:
                if attempt == RETRIES:
                    raise
                print(f"trim bench: {error}; widening those brackets", file=sys.stderr)
                brackets = {channel: bracket.widened(RETRY_WIDENING, [phase for missed_channel, phase in error.missed
                                                                      if missed_channel == channel])
                            for channel, bracket in brackets.items()}


def read_pass(tag, schedule, time, traces, vdd, flips=None):
    pair, missed, probe_missed, found_flips = {}, [], [], {}
    for channel in CHANNELS:
        level, decision, top = traces[channel]
        found = {}
        for phase, mode in zip(PHASES, schedule.modes):
            slots = schedule.phase_slots[phase]
            levels = list(np.interp([schedule.level_time(slot) for slot in slots], time, level))
            decisions = [read_decision(value, vdd)
                         for value in np.interp([schedule.decision_time(slot) for slot in slots], time, decision)]
            tops = list(np.interp([schedule.strobe_time(slot) for slot in slots], time, top))
            try:
                if mode == SEARCH:
                    found[phase] = transition(levels, decisions)
                    flip = flip_point(levels, decisions, tops, found[phase])
                    if phase == "centre":
                        found_flips[channel] = flip
                else:
                    flip = found_flips.get(channel, (flips or {}).get(channel))
                    if flip is None and any(missed_channel == channel for missed_channel, _, _ in missed):
                        # the search that gives it missed its bracket, and the pass runs again
                        continue
                    if flip is None:
                        raise BenchError("no search at this temperature and supply gave a flip point")
                    found[phase] = probed_transition(levels, decisions, tops, flip)
            except ProbeError as error:
                probe_missed.append((channel, phase, str(error)))
            except BracketError as error:
                missed.append((channel, phase, str(error)))
            except BenchError as error:
                raise BenchError(f"{tag}, channel {channel.upper()}, {phase} transition: {error}") from None
        if len(found) == len(PHASES):
            pair[channel] = Transitions(found["centre"], found["upper"])
    for kind, errors in ((BracketError, missed), (ProbeError, probe_missed)):
        if errors:
            text = "; ".join(f"channel {channel.upper()}, {phase} transition: {error}" for channel, phase, error in errors)
            raise kind(f"{tag}, {text}", [(channel, phase) for channel, phase, _ in errors])
    return pair, found_flips


def trim_pass(codes, pair):
    return TrimPass(codes, (pair["a"].offset_mv, pair["b"].offset_mv), (pair["a"].gain, pair["b"].gain), ())


def run():
    paths = (command.path("SIGNOFF_HEADER"), command.path("SIGNOFF_NETLIST"), command.standard_cells())
    directory = command.path("SIGNOFF_DIR", folder=True)
    bench = Bench(directory, paths, command.number("SIGNOFF_PRE_OFFSET_MV"), command.number("SIGNOFF_PRE_GAIN_PCT"))
    temp = command.number("SIGNOFF_TEMP")
    vdd = command.number("SIGNOFF_VDD")
    # a mismatch sample adds the comparator's own offset to the applied one
    centre_width = MISMATCH_CENTRE_WIDTH if os.environ.get("SIGNOFF_SEED") else FIRST_CENTRE_WIDTH

    # ngspice writes its model checks to the working folder
    os.chdir(directory)
    with open(directory / "trim.log", "w") as log:
        bench.start(log)

        # first pass at the nominal codes
        start_codes = TrimCodes()
        first, flips = bench.measure("first", start_codes, first_brackets(bench.pre_offset_mv, bench.pre_gain_pct,
                                                                          centre_width), (SEARCH, PROBE))
        first_result = trim_pass(start_codes, first)
        pre_offset, pre_gain = pair_figures(first["a"], first["b"])
        codes = first_pass_codes(first_result)

        # second pass
        brackets = {channel: next_bracket(first[channel], start_codes, codes, channel) for channel in CHANNELS}
        second, _ = bench.measure("second", codes, brackets, (PROBE, PROBE), flips=flips)
        second_offset, second_gain = pair_figures(second["a"], second["b"])
        final_codes = second_pass_codes(first_result, trim_pass(codes, second))

        # residual at the run's temperature and supply
        brackets = {channel: next_bracket(second[channel], codes, final_codes, channel, DRIFT_WIDTH)
                    for channel in CHANNELS}
        residual, _ = bench.measure("residual", final_codes, brackets, (SEARCH, PROBE), temp, vdd)
        offset_residual, gain_residual = pair_figures(residual["a"], residual["b"])

    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures = {"pre_offset_measured_mv": pre_offset, "pre_gain_measured_pct": pre_gain}
    for label, trimmed in (("first_", codes), ("", final_codes)):
        for name in ("offset_a", "gain_a", "offset_b", "gain_b"):
            figures[f"{label}{name.replace('_', '_trim_')}"] = getattr(trimmed, name)
    figures.update(first_offset_residual_mv=second_offset, first_gain_residual_pct=second_gain,
                   offset_a_mv=residual["a"].offset_mv, offset_b_mv=residual["b"].offset_mv,
                   span_a_mv=1e3 * residual["a"].span, span_b_mv=1e3 * residual["b"].span, passes=bench.passes,
                   cpu_s=usage.ru_utime + usage.ru_stime, offset_residual_mv=offset_residual,
                   gain_residual_pct=gain_residual)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        run()
    except (TrimError, SimulationError, command.CommandError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
