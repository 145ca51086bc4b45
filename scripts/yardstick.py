"""The yardstick: the fixed deck scripts/yardstick.sp run once through the run pool, checked to
have run to its end, its CPU written to OUT/cpu_s and printed (SNIPE architecture, Run time).

A crash, an ngspice error, a short run or a ring that does not run as in the recorded run fails,
and then no cpu_s is left behind.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import snipe_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "scripts" / "yardstick.sp"
END_NS = 16.0
# ring period of the run of 2026-12-22 here; a kit or simulator that moves it voids the comparison
RING_PERIOD_PS = 312.6
RING_TOLERANCE = 0.01
ERRORS = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|no such vector|"
                    r"unable to open|cannot open|syntax error|failed!", re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def figures(text):
    """name = number lines of the log; a name printed with no number raises."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
    return found


def check(text):
    """The log of a whole run, or ValueError with what is wrong."""
    bad = ERRORS.search(text)
    if bad:
        raise ValueError(f"ngspice error: {bad.group(0).strip()}")
    found = figures(text)
    missing = [name for name in ("ring_period_ps", "last_rise_ns", "end_ns", "yardstick_done")
               if name not in found]
    if missing:
        raise ValueError(f"the run did not print {', '.join(missing)}")
    if found["yardstick_done"] != 1:
        raise ValueError("the run did not reach its last line")
    if not math.isclose(found["end_ns"], END_NS, rel_tol=1e-6):
        raise ValueError(f"the run ended at {found['end_ns']} ns, not {END_NS} ns")
    period = found["ring_period_ps"]
    if not abs(period / RING_PERIOD_PS - 1) <= RING_TOLERANCE:
        raise ValueError(f"ring period {period} ps, not {RING_PERIOD_PS} ps within "
                         f"{RING_TOLERANCE:.0%}: the kit or the simulator changed")
    if not END_NS - found["last_rise_ns"] <= 2 * period * 1e-3:
        raise ValueError(f"the ring stopped: last rise at {found['last_rise_ns']} ns")
    return found


def run(out):
    """One run in OUT; returns its CPU in s."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "cpu_s").unlink(missing_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise snipe_bench.SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    (out / "run.sp").write_text(DECK.read_text().replace("$PDK_ROOT", pdk))
    (out / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    runner = snipe_bench.Runner(SimpleNamespace(dir=out, init_dir=str(out)))
    log = out / "run.log"
    try:
        code = runner.launch("yardstick", out / "run.sp", log)
    finally:
        runner.stop()
    if code != 0:
        raise snipe_bench.SimulationError(f"ngspice exit {code}; see {log}")
    try:
        check(log.read_text(errors="replace"))
    except ValueError as error:
        raise snipe_bench.SimulationError(f"{error}; see {log}") from None
    cpu = runner.cpu["yardstick"]
    if not cpu > 0:
        raise snipe_bench.SimulationError(f"no CPU time of the run ({cpu})")
    (out / "cpu_s").write_text(f"{cpu:.2f}\n")
    return cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "yardstick")
    args = parser.parse_args(argv)
    try:
        cpu = run(args.out)
    except (OSError, snipe_bench.SimulationError) as error:
        print(f"yardstick: {error}", file=sys.stderr)
        return 1
    print(f"yardstick cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
