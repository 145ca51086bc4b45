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
the reference rate. The first-order sigma-delta moves the ring's timing by 4 t_fine e[j] at its
clk_sd edge j (4 DCO periods apart), with e its residue in LSB, so its timing error is white at
the clk_sd rate: rms 4 t_fine / sqrt(12), S = 2 sigma^2 T_sd. A reference stated as a phase-noise
floor L_ref (dBc/Hz at f_ref) has S = 2 L_ref / (2 pi f_ref)^2 up to half the reference rate.
In the loop the ring's timing and the sigma-delta reach the output through 1 - H and the
reference and TDC through H, where H is the reference-to-feedback transfer of timing.
"""

import math

import numpy as np

T_REF = 1 / 312.5e6
BAND = (10e3, 100e6)
SD_PER_DCO = 4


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


def harmonics(samples, count):
    """Fourier coefficients h_1 ... h_count of samples even over one cycle (two-sided form)."""
    samples = _samples("samples", samples)
    if not 0 < count < samples.size / 2:
        raise ValueError(f"{count} harmonics need more than {2 * count} samples a cycle")
    return np.fft.fft(samples)[1:count + 1] / samples.size


def shaped_fm(h, densities, nodes=8):
    """c (s) of stationary sources that are not white at the node, such as the bank switches,
    which reach it through their capacitors: 2 sum_n |h_n|^2 S_d(n f0) for each device d.

    h is even over one cycle; densities maps a device to its density (A^2/Hz) at f0, 2 f0, ...
    The DC term is left out, since the density falls to zero there.
    """
    if not densities:
        raise ValueError("no device noise given")
    total = 0.0
    for name, density in densities.items():
        density = np.asarray(density, dtype=float)
        if density.ndim != 1 or not density.size or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"density of {name} must be finite values >= 0 at each harmonic")
        total += 2 * float(np.sum(np.abs(harmonics(h, density.size)) ** 2 * density))
    return nodes / 2 * total


def converged(estimates, limit):
    """The fewest bias points whose figures move by at most limit (a share) at twice as many.

    estimates maps a count of points to a dict of figures; returns the count and the largest
    change from each count to the next. None of them converging fails.
    """
    counts = sorted(estimates)
    if len(counts) < 2:
        raise ValueError("convergence needs two or more counts")
    changes = {}
    for low, high in zip(counts[:-1], counts[1:]):
        keys = set(estimates[low]) | set(estimates[high])
        worst = 0.0
        for key in keys:
            try:
                before, after = estimates[low][key], estimates[high][key]
            except KeyError:
                raise ValueError(f"convergence: {key} missing at {low} or {high}") from None
            if not all(isinstance(v, (int, float)) for v in (before, after)):
                raise ValueError(f"convergence: {key} is not a number at {low} or {high}")
            if not (math.isfinite(before) and math.isfinite(after) and before > 0 and after > 0):
                raise ValueError(f"convergence: {key} must be positive at {low} and {high}")
            worst = max(worst, abs(after / before - 1))
        changes[low] = worst
    for count in counts[:-1]:
        if changes[count] <= limit:
            return count, changes
    raise ValueError(f"not converged: changes {', '.join(f'{c}: {v:.1%}' for c, v in changes.items())}"
                     f" against {limit:.0%}")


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


def sigma_delta_rms(t_fine, per_clock=SD_PER_DCO):
    """Open-loop timing error of a first-order sigma-delta on the fine code, one LSB of residue
    spread evenly: per_clock DCO periods a clock, t_fine of period per LSB."""
    return per_clock * _positive("t_fine", t_fine) / math.sqrt(12)


def sigma_delta_source(t_fine, f0, per_clock=SD_PER_DCO):
    """(rms, clock period) of the sigma-delta's timing error at a ring frequency f0."""
    return sigma_delta_rms(t_fine, per_clock), per_clock / _positive("f0", f0)


def floor_psd(floor_dbc, f_carrier=1 / T_REF):
    """Timing spectrum (s^2/Hz) of a phase-noise floor in dBc/Hz at f_carrier."""
    if not (isinstance(floor_dbc, (int, float)) and math.isfinite(floor_dbc) and floor_dbc < 0):
        raise ValueError(f"a phase-noise floor must be a negative dBc/Hz figure, got {floor_dbc!r}")
    return 2 * 10 ** (floor_dbc / 10) / (2 * math.pi * _positive("f_carrier", f_carrier)) ** 2


def floor_dbc(rms, band=BAND, f_carrier=1 / T_REF):
    """The floor in dBc/Hz at f_carrier whose timing error over the band has the given rms."""
    low, high = band
    psd = _positive("rms", rms) ** 2 / (high - low)
    return 10 * math.log10(psd * (2 * math.pi * _positive("f_carrier", f_carrier)) ** 2 / 2)


def floor_cycle_rms(floor_dbc, t_ref=T_REF):
    """rms of a white draw once a reference cycle whose spectrum is the floor."""
    return math.sqrt(floor_psd(floor_dbc, 1 / t_ref) / (2 * _positive("t_ref", t_ref)))


# loop

def output_psd(frequency, sources, transfer):
    """Output timing spectrum of each source through the loop.

    sources maps a name to ("ring", (c, f_corner)) or ("sd", (rms, t_clock)) on the ring's side,
    or to ("ref", rms), ("floor", dBc/Hz at the reference) or ("psd", spectrum of f) at the PFD.
    """
    f = np.asarray(frequency, dtype=float)
    h = np.asarray(transfer(f), dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise ValueError("transfer gave no finite value at some frequency")
    out = {}
    for name, (kind, value) in sources.items():
        if kind == "ring":
            out[name] = ring_timing_psd(f, *value) * np.abs(1 - h) ** 2
        elif kind == "sd":
            rms, clock = value
            out[name] = np.full(f.shape, sampled_psd(rms, clock)) * np.abs(1 - h) ** 2
        elif kind == "ref":
            out[name] = np.full(f.shape, sampled_psd(value)) * np.abs(h) ** 2
        elif kind == "floor":
            out[name] = np.full(f.shape, floor_psd(value)) * np.abs(h) ** 2
        elif kind == "psd":
            psd = np.asarray(value(f), dtype=float)
            if psd.shape != f.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
                raise ValueError(f"source {name}: its spectrum is not finite and >= 0")
            out[name] = psd * np.abs(h) ** 2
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

    quantization: the TDC's input-referred residual from a model with the staircase in its loop,
    as an rms (s, white once a cycle) or as its spectrum (a function of f, s^2/Hz), in place of
    the linear budget's t_tdc / sqrt(12). The staircase's gain is then in the model's transfer
    and only its residual is a source, so the quantization counts once. In a bang-bang loop the
    residual holds the limit cycle as well.
    """
    try:
        if quantization is None:
            step = ("ref", quantization_rms(figures["tdc_step_s"]))
        elif callable(quantization):
            step = ("psd", quantization)
        else:
            step = ("ref", _positive("quantization", quantization))
        return {"dco": ("ring", (figures["dco_c_s"], figures["dco_flicker_corner_hz"])),
                "sigma-delta": ("sd", sigma_delta_source(figures["t_fine_s"], figures["f0_hz"])),
                "tdc quantization": step,
                "tdc device": ("ref", figures["tdc_rms_s"]),
                "reference": ("floor", figures["ref_floor_dbc"])}
    except KeyError as error:
        raise ValueError(f"noise figures lack {error}") from None


def sample_columns(series, what):
    """Series sampled once a reference cycle, as finite columns of 256 or more samples."""
    try:
        x = np.asarray(series, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be numbers") from None
    if x.ndim == 1:
        x = x[:, None]
    if x.ndim != 2 or x.shape[0] < 256 or not np.all(np.isfinite(x)):
        raise ValueError(f"{what} must be finite columns of 256 or more samples")
    return x


def residual_spectrum(series, t_ref=T_REF, bins=48, band=(1e4, 1 / (2 * T_REF))):
    """One-sided spectrum (s^2/Hz) of residual series sampled once a reference cycle, averaged
    over the series (columns) and over log-spaced bins, as a function of frequency.

    Below the lowest bin it holds the lowest bin's level, above the highest the highest's.
    """
    x = sample_columns(series, "residual series")
    count = x.shape[0]
    x = x - x.mean(axis=0)
    spectrum = np.mean(np.abs(np.fft.rfft(x, axis=0)) ** 2, axis=1) * 2 * t_ref / count
    f = np.fft.rfftfreq(count, t_ref)
    edges = np.logspace(math.log10(max(band[0], f[1])), math.log10(band[1]), bins + 1)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (f >= low) & (f < high)
        if np.any(inside):
            centres.append(math.sqrt(low * high))
            levels.append(float(np.mean(spectrum[inside])))
    if len(centres) < 2:
        raise ValueError("residual series too short for a spectrum")
    centres, levels = np.log(centres), np.array(levels)

    def psd(frequency):
        return np.interp(np.log(np.asarray(frequency, dtype=float)), centres, levels)

    return psd


def band_rms(series, band=BAND, t_ref=T_REF):
    """rms of series sampled once a reference cycle (columns averaged) within the band, from
    the periodogram; the band must lie inside what the series resolves."""
    x = sample_columns(series, "series")
    count = x.shape[0]
    low, high = band
    if not (1 / (count * t_ref) < low < high <= 1 / (2 * t_ref)):
        raise ValueError(f"band {band} is not inside what {count} cycles resolve")
    x = x - x.mean(axis=0)
    power = np.mean(np.abs(np.fft.rfft(x, axis=0)) ** 2, axis=1) * 2 / count ** 2
    f = np.fft.rfftfreq(count, t_ref)
    inside = (f >= low) & (f <= high)
    return float(math.sqrt(np.sum(power[inside])))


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
