"""flow bench: snipe_ctrl through the stock ORFS asap7 flow (make flow), its routing violations and
worst slack at the slow and fast Liberty, its cell count, and the routed logic's power at the TT
Liberty with the activity of a lock run of the RTL loop bench (SNIPE design review, DR34)."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import snipe_bench

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("asap7/snipe_ctrl/base")
RTL = ["rtl/snipe_ctrl.sv", "rtl/snipe_pi.sv", "rtl/snipe_sd.sv"]
LOCK_BENCH = "snipe_loop_tb"
VCD_SCOPE = "snipe_loop_tb/dut"
CORNERS = ("slow", "fast")
# the flow at four cores took 37.1 minutes of wall time here (6385 s of CPU, 4891 of it the
# detailed route, commit c419681); the slowest machine takes 2.2 times as long
FLOW_TIMEOUT_S = 6600


class ReportError(ValueError):
    """A flow report that is missing, lacks a section, or holds a line that can't be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


# --- the flow's reports ---

CORNER_LINE = re.compile(r"^(setup|hold) slack (\w+) (-?\d+(?:\.\d+)?) ps$")


def corner_slacks(path):
    """{(check, corner): slack in ps} from 6_corners.rpt; each of the four exactly once."""
    found = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
        key = (match[1], match[2])
        if key in found:
            raise ReportError(f"{path}:{number}: {match[1]} slack at {match[2]} given twice")
        slack = float(match[3])
        # OpenSTA gives 1e30 where no path is timed
        if abs(slack) > 1e6:
            raise ReportError(f"{path}:{number}: no {match[1]} path timed at {match[2]}")
        found[key] = slack
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in found:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return found


WORST_LINE = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$")


def finish_worst(path):
    """The worst setup slack over both corners in ps, from 6_finish.rpt's report_worst_slack."""
    text = read(path)
    block = re.search(r"finish report_worst_slack\n-+\n(.*?)(?:\n\n|\n=|$)", text, re.S)
    if not block:
        raise ReportError(f"{path}: no report_worst_slack section")
    lines = [line.strip() for line in block[1].splitlines() if line.strip()]
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} lines in report_worst_slack, one expected")
    match = WORST_LINE.match(lines[0])
    if not match:
        raise ReportError(f"{path}: unreadable line {lines[0][:60]!r} in report_worst_slack")
    return float(match[1])


def finish_metrics(path):
    """The routed design's metrics: cells, die and core area, utilisation, worst slacks."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    keys = {"cells": "finish__design__instance__count__stdcell",
            "die_um2": "finish__design__die__area",
            "core_um2": "finish__design__core__area",
            "utilisation": "finish__design__instance__utilization",
            "setup_ws": "finish__timing__setup__ws",
            "hold_ws": "finish__timing__hold__ws"}
    found = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no {key}")
        found[name] = float(value)
    return found


VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")


def route_violations(log_path, drc_path):
    """Violations after the last detailed-route iteration, from the route log; the DRC report of
    the detailed route must exist and list as many."""
    counts = []
    for line in read(log_path).splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.search(line.strip())
            if not match:
                raise ReportError(f"{log_path}: unreadable line {line.strip()[:60]!r}")
            counts.append(int(match[1]))
    if not counts:
        raise ReportError(f"{log_path}: no violation count of the detailed route")
    listed = len(re.findall(r"^\s*violation type:", read(drc_path), re.M))
    if listed != counts[-1]:
        raise ReportError(f"{drc_path}: {listed} violations listed, the route log gives {counts[-1]}")
    return counts[-1]


# --- activity of the lock run ---

def vcd_activity(path, scope):
    """{bit name below scope: (toggles, fraction of time high)} and the dumped span in the VCD's
    time unit, from $dumpvars to $dumpoff (or the last time). Unknown values count as neither."""
    text = read(path)
    head, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise ReportError(f"{path}: no $enddefinitions")
    names = {}
    stack = []
    prefix = scope.split(".")
    for match in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", head, re.S):
        kind, fields = match[1], match[2].split()
        if kind == "scope":
            stack.append(fields[1])
        elif kind == "upscope":
            stack.pop()
        else:
            width, code, name = int(fields[1]), fields[2], fields[3]
            # parameters and integers are no nets
            if stack[:len(prefix)] != prefix or fields[0] not in ("wire", "reg", "logic"):
                continue
            path_name = ".".join(stack[len(prefix):] + [name])
            if width == 1:
                bits = [path_name]
            else:
                if len(fields) < 5:
                    raise ReportError(f"{path}: vector {name} without a range")
                range_match = re.match(r"\[(\d+):(\d+)\]", fields[4])
                if not range_match:
                    raise ReportError(f"{path}: unreadable range {fields[4]!r} of {name}")
                high, low = int(range_match[1]), int(range_match[2])
                step = -1 if high >= low else 1
                bits = [f"{path_name}[{index}]" for index in range(high, low + step, step)]
                if len(bits) != width:
                    raise ReportError(f"{path}: {name} has width {width} and range {fields[4]}")
            names.setdefault(code, []).append(bits)
    if not names:
        raise ReportError(f"{path}: no signal under {scope}")
    state = {}
    toggles = {}
    high = {}
    since = {}
    time = start = None
    end = None

    def settle(bit, value, now):
        old = state.get(bit)
        if old == "1":
            high[bit] = high.get(bit, 0) + now - since[bit]
        if old in ("0", "1") and value in ("0", "1") and value != old:
            toggles[bit] = toggles.get(bit, 0) + 1
        state[bit] = value
        since[bit] = now

    for token_line in body.splitlines():
        token = token_line.strip()
        if not token or token.startswith("$end") or token in ("$dumpvars", "$dumpall", "$dumpon"):
            continue
        if token.startswith("$dumpoff"):
            end = time
            break
        if token.startswith("#"):
            time = int(token[1:])
            if start is None:
                start = time
            continue
        if token[0] in "bB":
            value, code = token[1:].split()
        elif token[0] in "01xXzZ":
            value, code = token[0], token[1:]
        elif token.startswith("$"):
            continue
        else:
            raise ReportError(f"{path}: unreadable line {token[:40]!r}")
        if code not in names:
            continue
        for bits in names[code]:
            padded = value.lower().rjust(len(bits), "0" if value[0] in "01" else value[0].lower())
            for bit, level in zip(bits, padded[-len(bits):]):
                settle(bit, level, time)
    if start is None:
        raise ReportError(f"{path}: no value changes")
    end = time if end is None else end
    span = end - start
    if span <= 0:
        raise ReportError(f"{path}: an empty dump")
    activity = {}
    for bit in state:
        if state[bit] == "1":
            high[bit] = high.get(bit, 0) + end - since[bit]
        activity[bit] = (toggles.get(bit, 0), high.get(bit, 0) / span)
    return activity, span


def timescale_s(path):
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", read(path))
    if not match:
        raise ReportError(f"{path}: no $timescale")
    return int(match[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                            "fs": 1e-15}[match[2]]


def activity_tcl(activity, span_s, path):
    """A Tcl list of bit name, transitions per ps and duty, for flow/power.tcl."""
    lines = ["set snipe_bits {"]
    for bit, (toggles, duty) in sorted(activity.items()):
        lines.append(f"  {{{bit}}} {toggles / (span_s * 1e12):.6e} {duty:.6f}")
    lines.append("}")
    Path(path).write_text("\n".join(lines) + "\n")


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")
ANNOTATED = re.compile(r"^annotated (\d+) of (\d+) registers by name, (\d+) nets by name, "
                       r"(\d+) of (\d+) dumped bits$")


def power_report(path):
    """(total power in mW, the annotation line) from the power script's log."""
    text = read(path)
    if "== power" not in text or "== end" not in text:
        raise ReportError(f"{path}: the power script did not finish")
    section = text.split("== power", 1)[1].split("== end", 1)[0]
    totals = [POWER_TOTAL.match(line.strip()) for line in section.splitlines()
              if line.strip().startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{path}: no single Total line in report_power")
    try:
        total_w = float(totals[0][4])
    except ValueError:
        raise ReportError(f"{path}: unreadable total {totals[0][4]!r}") from None
    notes = [ANNOTATED.match(line.strip()) for line in text.splitlines()
             if line.startswith("annotated ")]
    notes = [match for match in notes if match]
    if len(notes) != 1:
        raise ReportError(f"{path}: no annotation count")
    # a register left out falls back to OpenSTA's propagated default
    by_name, registers = int(notes[0][1]), int(notes[0][2])
    if registers == 0 or by_name != registers:
        raise ReportError(f"{path}: {by_name} of {registers} registers annotated")
    return total_w * 1e3, notes[0]


# --- runs ---

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, timeout, cwd=ROOT, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                timeout=timeout, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(True)[-15:])
        raise RuntimeError(f"{' '.join(map(str, command[:3]))} failed ({result.returncode}), "
                           f"log {log}:\n{tail}")


def tt_libs(work):
    """The platform's TT NLDM list, as the flow's config.mk sets it."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "flow", f"FLOW_WORK={work}",
                             "FLOW_TARGET=print-TC_NLDM_LIB_FILES"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    lines = [line for line in result.stdout.splitlines() if line.startswith("TC_NLDM_LIB_FILES:")]
    if result.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"no TT Liberty list from the flow: {result.stderr[-400:]}")
    libs = lines[0].split(":", 1)[1].split()
    if not libs or not all(Path(lib).is_file() for lib in libs):
        raise RuntimeError(f"TT Liberty list names missing files: {libs}")
    return libs


def lock_vcd(folder):
    """Runs the RTL loop bench with its dump; returns the VCD and the bench's line naming it."""
    image = folder / f"{LOCK_BENCH}.vvp"
    vcd = folder / "lock.vcd"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", LOCK_BENCH,
                    str(ROOT / "rtl/tb" / f"{LOCK_BENCH}.sv"), *[str(ROOT / s) for s in RTL]],
                   check=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}"], capture_output=True,
                            text=True, check=True, timeout=600)
    (folder / f"{LOCK_BENCH}.log").write_text(result.stdout)
    lines = [line for line in result.stdout.splitlines() if line.startswith("vcd: ")]
    if len(lines) != 1 or not vcd.is_file():
        raise RuntimeError(f"{LOCK_BENCH} wrote no dump")
    match = re.search(r"(\d+) of (\d+) locked", lines[0])
    if not match or match[1] != match[2]:
        raise RuntimeError(f"{LOCK_BENCH}: the dumped cycles are not all locked: {lines[0]}")
    return vcd, lines[0][5:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--cores", type=int, default=4,
                        help="the flow's NUM_CORES; one takes no less CPU and three times the wall time")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    # the flow is make-based: a run starts from nothing so that no stage is taken from before
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    run(["make", "--no-print-directory", "flow", f"FLOW_WORK={work}", f"NUM_CORES={args.cores}"],
        folder / "flow.log", FLOW_TIMEOUT_S)
    results, reports, logs = (work / kind / STAGE for kind in ("results", "reports", "logs"))

    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    slacks = corner_slacks(reports / "6_corners.rpt")
    metrics = finish_metrics(logs / "6_report.json")
    # the flow's own worst over both corners must be the worse of the two
    worst = {"setup": finish_worst(reports / "6_finish.rpt"), "hold": metrics["hold_ws"]}
    if abs(worst["setup"] - metrics["setup_ws"]) > 0.1:
        raise ReportError(f"6_finish.rpt and 6_report.json differ in the worst setup slack: "
                          f"{worst['setup']} and {metrics['setup_ws']} ps")
    for check in ("setup", "hold"):
        mine = min(slacks[(check, corner)] for corner in CORNERS)
        if abs(mine - worst[check]) > 0.1:
            raise ReportError(f"the flow gives worst {check} slack {worst[check]} ps, "
                              f"6_corners.rpt {mine} ps")

    # power at TT with the lock run's activity
    vcd, vcd_case = lock_vcd(folder)
    activity, span = vcd_activity(vcd, VCD_SCOPE.replace("/", "."))
    activity_tcl(activity, span * timescale_s(vcd), folder / "activity.tcl")
    env = dict(os.environ, SNIPE_RESULTS=str(results), SNIPE_SDC=str(ROOT / "flow/constraint.sdc"),
               SNIPE_TT_LIBS=" ".join(tt_libs(work)), SNIPE_VCD=str(vcd),
               SNIPE_VCD_SCOPE=VCD_SCOPE, SNIPE_ACTIVITY=str(folder / "activity.tcl"))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/power.tcl")],
        folder / "power.log", 600, env=env)
    power_mw, note = power_report(folder / "power.log")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ps = {slacks[('setup', corner)]:.1f}")
        print(f"hold_slack_{corner}_ps = {slacks[('hold', corner)]:.1f}")
    print(f"cells = {metrics['cells']:.0f}")
    print(f"die_um2 = {metrics['die_um2']:.1f}")
    print(f"core_um2 = {metrics['core_um2']:.1f}")
    print(f"utilisation_pct = {100 * metrics['utilisation']:.1f}")
    print(f"logic_power_tt_mw = {power_mw:.3f}")
    print(f"activity: {vcd_case} of {LOCK_BENCH} (clk 3200 ps, clk_sd 853 ps); {note[0]}; "
          "ports from the VCD, the other nets propagated by OpenSTA")
    # the flow's stages, the bench and the power run, one after another
    cpu = children_cpu()
    snipe_bench.print_cpu(cpu, cpu)


if __name__ == "__main__":
    try:
        main()
    except (ReportError, RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
