"""Figures of the cosim known-answer deck: the harness against its own register settings."""

import os
import sys
from pathlib import Path

import numpy as np

import snipe_bench
import snipe_cosim as cosim

# settings that make rtl builds the known-answer harness with
N = 13
BAND = 37
FINE = 64.25
# the register's pair, Kp 1/2^3 and Ki 1/2^7, times snipe_ctrl's 10/N scale at N = 13 (12/16)
SCALE = 12 / 16
KP = 1 / 8 * SCALE
KI = 1 / 128 * SCALE
D = 7
START_EDGE = 8
# TRACK from START_EDGE + 4; the update of that edge is held, as after every restart
FIRST_UPDATE_EDGE = START_EDGE + 5
TOLERANCE_LSB = 0.03

BAND_PINS = [f"band{i}" for i in range(6, -1, -1)]
FINE_PINS = [f"fine{i}" for i in range(6, -1, -1)]
N_PINS = [f"n{i}" for i in range(3, -1, -1)]
COLUMNS = ["ref", "rst_n"] + cosim.OUTPUTS


def load(path):
    """Time and node voltages from an ngspice wrdata file of the COLUMNS."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        raise ValueError(f"{path}: {data.shape} is not a wrdata table of {len(COLUMNS)} nodes")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def crossings(time, volts, threshold, rising):
    """Times where volts crosses threshold upward (rising) or downward, interpolated."""
    above = volts > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, volts, when, vdd):
    return int(np.interp(when, time, volts) > vdd / 2)


def expected_code(updates):
    """Fine code after a number of PI updates with d fixed at D."""
    integ = max(FINE - updates * KI * D, 0.0)
    return min(max(integ - KP * D, 0.0), 127.0)


def check(time, nodes, vdd, period_sd):
    """Failed checks (a list of messages) and the fine-mean error in LSB."""
    failures = []
    rst = crossings(time, nodes["rst_n"], vdd / 2, True)
    if len(rst) != 1:
        raise ValueError("rst_n does not rise once")
    rises = crossings(time, nodes["ref"], vdd / 2, True)
    falls = crossings(time, nodes["ref"], vdd / 2, False)
    rises = np.concatenate([[rst[0]], rises[rises > rst[0]]])
    falls = falls[falls > rises[1]]
    if len(rises) < 60 or len(falls) < 59:
        raise ValueError("run too short")

    # samples[i] is taken at the falling edge after rising edge r_i
    samples = []
    for edge in range(1, len(rises)):
        later = falls[falls > rises[edge]]
        if not len(later):
            break
        when = later[0]
        samples.append({pin: level_at(time, nodes[pin], when, vdd) for pin in cosim.OUTPUTS})
    samples.insert(0, None)

    def expect(what, got, want, edge):
        if got != want:
            failures.append(f"{what} after r{edge}: {got}, expected {want}")

    for edge in range(1, len(samples)):
        sample = samples[edge]
        expect("n", cosim.word_of(sample, N_PINS), 10 if edge < 4 else N, edge)
        expect("band", cosim.word_of(sample, BAND_PINS), 64 if edge < START_EDGE else BAND, edge)
        expect("arm", sample["arm"], int(edge == START_EDGE), edge)
        expect("enable", sample["enable"], int(edge >= START_EDGE + 3), edge)
        expect("locked", sample["locked"], 0, edge)
        expect("mode", sample["mode"], 0, edge)

    frames = cosim.decode_frames(samples[1:])
    running = [frame for frame in frames if frame["state"] == 5]
    if len(running) < 5:
        failures.append(f"only {len(running)} frames with the loop running")
    for frame in running:
        edge = frame["cycle"] + 1
        updates = edge - FIRST_UPDATE_EDGE
        want = cosim.fine_word(FINE) - updates * round(KI * D * (1 << cosim.FRAC))
        expect("integrator word", frame["integ_word"], want, edge)
        expect("d", frame["d"], D, edge)

    # time average of the dithered fine code against the PI output, delayed by the crossing
    fine = sum(nodes[pin] / vdd * (1 << (6 - i)) for i, pin in enumerate(FINE_PINS))
    start, stop = rises[30], rises[60]
    inside = (time >= start) & (time <= stop)
    measured = np.trapezoid(fine[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    latency = 2.5 * period_sd
    grid = np.linspace(start, stop, 20001)
    update_times = np.array([falls[falls > rises[edge]][0]
                             for edge in range(FIRST_UPDATE_EDGE, 61)])
    count = np.searchsorted(update_times + latency, grid, side="right")
    wanted = np.mean([expected_code(updates) for updates in count])
    error = measured - wanted
    if abs(error) > TOLERANCE_LSB:
        failures.append(f"fine mean {measured:.4f}, expected {wanted:.4f}")
    return failures, error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 0.7
    time, nodes = load(folder / "known_answer.txt")
    failures, error = check(time, nodes, vdd, period_sd=0.9846e-9)
    for failure in failures:
        print("failed:", failure, file=sys.stderr)
    print(f"fine mean error {error:+.4f} LSB", file=sys.stderr)
    print(f"errors = {len(failures)}")
    cpu = snipe_bench.post_cpu_s(folder)
    snipe_bench.print_cpu(cpu, cpu)


if __name__ == "__main__":
    main()
