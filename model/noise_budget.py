"""Random jitter estimate of the locked loop, by source.

ngspice has no periodic noise analysis and its devices are silent in a transient, so every
figure here is an estimate: small-signal noise at bias points, turned into phase noise by
sensitivities measured on the transistors, then shaped by the loop model at the corner.
Densities are one-sided. Phase densities S_phi are in rad^2/Hz at the output carrier,
and L(f) = S_phi / 2.
"""
import math

import numpy

import loop

BAND_HZ = (10e3, 25e6)
BOLTZMANN = 1.380649e-23
GRID_POINTS = 801
CYCLE_POINTS = 512

# how each source reaches the output: through 1 - H (oscillator side) or H (reference side)
OSCILLATOR, INPUT = "oscillator", "input"


class BudgetError(ValueError):
    pass


def _finite(values, name, size=None):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or (size is not None and values.size != size):
        raise BudgetError(f"{name} must be a 1-D array of {size or 'two or more'} values")
    if not numpy.all(numpy.isfinite(values)):
        raise BudgetError(f"{name} holds a non-finite value")
    return values


def _frequencies(freq):
    freq = _finite(freq, "frequency")
    if numpy.any(freq <= 0) or numpy.any(numpy.diff(freq) <= 0):
        raise BudgetError("frequencies must be positive and increasing")
    return freq


def _density(freq, density, name="density"):
    density = _finite(density, name, freq.size)
    if numpy.any(density < 0):
        raise BudgetError(f"{name} is negative somewhere")
    return density


def grid(band=BAND_HZ, points=GRID_POINTS):
    """Log-spaced offsets over BAND."""
    low, high = band
    if not 0 < low < high:
        raise BudgetError(f"band {band} is not a positive range")
    return numpy.geomspace(low, high, points)


# integration

def integrate(freq, density, band=BAND_HZ):
    """Integral of DENSITY over BAND, trapezoids on the samples, log-log interpolated at the band's edges."""
    freq = _frequencies(freq)
    density = _density(freq, density)
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the density covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not the band {low:.4g} to {high:.4g} Hz")
    inside = (freq > low) & (freq < high)
    edges = numpy.array([low, high])
    floor = numpy.maximum(density, 1e-300)
    at_edges = numpy.exp(numpy.interp(numpy.log(edges), numpy.log(freq), numpy.log(floor)))
    x = numpy.concatenate([[low], freq[inside], [high]])
    y = numpy.concatenate([[at_edges[0]], density[inside], [at_edges[1]]])
    return float(numpy.sum((y[1:] + y[:-1]) / 2 * numpy.diff(x)))


def jitter_s(freq, phase_density, carrier, band=BAND_HZ):
    """rms time jitter from a phase density: sqrt(integral of S_phi) / (2 pi f0)."""
    if not carrier > 0:
        raise BudgetError(f"carrier {carrier!r} is not positive")
    return math.sqrt(integrate(freq, phase_density, band)) / (2 * math.pi * carrier)


def dbc(phase_density):
    """L(f) in dBc/Hz."""
    return 10 * numpy.log10(numpy.maximum(numpy.asarray(phase_density, dtype=float), 1e-300) / 2)


def from_dbc(level):
    """S_phi from L(f) in dBc/Hz."""
    return 2 * 10 ** (numpy.asarray(level, dtype=float) / 10)


# loop shaping

def open_loop(freq, parts, gain, fref, delay, pole_hz):
    """Sampled open-loop gain at FREQ from the fitted parameters (model/loop.py)."""
    freq = _frequencies(freq)
    return loop.sampled_gain(2 * math.pi * freq, parts, gain, fref, delay, pole_hz=pole_hz)


def shapes(open_gain):
    """|1 / (1 + G)|^2 for sources at the oscillator, |G / (1 + G)|^2 for sources at the input (in time units)."""
    open_gain = numpy.asarray(open_gain, dtype=complex)
    if open_gain.ndim != 1 or not numpy.all(numpy.isfinite(open_gain)):
        raise BudgetError("open-loop gain must be a finite 1-D array")
    closed = 1 / (1 + open_gain)
    return {OSCILLATOR: numpy.abs(closed) ** 2, INPUT: numpy.abs(open_gain * closed) ** 2}


# noise of a bias point

def white_flicker(freq, density, fit_band=(1e3, 1e9)):
    """W and F of DENSITY = W + F / f (A^2/Hz), least squares on the relative error inside FIT_BAND."""
    freq = _frequencies(freq)
    density = _density(freq, density)
    inside = (freq >= fit_band[0]) & (freq <= fit_band[1])
    if inside.sum() < 4:
        raise BudgetError("fewer than four noise points inside the fitting band")
    f, s = freq[inside], density[inside]
    if numpy.any(s <= 0):
        raise BudgetError("noise density is zero inside the fitting band")
    basis = numpy.stack([1 / s, 1 / (f * s)], axis=1)
    (white, flicker), *_ = numpy.linalg.lstsq(basis, numpy.ones_like(s), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def periodic(x, values, points=CYCLE_POINTS):
    """Samples at phases X (cycles, any order) interpolated over one whole cycle."""
    x = _finite(x, "phase")
    values = _finite(values, "values", x.size)
    x = numpy.mod(x, 1.0)
    order = numpy.argsort(x)
    x, values = x[order], values[order]
    if numpy.any(numpy.diff(x) <= 0):
        raise BudgetError("two samples share one phase")
    cycle = numpy.arange(points) / points
    return numpy.interp(cycle, x, values, period=1.0)


# sources

def ring_time_density(freq, isf_x, isf, noise_x, white, flicker, nodes):
    """Excess-time density S_tau (s^2/Hz) of a ring from one node's impulse sensitivity and noise.

    ISF is the time shift per injected charge (s/C) at phases ISF_X; WHITE (A^2/Hz) and FLICKER
    (A^2, the coefficient of 1/f) are the node's noise at phases NOISE_X. NODES equal nodes
    add their power. The white part folds down as the cycle mean of h^2 W, the flicker part
    only through the mean of h sqrt(F)."""
    freq = _frequencies(freq)
    if not isinstance(nodes, int) or nodes < 1:
        raise BudgetError(f"nodes must be a positive whole number, not {nodes!r}")
    h = periodic(isf_x, isf)
    w = periodic(noise_x, white)
    fl = periodic(noise_x, flicker)
    if numpy.any(w < 0) or numpy.any(fl < 0):
        raise BudgetError("node noise is negative somewhere")
    rate = nodes * (numpy.mean(h * h * w) + numpy.mean(h * numpy.sqrt(fl)) ** 2 / freq)
    return rate / (2 * math.pi * freq) ** 2


def time_to_phase(time_density, carrier):
    """S_phi = (2 pi f0)^2 S_tau."""
    return (2 * math.pi * carrier) ** 2 * numpy.asarray(time_density, dtype=float)


def current_phase(freq, current_density, hz_per_amp):
    """Oscillator phase from noise of its control current: S_phi = (df/dI)^2 S_I / f^2."""
    freq = _frequencies(freq)
    return hz_per_amp ** 2 * _density(freq, current_density, "current density") / freq ** 2


def control_phase(freq, voltage_density, kvco, pole_hz):
    """Oscillator phase from open-loop noise on vctrl: S_phi = Kvco^2 |lag|^2 S_v / f^2."""
    freq = _frequencies(freq)
    lag = numpy.abs(loop.control_lag(2j * math.pi * freq, pole_hz)) ** 2
    return kvco ** 2 * lag * _density(freq, voltage_density, "voltage density") / freq ** 2


def gated_current(freq, sweep_freq, sweep_density, on_fraction, fref):
    """Current noise of a source that flows only for ON_FRACTION of each reference period, in rectangular pulses.

    The product with the pulse train folds the density at f + k fref down with weight
    |c_k|^2 = d^2 sinc^2(k d), for every harmonic k that the sweep covers: a white floor ends near
    d W, noise slow against the pulse near d^2 S(f)."""
    freq = _frequencies(freq)
    sweep_freq = _frequencies(sweep_freq)
    density = _density(sweep_freq, sweep_density, "current density")
    if not 0 < on_fraction <= 1:
        raise BudgetError(f"on-time fraction {on_fraction!r} must lie in (0, 1]")
    if numpy.any(density <= 0):
        raise BudgetError("current density must be positive for log interpolation")
    harmonics = int((sweep_freq[-1] - freq[-1]) // fref)
    if freq[0] < sweep_freq[0] or harmonics < 1:
        raise BudgetError("the current sweep does not reach the offsets and at least one harmonic of the reference")
    log_f, log_s = numpy.log(sweep_freq), numpy.log(density)
    total = numpy.zeros(freq.size)
    orders = numpy.arange(-harmonics, harmonics + 1)
    for chunk in numpy.array_split(orders, max(1, orders.size // 512)):
        shifted = numpy.abs(freq[None, :] + chunk[:, None] * fref)
        weight = (on_fraction * numpy.sinc(chunk * on_fraction)) ** 2
        total += weight @ numpy.exp(numpy.interp(numpy.log(shifted), log_f, log_s))
    return total


def pump_voltage(freq, current_density, parts):
    """Open-loop vctrl noise of a current noise into the filter: S_i |Z|^2."""
    freq = _frequencies(freq)
    impedance = numpy.abs(loop.transimpedance(2j * math.pi * freq, parts)) ** 2
    return _density(freq, current_density, "current density") * impedance


def resistor_voltage(freq, parts, temp_c):
    """Open-loop vctrl noise of R2 and R3 from 4kTR, the pump side open."""
    freq = _frequencies(freq)
    s = 2j * math.pi * freq
    y1, y2, y3 = s * parts.c1, s * parts.c2, s * parts.c3
    thermal = 4 * BOLTZMANN * (temp_c + 273.15)
    # R2 in series with C2; the source sees C2, R2 and the rest (C1 with R3, C3)
    rest = y1 + 1 / (parts.r3 + 1 / y3)
    node_r2 = (1 / (parts.r2 + 1 / y2)) / (1 / (parts.r2 + 1 / y2) + rest)
    divider3 = (1 / y3) / (parts.r3 + 1 / y3)
    from_r2 = numpy.abs(node_r2 * divider3) ** 2 * thermal * parts.r2
    # R3 between the pump node (C1 and the C2 branch) and C3
    left = 1 / (y1 + 1 / (parts.r2 + 1 / y2))
    from_r3 = numpy.abs((1 / y3) / (left + parts.r3 + 1 / y3)) ** 2 * thermal * parts.r3
    return from_r2 + from_r3


def reference_phase(freq, floor_dbc, fref, carrier):
    """Reference phase at a flat floor, multiplied to the carrier: S_phi = (f0 / fref)^2 2 10^(L/10)."""
    freq = _frequencies(freq)
    return numpy.full(freq.size, (carrier / fref) ** 2 * float(from_dbc(floor_dbc)))


def edge_phase(freq, sigma_s, fref, carrier):
    """White edge jitter SIGMA_S on every reference-rate edge, as input phase at the carrier: (2 pi f0)^2 2 sigma^2 / fref."""
    freq = _frequencies(freq)
    if not sigma_s >= 0:
        raise BudgetError(f"edge jitter {sigma_s!r} must not be negative")
    return numpy.full(freq.size, (2 * math.pi * carrier) ** 2 * 2 * sigma_s ** 2 / fref)


# the budget

def budget(freq, sources, open_gain, carrier, band=BAND_HZ):
    """Output phase density and rms jitter of each source and of their sum.

    SOURCES maps a name to (kind, S_phi before the loop) with kind OSCILLATOR or INPUT."""
    freq = _frequencies(freq)
    shaping = shapes(open_gain)
    if shaping[OSCILLATOR].size != freq.size:
        raise BudgetError("open-loop gain and frequencies differ in length")
    if not sources:
        raise BudgetError("no source given")
    shaped, jitter = {}, {}
    for name, (kind, density) in sources.items():
        if kind not in shaping:
            raise BudgetError(f"source {name}: kind {kind!r} is neither {OSCILLATOR} nor {INPUT}")
        shaped[name] = _density(freq, density, f"{name} density") * shaping[kind]
        jitter[name] = jitter_s(freq, shaped[name], carrier, band)
    total = numpy.sum(list(shaped.values()), axis=0)
    return {"density": shaped, "jitter_s": jitter, "total_density": total,
            "total_s": math.sqrt(sum(value ** 2 for value in jitter.values()))}
