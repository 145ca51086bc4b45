"""Run time of a sign-off run, as CI prints it after `make check` (SNIPE architecture, Run time).

Two tables. The first: each bench at each corner (and each `at` setting that the sign-off ran)
and each fault's run, its CPU and longest chain in s, in yardstick units, and in the slowest
machine's s (yardstick units times the yardstick's CPU there, SLOWEST_YARDSTICK_S), their sum, the
yardstick's CPU here, and the spec and fault stages' wall times. The second: each budget line of
the architecture's Run time table, its units over every corner and its longest chain against its
budget, and the whole sign-off against TOTAL_BUDGET_YU. The stage times come from the sign-off's
report.json, the figures from each run's command.log beside it, the benches and faults from the
configuration. A missing report, stage, bench or fault run or figure, a figure that is not a
number, or a bench with no budget line fails the script.
"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The yardstick's CPU on the slowest machine seen, in s: that machine's tdc bench at tt (1422 s,
# the deck unchanged from e4aef0a to 6d0f16f) times the yardstick over the tdc bench on one
# machine. Measured on 2026-12-22 on an 8-core Xeon at 2.00 GHz shared with about eight ngspice
# runs of other benches: the tdc bench of commit 6d0f16f at tt took 1615.2 s
# (`signoff sim`, deck 1607.0 s), and the yardstick beside it 57.68, 42.04 and 38.77 s, mean
# 46.16 s, so 1422 * 46.16 / 1615.2 = 40.6 s. After the tdc run, in the same crowd, the
# yardstick took 48.84, 50.76, 52.50, 39.67, 41.83 and 40.80 s: the machine's speed drifts by
# about a fifth within the hour, and so does this constant.
SLOWEST_YARDSTICK_S = 40.6

# SNIPE architecture, Run time: budget lines in yardstick units over the three corners, and the
# longest chain of each; the fault stage's line holds every fault's runs
BUDGETS = (
    ("loop", ("loop",), 540, 100),
    ("model with the tdc rows", ("model",), 320, 30),
    ("dco", ("dco",), 145, 10),
    ("spacing", ("spacing",), 100, 15),
    ("detector", ("detector",), 95, 20),
    ("own block benches", ("divider", "window", "cosim"), 70, 15),
    ("flow, power, logic", ("flow", "power", "logic"), 100, 60),
    ("faults", (), 30, 30),
)
FAULTS_LINE = "faults"
TOTAL_BUDGET_YU = 1400

NAMES = ("cpu_s", "cpu_chain_s", "cpu_yu", "cpu_chain_yu")
FIGURE = re.compile(r"^\s*(cpu_s|cpu_chain_s|cpu_yu|cpu_chain_yu)\s*=(.*)$", re.M)
STAGES = ("spec", "faults")


class RunTimeError(ValueError):
    pass


def number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise RunTimeError(f"{label}: not a number: {text.strip()[:40]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise RunTimeError(f"{label}: not a CPU time: {text.strip()[:40]!r}")
    return value


def stage_seconds(report):
    """Wall time in s of each stage of report.json."""
    path = Path(report)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RunTimeError(f"{path}: no report (did the sign-off run?)") from None
    except json.JSONDecodeError as error:
        raise RunTimeError(f"{path}: not a report ({error})") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict):
        raise RunTimeError(f"{path}: no checks")
    seconds = {}
    for stage in STAGES:
        entry = checks.get(stage)
        if not isinstance(entry, dict) or "seconds" not in entry:
            raise RunTimeError(f"{path}: no {stage} stage with its seconds")
        seconds[stage] = number(str(entry["seconds"]), f"{path}: {stage} seconds")
    return seconds


def benches(config):
    """[(bench, expected corners or None for a bench that simulates no corner)] of a config."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    include = data.get("include")
    for name in [include] if isinstance(include, str) else (include or []):
        corners += [corner["name"] for corner in tomllib.loads((ROOT / name).read_text()).get("corner", [])]
    out = []
    for bench in data.get("bench", []):
        out.append((bench["name"], None if "no_corners" in bench else corners))
    if not out:
        raise RunTimeError(f"{config}: no bench")
    return out


def log_figures(path):
    """The four CPU figures of one bench run's log."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise RunTimeError(f"{path}: no log") from None
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise RunTimeError(f"{path}: {name} printed twice")
        found[name] = number(value, f"{path}: {name}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise RunTimeError(f"{path}: no {', '.join(missing)}")
    return found


def fault_names(config):
    """Names of a configuration's faults: its name, or its patch file's stem."""
    data = tomllib.loads(Path(config).read_text())
    names = []
    for fault in data.get("fault", []):
        name = fault.get("name") or Path(fault.get("patch") or fault.get("command", "")).stem
        if not name:
            raise RunTimeError(f"{config}: a fault with no name or patch")
        names.append(name)
    return names


def fault_runs(faults_folder, names):
    """[(label, run, figures)] of the fault stage: every bench run under each fault's folder
    (FAULT/run/spec/BENCH/RUN/command.log), each named fault with one at least, and the clean
    copy's runs where it ran any."""
    folder = Path(faults_folder)
    out = []
    for name in list(names) + ["clean-spec"]:
        logs = sorted((folder / name / "run" / "spec").glob("*/*/command.log"))
        if not logs and name != "clean-spec":
            raise RunTimeError(f"{folder / name}: no bench run of the fault")
        for log in logs:
            out.append((f"fault {name}: {log.parent.parent.name}", log.parent.name, log_figures(log)))
    return out


def runs(spec_folder, bench, corners):
    """[(run, figures)] of one bench: a folder per corner and `at` setting, named as signoff names
    them (the corner first); every corner of the configuration must be there."""
    folder = Path(spec_folder) / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise RunTimeError(f"{folder}: no run of the bench")
    names = [path.name for path in found]
    for corner in corners or []:
        if not any(name == corner or name.startswith(corner + "_") for name in names):
            raise RunTimeError(f"{folder}: no run at {corner}")
    return [(path.name, log_figures(path / "command.log")) for path in found]


def yardstick_s(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RunTimeError(f"{path}: no yardstick run") from None
    value = number(text, str(path))
    if value == 0:
        raise RunTimeError(f"{path}: not a CPU time: {text.strip()!r}")
    return value


def table(rows, yardstick, seconds, slowest=SLOWEST_YARDSTICK_S):
    """Lines of the run-time table. rows: [(bench, run, figures)]."""
    head = ["Bench", "Run", "cpu_s", "cpu_chain_s", "cpu_yu", "cpu_chain_yu",
            "slowest cpu_s", "slowest cpu_chain_s"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for bench, run, figures in rows:
        # the units as printed must be this yardstick's, to their printed digits
        for name, seconds_name in (("cpu_yu", "cpu_s"), ("cpu_chain_yu", "cpu_chain_s")):
            expected = figures[seconds_name] / yardstick
            if abs(figures[name] - expected) > 0.006 + 0.06 / yardstick + 1e-3 * expected:
                raise RunTimeError(f"{bench} {run}: {name} {figures[name]} is not {seconds_name} "
                                   f"over the yardstick's {yardstick} s ({expected:.2f})")
        cpu, chain = figures["cpu_s"], figures["cpu_chain_s"]
        lines.append(f"| {bench} | {run} | {cpu:.0f} | {chain:.0f} | {cpu / yardstick:.2f} | "
                     f"{chain / yardstick:.2f} | {cpu / yardstick * slowest:.0f} | "
                     f"{chain / yardstick * slowest:.0f} |")
    total = sum(figures["cpu_s"] for _, _, figures in rows)
    longest = max(figures["cpu_chain_s"] for _, _, figures in rows)
    lines.append(f"| sum (chain: the longest) | | {total:.0f} | {longest:.0f} | {total / yardstick:.2f} | "
                 f"{longest / yardstick:.2f} | {total / yardstick * slowest:.0f} | "
                 f"{longest / yardstick * slowest:.0f} |")
    lines += [f"yardstick cpu_s = {yardstick:.1f} here, {slowest:.1f} on the slowest machine seen",
              f"spec stage wall time = {seconds['spec']:.0f} s",
              f"faults stage wall time = {seconds['faults']:.0f} s"]
    return lines


def verdict(units, budget):
    return "within" if units <= budget else f"over by {units - budget:.0f}"


def budget_table(rows, faults, yardstick):
    """Lines of the budget table. rows: the spec stage's [(bench, run, figures)]; faults: the
    fault stage's, all on the faults line."""
    line_of = {bench: label for label, names, _, _ in BUDGETS for bench in names}
    unknown = sorted({bench for bench, _, _ in rows if bench not in line_of})
    if unknown:
        raise RunTimeError(f"no Run time budget for {', '.join(unknown)}")
    lines = ["| Budget line | yu | budget yu | longest chain yu | chain budget yu | verdict |",
             "|---|---|---|---|---|---|"]
    spent = {"spec": 0.0, "faults": 0.0}
    for label, _, budget, chain_budget in BUDGETS:
        found = faults if label == FAULTS_LINE else [row for row in rows if line_of[row[0]] == label]
        if not found:
            lines.append(f"| {label} | | {budget} | | {chain_budget} | not in this sign-off run |")
            continue
        units = sum(figures["cpu_s"] for _, _, figures in found) / yardstick
        chain = max(figures["cpu_chain_s"] for _, _, figures in found) / yardstick
        spent["faults" if label == FAULTS_LINE else "spec"] += units
        lines.append(f"| {label} | {units:.0f} | {budget} | {chain:.1f} | {chain_budget} | "
                     f"{verdict(units, budget)}, chain {verdict(chain, chain_budget)} |")
    total = spent["spec"] + spent["faults"]
    lines.append(f"total = {total:.0f} yardstick units against {TOTAL_BUDGET_YU} (spec {spent['spec']:.0f},"
                 f" faults {spent['faults']:.0f}): {verdict(total, TOTAL_BUDGET_YU)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "snipe.toml")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "snipe" / "report.json")
    parser.add_argument("--yardstick", type=Path, default=ROOT / "build" / "yardstick" / "cpu_s")
    args = parser.parse_args(argv)
    try:
        seconds = stage_seconds(args.report)
        spec_folder = args.report.parent / "spec"
        rows = [(bench, run, figures) for bench, corners in benches(args.config)
                for run, figures in runs(spec_folder, bench, corners)]
        faults = fault_runs(args.report.parent / "faults", fault_names(args.config))
        yardstick = yardstick_s(args.yardstick)
        lines = table(rows + faults, yardstick, seconds) + [""] + budget_table(rows, faults, yardstick)
    except (OSError, RunTimeError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
