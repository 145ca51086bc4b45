"""The line that names a plot's run, and the plots that carry it."""

import subprocess

import matplotlib
import numpy as np
import pytest

import snipe_bench

matplotlib.use("Agg")


def git_answers(head="1a2b3c4\n", status="", fail=None):
    """A stand-in for subprocess.run that answers rev-parse and status as given."""
    def run(args, **kwargs):
        if fail is not None:
            raise fail
        return subprocess.CompletedProcess(args, 0, stdout=head if "rev-parse" in args else status)
    return run


def test_clean_tree_names_its_commit():
    assert snipe_bench.run_name("tt", "model", run=git_answers()) == "commit 1a2b3c4, tt, model"


def test_changed_tree_is_uncommitted():
    name = snipe_bench.run_name("ss", "transistors", run=git_answers(status=" M benches/model.py\n"))
    assert name == "uncommitted (on 1a2b3c4), ss, transistors"


@pytest.mark.parametrize("fail", [FileNotFoundError("git"),
                                  subprocess.CalledProcessError(128, ["git"])])
def test_no_git_says_so(fail):
    assert snipe_bench.run_name("ff", "model", run=git_answers(fail=fail)) == "no git, ff, model"


@pytest.mark.parametrize("head", ["", "fatal: bad revision\n", "HEAD\n"])
def test_garbled_commit_fails(head):
    with pytest.raises(ValueError):
        snipe_bench.run_name("tt", "model", run=git_answers(head=head))


@pytest.mark.parametrize("corner, source", [("", "model"), ("tt", ""), (None, "model"), ("tt", None)])
def test_missing_corner_or_source_fails(corner, source):
    with pytest.raises(ValueError):
        snipe_bench.run_name(corner, source, run=git_answers())


def test_real_repository(tmp_path):
    def git(*args):
        subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)

    assert snipe_bench.commit_name(tmp_path) == "no git"
    git("init", "-q")
    git("-c", "user.name=bench", "-c", "user.email=bench@example.com", "commit", "-q",
        "--allow-empty", "-m", "empty")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "deck.sp")
    git("-c", "user.name=bench", "-c", "user.email=bench@example.com", "commit", "-q", "-m", "deck")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert snipe_bench.commit_name(tmp_path) == f"commit {head}"
    # an untracked file leaves the tree committed, a changed one does not
    (tmp_path / "extra.txt").write_text("x\n")
    assert snipe_bench.commit_name(tmp_path) == f"commit {head}"
    (tmp_path / "deck.sp").write_text("* deck, changed\n")
    assert snipe_bench.commit_name(tmp_path) == f"uncommitted (on {head})"


# each plot shows its run line

def texts(figure):
    found = [text.get_text() for text in figure.texts]
    for axis in figure.axes:
        found.append(axis.get_title())
    return " | ".join(found)


@pytest.fixture
def saved(monkeypatch):
    """The figures that the plots save, with the files they write."""
    import matplotlib.figure

    figures = []
    original = matplotlib.figure.Figure.savefig

    def savefig(self, path, *args, **kwargs):
        figures.append(self)
        return original(self, path, *args, **kwargs)

    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", savefig)
    return figures


RUN = "commit 1a2b3c4, tt, model"


def test_lock_time_plot_names_its_run(tmp_path, saved):
    import lock_time

    rises = 1e-9 + lock_time.T_REF * np.arange(40)
    run = {"n": 10, "offsets": (0.6e-12,), "rises": rises, "error": np.linspace(50e-12, 0, 40),
           "edges": {"search": 0, "reload": 20}, "search": {"lock_us": 0.040},
           "reload": {"lock_us": 0.020}}
    lock_time.plot(tmp_path / "lock.png", {"runs": {10: run}}, "tt", RUN)
    assert (tmp_path / "lock.png").stat().st_size > 0
    assert RUN in texts(saved[-1])


def test_noise_plot_names_its_run(tmp_path, saved):
    import noise_budget

    figures = {"f0_hz": 4.6875e9, "dco_c_s": 3.8e-17, "dco_flicker_corner_hz": 0.86e6,
               "t_fine_s": 248e-15, "tdc_step_s": 5.5e-12, "tdc_rms_s": 184e-15,
               "ref_floor_dbc": -157.1}
    noise_budget.plot(tmp_path / "noise.png", figures, lambda f: 1 / (1 + 1j * f / 10e6), "tt", RUN)
    assert (tmp_path / "noise.png").stat().st_size > 0
    assert RUN in texts(saved[-1])


def test_model_transfer_plot_names_its_run(tmp_path, saved):
    import lock_model
    import model as bench

    grid = lock_model.coherent(lock_model.FREQUENCIES, lock_model.WINDOW)
    per_n = {n: {"gain": 1 / np.abs(1 + 1j * grid / 10e6)} for n in bench.RATIOS}
    bench.plot(tmp_path / "transfer.png", "tt", bench.lock_gains(), per_n, RUN)
    assert (tmp_path / "transfer.png").stat().st_size > 0
    assert RUN in texts(saved[-1])


def test_dco_plot_names_its_run(tmp_path, saved):
    import dco

    table = tmp_path / "dco_bands.csv"
    top = 10e9 / (1 + np.arange(dco.BANDS) / 40)
    dco.write_csv(table, top, top * 0.97)
    dco.plot(table, tmp_path / "tuning.png", RUN)
    assert (tmp_path / "tuning.png").stat().st_size > 0
    assert RUN in texts(saved[-1])


def test_lock_transient_plot_names_its_run(tmp_path, saved):
    import loop as bench

    settle = {"errors": np.linspace(40e-12, 0, 30)}
    transistor = {"errors": np.concatenate([np.zeros(10), np.linspace(40e-12, 25e-12, 10)])}
    bench.plot(tmp_path / "lock.png", settle, transistor, "tt", run=RUN)
    assert (tmp_path / "lock.png").stat().st_size > 0
    assert RUN in texts(saved[-1])
