import math
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole.netlist import assemble_exact

ROOT = Path(__file__).resolve().parent.parent
NET = "clk"
PICO = 1e-12

C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
T_UNITS = {"FS": 1e-15, "PS": 1e-12, "NS": 1e-9, "US": 1e-6, "MS": 1e-3}
L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Terminals:
    """Instance pins at the ends of the net, named after the case file's pins."""

    driver: str
    driver_cell: str
    driver_pin: str
    sinks: tuple
    sink_cell: str
    sink_pin: str


def terminals(case, driver_cell, driver_pin, sink_cell, sink_pin):
    return Terminals(case.driver.name, driver_cell, driver_pin, tuple(pin.name for pin in case.sinks),
                     sink_cell, sink_pin)


def node_names(netlist, ends):
    """SPEF name of every netlist node: instance pins where the pins sit, NET:NUMBER elsewhere.

    OpenSTA takes an internal node only as net:number, so a case node nK keeps its number K and the
    nodes that netlist.build adds inside a wire are numbered on from the largest K, in netlist order.
    """
    numbers = {}
    for index, name in enumerate(netlist.nodes):
        match = re.fullmatch(r"n(\d+)", name)
        if match:
            numbers[index] = int(match.group(1))
    if len(set(numbers.values())) != len(numbers):
        raise SpefError("two case nodes carry the same number")
    following = max(numbers.values(), default=0) + 1
    names = []
    for index in range(len(netlist.nodes)):
        if index not in numbers:
            numbers[index] = following
            following += 1
        names.append(f"{NET}:{numbers[index]}")
    names[0] = f"{ends.driver}:{ends.driver_pin}"
    for (pin, node), instance in zip(netlist.sinks, ends.sinks):
        if pin != instance:
            raise SpefError(f"sink {pin} of the netlist is {instance} in the terminals")
        if node == 0 or not names[node].startswith(f"{NET}:"):
            raise SpefError(f"sink {pin} shares node {netlist.nodes[node]} with another pin")
        names[node] = f"{instance}:{ends.sink_pin}"
    return names


def _wire_groups(case, netlist):
    """Segments of each wire of the case, in the order netlist.build cut them."""
    position = {name: index for index, name in enumerate(netlist.nodes)}
    groups = []
    cursor = 0
    for wire in case.wires:
        start = cursor
        target = position[_clean(wire.node_b)]
        while cursor < len(netlist.segments) and netlist.segments[cursor].b != target:
            cursor += 1
        if cursor == len(netlist.segments):
            raise SpefError(f"{case.path}:{wire.line}: no segment of the netlist ends at {wire.node_b}")
        cursor += 1
        groups.append((wire, netlist.segments[start:cursor]))
    if cursor != len(netlist.segments):
        raise SpefError(f"{case.path}: the netlist has {len(netlist.segments) - cursor} segments past the last wire")
    return groups


def _clean(name):
    return "".join(ch if ch.isalnum() or ch == "_" else "_" for ch in name)


def text(case, netlist, p, ends, design, note=""):
    """The SPEF of the full net at the parameter point p, without the sink pin capacitance."""
    if len(p) != len(netlist.parameters):
        raise SpefError(f"point {p} does not give one value for each of {', '.join(netlist.parameters)}")
    names = node_names(netlist, ends)
    source = Path(case.path)
    try:
        source = source.resolve().relative_to(ROOT)
    except ValueError:
        pass

    # segments and vias, each with its case line
    caps = []
    resistors = []
    for wire, segments in _wire_groups(case, netlist):
        label = f"// wire {wire.node_a} {wire.node_b} {wire.layer} {wire.length_um:g}, {source}:{wire.line}"
        cap_lines = []
        res_lines = []
        for segment in segments:
            values = segment.values(p)
            half = segment.capacitance(*values) / 2.0 / PICO
            cap_lines += [(names[segment.a], half), (names[segment.b], half)]
            res_lines.append((names[segment.a], names[segment.b], segment.resistance_exact(*values)))
        caps.append((label, cap_lines))
        resistors.append((label, res_lines))
    for via, cut in zip(case.vias, netlist.vias):
        label = f"// via {via.node_a} {via.node_b} {via.cut}, {source}:{via.line}"
        resistors.append((label, [(names[cut.a], names[cut.b], cut.resistance)]))
    total = sum(value for _, group in caps for _, value in group)

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "adpole"',
        '*PROGRAM "adpole.spef"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        f"// full net of {source}{note}",
        "// " + " ".join(f"{name} {value!r}" for name, value in zip(netlist.parameters, p)),
        "",
        f"*D_NET {NET} {total:.12g}",
        "",
        "*CONN",
        f"*I {ends.driver}:{ends.driver_pin} O *D {ends.driver_cell}",
    ]
    lines += [f"*I {instance}:{ends.sink_pin} I *D {ends.sink_cell}" for instance in ends.sinks]
    lines += ["", "*CAP"]
    index = 0
    for label, group in caps:
        lines.append(label)
        for name, value in group:
            index += 1
            lines.append(f"{index} {name} {value:.12g}")
    lines += ["", "*RES"]
    index = 0
    for label, group in resistors:
        lines.append(label)
        for a, b, value in group:
            index += 1
            lines.append(f"{index} {a} {b} {value:.12g}")
    lines += ["*END", ""]
    return "\n".join(lines)


def path_for(corner, stage, sample, root=ROOT):
    return Path(root) / "build" / "spef" / corner / stage / f"{sample}.spef"


def write(path, case, netlist, p, ends, design, note=""):
    # written beside and renamed, because a bench and a table run may write the same file while OpenSTA reads it
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    partial.write_text(text(case, netlist, p, ends, design, note))
    os.replace(partial, path)
    return path


# reader

@dataclass
class Net:
    name: str
    total: float
    line: int
    pins: dict = field(default_factory=dict)
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


@dataclass
class Spef:
    path: Path
    units: dict
    nets: dict


_SECTIONS = ("*CONN", "*CAP", "*RES")


def _float(token, path, number, what):
    try:
        value = float(token)
    except ValueError:
        raise SpefError(f"{path}:{number}: {what} {token!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"{path}:{number}: {what} {token!r} is not finite")
    return value


def _unit(words, table, path, number):
    if len(words) != 3:
        raise SpefError(f"{path}:{number}: {words[0]} needs a number and a unit")
    scale = _float(words[1], path, number, words[0])
    unit = words[2].upper()
    if unit not in table:
        raise SpefError(f"{path}:{number}: {words[0]} unit {words[2]} is not one of {', '.join(table)}")
    return scale * table[unit]


def read(path):
    """Units and nets of a SPEF file, values in ohms and farads."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"{path}: cannot read: {error.strerror}") from None
    units = {}
    nets = {}
    net = None
    section = None
    tables = {"*T_UNIT": T_UNITS, "*C_UNIT": C_UNITS, "*R_UNIT": R_UNITS, "*L_UNIT": L_UNITS}
    for number, raw in enumerate(lines, 1):
        words = raw.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword in tables:
            units[keyword[1:]] = _unit(words, tables[keyword], path, number)
        elif keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{path}:{number}: *D_NET before the *END of net {net.name}")
            if len(words) != 3:
                raise SpefError(f"{path}:{number}: *D_NET needs a net name and a total capacitance")
            if "C_UNIT" not in units or "R_UNIT" not in units:
                raise SpefError(f"{path}:{number}: *D_NET before *C_UNIT and *R_UNIT")
            net = Net(words[1], _float(words[2], path, number, "total capacitance") * units["C_UNIT"], number)
            section = None
        elif keyword in _SECTIONS:
            if net is None:
                raise SpefError(f"{path}:{number}: {keyword} outside a *D_NET")
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise SpefError(f"{path}:{number}: *END outside a *D_NET")
            if net.name in nets:
                raise SpefError(f"{path}:{number}: net {net.name} is given twice")
            nets[net.name] = net
            net = None
            section = None
        elif net is None:
            continue
        elif section == "*CONN":
            if keyword not in ("*I", "*P") or len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise SpefError(f"{path}:{number}: *CONN line does not read as *I or *P, pin and direction")
            net.pins[words[1]] = words[2]
        elif section == "*CAP":
            if len(words) != 3:
                raise SpefError(f"{path}:{number}: *CAP line is not 'index node value' "
                                "(coupling capacitance is not read)")
            net.caps.append((words[1], _float(words[2], path, number, "capacitance") * units["C_UNIT"]))
        elif section == "*RES":
            if len(words) != 4:
                raise SpefError(f"{path}:{number}: *RES line is not 'index node node value'")
            net.resistors.append((words[1], words[2], _float(words[3], path, number, "resistance") * units["R_UNIT"]))
        else:
            raise SpefError(f"{path}:{number}: line {raw.strip()!r} lies in no *CONN, *CAP or *RES section")
    if net is not None:
        raise SpefError(f"{path}: net {net.name} from line {net.line} has no *END")
    if not nets:
        raise SpefError(f"{path}: no *D_NET found")
    return Spef(path, units, nets)


def _effective_resistance(edges, driver, sinks):
    """Resistance from the driver to each sink, with the driver grounded and 1 A drawn at the sink."""
    index = {}
    for a, b, _ in edges:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    missing = [name for name in [driver, *sinks] if name not in index]
    if missing:
        raise SpefError(f"no resistor reaches {', '.join(missing)}")
    size = len(index)
    rows, cols, values = [], [], []
    for a, b, resistance in edges:
        if resistance <= 0:
            raise SpefError(f"resistor {a} {b} has a value of {resistance} ohm")
        g = 1.0 / resistance
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = sp.csc_matrix((values, (rows, cols)), shape=(size, size))
    keep = [k for k in range(size) if k != index[driver]]
    reduced = matrix[keep][:, keep]
    try:
        factor = spla.splu(sp.csc_matrix(reduced))
    except RuntimeError:
        raise SpefError("the resistor network does not reach every node from the driver") from None
    result = {}
    for sink in sinks:
        excitation = np.zeros(len(keep))
        excitation[keep.index(index[sink])] = 1.0
        result[sink] = float(factor.solve(excitation)[keep.index(index[sink])])
    return result


def readback_error(path, netlist, p, ends):
    """Largest relative difference between a written SPEF and the netlist at widths p, with where it occurred.

    The total capacitance of the *D_NET line and the sum of the *CAP lines are both held against the
    netlist's wire capacitance, and the resistance from the driver pin to every sink against the
    netlist's own, computed from assemble_exact.
    """
    path = Path(path)
    spef = read(path)
    if NET not in spef.nets:
        raise SpefError(f"{path}: no *D_NET {NET}")
    net = spef.nets[NET]
    names = node_names(netlist, ends)
    driver = names[0]
    sinks = [names[node] for _, node in netlist.sinks]
    errors = {}

    # capacitance
    wire = netlist.wire_capacitance(p)
    errors[f"{path.name} total capacitance"] = abs(net.total - wire) / wire
    errors[f"{path.name} sum of *CAP"] = abs(sum(value for _, value in net.caps) - wire) / wire

    # resistance, driver pin to each sink
    written = _effective_resistance(net.resistors, driver, sinks)
    G, _ = assemble_exact(netlist, p)
    G = G.tocoo()
    edges = [(names[i], names[j], -1.0 / value) for i, j, value in zip(G.row, G.col, G.data) if i < j and value]
    expected = _effective_resistance(edges, driver, sinks)
    for sink in sinks:
        errors[f"{path.name} resistance {driver} to {sink}"] = abs(written[sink] - expected[sink]) / expected[sink]

    where = max(errors, key=errors.get)
    return errors[where], where


def readback_worst(paths, netlist, samples, ends):
    """Largest readback_error in percent over the width samples, with the file and item where it occurred."""
    worst = None
    for sample in samples:
        value, where = readback_error(paths[sample.name], netlist, sample.p, ends)
        if worst is None or value > worst[0]:
            worst = (value, where)
    if worst is None:
        raise SpefError("no SPEF was read back")
    return worst[0] * 100.0, worst[1]
