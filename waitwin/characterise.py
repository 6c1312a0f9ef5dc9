"""Runs the model's block decks at one temperature and supply and returns a channel's figures."""

import re
import sys
from time import process_time
from pathlib import Path

import numpy as np

from waitwin import blocks
from waitwin.model import BOLTZMANN, GAIN_STEP_CODES, KELVIN, Channel
from waitwin.trim import GAIN_NOMINAL
from waitwin.ngspice import Session

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

SAMPLING_AMPLITUDE = 0.71301
SAMPLING_FREQUENCY = 9.9e6
FIT_START = 30e-9
STROBE_RISE = 2.1e-9
INTEGRATION_FALL = 0.45

# dac deck instants (ns): before and after each step, 4.9 ns after its edge
BIT_TIMES = {bit: (23.9 + 7 * (8 - bit), 28.9 + 7 * (8 - bit)) for bit in range(9)}
SLOTS_START = 105e-9
SLOT_CODES = (0, 1, 2, 4, 8, 16, 3, 6, 12, 24, 48, 63)
BIT8_TIMES = {32: BIT_TIMES[8],
              **{code: (109.9 + 11 * slot, 114.9 + 11 * slot) for slot, code in enumerate(SLOT_CODES)}}
# code 63 is built from the bits and checked against its own step to within a code at ff, where a
# code is smallest (0.056 %)
CHECK_CODE = 63
BUILT_LIMIT = 5.6e-4
OFFSET_TIMES = (89.9, 94.9)
CHARGE_TIMES = (96.9, 104.0)
CHARGE = 2e-6 * 5e-9
OFFSET_CODE = 63


class CharacteriseError(Exception):
    pass


def deck_lines(deck, header, netlist, kit_cells, temp, vdd, params=None):
    """The deck with the run's models and cells, at its own temperature and supply and with params set."""
    lines = deck.read_text().splitlines()
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param\b.*\b{name}\s*=\s*)([^\s{{}}]+)")
        found = [index for index, line in enumerate(lines) if pattern.search(line)]
        if len(found) != 1:
            raise CharacteriseError(f"{deck.name} sets {name} on {len(found)} .param lines, not one")
        lines[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{value:g}", lines[found[0]])
    body = [lines[0], f"* models and cells of the run, at {temp:g} C and {vdd:g} V"]
    for line in Path(header).read_text().splitlines():
        if re.match(r"^\.temp\b|^\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        body.append(line)
    body += [f".temp {temp:g}", f".param vdd={vdd:g}", f".include {netlist}", f".include {kit_cells}"]
    return body + inlined(deck, lines[1:])


def inlined(deck, lines):
    # the project's own includes are written out, as sign-off does, so that $ROOT reaches them too
    body = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match and not Path(match.group(1)).is_absolute():
            included = (deck.parent / match.group(1)).resolve()
            if not included.is_file():
                raise CharacteriseError(f"{deck.name} includes {match.group(1)}, which is missing")
            body += [f"* {match.group(1)}"] + inlined(included, included.read_text().splitlines())
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    return body


def run_deck(session, name, lines, temp, before_run=()):
    session.circuit(lines)
    return run_again(session, name, temp, before_run)


def run_again(session, name, temp, before_run=()):
    """Runs the loaded circuit's analyses after the commands in before_run, and returns their output."""
    start = len(session.output)
    began = process_time()
    for text in before_run:
        session.command(text)
    session.command("run")
    print(f"{name} at {temp:g} C: {process_time() - began:.1f} s", file=sys.stderr)
    output = session.output[start:]
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", "\n".join(output))]
    if not temperatures or any(abs(value - temp) > 1e-6 for value in temperatures):
        raise CharacteriseError(f"{name} ran at {temperatures} C, not {temp} C")
    return output


def measured(output, name):
    # a deck's .meas prints its result once, as "name = value"
    values = [match.group(1) for line in output
              for match in [re.match(rf"^(?:stdout\s+)?{name}\s*=\s*(\S+)", line.strip())] if match]
    if len(values) != 1:
        raise CharacteriseError(f"the deck printed {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise CharacteriseError(f"{name} = {values[0]} is not a number") from None


def sampling(session, paths, temp, vdd):
    run_deck(session, "model_sampling", deck_lines(BENCHES / "model_sampling.sp", *paths, temp, vdd), temp)
    time = session.vector("time")
    plate = session.vector("v(top_p)") - session.vector("v(top_n)")
    if blocks.value_at(time, session.vector("v(track)"), FIT_START) < 0.8 * vdd:
        raise CharacteriseError(f"the switch is not tracking at {FIT_START * 1e9:g} ns")
    fit = blocks.harmonics(time, plate, SAMPLING_FREQUENCY, FIT_START, periods=1)
    session.command("destroy all")
    session.command("remcirc")
    return blocks.tracking(fit, SAMPLING_AMPLITUDE, SAMPLING_FREQUENCY)


def instants(session, paths, temp, vdd):
    """Each channel's sampling delay on the skew deck's ramps at gain codes 0 and 63 (s)."""
    # A at code 0 and B at 63 in one run. Without mismatch the two channels differ by about 0.2 ps
    # at equal codes (skew_trimmed at 31 and 32), so both take these two delays.
    lines = deck_lines(BENCHES / "skew.sp", *paths, temp, vdd, {"gain_code_a": 0, "gain_code_b": 63})
    # the deck's measures read nodes that its .save leaves out when it runs in a session
    output = run_deck(session, "skew at codes 0 and 63", lines, temp, ["save all"])
    delays = (1e-12 * measured(output, "delay_a_ps"), 1e-12 * measured(output, "delay_b_ps"))
    session.command("destroy all")
    session.command("remcirc")
    return {"a": delays, "b": delays}


def dac(session, paths, temp, vdd, gain_slots=True):
    params = {} if gain_slots else {"stop": SLOTS_START}
    run_deck(session, "model_dac", deck_lines(BENCHES / "model_dac.sp", *paths, temp, vdd, params), temp)
    time = session.vector("time")
    top_p = session.vector("v(xchannel.top_p)")
    plate = top_p - session.vector("v(xchannel.top_n)")
    steps = [blocks.step(time, plate, 1e-9 * BIT_TIMES[bit][0], 1e-9 * BIT_TIMES[bit][1]) for bit in range(9)]
    bit8 = {code: blocks.step(time, plate, 1e-9 * before, 1e-9 * after) for code, (before, after) in BIT8_TIMES.items()
            if gain_slots or code == GAIN_NOMINAL}
    offset_step = blocks.step(time, plate, *(1e-9 * value for value in OFFSET_TIMES)) / OFFSET_CODE
    charge_step = blocks.step(time, top_p, *(1e-9 * value for value in CHARGE_TIMES))
    if not charge_step > 0:
        raise CharacteriseError(f"10 fC moved the positive plate by {charge_step * 1e3:.4f} mV")
    session.command("destroy all")
    session.command("remcirc")
    return steps, bit8, offset_step, CHARGE / charge_step


def comparator(session, paths, temp, vdd):
    """Input noise terms of the comparator (V rms) and its integration time (s).

    The integration term is .noise over the integration's bandwidth. ngspice's devices make no
    noise in a transient, so the first stage's and the latch's reset kT/C are estimates: each
    node's kT/C, both sides, referred to the input through the first stage's gain at the end of
    integration, when the latch takes over.
    """
    run_deck(session, "model_comparator", deck_lines(BENCHES / "model_comparator.sp", *paths, temp, vdd), temp)
    time = session.vector("time")
    first_p, first_n = session.vector("v(xcomparator.first_p)"), session.vector("v(xcomparator.first_n)")
    start = blocks.crossing(time, session.vector("v(strobe)"), vdd / 2, after=STROBE_RISE - 0.2e-9, falling=False)
    # integration ends when the first stage has fallen by about an nmos threshold and the latch takes over
    end = blocks.crossing(time, 0.5 * (first_p + first_n), vdd - INTEGRATION_FALL, after=start)
    # the higher input discharges its own side faster
    first_gain = (blocks.value_at(time, first_n - first_p, end)
                  / blocks.value_at(time, session.vector("v(inp)") - session.vector("v(inn)"), end))
    if not first_gain > 1:
        raise CharacteriseError(f"the first stage's gain at the end of integration is {first_gain:.3f}, not above 1")
    session.command("destroy all")
    session.command("remcirc")

    run_deck(session, "model_comparator_noise", deck_lines(BENCHES / "model_comparator_noise.sp", *paths, temp, vdd),
             temp)
    integration_noise = blocks.integrated_noise(session.vector("noise1.frequency"),
                                                session.vector("noise1.inoise_spectrum"), 1 / (2 * (end - start)))
    session.command("destroy all")
    session.command("remcirc")

    run_deck(session, "model_comparator_reset", deck_lines(BENCHES / "model_comparator_reset.sp", *paths, temp, vdd),
             temp)
    capacitances = {node: ac_capacitance(session, f"x{node}.{node}_p") for node in ("first", "latch")}
    session.command("destroy all")
    session.command("remcirc")
    reset = {node: reset_noise(capacitance, temp, first_gain) for node, capacitance in capacitances.items()}
    terms = {"integration": integration_noise, "first_reset": reset["first"], "latch_reset": reset["latch"]}
    return terms, end - start, first_gain, capacitances


def ac_capacitance(session, node):
    """Capacitance of a node that an ac run drives with 1 A, from its voltage (F)."""
    # the library hands over real vectors only
    session.command("let probe_frequency = real(frequency)")
    session.command(f"let probe_real = real(v({node}))")
    session.command(f"let probe_imaginary = imag(v({node}))")
    return blocks.node_capacitance(session.vector("probe_frequency"), session.vector("probe_real"),
                                   session.vector("probe_imaginary"))


def built_error(channel, bit8):
    """Share by which C(63) / C(32) built from the gain bits misses the one from bit 8's step at 63."""
    measured = abs(bit8[GAIN_NOMINAL] / bit8[CHECK_CODE])
    error = channel.capacitance_ratio(CHECK_CODE) / measured - 1
    if not abs(error) <= BUILT_LIMIT:
        raise CharacteriseError(f"gain code {CHECK_CODE} built from its bits gives C(g) / C(32) = "
                                f"{channel.capacitance_ratio(CHECK_CODE):.6f}, its own step {measured:.6f}")
    return error


def reset_noise(capacitance, temp, gain):
    """A node's kT/C on both sides of the comparator, referred to its input through gain (V rms)."""
    return float(np.sqrt(2 * BOLTZMANN * (temp + KELVIN) / capacitance) / gain)


def start(log):
    session = Session(log)
    session.command("set num_threads=1")
    return session


def channel_figures(session, paths, temp, vdd, tracking_from=None):
    """Block figures of both channels and their comparators at temp and vdd.

    With tracking_from, those channels' plate gain, tracking time constant, delays, third harmonic
    and gain-code shares stand in, and the sampling and skew decks and the gain codes' slots of the
    dac deck are not run.
    """
    if tracking_from is None:
        gain, tau, third = sampling(session, paths, temp, vdd)
        delays = instants(session, paths, temp, vdd)
    else:
        gain, tau, third = tracking_from[0].plate_gain, tracking_from[0].tau, tracking_from[0].third
        delays = {"a": tracking_from[0].delay, "b": tracking_from[1].delay}
    steps, bit8, offset_step, plate_cap = dac(session, paths, temp, vdd, tracking_from is None)
    if tracking_from is None:
        bit8_steps = tuple(abs(bit8[code]) for code in GAIN_STEP_CODES)
    else:
        # The gain codes' shares of C(32) move by 0.04 % at most between 27 C, 1.8 V and the corners
        # at 0 and 85 C, less than half a code, so they are taken over with this condition's step.
        given = tracking_from[0].bit8_steps
        scale = abs(bit8[GAIN_NOMINAL]) / given[GAIN_STEP_CODES.index(GAIN_NOMINAL)]
        bit8_steps = tuple(scale * value for value in given)
    noise, integration, first_gain, capacitances = comparator(session, paths, temp, vdd)
    total = float(np.sqrt(sum(value ** 2 for value in noise.values())))
    channels = tuple(Channel(plate_gain=gain, tau=tau, delay=delays[name], third=third,
                             steps=tuple(abs(value) for value in steps), bit8_steps=bit8_steps,
                             offset_step=offset_step, plate_cap=plate_cap, comparator_noise=total, temp=temp)
                     for name in ("a", "b"))
    extra = {"integration_ps": integration * 1e12, "first_gain": first_gain,
             **{f"{node}_node_ff": 1e15 * value for node, value in capacitances.items()},
             **{f"comparator_{name}_noise_uv": 1e6 * value for name, value in noise.items()}}
    if tracking_from is None:
        extra[f"gain_{CHECK_CODE}_built_error_pct"] = 100 * built_error(channels[0], bit8)
    return channels, extra
