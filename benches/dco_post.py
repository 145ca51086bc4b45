"""Figures of the dco bench from its ph0 waveform and code schedule."""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import snipe_measure as measure  # noqa: E402

BANDS = 128
FINE_TOP = 127
ABORTS = ("timestep too small", "simulation(s) aborted", "run simulation(s) aborted")


def check_log(path):
    """Raise when ngspice stopped early, since it can still exit with 0."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    for phrase in ABORTS:
        if phrase in text:
            raise ValueError(f"{path}: ngspice reports '{phrase}'")


def read_schedule(path):
    """Segments as (t_from, t_to, band, fine), checked for one of each code."""
    table = measure.read_wrdata(path, ["seg_from", "seg_to", "seg_band", "seg_fine"])
    segments = list(zip(table["seg_from"], table["seg_to"], table["seg_band"], table["seg_fine"]))
    seen = set()
    for t_from, t_to, band, fine in segments:
        if not t_to > t_from:
            raise ValueError(f"segment of band {band} is empty")
        code = (int(round(band)), int(round(fine)))
        if code[0] not in range(BANDS) or code[1] not in (0, FINE_TOP) or code in seen:
            raise ValueError(f"unexpected or repeated code {code}")
        seen.add(code)
    if len(seen) != 2 * BANDS:
        raise ValueError(f"{len(seen)} codes in the schedule, expected {2 * BANDS}")
    return segments


def band_table(wave, segments, level):
    """f at fine 0 and fine 127 for every band, in hertz."""
    t, v = wave["time"], wave["ph0"]
    if t[-1] < max(segment[1] for segment in segments):
        raise ValueError(f"waveform ends at {t[-1]:.4g} s, before the last segment")
    top = np.zeros(BANDS)
    bottom = np.zeros(BANDS)
    for t_from, t_to, band, fine in segments:
        f = measure.frequency(t, v, level, t_from, t_to)
        if int(round(fine)) == 0:
            top[int(round(band))] = f
        else:
            bottom[int(round(band))] = f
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


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3], sys.argv[4])
        return
    folder = os.environ["SIGNOFF_DIR"]
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    check_log(os.path.join(folder, "run.log"))
    segments = read_schedule(os.path.join(folder, "dco_segments.txt"))
    wave = measure.read_wrdata(os.path.join(folder, "dco_ph0.txt"), ["ph0"])
    top, bottom = band_table(wave, segments, level)
    result = figures(top, bottom)
    write_csv(os.path.join(folder, "dco_bands.csv"), top, bottom)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
