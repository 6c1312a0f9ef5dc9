import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import fft, optimize

FULL_SCALE_MV = 1600.0
LSB_MV = FULL_SCALE_MV / 1024
CODE_MAX = 1023
BITS = 10
IDEAL_MEAN = 511.5
RECORD_LENGTH = 4096

OFFSET_LIMIT = 63
GAIN_MAX = 63
GAIN_NOMINAL = 32
OFFSET_STEP_MV = 0.45
# a gain code's mean step on the drawn array with its switches at tt, 27 C, 1.8 V (gain_sweep bench)
GAIN_STEP = 0.00066
OFFSET_CODES = np.arange(-OFFSET_LIMIT, OFFSET_LIMIT + 1)
GAIN_CODES = np.arange(GAIN_MAX + 1)

# the fundamental must hold this share of the ac power
COHERENCE_MIN = 0.999

# a second pass estimates a step only from a code change this large, so that
# measurement noise stays a few percent of the step
MIN_STEP_SPAN = 4

# steps outside these windows mean a polarity or bit-order slip, not a process spread
OFFSET_STEP_WINDOW_MV = (0.31, 0.60)
GAIN_STEP_WINDOW = (0.0004, 0.0011)

CHANNEL_NAMES = ("A", "B")


class TrimError(Exception):
    pass


class RecordError(TrimError):
    pass


class TrimRangeError(TrimError):
    pass


def offset_to_pins(offset_code):
    offset_code = int(offset_code)
    if abs(offset_code) > OFFSET_LIMIT:
        raise TrimError(f"offset trim code {offset_code} is outside -63 to +63")
    sign = 64 if offset_code < 0 else 0
    return sign | abs(offset_code)


def offset_bits(offset_code):
    # raise and lower control bits, bit 0 first
    pins = offset_to_pins(offset_code)
    raise_bits = 0 if pins & 64 else pins & 63
    lower_bits = pins & 63 if pins & 64 else 0
    return [(raise_bits >> bit) & 1 for bit in range(6)], [(lower_bits >> bit) & 1 for bit in range(6)]


def gain_bits(gain_code):
    if int(gain_code) != gain_code or not 0 <= gain_code <= GAIN_MAX:
        raise TrimError(f"gain trim code {gain_code} is outside 0 to 63")
    return [(int(gain_code) >> bit) & 1 for bit in range(6)]


def pins_to_offset(pins):
    pins = int(pins)
    if not 0 <= pins <= 127:
        raise TrimError(f"offset trim pin value {pins} does not fit in 7 bits")
    magnitude = pins & 63
    return -magnitude if pins & 64 else magnitude


@dataclass(frozen=True)
class TrimCodes:
    offset_a: int = 0
    gain_a: int = GAIN_NOMINAL
    offset_b: int = 0
    gain_b: int = GAIN_NOMINAL

    def __post_init__(self):
        for name in ("offset_a", "offset_b"):
            value = getattr(self, name)
            if int(value) != value or abs(value) > OFFSET_LIMIT:
                raise TrimError(f"{name} = {value} is outside -63 to +63")
        for name in ("gain_a", "gain_b"):
            value = getattr(self, name)
            if int(value) != value or not 0 <= value <= GAIN_MAX:
                raise TrimError(f"{name} = {value} is outside 0 to 63")

    @property
    def offsets(self):
        return (self.offset_a, self.offset_b)

    @property
    def gains(self):
        return (self.gain_a, self.gain_b)

    def pins(self):
        return {
            "offset_trim_a": offset_to_pins(self.offset_a),
            "gain_trim_a": self.gain_a,
            "offset_trim_b": offset_to_pins(self.offset_b),
            "gain_trim_b": self.gain_b,
        }


@dataclass(frozen=True)
class ChannelMeasurement:
    offset_lsb: float
    amplitude_lsb: float
    cycles: int
    coherence: float


@dataclass(frozen=True)
class TrimPass:
    codes: TrimCodes
    offsets_mv: tuple
    gains: tuple
    channels: tuple


def _pair(value, what):
    try:
        values = np.broadcast_to(np.asarray(value, dtype=float), (2,))
    except (TypeError, ValueError):
        raise TrimError(f"{what} must be one number or one for each channel, got {value}") from None
    if not np.all(np.isfinite(values)):
        raise TrimError(f"{what} must be finite, got {value}")
    return float(values[0]), float(values[1])


def measure_channel(codes, cycles=None, name="A"):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < RECORD_LENGTH:
        raise RecordError(
            f"channel {name} has {codes.size} samples, fewer than the {RECORD_LENGTH} "
            "that a trim record needs")
    codes = codes[:RECORD_LENGTH]

    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise RecordError(f"channel {name} holds codes that are not integers")
        codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() > CODE_MAX:
        raise RecordError(f"channel {name} holds codes outside 0 to {CODE_MAX}")

    # record checks
    if np.all(codes == codes[0]):
        raise RecordError(f"channel {name} is stuck: every code is {codes[0]}")
    clipped = int(np.count_nonzero((codes == 0) | (codes == CODE_MAX)))
    if clipped:
        raise RecordError(
            f"channel {name} is clipped: {clipped} codes at 0 or {CODE_MAX}; "
            "lower the tester's amplitude")
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    stuck = [bit for bit in range(BITS) if np.all(bits[:, bit] == bits[0, bit])]
    if stuck:
        listed = ", ".join(f"{bit} (always {bits[0, bit]})" for bit in reversed(stuck))
        raise RecordError(f"channel {name} is stuck: bit {listed} never changes")

    # coherence
    mean = codes.mean()
    ac = codes - mean
    spectrum = np.abs(fft.rfft(ac)) ** 2
    if cycles is None:
        cycles = int(np.argmax(spectrum[1:RECORD_LENGTH // 2])) + 1
    elif int(cycles) != cycles or not 0 < cycles < RECORD_LENGTH // 2:
        raise RecordError(f"cycle count {cycles} is outside 1 to {RECORD_LENGTH // 2 - 1}")
    cycles = int(cycles)
    coherence = 2 * spectrum[cycles] / (RECORD_LENGTH * np.sum(ac ** 2))
    if cycles % 2 == 0:
        raise RecordError(
            f"channel {name} is not coherent: the sine makes {cycles} cycles, an even count, "
            f"in {RECORD_LENGTH} samples")
    if coherence < COHERENCE_MIN:
        raise RecordError(
            f"channel {name} is not coherent: the sine at {cycles} cycles holds only "
            f"{100 * coherence:.2f} % of the ac power (at least {100 * COHERENCE_MIN:.1f} % needed)")

    # offset and amplitude
    phase = 2 * np.pi * cycles * np.arange(RECORD_LENGTH) / RECORD_LENGTH
    in_phase = np.mean(ac * np.sin(phase))
    quadrature = np.mean(ac * np.cos(phase))
    amplitude = 2 * np.hypot(in_phase, quadrature)
    return ChannelMeasurement(float(mean - IDEAL_MEAN), float(amplitude), cycles, float(coherence))


def measure_pass(codes_a, codes_b, trim_codes=TrimCodes(), amplitude_mv=None, cycles=None,
                 gain_step=GAIN_STEP):
    channel_a = measure_channel(codes_a, cycles, "A")
    channel_b = measure_channel(codes_b, cycles, "B")
    if channel_a.cycles != channel_b.cycles:
        raise RecordError(
            f"channels disagree on the tester's sine: A sees {channel_a.cycles} cycles, "
            f"B sees {channel_b.cycles}")

    # without the tester's amplitude, channel B at the nominal gain code is the unit of gain
    if amplitude_mv is None:
        reference = channel_b.amplitude_lsb / (1 + (trim_codes.gain_b - GAIN_NOMINAL) * gain_step)
    else:
        if not amplitude_mv > 0:
            raise TrimError(f"tester amplitude must be positive, got {amplitude_mv} mV")
        reference = amplitude_mv / LSB_MV

    gains = tuple(channel.amplitude_lsb / reference for channel in (channel_a, channel_b))
    offsets = tuple(channel.offset_lsb * LSB_MV / gain
                    for channel, gain in zip((channel_a, channel_b), gains))
    return TrimPass(trim_codes, offsets, gains, (channel_a, channel_b))


def _match(levels_a, levels_b, best_b, step_a):
    residual = levels_a[:, None] - levels_b[None, :]
    closeness = np.abs(residual) / (0.5 * step_a * (1 + 1e-9))
    admissible = closeness <= 1
    if not admissible.any():
        return None

    # B leaves its best code only when no code of A reaches it, and then by as few codes as possible
    distance = np.abs(np.arange(levels_b.size) - best_b)[None, :]
    rank = np.where(admissible, distance + 0.5 * closeness, np.inf)
    index_a, index_b = np.unravel_index(np.argmin(rank), rank.shape)
    return int(index_a), int(index_b)


def _gain_pair(ratio, codes, slope_a, slope_b):
    """Gain codes of both channels that bring A's gain over B's within half a code of one.

    ratio is A's gain over B's at codes, and each channel's gain follows its code on a line of its
    slope. Of the pairs that reach, the one that moves neither channel further than it must, then
    the fewest codes in all, then the closest.
    """
    levels_a = (1 + (GAIN_CODES - GAIN_NOMINAL) * slope_a) / (1 + (codes.gain_a - GAIN_NOMINAL) * slope_a)
    levels_b = (1 + (GAIN_CODES - GAIN_NOMINAL) * slope_b) / (1 + (codes.gain_b - GAIN_NOMINAL) * slope_b)
    residual = ratio * levels_a[:, None] / levels_b[None, :] - 1
    closeness = np.abs(residual) / (0.5 * min(slope_a, slope_b) * (1 + 1e-9))
    admissible = np.flatnonzero(closeness <= 1)
    if not admissible.size:
        return None
    move_a, move_b = np.meshgrid(np.abs(GAIN_CODES - codes.gain_a), np.abs(GAIN_CODES - codes.gain_b), indexing="ij")
    largest = np.maximum(move_a, move_b).ravel()[admissible]
    total = (move_a + move_b).ravel()[admissible]
    best = admissible[np.lexsort((closeness.ravel()[admissible], total, largest))[0]]
    index_a, index_b = np.unravel_index(best, closeness.shape)
    return int(index_a), int(index_b)


def choose_codes(offsets_mv, gains, codes=TrimCodes(), offset_steps_mv=OFFSET_STEP_MV,
                 gain_steps=GAIN_STEP):
    """Choose the four trim codes that match channel A to channel B.

    offsets_mv are the input-referred offsets of A and B in mV, and gains their
    gains in any one unit (codes per volt, or amplitudes of one sine), both
    measured with the trim codes in codes. offset_steps_mv (mV a code) and
    gain_steps (fraction of the gain a code) may be one value or one per channel.
    """
    offset_a, offset_b = _pair(offsets_mv, "offsets")
    gain_a, gain_b = _pair(gains, "gains")
    step_a, step_b = _pair(offset_steps_mv, "offset steps")
    slope_a, slope_b = _pair(gain_steps, "gain steps")
    if min(step_a, step_b, slope_a, slope_b) <= 0:
        raise TrimError("trim steps must be positive")
    if min(gain_a, gain_b) <= 0:
        raise TrimError(f"gains must be positive, got {gain_a} and {gain_b}")

    # untrimmed offsets
    untrimmed_a = offset_a - codes.offset_a * step_a
    untrimmed_b = offset_b - codes.offset_b * step_b

    # offset pair
    levels_a = untrimmed_a + OFFSET_CODES * step_a
    levels_b = untrimmed_b + OFFSET_CODES * step_b
    best_b = int(np.argmin(np.abs(levels_b)))
    offset_pair = _match(levels_a, levels_b, best_b, step_a)
    if offset_pair is None:
        raise TrimRangeError(
            f"offset mismatch of {untrimmed_a - untrimmed_b:+.2f} mV between channels A and B "
            f"is beyond the combined trim range of {OFFSET_LIMIT * (step_a + step_b):.1f} mV")

    # gain pair
    gain_pair = _gain_pair(gain_a / gain_b, codes, slope_a, slope_b)
    if gain_pair is None:
        nominal = (gain_a / (1 + (codes.gain_a - GAIN_NOMINAL) * slope_a)) / (
            gain_b / (1 + (codes.gain_b - GAIN_NOMINAL) * slope_b))
        reach = 100 * (GAIN_MAX - GAIN_NOMINAL) * (slope_a + slope_b)
        raise TrimRangeError(
            f"gain mismatch of {100 * (nominal - 1):+.3f} % between channels A and B "
            f"is beyond the combined trim range of about {reach:.1f} %")

    return TrimCodes(
        offset_a=int(OFFSET_CODES[offset_pair[0]]),
        gain_a=int(GAIN_CODES[gain_pair[0]]),
        offset_b=int(OFFSET_CODES[offset_pair[1]]),
        gain_b=int(GAIN_CODES[gain_pair[1]]),
    )


def _fill(estimates, nominal):
    known = [value for value in estimates if value is not None]
    fallback = float(np.mean(known)) if known else nominal
    return tuple(fallback if value is None else value for value in estimates)


def _common_step(observed, first, second):
    """The one gain step of both channels that moves A's gain over B's by observed from the
    first codes to the second, each channel's gain on a line through its nominal code."""
    def moved(step):
        def line(code):
            return 1 + (code - GAIN_NOMINAL) * step
        return (line(second.gain_a) * line(first.gain_b)) / (line(first.gain_a) * line(second.gain_b)) - observed
    low, high = 1e-6, 0.9 / (GAIN_MAX - GAIN_NOMINAL + 1)
    if moved(low) * moved(high) > 0:
        return None
    return float(optimize.brentq(moved, low, high, xtol=1e-14))


def estimate_steps(first, second):
    offset_steps = []
    for channel in range(2):
        name = CHANNEL_NAMES[channel]

        span = second.codes.offsets[channel] - first.codes.offsets[channel]
        step = None
        if abs(span) >= MIN_STEP_SPAN:
            step = (second.offsets_mv[channel] - first.offsets_mv[channel]) / span
            low, high = OFFSET_STEP_WINDOW_MV
            if not low <= step <= high:
                raise TrimError(
                    f"offset trim of channel {name} moved the offset by {step:+.3f} mV a code "
                    f"over {span:+d} codes, outside {low} to {high} mV; check the trim polarity "
                    "and bit order")
        offset_steps.append(step)

    # without the tester's amplitude only A's gain over B's is known, so the two channels, one
    # circuit on one die, share one step, found from how far that ratio moved with the codes
    span = ((second.codes.gain_a - first.codes.gain_a) - (second.codes.gain_b - first.codes.gain_b))
    gain_step = GAIN_STEP
    if abs(span) >= MIN_STEP_SPAN:
        observed = (second.gains[0] / second.gains[1]) / (first.gains[0] / first.gains[1])
        found = _common_step(observed, first.codes, second.codes)
        low, high = GAIN_STEP_WINDOW
        if found is None or not low <= found <= high:
            per_code = 100 * (observed - 1) / span
            raise TrimError(
                f"gain trim moved A's gain over B's by {per_code:+.4f} % a code of A against B over "
                f"{span:+d} codes, outside {100 * low:g} to {100 * high:g} %; check the trim polarity "
                "and bit order")
        gain_step = found

    return _fill(offset_steps, OFFSET_STEP_MV), (gain_step, gain_step)


def first_pass_codes(first):
    return choose_codes(first.offsets_mv, first.gains, first.codes)


def second_pass_codes(first, second):
    offset_steps, gain_steps = estimate_steps(first, second)
    return choose_codes(second.offsets_mv, second.gains, second.codes, offset_steps, gain_steps)


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None

    channels = []
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        try:
            if len(fields) != 2:
                raise ValueError
            channel, code = int(fields[0]), int(fields[1])
            if channel not in (0, 1) or not 0 <= code <= CODE_MAX:
                raise ValueError
        except ValueError:
            raise RecordError(
                f"{path}:{number}: expected 'channel code' with channel 0 or 1 and code "
                f"0 to {CODE_MAX}, got {stripped!r}") from None
        channels.append(channel)
        codes.append(code)
    return np.array(channels, dtype=np.int64), np.array(codes, dtype=np.int64)


def split_record(channels, codes):
    channels = np.asarray(channels)
    codes = np.asarray(codes)
    return codes[channels == 0], codes[channels == 1]


def measure_file(path, trim_codes, amplitude_mv=None, cycles=None):
    codes_a, codes_b = split_record(*read_record(path))
    try:
        return measure_pass(codes_a, codes_b, trim_codes, amplitude_mv, cycles)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


def format_codes(codes, passes=()):
    lines = []
    for trim_pass in passes:
        lines.append(f"# measured with offset_trim_a {trim_pass.codes.offset_a:+d} gain_trim_a "
                     f"{trim_pass.codes.gain_a} offset_trim_b {trim_pass.codes.offset_b:+d} "
                     f"gain_trim_b {trim_pass.codes.gain_b}")
        for channel in range(2):
            lines.append(
                f"#   channel {CHANNEL_NAMES[channel]}: offset {trim_pass.offsets_mv[channel]:+.3f} mV, "
                f"gain {trim_pass.gains[channel]:.5f}, "
                f"{trim_pass.channels[channel].cycles} cycles")
    pins = codes.pins()
    lines += [
        f"offset_trim_a = {codes.offset_a}",
        f"gain_trim_a = {codes.gain_a}",
        f"offset_trim_b = {codes.offset_b}",
        f"gain_trim_b = {codes.gain_b}",
        f"offset_trim_a_pins = {pins['offset_trim_a']:07b}",
        f"gain_trim_a_pins = {pins['gain_trim_a']:06b}",
        f"offset_trim_b_pins = {pins['offset_trim_b']:07b}",
        f"gain_trim_b_pins = {pins['gain_trim_b']:06b}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m waitwin.trim",
        description="Choose the offset and gain trim codes of both channels from a coherent sine record.")
    parser.add_argument("record", help="text file of 'channel code' lines in time order")
    parser.add_argument("--codes", nargs=4, type=int, metavar=("OA", "GA", "OB", "GB"),
                        default=[0, GAIN_NOMINAL, 0, GAIN_NOMINAL],
                        help="trim codes of the record: signed offset codes, gain codes 0 to 63")
    parser.add_argument("--previous", metavar="RECORD",
                        help="first-pass record, so that this run is the second pass")
    parser.add_argument("--previous-codes", nargs=4, type=int, metavar=("OA", "GA", "OB", "GB"),
                        default=[0, GAIN_NOMINAL, 0, GAIN_NOMINAL],
                        help="trim codes of the first-pass record")
    parser.add_argument("--cycles", type=int, help="sine cycles in 4096 samples (found if not given)")
    parser.add_argument("--amplitude-mv", type=float,
                        help="tester's sine amplitude in mV peak, differential, if it is known")
    parser.add_argument("--output", help="file for the codes (stdout if not given)")
    arguments = parser.parse_args(argv)

    try:
        codes = TrimCodes(*arguments.codes)
        current = measure_file(arguments.record, codes, arguments.amplitude_mv, arguments.cycles)
        if arguments.previous is None:
            passes = (current,)
            chosen = first_pass_codes(current)
        else:
            previous = measure_file(arguments.previous, TrimCodes(*arguments.previous_codes),
                                    arguments.amplitude_mv, arguments.cycles)
            passes = (previous, current)
            chosen = second_pass_codes(previous, current)
        text = format_codes(chosen, passes)
        if arguments.output is None:
            sys.stdout.write(text)
        else:
            Path(arguments.output).write_text(text)
    except TrimError as error:
        print(f"waitwin.trim: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"waitwin.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
