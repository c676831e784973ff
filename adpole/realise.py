from pathlib import Path

import numpy as np

from adpole.netlist import EDGE_EXPONENT, PARAMETERS

PARAMS = " ".join(f"{name}=0" for name in PARAMETERS)


def number(value):
    return f"{value:.17g}"


def params(names=PARAMETERS):
    return " ".join(f"{name}=0" for name in names)


def polynomial(coefficients, pairs=(), names=PARAMETERS):
    """The SPICE expression a0 + sum a_k p_k + sum b_ij p_i p_j, terms with a zero factor left out.

    coefficients holds a0 and one a_k for each of the parameter names, then one b for each (i, j) of pairs.
    """
    first = len(names) + 1
    if len(coefficients) != first + len(pairs):
        raise ValueError(f"{len(coefficients)} coefficients for {first} Taylor terms and {len(pairs)} products")
    terms = [number(coefficients[0])]
    for coefficient, name in zip(coefficients[1:first], names):
        if coefficient != 0.0:
            terms.append(f"{number(coefficient)}*{name}")
    for coefficient, (i, j) in zip(coefficients[first:], pairs):
        if coefficient != 0.0:
            terms.append(f"{number(coefficient)}*{names[i]}*{names[j]}")
    return "{" + "+".join(terms).replace("+-", "-") + "}"


def ports(netlist):
    return [netlist.nodes[0]] + [netlist.nodes[node] for node in netlist.sink_nodes()]


def full_subcircuit(netlist, name, source):
    lines = [
        f"* full net {name}, written by adpole (adpole/realise.py) from {source}",
        f".subckt {name} {' '.join(ports(netlist))} params: {params(netlist.parameters)}",
    ]
    nodes = netlist.nodes
    for index, segment in enumerate(netlist.segments):
        a, b = nodes[segment.a], nodes[segment.b]
        w, t = f"w_{segment.layer}", f"t_{segment.layer}"
        resistance = (f"{{{number(segment.rpersq)}*{number(segment.length_um)}/"
                      f"({number(segment.width_um)}*(1+{w})*(1+{t}))}}")
        half = (
            f"{{({number(segment.cap_area)}*{number(segment.width_um)}*(1+{w})"
            f"+2*{number(segment.cap_edge)}*pow(1+{t},{EDGE_EXPONENT}))*{number(segment.length_um)}/2}}"
        )
        lines.append(f"R{index} {a} {b} {resistance}")
        lines.append(f"C{index}a {a} 0 {half}")
        lines.append(f"C{index}b {b} 0 {half}")
    for index, via in enumerate(netlist.vias):
        lines.append(f"Rv{index} {nodes[via.a]} {nodes[via.b]} {number(via.resistance)}")
    for index, (pin, node) in enumerate(netlist.sinks):
        lines.append(f"Cs{index} {nodes[node]} 0 {number(netlist.sink_cap)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _coefficients(base, slopes, seconds, i, j):
    return np.array([base[i, j]] + [slope[i, j] for slope in slopes] + [second[i, j] for second in seconds])


def reduced_subcircuit(reduced, netlist, name, source, taylor_order=2):
    """The reduced net as a subcircuit whose entries are its Taylor polynomial of the given order."""
    if taylor_order not in (1, 2):
        raise ValueError(f"a reduced subcircuit of Taylor order {taylor_order} is not written, only 1 and 2")
    order = reduced.order
    states = [netlist.nodes[0]] + [f"s{index}" for index in range(1, order)]
    lines = [
        f"* {reduced.method} model {name} of order {order}, Taylor terms of order {taylor_order}, "
        f"written by adpole (adpole/realise.py) from {source}",
        f".subckt {name} {' '.join(ports(netlist))} params: {params(netlist.parameters)}",
    ]
    for label, base, slopes, terms, element in (
        ("G", reduced.Gr0, reduced.Grk, reduced.Gr2, "G"),
        ("C", reduced.Cr0, reduced.Crk, reduced.Cr2, "C"),
    ):
        terms = terms if taylor_order == 2 else []
        pairs = [(i, j) for i, j, _ in terms]
        seconds = [matrix for _, _, matrix in terms]
        for i in range(order):
            row = sum(_coefficients(base, slopes, seconds, i, j) for j in range(order))
            for j in range(i + 1, order):
                branch = -_coefficients(base, slopes, seconds, i, j)
                if np.any(branch != 0.0):
                    lines.append(_element(element, f"{label}{i}_{j}", states[i], states[j],
                                          polynomial(branch, pairs, netlist.parameters)))
            if np.any(row != 0.0):
                lines.append(_element(element, f"{label}{i}", states[i], "0",
                                      polynomial(row, pairs, netlist.parameters)))
    for index, (pin, node) in enumerate(netlist.sinks):
        weights = reduced.sink_rows[index]
        terms = [f"{number(weight)}*v({states[state]})" for state, weight in enumerate(weights) if weight != 0.0]
        expression = "+".join(terms).replace("+-", "-") if terms else "0"
        lines.append(f"B{index} {netlist.nodes[node]} 0 V={expression}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _element(kind, name, a, b, value):
    # conductances are VCCS elements, because a reduced entry can pass through zero inside the box
    if kind == "G":
        return f"{name} {a} {b} {a} {b} {value}"
    return f"{name} {a} {b} {value}"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
