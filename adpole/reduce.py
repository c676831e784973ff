import itertools
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole.netlist import PARAMETERS

# kOhm, fF and ps: conductance in mS, capacitance in fF, time in ps
SCALE_G = 1e3
SCALE_C = 1e15
DEFLATION = 1e-10
COMPRESSION = 1e-6
PASSIVITY = 1e-12
BOX = 0.3
METHODS = ("document", "moment")


@dataclass
class Triplet:
    operator: str
    sigma: float
    u: np.ndarray
    v: np.ndarray
    residual: float


@dataclass
class Reduced:
    method: str
    V: np.ndarray
    Gr0: np.ndarray
    Grk: list
    Cr0: np.ndarray
    Crk: list
    sink_rows: np.ndarray
    span_residual: float
    nonpassive_vertices: int = 0
    vertex_detail: list = field(default_factory=list)

    @property
    def order(self):
        return self.V.shape[1]

    def G(self, p):
        return self.Gr0 + sum(value * matrix for value, matrix in zip(p, self.Grk))

    def C(self, p):
        return self.Cr0 + sum(value * matrix for value, matrix in zip(p, self.Crk))


def vertices(box=BOX):
    return [tuple(corner) for corner in itertools.product((-box, box), repeat=len(PARAMETERS))]


class Reducer:
    """One LU of the nominal internal conductance, shared by every Krylov and SVD step."""

    def __init__(self, netlist, scaled=True, q=4, r=2):
        self.netlist = netlist
        self.q = q
        self.r = r
        g_scale, c_scale = (SCALE_G, SCALE_C) if scaled else (1.0, 1.0)
        self.G0 = sp.csr_matrix(netlist.G0 * g_scale)
        self.Gk = [sp.csr_matrix(matrix * g_scale) for matrix in netlist.Gk]
        self.C0 = sp.csr_matrix(netlist.C0 * c_scale)
        self.Ck = [sp.csr_matrix(matrix * c_scale) for matrix in netlist.Ck]
        self.lu = spla.splu(sp.csc_matrix(self.G0[1:, 1:]))
        self.size = netlist.size - 1

    def solve(self, vector, trans="N"):
        return self.lu.solve(np.asarray(vector, dtype=float), trans=trans)

    def apply_A0(self, vector):
        return -self.solve(self.C0[1:, 1:] @ vector)

    def krylov(self):
        """Arnoldi block of A0 from R0 = -G0^-1 G_IP; returns the raw and the orthonormal vectors."""
        start = -self.solve(self.G0[1:, 0].toarray().ravel())
        raw = [start]
        basis = []
        vector = start
        for step in range(self.q):
            if step:
                vector = self.apply_A0(basis[-1])
                raw.append(vector)
            kept = orthogonalise(vector, basis)
            if kept is None:
                break
            basis.append(kept)
        return raw, basis

    def moments(self):
        """The unnormalised moments m_j of the internal response to a unit driver voltage."""
        vectors = [-self.solve(self.G0[1:, 0].toarray().ravel())]
        for _ in range(1, self.q):
            vectors.append(self.apply_A0(vectors[-1]))
        return vectors

    def operators(self):
        """M_k = -G0^-1 [G_k] and N_k = -G0^-1 [C_k], from full node vectors to internal ones."""
        shape = (self.size, self.size + 1)
        result = []
        for name, matrices in (("M", self.Gk), ("N", self.Ck)):
            for k, matrix in enumerate(matrices):
                rows = sp.csr_matrix(matrix[1:, :])
                result.append((
                    f"{name}_{PARAMETERS[k]}",
                    spla.LinearOperator(
                        shape,
                        matvec=lambda x, rows=rows: -self.solve(rows @ np.ravel(x)),
                        rmatvec=lambda y, rows=rows: -(rows.T @ self.solve(np.ravel(y), trans="T")),
                        dtype=float,
                    ),
                ))
        return result

    def rank_one(self, name, operator):
        start = np.ones(min(operator.shape)) / math.sqrt(min(operator.shape))
        u, s, vt = spla.svds(operator, k=1, v0=start, tol=0, solver="arpack")
        sigma = float(s[0])
        u = u[:, 0]
        v = vt[0]
        if not sigma > 0.0:
            raise ValueError(f"{name}: the rank-one SVD returned sigma {sigma}")
        residual = float(np.linalg.norm(operator.matvec(v) - sigma * u) / sigma)
        return Triplet(name, sigma, u, v, residual)

    def document_blocks(self):
        triplets = [self.rank_one(name, operator) for name, operator in self.operators()]
        blocks = []
        for triplet in triplets:
            vector = triplet.u
            for step in range(self.r):
                if step:
                    vector = self.apply_A0(vector)
                blocks.append(vector)
        return blocks, triplets

    def moment_blocks(self):
        """First-order parameter moments, compressed by an SVD at COMPRESSION of the largest."""
        moments = self.moments()
        full = [np.concatenate(([1.0], moments[0]))] + [np.concatenate(([0.0], m)) for m in moments[1:]]
        candidates = []
        operators = dict(self.operators())
        for k, layer in enumerate(PARAMETERS):
            conductance = operators[f"M_{layer}"]
            capacitance = operators[f"N_{layer}"]
            derivative = None
            for j, vector in enumerate(full):
                g_term = conductance.matvec(vector)
                c_term = capacitance.matvec(full[j - 1]) if j else np.zeros(self.size)
                candidates.extend([g_term, c_term])
                # exact d m_j / d p_k = M_k m_j + N_k m_(j-1) + A0 d m_(j-1)
                derivative = g_term + c_term + (self.apply_A0(derivative) if j else 0.0)
                candidates.append(derivative)
        matrix = np.column_stack([c / np.linalg.norm(c) for c in candidates if np.linalg.norm(c) > 0.0])
        left, singular, _ = np.linalg.svd(matrix, full_matrices=False)
        keep = singular > COMPRESSION * singular[0]
        return [left[:, i] for i in np.flatnonzero(keep)]

    def project(self, method, basis_internal, generated):
        V_internal = np.column_stack(basis_internal)
        span = span_residual(V_internal, generated)
        V = np.zeros((self.size + 1, V_internal.shape[1] + 1))
        V[0, 0] = 1.0
        V[1:, 1:] = V_internal
        netlist = self.netlist

        def congruence(matrix):
            return V.T @ (matrix @ V)

        reduced = Reduced(
            method=method,
            V=V,
            Gr0=congruence(netlist.G0),
            Grk=[congruence(m) for m in netlist.Gk],
            Cr0=congruence(netlist.C0),
            Crk=[congruence(m) for m in netlist.Ck],
            sink_rows=V[netlist.sink_nodes(), :],
            span_residual=span,
        )
        reduced.vertex_detail = [passivity(reduced.G(p), reduced.C(p)) for p in vertices()]
        reduced.nonpassive_vertices = sum(1 for ok in reduced.vertex_detail if not ok)
        return reduced


def orthogonalise(vector, basis):
    """Twice Gram-Schmidt against basis; None when the rest is below DEFLATION of the original norm."""
    norm = np.linalg.norm(vector)
    if not norm > 0.0:
        return None
    rest = np.array(vector, dtype=float)
    for _ in range(2):
        for column in basis:
            rest -= (column @ rest) * column
    remaining = np.linalg.norm(rest)
    if remaining < DEFLATION * norm:
        return None
    return rest / remaining


def union(blocks):
    basis = []
    for vector in blocks:
        kept = orthogonalise(vector, basis)
        if kept is not None:
            basis.append(kept)
    return basis


def span_residual(V, generated):
    worst = 0.0
    for vector in generated:
        norm = np.linalg.norm(vector)
        if not norm > 0.0:
            raise ValueError("a generated basis vector is zero")
        worst = max(worst, np.linalg.norm(vector - V @ (V.T @ vector)) / norm)
    return float(worst)


def passivity(G, C, tolerance=PASSIVITY):
    """True when G and C are both positive semidefinite to tolerance times the largest eigenvalue."""
    for matrix in (G, C):
        values = np.linalg.eigvalsh((matrix + matrix.T) / 2.0)
        if not np.all(np.isfinite(values)):
            return False
        if values.min() < -tolerance * np.abs(values).max():
            return False
    return True


@dataclass
class Reduction:
    models: dict
    triplets: list
    krylov_order: int

    @property
    def svd_identity_residual(self):
        return max(triplet.residual for triplet in self.triplets)


def reduce(netlist, scaled=True, q=4, r=2, methods=METHODS):
    reducer = Reducer(netlist, scaled=scaled, q=q, r=r)
    raw, krylov = reducer.krylov()
    models = {}
    triplets = []
    for method in methods:
        if method == "document":
            blocks, triplets = reducer.document_blocks()
        elif method == "moment":
            blocks = reducer.moment_blocks()
        elif method == "prima":
            blocks = []
        else:
            raise ValueError(f"unknown reduction method {method}")
        basis = union(krylov + blocks)
        models[method] = reducer.project(method, basis, raw + blocks)
    return Reduction(models, triplets, len(krylov))
