"""Figures of the dco bench from the ph0 waveforms and code schedules of its runs."""

import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import snipe_measure as measure  # noqa: E402

BANDS = 128
FINE_TOP = 127
SCHEDULE = "dco_segments.txt"
WAVE = "dco_ph0.txt"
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


def run_frequencies(folder, level):
    """{(band, fine): f in hertz} of one run, from its log, schedule and ph0 waveform."""
    check_log(os.path.join(folder, LOG))
    segments = read_schedule(os.path.join(folder, SCHEDULE))
    wave = measure.read_wrdata(os.path.join(folder, WAVE), ["ph0"])
    t, v = wave["time"], wave["ph0"]
    if t[-1] < segments[-1][1]:
        raise ValueError(f"{folder}: waveform ends at {t[-1]:.4g} s, before the last segment")
    return {(band, fine): measure.frequency(t, v, level, t_from, t_to) for t_from, t_to, band, fine in segments}


def merge(folders, level):
    """f at fine 0 and fine 127 for every band, in hertz, from runs that share out the codes."""
    if not folders:
        raise ValueError("no runs")
    found = {}
    for folder in folders:
        for code, f in run_frequencies(folder, level).items():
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


def plot(csv_path, png_path, title):
    """Tuning curves from a band table, for the datasheet."""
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
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


def main(argv):
    """--plot CSV PNG TITLE, or the run folders of one bench run (figures again from its files)."""
    if len(argv) == 4 and argv[0] == "--plot":
        plot(argv[1], argv[2], argv[3])
        return
    if not argv:
        raise ValueError("usage: dco_post.py RUN_FOLDER... (with SIGNOFF_DIR and SIGNOFF_VDD), or --plot CSV PNG TITLE")
    folder = os.environ["SIGNOFF_DIR"]
    top, bottom = merge([os.path.join(folder, run) for run in argv], float(os.environ["SIGNOFF_VDD"]) / 2)
    write_csv(os.path.join(folder, "dco_bands.csv"), top, bottom)
    for name, value in figures(top, bottom).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (KeyError, ValueError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
