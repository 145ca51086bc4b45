"""Run the snipe_ctrl unit bench in Icarus and print its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/tb/snipe_ctrl_tb.sv", "rtl/snipe_ctrl.sv", "rtl/snipe_pi.sv", "rtl/snipe_sd.sv"]
FIGURES = ("reset_unknowns", "unit_failures")


def figures(text):
    """The bench's figures from its output; a missing one raises."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\d+)$", text, re.M)
        if not match:
            raise ValueError(f"the unit bench printed no {name}")
        found[name] = int(match[1])
    if not re.search(r"^\d+ passed, \d+ failed$", text, re.M):
        raise ValueError("the unit bench did not finish")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/rtl/unit"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "snipe_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "snipe_ctrl_tb",
                    *[str(ROOT / source) for source in SOURCES]], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    (folder / "unit.log").write_text(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name, value in figures(result.stdout).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
