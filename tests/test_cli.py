import json
import os
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from adpole import cli, kit, verdict
from adpole.stages import BUILT, STAGES

ROOT = Path(__file__).resolve().parent.parent
TLEF = kit.kit_root() / kit.TECH_LEF
BUF1_CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"


def project_copy(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("adpole", "decks", "signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def adpole(copy, *args, **environment):
    settings = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        settings.pop(key, None)
    settings.update(environment)
    return subprocess.run([sys.executable, "-m", "adpole", *args], cwd=copy, env=settings, capture_output=True,
                          text=True, timeout=120)


def one_error_line(done):
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    return lines[0]


def snapshot(folder):
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in sorted(Path(folder).rglob("*"))}


def fake_pdk(tmp_path, layer, old, new):
    """A kit folder of links to the real kit, with a copy of the tech LEF edited inside one layer."""
    real = kit.kit_root()
    root = tmp_path / "pdk" / kit.KIT
    (root / "libs.ref" / "sky130_fd_sc_hd" / "techlef").mkdir(parents=True)
    (root / "libs.tech").symlink_to(real / "libs.tech")
    for folder in ("lib", "spice"):
        (root / "libs.ref" / "sky130_fd_sc_hd" / folder).symlink_to(real / "libs.ref" / "sky130_fd_sc_hd" / folder)
    lines = TLEF.read_text().splitlines(keepends=True)
    first = lines.index(f"LAYER {layer}\n")
    (number,) = [index for index in range(first, lines.index(f"END {layer}\n", first)) if old in lines[index]]
    lines[number] = lines[number].replace(old, new)
    (root / kit.TECH_LEF).write_text("".join(lines))
    return tmp_path / "pdk", root / kit.TECH_LEF, number + 1


def pdk_with_cut_liberty(tmp_path):
    """A kit folder of links to the real kit, with the tt Liberty cut after half its lines."""
    real = kit.kit_root()
    root = tmp_path / "pdk" / kit.KIT
    library = root / kit.LIBERTY_DIR
    library.mkdir(parents=True)
    (root / "libs.tech").symlink_to(real / "libs.tech")
    for folder in (real / "libs.ref" / "sky130_fd_sc_hd").iterdir():
        if folder.name != "lib":
            (root / "libs.ref" / "sky130_fd_sc_hd" / folder.name).symlink_to(folder)
    for path in (real / kit.LIBERTY_DIR).iterdir():
        (library / path.name).symlink_to(path)
    cut = library / kit.CORNERS["tt"].liberty
    cut.unlink()
    lines = (real / kit.LIBERTY_DIR / cut.name).read_text().splitlines(keepends=True)
    cut.write_text("".join(lines[:len(lines) // 2]))
    return tmp_path / "pdk", cut


def test_bench_and_characterise_refuse_a_cut_liberty(tmp_path):
    pdk_root, cut = pdk_with_cut_liberty(tmp_path)
    copy = project_copy(tmp_path)
    done = adpole(copy, "bench", "buf1", "--corner", "tt", "--out", str(tmp_path / "out"), PDK_ROOT=str(pdk_root))
    line = one_error_line(done)
    assert line.startswith(f"adpole: {cut}:") and line.endswith("is not closed by the end of the file")
    assert [path for path in (tmp_path / "out").rglob("*") if path.is_file()] == []

    output = tmp_path / "lib" / "cut.lib"
    done = subprocess.run([sys.executable, "-m", "adpole.characterise", "--corners", "tt", "--cells", BUF1_CELL,
                           "--output", str(output), "--jobs", "1"], cwd=copy, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, PYTHONPATH=str(copy), PDK_ROOT=str(pdk_root)))
    assert done.returncode == 1
    assert f"characterise: {BUF1_CELL} at tt failed (1 of 1): KitError: {cut}:" in done.stderr
    assert f"corner tt: {cut}:" in done.stderr
    assert not output.exists()


# bench and nets on bad inputs

def test_bench_case_cut_short(tmp_path):
    copy = project_copy(tmp_path)
    case = copy / STAGES["buf1"].case
    text = case.read_text()
    number = text.rstrip().rsplit("\n", 2)[-2].split()[-1]
    case.write_text(text[:text.rindex(number) + len(number) - 1])
    out = tmp_path / "out"
    stale = out / "results" / "tt" / "buf1.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")

    done = adpole(copy, "bench", "buf1", "--corner", "tt", "--out", str(out))
    assert one_error_line(done) == f"adpole: {case}: no end statement, so the file may be cut short"
    assert not stale.exists()
    assert [path for path in out.rglob("*") if path.is_file()] == []


def test_verdict_after_a_failed_bench_lists_nothing_of_the_earlier_run(tmp_path):
    copy = project_copy(tmp_path)
    write_results(copy / "build" / "results", stages=("buf1", "buf4"))
    plots = copy / "build" / "reports" / "poles"
    plots.mkdir(parents=True)
    for stage in ("buf1", "buf4"):
        (plots / f"{stage}-tt.png").write_bytes(b"png")
    case = copy / STAGES["buf1"].case
    case.write_text(case.read_text().replace("\nend\n", "\n"))

    done = adpole(copy, "bench", "buf1", "--corner", "tt")
    assert one_error_line(done).endswith("no end statement, so the file may be cut short")
    assert not (plots / "buf1-tt.png").exists()

    done = adpole(copy, "verdict", "--corner", "tt", "--stages", "buf1", "buf4")
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0] == ("buf1 at tt: FAIL, build/results/tt/buf1.json is missing, so the bench of buf1 at tt did not "
                        "run or failed")
    assert lines[2] == "results: build/results/tt/buf4.json"
    assert lines[3] == "pole plots: build/reports/poles/buf4-tt.png (none of buf1)"


def test_verdict_lists_no_plot_of_a_stage_without_results(tmp_path):
    results = write_results(tmp_path / "results", stages=("buf4",))
    plots = tmp_path / "plots"
    plots.mkdir()
    for stage in ("buf1", "buf4"):
        (plots / f"{stage}-tt.png").write_bytes(b"png")
    _, lines = verdict.verdict(("buf1", "buf4"), "tt", results, plots)
    assert lines[-2] == f"pole plots: {plots / 'buf4-tt.png'} (none of buf1)"
    _, lines = verdict.verdict(("buf1",), "tt", results, plots)
    assert lines[-3:-1] == ["results: none", "pole plots: none"]


def test_bench_wrong_corner(tmp_path):
    copy = project_copy(tmp_path)
    done = adpole(copy, "bench", "buf1", "--corner", "xx", "--out", str(tmp_path / "out"))
    assert one_error_line(done).startswith("adpole bench: argument --corner: invalid choice: 'xx'")
    assert done.returncode == 2

    done = adpole(copy, "bench", "buf1", "--out", str(tmp_path / "out"), SIGNOFF_CORNER="xx")
    assert one_error_line(done) == "adpole: corner 'xx' of SIGNOFF_CORNER is not one of tt, ss, ff"
    assert not (tmp_path / "out").exists()


def test_bench_negative_rpersq(tmp_path):
    copy = project_copy(tmp_path)
    pdk_root, lef, line = fake_pdk(tmp_path, "met3", "RPERSQ 0.047", "RPERSQ -0.047")
    done = adpole(copy, "bench", "buf4", "--corner", "ss", "--out", str(tmp_path / "out"), PDK_ROOT=str(pdk_root))
    assert one_error_line(done) == (f"adpole: {lef}:{line}: layer met3 RESISTANCE RPERSQ value '-0.047' "
                                    "is not finite and positive")
    assert not (tmp_path / "out").exists()


def test_bench_kit_not_found(tmp_path):
    copy = project_copy(tmp_path)
    done = adpole(copy, "bench", "buf1", "--corner", "tt", "--out", str(tmp_path / "out"),
                  PDK_ROOT=str(tmp_path / "empty"))
    assert one_error_line(done) == f"adpole: kit sky130A not found: {tmp_path / 'empty' / 'sky130A'} is not a folder"


@pytest.mark.parametrize(
    "option, message",
    [
        (("--options", ""), "adpole: the option change is empty"),
        (("--models", "/nonexistent/sky130.lib.spice"), "adpole: --models /nonexistent/sky130.lib.spice is not a file"),
    ],
)
def test_bench_bad_option(tmp_path, option, message):
    copy = project_copy(tmp_path)
    done = adpole(copy, "bench", "inv2", "--corner", "tt", "--out", str(tmp_path / "out"), *option)
    assert one_error_line(done) == message


@pytest.mark.parametrize("args, message", [
    (["bench", "buf1", "--corner", "tt", "--corner", "ss"], "adpole bench: argument --corner: is given twice"),
    (["bench", "buf1", "--corner", "tt", "--options", "reltol=1e-3", "--options", "method=trap"],
     "adpole bench: argument --options: is given twice"),
    (["bench", "buf1", "--corner", "tt", "--options", "method=gear method=trap"],
     "adpole: option method is set twice in '.options method=gear method=trap'"),
    (["baseline", "check", "--corner", "tt", "--corner", "ss"], "adpole baseline check: argument --corner: is given twice"),
    (["baseline", "check", "--corner", "tt", "--options", "RELTOL=1e-3 reltol=1e-2"],
     "adpole baseline check: option reltol is set twice in '.options RELTOL=1e-3 reltol=1e-2'"),
    (["baseline", "check", "--corner", "tt", "--options", "reltol=1e-3", "--options", "reltol=1e-2"],
     "adpole baseline check: argument --options: is given twice"),
    (["run", "--corners", "tt", "--corners", "ss"], "adpole run: argument --corners: is given twice"),
    (["verdict", "--corner", "tt", "--corner", "ss"], "adpole verdict: argument --corner: is given twice"),
])
def test_repeated_setting_is_refused_before_any_run(tmp_path, args, message):
    copy = project_copy(tmp_path)
    done = adpole(copy, *args)
    assert one_error_line(done) == message
    assert not (copy / "build" / "results").exists() and not (copy / "build" / "cache").exists()


def test_characterise_corner_given_twice(tmp_path):
    done = subprocess.run([sys.executable, "-m", "adpole.characterise", "--corners", "tt", "--corners", "ss"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert one_error_line(done) == "python -m adpole.characterise: argument --corners: is given twice"


def test_bench_missing_header(tmp_path):
    copy = project_copy(tmp_path)
    header = tmp_path / "absent.spice"
    done = adpole(copy, "bench", "buf1", SIGNOFF_CORNER="tt", SIGNOFF_HEADER=str(header),
                  SIGNOFF_DIR=str(tmp_path / "bench"))
    assert one_error_line(done) == f"adpole: SIGNOFF_HEADER {header} is not a file"


def test_nets_checks_every_name_first(tmp_path):
    copy = project_copy(tmp_path)
    before = snapshot(copy / "tests" / "cases")
    done = adpole(copy, "nets", "buf1", "foo", "inv2")
    assert one_error_line(done) == "adpole: unknown stage 'foo', expected one of buf1, buf4, buf16, inv2, inv8"
    assert snapshot(copy / "tests" / "cases") == before


def test_nets_bad_lef(tmp_path):
    copy = project_copy(tmp_path)
    pdk_root, lef, line = fake_pdk(tmp_path, "met2", "CPERSQDIST 16.9423E-6", "CPERSQDIST 0")
    before = snapshot(copy / "tests" / "cases")
    done = adpole(copy, "nets", PDK_ROOT=str(pdk_root))
    assert one_error_line(done) == (f"adpole: {lef}:{line}: layer met2 CAPACITANCE CPERSQDIST value '0' "
                                    "is not finite and positive")
    assert snapshot(copy / "tests" / "cases") == before


def test_nets_rewrites_the_committed_cases(tmp_path):
    copy = project_copy(tmp_path)
    before = {path.name: path.read_text() for path in (copy / "tests" / "cases").glob("ct_*.net")}
    done = adpole(copy, "nets")
    assert done.returncode == 0, done.stderr
    assert {path.name: path.read_text() for path in (copy / "tests" / "cases").glob("ct_*.net")} == before
    assert list((copy / "tests" / "cases").glob("*.new")) == []


def test_one_line_of_a_long_message():
    assert cli.one_line(ValueError("first\n\n  second  \nthird")) == "first | second | third"
    assert cli.one_line(ValueError("")) == "ValueError"


# verdict

PASSING = {"delay_error_ratio": 0.5, "wire_delay_error_ratio": 0.4, "slew_error_ratio": 0.3, "nonpassive_vertices": 0,
           "sensitivity_fd_error": 2e-9, "svd_identity_residual": 3e-14, "span_residual": 1e-15,
           "rail_error_mv": 0.01, "sta_path_error_pct": 3.5, "spef_readback_error_pct": 1e-4,
           "pole_error_max_pct": 5.0}


def write_results(folder, figures=PASSING, stages=BUILT, corner="tt"):
    for stage in stages:
        path = Path(folder) / corner / f"{stage}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"stage": stage, "corner": corner, "command": "adpole run --corners tt",
                                    "figures": figures, "watch": {}, "times": []}))
    return Path(folder)


def test_gates_are_the_spec_rows():
    rows = {}
    for name in ("stages.toml", "stages.limits.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            rows.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    for stage in BUILT:
        for gate in verdict.GATES:
            row = rows[f"{stage}_{gate.name}"]
            assert row["figure"] == f"stage_{stage}.{gate.figure}"
            assert row["max"] == gate.bound
            assert not row.get("stretch") and "corners" not in row


@pytest.mark.parametrize("gate", verdict.GATES, ids=lambda gate: gate.name)
def test_gate_just_past_and_just_inside(gate):
    past = gate.bound * (1 + 1e-9) if gate.bound else 1
    (judged,) = [j for j in verdict.judge(dict(PASSING, **{gate.figure: past})) if j.gate == gate]
    assert not judged.passed
    assert judged.text.startswith(f"{gate.name} {verdict.shown(past, gate.bound)} > {gate.bound:g}")
    assert float(verdict.shown(past, gate.bound)) != gate.bound

    for inside in (gate.bound, gate.bound * (1 - 1e-9)):
        (judged,) = [j for j in verdict.judge(dict(PASSING, **{gate.figure: inside})) if j.gate == gate]
        assert judged.passed
        assert judged.text.startswith(f"{gate.name} {verdict.shown(inside, gate.bound)} <= {gate.bound:g}")


@pytest.mark.parametrize("value", [None, "0.5", float("nan"), float("inf"), True])
def test_garbled_figure_fails(value):
    judged = verdict.judge(dict(PASSING, delay_error_ratio=value))
    assert [j.passed for j in judged] == [False] + [True] * (len(verdict.GATES) - 1)
    assert judged[0].text == f"delay {value!r} is not a number"


def test_missing_figure_fails():
    figures = {name: value for name, value in PASSING.items() if name != "span_residual"}
    judged = verdict.judge(figures)
    assert [j.text for j in judged if not j.passed] == ["span missing"]


def test_verdict_passes(tmp_path):
    results = write_results(tmp_path / "results")
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "buf1-tt.png").write_bytes(b"png")
    passed, lines = verdict.verdict(BUILT, "tt", results, plots)
    assert passed
    assert len(lines) == len(BUILT) + 3
    assert lines[0].startswith("buf1 at tt: pass, delay 0.5 <= 1 of bound, wire_delay 0.4 <= 1 of bound")
    assert "passive 0 <= 0 vertices" in lines[0] and "rails 0.01 <= 1 mV" in lines[0]
    assert lines[0].endswith("sta 3.5 <= 10 %, spef_readback 0.0001 <= 0.1 %")
    assert lines[-3] == "results: " + " ".join(str(results / "tt" / f"{stage}.json") for stage in BUILT)
    assert lines[-2] == f"pole plots: {plots / 'buf1-tt.png'} (none of buf4 buf16 inv2 inv8)"
    assert lines[-1] == "verdict at tt: pass, 5 of 5 stages pass"


def test_verdict_one_stage_past(tmp_path):
    results = write_results(tmp_path / "results")
    write_results(results, dict(PASSING, rail_error_mv=1.001), stages=("inv2",))
    passed, lines = verdict.verdict(BUILT, "tt", results, tmp_path / "plots")
    assert not passed
    assert [line.split(",")[0] for line in lines[:len(BUILT)]] == [
        "buf1 at tt: pass", "buf4 at tt: pass", "buf16 at tt: pass", "inv2 at tt: FAIL", "inv8 at tt: pass"]
    assert "rails 1.001 > 1 mV" in lines[3]
    assert lines[-2] == "pole plots: none"
    assert lines[-1] == "verdict at tt: FAIL, 4 of 5 stages pass"


@pytest.mark.parametrize(
    "text, cause",
    [
        ('{"stage": "buf4", "corner": "tt", "figures": {"delay_error_ratio": 0.5', "results are not JSON"),
        ('{"stage": "buf4", "corner": "tt"}', "results hold no figures table"),
        ('[1, 2]', "results hold no figures table"),
        ('{"stage": "buf1", "corner": "tt", "figures": {}}', "results are of stage 'buf1' at corner 'tt', not buf4"),
        ('{"stage": "buf4", "corner": "ss", "figures": {}}', "results are of stage 'buf4' at corner 'ss', not buf4 at tt"),
    ],
)
def test_verdict_garbled_results(tmp_path, text, cause):
    results = write_results(tmp_path / "results")
    path = results / "tt" / "buf4.json"
    path.write_text(text)
    passed, lines = verdict.verdict(BUILT, "tt", results)
    assert not passed
    assert lines[1].startswith(f"buf4 at tt: FAIL, {path}: {cause}")
    assert lines[-1] == "verdict at tt: FAIL, 4 of 5 stages pass"


def test_verdict_missing_results(tmp_path):
    results = write_results(tmp_path / "results", stages=("buf1",))
    passed, lines = verdict.verdict(("buf1", "inv8"), "tt", results)
    assert not passed
    assert lines[1] == (f"inv8 at tt: FAIL, {results / 'tt' / 'inv8.json'} is missing, so the bench of inv8 at tt "
                        "did not run or failed")
    assert lines[2] == f"results: {results / 'tt' / 'buf1.json'}"


def test_verdict_command(tmp_path):
    results = write_results(tmp_path / "results")
    done = adpole(ROOT, "verdict", "--corner", "tt", "--results", str(results), "--plots", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "verdict at tt: pass, 5 of 5 stages pass"

    (results / "tt" / "inv8.json").write_text("{garbled")
    done = adpole(ROOT, "verdict", "--corner", "tt", "--results", str(results), "--plots", str(tmp_path))
    assert done.returncode == 1
    assert "Traceback" not in done.stderr + done.stdout
    failed = [line for line in done.stdout.splitlines() if "FAIL" in line]
    assert failed[0].startswith(f"inv8 at tt: FAIL, {results / 'tt' / 'inv8.json'}: results are not JSON")
    assert failed[1] == "verdict at tt: FAIL, 4 of 5 stages pass"

    done = adpole(ROOT, "verdict", "--corner", "xx")
    assert one_error_line(done).startswith("adpole verdict: argument --corner: invalid choice: 'xx'")


# progress of adpole run

def test_run_prints_each_bench_as_it_finishes(tmp_path, monkeypatch):
    results = write_results(tmp_path / "results", stages=("buf1",))
    write_results(results, dict(PASSING, sta_path_error_pct=12.0), stages=("buf16",))
    monkeypatch.setattr(verdict, "RESULTS", results)

    def bench(command, environment):
        stage = command[command.index("bench") + 1]
        if stage == "buf4":
            return subprocess.CompletedProcess(command, 1, "", "read kit\nadpole: ct_buf4.net: no end statement\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(cli, "run_bench", bench)
    printed = []
    stream = type("Stream", (), {"write": lambda self, text: printed.append(text), "flush": lambda self: None})()
    failed = cli.run_set(["buf1", "buf4", "buf16"], ["tt"], no_cache=False, stream=stream)
    lines = "".join(printed).splitlines()
    assert sorted(failed) == [("buf4", "tt")]
    assert lines[0].startswith("adpole run: 3 benches, ")
    assert len(lines) == 4
    by_stage = {line.split(" ")[0]: line for line in lines[1:]}
    assert by_stage["buf1"].startswith("buf1 at tt: pass, delay 0.5 <= 1 of bound")
    assert by_stage["buf4"].startswith("buf4 at tt: FAIL, bench exit 1 after ")
    assert by_stage["buf4"].endswith(": adpole: ct_buf4.net: no end statement")
    assert "sta 12 > 10 %" in by_stage["buf16"] and by_stage["buf16"].startswith("buf16 at tt: FAIL")


# ending adpole run

STAND_IN = """
import os, sys, time
from adpole import cli
cli.end_with_parent(int(os.environ["ADPOLE_PARENT"]))
with open(os.path.join(sys.argv[1], f"{os.getpid()}"), "w") as handle:
    handle.write(sys.argv[2])
time.sleep(120)
"""

RUNNER = """
import sys
from adpole import cli
cli.BENCH = [sys.executable, "-c", {stand_in!r}, {folder!r}]
sys.exit(cli.main(["run", "--stages", "buf1", "buf4", "buf16", "--corners", "tt", "--jobs", "2"]))
"""


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


@pytest.mark.parametrize("ending", [signal.SIGTERM, signal.SIGINT, signal.SIGKILL], ids=lambda number: number.name)
def test_ending_run_ends_its_benches(tmp_path, ending):
    folder = tmp_path / "benches"
    folder.mkdir()
    settings = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    # a shell without job control starts background commands with SIGINT ignored, and the runner would inherit that
    runner = subprocess.Popen([sys.executable, "-c", RUNNER.format(stand_in=STAND_IN, folder=str(folder))],
                              cwd=ROOT, env=settings, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                              preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for _ in range(300):
        if len(list(folder.iterdir())) == 2:
            break
        time.sleep(0.05)
    benches = [int(path.name) for path in folder.iterdir()]
    assert len(benches) == 2 and all(alive(pid) for pid in benches)

    runner.send_signal(ending)
    runner.communicate(timeout=30)
    assert runner.returncode != 0
    for _ in range(200):
        if not any(alive(pid) for pid in benches):
            break
        time.sleep(0.05)
    assert not any(alive(pid) for pid in benches)
    assert len(list(folder.iterdir())) == 2


def test_run_jobs_at_a_time(monkeypatch):
    started = []

    def bench(command, environment):
        assert environment["OMP_NUM_THREADS"] == "1"
        started.append(command)
        return subprocess.CompletedProcess(command, 1, "", "adpole: stand-in\n")

    monkeypatch.setattr(cli, "run_bench", bench)
    printed = []
    stream = type("Stream", (), {"write": lambda self, text: printed.append(text), "flush": lambda self: None})()
    failed = cli.run_set(["buf1", "buf4", "buf16"], ["tt"], no_cache=False, stream=stream, jobs=3)
    assert "".join(printed).startswith("adpole run: 3 benches, 3 at a time")
    assert len(failed) == 3 and len(started) == 3

    done = adpole(ROOT, "run", "--jobs", "0")
    assert one_error_line(done) == "adpole run: --jobs must be at least 1"


# one-line errors of the pole study and of the STA figures

@pytest.mark.parametrize("pdk_root, message", [
    (None, "poles: PDK_ROOT is not set, so kit sky130A cannot be found"),
    ("", "poles: PDK_ROOT is not set, so kit sky130A cannot be found"),
    ("empty", "poles: kit sky130A not found: {empty}/sky130A is not a folder"),
])
def test_poles_without_a_kit(tmp_path, pdk_root, message):
    settings = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    settings.pop("PDK_ROOT")
    if pdk_root is not None:
        (tmp_path / "empty").mkdir()
        settings["PDK_ROOT"] = str(tmp_path / pdk_root) if pdk_root else ""
    for extra in ([], ["--sweep", "4/2/1"]):
        done = subprocess.run([sys.executable, "-m", "adpole.poles", "--stages", "buf1", "--corners", "tt", *extra],
                              cwd=tmp_path, env=settings, capture_output=True, text=True, timeout=60)
        assert one_error_line(done) == message.format(empty=tmp_path / "empty")


PLAYBACK_ROWS = "sample,copy,sink,edge,stage_delay\nnominal,full,s0,rise,4.3e-10\n"


def sta_figures(copy, tmp_path, stage="buf1", results=PLAYBACK_ROWS):
    path = tmp_path / "results.csv"
    path.write_text(results)
    settings = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "adpole.sta", "figures", stage, "--corner", "tt", "--results",
                           str(path), "--run-dir", str(tmp_path / "sta")], cwd=copy, env=settings,
                          capture_output=True, text=True, timeout=120)


def place_liberty(copy, kind):
    path = copy / "build" / "lib" / "tt" / "adpole_lpflow_tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    if kind == "folder":
        path.mkdir()
    elif kind == "junk":
        path.write_text("junk\n")
    elif kind == "sample":
        shutil.copy(ROOT / "doc" / "samples" / "adpole_lpflow_clkbufkapwr_1_tt.lib", path)
    return path


@pytest.mark.parametrize("kind, message", [
    ("missing", "sta: no project Liberty at {path}; run `python -m adpole.characterise --kit sky130A --corners tt`"),
    ("folder", "sta: project Liberty {path} is a folder, not a file"),
    ("junk", "sta: {path}: cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 not found"),
])
def test_sta_figures_on_a_bad_project_liberty(tmp_path, kind, message):
    copy = project_copy(tmp_path)
    path = place_liberty(copy, kind)
    done = sta_figures(copy, tmp_path)
    assert one_error_line(done) == message.format(path=path)
    assert not (tmp_path / "sta").exists() and not (copy / "build" / "spef").exists()


@pytest.mark.parametrize("stage, results, message", [
    ("buf1", "", "sta: {results} is empty"),
    ("buf1", "sample,copy,sink\n", "sta: {results} has no column edge, stage_delay"),
    ("buf1", "sample,copy,sink,edge,stage_delay\n", "sta: {results} holds no playback rows"),
    ("buf3", PLAYBACK_ROWS, "sta: stage buf3 is not one of sgbuf1, sgbuf4, sgbuf16, sginv2, sginv8, buf1, buf4, "
                            "buf16, inv2, inv8"),
])
def test_sta_figures_on_bad_results(tmp_path, stage, results, message):
    copy = project_copy(tmp_path)
    place_liberty(copy, "sample")
    done = sta_figures(copy, tmp_path, stage, results)
    assert one_error_line(done) == message.format(results=tmp_path / "results.csv")
    assert not (tmp_path / "sta").exists()


def test_sta_figures_with_a_spef_folder_that_is_a_file(tmp_path):
    copy = project_copy(tmp_path)
    place_liberty(copy, "sample")
    blocker = copy / "build" / "spef" / "tt"
    blocker.parent.mkdir(parents=True)
    blocker.write_text("")
    done = sta_figures(copy, tmp_path)
    assert one_error_line(done) == f"sta: SPEF folder {blocker / 'buf1'}: {blocker} is a file, not a folder"


def test_sta_figures_fail_when_a_figure_is_left_out(tmp_path, monkeypatch, capsys):
    from adpole import sta

    run_dir = tmp_path / "sta"

    def partial(stage, corner, results, folder):
        folder.mkdir(parents=True)
        (folder / "sta.log").write_text("sta: sta_path_error_pct not printed: no Liberty at lib\n")
        return {name: 1.0 for name in sta.FIGURES if name not in ("sta_path_error_pct", "sta_path_error_arnoldi_pct")}

    monkeypatch.setattr(sta, "check_figure_inputs", lambda *args: None)
    monkeypatch.setattr(sta, "figures_of_run", partial)
    status = sta.main(["figures", "buf1", "--corner", "tt", "--run-dir", str(run_dir)])
    printed = capsys.readouterr()
    assert status == 1
    assert printed.err == f"sta: sta_path_error_pct not printed: no Liberty at lib (log {run_dir / 'sta.log'})\n"
    assert "kit_cell_error_pct = 1" in printed.out


def test_option_with_a_default_may_be_given_once(capsys):
    from adpole import characterise

    with pytest.raises(SystemExit):
        characterise.main(["--kit", "ihp-sg13g2", "--corners", "tt"])
    assert capsys.readouterr().err == ("python -m adpole.characterise: corner tt is not one of typ, slow, fast of kit "
                                       "ihp-sg13g2, nor a corner of its Liberty files\n")
    with pytest.raises(SystemExit):
        characterise.main(["--kit", "ihp-sg13g2", "--kit", "ihp-sg13g2", "--corners", "typ"])
    assert capsys.readouterr().err == "python -m adpole.characterise: argument --kit: is given twice\n"
