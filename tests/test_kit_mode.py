import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adpole import bench, celldelay, characterise, kit, liberty, ngspice, rccorners, sta
from adpole.celldelay import read_tables

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12

# the center of a grid rectangle of the ff library, among the points that move most with the kit's
# compatibility mode
CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_16"
CORNER = "ff"
SLEW = 1.288e-9
LOAD = 0.3447e-12
HALF = 6e-9
RELATIVE = 0.05
FLOOR = 2 * PS

# a grid point of lpflow_clkbufkapwr_8 at ff, where the rising output is 2.7% faster in the kit's mode
GRID_CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
GRID_SLEW = 0.4665e-9
GRID_LOAD = 0.3376e-12
SAME = 1e-3
MODE_SHARE = 0.01

SESSION_RUN = """
import json, sys
from pathlib import Path
from adpole import characterise

runner = characterise.Runner(sys.argv[1], sys.argv[2], False, Path(sys.argv[3]), lambda text: None)
print(json.dumps({"init": list(runner.session.init),
                  "values": runner.run(float(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6]))["values"]}))
"""


def characterised(output):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", "adpole.characterise", "--corners", CORNER, "--cells", CELL,
                           "--jobs", "1", "--output", str(output)], cwd=ROOT, capture_output=True, text=True,
                          timeout=1800, env=environment)
    assert done.returncode == 0 and output.is_file(), done.stderr[-3000:]
    return output


def table_rise_transition(library):
    """rise_transition of A to X read bilinearly at the point, as OpenSTA reads it, in seconds."""
    header = liberty.read_header(library)
    tables = read_tables(library, CELL, "X", names=("rise_transition",))
    table = tables["rise_transition"]
    time_unit = header.unit("time_unit", "s")
    load_unit = header.capacitance_unit
    value = liberty.bilinear(table.index_1, table.index_2, table.values, SLEW / time_unit, LOAD / load_unit)
    return value * time_unit


def direct_rise_transition(run, cell=CELL, slew=SLEW, load=LOAD, spinit=True):
    """rise_transition of the arc deck at the point, run by ngspice in batch, under the kit's own spinit unless
    spinit is false."""
    run.mkdir(parents=True, exist_ok=True)
    kitcorner = kit.load_corner(CORNER, cells=(cell,))
    used = characterise.settings(kitcorner)
    levels = characterise.levels(used)
    text = characterise.expand(cell, kitcorner, used, slew, load, HALF)

    # the DC sweep of the arc deck ends a batch run that saves no data
    text = text.replace(characterise.ANALYSIS[0] + "\n", "")
    measure = (f".meas tran slew_rise trig v(out) val={levels['slew_lower_threshold_pct_rise']!r} rise=1 "
               f"targ v(out) val={levels['slew_upper_threshold_pct_rise']!r} rise=1")
    (run / "arc.sp").write_text(text.replace("\n.end", f"\n{measure}\n.end"))

    # batch ngspice reads .spiceinit from the folder it runs in, which is how the kit asks for its spinit
    if spinit:
        shutil.copyfile(kit.kit_root() / "libs.tech" / "ngspice" / "spinit", run / ".spiceinit")
    with open(run / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "arc.sp"], capture_output=True, text=True, timeout=600, cwd=run)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(r"^slew_rise\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout[-2000:]
    return float(found.group(1)) / used["slew_derate_from_library"]


def test_ff_table_between_points_against_a_run_in_the_kit_mode(tmp_path):
    table = table_rise_transition(characterised(tmp_path / "lib" / f"{CELL}.lib"))
    simulated = direct_rise_transition(tmp_path / "direct")
    error = abs(table - simulated)
    assert error <= max(RELATIVE * simulated, FLOOR), \
        f"table {table / PS:.2f} ps, ngspice {simulated / PS:.2f} ps, {(table - simulated) / simulated:+.2%}"


def session_rise_transition(run):
    """rise_transition of the same grid point from the characteriser's own session."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-c", SESSION_RUN, GRID_CELL, CORNER, str(run), repr(GRID_SLEW),
                           repr(GRID_LOAD), repr(HALF)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env=environment)
    assert done.returncode == 0, done.stderr[-3000:]
    found = json.loads(done.stdout.splitlines()[-1])
    return found["init"], found["values"]["rise_transition"]


def test_characteriser_session_runs_in_the_kit_mode(tmp_path):
    init, session = session_rise_transition(tmp_path / "session")
    in_mode = direct_rise_transition(tmp_path / "mode", GRID_CELL, GRID_SLEW, GRID_LOAD)
    without = direct_rise_transition(tmp_path / "plain", GRID_CELL, GRID_SLEW, GRID_LOAD, spinit=False)
    assert init == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    assert abs(session - in_mode) <= SAME * in_mode, f"session {session / PS:.2f} ps, batch {in_mode / PS:.2f} ps"
    assert abs(without - in_mode) > MODE_SHARE * in_mode, \
        f"without the mode {without / PS:.2f} ps, in it {in_mode / PS:.2f} ps"


# the sessions that the study and bench commands open, up to the point where one opens

class Opened(Exception):
    pass


SESSIONS = {
    "characterisation": lambda folder: characterise.Runner(CELL, CORNER, False, folder, lambda text: None),
    "cell delay": lambda folder: celldelay.simulate(CELL, CORNER, "plain", SLEW, LOAD, folder),
    "lumped load of the timed paths": lambda folder: sta._lumped_run("buf16", CORNER, LOAD, folder, None, None),
    "RC-corner LEFs": lambda folder: rccorners._run("buf16", CORNER, 1.6e-15, folder, None, None),
    "stage bench": lambda folder: bench.play_stage("buf1", CORNER, None, None, folder, False, False, None, None, None,
                                                   None, None, lambda text: None),
}


@pytest.mark.parametrize("name", list(SESSIONS))
def test_each_sky130_session_is_opened_with_the_kit_init(monkeypatch, tmp_path, name):
    opened = []

    def session(run_dir, library=None, osdi=(), init=()):
        opened.append(tuple(init))
        raise Opened

    monkeypatch.setattr(ngspice, "Session", session)
    # the stage bench measures its sink pin with a characterisation session of its own before it opens its deck's
    monkeypatch.setattr(bench, "sink_load", lambda corner, kitcorner, log, use_cache=True: 1.6e-15)
    with pytest.raises(Opened):
        SESSIONS[name](tmp_path)
    assert opened == [kit.kit_init()[1]]
