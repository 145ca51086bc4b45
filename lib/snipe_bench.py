"""What the SNIPE benches share: the corner from signoff's environment or made standalone, kit
netlist helpers, PWL drivers, the ngspice runner with its machine-wide run pool, and waveform
measurements (ngspice wrdata files, threshold crossings, rise times, frequency, time-interval
error, band overlap, phase spacing, the detector's start offset), the CPU time of a deck
that signoff runs itself, and each bench's CPU lines in s and in yardstick units. Times are in
seconds, frequencies in hertz and voltages in volts. Every measurement raises ValueError on an
input it cannot measure, so a bench never prints a figure from a missing, garbled or too-short
waveform.
"""

import concurrent.futures
import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUFFER = "BUFx4_ASAP7_75t_R"
EDGE = 15e-12


def _series(values, label, min_len=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{label}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_len:
        raise ValueError(f"{label}: {array.size} values, need at least {min_len}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: holds NaN or infinity")
    return array


def _scalar(value, label, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{label}: not finite")
    if positive and number <= 0.0:
        raise ValueError(f"{label}: must be positive, got {number}")
    return number


def _increasing(array, label):
    if np.any(np.diff(array) <= 0.0):
        raise ValueError(f"{label}: not strictly increasing")
    return array


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {"time": t, name: v, ...}."""
    names = list(names) if not isinstance(names, str) else [names]
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be distinct and not 'time': {names}")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise ValueError(f"{path}: empty")

    count = len(lines[0])
    if count == 1 + len(names):
        header = ["time"] + names
        time_columns = [0]
        value_columns = list(range(1, count))
    elif count == 2 * len(names):
        header = [label for name in names for label in ("time", name)]
        time_columns = list(range(0, count, 2))
        value_columns = list(range(1, count, 2))
    else:
        raise ValueError(f"{path}: {count} columns do not fit {len(names)} vectors")

    # set wr_vecnames writes one line of names first
    try:
        float(lines[0][0])
    except ValueError:
        if [token.lower() for token in lines[0]] != [label.lower() for label in header]:
            raise ValueError(f"{path}: header {lines[0]} is not {header}") from None
        lines = lines[1:]

    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != count:
            raise ValueError(f"{path}: row {number} has {len(fields)} columns, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric: {' '.join(fields)}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds NaN or infinity")

    time = table[:, time_columns[0]]
    for column in time_columns[1:]:
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time columns differ")

    # 2n columns also fit a single scale with 2n - 1 vectors, and then one vector is time
    if len(time_columns) == 1:
        for column in value_columns:
            if np.array_equal(table[:, column], time):
                raise ValueError(f"{path}: column {column + 1} repeats time, names do not fit")
    _increasing(time, f"{path}: time")
    result = {"time": time}
    for name, column in zip(names, value_columns):
        result[name] = table[:, column]
    return result


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _increasing(_series(t, "t", 2), "t")
    v = _series(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    level = _scalar(level, "level")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rise_times(t, v, swing, low=0.2, high=0.8):
    """Rise time of every full rising edge, from low to high as shares of swing.

    Each edge runs from the last rising crossing of the low level before its crossing of the
    high level; a high crossing with no low crossing since the previous one is not an edge.
    """
    swing = _scalar(swing, "swing", positive=True)
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not 0.0 < low < high < 1.0:
        raise ValueError(f"levels must satisfy 0 < low < high < 1, got {low} and {high}")
    starts = crossings(t, v, low * swing, "rise")
    ends = crossings(t, v, high * swing, "rise")
    result, previous = [], -math.inf
    for end in ends:
        inside = starts[(starts > previous) & (starts < end)]
        if inside.size:
            result.append(end - inside[-1])
        previous = end
    if not result:
        raise ValueError("no rising edge passes both levels")
    return np.array(result)


def frequency(t, v, level, t_start=None, t_stop=None):
    """Mean frequency from the rising crossings inside [t_start, t_stop]."""
    edges = crossings(t, v, level, "rise")
    if t_start is not None:
        edges = edges[edges >= _scalar(t_start, "t_start")]
    if t_stop is not None:
        edges = edges[edges <= _scalar(t_stop, "t_stop")]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in the window, need at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tie_pp(edges, period=None):
    """Peak-to-peak time-interval error of consecutive edges against a grid."""
    edges = _increasing(_series(edges, "edges", 3), "edges")
    cycle = np.arange(edges.size, dtype=float)
    if period is None:
        slope, offset = np.polyfit(cycle, edges, 1)
        error = edges - (offset + slope * cycle)
    else:
        period = _scalar(period, "period", positive=True)
        error = edges - cycle * period
        error -= error.mean()
    return float(error.max() - error.min())


def band_overlap_pct(f_top, f_bottom):
    """Least overlap in percent between adjacent bands (negative is a gap)."""
    top = _series(f_top, "f_top", 2)
    bottom = _series(f_bottom, "f_bottom", 2)
    if top.size != bottom.size:
        raise ValueError(f"f_top has {top.size} bands, f_bottom has {bottom.size}")
    if np.any(bottom <= 0.0):
        raise ValueError("f_bottom: frequencies must be positive")
    if np.any(bottom >= top):
        band = int(np.nonzero(bottom >= top)[0][0])
        raise ValueError(f"band {band}: bottom {bottom[band]} is not below top {top[band]}")
    if np.any(np.diff(top) >= 0.0):
        raise ValueError("f_top: band tops must fall strictly with band index")
    overlap = (top[1:] - bottom[:-1]) / bottom[:-1] * 100.0
    return float(overlap.min())


def spacing_error(edges, period):
    """Worst deviation from T/8 between adjacent phases, ph7 wrapping to ph0."""
    if len(edges) != 8:
        raise ValueError(f"expected 8 phases, got {len(edges)}")
    period = _scalar(period, "period", positive=True)
    phases = [_increasing(_series(phase, f"ph{k}", 1), f"ph{k}")
              for k, phase in enumerate(edges)]

    # one cycle per ph0 edge that has a next ph0 edge and an edge of every phase after it
    worst_error = None
    for start, next_start in zip(phases[0][:-1], phases[0][1:]):
        cycle = [start]
        for phase in phases[1:]:
            index = np.searchsorted(phase, start, side="right")
            if index == phase.size:
                break
            cycle.append(phase[index])
        if len(cycle) < 8:
            break
        cycle.append(next_start)
        steps = np.diff(cycle)
        if np.any(steps <= 0.0):
            raise ValueError(f"phases out of order in the cycle starting at {start:.6e} s")
        error = float(np.max(np.abs(steps - period / 8.0)))
        worst_error = error if worst_error is None else max(worst_error, error)
    if worst_error is None:
        raise ValueError("no complete cycle of all eight phases")
    return worst_error


def start_offset(edges, t_release, period, n):
    """Time of the n-th rising edge after release less t_release + n*period."""
    edges = _increasing(_series(edges, "edges", 1), "edges")
    t_release = _scalar(t_release, "t_release")
    period = _scalar(period, "period", positive=True)
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be an integer of at least 1, got {n!r}")
    later = edges[edges > t_release]
    if later.size < n:
        raise ValueError(f"{later.size} edges after release, need {n}")
    return float(later[n - 1] - (t_release + n * period))


def worst(values, key=abs):
    """The element of values with the largest key (the first on a tie)."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    try:
        keys = [key(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"cannot rank the values ({error})") from None
    for value, rank in zip(values, keys):
        if rank != rank:
            raise ValueError(f"NaN among the values: {value!r}")
    return values[max(range(len(values)), key=keys.__getitem__)]


class SimulationError(RuntimeError):
    pass


# corner set-up

CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "cscale": 1.0, "rscale": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 125, "cscale": 1.1, "rscale": 1.15},
    "ff": {"process": "FF", "vdd": 0.735, "temp": -40, "cscale": 0.9, "rscale": 0.85},
}
SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CSCALE", "SIGNOFF_RSCALE")


class Corner:
    """Header, cell netlist and run folder, from signoff's environment or made here.

    name None: signoff's environment only. Standalone, the folder is work/BENCH/NAME under build,
    with the wire setting wscale.
    """

    def __init__(self, name=None, bench="loop", environ=os.environ, wscale=1.0):
        if environ.get("SIGNOFF_HEADER") or name is None:
            self._signoff(environ)
        else:
            self._standalone(name, bench, wscale)

    def _signoff(self, environ):
        missing = [name for name in SIGNOFF_NAMES if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.dir = Path(environ["SIGNOFF_DIR"])
        try:
            self.vdd, self.cscale, self.rscale = (
                float(environ[name]) for name in SIGNOFF_NAMES[3:])
            self.wscale = float(environ.get("SIGNOFF_WSCALE", "1"))
        except ValueError as error:
            raise SimulationError(f"corner value is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.init_dir = environ.get("SPICE_USERINIT_DIR")

    def _standalone(self, name, bench, wscale):
        if name not in CORNERS:
            raise SimulationError(f"unknown corner {name!r}")
        if wscale not in (1.0, 2.0):
            raise SimulationError(f"wire setting {wscale!r} is neither 1 nor 2")
        corner = CORNERS[name]
        self.name = name
        self.vdd, self.cscale, self.rscale, self.wscale = (
            corner["vdd"], corner["cscale"], corner["rscale"], float(wscale))
        self.dir = ROOT / "build" / "work" / bench / name
        self.dir.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
        pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
        self.header = self.dir / "header.spice"
        self.header.write_text(
            f"* {name}\n.include {pdk}/models/ngspice/7nm_{corner['process']}.pm\n"
            f".temp {corner['temp']}\n.param vdd={self.vdd}\n.param cscale={self.cscale}\n"
            f".param rscale={self.rscale}\n.param wscale={self.wscale}\n")
        cells = sorted((ROOT / "build" / "cells").glob("snp_*.spice"))
        if not cells:
            raise SimulationError("no leaf-cell netlists in build/cells (run make cells)")
        text = [f"* leaf cells and the kit buffer, {name}"]
        text += [path.read_text() for path in cells]
        text.append(kit_cell(pdk / "netlist" / "asap7sc7p5t_28_R.sp", BUFFER))
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text("\n".join(text))
        self.init_dir = str(self.dir)
        (self.dir / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")


def kit_cell(library, cell):
    """A kit cell with its parasitic subcircuits, devices renamed for the OSDI model."""
    out, keep = [], False
    for line in library.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1].lower()
            keep = name == cell.lower() or name.startswith(f"pm_{cell.lower()}%")
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        if keep and line.lower().startswith(".ends"):
            keep = False
    if not any(line.lower().startswith(f".subckt {cell.lower()} ") for line in out):
        raise SimulationError(f"{cell} not found in {library}")
    return "\n".join(out) + "\n"


# netlist helpers

def subcircuits(texts):
    """Device and instance lines of every subcircuit, continuation lines joined."""
    table, current = {}, None
    for text in texts:
        for line in join_continuations(text):
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                table[current] = []
            elif key.startswith(".ends"):
                current = None
            elif current and key[0] in "nmx":
                table[current].append(words)
    return table


def device_count(texts, top_lines):
    """Transistors of a flattened deck: top-level lines and the subcircuits they use."""
    table = subcircuits(texts)
    memo = {}

    def count(name):
        if name not in memo:
            if name not in table:
                raise SimulationError(f"subcircuit {name} is not defined")
            memo[name] = sum(1 if words[0][0].lower() in "nm" else count(instance_of(words))
                             for words in table[name])
        return memo[name]

    total = 0
    for line in top_lines:
        words = line.split()
        if words and words[0][0].lower() == "x":
            total += count(instance_of(words))
        elif words and words[0][0].lower() == "n" and not words[0].lower().startswith("nosc"):
            total += 1
    return total


def top_level(lines):
    """Deck lines outside every subcircuit definition."""
    out, depth = [], 0
    for line in lines:
        key = line.split()[0].lower() if line.split() else ""
        if key == ".subckt":
            depth += 1
        elif key.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            out.append(line)
    return out


def instance_of(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def block_text(names):
    """Block subcircuits copied into the deck, so that a run and its device count see one version."""
    lines = []
    for name in names:
        lines += (ROOT / "blocks" / f"{name}.sp").read_text().splitlines()
    return lines


# sources and control

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def driver(name, node, points):
    """PWL source through the kit buffer, with a 50 ohm source."""
    return [f"v{name} {name}_src 0 {pwl(points)}",
            f"r{name} {name}_src {name}_in {{50*rscale}}",
            f"x{name} vss vdd {name}_in {node} {BUFFER}"]


def code_bits(prefix, code, width):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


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


def dco_speed(cscale, wscale):
    """DCO period scale of the corner and the wire setting against the tt fit."""
    process = 1.6 if cscale > 1.05 else (0.65 if cscale < 0.95 else 1.0)
    return process * (1 + 0.2 * (wscale - 1))


# fit of the dco bench's tt sweep: period at fine 127, shorter at fine 0, linear in fine between
DCO_PERIOD0 = 104e-12
DCO_PERIOD_STEP = 5.1e-12
DCO_FINE0_SHORTER = 0.12


def dco_expected_period(band, fine, scale):
    """Expected DCO period of a code, the tt fit times scale (dco_speed); places windows only."""
    top = (DCO_PERIOD0 + DCO_PERIOD_STEP * band) * scale
    bottom = top * (1 - DCO_FINE0_SHORTER * (1 - band / 127))
    return top if fine == 127 else bottom + (top - bottom) * fine / 127


# which run made a plot

COMMIT = re.compile(r"[0-9a-f]{4,40}")


def commit_name(root=ROOT, run=subprocess.run):
    """The tree's commit: "commit abc1234", "uncommitted (on abc1234)" with tracked files
    changed, or "no git" where git or the repository is missing; a garbled answer fails."""
    def git(*args):
        return run(["git", "-C", str(root), *args], capture_output=True, text=True, check=True).stdout

    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no").strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    if not COMMIT.fullmatch(head):
        raise ValueError(f"git gave {head!r} for the commit")
    return f"uncommitted (on {head})" if changed else f"commit {head}"


def run_name(corner, source, root=ROOT, run=subprocess.run):
    """The line that names a plot's run: commit, corner and source (model or transistors)."""
    for label, value in (("corner", corner), ("source", source)):
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"run name: no {label}")
    return f"{commit_name(root, run)}, {corner}, {source}"


def control_section(lines, corner, tstop, tmax, saves, outfile, osdi=False, trtol=None,
                    klu=False):
    # At 1 pA ngspice cuts the step to 1e-17 s once bridges and kit buffers share a deck at tt.
    options = ".options method=trap abstol=1e-10"
    if trtol is not None:
        options += f" trtol={trtol:g}"
    if klu:
        options += " klu"
    control = [options, ".control", "set num_threads=1", "set numdgt=10"]
    if osdi:
        control.append(f"pre_osdi {ROOT / 'build' / 'osdi' / 'osc_div.osdi'}")
    # only the written vectors are kept, so that runs side by side stay small in memory
    control.append(f"save {' '.join(saves)}")
    # uic: the operating point of the whole ring and its dynamic flops does not converge
    control += [f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e} uic",
                # iterations, accepted and rejected points in the log, also after an abort
                "rusage all",
                "set wr_singlescale",
                f"wrdata {outfile} {' '.join(saves)}",
                "quit", ".endc", ".end"]
    return lines + control


def drop_repeated_times(path):
    """Keep the first row of each time point; steps below 1e-16 s print as repeats."""
    rows, last = [], None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            time_point = float(fields[0])
            if last is not None and time_point <= last:
                continue
            rows.append(line)
            last = time_point
    with open(path, "w") as handle:
        handle.writelines(rows)


# machine-wide run pool

# waiters go by priority, lower first, then by arrival: the loop's long chains, then the model
# bench's many short runs in a chain, then the rest
PRIORITY_HIGH = 0
PRIORITY_AHEAD = 5
PRIORITY_NORMAL = 10
POLL_S = 0.5


def ngspice_count(proc="/proc"):
    """Live ngspice processes in a /proc-like folder.

    A process folder whose stat file is missing or garbled counts as busy, so that an unread
    entry never frees a core.
    """
    count = 0
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            with open(os.path.join(entry.path, "stat")) as handle:
                text = handle.read()
        except OSError:
            count += 1
            continue
        # pid (comm) state ...; comm may hold spaces and brackets
        open_at, close_at = text.find("("), text.rfind(")")
        fields = text[close_at + 1:].split() if 0 < open_at < close_at else []
        if not fields or not text[:open_at].strip().isdigit():
            count += 1
        elif text[open_at + 1:close_at] == "ngspice" and fields[0] != "Z":
            count += 1
    return count


def pid_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


class Pool:
    """ngspice runs of every bench on the machine held to the cores.

    Before a run starts, its waiter registers a file (priority, arrival time, pid) in the
    waiting folder; under an flock on the lock file, the first waiter starts its run when
    fewer ngspice processes run than there are slots. Files of dead pids are removed.
    """

    def __init__(self, folder, slots=None, proc="/proc"):
        self.folder = Path(folder)
        self.slots = slots
        self.proc = proc
        self.count = 0
        self.guard = threading.Lock()

    def slot_count(self):
        if self.slots is not None:
            return self.slots
        if os.environ.get("SNIPE_SLOTS"):
            try:
                slots = int(os.environ["SNIPE_SLOTS"])
            except ValueError:
                raise SimulationError(f"SNIPE_SLOTS {os.environ['SNIPE_SLOTS']!r} is not a count")
            if slots < 1:
                raise SimulationError(f"SNIPE_SLOTS {slots} is not a count of cores")
            return slots
        return len(os.sched_getaffinity(0))

    @contextlib.contextmanager
    def locked(self):
        (self.folder / "waiting").mkdir(parents=True, exist_ok=True)
        with open(self.folder / "lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def register(self, priority):
        """A waiter's file, named uniquely within the machine."""
        with self.guard:
            self.count += 1
            name = f"{os.getpid()}-{threading.get_ident()}-{self.count}"
        path = self.folder / "waiting" / name
        with self.locked():
            path.write_text(f"{int(priority)} {time.time():.6f} {os.getpid()}\n")
        return path

    def queue(self):
        """Waiter files in their order; call under the lock. Dead pids' files are removed."""
        order = []
        for path in (self.folder / "waiting").iterdir():
            try:
                priority, arrival, pid = path.read_text().split()
                key = (int(priority), float(arrival), path.name)
                pid = int(pid)
            except (OSError, ValueError):
                # a garbled file waits last and goes once its pid, read from its name, is gone
                key, pid = (math.inf, math.inf, path.name), int(path.name.split("-")[0])
            if not pid_alive(pid):
                path.unlink(missing_ok=True)
                continue
            order.append((key, path))
        return [path for _, path in sorted(order)]

    def start(self, priority, launch, stopped=lambda: False):
        """Wait for a core, then launch() under the lock, so the next waiter sees its process."""
        ticket = self.register(priority)
        try:
            while True:
                if stopped():
                    raise SimulationError("the bench has stopped")
                with self.locked():
                    queue = self.queue()
                    if queue and queue[0] == ticket and ngspice_count(self.proc) < self.slot_count():
                        return launch()
                time.sleep(POLL_S)
        finally:
            ticket.unlink(missing_ok=True)


POOL = Pool(Path(tempfile.gettempdir()) / "snipe_pool")


# running ngspice

LOG_ERRORS = (r"timestep too small|error|aborted|singular matrix|simulation interrupted|no such")


class Runner:
    """ngspice runs in the corner's folder, one thread each (the corner's .spiceinit), held to
    the machine's cores by the pool; each run's CPU time is its own process's."""

    def __init__(self, corner, priority=PRIORITY_NORMAL, pool=None):
        self.corner = corner
        self.priority = priority
        self.pool = pool
        self.cpu = {}
        self.live = set()
        self.stopped = False
        self.lock = threading.Lock()

    def stop(self):
        """End every run still going, so that a failed bench does not wait for its other runs."""
        with self.lock:
            self.stopped = True
            for process in list(self.live):
                process.kill()

    def total(self):
        return sum(self.cpu.values())

    def chain(self, stages):
        """CPU of runs in sequence: each stage's runs side by side, so its longest counts."""
        missing = [label for stage in stages for label in stage if label not in self.cpu]
        if missing:
            raise SimulationError(f"no CPU time of {', '.join(missing)}")
        return sum(max((self.cpu[label] for label in stage), default=0.0) for stage in stages)

    def launch(self, label, deck, log, cwd=None):
        """One ngspice run of a written deck, its output in log; returns the exit code."""
        folder = Path(cwd) if cwd is not None else self.corner.dir
        env = dict(os.environ)
        if self.corner.init_dir:
            env["SPICE_USERINIT_DIR"] = self.corner.init_dir

        with open(log, "w") as stream:
            def start():
                with self.lock:
                    if self.stopped:
                        raise SimulationError(f"{label}: the bench has stopped")
                    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                               stdin=subprocess.DEVNULL, stdout=stream,
                                               stderr=subprocess.STDOUT)
                    self.live.add(process)
                return process

            process = (self.pool or POOL).start(self.priority, start, lambda: self.stopped)
            # wait4 gives this child's own usage, which stays right with runs side by side
            _, status, usage = os.wait4(process.pid, 0)
            with self.lock:
                self.live.discard(process)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[label] = usage.ru_utime + usage.ru_stime
        return process.returncode

    def run(self, label, deck_lines, columns, outfile):
        """A deck written as LABEL.sp that writes its vectors to outfile; returns them."""
        folder = self.corner.dir
        deck = folder / f"{label}.sp"
        log = folder / f"{label}.log"
        data = folder / outfile
        if data.exists():
            data.unlink()
        deck.write_text("\n".join(deck_lines) + "\n")
        code = self.launch(label, deck, log)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if re.search(LOG_ERRORS, line, re.I) and "no error" not in line.lower()]
        if code != 0 or bad or not data.is_file():
            raise SimulationError(f"{label}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
        drop_repeated_times(data)
        return read_wrdata(data, columns)

    def run_folder(self, label, text, probes, errors):
        """A deck run as run.sp in its own folder LABEL, writing waves.txt with set wr_vecnames.

        errors: the pattern of log lines that fail the run.
        """
        folder = self.corner.dir / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        init = self.corner.init_dir
        (folder / ".spiceinit").write_text((Path(init) / ".spiceinit").read_text()
                                           if init else "set num_threads=1\n")
        (folder / "waves.txt").unlink(missing_ok=True)
        code = self.launch(label, "run.sp", folder / "run.log", cwd=folder)
        found = errors.search((folder / "run.log").read_text(errors="replace"))
        if code != 0 or found:
            raise SimulationError(f"{label}: ngspice failed ({found.group(0) if found else code}); "
                                  f"see {folder / 'run.log'}")
        return read_wrdata(folder / "waves.txt", probes)


# deck benches through the run pool

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$")


def deck_lines(text, corner, root=ROOT):
    """A plain deck as this corner's run deck, built as the sign-off builds a deck bench's: the
    corner's header and cell netlist in place of the kit's netlist, the blocks that it includes
    copied in, and $ROOT the project's folder. The title line is kept as a comment."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError("the deck has no title line")
    run = [f"* {lines[0].strip()}", f".include {corner.header}", f".include {corner.netlist}"]
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if not found:
            run.append(line.replace("$ROOT", str(root)))
        elif found.group(1).startswith("$PDK_ROOT/"):
            continue
        elif re.fullmatch(r"blocks/\w+\.sp", found.group(1)):
            run += block_text([Path(found.group(1)).stem])
        else:
            raise SimulationError(f"the deck includes {found.group(1)}, neither a block nor the kit's netlist")
    return run


def deck_figures(text):
    """Lines of a deck's log that print a figure, as name = number."""
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def run_deck(deck, post=None):
    """A deck bench as a command: one ngspice run in the corner's folder through the pool, its
    figures printed, then its post, if any, in the project's root."""
    corner = Corner()
    runner = Runner(corner)
    run = corner.dir / "run.sp"
    run.write_text("\n".join(deck_lines(Path(deck).read_text(), corner)) + "\n")
    log = corner.dir / "run.log"
    try:
        code = runner.launch("deck", run, log)
    finally:
        runner.stop()
    text = log.read_text(errors="replace")
    found = RIG_ERRORS.search(text)
    if code != 0 or found:
        raise SimulationError(f"{deck}: ngspice failed ({found.group(0) if found else f'exit {code}'}); see {log}")
    # the deck's own CPU lines go out through print_cpu, with the yardstick units
    cpu = {}
    for line in deck_figures(text):
        name, value = (part.strip() for part in line.split("=", 1))
        if name not in ("cpu_s", "cpu_chain_s"):
            print(line)
        elif name in cpu:
            raise SimulationError(f"{deck}: {name} printed twice; see {log}")
        else:
            cpu[name] = float(value)
    if cpu or not post:
        if set(cpu) != {"cpu_s", "cpu_chain_s"}:
            raise SimulationError(f"{deck}: the deck printed {', '.join(cpu) or 'no CPU'}, "
                                  f"not cpu_s and cpu_chain_s; see {log}")
        try:
            print_cpu(cpu["cpu_s"], cpu["cpu_chain_s"])
        except ValueError as error:
            raise SimulationError(f"{deck}: {error}") from None
    sys.stdout.flush()
    if post and subprocess.run(post, cwd=ROOT).returncode != 0:
        raise SimulationError(f"{deck}: {' '.join(post)} failed")


PARAM = re.compile(r"^\s*\.param\s", re.I)


def set_params(lines, values):
    """Deck lines with the named .param values replaced; each name must stand once on a .param line."""
    out, found = [], dict.fromkeys(values, 0)
    for line in lines:
        if PARAM.match(line):
            for name, value in values.items():
                line, count = re.subn(rf"(?<=\s){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)",
                                      lambda _: f"{name}={value}", line, flags=re.I)
                found[name] += count
        out.append(line)
    bad = [name for name, count in found.items() if count != 1]
    if bad:
        raise SimulationError(f"the deck sets {', '.join(bad)} not once on a .param line")
    return out


def run_deck_parts(deck, parts, corner=None, runner=None, slot=None):
    """A deck bench as runs side by side through the pool: parts maps a label to that run's .param
    values, and each runs as run.sp in its own folder LABEL under the corner's folder, inside
    slot() when a bench holds its runs to slots of its own. The first failed run ends the others.
    Returns the runner; its cpu holds each run's CPU by label."""
    corner = corner or Corner()
    runner = runner or Runner(corner)
    text = Path(deck).read_text()
    init = corner.init_dir
    folders = {}
    for label, values in parts.items():
        folder = corner.dir / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text("\n".join(set_params(deck_lines(text, corner), values)) + "\n")
        (folder / ".spiceinit").write_text((Path(init) / ".spiceinit").read_text()
                                           if init else "set num_threads=1\n")
        folders[label] = folder

    def one(label):
        folder = folders[label]
        with slot() if slot else contextlib.nullcontext():
            code = runner.launch(label, "run.sp", folder / "run.log", cwd=folder)
        if runner.stopped:
            return
        found = RIG_ERRORS.search((folder / "run.log").read_text(errors="replace"))
        if code != 0 or found:
            raise SimulationError(f"{deck}, {label}: ngspice failed "
                                  f"({found.group(0) if found else f'exit {code}'}); see {folder / 'run.log'}")

    side_by_side(runner, list(folders), one)
    return runner


def side_by_side(runner, items, one):
    """one(item) for every item, each on its own thread; the first failure stops the runner's
    other runs and is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(len(items), 1)) as pool:
        jobs = [pool.submit(one, item) for item in items]
        try:
            for job in concurrent.futures.as_completed(jobs):
                job.result()
        except BaseException:
            runner.stop()
            raise


def print_parts_cpu(runner, labels):
    """Each part's CPU, then the bench's: every part and this process, and as its chain the
    longest part and this process, which reads the parts after it."""
    for label in labels:
        print(f"{label}: {runner.cpu[label]:.1f} s CPU")
    own = os.times()
    post = own.user + own.system
    print_cpu(runner.total() + post, max(runner.cpu[label] for label in labels) + post)


# release rig: the ring, its loads, divider, retime and freqdet (release and detector benches)

RIG_PERIOD = 3.2e-9
RIG_FIRST_EDGE = 0.5e-9
RIG_TMAX = "4p"
PHASES = [f"ph{k}" for k in range(8)]
RIG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|unable to open|undefined parameter|cannot open|syntax error",
                        re.I | re.M)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl_ps(points):
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def rig_deck(band, fine, ratio, stop, arm, vdd, header, netlist, probes, freqdet=True, klu=False):
    """The ring, its loads, divider, retime and (optionally) freqdet, with codes on kit buffers;
    klu solves it with KLU in place of Sparse 1.3."""
    if not (0 <= band < 128 and 0 <= fine < 128 and 8 <= ratio <= 15):
        raise ValueError(f"codes out of range: band {band}, fine {fine}, N {ratio}")
    lines = [f"* release rig: band {band} fine {fine} N {ratio}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'blocks' / name}.sp" for name in ("dco", "phbuf", "divider", "retime", "freqdet")]
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    # one kit buffer drives the code bits at 1, one those at 0
    lines += ["Vone one_src 0 {vdd}", "xbone vss vdd one_src one BUFx4_ASAP7_75t_R",
              "Vzero zero_src 0 0", "xbzero vss vdd zero_src zero BUFx4_ASAP7_75t_R"]
    level = lambda value, width: " ".join("one" if b else "zero" for b in bits(value, width))

    # reference and arm; arm falls just after the first edge, which is edge k
    edges = int(stop / RIG_PERIOD) + 2
    ref = [(0, 0)]
    for n in range(edges):
        t = RIG_FIRST_EDGE + n * RIG_PERIOD
        ref += [(t, 0), (t + EDGE, "{vdd}"), (t + RIG_PERIOD / 2, "{vdd}"), (t + RIG_PERIOD / 2 + EDGE, 0)]
    lines += [f"Vref ref_src 0 pwl({pwl_ps(ref)})", "xbref vss vdd ref_src ref BUFx4_ASAP7_75t_R"]
    if arm:
        fall = RIG_FIRST_EDGE + 0.2e-9
        lines += [f"Varm arm_src 0 pwl(0 {{vdd}} {fall * 1e12:.0f}p {{vdd}} {(fall + EDGE) * 1e12:.0f}p 0)"]
    else:
        lines += ["Varm arm_src 0 0"]
    lines += ["xbarm vss vdd arm_src arm BUFx4_ASAP7_75t_R", "xbmode vss vdd zero mode BUFx4_ASAP7_75t_R", ""]

    # oscillator, phase buffers and lane loads
    lines += [f"xdco {level(band, 7)} {level(fine, 7)} hold {' '.join(PHASES)} vdd vss dco"]
    for k in range(8):
        lines += [f"xpb{k} ph{k} phase{k} vdd vss phbuf", f"Clane{k} phase{k} vss {{200f*cscale}}"]

    # divider on ph0, retime on ph5, matching loads on the other phases
    lines += [f"xdiv ph0 {level(ratio, 4)} restart fb_div clk_sd vdd vss divider",
              "xrt fb_div ph5 fb vdd vss retime"]
    lines += [f"xdd{k} ph{k} vdd vss snp_div_dummy" for k in range(1, 8)]
    lines += [f"xrd{k} ph{k} vdd vss snp_div_rtdummy" for k in range(8) if k != 5]

    # frequency detector, or its hold and restart held low
    if freqdet:
        lines += ["xfd ref fb_div fb arm mode restart hold fast in_window valid vdd vss freqdet"]
    else:
        lines += ["xbhold vss vdd zero hold BUFx4_ASAP7_75t_R", "xbrestart vss vdd zero restart BUFx4_ASAP7_75t_R"]

    # next stages: pfd_tdc input inverters, and the logic's input and clock pins (Liberty)
    lines += ["xlref ref ref_load vdd vss snp_inv1", "xlfb fb fb_load vdd vss snp_inv1",
              "Cl_fast fast vss {0.56f*cscale}", "Cl_in_window in_window vss {0.56f*cscale}",
              "Cl_valid valid vss {0.56f*cscale}", "Cl_clk_sd clk_sd vss {0.47f*cscale}"]
    wires = PHASES + [f"phase{k}" for k in range(8)] + ["ref", "hold", "restart", "fb_div", "fb", "clk_sd",
                                                       "arm", "mode", "fast", "in_window", "valid", "one", "zero"]
    lines += [f"Cw_{net} {net} vss {{1f*cscale*wscale}}" for net in wires]

    # ring parked as hold leaves it, release flops cleared
    ring = {"ph0": 0, "ph4": vdd, "ph5": vdd, "ph1": 0, "ph2": 0, "ph6": vdd, "ph7": vdd, "ph3": 0}
    state = dict(ring)
    if freqdet:
        state.update({"xfd.q1": 0, "xfd.q2": 0, "xfd.xq1.s": vdd, "xfd.xq2.s": vdd})
    lines += [".ic " + " ".join(f"v({node})={value:g}" for node, value in state.items())]

    lines += [".options method=trap abstol=1e-10" + (" klu" if klu else ""), ".control",
              # only the written vectors are kept
              "save " + " ".join(probes),
              f"tran 1p {stop * 1e9:.4f}n 0 {RIG_TMAX} uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# release checks: the first period after the hold edge and the N-th divider-tap edge

# a start passes when every spacing of the first period is within this share of T/8
SPACING_TOLERANCE = 0.25
RELEASE_PROBES = [f"v({p})" for p in PHASES + ["hold", "fb_div", "ref", "restart"]]


def release_time(waves, vdd, label):
    """The release: hold's one falling edge at half supply after edge k+1."""
    falls = crossings(waves["time"], waves["v(hold)"], vdd / 2, "fall")
    falls = falls[falls > RIG_FIRST_EDGE + 1.5 * RIG_PERIOD]
    if falls.size != 1:
        raise SimulationError(f"{label}: {falls.size} falling hold edges after edge k+1, expected 1")
    return float(falls[0])


def start_check(waves, t_release, vdd):
    """Steady period, worst spacing error of the first period after release, and order."""
    t = waves["time"]
    rises = {p: crossings(t, waves[f"v({p})"], vdd / 2, "rise") for p in PHASES}
    after = {p: rises[p][rises[p] > t_release] for p in PHASES}
    ph0 = after["ph0"]
    if ph0.size < 6:
        raise SimulationError(f"{ph0.size} ph0 edges after release, the ring did not start")
    period = float(np.mean(np.diff(ph0[-4:])))

    # ph0's release rise launches the wavefront; ph1..ph7 and ph0 again are its first period
    first = [float(after[p][after[p] > ph0[0]][0]) for p in PHASES[1:]] + [float(ph0[1])]
    steps = np.diff(first)
    in_order = bool(np.all(steps > 0))
    error = float(np.max(np.abs(steps - period / 8)))
    return period, error, in_order, ph0


def release_check(waves, ratio, vdd, label):
    """Figures of one release: steady period, first-period spacing error, order, ring start after
    the hold edge, N-th tap edge less N periods, and whether the start passes."""
    t_release = release_time(waves, vdd, label)
    period, error, in_order, ph0 = start_check(waves, t_release, vdd)
    # ph0's own release rise is edge 0, so the N-th tap edge is the (N+1)-th rise after release
    tap = start_offset(ph0[1:], t_release, period, ratio)
    return {"period": period, "error": error, "in_order": in_order, "ring_start": float(ph0[0] - t_release),
            "tap": tap, "good": in_order and error <= SPACING_TOLERANCE * period / 8}


def release_line(figures):
    return (f"T {figures['period'] * 1e12:.2f} ps, first-period spacing error {figures['error'] * 1e12:.2f} ps, "
            f"order {'ok' if figures['in_order'] else 'wrong'}, ring start {figures['ring_start'] * 1e12:.2f} ps, "
            f"tap edge {figures['tap'] * 1e12:+.2f} ps")


def release_window(waves, ratio, vdd, label):
    """The waves up to N + 3.5 steady periods after edge k+2, the stop of a release run.

    The steady period is that of the last four ph0 periods of the run, which must reach that far;
    ngspice gives the same waveform up to an earlier stop.
    """
    t = waves["time"]
    ph0 = crossings(t, waves["v(ph0)"], vdd / 2, "rise")
    ph0 = ph0[ph0 > RIG_FIRST_EDGE + 2 * RIG_PERIOD]
    if ph0.size < 5:
        raise SimulationError(f"{label}: {ph0.size} ph0 edges after edge k+2, need 5")
    stop = RIG_FIRST_EDGE + 2 * RIG_PERIOD + (ratio + 3.5) * float(np.mean(np.diff(ph0[-5:])))
    if stop > t[-1]:
        raise SimulationError(f"{label}: the run ends {(stop - t[-1]) * 1e12:.1f} ps short of N + 3.5 periods "
                              "after edge k+2")
    keep = t <= stop
    return {name: values[keep] for name, values in waves.items()}


RACE_PROBES = ["v(ref)", "v(ph0)", "v(xfd.race_ref)", "v(xfd.race_fb)"]


def race_offset(release_edge, compare_edge, race_ref, race_fb, period, ratio):
    """Feedback side less reference side, each less its ideal time after the release edge."""
    if period <= 0 or compare_edge <= release_edge:
        raise ValueError(f"period {period} or edges {release_edge}, {compare_edge} do not fit a race")
    return float((race_fb - release_edge - ratio * period) - (race_ref - compare_edge))


def race_timing(waves, ratio, vdd, label="race"):
    """One race of the rig, armed at edge k and released at k + 2: the release and compare
    edges, the steady DCO period, the race flops' edges and the start offset, fb side late
    positive. Each side is taken less its ideal time after the release edge: N steady DCO
    periods for the feedback, one reference period for the reference."""
    try:
        t = np.asarray(waves["time"], dtype=float)
        columns = {name: np.asarray(waves[name], dtype=float) for name in RACE_PROBES}
    except KeyError as error:
        raise SimulationError(f"{label}: no {error} in the waves") from None
    except (TypeError, ValueError) as error:
        raise SimulationError(f"{label}: garbled waves: {error}") from None
    if t.ndim != 1 or t.size < 2 or any(v.shape != t.shape for v in columns.values()):
        raise SimulationError(f"{label}: the waves are not series of one length")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise SimulationError(f"{label}: time does not rise")
    level = vdd / 2
    ref = crossings(t, columns["v(ref)"], level, "rise")
    if ref.size < 2:
        raise SimulationError(f"{label}: fewer than two reference edges")
    release = ref[np.argmin(abs(ref - (RIG_FIRST_EDGE + 2 * RIG_PERIOD)))]
    compare = ref[np.argmin(abs(ref - (RIG_FIRST_EDGE + 3 * RIG_PERIOD)))]
    if (abs(compare - RIG_FIRST_EDGE - 3 * RIG_PERIOD) > 0.2e-9
            or abs(compare - release - RIG_PERIOD) > 0.2e-9):
        raise SimulationError(f"{label}: reference edges k+2 and k+3 not found")

    ph0 = crossings(t, columns["v(ph0)"], level, "rise")
    ph0 = ph0[ph0 > release]
    if ph0.size < ratio + 1:
        raise SimulationError(f"{label}: {ph0.size} ph0 edges after the release, need {ratio + 1}")
    period = float(np.mean(np.diff(ph0[-(ratio // 2):])))

    sides = {}
    for side in ("race_ref", "race_fb"):
        edges = crossings(t, columns[f"v(xfd.{side})"], level, "rise")
        sides[side] = edges[edges > release + 0.5 * RIG_PERIOD]
    if sides["race_ref"].size != 1 or sides["race_fb"].size != 1:
        raise SimulationError(f"{label}: {sides['race_ref'].size} reference and"
                              f" {sides['race_fb'].size} feedback race edges after the release,"
                              " need one each")
    race_ref, race_fb = float(sides["race_ref"][0]), float(sides["race_fb"][0])
    return {"offset": race_offset(float(release), float(compare), race_ref, race_fb, period, ratio),
            "period": period, "release": float(release), "compare": float(compare),
            "race_ref": race_ref, "race_fb": race_fb}


# start table: free-running period at fine 64 by band (detector bench at tt, 085d7fd)
RIG_START_BANDS = (0, 24, 28, 61, 64, 127)
RIG_START_PERIODS = (93.317e-12, 191.583e-12, 212.440e-12, 382.579e-12, 397.556e-12, 723.120e-12)
# band grid of the start table's interpolation
RIG_GRID = np.linspace(0, 127, 100 * 127 + 1)


def expected_ratio(points, band):
    """Measured over the start table's period at band: interpolated between the bands run, and on
    along the line through the outermost two beyond them when those lie 16 bands apart (1 when none)."""
    if not points:
        return 1.0
    bands = sorted(points)
    ratios = [points[b] / np.interp(b, RIG_START_BANDS, RIG_START_PERIODS) for b in bands]
    inside = np.interp(band, bands, ratios)
    if bands[-1] - bands[0] < 16:
        return inside
    slope = (ratios[-1] - ratios[0]) / (bands[-1] - bands[0])
    return np.where(band < bands[0], ratios[0] + slope * (band - bands[0]),
                    np.where(band > bands[-1], ratios[-1] + slope * (band - bands[-1]), inside))


def expected_band(points, target):
    """Band whose period at fine 64 is expected at target: the start table scaled by {band: period} run."""
    model = np.interp(RIG_GRID, RIG_START_BANDS, RIG_START_PERIODS) * expected_ratio(points, RIG_GRID)
    return float(RIG_GRID[np.argmin(np.abs(model - target))])


def worst_ps(values):
    """Largest magnitude among values in seconds, in picoseconds."""
    return abs(worst(values)) * 1e12


# CPU of a deck bench: its last control line is "shell python3 $ROOT/lib/snipe_bench.py cpu"
# (with cpu.txt after it when a post adds its own), so the script's nearest ngspice ancestor is
# the deck's own run. ngspice's rusage gives wall time here, which a shared machine stretches.

def process_stat(pid, proc="/proc", ticks=None):
    """Command, parent and CPU so far (user plus system, in s) of one process."""
    path = os.path.join(proc, str(pid), "stat")
    with open(path) as handle:
        text = handle.read()
    # pid (comm) state ppid ...; comm may hold spaces and brackets
    open_at, close_at = text.find("("), text.rfind(")")
    fields = text[close_at + 1:].split() if 0 < open_at < close_at else []
    if len(fields) < 13 or not text[:open_at].strip().isdigit():
        raise ValueError(f"{path}: not a stat line")
    try:
        ppid, utime, stime = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise ValueError(f"{path}: not a stat line") from None
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    return text[open_at + 1:close_at], ppid, (utime + stime) / ticks


def ancestor_cpu_s(name="ngspice", pid=None, proc="/proc", ticks=None):
    """CPU so far of the nearest process called name: pid (this one's parent) or above it."""
    pid = os.getppid() if pid is None else pid
    seen = set()
    while pid > 0 and pid not in seen:
        seen.add(pid)
        command, parent, cpu = process_stat(pid, proc, ticks)
        if command == name:
            return cpu
        pid = parent
    raise ValueError(f"no {name} process above process {os.getpid()}")


def deck_cpu(argv, pid=None, proc="/proc", ticks=None):
    """The deck's CPU: printed as its figures, or kept in a file (argv[1]) for its post."""
    cpu = ancestor_cpu_s(pid=pid, proc=proc, ticks=ticks)
    if len(argv) > 1:
        Path(argv[1]).write_text(f"{cpu:.2f}\n")
    else:
        print(f"cpu_s = {cpu:.1f}")
        print(f"cpu_chain_s = {cpu:.1f}")
    return cpu


# CPU in yardstick units: the bench's CPU over the CPU of the fixed yardstick deck (make
# yardstick) on the same machine, so that runs on machines of different speed compare
# (SNIPE architecture, Run time)

YARDSTICK_FILE = Path("build") / "yardstick" / "cpu_s"


def yardstick_cpu_s(root=ROOT):
    """The yardstick's CPU on this machine in s, or None when no yardstick was run."""
    path = Path(root) / YARDSTICK_FILE
    try:
        text = path.read_text()
    except FileNotFoundError:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: not a CPU time: {text.strip()[:40]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: not a CPU time: {text.strip()[:40]!r}")
    return value


def cpu_lines(cpu_s, chain_s, root=ROOT):
    """A bench's CPU and longest chain in s and, if a yardstick was run, in yardstick units."""
    cpu_s, chain_s = _scalar(cpu_s, "cpu_s"), _scalar(chain_s, "cpu_chain_s")
    if cpu_s < 0 or chain_s < 0:
        raise ValueError(f"cpu_s {cpu_s}, cpu_chain_s {chain_s}: a CPU time is negative")
    lines = [f"cpu_s = {cpu_s:.1f}", f"cpu_chain_s = {chain_s:.1f}"]
    yardstick = yardstick_cpu_s(root)
    if yardstick is None:
        lines.append(f"no yardstick run ({YARDSTICK_FILE} missing): no CPU in yardstick units")
    else:
        lines += [f"cpu_yu = {cpu_s / yardstick:.2f}", f"cpu_chain_yu = {chain_s / yardstick:.2f}"]
    return lines


def print_cpu(cpu_s, chain_s, root=ROOT):
    """Prints cpu_s, cpu_chain_s, cpu_yu and cpu_chain_yu (yardstick units)."""
    for line in cpu_lines(cpu_s, chain_s, root):
        print(line)
    sys.stdout.flush()


def post_cpu_s(folder):
    """A post's bench CPU: the deck's, kept in cpu.txt, plus this process's own."""
    path = Path(folder) / "cpu.txt"
    try:
        deck = float(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: no CPU time of the deck ({error})") from None
    own = os.times()
    return deck + own.user + own.system + own.children_user + own.children_system


if __name__ == "__main__":
    usage = "usage: snipe_bench.py cpu [FILE] | snipe_bench.py deck DECK [POST ...]"
    if len(sys.argv) >= 3 and sys.argv[1] == "deck":
        try:
            run_deck(sys.argv[2], sys.argv[3:] or None)
        except (OSError, SimulationError) as error:
            print(f"snipe_bench deck: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    if len(sys.argv) < 2 or sys.argv[1] != "cpu" or len(sys.argv) > 3:
        print(usage, file=sys.stderr)
        sys.exit(2)
    try:
        deck_cpu(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"snipe_bench cpu: {error}", file=sys.stderr)
        sys.exit(1)
