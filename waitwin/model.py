"""Behavioural model of the two interleaved channels, in top-plate volts."""

from dataclasses import dataclass, replace

import numpy as np

from waitwin import trim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FULL_SCALE = 1.6
BITS = 10
CODE_MAX = 2 ** BITS - 1
CHANNEL_RATE = 10e6
SAMPLE_PERIOD = 1 / (2 * CHANNEL_RATE)
# bit 8's step is measured at code 0, at each gain bit alone and at each two neighbouring bits
GAIN_BITS = 6
GAIN_STEP_CODES = (0, *(1 << bit for bit in range(GAIN_BITS)), *(3 << bit for bit in range(GAIN_BITS - 1)))
DISTORTION_FREQUENCY = 9.9e6

# test record: 8192 samples of both channels, 4055 cycles (9.8999 MHz), odd and so prime to 8192
RECORD = 8192
TEST_CYCLES = 4055
# tester's sine for trim: 4096 samples a channel, 67 cycles (164 kHz)
TRIM_CYCLES = 67
LEVEL_DBFS = -1.0


class ModelError(Exception):
    pass


def amplitude_at(level_dbfs):
    return FULL_SCALE / 2 * 10 ** (level_dbfs / 20)


@dataclass(frozen=True)
class Channel:
    """One channel's block figures at one temperature and supply.

    plate_gain: top-plate volts a volt of input at low frequency
    tau: tracking time constant at gain code 32 (s)
    delay: sampling instant after its nominal edge on a steady ramp, at gain codes 0 and 63 (s)
    third: third harmonic of the sampling switch at DISTORTION_FREQUENCY, (real, imaginary) of h3,
        which adds X^3 |h3| sin(3 theta + arg h3) to a held sine X sin(theta) (1/V^2)
    steps: top-plate step of DAC bits 0 to 8 at gain code 32 (V)
    bit8_steps: bit 8's step at the gain codes of GAIN_STEP_CODES, in that order (V)
    offset_step: top-plate shift a code of offset trim at gain code 32 (V)
    plate_cap: one top plate's capacitance at gain code 32 (F)
    comparator_noise: comparator input noise, rms (V)
    temp: temperature (C)
    offset: comparator offset, top-plate referred (V)
    skew: sampling instant late of nominal (s)
    added_cap: capacitance added on each plate, as a share of its own (pre-trim gain mismatch)
    """
    plate_gain: float
    tau: float
    delay: tuple
    third: tuple
    steps: tuple
    bit8_steps: tuple
    offset_step: float
    plate_cap: float
    comparator_noise: float
    temp: float
    offset: float = 0.0
    skew: float = 0.0
    added_cap: float = 0.0

    def __post_init__(self):
        if (len(self.steps) != BITS - 1 or len(self.bit8_steps) != len(GAIN_STEP_CODES) or len(self.delay) != 2
                or len(self.third) != 2):
            raise ModelError(f"a channel needs nine bit steps, bit 8's step at {len(GAIN_STEP_CODES)} gain codes, two "
                             "delays and a third harmonic")
        # a delay of a clock period or more is a wrong unit or a failed measure, not a channel
        if not all(np.isfinite(value) and abs(value) < 5e-9 for value in self.delay):
            raise ModelError(f"sampling delays must be finite and under 5 ns: {self.delay}")
        values = (self.plate_gain, *self.steps, *self.bit8_steps, self.plate_cap, self.tau)
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"plate gain, steps, capacitance and tau must be positive: {values}")
        if not (np.isfinite(self.comparator_noise) and self.comparator_noise >= 0):
            raise ModelError(f"comparator noise must be positive or zero, got {self.comparator_noise}")

    # gain code: the selected trim capacitors add to the plates' capacitance C(g), which scales
    # every charge step as 1 / C(g) and the tracking lag as C(g)
    def gain_bit_shares(self):
        """C(0) / C(32), each gain bit's own share and each two neighbouring bits' joint share.

        Bit 8's step falls as 1 / C(g). Two gain bits in neighbouring rows of the extracted array
        add up to about 0.04 % of C(32) less together than alone (bits 4 and 5, 1 fF between their
        rows), so the neighbours' joint shares are kept.
        """
        ratios = dict(zip(GAIN_STEP_CODES, (self.bit8_steps[GAIN_STEP_CODES.index(trim.GAIN_NOMINAL)] / step
                                            for step in self.bit8_steps)))
        base = ratios[0]
        shares = [ratios[1 << bit] - base for bit in range(GAIN_BITS)]
        joint = [ratios[3 << bit] - ratios[1 << bit] - ratios[2 << bit] + base for bit in range(GAIN_BITS - 1)]
        return base, shares, joint

    def capacitance_ratio(self, gain_code):
        # C(g) / C(32), from the bits and their neighbours
        base, shares, joint = self.gain_bit_shares()
        bits = trim.gain_bits(gain_code)
        ratio = base + sum(share * bit for share, bit in zip(shares, bits))
        ratio += sum(value * bits[bit] * bits[bit + 1] for bit, value in enumerate(joint))
        return (1 + self.added_cap) * ratio

    def tracking_lag(self, gain_code):
        return self.tau * self.capacitance_ratio(gain_code)

    def instant(self, gain_code):
        # the delay follows the plates' capacitance, added capacitance included
        low, high = (self.capacitance_ratio(code) / (1 + self.added_cap) for code in (0, trim.GAIN_MAX))
        if abs(high - low) < 1e-9:
            return self.delay[0] + self.skew
        share = (self.capacitance_ratio(gain_code) - low) / (high - low)
        return self.delay[0] + share * (self.delay[1] - self.delay[0]) + self.skew

    def bit_steps(self, gain_code):
        return np.asarray(self.steps) / self.capacitance_ratio(gain_code)

    def trim_shift(self, offset_code, gain_code):
        return offset_code * self.offset_step / self.capacitance_ratio(gain_code)

    def sampled_noise(self, gain_code):
        # kT/C on each plate, both plates
        capacitance = self.plate_cap * self.capacitance_ratio(gain_code)
        return np.sqrt(2 * BOLTZMANN * (self.temp + KELVIN) / capacitance)


def sample(channel, amplitude, frequency, phase, instants, gain_code):
    """Top-plate voltage held at each instant for the sine amplitude sin(2 pi f t + phase)."""
    # the tracking lag is within the measured delay, so only its amplitude term is added here
    omega = 2 * np.pi * frequency
    held = amplitude / np.hypot(1, omega * channel.tracking_lag(gain_code))
    angle = omega * (np.asarray(instants) + channel.instant(gain_code)) + phase
    # the switch's third harmonic grows with frequency, as its on-resistance modulates the lag
    third = complex(*channel.third) * frequency / DISTORTION_FREQUENCY
    return channel.plate_gain * (held * np.sin(angle) + abs(third) * held ** 3 * np.sin(3 * angle + np.angle(third)))


def quantise(channel, plate, codes, rng):
    """Successive approximation on the held top-plate voltage, one comparator decision a bit."""
    offset_code, gain_code = codes
    steps = channel.bit_steps(gain_code)
    # without a random generator the channel is noiseless, as transistors are in a transient
    noise = (lambda: 0.0) if rng is None else (lambda: rng.standard_normal(residue.shape))
    residue = np.asarray(plate, dtype=float) + channel.offset + channel.trim_shift(offset_code, gain_code)
    residue = residue + channel.sampled_noise(gain_code) * noise()
    code = np.zeros(residue.shape, dtype=np.int64)
    for bit in range(BITS - 1, -1, -1):
        decision = residue + channel.comparator_noise * noise() > 0
        code |= decision.astype(np.int64) << bit
        if bit > 0:
            # a high decision lowers the plate by the next bit's step
            residue = residue - np.where(decision, 1.0, -1.0) * steps[bit - 1]
    return code


def convert(channels, trim_codes, amplitude, frequency, phase, count, rng, instants=None):
    """Interleaved codes, channel A on even samples; returns (codes, channel of each)."""
    if instants is None:
        instants = np.arange(count) * SAMPLE_PERIOD
    instants = np.asarray(instants, dtype=float)
    which = np.arange(instants.size) % 2
    codes = np.zeros(instants.size, dtype=np.int64)
    for index, channel in enumerate(channels):
        mine = which == index
        pair = (trim_codes.offsets[index], trim_codes.gains[index])
        plate = sample(channel, amplitude, frequency, phase, instants[mine], pair[1])
        codes[mine] = quantise(channel, plate, pair, rng)
    return codes, which


# trim on the model's own record
def trim_record(channels, trim_codes, rng, level_dbfs=LEVEL_DBFS, cycles=TRIM_CYCLES):
    frequency = cycles / trim.RECORD_LENGTH * CHANNEL_RATE
    codes, which = convert(channels, trim_codes, amplitude_at(level_dbfs), frequency, 0.3, 2 * trim.RECORD_LENGTH,
                           rng)
    return codes[which == 0], codes[which == 1]


def run_trim(channels, rng):
    """The production trim: two passes on the tester's sine, B kept and A put onto B."""
    start = trim.TrimCodes()
    first = trim.measure_pass(*trim_record(channels, start, rng), start)
    codes = trim.first_pass_codes(first)
    second = trim.measure_pass(*trim_record(channels, codes, rng), codes)
    return trim.second_pass_codes(first, second)


# spectrum of an interleaved record
@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    spur_dbc: float
    image_dbc: float
    offset_dbc: float


def spectrum(codes, cycles):
    """SNDR and the interleave spurs of a coherent record with its sine at bin `cycles`.

    The gain and skew image sits at bin N/2 - cycles, the offset tone at N/2.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if codes.ndim != 1 or count < 16 or count % 2:
        raise ModelError(f"a record needs an even number of samples, at least 16, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ModelError("the record holds values that are not finite")
    if int(cycles) != cycles or not 0 < cycles < count // 2 or np.gcd(int(cycles), count) != 1:
        raise ModelError(f"{cycles} cycles in {count} samples is not a coherent sine with a bin of its own")
    cycles = int(cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    if not signal > 0:
        raise ModelError(f"the record has no power at bin {cycles}")
    rest = power[1:].sum() - signal
    image = power[count // 2 - cycles]
    offset = power[count // 2]
    to_db = lambda value: 10 * np.log10(max(value, 1e-30) / signal)  # noqa: E731
    return Spectrum(-to_db(rest), max(to_db(image), to_db(offset)), to_db(image), to_db(offset))


# pre-trim mismatch and the rows' bounds, applied to channel A
def with_mismatch(channel, offset_v=0.0, gain_share=0.0, skew=0.0):
    return replace(channel, offset=channel.offset + offset_v * channel.plate_gain,
                   added_cap=(1 + channel.added_cap) * (1 + gain_share) - 1, skew=channel.skew + skew)
