import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "stage_probe.py"


def probe(tmp_path, what, corner="tt"):
    folder = tmp_path / what
    folder.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(PROBE), what, str(folder), corner], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=600)
    assert done.returncode == 0, done.stderr[-3000:]
    return json.loads(done.stdout.splitlines()[-1])


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    return probe(tmp_path_factory.mktemp("stage"), "stage")


def test_stage_deck_against_a_second_simulation(tmp_path, stage):
    reference = probe(tmp_path, "reference")
    assert set(reference) == set(stage["delays"])
    for item, delay in reference.items():
        assert stage["delays"][item] * 1e12 == pytest.approx(delay * 1e12, rel=0.002, abs=0), item


def test_kapwr_share_falls_when_kapwr_is_wired_to_vpwr(tmp_path, stage):
    miswired = probe(tmp_path, "miswired")
    assert stage["share"] > 0.99
    assert miswired["share"] < 0.01
