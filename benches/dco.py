#!/usr/bin/env python3
"""dco bench: every band at fine 0 and fine 127, in four transients side by side after a short
first table that places their windows; its figures from the phase waveforms and code schedules
of the runs."""

import csv
import os
import re
import sys

import numpy as np

import snipe_bench as measure
from snipe_bench import ROOT, Corner, Runner, SimulationError, pwl_lines, source_points

BenchError = SimulationError

BANDS = 128
FINE_TOP = 127
SCHEDULE = "dco_segments.txt"
WAVE = "dco_phases.txt"
# every full period of these phases, at each level and edge, counts: 24 crossings a period,
# no two more than 0.07 periods apart
MEASURED = ["ph0", "ph1", "ph2", "ph3"]
LEVELS = (0.3, 0.5, 0.7)
LOG = "run.log"
COLUMNS = ["t_from", "t_to", "band", "fine"]
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|simulation interrupted|"
                    r"no such vector|unable to open|undefined parameter|cannot open|syntax error|singular matrix",
                    re.I | re.M)


def check_log(path):
    """Raise when ngspice stopped early or complained, since it can still exit with 0."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    found = ERRORS.search(text)
    if found:
        raise ValueError(f"{path}: ngspice reports '{found.group(0).strip()}'")


def write_schedule(path, segments):
    """Segments (t_from, t_to, band, fine) of one run, one a line."""
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for t_from, t_to, band, fine in segments:
            handle.write(f"{t_from:.12e} {t_to:.12e} {int(band)} {int(fine)}\n")


def read_schedule(path):
    """Segments of one run, in time order, each code at most once."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no segments")
    segments, seen, last = [], set(), -np.inf
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected 4")
        try:
            t_from, t_to = float(fields[0]), float(fields[1])
            band, fine = int(fields[2]), int(fields[3])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not two times and two codes: {' '.join(fields)}") from None
        if not (np.isfinite(t_from) and np.isfinite(t_to) and last <= t_from < t_to):
            raise ValueError(f"{path}: line {number}: window {t_from:.4g} to {t_to:.4g} s is empty or out of order")
        code = (band, fine)
        if band not in range(BANDS) or fine not in (0, FINE_TOP) or code in seen:
            raise ValueError(f"{path}: line {number}: unexpected or repeated code {code}")
        seen.add(code)
        last = t_to
        segments.append((t_from, t_to, band, fine))
    return segments


def crossing_series(t, waves, levels):
    """Crossing times of each wave at each level, rising and falling edges apart."""
    return [measure.crossings(t, v, level, edge) for v in waves for level in levels for edge in ("rise", "fall")]


def window_frequency(series, t_from, t_to):
    """Mean frequency from every full period inside [t_from, t_to] of each crossing series."""
    t_from, t_to = float(t_from), float(t_to)
    if not t_from < t_to:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is empty")
    periods = []
    for edges in series:
        periods.extend(np.diff(edges[(edges >= t_from) & (edges <= t_to)]))
    if not periods:
        raise ValueError(f"no full period of any phase in the window {t_from:.4g} to {t_to:.4g} s")
    return len(periods) / float(np.sum(periods))


def run_frequencies(folder, vdd):
    """{(band, fine): f in hertz} of one run, from its log, schedule and phase waveforms."""
    check_log(os.path.join(folder, LOG))
    segments = read_schedule(os.path.join(folder, SCHEDULE))
    wave = measure.read_wrdata(os.path.join(folder, WAVE), MEASURED)
    t = wave["time"]
    if t[-1] < segments[-1][1]:
        raise ValueError(f"{folder}: waveform ends at {t[-1]:.4g} s, before the last segment")
    series = crossing_series(t, [wave[name] for name in MEASURED], [vdd * share for share in LEVELS])
    return {(band, fine): window_frequency(series, t_from, t_to) for t_from, t_to, band, fine in segments}


def merge(folders, vdd):
    """f at fine 0 and fine 127 for every band, in hertz, from runs that share out the codes."""
    if not folders:
        raise ValueError("no runs")
    found = {}
    for folder in folders:
        for code, f in run_frequencies(folder, vdd).items():
            if code in found:
                raise ValueError(f"code {code} in {found[code][0]} and again in {folder}")
            found[code] = (folder, f)
    missing = [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP) if (band, fine) not in found]
    if missing:
        raise ValueError(f"{len(missing)} codes in no run, first {missing[0]}")
    top = np.array([found[(band, 0)][1] for band in range(BANDS)])
    bottom = np.array([found[(band, FINE_TOP)][1] for band in range(BANDS)])
    return top, bottom


def figures(top, bottom):
    return {
        "fmin_ghz": bottom[-1] / 1e9,
        "fmax_ghz": top[0] / 1e9,
        "overlap_pct": measure.band_overlap_pct(top, bottom),
    }


def write_csv(path, top, bottom):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "f_fine0_ghz", "f_fine127_ghz", "fine_lsb_mean_mhz"])
        for band in range(BANDS):
            lsb = (top[band] - bottom[band]) / FINE_TOP / 1e6
            out.writerow([band, f"{top[band] / 1e9:.5f}", f"{bottom[band] / 1e9:.5f}", f"{lsb:.4f}"])


def plot(csv_path, png_path, run):
    """Tuning curves from a band table, for the datasheet; run names the run in the title."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.genfromtxt(csv_path, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.fill_between(table["band"], table["f_fine127_ghz"], table["f_fine0_ghz"], color="tab:blue", alpha=0.35,
                      label="fine 0 to 127")
    axis.plot(table["band"], table["f_fine0_ghz"], color="tab:blue", linewidth=0.8)
    axis.plot(table["band"], table["f_fine127_ghz"], color="tab:blue", linewidth=0.8)
    for limit in (2.5, 4.6875):
        axis.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("band code")
    axis.set_ylabel("f (GHz)")
    axis.set_yscale("log")
    ticks = [1.5, 2, 2.5, 3, 4, 4.6875, 6, 8, 10, 12]
    axis.set_yticks(ticks)
    axis.set_yticklabels([f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlim(0, BANDS - 1)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right")
    axis.set_title(f"DCO tuning, fine 0 to {FINE_TOP} at every band\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


# first band of each run: equal shares of the sweep's CPU at tt
FIRST_BANDS = (0, 40, 74, 104)
RUNS = len(FIRST_BANDS)

# first table: both fine ends at a few bands, in expected periods; its windows hold a full
# period even for a ring 1.3 times slower than expected. Below band 24 the band's period
# bends most.
TABLE_BANDS = (0, 8, 24, 64, 127)
TABLE_SETTLE = 1.0
TABLE_WINDOW = 1.4

# sweep segment: settling after the code edge, as periods of band 0 at fine 0 (the code buffer's
# delay, which follows the corner as that period does) and periods of the code, both from the
# table. A switch that opens leaves its plate floating until its node has pushed it below vss,
# within half a period; one that only closes settles with its gate.
OPEN_SETTLE = (0.6, 0.5)
CLOSE_SETTLE = (1.2, 0.15)
# window: a full period of some crossing while the table's period is up to 2.8% short
WINDOW = 1.1

# a run's first window opens FIRST_SETTLE periods after the hold release at the earliest,
# past the ring's slow first period, and lasts FIRST_WINDOW periods, since at band 0 the period
# still moves by 0.1% from one to the next there
FIRST_SETTLE = 1.5
FIRST_WINDOW = 3
FIRST_START = 600e-12
EDGE = 15e-12
TMAX = "20p"

# park: supply ramp, hold high until its fall
RAMP = 100e-12
HOLD_FALL = 400e-12

PHASES = [f"ph{k}" for k in range(8)]


def code_at(segment):
    """Band and fine code of a segment of the full sweep, in snake order."""
    return segment // 2, FINE_TOP * (((segment + 1) // 2) % 2)


def opens(before, after):
    """Whether the change from code before to code after opens a band or fine switch."""
    return bool(before[0] & ~after[0]) or before[1] > after[1]


def settling(before, after, period, fastest):
    """Settling after the change from code before to code after; fastest is band 0's period at fine 0."""
    edge, code = OPEN_SETTLE if opens(before, after) else CLOSE_SETTLE
    return edge * fastest + code * period


def segments_of(codes, period_of, settle_of, window):
    """Segments (t_start, t_from, t_to, band, fine) of codes in sequence, from FIRST_START;
    settle_of(before, after, period) is the settling after a code change."""
    segments = []
    t = FIRST_START
    for k, (band, fine) in enumerate(codes):
        period = period_of(band, fine)
        if k == 0:
            t_from = max(t, HOLD_FALL + FIRST_SETTLE * period)
            t_to = t_from + max(window, FIRST_WINDOW) * period
        else:
            t_from = t + settle_of(codes[k - 1], (band, fine), period)
            t_to = t_from + window * period
        segments.append((t, t_from, t_to, band, fine))
        t = t_to
    return segments


def table_codes():
    """Both fine ends at each table band, in snake order."""
    codes = []
    for k, band in enumerate(TABLE_BANDS):
        fines = (0, FINE_TOP) if k % 2 == 0 else (FINE_TOP, 0)
        codes += [(band, fine) for fine in fines]
    return codes


def table_schedule(scale):
    return segments_of(table_codes(), lambda band, fine: measure.dco_expected_period(band, fine, scale),
                       lambda before, after, period: TABLE_SETTLE * period, TABLE_WINDOW)


def table_periods(found):
    """Period of any code, interpolated in band between the table's, from {(band, fine): f}."""
    missing = [code for code in table_codes() if code not in found]
    if missing:
        raise ValueError(f"table lacks code {missing[0]}")
    periods = {}
    for fine in (0, FINE_TOP):
        row = np.array([1.0 / found[(band, fine)] for band in TABLE_BANDS])
        if not (np.all(np.isfinite(row)) and np.all(row > 0) and np.all(np.diff(row) > 0)):
            raise ValueError(f"table periods at fine {fine} do not rise with the band: {row}")
        periods[fine] = row

    def period_of(band, fine):
        return float(np.interp(band, TABLE_BANDS, periods[fine]))

    return period_of


def schedule(run, period_of):
    """Segments of one sweep run as (t_start, t_from, t_to, band, fine)."""
    if run not in range(RUNS):
        raise ValueError(f"run {run} outside 0 to {RUNS - 1}")
    first, stop = 2 * FIRST_BANDS[run], 2 * (FIRST_BANDS[run + 1] if run + 1 < RUNS else BANDS)
    fastest = period_of(0, 0)
    return segments_of([code_at(s) for s in range(first, stop)], period_of,
                       lambda before, after, period: settling(before, after, period, fastest), WINDOW)


def deck(title, segments, corner):
    """One run: the DCO parked and released at the first code, then its segments."""
    vdd = corner.vdd
    stop = segments[-1][2] + 20e-12
    lines = [f"SNIPE dco bench {title}",
             "", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'blocks' / 'dco.sp'}", f".include {ROOT / 'blocks' / 'phbuf.sp'}", ""]

    lines += ["* ramped supply and uic: the operating point of the full bench does not converge",
              f"vsupply vdd 0 pwl(0 0 {RAMP:.12g} {{vdd}})", ""]

    # code and hold sources through a source resistance and kit buffers
    lines += ["* without the resistance the buffer's extracted input net is stiff enough to stop the transient"]
    for bit in range(7):
        points = source_points(segments, lambda seg, bit=bit: vdd * ((seg[3] >> bit) & 1), stop + 1e-9)
        lines += pwl_lines(f"vb{bit}", f"src_b{bit}", points)
    lines += pwl_lines("vf", "src_f", source_points(segments, lambda seg: vdd * (seg[4] == FINE_TOP), stop + 1e-9))
    lines += [f"vhold src_hold 0 pwl(0 0 {RAMP:.12g} {{vdd}} {HOLD_FALL:.12g} {{vdd}} "
              f"{HOLD_FALL + EDGE:.12g} 0)"]
    for bit in range(7):
        lines += [f"Rb{bit} src_b{bit} in_b{bit} {{200*rscale}}",
                  f"xbb{bit} 0 vdd in_b{bit} band{bit} BUFx4_ASAP7_75t_R"]
    lines += ["* the fine bits move together in this sweep, so one buffer drives all seven",
              "Rf src_f in_f {200*rscale}", "xbf 0 vdd in_f fine BUFx4_ASAP7_75t_R",
              "Rh src_hold in_hold {200*rscale}", "xbh 0 vdd in_hold hold BUFx4_ASAP7_75t_R", ""]

    lines += ["xdco band0 band1 band2 band3 band4 band5 band6 fine fine fine fine fine fine fine",
              f"+ hold {' '.join(PHASES)} vdd 0 dco", ""]

    # every phase: its phbuf and lane load, and the divider and retime clock inputs
    lines += [f"xpb{k} ph{k} phase{k} vdd 0 phbuf" for k in range(8)]
    lines += [f"Clane{k} phase{k} 0 {{200f*cscale}}" for k in range(8)]
    lines += [f"xtd{k} ph{k} vdd 0 snp_div_dummy" for k in range(8)]
    lines += [f"xtr{k} ph{k} vdd 0 snp_div_rtdummy" for k in range(8)]
    lines += [""]

    # wires between blocks
    wires = PHASES + [f"phase{k}" for k in range(8)] + [f"band{k}" for k in range(7)] + ["fine", "hold"]
    lines += [f"Cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in wires]
    lines += [""]

    saved = " ".join(f"v({name})" for name in MEASURED)
    lines += ["* KLU: the default solver stalls at the hold release in this deck",
              "* abstol 100 pA: at the default the kit buffers' extracted nets can stop the transient",
              "* rshunt 10 Gohm: the inner drain nodes of the dummies' MOS capacitors have almost no",
              "* other conductance, and a singular matrix there stopped the transient",
              ".options method=trap klu trtol=2 abstol=1e-10 rshunt=1e10", ".control", "set num_threads=1", "set numdgt=12",
              f"save {saved}", f"tran 1p {stop:.12g} 0 {TMAX} uic", f"wrdata {WAVE} {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_run(name, title, segments, corner):
    """Deck and schedule of one run in its own folder; returns the folder."""
    folder = corner.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in (WAVE, LOG, SCHEDULE):
        (folder / old).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(title, segments, corner))
    write_schedule(folder / SCHEDULE, [segment[1:] for segment in segments])
    return folder


def run_title(run):
    last = FIRST_BANDS[run + 1] - 1 if run + 1 < RUNS else BANDS - 1
    return f"run {run}: bands {FIRST_BANDS[run]} to {last} at fine 0 and fine {FINE_TOP}"


def run_all(folders, runner):
    """One ngspice per folder side by side, each in the pool; returns each run's CPU seconds.

    The first failed run ends the others.
    """
    def one(folder):
        code = runner.launch(folder.name, "run.sp", folder / LOG, cwd=folder)
        if runner.stopped:
            return
        if code != 0:
            raise BenchError(f"{folder.name}: ngspice exit {code}")
        try:
            check_log(folder / LOG)
        except ValueError as error:
            raise BenchError(str(error)) from None

    measure.side_by_side(runner, folders, one)
    return [runner.cpu[folder.name] for folder in folders]


def main():
    corner = Corner()
    runner = Runner(corner)
    scale = measure.dco_speed(corner.cscale, corner.wscale)
    bands = ", ".join(str(band) for band in TABLE_BANDS)
    table = write_run("table", f"table: bands {bands} at fine 0 and fine {FINE_TOP}", table_schedule(scale), corner)
    run_all([table], runner)
    period_of = table_periods(run_frequencies(table, corner.vdd))
    folders = [write_run(f"run{run}", run_title(run), schedule(run, period_of), corner) for run in range(RUNS)]
    run_all(folders, runner)
    print(f"table, bands {bands}: {runner.cpu['table']:.0f} s CPU")
    for run, folder in enumerate(folders):
        last = FIRST_BANDS[run + 1] - 1 if run + 1 < RUNS else BANDS - 1
        print(f"{folder.name}, bands {FIRST_BANDS[run]} to {last}: {runner.cpu[folder.name]:.0f} s CPU")
    measure.print_cpu(runner.total(), runner.chain([['table'], [folder.name for folder in folders]]))
    top, bottom = merge(folders, corner.vdd)
    write_csv(corner.dir / "dco_bands.csv", top, bottom)
    plot(corner.dir / "dco_bands.csv", corner.dir / "dco_tuning.png",
         measure.run_name(f"{corner.name}, wscale {corner.wscale:g}", "transistors"))
    for name, value in figures(top, bottom).items():
        print(f"{name} = {value:.5g}")


def post(argv):
    """The run folders of one bench run: figures again from its files."""
    if not argv:
        raise ValueError("usage: dco.py --post RUN_FOLDER... (with SIGNOFF_DIR and SIGNOFF_VDD)")
    folder = os.environ["SIGNOFF_DIR"]
    top, bottom = merge([os.path.join(folder, run) for run in argv], float(os.environ["SIGNOFF_VDD"]))
    write_csv(os.path.join(folder, "dco_bands.csv"), top, bottom)
    for name, value in figures(top, bottom).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--post"]:
            post(sys.argv[2:])
        else:
            main()
    except (SimulationError, OSError, ValueError, KeyError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
