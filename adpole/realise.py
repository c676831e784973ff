from pathlib import Path

import numpy as np

from adpole.netlist import PARAMETERS

PARAMS = " ".join(f"p_{layer}=0" for layer in PARAMETERS)


def number(value):
    return f"{value:.17g}"


def affine(coefficients):
    """The SPICE expression a0 + a1 p_met2 + a2 p_met3 + a3 p_met4, terms with a zero factor left out."""
    terms = [number(coefficients[0])]
    for coefficient, layer in zip(coefficients[1:], PARAMETERS):
        if coefficient != 0.0:
            terms.append(f"{number(coefficient)}*p_{layer}")
    return "{" + "+".join(terms).replace("+-", "-") + "}"


def ports(netlist):
    return [netlist.nodes[0]] + [netlist.nodes[node] for node in netlist.sink_nodes()]


def full_subcircuit(netlist, name, source):
    lines = [
        f"* full net {name}, written by adpole (adpole/realise.py) from {source}",
        f".subckt {name} {' '.join(ports(netlist))} params: {PARAMS}",
    ]
    nodes = netlist.nodes
    for index, segment in enumerate(netlist.segments):
        a, b = nodes[segment.a], nodes[segment.b]
        p = f"p_{segment.layer}"
        resistance = f"{{{number(segment.rpersq)}*{number(segment.length_um)}/({number(segment.width_um)}*(1+{p}))}}"
        half = (
            f"{{({number(segment.cap_area)}*{number(segment.width_um)}*(1+{p})+2*{number(segment.cap_edge)})"
            f"*{number(segment.length_um)}/2}}"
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


def _coefficients(base, slopes, i, j):
    return np.array([base[i, j]] + [slope[i, j] for slope in slopes])


def reduced_subcircuit(reduced, netlist, name, source):
    order = reduced.order
    states = [netlist.nodes[0]] + [f"s{index}" for index in range(1, order)]
    lines = [
        f"* {reduced.method} model {name} of order {order}, written by adpole (adpole/realise.py) from {source}",
        f".subckt {name} {' '.join(ports(netlist))} params: {PARAMS}",
    ]
    for label, base, slopes, element in (
        ("G", reduced.Gr0, reduced.Grk, "G"),
        ("C", reduced.Cr0, reduced.Crk, "C"),
    ):
        for i in range(order):
            row = sum(_coefficients(base, slopes, i, j) for j in range(order))
            for j in range(i + 1, order):
                branch = -_coefficients(base, slopes, i, j)
                if np.any(branch != 0.0):
                    lines.append(_element(element, f"{label}{i}_{j}", states[i], states[j], affine(branch)))
            if np.any(row != 0.0):
                lines.append(_element(element, f"{label}{i}", states[i], "0", affine(row)))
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
