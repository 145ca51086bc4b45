"""Noise model of SNIPE: ring phase noise from impulse sensitivity and device noise, and the
random jitter of the locked loop.

Times are in seconds, charges in coulombs, spectra one-sided. The ring's timing deviation x(t)
grows by h(t) * dq for a charge dq injected into a ring node at time t, where h is the impulse
sensitivity in seconds per coulomb and Gamma = -2 pi f0 q_max h in the form of Hajimiri and Lee
("A general theory of phase noise in electrical oscillators"). With a node's drain-current noise
S(t, f) = W(t) + K(t) / f, summed over the ring's M equal nodes and over each node's devices d,

    x' has the spectrum   2 c + B / f,
    c = (M / 2) * sum_d mean_t(h(t)^2 W_d(t))            white FM, period jitter variance c * tau
    B = M * sum_d mean_t(h(t) sqrt(K_d(t)))^2            flicker, through the ISF's mean
    S_x(f) = (2 c + B / f) / (2 pi f)^2
    L(f) = (2 pi f0)^2 S_x(f) / 2 = f0^2 c / f^2 * (1 + f_c / f),   f_c = B / (2 c)

A white source sampled once a reference cycle with rms sigma has S = 2 sigma^2 T_ref up to half
the reference rate. In the loop the ring's timing reaches the output through 1 - H and the
reference and TDC through H, where H is the reference-to-feedback transfer of timing.
"""

import math

import numpy as np

T_REF = 1 / 312.5e6
BAND = (10e3, 100e6)


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _nonnegative(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be a number >= 0, got {value!r}")
    return float(value)


def _samples(name, values, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be two or more finite samples")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} samples, expected {size}")
    return array


# ring

def gamma(h, f0, q_max):
    """Impulse sensitivity in Hajimiri's normalisation from h in seconds per coulomb."""
    return -2 * math.pi * _positive("f0", f0) * _positive("q_max", q_max) * np.asarray(h, float)


def cycle_stats(phase, values, points=720):
    """rms and mean over the cycle of samples at phases (shares of the cycle), interpolated.

    The samples need not be even; a phase that holds two kicks must not count twice.
    """
    phase = _samples("phase", phase)
    values = _samples("values", values, phase.size)
    order = np.argsort(phase % 1.0)
    xp, fp = phase[order] % 1.0, values[order]
    xp = np.concatenate([xp - 1, xp, xp + 1])
    fp = np.concatenate([fp, fp, fp])
    grid = np.interp(np.arange(points) / points, xp, fp)
    return float(np.sqrt(np.mean(grid ** 2))), float(np.mean(grid))


def white_fm(h, white, nodes=8):
    """c (s) from h at the bias points and each device's white density there (A^2/Hz).

    white maps a device to its densities at the same points as h.
    """
    h = _samples("h", h)
    if not white:
        raise ValueError("no device noise given")
    total = sum(np.mean(h ** 2 * _samples(f"white {name}", w, h.size)) for name, w in white.items())
    return nodes / 2 * float(total)


def flicker_fm(h, flicker, nodes=8):
    """B (dimensionless) from h and each device's flicker coefficient K (A^2, S = K / f)."""
    h = _samples("h", h)
    if not flicker:
        raise ValueError("no device noise given")
    total = 0.0
    for name, k in flicker.items():
        k = _samples(f"flicker {name}", k, h.size)
        if np.any(k < 0):
            raise ValueError(f"flicker {name} is negative")
        total += np.mean(h * np.sqrt(k)) ** 2
    return nodes * float(total)


def flicker_corner(c, b):
    """Offset frequency where the 1/f^3 and 1/f^2 parts of L(f) are equal."""
    return _nonnegative("B", b) / (2 * _positive("c", c))


def ring_timing_psd(frequency, c, f_corner):
    """Open-loop timing spectrum of the ring (s^2/Hz)."""
    f = np.asarray(frequency, dtype=float)
    return 2 * _positive("c", c) * (1 + _nonnegative("f_corner", f_corner) / f) / (2 * np.pi * f) ** 2


def phase_noise(frequency, f0, c, f_corner):
    """L(f) of the free-running ring, linear (1/Hz)."""
    return (2 * np.pi * _positive("f0", f0)) ** 2 * ring_timing_psd(frequency, c, f_corner) / 2


def period_jitter(c, tau):
    """rms timing error accumulated over tau by the white-FM part."""
    return math.sqrt(_positive("c", c) * _positive("tau", tau))


# sampled sources

def sampled_psd(rms, t_ref=T_REF):
    """Spectrum of a white timing error drawn once a reference cycle (s^2/Hz)."""
    return 2 * _nonnegative("rms", rms) ** 2 * _positive("t_ref", t_ref)


def quantization_rms(step):
    """rms error of a mid-rise quantizer of the given step."""
    return _positive("step", step) / math.sqrt(12)


# loop

def output_psd(frequency, sources, transfer):
    """Output timing spectrum of each source through the loop.

    sources maps a name to ("ring", (c, f_corner)) or ("ref", rms) for a source at the PFD.
    """
    f = np.asarray(frequency, dtype=float)
    h = np.asarray(transfer(f), dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise ValueError("transfer gave no finite value at some frequency")
    out = {}
    for name, (kind, value) in sources.items():
        if kind == "ring":
            out[name] = ring_timing_psd(f, *value) * np.abs(1 - h) ** 2
        elif kind == "ref":
            out[name] = np.full(f.shape, sampled_psd(value)) * np.abs(h) ** 2
        else:
            raise ValueError(f"source {name}: unknown kind {kind!r}")
    return out


def integrate(frequency, psd):
    """Integral of a spectrum over its log-spaced grid, trapezoid in ln f."""
    f = _samples("frequency", frequency)
    psd = _samples("psd", psd, f.size)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    return float(np.trapezoid(psd * f, np.log(f)))


def jitter_rms_s(sources, transfer, band=BAND, points=4000):
    """rms output jitter over the band and each source's share of its variance."""
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band {band} is not an increasing pair of positive frequencies")
    f = np.logspace(math.log10(low), math.log10(high), points)
    variance = {name: integrate(f, psd) for name, psd in output_psd(f, sources, transfer).items()}
    total = sum(variance.values())
    if not total > 0:
        raise ValueError("the sources give no jitter")
    return math.sqrt(total), {name: value / total for name, value in variance.items()}


def budget_sources(figures, quantization=None):
    """Sources of the loop from the noise bench's figures.

    quantization: the TDC's input-referred residual (s rms) from a model with the staircase in
    its loop, in place of the linear budget's t_tdc / sqrt(12). The staircase's gain is then in
    the model's transfer and only its residual is a source, so the quantization counts once.
    """
    try:
        step = (quantization_rms(figures["tdc_step_s"]) if quantization is None
                else _positive("quantization", quantization))
        return {"dco": ("ring", (figures["dco_c_s"], figures["dco_flicker_corner_hz"])),
                "tdc quantization": ("ref", step),
                "tdc device": ("ref", figures["tdc_rms_s"]),
                "reference": ("ref", figures["ref_rms_s"])}
    except KeyError as error:
        raise ValueError(f"noise figures lack {error}") from None


def measured_transfer(frequency, h, outside):
    """A transfer function of frequency from a model's measured points.

    Between the points: |H| in dB and its unwrapped phase, each linear in log frequency. Below
    the lowest point, 1 - H follows the outside transfer's 1 - H, scaled to meet the lowest
    point; above the highest, H follows the outside H, scaled to meet the highest.
    """
    f = _samples("frequency", frequency)
    try:
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("transfer points must be complex numbers") from None
    if h.shape != f.shape or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ValueError("transfer points must be finite, non-zero and one per frequency")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("transfer frequencies must be positive and increasing")
    x = np.log(f)
    db = 20 * np.log10(np.abs(h))
    angle = np.unwrap(np.angle(h))
    low_error = 1 - complex(np.asarray(outside(np.array([f[0]])))[0])
    high = complex(np.asarray(outside(np.array([f[-1]])))[0])
    if low_error == 0 or high == 0:
        raise ValueError("the outside transfer is degenerate at the ends of the points")
    low_scale = (1 - h[0]) / low_error
    high_scale = h[-1] / high

    def transfer(frequency):
        g = np.asarray(frequency, dtype=float)
        out = np.empty(g.shape, dtype=complex)
        inside = (g >= f[0]) & (g <= f[-1])
        xg = np.log(g[inside])
        out[inside] = 10 ** (np.interp(xg, x, db) / 20) * np.exp(1j * np.interp(xg, x, angle))
        below, above = g < f[0], g > f[-1]
        if np.any(below):
            out[below] = 1 - (1 - np.asarray(outside(g[below]), dtype=complex)) * low_scale
        if np.any(above):
            out[above] = np.asarray(outside(g[above]), dtype=complex) * high_scale
        return out

    return transfer


def worst(results):
    """Name and value of the largest jitter among named results."""
    if not results:
        raise ValueError("no results")
    name = max(results, key=lambda key: results[key])
    return name, results[name]
