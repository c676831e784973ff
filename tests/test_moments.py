import numpy as np
import pytest
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole import kit, nets
from adpole.netlist import PARAMETERS, build
from adpole.reduce import reduce
from adpole.stages import SINK_CELL, SINK_PIN

ROOT = kit.Path(__file__).resolve().parent.parent
STEP = 1e-4
COUNT = 4


@pytest.fixture(scope="module")
def buf16():
    kitcorner = kit.load_corner("tt", cells=(SINK_CELL,))
    netlist = build(nets.read_case(ROOT / "tests/cases/ct_buf16.net"), kitcorner.tech,
                    kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
    return netlist, reduce(netlist)


def sink_moments(G, C, outputs, count=COUNT):
    """Moments of the sink voltages in s, driver pin held at a unit step, in kOhm, fF and ps."""
    G = sp.csc_matrix(G) * 1e3
    C = sp.csc_matrix(C) * 1e15
    solve = spla.splu(sp.csc_matrix(G[1:, 1:])).solve
    state = [solve(-G[1:, 0].toarray().ravel())]
    for order in range(1, count):
        coupling = C[1:, 0].toarray().ravel() if order == 1 else 0.0
        state.append(solve(-(C[1:, 1:] @ state[-1] + coupling)))
    return np.array([outputs @ np.concatenate(([1.0 if order == 0 else 0.0], x)) for order, x in enumerate(state)])


def both(netlist, reduced, p):
    full_outputs = np.zeros((len(netlist.sinks), netlist.size))
    full_outputs[np.arange(len(netlist.sinks)), netlist.sink_nodes()] = 1.0
    return (sink_moments(netlist.G(p), netlist.C(p), full_outputs),
            sink_moments(reduced.G(p), reduced.C(p), reduced.sink_rows))


def derivative(netlist, reduced, k):
    plus = [0.0] * len(PARAMETERS)
    minus = [0.0] * len(PARAMETERS)
    plus[k], minus[k] = STEP, -STEP
    (full_plus, reduced_plus), (full_minus, reduced_minus) = both(netlist, reduced, plus), both(netlist, reduced, minus)
    return (full_plus - full_minus) / (2 * STEP), (reduced_plus - reduced_minus) / (2 * STEP)


def relative(found, expected):
    return float(np.max(np.abs(found - expected)) / np.max(np.abs(expected)))


@pytest.mark.parametrize("method", ["document", "moment"])
def test_first_moments_match_at_every_sink(buf16, method):
    netlist, reduction = buf16
    full, reduced = both(netlist, reduction.models[method], (0.0,) * len(PARAMETERS))
    assert np.all(np.abs(full[0] - 1.0) < 1e-12)
    for order in range(1, COUNT):
        assert relative(reduced[order], full[order]) < 1e-10, order


@pytest.mark.parametrize("k", range(len(PARAMETERS)))
def test_moment_method_matches_the_first_moments_width_derivative(buf16, k):
    netlist, reduction = buf16
    full, reduced = derivative(netlist, reduction.models["moment"], k)
    assert relative(reduced[1], full[1]) < 1e-6
    document_full, document = derivative(netlist, reduction.models["document"], k)
    assert relative(document[1], document_full[1]) > 1e-3


@pytest.mark.xfail(strict=True, reason="listed as miss:moments:higher_derivatives in signoff/pending")
@pytest.mark.parametrize("k", range(3))
def test_moment_method_matches_higher_moments_width_derivatives(buf16, k):
    netlist, reduction = buf16
    full, reduced = derivative(netlist, reduction.models["moment"], k)
    for order in range(2, COUNT):
        assert relative(reduced[order], full[order]) < 1e-6, order
