import numpy as np
import pytest

from waitwin import blocks, model, trim

LSB = model.FULL_SCALE / 1024


def bit8_steps_from(base, shares, joint=(0.0,) * 5, nominal=0.4):
    """Bit 8's step at the model's gain codes for C(0) / C(32), each bit's share and neighbours' joint shares."""
    ratios = {0: base, **{1 << bit: base + share for bit, share in enumerate(shares)}}
    ratios.update({3 << bit: base + shares[bit] + shares[bit + 1] + value for bit, value in enumerate(joint)})
    return tuple(nominal * ratios[32] / ratios[code] for code in model.GAIN_STEP_CODES)


def bit8_steps_at(low, nominal, high):
    """The same for bit 8's steps at codes 0, 32 and 63, bits 0 to 4 binary."""
    base, top = nominal / low, nominal / high
    return bit8_steps_from(base, [(top - 1) * 2 ** bit / 31 for bit in range(5)] + [1 - base], nominal=nominal)


def ideal_channel(**changes):
    figures = dict(plate_gain=1.0, tau=20e-12, delay=(0.0, 0.0), third=(0.0, 0.0),
                   steps=tuple(LSB * 2 ** bit for bit in range(9)), bit8_steps=(256 * LSB,) * 3,
                   offset_step=0.45e-3, plate_cap=5e-12, comparator_noise=0.0, temp=-model.KELVIN)
    figures.update(changes)
    if len(figures["bit8_steps"]) == 3:
        figures["bit8_steps"] = bit8_steps_at(*figures["bit8_steps"])
    return model.Channel(**figures)


def test_quantiser_gives_the_ideal_codes_of_an_ideal_channel():
    channel = ideal_channel(tau=1e-15)
    levels = np.array([-0.7995, -0.3, -LSB / 2 - 1e-6, LSB / 2 + 1e-6, 0.3001, 0.7995])
    codes = model.quantise(channel, levels, (0, 32), np.random.default_rng(1))
    assert list(codes) == list(np.floor(levels / LSB + 512).astype(int))


def test_offset_trim_and_comparator_offset_raise_the_codes():
    channel = ideal_channel()
    rng = np.random.default_rng(1)
    base = model.quantise(channel, np.array([0.1]), (0, 32), rng)[0]
    assert model.quantise(channel, np.array([0.1]), (10, 32), rng)[0] - base == round(4.5e-3 / LSB)
    shifted = model.with_mismatch(channel, offset_v=20e-3)
    assert model.quantise(shifted, np.array([0.1]), (0, 32), rng)[0] - base == round(20e-3 / LSB)


def test_added_capacitance_raises_the_gain():
    channel = model.with_mismatch(ideal_channel(), gain_share=0.02)
    code = model.quantise(channel, np.array([0.5]), (0, 32), np.random.default_rng(1))[0]
    assert code - 512 == int(np.floor(0.5 * 1.02 / LSB))


def test_gain_code_scales_the_steps_between_the_measured_codes():
    channel = ideal_channel(bit8_steps=(1.02, 1.0, 0.97))
    assert channel.capacitance_ratio(0) == pytest.approx(1 / 1.02)
    assert channel.capacitance_ratio(63) == pytest.approx(1 / 0.97)
    assert channel.bit_steps(63)[8] == pytest.approx(256 * LSB * 0.97)


def test_gain_code_adds_each_bit_and_its_neighbours():
    # C(0) / C(32) of 0.97, bits 0 to 4 adding 0.001 a unit and bit 5 0.03, neighbours 0.0001 to 0.0005 less
    shares = [0.001 * 2 ** bit for bit in range(5)] + [0.03]
    joint = [-0.0001, -0.0002, -0.0003, -0.0004, -0.0005]
    channel = ideal_channel(bit8_steps=bit8_steps_from(0.97, shares, joint))
    assert channel.capacitance_ratio(32) == pytest.approx(1.0)
    assert channel.capacitance_ratio(0) == pytest.approx(0.97)
    assert channel.capacitance_ratio(5) == pytest.approx(0.975)
    assert channel.capacitance_ratio(6) == pytest.approx(0.9758)
    assert channel.capacitance_ratio(31) == pytest.approx(1.001 - 0.001)
    assert channel.capacitance_ratio(63) == pytest.approx(1.031 - 0.0015)
    # bit 5 against bits 0 to 4: from code 31 to 32 the capacitance does not move
    assert channel.capacitance_ratio(32) - channel.capacitance_ratio(31) == pytest.approx(0.0, abs=1e-12)
    base, found_shares, found_joint = channel.gain_bit_shares()
    assert base == pytest.approx(0.97)
    assert found_shares == pytest.approx(shares) and found_joint == pytest.approx(joint)
    with pytest.raises(trim.TrimError):
        channel.capacitance_ratio(64)


def test_kt_over_c_of_both_plates():
    channel = ideal_channel(temp=27.0)
    assert channel.sampled_noise(32) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 / 5e-12))


def test_sampling_delay_follows_the_gain_code_and_the_added_capacitance():
    channel = ideal_channel(delay=(5e-12, -10e-12), bit8_steps=(1.03, 1.0, 0.97))
    assert channel.instant(0) == pytest.approx(5e-12)
    assert channel.instant(63) == pytest.approx(-10e-12)
    assert -10e-12 < channel.instant(32) < 5e-12
    heavier = model.with_mismatch(channel, gain_share=0.02, skew=1e-12)
    assert heavier.instant(32) < channel.instant(32) + 1e-12


def test_a_late_instant_samples_a_rising_sine_higher():
    frequency = 9.9e6
    late = model.sample(ideal_channel(delay=(10e-12, 10e-12)), 0.5, frequency, 0.0, np.array([0.0]), 32)[0]
    lagging = ideal_channel(tau=100e-12)
    assert late == pytest.approx(0.5 * np.sin(2 * np.pi * frequency * 10e-12), rel=1e-6) and late > 0
    assert model.sample(lagging, 0.5, frequency, np.pi / 2, np.array([0.0]), 32)[0] == pytest.approx(
        0.5 / np.hypot(1, 2 * np.pi * frequency * 100e-12), rel=1e-9)


def sine_record(count, cycles, amplitude, image=0.0, offset=0.0):
    index = np.arange(count)
    wave = amplitude * np.sin(2 * np.pi * cycles * index / count + 0.2)
    wave += image * amplitude * np.sin(2 * np.pi * (count // 2 - cycles) * index / count + 1.0)
    wave += offset * amplitude * (-1.0) ** index
    return wave


def test_spectrum_of_a_quantised_sine():
    record = np.round(sine_record(8192, 4055, 511.5 * 10 ** (-1 / 20)) + 511.5)
    found = model.spectrum(record, 4055)
    assert found.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.4)


def test_spectrum_finds_an_image_and_an_offset_tone():
    found = model.spectrum(sine_record(8192, 4055, 400, image=1e-3, offset=2e-4), 4055)
    assert found.image_dbc == pytest.approx(-60.0, abs=0.01)
    # an alternating offset d gives a tone of power d^2 against a^2 / 2
    assert found.offset_dbc == pytest.approx(20 * np.log10(2e-4 * np.sqrt(2)), abs=0.01)
    assert found.spur_dbc == pytest.approx(-60.0, abs=0.01)
    assert found.sndr_db == pytest.approx(-10 * np.log10(1e-6 + 2 * 4e-8), abs=0.01)


@pytest.mark.parametrize("record, cycles", [
    (np.zeros(8191), 4055), (np.full(8192, np.nan), 4055), (np.ones(8192), 4096), (np.ones(8192), 4054),
    (np.zeros(8192), 4055), (np.zeros((2, 4096)), 1)])
def test_spectrum_refuses_a_bad_record(record, cycles):
    with pytest.raises(model.ModelError):
        model.spectrum(record, cycles)


def test_trim_on_the_model_puts_a_onto_b():
    rng = np.random.default_rng(3)
    channel = ideal_channel(temp=27.0, offset_step=0.45e-3, bit8_steps=(256 * LSB * 1.0336, 256 * LSB, 256 * LSB / 1.0325))
    mismatched = model.with_mismatch(channel, offset_v=-20e-3, gain_share=0.02)
    codes = model.run_trim((mismatched, channel), rng)
    assert codes.offset_a - codes.offset_b == pytest.approx(20e-3 / 0.45e-3, abs=1.5)
    assert codes.gain_a < codes.gain_b


def test_harmonic_fit_recovers_gain_lag_and_third_harmonic():
    frequency, tau, gain, cubic, amplitude = 9.9e6, 30e-12, 0.99, -0.01, 0.7
    omega = 2 * np.pi * frequency
    time = np.linspace(0, 305e-9, 61001)
    held = amplitude / np.hypot(1, omega * tau)
    angle = omega * time - np.arctan(omega * tau)
    # a memoryless cubic also compresses the fundamental by 3/4 c X^2
    wave = 0.01 + gain * (held * np.sin(angle) + cubic * (held * np.sin(angle)) ** 3)
    found = blocks.tracking(blocks.harmonics(time, wave, frequency, 100e-9), amplitude, frequency)
    assert found[0] == pytest.approx(gain * (1 + 0.75 * cubic * held ** 2), rel=1e-4)
    assert found[1] == pytest.approx(tau, rel=1e-2)
    assert found[2][0] == pytest.approx(-cubic / 4 / (1 + 0.75 * cubic * held ** 2), rel=1e-2)
    assert abs(found[2][1]) < 1e-3 * abs(cubic)


def test_third_harmonic_of_the_model_grows_with_frequency():
    channel = ideal_channel(third=(0.0, 1e-3))
    for frequency, expected in ((9.9e6, 1e-3), (0.99e6, 1e-4)):
        instants = np.arange(64) / (64 * frequency)
        plate = model.sample(channel, 0.7, frequency, 0.0, instants, 32)
        fitted = np.fft.rfft(plate)[3] / 32
        assert abs(fitted) == pytest.approx(expected * 0.7 ** 3, rel=1e-3)
        assert np.angle(fitted) == pytest.approx(0.0, abs=1e-3)


def test_harmonic_fit_needs_the_whole_window():
    time = np.linspace(0, 200e-9, 1000)
    with pytest.raises(blocks.BlockError):
        blocks.harmonics(time, np.sin(time), 9.9e6, 100e-9)
    with pytest.raises(blocks.BlockError):
        blocks.harmonics(time[::-1], np.sin(time), 9.9e6, 0.0)


def test_a_leading_plate_is_refused():
    with pytest.raises(blocks.BlockError):
        blocks.tracking({1: 0.7 * np.exp(0.01j), 3: 0j}, 0.7, 9.9e6)


def test_noise_and_crossings():
    frequency = np.logspace(6, 10, 81)
    assert blocks.integrated_noise(frequency, np.full(81, 10e-9), 100e6) == pytest.approx(10e-9 * np.sqrt(99e6))
    # flicker: S = K / f gives K ln(f2 / f1)
    flicker = np.sqrt(1e-9 / frequency)
    assert blocks.integrated_noise(frequency, flicker, 1e9) == pytest.approx(np.sqrt(1e-9 * np.log(1e3)), rel=1e-2)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, -np.ones(81), 100e6)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, np.full(81, 10e-9), 1e11)
    time = np.linspace(0, 1, 11)
    assert blocks.crossing(time, 1 - time, 0.25) == pytest.approx(0.75)
    assert blocks.crossing(time, time, 0.25, falling=False) == pytest.approx(0.25)
    with pytest.raises(blocks.BlockError):
        blocks.crossing(time, time, 0.25)


def test_a_channel_without_steps_is_refused():
    with pytest.raises(model.ModelError):
        ideal_channel(steps=(LSB,) * 8)
    with pytest.raises(model.ModelError):
        ideal_channel(plate_cap=float("nan"))


def test_trim_codes_in_the_model_follow_the_trim_pins():
    assert trim.TrimCodes().gains == (32, 32)
