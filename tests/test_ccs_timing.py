import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adpole import characterise, kit, sta

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
FF = 1e-15
BOUND_PCT = 2.0
SIGN_SLIP = ROOT / "tests" / "faults" / "ccs" / "falling_vectors_positive.patch"

# one cell a kit, a buffer and an inverter, into a small RC net: near capacitance, wire resistance, far capacitance
CASES = {
    "sky130A": ("tt", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"),
    "ihp-sg13g2": ("typ", "sg13g2_inv_2"),
}
NEAR = 10 * FF
WIRE = 200.0
FAR = 20 * FF
SLEW = 0.1224740e-9
HALF = 3e-9

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "written by tests/test_ccs_timing.py"
*VENDOR "adpole"
*PROGRAM "adpole"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET out {total!r}
*CONN
*I drv:{pin} O
*P out O
*CAP
1 drv:{pin} {near!r}
2 out {far!r}
*RES
1 drv:{pin} out {wire!r}
*END
"""

JOB = """read_liberty {liberty}
read_verilog {verilog}
link_design top
set_input_transition {slew!r} [get_ports in]
read_spef {spef}
set_delay_calculator {calculator}
sta::set_debug ccs_dcalc 1
sta::find_timing_cmd 1
sta::set_debug ccs_dcalc 0
report_arrival -digits 9 [get_ports out]
"""


def opensta(liberty, cell, pin, run, calculator="ccs_ceff"):
    """Arrival at the far end for each output edge, in seconds, and the CCS calls of each edge."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "top.v").write_text(f"module top (in, out);\n  input in;\n  output out;\n"
                               f"  {cell} drv (.A(in), .{pin}(out));\nendmodule\n")
    (run / "top.spef").write_text(SPEF.format(total=(NEAR + FAR) / FF, pin=pin, near=NEAR / FF, far=FAR / FF,
                                              wire=WIRE))
    (run / "job.tcl").write_text(JOB.format(liberty=liberty, verilog=run / "top.v", slew=SLEW / 1e-9,
                                            spef=run / "top.spef", calculator=calculator))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(run / "job.tcl")], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0 and not sta.problems(done.stdout + done.stderr), done.stdout + done.stderr
    found = re.search(r"r (\S+):\S+ f (\S+):\S+", done.stdout)
    assert found, done.stdout
    calls = {edge: done.stdout.count(f"ccs_dcalc: {cell} {mark}") for edge, mark in (("rise", "^"), ("fall", "v"))}
    return {"rise": float(found.group(1)) * 1e-9, "fall": float(found.group(2)) * 1e-9}, calls


def ngspice(kit_name, corner, cell, run):
    """Delay from the input's threshold to the far end's, per output edge, of the cell driving the same RC."""
    run.mkdir(parents=True, exist_ok=True)
    kitcorner = kit.load_corner(corner, cells=(cell,), kit=kit_name)
    used = characterise.settings(kitcorner)
    levels = characterise.levels(used)
    text = characterise.expand(cell, kitcorner, used, SLEW, NEAR, HALF)
    assert "CLOAD load 0 {load}" in text
    text = text.replace("CLOAD load 0 {load}", f"CNEAR load 0 {NEAR!r}\nRWIRE load far {WIRE!r}\nCFAR far 0 {FAR!r}")
    # the DC sweep of the arc deck gives the characteriser its leakage and ends a batch run that saves no data
    text = text.replace(characterise.ANALYSIS[0] + "\n", "")
    inverted = characterise.inverting(cell)
    measures = []
    for input_edge, number in (("rise", 1), ("fall", 1)):
        out = "rise" if (input_edge == "rise") != inverted else "fall"
        measures.append(f".meas tran delay_{out} trig v(a) val={levels[f'input_threshold_pct_{input_edge}']!r} "
                        f"{input_edge}={number} targ v(far) val={levels[f'output_threshold_pct_{out}']!r} {out}=1")
    text = text.replace("\n.end", "\n" + "\n".join(measures) + "\n.end")
    deck = run / "rc.sp"
    deck.write_text(characterise.batch_deck(text, [str(module) for module in kitcorner.osdi]))
    # batch ngspice reads .spiceinit from the folder it runs in, where the kit's init commands go
    (run / ".spiceinit").write_text("".join(f"{command}\n" for command in (*kitcorner.init, "set num_threads=1")))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=run)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^delay_(rise|fall)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert set(found) == {"rise", "fall"}, done.stdout[-2000:]
    return {edge: float(value) for edge, value in found.items()}


def characterised(root, kit_name, corner, cell, output):
    environment = dict(os.environ, PYTHONPATH=str(root), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", "adpole.characterise", "--kit", kit_name, "--corners", corner,
                           "--cells", cell, "--jobs", "1", "--output", str(output)], cwd=root, capture_output=True,
                          text=True, timeout=900, env=environment)
    assert done.returncode == 0 and output.is_file(), done.stderr[-3000:]
    return done.stderr


def errors(root, kit_name, tmp_path, calculator="ccs_ceff"):
    corner, cell = CASES[kit_name]
    library = tmp_path / "lib" / f"{cell}.lib"
    if not library.is_file():
        log = characterised(root, kit_name, corner, cell, library)
        assert f"left out ccs:{cell}" not in log
    pin = characterise.output_pin(kit.load_corner(corner, cells=(cell,), kit=kit_name).library, cell)
    timed, calls = opensta(library, cell, pin, tmp_path / calculator, calculator)
    played = ngspice(kit_name, corner, cell, tmp_path / "ngspice")
    return {edge: (timed[edge] - played[edge]) / played[edge] * 100 for edge in ("rise", "fall")}, calls, timed, played


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    return {kit_name: tmp_path_factory.mktemp(kit_name) for kit_name in CASES}


@pytest.mark.parametrize("kit_name", list(CASES))
def test_ccs_ceff_into_an_rc_net_against_ngspice(kit_name, folders):
    found, calls, timed, played = errors(ROOT, kit_name, folders[kit_name])
    assert calls["rise"] >= 1 and calls["fall"] >= 1, calls
    for edge, error in found.items():
        assert abs(error) <= BOUND_PCT, (edge, timed, played)


@pytest.mark.xfail(strict=True, reason="miss:sta:prima: prima of OpenSTA 3.1.0 reads up to 5.42% off ngspice on this net")
@pytest.mark.parametrize("kit_name", list(CASES))
def test_prima_into_an_rc_net_against_ngspice(kit_name, folders):
    # at review prima gave one arrival for both edges of an arc; with the project's vectors the edges differ
    found, _, timed, played = errors(ROOT, kit_name, folders[kit_name], "prima")
    assert timed["rise"] != timed["fall"]
    for edge, error in found.items():
        assert abs(error) <= BOUND_PCT, (edge, timed, played)


def test_falling_vectors_written_positive_fail_the_comparison(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("adpole", "decks", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(SIGN_SLIP)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found, calls, timed, played = errors(copy, "sky130A", tmp_path)

    # the checks of the vectors share the slip and keep both arcs, so only the second simulation sees it
    assert calls["rise"] >= 1 and calls["fall"] >= 1, calls
    assert abs(found["rise"]) <= BOUND_PCT
    assert abs(found["fall"]) > BOUND_PCT, (timed, played)


def test_sign_slip_says_what_it_is_and_applies():
    assert SIGN_SLIP.read_text().startswith("A deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-i", str(SIGN_SLIP)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def main():
    import tempfile

    for kit_name in CASES:
        for label, patch in (("as written", None), ("falling vectors written positive", SIGN_SLIP)):
            if patch is not None and kit_name != "sky130A":
                continue
            with tempfile.TemporaryDirectory() as folder:
                root = ROOT
                if patch is not None:
                    root = Path(folder) / "copy"
                    for name in ("adpole", "decks", "signoff"):
                        shutil.copytree(ROOT / name, root / name)
                    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=root, check=True)
                found, calls, timed, played = errors(root, kit_name, Path(folder))
            corner, cell = CASES[kit_name]
            for edge in ("rise", "fall"):
                print(f"{cell} {corner} {label} {edge}: ccs_ceff {timed[edge] / PS:.2f} ps, ngspice "
                      f"{played[edge] / PS:.2f} ps, {found[edge]:+.2f}%, {calls[edge]} CCS calls")


if __name__ == "__main__":
    main()
