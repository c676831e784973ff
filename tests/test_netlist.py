import copy
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from adpole import kit
from adpole.netlist import (
    EDGE_EXPONENT,
    PARAMETERS,
    SECOND_FLOOR,
    absent_layers,
    assemble_exact,
    build,
    dominant_poles,
    second_derivatives,
    second_differences,
    second_order_fd_error,
    sensitivity_fd_error,
    taylor_table,
    thickness_index,
    thickness_point,
    width_index,
)
from adpole.nets import read_case
from adpole.stages import SINK_CELL, SINK_PIN

CASES = Path(__file__).parent / "cases"

# met2 of sky130_fd_sc_hd__nom.tlef
WIDTH = 0.14
RPERSQ = 0.125
CAP_AREA = 16.9423e-18
CAP_EDGE = 37.759e-18


@pytest.fixture(scope="module")
def tech():
    return kit.read_tech(kit.kit_root() / kit.TECH_LEF)


@pytest.fixture(scope="module")
def sink_cap():
    liberty = kit.kit_root() / kit.LIBERTY_DIR / kit.CORNERS["tt"].liberty
    return kit.read_liberty(liberty, (SINK_CELL,)).pin_capacitance[(SINK_CELL, SINK_PIN)]


@pytest.fixture(scope="module")
def buf1(tech, sink_cap):
    return build(read_case(CASES / "ct_buf1.net"), tech, sink_cap)


@pytest.fixture(scope="module")
def two_layer(tech, sink_cap):
    return build(read_case(CASES / "two_layer.net"), tech, sink_cap)


def one_wire(tmp_path, tech, statements, sink_cap=0.0):
    path = tmp_path / "net.net"
    path.write_text("# one wire\npin root a driver\npin s b sink\n" + statements + "\nend\n")
    return build(read_case(path), tech, sink_cap)


# segment stamps

def test_segment_against_lef_values(tmp_path, tech):
    netlist = one_wire(tmp_path, tech, "wire a b met2 10")
    length = 10.0
    conductance = WIDTH / (RPERSQ * length)
    half = (CAP_AREA * WIDTH + 2.0 * CAP_EDGE) * length / 2.0

    G0 = netlist.G0.toarray()
    C0 = netlist.C0.toarray()
    assert G0.shape == (2, 2)
    assert G0[0, 1] == pytest.approx(-conductance, rel=1e-12, abs=0)
    assert G0[1, 0] == pytest.approx(-conductance, rel=1e-12, abs=0)
    assert G0[0, 0] == pytest.approx(conductance, rel=1e-12, abs=0)
    assert C0[0, 0] == pytest.approx(half, rel=1e-12, abs=0)
    assert C0[1, 1] == pytest.approx(half, rel=1e-12, abs=0)
    assert C0[0, 1] == 0.0


def test_long_wire_is_cut_into_equal_segments(tmp_path, tech):
    netlist = one_wire(tmp_path, tech, "wire a b met2 25")
    assert netlist.size == 4
    assert len(netlist.segments) == 3
    for segment in netlist.segments:
        assert segment.length_um == pytest.approx(25.0 / 3.0, rel=1e-12, abs=0)

    conductance = WIDTH / (RPERSQ * 25.0 / 3.0)
    G0 = netlist.G0.toarray()
    for segment in netlist.segments:
        assert G0[segment.a, segment.b] == pytest.approx(-conductance, rel=1e-12, abs=0)


# dominant poles

def test_pole_of_one_section(tmp_path, tech):
    load = 2e-15
    netlist = one_wire(tmp_path, tech, "wire a b met2 10", sink_cap=load)
    G = netlist.G0.toarray()
    C = netlist.C0.toarray()
    conductance = -G[0, 1]
    sink_total = C[1, 1]
    assert sink_total == pytest.approx((CAP_AREA * WIDTH + 2.0 * CAP_EDGE) * 5.0 + load, rel=1e-12, abs=0)

    (pole,) = dominant_poles(netlist.G0, netlist.C0, count=1)
    resistance = 1.0 / conductance
    assert pole == pytest.approx(-1.0 / (resistance * sink_total), rel=1e-12, abs=0)


def test_poles_of_two_node_path(tmp_path, tech):
    netlist = one_wire(tmp_path, tech, "wire a b met2 20", sink_cap=2e-15)
    G = netlist.G0.toarray()[1:, 1:]
    C = netlist.C0.toarray()[1:, 1:]
    assert G.shape == (2, 2)

    # det(s C + G) = 0 with C diagonal
    a = C[0, 0] * C[1, 1]
    b = C[0, 0] * G[1, 1] + C[1, 1] * G[0, 0]
    c = G[0, 0] * G[1, 1] - G[0, 1] * G[1, 0]
    root = math.sqrt(b * b - 4.0 * a * c)
    slow, fast = (-b + root) / (2.0 * a), (-b - root) / (2.0 * a)

    poles = dominant_poles(netlist.G0, netlist.C0, count=2)
    assert poles[0] == pytest.approx(slow, rel=1e-9, abs=0)
    assert poles[1] == pytest.approx(fast, rel=1e-9, abs=0)


def test_sparse_poles_match_dense_solver(buf1):
    G = buf1.G0.toarray()[1:, 1:]
    C = buf1.C0.toarray()[1:, 1:]
    mu = np.sort(scipy.linalg.eigh(C, G, eigvals_only=True))[::-1][:3]
    assert dominant_poles(buf1.G0, buf1.C0, count=3) == pytest.approx(-1.0 / mu, rel=1e-9, abs=0)


# sensitivity check

def test_sensitivity_fd_error_of_buf1(buf1):
    assert sensitivity_fd_error(buf1) < 1e-6


@pytest.mark.parametrize("name", ["Gk", "Ck"])
@pytest.mark.parametrize("k", range(len(PARAMETERS)))
def test_sensitivity_fd_error_just_past_limit(buf1, name, k):
    # the central difference of the edge term (1 + t)^a at 1e-3 reads h^2 (a - 1)(a - 2) / 6 high
    offset = 1e-6 * (EDGE_EXPONENT - 1.0) * (EDGE_EXPONENT - 2.0) / 6.0 if name == "Ck" and k >= 3 else 0.0
    for relative, above in ((offset + 1.05e-6, True), (offset + 0.95e-6, False)):
        netlist = copy.deepcopy(buf1)
        matrices = getattr(netlist, name)
        matrices[k] = matrices[k] * (1.0 + relative)
        figure = sensitivity_fd_error(netlist)
        assert bool(figure > 1e-6) is above, (name, PARAMETERS[k], relative, figure)


def test_sensitivity_of_a_one_layer_net(tmp_path, tech):
    netlist = one_wire(tmp_path, tech, "wire a b met2 10")
    assert absent_layers(netlist) == ["met3", "met4"]
    assert sensitivity_fd_error(netlist) < 1e-6


def test_sensitivity_of_a_net_without_wire_fails(tmp_path, tech):
    netlist = one_wire(tmp_path, tech, "via a b via2")
    with pytest.raises(ValueError, match="no wire on any layer"):
        sensitivity_fd_error(netlist)


def test_sensitivity_of_two_layer_net(two_layer):
    assert absent_layers(two_layer) == ["met4"]
    for name in ("w_met4", "t_met4"):
        k = PARAMETERS.index(name)
        assert two_layer.Gk[k].count_nonzero() == 0
        assert two_layer.Ck[k].count_nonzero() == 0
    assert sensitivity_fd_error(two_layer) < 1e-6
    assert second_order_fd_error(two_layer) < 1e-6


@pytest.mark.parametrize("name", ["Gk", "Ck"])
@pytest.mark.parametrize("value", [1.0, 1e-300])
@pytest.mark.parametrize("parameter", ["w_met4", "t_met4"])
def test_sensitivity_of_absent_layer_patched_nonzero_fails(two_layer, name, value, parameter):
    netlist = copy.deepcopy(two_layer)
    k = PARAMETERS.index(parameter)
    matrices = getattr(netlist, name)
    patched = matrices[k].tolil()
    patched[1, 1] = value
    matrices[k] = patched.tocsr()
    label = name[0]
    with pytest.raises(ValueError, match=f"sensitivity {label} of {parameter}: the difference matrix is zero"):
        sensitivity_fd_error(netlist)


@pytest.mark.parametrize("name", ["Gk", "Ck"])
@pytest.mark.parametrize("parameter", ["w_met2", "t_met3"])
def test_sensitivity_of_present_layer_patched_zero_fails(two_layer, name, parameter):
    netlist = copy.deepcopy(two_layer)
    k = PARAMETERS.index(parameter)
    matrices = getattr(netlist, name)
    matrices[k] = matrices[k] * 0.0
    label = name[0]
    with pytest.raises(ValueError, match=f"sensitivity {label} of {parameter}: the analytic matrix is zero"):
        sensitivity_fd_error(netlist)


# thickness and second-order terms

def test_exact_elements_of_one_segment_by_hand(tmp_path, tech):
    netlist = one_wire(tmp_path, tech, "wire a b met2 10")
    w, t = 0.2, -0.25
    p = [0.0] * len(PARAMETERS)
    p[width_index("met2")] = w
    p[thickness_index("met2")] = t
    G, C = assemble_exact(netlist, p)
    conductance = WIDTH * (1 + w) * (1 + t) / (RPERSQ * 10.0)
    half = (CAP_AREA * WIDTH * (1 + w) + 2.0 * CAP_EDGE * (1 + t) ** 0.222) * 10.0 / 2.0
    assert G[0, 1] == pytest.approx(-conductance, rel=1e-12, abs=0)
    assert C[1, 1] == pytest.approx(half, rel=1e-12, abs=0)
    assert EDGE_EXPONENT == 0.222


def test_second_order_model_is_exact_in_conductance_and_close_in_capacitance(buf1):
    p = (0.3, -0.3, 0.2, -0.3, 0.3, -0.1)
    G, C = assemble_exact(buf1, p)
    first = buf1.G(p, order=1)
    assert abs(buf1.G(p) - G).max() <= 1e-12 * abs(G).max()
    assert abs(first - G).max() > 0.05 * abs(G).max()
    assert abs(buf1.C(p) - C).max() < 2e-3 * abs(C).max()
    assert abs(buf1.C(p, order=1) - C).max() > abs(buf1.C(p) - C).max()


def test_second_order_fd_error_of_buf1(buf1):
    assert second_order_fd_error(buf1) < 1e-6


def test_three_point_formula_misses_the_bound_where_five_points_meet_it(buf1):
    three = second_order_fd_error(buf1, points=3)
    five = second_order_fd_error(buf1, points=5)
    assert 3e-5 < three < 5e-5
    assert five < 1e-6 < three


def test_every_other_second_derivative_is_zero(buf1):
    analytic = second_derivatives(buf1)
    held = {(width_index(layer), thickness_index(layer)) for layer in ("met2", "met3", "met4")}
    held |= {(thickness_index(layer), thickness_index(layer)) for layer in ("met2", "met3", "met4")}
    for (i, j), (d2G, d2C) in analytic.items():
        difference_G, difference_C = second_differences(buf1, i, j)
        if (i, j) not in held:
            assert d2G.count_nonzero() == 0 and d2C.count_nonzero() == 0, (i, j)
            assert abs(difference_G).max() <= SECOND_FLOOR * abs(buf1.G0).max(), (PARAMETERS[i], PARAMETERS[j])
            assert abs(difference_C).max() <= SECOND_FLOOR * abs(buf1.C0).max(), (PARAMETERS[i], PARAMETERS[j])
    assert second_order_fd_error(buf1, pairs=list(analytic)) < 1e-6


@pytest.mark.parametrize("term", ["G2", "C2"])
def test_second_order_term_just_past_the_limit(buf1, term):
    for relative, above in ((1.2e-6, True), (0.8e-6, False)):
        netlist = copy.deepcopy(buf1)
        terms = getattr(netlist, term)
        i, j, matrix = terms[0]
        terms[0] = (i, j, matrix * (1.0 + relative))
        assert bool(second_order_fd_error(netlist) > 1e-6) is above, (term, relative)


def test_second_order_term_dropped_fails(buf1):
    netlist = copy.deepcopy(buf1)
    i, j, matrix = netlist.C2[0]
    netlist.C2[0] = (i, j, matrix * 0.0)
    with pytest.raises(ValueError, match="second derivative C of t_met2 t_met2: the analytic matrix is zero"):
        second_order_fd_error(netlist)


def test_ctt_is_a_negative_multiple_of_ct(buf1):
    for layer in ("met2", "met3", "met4"):
        t = thickness_index(layer)
        (ctt,) = [matrix for i, j, matrix in buf1.C2 if i == j == t]
        ratio = (EDGE_EXPONENT - 1.0) / 2.0
        difference = ctt - ratio * buf1.Ck[t]
        assert abs(difference).max() <= 1e-15 * abs(buf1.Ck[t]).max()
        assert ctt.diagonal().min() < 0.0 and ctt.diagonal().max() <= 0.0


# taylor table

def test_taylor_table_by_hand(buf1):
    rows = taylor_table(buf1, value=0.3)
    corner = rows[("met2", 0.3, 0.3)]
    assert corner["conductance_first"] == pytest.approx(-0.09 / 1.69, rel=1e-9, abs=0)
    assert rows[("met2", -0.3, -0.3)]["conductance_first"] == pytest.approx(-0.09 / 0.49, rel=1e-9, abs=0)
    assert rows[("met2", 0.3, -0.3)]["conductance_first"] == pytest.approx(0.09 / 0.91, rel=1e-9, abs=0)
    assert abs(corner["conductance_second"]) <= 1e-12
    edge = rows[("met3", 0.0, 0.3)]["edge_first"]
    assert edge == pytest.approx((1.0 + 0.222 * 0.3) / 1.3 ** 0.222 - 1.0, rel=1e-9, abs=0)
    assert edge * 100 == pytest.approx(0.625, abs=0.001)
    assert rows[("met3", 0.0, -0.3)]["edge_first"] * 100 == pytest.approx(1.031, abs=0.001)
    second = rows[("met4", 0.0, 0.3)]["edge_second"]
    assert second == pytest.approx((1.0 + 0.0666 + 0.222 * (0.222 - 1.0) / 2.0 * 0.09) / 1.3 ** 0.222 - 1.0,
                                   rel=1e-9, abs=0)
    assert abs(rows[("met4", 0.0, -0.3)]["edge_second"]) < 2e-3
    assert rows[("met2", 0.3, 0.0)]["resistance_first"] == pytest.approx(0.7 * 1.3 - 1.0, rel=1e-9, abs=0)
    assert rows[("met2", -0.3, 0.0)]["resistance_first"] == pytest.approx(1.3 * 0.7 - 1.0, rel=1e-9, abs=0)
    assert rows[("met2", 0.3, 0.0)]["resistance_second"] == pytest.approx(0.79 * 1.3 - 1.0, rel=1e-9, abs=0)
    assert rows[("met2", 0.3, 0.3)]["resistance_second"] == pytest.approx(
        (1 - 0.6 + 0.09 + 0.09 + 0.09) * 1.69 - 1.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("t, shown", [(0.3, "-0.105"), (-0.3, "+0.184")])
def test_taylor_table_capacitance_second_by_hand(buf1, t, shown):
    a = 0.222
    area = CAP_AREA * WIDTH
    edge = 2.0 * CAP_EDGE
    second = (area + edge * (1.0 + a * t + a * (a - 1.0) / 2.0 * t * t)) / (area + edge * (1.0 + t) ** a) - 1.0
    first = (area + edge * (1.0 + a * t)) / (area + edge * (1.0 + t) ** a) - 1.0
    row = taylor_table(buf1, value=0.3)[("met2", 0.0, t)]
    assert row["capacitance_second"] == pytest.approx(second, rel=1e-9, abs=0)
    assert row["capacitance_first"] == pytest.approx(first, rel=1e-9, abs=0)
    assert f"{row['capacitance_second'] * 100:+.3f}" == shown


def test_taylor_table_of_absent_layers(tmp_path, tech):
    rows = taylor_table(one_wire(tmp_path, tech, "wire a b met3 10"), value=0.3)
    for (layer, w, t), row in rows.items():
        assert (row is None) is (layer != "met3"), (layer, w, t)
    assert len(rows) == 3 * 8


# thickness points of the RC-corner tech LEFs

@pytest.mark.parametrize("name", ["t_rcmin", "t_rcmax"])
def test_thickness_point_gives_the_corner_sheet_resistance(buf1, tech, name):
    corner = kit.read_tech(kit.kit_root() / kit.RC_CORNER_LEFS[name])
    p = thickness_point(tech, corner)
    assert p[:3] == (0.0, 0.0, 0.0)
    G, _ = assemble_exact(buf1, p)
    checked = 0
    for segment in buf1.segments:
        expected = corner.layers[segment.layer].rpersq * segment.length_um / segment.width_um
        assert -1.0 / G[segment.a, segment.b] == pytest.approx(expected, rel=1e-12, abs=0), segment
        checked += 1
    assert checked == len(buf1.segments) > 0


def test_thickness_points_by_hand(tech):
    low = thickness_point(tech, kit.read_tech(kit.kit_root() / kit.RC_CORNER_LEFS["t_rcmin"]))
    high = thickness_point(tech, kit.read_tech(kit.kit_root() / kit.RC_CORNER_LEFS["t_rcmax"]))
    assert low[thickness_index("met2")] == pytest.approx(0.125 / 0.105 - 1.0, rel=1e-12, abs=0)
    assert high[thickness_index("met3")] == pytest.approx(0.047 / 0.056 - 1.0, rel=1e-12, abs=0)
    assert low[thickness_index("met2")] > 0.0 > high[thickness_index("met2")]
