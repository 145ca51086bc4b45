"""Build the snipe_ctrl cosim harness and write its d_cosim lines for an ngspice deck (see the
cosim page, doc/cosim.md)."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl/cosim/snipe_cosim.sv",
    ROOT / "rtl/snipe_ctrl.sv",
    ROOT / "rtl/snipe_pi.sv",
    ROOT / "rtl/snipe_sd.sv",
]
FRAC = 15
CODE_MAX = 127

# d_cosim pins, most significant bit of each vector first
INPUTS = (["clk", "clk_sd", "rst_n"] + [f"tdc{i}" for i in range(15, -1, -1)]
          + ["sign", "fast", "in_window", "valid"])
OUTPUTS = ([f"band{i}" for i in range(6, -1, -1)] + [f"fine{i}" for i in range(6, -1, -1)]
           + [f"n{i}" for i in range(3, -1, -1)]
           + ["arm", "mode", "enable", "locked", "slot1", "slot0"]
           + [f"dbg{i}" for i in range(7, -1, -1)])

# the lock-time harness, with freqdet's sequence and race inside
LOCK_SOURCES = [ROOT / "rtl/cosim/snipe_lock_cosim.sv"] + SOURCES[1:]
LOCK_INPUTS = (["clk", "clk_sd", "rst_n"] + [f"tdc{i}" for i in range(15, -1, -1)]
               + ["sign", "in_window", "fb_div", "ref_race", "ref_race2"])
LOCK_OUTPUTS = ([f"band{i}" for i in range(6, -1, -1)] + [f"fine{i}" for i in range(6, -1, -1)]
                + [f"n{i}" for i in range(3, -1, -1)]
                + ["restart", "hold", "table_slow", "table_fast", "mode", "enable", "locked", "lol",
                   "cal_fail"]
                + [f"phase{i}" for i in range(2, -1, -1)] + ["done"])


def fine_word(code):
    """Integrator word (7 integer, 15 fraction bits) for a fine code such as 63.40625."""
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"fine code {code} outside 0..{CODE_MAX}")
    return round(code * (1 << FRAC))


def _check(name, value, low, high):
    if isinstance(value, bool) or not hasattr(value, "__index__") or not low <= value <= high:
        raise ValueError(f"{name} = {value!r} outside {low}..{high}")


def build_cosim(out_dir, n, band, fine_word, kp_m=None, kp_s=None, ki_m=None, ki_s=None,
                start=True):
    """Compile the harness with these settings into out_dir and return the path of its .so.

    With a gain pair, the harness writes it into GAIN and LOCKGAIN; with none, it writes no gain
    and the logic runs its reset words.
    """
    _check("n", n, 8, 15)
    _check("band", band, 0, 127)
    _check("fine_word", fine_word, 0, CODE_MAX << FRAC)
    gains = {"kp_m": kp_m, "kp_s": kp_s, "ki_m": ki_m, "ki_s": ki_s}
    given = [value is not None for value in gains.values()]
    if any(given) and not all(given):
        raise ValueError(f"a gain pair needs all four fields, got {gains}")
    params = {"N": n, "BAND": band, "FINE_WORD": fine_word}
    if all(given):
        for name, value in gains.items():
            _check(name, value, 0, 15)
        params |= {"KP_MANT": kp_m, "KP_SHIFT": kp_s, "KI_MANT": ki_m, "KI_SHIFT": ki_s}
    params = ({key: int(value) for key, value in params.items()}
              | {"START": int(bool(start)), "GAINS": int(all(given))})
    return _vlnggen(out_dir, "snipe_cosim", SOURCES, params)


def build_lock_cosim(out_dir, n, hold, watch_search, watch_reload, second=False):
    """Compile the lock-time harness and return the path of its .so.

    A search, a store, a reload and two reloads into the moved table, and with second one more
    search; each phase ends hold cycles after `locked` rises, or after its watch. The harness
    writes no gain, so the logic runs its reset GAIN and LOCKGAIN words.
    """
    _check("n", n, 8, 15)
    _check("hold", hold, 1, 4000)
    _check("watch_search", watch_search, hold, 4000)
    _check("watch_reload", watch_reload, hold, 4000)
    params = {"N": n, "HOLD": hold, "WATCH_SEARCH": watch_search, "WATCH_RELOAD": watch_reload,
              "SECOND": int(bool(second))}
    return _vlnggen(out_dir, "snipe_lock_cosim", LOCK_SOURCES, params)


def _vlnggen(out_dir, top, sources, params):
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    home = out_dir / "home"
    home.mkdir()

    command = (["ngspice", "vlnggen", "--", "--top-module", top]
               + [f"-G{key}={int(value)}" for key, value in params.items()]
               + [str(path) for path in sources])
    log = out_dir / "build.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=out_dir, stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, HOME=str(home)))

    # vlnggen names its library after the first .v file and finds none among .sv sources
    built = out_dir / ".so"
    if result.returncode != 0 or not built.is_file():
        raise RuntimeError(f"cosim build failed, see {log}")
    library = out_dir / f"{top}.so"
    built.rename(library)
    return library


def instance_lines(library, name="ctrl", nodes=None, vdd="{vdd}", delay="10p", edge="12p",
                   inputs=INPUTS, outputs=OUTPUTS):
    """Deck lines joining the harness to analog nodes (default: the pin names above)."""
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(inputs) - set(outputs)
    if unknown:
        raise ValueError(f"no such harness pin: {sorted(unknown)}")
    analog_in = [nodes.get(pin, pin) for pin in inputs]
    analog_out = [nodes.get(pin, pin) for pin in outputs]
    digital_in = [f"{name}_d_{pin}" for pin in inputs]
    digital_out = [f"{name}_q_{pin}" for pin in outputs]
    threshold = f"{{({vdd.strip('{}')})/2}}"
    return "\n".join([
        f"* snipe_ctrl through d_cosim ({library})",
        f"a{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={threshold} in_high={threshold}"
        f" rise_delay=1p fall_delay=1p",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_cosim",
        f'.model {name}_cosim d_cosim simulation="{library}" delay={delay}',
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd} out_undef=0"
        f" t_rise={edge} t_fall={edge}",
        "",
    ])


def word_of(levels, pins):
    """Unsigned value of logic levels (pin name -> 0 or 1) for pins given MSB first."""
    value = 0
    for pin in pins:
        bit = levels[pin]
        if bit not in (0, 1):
            raise ValueError(f"{pin} is not a logic level: {bit!r}")
        value = (value << 1) | bit
    return value


def decode_frames(samples):
    """Debug frames from output levels sampled once per reference cycle.

    samples: a list of dicts (pin name -> 0 or 1), one per reference cycle, taken while the
    outputs are settled (at the falling reference edge). A frame is four cycles with slots
    0, 1, 2, 3; it holds the state at the rising edge that began slot 0. Returns one dict per
    whole frame with the index of that cycle, the integrator word and code, the last d and the
    sequencer state.
    """
    slot_pins = ["slot1", "slot0"]
    byte_pins = [f"dbg{i}" for i in range(7, -1, -1)]
    slots = [word_of(sample, slot_pins) for sample in samples]
    data = [word_of(sample, byte_pins) for sample in samples]
    frames = []
    for index in range(len(samples) - 3):
        if slots[index:index + 4] != [0, 1, 2, 3]:
            continue
        word = 0
        for byte in data[index:index + 4]:
            word = (word << 8) | byte
        integ = word >> 10
        d = (word >> 3) & 0x7F
        frames.append({
            "cycle": index,
            "integ_word": integ,
            "integ": integ / (1 << FRAC),
            "d": d - 128 if d & 0x40 else d,
            "state": word & 0x7,
        })
    if not frames:
        raise ValueError("no whole debug frame in the samples")
    return frames


def main():
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_dir")
    parser.add_argument("--n", type=int, default=10)
    parser.add_argument("--band", type=int, default=64)
    parser.add_argument("--fine", type=float, default=64.0, help="preset fine code with fraction")
    parser.add_argument("--kp", type=int, nargs=2, default=[3, 4], metavar=("MANT", "SHIFT"))
    parser.add_argument("--ki", type=int, nargs=2, default=[7, 10], metavar=("MANT", "SHIFT"))
    parser.add_argument("--no-start", action="store_true")
    args = parser.parse_args()
    library = build_cosim(args.out_dir, args.n, args.band, fine_word(args.fine), *args.kp, *args.ki,
                          start=not args.no_start)
    print(library)


if __name__ == "__main__":
    main()
