"""Reference-cycle model of the SNIPE loop: TDC, PI filter of snipe_ctrl, DCO and latency.

Times are in seconds and codes in fine LSB. With e[k] = t_fb[k] - t_ref[k] the loop is

    d[k]    = sign(e[k]) * (2 * min(floor(|e[k]| / t_tdc), 16) + 1)     (half-steps)
    I[k]    = I[k-1] - Ki * d[k]
    c[k]    = I[k] - Kp * d[k]
    e[k+1]  = e[k] + N * t_fine * (a * c[k-2] + (1 - a) * c[k-1]) - (r[k+1] - r[k])

where t_fine is the DCO period step per fine LSB, r the reference edge offset, and a the share
of a reference cycle for which the older code still holds. The code of edge k is reckoned on the
falling edge and reaches the DCO through the sigma-delta's synchroniser LATENCY after edge k.
After a restart the logic takes no update at the first compared edge (d[0] = 0, and the lock
rule does not count it), since that reading comes with fb beyond the TDC's range and settles
after the update's capture (SNIPE design review, DR36).
"""

import math

import numpy as np

T_REF = 1 / 312.5e6
TAPS = 16


def latency(n):
    """Delay from a compared edge to its code at the DCO: half a cycle and 2.5 clk_sd cycles."""
    return T_REF / 2 + 2.5 * 4 * T_REF / n


def older_share(n):
    a = latency(n) / T_REF - 1
    if not 0 <= a <= 1:
        raise ValueError(f"latency {latency(n):.3e} s is not within one to two reference cycles")
    return a


def _check(t_fine, t_tdc, n):
    for name, value in (("t_fine", t_fine), ("t_tdc", t_tdc)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    if not isinstance(n, int) or not 8 <= n <= 15:
        raise ValueError(f"n must be an integer 8..15, got {n!r}")


# snipe_ctrl: both pairs scaled by 10/N in sixteenths; the pair in use until the first lock
# (GAIN) and from it until lol or a new start (LOCKGAIN), at reset
SCALE = {8: 20, 9: 18, 10: 16, 11: 15, 12: 13, 13: 12, 14: 11, 15: 11}
SCALE_BITS = 4
GAIN_RESET = {"kp_m": 1, "kp_s": 2, "ki_m": 1, "ki_s": 6}
LOCK_GAIN_RESET = {"kp_m": 1, "kp_s": 4, "ki_m": 1, "ki_s": 10}


def gain(mantissa, shift):
    return mantissa / 2 ** shift


def scaled_gain(mantissa, shift, n):
    """A gain as snipe_ctrl applies it at ratio n: mantissa * 2^-shift * SCALE[n] / 16."""
    if n not in SCALE:
        raise ValueError(f"n must be an integer 8..15, got {n!r}")
    return gain(mantissa, shift) * SCALE[n] / 2 ** SCALE_BITS


def register_word(gains):
    """The 16-bit GAIN or LOCKGAIN word of a pair."""
    for key in ("kp_m", "kp_s", "ki_m", "ki_s"):
        if not 0 <= gains[key] <= 15:
            raise ValueError(f"{key} = {gains[key]!r} outside 0..15")
    return gains["kp_m"] << 12 | gains["kp_s"] << 8 | gains["ki_m"] << 4 | gains["ki_s"]


def open_loop(omega, t_fine, t_tdc, n, kp, ki):
    """Open-loop gain at angular frequencies omega (rad/s)."""
    z = np.exp(1j * np.asarray(omega) * T_REF)
    a = older_share(n)
    filter_ = kp + ki / (1 - 1 / z)
    return n * t_fine * (2 / t_tdc) * filter_ * (a / z ** 2 + (1 - a) / z) / (z - 1)


def closed_loop(frequency, t_fine, t_tdc, n, kp, ki):
    """Reference-to-feedback phase transfer at frequencies in hertz."""
    loop = open_loop(2 * np.pi * np.asarray(frequency), t_fine, t_tdc, n, kp, ki)
    return loop / (1 + loop)


def bandwidth(t_fine, t_tdc, n, kp, ki):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop, None when it is unstable."""
    if not stable(t_fine, t_tdc, n, kp, ki):
        return None, None
    frequency = np.logspace(4, math.log10(0.5 / T_REF), 4000)
    magnitude = np.abs(closed_loop(frequency, t_fine, t_tdc, n, kp, ki))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if not below.size:
        return None, None
    return float(frequency[below[0]]), float(20 * np.log10(magnitude.max()))


def phase_margin(t_fine, t_tdc, n, kp, ki):
    """Linear phase margin (degrees) at the open loop's unity-gain crossing, with the TDC's mean
    gain 2/t_tdc and the latency at n; None when the loop is unstable or never crosses."""
    _check(t_fine, t_tdc, n)
    if not stable(t_fine, t_tdc, n, kp, ki):
        return None
    omega = 2 * np.pi * np.logspace(4, math.log10(0.5 / T_REF), 2000)
    above = np.abs(open_loop(omega, t_fine, t_tdc, n, kp, ki)) >= 1
    cross = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or not cross.size:
        return None
    low, high = omega[cross[0]], omega[cross[0] + 1]
    for _ in range(60):
        mid = math.sqrt(low * high)
        over = abs(open_loop(mid, t_fine, t_tdc, n, kp, ki)) >= 1
        low, high = (mid, high) if over else (low, mid)
    angle = math.degrees(np.angle(open_loop(low, t_fine, t_tdc, n, kp, ki)))
    return 180 + angle


# floor on GAIN's linear phase margin at every N and corner: after lol the loop runs GAIN near
# lock (SNIPE design review, DR42)
GAIN_MARGIN_FLOOR = 40.0


def gain_phase_margin(t_fines, t_tdc, gains):
    """Worst linear phase margin of a register pair as the logic scales it, over the ratios of
    t_fines ({N: t_fine}), and the N where it falls. An unstable ratio raises ValueError."""
    if not t_fines:
        raise ValueError("no ratio to take the phase margin at")
    worst = None
    for n in sorted(t_fines):
        kp = scaled_gain(gains["kp_m"], gains["kp_s"], n)
        ki = scaled_gain(gains["ki_m"], gains["ki_s"], n)
        margin = phase_margin(t_fines[n], t_tdc, n, kp, ki)
        if margin is None:
            raise ValueError(f"the loop at N = {n} is unstable or has no unity-gain crossing")
        if worst is None or margin < worst[0]:
            worst = (margin, n)
    return worst


def stable(t_fine, t_tdc, n, kp, ki):
    """Poles of the closed loop inside the unit circle."""
    a = older_share(n)
    k = n * t_fine * 2 / t_tdc
    # (z - 1)^2 z^2 + k ((kp + ki) z - kp) (a + (1 - a) z) = 0
    char = np.polymul([1, -2, 1], [1, 0, 0])
    feedback = k * np.polymul([kp + ki, -kp], [1 - a, a])
    char = np.polyadd(char, feedback)
    return bool(np.all(np.abs(np.roots(char)) < 1))


def damping(t_fine, t_tdc, n, kp, ki):
    """Damping of the continuous equivalent, zeta = g_p / (2 sqrt(g_i))."""
    g = n * t_fine * 2 / t_tdc
    return g * kp / (2 * math.sqrt(g * ki))


def design_gains(t_fine, t_tdc, n, target=10e6, zeta=1.2):
    """Mantissa and shift of Kp and Ki nearest to the target bandwidth and damping."""
    _check(t_fine, t_tdc, n)
    best = None
    for kp_m in range(1, 16):
        for kp_s in range(0, 16):
            kp = gain(kp_m, kp_s)
            for ki_m in range(1, 16):
                for ki_s in range(0, 16):
                    ki = gain(ki_m, ki_s)
                    z = damping(t_fine, t_tdc, n, kp, ki)
                    if abs(z - zeta) > 0.15:
                        continue
                    bw, peak = bandwidth(t_fine, t_tdc, n, kp, ki)
                    if bw is None:
                        continue
                    cost = abs(bw / target - 1) + abs(z - zeta) / zeta
                    if best is None or cost < best["cost"]:
                        best = {"kp_m": kp_m, "kp_s": kp_s, "ki_m": ki_m, "ki_s": ki_s,
                                "bw": bw, "peaking_db": peak, "zeta": z, "cost": cost}
    if best is None:
        raise ValueError("no gain setting gives a stable loop near the target")
    return best


def tdc_reading(error, t_tdc):
    """Mid-rise reading d in half-steps, saturated at 16 taps."""
    taps = min(int(abs(error) // t_tdc), TAPS)
    return (2 * taps + 1) if error > 0 else -(2 * taps + 1)


def simulate(t_fine, t_tdc, n, gains, ref_offsets, error0=0.0):
    """PFD errors over len(ref_offsets) cycles from equilibrium, ref edge k shifted by ref_offsets[k]."""
    return transient(t_fine, t_tdc, n, gains, ref_offsets, error0)[0]


# the logic's lock rule at reset: LOCKCFG's count of updates in a row with at most this many taps
LOCK_COUNT_RESET = 40
LOCK_TAPS = 2


def transient(t_fine, t_tdc, n, gains, ref_offsets, error0=0.0, excess=0.0, first=None,
              lock_gains=None, lock_count=LOCK_COUNT_RESET, restart=False):
    """PFD errors, integrator words after each update and the logic's readings, from a start
    error and a preset excess. The gains are register fields, scaled by 10/N as the logic
    scales them.

    The excess is the preset's distance above the settled word, in fine LSB; the words are given
    from the settled word too. first, when given, is the first cycle's reading in place of the
    one its error would give. With lock_gains, the loop runs gains until the lock rule holds
    (lock_count updates in a row reading at most LOCK_TAPS taps) and lock_gains from the next
    update on, as the logic switches from GAIN to LOCKGAIN; the fourth value returned is the
    index of the update at which the rule held, or None. With restart, the run starts at a
    restart: the first cycle's update holds the preset (d = 0) and the lock rule does not count
    it, though its reading is still returned.
    """
    _check(t_fine, t_tdc, n)
    if lock_count < 1:
        raise ValueError(f"lock_count must be at least 1, got {lock_count!r}")
    a = older_share(n)
    pairs = [(scaled_gain(g["kp_m"], g["kp_s"], n), scaled_gain(g["ki_m"], g["ki_s"], n))
             for g in (gains, gains if lock_gains is None else lock_gains)]
    offsets = np.asarray(ref_offsets, dtype=float)
    integ = excess
    codes = [excess, excess]
    fb = error0 + offsets[0]
    errors, words, readings = [], [], []
    good, lock_at = 0, None
    for k in range(offsets.size):
        error = fb - offsets[k]
        errors.append(error)
        d = tdc_reading(error, t_tdc) if first is None or k else first
        readings.append(d)
        held = restart and k == 0
        taken = 0 if held else d
        kp, ki = pairs[lock_at is not None]
        integ -= ki * taken
        words.append(integ)
        codes.append(integ - kp * taken)
        fb += n * t_fine * (a * codes[-3] + (1 - a) * codes[-2])
        good = 0 if held else good + 1 if (abs(d) - 1) // 2 <= LOCK_TAPS else 0
        if lock_at is None and good >= lock_count:
            lock_at = k
    if lock_gains is None:
        return np.array(errors), np.array(words), np.array(readings)
    return np.array(errors), np.array(words), np.array(readings), lock_at


# settled test of the settling run: over the last SETTLE_WINDOW updates
SETTLE_WINDOW = 16
SETTLE_DRIFT = 0.05
SETTLE_BOUND = 10e-12
# error trend, straight-line slope, in seconds a cycle
SETTLE_TREND = 0.1e-12


def trend(errors):
    """Straight-line slope of errors over consecutive cycles, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    cycle = np.arange(errors.size) - (errors.size - 1) / 2
    return float(np.dot(cycle, errors) / np.dot(cycle, cycle))


def settle_window(errors, move, readings):
    """The settled test over one window: its SETTLE_WINDOW errors, the word's move across it
    (fine LSB) and the logic's readings. Settled when the readings take both signs (the loop is
    in its limit cycle), the errors' trend is under SETTLE_TREND, the word moves less than
    SETTLE_DRIFT and every error is within SETTLE_BOUND.

    Returns the verdict and its figures. A window of another length, of unequal lengths or with
    a reading that is not a signed odd count raises ValueError; a missing error (NaN) fails.
    """
    errors = np.asarray(errors, dtype=float)
    readings = np.asarray(readings)
    if errors.shape != (SETTLE_WINDOW,) or readings.shape != (SETTLE_WINDOW,):
        raise ValueError(f"the settled test takes {SETTLE_WINDOW} errors and readings, got"
                         f" {errors.shape} and {readings.shape}")
    if (readings.dtype.kind not in "iu" or np.any(readings % 2 == 0)
            or np.any(np.abs(readings) > 2 * TAPS + 1)):
        raise ValueError(f"readings must be odd half-step counts, got {readings.tolist()}")
    move = float(move)
    figures = {"late": int(np.sum(readings > 0)), "early": int(np.sum(readings < 0)),
               "move": move, "trend": float("nan"), "worst": float("nan")}
    if not (np.all(np.isfinite(errors)) and math.isfinite(move)):
        return False, figures
    figures["trend"] = trend(errors)
    figures["worst"] = float(np.max(np.abs(errors)))
    ok = (figures["late"] > 0 and figures["early"] > 0
          and abs(figures["trend"]) < SETTLE_TREND
          and abs(move) < SETTLE_DRIFT
          and figures["worst"] <= SETTLE_BOUND)
    return bool(ok), figures


def settled(errors, words, readings):
    """The settled test at the end of a run, with a word after every update: over the last
    SETTLE_WINDOW updates (see settle_window). Too short a run fails."""
    if not len(errors) == len(words) == len(readings):
        raise ValueError(f"errors, words and readings differ in length: {len(errors)},"
                         f" {len(words)}, {len(readings)}")
    if len(errors) < SETTLE_WINDOW + 1:
        return False
    move = words[-1] - words[-SETTLE_WINDOW - 1]
    return settle_window(errors[-SETTLE_WINDOW:], move, readings[-SETTLE_WINDOW:])[0]


def settling_cycles(errors, words, readings):
    """Fewest cycles from which a run of that length or longer (up to the given one) ends settled,
    None when the last one does not."""
    for k in range(len(errors), 0, -1):
        if not settled(errors[:k], words[:k], readings[:k]):
            return None if k == len(errors) else k + 1
    return 1


def settling_start(t_fine, t_tdc, n, gains, error0, error_spread=10e-12, excess_spread=0.04,
                   horizon=200, first=None, lock_gains=None, lock_count=None):
    """Preset excess for a start error, and the cycles the model needs with it at worst.

    A start error pulls the integrator off by about error0 / (Kp/Ki * N * t_fine) on its way in,
    and inside one TDC tap it walks back by only Ki a cycle, so the preset sits above the settled
    word by about that much. The excess is the one whose worst count is fewest, over start errors
    within error_spread and excesses within excess_spread of the nominal ones. With lock_gains
    the loop switches to them at the lock rule (see transient), after lock_count updates
    (LOCK_COUNT_RESET when None). The run starts at a restart, so its first update is held.
    """
    lock_count = LOCK_COUNT_RESET if lock_count is None else lock_count
    best = None
    offsets = np.zeros(horizon)
    for excess in np.arange(-0.2, 1.0, 0.02):
        worst = 0
        for de in (-error_spread, 0.0, error_spread):
            for dl in (-excess_spread, 0.0, excess_spread):
                run = transient(t_fine, t_tdc, n, gains, offsets, error0 + de, excess + dl, first,
                                lock_gains=lock_gains, lock_count=lock_count, restart=True)
                count = settling_cycles(*run[:3])
                worst = horizon if count is None else max(worst, count)
        if best is None or worst < best[1]:
            best = (float(round(excess, 2)), worst)
    return best


def settled_after_switch(errors, words, readings, switch, delay):
    """Fewest cycles after the switch (first update on the lock pair, 1 = first cycle) at which
    a window ends settled, counting only windows whose first update comes delay updates or more
    after the switch, and every later window of the run settled too; None when the run's last
    window is not."""
    if not len(errors) == len(words) == len(readings):
        raise ValueError(f"errors, words and readings differ in length: {len(errors)},"
                         f" {len(words)}, {len(readings)}")
    found = None
    # window ending at cycle last: updates last - 15 to last
    for last in range(len(errors), switch + delay + SETTLE_WINDOW - 2, -1):
        move = words[last - 1] - words[last - SETTLE_WINDOW - 1]
        if not settle_window(errors[last - SETTLE_WINDOW:last], move,
                             readings[last - SETTLE_WINDOW:last])[0]:
            break
        found = last
    return None if found is None else found - switch


def lock_settling(t_fine, t_tdc, n, gains, lock_gains, error0, excess, delay,
                  error_spread=10e-12, excess_spread=0.04, horizon=200, first=None,
                  lock_count=None):
    """The lock cycle and the settled count after the switch to lock_gains, at worst over start
    errors within error_spread and excesses within excess_spread of the given ones.

    Returns the latest cycle at which the lock rule holds (1 = first compared cycle; the lock
    pair runs from the next update on) and the most cycles after that switch to the end of the
    first window that lies delay updates or more past it and from which every window is
    settled. The lock rule takes lock_count updates (LOCK_COUNT_RESET when None). The run
    starts at a restart, whose first update is held (see transient). A start that does not lock,
    or does not settle after its lock, within the horizon raises ValueError.
    """
    lock_count = LOCK_COUNT_RESET if lock_count is None else lock_count
    if not isinstance(delay, int) or isinstance(delay, bool) or delay < 0:
        raise ValueError(f"delay must be a whole number of updates, got {delay!r}")
    for name, value in (("error0", error0), ("excess", excess), ("error_spread", error_spread),
                        ("excess_spread", excess_spread)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    latest, most = 0, 0
    offsets = np.zeros(horizon)
    for de in (-error_spread, 0.0, error_spread):
        for dl in (-excess_spread, 0.0, excess_spread):
            *run, lock_at = transient(t_fine, t_tdc, n, gains, offsets, error0 + de, excess + dl,
                                      first, lock_gains=lock_gains, lock_count=lock_count,
                                      restart=True)
            if lock_at is None:
                raise ValueError(f"no lock within {horizon} cycles from a start error"
                                 f" {(error0 + de) * 1e12:.1f} ps, excess {excess + dl:.2f} LSB")
            after = settled_after_switch(*run, lock_at + 2, delay)
            if after is None:
                raise ValueError(f"not settled within {horizon} cycles after the lock at cycle"
                                 f" {lock_at + 1}")
            latest, most = max(latest, lock_at + 1), max(most, after)
    return latest, most


def step_response(t_fine, t_tdc, n, gains, cycles, step):
    """PFD errors after a reference phase step, starting at the step's first edge.

    A positive step advances the reference phase, so its edges come `step` seconds earlier.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    offsets = np.concatenate([[0.0], np.full(cycles, -step)])
    return simulate(t_fine, t_tdc, n, gains, offsets)[1:]


def step_from_state(t_fine, t_tdc, n, gains, cycles, step, error0, excess, first):
    """PFD errors after a reference phase step, from a loop that is not at rest.

    The state is that of the last cycle before the step: its error, its reading and the mean
    code above the settled word (excess, fine LSB), which sets the error's drift. The step's
    first edge is the first value returned.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    for name, value in (("error0", error0), ("excess", excess)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    offsets = np.concatenate([[0.0], np.full(cycles, -step)])
    return transient(t_fine, t_tdc, n, gains, offsets, error0, excess, first)[0][1:]


# proportional gain of a step response: scales of Kp from 1/4 to 4, 0.25% apart, then refined.
# The staircase makes the fit's cost jump where a reading changes, so the grid is fine: a
# coarser one (2.9%) settled on the wrong side of such a jump at the ss fit.
FIT_LOW, FIT_HIGH, FIT_STEP = 0.25, 4.0, 1.0025


def step_gain(errors, t_fine, t_tdc, n, gains, step, error0, excess, first):
    """Scale of Kp whose response from the state (step_from_state) fits the errors of a step's
    cycles best, by least squares, and the fit's rms residual.

    The scale is the best of a log grid, refined by golden section between its neighbours; a
    best scale at the grid's end raises ValueError, as do errors that are missing.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise ValueError(f"step_gain needs three or more finite errors, got {errors.shape}")
    if not gains["kp_m"] > 0:
        raise ValueError("step_gain needs a non-zero Kp to scale")

    def cost(scale):
        scaled = dict(gains, kp_m=gains["kp_m"] * scale)
        model = step_from_state(t_fine, t_tdc, n, scaled, errors.size, step, error0, excess, first)
        return float(np.sum((model - errors) ** 2))

    count = round(math.log(FIT_HIGH / FIT_LOW) / math.log(FIT_STEP)) + 1
    grid = np.geomspace(FIT_LOW, FIT_HIGH, count)
    costs = [cost(scale) for scale in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise ValueError(f"the step's gain is outside {FIT_LOW:g} to {FIT_HIGH:g} times the model's")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if cost(a) <= cost(b):
            high = b
        else:
            low = a
    scale = float((low + high) / 2)
    if cost(scale) > costs[best]:
        scale = float(grid[best])
    return scale, math.sqrt(cost(scale) / errors.size)
