import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_post  # noqa: E402

LEVEL = 0.35


def bands(overlap_at=None, overlap_pct=1.5):
    """Band tops falling 1% a band, fine range 3%, so each overlap is about 2%."""
    top = 5e9 * 0.99 ** np.arange(dco_post.BANDS)
    bottom = top * 0.97
    if overlap_at is not None:
        bottom[overlap_at] = top[overlap_at + 1] / (1 + overlap_pct / 100)
    return top, bottom


def write_case(folder, top, bottom, cycles=4, swap_fine=False):
    """A sine on ph0 at the band's frequency in each segment, snake order."""
    times, values, rows = [], [], []
    t = 1e-9
    for segment in range(2 * dco_post.BANDS):
        band = segment // 2
        fine = 127 * (((segment + 1) // 2) % 2)
        use_top = (fine == 0) != swap_fine
        f = top[band] if use_top else bottom[band]
        length = (cycles + 1) / f
        local = np.linspace(0, length, 60 * (cycles + 1), endpoint=False)
        times.append(t + local)
        values.append(LEVEL + LEVEL * np.sin(2 * np.pi * f * local - 1.0))
        rows.append((t, t + 0.5 / f, t + length, band, fine))
        t += length
    times.append([t + 1e-11])
    values.append([values[-1][-1]])
    time = np.concatenate(times)
    np.savetxt(os.path.join(folder, "dco_ph0.txt"), np.column_stack([time, np.concatenate(values)]))
    with open(os.path.join(folder, "dco_segments.txt"), "w") as handle:
        for start, t_from, t_to, band, fine in rows:
            handle.write(f"{start:.9e} {t_from:.9e} {start:.9e} {t_to:.9e} {start:.9e} {band} {start:.9e} {fine}\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 1000\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(2 * LEVEL))
    dco_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {name: float(value) for name, value in printed.items()}


def test_known_bands(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    write_case(tmp_path, top, bottom)
    result = run(tmp_path, monkeypatch, capsys)
    assert set(result) == {"fmin_ghz", "fmax_ghz", "overlap_pct"}
    assert result["fmax_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert result["fmin_ghz"] == pytest.approx(bottom[-1] / 1e9, rel=1e-3)
    expected = (0.99 / 0.97 - 1) * 100
    assert result["overlap_pct"] == pytest.approx(expected, abs=0.02)
    table = np.genfromtxt(tmp_path / "dco_bands.csv", delimiter=",", names=True)
    assert table["f_fine127_ghz"][10] == pytest.approx(bottom[10] / 1e9, rel=1e-3)


@pytest.mark.parametrize("where", [3, dco_post.BANDS - 2])
def test_least_overlap_found_at_either_end(tmp_path, monkeypatch, capsys, where):
    top, bottom = bands(overlap_at=where, overlap_pct=0.6)
    write_case(tmp_path, top, bottom)
    assert run(tmp_path, monkeypatch, capsys)["overlap_pct"] == pytest.approx(0.6, abs=0.02)


def test_swapped_fine_ends_fail(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    write_case(tmp_path, top, bottom, swap_fine=True)
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    write_case(tmp_path, top, bottom)
    os.remove(tmp_path / "dco_ph0.txt")
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys)


def test_short_waveform_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    write_case(tmp_path, top, bottom)
    lines = (tmp_path / "dco_ph0.txt").read_text().splitlines()
    (tmp_path / "dco_ph0.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_schedule_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    write_case(tmp_path, top, bottom)
    with open(tmp_path / "dco_segments.txt", "a") as handle:
        handle.write("1e-9 2e-9 1e-9 x\n")
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys)


def test_aborted_run_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    write_case(tmp_path, top, bottom)
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys)
