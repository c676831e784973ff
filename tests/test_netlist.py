import copy
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from adpole import kit
from adpole.netlist import PARAMETERS, absent_layers, build, dominant_poles, sensitivity_fd_error, taylor_errors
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
    for relative, above in ((1.05e-6, True), (0.95e-6, False)):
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
    met4 = PARAMETERS.index("met4")
    assert absent_layers(two_layer) == ["met4"]
    assert two_layer.Gk[met4].count_nonzero() == 0
    assert two_layer.Ck[met4].count_nonzero() == 0
    assert sensitivity_fd_error(two_layer) < 1e-6


@pytest.mark.parametrize("name", ["Gk", "Ck"])
@pytest.mark.parametrize("value", [1.0, 1e-300])
def test_sensitivity_of_absent_layer_patched_nonzero_fails(two_layer, name, value):
    netlist = copy.deepcopy(two_layer)
    met4 = PARAMETERS.index("met4")
    matrices = getattr(netlist, name)
    patched = matrices[met4].tolil()
    patched[1, 1] = value
    matrices[met4] = patched.tocsr()
    label = name[0]
    with pytest.raises(ValueError, match=f"sensitivity {label} of met4: the difference matrix is zero"):
        sensitivity_fd_error(netlist)


@pytest.mark.parametrize("name", ["Gk", "Ck"])
@pytest.mark.parametrize("layer", ["met2", "met3"])
def test_sensitivity_of_present_layer_patched_zero_fails(two_layer, name, layer):
    netlist = copy.deepcopy(two_layer)
    k = PARAMETERS.index(layer)
    matrices = getattr(netlist, name)
    matrices[k] = matrices[k] * 0.0
    label = name[0]
    with pytest.raises(ValueError, match=f"sensitivity {label} of {layer}: the analytic matrix is zero"):
        sensitivity_fd_error(netlist)


# taylor forms

def test_taylor_errors_at_box_edges(buf1):
    rows = taylor_errors(buf1, p=0.3)
    assert set(rows) == {(layer, value) for layer in PARAMETERS for value in (-0.3, 0.3)}
    for key, (conductance_form, resistance_form) in rows.items():
        assert abs(conductance_form) <= 1e-12, key
        assert resistance_form == pytest.approx(-0.09, abs=1e-4), key


def test_taylor_errors_of_absent_layers(tmp_path, tech):
    rows = taylor_errors(one_wire(tmp_path, tech, "wire a b met3 10"), p=0.3)
    for layer in ("met2", "met4"):
        assert rows[(layer, -0.3)] is None and rows[(layer, 0.3)] is None
    assert rows[("met3", 0.3)][1] == pytest.approx(-0.09, abs=1e-4)


def test_taylor_errors_of_two_layer_net(two_layer):
    rows = taylor_errors(two_layer, p=0.3)
    assert rows[("met4", -0.3)] is None and rows[("met4", 0.3)] is None
    for layer in ("met2", "met3"):
        for value in (-0.3, 0.3):
            conductance_form, resistance_form = rows[(layer, value)]
            assert abs(conductance_form) <= 1e-12
            assert resistance_form == pytest.approx(-0.09, abs=1e-4)
