import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# libngspice is not re-entrant, so the playback runs in a process of its own
CHILD = """
import json, sys
from pathlib import Path
from adpole import bench, kit, nets, playback
from adpole.netlist import build
from adpole.ngspice import Session
from adpole.stages import SINK_CELL, SINK_PIN, Stage

folder = Path(sys.argv[1])
stage = Stage("two_layer", "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", 4, "tests/cases/two_layer.net", 40.0, 0)
kitcorner = kit.load_corner("tt", cells=(stage.driver, SINK_CELL))
netlist = build(nets.read_case(stage.case), kitcorner.tech, kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
log = bench.Log(folder / "bench.log")
figures, reduction = bench.self_checks(netlist, log)
models, _ = bench.write_models(stage, "tt", netlist, reduction, root=folder)
deck = playback.deck(stage, "tt", kitcorner.library, playback.own_header(kitcorner), kitcorner.plain_netlist, models)
thresholds = playback.Thresholds.from_library(kitcorner.library)
session = Session(folder / "run", init=kitcorner.init)
session.load(deck.text.splitlines())
facts = session.facts
drawn = playback.samples()
chosen = [drawn[0], drawn[1], next(sample for sample in drawn if sample.name == "t_rcmin")]
frame, _, _ = playback.run_samples(session, deck, thresholds, chosen, facts, folder / "cache", False, log)
session.close()
scores = {}
for copy in deck.copies[1:]:
    for quantity in playback.QUANTITIES:
        score = playback.score(frame, "full", copy, quantity)
        scores[f"{copy} {quantity}"] = {"value": score.value, "where": score.where, "missing": score.missing}
print(json.dumps({"figures": figures, "copies": deck.copies, "samples": [sample.name for sample in chosen],
                  "rows": len(frame), "measured": int(frame[list(playback.QUANTITIES)].notna().all(axis=1).sum()),
                  "scores": scores}))
"""


@pytest.fixture(scope="module")
def played(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_layer")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-c", CHILD, str(folder)], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=600)
    assert done.returncode == 0, done.stderr[-3000:]
    return json.loads(done.stdout.splitlines()[-1]), (folder / "bench.log").read_text()


def test_two_layer_net_plays_back_at_tt(played):
    result, _ = played
    assert result["copies"] == ["full", "document", "moment", "prima"]
    assert result["samples"] == ["nominal", "factorial1", "t_rcmin"]
    # three samples, four copies, four sinks, two edges, every time measured
    assert result["rows"] == result["measured"] == 3 * 4 * 4 * 2
    for name, score in result["scores"].items():
        assert score["missing"] == [], name
        assert math.isfinite(score["value"]), name
    for method in ("document", "moment"):
        for quantity in ("stage_delay", "net_delay", "slew"):
            score = result["scores"][f"{method} {quantity}"]
            assert score["value"] < 1.0, (method, quantity, score)


def test_two_layer_self_checks(played):
    result, _ = played
    figures = result["figures"]
    assert figures["sensitivity_fd_error"] < 1e-6
    assert figures["svd_identity_residual"] < 1e-8
    for method in ("document", "moment", "prima"):
        assert figures[f"{method}_nonpassive_vertices"] == 0, method
        assert figures[f"{method}_span_residual"] < 1e-8, method


def test_two_layer_log_says_met4_is_absent(played):
    _, log = played
    lines = log.splitlines()
    assert "layer met4 absent: the net has no met4 wire, its sensitivities are exactly zero" in lines
    assert "taylor met4 w=-0.3 t=+0.0: layer absent, no met4 wire" in lines
    assert "taylor met4 w=+0.3 t=+0.3: layer absent, no met4 wire" in lines
    for name in ("M_w_met4", "M_t_met4", "N_w_met4", "N_t_met4"):
        assert f"svd {name}: not taken, the operator is zero because its layer is absent" in lines
    assert not any(line.startswith(("svd M_w_met4: sigma", "svd N_w_met4: sigma")) for line in lines)
    assert any(line.startswith("taylor met2 w=+0.3 t=+0.0: conductance first") for line in lines)
