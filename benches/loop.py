#!/usr/bin/env python3
"""SNIPE closed-loop bench: fit at the corner, settling run on the behavioural oscillator and
divider, then the whole transistor deck in lock, held and then stepped 40 ps, in one run."""

import argparse
import concurrent.futures
import math
import resource
import sys
import threading

import numpy as np

import limit_cycle
import lock_time
import loop_model
import snipe_bench as measure
import snipe_cosim as cosim
from block_fits import (N, PARK_PERIOD, PREAMBLE_EDGES, PREAMBLE_PERIOD, PREAMBLE_START,
                        RETIME_PHASE, T_REF, clock_points, fit_dco, fit_release, fit_tdc,
                        restart_fit, restart_offset)
from snipe_bench import (BUFFER, EDGE, PRIORITY_HIGH, Corner, Runner, SimulationError, block_text,
                         control_section, device_count, driver, join_continuations, top_level)

STEP = 40e-12
LOCK_WINDOW = 10e-12
# the transistor run: held cycles, then the 40 ps reference step from the next one on
HELD_CYCLES = 10
STEP_CYCLES = 10
TRANSISTOR_CYCLES = HELD_CYCLES + STEP_CYCLES
STEP_CYCLE = HELD_CYCLES + 1
# 80 steps a DCO period; the restart fit takes the same, so the word and offset match the runs
TRANSISTOR_TMAX = 4e-12
SETTLE_TMAX = 4e-12
# At trtol 1 the end of the TDC line and the divider's count edge pass in one step at ff, and
# Newton then fails at every smaller one. The ring's period is not converged at any trtol tried
# (0.05 ps a halving below 0.2), so the restart fit and the transistor run share this one
# setting. 0.5 ran at every corner on the deck with kit buffers on every pin, but not yet on this
# one (failure note on the ff restart fit at trtol 1).
TRTOL = 0.2
# the settling decks, whose model phases switch beside the taps, stopped at ff at 0.3
SETTLE_TRTOL = 0.2
# the sparse solver's figures in about 15% less CPU
KLU = True
# start errors the settling start covers about the 40 ps: the model follows the settling runs
# within 4.1 ps, and the PFD's decision point lies within 1.5 ps of zero
START_SPREAD = 5e-12
# settled window's start past the switch to LOCKGAIN beyond the code's latency, one debug
# frame: the ff run's lock came a cycle after the model's nominal one (clean-clone run of 8a4eb11)
SETTLE_MARGIN = 4
RESET_RISE = 0.3e-9
RELEASE_EDGE = 11

BLOCKS_SETTLE = ["pfd_tdc", "retime", "freqdet"]
BLOCKS_CORE = ["dco", "phbuf", "divider", "retime", "pfd_tdc", "freqdet", "pll_core"]
CONTROL_PINS = ([f"band{i}" for i in range(7)] + [f"fine{i}" for i in range(7)]
                + [f"n{i}" for i in range(4)] + ["arm", "mode", "enable"])
# band and ratio hold their register values from the writes on, so a resistor from the bridge
# drives them in place of a kit buffer
STATIC_PINS = [f"band{i}" for i in range(7)] + [f"n{i}" for i in range(4)]
# so do the toggling pins on the transistor decks, since no bench judges their edges: the fine
# code's steps reach the ring at any phase of it through the sigma-delta, and arm, mode and
# enable change once a restart, before the compared cycles
TOGGLING_PINS = [f"fine{i}" for i in range(7)] + ["arm", "mode", "enable"]
# into band6's 30 fF of switch gates and wires: 34 ps rise and 21 ps fall at tt (kit buffer 66
# and 40 ps), n0 10 ps; into fine6's 32 fins and wires, about 5 fF, the bridge's own 12 ps edge
STATIC_R = 500
LOGIC_INPUTS = [f"tdc{i}" for i in range(16)] + ["sign", "fast", "in_window", "valid", "clk_sd"]


# reference

def ref_edges(cycles, step_cycle=None, start=0.0):
    """Rising ref edges: a fast preamble, then T_REF; cycle c = 1 is the first compared edge.

    start delays every compared edge, so that the loop can start at the restart's own offset.
    """
    edges = [PREAMBLE_START + k * PREAMBLE_PERIOD for k in range(PREAMBLE_EDGES)]
    while len(edges) < RELEASE_EDGE:
        edges.append(edges[-1] + PARK_PERIOD)
    while len(edges) < RELEASE_EDGE + cycles:
        edges.append(edges[-1] + T_REF)
    edges = np.array(edges)
    edges[RELEASE_EDGE:] += start
    # the reference phase steps forward: its edges come STEP earlier from step_cycle on
    if step_cycle is not None:
        edges[RELEASE_EDGE + step_cycle - 1:] -= STEP
    return edges


# Both gain words zero hold the fine code, a register write a user can make.
ZERO_GAINS = {"kp_m": 0, "kp_s": 0, "ki_m": 0, "ki_s": 0}


def run_gains():
    """The pair of the transistor run, which starts in lock: LOCKGAIN at reset, which the
    harness writes into GAIN too, so the pair does not change at the lock."""
    return dict(loop_model.LOCK_GAIN_RESET)


def word_text(gains):
    """A gain word in hex and as Kp and Ki."""
    return (f"0x{loop_model.register_word(gains):04X} (Kp {gains['kp_m']}/2^{gains['kp_s']},"
            f" Ki {gains['ki_m']}/2^{gains['ki_s']})")


def fit_restart(runner, corner, fit):
    """The whole transistor deck restarted at the fine code nearest the fitted one.

    With both gains zero the logic holds the code, so the fb edges after the release give the
    transistor DCO's period at that code and the restart's own offset at the PFD pins. The
    period comes from the second fb interval, as in the model restart fit: at ss the ring's
    period at the code still rises by about 0.04 ps over the first one.
    """
    code = min(max(int(round(fit["code"])), 0), 127)
    result, _ = loop_run(runner, corner, "fit_restart", fit, ZERO_GAINS, cosim.fine_word(code),
                         3, False, tmax=TRANSISTOR_TMAX, reads="fb")
    if result["counts"] != [1, 1, 1] or not np.all(np.isfinite(result["errors"])):
        raise SimulationError(f"fit_restart: fb edges {result['counts']} near the compared"
                              " reference edges")
    period = float((result["fb"][2] - result["fb"][1]) / N)
    restart = restart_fit(code, period, float(result["errors"][0]), fit["t_fine"])
    if abs(restart["word"] - fit["code"]) > 3:
        raise SimulationError(f"transistor fine word {restart['word']:.2f} is far from the"
                              f" fitted code {fit['code']:.2f}")
    return {"word": restart["word"], "offset": restart["offset"], "restart_code": code,
            "restart_period": period}


# The sigma-delta takes the top five fraction bits of the code, so the DCO's mean code is half
# of its LSB below the word.
SD_HALF = 1 / 64


def reading(taps, sign):
    """The logic's reading d in half-steps from the TDC's taps and sign bit (1 is fb late)."""
    if sign not in (0, 1) or not 0 <= taps <= loop_model.TAPS:
        raise ValueError(f"TDC reading taps {taps!r}, sign {sign!r}")
    return (2 * taps + 1) if sign else -(2 * taps + 1)


def fit_model_restart(runner, corner, fit):
    """The settling deck restarted at the fine code nearest the fitted one, both gains zero,
    with the settling run's 40 ps skew.

    It gives the model oscillator's period at that code, from the second fb interval, the
    deck's first compared error with the skew at the PFD pins, with the preset arriving late as
    in the transistor deck, and the first reading, which the logic does not take (its first
    update after a restart is held). The settling run moves its reference by that
    error less the skew, so that it starts at the skew and from its settled word.
    """
    code = min(max(int(round(fit["code"])), 0), 127)
    result, _ = loop_run(runner, corner, "fit_model", fit, ZERO_GAINS, cosim.fine_word(code),
                         3, True, skew=STEP, tmax=SETTLE_TMAX, reads="fb")
    if result["counts"] != [1, 1, 1] or not np.all(np.isfinite(result["errors"])):
        raise SimulationError(f"fit_model: fb edges {result['counts']} near the compared"
                              " reference edges")
    # The first fb interval still holds a period or two at the code from before the start.
    period = float((result["fb"][2] - result["fb"][1]) / N)
    restart = restart_fit(code, period, float(result["errors"][0]), fit["t_fine"])
    return {"model_word": restart["word"], "model_offset": restart["offset"] - STEP,
            "model_period": period, "model_first": reading(*result["readings"][0])}


def settle_job_run(runner, corner, fit):
    """Model restart fit, the settling start from the loop model, then the settling run from
    its word and offset, for as long as puts its settled window after the switch to LOCKGAIN;
    once more, longer by what it lacks, when it has not settled. The settling run writes no
    gain: the logic runs GAIN from the 40 ps start and LOCKGAIN from its lock, and the loop
    model switches as it does."""
    fit = fit | fit_model_restart(runner, corner, fit)
    start = settling_plan(fit["t_fine"], fit["t_tdc"], fit["model_first"])
    excess, after = start["excess"], start["model_after"]
    word = cosim.fine_word(fit["model_word"] + SD_HALF + excess)
    runs = []
    cycles = start["cycles"]
    for label in ("settle", "settle_long"):
        result, _ = loop_run(runner, corner, label, fit, None, word, cycles, True, skew=STEP,
                             tmax=SETTLE_TMAX, start=fit["model_offset"])
        try:
            verdict = settle_test(result, cycles)
        except (SimulationError, ValueError) as error:
            verdict = (False, {"error": str(error)})
        run = {"label": label, "cycles": cycles, "result": result, "settled": verdict[0],
               "figures": verdict[1], "lock": run_lock(result)}
        runs.append(run)
        if verdict[0] or label == "settle_long":
            break
        cycles = continued_length(run, after)
        if cycles is None:
            break
    return fit, start, runs


def settling_plan(t_fine, t_tdc, first, gains=None, lock_count=None):
    """The settling run's start and first length from the loop model at N: the preset excess
    that settles the 40 ps start within its spread soonest, the model's count to settled, its
    latest lock cycle and settled count after the switch, and the run's compared cycles. GAIN
    and the lock count are the logic's reset values unless given; LOCKGAIN is always its reset
    value. The loop model raises ValueError for a start that does not lock or settle."""
    gains = loop_model.GAIN_RESET if gains is None else gains
    lock_gains = loop_model.LOCK_GAIN_RESET
    excess, model_cycles = loop_model.settling_start(t_fine, t_tdc, N, gains, STEP,
                                                   error_spread=START_SPREAD, first=first,
                                                   lock_gains=lock_gains, lock_count=lock_count)
    lock, after = loop_model.lock_settling(t_fine, t_tdc, N, gains, lock_gains, STEP, excess,
                                           switch_delay(), error_spread=START_SPREAD,
                                           first=first, lock_count=lock_count)
    return {"excess": excess, "model_cycles": model_cycles, "model_lock": lock,
            "model_after": after, "cycles": first_length(lock, after)}


def switch_delay(n=N):
    """Updates from the switch to LOCKGAIN to the settled window's first: the code's latency to
    the DCO in whole cycles, and the margin."""
    return math.ceil(loop_model.latency(n) / T_REF) + SETTLE_MARGIN


def first_length(lock_cycle, after=0, n=N):
    """Compared cycles of a settling run whose lock rule holds at lock_cycle (1 = first compared
    cycle), so that LOCKGAIN runs from the next update and the settled window, the run's last 16
    updates, starts switch_delay() updates after the switch or later and ends at least `after`
    cycles past it (the model's settled count). The run ends at the window's last update."""
    for name, value in (("lock cycle", lock_cycle), ("count after the lock", after)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{name} must be a whole number of cycles, got {value!r}")
    if lock_cycle < 1:
        raise ValueError(f"lock cycle must be 1 or later, got {lock_cycle!r}")
    switch = int(lock_cycle) + 1
    return switch + max(int(after), switch_delay(n) + loop_model.SETTLE_WINDOW - 1)


def run_lock(result):
    """The cycle at which the logic's lock rule held in a settling run (1 = first compared
    cycle): the one before `locked` first reads high, since LOCKGAIN runs from the update of
    that cycle; None when it never does."""
    locked = list(result.get("locked", []))
    return locked.index(1) if 1 in locked else None


def earliest_lock(readings):
    """The earliest cycle (1 = first compared) at which the lock rule can hold, from the TDC's
    readings: the reset count of updates after the last one of more than two taps. The first
    compared cycle after the restart takes no update, so the count starts after it."""
    bad = [1] + [k + 1 for k, (taps, _) in enumerate(readings) if taps > loop_model.LOCK_TAPS]
    return bad[-1] + loop_model.LOCK_COUNT_RESET


def continued_length(run, after, n=N):
    """Length of the second settling run after one that has not settled, from what the first
    one lacks: a window that held the switch moves past the switch the run showed, and a run
    that never locked takes the lock at the earliest the rule allows after its last reading of
    more than two taps, both with the model's count after the switch. None when the run shows
    nothing missing that more cycles give (its window lay after the switch, or no window)."""
    figures = run["figures"]
    if "error" in figures:
        return None
    lock = run["lock"]
    if lock is None:
        lock = earliest_lock(run["result"]["readings"])
    elif figures["first"] + 1 >= lock + 1 + switch_delay(n):
        return None
    cycles = first_length(lock, after, n)
    return cycles if cycles > run["cycles"] else None


# closed-loop decks

def loop_deck(corner, library, edges, tstop, behavioural, fit, skew=0.0):
    vdd = corner.vdd
    lines = [f"* SNIPE loop {'settling' if behavioural else 'transistor'} run",
             f".include {corner.header}", f".include {corner.netlist}"]
    blocks = BLOCKS_SETTLE if behavioural else BLOCKS_CORE
    lines += block_text(blocks)
    lines += ["vsup vdd 0 {vdd}", "vgnd vss 0 0"]
    lines += driver("b_ref", "ref", clock_points(edges, vdd))
    lines += driver("b_rst", "rst_n", [(0, 0), (RESET_RISE, 0), (RESET_RISE + EDGE, vdd)])
    lines += ["Cw_rst rst_n vss {1f*cscale*wscale}"]

    # The behavioural oscillator reads its codes from the bridges, and its transistor freqdet
    # and pfd_tdc take arm, mode and enable through kit buffers; the transistor decks take every
    # control pin from the bridge through a resistor.
    static = [] if behavioural else TOGGLING_PINS + STATIC_PINS
    buffered = ["arm", "mode", "enable"] if behavioural else []
    nodes = {pin: f"ctl_{pin}" for pin in buffered + static}
    nodes["clk"] = "ref"
    lines += cosim.instance_lines(library, nodes=nodes).splitlines()
    for pin in buffered:
        lines += [f"x{pin}_buf vss vdd ctl_{pin} {pin} {BUFFER}",
                  f"Cw_ctl_{pin} ctl_{pin} vss {{1f*cscale*wscale}}"]
    for pin in static:
        lines += [f"R{pin}_drv ctl_{pin} {pin} {{{STATIC_R}*rscale}}",
                  f"Cw_ctl_{pin} {pin} vss {{1f*cscale*wscale}}"]
    # the logic's input pins
    lines += [f"Cg_{pin} {pin} vss {{0.6f*cscale}}" for pin in LOGIC_INPUTS]
    lines += ["Cg_ref ref vss {0.6f*cscale}", "Cg_rst rst_n vss {0.6f*cscale}"]
    for pin in ["locked", "slot1", "slot0"] + [f"dbg{i}" for i in range(8)]:
        lines.append(f"Cw_{pin} {pin} vss {{1f*cscale*wscale}}")

    taps = " ".join(f"tdc{i}" for i in range(16))
    if behavioural:
        lines += [".model oscdiv snipe_osc_div",
                  "Nosc band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
                  "+ hold n0 n1 n2 n3 restart ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_div clk_sd vdd vss oscdiv",
                  f"+ t0={fit['t_fine0'] - fit['band'] * fit['t_band']:.6e} tband={fit['t_band']:.6e}"
                  f" tfine={fit['t_fine']:.6e} tdiv={fit['t_div']:.6e} skew={skew:.6e}"
                  f" park={1 - fit.get('start_share', 0.125):.4f}",
                  f"xrt fb_div ph{RETIME_PHASE} fb vdd vss retime",
                  f"xpfd ref fb enable {taps} sign vdd vss pfd_tdc",
                  "xfd ref fb_div fb arm mode restart hold fast in_window valid vdd vss freqdet"]
        nets = (["ref", "fb_div", "fb", "hold", "restart", "clk_sd", "enable", "arm", "mode"]
                + [f"ph{k}" for k in range(8)] + [f"tdc{i}" for i in range(16)]
                + ["sign", "fast", "in_window", "valid"] + CONTROL_PINS[:18])
        lines += [f"Cw_{net} {net} vss {{1f*cscale*wscale}}" for net in dict.fromkeys(nets)]
        probe = "ph0"
    else:
        phases = " ".join(f"phase{k}" for k in range(8))
        lines += ["xcore ref band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4",
                  f"+ fine5 fine6 n0 n1 n2 n3 arm mode enable {phases} fb fb_div {taps}",
                  "+ sign fast in_window valid clk_sd vdd vss pll_core"]
        probe = "xcore.ph0"

    saves = ["v(ref)", "v(fb)", f"v({probe})", "v(enable)", "v(locked)", "v(slot1)", "v(slot0)"]
    saves += [f"v(dbg{i})" for i in range(7, -1, -1)] + ["v(sign)"]
    saves += [f"v(tdc{i})" for i in range(16)]
    names = ["ref", "fb", "ph0", "enable", "locked", "slot1", "slot0"]
    names += [f"dbg{i}" for i in range(7, -1, -1)] + ["sign"] + [f"tdc{i}" for i in range(16)]
    return lines, saves, names


class Harnesses:
    """snipe_ctrl harnesses, one build for each set of register values, shared by the runs that
    write the same ones (the two restart fits, the two transistor runs)."""

    def __init__(self, folder):
        self.folder = folder
        self.builds = {}
        self.lock = threading.Lock()

    def get(self, **registers):
        key = tuple(sorted(registers.items()))
        with self.lock:
            first = key not in self.builds
            if first:
                self.builds[key] = concurrent.futures.Future()
                out = self.folder / f"cosim_{len(self.builds)}"
            build = self.builds[key]
        if first:
            try:
                build.set_result(cosim.build_cosim(out, **registers, start=True))
            except Exception as error:
                build.set_exception(error)
        return build.result()


HARNESSES = {}


def harness(corner, **registers):
    return HARNESSES.setdefault(corner.dir, Harnesses(corner.dir)).get(**registers)


# How long a run goes on after its last compared reference edge: to that edge's fb edge, to its
# TDC reading at the falling edge, or to the last debug byte, 0.1 ns after the falling edge.
RUN_TAIL = {"fb": T_REF / 4, "tdc": T_REF / 2 + 0.1e-9, "frames": T_REF / 2 + 0.3e-9}


def run_stop(edges, cycles, reads):
    """End of a run whose figures need what `reads` names, after its last compared edge."""
    if reads not in RUN_TAIL:
        raise ValueError(f"a run reads fb, tdc or frames, not {reads!r}")
    return edges[RELEASE_EDGE + cycles - 1] + RUN_TAIL[reads]


def loop_run(runner, corner, label, fit, gains, fine_word, cycles, behavioural,
             step_cycle=None, skew=0.0, tmax=5e-12, start=0.0, reads="frames"):
    """One closed-loop run; gains None writes no gain, so the logic runs its reset words."""
    library = harness(corner, n=N, band=fit["band"], fine_word=fine_word, **(gains or {}))
    edges = ref_edges(cycles, step_cycle, start)
    tstop = run_stop(edges, cycles, reads)
    lines, saves, names = loop_deck(corner, library, edges, tstop, behavioural, fit, skew)
    lines = control_section(lines, corner, tstop, tmax, saves, f"{label}.txt", osdi=behavioural,
                            trtol=SETTLE_TRTOL if behavioural else TRTOL, klu=KLU)
    waves = runner.run(label, lines, names, f"{label}.txt")
    if waves["time"][-1] < tstop * 0.999:
        raise SimulationError(f"{label}: stopped at {waves['time'][-1]:.3e} s of {tstop:.3e} s")
    return analyse(waves, corner, edges, cycles), lines


def analyse(waves, corner, edges, cycles):
    """PFD error per compared cycle, TDC readings, debug frames, ph0 edges."""
    half = corner.vdd / 2
    time = waves["time"]
    ref = measure.crossings(time, waves["ref"], half, "rise")
    ref_fall = measure.crossings(time, waves["ref"], half, "fall")
    fb = measure.crossings(time, waves["fb"], half, "rise")
    ph0 = measure.crossings(time, waves["ph0"], half, "rise")
    if ref.size < RELEASE_EDGE + cycles:
        raise SimulationError(f"{ref.size} ref edges, expected {RELEASE_EDGE + cycles}")
    compared = ref[RELEASE_EDGE:RELEASE_EDGE + cycles]
    errors, counts, fb_used = [], [], []
    for index, edge in enumerate(compared):
        near = fb[np.abs(fb - edge) < T_REF / 2]
        counts.append(near.size)
        errors.append(near[0] - edge if near.size == 1 else np.nan)
        fb_used.append(near[0] if near.size == 1 else np.nan)
    samples, readings = [], []
    for edge in ref[2:RELEASE_EDGE + cycles]:
        later = ref_fall[ref_fall > edge]
        if not later.size:
            break
        when = later[0] + 0.1e-9
        levels = {pin: int(np.interp(when, time, waves[pin]) > half)
                  for pin in ["slot1", "slot0"] + [f"dbg{i}" for i in range(8)]}
        samples.append(levels)
    for edge in compared:
        later = ref_fall[ref_fall > edge]
        when = later[0] if later.size else edge + T_REF / 2
        taps = sum(int(np.interp(when, time, waves[f"tdc{i}"]) > half) for i in range(16))
        sign = int(np.interp(when, time, waves["sign"]) > half)
        readings.append((taps, sign))
    locked = [int(np.interp(edge + T_REF / 2, time, waves["locked"]) > half) for edge in compared]
    return {"errors": np.array(errors), "counts": counts, "fb": np.array(fb_used),
            "compared": compared, "ph0": ph0, "samples": samples, "readings": readings,
            "locked": locked, "time": time}


# behavioural step

def behavioural_deck(runner, corner, fit, gains, fine_word, cycles, start, label, step_cycle=None):
    """A run of the lock-time models (lock_osc, lock_pfd_tdc) with the loop bench's harness
    build, the bench's fit and reference edges moved by start: errors of the compared cycles
    and the model PFD's readings."""
    library = harness(corner, n=N, band=fit["band"], fine_word=fine_word, **gains)
    edges = ref_edges(cycles, step_cycle, start)
    compared = edges[RELEASE_EDGE:RELEASE_EDGE + cycles]
    # the PFD's reference runs from the first compared edge; a step falls in the high phase
    # of the last held cycle, after its error is held
    rstep, tstep = (STEP, compared[step_cycle - 2] + T_REF / 3) if step_cycle else (0.0, 0.0)
    tstop = compared[-1] + T_REF / 2
    lines, names = lock_time.step_deck(corner, library, fit, clock_points(edges, corner.vdd),
                                       compared[0], tstop, rstep, tstep, label)
    waves = runner.run(label, lines, names, f"{label}.txt")
    return lock_time.step_errors(waves, compared, corner.vdd)


def behavioural_restart(runner, corner, fit):
    """The lock-time models restarted at the fine code nearest the fitted one, both gains zero,
    as in the transistor restart fit: their own word and restart offset.

    The model's first-edge and preset timing differ from the whole transistor deck's, so the
    step run starts from its own offset, not the transistor run's.
    """
    code = min(max(int(round(fit["code"])), 0), 127)
    result = behavioural_deck(runner, corner, fit, ZERO_GAINS, cosim.fine_word(code), 3, 0.0,
                              "behavioural_restart")
    errors = np.asarray(result["errors"], dtype=float)
    # fb later each cycle by N periods less T_REF; the second interval, as in the restart fit
    period = float((T_REF + errors[2] - errors[1]) / N)
    restart = restart_fit(code, period, float(errors[0]), fit["t_fine"])
    return {"behavioural_word": restart["word"], "behavioural_offset": restart["offset"]}


def behavioural_run(runner, corner, fit, gains):
    """The transistor run's 40 ps step on the lock-time models with the same gains, each model
    started in lock from its own restart fit, as the transistor run is from its own."""
    fit = fit | behavioural_restart(runner, corner, fit)
    result = behavioural_deck(runner, corner, fit, gains,
                              cosim.fine_word(fit["behavioural_word"]), TRANSISTOR_CYCLES,
                              fit["behavioural_offset"], "behavioural_step", STEP_CYCLE)
    return result | {"word": fit["behavioural_word"], "offset": fit["behavioural_offset"]}


def held_line(errors, held_cycles=HELD_CYCLES):
    """The held cycles' straight line, over every cycle of the run."""
    return np.polyval(np.polyfit(np.arange(held_cycles), errors[:held_cycles], 1),
                      np.arange(errors.size))


def step_errors(name, errors, held_cycles=HELD_CYCLES):
    """A run's compared errors, checked: every cycle of the held and step cycles, each with an
    error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size != held_cycles + STEP_CYCLES:
        raise ValueError(f"{name} run: {errors.size} compared cycles, expected"
                         f" {held_cycles + STEP_CYCLES}")
    if not np.all(np.isfinite(errors)):
        raise ValueError(f"{name} run: a compared cycle has no error")
    return errors


def agreement(measured, model, held_cycles=HELD_CYCLES, step=STEP):
    """Largest gap over the step cycles between the transistor run's errors and the behavioural
    run's, as a share of the step: raw, and with each run's held-cycle line taken off its own
    errors. Both runs must give every compared cycle."""
    measured, model = (step_errors(name, errors, held_cycles)
                       for name, errors in (("transistor", measured), ("behavioural", model)))
    raw = (measured - model)[held_cycles:]
    line = (measured - held_line(measured, held_cycles) - model
            + held_line(model, held_cycles))[held_cycles:]
    return {"raw_pct": float(np.max(np.abs(raw)) / abs(step) * 100),
            "raw_cycle": int(np.argmax(np.abs(raw))) + held_cycles + 1,
            "line_pct": float(np.max(np.abs(line)) / abs(step) * 100),
            "line_cycle": int(np.argmax(np.abs(line))) + held_cycles + 1}


def step_series(name, errors, readings, held_cycles=HELD_CYCLES):
    """A run's compared errors and the logic's readings, checked: every cycle of the held and
    step cycles, each with an error and a reading."""
    errors = step_errors(name, errors, held_cycles)
    if len(readings) != errors.size:
        raise ValueError(f"{name} run: {len(readings)} readings for {errors.size} cycles")
    return errors, list(readings)


def gain_agreement(measured, model, t_fine, t_tdc, gains, held_cycles=HELD_CYCLES, step=STEP):
    """The judged agreement of two step runs, each given as its errors and readings, so that a
    20% error in the model's loop gain shows (DR44).

    The reference-cycle model's Kp scale that fits each run's step cycles from its own held state
    (loop_model.step_gain) stands for the run's loop gain, TDC, filter and DCO together; the
    figure is the larger scale over the smaller, less one, in percent. Beside it, for reference:
    the largest gap over the step cycles between the runs, each less its own held cycles' line,
    against what the step changes in the window (the step less the last error less its line) of
    the run that changes less.
    """
    series = [step_series(name, *run, held_cycles)
              for name, run in (("transistor", measured), ("behavioural", model))]
    fits, changes = [], []
    for errors, readings in series:
        error0, excess, first = held_state(errors, readings, t_fine, held_cycles)
        fits.append(loop_model.step_gain(errors[held_cycles:], t_fine, t_tdc, N, gains, step,
                                         error0, excess, first))
        changes.append(step - (errors[-1] - held_line(errors, held_cycles)[-1]))
    (measured, _), (model, _) = series
    line = (measured - held_line(measured, held_cycles) - model
            + held_line(model, held_cycles))[held_cycles:]
    scales = [scale for scale, _ in fits]
    smaller = min(changes)
    return {"pct": (max(scales) / min(scales) - 1) * 100, "scales": scales,
            "residuals": [residual for _, residual in fits], "changes": changes,
            "gap": float(np.max(np.abs(line))),
            "gap_cycle": int(np.argmax(np.abs(line))) + held_cycles + 1,
            "change_pct": float(np.max(np.abs(line)) / smaller * 100) if smaller > 0
            else float("inf")}


# figures

def settled_word(result):
    frames = cosim.decode_frames(result["samples"])
    running = [frame for frame in frames if frame["state"] == 5]
    if not running:
        raise SimulationError("no debug frame with the loop running")
    return running[-1]


def frame_cycle(frame):
    """Compared cycle (1 = first) whose update a debug frame's integrator holds."""
    return frame["cycle"] + 2 - RELEASE_EDGE


def integ_step(gains, d, n=N):
    """The integrator's move for one update (words of FRAC fraction bits): Ki's unit,
    mantissa * scale << (FRAC - shift), times |d| over 16, cut toward zero, against the sign of
    d, as snipe_pi takes it (exact for shifts up to 11)."""
    if not isinstance(d, (int, np.integer)) or d % 2 == 0 or abs(d) > 2 * loop_model.TAPS + 1:
        raise ValueError(f"reading {d!r} is not an odd half-step count")
    unit = gains["ki_m"] * loop_model.SCALE[n] << (cosim.FRAC - gains["ki_s"])
    term = abs(int(d)) * unit >> loop_model.SCALE_BITS
    return -term if d > 0 else term


def window_move(samples, readings, lock, cycles, gains=None, lock_gains=None, n=N,
                window=loop_model.SETTLE_WINDOW):
    """Integrator move over the run's last `window` updates, in fine LSB (later less earlier),
    from the logic's readings: each update moves the word by Ki times d, on GAIN up to the lock
    cycle and on LOCKGAIN after it. The debug frames inside the window, every four cycles, are
    the check: each must be whole and running, and the word must move between them by exactly
    what the readings give, and stay off its clamps."""
    gains = loop_model.GAIN_RESET if gains is None else gains
    lock_gains = loop_model.LOCK_GAIN_RESET if lock_gains is None else lock_gains
    if len(readings) != cycles or cycles < window + 1:
        raise SimulationError(f"{len(readings)} readings in a run of {cycles} cycles")
    first = cycles - window
    steps = [integ_step(lock_gains if lock is not None and cycle > lock else gains,
                        readings[cycle - 1], n) for cycle in range(first + 1, cycles + 1)]
    frames = [frame for frame in cosim.decode_frames(samples)
              if first <= frame_cycle(frame) <= cycles]
    seen = [frame_cycle(frame) for frame in frames]
    # a window holds three or four whole frames; the next one is read after the run's end
    if len(frames) < window // 4 - 1 or seen != list(range(seen[0], seen[0] + 4 * len(seen), 4)):
        raise SimulationError(f"debug frames at cycles {seen} in the window {first + 1} to"
                              f" {cycles}: not every one is whole")
    if any(frame["state"] != 5 for frame in frames):
        raise SimulationError("debug frames in the window are not running")
    for earlier, later in zip(frames, frames[1:]):
        given = sum(steps[frame_cycle(earlier) - first:frame_cycle(later) - first])
        if later["integ_word"] - earlier["integ_word"] != given:
            raise SimulationError(f"integrator moves {later['integ_word'] - earlier['integ_word']}"
                                  f" words from cycle {frame_cycle(earlier)} to"
                                  f" {frame_cycle(later)}, the readings give {given}")
    # the word through the window from the first frame, which a clamp would stop
    word = frames[0]["integ_word"] - sum(steps[:frame_cycle(frames[0]) - first])
    path = word + np.cumsum([0] + steps)
    if path.min() < 0 or path.max() > cosim.CODE_MAX << cosim.FRAC:
        raise SimulationError("the integrator reaches its clamp in the window")
    return sum(steps) / (1 << cosim.FRAC)


def settle_test(result, cycles, gains=None, lock_gains=None):
    """The loop model's settled test on a settling run: the window is the run's last 16
    updates, with their pin errors, the transistor pfd_tdc's readings and the word's move that
    those readings give, checked against the debug frames (window_move)."""
    errors = np.asarray(result["errors"], dtype=float)
    if len(errors) != cycles or len(result["readings"]) != cycles:
        raise SimulationError(f"{len(errors)} errors and {len(result['readings'])} readings in a"
                              f" run of {cycles} cycles")
    readings = [reading(taps, sign) for taps, sign in result["readings"]]
    first, last = cycles - loop_model.SETTLE_WINDOW, cycles
    move = window_move(result["samples"], readings, run_lock(result), cycles, gains, lock_gains)
    ok, figures = loop_model.settle_window(errors[first:last], move, readings[first:last])
    figures |= {"first": first, "last": last}
    return bool(ok and held(errors[first:], len(errors) - first)), figures


def held(errors, last):
    tail = errors[-last:]
    return bool(np.all(np.isfinite(tail)) and np.all(np.abs(tail) <= LOCK_WINDOW))


def plot(path, settle, transistor, corner_name, behavioural=None, run=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    runs = ((axes[0], settle, "settling run (model oscillator)", "settling"),
            (axes[1], transistor, "transistor run" if behavioural is None
             else "transistor run and behavioural model", f"40 ps step at cycle {STEP_CYCLE}"))
    for axis, result, title, label in runs:
        cycles = np.arange(1, len(result["errors"]) + 1)
        axis.plot(cycles, result["errors"] * 1e12, ".-", label=label)
        axis.set_title(f"{title}, {corner_name}", fontsize=9)
    if behavioural is not None:
        cycles = np.arange(1, len(behavioural["errors"]) + 1)
        axes[1].plot(cycles, behavioural["errors"] * 1e12, "x--", color="0.4",
                     label="same step, behavioural model")
    for axis in axes:
        axis.axhspan(-10, 10, color="0.9")
        axis.set_xlabel("reference cycle after release")
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=8)
    axes[0].set_ylabel("PFD error fb - ref (ps)")
    if run is None:
        run = measure.run_name(corner_name, "transistors, model oscillator in the settling run")
    figure.text(0.01, 0.01, f"run: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)


def drift(errors):
    """Straight-line slope of the PFD error over the given cycles, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("drift needs two or more finite errors")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def count_right(result, cycles):
    """One fb edge per compared reference edge, and N ph0 edges in each fb interval."""
    if any(count != 1 for count in result["counts"]):
        return False
    ph0, fb = result["ph0"], result["fb"][:cycles]
    return all(((ph0 > start) & (ph0 <= stop)).sum() == N for start, stop in zip(fb[:-1], fb[1:]))


def bench_cpu():
    """CPU seconds of this process and of every child it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def report_settle(runner, fit, start, runs):
    """Settling run figures, the last run's as the bench's; True when it has settled."""
    for label in ("fit_model", "settle", "settle_long"):
        if label in runner.cpu:
            print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    print(f"model restart at fine {round(fit['code'])}: period {fit['model_period'] * 1e12:.3f} ps,"
          f" word {fit['model_word']:.4f}, offset {fit['model_offset'] * 1e12:.1f} ps,"
          f" first reading {fit['model_first']}")
    print(f"settling start: preset excess {start['excess']:.2f} LSB, model count"
          f" {start['model_cycles']} cycles, model lock at cycle {start['model_lock']} at latest"
          f" (LOCKGAIN from cycle {start['model_lock'] + 1}), settled {start['model_after']}"
          f" cycles after the switch")
    for run in runs:
        errors, figures = run["result"]["errors"], run["figures"]
        lock = run["lock"]
        print(f"{run['label']}: {run['cycles']} cycles, lock at cycle"
              f" {'none' if lock is None else lock} (model {start['model_lock']}), start error"
              f" {errors[0] * 1e12:.1f} ps,"
              f" last 16 errors {np.round(errors[-loop_model.SETTLE_WINDOW:] * 1e12, 1).tolist()} ps")
        if "error" in figures:
            print(f"{run['label']}: no settled test ({figures['error']})")
            continue
        print(f"{run['label']}: locked from cycle {'none' if lock is None else lock + 1}")
        frame = settled_word(run["result"])
        print(f"{run['label']}: integrator {frame['integ']:.4f} at cycle {frame_cycle(frame)},"
              f" window cycles"
              f" {figures['first'] + 1} to {figures['last']} (word from cycle {figures['first']}):"
              f" readings {figures['late']} late and"
              f" {figures['early']} early, trend {figures['trend'] * 1e12:.3f} ps a cycle, word"
              f" moved {figures['move']:.4f} LSB, worst error {figures['worst'] * 1e12:.2f} ps,"
              f" {'settled' if run['settled'] else 'not settled'}")
    if not runs[-1]["settled"] and len(runs) == 1:
        print(f"{runs[0]['label']}: no second run, since the run shows nothing that more cycles"
              " give")
    last = runs[-1]
    errors, figures = last["result"]["errors"], last["figures"]
    print(f"settle_cycles = {last['cycles']}")
    tail = errors[-loop_model.SETTLE_WINDOW:]
    mean = float(np.mean(tail)) if np.all(np.isfinite(tail)) else float("nan")
    print(f"settle_mean_ps = {mean * 1e12:.2f}")
    if "error" not in figures:
        print(f"settle_drift_lsb = {figures['move']:.4f}")
        print(f"settle_trend_ps_per_cycle = {figures['trend'] * 1e12:.3f}")
    return last["settled"]


def held_part(result, held_cycles=HELD_CYCLES):
    """The transistor run's held cycles, before the step: errors, counts, fb edges and readings
    of compared cycles 1 to held_cycles, and the ph0 edges up to the last of them."""
    if len(result["errors"]) <= held_cycles or len(result["readings"]) <= held_cycles:
        raise SimulationError(f"{len(result['errors'])} compared cycles, expected more than"
                              f" {held_cycles} held ones")
    compared = result["compared"][:held_cycles]
    return {"errors": np.asarray(result["errors"][:held_cycles], dtype=float),
            "counts": list(result["counts"][:held_cycles]),
            "fb": np.asarray(result["fb"][:held_cycles]),
            "compared": compared, "readings": list(result["readings"][:held_cycles]),
            "ph0": result["ph0"][result["ph0"] <= compared[-1] + T_REF / 2]}


def held_state(errors, readings, t_fine, held_cycles=HELD_CYCLES):
    """A run's state at its last held cycle, from which the model's step response starts: the
    error there, the logic's reading there and the mean code above the settled word that the
    held cycles' drift shows (drift / (N t_fine))."""
    before = np.asarray(errors, dtype=float)[:held_cycles]
    return before[-1], drift(before) / (N * t_fine), reading(*readings[held_cycles - 1])


def step_figures(errors, readings, t_fine, t_tdc, gains, held_cycles=HELD_CYCLES, step=STEP):
    """Step response of the one transistor run against the model's from the same state.

    errors are the run's compared cycles, held_cycles of them before the step and the rest
    after it. The model starts from the last held cycle (held_state). The gap is the largest
    difference over the step cycles, as a share of the step. Beside it, the two-run form's
    reading: the step cycles less the held cycles' straight line, against the model's step
    response from rest.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= held_cycles + 1 or len(readings) != errors.size:
        raise ValueError(f"{errors.size} errors and {len(readings)} readings, expected"
                         f" more than {held_cycles + 1} of each")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a compared cycle of the transistor run has no fb edge")
    before, after = errors[:held_cycles], errors[held_cycles:]
    error0, excess, first = held_state(errors, readings, t_fine, held_cycles)
    model = loop_model.step_from_state(t_fine, t_tdc, N, gains, after.size, step, error0,
                                       excess, first)
    gap = float(np.max(np.abs(after - model)) / abs(step) * 100)
    line = np.polyval(np.polyfit(np.arange(held_cycles), before, 1),
                      np.arange(held_cycles, errors.size))
    rest = loop_model.step_response(t_fine, t_tdc, N, gains, after.size, step)
    line_pct = float(np.max(np.abs(after - line - rest)) / abs(step) * 100)
    return {"measured": after, "model": model, "gap_pct": gap, "excess": excess,
            "first": first, "line_pct": line_pct}


def dj_figures(ph0, compared, period=T_REF / N):
    """Peak-to-peak TIE of the ph0 edges between the first and last compared reference edges,
    against the reference's grid (period, mean removed) and against a grid fitted to them."""
    edges = ph0[(ph0 > compared[0]) & (ph0 < compared[-1])]
    return measure.tie_pp(edges, period), measure.tie_pp(edges)


# a settled limit cycle above this is a design fault whatever the held window shows (DR45)
DJ_SETTLED_FAULT = 5e-12


def dj_settled(t_fine, t_tdc, gains, word, held_cycles=HELD_CYCLES, n=N):
    """The DCO-edge model's settled limit cycle at the corner's fit beside DJ: its peak-to-peak
    TIE at the fraction of the run's settled word, the least share of it that a window of the
    held length shows (the TIE spans held_cycles - 1 reference periods), and the largest settled
    figure over the model's sweep of fractions; each at worst over the clk_sd phases."""
    if not (isinstance(word, (int, float)) and math.isfinite(word) and 0 <= word <= 127):
        raise ValueError(f"settled word {word!r} is not a fine code")
    fraction = word - math.floor(word)
    pp, share = limit_cycle.settled(t_fine, t_tdc, n, gains, fraction, held_cycles - 1)
    worst, least = limit_cycle.settled_sweep(t_fine, t_tdc, n, gains, held_cycles - 1)
    return {"fraction": fraction, "pp": pp, "share": share, "worst": worst, "least": least,
            "fault": max(pp, worst) > DJ_SETTLED_FAULT}


def chain_cpu(cpu):
    """CPU of the longest chain: the block fits side by side, then the settling runs beside the
    longer of the transistor run and the behavioural step run. The transistor run waits for the
    block fits and for the restart fit, which follows the DCO fit alone."""
    if "transistor" not in cpu:
        raise SimulationError("no CPU time of the transistor run")
    dco = sum(cpu[label] for label in cpu if label.startswith(("fit_bands", "fit_fine")))
    fits = max(dco, cpu.get("fit_tdc", 0), cpu.get("fit_release", 0))
    settle = fits + cpu.get("fit_model", 0) + cpu.get("settle", 0) + cpu.get("settle_long", 0)
    step = cpu.get("behavioural_restart", 0) + cpu.get("behavioural_step", 0)
    return max(settle, max(fits, dco + cpu.get("fit_restart", 0)) + max(cpu["transistor"], step))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot")
    parser.add_argument("--only", choices=["fit", "settle"],
                        help="while designing: the fits alone, or the settling run alone")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args()

    corner = Corner(args.corner)
    # the loop's runs are the sign-off's longest chain, so they take a core first
    runner = Runner(corner, PRIORITY_HIGH)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    try:
        return bench(args, corner, runner, pool)
    finally:
        runner.stop()
        pool.shutdown(cancel_futures=True)


def bench(args, corner, runner, pool):

    # block fits side by side; the transistor restart fit reads only the DCO fit's band, fine
    # code and t_fine, so it starts once that is done
    jobs = [pool.submit(job, runner, corner) for job in (fit_dco, fit_tdc, fit_release)]
    fit = jobs[0].result()
    if args.only != "settle":
        restart_job = pool.submit(fit_restart, runner, corner, dict(fit))
    for job in jobs[1:]:
        fit |= job.result()
    gains = run_gains()
    print(f"fit: band {fit['band']}, fine {fit['code']:.2f}, fine step {fit['t_fine'] * 1e15:.1f} fs,"
          f" TDC step {fit['t_tdc'] * 1e12:.2f} ps, divider delay {fit['t_div'] * 1e12:.1f} ps,"
          f" retime delay {fit['t_retime'] * 1e12:.1f} ps")
    print(f"register words: settling run none written, so GAIN"
          f" {word_text(loop_model.GAIN_RESET)} to the lock and LOCKGAIN"
          f" {word_text(loop_model.LOCK_GAIN_RESET)} from it (reset values); transistor run"
          f" {word_text(gains)} in both (LOCKGAIN at reset); restart fits {word_text(ZERO_GAINS)}"
          f" in both")
    sys.stdout.flush()

    # The settling run starts at the model deck's own restart offset plus its skew, from a
    # preset above the settled word by what the pull-in takes off (see the loop page).
    predicted = restart_offset(fit)
    if args.only != "fit":
        settle_job = pool.submit(settle_job_run, runner, corner, fit)

    if args.only == "settle":
        report_settle(runner, *settle_job.result())
        return 0

    # The transistor runs take their word and their reference shift from the restart fit.
    fit |= restart_job.result()
    print(f"restart at fine {fit['restart_code']}: DCO period {fit['restart_period'] * 1e12:.3f} ps")
    print(f"transistor word {fit['word']:.3f} (model table {fit['code']:.3f}), restart offset"
          f" {fit['offset'] * 1e12:.1f} ps (model {predicted * 1e12:.1f} ps)")
    for label in sorted(label for label in runner.cpu if label.startswith("fit")):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    sys.stdout.flush()
    if args.only == "fit":
        return 0

    # One run: its held cycles give count, signs, hold and DJ, and the cycles after the step
    # the step response.
    word = cosim.fine_word(fit["word"])
    transistor_job = pool.submit(loop_run, runner, corner, "transistor", fit, gains, word,
                                 TRANSISTOR_CYCLES, False, step_cycle=STEP_CYCLE,
                                 tmax=TRANSISTOR_TMAX, start=fit["offset"], reads="fb")
    # the same step on the lock-time models, beside it
    behavioural_job = pool.submit(behavioural_run, runner, corner, fit, gains)

    # A failed settling run leaves locked at 0, but the transistor runs do not depend on it.
    # Its ngspice messages stay in its log, since signoff reads this output for errors.
    settle, settle_ok = None, False
    try:
        model, start, runs = settle_job.result()
        fit |= model
        settle = runs[-1]["result"]
        settle_ok = report_settle(runner, fit, start, runs)
    except SimulationError as error:
        print(f"settling run: no result ({str(error)[:120]})")
    sys.stdout.flush()

    transistor, deck = transistor_job.result()
    print(f"cpu transistor = {runner.cpu['transistor']:.0f} s")
    # a failed behavioural run fails the bench once the other figures are out
    try:
        behavioural, behavioural_error = behavioural_job.result(), None
        print(f"cpu behavioural_step = {runner.cpu['behavioural_restart']:.0f}"
              f" + {runner.cpu['behavioural_step']:.0f} s (restart fit and step run)")
    except (SimulationError, ValueError, RuntimeError) as error:
        behavioural, behavioural_error = None, error
        print(f"behavioural step run: no result ({str(error)[:120]})")
    top = [line for line in join_continuations("\n".join(deck)) if not line.startswith((" ", "\t"))]
    print(f"devices = {device_count([corner.netlist.read_text(), chr(10).join(deck)], top_level(top))}")

    chain = chain_cpu(runner.cpu)
    # every run, the harness builds and this script
    measure.print_cpu(bench_cpu(), chain)

    held_run = held_part(transistor)
    errors = held_run["errors"]
    count_ok = count_right(held_run, HELD_CYCLES)
    wrong = sum(1 for (taps, sign), error in zip(held_run["readings"], errors)
                if abs(error) > 3e-12 and sign != (error > 0))
    dj, dj_fit = dj_figures(held_run["ph0"], held_run["compared"])
    print(f"held cycles 1 to {HELD_CYCLES}: errors {np.round(errors * 1e12, 1).tolist()} ps,"
          f" count {'right' if count_ok else 'wrong'}, wrong signs {wrong}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"drift_ps_per_cycle = {drift(errors) * 1e12:.3f}")

    step = step_figures(transistor["errors"], transistor["readings"], fit["t_fine"],
                        fit["t_tdc"], gains)
    print(f"step cycles {STEP_CYCLE} to {TRANSISTOR_CYCLES}: errors"
          f" {np.round(step['measured'] * 1e12, 1).tolist()} ps")
    print(f"step response, model from the state at cycle {HELD_CYCLES} (error"
          f" {errors[-1] * 1e12:.2f} ps, reading {step['first']}, mean code"
          f" {step['excess']:+.4f} LSB): {np.round(step['model'] * 1e12, 1).tolist()} ps")
    print(f"step response less the held cycles' line, against the model from rest:"
          f" {step['line_pct']:.1f}%")
    # every held cycle is judged, since the run starts in lock
    locked = int(settle_ok and held(errors, errors.size) and count_ok and wrong == 0)
    print(f"locked = {locked}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"dj_fit_pp_ps = {dj_fit * 1e12:.2f}")
    settled_dj = dj_settled(fit["t_fine"], fit["t_tdc"], gains, fit["word"])
    print(f"DJ beside the model's settled limit cycle (DCO-edge model, noiseless, N = {N}, the"
          f" transistor run's pair, fit of this run): at the fraction {settled_dj['fraction']:.4f}"
          f" of the transistor word {fit['word']:.4f}, settled"
          f" {settled_dj['pp'] * 1e12:.2f} ps, of which a window of {HELD_CYCLES} held cycles"
          f" shows {settled_dj['share'] * 100:.0f}% at worst; over"
          f" {len(limit_cycle.FRACTIONS)} fractions, settled {settled_dj['worst'] * 1e12:.2f} ps"
          f" at most and a window's share {settled_dj['least'] * 100:.0f}% at least")
    print(f"dj_settled_fraction = {settled_dj['fraction']:.4f}")
    print(f"dj_settled_model_pp_ps = {settled_dj['pp'] * 1e12:.2f}")
    print(f"dj_settled_model_worst_pp_ps = {settled_dj['worst'] * 1e12:.2f}")
    print(f"dj_window_share_min = {settled_dj['share']:.2f}")
    if settled_dj["fault"]:
        print(f"DESIGN FAULT: the model's settled limit cycle exceeds"
              f" {DJ_SETTLED_FAULT * 1e12:.0f} ps peak-to-peak TIE (DR45), whatever dj_pp_ps"
              f" shows")
    print(f"agreement_python_pct = {step['gap_pct']:.1f}")
    if settle is not None:
        plot(corner.dir / "lock_transient.png", settle, transistor, corner.name, behavioural)
        if args.plot:
            plot(args.plot, settle, transistor, corner.name, behavioural)
    if behavioural_error is not None:
        raise SimulationError(f"behavioural step run: {behavioural_error}")
    gap = agreement(transistor["errors"], behavioural["errors"])
    judged = gain_agreement((transistor["errors"], transistor["readings"]),
                            (behavioural["errors"], behavioural["readings"]), fit["t_fine"],
                            fit["t_tdc"], gains)
    print(f"behavioural restart: word {behavioural['word']:.3f}, restart offset"
          f" {behavioural['offset'] * 1e12:.1f} ps")
    print(f"behavioural step run, cycles 1 to {TRANSISTOR_CYCLES}: errors"
          f" {np.round(behavioural['errors'] * 1e12, 1).tolist()} ps, readings"
          f" {[reading(*pair) for pair in behavioural['readings']]}")
    print(f"step response against the behavioural run, as a share of the step: raw errors"
          f" {gap['raw_pct']:.1f}% (worst at cycle {gap['raw_cycle']}), each less its held"
          f" cycles' line {gap['line_pct']:.1f}% (worst at cycle {gap['line_cycle']})")
    print(f"step response against the behavioural run, judged: Kp scale of the reference-cycle"
          f" model fitted from each run's state, transistors {judged['scales'][0]:.3f} (rms"
          f" residual {judged['residuals'][0] * 1e12:.2f} ps), behavioural"
          f" {judged['scales'][1]:.3f} ({judged['residuals'][1] * 1e12:.2f} ps), gain gap"
          f" {judged['pct']:.1f}%; for reference, the step changes each less its held line by"
          f" {judged['changes'][0] * 1e12:.2f} and {judged['changes'][1] * 1e12:.2f} ps by cycle"
          f" {TRANSISTOR_CYCLES}, gap {judged['gap'] * 1e12:.2f} ps at cycle"
          f" {judged['gap_cycle']}, {judged['change_pct']:.1f}% of the smaller change")
    print(f"agreement_raw_pct = {gap['raw_pct']:.1f}")
    print(f"agreement_step_pct = {gap['line_pct']:.1f}")
    print(f"agreement_change_pct = {judged['change_pct']:.1f}")
    print(f"agreement_pct = {judged['pct']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
