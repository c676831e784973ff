import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from adpole.kit import KIT, describe
from adpole.stages import ALL_STAGES


JITTER = (0.85, 1.15)


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    node: str
    line: int


@dataclass(frozen=True)
class Wire:
    node_a: str
    node_b: str
    layer: str
    length_um: float
    width_um: float | None
    line: int


@dataclass(frozen=True)
class Via:
    node_a: str
    node_b: str
    cut: str
    line: int


@dataclass
class Case:
    path: Path
    header: str
    driver: Pin
    sinks: list[Pin]
    wires: list[Wire]
    vias: list[Via]

    def nodes(self) -> list[str]:
        """Every node, the driver's first, then in the order the file first names them."""
        mentions = [(pin.line, (pin.node,)) for pin in [self.driver, *self.sinks]]
        mentions += [(wire.line, (wire.node_a, wire.node_b)) for wire in self.wires]
        mentions += [(via.line, (via.node_a, via.node_b)) for via in self.vias]
        order = {self.driver.node: None}
        for _, names in sorted(mentions, key=lambda mention: mention[0]):
            for name in names:
                order.setdefault(name, None)
        return list(order)


# reader

def _number(path, line, field, text):
    try:
        value = float(text)
    except ValueError:
        raise CaseError(f"{path}:{line}: {field} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CaseError(f"{path}:{line}: {field} '{text}' must be a finite positive number")
    return value


def _fields(path, line, statement, fields, counts, usage):
    if len(fields) not in counts:
        raise CaseError(f"{path}:{line}: {statement} takes {usage}, found {len(fields) - 1} fields")


def case_kit(path) -> str:
    """The kit of the stage whose committed case is at path, the sky130 kit for any other file."""
    root = Path(__file__).resolve().parent.parent
    for stage in ALL_STAGES.values():
        if (root / stage.case).resolve() == Path(path).resolve():
            return stage.kit
    return KIT


def read_case(path, kit=None) -> Case:
    """The case at path, whose layers and cuts must be those of the kit, by default the kit of its stage."""
    path = Path(path)
    kit = case_kit(path) if kit is None else kit
    layers, cuts = describe(kit).layers, describe(kit).cuts
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: cannot read case file ({error})") from None

    lines = text.splitlines()
    if not lines:
        raise CaseError(f"{path}: empty case file")
    if not lines[0].lstrip().startswith("#"):
        raise CaseError(f"{path}:1: the first line must be a comment naming the generator and seed")
    header = lines[0].lstrip()[1:].strip()

    driver = None
    sinks = []
    wires = []
    vias = []
    pin_lines = {}
    first_mention = {}
    end = None

    for number, raw in enumerate(lines, start=1):
        fields = raw.split()
        if not fields or fields[0].startswith("#"):
            continue
        statement = fields[0]
        if end is not None:
            raise CaseError(f"{path}:{number}: statement '{statement}' after the end statement of line {end}")

        if statement == "end":
            _fields(path, number, "end", fields, (1,), "no fields")
            end = number

        elif statement == "pin":
            _fields(path, number, "pin", fields, (4,), "NAME NODE driver|sink")
            _, name, node, kind = fields
            if kind not in ("driver", "sink"):
                raise CaseError(f"{path}:{number}: unknown pin kind '{kind}', expected driver or sink")
            if name in pin_lines:
                raise CaseError(f"{path}:{number}: pin '{name}' repeats the pin of line {pin_lines[name]}")
            pin = Pin(name, node, number)
            if kind == "driver":
                if driver is not None:
                    raise CaseError(f"{path}:{number}: second driver '{name}', the driver is '{driver.name}' on line {driver.line}")
                driver = pin
            else:
                sinks.append(pin)
            pin_lines[name] = number
            first_mention.setdefault(node, number)

        elif statement == "wire":
            _fields(path, number, "wire", fields, (5, 6), "FROM TO LAYER LENGTH_UM [WIDTH_UM]")
            node_a, node_b, layer = fields[1:4]
            if layer not in layers:
                raise CaseError(f"{path}:{number}: unknown layer '{layer}', expected one of {', '.join(layers)}")
            length = _number(path, number, "length", fields[4])
            width = _number(path, number, "width", fields[5]) if len(fields) == 6 else None
            if node_a == node_b:
                raise CaseError(f"{path}:{number}: wire from node '{node_a}' to itself")
            wires.append(Wire(node_a, node_b, layer, length, width, number))
            first_mention.setdefault(node_a, number)
            first_mention.setdefault(node_b, number)

        elif statement == "via":
            _fields(path, number, "via", fields, (4,), "FROM TO CUT")
            node_a, node_b, cut = fields[1:4]
            if cut not in cuts:
                raise CaseError(f"{path}:{number}: unknown cut '{cut}', expected one of {', '.join(cuts)}")
            if node_a == node_b:
                raise CaseError(f"{path}:{number}: via from node '{node_a}' to itself")
            vias.append(Via(node_a, node_b, cut, number))
            first_mention.setdefault(node_a, number)
            first_mention.setdefault(node_b, number)

        else:
            raise CaseError(f"{path}:{number}: unknown statement '{statement}', expected pin, wire, via or end")

    # a file cut short loses its end statement, and perhaps part of its last number
    if end is None:
        raise CaseError(f"{path}: no end statement, so the file may be cut short")
    if driver is None:
        raise CaseError(f"{path}: no driver pin")
    if not sinks:
        raise CaseError(f"{path}: no sink pin")

    # reachability from the driver
    neighbours = {node: [] for node in first_mention}
    for element in [*wires, *vias]:
        neighbours[element.node_a].append(element.node_b)
        neighbours[element.node_b].append(element.node_a)
    reached = {driver.node}
    queue = deque([driver.node])
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    stranded = [node for node in first_mention if node not in reached]
    if stranded:
        node = stranded[0]
        line = first_mention[node]
        raise CaseError(
            f"{path}: node '{node}', first named on line {line}, cannot be reached from driver node "
            f"'{driver.node}' ({len(stranded)} unreachable node{'s' if len(stranded) > 1 else ''})"
        )

    return Case(path, header, driver, sinks, wires, vias)


# generator

def capacitance_per_um(tech, layer: str) -> float:
    """Wire capacitance in F/um at the LEF width, area and both edges."""
    if layer not in tech.layers:
        raise ValueError(f"technology has no layer {layer}")
    metal = tech.layers[layer]
    return metal.cap_area * metal.width + 2 * metal.cap_edge


def _branch_layer(level, layers):
    return layers[1] if level % 2 else layers[2]


class _Tree:
    def __init__(self, layers, cuts):
        self.count = 0
        self.elements = []
        self.sinks = []
        self.layers = layers
        self.cuts = cuts

    def node(self):
        self.count += 1
        return f"n{self.count}"

    def wire(self, node_a, layer, relative):
        node_b = self.node()
        self.elements.append(["wire", node_a, node_b, layer, relative])
        return node_b

    def via(self, node_a, cut):
        node_b = self.node()
        self.elements.append(["via", node_a, node_b, cut])
        return node_b

    def descend(self, node, upper, lower):
        # layers run bottom to top, and cuts[k] joins layers[k] to layers[k + 1]
        bottom, middle, top = self.layers
        lower_cut, upper_cut = self.cuts
        if (upper, lower) in ((top, middle), (middle, top)):
            return self.via(node, upper_cut)
        if (upper, lower) == (middle, bottom):
            return self.via(node, lower_cut)
        if (upper, lower) == (top, bottom):
            return self.via(self.via(node, upper_cut), lower_cut)
        raise ValueError(f"no via stack from {upper} to {lower}")


def _grow(tree, node, layer, level, levels):
    # lengths halve every second level, the trunk being level 0
    if level > levels:
        leg = tree.descend(node, layer, tree.layers[0])
        tree.sinks.append(tree.wire(leg, tree.layers[0], 0.5 ** (level // 2)))
        return
    branch = _branch_layer(level, tree.layers)
    start = tree.descend(node, layer, branch)
    for _ in range(2):
        end = tree.wire(start, branch, 0.5 ** (level // 2))
        _grow(tree, end, branch, level + 1, levels)


def generate(stage, tech, sink_cap: float) -> str:
    """Case text for one stage: an H-tree scaled so wire and sink capacitance add up to the target load."""
    sinks = stage.sinks
    if sinks < 2 or sinks & (sinks - 1):
        raise ValueError(f"stage {stage.name}: sink count {sinks} is not a power of two")
    if not math.isfinite(sink_cap) or sink_cap <= 0:
        raise ValueError(f"stage {stage.name}: sink capacitance {sink_cap!r} F must be finite and positive")
    target = stage.target_load_ff * 1e-15
    wire_load = target - sinks * sink_cap
    if wire_load <= 0:
        raise ValueError(
            f"stage {stage.name}: target load {stage.target_load_ff} fF leaves no wire capacitance "
            f"after {sinks} sinks of {sink_cap * 1e15:.6g} fF"
        )

    # topology
    description = describe(stage.kit)
    tree = _Tree(description.layers, description.cuts)
    top = description.layers[2]
    driver = tree.node()
    trunk = tree.via(tree.via(driver, description.cuts[0]), description.cuts[1])
    hub = tree.wire(trunk, top, 1.0)
    _grow(tree, hub, top, 1, sinks.bit_length() - 1)

    # jitter, then one scale for the target load
    wires = [element for element in tree.elements if element[0] == "wire"]
    rng = np.random.default_rng(stage.seed)
    for wire, factor in zip(wires, rng.uniform(*JITTER, size=len(wires))):
        wire[4] *= factor
    relative_load = sum(capacitance_per_um(tech, layer) * relative for _, _, _, layer, relative in wires)
    scale = wire_load / relative_load

    lines = [
        f"# generated by adpole nets (adpole/nets.py) for stage {stage.name}, seed {stage.seed}",
        f"# driver {stage.driver}, target load {stage.target_load_ff:g} fF with {sinks} sinks of {sink_cap * 1e15:.6g} fF",
        f"pin root {driver} driver",
    ]
    lines += [f"pin sink{index} {node} sink" for index, node in enumerate(tree.sinks)]
    for kind, node_a, node_b, *rest in tree.elements:
        if kind == "via":
            lines.append(f"via {node_a} {node_b} {rest[0]}")
        else:
            lines.append(f"wire {node_a} {node_b} {rest[0]} {rest[1] * scale:.6g}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def write_cases(root, tech, sink_cap: float, stages=None, kit=KIT) -> list[Path]:
    """Write and read back the case of each stage of the kit (all of them by default) under root.

    Every name is checked and every text generated before the first file is written.
    """
    known = {name: stage for name, stage in ALL_STAGES.items() if stage.kit == kit}
    stages = list(known.values() if stages is None else stages)
    unknown = [stage for stage in stages if isinstance(stage, str) and stage not in known]
    if unknown:
        names = ", ".join(repr(name) for name in unknown)
        raise ValueError(f"unknown stage{'s' if len(unknown) > 1 else ''} {names}, expected one of {', '.join(known)}")
    chosen = [known[stage] if isinstance(stage, str) else stage for stage in stages]
    texts = [(Path(root) / stage.case, generate(stage, tech, sink_cap)) for stage in chosen]

    # each file is read back under a temporary name before it replaces the committed case
    written = []
    for (path, text), stage in zip(texts, chosen):
        path.parent.mkdir(parents=True, exist_ok=True)
        fresh = path.with_name(path.name + ".new")
        fresh.write_text(text, encoding="utf-8")
        try:
            read_case(fresh, stage.kit)
        except CaseError:
            fresh.unlink()
            raise
        fresh.replace(path)
        written.append(path)
    return written
