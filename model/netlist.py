import re
from collections import defaultdict
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?$")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt(path, name):
    """The lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(line)
    raise NetlistError(f"no subcircuit {name} in {path}")


@dataclass(frozen=True)
class Device:
    model: str
    params: tuple

    def line(self, name, nodes):
        return f"x{name} {' '.join(nodes)} {self.model} " + " ".join(f"{k}={v}" for k, v in self.params)


@dataclass
class Passive:
    nodes: tuple
    kind: str
    device: Device = None
    value: float = None


def passives(lines):
    """Resistors and MIM capacitors of the kit, and plain capacitors, of one subcircuit's lines."""
    found = []
    for line in lines:
        words = line.split()
        head = words[0][0].lower()
        if head == "c":
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            found.append(Passive((words[1], words[2]), "C", value=spice_number(words[3])))
        elif head == "r":
            raise NetlistError(f"plain resistor, which the model does not read: {line}")
        elif head == "x":
            nets, model = nets_of(line)
            params = tuple(sorted(tuple(word.split("=", 1)) for word in words[1:] if "=" in word))
            if RESISTOR.match(model):
                found.append(Passive(tuple(nets[:2]), "R", Device(model, params)))
            elif model == CAPACITOR:
                found.append(Passive(tuple(nets[:2]), "C", Device(model, params)))
    return found


def nets_of(line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() in "cr":
        return positional[:2], None
    return positional[:-1], positional[-1]


def split(lines, outer, inner):
    """A drawn section's lines, split into its passives and its active blocks.

    outer holds the section's own nets and the supplies and bias lines; a kit resistor or capacitor, or
    a parasitic capacitor, with every net in outer is a passive of the section. A parasitic capacitor
    on any net of inner (the section's input and its first node) is one too, so that the active part
    reaches those nets through nothing. Every other line belongs to the active blocks."""
    active, passive = [], []
    for line in lines:
        nets, model = nets_of(line)
        kind = line[0].lower()
        is_passive_device = kind == "c" or (model is not None and (RESISTOR.match(model) or model == CAPACITOR))
        if kind == "c" and any(net in inner for net in nets):
            passive.append(line)
        elif is_passive_device and all(net in outer for net in nets):
            passive.append(line)
        else:
            active.append(line)
    for line in active:
        if any(net in inner for net in nets_of(line)[0]):
            raise NetlistError(f"an active line reaches the section's input: {line}")
    return active, passive


def measure_deck(devices):
    """Deck lines that read every distinct device's value at the header's corner, and the names that
    they print the values under.

    A resistor sits at 1 V on both ends over its body at 0 V, as the filter's do, and a capacitor is read
    at 20 MHz."""
    lines = ["hueline model: the value of every distinct passive device at the corner"]
    names = []
    for index, device in enumerate(devices):
        if RESISTOR.match(device.model):
            lines += [device.line(f"d{index}", [f"t{index}", f"b{index}", "0"]),
                      f"vt{index} t{index} 0 dc 1 ac 1", f"vb{index} b{index} 0 dc 1"]
        else:
            lines += [device.line(f"d{index}", [f"t{index}", "0"]), f"vt{index} t{index} 0 dc 1 ac 1"]
        names.append(f"value{index}")
    lines += [".control", "ac lin 1 20meg 20meg"]
    for index, device in enumerate(devices):
        if RESISTOR.match(device.model):
            lines.append(f"let value{index} = -1 / real(i(vt{index}))")
        else:
            lines.append(f"let value{index} = -imag(i(vt{index})) / (2 * pi * 20e6)")
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    lines += [".endc"]
    return lines, names


@dataclass
class HalfCircuit:
    """Passives on one side of the differential filter, on the model's node names; "0" is ac ground."""
    resistors: dict = field(default_factory=lambda: defaultdict(float))
    capacitors: dict = field(default_factory=lambda: defaultdict(float))

    def conductance(self, one, other):
        return self.resistors.get(tuple(sorted((one, other))), 0.0)

    def resistance(self, one, other):
        conductance = self.conductance(one, other)
        if conductance <= 0:
            raise NetlistError(f"no resistor between {one} and {other}")
        return 1 / conductance

    def capacitance(self, one, other="0"):
        return self.capacitors.get(tuple(sorted((one, other))), 0.0)


def fold(half, elements, nets, values):
    """Adds one cell's passives to the half circuit, as the mean of its two sides.

    nets maps the cell's p-side net names to model nodes and its n-side names to the same nodes with a
    leading "-". A capacitor between the two sides of one node counts twice to ground. One between a
    signal node and any net the map leaves out, or a node of the other side, goes to ground at the
    signal end, since those nets are supplies, bias lines or the insides of the active blocks."""
    def place(net):
        node = nets.get(net)
        if node is None:
            return None, 0
        return (node[1:], -1) if node.startswith("-") else (node, 1)

    for element in elements:
        value = element.value if element.value is not None else values[element.device]
        (one, sign_one), (other, sign_other) = place(element.nodes[0]), place(element.nodes[1])
        if element.kind == "R":
            if one is not None and other is not None and sign_one == sign_other and one != other:
                half.resistors[tuple(sorted((one, other)))] += 0.5 / value
            continue
        if one is not None and other is not None:
            if sign_one == sign_other:
                if one != other:
                    half.capacitors[tuple(sorted((one, other)))] += 0.5 * value
                continue
            if one == other:
                half.capacitors[tuple(sorted((one, "0")))] += 2 * value
                continue
        for node in (one, other):
            if node is not None:
                half.capacitors[tuple(sorted((node, "0")))] += 0.5 * value
    return half
