#!/usr/bin/env python3
"""Release bench: dco, divider, retime and freqdet restarted by freqdet's own hold."""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from snipe_measure import crossings, frequency, read_wrdata, start_offset, worst  # noqa: E402

REF_PERIOD = 3.2e-9
EDGE = 15e-12
FIRST_EDGE = 0.5e-9
TMAX = "4p"
PHASES = [f"ph{k}" for k in range(8)]
RETIME_TAP = 0

# a start passes when every spacing of the first period is within this share of T/8
SPACING_TOLERANCE = 0.25

# loop restarts are run at these ratios, at codes whose free-running period is within this share
LOOP_RATIOS = (8, 10, 15)
FINE_CLOSE = 5e-4

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|cannot open|syntax error", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """Header, netlist, run folder and supply that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder, float(os.environ["SIGNOFF_VDD"])


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def deck(band, fine, ratio, stop, arm, vdd, header, netlist, probes, freqdet=True, close=False):
    """The ring, its loads, divider, retime and (optionally) freqdet, with codes on kit buffers."""
    if not (0 <= band < 128 and 0 <= fine < 128 and 8 <= ratio <= 15):
        raise ValueError(f"codes out of range: band {band}, fine {fine}, N {ratio}")
    lines = [f"* release rig: band {band} fine {fine} N {ratio}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'blocks' / name}.sp" for name in ("dco", "phbuf", "divider", "retime", "freqdet", "refdly")]
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    # one kit buffer drives the code bits at 1, one those at 0
    lines += ["Vone one_src 0 {vdd}", "xbone vss vdd one_src one BUFx4_ASAP7_75t_R",
              "Vzero zero_src 0 0", "xbzero vss vdd zero_src zero BUFx4_ASAP7_75t_R"]
    level = lambda value, width: " ".join("one" if b else "zero" for b in bits(value, width))

    # reference and arm; arm falls just after the first edge, which is edge k
    edges = int(stop / REF_PERIOD) + 2
    ref = [(0, 0)]
    for n in range(edges):
        t = FIRST_EDGE + n * REF_PERIOD
        ref += [(t, 0), (t + EDGE, "{vdd}"), (t + REF_PERIOD / 2, "{vdd}"), (t + REF_PERIOD / 2 + EDGE, 0)]
    lines += [f"Vref ref_src 0 pwl({pwl(ref)})", "xbref vss vdd ref_src ref BUFx4_ASAP7_75t_R"]
    if arm:
        fall = FIRST_EDGE + 0.2e-9
        lines += [f"Varm arm_src 0 pwl(0 {{vdd}} {fall * 1e12:.0f}p {{vdd}} {(fall + EDGE) * 1e12:.0f}p 0)"]
    else:
        lines += ["Varm arm_src 0 0"]
    lines += ["xbarm vss vdd arm_src arm BUFx4_ASAP7_75t_R", "xbmode vss vdd zero mode BUFx4_ASAP7_75t_R",
              f"xbclose vss vdd {'one' if close else 'zero'} close BUFx4_ASAP7_75t_R", ""]

    # oscillator, phase buffers and lane loads
    lines += [f"xdco {level(band, 7)} {level(fine, 7)} hold {' '.join(PHASES)} vdd vss dco"]
    for k in range(8):
        lines += [f"xpb{k} ph{k} phase{k} vdd vss phbuf", f"Clane{k} phase{k} vss {{200f*cscale}}"]

    # divider and retime on ph0, matching loads on the other phases
    lines += [f"xdiv ph0 {level(ratio, 4)} restart fb_div clk_sd vdd vss divider",
              f"xrt fb_div ph{RETIME_TAP} fb vdd vss retime"]
    lines += [f"xdd{k} ph{k} vdd vss snp_div_dummy" for k in range(1, 8)]
    lines += [f"xrd{k} ph{k} vdd vss snp_div_rtdummy" for k in range(8) if k != RETIME_TAP]

    # frequency detector, or its hold and restart held low
    if freqdet:
        lines += ["xfd ref fb_div fb arm mode close ref_loop restart hold fast in_window valid vdd vss freqdet",
                  "xlr ref ref_loop vdd vss refdly"]
    else:
        lines += ["xbhold vss vdd zero hold BUFx4_ASAP7_75t_R", "xbrestart vss vdd zero restart BUFx4_ASAP7_75t_R",
                  "xbref_loop vss vdd ref ref_loop BUFx4_ASAP7_75t_R"]

    # next stages: pfd_tdc input inverters, and the logic's input and clock pins (Liberty)
    lines += ["xlref ref_loop ref_load vdd vss snp_inv1", "xlfb fb fb_load vdd vss snp_inv1",
              "Cl_fast fast vss {0.56f*cscale}", "Cl_in_window in_window vss {0.56f*cscale}",
              "Cl_valid valid vss {0.56f*cscale}", "Cl_clk_sd clk_sd vss {0.47f*cscale}"]
    wires = PHASES + [f"phase{k}" for k in range(8)] + ["ref", "hold", "restart", "fb_div", "fb", "clk_sd",
                                                       "arm", "mode", "close", "ref_loop", "fast", "in_window", "valid", "one", "zero"]
    lines += [f"Cw_{net} {net} vss {{1f*cscale*wscale}}" for net in wires]

    # ring parked as hold leaves it, release flops cleared
    ring = {"ph0": 0, "ph4": vdd, "ph5": vdd, "ph1": 0, "ph2": 0, "ph6": vdd, "ph7": vdd, "ph3": 0}
    state = dict(ring)
    if freqdet:
        state.update({"xfd.q1": 0, "xfd.q2": 0, "xfd.qc": 0, "xfd.xq1.s": vdd, "xfd.xq2.s": vdd, "xfd.xqc.s": vdd})
    lines += [".ic " + " ".join(f"v({node})={value:g}" for node, value in state.items())]

    lines += [".options method=trap abstol=1e-10", ".control",
              f"tran 1p {stop * 1e9:.4f}n 0 {TMAX} uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


CPU = {}
CPU_LOCK = threading.Lock()


def simulate(name, text, folder, probes):
    """Run one deck in its own folder and return its waveforms; any failure raises."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    (run / ".spiceinit").write_text((Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text()
                                    if os.environ.get("SPICE_USERINIT_DIR") else "set num_threads=1\n")
    (run / "waves.txt").unlink(missing_ok=True)
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this child's own usage, which stays right with runs side by side
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with CPU_LOCK:
        CPU[name] = seconds
        print(f"run {name}: {seconds:.0f} s CPU", flush=True)
    found = ERROR.search((run / "run.log").read_text(errors="replace"))
    if code != 0 or found:
        raise SimulationError(f"{name}: ngspice failed ({found.group(0) if found else code}); see {run / 'run.log'}")
    return read_wrdata(run / "waves.txt", probes)


def free_period(band, fine, ratio, env, label):
    """DCO period with hold low, from a short free-running transient."""
    header, netlist, folder, vdd = env
    # the open bank plates settle over about ten periods from the initial state
    settle = 2.0e-9 if band <= 64 else 3.5e-9
    stop = settle + (2.0e-9 if band <= 64 else 3.0e-9)
    probes = ["v(ph0)"]
    text = deck(band, fine, ratio, stop, False, vdd, header, netlist, probes, freqdet=False)
    waves = simulate(label, text, folder, probes)
    return 1.0 / frequency(waves["time"], waves["v(ph0)"], vdd / 2, t_start=settle)


def band_for(target_period, periods, env, fine=64, ratio=8):
    """Band whose period at this fine code is closest to the target, from interpolation and a check."""
    known = dict(periods)
    for _ in range(3):
        bands = sorted(known)
        below = [b for b in bands if known[b] <= target_period]
        above = [b for b in bands if known[b] >= target_period]
        if not below or not above:
            raise SimulationError(f"target period {target_period:.4e} s outside the bands run")
        low, high = max(below), min(above)
        if high - low <= 1:
            break
        guess = low + (target_period - known[low]) / (known[high] - known[low]) * (high - low)
        guess = min(max(int(round(guess)), low + 1), high - 1)
        known[guess] = free_period(guess, fine, ratio, env, f"search_b{guess}_f{fine}")
    return min(known, key=lambda b: abs(known[b] - target_period)), known


def release_run(band, ratio, period, env, label):
    """One restart: returns waveforms and the release time (hold at half supply, falling)."""
    header, netlist, folder, vdd = env
    probes = [f"v({p})" for p in PHASES + ["hold", "fb_div", "ref", "restart"]]
    stop = FIRST_EDGE + 2 * REF_PERIOD + (ratio + 3.5) * period
    waves = simulate(label, deck(band, 64, ratio, stop, True, vdd, header, netlist, probes), folder, probes)
    falls = crossings(waves["time"], waves["v(hold)"], vdd / 2, "fall")
    falls = falls[falls > FIRST_EDGE + 1.5 * REF_PERIOD]
    if falls.size != 1:
        raise SimulationError(f"{label}: {falls.size} falling hold edges after edge k+1, expected 1")
    return waves, float(falls[0])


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


def worst_ps(values):
    """Largest magnitude among values in seconds, in picoseconds."""
    return abs(worst(values)) * 1e12


def fine_for(band, target_period, period_mid, env, fine=64):
    """Fine code in band whose free-running period is closest to the target, by interpolation."""
    known = {fine: period_mid}
    end = 0 if target_period < period_mid else 127
    known[end] = free_period(band, end, 8, env, f"search_b{band}_f{end}")
    for _ in range(4):
        codes = sorted(known)
        below = [c for c in codes if known[c] <= target_period]
        above = [c for c in codes if known[c] >= target_period]
        if not below or not above:
            raise SimulationError(f"band {band}: target period {target_period:.4e} s outside its fine range")
        low, high = max(below), min(above)
        if high - low <= 1 or min(abs(known[c] / target_period - 1) for c in (low, high)) < FINE_CLOSE:
            break
        guess = low + (target_period - known[low]) / (known[high] - known[low]) * (high - low)
        guess = min(max(int(round(guess)), low + 1), high - 1)
        known[guess] = free_period(band, guess, 8, env, f"search_b{band}_f{guess}")
    best = min(known, key=lambda c: abs(known[c] - target_period))
    return best, known[best]


def loop_offset(ref_rises, fb_rises, t_open, period, ratio):
    """First fb edge after the PFD opens less its reference edge: as run, and at N·T = T_ref.

    The second value takes out the residual frequency error of the codes, N·period - T_ref,
    so that it is the offset the loop would start with at the locked frequency."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if not (period > 0 and 8 <= ratio <= 15):
        raise ValueError(f"period {period} or N {ratio} out of range")
    ref_after = ref_rises[ref_rises > t_open]
    fb_after = fb_rises[fb_rises > t_open]
    if ref_after.size == 0:
        raise SimulationError("no reference edge at the PFD after it opens")
    if fb_after.size == 0:
        raise SimulationError("no fb edge at the PFD after it opens")
    raw = float(fb_after[0] - ref_after[0])
    if abs(raw) > REF_PERIOD / 2:
        raise SimulationError(f"first fb edge {raw * 1e12:+.1f} ps from its reference edge, not the same cycle")
    return raw, raw - (ratio * period - REF_PERIOD)


def close_run(band, fine, ratio, period, env, label):
    """A closing restart: parts of the path and the first compared fb edge at the PFD pins."""
    header, netlist, folder, vdd = env
    probes = [f"v({p})" for p in ("ph0", "hold", "restart", "fb_div", "fb", "ref", "ref_loop",
                                  "xfd.q2", "xlr.f", "xlr.f_hold", "xlr.f_hold_b")]
    stop = FIRST_EDGE + 3 * REF_PERIOD + 0.6e-9
    text = deck(band, fine, ratio, stop, True, vdd, header, netlist, probes, close=True)
    waves = simulate(label, text, folder, probes)
    t = waves["time"]
    edge = lambda net, kind: crossings(t, waves[f"v({net})"], vdd / 2, kind)
    # edges k + 2 (the release) and k + 3 (the first compared) at the ref pin
    ref_rises = edge("ref", "rise")
    ref_rises = ref_rises[ref_rises > FIRST_EDGE + 1.5 * REF_PERIOD]
    if ref_rises.size < 2:
        raise SimulationError(f"{label}: {ref_rises.size} ref edges from k + 2, expected 2")
    release_edge, compared_edge = float(ref_rises[0]), float(ref_rises[1])
    hold_falls = edge("hold", "fall")
    hold_falls = hold_falls[hold_falls > release_edge - REF_PERIOD / 2]
    if hold_falls.size != 1:
        raise SimulationError(f"{label}: {hold_falls.size} falling hold edges after edge k+1, expected 1")
    t_release = float(hold_falls[0])
    restart_falls = edge("restart", "fall")
    ph0 = edge("ph0", "rise")
    ph0 = ph0[ph0 > t_release]
    fb_div = edge("fb_div", "rise")
    fb_div = fb_div[fb_div > t_release]
    fb_div_falls = edge("fb_div", "fall")
    fb = edge("fb", "rise")
    fb = fb[fb > t_release]
    ref_loop = edge("ref_loop", "rise")
    if ph0.size < ratio + 2 or fb_div.size < 1 or fb.size < 1:
        raise SimulationError(f"{label}: {ph0.size} ph0, {fb_div.size} fb_div and {fb.size} fb edges after release")
    steady = float(np.mean(np.diff(ph0[ratio - 3:ratio + 2])))

    # the divider counts ph0's release rise when fb_div follows edge N - 1 of them
    counted = int(np.searchsorted(ph0, fb_div[0])) - 1
    sample = ph0[counted + 1]
    fb_div_fall = fb_div_falls[fb_div_falls > fb_div[0]]
    if fb_div_fall.size < 1:
        raise SimulationError(f"{label}: fb_div does not fall")
    replica = ref_loop[ref_loop > release_edge + REF_PERIOD / 2]
    raw, offset = loop_offset(ref_loop, fb, release_edge + REF_PERIOD / 2, steady, ratio)
    inside = lambda net, kind, after: float(edge(net, kind)[edge(net, kind) > after][0])
    parts = {
        "flop": inside("xfd.q2", "fall", release_edge) - release_edge,
        "release": t_release - release_edge,
        "restart_lead": t_release - float(restart_falls[restart_falls < t_release][-1])
        if np.any(restart_falls < t_release) else float("nan"),
        "first": float(ph0[0] - t_release),
        "divider": float(fb_div[0] - ph0[counted]),
        "setup": float(sample - fb_div[0]),
        "hold": float(fb_div_fall[0] - sample),
        "retime": float(fb[fb > sample][0] - sample),
        "replica flop": inside("xlr.f", "fall", compared_edge) - compared_edge,
        "replica hold": inside("xlr.f_hold", "fall", compared_edge) - compared_edge,
        "replica hold_b": inside("xlr.f_hold_b", "rise", compared_edge) - compared_edge,
        "replica": float(replica[0] - compared_edge),
        "residual": ratio * steady - REF_PERIOD,
    }
    return counted == ratio - 1, steady, parts, raw, offset


def in_parallel(jobs, calls):
    """Results of calls (functions of no argument) in order, at most jobs at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [future.result() for future in [pool.submit(call) for call in calls]]


def main():
    env = corner()
    vdd = env[3]
    jobs = int(os.environ.get("RELEASE_JOBS", "2"))
    ends = in_parallel(jobs, [lambda b=b: free_period(b, 64, 8, env, f"search_b{b}_f64") for b in (0, 127)])
    periods = dict(zip((0, 127), ends))
    searched = in_parallel(jobs, [lambda r=r: band_for(REF_PERIOD / r, periods, env) for r in LOOP_RATIOS])
    bands = {}
    for ratio, (band, known) in zip(LOOP_RATIOS, searched):
        bands[ratio] = band
        periods.update(known)
    print("bands at fine 64: " + ", ".join(f"N = {r} band {bands[r]}" for r in LOOP_RATIOS) + "; periods "
          + ", ".join(f"band {b} {p * 1e12:.2f} ps" for b, p in sorted(periods.items())))

    # race restarts: the ring's start and the N-th tap edge
    cases = [(0, 15), (127, 8), (bands[8], 8), (bands[15], 15)]
    races = in_parallel(jobs, [lambda b=b, r=r: release_run(b, r, periods[b], env, f"release_b{b}_n{r}")
                               for b, r in cases])
    start_errors = 0
    tap_errors = []
    for (band, ratio), (waves, t_release) in zip(cases, races):
        period, error, in_order, ph0 = start_check(waves, t_release, vdd)

        # ph0's own release rise is edge 0, so the N-th tap edge is the (N+1)-th rise after release
        tap = start_offset(ph0[1:], t_release, period, ratio)
        ring_start = float(ph0[0] - t_release)
        good = in_order and error <= SPACING_TOLERANCE * period / 8
        start_errors += 0 if good else 1
        tap_errors.append(tap)
        print(f"band {band} N {ratio}: T {period * 1e12:.2f} ps, first-period spacing error "
              f"{error * 1e12:.2f} ps, order {'ok' if in_order else 'wrong'}, ring start "
              f"{ring_start * 1e12:.2f} ps, tap edge {tap * 1e12:+.2f} ps")

    # closing restarts at codes for N·312.5 MHz
    fines = in_parallel(jobs, [lambda r=r: fine_for(bands[r], REF_PERIOD / r, periods[bands[r]], env)
                               for r in LOOP_RATIOS])
    closes = in_parallel(jobs, [lambda r=r, f=f: close_run(bands[r], f[0], r, f[1], env, f"close_b{bands[r]}_n{r}")
                                for r, f in zip(LOOP_RATIOS, fines)])
    count_errors = 0
    offsets = []
    for ratio, (fine, free), (counted, steady, parts, raw, offset) in zip(LOOP_RATIOS, fines, closes):
        count_errors += 0 if counted else 1
        offsets.append(offset)
        shown = ", ".join(f"{name} {value * 1e12:.1f}" for name, value in parts.items())
        print(f"close N {ratio} band {bands[ratio]} fine {fine}: free T {free * 1e12:.2f} ps, T {steady * 1e12:.2f} ps, "
              f"first edge {'counted' if counted else 'skipped'}; parts (ps) {shown}; as run {raw * 1e12:+.2f} ps")
        print(f"restart_offset_n{ratio}_ps = {offset * 1e12:+.3f}")

    print(f"start_errors = {start_errors}")
    print(f"tap_error_ps = {worst_ps(tap_errors):.3f}")
    print(f"close_count_errors = {count_errors}")
    print(f"restart_offset_ps = {worst_ps(offsets):.3f}")
    print(f"cpu_total_s = {sum(CPU.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"release bench failed: {error}", file=sys.stderr)
        sys.exit(1)
