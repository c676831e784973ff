from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole import kit, linear
from adpole import reduce as reduce_module
from adpole.netlist import build
from adpole.nets import read_case
from adpole.reduce import (
    Reducer,
    Reduction,
    Triplet,
    orthogonalise,
    passivity,
    reduce,
    span_residual,
    thin_factors,
    union,
    vertices,
)
from adpole.stages import SINK_CELL, SINK_PIN

CASES = Path(__file__).parent / "cases"
STAGE_CASES = ("ct_buf1", "ct_buf16")
OTHER_CASES = ("long_trunk", "two_layer")


@pytest.fixture(scope="module")
def tech_and_cap():
    tech = kit.read_tech(kit.kit_root() / kit.TECH_LEF)
    liberty = kit.kit_root() / kit.LIBERTY_DIR / kit.CORNERS["tt"].liberty
    return tech, kit.read_liberty(liberty, (SINK_CELL,)).pin_capacitance[(SINK_CELL, SINK_PIN)]


@pytest.fixture(scope="module")
def nets(tech_and_cap):
    tech, sink_cap = tech_and_cap
    return {name: build(read_case(CASES / f"{name}.net"), tech, sink_cap) for name in STAGE_CASES + OTHER_CASES}


@pytest.fixture(scope="module")
def reductions(nets):
    return {name: reduce(nets[name]) for name in STAGE_CASES}


def orthonormal(rows, columns, seed=7):
    matrix = np.random.default_rng(seed).standard_normal((rows, columns))
    return np.linalg.qr(matrix)[0]


def largest_angle_sine(V1, V2):
    return np.linalg.svd(V2 - V1 @ (V1.T @ V2), compute_uv=False).max()


# box

def test_vertices_are_the_box_corners():
    points = vertices()
    assert len(points) == 64
    assert len(set(points)) == 64
    for point in points:
        assert len(point) == 6
        assert all(abs(value) == 0.3 for value in point)


# both methods on the stage nets

@pytest.mark.parametrize("name", STAGE_CASES)
def test_models_of_stage_nets(reductions, name):
    models = reductions[name].models
    assert set(models) == {"document", "moment"}
    for model in models.values():
        assert model.nonpassive_vertices == 0, model.method
        assert model.span_residual < 1e-8, model.method
    # one port, four Krylov vectors, two per rank-one vector of six operators
    assert models["document"].order == 1 + 4 + 12


# svd identity

def test_svd_identity_residual_of_buf1(reductions):
    reduction = reductions["ct_buf1"]
    assert len(reduction.triplets) == 6
    for triplet in reduction.triplets:
        assert triplet.residual < 1e-8, triplet.operator
    assert reduction.svd_identity_residual < 1e-8


def test_negated_singular_vector_is_caught(nets):
    reducer = Reducer(nets["ct_buf1"])
    name, operator = reducer.operators()[0]
    triplet = reducer.rank_one(name, operator, reducer.krylov()[0][0])
    residual = np.linalg.norm(operator.matvec(triplet.v) - triplet.sigma * -triplet.u) / triplet.sigma
    assert residual == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("residuals", [(1e-12, 3e-8), (3e-8, 1e-12)])
def test_svd_identity_residual_takes_largest(residuals):
    triplets = [Triplet("M_met2", 1.0, np.ones(1), np.ones(1), value) for value in residuals]
    assert Reduction({}, triplets, 4).svd_identity_residual == 3e-8


# thin form

def test_thin_factors_of_branches_and_grounded_elements():
    matrix = sp.csr_matrix(np.array([[3.0, -1.0, 0.0], [-1.0, 1.0, 0.0], [0.0, 0.0, 2.0]]))
    B, weights = thin_factors("M_met2", matrix)
    assert B.toarray().tolist() == [[1.0, 1.0, 0.0], [-1.0, 0.0, 0.0], [0.0, 0.0, 1.0]]
    assert weights.tolist() == [1.0, 2.0, 2.0]


@pytest.mark.parametrize("share, grounded", [(2e-12, True), (0.5e-12, False)])
def test_thin_factors_rounding_limit(share, grounded):
    # the row of node 0 sums to share times its magnitude of 2
    matrix = sp.csr_matrix(np.array([[1.0 + 2.0 * share, -1.0], [-1.0, 1.0]]))
    B, weights = thin_factors("M_met2", matrix)
    assert B.shape[1] == (2 if grounded else 1)
    if grounded:
        assert weights[1] == pytest.approx(2.0 * share, rel=1e-3, abs=0)


def test_thin_factors_refuse_an_unsymmetric_matrix():
    matrix = sp.csr_matrix(np.array([[1.0, -1.0], [-0.5, 1.0]]))
    with pytest.raises(ValueError, match="N_met3: the sensitivity matrix is not symmetric"):
        thin_factors("N_met3", matrix)


def test_thin_factors_rebuild_every_sensitivity(nets):
    netlist = nets["ct_buf1"]
    reducer = Reducer(netlist)
    for name, operator in reducer.operators():
        layer = name.split("_", 2)[2]
        matrix = operator.rows
        rebuilt = (operator.branches @ sp.diags(operator.weights) @ operator.branches.T)[1:, :]
        assert abs(rebuilt - matrix).max() <= 1e-14 * abs(matrix).max(), name
        segments = sum(1 for segment in netlist.segments if segment.layer == layer)
        columns = np.asarray(abs(operator.branches).sum(axis=0)).ravel()
        if name.startswith("M_"):
            # one branch a segment and no grounded element
            assert operator.elements == segments, name
            assert set(columns) == {2.0}, name
        else:
            assert set(columns) == {1.0}, name


def test_thin_form_agrees_with_a_dense_svd(nets):
    reducer = Reducer(nets["ct_buf1"])
    G0 = reducer.G0.toarray()[1:, 1:]
    start = reducer.krylov()[0][0]
    for name, operator in reducer.operators():
        dense = -np.linalg.solve(G0, operator.rows.toarray())
        U, s, Vt = np.linalg.svd(dense, full_matrices=False)
        _, thin, _, _ = reducer.dominant(name, operator, 1)
        assert np.abs(thin - s[:len(thin)]).max() <= 1e-12 * s[0], name
        assert np.all(s[len(thin):] <= 1e-12 * s[0]), name

        triplet = reducer.rank_one(name, operator, start)
        top = np.abs(s - s[0]) <= 1e-10 * s[0]
        left, right = U[:, top], Vt[top].T
        assert triplet.multiplicity == top.sum(), name
        assert triplet.sigma == pytest.approx(s[0], rel=1e-12, abs=0), name
        assert np.linalg.norm(triplet.u - left @ (left.T @ triplet.u)) < 1e-10, name
        assert np.linalg.norm(triplet.v - right @ (right.T @ triplet.v)) < 1e-10, name
        assert np.linalg.norm(dense @ triplet.v - triplet.sigma * triplet.u) < 1e-12 * triplet.sigma, name
        if top.sum() > 1:
            nearest = left @ (left.T @ start)
            assert np.linalg.norm(triplet.u - nearest / np.linalg.norm(nearest)) < 1e-10, name


def test_long_trunk_reduces_alike_every_time(nets):
    netlist = nets["long_trunk"]
    assert sum(1 for segment in netlist.segments if segment.layer == "met4") == 150
    first = reduce(netlist)
    for _ in range(19):
        again = reduce(netlist)
        assert [triplet.sigma for triplet in again.triplets] == [triplet.sigma for triplet in first.triplets]
        for method, model in first.models.items():
            other = again.models[method]
            for matrix, same in [(model.V, other.V), (model.Gr0, other.Gr0), (model.Cr0, other.Cr0),
                                 *zip(model.Grk, other.Grk), *zip(model.Crk, other.Crk)]:
                assert np.array_equal(matrix, same), method
    assert first.svd_identity_residual < 1e-8


def test_thin_form_calls_no_svds(nets, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("svds called")

    monkeypatch.setattr(spla, "svds", refuse)
    reduction = reduce(nets["ct_buf16"])
    assert len(reduction.triplets) == 6


def counted_svds(monkeypatch):
    calls = []
    original = spla.svds

    def counted(*args, **kwargs):
        calls.append(kwargs["k"])
        return original(*args, **kwargs)

    monkeypatch.setattr(spla, "svds", counted)
    return calls


def test_svds_only_past_the_element_limit(nets, monkeypatch):
    reducer = Reducer(nets["ct_buf1"])
    name, operator = reducer.operators()[0]
    calls = counted_svds(monkeypatch)
    for limit, iterative in ((operator.elements, False), (operator.elements - 1, True)):
        monkeypatch.setattr(reduce_module, "THIN_ELEMENTS", limit)
        calls.clear()
        reducer.rank_one(name, operator, reducer.krylov()[0][0])
        assert bool(calls) is iterative, limit


def test_svds_fallback_gives_the_same_sigma(nets, monkeypatch):
    thin = reduce(nets["ct_buf1"], methods=("document",))
    calls = counted_svds(monkeypatch)
    monkeypatch.setattr(reduce_module, "THIN_ELEMENTS", 0)
    iterative = reduce(nets["ct_buf1"], methods=("document",))
    assert len(calls) >= 6
    assert [triplet.operator for triplet in iterative.triplets] == [triplet.operator for triplet in thin.triplets]
    for ours, theirs in zip(thin.triplets, iterative.triplets):
        assert theirs.sigma == pytest.approx(ours.sigma, rel=1e-10, abs=0), ours.operator
        assert abs(theirs.u @ ours.u) == pytest.approx(1.0, rel=0, abs=1e-8), ours.operator
    assert iterative.svd_identity_residual < 1e-8


@pytest.mark.parametrize("error", [
    spla.ArpackError(3),
    spla.ArpackError(-1),
    spla.ArpackNoConvergence("ARPACK error -1: No convergence", np.zeros(0), np.zeros((0, 0))),
], ids=["error3", "error-1", "no_convergence"])
def test_arpack_failure_names_the_operator(nets, monkeypatch, error):
    def fail(*args, **kwargs):
        raise error

    monkeypatch.setattr(spla, "svds", fail)
    monkeypatch.setattr(reduce_module, "THIN_ELEMENTS", 0)
    with pytest.raises(RuntimeError, match=r"^M_w_met2: svds of a layer of 14 elements failed \(ARPACK"):
        reduce(nets["ct_buf1"], methods=("document",))


# a layer without wire

def test_two_layer_net_skips_the_absent_layer(nets):
    reduction = reduce(nets["two_layer"], methods=("document", "moment", "prima"))
    assert reduction.absent == ["M_w_met4", "M_t_met4", "N_w_met4", "N_t_met4"]
    assert [triplet.operator for triplet in reduction.triplets] == ["M_w_met2", "M_w_met3", "N_w_met2", "N_w_met3"]
    assert reduction.svd_identity_residual < 1e-8
    # one port, four Krylov vectors, two per rank-one vector of four operators
    assert reduction.models["document"].order == 1 + 4 + 8
    for model in reduction.models.values():
        assert not np.any(model.Grk[2]) and not np.any(model.Crk[2]), model.method
        assert not np.any(model.Grk[5]) and not np.any(model.Crk[5]), model.method
        assert np.any(model.Grk[0]) and np.any(model.Crk[1]) and np.any(model.Crk[3]), model.method
        assert len(model.vertex_detail) == 64
        assert model.nonpassive_vertices == 0, model.method
        assert model.span_residual < 1e-8, model.method


def test_two_layer_net_takes_counts_by_operator_name(nets):
    reduction = reduce(nets["two_layer"], triplets=(1, 2, 3, 1, 1, 3), methods=("document",))
    operators = [triplet.operator for triplet in reduction.triplets]
    assert operators == ["M_w_met2", "M_w_met3", "M_w_met3", "N_w_met2", "N_w_met3"]


def test_net_without_wire_has_no_svd_identity():
    with pytest.raises(ValueError, match="no singular triplet"):
        Reduction({}, [], 4, ["M_met2"]).svd_identity_residual


# span residual and deflation

def test_span_residual_limits():
    V = orthonormal(20, 4)
    inside = V @ np.array([1.0, -2.0, 0.5, 3.0])
    outside = np.random.default_rng(3).standard_normal(20)
    outside -= V @ (V.T @ outside)
    outside -= V @ (V.T @ outside)
    outside /= np.linalg.norm(outside)
    unit = inside / np.linalg.norm(inside)

    assert span_residual(V, [inside]) < 1e-12
    assert span_residual(V, [outside]) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert span_residual(V, [unit + 2e-8 * outside]) > 1e-8
    assert span_residual(V, [unit + 0.5e-8 * outside]) < 1e-8


@pytest.mark.parametrize("order", [0, 1])
def test_span_residual_takes_largest(order):
    V = orthonormal(20, 4)
    outside = np.random.default_rng(3).standard_normal(20)
    outside -= V @ (V.T @ outside)
    outside /= np.linalg.norm(outside)
    vectors = [V[:, 0] + 1e-6 * outside, V[:, 1] + 1e-3 * outside]
    if order:
        vectors.reverse()
    assert span_residual(V, vectors) == pytest.approx(1e-3, rel=1e-6, abs=0)


def test_span_residual_refuses_zero_vector():
    with pytest.raises(ValueError, match="zero"):
        span_residual(orthonormal(20, 4), [np.zeros(20)])


def test_orthogonalise_deflation_limit():
    V = orthonormal(20, 4)
    basis = list(V.T)
    outside = np.random.default_rng(5).standard_normal(20)
    outside -= V @ (V.T @ outside)
    outside -= V @ (V.T @ outside)
    outside /= np.linalg.norm(outside)
    unit = V @ np.array([0.5, 0.5, 0.5, 0.5])

    assert orthogonalise(unit + 0.5e-10 * outside, basis) is None
    for relative in (2e-10, 1e-9):
        kept = orthogonalise(unit + relative * outside, basis)
        assert kept is not None, relative
        assert np.linalg.norm(kept) == pytest.approx(1.0, rel=1e-12, abs=0)
        assert np.abs(V.T @ kept).max() < 1e-6
        assert abs(kept @ outside) == pytest.approx(1.0, abs=1e-4)
    assert orthogonalise(np.zeros(20), basis) is None
    assert len(union([unit, 2.0 * unit, outside])) == 2


# passivity

def symmetric(values, seed=11):
    Q = orthonormal(len(values), len(values), seed)
    matrix = Q @ np.diag(values) @ Q.T
    return (matrix + matrix.T) / 2.0


@pytest.mark.parametrize("least, passes", [
    (-1e-9, False),
    (-2e-12, False),
    (-0.5e-12, True),
    (-1e-13, True),
    (0.0, True),
])
def test_passivity_limit(least, passes):
    good = symmetric([1.0, 0.4, 0.2])
    matrix = symmetric([1.0, 0.3, least])
    assert passivity(matrix, good) is passes
    assert passivity(good, matrix) is passes


def test_passivity_refuses_non_finite():
    good = symmetric([1.0, 0.4, 0.2])
    bad = good.copy()
    bad[0, 1] = bad[1, 0] = np.nan
    assert passivity(bad, good) is False
    assert passivity(good, bad) is False


# si and scaled units

@pytest.fixture(scope="module")
def si_and_scaled(nets):
    netlist = nets["ct_buf16"]
    return reduce(netlist, scaled=False), reduce(netlist, scaled=True)


def test_si_units_keep_order(si_and_scaled):
    si, scaled = si_and_scaled
    assert si.krylov_order == scaled.krylov_order == 4
    assert si.models["document"].order == scaled.models["document"].order


def test_si_units_span_same_document_basis(si_and_scaled):
    si, scaled = si_and_scaled
    V_si = si.models["document"].V
    V_scaled = scaled.models["document"].V
    assert V_si.shape == V_scaled.shape
    sine = largest_angle_sine(V_scaled, V_si)
    assert sine < 1e-6, f"largest principal angle sine {sine:.3g}"


# width-frozen model

def net_delays(measure, G, C, outputs, names):
    time, waves = linear.ramp_response(G, C, outputs, 120.0, 100e-12, 3e-9, 0.5e-12)
    driver = measure.crossing(time, waves[0], 0.5, True, 0.0)
    return {name: measure.crossing(time, wave, 0.5, True, 0.0) - driver for name, wave in zip(names, waves[1:])}


def test_width_frozen_model_misses_net_delay(nets):
    from adpole import measure

    netlist = nets["ct_buf16"]
    model = reduce(netlist, methods=("moment",)).models["moment"]
    vertex = (-0.3, -0.3, -0.3, 0.0, 0.0, 0.0)
    names = [name for name, _ in netlist.sinks]

    rows = [0] + netlist.sink_nodes()
    pick = sp.csr_matrix((np.ones(len(rows)), (range(len(rows)), rows)), shape=(len(rows), netlist.size))
    full = net_delays(measure, netlist.G(vertex), netlist.C(vertex), pick, names)

    readout = np.vstack([model.V[0], model.sink_rows])
    scores = {}
    for label, G, C in (("frozen", model.Gr0, model.Cr0), ("moment", model.G(vertex), model.C(vertex))):
        reduced = net_delays(measure, G, C, readout, names)
        scores[label] = measure.worst({name: measure.error_ratio(reduced[name], full[name]) for name in names})

    assert scores["frozen"][1] > 1.0, scores
    assert scores["moment"][1] < 1.0, scores


# document orders

def test_more_triplets_per_operator(nets):
    reduction = reduce(nets["ct_buf1"], triplets=2, methods=("document",))
    operators = [triplet.operator for triplet in reduction.triplets]
    assert len(operators) == 12
    assert all(operators.count(name) == 2 for name in set(operators))
    assert reduction.svd_identity_residual < 1e-8
    assert reduction.models["document"].order > 17


def test_triplets_per_operator_in_operator_order(nets):
    reduction = reduce(nets["ct_buf1"], triplets=(3, 1, 1, 1, 1, 2), methods=("document",))
    operators = [triplet.operator for triplet in reduction.triplets]
    assert operators == ["M_w_met2"] * 3 + ["M_w_met3", "M_w_met4", "N_w_met2", "N_w_met3"] + ["N_w_met4"] * 2
    # buf1's M_met2 has two equal values and then two more, so the third triplet comes from a cluster
    sigmas = [triplet.sigma for triplet in reduction.triplets[:3]]
    assert sigmas[0] == pytest.approx(sigmas[1], rel=1e-9, abs=0)
    assert sigmas[2] < sigmas[0] * 0.95
    assert [triplet.multiplicity for triplet in reduction.triplets[:3]] == [2, 2, 2]
    assert reduction.svd_identity_residual < 1e-8


def test_triplets_from_a_large_cluster(nets):
    reducer = Reducer(nets["ct_buf16"], triplets=2)
    name, operator = reducer.operators()[0]
    raw = reducer.krylov()[0]
    triplets = reducer.leading(name, operator, 2, raw)
    assert [triplet.multiplicity for triplet in triplets] == [17, 17]
    assert triplets[0].sigma == triplets[1].sigma
    assert abs(triplets[0].u @ triplets[1].u) < 1e-12
    for triplet in triplets:
        assert triplet.residual < 1e-8


def test_cluster_the_driver_cannot_fill_fails(nets):
    reducer = Reducer(nets["ct_buf16"], q=4)
    name, operator = reducer.operators()[0]
    with pytest.raises(ValueError, match="cluster of 17 equal singular values"):
        reducer.leading(name, operator, 6, reducer.krylov()[0])


@pytest.mark.parametrize("triplets", [0, 1.5, (1, 1, 1), (1, 1, 1, 1, 1, 0)])
def test_bad_triplet_counts_fail(nets, triplets):
    with pytest.raises(ValueError, match="triplets"):
        reduce(nets["ct_buf1"], triplets=triplets, methods=("document",))


def test_unknown_method_fails(nets):
    with pytest.raises(ValueError, match="unknown reduction method"):
        reduce(nets["ct_buf1"], methods=("document", "pvl"))


def test_moment_method_keeps_its_own_block(nets, reductions):
    netlist = nets["ct_buf1"]
    other = reduce(netlist, q=6, r=3, triplets=2)
    assert np.array_equal(other.models["moment"].V, reductions["ct_buf1"].models["moment"].V)
    assert other.models["document"].order != reductions["ct_buf1"].models["document"].order


# prima

@pytest.mark.parametrize("orders", [{}, {"q": 6, "r": 3}])
def test_prima_order_follows_document(nets, orders):
    reduction = reduce(nets["ct_buf16"], methods=("document", "moment", "prima"), **orders)
    prima = reduction.models["prima"]
    assert prima.order == reduction.models["document"].order
    assert prima.span_residual < 1e-8
    assert prima.nonpassive_vertices == 0
    # no parameter blocks, so the document's basis reaches well outside PRIMA's
    assert largest_angle_sine(prima.V, reduction.models["document"].V) > 0.1


def test_prima_alone(nets):
    alone = reduce(nets["ct_buf1"], methods=("prima",))
    assert list(alone.models) == ["prima"]
    both = reduce(nets["ct_buf1"], methods=("document", "prima"))
    assert np.array_equal(alone.models["prima"].V, both.models["prima"].V)


# six parameters

def test_equal_and_proportional_operators_share_one_svd(nets):
    reduction = reduce(nets["ct_buf1"], methods=("document",))
    groups = dict(reduction.groups)
    for layer in ("met2", "met3", "met4"):
        assert groups[f"M_w_{layer}"] == [f"M_w_{layer}", f"M_t_{layer}"]
        assert groups[f"N_w_{layer}"] == [f"N_w_{layer}", f"N_t_{layer}"]
    assert len(reduction.triplets) == 6
    assert reduction.models["document"].order == 1 + 4 + 12


def test_a_layer_of_two_widths_has_its_own_thickness_operator(tech_and_cap, tmp_path):
    tech, sink_cap = tech_and_cap
    path = tmp_path / "widths.net"
    path.write_text("# two met2 widths\npin root n1 driver\npin s n3 sink\n"
                    "wire n1 n2 met2 30\nwire n2 n3 met2 30 0.42\nend\n")
    reduction = reduce(build(read_case(path), tech, sink_cap), methods=("document",))
    groups = dict(reduction.groups)
    assert groups["M_w_met2"] == ["M_w_met2", "M_t_met2"]
    assert groups["N_w_met2"] == ["N_w_met2"]
    assert groups["N_t_met2"] == ["N_t_met2"]
    assert [triplet.operator for triplet in reduction.triplets] == ["M_w_met2", "N_w_met2", "N_t_met2"]


def test_alike_just_past_the_share(nets):
    from adpole.reduce import ALIKE, alike

    matrix = nets["ct_buf1"].Ck[0]
    assert alike(matrix, 7.0 * matrix)
    bent = matrix.tolil()
    row = matrix.nonzero()[0][0]
    bent[row, row] *= 1.0 + 10.0 * ALIKE * abs(matrix).sum() / abs(matrix[row, row])
    assert not alike(matrix, bent.tocsr())
    assert not alike(matrix, 0.0 * matrix)


def test_second_order_terms_reach_the_reduced_model(nets):
    netlist = nets["ct_buf1"]
    model = reduce(netlist, methods=("moment",)).models["moment"]
    assert len(model.Gr2) == 3 and len(model.Cr2) == 3
    p = (0.2, -0.1, 0.3, -0.3, 0.25, 0.3)
    V = model.V
    assert np.allclose(model.G(p), V.T @ (netlist.G(p) @ V), rtol=0, atol=1e-12 * abs(model.Gr0).max())
    assert np.allclose(model.C(p), V.T @ (netlist.C(p) @ V), rtol=0, atol=1e-12 * abs(model.Cr0).max())
    assert not np.allclose(model.C(p, order=1), model.C(p), rtol=0, atol=1e-9 * abs(model.Cr0).max())
    nominal = (0.0,) * 6
    assert np.array_equal(model.G(nominal, order=1), model.G(nominal))


def test_passivity_at_the_64_vertices(reductions):
    for name, reduction in reductions.items():
        for model in reduction.models.values():
            assert len(model.vertex_detail) == 64
            assert model.nonpassive_vertices == 0 and model.first_order_nonpassive_vertices == 0, (name, model.method)
            assert model.convex_terms == []


def test_a_reduced_square_term_that_is_not_negative_fails_every_vertex(nets):
    from adpole.reduce import check_passivity

    model = reduce(nets["ct_buf1"], methods=("document",)).models["document"]
    i, j, matrix = model.Cr2[0]
    bent = matrix.copy()
    bent[3, 3] = 1e-6 * abs(model.Cr0).max()
    model.Cr2[0] = (i, j, bent)
    check_passivity(model)
    assert model.convex_terms == ["t_met2"]
    assert model.nonpassive_vertices == 64
    model.Cr2[0] = (i, j, matrix)
    check_passivity(model)
    assert model.nonpassive_vertices == 0


def test_negative_semidefinite_just_past_the_share():
    from adpole.reduce import PASSIVITY, negative

    matrix = -np.diag([1.0, 0.5, 0.0])
    assert negative(matrix)
    matrix[2, 2] = 0.5 * PASSIVITY
    assert negative(matrix)
    matrix[2, 2] = 2.0 * PASSIVITY
    assert not negative(matrix)
    matrix[2, 2] = np.nan
    assert not negative(matrix)
