"""Figures of the model's block simulations, from their waveforms."""

import numpy as np


class BlockError(Exception):
    pass


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise BlockError(f"time and wave must be equal vectors of two points or more, got {time.shape} and {wave.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BlockError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BlockError("time does not increase")
    return time, wave


def harmonics(time, wave, frequency, start, periods=2, orders=(1, 2, 3), points=4000):
    """Complex amplitude a_h of each order, with wave = dc + sum |a_h| sin(h w t + arg a_h)."""
    time, wave = _checked(time, wave)
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise BlockError(f"the fit needs {start * 1e9:.2f} to {stop * 1e9:.2f} ns, the wave has "
                         f"{time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    grid = start + (stop - start) * np.arange(points) / points
    values = np.interp(grid, time, wave)
    columns = [np.ones_like(grid)]
    for order in orders:
        angle = 2 * np.pi * order * frequency * grid
        columns += [np.sin(angle), np.cos(angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return {order: complex(fit[1 + 2 * index], fit[2 + 2 * index]) for index, order in enumerate(orders)}


def tracking(fit, amplitude, frequency):
    """Plate gain, tracking time constant and third harmonic from a track-mode fit of a sine input.

    The third harmonic comes back as (real, imaginary) of h3, with the plate's own sine
    X sin(theta) carrying X^3 |h3| sin(3 theta + arg h3). A memoryless v + c v^3 gives h3 = -c/4.
    """
    first, third = fit[1], fit[3]
    if not abs(first) > 0 or not amplitude > 0:
        raise BlockError("the fit has no fundamental")
    omega = 2 * np.pi * frequency
    phase = np.angle(first)
    if not -np.pi / 4 < phase <= 0:
        raise BlockError(f"the plate leads its input or lags it by more than 45 degrees ({np.degrees(phase):.3f})")
    tau = np.tan(-phase) / omega
    held = amplitude / np.hypot(1, omega * tau)
    gain = abs(first) / held
    harmonic = third * np.exp(-3j * phase) / (gain * held ** 3)
    return gain, tau, (float(harmonic.real), float(harmonic.imag))


def value_at(time, wave, instant):
    time, wave = _checked(time, wave)
    if not time[0] <= instant <= time[-1]:
        raise BlockError(f"{instant * 1e9:.3f} ns lies outside the wave's {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    return float(np.interp(instant, time, wave))


def step(time, wave, before, after):
    return value_at(time, wave, after) - value_at(time, wave, before)


def crossing(time, wave, level, after=0.0, falling=True):
    """First time after `after` at which the wave crosses level in the given direction."""
    time, wave = _checked(time, wave)
    beyond = wave < level if falling else wave > level
    found = np.flatnonzero(beyond[1:] & ~beyond[:-1] & (time[1:] > after)) + 1
    if found.size == 0:
        raise BlockError(f"the wave never {'falls' if falling else 'rises'} through {level:.4f} V after "
                         f"{after * 1e9:.3f} ns")
    index = found[0]
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def integrated_noise(frequency, density, bandwidth):
    """rms of an input-referred density (V/rtHz) from the sweep's first frequency to bandwidth."""
    frequency, density = _checked(frequency, density)
    if not frequency[0] < bandwidth <= frequency[-1]:
        raise BlockError(f"a noise bandwidth of {bandwidth:.4g} Hz lies outside {frequency[0]:.4g} to "
                         f"{frequency[-1]:.4g} Hz")
    if np.any(density < 0):
        raise BlockError("the noise density is negative")
    inside = frequency <= bandwidth
    grid = np.append(frequency[inside], bandwidth)
    power = np.append(density[inside] ** 2, np.interp(bandwidth, frequency, density) ** 2)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def node_capacitance(frequency, real, imaginary):
    """Capacitance of a node driven by 1 A of ac current, from its voltage at one frequency."""
    values = [np.asarray(value, dtype=float).ravel() for value in (frequency, real, imaginary)]
    if any(value.size != 1 for value in values) or not all(np.isfinite(value[0]) for value in values):
        raise BlockError(f"a node's capacitance needs one frequency and one voltage, got {values}")
    values = [value[0] for value in values]
    if not values[0] > 0:
        raise BlockError(f"the frequency must be positive, got {values[0]:.4g} Hz")
    capacitance = (1 / complex(values[1], values[2])).imag / (2 * np.pi * values[0])
    if not capacitance > 0:
        raise BlockError(f"the node's admittance is not capacitive: {capacitance:.4g} F")
    return float(capacitance)
