import re
from pathlib import Path

import pytest

import solve_probe
from adpole import kit, nets, playback, spef, sta
from adpole.netlist import build
from adpole.stages import SG13G2_STAGES, SINK_PIN
from liberty_cuts import SGINV8_TYP
from solve_probe import ProbeError

ROOT = Path(__file__).resolve().parent.parent
HEADER = 'library (small) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n'


def group(kind, template, index_1, index_2, rows):
    values = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
    return (f'      {kind} ({template}) {{\n        index_1 ("{", ".join(map(str, index_1))}");\n'
            f'        index_2 ("{", ".join(map(str, index_2))}");\n        values ({values});\n      }}\n')


def cell(name, tables):
    return (f'  cell ("{name}") {{\n    pin ("Y") {{\n      direction : "output";\n    timing () {{\n'
            f'      related_pin : "A";\n' + "".join(tables) + "    }\n    }\n  }\n")


TARGET_TABLES = {
    "cell_rise": ((0.1, 0.4), (0.01, 0.1, 0.3), ((11.0, 12.5, 14.0), (16.0, 19.5, 23.0))),
    "cell_fall": ((0.1, 0.4), (0.01, 0.1, 0.3), ((21.0, 22.5, 24.0), (26.0, 29.5, 33.0))),
    "rise_transition": ((0.1, 0.4), (0.01, 0.1, 0.3), ((31.0, 32.5, 34.0), (36.0, 39.5, 43.0))),
    "fall_transition": ((0.1, 0.4), (0.01, 0.1, 0.3), ((41.0, 42.5, 44.0), (46.0, 49.5, 53.0))),
}
DONOR_TABLES = {
    "cell_rise": ((0.05, 0.2, 0.8), (0.02, 0.5), ((1.5, 2.0), (3.5, 4.25), (7.0, 9.5))),
    "cell_fall": ((0.05, 0.2, 0.8), (0.02, 0.5), ((5.5, 6.0), (7.5, 8.25), (9.0, 9.75))),
    "rise_transition": ((0.05, 0.2, 0.8), (0.02, 0.5), ((0.5, 0.75), (1.25, 1.5), (2.0, 2.75))),
    "fall_transition": ((0.05, 0.2, 0.8), (0.02, 0.5), ((0.25, 0.625), (1.125, 1.875), (2.5, 3.375))),
}
OTHER_FALL = ((0.1, 0.4), (0.01, 0.1, 0.3), ((61.0, 62.5, 64.0), (66.0, 69.5, 73.0)))


def liberty_text(tables, template, header=HEADER):
    inverter = cell("inv", [group(kind, template, *table) for kind, table in tables.items()])
    other = cell("other", [group("fall_transition", template, *OTHER_FALL)])
    return header + inverter + other + "}\n"


TARGET = liberty_text(TARGET_TABLES, '"delay_2x3"')
DONOR = liberty_text(DONOR_TABLES, "kit_3x2")


def as_table(table):
    return solve_probe.Table(*table)


# swap and scaling

def test_reads_each_table_of_the_cell():
    for kind, table in TARGET_TABLES.items():
        assert solve_probe.cell_table(TARGET, "inv", kind, "target") == as_table(table)
    assert solve_probe.cell_table(TARGET, "other", "fall_transition", "target") == as_table(OTHER_FALL)


@pytest.mark.parametrize("kinds", [solve_probe.TRANSITION_TABLES, solve_probe.DELAY_TABLES])
def test_swap_takes_the_donor_tables_whole_and_keeps_the_rest(kinds):
    swapped = solve_probe.swap_tables(TARGET, DONOR, "inv", kinds, "target", "donor")
    for kind in TARGET_TABLES:
        expected = DONOR_TABLES[kind] if kind in kinds else TARGET_TABLES[kind]
        assert solve_probe.cell_table(swapped, "inv", kind, "swapped") == as_table(expected)
    assert solve_probe.cell_table(swapped, "other", "fall_transition", "swapped") == as_table(OTHER_FALL)
    assert swapped.count('("delay_2x3")') == 5 and "kit_3x2" not in swapped
    assert swapped.startswith(HEADER) and swapped.endswith(TARGET[TARGET.index('  cell ("other")'):])


@pytest.mark.parametrize("factor", [0.95, 1.05])
def test_scaling_multiplies_only_the_falling_transition_of_the_cell(factor):
    scaled = solve_probe.scale_table(TARGET, "inv", "fall_transition", factor, "target")
    index_1, index_2, rows = TARGET_TABLES["fall_transition"]
    found = solve_probe.cell_table(scaled, "inv", "fall_transition", "scaled")
    assert (found.index_1, found.index_2) == (index_1, index_2)
    for row, expected in zip(found.values, rows):
        assert row == pytest.approx([value * factor for value in expected], rel=1e-12, abs=0)
    for kind in ("cell_rise", "cell_fall", "rise_transition"):
        assert solve_probe.cell_table(scaled, "inv", kind, "scaled") == as_table(TARGET_TABLES[kind])
    assert solve_probe.cell_table(scaled, "other", "fall_transition", "scaled") == as_table(OTHER_FALL)


def test_cases_build_their_own_tables():
    built = {name: solve_probe.case_text(TARGET, DONOR, swapped, factor, "inv", "target", "donor")
             for name, _, swapped, factor in solve_probe.CASES}
    assert built["as written"] == TARGET
    fall = {name: solve_probe.cell_table(text, "inv", "fall_transition", name).values[1][1]
            for name, text in built.items()}
    assert fall == pytest.approx({"as written": 49.5, "project delay, kit transition": 1.875,
                                  "kit delay, project transition": 49.5, "fall_transition × 0.95": 47.025,
                                  "fall_transition × 1.05": 51.975}, rel=1e-12, abs=0)
    delay = solve_probe.cell_table(built["kit delay, project transition"], "inv", "cell_fall", "kit delay")
    assert delay == as_table(DONOR_TABLES["cell_fall"])


# bad Liberty inputs

def test_units_that_differ_are_refused():
    donor = DONOR.replace('"1ns"', '"1ps"')
    with pytest.raises(ProbeError, match="donor has units"):
        solve_probe.swap_tables(TARGET, donor, "inv", solve_probe.TRANSITION_TABLES, "target", "donor")


@pytest.mark.parametrize("edit, message", [
    (('cell ("inv")', 'cell ("inv4")'), "cell inv appears 0 times"),
    (("fall_transition (", "fall_power ("), "fall_transition of inv appears 0 times"),
    (("46.0, 49.5, 53.0", "46.0, 4x.5, 53.0"), "values row 2 .* is not a list of numbers"),
    (("46.0, 49.5, 53.0", "46.0, 49.5"), "values are not 2 rows of 3"),
    (("46.0, 49.5, 53.0", "46.0, nan, 53.0"), "not a list of finite numbers"),
    (('index_2 ("0.01, 0.1, 0.3");\n        values ("41.0', 'values ("41.0'), "has 0 index_2 lines"),
])
def test_garbled_table_is_refused(edit, message):
    garbled = TARGET.replace(*edit)
    with pytest.raises(ProbeError, match=message):
        solve_probe.cell_table(garbled, "inv", "fall_transition", "garbled")


def test_words_outside_the_quoted_rows_are_refused():
    garbled = TARGET.replace('"46.0, 49.5, 53.0"', '"46.0, 49.5, 53.0" 7')
    with pytest.raises(ProbeError, match="outside their quoted rows"):
        solve_probe.cell_table(garbled, "inv", "fall_transition", "garbled")


def test_unclosed_cell_is_refused():
    cut = TARGET[:TARGET.index('  cell ("other")')]
    with pytest.raises(kit.KitError, match="cut: cell inv group is not closed"):
        solve_probe.cell_table(cut[:-8], "inv", "cell_rise", "cut")


# the log of a run

PINS = ["sink0/A", "sink1/A"]
FAILURE = "delay_calc: DMP failed - {} c2=0.010 rpi=0.429 c1=0.470 rd=0.190"


def timing(name, failures=(), calculator="dmp_ceff_elmore"):
    lines = [f"adpole timing {name} {calculator}", *(FAILURE.format(reason) for reason in failures)]
    return lines + [f"adpole arrival {name} {calculator} {pin} r 0.3:0.3 f 0.2:0.2" for pin in PINS]


def arcs(name, fall_failed=False, rise_failed=False, update=()):
    lines = [f"adpole dcalc {name}", *(FAILURE.format(reason) for reason in update), f"adpole report {name}",
             "Library: small", "Cell: sg13g2_inv_8", "A ^ -> Y v"]
    lines += [FAILURE.format("eqn eval failed: ceff < 0")] if fall_failed else []
    lines += ["Pi model C2=0.012659 Rpi=0.293825 C1=0.465898, Ceff=" + ("0.478557" if fall_failed else "0.126522"),
              "Delay = 0.094", "A v -> Y ^"]
    lines += [FAILURE.format("LU decomposition: no non-zero row element")] if rise_failed else []
    lines += ["Pi model C2=0.012659 Rpi=0.293825 C1=0.465897, Ceff=" + ("0.478556" if rise_failed else "0.173037")]
    return lines


def log(*parts, end=True):
    lines = ["# sta -no_init -no_splash -exit probe.tcl"] + [line for part in parts for line in part]
    return "\n".join(lines + ([solve_probe.END] if end else [])) + "\n"


SAMPLES = ("nominal", "factorial6")
FAILED = log(timing("nominal"),
             timing("factorial6", ["eqn eval failed: ceff < 0", "eqn eval failed: ceff < 0", "eqn eval failed: dt < 0"]),
             arcs("nominal"), arcs("factorial6", fall_failed=True, update=["eqn eval failed: ceff < 0"] * 2))


def test_failed_solves_are_counted_once_a_sample_with_their_reasons():
    assert solve_probe.failed_solves(FAILED, SAMPLES, PINS, "log") == {
        "factorial6": ["eqn eval failed: ceff < 0 (rd=0.190)", "eqn eval failed: dt < 0 (rd=0.190)"]}


def test_clean_log_counts_no_failed_solve():
    clean = log(timing("nominal"), timing("factorial6"), arcs("nominal"), arcs("factorial6"))
    solves = solve_probe.failed_solves(clean, SAMPLES, PINS, "log")
    assert solves == {}
    loads = solve_probe.effective_loads(clean, SAMPLES, "log")
    assert solve_probe.failed_edges(solves, loads, "log") == {"rise": [], "fall": []}


def test_effective_loads_follow_their_arc():
    loads = solve_probe.effective_loads(FAILED, SAMPLES, "log")
    assert loads[("nominal", "fall")] == solve_probe.Load(0.126522, pytest.approx(0.478557, rel=1e-9, abs=0), False)
    assert loads[("nominal", "rise")].effective == 0.173037 and not loads[("nominal", "rise")].failed
    assert loads[("factorial6", "fall")].failed and not loads[("factorial6", "rise")].failed
    solves = solve_probe.failed_solves(FAILED, SAMPLES, PINS, "log")
    assert solve_probe.failed_edges(solves, loads, "log") == {"rise": [], "fall": ["factorial6"]}


@pytest.mark.parametrize("fall, rise", [(True, False), (False, True)])
def test_failed_edge_is_the_one_whose_report_fails(fall, rise):
    text = log(timing("nominal", ["eqn eval failed: ceff < 0"]), timing("factorial6"),
               arcs("nominal", fall_failed=fall, rise_failed=rise), arcs("factorial6"))
    solves = solve_probe.failed_solves(text, SAMPLES, PINS, "log")
    edges = solve_probe.failed_edges(solves, solve_probe.effective_loads(text, SAMPLES, "log"), "log")
    assert edges == {"rise": ["nominal"] if rise else [], "fall": ["nominal"] if fall else []}


def test_report_that_disagrees_with_the_timing_is_refused():
    text = log(timing("nominal"), timing("factorial6", ["eqn eval failed: ceff < 0"]),
               arcs("nominal", fall_failed=True), arcs("factorial6"))
    solves = solve_probe.failed_solves(text, SAMPLES, PINS, "log")
    with pytest.raises(ProbeError, match="the timing fails at factorial6 and report_dcalc at nominal"):
        solve_probe.failed_edges(solves, solve_probe.effective_loads(text, SAMPLES, "log"), "log")


@pytest.mark.parametrize("text, message", [
    (log(timing("nominal"), ["Warning 1654: n.spef line 12, node clk:w9_2 not a pin"], timing("factorial6"),
         arcs("nominal"), arcs("factorial6")), "log:5: Warning 1654"),
    (log(timing("nominal"), timing("factorial6"), arcs("nominal"), arcs("factorial6"), end=False),
     "no line 'adpole probe end'"),
    (log(timing("nominal"), timing("factorial6")[:-1], arcs("nominal"), arcs("factorial6")),
     "2 arrivals missing .factorial6 dmp_ceff_elmore sink1/A fall"),
    (log([FAILURE.format("eqn eval failed: ceff < 0")], timing("nominal"), timing("factorial6"), arcs("nominal"),
         arcs("factorial6")), "log:2: delay_calc: DMP failed"),
    (log(timing("nominal"), timing("factorial6"), timing("factorial6", ["eqn eval failed: ceff < 0"], "arnoldi"),
         arcs("nominal"), arcs("factorial6")), "log:9: delay_calc: DMP failed"),
    (log(timing("nominal"), timing("factorial6"), ["adpole arrival factorial6 dmp_ceff_elmore sink0/A r 0.3"],
         arcs("nominal"), arcs("factorial6")), "does not parse"),
    (log(timing("nominal"), timing("factorial6"), timing("random1"), arcs("nominal"), arcs("factorial6")),
     "4 not asked for"),
])
def test_garbled_or_short_log_is_refused(text, message):
    with pytest.raises(ProbeError, match=message):
        solve_probe.failed_solves(text, SAMPLES, PINS, "log")


def test_warning_in_the_report_is_refused():
    report = arcs("factorial6")
    report.insert(3, "Warning 1650: factorial6.spef line 40, capacitance unit is not pF")
    text = log(timing("nominal"), timing("factorial6"), arcs("nominal"), report)
    with pytest.raises(ProbeError, match="log: Warning 1650"):
        solve_probe.effective_loads(text, SAMPLES, "log")


def test_report_without_an_arc_is_refused():
    text = log(timing("nominal"), timing("factorial6"), arcs("nominal"), arcs("factorial6")[:-2])
    with pytest.raises(ProbeError, match="no effective load for factorial6 rise"):
        solve_probe.effective_loads(text, SAMPLES, "log")


def test_missing_project_liberty_fails_with_one_line(tmp_path, capsys):
    assert solve_probe.main(["--root", str(tmp_path), "--corners", "typ"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "solve_probe: no project Liberty at" in error
    assert "adpole_sg13g2_typ.lib" in error
    assert not (tmp_path / "build" / "solve_probe").exists()


@pytest.mark.parametrize("text, message", [
    ("junk\n", "no cell group, so the header has no end"),
    (HEADER.replace('"1ns"', '"1ps"') + '  cell ("inv") {\n  }\n}\n', "has units .'1ps', '1,pf'., the probe reads"),
])
def test_project_liberty_that_is_junk_or_in_other_units_fails_with_one_line(tmp_path, capsys, text, message):
    path = tmp_path / "build" / "lib" / "typ" / "adpole_sg13g2_typ.lib"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert solve_probe.main(["--root", str(tmp_path), "--corners", "typ"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("solve_probe: ")
    assert re.search(message, error)
    assert not (tmp_path / "build" / "solve_probe").exists()


# OpenSTA on the committed sample of the project's typ Liberty

def test_kit_transition_solves_the_sample_that_fails_as_written(tmp_path):
    stage = SG13G2_STAGES["sginv8"]
    kitcorner = kit.load_corner("typ", cells=(stage.driver, stage.sink_cell), kit=stage.kit)
    case = nets.read_case(ROOT / stage.case, stage.kit)
    netlist = build(case, kitcorner.tech, kitcorner.library.pin_capacitance[(stage.sink_cell, SINK_PIN)])
    ends = sta.stage_terminals(stage, case, kitcorner.library)
    samples = {sample.name: sample for sample in playback.kit_samples(stage.kit)}
    paths = {name: spef.write(tmp_path / f"{name}.spef", case, netlist, samples[name].p, ends, stage.name)
             for name in SAMPLES}
    project = SGINV8_TYP.read_text()
    swapped = solve_probe.swap_tables(project, kitcorner.library.path.read_text(), stage.driver,
                                      solve_probe.TRANSITION_TABLES, "cut", "kit")
    outcomes = {}
    for name, text in (("as_written", project), ("kit_transition", swapped)):
        copy = tmp_path / name / "cut.lib"
        copy.parent.mkdir()
        copy.write_text(text)
        found, pins = solve_probe.time_case(stage, ends, copy, paths, tmp_path / name)
        solves = solve_probe.failed_solves(found, paths, pins, name)
        loads = solve_probe.effective_loads(found, paths, name)
        outcomes[name] = (solve_probe.failed_edges(solves, loads, name), loads)
    assert outcomes["as_written"][0] == {"rise": [], "fall": ["factorial6"]}
    assert outcomes["kit_transition"][0] == {"rise": [], "fall": []}
    assert outcomes["as_written"][1][("nominal", "fall")].effective == pytest.approx(0.1265, rel=0.01, abs=0)
    failed = outcomes["as_written"][1][("factorial6", "fall")]
    assert failed.effective == pytest.approx(failed.total, rel=1e-5, abs=0)
