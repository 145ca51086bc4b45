"""Known answers of the loop bench's own measurements (benches/loop.py)."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import block_fits
import loop
import loop_model
import snipe_bench

ROOT = Path(__file__).resolve().parents[1]

VDD = 0.7
DIGITAL = (["slot1", "slot0"] + [f"dbg{i}" for i in range(8)] + [f"tdc{i}" for i in range(16)]
           + ["sign", "locked"])


def square(time, rises, width):
    """Pulses with 10 ps linear edges centred on each rise and fall."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / 10e-12 + 0.5, 0, 1)
        down = np.clip((time - rise - width) / 10e-12 + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def synthetic(errors, drop=None):
    edges = loop.ref_edges(len(errors))
    time = np.arange(0, edges[-1] + 2e-9, 0.5e-12)
    fb_rises = [edge + error for edge, error in zip(edges[loop.RELEASE_EDGE:], errors)]
    if drop is not None:
        del fb_rises[drop]
    waves = {"time": time, "ref": square(time, edges, 0.25e-9), "fb": square(time, fb_rises, 1e-9),
             "ph0": square(time, np.arange(0.1e-9, time[-1], 320e-12), 160e-12)}
    for pin in DIGITAL:
        waves[pin] = np.zeros_like(time)
    return waves, edges


def test_pfd_error_per_cycle():
    errors = np.array([12, -7, 3, 0.5, -20]) * 1e-12
    waves, edges = synthetic(errors)
    result = loop.analyse(waves, SimpleNamespace(vdd=VDD), edges, len(errors))
    # fb late is a positive error
    assert np.allclose(result["errors"], errors, atol=0.05e-12)
    assert result["counts"] == [1] * len(errors)


def test_missing_feedback_edge_is_not_a_number():
    errors = np.array([2, -1, 3, 1]) * 1e-12
    waves, edges = synthetic(errors, drop=2)
    result = loop.analyse(waves, SimpleNamespace(vdd=VDD), edges, len(errors))
    assert result["counts"][2] == 0
    assert np.isnan(result["errors"][2])
    assert not loop.held(result["errors"], 4)


def test_short_run_raises():
    errors = np.zeros(4)
    waves, edges = synthetic(errors)
    with pytest.raises(snipe_bench.SimulationError):
        loop.analyse(waves, SimpleNamespace(vdd=VDD), edges, 40)


@pytest.mark.parametrize("tail, expected", [([3e-12, -9e-12], True), ([11e-12, 0.0], False),
                                            ([0.0, 11e-12], False), ([0.0, -11e-12], False),
                                            ([np.nan, 0.0], False)])
def test_held_window(tail, expected):
    assert loop.held(np.array([50e-12] + tail), 2) is expected


def test_reference_step_lands_on_cycle():
    plain = loop.ref_edges(24)
    stepped = loop.ref_edges(24, step_cycle=13)
    shift = stepped - plain
    first = loop.RELEASE_EDGE + 12
    assert np.all(shift[:first] == 0)
    assert np.allclose(shift[first:], -loop.STEP)
    # the compared cycles run at the reference period, the release one period before the first
    assert np.allclose(np.diff(plain[loop.RELEASE_EDGE - 1:]), loop.T_REF)


def test_device_count_flattens():
    cells = """.subckt inv a y vdd vss
N1 vdd a y vdd pmos_rvt l=20n nfin=1
N2 y a vss vss nmos_rvt l=20n nfin=1
.ends
.subckt two a y vdd vss
x1 a m vdd vss inv
x2 m y vdd
+ vss inv
.ends
"""
    top = ["x1 in out vdd vss two", "xk vss vdd in out inv", "Nosc a b c oscdiv", "N9 d g s b nmos_rvt"]
    assert snipe_bench.device_count([cells], top) == 7


def test_device_count_unknown_subcircuit_raises():
    with pytest.raises(snipe_bench.SimulationError):
        snipe_bench.device_count([""], ["x1 a b missing"])


def test_kit_cell_renames_devices(tmp_path):
    library = tmp_path / "kit.sp"
    library.write_text(".subckt PM_BUF%A vss 1 2\nr1 1 2 3\n.ends\n"
                       ".subckt BUF VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2\n"
                       "\nx_PM_BUF%A vss A Y PM_BUF%A\n.ends\n.subckt OTHER a\nM1 a a a a nmos_rvt\n.ends\n")
    text = snipe_bench.kit_cell(library, "BUF")
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2" in text
    assert "PM_BUF%A" in text and "OTHER" not in text
    with pytest.raises(snipe_bench.SimulationError):
        snipe_bench.kit_cell(library, "MISSING")


def test_unknown_corner_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(snipe_bench.SimulationError):
        snipe_bench.Corner("xx")


def test_restart_offset_sums_the_path():
    fit = {"t_release": 30e-12, "start_share": 0.05, "t_retime": 70e-12}
    period = 1 / block_fits.F_TARGET
    expected = 30e-12 + 0.05 * period + block_fits.RETIME_PHASE / 8 * period + 70e-12
    assert block_fits.restart_offset(fit) == pytest.approx(expected)
    assert block_fits.restart_offset(fit | {"t_release": 60e-12}) == pytest.approx(expected + 30e-12)


def test_restart_offset_needs_every_term():
    with pytest.raises(KeyError):
        block_fits.restart_offset({"t_release": 30e-12, "t_retime": 70e-12})


def test_repeated_times_dropped(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 1.0e-12 0.1\n 2.0e-12 0.2\n 2.0e-12 0.3\n 1.5e-12 0.4\n 3.0e-12 0.5\n")
    snipe_bench.drop_repeated_times(path)
    assert [line.split()[1] for line in path.read_text().splitlines()] == ["0.1", "0.2", "0.5"]


def test_top_level_skips_subcircuits():
    lines = [".subckt a x", "N1 x x x x nmos_rvt", ".ends", "x1 n a", "N2 d g s b nmos_rvt"]
    assert snipe_bench.top_level(lines) == ["x1 n a", "N2 d g s b nmos_rvt"]


def test_restart_fit_steps_the_word_by_the_period_gap():
    target = 1 / block_fits.F_TARGET
    # 0.1 ps short of the target at code 62 with 0.25 ps a code: the word is 0.4 higher
    fit = block_fits.restart_fit(62, target - 0.1e-12, 351e-12, 0.25e-12)
    assert fit["word"] == pytest.approx(62.4)
    assert fit["offset"] == pytest.approx(351e-12)
    # a long period asks for a lower word
    assert block_fits.restart_fit(62, target + 0.1e-12, 351e-12, 0.25e-12)["word"] == pytest.approx(61.6)


def test_restart_fit_refuses_bad_runs():
    target = 1 / block_fits.F_TARGET
    with pytest.raises(ValueError):
        block_fits.restart_fit(62, target, float("nan"), 0.25e-12)
    with pytest.raises(ValueError):
        block_fits.restart_fit(62, float("nan"), 351e-12, 0.25e-12)
    with pytest.raises(ValueError):
        block_fits.restart_fit(62, target, 351e-12, -0.25e-12)


def test_drift_slope_and_sign():
    errors = 3e-12 - 0.5e-12 * np.arange(12)
    assert loop.drift(errors) == pytest.approx(-0.5e-12)
    assert loop.drift(errors[::-1]) == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        loop.drift([1e-12])
    with pytest.raises(ValueError):
        loop.drift([1e-12, float("nan"), 2e-12])


def test_count_right_needs_n_periods_per_fb_interval():
    period = 1 / block_fits.F_TARGET
    fb = 1e-9 + loop.T_REF * np.arange(4)
    ph0 = 0.9e-9 + period * np.arange(45)
    result = {"counts": [1, 1, 1, 1], "fb": fb, "ph0": ph0}
    assert loop.count_right(result, 4)
    # one DCO period too many in the second interval
    assert not loop.count_right(result | {"ph0": np.sort(np.append(ph0, fb[1] + 1e-12))}, 4)
    assert not loop.count_right(result | {"counts": [1, 2, 1, 1]}, 4)


# the settling cases' pair (the loop model at the ss fit), and a pair in lock
CASE_GAINS = {"kp_m": 15, "kp_s": 7, "ki_m": 5, "ki_s": 11}
LOCK_PAIR = {"kp_m": 1, "kp_s": 4, "ki_m": 1, "ki_s": 10}


def frames_of(readings, lock, gains=CASE_GAINS, lock_gains=LOCK_PAIR, start=62.0):
    """Debug pins of a run whose integrator follows the readings from start, as in the logic."""
    word, words = round(start * 2 ** 15), []
    for cycle, d in enumerate(readings, 1):
        word += loop.integ_step(lock_gains if lock is not None and cycle > lock else gains, d)
        words.append(word / 2 ** 15)
    # a frame at compared cycle f holds the word after that cycle's update
    return frame_samples_at([words[f - 1] for f in range(4, len(readings) + 1, 4)], len(readings))


def frame_samples_at(words, cycles, first_cycle=4):
    """frame_samples with frame j at compared cycle first_cycle + 4 j, to the run's end."""
    count = loop.RELEASE_EDGE + cycles - 2
    samples = []
    for index in range(count):
        j = (index - (first_cycle + loop.RELEASE_EDGE - 2)) // 4
        word = 0
        if 0 <= j < len(words) and first_cycle + 4 * j + 4 <= cycles:
            word = (round(words[j] * 2 ** 15) << 10) | (1 << 3) | 5
        slot = (index - 1) % 4
        byte = (word >> (8 * (3 - slot))) & 0xFF
        levels = {"slot1": slot >> 1, "slot0": slot & 1}
        levels |= {f"dbg{i}": (byte >> i) & 1 for i in range(8)}
        samples.append(levels)
    return samples


def test_integ_step_known_answer_and_sign():
    # LOCKGAIN at reset, N = 10: Ki 1/1024 of a fine LSB a half-step, 32 words
    assert loop.integ_step(LOCK_PAIR, 1) == -32
    assert loop.integ_step(LOCK_PAIR, -3) == 96
    # Ki 5/2^11 at N = 8 (scale 20/16): 5 * 20 << 4, over 16, times 33
    assert loop.integ_step(CASE_GAINS, 33, 8) == -(33 * 5 * 20 * 16 >> 4)
    # a shift of 15 at N = 13 (scale 12/16) cuts toward zero on both signs
    tiny = {"kp_m": 0, "kp_s": 0, "ki_m": 1, "ki_s": 15}
    assert loop.integ_step(tiny, 1, 13) == 0 and loop.integ_step(tiny, -1, 13) == 0
    assert loop.integ_step(tiny, 17, 13) == -12 and loop.integ_step(tiny, -17, 13) == 12
    for bad in (0, 2, 35, 1.0):
        with pytest.raises(ValueError):
            loop.integ_step(LOCK_PAIR, bad)


def test_window_move_known_answer_and_sign():
    # locked at 20: LOCKGAIN from the update of cycle 21; the window is cycles 25 to 40
    readings = [5, -3] * 10 + [1, 1, -1] * 6 + [1, 1]
    samples = frames_of(readings, 20)
    move = loop.window_move(samples, readings, 20, 40, CASE_GAINS, LOCK_PAIR)
    # 16 updates on LOCKGAIN: d sums to 6, so the word falls by 6/1024
    assert sum(readings[24:]) == 6
    assert move == pytest.approx(-6 / 1024, abs=1e-9)
    mirrored = [-d for d in readings]
    assert (loop.window_move(frames_of(mirrored, 20), mirrored, 20, 40, CASE_GAINS, LOCK_PAIR)
            == pytest.approx(6 / 1024))


def test_window_move_takes_the_pair_of_each_update():
    # lock at 30: cycles 25 to 30 on GAIN, 31 to 40 on LOCKGAIN
    readings = [3] * 40
    move = loop.window_move(frames_of(readings, 30), readings, 30, 40, CASE_GAINS, LOCK_PAIR)
    gain = 6 * 3 * 5 * 16 * 16 // 16 + 10 * 3 * 32
    assert move == pytest.approx(-gain / 2 ** 15)
    # the frames catch a pair read a cycle late (or no lock at all)
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(frames_of(readings, 30), readings, 31, 40, CASE_GAINS, LOCK_PAIR)
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(frames_of(readings, 30), readings, None, 40, CASE_GAINS, LOCK_PAIR)


def test_window_move_catches_readings_that_disagree_with_the_frames():
    readings = [1, -1, -1, 1, 3, -1] * 6 + [1, -1, 1, -1]
    samples = frames_of(readings, 10)
    # a reading a cycle early, a swapped sign, a gain twice as large
    for other in (readings[1:] + [1], [-d for d in readings]):
        with pytest.raises(snipe_bench.SimulationError):
            loop.window_move(samples, other, 10, 40, CASE_GAINS, LOCK_PAIR)
    double = dict(LOCK_PAIR, ki_m=2)
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(samples, readings, 10, 40, CASE_GAINS, double)


def test_window_move_garbled_frames_fail():
    readings = [1, -1] * 20
    samples = frames_of(readings, 10)
    assert loop.window_move(samples, readings, 10, 40, CASE_GAINS, LOCK_PAIR) == 0
    broken = [dict(sample) for sample in samples]
    broken[-10]["slot1"] ^= 1
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(broken, readings, 10, 40)
    unknown = [dict(sample) for sample in samples]
    unknown[-3]["dbg4"] = None
    with pytest.raises(ValueError):
        loop.window_move(unknown, readings, 10, 40)
    with pytest.raises(ValueError):
        loop.window_move([], readings, 10, 40)
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(samples, readings[:-1], 10, 40)
    # a run too short for a window, and frames that stop before the window
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(samples[:16], readings[:16], 10, 16)
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(samples, readings + readings[:12], 10, 52)


def test_window_move_refuses_a_clamped_integrator():
    # every frame under the top code, but the last four updates raise the word past 127
    readings = [-33] * 40
    with pytest.raises(snipe_bench.SimulationError):
        loop.window_move(frames_of(readings, None, start=123.94), readings, None, 40, CASE_GAINS)


def test_run_stop_follows_what_the_run_reads():
    edges = loop.ref_edges(10)
    last = edges[loop.RELEASE_EDGE + 9]
    fb, tdc, frames = (loop.run_stop(edges, 10, reads) for reads in ("fb", "tdc", "frames"))
    assert fb == pytest.approx(last + block_fits.T_REF / 4)
    # the TDC is read at the falling edge, the debug byte 0.1 ns after it
    assert last + block_fits.T_REF / 2 < tdc < frames
    assert frames > last + block_fits.T_REF / 2 + 0.1e-9
    with pytest.raises(ValueError):
        loop.run_stop(edges, 10, "all")


def cut(waves, stop):
    keep = waves["time"] <= stop
    return {name: wave[keep] for name, wave in waves.items()}


def test_runs_cut_at_their_stop_give_the_same_figures():
    errors = np.array([4, -3, 38, 2, -1]) * 1e-12
    waves, edges = synthetic(errors)
    cycles = len(errors)
    # the bench's reference, falling half a period after each rise
    points = np.array(block_fits.clock_points(edges, VDD))
    waves["ref"] = np.interp(waves["time"], points[:, 0], points[:, 1])
    # taps and sign of each compared cycle, held from 0.5 ns after its edge to the next one
    compared = edges[loop.RELEASE_EDGE:]
    for cycle, edge in enumerate(compared):
        held = (waves["time"] > edge + 0.5e-9) & (waves["time"] < edge + block_fits.T_REF + 0.5e-9)
        for tap in range(cycle + 1):
            waves[f"tdc{tap}"][held] = VDD
        waves["sign"][held] = VDD * (errors[cycle] > 0)
    corner = SimpleNamespace(vdd=VDD)
    whole = loop.analyse(waves, corner, edges, cycles)
    fb = loop.analyse(cut(waves, loop.run_stop(edges, cycles, "fb")), corner, edges, cycles)
    assert np.allclose(fb["errors"], whole["errors"], atol=0.05e-12)
    tdc = loop.analyse(cut(waves, loop.run_stop(edges, cycles, "tdc")), corner, edges, cycles)
    assert tdc["readings"] == whole["readings"] == [(k + 1, int(e > 0)) for k, e in enumerate(errors)]
    # the last debug byte, 0.1 ns after the last falling edge, lies inside a run cut for frames
    falls = snipe_bench.crossings(waves["time"], waves["ref"], VDD / 2, "fall")
    sample = falls[falls > compared[-1]][0] + 0.1e-9
    assert loop.run_stop(edges, cycles, "tdc") < sample < loop.run_stop(edges, cycles, "frames")
    frames = loop.analyse(cut(waves, loop.run_stop(edges, cycles, "frames")), corner, edges, cycles)
    assert len(frames["samples"]) == loop.RELEASE_EDGE + cycles - 2


def test_harness_built_once_for_the_same_registers(monkeypatch, tmp_path):
    import concurrent.futures
    import threading
    import time

    built, lock = [], threading.Lock()

    def build(out, **registers):
        time.sleep(0.05)
        with lock:
            built.append(registers)
        if registers["fine_word"] < 0:
            raise RuntimeError("cosim build failed")
        return out / "snipe_cosim.so"

    monkeypatch.setattr(loop.cosim, "build_cosim", build)
    harnesses = loop.Harnesses(tmp_path)
    same = dict(n=10, band=49, fine_word=2031616, kp_m=0, kp_s=0, ki_m=0, ki_s=0)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        paths = list(pool.map(lambda _: harnesses.get(**same), range(4)))
    assert len(built) == 1 and len(set(paths)) == 1
    other = harnesses.get(**(same | {"kp_m": 9, "kp_s": 6}))
    assert len(built) == 2 and other != paths[0]
    broken = same | {"fine_word": -1}
    for _ in range(2):
        with pytest.raises(RuntimeError):
            harnesses.get(**broken)
    assert len(built) == 3


def test_bench_cpu_counts_a_child():
    import subprocess
    import sys

    before = loop.bench_cpu()
    burn = "import time\nwhile time.process_time() < 0.4: pass\n"
    subprocess.run([sys.executable, "-c", burn], check=True)
    spent = loop.bench_cpu() - before
    # the child's 0.4 s and its start-up, not half or twice that
    assert 0.4 <= spent < 0.8


def test_control_section_options():
    corner = SimpleNamespace()
    def options(**settings):
        lines = snipe_bench.control_section([], corner, 1e-9, 4e-12, ["v(a)"], "a.txt", **settings)
        return [line for line in lines if line.startswith(".options")]
    assert options() == [".options method=trap abstol=1e-10"]
    assert options(trtol=0.3, klu=True) == [".options method=trap abstol=1e-10 trtol=0.3 klu"]
    assert options(trtol=0.3) == [".options method=trap abstol=1e-10 trtol=0.3"]


def test_control_section_prints_iterations():
    lines = snipe_bench.control_section([], SimpleNamespace(), 1e-9, 4e-12, ["v(a)"], "a.txt")
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    # right after the one tran, so an aborted run prints its count too
    assert len(tran) == 1 and lines[tran[0] + 1] == "rusage all"


class Stop(Exception):
    pass


def deck_catcher(decks):
    """A runner class that keeps the first deck it is given and stops the bench there."""
    class Runner:
        def run(self, label, lines, names, outfile):
            decks.append(lines)
            raise Stop
    return Runner


@pytest.mark.parametrize("behavioural", [True, False])
def test_every_loop_deck_takes_the_loop_options(monkeypatch, behavioural):
    decks = []
    Runner = deck_catcher(decks)

    monkeypatch.setattr(loop, "harness", lambda corner, **registers: "harness.so")
    monkeypatch.setattr(loop, "loop_deck", lambda *args: (["* deck"], ["v(ref)"], ["ref"]))
    fit = {"band": 49}
    with pytest.raises(Stop):
        loop.loop_run(Runner(), SimpleNamespace(), "run", fit, loop.ZERO_GAINS, 0, 2,
                      behavioural, tmax=loop.TRANSISTOR_TMAX)
    line = [line for line in decks[0] if line.startswith(".options")]
    trtol = loop.SETTLE_TRTOL if behavioural else loop.TRTOL
    expected = f".options method=trap abstol=1e-10 trtol={trtol:g}" + (" klu" if loop.KLU else "")
    assert line == [expected]
    assert any(line.startswith(f"tran {loop.TRANSISTOR_TMAX:.3e}") for line in decks[0])


@pytest.mark.parametrize("fit", ["fit_dco", "fit_tdc", "fit_release"])
def test_block_fit_decks_take_the_sparse_solver(fit):
    decks = []
    Runner = deck_catcher(decks)

    corner = SimpleNamespace(vdd=VDD, header="header.spice", netlist="cells.spice")
    with pytest.raises(Stop):
        getattr(block_fits, fit)(Runner(), corner)
    options = [line.split() for line in decks[0] if line.startswith(".options")]
    assert len(options) == 1 and "method=trap" in options[0]
    assert ("klu" in options[0]) == block_fits.KLU and block_fits.KLU


def deck_drivers(behavioural):
    """What drives each control pin of a loop deck: the bridge output the pin's line starts
    from, with "buffer" or "resistor", or "bridge" for a pin on the bridge itself."""
    corner = SimpleNamespace(vdd=VDD, header="header.spice", netlist="cells.spice")
    fit = {"t_fine0": 200e-12, "band": 49, "t_band": 1e-12, "t_fine": 50e-15, "t_div": 60e-12}
    lines, _, _ = loop.loop_deck(corner, "harness.so", loop.ref_edges(3), 1e-8, behavioural, fit)
    dac = next(line for line in lines if line.startswith("actrl_out"))
    outputs = dac.split("[")[2].split("]")[0].split()
    drivers = {}
    for pin in loop.CONTROL_PINS:
        for line in lines:
            words = line.split() or [""]
            if words[0].startswith("x") and words[-1] == snipe_bench.BUFFER and words[4] == pin:
                drivers.setdefault(pin, []).append(("buffer", words[3]))
            elif words[0].startswith("R") and words[2] == pin:
                drivers.setdefault(pin, []).append(("resistor", words[1]))
        if pin in outputs:
            drivers.setdefault(pin, []).append(("bridge", pin))
    for pin, found in drivers.items():
        assert len(found) == 1, f"{pin} has {found}"
        assert found[0][1] in outputs, f"{pin} is not driven from the bridge"
    return {pin: found[0][0] for pin, found in drivers.items()}


def test_transistor_deck_drives_static_pins_through_resistors():
    drivers = deck_drivers(False)
    assert set(drivers) == set(loop.CONTROL_PINS)
    for pin in loop.CONTROL_PINS:
        assert drivers[pin] == "resistor", pin


def test_settling_deck_keeps_its_drivers():
    drivers = deck_drivers(True)
    assert set(drivers) == set(loop.CONTROL_PINS)
    for pin in loop.CONTROL_PINS:
        assert drivers[pin] == ("buffer" if pin in ("arm", "mode", "enable") else "bridge"), pin



CASES = ROOT / "tests" / "cases" / "loop"


def read_case(name):
    """A settling run case: debug samples once a cycle, then error (ps), taps and sign a cycle."""
    samples, errors, readings, section = [], [], [], None
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        if line in ("samples", "cycles"):
            section = line
        elif section == "samples":
            slots, byte = line.split()
            levels = {"slot1": int(slots[0]), "slot0": int(slots[1])}
            levels |= {f"dbg{7 - i}": int(bit) for i, bit in enumerate(byte)}
            samples.append(levels)
        elif section == "cycles":
            _, error, taps, sign = line.split()
            errors.append(float(error) * 1e-12)
            readings.append((int(taps), int(sign)))
        else:
            raise ValueError(f"case {name}: line {line!r} outside a section")
    return {"samples": samples, "errors": np.array(errors), "readings": readings}, len(errors)


def test_settle_test_passes_the_limit_cycle_case():
    result, cycles = read_case("settle_limit_cycle")
    ok, figures = loop.settle_test(result, cycles, CASE_GAINS)
    assert ok
    # the window is the run's last 16 updates
    assert (figures["first"], figures["last"]) == (12, 28)
    assert (figures["late"], figures["early"]) == (6, 10)
    assert figures["move"] == pytest.approx(0.0098, abs=1e-4)
    assert figures["trend"] == pytest.approx(0.033e-12, abs=0.002e-12)


def test_settle_test_fails_the_walk_case():
    result, cycles = read_case("settle_walk")
    ok, figures = loop.settle_test(result, cycles, CASE_GAINS)
    assert not ok
    assert (figures["late"], figures["early"]) == (0, 16)
    # the word's move and the bound alone would pass it
    assert abs(figures["move"]) < loop_model.SETTLE_DRIFT and figures["worst"] < 10e-12
    assert figures["trend"] == pytest.approx(-0.153e-12, abs=0.002e-12)


def test_settle_test_reads_the_sign_bit_the_right_way():
    # the limit cycle with every sign bit flipped, or every bit late: the word's move that the
    # readings give no longer matches the logic's debug frames
    result, cycles = read_case("settle_limit_cycle")
    flipped = result | {"readings": [(taps, 1 - sign) for taps, sign in result["readings"]]}
    late = result | {"readings": [(taps, 1) for taps, _ in result["readings"]]}
    for wrong in (flipped, late):
        with pytest.raises(snipe_bench.SimulationError):
            loop.settle_test(wrong, cycles, CASE_GAINS)


def test_settle_test_judges_the_errors_after_the_window():
    result, cycles = read_case("settle_limit_cycle")
    errors = result["errors"].copy()
    errors[-1] = 11e-12
    assert not loop.settle_test(result | {"errors": errors}, cycles, CASE_GAINS)[0]


def test_settle_test_fails_a_garbled_run():
    result, cycles = read_case("settle_limit_cycle")
    with pytest.raises(snipe_bench.SimulationError):
        loop.settle_test(result | {"readings": result["readings"][:-1]}, cycles, CASE_GAINS)
    with pytest.raises(snipe_bench.SimulationError):
        loop.settle_test(result | {"errors": result["errors"][1:]}, cycles, CASE_GAINS)
    with pytest.raises(ValueError):
        loop.settle_test(result | {"readings": [(0, 2)] * cycles}, cycles, CASE_GAINS)
    broken = [dict(sample) for sample in result["samples"]]
    broken[-10]["slot1"] ^= 1
    with pytest.raises(snipe_bench.SimulationError):
        loop.settle_test(result | {"samples": broken}, cycles, CASE_GAINS)
    errors = result["errors"].copy()
    errors[15] = np.nan
    assert not loop.settle_test(result | {"errors": errors}, cycles, CASE_GAINS)[0]


def test_reading_from_taps_and_sign():
    assert loop.reading(0, 1) == 1
    assert loop.reading(0, 0) == -1
    assert loop.reading(2, 1) == 5
    assert loop.reading(16, 0) == -33
    for taps, sign in ((17, 1), (-1, 0), (3, 2)):
        with pytest.raises(ValueError):
            loop.reading(taps, sign)


def test_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        read_case("settle_missing")


MODEL_RESTART = {"model_word": 106.7, "model_offset": 220e-12, "model_period": 320e-12,
                 "model_first": -33}
SS_FIT = {"t_fine": 406e-15, "t_tdc": 7.78e-12, "band": 24}


def locked_from(cycle, cycles):
    """The logic's locked pin per compared cycle, high from cycle on (1 = first)."""
    return [int(k + 1 >= cycle) for k in range(cycles)]


def test_first_length_puts_the_window_after_the_switch():
    # lock rule at 71: LOCKGAIN from 72, window from 72 + 2 latency + 4 margin = 78 to 93, the
    # run's last update
    assert loop.switch_delay() == 6
    assert loop.first_length(71) == 93
    assert loop.first_length(75) == 97
    # a model count after the switch longer than the window moves the end out, cycle by cycle
    assert loop.first_length(71, 21) == loop.first_length(71, 20) == loop.first_length(71)
    assert loop.first_length(71, 22) == 94
    assert loop.first_length(71, 40) == 112
    # the earliest lock; the latency is two whole cycles at N = 8 and 15 too (1.75 and 1.17)
    assert loop.first_length(1) == 23
    assert loop.switch_delay(8) == loop.switch_delay(15) == 6
    for lock, after in ((71, 0), (75, 21), (71, 40)):
        cycles = loop.first_length(lock, after)
        readings = [1, -1] * (cycles // 2 + 1)
        readings = readings[:cycles]
        samples = frames_of(readings, lock)
        # the window's frames are whole and every update of the window is on LOCKGAIN
        loop.window_move(samples, readings, lock, cycles, CASE_GAINS, LOCK_PAIR)
        assert cycles - loop_model.SETTLE_WINDOW + 1 >= lock + 1 + loop.switch_delay()
        assert cycles - (lock + 1) >= after


@pytest.mark.parametrize("garbled", [None, 0, -3, 71.5, "71", True])
def test_first_length_refuses_a_garbled_lock(garbled):
    with pytest.raises(ValueError):
        loop.first_length(garbled)
    with pytest.raises(ValueError):
        loop.first_length(71, garbled if garbled not in (0,) else -1)


def test_run_lock_is_the_cycle_before_locked():
    assert loop.run_lock({"locked": locked_from(72, 88)}) == 71
    assert loop.run_lock({"locked": [0] * 52}) is None


def test_continued_length_moves_the_window_past_the_run_switch():
    # ss in the run of 8a4eb11: 88 cycles, window 69 to 84, locked from 72
    run = {"cycles": 88, "lock": 71, "figures": {"first": 68}, "result": {}}
    assert loop.continued_length(run, 21) == 93
    # the same miss with the lock at 75 lacks four more cycles
    assert loop.continued_length(run | {"lock": 75}, 21) == 97
    # a window wholly after the switch shows nothing that more cycles give
    assert loop.continued_length({"cycles": 100, "lock": 71, "figures": {"first": 80},
                                  "result": {}}, 21) is None
    assert loop.continued_length({"cycles": 100, "lock": 71, "figures": {"error": "frames"},
                                  "result": {}}, 21) is None


def test_earliest_lock_counts_from_the_second_compared_cycle():
    # the first compared cycle's update is held, so the reset count of 40 good updates ends at
    # cycle 41
    assert loop.loop_model.LOCK_COUNT_RESET == 40
    assert loop.earliest_lock([(0, 1)] * 80) == 41
    assert loop.earliest_lock([(16, 0)] + [(0, 1)] * 80) == 41
    assert loop.earliest_lock([(0, 1)] * 5 + [(3, 0)] + [(2, 1)] * 80) == 46


def test_continued_length_without_a_lock_waits_for_the_rule():
    # last reading of three taps at cycle 30: the rule holds 40 updates later, at cycle 70
    readings = [(16, 0)] + [(0, 1)] * 28 + [(3, 1)] + [(1, 0)] * 50
    run = {"cycles": 80, "lock": None, "figures": {"first": 60},
           "result": {"readings": readings}}
    assert loop.continued_length(run, 21) == loop.first_length(70, 21) == 92
    # a bad reading eleven cycles later asks for eleven more
    late = readings[:40] + [(4, 0)] + readings[41:]
    assert loop.continued_length(run | {"result": {"readings": late}}, 21) == 103


def settle_job(monkeypatch, verdicts, locks, lock_settling=lambda *args, **options: (71, 21)):
    runs = []

    def fake_run(runner, corner, label, fit, gains, word, cycles, behavioural, **options):
        runs.append((label, cycles, gains))
        return {"label": label, "locked": locked_from(next(locks), cycles)}, []

    monkeypatch.setattr(loop, "fit_model_restart", lambda runner, corner, fit: MODEL_RESTART)
    monkeypatch.setattr(loop.loop_model, "settling_start", lambda *args, **options: (0.02, 78))
    monkeypatch.setattr(loop.loop_model, "lock_settling", lock_settling)
    monkeypatch.setattr(loop, "loop_run", fake_run)
    verdicts = iter(verdicts)
    monkeypatch.setattr(loop, "settle_test", lambda result, cycles: next(verdicts))
    return runs, loop.settle_job_run(None, None, SS_FIT)


def test_settling_run_goes_on_by_what_it_lacks(monkeypatch):
    starts = []

    def lock_settling(t_fine, t_tdc, n, gains, lock_gains, error0, excess, delay, **options):
        starts.append((gains, lock_gains, excess, delay, options["error_spread"]))
        return 71, 21

    # the run locks four cycles after the model's latest, so its window (78 to 93) holds the
    # switch's latency and margin: run again with the window moved past the run's switch
    runs, (_, start, done) = settle_job(monkeypatch, [(False, {"first": 77}), (False, {"first": 81})],
                                        iter([76, 76]), lock_settling)
    # no gain written: the logic runs GAIN to its lock and LOCKGAIN from it, as the model does
    assert runs == [("settle", 93, None), ("settle_long", 97, None)]
    assert starts == [(loop.loop_model.GAIN_RESET, loop.loop_model.LOCK_GAIN_RESET, 0.02, 6,
                       loop.START_SPREAD)]
    assert [run["lock"] for run in done] == [75, 75]
    # a failed second run fails plainly, with no third
    assert [run["settled"] for run in done] == [False, False]
    assert start == {"excess": 0.02, "model_cycles": 78, "model_lock": 71, "model_after": 21,
                     "cycles": 93}


def test_settling_run_stops_once_settled(monkeypatch):
    runs, (_, _, done) = settle_job(monkeypatch, [(True, {"first": 77})], iter([72]))
    assert runs == [("settle", 93, None)] and done[0]["settled"]


def test_settling_run_after_the_switch_is_not_run_again(monkeypatch):
    runs, (_, _, done) = settle_job(monkeypatch, [(False, {"first": 77})], iter([72]))
    assert runs == [("settle", 93, None)] and not done[0]["settled"]


def test_settling_run_without_a_model_lock_fails(monkeypatch):
    def no_lock(*args, **options):
        raise ValueError("no lock within 200 cycles")

    with pytest.raises(ValueError):
        settle_job(monkeypatch, [], iter([]), no_lock)


def test_dj_on_the_reference_grid_shows_a_period_error():
    period = block_fits.T_REF / block_fits.N
    compared = np.array([0.0, 10 * block_fits.T_REF])
    # a ph0 train 0.01% long: 100 edges walk 3.2 ps from the reference's grid
    for error, walk in ((1e-4, 3.2e-12), (2e-4, 6.4e-12)):
        ph0 = 0.05e-9 + period * (1 + error) * np.arange(101)
        on_grid, fitted = loop.dj_figures(ph0, compared)
        edges = ph0[(ph0 > compared[0]) & (ph0 < compared[-1])]
        expected = period * error * (edges.size - 1)
        assert on_grid == pytest.approx(expected, rel=1e-6)
        assert on_grid == pytest.approx(walk, rel=0.02)
        assert fitted < 1e-15
    # a period as much short walks as far the other way
    ph0 = 0.05e-9 + period * (1 - 1e-4) * np.arange(101)
    assert loop.dj_figures(ph0, compared)[0] == pytest.approx(3.2e-12, rel=0.02)


def test_dj_fitted_grid_still_sees_a_kick():
    period = block_fits.T_REF / block_fits.N
    compared = np.array([0.0, 10 * block_fits.T_REF])
    ph0 = 0.05e-9 + period * np.arange(101)
    ph0[50:] += 1e-12
    on_grid, fitted = loop.dj_figures(ph0, compared)
    assert on_grid == pytest.approx(1e-12, rel=1e-3)
    assert 0.4e-12 < fitted < 1e-12


def test_dj_needs_edges():
    with pytest.raises(ValueError):
        loop.dj_figures(np.array([5e-9]), np.array([0.0, 10 * block_fits.T_REF]))


# one transistor run: held cycles, then the step

LOCKGAIN_B719 = {"kp_m": 11, "kp_s": 7, "ki_m": 1, "ki_s": 9}
TT_FINE, TT_TDC = 238.3e-15, 5.69e-12


def test_step_one_run_known_answer():
    result, cycles = read_case("step_one_run")
    assert cycles == loop.TRANSISTOR_CYCLES
    figures = loop.step_figures(result["errors"], result["readings"], TT_FINE, TT_TDC,
                                LOCKGAIN_B719)
    assert figures["gap_pct"] < 0.01
    assert figures["excess"] == pytest.approx(0.1049, abs=1e-4)
    assert figures["first"] == 1
    assert figures["measured"].size == loop.STEP_CYCLES
    assert figures["measured"][0] == pytest.approx(42.1e-12, abs=1e-18)


def test_step_one_run_catches_an_off_by_one_cycle():
    result, _ = read_case("step_one_run")
    for held_cycles in (loop.HELD_CYCLES - 1, loop.HELD_CYCLES + 1):
        figures = loop.step_figures(result["errors"], result["readings"], TT_FINE, TT_TDC,
                                    LOCKGAIN_B719, held_cycles=held_cycles)
        assert figures["gap_pct"] > 50


def test_step_one_run_catches_a_swapped_sign():
    result, _ = read_case("step_one_run")
    figures = loop.step_figures(result["errors"], result["readings"], TT_FINE, TT_TDC,
                                LOCKGAIN_B719, step=-loop.STEP)
    assert figures["gap_pct"] > 150
    # the logic's reading at the last held cycle taken with its sign bit flipped
    readings = list(result["readings"])
    readings[loop.HELD_CYCLES - 1] = (0, 0)
    flipped = loop.step_figures(result["errors"], readings, TT_FINE, TT_TDC, LOCKGAIN_B719)
    assert flipped["first"] == -1 and flipped["gap_pct"] > 0.5


def test_step_one_run_gap_is_the_worst_cycle_in_either_order():
    result, _ = read_case("step_one_run")
    first, last = loop.HELD_CYCLES, loop.TRANSISTOR_CYCLES - 1
    for early, late in ((2e-12, 3e-12), (3e-12, 2e-12)):
        errors = result["errors"].copy()
        errors[first] += early
        errors[last] -= late
        figures = loop.step_figures(errors, result["readings"], TT_FINE, TT_TDC, LOCKGAIN_B719)
        assert figures["gap_pct"] == pytest.approx(7.5, abs=0.01)


def test_step_one_run_fails_a_garbled_run():
    result, _ = read_case("step_one_run")
    errors, readings = result["errors"], result["readings"]
    for bad in (errors[:loop.HELD_CYCLES + 1], errors.reshape(2, -1)):
        with pytest.raises(ValueError):
            loop.step_figures(bad, readings, TT_FINE, TT_TDC, LOCKGAIN_B719)
    with pytest.raises(ValueError):
        loop.step_figures(errors, readings[:-1], TT_FINE, TT_TDC, LOCKGAIN_B719)
    missing = errors.copy()
    missing[loop.HELD_CYCLES + 3] = np.nan
    with pytest.raises(ValueError):
        loop.step_figures(missing, readings, TT_FINE, TT_TDC, LOCKGAIN_B719)
    garbled = list(readings)
    garbled[loop.HELD_CYCLES - 1] = (0, 2)
    with pytest.raises(ValueError):
        loop.step_figures(errors, garbled, TT_FINE, TT_TDC, LOCKGAIN_B719)


def test_step_one_run_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        read_case("step_one_run_missing")


def test_one_run_steps_after_the_held_cycles():
    assert loop.STEP_CYCLE == loop.HELD_CYCLES + 1
    plain = loop.ref_edges(loop.TRANSISTOR_CYCLES)
    stepped = loop.ref_edges(loop.TRANSISTOR_CYCLES, step_cycle=loop.STEP_CYCLE)
    held = loop.RELEASE_EDGE + loop.HELD_CYCLES
    assert np.array_equal(stepped[:held], plain[:held])
    assert np.allclose(plain[held:] - stepped[held:], loop.STEP, rtol=0, atol=1e-18)


def test_held_part_keeps_the_cycles_before_the_step():
    cycles = loop.TRANSISTOR_CYCLES
    compared = 10e-9 + loop.T_REF * np.arange(cycles)
    result = {"errors": np.arange(cycles) * 1e-12, "counts": [1] * cycles,
              "fb": compared + 1e-12, "compared": compared,
              "readings": [(k % 3, k % 2) for k in range(cycles)],
              "ph0": np.arange(9e-9, compared[-1], loop.T_REF / 10)}
    held = loop.held_part(result)
    assert held["errors"].tolist() == (np.arange(loop.HELD_CYCLES) * 1e-12).tolist()
    assert held["readings"] == result["readings"][:loop.HELD_CYCLES]
    assert held["compared"][-1] == compared[loop.HELD_CYCLES - 1]
    assert held["ph0"].max() <= compared[loop.HELD_CYCLES - 1] + loop.T_REF / 2
    short = {key: value[:loop.HELD_CYCLES] for key, value in result.items() if key != "ph0"}
    with pytest.raises(snipe_bench.SimulationError):
        loop.held_part(short | {"ph0": result["ph0"]})


def test_bench_runs_the_reset_pair_in_lock():
    assert loop.run_gains() == loop_model.LOCK_GAIN_RESET
    assert loop.word_text(LOCKGAIN_B719) == "0xB719 (Kp 11/2^7, Ki 1/2^9)"
    assert loop.word_text(loop.ZERO_GAINS) == "0x0000 (Kp 0/2^0, Ki 0/2^0)"
    assert "design_gains" not in (ROOT / "benches" / "loop.py").read_text()


# the step against the behavioural run

def read_pair(name):
    """Transistor and behavioural errors a compared cycle (ps in the file)."""
    cycles, measured, model = [], [], []
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        cycle, transistor, behavioural = line.split()
        cycles.append(int(cycle))
        measured.append(float(transistor) * 1e-12)
        model.append(float(behavioural) * 1e-12)
    assert cycles == list(range(1, len(cycles) + 1))
    return np.array(measured), np.array(model)


def test_agreement_known_answer():
    measured, model = read_pair("behavioural_step")
    gap = loop.agreement(measured, model)
    assert gap["raw_pct"] == pytest.approx(11.25, abs=1e-6)
    assert gap["raw_cycle"] == 18
    assert gap["line_pct"] == pytest.approx(2.5, abs=1e-6)
    assert gap["line_cycle"] == 15


def test_agreement_line_takes_off_each_runs_own_drift():
    measured, _ = read_pair("behavioural_step")
    cycles = np.arange(measured.size)
    # a model drifting 0.5 ps a cycle more: the raw gap grows to 9.5 ps, the line form sees none
    gap = loop.agreement(measured, measured + 0.5e-12 * cycles)
    assert gap["raw_pct"] == pytest.approx(23.75, abs=1e-6)
    assert gap["raw_cycle"] == loop.TRANSISTOR_CYCLES
    assert gap["line_pct"] == pytest.approx(0.0, abs=1e-6)
    # the same drift in the transistor run alone, the other way round
    gap = loop.agreement(measured + 0.5e-12 * cycles, measured)
    assert gap["raw_pct"] == pytest.approx(23.75, abs=1e-6)
    assert gap["line_pct"] == pytest.approx(0.0, abs=1e-6)


def test_agreement_is_the_worst_cycle_in_either_order():
    measured, _ = read_pair("behavioural_step")
    first, last = loop.HELD_CYCLES, loop.TRANSISTOR_CYCLES - 1
    for early, late, worst in ((2e-12, 3e-12, last + 1), (3e-12, 2e-12, first + 1)):
        model = measured.copy()
        model[first] += early
        model[last] -= late
        gap = loop.agreement(measured, model)
        assert gap["raw_pct"] == pytest.approx(7.5, abs=1e-6)
        assert gap["line_pct"] == pytest.approx(7.5, abs=1e-6)
        assert gap["raw_cycle"] == worst and gap["line_cycle"] == worst


def test_agreement_missing_or_short_run_fails():
    measured, model = read_pair("behavioural_step")
    bad = [model[:-1], model[:loop.HELD_CYCLES], np.array([]), model.reshape(2, -1)]
    missing = model.copy()
    missing[loop.STEP_CYCLE + 2] = np.nan
    for series in bad + [missing, None]:
        with pytest.raises((ValueError, TypeError)):
            loop.agreement(measured, series)
        with pytest.raises((ValueError, TypeError)):
            loop.agreement(series, measured)


def test_agreement_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        read_pair("behavioural_step_missing")


def fake_behavioural(monkeypatch, drift):
    """The lock-time decks replaced: the restart gives -12 ps, then drift a cycle."""
    built, decks = [], {}
    monkeypatch.setattr(loop, "harness", lambda corner, **registers: built.append(registers)
                        or "x.so")

    def step_deck(corner, library, fit, points, tfirst, tstop, rstep, tstep, label):
        decks[label] = {"points": points, "tfirst": tfirst, "rstep": rstep, "tstep": tstep}
        return [label], []

    def step_errors(waves, compared, vdd):
        if waves["label"] == "behavioural_restart":
            return {"errors": -12e-12 + drift * np.arange(3), "compared": compared}
        return {"errors": np.zeros(compared.size), "compared": compared}

    monkeypatch.setattr(loop.lock_time, "step_deck", step_deck)
    monkeypatch.setattr(loop.lock_time, "step_errors", step_errors)
    runner = SimpleNamespace(run=lambda label, lines, names, out: {"label": lines[0]})
    return built, decks, runner


STEP_FIT = {"band": 49, "code": 61.4, "t_fine0": 305.18e-12, "t_fine": 238.3e-15,
            "t_div": 77.8e-12, "t_retime": 69.0e-12, "t_release": 61.0e-12,
            "start_share": 0.0244, "t_tdc": 5.69e-12, "offset": 347.4e-12}


@pytest.mark.parametrize("drift, word", [(10 * 238.3e-15, 60.0), (-10 * 238.3e-15, 62.0)])
def test_behavioural_run_starts_from_its_own_restart(monkeypatch, drift, word):
    # fb one fine step a period late each cycle: the word is one code below the restart's
    built, decks, runner = fake_behavioural(monkeypatch, drift)
    corner = SimpleNamespace(vdd=VDD)
    gains = loop.run_gains()
    result = loop.behavioural_run(runner, corner, STEP_FIT, gains)
    assert result["word"] == pytest.approx(word, abs=1e-6)
    assert result["offset"] == pytest.approx(-12e-12)
    # the restart holds code 61 with both gains zero and no step
    assert built[0] == {"n": loop.N, "band": 49, "fine_word": loop.cosim.fine_word(61)} \
        | loop.ZERO_GAINS
    assert decks["behavioural_restart"]["rstep"] == 0.0
    restart_edges = loop.ref_edges(3)
    assert decks["behavioural_restart"]["tfirst"] == restart_edges[loop.RELEASE_EDGE]
    # the step run: its own word and offset, not the transistor run's
    assert built[1] == {"n": loop.N, "band": 49, "fine_word": loop.cosim.fine_word(word)} \
        | gains
    edges = loop.ref_edges(loop.TRANSISTOR_CYCLES, loop.STEP_CYCLE, -12e-12)
    compared = edges[loop.RELEASE_EDGE:loop.RELEASE_EDGE + loop.TRANSISTOR_CYCLES]
    assert np.array_equal(result["compared"], compared)
    step = decks["behavioural_step"]
    assert step["tfirst"] == compared[0] and step["rstep"] == loop.STEP
    # the step lands between the last held edge and the first stepped one
    assert compared[loop.STEP_CYCLE - 2] < step["tstep"] < compared[loop.STEP_CYCLE - 1]
    assert step["points"] == block_fits.clock_points(edges, VDD)


def test_behavioural_restart_without_an_error_fails(monkeypatch):
    built, decks, runner = fake_behavioural(monkeypatch, float("nan"))
    with pytest.raises(ValueError):
        loop.behavioural_run(runner, SimpleNamespace(vdd=VDD), STEP_FIT, loop.run_gains())


def test_chain_starts_the_restart_fit_after_the_dco_fit():
    cpu = {"fit_bands": 100, "fit_fine0": 150, "fit_tdc": 400, "fit_release": 50,
           "fit_restart": 300, "transistor": 1600, "behavioural_restart": 1,
           "behavioural_step": 2, "fit_model": 200, "settle": 1400}
    # the restart fit follows the DCO fit (250 s), so the transistor run starts at 550 s
    assert loop.chain_cpu(cpu) == 250 + 300 + 1600
    # a restart fit shorter than the other fits waits for them
    assert loop.chain_cpu(cpu | {"fit_restart": 100}) == 400 + 1600
    # the settling branch, with a second run, when it is the longer
    assert loop.chain_cpu(cpu | {"settle_long": 1000}) == 400 + 200 + 1400 + 1000
    with pytest.raises(snipe_bench.SimulationError):
        loop.chain_cpu({key: value for key, value in cpu.items() if key != "transistor"})


# the judged agreement: loop gain fitted from each run's own state (DR44)

def read_fits():
    """t_fine and t_tdc of the tt, ss and ff fits (s)."""
    fits = {}
    for line in (CASES / "fits.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        corner, t_fine, t_tdc = line.split()
        fits[corner] = (float(t_fine) * 1e-15, float(t_tdc) * 1e-12)
    assert sorted(fits) == ["ff", "ss", "tt"]
    return fits


FITS = read_fits()
PAIR = loop_model.LOCK_GAIN_RESET


def model_run(t_fine, t_tdc, gains=PAIR, start=-0.4e-12, slope=0.1e-12):
    """A run of the reference-cycle model: held cycles on a straight line, then its step
    response from the state of the last one; the errors and the (taps, sign) readings."""
    held = start + slope * np.arange(loop.HELD_CYCLES)
    first = 1 if held[-1] > 0 else -1
    step = loop_model.step_from_state(t_fine, t_tdc, loop.N, gains, loop.STEP_CYCLES, loop.STEP,
                                      held[-1], slope / (loop.N * t_fine), first)
    errors = np.concatenate([held, step])
    readings = [(min(int(abs(error) // t_tdc), 16), int(error > 0)) for error in errors]
    return errors, readings


def behavioural_model(corner, kp=1.0, fine=1.0):
    """The model with its Kp or its fine step scaled, from another held state."""
    t_fine, t_tdc = FITS[corner]
    return model_run(t_fine * fine, t_tdc, dict(PAIR, kp_m=PAIR["kp_m"] * kp), -1.5e-12,
                     -0.05e-12)


def test_fit_cases_are_the_printed_fits():
    assert FITS["tt"] == pytest.approx((TT_FINE, TT_TDC))
    assert FITS["ss"] == pytest.approx((406.4e-15, 7.78e-12))


def test_gain_agreement_known_answer():
    t_fine, t_tdc = FITS["tt"]
    gap = loop.gain_agreement(model_run(t_fine, t_tdc), behavioural_model("tt", kp=1.5), t_fine,
                              t_tdc, PAIR)
    assert gap["scales"] == pytest.approx([1.0, 1.5], abs=1e-6)
    assert gap["pct"] == pytest.approx(50.0, abs=1e-3)
    assert max(gap["residuals"]) < 1e-15


def test_gain_agreement_change_known_answer():
    # behavioural_step: 4.0 ps early throughout, 1.0 ps more at cycle 15; by cycle 20 each run
    # less its line has moved 40 - (22.067554 - 4.35) ps
    measured, model = read_pair("behavioural_step")
    result, _ = read_case("step_one_run")
    gap = loop.gain_agreement((measured, result["readings"]), (model, result["readings"]),
                              TT_FINE, TT_TDC, LOCKGAIN_B719)
    assert gap["changes"] == pytest.approx([22.282446e-12] * 2, abs=1e-18)
    assert gap["gap"] == pytest.approx(1.0e-12, abs=1e-18) and gap["gap_cycle"] == 15
    assert gap["change_pct"] == pytest.approx(100 / 22.282446, abs=1e-4)
    # the transistor series is the model's from its state
    assert gap["scales"][0] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("scaled", [{"kp": 0.8}, {"fine": 0.8}, {"fine": 1.2}, {"kp": 1.21},
                                    {"kp": 0.5}])
def test_gain_agreement_fails_a_gain_error(corner, scaled):
    t_fine, t_tdc = FITS[corner]
    measured, model = model_run(t_fine, t_tdc), behavioural_model(corner, **scaled)
    # the old figure, a share of the step, passes every error of a fifth
    if scaled != {"kp": 0.5}:
        assert loop.agreement(measured[0], model[0])["line_pct"] < 15
    for first, second in ((measured, model), (model, measured)):
        assert loop.gain_agreement(first, second, t_fine, t_tdc, PAIR)["pct"] > 20.5


# listed miss: DR44 asks that Kp 1.2 times too high fail the 20% row, but the fitted scale reads
# the gain error itself, 20.0%, which the row's inclusive limit passes (failure note on the loop
# agreement figure)
@pytest.mark.xfail(strict=True, reason="Kp a fifth high reads 20.0%, on the inclusive limit")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gain_agreement_fails_kp_a_fifth_high(corner):
    t_fine, t_tdc = FITS[corner]
    gap = loop.gain_agreement(model_run(t_fine, t_tdc), behavioural_model(corner, kp=1.2),
                              t_fine, t_tdc, PAIR)
    assert gap["pct"] == pytest.approx(20.0, abs=1e-3)
    assert gap["pct"] > 20.5


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gain_agreement_unscaled_model_from_another_state(corner):
    t_fine, t_tdc = FITS[corner]
    measured, model = model_run(t_fine, t_tdc), behavioural_model(corner)
    for first, second in ((measured, model), (model, measured)):
        gap = loop.gain_agreement(first, second, t_fine, t_tdc, PAIR)
        assert gap["pct"] < 0.1
    # each less its held line, the two states alone read 8 to 14% of what the step changes
    assert 5 < gap["change_pct"] < 15


def test_gain_agreement_is_the_same_in_either_order():
    t_fine, t_tdc = FITS["ss"]
    measured, model = model_run(t_fine, t_tdc), behavioural_model("ss", kp=0.7)
    forward = loop.gain_agreement(measured, model, t_fine, t_tdc, PAIR)
    backward = loop.gain_agreement(model, measured, t_fine, t_tdc, PAIR)
    assert forward["pct"] == pytest.approx(backward["pct"], abs=1e-9)
    assert forward["scales"] == backward["scales"][::-1]
    assert forward["pct"] == pytest.approx((1 / 0.7 - 1) * 100, abs=1e-3)


def test_gain_agreement_missing_or_short_run_fails():
    t_fine, t_tdc = FITS["tt"]
    errors, readings = model_run(t_fine, t_tdc)
    good = (errors, readings)
    missing = errors.copy()
    missing[loop.STEP_CYCLE + 2] = np.nan
    garbled = list(readings)
    garbled[loop.HELD_CYCLES - 1] = (0, 2)
    bad = [(errors[:-1], readings[:-1]), (errors[:loop.HELD_CYCLES], readings[:loop.HELD_CYCLES]),
           (errors, readings[:-1]), (missing, readings), (errors, garbled),
           (np.array([]), []), (errors.reshape(2, -1), readings)]
    for series in bad:
        with pytest.raises(ValueError):
            loop.gain_agreement(good, series, t_fine, t_tdc, PAIR)
        with pytest.raises(ValueError):
            loop.gain_agreement(series, good, t_fine, t_tdc, PAIR)
    with pytest.raises((ValueError, TypeError)):
        loop.gain_agreement(good, None, t_fine, t_tdc, PAIR)


def test_gain_agreement_a_run_that_does_not_follow_fails():
    t_fine, t_tdc = FITS["tt"]
    errors, readings = model_run(t_fine, t_tdc)
    still = errors.copy()
    still[loop.HELD_CYCLES:] = errors[loop.HELD_CYCLES - 1] + loop.STEP
    with pytest.raises(ValueError):
        loop.gain_agreement((errors, readings), (still, readings), t_fine, t_tdc, PAIR)


# DJ beside the model's settled limit cycle (DR45)

def test_dj_settled_takes_the_fraction_of_the_run_word():
    t_fine, t_tdc = FITS["tt"]
    figures = loop.dj_settled(t_fine, t_tdc, PAIR, 62.244)
    assert figures["fraction"] == pytest.approx(0.244, abs=1e-12)
    pp, share = loop.limit_cycle.settled(t_fine, t_tdc, loop.N, PAIR, 0.244,
                                         loop.HELD_CYCLES - 1)
    assert figures["pp"] == pp and figures["share"] == share
    assert figures["pp"] <= figures["worst"] and 0 < figures["least"] < 1
    assert 0 < figures["share"] < 1 and not figures["fault"]


def test_dj_settled_flags_a_limit_cycle_over_five_ps():
    # the ss limit cycle with a fine step three times as large
    figures = loop.dj_settled(3 * 406.4e-15, 7.78e-12, PAIR, 106.72)
    assert figures["worst"] > loop.DJ_SETTLED_FAULT and figures["fault"]


@pytest.mark.parametrize("word", [float("nan"), -0.5, 128.0, None])
def test_dj_settled_refuses_a_garbled_word(word):
    t_fine, t_tdc = FITS["tt"]
    with pytest.raises(ValueError):
        loop.dj_settled(t_fine, t_tdc, PAIR, word)


def test_transistor_run_keeps_ten_held_and_ten_step_cycles():
    # DR44 and DR45: neither figure is read from a shorter window
    assert loop.HELD_CYCLES >= 10 and loop.STEP_CYCLES >= 10
    assert loop.TRANSISTOR_CYCLES == loop.HELD_CYCLES + loop.STEP_CYCLES
