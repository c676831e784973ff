import json
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from adpole import kit, linear, measure, nets, realise
from adpole.netlist import PARAMETERS, assemble_exact, build
from adpole.reduce import reduce
from adpole.stages import SINK_CELL, SINK_PIN

ROOT = Path(__file__).resolve().parent.parent
SWING = 1.8
RISE = 100e-12
STOP = 600e-12
POINT = (0.3, -0.3, 0.3, -0.3, 0.2, 0.3)
WIDTHS_ONLY = (0.3, -0.3, 0.3, 0.0, 0.0, 0.0)

CHILD = """
import json, sys
from adpole import measure
from adpole.ngspice import Session
deck, folder, names = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
session = Session(folder)
session.load(open(deck).read().splitlines())
session.command("run")
time = session.vector("time")
start = measure.crossing(time, session.vector("v(d)"), 0.9, True, 0.0)
print(json.dumps({name: measure.crossing(time, session.vector(f"v({name})"), 0.9, True, 0.0) - start
                  for name in names}))
"""


@pytest.fixture(scope="module")
def stage():
    kitcorner = kit.load_corner("tt", cells=(SINK_CELL,))
    case = nets.read_case(ROOT / "tests" / "cases" / "ct_buf1.net")
    netlist = build(case, kitcorner.tech, kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
    return netlist, reduce(netlist)


def python_delays(G, C, rows):
    outputs = np.vstack([np.eye(G.shape[0])[0], rows])
    times, waves = linear.forced_response(G, C, outputs, SWING, RISE, STOP, 0.05e-12)
    start = measure.crossing(times, waves[0], SWING / 2, True, 0.0)
    return [measure.crossing(times, wave, SWING / 2, True, 0.0) - start for wave in waves[1:]]


def test_subcircuits_match_their_matrices(tmp_path, stage):
    """Net delays of the written subcircuits in ngspice against the matrices they came from."""
    netlist, reduction = stage
    models = {"full": realise.full_subcircuit(netlist, "net_full", "ct_buf1.net")}
    for method, reduced in reduction.models.items():
        models[method] = realise.reduced_subcircuit(reduced, netlist, f"net_{method}", "ct_buf1.net")
        models[f"{method}_first"] = realise.reduced_subcircuit(reduced, netlist, f"net_{method}_first", "ct_buf1.net",
                                                               taylor_order=1)
    pins = [pin for pin, _ in netlist.sinks]
    lines = ["* written subcircuits against their matrices"]
    names = []
    for copy, text in models.items():
        path = realise.write(tmp_path / f"{copy}.sp", text)
        lines.append(f".include {path}")
        nodes = [f"{copy}_{pin}" for pin in pins]
        names += nodes
        params = " ".join(f"{name}={value}" for name, value in zip(PARAMETERS, POINT))
        lines.append(f"X{copy} d {' '.join(nodes)} net_{copy} {params}")
    lines += [f"VD d 0 PWL(0 0 {RISE} {SWING})", ".options klu method=gear reltol=1e-6", f".tran 0.05p {STOP} 0 0.05p", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, "-c", textwrap.dedent(CHILD), str(deck), str(tmp_path / "run"),
                           json.dumps(names)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    spice = json.loads(done.stdout.strip().splitlines()[-1])

    full_rows = np.zeros((len(pins), netlist.size))
    for row, node in enumerate(netlist.sink_nodes()):
        full_rows[row, node] = 1.0
    expected = {"full": python_delays(*(matrix.toarray() for matrix in assemble_exact(netlist, POINT)), full_rows)}
    for method, reduced in reduction.models.items():
        expected[method] = python_delays(reduced.G(POINT), reduced.C(POINT), reduced.sink_rows)
        expected[f"{method}_first"] = python_delays(reduced.G(POINT, order=1), reduced.C(POINT, order=1),
                                                    reduced.sink_rows)
    assert min(expected["full"]) > 0.5e-12
    assert "*w_met2*t_met2" in models["document"] and "*t_met2*t_met2" in models["document"]
    assert "*t_met2*t_met2" not in models["document_first"] and "*w_met2*t_met2" not in models["document_first"]
    for copy, delays in expected.items():
        for pin, delay in zip(pins, delays):
            assert spice[f"{copy}_{pin}"] == pytest.approx(delay, rel=0.005, abs=0.01e-12), (copy, pin)


def test_polynomial_expression():
    assert realise.polynomial([1.0, 0.0, -2.0, 3.0, 0.0, 0.5, 0.0]) == "{1-2*w_met3+3*w_met4+0.5*t_met3}"
    assert realise.polynomial([0.0] * 7) == "{0}"
    pairs = [(0, 3), (4, 4)]
    assert realise.polynomial([1.0] + [0.0] * 6 + [-0.25, 2.0], pairs) == "{1-0.25*w_met2*t_met2+2*t_met3*t_met3}"
    with pytest.raises(ValueError, match="coefficients"):
        realise.polynomial([1.0, 2.0, 3.0])


def test_first_and_second_order_subcircuits_agree_at_nominal_thickness(tmp_path, stage):
    """Sink voltages of the two Taylor orders at a width-only point, where the thickness terms vanish."""
    netlist, reduction = stage
    reduced = reduction.models["document"]
    lines = ["* first- and second-order subcircuits at nominal thickness"]
    pins = [pin for pin, _ in netlist.sinks]
    for label, order in (("second", 2), ("first", 1)):
        path = realise.write(tmp_path / f"{label}.sp",
                             realise.reduced_subcircuit(reduced, netlist, f"net_{label}", "ct_buf1.net", order))
        lines.append(f".include {path}")
        params = " ".join(f"{name}={value}" for name, value in zip(PARAMETERS, WIDTHS_ONLY))
        lines.append(f"X{label} d {' '.join(f'{label}_{pin}' for pin in pins)} net_{label} {params}")
    lines += [f"VD d 0 PWL(0 0 {RISE} {SWING})", ".options klu method=gear reltol=1e-6", f".tran 0.05p {STOP} 0 0.05p",
              ".end"]
    deck = tmp_path / "orders.sp"
    deck.write_text("\n".join(lines) + "\n")
    child = textwrap.dedent("""
        import json, sys
        from adpole.ngspice import Session
        session = Session(sys.argv[2])
        session.load(open(sys.argv[1]).read().splitlines())
        session.command("run")
        names = json.loads(sys.argv[3])
        print(json.dumps({name: session.vector(f"v({name})").tolist() for name in names}))
    """)
    names = [f"{label}_{pin}" for label in ("second", "first") for pin in pins]
    done = subprocess.run([sys.executable, "-c", child, str(deck), str(tmp_path / "run"), json.dumps(names)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    waves = {name: np.array(values) for name, values in json.loads(done.stdout.strip().splitlines()[-1]).items()}
    for pin in pins:
        second, first = waves[f"second_{pin}"], waves[f"first_{pin}"]
        assert second.max() > 0.9 * SWING
        assert np.max(np.abs(second - first)) <= 1e-12 * SWING, pin
