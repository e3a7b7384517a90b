import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TWO_PI = 2 * math.pi


def uneven_time(stop, step, seed=1):
    """Time points with steps between 0.2 and 1.8 times step, as ngspice's own step control gives."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / step * 1.2) + 10) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write(path, time, columns):
    names = ["time", *columns]
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def differential(vod, common=0.9):
    return {"v(outp)": common + vod / 2, "v(outn)": common - vod / 2}


def figures(capsys, argv):
    assert measure.main(argv) == 0
    lines = capsys.readouterr().out.split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if line)}


def fails(capsys, argv, words):
    assert measure.main(argv) != 0
    message = capsys.readouterr().err
    assert words in message
    return message


# hd3

def hd3_record(tmp_path, periods=6):
    freq = 4e6
    time = uneven_time(periods / freq, 1 / freq / 200)
    vod = 0.2 * np.sin(TWO_PI * freq * time) + 0.002 * np.sin(TWO_PI * 3 * freq * time + 0.7) + 0.01
    vod = np.where(time < 2 / freq, 2.5 * vod, vod)  # start-up part, outside the window
    return write(tmp_path / "hd3.txt", time, differential(vod))


def test_hd3_known_signal(tmp_path, capsys):
    path = hd3_record(tmp_path)
    found = figures(capsys, ["hd3", str(path), "--plus", "v(outp)", "--minus", "v(outn)", "--freq", "4e6", "--periods", "4"])
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert found["vod_pp_mv"] == pytest.approx(400.0, abs=0.5)


def test_hd3_swapped_outputs_change_nothing(tmp_path, capsys):
    path = hd3_record(tmp_path)
    common = ["--freq", "4e6", "--periods", "4"]
    straight = figures(capsys, ["hd3", str(path), "--plus", "v(outp)", "--minus", "v(outn)", *common])
    swapped = figures(capsys, ["hd3", str(path), "--plus", "v(outn)", "--minus", "v(outp)", *common])
    assert swapped == straight


def test_hd3_window_includes_start_up(tmp_path, capsys):
    path = hd3_record(tmp_path)
    found = figures(capsys, ["hd3", str(path), "--plus", "outp", "--minus", "outn", "--freq", "4e6", "--periods", "6"])
    assert found["vod_pp_mv"] == pytest.approx(600.0, abs=2)


def test_hd3_window_longer_than_record(tmp_path, capsys):
    path = hd3_record(tmp_path)
    fails(capsys, ["hd3", str(path), "--plus", "outp", "--minus", "outn", "--freq", "4e6", "--periods", "7"], "does not fit")


def test_hd3_on_ngspice_output():
    # measure_sine.txt was written by ngspice 45 from measure_sine.sp in the same folder
    table = measure.read_table(ROOT / "tests/cases/measure_sine.txt")
    assert list(table) == ["time", "v(outp)", "v(outn)"]
    found = measure.hd3(table["time"], table["v(outp)"], table["v(outn)"], 1e6, 2)
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["vod_pp_mv"] == pytest.approx(400.0, abs=1.0)


# tones

def tones_record(tmp_path):
    time = uneven_time(1.6e-6, 2e-10)
    vod = 0.1 * np.sin(TWO_PI * 4e6 * time + 0.2) + 0.001 * np.sin(TWO_PI * 100e6 * time + 1.1)
    vod = np.where(time < 0.5e-6, vod + 0.3 * np.sin(TWO_PI * 100e6 * time), vod)
    return write(tmp_path / "tones.txt", time, differential(vod))


def test_tones_known_signal(tmp_path, capsys):
    path = tones_record(tmp_path)
    found = figures(capsys, ["tones", str(path), "--plus", "outp", "--minus", "outn", "--freqs", "4e6,100e6", "--start", "0.5e-6"])
    assert found["rejection_db"] == pytest.approx(40.0, abs=0.1)
    assert found["a1_mv"] == pytest.approx(100.0, rel=0.005)
    assert found["a2_mv"] == pytest.approx(1.0, rel=0.01)


def test_tones_order_sets_the_sign(tmp_path, capsys):
    path = tones_record(tmp_path)
    found = figures(capsys, ["tones", str(path), "--plus", "outn", "--minus", "outp", "--freqs", "100e6,4e6", "--start", "0.5e-6"])
    assert found["rejection_db"] == pytest.approx(-40.0, abs=0.1)
    assert found["a1_mv"] == pytest.approx(1.0, rel=0.01)


def test_tones_start_too_late(tmp_path, capsys):
    path = tones_record(tmp_path)
    fails(capsys, ["tones", str(path), "--plus", "outp", "--minus", "outn", "--freqs", "4e6,100e6", "--start", "1.4e-6"], "no whole common period")


# iip3

def iip3_record(tmp_path, outputs, inputs=(0.1, 0.1)):
    first, second = 4e6, 5e6
    time = uneven_time(3.3e-6, 0.5e-9)
    tone = [np.sin(TWO_PI * freq * time + phase) for freq, phase in
            ((first, 0.0), (second, 0.3), (2 * first - second, 0.5), (2 * second - first, 0.9))]
    vid = inputs[0] * tone[0] + inputs[1] * tone[1]
    vod = sum(amplitude * wave for amplitude, wave in zip(outputs, tone))
    vod = np.where(time < 1e-6, 3 * vod, vod)
    columns = differential(vod) | {"v(inp)": 0.8 + vid / 2, "v(inn)": 0.8 - vid / 2}
    return write(tmp_path / "iip3.txt", time, columns)


IIP3_ARGS = ["--plus", "outp", "--minus", "outn", "--in-plus", "inp", "--in-minus", "inn", "--freqs", "4e6,5e6", "--start", "1e-6"]


@pytest.mark.parametrize("outputs", [(0.5, 0.45, 0.005, 0.002), (0.45, 0.5, 0.002, 0.005)])
def test_iip3_takes_worse_product_and_smaller_tone(tmp_path, capsys, outputs):
    path = iip3_record(tmp_path, outputs)
    found = figures(capsys, ["iip3", str(path), *IIP3_ARGS])
    im3 = 20 * math.log10(0.005 / 0.45)
    assert found["im3_dbc"] == pytest.approx(im3, abs=0.02)
    assert found["iip3_dbv"] == pytest.approx(20 * math.log10(0.1 / math.sqrt(2)) - im3 / 2, abs=0.02)


@pytest.mark.parametrize("inputs", [(0.1, 0.2), (0.2, 0.1)])
def test_iip3_takes_smaller_input_tone(tmp_path, capsys, inputs):
    path = iip3_record(tmp_path, (0.5, 0.5, 0.005, 0.005), inputs)
    found = figures(capsys, ["iip3", str(path), *IIP3_ARGS])
    assert found["iip3_dbv"] == pytest.approx(20 * math.log10(0.1 / math.sqrt(2)) + 20, abs=0.02)


def test_iip3_swapped_pins_change_nothing(tmp_path, capsys):
    path = iip3_record(tmp_path, (0.5, 0.45, 0.005, 0.002))
    straight = figures(capsys, ["iip3", str(path), *IIP3_ARGS])
    swapped = ["--plus", "outn", "--minus", "outp", "--in-plus", "inn", "--in-minus", "inp", *IIP3_ARGS[8:]]
    assert figures(capsys, ["iip3", str(path), *swapped]) == straight


# settle

def settle_record(tmp_path, en_edge=100e-9, ready_edge=350e-9):
    time = uneven_time(1.5e-6, 1e-9)

    def ramp(edge):
        return np.clip((time - edge) / 10e-9, 0, 1) * 1.8

    done = ready_edge + 5e-9
    vod = np.where(time < 300e-9, 0.3 * np.sin(TWO_PI * 20e6 * time), 0.01 + 0.003 * np.exp(-(time - done) / 20e-9))
    columns = differential(vod) | {"v(en)": ramp(en_edge), "v(ready)": ramp(ready_edge)}
    return write(tmp_path / "settle.txt", time, columns)


SETTLE_ARGS = ["--plus", "outp", "--minus", "outn", "--threshold", "0.9", "--tail", "200e-9"]


def test_settle_known_signal(tmp_path, capsys):
    path = settle_record(tmp_path)
    found = figures(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS])
    assert found["t_ready_ns"] == pytest.approx(250.0, abs=0.01)
    assert found["error_mv"] == pytest.approx(3.0, abs=0.01)


def test_settle_swapped_outputs_change_nothing(tmp_path, capsys):
    path = settle_record(tmp_path)
    straight = figures(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS])
    swapped = ["--plus", "outn", "--minus", "outp", *SETTLE_ARGS[4:]]
    assert figures(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *swapped]) == straight


def test_settle_swapped_edges_fail(tmp_path, capsys):
    path = settle_record(tmp_path)
    fails(capsys, ["settle", str(path), "--en", "ready", "--ready", "en", *SETTLE_ARGS], "ready rises before en")


def test_settle_ready_before_en_fails(tmp_path, capsys):
    path = settle_record(tmp_path, en_edge=400e-9, ready_edge=50e-9)
    fails(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS], "ready rises before en")


def test_settle_ready_high_from_start_fails(tmp_path, capsys):
    path = settle_record(tmp_path, ready_edge=-20e-9)
    fails(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS], "already high")


def test_settle_ready_never_rises(tmp_path, capsys):
    path = settle_record(tmp_path, ready_edge=2e-6)
    fails(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS], "ready never rises")


def test_settle_en_never_rises(tmp_path, capsys):
    path = settle_record(tmp_path, en_edge=2e-6)
    fails(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS], "en never rises")


def test_settle_threshold_above_logic_level(tmp_path, capsys):
    path = settle_record(tmp_path)
    fails(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS[:5], "2.0", "--tail", "200e-9"], "never rises")


def test_settle_tail_longer_than_record(tmp_path, capsys):
    path = settle_record(tmp_path)
    fails(capsys, ["settle", str(path), "--en", "en", "--ready", "ready", *SETTLE_ARGS[:7], "2e-6"], "does not fit")


# bad input

def test_missing_file(tmp_path, capsys):
    fails(capsys, ["hd3", str(tmp_path / "none.txt"), "--plus", "outp", "--minus", "outn", "--freq", "4e6", "--periods", "4"], "cannot read")


def test_missing_column(tmp_path, capsys):
    path = hd3_record(tmp_path)
    fails(capsys, ["hd3", str(path), "--plus", "outp", "--minus", "outx", "--freq", "4e6", "--periods", "4"], "no column outx")


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[:5] + ["1.0e-9 0.9 abc"] + lines[5:], "not a number"),
    (lambda lines: lines[:5] + ["1.0e-9 0.9"] + lines[5:], "2 values under 3 names"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:], "NaN"),
    (lambda lines: lines[1:], "no line of names"),
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1] + lines[1:][::-1], "runs backwards"),
])
def test_garbled_file(tmp_path, capsys, damage, words):
    path = hd3_record(tmp_path)
    path.write_text("\n".join(damage(path.read_text().split("\n")[:-1])) + "\n")
    fails(capsys, ["hd3", str(path), "--plus", "outp", "--minus", "outn", "--freq", "4e6", "--periods", "4"], words)


def test_functions_raise():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.hd3(time, np.zeros(101), np.zeros(101), 4e6, 2)


# sections
def sections_record(tmp_path, fp=24.8e6, f0=24.8e6, q=0.618, gain=1.2, stop=200e6):
    freq = np.logspace(5, math.log10(stop), 400)
    s = 2j * math.pi * freq
    wp, w0 = TWO_PI * fp, TWO_PI * f0
    response = gain / ((1 + s / wp) * (1 + s / (w0 * q) + (s / w0) ** 2))
    return write(tmp_path / "block.txt", freq, {"hre": response.real, "him": response.imag})


def test_sections_known_response(tmp_path, capsys):
    path = sections_record(tmp_path, fp=30e6, f0=22e6, q=0.7, gain=1.3)
    found = figures(capsys, ["sections", str(path), "--real", "hre", "--imag", "him", "--fmax", "60e6"])
    assert found["fp_mhz"] == pytest.approx(30, rel=1e-4)
    assert found["f0_mhz"] == pytest.approx(22, rel=1e-4)
    assert found["q"] == pytest.approx(0.7, rel=1e-4)
    assert found["k"] == pytest.approx(1.3, rel=1e-4)


def test_sections_pole_and_pair_kept_apart(tmp_path, capsys):
    path = sections_record(tmp_path, fp=15e6, f0=40e6, q=1.618)
    found = figures(capsys, ["sections", str(path), "--real", "hre", "--imag", "him", "--fmax", "100e6"])
    assert found["fp_mhz"] == pytest.approx(15, rel=1e-4)
    assert found["f0_mhz"] == pytest.approx(40, rel=1e-4)
    assert found["q"] == pytest.approx(1.618, rel=1e-4)


def test_sections_three_real_poles_fail(tmp_path, capsys):
    path = sections_record(tmp_path, q=0.3)
    fails(capsys, ["sections", str(path), "--real", "hre", "--imag", "him", "--fmax", "60e6"], "no stable real pole")


def test_sections_sweep_starting_too_high_fails(tmp_path, capsys):
    freq = np.logspace(7, 8, 50)
    path = write(tmp_path / "block.txt", freq, {"hre": np.ones(50), "him": np.zeros(50)})
    fails(capsys, ["sections", str(path), "--real", "hre", "--imag", "him", "--fmax", "60e6"], "two decades")


def test_sections_missing_column(tmp_path, capsys):
    path = sections_record(tmp_path)
    fails(capsys, ["sections", str(path), "--real", "hre", "--imag", "hx", "--fmax", "60e6"], "no column hx")


# pole pair among the amplifier's own poles and zeros
def pair_record(tmp_path, f0=24.8e6, q=1.618, gain=1.067, extra=True, points=80):
    freq = np.logspace(6, math.log10(30e6), points)
    s = 2j * math.pi * freq
    w0 = TWO_PI * f0
    response = gain / (1 + s / (w0 * q) + (s / w0) ** 2)
    if extra:
        # an amplifier pole at 150 mhz and a right half-plane zero at 170 mhz
        response = response * (1 - s / (TWO_PI * 170e6)) / (1 + s / (TWO_PI * 150e6))
    return write(tmp_path / "pair.txt", freq, {"hre": response.real, "him": response.imag})


PAIR = ["--real", "hre", "--imag", "him", "--order", "5", "--scale", "25e6"]


@pytest.mark.parametrize("f0, q", [(24.8e6, 1.618), (18e6, 0.9)])
def test_pair_known_section(tmp_path, capsys, f0, q):
    found = figures(capsys, ["pair", str(pair_record(tmp_path, f0=f0, q=q)), *PAIR])
    assert found["f0_mhz"] == pytest.approx(f0 / 1e6, rel=2e-3)
    assert found["q"] == pytest.approx(q, rel=2e-3)
    assert found["k"] == pytest.approx(1.067, rel=1e-4)


def test_pair_plain_second_order(tmp_path, capsys):
    found = figures(capsys, ["pair", str(pair_record(tmp_path, extra=False)), *PAIR])
    assert found["f0_mhz"] == pytest.approx(24.8, rel=1e-5)
    assert found["q"] == pytest.approx(1.618, rel=1e-5)


# listed miss: a section with two real poles has no pair to find, but the spare orders of the fit put
# a complex pair elsewhere (76 MHz with the amplifier's pole and zero, beyond the 30 MHz sweep), and it
# is reported as the section's
@pytest.mark.xfail(strict=True, reason="a spurious pair of the fit is taken for the section's")
@pytest.mark.parametrize("extra", [False, True])
def test_pair_real_poles_fail(tmp_path, capsys, extra):
    fails(capsys, ["pair", str(pair_record(tmp_path, q=0.3, extra=extra)), *PAIR], "pole pair")


def test_pair_too_few_points_fail(tmp_path, capsys):
    fails(capsys, ["pair", str(pair_record(tmp_path, points=8)), *PAIR], "too few")


def test_pair_missing_column(tmp_path, capsys):
    fails(capsys, ["pair", str(pair_record(tmp_path)), "--real", "hre", "--imag", "hx", "--order", "5",
                   "--scale", "25e6"], "no column hx")


def test_falling_of_a_known_pole():
    freq = np.logspace(6, 8, 201)
    level = -10 * np.log10(1 + (freq / 14.5e6) ** 2)
    assert measure.falling(freq, level, -3.0103) == pytest.approx(14.5e6, rel=1e-3)


def test_falling_refuses_a_curve_that_rises():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.falling(freq, np.linspace(0, 6, 21), -3.0103)
