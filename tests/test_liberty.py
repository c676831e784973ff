import json
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from adpole import characterise, kit, liberty, liberty_report

CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.fixture(scope="module")
def tt():
    return kit.load_corner("tt", cells=(CELL, INVERTER))


@pytest.fixture(scope="module")
def header(tt):
    return liberty.read_header(tt.library.path)


def small_kit_liberty(source, target, edits=()):
    """A copy of the kit's Liberty with its header and one cell, after the given (pattern, replacement) edits."""
    text = Path(source).read_text()
    first = kit.FIRST_CELL.search(text).start()
    start = text.index(f'cell ("{CELL}")')
    end = text.index('cell ("', start + 10)
    small = text[:first] + text[start:end] + "}\n"
    for pattern, replacement in edits:
        small, count = re.subn(pattern, replacement, small, flags=re.MULTILINE)
        assert count > 0, pattern
    Path(target).write_text(small)
    return Path(target)


def made_up_cell(settings, inverting=False):
    index_1 = [0.01e-9, 0.05e-9, 0.3e-9]
    index_2 = [1e-15, 5e-15, 20e-15, 80e-15]
    base = np.add.outer(np.array(index_1) * 1.5, np.array(index_2) * 4e3) + 20e-12
    tables = {
        "cell_rise": base, "cell_fall": base * 0.9,
        "rise_transition": base * 1.2, "fall_transition": base * 0.7,
        "rise_power": np.full((3, 4), 4e-15), "fall_power": np.full((3, 4), -1e-15),
    }
    return liberty.CellModel(name=INVERTER if inverting else CELL, inverting=inverting, area=3.7536,
                             index_1=index_1, index_2=index_2, tables=tables, rise_capacitance=1.7e-15,
                             fall_capacitance=1.6e-15, leakage={"A": 3e-12, "!A": 2e-12}, settings=dict(settings))


# header

def test_header_reads_kit_statements(header):
    assert header.operating_conditions == "tt_025C_1v80"
    assert header.number("slew_upper_threshold_pct_rise") == 80.0
    assert header.unit("time_unit", "s") == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert header.unit("leakage_power_unit", "w") == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert header.voltages["KAPWR"] == 1.8
    assert header.temperature == 25.0


def test_header_matches_characterisation_settings(tt, header):
    liberty.match_header(header, characterise.settings(tt))


def test_header_with_changed_threshold_fails(tt, tmp_path):
    changed = small_kit_liberty(tt.library.path, tmp_path / "changed.lib",
                                [(r"output_threshold_pct_rise : 50\.0+;", "output_threshold_pct_rise : 40.000000000;")])
    with pytest.raises(liberty.LibertyError) as error:
        liberty.match_header(liberty.read_header(changed), characterise.settings(tt))
    message = str(error.value)
    assert "output_threshold_pct_rise" in message
    assert "the decks used 50" in message and "says 40" in message


def test_header_with_changed_voltage_map_fails(tt, tmp_path):
    changed = small_kit_liberty(tt.library.path, tmp_path / "changed.lib",
                                [(r'voltage_map\("KAPWR", 1\.8+0*\);', 'voltage_map("KAPWR", 1.3);')])
    with pytest.raises(liberty.LibertyError, match="voltage_map KAPWR: the decks used 1.8, .* says 1.3"):
        liberty.match_header(liberty.read_header(changed), characterise.settings(tt))


def test_header_with_other_temperature_fails(tt, tmp_path):
    changed = small_kit_liberty(tt.library.path, tmp_path / "changed.lib",
                                [(r"^(\s*)nom_temperature : 25\.0+;", r"\1nom_temperature : 27.000000000;")])
    with pytest.raises(liberty.LibertyError, match="temperature: the decks used 25, .* says 27"):
        liberty.match_header(liberty.read_header(changed), characterise.settings(tt))


def test_header_of_kit_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        liberty.kit_header("tt", kit_name="nokit")


def test_header_without_threshold_fails(tt, tmp_path):
    broken = small_kit_liberty(tt.library.path, tmp_path / "broken.lib",
                               [(r"^\s*slew_derate_from_library : .*$", "")])
    with pytest.raises(liberty.LibertyError, match="0 slew_derate_from_library attributes"):
        liberty.read_header(broken)


def test_header_of_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read_header(tmp_path / "absent.lib")


# grid and area

def test_kit_grid_of_a_cell(tt, header):
    index_1, index_2 = liberty.read_grid(tt.library.path, CELL, header)
    assert len(index_1) == 7 and len(index_2) == 7
    assert index_1[0] * 1e9 == pytest.approx(0.01, rel=1e-9, abs=0)
    assert index_1[-1] * 1e9 == pytest.approx(1.5, rel=1e-9, abs=0)
    assert index_2[-1] * 1e12 == pytest.approx(0.13093, rel=1e-9, abs=0)


def test_kit_grid_of_absent_cell_fails(tt, header):
    with pytest.raises(liberty.LibertyError, match="defined 0 times"):
        liberty.read_grid(tt.library.path, "sky130_fd_sc_hd__lpflow_clkbufkapwr_3", header)


def test_area_from_lef():
    area = liberty.read_area(kit.kit_root() / liberty.LEF, CELL)
    assert area == pytest.approx(1.38 * 2.72, rel=1e-12, abs=0)


def test_area_of_absent_macro_fails():
    with pytest.raises(liberty.LibertyError, match="MACRO nocell not found"):
        liberty.read_area(kit.kit_root() / liberty.LEF, "nocell")


# writer

def parsed_tables(text):
    library = parse_liberty(text)
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for table in group.groups:
                    index_1 = [float(x) for x in str(table.get_attributes("index_1")[0]).strip('"[]').split(",")]
                    index_2 = [float(x) for x in str(table.get_attributes("index_2")[0]).strip('"[]').split(",")]
                    values = table.get_array("values")
                    found[(str(cell.args[0]).strip('"'), table.group_name)] = (index_1, index_2, values)
    return library, found


def test_written_library_reads_back(tt, header):
    cells = [made_up_cell(characterise.settings(tt)), made_up_cell(characterise.settings(tt), inverting=True)]
    text = liberty.library_text("adpole_lpflow_tt", tt.corner, header, cells, "python -m adpole.characterise --corners tt")
    assert text.splitlines()[0].startswith("/* generated by python -m adpole.characterise --corners tt")
    library, tables = parsed_tables(text)
    assert len(tables) == 2 * 6
    for (cell, kind), (index_1, index_2, values) in tables.items():
        assert values.shape == (3, 4), (cell, kind)
        assert np.isfinite(values).all()
        if kind.endswith("transition"):
            assert (values > 0).all()
    index_1, index_2, values = tables[(CELL, "cell_rise")]
    assert index_1 == pytest.approx([0.01, 0.05, 0.3], rel=1e-9, abs=0)
    assert index_2 == pytest.approx([0.001, 0.005, 0.02, 0.08], rel=1e-9, abs=0)
    assert values[2, 3] == pytest.approx(cells[0].tables["cell_rise"][2, 3] * 1e9, rel=1e-9, abs=0)
    assert tables[(CELL, "fall_power")][2][1, 1] == pytest.approx(-1e-3, rel=1e-9, abs=0)
    cell = library.get_groups("cell", CELL)[0]
    pin = cell.get_groups("pin", "A")[0]
    assert pin["rise_capacitance"] == pytest.approx(1.7e-3, rel=1e-6, abs=0)
    assert pin["fall_capacitance"] == pytest.approx(1.6e-3, rel=1e-6, abs=0)
    assert pin["capacitance"] == pytest.approx(1.65e-3, rel=1e-6, abs=0)
    output = library.get_groups("cell", INVERTER)[0].get_groups("pin", "Y")[0]
    assert str(output["function"]).strip('"') == "(!A)"
    assert str(output.get_groups("timing")[0]["timing_sense"]) == "negative_unate"
    assert str(cell.get_groups("pin", "X")[0].get_groups("timing")[0]["timing_sense"]) == "positive_unate"
    leakage = {str(group["when"]).strip('"'): group["value"] for group in cell.get_groups("leakage_power")}
    assert leakage == {"A": pytest.approx(3e-3, rel=1e-6, abs=0), "!A": pytest.approx(2e-3, rel=1e-6, abs=0)}


def test_written_header_is_the_kit_header(tt, header):
    text = liberty.library_text("adpole_lpflow_tt", tt.corner, header, [made_up_cell(characterise.settings(tt))], "test")
    for name in liberty.SIMPLE:
        assert f"{name} : {header.simple[name]};" in text
    for arguments in header.voltage_map:
        assert f"voltage_map ({arguments});" in text
    for line in header.operating_conditions_body:
        assert line in text
    assert "extrapolated" not in text


@pytest.mark.parametrize("damage, message", [
    (lambda cell: cell.tables["cell_fall"].__setitem__((1, 2), np.nan), "missing or not finite"),
    (lambda cell: cell.tables["rise_transition"].__setitem__((0, 0), -1e-12), "transition of zero or less"),
    (lambda cell: cell.tables.pop("fall_power"), "no fall_power table"),
    (lambda cell: cell.tables.__setitem__("cell_rise", np.zeros((4, 3))), "shape"),
    (lambda cell: setattr(cell, "fall_capacitance", float("nan")), "fall_capacitance"),
    (lambda cell: cell.leakage.pop("!A"), "leakage when !A"),
    (lambda cell: cell.leakage.__setitem__("A", -1e-12), "leakage when A"),
])
def test_writer_refuses_bad_values(tt, header, damage, message):
    cell = made_up_cell(characterise.settings(tt))
    damage(cell)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.library_text("adpole_lpflow_tt", tt.corner, header, [cell], "test")


def test_writer_refuses_settings_that_differ_from_header(tt, header):
    settings = characterise.settings(tt) | {"slew_lower_threshold_pct_fall": 10.0}
    with pytest.raises(liberty.LibertyError, match="slew_lower_threshold_pct_fall: the decks used 10, .* says 20"):
        liberty.library_text("adpole_lpflow_tt", tt.corner, header, [made_up_cell(settings)], "test")


def test_made_up_hot_corner_is_flagged(tt, tmp_path):
    hot_kit = small_kit_liberty(tt.library.path, tmp_path / "hot.lib", [
        (r"^(\s*)nom_temperature : 25\.0+;", r"\1nom_temperature : 150.00000000;"),
        (r"^(\s*)temperature : 25\.0+;", r"\1temperature : 150.00000000;"),
    ])
    hot = kit.Corner("hot", "tt", 1.8, 150.0, "hot.lib")
    settings = characterise.settings(tt) | {"temperature": 150.0}
    text = liberty.library_text("adpole_lpflow_hot", hot, liberty.read_header(hot_kit), [made_up_cell(settings)], "test")
    assert "extrapolated: temperature 150 C lies outside -40 to 125 C" in text.split("*/")[0]
    lines = characterise.corner_lines(hot)
    assert any("150 C lies outside -40 to 125 C, extrapolated" in line for line in lines)
    assert not any("extrapolated" in line for line in characterise.corner_lines(tt.corner))


# interpolation

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 30.0, 70.0, 150.0]


def by_hand(x, y):
    return 3.0 + 2.0 * x + 0.5 * y + 0.25 * x * y


TABLE = [[by_hand(x, y) for y in INDEX_2] for x in INDEX_1]


def test_table_corners_all_differ():
    values = np.array(TABLE).ravel()
    assert len(set(values)) == values.size


@pytest.mark.parametrize("x, y", [
    (1.5, 20.0),     # off the grid in both axes, first interval
    (3.0, 110.0),    # last interval of both axes
    (1.25, 131.0),   # first interval of one axis, last of the other
    (2.0, 50.0),     # on a row of index_1, between columns
])
def test_bilinear_off_grid(x, y):
    assert liberty.bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(by_hand(x, y), rel=1e-12, abs=0)


def test_bilinear_on_grid_returns_entry():
    assert liberty.bilinear(INDEX_1, INDEX_2, TABLE, 4.0, 150.0) == TABLE[2][3]
    assert liberty.bilinear(INDEX_1, INDEX_2, TABLE, 1.0, 10.0) == TABLE[0][0]


def test_bilinear_of_curved_table_is_the_straight_line():
    curved = [[x * x + y for y in INDEX_2] for x in INDEX_1]
    # halfway between 2 and 4 along index_1 the chord gives (4 + 16) / 2, not 9
    assert liberty.bilinear(INDEX_1, INDEX_2, curved, 3.0, 30.0) == pytest.approx(10.0 + 30.0, rel=1e-12, abs=0)


def test_bilinear_extends_past_the_last_point():
    assert liberty.bilinear(INDEX_1, INDEX_2, TABLE, 5.0, 200.0) == pytest.approx(by_hand(5.0, 200.0), rel=1e-12, abs=0)


def test_bilinear_refuses_misfit_table():
    with pytest.raises(ValueError, match="does not fit"):
        liberty.bilinear(INDEX_1, INDEX_2, np.zeros((4, 3)), 1.5, 20.0)


# error report from signoff's run

REFERENCE_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write_reference(path, rows):
    path.write_text(REFERENCE_HEADER + "".join(f"{cell},A-X,combinational,{table},{index},{own},{kit}\n"
                                               for cell, table, index, own, kit in rows))
    return path


def test_reference_errors_by_hand(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [
        (CELL, "cell_rise", "0 0", 110.0, 100.0),
        (CELL, "cell_fall", "0 1", 45.0, 50.0),
        (CELL, "cell_rise", "9 0", -5.0, -10.0),
    ])
    errors = liberty_report.reference_errors(path)
    assert [round(error, 9) for *_, error in errors] == [10.0, -10.0, 50.0]


@pytest.mark.parametrize("text, message", [
    (REFERENCE_HEADER + f"{CELL},A-X,combinational,cell_rise,0 0,abc,100\n", "is not a number"),
    (REFERENCE_HEADER + f"{CELL},A-X,combinational,cell_rise,0 0,10,0\n", "kit_ps is zero"),
    (REFERENCE_HEADER + f"{CELL},A-X,combinational,cell_rise,0 0,nan,100\n", "not a finite number"),
    (REFERENCE_HEADER + f"{CELL},A-X,combinational,rise_power,0 0,10,100\n", "not a delay or slew table"),
    ("cell,table,own_ps\n", "the header is not"),
    (REFERENCE_HEADER, "holds no row"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(liberty_report.ReportError, match=message):
        liberty_report.reference_errors(path)


def test_missing_reference_table_fails(tmp_path):
    with pytest.raises(liberty_report.ReportError, match="cannot read"):
        liberty_report.reference_errors(tmp_path / "reference.tt.csv")


def arcs_report(path, items):
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def arc_item(name, table_ps, ngspice_ps):
    return {"name": name, "status": "pass", "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def test_arc_errors_by_hand(tmp_path):
    rise = arc_item(f"{CELL}/tt/delay/A-X/rise", 103.0, [100.0, 100.0])
    rise["text"] = "the table gives 103 ps at slew 12.5 ps (a straight ramp), load 4.2 fF; ngspice 100 ps"
    path = arcs_report(tmp_path / "report.json", [
        rise,
        arc_item(f"{CELL}/tt/slew/A-X/fall/between", 20.0, [21.0]),
        {"name": f"{CELL}/tt/capacitance/A", "status": "pass", "text": "not a time"},
    ])
    errors = liberty_report.arc_errors(path)
    assert [(table, round(error, 9), round(ratio, 9)) for _, _, table, _, error, ratio in errors] == [
        ("cell_rise", 3.0, 0.6), ("fall_transition", round(-100 / 21, 9), 0.5)]
    assert errors[0][3] == f"{CELL}/tt/delay/A-X/rise at slew 12.5 ps, load 4.2 fF"


def test_arcs_item_without_times_fails(tmp_path):
    path = arcs_report(tmp_path / "report.json", [{"name": f"{CELL}/tt/delay/A-X/rise", "status": "pass"}])
    with pytest.raises(liberty_report.ReportError, match="no table_ps"):
        liberty_report.arc_errors(path)


def test_report_without_arcs_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(liberty_report.ReportError, match="cannot read the arcs items"):
        liberty_report.arc_errors(path)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_median_and_worst_in_both_orders(tmp_path, order):
    reference = {"tt": [(CELL, "cell_rise", str(index), error)
                        for index, error in enumerate([-30.0, 10.0, 20.0, -5.0][::order])]}
    arcs = [(CELL, "tt", "cell_rise", f"{CELL}/tt/delay/A-X/rise", 4.0, 0.8),
            (CELL, "tt", "fall_transition", f"{CELL}/tt/slew/A-X/fall/between", -6.0, 1.2)][::order]
    rows = liberty_report.summary(reference, arcs, ["tt"])
    assert len(rows) == 1
    assert rows[0]["reference_median_pct"] == pytest.approx(15.0, rel=1e-12, abs=0)
    assert rows[0]["arc_worst_ratio"] == 1.2
    assert rows[0]["arc_worst_pct"] == -6.0
    assert rows[0]["arc_worst_item"] == "slew/A-X/fall/between"


def test_summary_of_a_cell_without_arcs_fails():
    reference = {"tt": [(CELL, "cell_rise", "0 0", 10.0)]}
    with pytest.raises(liberty_report.ReportError, match="0 arcs items"):
        liberty_report.summary(reference, [(INVERTER, "tt", "cell_rise", "x", 1.0, 0.2)], ["tt"])


def test_histograms_one_a_table_and_corner(tmp_path):
    reference = {"tt": [(CELL, table, "0 0", 5.0) for table in liberty.TIMING_TABLES]}
    arcs = [(CELL, "tt", table, f"{CELL}/tt/x", 1.0, 0.2) for table in liberty.TIMING_TABLES]
    written = liberty_report.draw(reference, arcs, ["tt"], tmp_path)
    assert sorted(path.name for path in written) == sorted(f"{table}_tt.png" for table in liberty.TIMING_TABLES)
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in written)


@pytest.mark.parametrize("measured", [[100.0, 98.0], [98.0, 100.0]])
def test_arc_error_takes_the_further_side_state_in_both_orders(tmp_path, measured):
    path = arcs_report(tmp_path / "report.json", [arc_item(f"{CELL}/tt/delay/A-X/rise", 103.0, measured)])
    (_, _, _, _, error, ratio), = liberty_report.arc_errors(path)
    assert error == pytest.approx(5 / 98 * 100, rel=1e-12, abs=0)
    assert ratio == pytest.approx(5 / 4.9, rel=1e-12, abs=0)
