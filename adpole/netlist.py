import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole.kit import KITS, LAYERS


def parameter_names(layers):
    """The width parameters of the layers, then their thickness parameters."""
    return tuple(f"w_{layer}" for layer in layers) + tuple(f"t_{layer}" for layer in layers)


WIDTHS = tuple(f"w_{layer}" for layer in LAYERS)
THICKNESSES = tuple(f"t_{layer}" for layer in LAYERS)
PARAMETERS = WIDTHS + THICKNESSES

# every kit has three routing layers, so a layer's place in its kit fixes its parameters' places in a point
LAYER_PLACE = {layer: place for description in KITS.values() for place, layer in enumerate(description.layers)}
SEGMENT_UM = 10.0
FD_STEP = 1e-3
SECOND_STEP = 1e-2
# a second difference below this share of the nominal matrix is rounding, not a term
SECOND_FLOOR = 1e-9

# the fringe term of the isolated-line formula of Sakurai and Tamaru grows as T^0.222
EDGE_EXPONENT = 0.222


def width_index(layer):
    if layer not in LAYER_PLACE:
        raise ValueError(f"layer {layer!r} is no routing layer of {' or '.join(KITS)}")
    return LAYER_PLACE[layer]


def thickness_index(layer):
    return width_index(layer) + len(WIDTHS)


def point(p):
    """A parameter point of all six values; a point of the three widths alone has nominal thickness."""
    values = tuple(float(value) for value in p)
    if len(values) == len(WIDTHS):
        values += (0.0,) * len(THICKNESSES)
    if len(values) != len(PARAMETERS):
        raise ValueError(f"a point needs {len(PARAMETERS)} values ({', '.join(PARAMETERS)}), got {len(values)}")
    return values


@dataclass(frozen=True)
class Segment:
    a: int
    b: int
    layer: str
    length_um: float
    width_um: float
    rpersq: float
    cap_area: float
    cap_edge: float

    def conductance(self, w=0.0, t=0.0):
        return self.width_um * (1.0 + w) * (1.0 + t) / (self.rpersq * self.length_um)

    def area_capacitance(self, w=0.0):
        return self.cap_area * self.width_um * (1.0 + w) * self.length_um

    def edge_capacitance(self, t=0.0):
        return 2.0 * self.cap_edge * (1.0 + t) ** EDGE_EXPONENT * self.length_um

    def capacitance(self, w=0.0, t=0.0):
        return self.area_capacitance(w) + self.edge_capacitance(t)

    def resistance_exact(self, w=0.0, t=0.0):
        return self.rpersq * self.length_um / (self.width_um * (1.0 + w) * (1.0 + t))

    def values(self, p):
        return p[width_index(self.layer)], p[thickness_index(self.layer)]


@dataclass(frozen=True)
class ViaCut:
    a: int
    b: int
    cut: str
    resistance: float


@dataclass
class Netlist:
    """Node-form variational net in S and F, kept as its Taylor terms about the nominal point.

    Gk and Ck hold the first derivatives in PARAMETERS order. G2 and C2 hold the second-order terms as
    (i, j, matrix), each adding p_i p_j matrix. Node 0 is the driver pin, the one port, and every
    capacitance is to ground.
    """

    nodes: list
    sinks: list
    segments: list
    vias: list
    sink_cap: float
    layers: tuple = LAYERS
    G0: sp.csr_matrix = None
    Gk: list = field(default_factory=list)
    C0: sp.csr_matrix = None
    Ck: list = field(default_factory=list)
    G2: list = field(default_factory=list)
    C2: list = field(default_factory=list)

    @property
    def size(self):
        return len(self.nodes)

    @property
    def parameters(self):
        return parameter_names(self.layers)

    def G(self, p, order=2):
        return taylor(self.G0, self.Gk, self.G2, point(p), order)

    def C(self, p, order=2):
        return taylor(self.C0, self.Ck, self.C2, point(p), order)

    def sink_nodes(self):
        return [node for _, node in self.sinks]

    def wire_capacitance(self, p=None):
        p = point(p or (0.0,) * len(PARAMETERS))
        return sum(segment.capacitance(*segment.values(p)) for segment in self.segments)


def taylor(nominal, first, second, p, order):
    if order not in (1, 2):
        raise ValueError(f"a Taylor model of order {order} is not built, only 1 and 2")
    result = nominal + sum(value * matrix for value, matrix in zip(p, first))
    if order == 2:
        result = result + sum(p[i] * p[j] * matrix for i, j, matrix in second)
    return result


def _clean(name):
    return "".join(ch if ch.isalnum() or ch == "_" else "_" for ch in name)


def build(case, tech, sink_cap):
    index = {}
    nodes = []

    def node(name):
        if name not in index:
            index[name] = len(nodes)
            nodes.append(name)
        return index[name]

    node(case.driver.node)
    segments = []
    vias = []
    for number, wire in enumerate(case.wires):
        layer = tech.layers[wire.layer]
        width = wire.width_um if wire.width_um is not None else layer.width
        count = max(1, math.ceil(wire.length_um / SEGMENT_UM - 1e-9))
        length = wire.length_um / count
        chain = [node(wire.node_a)]
        for position in range(1, count):
            chain.append(node(f"w{number}_{position}"))
        chain.append(node(wire.node_b))
        for a, b in zip(chain, chain[1:]):
            segments.append(Segment(a, b, wire.layer, length, width, layer.rpersq, layer.cap_area, layer.cap_edge))
    for via in case.vias:
        vias.append(ViaCut(node(via.node_a), node(via.node_b), via.cut, tech.cuts[via.cut]))
    sinks = [(pin.name, node(pin.node)) for pin in case.sinks]
    names = [_clean(name) for name in nodes]
    if len(set(names)) != len(names):
        raise ValueError(f"{case.path}: node names collide once written for SPICE")
    netlist = Netlist(names, sinks, segments, vias, sink_cap, tuple(tech.layers))
    netlist.G0, netlist.Gk, netlist.C0, netlist.Ck, netlist.G2, netlist.C2 = _stamp(netlist)
    return netlist


def _stamp(netlist):
    size = netlist.size
    layers = netlist.layers
    parameters = netlist.parameters
    rows, cols = [], []
    g0, gk = [], [[] for _ in parameters]
    gwt = {layer: [] for layer in layers}
    cap_nodes, c0, ck = [], [], [[] for _ in parameters]
    ctt = {layer: [] for layer in layers}

    def branch(a, b, value, layer):
        for i, j, sign in ((a, a, 1.0), (b, b, 1.0), (a, b, -1.0), (b, a, -1.0)):
            rows.append(i)
            cols.append(j)
            g0.append(sign * value)
            for k, name in enumerate(parameters):
                gk[k].append(sign * value if name in (f"w_{layer}", f"t_{layer}") else 0.0)
            for name in layers:
                gwt[name].append(sign * value if name == layer else 0.0)

    def ground(a, value, area, edge, layer):
        cap_nodes.append(a)
        c0.append(value)
        for k, name in enumerate(parameters):
            ck[k].append(area if name == f"w_{layer}" else edge * EDGE_EXPONENT if name == f"t_{layer}" else 0.0)
        for name in layers:
            ctt[name].append(edge * EDGE_EXPONENT * (EDGE_EXPONENT - 1.0) / 2.0 if name == layer else 0.0)

    # conductance is bilinear in (w, t), and the edge capacitance goes as (1 + t)^a
    for segment in netlist.segments:
        branch(segment.a, segment.b, segment.conductance(), segment.layer)
        area = segment.area_capacitance() / 2.0
        edge = segment.edge_capacitance() / 2.0
        ground(segment.a, area + edge, area, edge, segment.layer)
        ground(segment.b, area + edge, area, edge, segment.layer)
    for via in netlist.vias:
        branch(via.a, via.b, 1.0 / via.resistance, None)
    for node in netlist.sink_nodes():
        ground(node, netlist.sink_cap, 0.0, 0.0, None)

    def matrix(values, r, c):
        return sp.csr_matrix((values, (r, c)), shape=(size, size))

    G2 = [(width_index(layer), thickness_index(layer), matrix(gwt[layer], rows, cols)) for layer in layers]
    C2 = [(thickness_index(layer), thickness_index(layer), matrix(ctt[layer], cap_nodes, cap_nodes))
          for layer in layers]
    return (
        matrix(g0, rows, cols),
        [matrix(values, rows, cols) for values in gk],
        matrix(c0, cap_nodes, cap_nodes),
        [matrix(values, cap_nodes, cap_nodes) for values in ck],
        G2,
        C2,
    )


def assemble_exact(netlist, p):
    """G and C at the point p from the element values themselves, not from their Taylor terms."""
    p = np.asarray(point(p))
    segments = netlist.segments
    size = netlist.size
    a = np.array([segment.a for segment in segments], dtype=int)
    b = np.array([segment.b for segment in segments], dtype=int)
    w = p[[width_index(segment.layer) for segment in segments]] if segments else np.zeros(0)
    t = p[[thickness_index(segment.layer) for segment in segments]] if segments else np.zeros(0)
    width = np.array([segment.width_um for segment in segments])
    length = np.array([segment.length_um for segment in segments])
    g = width * (1.0 + w) * (1.0 + t) / (np.array([segment.rpersq for segment in segments]) * length)
    half = (np.array([segment.cap_area for segment in segments]) * width * (1.0 + w)
            + 2.0 * np.array([segment.cap_edge for segment in segments]) * (1.0 + t) ** EDGE_EXPONENT) * length / 2.0

    # vias join the segments as plain conductances, sinks as grounded capacitors
    a = np.concatenate([a, [via.a for via in netlist.vias]]).astype(int)
    b = np.concatenate([b, [via.b for via in netlist.vias]]).astype(int)
    g = np.concatenate([g, [1.0 / via.resistance for via in netlist.vias]])
    G = sp.csr_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                      shape=(size, size))
    sinks = np.array(netlist.sink_nodes(), dtype=int)
    nodes = np.concatenate([a[:len(segments)], b[:len(segments)], sinks]).astype(int)
    values = np.concatenate([half, half, np.full(len(sinks), netlist.sink_cap)])
    C = sp.csr_matrix((values, (nodes, nodes)), shape=(size, size))
    return G, C


def thickness_point(nominal, corner, layers=LAYERS):
    """The point whose thickness change gives each layer the corner tech's sheet resistance, widths nominal.

    Only RPERSQ is read, so vias and the dielectric stay nominal and the point is a thickness sample, not
    the kit's RC corner.
    """
    p = [0.0] * len(PARAMETERS)
    for layer in layers:
        p[thickness_index(layer)] = nominal.layers[layer].rpersq / corner.layers[layer].rpersq - 1.0
    return tuple(p)


def absent_layers(netlist):
    """Layers that carry no wire in the net, whose sensitivities are exactly zero."""
    used = {segment.layer for segment in netlist.segments}
    return [layer for layer in netlist.layers if layer not in used]


def _offset(steps):
    p = [0.0] * len(PARAMETERS)
    for index, value in steps:
        p[index] += value
    return p


def _relative(label, name, analytic, difference, floor=0.0):
    """Relative Frobenius difference, None where both are zero, an error where only one is.

    The difference counts as zero where its norm is at most floor, which is the rounding of its formula.
    """
    difference = sp.csr_matrix(difference)
    analytic_zero = not sp.csr_matrix(analytic).count_nonzero()
    difference_zero = not difference.count_nonzero() or spla.norm(difference) <= floor
    if analytic_zero != difference_zero:
        zero, other = ("analytic", "difference") if analytic_zero else ("difference", "analytic")
        raise ValueError(f"{label} of {name}: the {zero} matrix is zero and the {other} is not")
    if analytic_zero:
        return None
    value = spla.norm(difference - analytic) / spla.norm(analytic)
    if not math.isfinite(value):
        raise ValueError(f"{label} of {name}: the difference is not finite")
    return value


def sensitivity_fd_error(netlist, step=FD_STEP):
    """Largest relative Frobenius difference between G_k, C_k and central differences at +-step.

    A sensitivity whose analytic and difference matrices are both exactly zero belongs to a layer without
    wire and is left out. Where only one of the two is zero the check fails, naming the parameter.
    """
    worst = 0.0
    compared = 0
    for k, name in enumerate(netlist.parameters):
        g_plus, c_plus = assemble_exact(netlist, _offset([(k, step)]))
        g_minus, c_minus = assemble_exact(netlist, _offset([(k, -step)]))
        pairs = (("sensitivity G", netlist.Gk[k], g_plus, g_minus), ("sensitivity C", netlist.Ck[k], c_plus, c_minus))
        for label, analytic, high, low in pairs:
            value = _relative(label, name, analytic, (high - low) / (2.0 * step))
            if value is not None:
                worst = max(worst, value)
                compared += 1
    if not compared:
        raise ValueError("sensitivity check: the net has no wire on any layer")
    return worst


def second_differences(netlist, i, j, step=SECOND_STEP, points=5):
    """d2G/dp_i dp_j and d2C/dp_i dp_j by finite differences at +-step.

    A pure second derivative takes the five-point formula (or the three-point one, to show why it is not
    used), a cross derivative the four-point formula, which is exact for a bilinear element.
    """
    def at(*steps):
        return assemble_exact(netlist, _offset(steps))

    if i != j:
        pp, pm, mp, mm = (at((i, a * step), (j, b * step)) for a, b in ((1, 1), (1, -1), (-1, 1), (-1, -1)))
        return tuple((pp[n] - pm[n] - mp[n] + mm[n]) / (4.0 * step ** 2) for n in (0, 1))
    if points == 3:
        plus, middle, minus = at((i, step)), at(), at((i, -step))
        return tuple((plus[n] - 2.0 * middle[n] + minus[n]) / step ** 2 for n in (0, 1))
    if points != 5:
        raise ValueError(f"a pure second difference takes 3 or 5 points, not {points}")
    values = [at((i, k * step)) for k in (2, 1, 0, -1, -2)]
    return tuple((-values[0][n] + 16.0 * values[1][n] - 30.0 * values[2][n] + 16.0 * values[3][n] - values[4][n])
                 / (12.0 * step ** 2) for n in (0, 1))


def second_derivatives(netlist):
    """{(i, j): (d2G, d2C)} of the Taylor model, i <= j, zero where the model holds no term."""
    zero = sp.csr_matrix((netlist.size, netlist.size))
    found = {(i, j): [zero, zero] for i in range(len(PARAMETERS)) for j in range(i, len(PARAMETERS))}
    for n, terms in ((0, netlist.G2), (1, netlist.C2)):
        for i, j, matrix in terms:
            key = (min(i, j), max(i, j))
            found[key][n] = found[key][n] + (2.0 * matrix if i == j else matrix)
    return {key: tuple(value) for key, value in found.items()}


def second_order_fd_error(netlist, step=SECOND_STEP, points=5, pairs=None):
    """Largest relative Frobenius difference between the model's second derivatives and finite differences.

    pairs defaults to the terms the model holds, the w_k t_k cross terms and the t_k squares of every layer.
    """
    analytic = second_derivatives(netlist)
    if pairs is None:
        pairs = [(width_index(layer), thickness_index(layer)) for layer in netlist.layers]
        pairs += [(thickness_index(layer), thickness_index(layer)) for layer in netlist.layers]
    worst = 0.0
    compared = 0
    for i, j in pairs:
        key = (min(i, j), max(i, j))
        differences = second_differences(netlist, key[0], key[1], step, points)
        name = f"{netlist.parameters[key[0]]} {netlist.parameters[key[1]]}"
        for label, exact, difference, nominal in zip(("second derivative G", "second derivative C"), analytic[key],
                                                     differences, (netlist.G0, netlist.C0)):
            value = _relative(label, name, exact, difference, SECOND_FLOOR * spla.norm(nominal))
            if value is not None:
                worst = max(worst, value)
                compared += 1
    if not compared:
        raise ValueError("second-order check: the net has no wire on any layer")
    return worst


def taylor_table(netlist, value=0.3):
    """Errors of the first- and second-order models against the exact elements of one segment of each layer.

    Rows are keyed (layer, w, t) at w = +-value, t = +-value and the four corners of the (w, t) square; a
    layer without wire has the row None. Each row holds the relative error of conductance, of the whole
    segment capacitance and of its edge term, each of the first- and second-order Taylor models, and of
    resistance in its own Taylor forms, R0 (1 - p) and R0 (1 - p + p^2) along an axis and
    R0 (1 - w - t) and R0 (1 - w - t + w^2 + w t + t^2) at a corner.
    """
    points = [(value, 0.0), (-value, 0.0), (0.0, value), (0.0, -value)]
    points += [(a, b) for a in (value, -value) for b in (value, -value)]
    a = EDGE_EXPONENT
    rows = {}
    for layer in netlist.layers:
        segment = next((s for s in netlist.segments if s.layer == layer), None)
        for w, t in points:
            if segment is None:
                rows[(layer, w, t)] = None
                continue
            g0 = segment.conductance()
            g = segment.conductance(w, t)
            edge0 = segment.edge_capacitance()
            edge = segment.edge_capacitance(t)
            edge_first = edge0 * (1.0 + a * t)
            edge_second = edge0 * (1.0 + a * t + a * (a - 1.0) / 2.0 * t * t)
            area = segment.area_capacitance(w)
            r0 = segment.resistance_exact()
            r = segment.resistance_exact(w, t)
            rows[(layer, w, t)] = {
                "conductance_first": g0 * (1.0 + w + t) / g - 1.0,
                "conductance_second": g0 * (1.0 + w + t + w * t) / g - 1.0,
                "capacitance_first": (area + edge_first) / (area + edge) - 1.0,
                "capacitance_second": (area + edge_second) / (area + edge) - 1.0,
                "edge_first": edge_first / edge - 1.0,
                "edge_second": edge_second / edge - 1.0,
                "resistance_first": r0 * (1.0 - w - t) / r - 1.0,
                "resistance_second": r0 * (1.0 - w - t + w * w + w * t + t * t) / r - 1.0,
            }
    return rows


def internal(matrix):
    return matrix[1:, 1:]


def dominant_poles(G, C, count=3):
    """Poles -1/mu of the largest mu of C x = mu G x over all nodes but the driver, in 1/s."""
    G_internal = sp.csc_matrix(internal(G))
    C_internal = sp.csc_matrix(internal(C))
    size = G_internal.shape[0]
    if size <= count + 1:
        values = scipy.linalg.eigh(C_internal.toarray(), G_internal.toarray(), eigvals_only=True)
    else:
        values = spla.eigsh(C_internal, k=count, M=G_internal, which="LA", v0=np.ones(size),
                            return_eigenvectors=False)
    values = np.sort(values)[::-1][:count]
    return -1.0 / values
