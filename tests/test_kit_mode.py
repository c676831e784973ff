import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adpole import characterise, kit, liberty
from adpole.celldelay import read_tables

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12

# the centre of a grid rectangle of the ff library, where the table was read 5.5% slow against a run in the
# kit's compatibility mode
CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_16"
CORNER = "ff"
SLEW = 1.288e-9
LOAD = 0.3447e-12
HALF = 6e-9
RELATIVE = 0.05
FLOOR = 2 * PS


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


def direct_rise_transition(run):
    """rise_transition of the arc deck at the point, run by ngspice in batch under the kit's own spinit."""
    run.mkdir(parents=True, exist_ok=True)
    kitcorner = kit.load_corner(CORNER, cells=(CELL,))
    used = characterise.settings(kitcorner)
    levels = characterise.levels(used)
    text = characterise.expand(CELL, kitcorner, used, SLEW, LOAD, HALF)

    # the DC sweep of the arc deck ends a batch run that saves no data
    text = text.replace(characterise.ANALYSIS[0] + "\n", "")
    measure = (f".meas tran slew_rise trig v(out) val={levels['slew_lower_threshold_pct_rise']!r} rise=1 "
               f"targ v(out) val={levels['slew_upper_threshold_pct_rise']!r} rise=1")
    (run / "arc.sp").write_text(text.replace("\n.end", f"\n{measure}\n.end"))

    # batch ngspice reads .spiceinit from the folder it runs in, which is how the kit asks for its spinit
    spinit = kit.kit_root() / "libs.tech" / "ngspice" / "spinit"
    shutil.copyfile(spinit, run / ".spiceinit")
    with open(run / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "arc.sp"], capture_output=True, text=True, timeout=600, cwd=run)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(r"^slew_rise\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout[-2000:]
    return float(found.group(1)) / used["slew_derate_from_library"]


@pytest.mark.xfail(strict=True, reason="miss:liberty:kit_mode_ff in signoff/pending")
def test_ff_table_between_points_against_a_run_in_the_kit_mode(tmp_path):
    table = table_rise_transition(characterised(tmp_path / "lib" / f"{CELL}.lib"))
    simulated = direct_rise_transition(tmp_path / "direct")
    error = abs(table - simulated)
    assert error <= max(RELATIVE * simulated, FLOOR), \
        f"table {table / PS:.2f} ps, ngspice {simulated / PS:.2f} ps, {(table - simulated) / simulated:+.2%}"
