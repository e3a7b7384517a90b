#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, column, read_table, sections  # noqa: E402

CORNER_HZ = 24.8e6
Q1 = 0.618

# mim capacitor at tt: area and edge terms of cap_mim_m3_1
MIM_AREA = 2.0e-15
MIM_EDGE = 0.15e-15
WIDTHS = (20, 40, 20)


def ideal(freq):
    s = 1j * freq / CORNER_HZ
    return 1 / ((1 + s) * (1 + s / Q1 + s ** 2))


def network(freq, caps, fixed, active):
    """out1 over the source of the pole and biquad1, one side, from nodal analysis.

    active holds the follower's gain and output impedance with biquad2 attached, and gain1's input
    admittance, each measured at every frequency."""
    c0, c1, c2 = caps
    omega = 2j * math.pi * freq
    source, r1, r2 = fixed["r0"], fixed["r1"], fixed["r2"]
    switch = fixed["ron"]
    fringe = [fixed["fringe"] * mim_perimeter(value, width) for value, width in zip(caps, WIDTHS)]
    y0 = 1 / (switch + 1 / (omega * c0)) + omega * (fixed["cpole"] + fringe[0])
    y1 = 1 / (switch + 1 / (omega * c1))
    y2 = 1 / (switch + 1 / (omega * c2)) + omega * (fixed["cb"] + fringe[2]) + active["yin"]
    ya = omega * (fixed["ca"] + fringe[1])
    gain, zout = active["k"], active["zout"]
    result = np.empty(len(freq), complex)
    for index in range(len(freq)):
        # unknowns: pole node, a, b, out1
        matrix = np.array([
            [1 / source + y0[index] + 1 / r1, -1 / r1, 0, 0],
            [-1 / r1, 1 / r1 + 1 / r2 + y1[index] + ya[index], -1 / r2, -y1[index]],
            [0, -1 / r2, 1 / r2 + y2[index], 0],
            [0, -zout[index] * y1[index], -gain[index], 1 + zout[index] * y1[index]]])
        right = np.array([1 / source, 0, 0, 0])
        result[index] = np.linalg.solve(matrix, right)[3]
    return result


def ideal_caps(fixed, gain):
    """C0, C1 and C2 whose denominator equals the ideal sections', for ideal parts and a flat gain."""
    source, r1, r2 = fixed["r0"], fixed["r1"], fixed["r2"]
    omega = 2 * math.pi * CORNER_HZ
    target = np.array([1 / omega + 1 / (omega * Q1), 1 / omega ** 2 + 1 / (omega ** 2 * Q1), 1 / omega ** 3])

    def error(scaled):
        c0, c1, c2 = scaled * 1e-12
        first = c0 * source + c1 * (r1 + source) * (1 - gain) + c2 * (r1 + r2 + source)
        second = (c0 * c1 * r1 * source * (1 - gain) + c0 * c2 * (r1 + r2) * source
                  + c1 * c2 * r2 * (r1 + source))
        third = c0 * c1 * c2 * r1 * r2 * source
        return np.array([first, second, third]) / target - 1

    found = least_squares(error, np.array([4.0, 4.0, 2.0]), bounds=(0.1, 20))
    if np.max(np.abs(found.fun)) > 1e-6:
        raise MeasureError(f"the ideal sections have no positive capacitors for a gain of {gain:.4g}")
    return found.x * 1e-12


def solve(fixed, active, freq, start):
    band = freq <= 40e6

    def error(scaled):
        model = network(freq[band], scaled * 1e-12, fixed, active_band)
        target = ideal(freq[band])
        relative = model / abs(model[0]) * abs(target[0]) / target - 1
        return np.concatenate([relative.real, relative.imag])

    active_band = {name: values[band] for name, values in active.items()}
    found = least_squares(error, np.array(start) * 1e12, bounds=(0.1, 20))
    if not found.success:
        raise MeasureError(f"the solve did not converge: {found.message}")
    return found.x * 1e-12, np.max(np.abs(found.fun))


def solve_sections(fixed, active, freq, start, fmax=30e6):
    """Capacitors for which the block bench's fit of the modelled response reads the ideal sections."""
    target = np.array([CORNER_HZ / 1e6, CORNER_HZ / 1e6, Q1])

    def error(scaled):
        model = network(freq, scaled * 1e-12, fixed, active)
        try:
            found = sections(freq, model.real, model.imag, fmax)
        except MeasureError:
            return np.full(3, 10.0)
        return np.array([found["fp_mhz"], found["f0_mhz"], found["q"]]) / target - 1

    found = least_squares(error, np.array(start) * 1e12, bounds=(0.1, 20))
    return found.x * 1e-12, np.max(np.abs(found.fun))


def correct(fixed, active, freq, caps, measured, fmax=30e6):
    """One Newton step from the block bench's reading, with the slopes of the modelled fit."""
    target = np.array([CORNER_HZ / 1e6, CORNER_HZ / 1e6, Q1])

    def fit(values):
        model = network(freq, values, fixed, active)
        found = sections(freq, model.real, model.imag, fmax)
        return np.array([found["fp_mhz"], found["f0_mhz"], found["q"]])

    base = fit(caps)
    slopes = np.empty((3, 3))
    for index in range(3):
        moved = np.array(caps, float)
        moved[index] *= 1.01
        slopes[:, index] = (fit(moved) - base) / (0.01 * caps[index])
    return caps + np.linalg.solve(slopes, target - np.array(measured))


def mim_length(capacitance, width):
    return (capacitance - 2 * MIM_EDGE * width) / (MIM_AREA * width + 2 * MIM_EDGE)


def mim_perimeter(capacitance, width):
    return 2 * (width + mim_length(capacitance, width))


def main(argv=None):
    options = argparse.ArgumentParser(description="Capacitors of the input pole and biquad1 from the ideal sections.")
    options.add_argument("folder", type=Path, help="run folder of the biquad1_active bench")
    options.add_argument("--r0", type=float, default=1904, help="source plus r0, ohm")
    options.add_argument("--r1", type=float, default=1904)
    options.add_argument("--r2", type=float, default=5712)
    options.add_argument("--ron", type=float, default=16, help="capacitor switch, ohm")
    options.add_argument("--cpole", type=float, default=60e-15, help="pole node parasitics, F")
    options.add_argument("--ca", type=float, default=40e-15)
    options.add_argument("--cb", type=float, default=40e-15)
    options.add_argument("--fringe", type=float, default=0.48e-15,
                         help="wiring and fringe on each capacitor's top plate, F per um of perimeter")
    options.add_argument("--drawn", type=float, nargs=3, metavar=("C0", "C1", "C2"),
                         help="capacitors in place, pF, to correct from the block bench's reading")
    options.add_argument("--read", type=float, nargs=3, metavar=("FP", "F0", "Q"),
                         help="fp and f0 in MHz and Q read by the block bench with the capacitors in place")
    arguments = options.parse_args(argv)
    if (arguments.drawn is None) != (arguments.read is None):
        options.error("--drawn and --read go together")

    try:
        gains = read_table(arguments.folder / "k.txt")
        impedances = read_table(arguments.folder / "z.txt")
        freq = next(iter(gains.values()))
        active = {"k": column(gains, "kre") + 1j * column(gains, "kim"),
                  "yin": column(gains, "yre") + 1j * column(gains, "yim"),
                  "zout": column(impedances, "zre") + 1j * column(impedances, "zim")}
        fixed = {name: getattr(arguments, name) for name in ("r0", "r1", "r2", "ron", "cpole", "ca", "cb", "fringe")}
        start = ideal_caps(fixed, active["k"][0].real)
        caps, worst = solve(fixed, active, freq, start)
    except MeasureError as error:
        print(f"solve_biquad1.py: {error}", file=sys.stderr)
        return 1

    print(f"k1 = {active['k'][0].real:.4f}, ro = {active['zout'][0].real:.1f} ohm, worst error {100 * worst:.2f}%")
    print("ideal parts: " + ", ".join(f"{name} = {value * 1e12:.4f} pF" for name, value in zip(("c0", "c1", "c2"), start)))
    print("closest response: " + ", ".join(f"{name} = {value * 1e12:.4f} pF" for name, value in zip(("c0", "c1", "c2"), caps)))
    caps, worst = solve_sections(fixed, active, freq, start)
    print(f"sections fitted as on the block bench, worst error {100 * worst:.2f}%:")
    for name, value, width in zip(("c0", "c1", "c2"), caps, WIDTHS):
        print(f"{name} = {value * 1e12:.4f} pF, {width} x {mim_length(value, width):.2f} um")
    if arguments.drawn:
        caps = correct(fixed, active, freq, np.array(arguments.drawn) * 1e-12, arguments.read)
        print("corrected from the block bench:")
        for name, value, width in zip(("c0", "c1", "c2"), caps, WIDTHS):
            print(f"{name} = {value * 1e12:.4f} pF, {width} x {mim_length(value, width):.2f} um")
    if worst > 0.01:
        print("solve_biquad1.py: the fitted sections miss the ideal ones by over 1%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
