import json
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from adpole import kit
from adpole.bench import own_header
from adpole.stages import STAGES

ROOT = Path(__file__).resolve().parent.parent
CELL = STAGES["buf16"].driver
TRANSITION_NS = 0.1224740
LOAD_PF = 0.0295149

PROBE = """
import json, sys
import numpy as np
from adpole import measure
from adpole.ngspice import Session
deck, folder, swing = sys.argv[1], sys.argv[2], float(sys.argv[3])
session = Session(folder)
session.load(open(deck).read().splitlines())
session.command("run")
time = session.vector("time")
start = measure.crossing(time, session.vector("v(in)"), swing / 2, True, 0.0)
end = measure.crossing(time, session.vector("v(out)"), swing / 2, True, 0.0)
print(json.dumps(end - start))
"""


def kit_cell_rise(path, cell):
    """cell_rise of the X pin at the grid point (TRANSITION_NS, LOAD_PF), read from the kit's table text."""
    text = Path(path).read_text()
    start = text.index(f'cell ("{cell}")')
    group = text[text.index("cell_rise", start):]
    index_1 = [float(x) for x in group.split('index_1("')[1].split('"')[0].split(",")]
    index_2 = [float(x) for x in group.split('index_2("')[1].split('"')[0].split(",")]
    rows = group.split("values(")[1].split(");")[0].replace("\\", "").split('",')
    table = [[float(x) for x in row.strip().strip('"').split(",")] for row in rows]
    return table[index_1.index(TRANSITION_NS)][index_2.index(LOAD_PF)] * 1e-9


def simulated_rise(tmp_path, cells, kitcorner):
    swing = kitcorner.library.voltage_map["KAPWR"]
    ramp = TRANSITION_NS * 1e-9 / 0.6
    deck = tmp_path / "cell.sp"
    deck.write_text("\n".join([
        f"* rise of {CELL} into {LOAD_PF} pF",
        *own_header(kitcorner),
        f".include {cells}",
        f"VKAPWR kapwr 0 {swing}",
        f"VVPWR vpwr 0 {kitcorner.library.voltage_map['VPWR']}",
        f"VVPB vpb 0 {kitcorner.library.voltage_map['VPB']}",
        f"VIN in 0 PWL(0 0 100p 0 {100e-12 + ramp:.6g} {swing})",
        f"Xcell in kapwr 0 0 vpb vpwr out {CELL}",
        f"Cload out 0 {LOAD_PF}p",
        ".options klu method=gear reltol=1e-4",
        ".tran 1p 2n 0 1p",
        ".end",
    ]))
    done = subprocess.run([sys.executable, "-c", textwrap.dedent(PROBE), str(deck), str(tmp_path / "run"), str(swing)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.split("\n")[-2])


def test_extracted_cell_rise_is_near_kit_table(tmp_path):
    kitcorner = kit.load_corner("tt", cells=(CELL,))
    cells = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert cells.exists(), f"{cells} is missing; run `signoff extract signoff/stages.toml`"
    table = kit_cell_rise(kitcorner.library.path, CELL)
    extracted = simulated_rise(tmp_path, cells, kitcorner)
    assert extracted == pytest.approx(table, rel=0.05, abs=0)


def test_plain_cell_rises_faster_than_kit_table(tmp_path):
    kitcorner = kit.load_corner("tt", cells=(CELL,))
    table = kit_cell_rise(kitcorner.library.path, CELL)
    plain = simulated_rise(tmp_path, kitcorner.plain_netlist, kitcorner)
    assert plain < 0.9 * table
