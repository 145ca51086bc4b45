"""The run pool of the shared runner, on a made-up process table."""

import os
import subprocess
import threading
import time
from types import SimpleNamespace

import pytest

import snipe_bench
from snipe_bench import Pool, ngspice_count


def stat(proc, pid, comm, state):
    folder = proc / str(pid)
    folder.mkdir()
    (folder / "stat").write_text(f"{pid} ({comm}) {state} 1 {pid} {pid} 0 -1 4194304 0 0\n")


def test_counts_live_ngspice_only(tmp_path):
    stat(tmp_path, 101, "ngspice", "R")
    stat(tmp_path, 102, "ngspice", "S")
    stat(tmp_path, 103, "ngspice", "Z")
    stat(tmp_path, 104, "python3", "R")
    stat(tmp_path, 105, "ngspice (x)", "R")
    (tmp_path / "self").mkdir()
    assert ngspice_count(tmp_path) == 2


def test_missing_or_garbled_stat_counts_busy(tmp_path):
    stat(tmp_path, 101, "bash", "S")
    (tmp_path / "102").mkdir()
    (tmp_path / "103").mkdir()
    (tmp_path / "103" / "stat").write_text("garbled")
    assert ngspice_count(tmp_path) == 2


def order(pool):
    with pool.locked():
        return [path.name for path in pool.queue()]


def waiter(pool, name, priority, arrival, pid):
    (pool.folder / "waiting").mkdir(parents=True, exist_ok=True)
    (pool.folder / "waiting" / name).write_text(f"{priority} {arrival} {pid}\n")


def test_priority_before_arrival(tmp_path):
    pool = Pool(tmp_path, slots=1, proc=tmp_path / "proc")
    waiter(pool, "late_high", snipe_bench.PRIORITY_HIGH, 200.0, os.getpid())
    waiter(pool, "early_normal", snipe_bench.PRIORITY_NORMAL, 100.0, os.getpid())
    waiter(pool, "earliest_normal", snipe_bench.PRIORITY_NORMAL, 50.0, os.getpid())
    waiter(pool, "later_ahead", snipe_bench.PRIORITY_AHEAD, 300.0, os.getpid())
    assert order(pool) == ["late_high", "later_ahead", "earliest_normal", "early_normal"]


def test_dead_waiter_removed(tmp_path):
    dead = subprocess.Popen(["true"])
    dead.wait()
    pool = Pool(tmp_path, slots=1, proc=tmp_path / "proc")
    waiter(pool, "dead", snipe_bench.PRIORITY_HIGH, 1.0, dead.pid)
    waiter(pool, "alive", snipe_bench.PRIORITY_NORMAL, 2.0, os.getpid())
    assert order(pool) == ["alive"]
    assert not (tmp_path / "waiting" / "dead").exists()


def test_waits_for_a_free_core_and_the_queue(tmp_path):
    proc = tmp_path / "proc"
    proc.mkdir()
    stat(proc, 101, "ngspice", "R")
    pool = Pool(tmp_path / "pool", slots=1, proc=proc)
    started = []
    thread = threading.Thread(target=lambda: started.append(
        pool.start(snipe_bench.PRIORITY_NORMAL, lambda: "run")))
    thread.start()
    time.sleep(1.2)
    assert not started
    (proc / "101" / "stat").write_text("101 (ngspice) Z 1 101 101 0 -1 0 0 0\n")
    thread.join(timeout=5)
    assert started == ["run"]
    assert order(pool) == []


def test_slots_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SNIPE_SLOTS", "3")
    assert Pool(tmp_path).slot_count() == 3
    monkeypatch.setenv("SNIPE_SLOTS", "three")
    with pytest.raises(snipe_bench.SimulationError):
        Pool(tmp_path).slot_count()
    monkeypatch.delenv("SNIPE_SLOTS")
    assert Pool(tmp_path).slot_count() == len(os.sched_getaffinity(0))


def test_chain_and_total():
    runner = snipe_bench.Runner(SimpleNamespace(dir=None, init_dir=None))
    runner.cpu = {"a": 10.0, "b": 30.0, "c": 5.0, "d": 7.0}
    assert runner.total() == 52.0
    assert runner.chain([["a", "b"], ["c"], ["d", "c"]]) == 30.0 + 5.0 + 7.0
    assert runner.chain([["b", "a"], ["c", "d"]]) == 37.0
    with pytest.raises(snipe_bench.SimulationError):
        runner.chain([["a"], ["missing"]])
