import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import control
import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

from fit import at

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, falling  # noqa: E402

BOLTZMANN = 1.380649e-23
BUTTERWORTH_HZ = 25e6

# modes: 0 normal, 1 the pole and biquad1 at the pins, 2 biquad2 behind a flat first section


class ModelError(Exception):
    pass


@dataclass
class Stage:
    """A gain stage: its gain K(s) into the follower's gate, its input admittance, and its differential
    input-referred noise as a white density (V/rtHz) with a 1/f corner (Hz)."""
    gain: control.TransferFunction
    admittance: control.TransferFunction
    white: float
    corner_hz: float
    admittance_off: control.TransferFunction = None


@dataclass
class Follower:
    """A super source follower as a Thevenin source: open-circuit gain A(s) from its gate, output
    impedance Zo(s), and its differential input-referred noise."""
    gain: control.TransferFunction
    impedance: control.TransferFunction
    white: float
    corner_hz: float
    bandwidth_hz: float
    output_off: control.TransferFunction = None


@dataclass
class Corner:
    """Every parameter of the filter at one corner, each from a block bench or the cells' netlists.

    Resistances are in ohm and capacitances in F, on one side of the differential circuit. The source
    and the load are the bench's: 200 ohm per side, and 2 kohm differential with 1 pF per side."""
    name: str
    temp_c: float
    r0: float
    r1: tuple
    r2: tuple
    c0: float
    c1: tuple
    c2: tuple
    ground: dict
    gain: tuple
    follower: tuple
    ron: dict
    coff: dict
    test_c: dict
    source: float = 200.0
    load: float = 1000.0
    load_c: float = 1e-12

    def scaled(self, resistance=1.0, capacitance=1.0):
        """The same corner with every passive of the filter scaled, for spreads of the RC product."""
        return replace(self, r0=self.r0 * resistance, r1=tuple(r * resistance for r in self.r1),
                       r2=tuple(r * resistance for r in self.r2), c0=self.c0 * capacitance,
                       c1=tuple(c * capacitance for c in self.c1), c2=tuple(c * capacitance for c in self.c2),
                       ground={node: c * capacitance for node, c in self.ground.items()})


NODES = ("p", "p0", "a1", "b1", "s1", "s2", "o1", "a2", "b2", "o2")


@dataclass
class Network:
    """Admittances between the model's nodes at each frequency; "0" is ac ground."""
    freq: np.ndarray
    branches: list = field(default_factory=list)
    sources: list = field(default_factory=list)

    def add(self, one, other, admittance, noise=None):
        """noise is the branch's short-circuit current density squared, A^2/Hz, if it is a resistor."""
        self.branches.append((one, other, np.broadcast_to(admittance, self.freq.shape), noise))

    def follower(self, gate, out, gain, impedance):
        """out driven by gain * v(gate) behind impedance."""
        self.sources.append((gate, out, gain, impedance))

    def matrix(self, nodes):
        index = {node: position for position, node in enumerate(nodes)}
        matrix = np.zeros((len(self.freq), len(nodes), len(nodes)), complex)
        for one, other, admittance, _ in self.branches:
            for node, sign in ((one, 1), (other, -1)):
                if node in index:
                    matrix[:, index[node], index[node]] += admittance
                    partner = other if sign == 1 else one
                    if partner in index:
                        matrix[:, index[node], index[partner]] -= admittance
        for gate, out, gain, impedance in self.sources:
            matrix[:, index[out], index[out]] += 1 / impedance
            matrix[:, index[out], index[gate]] -= gain / impedance
        return matrix, index


def network(corner, freq, mode):
    """The half circuit of the whole filter in one mode, with the input at node "in"."""
    s = 2j * math.pi * np.asarray(freq, float)
    kt4 = 4 * BOLTZMANN * (corner.temp_c + 273.15)
    net = Network(np.asarray(freq, float))

    def resistor(one, other, value):
        net.add(one, other, 1 / value, kt4 / value)

    def capacitor(one, other, value):
        net.add(one, other, s * value)

    # source and input pole; c0 returns to ground through its switch
    resistor("in", "p", corner.source + corner.r0)
    capacitor("p", "p0", corner.c0)
    if mode == 2:
        capacitor("p0", "0", corner.coff["c0"])
    else:
        resistor("p0", "0", corner.ron["c0"])

    # biquad1: c1 to out1 through a pmos switch, c2 to ground through an nmos one
    resistor("p", "a1", corner.r1[0])
    resistor("a1", "b1", corner.r2[0])
    capacitor("a1", "s1", corner.c1[0])
    capacitor("b1", "s2", corner.c2[0])
    if mode == 2:
        capacitor("s1", "0", corner.coff["c1"])
        capacitor("s2", "0", corner.coff["c2"])
    else:
        resistor("s1", "o1", corner.ron["c1"])
        resistor("s2", "0", corner.ron["c2"])

    # biquad2, drawn, with its feedback capacitor to the pins
    resistor("o1", "a2", corner.r1[1])
    resistor("a2", "b2", corner.r2[1])
    capacitor("a2", "o2", corner.c1[1])
    capacitor("b2", "0", corner.c2[1])

    # wiring of every node, and the pins' load
    for node, value in corner.ground.items():
        capacitor(node, "0", value)
    resistor("o2", "0", corner.load)
    capacitor("o2", "0", corner.load_c)

    # gain stages load their inputs; each follower drives its section's output
    stage1, stage2 = corner.gain
    follower1, follower2 = corner.follower
    net.add("b1", "0", at(stage1.admittance, freq))
    net.add("b2", "0", at(stage2.admittance_off if mode == 1 else stage2.admittance, freq))
    net.follower("b1", "o1", at(stage1.gain, freq) * at(follower1.gain, freq), at(follower1.impedance, freq))
    if mode == 1:
        resistor("o1", "o2", corner.ron["test"])
        capacitor("o1", "0", corner.test_c["o1"])
        capacitor("o2", "0", corner.test_c["o2"])
        net.add("o2", "0", at(follower2.output_off, freq))
    else:
        net.follower("b2", "o2", at(stage2.gain, freq) * at(follower2.gain, freq), at(follower2.impedance, freq))
    return net


def density(block, freq):
    """Input-referred noise power density, V^2/Hz, of a stage or follower."""
    return block.white ** 2 * (1 + block.corner_hz / np.asarray(freq, float))


def solve(net):
    """Node voltages for 1 V at the input, and the matrix's inverse for the noise."""
    nodes = [node for node in NODES if any(node in (b[0], b[1]) for b in net.branches)]
    matrix, index = net.matrix(nodes)
    drive = np.zeros((len(net.freq), len(nodes)), complex)
    for one, other, admittance, _ in net.branches:
        for node, partner in ((one, other), (other, one)):
            if partner == "in" and node in index:
                drive[:, index[node]] += admittance
    inverse = np.linalg.inv(matrix)
    voltages = np.einsum("fij,fj->fi", inverse, drive)
    return voltages, inverse, index


def response(corner, freq, mode=0):
    """Differential output at the pins over the differential source, complex."""
    freq = np.asarray(freq, float)
    voltages, _, index = solve(network(corner, freq, mode))
    return voltages[:, index["o2"]]


def crossing(freq, magnitude_db, level_db):
    """The first frequency where a falling curve in dB crosses level_db, interpolated in log f."""
    try:
        return falling(freq, magnitude_db, level_db)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def corner_frequency(corner, mode=0, low=1e6, high=200e6):
    """-3 dB frequency against the gain at 100 kHz, refined by brentq on the model itself."""
    reference = abs(response(corner, [1e5], mode)[0])
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    start = crossing(grid, 20 * np.log10(np.abs(response(corner, grid, mode)) / reference), -3.0103)

    def error(freq):
        return abs(response(corner, [freq], mode)[0]) / reference - 1 / math.sqrt(2)

    return brentq(error, start / 1.05, start * 1.05, xtol=1.0)


def noise_contributions(corner, freq):
    """Differential output noise power density, V^2/Hz, of each group of sources in normal mode.

    Each side's resistors are independent, so their differential power is twice one side's. The active
    blocks' densities are differential already and enter once, each through the gain after its input."""
    freq = np.asarray(freq, float)
    net = network(corner, freq, 0)
    _, inverse, index = solve(net)
    out = index["o2"]
    powers = {"resistors": np.zeros(len(freq))}
    for one, other, _, noise in net.branches:
        if noise is None:
            continue
        transfer = np.zeros(len(freq), complex)
        if one in index:
            transfer += inverse[:, out, index[one]]
        if other in index:
            transfer -= inverse[:, out, index[other]]
        powers["resistors"] += 2 * np.abs(transfer) ** 2 * noise
    names = (("gain1", "ssf_p"), ("gain2", "ssf_n"))
    for (stage_name, follower_name), stage, follower, (_, node, _, impedance) in zip(
            names, corner.gain, corner.follower, net.sources):
        through = np.abs(inverse[:, out, index[node]] / impedance * at(follower.gain, freq)) ** 2
        powers[stage_name] = through * density(stage, freq) * np.abs(at(stage.gain, freq)) ** 2
        powers[follower_name] = through * density(follower, freq)
    return powers


def noise_density(corner, freq):
    """Differential output noise density, V/rtHz, in normal mode."""
    return np.sqrt(sum(noise_contributions(corner, freq).values()))


def noise_total(corner, low=10e3, high=100e6, points_per_decade=100):
    freq = np.logspace(math.log10(low), math.log10(high), int(points_per_decade * math.log10(high / low)) + 1)
    return math.sqrt(trapezoid(noise_density(corner, freq) ** 2, freq))


def butterworth(order=5, corner_hz=BUTTERWORTH_HZ):
    """The ideal low-pass as a control.TransferFunction."""
    omega = 2 * math.pi * corner_hz
    poles = [omega * complex(-math.sin(math.pi * (2 * k + 1) / (2 * order)),
                             math.cos(math.pi * (2 * k + 1) / (2 * order))) for k in range(order)]
    denominator = np.real(np.poly(poles))
    return control.tf([denominator[-1]], denominator)


def _system(system):
    if system is None:
        return None
    num, den = control.tfdata(system)
    return {"num": [float(x) for x in np.ravel(num[0][0])], "den": [float(x) for x in np.ravel(den[0][0])]}


def _tf(record):
    return None if record is None else control.tf(record["num"], record["den"])


def to_record(corner):
    """A corner's parameters as plain data, for the records that the model makes outside sign-off."""
    def block(item):
        return {key: (_system(value) if isinstance(value, control.TransferFunction) or value is None else value)
                for key, value in vars(item).items()}

    record = {key: value for key, value in vars(corner).items() if key not in ("gain", "follower")}
    record["gain"] = [block(item) for item in corner.gain]
    record["follower"] = [block(item) for item in corner.follower]
    return record


def from_record(record):
    def block(kind, data):
        return kind(**{key: (_tf(value) if isinstance(value, dict) else value) for key, value in data.items()})

    values = dict(record)
    values["gain"] = tuple(block(Stage, item) for item in record["gain"])
    values["follower"] = tuple(block(Follower, item) for item in record["follower"])
    for key in ("r1", "r2", "c1", "c2"):
        values[key] = tuple(values[key])
    return Corner(**values)
