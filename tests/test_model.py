import dataclasses
import math
import sys
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import hueline_model as model  # noqa: E402
import netlist  # noqa: E402
import testmode  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# fits

def test_rational_recovers_a_known_section():
    known = control.tf([1.0, 2e8], [1 / (2 * math.pi * 30e6) ** 2, 1 / (2 * math.pi * 30e6 * 0.8), 1]) * 1e-8
    freq = np.logspace(5, 8, 200)
    found = fit.rational(freq, fit.at(known, freq), 1, 2, 60e6)
    assert np.max(np.abs(fit.at(found, freq[freq < 60e6]) / fit.at(known, freq[freq < 60e6]) - 1)) < 1e-6


def test_rational_refuses_a_fit_that_misses():
    fourth = control.tf([1], np.poly([-2e8, -2.2e8, -2.5e8, -3e8]) / 6e32)
    freq = np.logspace(5, 9, 200)
    with pytest.raises(fit.FitError, match="off by"):
        fit.rational(freq, fit.at(fourth, freq), 0, 1, 1e9)


def test_rational_refuses_too_few_points():
    with pytest.raises(fit.FitError, match="too few"):
        fit.rational(np.array([1e6, 2e6, 3e6]), np.ones(3, complex), 2, 2, 60e6)


def test_flicker_recovers_white_and_corner():
    freq = np.logspace(4, 7, 61)
    white, corner = fit.flicker(freq, 5e-9 * np.sqrt(1 + 3e5 / freq))
    assert white == pytest.approx(5e-9, rel=1e-4)
    assert corner == pytest.approx(3e5, rel=1e-3)


def test_flicker_refuses_a_density_of_another_shape():
    freq = np.logspace(4, 7, 61)
    with pytest.raises(fit.FitError, match="departs"):
        fit.flicker(freq, 1e-9 * (1 + (freq / 1e6) ** 2))


# netlists

def test_spice_numbers():
    assert netlist.spice_number("30f") == pytest.approx(3e-14)
    assert netlist.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert netlist.spice_number("2k") == pytest.approx(2e3)
    assert netlist.spice_number("2.5e-13") == pytest.approx(2.5e-13)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("abc")


def test_subckt_joins_continuations_and_fails_when_absent():
    lines = netlist.subckt(CASES / "section.spice", "section")
    assert any("sky130_fd_pr__cap_mim_m3_1 w=20 l=20" in line for line in lines)
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.subckt(CASES / "section.spice", "nosuch")


def test_fold_takes_the_mean_of_both_sides():
    lines = netlist.subckt(CASES / "section.spice", "section")
    elements = netlist.passives(lines)
    values = {element.device: 1000.0 if element.kind == "R" else 1e-12 for element in elements if element.device}
    half = netlist.fold(netlist.HalfCircuit(), elements, {"inp": "i", "inn": "-i", "ap": "a", "an": "-a",
                                                           "outp": "o", "outn": "-o"}, values)
    # 1 kohm on the p side, two in parallel on the n side: the mean conductance is 1.5 mS
    assert half.resistance("i", "a") == pytest.approx(1 / 1.5e-3)
    # the mim and 10 fF of wire on one side, the mim alone on the other
    assert half.capacitance("a", "o") == pytest.approx(1e-12 + 5e-15)
    # 4 fF across the pair counts twice on each side; 6 fF from ap to outn goes to ground at each end
    assert half.capacitance("o") == pytest.approx(8e-15 + 3e-15)
    assert half.capacitance("a") == pytest.approx(3e-15)


def test_split_keeps_the_section_passives_apart():
    lines = netlist.subckt(CASES / "section.spice", "section")
    active, passive = netlist.split(lines, {"inp", "inn", "ap", "an", "outp", "outn", "vss"}, {"inp", "inn"})
    assert any("nfet" in line for line in active)
    assert any(line.startswith("cg") for line in active)
    assert all("nfet" not in line for line in passive)
    assert any(line.startswith("ci") for line in passive)
    with pytest.raises(netlist.NetlistError, match="reaches the section's input"):
        netlist.split(lines, {"inp", "inn", "ap", "an", "outp", "outn", "vss"}, {"ap", "an"})


# the model's equations

def ideal_corner(k1=1.1, k2=1.07, white=0.0):
    def stage(gain):
        return model.Stage(control.tf([gain], [1]), control.tf([0.0], [1]), white, 0.0, control.tf([0.0], [1]))

    follower = model.Follower(control.tf([1.0], [1]), control.tf([1e-6], [1]), white, 0.0, math.inf,
                              control.tf([0.0], [1]))
    return model.Corner(
        name="ideal", temp_c=27.0, r0=1800.0, r1=(2000.0, 2000.0), r2=(2000.0, 2000.0), c0=1.1e-12,
        c1=(3.5e-12, 5.9e-12), c2=(2.5e-12, 0.9e-12), ground={}, gain=(stage(k1), stage(k2)),
        follower=(follower, follower), ron={"c0": 1e-3, "c1": 1e-3, "c2": 1e-3, "test": 10.0},
        coff={"c0": 1e-15, "c1": 1e-15, "c2": 1e-15}, test_c={"o1": 0.0, "o2": 0.0})


def test_second_section_is_the_sallen_key_equation():
    corner = ideal_corner()
    freq = np.logspace(6, 8, 50)
    voltages, _, index = model.solve(model.network(corner, freq, 0))
    section = voltages[:, index["o2"]] / voltages[:, index["o1"]]
    r1, r2, c1, c2, k = 2000.0, 2000.0, 5.9e-12, 0.9e-12, 1.07
    s = 2j * math.pi * freq
    expected = k / (1 + s * (r1 * c2 + r2 * c2 + r1 * c1 * (1 - k)) + s ** 2 * r1 * r2 * c1 * c2)
    assert np.max(np.abs(section / expected - 1)) < 1e-4


def test_dc_gain_is_the_product_of_the_stages():
    assert abs(model.response(ideal_corner(1.1, 1.07), [1e3])[0]) == pytest.approx(1.1 * 1.07, rel=1e-4)


def test_dc_noise_of_the_resistors():
    corner = ideal_corner(1.1, 1.07)
    kt4 = 4 * model.BOLTZMANN * 300.15
    first = corner.source + corner.r0 + corner.r1[0] + corner.r2[0]
    second = corner.r1[1] + corner.r2[1]
    expected = math.sqrt(2 * kt4 * (first * (1.1 * 1.07) ** 2 + second * 1.07 ** 2))
    assert model.noise_density(corner, [10.0])[0] == pytest.approx(expected, rel=1e-3)


def test_active_noise_enters_once_through_its_gain():
    quiet = model.noise_density(ideal_corner(white=0.0), [10.0])[0]
    noisy = model.noise_density(ideal_corner(white=10e-9), [10.0])[0]
    # each stage's and follower's 10 nV/rtHz reaches the output through the gains after its input:
    # gain1 through both stages, ssf_p and gain2 through gain2, ssf_n alone
    expected = 10e-9 * math.sqrt((1.1 * 1.07) ** 2 + 2 * 1.07 ** 2 + 1)
    assert math.sqrt(noisy ** 2 - quiet ** 2) == pytest.approx(expected, rel=1e-3)


def test_butterworth_corner():
    freq = np.logspace(6, 8, 2001)
    level = 20 * np.log10(np.abs(fit.at(model.butterworth(), freq)))
    assert model.crossing(freq, level, -3.0103) == pytest.approx(25e6, rel=1e-4)


def test_crossing_fails_on_a_curve_that_never_falls():
    with pytest.raises(model.ModelError):
        model.crossing(np.logspace(6, 7, 10), np.zeros(10), -3.0103)


# the production test

def first_order(freq, corner_hz):
    return 1 / (1 + 1j * np.asarray(freq) / corner_hz)


def test_mode1_corner_of_a_known_pole():
    levels = testmode.gains_db(first_order(1e6, 14.5e6), first_order(testmode.MODE1_HZ, 14.5e6))
    # -3 dB against the gain at 1 MHz, which the pole itself lowers by 0.02 dB
    expected = 14.5e6 * math.sqrt(1 + 2 * (1e6 / 14.5e6) ** 2)
    assert testmode.mode1_corner(levels) == pytest.approx(expected, rel=2e-3)


def test_mode1_refuses_readings_that_rise_or_are_missing():
    with pytest.raises(testmode.ReadingError):
        testmode.mode1_corner(-testmode.gains_db(first_order(1e6, 14.5e6), first_order(testmode.MODE1_HZ, 14.5e6)))
    with pytest.raises(testmode.ReadingError):
        testmode.mode1_corner(np.zeros(5))
    with pytest.raises(testmode.ReadingError):
        testmode.gains_db(1.0, [1.0, float("nan")])


def test_mode2_peak_of_a_known_pair():
    f0, q = 22e6, 1.6

    def pair(freq):
        x = np.asarray(freq) / f0
        return 1 / (1 - x ** 2 + 1j * x / q)

    peak_hz, height_db = testmode.mode2_peak(testmode.gains_db(pair(1e6), pair(testmode.MODE2_HZ)))
    assert peak_hz == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * q ** 2)), rel=5e-3)
    assert height_db == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2))), abs=0.05)


def test_mode2_refuses_a_peak_at_the_edge():
    with pytest.raises(testmode.ReadingError, match="edge"):
        testmode.mode2_peak(-np.arange(len(testmode.MODE2_HZ), dtype=float))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_each_reading_moves_the_mapped_corner(index):
    readings = [14.3e6, 21.9e6, 4.8]
    base = testmode.mapped_corner(*readings)
    moved = list(readings)
    moved[index] *= 1.05
    change = testmode.mapped_corner(*moved) / base - 1
    # a reading that moves by 5% must move the answer by at least 0.1%, with the sign of a higher corner
    assert change > 1e-3


def test_mapping_fails_without_its_coefficients(tmp_path):
    garbled = tmp_path / "mapping.toml"
    garbled.write_text("[mapping]\nconstant = 1.0\nmode1 = oops\n")
    with pytest.raises(testmode.ReadingError):
        testmode.coefficients(garbled)
    with pytest.raises(testmode.ReadingError):
        testmode.coefficients(tmp_path / "absent.toml")
    with pytest.raises(testmode.ReadingError, match="missing"):
        testmode.mapped_corner(0.0, 21.9e6, 4.8)


# the deck runner

def test_deck_puts_the_corner_last_and_makes_includes_absolute():
    import spice

    text = spice.deck("switches", overrides={"out_dc": 1.6}, header="/run/header.spice",
                      netlist="/run/cells.spice")
    lines = text.splitlines()
    assert lines[-1] == ".end"
    assert lines[-3:-1] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param out_dc=1.6" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert all(Path(path).is_absolute() for path in includes)
    assert str(ROOT / "benches" / "supply.inc") in includes


def test_printed_reads_figures_and_refuses_an_error():
    import spice

    log = "Circuit: x\nron_c0 = 1.5728e+01\nnoise = text\n  coff_c0 = 1.7e-14\n"
    assert spice.printed(log) == {"ron_c0": pytest.approx(15.728), "coff_c0": pytest.approx(1.7e-14)}
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.printed(log + "Error: no such vector ron_c9\n")


def test_points_refuse_other_frequencies(tmp_path):
    import bench

    path = tmp_path / "points.txt"
    rows = ["frequency hre him"] + [f"{f:.6e} 1.0 0.0" for f in testmode.MODE1_HZ]
    path.write_text("\n".join(rows) + "\n")
    assert len(bench.points(path, testmode.MODE1_HZ)) == len(testmode.MODE1_HZ)
    with pytest.raises(Exception, match="test frequencies"):
        bench.points(path, testmode.MODE2_HZ)


# the records and the mapping's fit

def test_peaking_of_the_second_section_alone():
    import records

    corner = ideal_corner(1.0, 1.07)
    # the pole and biquad1 shrink to a flat buffer, leaving biquad2's pair
    corner = dataclasses.replace(corner, c0=1e-18, c1=(1e-18, corner.c1[1]), c2=(1e-18, corner.c2[1]))
    r, c1, c2, k = 2000.0, 5.9e-12, 0.9e-12, 1.07
    q = math.sqrt(c1 * c2) * r / (2 * r * c2 + r * c1 * (1 - k))
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))
    assert records.peaking_db(corner) == pytest.approx(expected, abs=0.02)
    assert records.peaking_db(ideal_corner(1.0, 1.0)) < 0.05


@pytest.mark.parametrize("side", [-0.3, 0.3])
def test_mode2_peak_between_readings_on_either_side(side):
    step = testmode.MODE2_HZ[1] - testmode.MODE2_HZ[0]
    top = testmode.MODE2_HZ[9] + side * step
    levels = 5.0 - ((testmode.MODE2_HZ - top) / step) ** 2
    peak_hz, height_db = testmode.mode2_peak(levels)
    assert peak_hz == pytest.approx(top, rel=1e-9)
    assert height_db == pytest.approx(5.0, abs=1e-9)


def test_mapping_fit_recovers_a_known_law():
    import derive_mapping

    generator = np.random.default_rng(3)
    f1 = generator.uniform(11e6, 18e6, 50)
    peak = generator.uniform(18e6, 25e6, 50)
    height = generator.uniform(4.0, 6.0, 50)
    corner = 1e6 * np.exp(0.1 + 0.4 * np.log(f1 / 1e6) + 0.65 * np.log(peak / 1e6) - 0.02 * height)
    terms, error = derive_mapping.fit(np.column_stack([f1, peak, height, corner]))
    assert terms == pytest.approx([0.1, 0.4, 0.65, -0.02], abs=1e-9)
    assert np.max(np.abs(error)) < 1e-12
