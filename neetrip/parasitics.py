"""Net report of an extracted netlist: wiring capacitance, coupling, resistance and device capacitance."""

from collections import Counter, defaultdict
from dataclasses import dataclass, field
import math
from pathlib import Path
import re

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from . import characterise, circuit, simulate
from .errors import ToolError

SUPPLIES = ("vdd", "vss")
TERMINALS = ("drain", "gate", "source", "bulk")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# the values that derive() reads, with the drain current
OPERATING = ("id",) + characterise.OPERATING

COUPLINGS_SHOWN = 3


@dataclass(frozen=True)
class Transistor:
    name: str
    nodes: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    source: str
    cell: str
    ports: tuple
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def nodes(self):
        """Every node name in order of first appearance, the ports first."""
        seen = dict.fromkeys(self.ports)
        for transistor in self.transistors:
            seen.update(dict.fromkeys(transistor.nodes))
        for element in self.capacitors + self.resistors:
            seen.update(dict.fromkeys((element.first, element.second)))
        return list(seen)


@dataclass
class NetRow:
    net: str
    to_vss: float
    to_vdd: float
    couplings: dict
    inside: float
    resistors: int
    resistance: float
    between: tuple

    @property
    def coupling(self):
        return sum(self.couplings.values())

    @property
    def wiring(self):
        return self.to_vss + self.to_vdd + self.coupling

    def largest_couplings(self, count=COUPLINGS_SHOWN):
        ranked = sorted(self.couplings.items(), key=lambda item: (-item[1], item[0]))
        return ranked[:count]


@dataclass
class SupplyRow:
    net: str
    resistors: int
    fragments: int


def net_of(node):
    return node.split("__", 1)[0]


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def _logical_lines(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ToolError(f"{path} line {number} continues no line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_netlist(path):
    """The one subcircuit of a flat SPICE netlist: its transistors, capacitors and resistors."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"no netlist {path}")
    netlist = None
    closed = False
    for number, line in _logical_lines(path):
        words = line.lower().split()
        where = f"{path} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0]
        if keyword == ".subckt":
            if netlist is not None:
                raise ToolError(f"{where} opens a second subcircuit, and the netlist must be flat")
            if len(words) < 3:
                raise ToolError(f"{where} opens a subcircuit without ports")
            netlist = Netlist(str(path), words[1], tuple(words[2:]))
            continue
        if keyword == ".ends":
            if netlist is None or closed:
                raise ToolError(f"{where}: .ends without its .subckt")
            closed = True
            continue
        if keyword == ".end":
            continue
        if netlist is None or closed:
            raise ToolError(f"{where} lies outside the subcircuit: {line.strip()[:60]!r}")
        netlist_line(netlist, words, where, line)
    if netlist is None:
        raise ToolError(f"{path} holds no subcircuit")
    if not closed:
        raise ToolError(f"{path}: the subcircuit {netlist.cell} has no .ends")
    return netlist


def netlist_line(netlist, words, where, line):
    kind = words[0][0]
    if kind == "x":
        if len(words) < 6 or words[5] not in circuit.MODELS.values():
            raise ToolError(f"{where} is not a transistor of {' or '.join(circuit.MODELS.values())}: "
                            f"{line.strip()[:80]!r}")
        parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise ToolError(f"{where}: {word!r} is not a parameter")
            parameters[key] = value
        netlist.transistors.append(Transistor(words[0], tuple(words[1:5]), words[5], parameters))
        return
    if kind in "rc" and len(words) == 4:
        try:
            value = spice_number(words[3])
        except ValueError:
            raise ToolError(f"{where}: {words[3]!r} is not a value") from None
        if words[1] == words[2]:
            raise ToolError(f"{where}: {words[0]} joins {words[1]} to itself")
        if kind == "r" and value <= 0:
            raise ToolError(f"{where}: resistor {words[0]} has {value:g} ohm")
        if kind == "c" and value < 0:
            raise ToolError(f"{where}: capacitor {words[0]} has {value:g} F")
        element = Element(words[0], words[1], words[2], value)
        (netlist.resistors if kind == "r" else netlist.capacitors).append(element)
        return
    raise ToolError(f"{where} cannot be read: {line.strip()[:80]!r}")


def schematic_nets(schematic):
    if schematic.capacitors or schematic.resistors:
        element = (schematic.capacitors + schematic.resistors)[0]
        raise ToolError(f"{schematic.source}: {element.name} is not a transistor, and only transistors are summed")
    return schematic.nodes()


def check_extracted(extracted, schematic, nets):
    if extracted.cell != schematic.cell or extracted.ports != schematic.ports:
        raise ToolError(f"{extracted.source}: subcircuit {extracted.cell} ({' '.join(extracted.ports)}) is not the "
                        f"schematic's {schematic.cell} ({' '.join(schematic.ports)})")
    known = set(nets)
    for node in extracted.nodes():
        if net_of(node) not in known:
            raise ToolError(f"{extracted.source}: node {node} belongs to net {net_of(node)}, which the schematic "
                            "does not hold")
    for resistor in extracted.resistors:
        first, second = net_of(resistor.first), net_of(resistor.second)
        if first != second:
            raise ToolError(f"{extracted.source}: resistor {resistor.name} joins net {first} to net {second}")
    used = {node for transistor in extracted.transistors for node in transistor.nodes}
    used.update(node for element in extracted.capacitors + extracted.resistors
                for node in (element.first, element.second))
    present = {net_of(node) for node in used}
    for net in nets:
        if net not in present:
            raise ToolError(f"{extracted.source}: net {net} of the schematic is not in the extracted netlist")
    for port in extracted.ports:
        if port not in used:
            raise ToolError(f"{extracted.source}: port {port} is joined to nothing")


def net_nodes(extracted):
    nodes = defaultdict(list)
    for node in extracted.nodes():
        nodes[net_of(node)].append(node)
    return nodes


def _ends(nodes, resistors):
    index = {node: i for i, node in enumerate(nodes)}
    first = np.array([index[resistor.first] for resistor in resistors], dtype=int)
    second = np.array([index[resistor.second] for resistor in resistors], dtype=int)
    return index, first, second


def check_joined(net, nodes, resistors, source="netlist"):
    """Every fragment of a net must be joined to the others by its resistors."""
    index, first, second = _ends(nodes, resistors)
    size = len(nodes)
    graph = coo_matrix((np.ones(len(resistors)), (first, second)), shape=(size, size))
    count, labels = connected_components(graph, directed=False)
    if count > 1:
        main = np.bincount(labels).argmax()
        floating = [node for node in nodes if labels[index[node]] != main]
        raise ToolError(f"{source}: net {net} falls apart, {len(floating)} of its {size} fragments "
                        f"({', '.join(floating[:3])}) are joined to the rest by no resistor")


def largest_resistance(net, nodes, resistors, terminals, source="netlist"):
    """The largest effective resistance between two terminals of one net, and the two terminals.

    A floating fragment would read as an infinite resistance, so a net that falls apart is refused.
    """
    check_joined(net, nodes, resistors, source)
    index, first, second = _ends(nodes, resistors)
    conductance = np.array([1.0 / resistor.value for resistor in resistors])
    size = len(nodes)
    terminals = [node for node in nodes if node in terminals]
    if len(terminals) < 2:
        return 0.0, tuple(terminals)

    # grounded Laplacian with the first terminal as reference
    laplacian = np.zeros((size, size))
    np.add.at(laplacian, (first, first), conductance)
    np.add.at(laplacian, (second, second), conductance)
    np.add.at(laplacian, (first, second), -conductance)
    np.add.at(laplacian, (second, first), -conductance)
    reference = index[terminals[0]]
    keep = [i for i in range(size) if i != reference]
    columns = [index[node] - (index[node] > reference) for node in terminals[1:]]
    reduced = laplacian[np.ix_(keep, keep)]
    right = np.zeros((size - 1, len(columns)))
    right[columns, range(len(columns))] = 1.0
    potentials = np.linalg.solve(reduced, right)[columns]
    impedance = np.zeros((len(terminals), len(terminals)))
    impedance[1:, 1:] = potentials
    diagonal = np.diag(impedance)
    resistance = diagonal[:, None] + diagonal[None, :] - impedance - impedance.T
    i, j = np.unravel_index(np.argmax(resistance), resistance.shape)
    return float(resistance[i, j]), tuple(sorted((terminals[i], terminals[j])))


def wiring(extracted, signal_nets):
    """Capacitance of each signal net to each supply and to every other signal net, and inside the net."""
    ground = {net: dict.fromkeys(SUPPLIES, 0.0) for net in signal_nets}
    couplings = {net: defaultdict(float) for net in signal_nets}
    inside = dict.fromkeys(signal_nets, 0.0)
    for capacitor in extracted.capacitors:
        first, second = net_of(capacitor.first), net_of(capacitor.second)
        if first == second:
            if first in inside:
                inside[first] += capacitor.value
            continue
        for net, other in ((first, second), (second, first)):
            if net in SUPPLIES:
                continue
            if other in SUPPLIES:
                ground[net][other] += capacitor.value
            else:
                couplings[net][other] += capacitor.value
    return ground, {net: dict(values) for net, values in couplings.items()}, inside


def net_rows(extracted, schematic):
    nets = schematic_nets(schematic)
    check_extracted(extracted, schematic, nets)
    nodes = net_nodes(extracted)
    resistors = defaultdict(list)
    for resistor in extracted.resistors:
        resistors[net_of(resistor.first)].append(resistor)
    terminals = {node for transistor in extracted.transistors for node in transistor.nodes}
    terminals.update(extracted.ports)

    signal_nets = [net for net in nets if net not in SUPPLIES]
    ground, couplings, inside = wiring(extracted, signal_nets)
    rows, supplies = [], []
    for net in nets:
        if net in SUPPLIES:
            check_joined(net, nodes[net], resistors[net], extracted.source)
            supplies.append(SupplyRow(net, len(resistors[net]), len(nodes[net])))
            continue
        resistance, between = largest_resistance(net, nodes[net], resistors[net], terminals, extracted.source)
        rows.append(NetRow(net, ground[net]["vss"], ground[net]["vdd"], couplings[net], inside[net],
                           len(resistors[net]), resistance, between))
    return rows, supplies


def terminal_capacitances(raw, kind, width):
    """Capacitance at the gate, drain and source of one device, the other terminals held at AC ground."""
    values = characterise.derive(raw, kind, width)
    # the source total is the drain total of the same device with drain and source exchanged
    exchanged = dict(raw, cdd=raw["css"], cgdo=raw["cgso"], capbd=raw["capbs"])
    source = characterise.derive(exchanged, kind, width)["cdd"]
    return {"gate": float(values["cgg"]), "drain": float(values["cdd"]), "source": float(source)}


def device_terminals(schematic, nets):
    """Signal-net terminals of every transistor.

    The per-terminal sums hold only while each terminal of a device on a signal net is the device's only
    terminal there, so a device with two terminals on one signal net, or its bulk on one, is refused.
    """
    signal = set(nets) - set(SUPPLIES)
    devices = []
    for transistor in schematic.transistors:
        on_signal = [(terminal, node) for terminal, node in zip(TERMINALS, transistor.nodes) if node in signal]
        counts = Counter(net for _, net in on_signal)
        for terminal, net in on_signal:
            if terminal == "bulk":
                raise ToolError(f"{schematic.source}: {transistor.name} has its bulk on signal net {net}, "
                                "which the terminal sums do not cover")
            if counts[net] > 1:
                raise ToolError(f"{schematic.source}: {transistor.name} has two terminals on net {net}, "
                                "which the terminal sums do not cover")
        devices.append((transistor, on_signal))
    return devices


def finger_width(transistor, source):
    try:
        return spice_number(transistor.parameters["w"]) / spice_number(transistor.parameters.get("nf", "1"))
    except (KeyError, ValueError, ZeroDivisionError):
        raise ToolError(f"{source}: {transistor.name} has no valid w and nf") from None


def kind_of(model):
    return next(kind for kind, name in circuit.MODELS.items() if name == model)


def render(schematic, schematic_path, corner, bias, title=None):
    devices = []
    for index, transistor in enumerate(schematic.transistors):
        instance = f"@m.xdut.{transistor.name}.m{transistor.model}"
        devices.append({"vectors": [{"name": f"d{index}_{key}", "value": f"{instance}[{key}]"} for key in OPERATING]})
    sources = [{"port": port, "volts": f"{bias[port]:g}"} for port in schematic.ports if port in bias]
    title = title or (f"operating point of {schematic.cell} at {corner.name} for device capacitance, "
                      "written by neetrip parasitics")
    return simulate.TEMPLATES.get_template("parasitics.sp.j2").render(
        title=title, library=simulate.kit_library(), section=corner.process, temp=f"{corner.temp:g}",
        netlist=Path(schematic_path).resolve(), sources=sources, ports=schematic.ports, cell=schematic.cell,
        devices=devices)


def device_capacitance(schematic, schematic_path, corner, bias, folder):
    """Device capacitance at every signal net from one operating-point run of the schematic."""
    nets = schematic_nets(schematic)
    devices = device_terminals(schematic, nets)
    unknown = [port for port in bias if port not in schematic.ports]
    if unknown:
        raise ToolError(f"{schematic.source}: no port {unknown[0]} to bias")
    deck = render(schematic, schematic_path, corner, bias)
    result = simulate.run_job(simulate.Job(f"parasitics {corner.name}", Path(folder), deck))

    totals = {net: 0.0 for net in nets if net not in SUPPLIES}
    for index, (transistor, on_signal) in enumerate(devices):
        names = {key: f"d{index}_{key}" for key in OPERATING}
        missing = [name for name in names.values() if name not in result.figures]
        if missing:
            raise ToolError(f"parasitics {corner.name}: {missing[0]} of {transistor.name} was not printed, "
                            f"see {result.folder / 'run.txt'}")
        raw = {key: np.float64(result.figures[name]) for key, name in names.items()}
        raw["i"] = raw.pop("id")
        terminals = terminal_capacitances(raw, kind_of(transistor.model), finger_width(transistor, schematic.source))
        for terminal, net in on_signal:
            totals[net] += terminals[terminal]
    return totals


def rest_bias(spec, corner):
    """Supply at the corner, vth at the specification's threshold and vin at rest (the common mode)."""
    conditions = spec.conditions
    common_mode = conditions.input.common_mode_v
    return {"vdd": corner.vdd, "vss": 0.0, "vth": common_mode + conditions.threshold_above_common_mode_mv / 1000,
            "vin": common_mode}


def _femto(value):
    return f"{value * 1e15:.1f}"


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def report(rows, supplies, device, corner, bias, extracted_path, schematic_path):
    biased = ", ".join(f"{port} {volts:g} V" for port, volts in bias.items() if port != "vss")
    lines = [f"# Parasitics of {circuit.CELL}", "",
             f"Extracted netlist {extracted_path}, schematic {schematic_path}. The wiring capacitance is the sum of "
             "the extracted capacitors from every fragment of a net, to vss, to vdd and to the other signal nets. "
             f"Device capacitance is taken at the operating point at {corner.name} ({biased}, other ports "
             "unloaded). The largest resistance lies between two nodes of the net that a transistor terminal or "
             "a port touches.", "",
             "| Net | To vss (fF) | To vdd (fF) | Coupling (fF) | Wiring (fF) | Devices (fF) | Resistors "
             "| Largest R (ohm) | Largest couplings |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        largest = ", ".join(f"{net} {_femto(value)} fF" for net, value in row.largest_couplings())
        lines.append(f"| {row.net} | {_femto(row.to_vss)} | {_femto(row.to_vdd)} | {_femto(row.coupling)} "
                     f"| {_femto(row.wiring)} | {_femto(device[row.net])} | {row.resistors} "
                     f"| {row.resistance:.1f} | {largest} |")
    lines.append("")
    inside = [row for row in rows if row.inside > 0]
    if inside:
        lines += ["Capacitors between two fragments of one net are left out of every sum: "
                  + ", ".join(f"{row.net} {_femto(row.inside)} fF" for row in inside) + ".", ""]
    for supply in supplies:
        lines.append(f"{supply.net}: {_count(supply.resistors, 'resistor')} over "
                     f"{_count(supply.fragments, 'fragment node')}.")
    return "\n".join(lines) + "\n"


def run(spec, extracted_path, schematic_path, corner, work):
    schematic = read_netlist(schematic_path)
    extracted = read_netlist(extracted_path)
    rows, supplies = net_rows(extracted, schematic)
    bias = rest_bias(spec, corner)
    device = device_capacitance(schematic, schematic_path, corner, bias, Path(work) / corner.name)
    return report(rows, supplies, device, corner, bias, extracted_path, schematic_path)


SHORT_OHMS = 1e-3


@dataclass
class Edits:
    """What-if edits of an extracted netlist, each by net name."""
    short: frozenset = frozenset()
    below_ohms: float = math.inf
    drop: frozenset = frozenset()
    drop_pairs: frozenset = frozenset()


def what_if(extracted_path, schematic_path, edits, out):
    """Writes the extracted netlist with the resistors of the named nets shorted and chosen capacitors removed.

    A resistor is replaced by 1 mohm rather than removed, so that no node is renamed or left floating.
    Returns the counts of resistors shorted and capacitors removed; an edit that names a net the schematic
    lacks, or that changes nothing, is refused.
    """
    extracted_path = Path(extracted_path)
    schematic = read_netlist(schematic_path)
    nets = set(schematic_nets(schematic))
    check_extracted(read_netlist(extracted_path), schematic, sorted(nets))
    named = set(edits.short) | set(edits.drop) | {net for pair in edits.drop_pairs for net in pair}
    unknown = sorted(named - nets - {"all"})
    if unknown:
        raise ToolError(f"no net {unknown[0]} in {schematic_path}")

    def chosen(net, names):
        return net in names or "all" in names

    shorted = removed = 0
    lines = []
    for number, line in _logical_lines(extracted_path):
        words = line.split()
        if words and words[0][0].lower() == "r" and len(words) == 4:
            if chosen(net_of(words[1].lower()), edits.short) and spice_number(words[3]) < edits.below_ohms:
                line = f"{words[0]} {words[1]} {words[2]} {SHORT_OHMS:g}"
                shorted += 1
        elif words and words[0][0].lower() == "c" and len(words) == 4:
            pair = frozenset((net_of(words[1].lower()), net_of(words[2].lower())))
            if any(chosen(net, edits.drop) for net in pair) or pair in edits.drop_pairs:
                removed += 1
                continue
        lines.append(line)
    if not shorted and not removed:
        raise ToolError(f"the edits change nothing in {extracted_path}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines.insert(1, f"* what-if copy of {extracted_path}: {shorted} resistors shorted, {removed} capacitors "
                    "removed, written by neetrip whatif")
    out.write_text("\n".join(lines) + "\n")
    return shorted, removed
