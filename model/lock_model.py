"""Reference-cycle model of the SNIPE loop in lock, with the TDC staircase measured at the corner,
the RTL's quantized PI filter and sigma-delta, the real latency at each N, and injected noise.

Times are in seconds, codes in fine LSB, m counts DCO periods from fb edge 0. With
e[k] = t_fb[k] - t_ref[k] (fb late positive) and u[k] the TDC's input noise:

    d[k]   = +(2 * #{P < e[k] + u[k]} + 1)     if e[k] + u[k] > e_s      staircase, fb late
           = -(2 * #{Q > e[k] + u[k]} + 1)     otherwise                 staircase, fb early
    I[k]   = clamp(I[k-1] - Ki * d[k])                                   15 fraction bits
    c[k]   = clamp(I[k] - Kp * d[k])
    w[k]   = floor(32 * c[k]) / 32                                       word to the sigma-delta
    j[k]   = floor((k N + N/2 - s0) / 4) + 3        clk_sd edge that loads w[k]: the third edge
                                                    after the falling reference edge
    f(m)   = floor(w) + carry(residue + frac(w))    at each clk_sd edge m = 4 j + s0
    t_fb[k+1] - t_fb[k] = T_REF + t_fine * integral over cycle k of (f(m) - c0) dm + v[k]
    t_ref[k] = k T_REF + A sin(2 pi f k T_REF) + x[k]

P and Q are the measured tap edges on the late and early sides and e_s the sign's threshold;
c0 is the fine code whose period is T_REF / N; v[k] is the DCO's white FM, variance c * T_REF a
cycle; u[k] and x[k] are white. The sign detector's mean gain is sqrt(2/pi) / sigma for an error
of rms sigma, which the linear model stands in for with t_tdc = sigma * sqrt(2 pi).
"""

import math

import numpy as np

import loop_model

T_REF = 1 / 312.5e6
TAPS = 16
FRAC = 15
SD_FRAC = 5
CODE_MAX = 127 << FRAC
SD_PER_DCO = 4
WARMUP = 1024
CHUNK = 512


class Staircase:
    """Tap edges of the TDC on both sides of its sign threshold."""

    def __init__(self, threshold, late, early, measured):
        self.threshold = float(threshold)
        self.late = np.sort(np.asarray(late, dtype=float))
        self.early = np.sort(np.asarray(early, dtype=float))[::-1]
        self.measured = measured
        if self.late.size != TAPS or self.early.size != TAPS:
            raise ValueError("a staircase has 16 edges a side")
        if self.late[0] <= self.threshold or self.early[0] >= self.threshold:
            raise ValueError("tap edges must lie beyond the sign threshold")

    @classmethod
    def from_readings(cls, offsets, taps, signs):
        """Edges halfway between readings; edges beyond the sweep continue at the mean step."""
        offsets = np.asarray(offsets, dtype=float)
        taps = np.asarray(taps)
        signs = np.asarray(signs)
        if not (offsets.ndim == 1 and offsets.size == taps.size == signs.size and offsets.size >= 8):
            raise ValueError("staircase: offsets, taps and signs must be equal lists of 8 or more")
        if not np.all(np.isfinite(offsets)):
            raise ValueError("staircase: an offset is not a number")
        if not (np.all(np.isin(signs, (0, 1))) and np.all((taps >= 0) & (taps <= TAPS))
                and np.all(np.asarray(taps, dtype=float) == np.round(taps))):
            raise ValueError("staircase: taps must be 0..16 and signs 0 or 1")
        order = np.argsort(offsets)
        offsets, taps, signs = offsets[order], taps[order].astype(int), signs[order].astype(int)
        # threshold with the fewest wrong signs
        cuts = (offsets[:-1] + offsets[1:]) / 2
        wrong = [np.sum(signs[offsets < cut] == 1) + np.sum(signs[offsets > cut] == 0) for cut in cuts]
        threshold = float(cuts[int(np.argmin(wrong))])
        step = mean_step(offsets - threshold, taps, signs)
        late = _edges(offsets[offsets > threshold] - threshold, taps[offsets > threshold], step)
        early = _edges(threshold - offsets[offsets < threshold][::-1],
                       taps[offsets < threshold][::-1], step)
        stair = cls(threshold, threshold + late[0], threshold - early[0],
                    {"late": late[1], "early": early[1], "wrong_signs": int(min(wrong))})
        return stair

    def read(self, error):
        """Reading d in half-steps, sign * (2 * taps + 1)."""
        error = np.asarray(error, dtype=float)
        late = 2 * np.searchsorted(self.late, error, side="left") + 1
        early = -(2 * np.searchsorted(-self.early, -error, side="left") + 1)
        return np.where(error > self.threshold, late, early).astype(np.int64)


def _edges(distance, taps, step):
    """Edge of tap k: halfway between the last reading below k taps and the first at k or more."""
    if distance.size < 2:
        raise ValueError("staircase: fewer than two readings on one side")
    edges, measured = [], 0
    for k in range(1, TAPS + 1):
        above = np.nonzero(taps >= k)[0]
        if above.size:
            first = above[0]
            edges.append((distance[first - 1] + distance[first]) / 2 if first else distance[0] / 2)
            measured += 1
        else:
            edges.append((edges[-1] if edges else 0.0) + step)
    return np.maximum.accumulate(np.array(edges)), measured


def mean_step(offsets, taps, signs):
    """Mean tap step, |offset| = (taps + 1/2) * step over the readings below saturation."""
    offsets = np.abs(np.asarray(offsets, dtype=float))
    taps = np.asarray(taps, dtype=float)
    keep = taps < TAPS
    if keep.sum() < 2:
        raise ValueError("staircase: fewer than two readings below saturation")
    return float(np.sum(offsets[keep] * (taps[keep] + 0.5)) / np.sum((taps[keep] + 0.5) ** 2))


def gain_units(mantissa, shift, scale=16):
    """A gain in integrator units (2^-15 LSB), as the RTL shifts it, times scale/16 (10/N).

    The RTL cuts the scaled term of each reading toward zero; the model takes only gains for
    which that cut is exact, so that the term is linear in d.
    """
    if not (0 <= mantissa <= 15 and 0 <= shift <= FRAC):
        raise ValueError(f"gain {mantissa}/2^{shift} is outside the register's range")
    if not (isinstance(scale, int) and 0 < scale < 32):
        raise ValueError(f"scale {scale!r} is not a 5-bit sixteenths factor")
    units, rest = divmod((mantissa * scale) << (FRAC - shift), 16)
    if rest:
        raise ValueError(f"gain {mantissa}/2^{shift} at scale {scale}/16 is not a whole number of"
                         " integrator units, so the RTL's cut is not linear")
    return units


def simulate(lanes, stair, sources, cycles, seed, record=None):
    """Errors e[k] and fb deviations t_fb[k] - k T_REF, cycles x lanes, from equilibrium.

    lanes holds equal-length arrays: n, t_fine, code0, s0 (clk_sd phase in DCO periods),
    kp and ki (integrator units), amp and freq of the reference modulation, and optionally
    stream, the noise draw that a lane takes (lanes of one stream see the same noise). A dict
    given as record receives the detector's input e + u ("input") and its readings d ("reading").
    """
    errors, outputs, refs, inputs, readings = [], [], [], [], []
    for chunk in run(lanes, stair, sources, cycles, seed):
        errors.append(chunk["error"])
        outputs.append(chunk["output"])
        refs.append(chunk["ref"])
        inputs.append(chunk["input"])
        readings.append(chunk["reading"])
    if record is not None:
        record["input"] = np.concatenate(inputs)
        record["reading"] = np.concatenate(readings)
    return np.concatenate(errors), np.concatenate(outputs), np.concatenate(refs)


def run(lanes, stair, sources, cycles, seed):
    """The model CHUNK cycles at a time, from equilibrium: a dict a chunk with its cycles ks and
    cycles x lanes arrays of errors, outputs (fb deviation), reference offsets, detector inputs
    and readings. The noise is drawn a chunk at a time, one column a stream."""
    n = np.asarray(lanes["n"], dtype=np.int64)
    count = n.size
    t_fine = np.asarray(lanes["t_fine"], dtype=float)
    code0 = np.asarray(lanes["code0"], dtype=float)
    s0 = np.asarray(lanes["s0"], dtype=float)
    kp = np.asarray(lanes["kp"], dtype=np.int64)
    ki = np.asarray(lanes["ki"], dtype=np.int64)
    amp = np.asarray(lanes["amp"], dtype=float)
    omega = 2 * np.pi * np.asarray(lanes["freq"], dtype=float) * T_REF
    stream = np.asarray(lanes.get("stream", np.arange(count)), dtype=np.int64)
    if stream.shape != (count,) or np.any(stream < 0):
        raise ValueError("stream must give each lane a noise draw of zero or more")
    streams = int(stream.max()) + 1 if count else 0
    for key in ("dco_c_s", "tdc_rms_s", "ref_rms_s"):
        value = sources.get(key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"noise source {key} must be a number of zero or more, got {value!r}")
    scales = np.array([sources["ref_rms_s"], sources["tdc_rms_s"],
                       math.sqrt(sources["dco_c_s"] * T_REF)])[:, None, None]
    rng = np.random.default_rng(seed)

    integ = np.round(code0 * 2 ** FRAC).astype(np.int64)
    word_reg = integ >> (FRAC - SD_FRAC)
    fine = word_reg >> SD_FRAC
    residue = np.zeros(count, dtype=np.int64)
    words = np.repeat(word_reg[None, :], 3, axis=0)
    deviation = np.zeros(count)
    for first in range(0, cycles, CHUNK):
        ks = np.arange(first, min(first + CHUNK, cycles))
        draws = (scales * rng.standard_normal((3, ks.size, streams)))[:, :, stream]
        ref = amp * np.sin(omega * ks[:, None]) + draws[0]
        tdc_noise, dco_noise = draws[1], draws[2]
        errors = np.empty((ks.size, count))
        outputs = np.empty((ks.size, count))
        readings = np.empty((ks.size, count), dtype=np.int64)
        duration, tail, hit, load1, load2 = schedule(n, s0, ks)
        for i, k in enumerate(ks):
            outputs[i] = deviation
            errors[i] = deviation - ref[i]
            d = stair.read(errors[i] + tdc_noise[i])
            readings[i] = d
            integ = np.minimum(np.maximum(integ - ki * d, 0), CODE_MAX)
            code = np.minimum(np.maximum(integ - kp * d, 0), CODE_MAX)
            words[k % 3] = code >> (FRAC - SD_FRAC)
            older, oldest = words[(k - 1) % 3], words[(k - 2) % 3]
            # fine code over the cycle, one clk_sd edge at a time
            area = np.zeros(count)
            for q in range(4):
                area += (fine - code0) * duration[i, q]
                word_reg = np.where(load1[i, q], older, word_reg)
                word_reg = np.where(load2[i, q], oldest, word_reg)
                total = residue + (word_reg & 31)
                whole = word_reg >> SD_FRAC
                step = whole + ((total >> SD_FRAC) & (whole != 127))
                if q < 2:
                    fine, residue = step, total & 31
                else:
                    fine = np.where(hit[i, q], step, fine)
                    residue = np.where(hit[i, q], total & 31, residue)
            area += (fine - code0) * tail[i]
            deviation = deviation + t_fine * area + dco_noise[i]
        yield {"ks": ks, "error": errors, "output": outputs, "ref": ref,
               "input": errors + tdc_noise, "reading": readings}


def schedule(n, s0, ks):
    """clk_sd edges of cycles ks, up to four a cycle (N <= 15): the time at each code before the
    edge, the time after the last, which edges exist, and which load the word of k-1 or k-2."""
    k = np.asarray(ks)[:, None, None]
    q = np.arange(4)[None, :, None]
    start = k * n
    j0 = np.ceil((start - s0) / SD_PER_DCO)
    edge = SD_PER_DCO * (j0 + q) + s0
    hit = edge < start + n
    before = np.concatenate([np.broadcast_to(start, edge[:, :1].shape), edge[:, :-1]], axis=1)
    duration = np.where(hit, edge - before, 0.0)
    tail = (start + n)[:, 0] - np.max(np.where(hit, edge, -np.inf), axis=1)

    def loads(cycle):
        return np.floor((cycle * n + n / 2 - s0) / SD_PER_DCO) + 3

    load1 = hit & (loads(k - 1) == j0 + q) & (k >= 1)
    load2 = hit & (loads(k - 2) == j0 + q) & (k >= 2)
    if not np.all(hit[:, :2]):
        raise ValueError("fewer than two clk_sd edges in a reference cycle")
    return duration, tail, hit, load1, load2


def mean_latency(n, s0):
    """Mean delay from a compared edge to the clk_sd edge that loads its word, in seconds."""
    k = np.arange(4 * 15)
    start = k * n
    load = SD_PER_DCO * (np.floor((start + n / 2 - s0) / SD_PER_DCO) + 3) + s0
    return float(np.mean(load - start)) * T_REF / n


# transfer

def coherent(frequencies, cycles):
    """Frequencies moved to a whole number of periods in the window."""
    bins = np.maximum(np.round(np.asarray(frequencies) * cycles * T_REF), 1)
    return bins / (cycles * T_REF)


def transfer(outputs, modulation, frequency):
    """Output phase over reference phase at one frequency, by correlation."""
    k = np.arange(len(outputs))
    probe = np.exp(-2j * np.pi * frequency * k * T_REF)
    reference = np.sum(np.asarray(modulation) * probe)
    if abs(reference) == 0:
        raise ValueError("no modulation to correlate with")
    return complex(np.sum(np.asarray(outputs) * probe) / reference)


def bandwidth_3db(frequency, magnitude):
    """First -3 dB crossing of |H|, interpolated in dB over log frequency; None above the grid."""
    frequency = np.asarray(frequency, dtype=float)
    db = 20 * np.log10(np.asarray(magnitude, dtype=float))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("bandwidth needs two or more rising frequencies")
    limit = -10 * math.log10(2)
    below = np.nonzero(db < limit)[0]
    if not below.size:
        return None
    i = below[0]
    if i == 0:
        raise ValueError("the transfer is below -3 dB at the lowest frequency")
    x0, x1 = math.log(frequency[i - 1]), math.log(frequency[i])
    return float(math.exp(x0 + (limit - db[i - 1]) * (x1 - x0) / (db[i] - db[i - 1])))


def peaking_db(frequency, magnitude):
    """Largest |H| in dB, refined by a parabola through the largest point and its neighbours.

    |H| is 1 at DC, below the grid, so a response that only falls has 0 dB.
    """
    x = np.log(np.asarray(frequency, dtype=float))
    db = 20 * np.log10(np.asarray(magnitude, dtype=float))
    i = int(np.argmax(db))
    top = db[i]
    if 0 < i < db.size - 1:
        a, b, c = np.polyfit(x[i - 1:i + 2], db[i - 1:i + 2], 2)
        if a < 0:
            top = max(top, np.polyval([a, b, c], -b / (2 * a)))
    return float(max(top, 0.0))


def worst(values, largest=True):
    """Worst value over the ratios (a dict), with its ratio; None (unmeasured) is the worst."""
    if not values:
        raise ValueError("no values to pick from")
    for key, value in values.items():
        if value is None:
            return None, key
    key = (max if largest else min)(values, key=values.get)
    return values[key], key


def staircase_gain(stair, sigma):
    """Mean reading per second of error for a Gaussian input of rms sigma about the threshold.

    Each edge is a jump of 2 in d, so the gain is sum(2 phi((edge - e_s) / sigma) / sigma);
    the threshold alone gives the sign detector's sqrt(2/pi) / sigma.
    """
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"sigma must be positive, got {sigma!r}")
    edges = np.concatenate([[stair.threshold], stair.late, stair.early]) - stair.threshold
    return float(np.sum(2 * np.exp(-0.5 * (edges / sigma) ** 2) / math.sqrt(2 * math.pi)) / sigma)


def equivalent_step(stair, sigma):
    """The TDC step of the linear model (d = 2 e / t_tdc) that has the staircase's gain at sigma."""
    return 2 / staircase_gain(stair, sigma)


def quantization(inputs, readings):
    """Equivalent step and input-referred residual of the TDC from its inputs and readings.

    The readings are split as d = g x + r with r uncorrelated with the input x (least squares),
    so the equivalent step is 2 / g and the residual, referred to the input, q = r / g. A fine
    uniform staircase gives its step and step / sqrt(12); a sign detector on a Gaussian input of
    rms sigma gives sigma sqrt(2 pi) and sigma sqrt(pi / 2 - 1).
    """
    try:
        x = np.asarray(inputs, dtype=float).ravel()
        d = np.asarray(readings, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError("quantization: inputs and readings must be numbers") from None
    if x.size < 2 or d.size != x.size or not (np.all(np.isfinite(x)) and np.all(np.isfinite(d))):
        raise ValueError("quantization: inputs and readings must be equal, finite series")
    power = float(np.dot(x, x))
    g = float(np.dot(d, x)) / power if power > 0 else 0.0
    if not g > 0:
        raise ValueError("quantization: the readings do not follow the input's sign")
    residual = d / g - x
    return 2 / g, float(np.sqrt(np.mean(residual ** 2)))


def describing_bandwidth(t_fine, step, n, kp, ki):
    """Linear z-domain bandwidth and peaking with an equivalent TDC step."""
    return loop_model.bandwidth(t_fine, step, n, kp, ki)


# bandwidth and peaking in lock

FREQUENCIES = np.array([1, 2, 3, 5, 7, 10, 13, 16, 20, 25, 30, 40, 50, 60]) * 1e6
PHASES = (0.5, 1.5, 2.5, 3.5)


def phases(n):
    """clk_sd phases that give distinct runs: all four when 4 divides N, two when 2 does, else one.

    The phase of the clk_sd edges against fb edge 0 is not modelled, so every distinct one is run.
    """
    return PHASES[:{0: 4, 2: 2}.get(n % 4, 1)]


WINDOW = 2 ** 15
SEEDS = 4
PROBE_SHARE = 1 / 4


def _lanes(groups, dco, gains, seeds, amps, grid):
    """One lane a group, seed and probe frequency; the lanes of a group and seed share a stream."""
    lanes = {key: [] for key in ("n", "t_fine", "code0", "s0", "kp", "ki", "amp", "freq", "stream")}
    for index, (n, s0) in enumerate(groups):
        for seed in range(seeds):
            for frequency in grid:
                for key, value in (("n", n), ("t_fine", dco[n]["t_fine"]), ("code0", dco[n]["code0"]),
                                   ("s0", s0), ("kp", gains[n][0]), ("ki", gains[n][1]),
                                   ("amp", amps[(n, s0)]), ("freq", frequency),
                                   ("stream", index * seeds + seed)):
                    lanes[key].append(value)
    return lanes


def locked_figures(ratios, dco, gains, stair, sources, seed=1, window=WINDOW,
                   frequencies=FREQUENCIES, share=PROBE_SHARE, seeds=SEEDS):
    """Bandwidth, peaking and the error's sigma at each ratio and clk_sd phase, with a fixed probe.

    dco maps each ratio to its t_fine and code0; gains maps each ratio to (kp, ki) in integrator
    units. A first run without modulation gives sigma at each ratio and phase, over `seeds` noise
    streams from `seed`. The second run modulates the reference by share * sigma at each probe
    frequency, with the same streams, and the transfer is the correlation with the modulation of
    the output less the unprobed run's, which has the same noise and none of the probe's signal.
    """
    if not 0 < share <= PROBE_SHARE:
        raise ValueError(f"probe share {share!r} must be above 0 and at most {PROBE_SHARE}")
    if not (isinstance(seeds, int) and seeds >= 2):
        raise ValueError("the transfer needs two or more seeds")
    grid = coherent(frequencies, window)
    if np.any(np.diff(grid) <= 0):
        raise ValueError("the frequencies fall on one bin")
    groups = [(n, s0) for n in ratios for s0 in phases(n)]
    cycles = WARMUP + window

    # no probe
    quiet = _lanes(groups, dco, gains, seeds, {group: 0.0 for group in groups}, grid[:1])
    unprobed = np.empty((window, len(groups) * seeds))
    sums = np.zeros((4, len(groups) * seeds))
    for chunk in run(quiet, stair, sources, cycles, seed):
        keep = chunk["ks"] >= WARMUP
        e, x, d = chunk["error"][keep], chunk["input"][keep], chunk["reading"][keep]
        unprobed[chunk["ks"][keep] - WARMUP] = chunk["output"][keep]
        sums += [np.sum(e * e, 0), np.sum(x * x, 0), np.sum(d * x, 0), np.sum(d * d, 0)]
    sums = sums.reshape(4, len(groups), seeds).sum(axis=2)
    sigma = np.sqrt(sums[0] / (window * seeds))

    # fixed probe
    amps = {group: share * float(sigma[index]) for index, group in enumerate(groups)}
    probed = _lanes(groups, dco, gains, seeds, amps, grid)
    stream = np.asarray(probed["stream"])
    amp = np.asarray(probed["amp"])
    omega = 2 * np.pi * np.asarray(probed["freq"]) * T_REF
    response = np.zeros(stream.size, dtype=complex)
    reference = np.zeros(stream.size, dtype=complex)
    power = np.zeros(stream.size)
    for chunk in run(probed, stair, sources, cycles, seed):
        keep = chunk["ks"] >= WARMUP
        k = chunk["ks"][keep][:, None]
        phasor = np.exp(-1j * omega * k)
        difference = chunk["output"][keep] - unprobed[k[:, 0] - WARMUP][:, stream]
        response += np.sum(difference * phasor, 0)
        reference += np.sum(amp * np.sin(omega * k) * phasor, 0)
        power += np.sum(chunk["error"][keep] ** 2, 0)
    shape = (len(groups), seeds, grid.size)
    response, reference = response.reshape(shape), reference.reshape(shape)
    if np.any(np.abs(reference) == 0):
        raise ValueError("no modulation to correlate with")
    power = power.reshape(shape)

    result = {}
    for index, group in enumerate(groups):
        h = response[index].sum(0) / reference[index].sum(0)
        gain = np.abs(h)
        # leave-one-seed-out bandwidths: the spread that the seeds leave
        bw = bandwidth_3db(grid, gain)
        spread = []
        for drop in range(seeds):
            rest = [j for j in range(seeds) if j != drop]
            spread.append(bandwidth_3db(grid, np.abs(response[index, rest].sum(0)
                                                     / reference[index, rest].sum(0))))
        error = (None if bw is None or None in spread else
                 float(math.sqrt((seeds - 1) * np.mean((np.array(spread) - np.mean(spread)) ** 2))))
        g = sums[2, index] / sums[1, index]
        if not g > 0:
            raise ValueError(f"N = {group[0]}: the readings do not follow the input's sign")
        samples = window * seeds
        residual = math.sqrt(max(sums[3, index] / g ** 2 - 2 * sums[2, index] / g + sums[1, index],
                                 0.0) / samples)
        result[group] = {"sigma": float(sigma[index]),
                         "sigma_probe": float(np.sqrt(power[index].mean() / window)),
                         "amp": amps[group], "bw": bw, "bw_error": error,
                         "peaking_db": peaking_db(grid, gain), "gain": gain, "h": h,
                         "step": 2 / g, "quantization": residual}
    return result


def by_ratio(result):
    """Worst over the clk_sd phases at each ratio: highest bandwidth and peaking, largest sigma;
    the transfer and the TDC's residual of the phase with the highest peaking."""
    ratios = sorted({n for n, _ in result})
    out = {}
    for n in ratios:
        rows = [value for (m, _), value in result.items() if m == n]
        bws = [row["bw"] for row in rows]
        errors = [row.get("bw_error") for row in rows]
        peak = max(rows, key=lambda row: row["peaking_db"])
        out[n] = {"bw": None if None in bws else max(bws), "peaking_db": peak["peaking_db"],
                  "sigma": max(row["sigma"] for row in rows),
                  "sigma_probe": max(row.get("sigma_probe", row["sigma"]) for row in rows),
                  "amp": min(row.get("amp", 0.0) for row in rows),
                  "bw_error": None if None in errors else max(errors), "gain": peak["gain"],
                  "h": peak["h"], "step": peak["step"], "quantization": peak["quantization"]}
    return out
