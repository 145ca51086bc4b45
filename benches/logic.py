"""logic bench: the snipe_ctrl unit, closed-loop and logic benches and the PI case in Icarus, their
figures and CPU."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import snipe_bench

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/snipe_ctrl.sv", "rtl/snipe_pi.sv", "rtl/snipe_sd.sv"]
BENCHES = {
    "snipe_ctrl_tb": ("reset_unknowns", "unit_failures"),
    "snipe_loop_tb": ("loop_failures",),
    "snipe_logic_tb": ("reset_unknowns", "failures", "tdc_settle_failures",
                       "slip_settle_failures"),
    "snipe_pi_tb": ("pi_mismatches", "pi_uncovered"),
}
# figures that more than one bench prints, added up
SUMMED = {"reset_unknowns"}


def figures(text, names):
    """The bench's figures from its output; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\d+)$", text, re.M)
        if not match:
            raise ValueError(f"the unit bench printed no {name}")
        found[name] = int(match[1])
    if not re.search(r"^\d+ passed, \d+ failed$", text, re.M):
        raise ValueError("the unit bench did not finish")
    return found


def merge(found, more):
    """found updated with one bench's figures; those in SUMMED add up."""
    for name, value in more.items():
        found[name] = found.get(name, 0) + value if name in SUMMED else value
    return found


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    default = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/rtl/unit"
    folder = Path(os.environ.get("SIGNOFF_DIR", default))
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for bench, names in BENCHES.items():
        image = folder / f"{bench}.vvp"
        sources = [ROOT / "rtl/tb" / f"{bench}.sv"] + [ROOT / source for source in RTL]
        subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench,
                        *[str(source) for source in sources]], check=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                check=True, timeout=600)
        (folder / f"{bench}.log").write_text(result.stdout)
        for line in result.stdout.splitlines():
            if line.startswith(("FAIL", "miss:")):
                print(line, file=sys.stderr)
        merge(found, figures(result.stdout, names))
    for name, value in found.items():
        print(f"{name} = {value}")
    # compile and run, one after another
    cpu = children_cpu()
    snipe_bench.print_cpu(cpu, cpu)


if __name__ == "__main__":
    main()
