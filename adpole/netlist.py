import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole.kit import LAYERS as PARAMETERS

SEGMENT_UM = 10.0
FD_STEP = 1e-3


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

    def conductance(self, p=0.0):
        return self.width_um * (1.0 + p) / (self.rpersq * self.length_um)

    def capacitance(self, p=0.0):
        return (self.cap_area * self.width_um * (1.0 + p) + 2.0 * self.cap_edge) * self.length_um

    def resistance_exact(self, p=0.0):
        return self.rpersq * self.length_um / (self.width_um * (1.0 + p))


@dataclass(frozen=True)
class ViaCut:
    a: int
    b: int
    cut: str
    resistance: float


@dataclass
class Netlist:
    """Node-form variational net: G(p) = G0 + sum p_k G_k, C(p) likewise, in S and F.

    Node 0 is the driver pin, the one port. Capacitances are all to ground.
    """

    nodes: list
    sinks: list
    segments: list
    vias: list
    sink_cap: float
    G0: sp.csr_matrix = None
    Gk: list = field(default_factory=list)
    C0: sp.csr_matrix = None
    Ck: list = field(default_factory=list)

    @property
    def size(self):
        return len(self.nodes)

    def G(self, p):
        return self.G0 + sum(value * matrix for value, matrix in zip(p, self.Gk))

    def C(self, p):
        return self.C0 + sum(value * matrix for value, matrix in zip(p, self.Ck))

    def sink_nodes(self):
        return [node for _, node in self.sinks]

    def wire_capacitance(self, p=(0.0, 0.0, 0.0)):
        return sum(segment.capacitance(p[PARAMETERS.index(segment.layer)]) for segment in self.segments)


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
    netlist = Netlist(names, sinks, segments, vias, sink_cap)
    netlist.G0, netlist.Gk, netlist.C0, netlist.Ck = _stamp(netlist)
    return netlist


def _stamp(netlist):
    size = netlist.size
    rows, cols = [], []
    g0, gk = [], [[] for _ in PARAMETERS]
    cap_nodes, c0, ck = [], [], [[] for _ in PARAMETERS]

    def branch(a, b, value, slope, layer):
        for i, j, sign in ((a, a, 1.0), (b, b, 1.0), (a, b, -1.0), (b, a, -1.0)):
            rows.append(i)
            cols.append(j)
            g0.append(sign * value)
            for k, name in enumerate(PARAMETERS):
                gk[k].append(sign * slope if name == layer else 0.0)

    def ground(a, value, slope, layer):
        cap_nodes.append(a)
        c0.append(value)
        for k, name in enumerate(PARAMETERS):
            ck[k].append(slope if name == layer else 0.0)

    for segment in netlist.segments:
        g = segment.conductance()
        branch(segment.a, segment.b, g, g, segment.layer)
        half = segment.capacitance() / 2.0
        slope = segment.cap_area * segment.width_um * segment.length_um / 2.0
        ground(segment.a, half, slope, segment.layer)
        ground(segment.b, half, slope, segment.layer)
    for via in netlist.vias:
        branch(via.a, via.b, 1.0 / via.resistance, 0.0, None)
    for node in netlist.sink_nodes():
        ground(node, netlist.sink_cap, 0.0, None)

    def matrix(values, r, c):
        return sp.csr_matrix((values, (r, c)), shape=(size, size))

    return (
        matrix(g0, rows, cols),
        [matrix(values, rows, cols) for values in gk],
        matrix(c0, cap_nodes, cap_nodes),
        [matrix(values, cap_nodes, cap_nodes) for values in ck],
    )


def assemble_exact(netlist, p):
    """G and C at widths p, from the resistances R = Rsq L / w, not from the affine form."""
    size = netlist.size
    G = sp.lil_matrix((size, size))
    C = sp.lil_matrix((size, size))
    for segment in netlist.segments:
        value = p[PARAMETERS.index(segment.layer)]
        g = 1.0 / segment.resistance_exact(value)
        a, b = segment.a, segment.b
        G[a, a] += g
        G[b, b] += g
        G[a, b] -= g
        G[b, a] -= g
        width = segment.width_um * (1.0 + value)
        half = (segment.cap_area * width + 2.0 * segment.cap_edge) * segment.length_um / 2.0
        C[a, a] += half
        C[b, b] += half
    for via in netlist.vias:
        g = 1.0 / via.resistance
        G[via.a, via.a] += g
        G[via.b, via.b] += g
        G[via.a, via.b] -= g
        G[via.b, via.a] -= g
    for node in netlist.sink_nodes():
        C[node, node] += netlist.sink_cap
    return G.tocsr(), C.tocsr()


def absent_layers(netlist):
    """Layers that carry no wire in the net, whose sensitivities are exactly zero."""
    used = {segment.layer for segment in netlist.segments}
    return [layer for layer in PARAMETERS if layer not in used]


def sensitivity_fd_error(netlist, step=FD_STEP):
    """Largest relative Frobenius difference between G_k, C_k and central differences.

    A sensitivity whose analytic and difference matrices are both exactly zero belongs to a layer without
    wire and is left out. Where only one of the two is zero the check fails, naming the layer.
    """
    worst = 0.0
    compared = 0
    for k, layer in enumerate(PARAMETERS):
        plus = [0.0] * len(PARAMETERS)
        minus = [0.0] * len(PARAMETERS)
        plus[k] = step
        minus[k] = -step
        g_plus, c_plus = assemble_exact(netlist, plus)
        g_minus, c_minus = assemble_exact(netlist, minus)
        pairs = (("G", netlist.Gk[k], g_plus, g_minus), ("C", netlist.Ck[k], c_plus, c_minus))
        for label, analytic, high, low in pairs:
            difference = sp.csr_matrix((high - low) / (2.0 * step))
            analytic_zero = not analytic.count_nonzero()
            difference_zero = not difference.count_nonzero()
            if analytic_zero != difference_zero:
                zero, other = ("analytic", "difference") if analytic_zero else ("difference", "analytic")
                raise ValueError(f"sensitivity {label} of {layer}: the {zero} matrix is zero and the {other} is not")
            if analytic_zero:
                continue
            worst = max(worst, spla.norm(difference - analytic) / spla.norm(analytic))
            compared += 1
    if not compared:
        raise ValueError("sensitivity check: the net has no wire on any layer")
    if not math.isfinite(worst):
        raise ValueError("sensitivity check gave a non-finite difference")
    return worst


def taylor_errors(netlist, p=0.3):
    """Per layer, the relative resistance error at +-p of the affine conductance and of R0 (1 - p).

    A layer without wire has the row None.
    """
    rows = {}
    for layer in PARAMETERS:
        segment = next((s for s in netlist.segments if s.layer == layer), None)
        for value in (-p, p):
            if segment is None:
                rows[(layer, value)] = None
                continue
            exact = segment.resistance_exact(value)
            conductance_form = 1.0 / segment.conductance(value)
            resistance_form = segment.resistance_exact(0.0) * (1.0 - value)
            rows[(layer, value)] = (conductance_form / exact - 1.0, resistance_form / exact - 1.0)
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
