#!/usr/bin/env python3
"""dco bench: every band at fine 0 and fine 127, in four transients side by side."""

import os
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco_post  # noqa: E402

BANDS = dco_post.BANDS
FINE_TOP = dco_post.FINE_TOP
# first band of each run: equal shares of the single sweep's time steps at tt
FIRST_BANDS = (0, 40, 74, 104)
RUNS = len(FIRST_BANDS)

# expected period at fine 127 (tt fit), shorter at fine 0
PERIOD0 = 104e-12
PERIOD_STEP = 5.1e-12
FINE0_SHORTER = 0.12

# segment: settling and measurement in expected periods; a run's first window opens
# FIRST_SETTLE periods after the hold release at the earliest, past the ring's slow first period
SETTLE = 0.4
WINDOW = 3
FIRST_SETTLE = 1.5
FIRST_START = 600e-12
EDGE = 15e-12
TMAX = "20p"
SWEEP_NICENESS = 10

# park: supply ramp, hold high until its fall
RAMP = 100e-12
HOLD_FALL = 400e-12

PHASES = [f"ph{k}" for k in range(8)]


class BenchError(RuntimeError):
    pass


class Corner:
    """Header, cell netlist, run folder and corner values from signoff's environment."""

    NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_WSCALE")

    def __init__(self, environ=os.environ):
        missing = [name for name in self.NAMES if not environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.dir = Path(environ["SIGNOFF_DIR"])
        try:
            self.vdd, self.cscale, self.rscale, self.wscale = (
                float(environ[name]) for name in self.NAMES[3:])
        except ValueError as error:
            raise BenchError(f"corner value is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def speed(cscale, wscale):
    """Period scale of the corner and the wire setting against the tt fit."""
    process = 1.6 if cscale > 1.05 else (0.65 if cscale < 0.95 else 1.0)
    return process * (1 + 0.2 * (wscale - 1))


def code_at(segment):
    """Band and fine code of a segment of the full sweep, in snake order."""
    return segment // 2, FINE_TOP * (((segment + 1) // 2) % 2)


def expected_period(band, fine, scale):
    period = (PERIOD0 + PERIOD_STEP * band) * scale
    if fine == 0:
        period *= 1 - FINE0_SHORTER * (1 - band / (BANDS - 1))
    return period


def schedule(run, scale):
    """Segments of one run as (t_start, t_from, t_to, band, fine)."""
    if run not in range(RUNS):
        raise ValueError(f"run {run} outside 0 to {RUNS - 1}")
    first, stop = 2 * FIRST_BANDS[run], 2 * (FIRST_BANDS[run + 1] if run + 1 < RUNS else BANDS)
    segments = []
    t = FIRST_START
    for s in range(first, stop):
        band, fine = code_at(s)
        period = expected_period(band, fine, scale)
        t_from = t + SETTLE * period
        if s == first:
            t_from = max(t_from, HOLD_FALL + FIRST_SETTLE * period)
        segments.append((t, t_from, t_from + WINDOW * period, band, fine))
        t = t_from + WINDOW * period
    return segments


def source_points(segments, level_of, stop):
    """PWL points: the first code from time 0, then an edge at each segment start where it changes."""
    level = level_of(segments[0])
    points = [(0.0, level)]
    for segment in segments[1:]:
        want = level_of(segment)
        if want != level:
            points += [(segment[0], level), (segment[0] + EDGE, want)]
            level = want
    points.append((stop, level))
    return points


def pwl_lines(name, node, points):
    """A PWL source, four points a line."""
    words = [f"{t:.12g} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {' '.join(words[k:k + 4])}" for k in range(0, len(words), 4)]
    lines[-1] += ")"
    return lines


def deck(run, segments, corner):
    """One run: the DCO parked and released at the first code, then its segments."""
    vdd = corner.vdd
    stop = segments[-1][2] + 20e-12
    low, high = segments[0][3], segments[-1][3]
    lines = [f"SNIPE dco bench run {run}: bands {low} to {high} at fine 0 and fine {FINE_TOP}",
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

    lines += ["* KLU: the default solver stalls at the hold release in this deck",
              "* abstol 100 pA: at the default the kit buffers' extracted nets can stop the transient",
              ".options method=trap klu trtol=2 abstol=1e-10", ".control", "set num_threads=1", "set numdgt=12",
              "save v(ph0)", f"tran 1p {stop:.12g} 0 {TMAX} uic", f"wrdata {dco_post.WAVE} v(ph0)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_run(run, corner, scale):
    """Deck and schedule of one run in its own folder; returns the folder."""
    folder = corner.dir / f"run{run}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in (dco_post.WAVE, dco_post.LOG, dco_post.SCHEDULE):
        (folder / old).unlink(missing_ok=True)
    segments = schedule(run, scale)
    (folder / "run.sp").write_text(deck(run, segments, corner))
    dco_post.write_schedule(folder / dco_post.SCHEDULE, [segment[1:] for segment in segments])
    return folder


def lower_priority():
    """The sweep's runs are many and short, so they fill the cores that the sign-off's single
    long runs leave free rather than share them evenly."""
    os.nice(SWEEP_NICENESS)


def run_all(folders):
    """Start one ngspice per folder, wait for all; returns each run's CPU seconds."""
    started = {}
    cpu = {}
    failed = []
    try:
        for folder in folders:
            with open(folder / dco_post.LOG, "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                           stdout=log, stderr=subprocess.STDOUT, preexec_fn=lower_priority)
            started[process.pid] = (process, folder)
        while len(cpu) < len(started):
            # wait4 gives each child's own usage, which stays right with runs side by side
            pid, status, usage = os.wait4(-1, 0)
            if pid not in started:
                continue
            process, folder = started[pid]
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu[folder] = usage.ru_utime + usage.ru_stime
            if process.returncode != 0:
                failed.append(f"{folder.name}: ngspice exit {process.returncode}")
            else:
                try:
                    dco_post.check_log(folder / dco_post.LOG)
                except ValueError as error:
                    failed.append(str(error))
            if failed:
                break
    finally:
        for pid, (process, folder) in started.items():
            if process.returncode is None:
                os.kill(pid, signal.SIGTERM)
                _, status, _ = os.wait4(pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
    if failed:
        raise BenchError("; ".join(failed))
    return [cpu[folder] for folder in folders]


def main():
    corner = Corner()
    scale = speed(corner.cscale, corner.wscale)
    folders = [write_run(run, corner, scale) for run in range(RUNS)]
    cpu = run_all(folders)
    for run, (folder, seconds) in enumerate(zip(folders, cpu)):
        last = FIRST_BANDS[run + 1] - 1 if run + 1 < RUNS else BANDS - 1
        print(f"{folder.name}, bands {FIRST_BANDS[run]} to {last}: {seconds:.0f} s CPU")
    print(f"cpu_longest_s = {max(cpu):.0f}")
    top, bottom = dco_post.merge(folders, corner.vdd / 2)
    dco_post.write_csv(corner.dir / "dco_bands.csv", top, bottom)
    for name, value in dco_post.figures(top, bottom).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
