import os
import re
import subprocess
import sys

import pytest

from adpole import bench, characterise, kit
from adpole.stages import SINK_CELL, SINK_PIN, STAGES

ROOT = characterise.ROOT


def pin_figures(path, cell=SINK_CELL, pin=SINK_PIN):
    """rise_capacitance and fall_capacitance of one input pin of a written Liberty, in farads."""
    text = path.read_text()
    unit = kit.read_liberty(path, (cell,)).capacitive_load_unit
    start = text.index(f'cell ("{cell}")')
    body = text[text.index(f'pin ("{pin}")', start):]
    body = body[:body.index("}")]
    found = {}
    for name in ("rise_capacitance", "fall_capacitance"):
        match = re.search(rf"^\s*{name}\s*:\s*(\S+)\s*;", body, re.MULTILINE)
        assert match, f"no {name} on pin {pin} of {cell} in {path}"
        found[name] = float(match.group(1)) * unit
    return found


@pytest.fixture(scope="module")
def written_tt(tmp_path_factory):
    """The sink cell characterised at tt into a library of its own; the runs land in the shared cache."""
    output = tmp_path_factory.mktemp("sinklib") / "adpole_lpflow_tt.lib"
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "adpole.characterise", "--corners", "tt", "--cells", SINK_CELL,
                           "--jobs", "1", "--output", str(output)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    return output


@pytest.fixture(scope="module")
def bench_tt():
    lines = []
    kitcorner = kit.load_corner("tt", cells=(STAGES["buf1"].driver, SINK_CELL))
    figure = bench.sink_load("tt", kitcorner, lines.append)
    return figure, lines, kitcorner


def test_bench_sink_load_is_the_mean_of_the_written_liberty(written_tt, bench_tt):
    figures = pin_figures(written_tt)
    mean = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2.0
    assert bench_tt[0] == pytest.approx(mean, rel=1e-12, abs=0)


def test_rise_and_fall_lie_within_a_tenth_of_a_percent_of_their_mean(written_tt):
    figures = pin_figures(written_tt)
    mean = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2.0
    for value in figures.values():
        assert abs(value / mean - 1.0) < 1e-3


def test_kit_figure_is_printed_and_enters_nothing(bench_tt):
    figure, lines, kitcorner = bench_tt
    shipped = kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)]
    assert figure / 1e-15 == pytest.approx(1.6403, rel=2e-3, abs=0)
    assert abs(figure / shipped - 1.0) > 0.1
    assert any("printed for comparison only" in line and f"{shipped * 1e15:.4f} fF" in line for line in lines)


def test_stage_net_carries_the_measured_load(bench_tt, tmp_path):
    figure = bench_tt[0]
    _, netlist = bench.prepare(STAGES["buf1"], "tt", bench.Log(tmp_path / "bench.log"))
    assert netlist.sink_cap == figure
    for node in netlist.sink_nodes():
        assert netlist.C0[node, node] / 1e-15 > figure / 1e-15


def test_pin_run_that_never_settles_fails(monkeypatch):
    class Runner:
        cell = SINK_CELL

        def run(self, slew, load, half):
            return {"missing": "the output is 0.9 V from its rail at the end of the half period"}

    with pytest.raises(characterise.measure.MissingTime, match="pin capacitance run of .*lpflow_clkbufkapwr_1"):
        characterise.pin_capacitance(Runner(), [2e-15, 5e-15], 3e-9)


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan")])
def test_pin_run_with_a_figure_that_is_not_positive_fails(value):
    class Runner:
        cell = SINK_CELL

        def run(self, slew, load, half):
            return {"values": {"rise_capacitance": 1.6e-15, "fall_capacitance": value}}

    with pytest.raises(characterise.measure.MissingTime, match="fall_capacitance"):
        characterise.pin_capacitance(Runner(), [2e-15, 5e-15], 3e-9)


def test_pin_run_takes_the_stage_input_into_the_lightest_load():
    asked = []

    class Runner:
        cell = SINK_CELL

        def run(self, slew, load, half):
            asked.append((slew, load, half))
            return {"values": {"rise_capacitance": 1.7e-15, "fall_capacitance": 1.5e-15}}

    found = characterise.pin_capacitance(Runner(), [5e-15, 2e-15, 9e-15], 3e-9)
    assert asked == [(0.1224740e-9, 2e-15, 3e-9)]
    assert found["rise_capacitance"] / 1e-15 == pytest.approx(1.7, rel=1e-12, abs=0)
    assert found["fall_capacitance"] / 1e-15 == pytest.approx(1.5, rel=1e-12, abs=0)


# the sink of the sg13g2 stages

SG = kit.SG13G2.name
SG_SINK = "sg13g2_buf_1"


@pytest.fixture(scope="module")
def written_typ(tmp_path_factory):
    output = tmp_path_factory.mktemp("sglib") / "adpole_sg13g2_typ.lib"
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "adpole.characterise", "--kit", SG, "--corners", "typ", "--cells",
                           SG_SINK, "--jobs", "1", "--output", str(output)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    return output


def test_sg13g2_sink_pin_is_the_mean_of_the_written_liberty(written_typ):
    figures = pin_figures(written_typ, cell=SG_SINK)
    measured = characterise.sink_capacitance(SG_SINK, "typ", kit_name=SG)
    # the Liberty holds 17 digits in pF, and a value scaled back to farads may differ from the run's in its last bit
    for name in ("rise_capacitance", "fall_capacitance"):
        assert measured[name] == pytest.approx(figures[name], rel=1e-12, abs=0)
    mean = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2.0
    assert measured["capacitance"] == pytest.approx(mean, rel=1e-12, abs=0)
    for value in figures.values():
        assert abs(value / mean - 1.0) < 1e-3
    assert any("session loads OSDI module" in line and "psp103_nqs.osdi" in line for line in measured["log"])


def test_sg13g2_sink_pin_run_is_at_the_stage_input_into_the_lightest_load():
    measured = characterise.sink_capacitance(SG_SINK, "typ", kit_name=SG)
    assert measured["slew"] == 0.1224740e-9
    assert measured["load"] / 1e-15 == pytest.approx(1.0, rel=1e-12, abs=0)
    assert (measured["cell"], measured["corner"]) == (SG_SINK, "typ")
