import json
import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from adpole import kit
from adpole.ngspice import _is_error

ROOT = Path(__file__).resolve().parent.parent
RC = 1e3 * 1e-12
RC_DECK = [
    "* one-section rc",
    "VIN in 0 PWL(0 0 100p 0 101p 1 10n 1 10.001n 0)",
    "R1 in out {r0/(1+p)}",
    "C1 out 0 {c0*(1+q)}",
    ".param r0=1k c0=1p p=0 q=0",
    ".options klu method=gear reltol=1e-4",
    ".end",
]

PRELUDE = """\
import hashlib, json, os, sys
from pathlib import Path
from adpole import measure
from adpole.ngspice import NgspiceError, Session

RUN = Path(sys.argv[1])
DECK = json.loads(sys.argv[2])


def delay(session, rising, after):
    time = session.vector("time")
    source = measure.crossing(time, session.vector("v(in)"), 0.5, rising, after)
    return measure.crossing(time, session.vector("v(out)"), 0.5, rising, after) - source


def failure(call):
    try:
        call()
    except NgspiceError as error:
        return str(error)
    return None


def report(result):
    print("RESULT " + json.dumps(result))

"""


def run_child(tmp_path, body, omp="1"):
    """Run body in its own python process, so libngspice never enters the pytest process."""
    script = tmp_path / "child.py"
    script.write_text(PRELUDE + textwrap.dedent(body))
    environment = {name: value for name, value in os.environ.items() if name != "OMP_NUM_THREADS"}
    environment["PYTHONPATH"] = str(ROOT)
    if omp is not None:
        environment["OMP_NUM_THREADS"] = omp
    completed = subprocess.run(
        [sys.executable, str(script), str(tmp_path / "run"), json.dumps(RC_DECK)],
        capture_output=True, text=True, timeout=300, cwd=tmp_path, env=environment,
    )
    assert completed.returncode == 0, completed.stderr
    results = [line for line in completed.stdout.splitlines() if line.startswith("RESULT ")]
    assert len(results) == 1, completed.stdout + completed.stderr
    return json.loads(results[0][len("RESULT "):])


# error lines
@pytest.mark.parametrize("line", [
    "stderr Error on line 4 or its substitute:",
    "stderr doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21",
    "stderr tran simulation(s) aborted",
    "stderr nosuchcommand: no such command available in ngspice",
    "stderr Error: circuit not parsed.",
])
def test_error_lines(line):
    assert _is_error(line)


@pytest.mark.parametrize("line", [
    "stdout Note: No compatibility mode selected!",
    "stderr Warning: singular matrix:  check node d",
    "stderr Warning: vector nosuch not or not yet available!",
    "stderr Note: Starting dynamic gmin stepping",
    "stdout Using KLU as Direct Linear Solver",
])
def test_lines_that_are_not_errors(line):
    assert not _is_error(line)


# rc delay
def test_rc_delay_rising_and_falling(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        session.load(DECK)
        session.command("tran 1p 20n 0 2p")
        report({
            "rising": delay(session, True, 0.0),
            "falling": delay(session, False, 5e-9),
            "klu": any("Using KLU" in line for line in session.log),
        })
    """)
    expected = RC * math.log(2)
    assert abs(result["rising"] / expected - 1) < 0.005
    assert abs(result["falling"] / expected - 1) < 0.005
    assert result["klu"]


def test_alterparam_reset_moves_delay(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        session.load(DECK)
        session.command("op")
        operating = session.vector("v(out)").tolist()
        delays = []
        for assignment in ("p=0", "p=1", "p=0", "q=1"):
            session.command("alterparam " + assignment)
            session.command("reset")
            session.command("tran 1p 4n 0 2p")
            delays.append(delay(session, True, 0.0))
            same_case = (session.vector("V(OUT)") == session.vector("v(out)")).all()
            session.command("destroy all")
        report({
            "operating": operating,
            "delays": delays,
            "same_case": bool(same_case),
            "after_destroy": failure(lambda: session.vector("v(out)")),
        })
    """)
    nominal, low_resistance, _, high_capacitance = result["delays"]
    assert result["operating"] == [0.0]
    assert abs(nominal / (RC * math.log(2)) - 1) < 0.005
    assert abs(low_resistance / nominal / 0.5 - 1) < 0.005
    assert abs(high_capacitance / nominal / 2.0 - 1) < 0.005
    assert result["same_case"]
    assert "v(out)" in result["after_destroy"]


# deck errors
def test_bad_decks_fail_at_load(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        unknown = failure(lambda: session.load(["* unknown element", "V1 a 0 1", "Z1 a 0 1p", ".end"]))
        model = failure(lambda: session.load(["* undefined model", "V1 a 0 1", "Q1 a 0 0 nokit_npn", ".end"]))
        session.load(DECK)
        session.command("tran 1p 2n 0 2p")
        report({"unknown": unknown, "model": model, "rerun": delay(session, True, 0.0)})
    """)
    assert "z1 a 0 1p" in result["unknown"]
    assert "nokit_npn" in result["model"]
    assert abs(result["rerun"] / (RC * math.log(2)) - 1) < 0.005


def test_fatal_error_stops_session(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        session.load(DECK)
        load = failure(lambda: session.load(["* bad expression", "V1 a 0 1", "R1 a 0 {nosuch*2}", ".end"]))
        later = failure(lambda: session.command("op"))
        report({"load": load, "later": later})
    """)
    assert "Undefined parameter [nosuch]" in result["load"]
    assert "exit status" in result["later"]


def test_unknown_command_and_parameter(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        session.load(DECK)
        report({
            "command": failure(lambda: session.command("nosuchcommand")),
            "parameter": failure(lambda: session.command("alterparam nosuch=1")),
            "background": failure(lambda: session.command("bg_run")),
        })
    """)
    assert "nosuchcommand" in result["command"]
    assert "nosuch" in result["parameter"]
    assert "bg_run" in result["background"]


def test_missing_vector(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        session.load(DECK)
        session.command("tran 1p 1n 0 2p")
        report({"missing": failure(lambda: session.vector("nosuch"))})
    """)
    assert "nosuch" in result["missing"]


# process rules
def test_second_session_in_process(tmp_path):
    result = run_child(tmp_path, """
        first = Session(RUN)
        report({"second": failure(lambda: Session(RUN / "second"))})
    """)
    assert "already opened" in result["second"]


def test_missing_library(tmp_path):
    result = run_child(tmp_path, """
        missing = failure(lambda: Session(RUN, library=str(RUN.parent / "libnokit.so")))
        session = Session(RUN)
        report({"missing": missing, "version": session.version})
    """)
    assert str(tmp_path / "libnokit.so") in result["missing"]
    assert result["version"].startswith("ngspice-")


def test_session_facts(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / ".spiceinit").write_text("echo adpole_spiceinit_marker\n")
    result = run_child(tmp_path, """
        session = Session(RUN)
        report({
            "version": session.version,
            "sha256": session.library_sha256,
            "file_sha256": hashlib.sha256(Path(session.library_path).read_bytes()).hexdigest(),
            "spiceinit": session.spiceinit,
            "marker": "stdout adpole_spiceinit_marker" in session.log,
            "cwd": os.getcwd(),
            "threads": os.environ.get("OMP_NUM_THREADS"),
        })
    """, omp=None)
    assert result["version"].startswith("ngspice-")
    assert result["version"][len("ngspice-"):].isdigit()
    assert result["sha256"] == result["file_sha256"]
    assert "echo adpole_spiceinit_marker" in result["spiceinit"]
    assert result["marker"]
    assert result["cwd"] == str((tmp_path / "run").resolve())
    assert result["threads"] == "1"


def test_kit_init_runs_before_the_circuit_and_joins_the_facts(tmp_path):
    result = run_child(tmp_path, """
        report({"plain": Session(RUN).facts})
    """)
    assert set(result["plain"]) == {"version", "library", "spiceinit"}
    result = run_child(tmp_path, """
        session = Session(RUN, init=["set ngbehavior=hsa", "set ng_nomodcheck"])
        session.load(DECK)
        start = len(session.log)
        session.command("echo mode $ngbehavior")
        report({"facts": session.facts, "echo": session.log[start:], "init": list(session.init)})
    """)
    assert result["facts"]["init"] == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    assert result["init"] == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    assert "stdout mode hsa" in result["echo"]


def test_kit_init_that_is_no_set_command_fails(tmp_path):
    result = run_child(tmp_path, """
        report({"error": failure(lambda: Session(RUN, init=["source other.spice"]))})
    """)
    assert "'source other.spice' is not a set command" in result["error"]


def test_kit_init_threads_stay_one(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN, init=["set num_threads=4"])
        start = len(session.log)
        session.command("echo threads $num_threads")
        report(session.log[start:])
    """)
    assert "stdout threads 1" in result


def test_pytest_process_has_no_libngspice():
    with open("/proc/self/maps") as maps:
        assert "libngspice" not in maps.read()


def test_session_runs_one_thread(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        start = len(session.log)
        session.command("echo threads $num_threads")
        report(session.log[start:])
    """, omp="4")
    assert "stdout threads 1" in result


def test_rc_slew_rising_and_falling(tmp_path):
    result = run_child(tmp_path, """
        session = Session(RUN)
        session.load(DECK)
        session.command("tran 1p 20n 0 2p")
        time, out = session.vector("time"), session.vector("v(out)")
        report({
            "rising": measure.transition(time, out, 0.2, 0.8, True, 0.0, 1.0),
            "falling": measure.transition(time, out, 0.2, 0.8, False, 5e-9, 1.0),
        })
    """)
    expected = RC * math.log(4)
    assert abs(result["rising"] / expected - 1) < 0.005
    assert abs(result["falling"] / expected - 1) < 0.005


# compiled device models of ihp-sg13g2

SG_ROOT = kit.kit_root(kit.SG13G2.name)
PSP = [str(SG_ROOT / module) for module in kit.SG13G2.osdi]
BUFFER_DECK = [
    "* sg13g2_buf_4 into 20 fF at typ",
    f".lib {SG_ROOT / kit.SG13G2.models} mos_tt",
    f".include {SG_ROOT / kit.SG13G2.plain_netlist}",
    "VDD vdd 0 1.2",
    "VIN in 0 PWL(0 0 1n 0 1.1n 1.2)",
    "X1 out in vdd 0 sg13g2_buf_4",
    "C1 out 0 20f",
    ".options klu method=gear reltol=1e-4",
    ".tran 1p 3n",
]
BUFFER_BODY = """
    session = Session(RUN, osdi=json.loads(sys.argv[3]))
    session.load(DECK)
    session.command("run")
    time = session.vector("time")
    rise = measure.crossing(time, session.vector("v(out)"), 0.6, True, 0.0)
    report({"rise": rise - measure.crossing(time, session.vector("v(in)"), 0.6, True, 0.0), "osdi": session.osdi})
"""


def run_buffer(tmp_path, modules, body=BUFFER_BODY):
    script = tmp_path / "child.py"
    script.write_text(PRELUDE + textwrap.dedent(body))
    deck = BUFFER_DECK + [".end"]
    arguments = [str(tmp_path / "run"), json.dumps(deck), json.dumps(modules)]
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True, timeout=300,
                          cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT)))


def test_sg13g2_buffer_runs_with_both_osdi_modules(tmp_path):
    completed = run_buffer(tmp_path, PSP)
    assert completed.returncode == 0, completed.stderr[-3000:]
    (line,) = [line for line in completed.stdout.splitlines() if line.startswith("RESULT ")]
    result = json.loads(line[len("RESULT "):])
    assert result["rise"] * 1e12 == pytest.approx(96.4, rel=0.01, abs=0)
    assert result["osdi"] == {module: kit.sha256(module) for module in PSP}


def test_sg13g2_buffer_with_psp103_alone_fails_naming_the_model(tmp_path):
    completed = run_buffer(tmp_path, PSP[:1])
    assert completed.returncode != 0
    assert "Unknown model type pspnqs103va" in completed.stderr


def test_missing_osdi_module_fails_naming_it(tmp_path):
    missing = tmp_path / "nokit" / "psp103.osdi"
    completed = run_buffer(tmp_path, [str(missing)] + PSP[1:])
    assert completed.returncode != 0
    assert f"NgspiceError: OSDI module {missing} not found" in completed.stderr


def test_batch_deck_loads_both_modules_before_the_circuit(tmp_path):
    from adpole.ngspice import osdi_control

    deck = tmp_path / "buffer.sp"
    measure_line = ".meas tran rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1"
    deck.write_text("\n".join([BUFFER_DECK[0], *osdi_control(PSP), *BUFFER_DECK[1:], measure_line, ".end", ""]))
    completed = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    printed = completed.stdout + completed.stderr
    (value,) = [line.split("=")[1].split()[0] for line in printed.splitlines() if line.strip().startswith("rise ")]
    assert float(value) * 1e12 == pytest.approx(96.4, rel=0.01, abs=0)
    assert "Unknown model type" not in printed


def test_unknown_model_type_is_an_error():
    assert _is_error("stderr Unknown model type pspnqs103va - ignored")
