#!/usr/bin/env python3
"""Temperature swing of one calibration: the DCO with its real loads, calibrated for N = 8, 10 and
15 at each corner's own temperature, then held at those codes over -40 to 125 C."""

import argparse
import concurrent.futures
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

import snipe_bench as measure
from snipe_bench import ROOT, CORNERS, Corner, Runner, SimulationError, pwl_lines, source_points

REFERENCE = 312.5e6
RATIOS = (8, 10, 15)
CORNER_NAMES = ("tt", "ss", "ff")
TEMP_LOW, TEMP_HIGH = -40.0, 125.0
GRID = (-40.0, -20.0, 0.0, 25.0, 45.0, 65.0, 85.0, 105.0, 125.0)
BANDS = 128
FINE_TOP = 127
FINE_MID = 64
FINE_POINTS = (0, 32, 64, 96, 127)
OUT = ROOT / "build" / "sim" / "temperature"

# two other benches share the machine
RUNS_AT_ONCE = 4

# first table at fine 64; its windows hold a full period of a ring 1.3 times slower than expected
TABLE_BANDS = (0, 8, 16, 24, 40, 56, 72, 96, 127)
TABLE_SETTLE = 1.5
TABLE_WINDOW = 2.5
TABLE_TMAX = 20e-12
# candidate bands either side of the table's prediction
CANDIDATES = 2

# every other run: settling and window in expected periods, 50 steps a period of its fastest code
SETTLE = 1.5
WINDOW = 3.5
FIRST_SETTLE = 2.5
STEPS = 50
MIN_PERIODS = 2
# period against temperature, for the windows only (hot is slow)
PERIOD_TEMPCO = 0.001

RAMP = 100e-12
HOLD_FALL = 400e-12
FIRST_START = 600e-12
EDGE = 15e-12
MEASURED = ["ph0", "ph1", "ph2", "ph3"]
LEVELS = (0.3, 0.5, 0.7)
PHASES = [f"ph{k}" for k in range(8)]
WAVE = "phases.txt"
LOG = "run.log"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|simulation interrupted|"
                    r"no such vector|unable to open|undefined parameter|cannot open|syntax error|singular matrix",
                    re.I | re.M)
TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.I | re.M)


# measurements

def window_frequency(series, t_from, t_to, min_periods=1):
    """Mean frequency from every full period inside [t_from, t_to] of each crossing series; each
    series must hold min_periods of them."""
    t_from, t_to = float(t_from), float(t_to)
    if not t_from < t_to:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is empty")
    if not series:
        raise ValueError("no crossing series")
    periods = []
    for edges in series:
        inside = np.diff(edges[(edges >= t_from) & (edges <= t_to)])
        if inside.size < min_periods:
            raise ValueError(f"{inside.size} full periods of a phase in the window {t_from:.4g} to {t_to:.4g} s, "
                             f"need {min_periods}")
        periods.extend(inside)
    if not periods:
        raise ValueError(f"no full period of any phase in the window {t_from:.4g} to {t_to:.4g} s")
    return len(periods) / float(np.sum(periods))


def _table(points, label):
    """{key: f} as sorted keys and frequencies, every frequency positive and finite."""
    if not points:
        raise ValueError(f"{label}: no points")
    keys = sorted(points)
    try:
        values = np.array([float(points[key]) for key in keys])
    except (TypeError, ValueError):
        raise ValueError(f"{label}: a frequency is not a number") from None
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"{label}: frequencies must be positive and finite")
    return np.array(keys, dtype=float), values


def _falling(keys, values, label):
    if np.any(np.diff(values) >= 0):
        raise ValueError(f"{label}: frequency does not fall with the code")


def search_band(points, target):
    """Band that the search leaves: the highest that still races fast (f above target) at fine 64,
    from {band: f at fine 64}; that band and the next one up must both have been measured."""
    bands, f = _table(points, "band search")
    _falling(bands, f, "band search")
    if bands[0] < 0 or bands[-1] >= BANDS or np.any(bands != np.round(bands)):
        raise ValueError(f"band search: bands outside 0 to {BANDS - 1}")
    fast = f > target
    if not fast.any():
        if bands[0] == 0:
            raise ValueError("band search: band 0 is slow, the target is out of range")
        raise ValueError(f"band search: every band from {bands[0]:.0f} is slow, lower bands not measured")
    band = int(bands[np.nonzero(fast)[0][-1]])
    if band == BANDS - 1:
        return band
    if band + 1 not in points:
        raise ValueError(f"band search: band {band} is fast and band {band + 1} was not measured")
    return band


def search_fine(points, target):
    """Fine code that the search leaves in its band, the target between it and the next code:
    the last code above target on the fine curve through {fine: f}, linear between the codes measured,
    which must hold 0 and 127. A target outside the band's fine range would step the band."""
    fines, f = _table(points, "fine search")
    _falling(fines, f, "fine search")
    if fines[0] != 0 or fines[-1] != FINE_TOP:
        raise ValueError(f"fine search: needs fine 0 and {FINE_TOP}, got {fines[0]:g} to {fines[-1]:g}")
    if f[-1] > target:
        raise ValueError(f"fine search: fine {FINE_TOP} is still fast, the search would step the band up")
    if f[0] <= target:
        raise ValueError("fine search: fine 0 is slow, the search would step the band down")
    # f falls with the code, so interpolate the code against f in rising order
    code = float(np.interp(target, f[::-1], fines[::-1]))
    return min(int(np.floor(code)), FINE_TOP - 1)


def limit_temperature(points, target, start, warming):
    """Temperature at which one code stops reaching target, from {temperature: f} at that code: walking
    from start, the first point below target when warming (fine 0) or above it when cooling
    (fine 127), linear between it and the point before; None when it holds to the last point."""
    temps, f = _table(points, "temperature sweep")
    if temps[0] < TEMP_LOW or temps[-1] > TEMP_HIGH:
        raise ValueError(f"temperature sweep: points outside {TEMP_LOW:g} to {TEMP_HIGH:g} C")
    if start not in points:
        raise ValueError(f"temperature sweep: no point at the calibration temperature {start:g} C")
    index = int(np.nonzero(temps == start)[0][0])
    order = range(index, temps.size) if warming else range(index, -1, -1)
    outside = (lambda value: value < target) if warming else (lambda value: value > target)
    previous = None
    for k in order:
        if outside(f[k]):
            if previous is None:
                raise ValueError(f"temperature sweep: the code misses the target at {start:g} C itself")
            share = (f[previous] - target) / (f[previous] - f[k])
            return float(temps[previous] + share * (temps[k] - temps[previous]))
        previous = k
    return None


def predict_band(points, target):
    """Band nearest target at fine 64 from a coarse table {band: f}, the period linear between bands."""
    bands, f = _table(points, "band table")
    _falling(bands, f, "band table")
    period = 1.0 / f
    wanted = 1.0 / target
    if not period[0] <= wanted <= period[-1]:
        raise ValueError(f"band table: {target / 1e9:.4g} GHz lies outside bands {bands[0]:.0f} to {bands[-1]:.0f}")
    return int(round(float(np.interp(wanted, period, bands))))


# decks

def header_at(corner, temp, path):
    """The corner's header with its one .temp line set to temp; process, supply and scales stay."""
    text = Path(corner.header).read_text()
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{corner.header}: {len(found)} .temp lines, expected 1")
    Path(path).write_text(TEMP_LINE.sub(f".temp {temp:g}", text))
    return path


def schedule(codes, periods, settle, window):
    """Segments (t_start, t_from, t_to, band, fine) of codes in sequence from FIRST_START, with the
    expected period of each; the first window opens FIRST_SETTLE periods after the release."""
    segments, t = [], FIRST_START
    for k, (code, period) in enumerate(zip(codes, periods)):
        if k == 0:
            t_from = max(t, HOLD_FALL + FIRST_SETTLE * period)
        else:
            t_from = t + settle * period
        t_to = t_from + window * period
        segments.append((t, t_from, t_to, code[0], code[1]))
        t = t_to
    return segments


def deck(title, segments, corner, header, tmax):
    """The DCO parked and released at the first code, then its segments, with the dco bench's loads."""
    vdd = corner.vdd
    stop = segments[-1][2] + 20e-12
    lines = [f"SNIPE dco temperature {title}", "", f".include {header}", f".include {corner.netlist}",
             f".include {ROOT / 'blocks' / 'dco.sp'}", f".include {ROOT / 'blocks' / 'phbuf.sp'}", ""]

    lines += ["* ramped supply and uic: the operating point of the full deck does not converge",
              f"vsupply vdd 0 pwl(0 0 {RAMP:.12g} {{vdd}})", ""]

    # codes and hold through a source resistance and kit buffers
    for group, column in (("b", 3), ("f", 4)):
        for bit in range(7):
            points = source_points(segments, lambda seg, bit=bit, column=column: vdd * ((seg[column] >> bit) & 1),
                                   stop + 1e-9)
            lines += pwl_lines(f"v{group}{bit}", f"src_{group}{bit}", points)
    lines += [f"vhold src_hold 0 pwl(0 0 {RAMP:.12g} {{vdd}} {HOLD_FALL:.12g} {{vdd}} "
              f"{HOLD_FALL + EDGE:.12g} 0)"]
    lines += ["* without the resistance the buffer's extracted input net is stiff enough to stop the transient"]
    for group, net in (("b", "band"), ("f", "fine")):
        for bit in range(7):
            lines += [f"R{group}{bit} src_{group}{bit} in_{group}{bit} {{200*rscale}}",
                      f"xb{group}{bit} 0 vdd in_{group}{bit} {net}{bit} BUFx4_ASAP7_75t_R"]
    lines += ["Rh src_hold in_hold {200*rscale}", "xbh 0 vdd in_hold hold BUFx4_ASAP7_75t_R", ""]

    lines += [f"xdco {' '.join(f'band{k}' for k in range(7))} {' '.join(f'fine{k}' for k in range(7))}",
              f"+ hold {' '.join(PHASES)} vdd 0 dco", ""]

    # every phase: phbuf, lane load, divider and retime clock inputs
    lines += [f"xpb{k} ph{k} phase{k} vdd 0 phbuf" for k in range(8)]
    lines += [f"Clane{k} phase{k} 0 {{200f*cscale}}" for k in range(8)]
    lines += [f"xtd{k} ph{k} vdd 0 snp_div_dummy" for k in range(8)]
    lines += [f"xtr{k} ph{k} vdd 0 snp_div_rtdummy" for k in range(8)]
    lines += [""]

    # wires between blocks
    wires = PHASES + [f"phase{k}" for k in range(8)] + [f"band{k}" for k in range(7)] + \
        [f"fine{k}" for k in range(7)] + ["hold"]
    lines += [f"Cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in wires]
    lines += [""]

    saved = " ".join(f"v({name})" for name in MEASURED)
    lines += ["* KLU, abstol and rshunt as in the dco bench, whose deck this is",
              ".options method=trap klu trtol=2 abstol=1e-10 rshunt=1e10", ".control", "set num_threads=1",
              "set numdgt=12", f"save {saved}", f"tran 1p {stop:.12g} 0 {tmax:.4g} uic", f"wrdata {WAVE} {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequencies(folder, segments, vdd, min_periods):
    """{(band, fine): f} of one run from its log and phase waveforms."""
    text = (folder / LOG).read_text(errors="replace")
    found = ERRORS.search(text)
    if found:
        raise SimulationError(f"{folder}: ngspice reports '{found.group(0).strip()}'")
    wave = measure.read_wrdata(folder / WAVE, MEASURED)
    t = wave["time"]
    if t[-1] < segments[-1][2]:
        raise SimulationError(f"{folder}: waveform ends at {t[-1]:.4g} s, before the last window")
    series = [measure.crossings(t, wave[name], vdd * share, edge)
              for name in MEASURED for share in LEVELS for edge in ("rise", "fall")]
    result = {}
    for _, t_from, t_to, band, fine in segments:
        try:
            result[(band, fine)] = window_frequency(series, t_from, t_to, min_periods)
        except ValueError as error:
            raise SimulationError(f"{folder}: band {band} fine {fine}: {error}") from None
    return result


# runs

class Sweep:
    """Runs of every corner in the pool, at most RUNS_AT_ONCE of them at once."""

    def __init__(self, out):
        self.out = Path(out).resolve()
        self.slots = threading.Semaphore(RUNS_AT_ONCE)
        self.runners = {}
        self.stages = {}
        self.lock = threading.Lock()

    def corner(self, name):
        corner = Corner(name, "temperature")
        # under signoff's environment Corner gives signoff's own corner, whatever the name
        if corner.name != name or corner.wscale != 1.0:
            raise SimulationError(f"asked for {name} at wscale 1, got {corner.name} at wscale {corner.wscale:g}")
        with self.lock:
            self.runners[name] = Runner(corner)
        return corner

    def run(self, corner, label, stage, temp, codes, periods, settle, window, tmax, min_periods):
        """One transient stepping codes at temp; returns {(band, fine): f}."""
        folder = self.out / corner.name / label
        folder.mkdir(parents=True, exist_ok=True)
        for old in (WAVE, LOG):
            (folder / old).unlink(missing_ok=True)
        header = header_at(corner, temp, folder / "header.spice")
        segments = schedule(codes, periods, settle, window)
        title = f"{corner.name} {label}: {temp:g} C, " + ", ".join(f"band {b} fine {f}" for b, f in codes)
        (folder / "run.sp").write_text(deck(title, segments, corner, header, tmax))
        runner = self.runners[corner.name]
        with self.slots:
            code = runner.launch(label, "run.sp", folder / LOG, cwd=folder)
        if code != 0:
            raise SimulationError(f"{folder}: ngspice exit {code}")
        with self.lock:
            self.stages.setdefault((corner.name, stage), []).append(label)
        return frequencies(folder, segments, corner.vdd, min_periods)

    def cpu(self, name=None):
        return sum(runner.total() for key, runner in self.runners.items() if name in (None, key))

    def stop(self):
        for runner in self.runners.values():
            runner.stop()


def side_by_side(jobs):
    """Run the callables at once; the first failure is raised once all have ended."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(len(jobs), 1)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def calibrate(sweep, corner, temp):
    """Band and fine of each ratio at the corner's own temperature, with both fine ends of its band."""
    scale = measure.dco_speed(corner.cscale, corner.wscale)
    codes = [(band, FINE_MID) for band in TABLE_BANDS]
    periods = [measure.dco_expected_period(band, FINE_MID, scale) for band, _ in codes]
    table = sweep.run(corner, "table", "table", temp, codes, periods, TABLE_SETTLE, TABLE_WINDOW, TABLE_TMAX, 1)
    table = {band: f for (band, _), f in table.items()}

    def one(ratio):
        target = ratio * REFERENCE
        guess = predict_band(table, target)
        bands = list(range(max(0, guess - CANDIDATES), min(BANDS - 1, guess + CANDIDATES) + 1))
        periods = [1 / np.interp(band, TABLE_BANDS, [table[b] for b in TABLE_BANDS]) for band in bands]
        found = sweep.run(corner, f"band_n{ratio}", "band", temp, [(band, FINE_MID) for band in bands], periods,
                          SETTLE, WINDOW, min(periods) / STEPS, MIN_PERIODS)
        band = search_band({b: f for (b, _), f in found.items()}, target)
        middle = found[(band, FINE_MID)]
        # the fine range is about 6% of f at these bands
        periods = [(1 + 0.06 * (fine - FINE_MID) / FINE_TOP) / middle for fine in FINE_POINTS]
        found = sweep.run(corner, f"fine_n{ratio}", "fine", temp, [(band, fine) for fine in FINE_POINTS], periods,
                          SETTLE, WINDOW, min(periods) / STEPS, MIN_PERIODS)
        curve = {fine: f for (_, fine), f in found.items()}
        return {"ratio": ratio, "target": target, "band": band, "fine": search_fine(curve, target),
                "band_margin": found[(band, FINE_MID)] / target - 1, "curve": curve}

    return side_by_side([lambda ratio=ratio: one(ratio) for ratio in RATIOS])


def hold_at(sweep, corner, temp, calibrations, label, stage):
    """f at the fine end that warming (fine 0) or cooling (fine 127) wears out, for each ratio at temp."""
    codes, periods = [], []
    for cal in calibrations:
        fine = 0 if temp > cal["cal_temp"] else FINE_TOP
        codes.append((cal["band"], fine))
        periods.append((1 + PERIOD_TEMPCO * (temp - cal["cal_temp"])) / cal["curve"][fine])
    found = sweep.run(corner, label, stage, temp, codes, periods, SETTLE, WINDOW, min(periods) / STEPS, MIN_PERIODS)
    return [found[code] for code in codes]


def corner_flow(sweep, name):
    corner = sweep.corner(name)
    cal_temp = float(CORNERS[name]["temp"])
    calibrations = calibrate(sweep, corner, cal_temp)
    for cal in calibrations:
        cal["cal_temp"] = cal_temp
        cal["warm"] = {cal_temp: cal["curve"][0]}
        cal["cool"] = {cal_temp: cal["curve"][FINE_TOP]}

    # grid: fine 0 above the calibration temperature, fine 127 below it
    temps = [temp for temp in GRID if temp != cal_temp]
    rows = side_by_side([lambda temp=temp: hold_at(sweep, corner, temp, calibrations, f"t{temp:+g}", "grid")
                         for temp in temps])
    for temp, found in zip(temps, rows):
        for cal, f in zip(calibrations, found):
            cal["warm" if temp > cal_temp else "cool"][temp] = f

    # one more point at each crossing, read between it and the grid point beyond
    jobs = []
    for cal in calibrations:
        for side, warming in (("warm", True), ("cool", False)):
            crossing = limit_temperature(cal[side], cal["target"], cal_temp, warming)
            if crossing is not None:
                temp = round(crossing, 1)
                if temp not in cal[side]:
                    jobs.append((cal, side, temp))

    def refine(cal, side, temp):
        label = f"n{cal['ratio']}_{side}_t{temp:+g}"
        return hold_at(sweep, corner, temp, [cal], label, "refine")[0]

    found = side_by_side([lambda job=job: refine(*job) for job in jobs])
    for (cal, side, temp), f in zip(jobs, found):
        cal[side][temp] = f
    for cal in calibrations:
        cal["low"] = limit_temperature(cal["cool"], cal["target"], cal_temp, False)
        cal["high"] = limit_temperature(cal["warm"], cal["target"], cal_temp, True)
    return calibrations


def swing_rows(results):
    """Table rows: corner, N, band, fine, lowest and highest temperature held, swing."""
    rows = []
    for name, calibrations in results.items():
        for cal in calibrations:
            low = TEMP_LOW if cal["low"] is None else cal["low"]
            high = TEMP_HIGH if cal["high"] is None else cal["high"]
            rows.append((name, cal["ratio"], cal["band"], cal["fine"], low, cal["low"] is None, high,
                         cal["high"] is None, high - low))
    return rows


def print_table(results):
    print("corner  N  band  fine  lowest C  highest C  swing C  band margin at fine 64")
    for name, ratio, band, fine, low, low_end, high, high_end, swing in swing_rows(results):
        cal = next(cal for cal in results[name] if cal["ratio"] == ratio)
        low_text = f"{low:.1f}{' end' if low_end else ''}"
        high_text = f"{high:.1f}{' end' if high_end else ''}"
        print(f"{name:<6} {ratio:>2}  {band:>4}  {fine:>4}  {low_text:>8}  {high_text:>9}  {swing:>7.1f}  "
              f"{cal['band_margin'] * 100:+.2f}%")


def print_points(results):
    for name, calibrations in results.items():
        for cal in calibrations:
            print(f"{name} N={cal['ratio']} band {cal['band']}: fine curve at {cal['cal_temp']:g} C " +
                  ", ".join(f"{fine} {f / 1e9:.5f}" for fine, f in sorted(cal["curve"].items())) + " GHz")
            for side, fine in (("cool", FINE_TOP), ("warm", 0)):
                points = ", ".join(f"{temp:g} C {f / 1e9:.5f}" for temp, f in sorted(cal[side].items()))
                print(f"  fine {fine}: {points} GHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--corners", nargs="+", default=list(CORNER_NAMES), choices=CORNER_NAMES)
    args = parser.parse_args()
    sweep = Sweep(args.out)
    start = time.time()
    try:
        found = side_by_side([lambda name=name: corner_flow(sweep, name) for name in args.corners])
    except BaseException:
        sweep.stop()
        raise
    results = dict(zip(args.corners, found))
    print_points(results)
    print_table(results)
    for name in args.corners:
        stages = ", ".join(f"{stage} {sum(sweep.runners[name].cpu[label] for label in labels):.0f} s"
                           for (corner, stage), labels in sorted(sweep.stages.items()) if corner == name)
        print(f"{name}: {sweep.cpu(name):.0f} s CPU ({stages})")
    print(f"cpu_s = {sweep.cpu():.0f}")
    print(f"wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError, KeyError) as error:
        print(f"dco temperature sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
