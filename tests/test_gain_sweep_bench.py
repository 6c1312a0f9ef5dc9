import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gain_sweep  # noqa: E402


def kit_mim(side, area=2e-15, grow=0.15):
    return area * (side + grow) ** 2


def probes_of(area=2e-15, grow=0.15):
    return np.array([kit_mim(gain_sweep.trim_bench.mim_side_um(percent), area, grow)
                     for percent in gain_sweep.PROBE_PCT])


def binary_plates(unit, base=5.3e-12):
    # C_T at every gain code, each code adding one unit
    return base + unit * np.arange(gain_sweep.GAIN_MAX + 1)


@pytest.mark.parametrize("area, grow", [(2e-15, 0.15), (2.23e-15, 0.245), (1.78e-15, 0.055)])
def test_added_mim_follows_the_kit_model_between_and_beyond_the_probes(area, grow):
    probes = probes_of(area, grow)
    for percent in (0.05, 1.0, 2.0, 3.3, 4.0):
        side = gain_sweep.trim_bench.mim_side_um(percent)
        assert gain_sweep.added(probes, percent) == pytest.approx(kit_mim(side, area, grow), rel=1e-9)
    assert gain_sweep.added(probes, 0.0) == 0.0


def test_uniform_codes_trim_to_half_a_step():
    plates = binary_plates(3.5e-15)
    probes = probes_of()
    step = 3.5e-15 / plates[32]
    for pre_gain in gain_sweep.PRE_GAIN_PCT:
        codes = gain_sweep.trim(plates, probes, pre_gain)
        plate_a, plate_b = gain_sweep.plates(plates, probes, pre_gain, codes)
        assert abs(plate_a / plate_b - 1) <= 0.5 * step * 1.05


def test_a_non_binary_bit_shows_in_the_steps():
    plates = binary_plates(3.5e-15)
    # bit 4 a unit light: every code with bit 4 set loses it
    codes = np.arange(gain_sweep.GAIN_MAX + 1)
    plates = plates - 3.5e-15 * ((codes >> 4) & 1)
    steps = gain_sweep.steps(plates)
    # no step where bit 4 sets, two units where it clears into bit 5
    assert np.argmin(steps) == 15 and steps.min() == pytest.approx(0.0, abs=1e-12)
    assert np.argmax(steps) == 31 and steps.max() == pytest.approx(200 * 3.5e-15 / plates[32])
