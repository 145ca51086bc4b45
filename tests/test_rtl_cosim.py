from pathlib import Path

import numpy as np
import pytest

import cosim as known_answer
import snipe_cosim as cosim

ROOT = Path(__file__).resolve().parents[1]


def frame_samples(word, offset):
    """Output levels of a harness showing one frame, starting at a given slot."""
    samples = []
    for cycle in range(8):
        slot = (cycle + offset) % 4
        byte = (word >> (8 * (3 - slot))) & 0xFF
        levels = {pin: 0 for pin in cosim.OUTPUTS}
        levels["slot1"], levels["slot0"] = slot >> 1, slot & 1
        for bit in range(8):
            levels[f"dbg{bit}"] = (byte >> bit) & 1
        samples.append(levels)
    return samples


def test_fine_word():
    assert cosim.fine_word(63.40625) == 2077696
    assert cosim.fine_word(0) == 0
    assert cosim.fine_word(127) == 127 << 15
    for bad in (-0.5, 127.5):
        with pytest.raises(ValueError):
            cosim.fine_word(bad)


def test_word_of_is_msb_first():
    levels = {"band6": 1, "band5": 0, "band4": 0, "band3": 0, "band2": 0, "band1": 1, "band0": 1}
    assert cosim.word_of(levels, [f"band{i}" for i in range(6, -1, -1)]) == 67
    with pytest.raises(ValueError):
        cosim.word_of({"a": 2}, ["a"])
    with pytest.raises(KeyError):
        cosim.word_of({}, ["a"])


def test_decode_frames():
    integ = cosim.fine_word(61.8125) + 37
    word = (integ << 10) | ((-5 & 0x7F) << 3) | 5
    frames = cosim.decode_frames(frame_samples(word, 2))
    assert len(frames) == 1
    frame = frames[0]
    assert frame["cycle"] == 2
    assert frame["integ_word"] == integ
    assert frame["d"] == -5
    assert frame["state"] == 5
    word = (integ << 10) | (33 << 3) | 5
    assert cosim.decode_frames(frame_samples(word, 0))[0]["d"] == 33
    with pytest.raises(ValueError):
        cosim.decode_frames(frame_samples(word, 1)[:3])


def test_instance_lines():
    text = cosim.instance_lines("lib/snipe_cosim.so", nodes={"clk": "ref", "band0": "b0"})
    adc = next(line for line in text.splitlines() if line.startswith("actrl_in "))
    analog = adc.split("[")[1].split("]")[0].split()
    assert analog[:4] == ["ref", "clk_sd", "rst_n", "tdc15"]
    assert analog[-5:] == ["tdc0", "sign", "fast", "in_window", "valid"]
    dac = next(line for line in text.splitlines() if line.startswith("actrl_out "))
    outputs = dac.split("[")[2].split("]")[0].split()
    assert len(outputs) == 32
    assert outputs[6] == "b0" and outputs[7] == "fine6" and outputs[-1] == "dbg0"
    assert 'simulation="lib/snipe_cosim.so" delay=10p' in text
    with pytest.raises(ValueError):
        cosim.instance_lines("x.so", nodes={"clock": "ref"})


def test_build_refuses_bad_settings(tmp_path):
    with pytest.raises(ValueError):
        cosim.build_cosim(tmp_path / "a", 7, 64, 0, 1, 1, 1, 1)
    with pytest.raises(ValueError):
        cosim.build_cosim(tmp_path / "b", 10, 64, 0, 16, 1, 1, 1)
    assert not (tmp_path / "a").exists()


def test_build_writes_a_gain_pair_or_none(tmp_path, monkeypatch):
    builds = []
    monkeypatch.setattr(cosim, "_vlnggen", lambda out, top, sources, params: builds.append(params))
    cosim.build_cosim(tmp_path / "reset", 10, 64, 0)
    cosim.build_cosim(tmp_path / "pair", 10, 64, 0, 1, 4, 1, 10)
    assert builds[0]["GAINS"] == 0 and "KP_MANT" not in builds[0]
    assert builds[1]["GAINS"] == 1 and (builds[1]["KP_MANT"], builds[1]["KI_SHIFT"]) == (1, 10)
    with pytest.raises(ValueError):
        cosim.build_cosim(tmp_path / "half", 10, 64, 0, kp_m=1, kp_s=4)
    assert len(builds) == 2


def test_build_vectors(tmp_path):
    library = cosim.build_cosim(tmp_path / "run", 12, 40, cosim.fine_word(70.5), 3, 4, 7, 10)
    assert library.is_file()
    inputs = (tmp_path / "run/_obj_dir/inputs.h").read_text().split("\n")[1:]
    outputs = (tmp_path / "run/_obj_dir/outputs.h").read_text().split("\n")[1:]
    assert [line for line in inputs if line] == ["VL_DATA(,in,22,0)"]
    assert [line for line in outputs if line] == ["VL_DATA(,out,31,0)"]


def test_crossings():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.where((time > 2e-9) & (time < 7e-9), 0.7, 0.0)
    volts = np.convolve(volts, np.ones(5) / 5, mode="same")
    rising = known_answer.crossings(time, volts, 0.35, True)
    falling = known_answer.crossings(time, volts, 0.35, False)
    assert rising == pytest.approx([2e-9], abs=0.02e-9)
    assert falling == pytest.approx([7e-9], abs=0.02e-9)


def test_expected_code():
    # Kp 1/8 and Ki 1/128 scaled by 12/16 at N = 13
    assert known_answer.expected_code(0) == pytest.approx(64.25 - 0.75 * 7 / 8)
    assert known_answer.expected_code(8) == pytest.approx(64.25 - 0.75 * (8 * 7 / 128 + 7 / 8))
    assert known_answer.expected_code(100000) == 0.0


def test_load_refuses_garbled(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1 0 1 0\n")
    with pytest.raises(ValueError):
        known_answer.load(short)
    with pytest.raises(OSError):
        known_answer.load(tmp_path / "missing.txt")
    text = tmp_path / "text.txt"
    text.write_text("time ref\nabc def\n")
    with pytest.raises(ValueError):
        known_answer.load(text)
