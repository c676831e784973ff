import itertools
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole.netlist import PARAMETERS, taylor

# kOhm, fF and ps: conductance in mS, capacitance in fF, time in ps
SCALE_G = 1e3
SCALE_C = 1e15
DEFLATION = 1e-10
COMPRESSION = 1e-6
CLUSTER = 1e-10
PASSIVITY = 1e-12
# operators whose matrices are equal or proportional to this share of their norm share one SVD
ALIKE = 1e-12
BOX = 0.3
# a layer of more elements goes to svds instead of the thin form
THIN_ELEMENTS = 2000
# a row sum of a sensitivity matrix below this share of the row's magnitude is rounding, not a grounded element
ROUNDING = 1e-12
METHODS = ("document", "moment")
BASELINES = ("prima",)

# document method orders of the tests and the study; a stage bench takes its own from baselines/shipped.csv
DOCUMENT_Q = 4
DOCUMENT_R = 2
DOCUMENT_TRIPLETS = 1
# the moment method keeps its own nominal block, whatever the document's orders
MOMENT_Q = 4


@dataclass
class Triplet:
    operator: str
    sigma: float
    u: np.ndarray
    v: np.ndarray
    residual: float
    multiplicity: int = 1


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
    Gr2: list = field(default_factory=list)
    Cr2: list = field(default_factory=list)
    nonpassive_vertices: int = 0
    vertex_detail: list = field(default_factory=list)
    first_order_nonpassive_vertices: int = 0
    convex_terms: list = field(default_factory=list)
    parameters: tuple = PARAMETERS

    @property
    def order(self):
        return self.V.shape[1]

    def G(self, p, order=2):
        return taylor(self.Gr0, self.Grk, self.Gr2, p, order)

    def C(self, p, order=2):
        return taylor(self.Cr0, self.Crk, self.Cr2, p, order)


class Sensitivity(spla.LinearOperator):
    """-G0^-1 times the internal rows of one sensitivity matrix, with the matrix's thin factors."""

    def __init__(self, reducer, name, matrix):
        self.reducer = reducer
        self.rows = sp.csr_matrix(matrix[1:, :])
        self.branches, self.weights = thin_factors(name, matrix)
        super().__init__(float, (reducer.size, reducer.size + 1))

    @property
    def elements(self):
        return self.branches.shape[1]

    def _matvec(self, x):
        return -self.reducer.solve(self.rows @ np.ravel(x))

    def _rmatvec(self, y):
        return -(self.rows.T @ self.reducer.solve(np.ravel(y), trans="T"))


def thin_factors(name, matrix):
    """B and d with matrix = B diag(d) B^T, for a symmetric sensitivity matrix.

    Every off-diagonal pair i < j is a branch e_i - e_j of weight -m_ij, and every row that sums to more
    than rounding is a grounded element e_i of weight equal to the sum.
    """
    matrix = sp.csr_matrix(matrix)
    if (matrix != matrix.T).nnz:
        raise ValueError(f"{name}: the sensitivity matrix is not symmetric")
    size = matrix.shape[0]
    upper = sp.triu(matrix, k=1).tocoo()
    kept = upper.data != 0.0
    rows, columns, values = upper.row[kept], upper.col[kept], upper.data[kept]
    sums = np.asarray(matrix.sum(axis=1)).ravel()
    magnitudes = np.asarray(abs(matrix).sum(axis=1)).ravel()
    grounded = np.flatnonzero(np.abs(sums) > ROUNDING * magnitudes)

    branch = np.arange(len(values))
    ground = len(values) + np.arange(len(grounded))
    entries = (
        np.concatenate([np.ones(len(values)), -np.ones(len(values)), np.ones(len(grounded))]),
        (np.concatenate([rows, columns, grounded]), np.concatenate([branch, branch, ground])),
    )
    B = sp.csr_matrix(entries, shape=(size, len(values) + len(grounded)))
    return B, np.concatenate([-values, sums[grounded]])


def check_values(name, s, count):
    if not len(s) or not s[0] > 0.0 or not np.all(np.isfinite(s)):
        raise ValueError(f"{name}: the SVD returned singular values {s[:3]}")
    if count > len(s):
        raise ValueError(f"{name}: {count} singular triplets asked for, the operator has {len(s)}")
    if not s[count - 1] > 0.0:
        raise ValueError(f"{name}: singular value {count} of the operator is zero")


def nearest(name, left, direction):
    """Weights over the orthonormal columns of left of the unit vector in their span nearest to direction."""
    weights = left.T @ direction
    norm = np.linalg.norm(weights)
    if not norm > 0.0:
        raise ValueError(f"{name}: the driver's response has no part in the cluster of {left.shape[1]} equal "
                         f"top singular values")
    return weights / norm


def vertices(box=BOX):
    return [tuple(corner) for corner in itertools.product((-box, box), repeat=len(PARAMETERS))]


class Reducer:
    """One LU of the nominal internal conductance, shared by every Krylov and SVD step."""

    def __init__(self, netlist, scaled=True, q=DOCUMENT_Q, r=DOCUMENT_R, triplets=DOCUMENT_TRIPLETS):
        self.netlist = netlist
        self.q = q
        self.r = r
        self.triplets = triplets
        g_scale, c_scale = (SCALE_G, SCALE_C) if scaled else (1.0, 1.0)
        self.G0 = sp.csr_matrix(netlist.G0 * g_scale)
        self.Gk = [sp.csr_matrix(matrix * g_scale) for matrix in netlist.Gk]
        self.C0 = sp.csr_matrix(netlist.C0 * c_scale)
        self.Ck = [sp.csr_matrix(matrix * c_scale) for matrix in netlist.Ck]
        self.lu = spla.splu(sp.csc_matrix(self.G0[1:, 1:]))
        self.size = netlist.size - 1
        self._operators = None

    def solve(self, vector, trans="N"):
        return self.lu.solve(np.asarray(vector, dtype=float), trans=trans)

    def apply_A0(self, vector):
        return -self.solve(self.C0[1:, 1:] @ vector)

    def krylov(self, count=None):
        """Arnoldi block of A0 from R0 = -G0^-1 G_IP; returns the raw and the orthonormal vectors."""
        count = self.q if count is None else count
        if count < 1:
            raise ValueError(f"a Krylov block needs at least one vector, {count} asked for")
        start = -self.solve(self.G0[1:, 0].toarray().ravel())
        raw = [start]
        basis = []
        vector = start
        for step in range(count):
            if step:
                vector = self.apply_A0(basis[-1])
                raw.append(vector)
            kept = orthogonalise(vector, basis)
            if kept is None:
                break
            basis.append(kept)
        return raw, basis

    def sensitivities(self):
        return [(f"{label}_{parameter}", matrix)
                for label, matrices in (("M", self.Gk), ("N", self.Ck))
                for parameter, matrix in zip(self.netlist.parameters, matrices)]

    def groups(self):
        """Names of the nonzero sensitivities, grouped where their matrices are equal or proportional.

        Gw_k and Gt_k are one stamp, and Ct_k is a multiple of Cw_k on a layer of one width, so the first
        name of each group stands for its members and its operator is the only one decomposed.
        """
        found = []
        for name, matrix in self.sensitivities():
            if not matrix.count_nonzero():
                continue
            for group in found:
                if group[0][0] == name[0] and alike(group[1], matrix):
                    group[2].append(name)
                    break
            else:
                found.append((name, matrix, [name]))
        return [(name, members) for name, _, members in found]

    def operators(self):
        """M = -G0^-1 [G_k] and N = -G0^-1 [C_k] of each distinct nonzero sensitivity, full node vectors to internal."""
        if self._operators is None:
            matrices = dict(self.sensitivities())
            self._operators = [(name, Sensitivity(self, name, matrices[name])) for name, _ in self.groups()]
        return self._operators

    def absent(self):
        """Operators of the layers without wire, whose matrices are exactly zero and which get no SVD."""
        return [name for name, matrix in self.sensitivities() if not matrix.count_nonzero()]

    def dominant(self, name, operator, count):
        """Singular values of one operator in falling order with their vectors.

        Returns u, s, vt and the mask of the values equal to the count-th to CLUSTER of the largest.
        """
        if operator.elements > THIN_ELEMENTS:
            return self.iterative(name, operator, count)
        u, s, vt = self.thin_svd(operator)
        check_values(name, s, count)
        return u, s, vt, np.abs(s - s[count - 1]) <= CLUSTER * s[0]

    def thin_svd(self, operator):
        """Every singular triplet of M = X Y^T, from a QR of each factor and a dense SVD of the core."""
        X = -self.solve(operator.branches[1:, :].toarray())
        Y = (operator.branches @ sp.diags(operator.weights)).toarray()
        left, left_r = np.linalg.qr(X)
        right, right_r = np.linalg.qr(Y)
        core_u, s, core_vt = np.linalg.svd(left_r @ right_r.T)
        return left @ core_u, s, core_vt @ right.T

    def iterative(self, name, operator, count):
        """svds of one operator, widened until the values equal to the count-th all lie inside."""
        size = min(operator.shape)
        start = np.ones(size) / math.sqrt(size)
        returned = min(max(8, count + 2), size - 1)
        while True:
            try:
                u, s, vt = spla.svds(operator, k=returned, v0=start, tol=0, solver="arpack")
            except spla.ArpackError as error:
                raise RuntimeError(f"{name}: svds of a layer of {operator.elements} elements failed ({error})") \
                    from error
            order = np.argsort(s)[::-1]
            s, u, vt = s[order], u[:, order], vt[order]
            check_values(name, s, count)
            cluster = np.abs(s - s[count - 1]) <= CLUSTER * s[0]
            if not cluster[-1] or returned == size - 1:
                return u, s, vt, cluster
            returned = min(2 * returned, size - 1)

    def rank_one(self, name, operator, direction):
        """The dominant singular triplet of one sensitivity operator.

        Where the largest singular value is repeated (a met2 leg's operator has sqrt(5) once for
        every leg of like shape), any unit vector of that left subspace is a dominant vector, and
        the SVD returns one that depends on rounding. The vector of the subspace nearest the driver's
        response R0 is taken instead, so the basis depends on the net alone.
        """
        u, s, vt, cluster = self.dominant(name, operator, 1)
        sigma = float(s[0])
        if cluster.sum() == 1:
            u = u[:, 0]
            v = vt[0]
        else:
            weights = nearest(name, u[:, cluster], direction)
            u = u[:, cluster] @ weights
            v = vt[cluster].T @ weights
        return self.triplet(name, operator, sigma, u, v, int(cluster.sum()))

    def leading(self, name, operator, count, directions):
        """The count dominant singular triplets of one sensitivity operator.

        Values above the cluster of equal values that holds the count-th are kept as the SVD returns
        them. From that cluster as many vectors as are still needed are taken from the projections
        of the driver's Krylov vectors onto it, so the choice depends on the net alone; a cluster
        the projections cannot fill raises an error.
        """
        if count == 1:
            return [self.rank_one(name, operator, directions[0])]
        size = min(operator.shape)
        if not 1 < count < size:
            raise ValueError(f"{name}: {count} singular triplets asked for, the operator has {size}")
        u, s, vt, cluster = self.dominant(name, operator, count)
        edge = s[count - 1]
        result = [
            self.triplet(name, operator, float(s[i]), u[:, i], vt[i], int(np.sum(np.abs(s - s[i]) <= CLUSTER * s[0])))
            for i in np.flatnonzero(s > edge + CLUSTER * s[0])
        ]
        members = np.flatnonzero(cluster)
        needed = count - len(result)
        left = u[:, members]
        if needed == len(members):
            chosen = list(left.T)
        else:
            chosen = []
            for direction in directions:
                kept = orthogonalise(left @ (left.T @ direction), chosen)
                if kept is not None:
                    chosen.append(kept)
                if len(chosen) == needed:
                    break
            if len(chosen) < needed:
                raise ValueError(f"{name}: {needed} vectors are needed from a cluster of {len(members)} equal "
                                 f"singular values and the driver's {len(directions)} Krylov vectors give "
                                 f"{len(chosen)}")
        sigma = float(edge)
        for vector in chosen:
            v = vt[members].T @ (left.T @ vector)
            result.append(self.triplet(name, operator, sigma, vector, v, len(members)))
        return result

    def triplet(self, name, operator, sigma, u, v, multiplicity):
        residual = float(np.linalg.norm(operator.matvec(v) - sigma * u) / sigma)
        return Triplet(name, sigma, u, v, residual, multiplicity)

    def triplet_counts(self):
        """Triplets of each operator by name, one count for each layer's M and N whether or not it has wire.

        The width and thickness operators of a layer take the count of that layer's M or N.
        """
        keys = [f"{label}_{layer}" for label in ("M", "N") for layer in self.netlist.layers]
        counts = (self.triplets,) * len(keys) if np.isscalar(self.triplets) else tuple(self.triplets)
        if len(counts) != len(keys) or any(int(count) != count or count < 1 for count in counts):
            raise ValueError(f"triplets must be a positive whole number or one for each of {', '.join(keys)}, "
                             f"got {self.triplets}")
        by_key = dict(zip(keys, counts))
        return {name: int(by_key[f"{name[0]}_{name.split('_', 2)[2]}"]) for name, _ in self.sensitivities()}

    def document_blocks(self, directions):
        counts = self.triplet_counts()
        triplets = []
        for name, operator in self.operators():
            triplets += self.leading(name, operator, counts[name], directions)
        blocks = []
        for triplet in triplets:
            vector = triplet.u
            for step in range(self.r):
                if step:
                    vector = self.apply_A0(vector)
                blocks.append(vector)
        return blocks, triplets

    def moment_blocks(self, krylov):
        """M_k x and N_k x of every step 2 vector x, and M_k of the driver pin, compressed by an SVD."""
        driver = np.zeros(self.size + 1)
        driver[0] = 1.0
        candidates = []
        for name, operator in self.operators():
            if name.startswith("M_"):
                candidates.append(operator.matvec(driver))
            for vector in krylov:
                candidates.append(operator.matvec(np.concatenate(([0.0], vector))))
        kept = [c / np.linalg.norm(c) for c in candidates if np.linalg.norm(c) > 0.0]
        left, singular, _ = np.linalg.svd(np.column_stack(kept), full_matrices=False)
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
            Gr2=[(i, j, congruence(m)) for i, j, m in netlist.G2],
            Cr2=[(i, j, congruence(m)) for i, j, m in netlist.C2],
            parameters=netlist.parameters,
        )
        check_passivity(reduced)
        return reduced


def check_passivity(reduced, box=BOX):
    """Count the vertices of the box where the reduced G or C is not positive semidefinite.

    With the other parameters held, Gr(p) is affine and Cr(p) affine or concave in each one, so their
    least eigenvalues are concave in each parameter and reach their least value over the box at a vertex.
    That needs every square term to be negative semidefinite. Where one is not, no vertex proves
    anything, so every vertex counts as failing.
    """
    points = vertices(box)
    names = reduced.parameters
    reduced.convex_terms = [names[i] for i, j, matrix in reduced.Cr2 if i == j and not negative(matrix)]
    reduced.convex_terms += [names[i] for i, j, matrix in reduced.Gr2 if i == j and not negative(matrix)]
    reduced.vertex_detail = [passivity(reduced.G(p), reduced.C(p)) for p in points]
    failed = sum(1 for ok in reduced.vertex_detail if not ok)
    reduced.nonpassive_vertices = len(points) if reduced.convex_terms else failed
    reduced.first_order_nonpassive_vertices = sum(
        1 for p in points if not passivity(reduced.G(p, order=1), reduced.C(p, order=1)))
    return reduced


def alike(first, second, tolerance=ALIKE):
    """True when two sparse matrices are equal or proportional to tolerance of the first's norm."""
    first = sp.csr_matrix(first)
    second = sp.csr_matrix(second)
    scale = spla.norm(first)
    inner = (first.multiply(second)).sum()
    square = (second.multiply(second)).sum()
    if not (scale > 0.0 and square > 0.0):
        return False
    return spla.norm(first - (inner / square) * second) <= tolerance * scale


def negative(matrix, tolerance=PASSIVITY):
    """True when a symmetric matrix is negative semidefinite to tolerance times its largest eigenvalue."""
    if not np.all(np.isfinite(matrix)):
        return False
    values = np.linalg.eigvalsh((matrix + matrix.T) / 2.0)
    largest = np.abs(values).max() if values.size else 0.0
    return bool(values.max() <= tolerance * largest)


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
        if not np.all(np.isfinite(matrix)):
            return False
        values = np.linalg.eigvalsh((matrix + matrix.T) / 2.0)
        if values.min() < -tolerance * np.abs(values).max():
            return False
    return True


@dataclass
class Reduction:
    models: dict
    triplets: list
    krylov_order: int
    absent: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def svd_identity_residual(self):
        if not self.triplets:
            raise ValueError("no singular triplet was taken, every sensitivity operator is zero")
        return max(triplet.residual for triplet in self.triplets)


def reduce(netlist, scaled=True, q=DOCUMENT_Q, r=DOCUMENT_R, triplets=DOCUMENT_TRIPLETS, methods=METHODS):
    """Reduced models of the net by each method; q, r and triplets are the document method's orders.

    PRIMA is given the document model's order, so the document's blocks are built whenever PRIMA
    is asked for, and its model is returned only when asked for too.
    """
    unknown = [method for method in methods if method not in METHODS + BASELINES]
    if unknown:
        raise ValueError(f"unknown reduction method {unknown[0]}")
    reducer = Reducer(netlist, scaled=scaled, q=q, r=r, triplets=triplets)
    raw, krylov = reducer.krylov()
    built = {}
    found = []
    if "document" in methods or "prima" in methods:
        blocks, found = reducer.document_blocks(raw)
        basis = union(krylov + blocks)
        built["document"] = reducer.project("document", basis, raw + blocks)
    if "moment" in methods:
        moment_raw, moment_krylov = (raw, krylov) if reducer.q == MOMENT_Q else reducer.krylov(MOMENT_Q)
        blocks = reducer.moment_blocks(moment_krylov)
        basis = union(moment_krylov + blocks)
        built["moment"] = reducer.project("moment", basis, moment_raw + blocks)
    if "prima" in methods:
        prima_raw, prima_krylov = reducer.krylov(built["document"].order - 1)
        built["prima"] = reducer.project("prima", prima_krylov, prima_raw)
    return Reduction({method: built[method] for method in methods}, found, len(krylov), reducer.absent(),
                     reducer.groups())
