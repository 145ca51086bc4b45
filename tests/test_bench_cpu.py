import pytest

import snipe_bench as sb


def stat(proc, pid, comm, ppid, utime, stime, cutime=7000, cstime=9000):
    # fields after the command: state ppid pgrp session tty tpgid flags minflt cminflt majflt
    # cmajflt utime stime cutime cstime ...
    folder = proc / str(pid)
    folder.mkdir()
    rest = f"S {ppid} 1 1 0 -1 4194560 10 0 0 0 {utime} {stime} {cutime} {cstime} 20 0 1 0"
    (folder / "stat").write_text(f"{pid} ({comm}) {rest}\n")


@pytest.fixture
def tree(tmp_path):
    # ngspice 100 runs sh 200, which runs python 300
    stat(tmp_path, 1, "init", 0, 5, 5)
    stat(tmp_path, 100, "ngspice", 1, 1234, 66)
    stat(tmp_path, 200, "sh", 100, 1, 0)
    stat(tmp_path, 300, "python3", 200, 40, 2)
    return tmp_path


def test_nearest_ngspice_is_the_deck(tree):
    assert sb.ancestor_cpu_s(pid=200, proc=tree, ticks=100) == pytest.approx(13.00)
    assert sb.ancestor_cpu_s(pid=100, proc=tree, ticks=100) == pytest.approx(13.00)
    # the clock rate scales it
    assert sb.ancestor_cpu_s(pid=300, proc=tree, ticks=50) == pytest.approx(26.00)


def test_user_and_system_both_count(tmp_path):
    stat(tmp_path, 100, "ngspice", 1, 300, 0)
    stat(tmp_path, 101, "ngspice", 1, 0, 300)
    stat(tmp_path, 102, "ngspice", 1, 100, 500)
    assert [sb.ancestor_cpu_s(pid=p, proc=tmp_path, ticks=100) for p in (100, 101, 102)] == \
        pytest.approx([3.0, 3.0, 6.0])


def test_command_with_spaces_and_brackets(tmp_path):
    stat(tmp_path, 100, "ngspice", 1, 200, 0)
    stat(tmp_path, 200, "a (b) c", 100, 1, 1)
    command, parent, cpu = sb.process_stat(200, tmp_path, ticks=100)
    assert (command, parent, cpu) == ("a (b) c", 100, pytest.approx(0.02))
    assert sb.ancestor_cpu_s(pid=200, proc=tmp_path, ticks=100) == pytest.approx(2.0)


def test_no_ngspice_above_fails(tmp_path):
    stat(tmp_path, 1, "init", 0, 5, 5)
    stat(tmp_path, 200, "sh", 1, 1, 0)
    with pytest.raises(ValueError, match="no ngspice"):
        sb.ancestor_cpu_s(pid=200, proc=tmp_path, ticks=100)


def test_missing_or_garbled_stat_fails(tmp_path):
    stat(tmp_path, 200, "sh", 100, 1, 0)
    with pytest.raises(OSError):
        sb.ancestor_cpu_s(pid=200, proc=tmp_path, ticks=100)
    (tmp_path / "100").mkdir()
    (tmp_path / "100" / "stat").write_text("100 (ngspice) S 1 1 1\n")
    with pytest.raises(ValueError, match="not a stat line"):
        sb.ancestor_cpu_s(pid=200, proc=tmp_path, ticks=100)
    (tmp_path / "100" / "stat").write_text("100 (ngspice) S 1 1 1 0 -1 0 0 0 0 0 x 3 0 0\n")
    with pytest.raises(ValueError, match="not a stat line"):
        sb.ancestor_cpu_s(pid=200, proc=tmp_path, ticks=100)


def test_deck_prints_or_keeps_its_cpu(tree, tmp_path, capsys):
    assert sb.deck_cpu(["cpu"], pid=200, proc=tree, ticks=100) == pytest.approx(13.0)
    assert capsys.readouterr().out == "cpu_s = 13.0\ncpu_chain_s = 13.0\n"
    kept = tmp_path / "cpu.txt"
    sb.deck_cpu(["cpu", str(kept)], pid=200, proc=tree, ticks=100)
    assert capsys.readouterr().out == ""
    assert float(kept.read_text()) == pytest.approx(13.0)


def test_post_adds_its_own_cpu(tmp_path):
    (tmp_path / "cpu.txt").write_text("612.50\n")
    total = sb.post_cpu_s(tmp_path)
    assert 612.5 <= total < 612.5 + 60


def test_post_without_deck_cpu_fails(tmp_path):
    with pytest.raises(ValueError, match="no CPU time"):
        sb.post_cpu_s(tmp_path)
    (tmp_path / "cpu.txt").write_text("fast\n")
    with pytest.raises(ValueError, match="no CPU time"):
        sb.post_cpu_s(tmp_path)
