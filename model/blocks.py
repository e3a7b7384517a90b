import math
from pathlib import Path

import control
import numpy as np

import netlist
import spice
from fit import flicker, rational
from hueline_model import Corner, Follower, Stage

ROOT = spice.ROOT
FIT_HZ = 60e6

# the model's nodes for each cell's nets; an n-side net maps to its node with a leading "-".
# testmux's out1 side is left out, since the follower's own bench carries the test mux already
NETS = {
    "pole": {"inp": "in", "inn": "-in", "outp": "p", "outn": "-p", "cp": "p0", "cn": "-p0"},
    "biquad1": {"inp": "p", "inn": "-p", "ap": "a1", "an": "-a1", "bp": "b1", "bn": "-b1", "c1p": "s1",
                "c1n": "-s1", "c2p": "s2", "c2n": "-s2", "outp": "o1", "outn": "-o1"},
    "biquad2": {"inp": "o1", "inn": "-o1", "ap": "a2", "an": "-a2", "bp": "b2", "bn": "-b2", "outp": "o2",
                "outn": "-o2"},
    "testmux": {"outp": "o2", "outn": "-o2"},
}

# the ends of each designed element; every other capacitance goes to ground at its node
DESIGNED = {("in", "p"), ("p", "p0"), ("a1", "p"), ("a1", "b1"), ("a1", "s1"), ("b1", "s2"), ("a2", "o1"),
            ("a2", "b2"), ("a2", "o2"), ("0", "b2")}


# biquad2's own nets, supplies and bias lines, and the nets where its active part must not reach
SECTION2_NETS = {"inp", "inn", "ap", "an", "bp", "bn", "outp", "outn", "senp", "senn", "nb", "pb", "pc", "en",
                 "en_b", "vdda", "vss"}
SECTION2_INPUT = {"inp", "inn", "ap", "an"}


def cell_lines(netlist_path):
    """Each cell's lines: from the run's netlist, except biquad1, which the benches include from cells/
    since it is a wrapper of gain1 and ssf_p with its passives. biquad2 keeps its passives alone."""
    lines = {"pole": netlist.subckt(netlist_path, "pole"),
             "biquad1": netlist.subckt(ROOT / "cells" / "biquad1.spice", "biquad1"),
             "testmux": netlist.subckt(netlist_path, "testmux")}
    active, lines["biquad2"] = netlist.split(netlist.subckt(netlist_path, "biquad2"), SECTION2_NETS,
                                             SECTION2_INPUT)
    return lines, active


def write_active(folder, active):
    """biquad2 as drawn, less its resistors and capacitors, for the active bench of the second section."""
    path = Path(folder) / "biquad2_active.spice"
    path.write_text(".subckt biquad2_active bp bn outp outn senp senn nb pb pc en en_b vdda vss\n"
                    + "\n".join(active) + "\n.ends biquad2_active\n")
    return path


def passives(folder, header, lines):
    """One side's resistors and capacitors at the corner, each kit device simulated on its own."""
    elements = {name: netlist.passives(found) for name, found in lines.items()}
    devices = sorted({e.device for found in elements.values() for e in found if e.device is not None},
                     key=lambda d: (d.model, d.params))
    lines, names = netlist.measure_deck(devices)
    printed = spice.run("passives", folder, names, header=header, lines=lines)
    values = {device: printed[name] for device, name in zip(devices, names)}
    for device, value in values.items():
        if not value > 0:
            raise netlist.NetlistError(f"{device.model} reads {value} at this corner")

    half = netlist.HalfCircuit()
    for name, found in elements.items():
        netlist.fold(half, found, NETS[name], values)

    ground = {}
    for (one, other), value in half.capacitors.items():
        if (one, other) in DESIGNED:
            continue
        for node in (one, other):
            if node != "0":
                ground[node] = ground.get(node, 0.0) + value
    return {
        "r0": half.resistance("in", "p"), "r1": (half.resistance("p", "a1"), half.resistance("o1", "a2")),
        "r2": (half.resistance("a1", "b1"), half.resistance("a2", "b2")), "c0": half.capacitance("p", "p0"),
        "c1": (half.capacitance("a1", "s1"), half.capacitance("a2", "o2")),
        "c2": (half.capacitance("b1", "s2"), half.capacitance("b2", "0")), "ground": ground,
    }


def bandwidth(system):
    """The follower's bandwidth, as the lowest pole of its fitted gain."""
    return float(np.min(np.abs(control.poles(system)))) / (2 * math.pi)


def active(folder, name, off=False):
    """The gain stage and the follower of one section, from its active bench."""
    folder = Path(folder)
    freq, (gain, follower_gain, admittance) = spice.curves(folder / f"{name}_ac.txt", ("kre", "kim"),
                                                           ("are", "aim"), ("yre", "yim"))
    freq_z, impedance = spice.curve(folder / f"{name}_impedance.txt", "zre", "zim")

    # the gate's noise over k is the stage's; what the output adds over a is the follower's
    freq_n, gate = spice.curve(folder / f"{name}_gate_noise.txt", "onoise_spectrum")
    _, out = spice.curve(folder / f"{name}_out_noise.txt", "onoise_spectrum")
    k = np.interp(np.log(freq_n), np.log(freq), np.abs(gain))
    a = np.interp(np.log(freq_n), np.log(freq), np.abs(follower_gain))
    stage_white, stage_corner = flicker(freq_n, gate / k)
    own = out ** 2 / a ** 2 - gate ** 2
    if np.any(own <= 0):
        raise netlist.NetlistError(f"{name}: the follower's output noise is below what its gate brings")
    follower_white, follower_corner = flicker(freq_n, np.sqrt(own))

    stage = Stage(rational(freq, gain, 4, 4, FIT_HZ), rational(freq, admittance, 3, 2, FIT_HZ),
                  stage_white, stage_corner)
    follower_fit = rational(freq, follower_gain, 2, 2, FIT_HZ)
    follower = Follower(follower_fit, rational(freq_z, impedance, 2, 2, FIT_HZ), follower_white, follower_corner,
                        bandwidth(follower_fit))

    # switched off in mode 1
    if off:
        freq_off, admittance_off = spice.curve(folder / f"{name}_off.txt", "yre", "yim")
        stage.admittance_off = rational(freq_off, admittance_off, 3, 2, FIT_HZ)
        freq_off, output_off = spice.curve(folder / f"{name}_out_off.txt", "ore", "oim")
        follower.output_off = rational(freq_off, output_off, 3, 2, FIT_HZ)
    return stage, follower


def corner_parameters(name, folder, header, netlist_path, temp_c):
    """Runs every block bench at the header's corner and returns the model's parameters."""
    folder = Path(folder)
    lines, active_lines = cell_lines(netlist_path)
    values = passives(folder, header, lines)
    options = {"header": header, "netlist": netlist_path}

    first = spice.run("active1", folder, ["gate_dc", "out_dc"], **options)
    spice.run("active2", folder, ["gate_dc", "out_dc"], overrides={"in_dc": first["out_dc"]},
              extra=[write_active(folder, active_lines)], **options)
    switches = spice.run("switches", folder, ["ron_c0", "ron_c1", "ron_c2", "coff_c0", "coff_c1", "coff_c2"],
                         **options)
    test = spice.run("testpath", folder, ["ron_test", "c_out1", "c_pins", "c_out1_off"],
                     overrides={"out_dc": first["out_dc"]}, **options)

    stage1, follower1 = active(folder, "active1")
    stage2, follower2 = active(folder, "active2", off=True)
    return Corner(
        name=name, temp_c=temp_c, r0=values["r0"], r1=values["r1"], r2=values["r2"], c0=values["c0"],
        c1=values["c1"], c2=values["c2"], ground=values["ground"], gain=(stage1, stage2),
        follower=(follower1, follower2),
        ron={"c0": switches["ron_c0"], "c1": switches["ron_c1"], "c2": switches["ron_c2"], "test": test["ron_test"]},
        coff={key: switches[f"coff_{key}"] for key in ("c0", "c1", "c2")},
        # the open test switch loads out1 in the follower's bench already
        test_c={"o1": test["c_out1"] - test["c_out1_off"], "o2": test["c_pins"]})
