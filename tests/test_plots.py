import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

FREQ = np.logspace(5, 9, 201)


def butterworth(freq, order=5, corner=25e6, gain=1.25):
    """Complex response of an ideal Butterworth low-pass, from its poles on the unit circle."""
    s = 1j * freq / corner
    angles = np.pi * (2 * np.arange(1, order + 1) + order - 1) / (2 * order)
    response = np.ones_like(s)
    for pole in np.exp(1j * angles):
        response = response * (-pole) / (s - pole)
    return gain * response


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path):
    run = tmp_path / "run"
    for corner, corner_hz in (("tt", 24e6), ("ss_cold", 21.5e6), ("ff_hot", 25.5e6)):
        response = butterworth(FREQ, corner=corner_hz)
        write_table(run / "spec/ac" / corner / "ac.txt", ["frequency", "hre", "him"],
                    [FREQ, response.real, response.imag])
        noise = np.logspace(4, 8, 81)
        write_table(run / "spec/noise" / corner / "noise.txt", ["frequency", "onoise_spectrum"],
                    [noise, 4e-8 + 1e-5 / np.sqrt(noise)])
    time = np.linspace(0, 800e-9, 801)
    enable = (time > 20e-9).astype(float)
    ready = (time > 363e-9).astype(float)
    write_table(run / "spec/wakeup/tt/wakeup.txt", ["time", "enable", "ready", "v(outp)", "v(outn)"],
                [time, enable, ready, 0.4 + 1e-3 * np.exp(-time / 50e-9), 0.4 - 1e-3 * np.exp(-time / 50e-9)])
    (run / "netlists").mkdir()
    (run / "netlists/biquad2.spice").write_text("* biquad2, extracted by Magic\n")
    (run / "netlists/gain1.schematic.spice").write_text("* gain1\n")
    return run


@pytest.mark.parametrize("order, corner", [(5, 25e6), (5, 12.5e6), (2, 25e6)])
def test_ideal_response_crosses_at_its_corner(order, corner):
    response = butterworth(FREQ, order=order, corner=corner)
    gain = plots.normalised(FREQ, response.real, response.imag)
    assert plots.crossing(FREQ, gain) == pytest.approx(corner, rel=2e-3)


def test_gain_is_normalised_to_the_lowest_frequency():
    response = butterworth(FREQ, gain=3.0)
    gain = plots.normalised(FREQ, response.real, response.imag)
    assert gain[0] == 0
    assert gain[-1] == pytest.approx(plots.butterworth_db(FREQ[-1]), abs=0.01)


def test_reference_curve_is_3_db_down_at_the_corner():
    assert plots.butterworth_db(25e6) == pytest.approx(-3.0103, abs=1e-4)
    assert plots.butterworth_db(50e6) == pytest.approx(-30.1, abs=0.1)


def test_response_that_never_falls_fails():
    flat = np.ones_like(FREQ)
    with pytest.raises(PlotError, match="does not fall"):
        plots.crossing(FREQ, plots.normalised(FREQ, flat, 0 * flat))


def test_plots_are_written_small(tmp_path):
    plots.make(run_folder(tmp_path), tmp_path / "doc")
    for name in ("response.png", "noise_density.png", "wakeup.png"):
        size = (tmp_path / "doc" / name).stat().st_size
        assert 5_000 < size < 80_000


def test_garbled_file_fails(tmp_path):
    run = run_folder(tmp_path)
    file = run / "spec/ac/ss_cold/ac.txt"
    lines = file.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    file.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="line 41"):
        plots.make(run, tmp_path / "doc")


def test_file_without_names_fails(tmp_path):
    run = run_folder(tmp_path)
    file = run / "spec/noise/tt/noise.txt"
    file.write_text("\n".join(file.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(PlotError, match="names"):
        plots.make(run, tmp_path / "doc")


def test_missing_column_fails(tmp_path):
    run = run_folder(tmp_path)
    file = run / "spec/wakeup/tt/wakeup.txt"
    file.write_text(file.read_text().replace("ready", "done", 1))
    with pytest.raises(PlotError, match="no column ready"):
        plots.make(run, tmp_path / "doc")


def test_missing_file_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec/noise/ff_hot/noise.txt").unlink()
    with pytest.raises(PlotError, match="missing"):
        plots.make(run, tmp_path / "doc")


def test_command_line_exits_non_zero_on_a_missing_file(tmp_path, capsys):
    run = run_folder(tmp_path)
    (run / "spec/wakeup/tt/wakeup.txt").unlink()
    assert plots.main([str(run), "-o", str(tmp_path / "doc")]) == 1
    assert "wakeup.txt is missing" in capsys.readouterr().err
