import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

REDUCE = """
import json
from adpole import kit, nets
from adpole.netlist import build
from adpole.reduce import reduce
from adpole.stages import SINK_CELL, SINK_PIN
kitcorner = kit.load_corner("tt", cells=(SINK_CELL,))
netlist = build(nets.read_case("tests/cases/ct_buf1.net"), kitcorner.tech,
                kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
reduction = reduce(netlist)
print(json.dumps({"svd": reduction.svd_identity_residual,
                  "residuals": [triplet.residual for triplet in reduction.triplets],
                  "krylov": reduction.krylov_order,
                  "order": {method: model.order for method, model in reduction.models.items()},
                  "span": {method: model.span_residual for method, model in reduction.models.items()}}))
"""


def copy_with(tmp_path, patch=None):
    copy = tmp_path / "copy"
    for folder in ("adpole", "decks", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    return copy


def reduce_in(copy):
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-c", REDUCE], cwd=copy, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_four_faults():
    assert [path.name for path in FAULTS] == [
        "dropped_parameter_blocks.patch", "kapwr_low_rail.patch", "negated_sensitivity.patch",
        "spef_met3_units.patch"]


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("A deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return reduce_in(copy_with(tmp_path_factory.mktemp("clean")))


def test_negated_sensitivity_breaks_one_triplet(tmp_path, clean):
    faulty = reduce_in(copy_with(tmp_path, ROOT / "tests/faults/negated_sensitivity.patch"))
    assert max(clean["residuals"]) < 1e-12
    broken = [residual for residual in faulty["residuals"] if residual > 1e-12]
    assert broken == [pytest.approx(2.0, rel=1e-6, abs=0)]
    assert faulty["order"] == clean["order"]
    assert max(faulty["span"].values()) < 1e-12


def test_dropped_parameter_blocks_leave_the_krylov_vectors(tmp_path, clean):
    faulty = reduce_in(copy_with(tmp_path, ROOT / "tests/faults/dropped_parameter_blocks.patch"))
    assert clean["order"]["document"] > clean["krylov"] + 1
    assert faulty["order"]["document"] == clean["krylov"] + 1
    assert faulty["order"]["moment"] == clean["order"]["moment"]
    assert faulty["residuals"] == pytest.approx(clean["residuals"], rel=0, abs=1e-12)


def test_kapwr_low_rail_lowers_the_source(tmp_path):
    copy = copy_with(tmp_path, ROOT / "tests/faults/kapwr_low_rail.patch")
    text = (copy / "decks" / "stage.sp").read_text()
    assert "VKAPWR kapwr 0 {@KAPWR@-0.5}" in text
    assert "VVPWR vpwr 0 @VPWR@" in text
