import json
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from adpole import characterise, kit, liberty, liberty_report, sta, synth
from adpole.stages import SINK_CELL
from liberty_cuts import small_sg13g2_liberty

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


def test_voltage_map_vdd_at_kapwr_is_the_one_addition_to_the_kit_header(tt, header):
    text = liberty.library_text("adpole_lpflow_tt", tt.corner, header, [made_up_cell(characterise.settings(tt))], "test")
    written = re.findall(r"^\s*voltage_map \((.*)\);$", text, re.MULTILINE)
    assert written == list(header.voltage_map) + ['"VDD", 1.8000000000']
    assert "VDD" not in header.voltages and header.voltages["KAPWR"] == 1.8


@pytest.mark.parametrize("damage, message", [
    (lambda cell: cell.tables["cell_fall"].__setitem__((1, 2), np.nan), "missing or not finite"),
    (lambda cell: cell.tables["rise_transition"].__setitem__((0, 0), -1e-12), "transition of zero or less"),
    (lambda cell: cell.tables.pop("fall_power"), "no fall_power table"),
    (lambda cell: cell.tables.__setitem__("cell_rise", np.zeros((4, 3))), "shape"),
    (lambda cell: setattr(cell, "fall_capacitance", float("nan")), "fall_capacitance"),
    (lambda cell: cell.leakage.pop("!A"), "leakage when !A"),
    (lambda cell: cell.leakage.__setitem__("A", -1e-12), "leakage when A"),
    (lambda cell: setattr(cell, "index_1", [0.01e-9, 0.3e-9, 0.05e-9]), r"index_1 \(.*\) is not a rising list"),
    (lambda cell: cell.index_2.__setitem__(3, float("nan")), r"index_2 \(.*\) is not a rising list"),
    (lambda cell: cell.index_2.__setitem__(0, 0.0), r"index_2 \(.*\) is not a rising list"),
    (lambda cell: setattr(cell, "index_1", ["0.01n", "0.05n", "0.3n"]), r"index_1 \(.*\) is not a list of numbers"),
    (lambda cell: setattr(cell, "index_2", None), r"index_2 \(.*\) is not a rising list"),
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


# limits and power-aware attributes

LIMIT_INDEX_1 = [0.02e-9, 0.07e-9, 0.15e-9]
LIMIT_INDEX_2 = [2e-15, 10e-15, 40e-15, 130e-15]
BUFFER_4 = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"


def limit_cell(settings, name=CELL, inverting=False, index_1=LIMIT_INDEX_1, index_2=LIMIT_INDEX_2,
               rise_per_farad=0.6e3):
    """Made-up tables, linear in both axes. At the default slope the output transitions stay below the largest
    index_1 over the whole grid."""
    slew = np.asarray(index_1)[:, None]
    load = np.asarray(index_2)[None, :]
    tables = {
        "cell_rise": 30e-12 + 0.40 * slew + 0.9e3 * load,
        "cell_fall": 25e-12 + 0.35 * slew + 0.7e3 * load,
        "rise_transition": 8e-12 + 0.15 * slew + rise_per_farad * load,
        "fall_transition": 6e-12 + 0.10 * slew + 0.5e3 * load,
        "rise_power": 3e-15 + 2e-6 * slew + 0.02 * load,
        "fall_power": 2e-15 + 1e-6 * slew + 0.01 * load,
    }
    return liberty.CellModel(name=name, inverting=inverting, area=3.7536, index_1=list(index_1),
                             index_2=list(index_2), tables=tables, rise_capacitance=1.7123456789012345e-15,
                             fall_capacitance=1.6987654321098765e-15, leakage={"A": 3e-12, "!A": 2e-12},
                             settings=dict(settings))


def test_limit_tables_corners_all_differ(tt):
    cell = limit_cell(characterise.settings(tt))
    for name, values in cell.tables.items():
        corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
        assert len(set(corners)) == 4, name
    assert cell.tables["rise_transition"].max() < LIMIT_INDEX_1[-1]
    assert cell.tables["fall_transition"].max() < LIMIT_INDEX_1[-1]


CHECK_SECTIONS = {"max slew": "max_slew", "max capacitance": "max_capacitance"}
CHECK_ROW = re.compile(r"(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+\((VIOLATED|MET)\)")


def parse_check_types(text):
    """Rows of each report_check_types part, {part: {check: {pin: (limit, value, status)}}}; any other line fails."""
    parts = {}
    part = check = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("== "):
            part, check = stripped[3:], None
            parts[part] = {}
            continue
        if part is not None and stripped in CHECK_SECTIONS:
            check = CHECK_SECTIONS[stripped]
            parts[part][check] = {}
            continue
        if check is not None and (stripped.startswith("Pin ") or set(stripped) == {"-"}):
            continue
        match = CHECK_ROW.fullmatch(stripped)
        assert check is not None and match, f"OpenSTA output line {number} does not parse: {line!r}"
        parts[part][check][match.group(1)] = (float(match.group(2)), float(match.group(3)), match.group(5))
    assert set(parts) == {"violators", "listed"}, f"OpenSTA output has parts {sorted(parts)}"
    return parts


def check_types(tmp_path, header, cells, cell, transition, load, library_text=None):
    """report_check_types of one cell driving a set_load from an input with a set_input_transition, SI inputs."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    library = tmp_path / "adpole_lpflow_tt.lib"
    library.write_text(library_text or liberty.library_text("adpole_lpflow_tt", kit.CORNERS["tt"], header, cells,
                                                            "test"))
    pins = "(.A(in), .Y(out))" if cell.inverting else "(.A(in), .X(out))"
    (tmp_path / "top.v").write_text("module top (in, out);\n  input in;\n  output out;\n"
                                    f"  {cell.name} driver {pins};\nendmodule\n")
    time_unit = header.unit("time_unit", "s")
    report = "report_check_types -max_slew -max_capacitance -format end -digits 6"
    (tmp_path / "check.tcl").write_text("\n".join([
        f"read_liberty {library.name}", "read_verilog top.v", "link_design top",
        f"set_input_transition {transition / time_unit:.9g} [get_ports in]",
        f"set_load {load / header.capacitance_unit:.9g} [get_ports out]",
        'puts "== violators"', f"{report} -violators",
        'puts "== listed"', f"{report} -max_count 10", ""]))
    return parse_check_types(sta.run(tmp_path / "check.tcl", tmp_path / "sta.log"))


def violated(rows):
    return {check: sorted(pin for pin, (_, _, status) in pins.items() if status == "VIOLATED")
            for check, pins in rows.items() if any(status == "VIOLATED" for _, _, status in pins.values())}


def assert_listed(parts, output, expected):
    """Every pin with a limit is listed at the written limit, and exactly the expected ones are violated."""
    listed = parts["listed"]
    assert {check: sorted(pins) for check, pins in listed.items()} == {
        "max_slew": sorted(["driver/A", output]), "max_capacitance": [output]}
    assert all(limit == pytest.approx(0.15, rel=0, abs=1e-6) for limit, _, _ in listed["max_slew"].values())
    assert listed["max_capacitance"][output][0] == pytest.approx(0.13, rel=0, abs=1e-6)
    assert violated(listed) == expected


@pytest.mark.parametrize("inverting", [False, True])
def test_one_picofarad_at_0p2_ns_breaks_both_limits(tt, header, tmp_path, inverting):
    cell = limit_cell(characterise.settings(tt), name=INVERTER if inverting else CELL, inverting=inverting)
    parts = check_types(tmp_path, header, [cell], cell, 0.2e-9, 1e-12)
    output = f"driver/{cell.output}"
    expected = {"max_slew": sorted(["driver/A", output]), "max_capacitance": [output]}
    assert_listed(parts, output, expected)
    assert violated(parts["violators"]) == expected
    assert parts["listed"]["max_capacitance"][output][1] == pytest.approx(1.0, rel=0, abs=1e-6)
    assert parts["listed"]["max_slew"]["driver/A"][1] == pytest.approx(0.2, rel=0, abs=1e-6)


@pytest.mark.parametrize("transition, load, expected", [
    (LIMIT_INDEX_1[-1] * 1.001, LIMIT_INDEX_2[-1] / 2, {"max_slew": ["driver/A"]}),
    (LIMIT_INDEX_1[-1] / 2, LIMIT_INDEX_2[-1] * 1.001, {"max_capacitance": ["driver/X"]}),
    (LIMIT_INDEX_1[-1] * 0.999, LIMIT_INDEX_2[-1] * 0.999, {}),
    (0.1e-9, 50e-15, {}),
])
def test_limits_just_past_and_just_inside(tt, header, tmp_path, transition, load, expected):
    cell = limit_cell(characterise.settings(tt))
    parts = check_types(tmp_path, header, [cell], cell, transition, load)
    assert_listed(parts, "driver/X", expected)


@pytest.mark.parametrize("factor, expected", [(1.001, {"max_slew": ["driver/X"]}), (0.999, {})])
def test_output_transition_just_past_and_just_inside(tt, header, tmp_path, factor, expected):
    # a steeper rise_transition reaches the largest index_1 at 50 ps into about 112 fF, inside max_capacitance
    cell = limit_cell(characterise.settings(tt), rise_per_farad=1.2e3)
    transition = 0.05e-9
    load = (LIMIT_INDEX_1[-1] * factor - 8e-12 - 0.15 * transition) / 1.2e3
    assert load < LIMIT_INDEX_2[-1]
    parts = check_types(tmp_path, header, [cell], cell, transition, load)
    assert_listed(parts, "driver/X", expected)
    assert parts["listed"]["max_slew"]["driver/X"][1] == pytest.approx(0.15 * factor, rel=0, abs=2e-6)


@pytest.mark.xfail(strict=True, reason="listed as miss:liberty:violators_capacitance in signoff/pending")
def test_violators_list_a_capacitance_just_past_the_limit(tt, header, tmp_path):
    cell = limit_cell(characterise.settings(tt))
    parts = check_types(tmp_path, header, [cell], cell, LIMIT_INDEX_1[-1] / 2, LIMIT_INDEX_2[-1] * 1.001)
    assert violated(parts["violators"]) == {"max_capacitance": ["driver/X"]}


@pytest.mark.parametrize("order", [1, -1])
def test_default_max_transition_is_the_least_largest_index_1_in_both_orders(tt, header, tmp_path, order):
    settings = characterise.settings(tt)
    wide = limit_cell(settings, index_1=[0.02e-9, 0.07e-9, 0.4e-9])
    narrow = limit_cell(settings, name=INVERTER, inverting=True)
    cells = [wide, narrow][::order]
    assert liberty.default_max_transition(cells) == LIMIT_INDEX_1[-1]
    text = liberty.library_text("adpole_lpflow_tt", tt.corner, header, cells, "test")
    assert parse_liberty(text)["default_max_transition"] == pytest.approx(0.15, rel=0, abs=1e-12)

    # without the pin limits OpenSTA falls back on the library's default, on output pins only
    stripped, count = re.subn(r"^\s*max_transition : .*;\n", "", text, flags=re.MULTILINE)
    assert count == 4
    parts = check_types(tmp_path, header, cells, wide, 0.2e-9, 1e-12, library_text=stripped)
    limit, slew, status = parts["listed"]["max_slew"].pop("driver/X")
    assert parts["listed"]["max_slew"] == {}
    assert (limit, status) == (pytest.approx(0.15, rel=0, abs=1e-6), "VIOLATED") and slew > 0.15


def test_default_max_transition_of_no_cell_fails():
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.default_max_transition([])


def test_written_limits_in_library_units(tt, header):
    cell = limit_cell(characterise.settings(tt), name=INVERTER, inverting=True)
    library = parse_liberty(liberty.library_text("adpole_lpflow_tt", tt.corner, header, [cell], "test"))
    written = library.get_groups("cell", INVERTER)[0]
    assert written.get_groups("pin", "A")[0]["max_transition"] == pytest.approx(0.15, rel=0, abs=1e-12)
    output = written.get_groups("pin", "Y")[0]
    assert output["max_transition"] == pytest.approx(0.15, rel=0, abs=1e-12)
    assert output["max_capacitance"] == pytest.approx(0.13, rel=0, abs=1e-12)


def kit_cell(tt, name):
    text = Path(tt.library.path).read_text()
    start = text.index(f'cell ("{name}")')
    return parse_liberty(text[start:kit._group_end(text, text.index("{", start), tt.library.path, name)])


def power_aware(cell, output):
    """always_on, power_down_function and every pg_pin attribute but voltage_name, as plain strings."""
    found = {"always_on": str(cell["always_on"]).strip('"'),
             "power_down_function": str(cell.get_groups("pin", output)[0]["power_down_function"]).strip('"')}
    for pg_pin in cell.get_groups("pg_pin"):
        name = str(pg_pin.args[0]).strip('"')
        for attribute in pg_pin.attributes:
            if attribute.name != "voltage_name":
                found[f"{name} {attribute.name}"] = str(attribute.value).strip('"')
    return found


@pytest.mark.parametrize("name, inverting", [(CELL, False), (INVERTER, True)])
def test_power_aware_attributes_as_the_kit_writes_them(tt, header, name, inverting):
    cell = limit_cell(characterise.settings(tt), name=name, inverting=inverting)
    written = parse_liberty(liberty.library_text("adpole_lpflow_tt", tt.corner, header, [cell], "test"))
    found = power_aware(written.get_groups("cell", name)[0], cell.output)
    assert found == power_aware(kit_cell(tt, name), cell.output)
    assert found["VPWR related_bias_pin"] == "VPB" and found["VGND related_bias_pin"] == "VNB"
    assert found["VPB physical_connection"] == found["VNB physical_connection"] == "device_layer"
    assert found["power_down_function"] == "(!KAPWR+VGND)" and found["always_on"] == "true"


def test_pin_capacitance_at_full_precision(tt, header, tmp_path):
    cell = limit_cell(characterise.settings(tt))
    path = liberty.write_library(tmp_path / "adpole_lpflow_tt.lib", "adpole_lpflow_tt", tt.corner, header, [cell],
                                 "test")
    pin = parse_liberty(path.read_text()).get_groups("cell", CELL)[0].get_groups("pin", "A")[0]
    mean = (cell.rise_capacitance + cell.fall_capacitance) / 2
    scale = header.capacitance_unit
    assert pin["rise_capacitance"] * scale == pytest.approx(cell.rise_capacitance, rel=1e-12, abs=0)
    assert pin["fall_capacitance"] * scale == pytest.approx(cell.fall_capacitance, rel=1e-12, abs=0)
    assert pin["capacitance"] * scale == pytest.approx(mean, rel=1e-12, abs=0)
    read = kit.read_liberty(path, (CELL,))
    assert read.pin_capacitance[(CELL, "A")] == pytest.approx(mean, rel=1e-12, abs=0)


def test_opensta_reads_the_written_library_without_warning(tt, header, tmp_path):
    settings = characterise.settings(tt)
    cells = [limit_cell(settings), limit_cell(settings, name=INVERTER, inverting=True)]
    library = liberty.write_library(tmp_path / "adpole_lpflow_tt.lib", "adpole_lpflow_tt", tt.corner, header, cells,
                                    "test")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library.name}\n"
                      f"puts [get_full_name [get_lib_cells */{CELL}]]\n"
                      f"puts [get_full_name [get_lib_cells */{INVERTER}]]\n")
    assert sta.run(script, tmp_path / "sta.log").split() == [f"adpole_lpflow_tt/{CELL}",
                                                            f"adpole_lpflow_tt/{INVERTER}"]


def test_yosys_maps_with_the_written_library_without_warning(tt, header, tmp_path):
    settings = characterise.settings(tt)
    cells = [limit_cell(settings, name=SINK_CELL), limit_cell(settings, name=BUFFER_4),
             limit_cell(settings, name=INVERTER, inverting=True)]
    cells[1].area, cells[2].area = 7.5072, 5.0048
    library = liberty.write_library(tmp_path / "adpole_lpflow_tt.lib", "adpole_lpflow_tt", tt.corner, header, cells,
                                    "test")
    mapping = synth.run(library, tmp_path / "run")
    assert mapping.chip_area == pytest.approx(mapping.expected_area, rel=1e-9, abs=0)
    assert set(mapping.counts) == {SINK_CELL, BUFFER_4, INVERTER}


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


# ihp-sg13g2

SG = kit.SG13G2
SG_BUFFER = "sg13g2_buf_1"
SG_INVERTER = "sg13g2_inv_2"


@pytest.fixture(scope="module")
def typ():
    return kit.load_corner("typ", cells=(SG_BUFFER, SG_INVERTER), kit=SG.name)


@pytest.fixture(scope="module")
def sg_header(typ):
    return liberty.read_header(typ.library.path, SG)


def test_sg13g2_header_takes_its_rail_from_operating_conditions(sg_header):
    assert sg_header.operating_conditions == "sg13g2_stdcell_typ_1p20V_25C"
    assert sg_header.voltage == 1.2 and sg_header.temperature == 25.0
    assert sg_header.voltage_map == [] and sg_header.voltages == {}
    assert "technology" not in sg_header.complex
    assert sg_header.capacitance_unit == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert sg_header.unit("leakage_power_unit", "w") == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert sg_header.unit("time_unit", "s") == pytest.approx(1e-9, rel=1e-12, abs=0)


def test_sg13g2_header_matches_its_characterisation_settings(typ, sg_header):
    liberty.match_header(sg_header, characterise.settings(typ))


def test_sg13g2_header_read_as_sky130_fails_naming_technology(typ):
    with pytest.raises(liberty.LibertyError, match=r"0 technology attributes, kit sky130A expects one$"):
        liberty.read_header(typ.library.path)


def test_sky130_header_read_as_sg13g2_fails_naming_technology(tt):
    with pytest.raises(liberty.LibertyError, match=r"1 technology attributes, kit ihp-sg13g2 expects none$"):
        liberty.read_header(tt.library.path, SG)


def test_sg13g2_header_with_a_voltage_map_fails(typ, tmp_path):
    mapped = small_sg13g2_liberty(typ.library.path, tmp_path / "mapped.lib",
                                  [(r"^(  nom_voltage : 1\.2;)$", r'\1\n  voltage_map ("VDD", 1.2);')])
    with pytest.raises(liberty.LibertyError, match=r"mapped\.lib: library header has 1 voltage_map attributes, "
                                                   r"kit ihp-sg13g2 expects none"):
        liberty.read_header(mapped, SG)


def test_sg13g2_header_without_operating_conditions_fails_with_its_name(typ, tmp_path):
    broken = small_sg13g2_liberty(typ.library.path, tmp_path / "broken.lib",
                                  [(r"^  operating_conditions \(sg13g2_stdcell_typ_1p20V_25C\) \{.*?\}\n", "")])
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read_header(broken, SG)
    assert str(error.value) == (f"{broken}: operating_conditions (sg13g2_stdcell_typ_1p20V_25C) is defined 0 times, "
                                "expected once")


@pytest.mark.parametrize("change, named", [
    ({"rail VDD": 1.1}, "rail VDD: the decks used 1.1, the header of .* says 1.2"),
    ({"ground VSS": 0.1}, "ground VSS: the decks used 0.1, the header of .* says 0"),
    ({"related_power": "VSS"}, "related_power: the decks used 'VSS', which is not a rail pin"),
    ({"voltage_map VDD": 1.2}, "voltage_map VDD: the decks used 1.2, the header of .* has no value for it"),
])
def test_sg13g2_settings_that_differ_from_the_header_fail(typ, sg_header, change, named):
    with pytest.raises(liberty.LibertyError, match=named):
        liberty.match_header(sg_header, characterise.settings(typ) | change)


def test_sg13g2_settings_without_a_ground_fail(typ, sg_header):
    used = {key: value for key, value in characterise.settings(typ).items() if key != "ground VSS"}
    with pytest.raises(liberty.LibertyError, match="the decks record no rail pin and ground pin"):
        liberty.match_header(sg_header, used)


def test_sg13g2_settings_against_the_sky130_header_fail(typ, header):
    with pytest.raises(liberty.LibertyError, match="rail VDD: the decks used 1.2, the header of .* has no value"):
        liberty.match_header(header, characterise.settings(typ))


def sg_cell(typ, name=SG_BUFFER, inverting=False, settings=None):
    return limit_cell(settings or characterise.settings(typ), name=name, inverting=inverting)


def test_sg13g2_library_writes_its_own_voltage_map_and_pg_pins(typ, sg_header):
    cells = [sg_cell(typ), sg_cell(typ, SG_INVERTER, True)]
    text = liberty.library_text("adpole_sg13g2_typ", typ.corner, sg_header, cells, "test")
    library = parse_liberty(text)
    assert [str(value).strip('"') for value, _ in library.get_attributes("voltage_map")] == ["VDD", "VSS"]
    assert [float(voltage) for _, voltage in library.get_attributes("voltage_map")] == [1.2, 0.0]
    for name, output in ((SG_BUFFER, "X"), (SG_INVERTER, "Y")):
        cell = library.get_groups("cell", name)[0]
        pg_pins = {str(group.args[0]).strip('"'):
                   (str(group["voltage_name"]).strip('"'), str(group["pg_type"]).strip('"'))
                   for group in cell.get_groups("pg_pin")}
        assert pg_pins == {"VDD": ("VDD", "primary_power"), "VSS": ("VSS", "primary_ground")}
        for pin in ("A", output):
            group = cell.get_groups("pin", pin)[0]
            assert (str(group["related_power_pin"]).strip('"'), str(group["related_ground_pin"]).strip('"')) == \
                ("VDD", "VSS")
        assert cell["always_on"] is None
        assert cell.get_groups("pin", output)[0]["power_down_function"] is None
    assert "KAPWR" not in text and "technology" not in text and "extrapolated" not in text
    for name in liberty.SIMPLE:
        assert f"{name} : {sg_header.simple[name]};" in text
    assert "capacitive_load_unit (1,pf);" in text


def test_sg13g2_library_reads_back_in_the_kit_reader(typ, sg_header, tmp_path):
    cell = sg_cell(typ)
    path = liberty.write_library(tmp_path / "adpole_sg13g2_typ.lib", "adpole_sg13g2_typ", typ.corner, sg_header,
                                 [cell], "test")
    read = kit.read_liberty(path, (SG_BUFFER,))
    assert read.voltage_map == {"VDD": 1.2, "VSS": 0.0}
    assert read.operating_conditions["voltage"] == 1.2
    mean = (cell.rise_capacitance + cell.fall_capacitance) / 2
    assert read.pin_capacitance[(SG_BUFFER, "A")] == pytest.approx(mean, rel=1e-12, abs=0)


def test_sg13g2_cells_with_different_supplies_fail(typ, sg_header):
    other = characterise.settings(typ) | {"related_ground": "VSS2"}
    cells = [sg_cell(typ), sg_cell(typ, SG_INVERTER, True, settings=other)]
    with pytest.raises(liberty.LibertyError, match="related_ground: the decks used 'VSS2'"):
        liberty.library_text("adpole_sg13g2_typ", typ.corner, sg_header, cells, "test")
    with pytest.raises(liberty.LibertyError, match="2 different supply settings"):
        liberty.supply_plan(sg_header, cells)


def test_sg13g2_made_up_hot_corner_is_flagged_and_slow_is_not(typ, tmp_path):
    hot_kit = small_sg13g2_liberty(typ.library.path, tmp_path / "hot.lib", [
        (r"^  nom_temperature : 25;", "  nom_temperature : 150;"),
        (r"^    temperature : 25;", "    temperature : 150;"),
    ])
    hot = kit.Corner("hot", "mos_tt", 1.2, 150.0, "hot.lib")
    settings = characterise.settings(typ) | {"temperature": 150.0}
    text = liberty.library_text("adpole_sg13g2_hot", hot, liberty.read_header(hot_kit, SG),
                                [sg_cell(typ, settings=settings)], "test")
    assert "extrapolated: temperature 150 C lies outside -40 to 125 C" in text.split("*/")[0]
    assert any("150 C lies outside -40 to 125 C, extrapolated" in line for line in characterise.corner_lines(hot))

    slow = kit.load_corner("slow", cells=(SG_BUFFER,), kit=SG.name)
    assert slow.corner.temp == 125.0
    assert not any("extrapolated" in line for line in characterise.corner_lines(slow.corner))
    text = liberty.library_text("adpole_sg13g2_slow", slow.corner, liberty.read_header(slow.library.path, SG),
                                [sg_cell(slow)], "test")
    assert "extrapolated" not in text


def test_opensta_reads_the_written_sg13g2_library_without_warning(typ, sg_header, tmp_path):
    cells = [sg_cell(typ), sg_cell(typ, SG_INVERTER, True)]
    library = liberty.write_library(tmp_path / "adpole_sg13g2_typ.lib", "adpole_sg13g2_typ", typ.corner, sg_header,
                                    cells, "test")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library.name}\n"
                      f"puts [get_full_name [get_lib_cells */{SG_BUFFER}]]\n"
                      f"puts [get_full_name [get_lib_cells */{SG_INVERTER}]]\n")
    assert sta.run(script, tmp_path / "sta.log").split() == [f"adpole_sg13g2_typ/{SG_BUFFER}",
                                                            f"adpole_sg13g2_typ/{SG_INVERTER}"]


def test_yosys_maps_the_sg13g2_design_with_the_written_library_without_warning(typ, sg_header, tmp_path):
    cells = [sg_cell(typ), sg_cell(typ, "sg13g2_buf_4"), sg_cell(typ, SG_INVERTER, True)]
    cells[1].area, cells[2].area = 9.072, 7.2576
    library = liberty.write_library(tmp_path / "adpole_sg13g2_typ.lib", "adpole_sg13g2_typ", typ.corner, sg_header,
                                    cells, "test")
    mapping = synth.run(library, tmp_path / "run", design=synth.DESIGNS[SG.name])
    assert mapping.chip_area == pytest.approx(mapping.expected_area, rel=1e-9, abs=0)
    assert {name: count for name, (count, _) in mapping.counts.items()} == {SG_BUFFER: 8, "sg13g2_buf_4": 8,
                                                                            SG_INVERTER: 7}


def test_report_of_the_sg13g2_configuration_by_hand(tmp_path, capsys):
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    for corner, own in (("typ", 105.0), ("slow", 90.0), ("fast", 102.0)):
        write_reference(signoff / "models" / f"reference.{corner}.csv",
                        [(SG_BUFFER, table, "0 0", own, 100.0) for table in liberty.TIMING_TABLES])
    arcs_report(signoff / "report.json", [arc_item(f"{SG_BUFFER}/{corner}/delay/A-X/rise", 101.0, [100.0])
                                          for corner in ("typ", "slow", "fast")])
    libraries = tmp_path / "lib"
    for corner, seconds in (("typ", 41.5), ("slow", 52.0), ("fast", 38.25)):
        (libraries / corner).mkdir(parents=True)
        (libraries / corner / f"adpole_sg13g2_{corner}.lib").write_text(f'library (x) {{\n  cell ("{SG_BUFFER}") {{\n  }}\n}}\n')
        (libraries / corner / "characterise.log").write_text(
            f"corner {corner}: characterisation took {seconds} s, one core a cell, cells measured 1\n")
    output = tmp_path / "report"
    assert liberty_report.main(["--kit", SG.name, "--signoff", str(signoff), "--output", str(output),
                                "--libraries", str(libraries)]) == 0
    rows = (output / "summary.csv").read_text().splitlines()
    assert [row.split(",")[:3] for row in rows[1:]] == [[SG_BUFFER, "typ", "5.0"], [SG_BUFFER, "slow", "10.0"],
                                                         [SG_BUFFER, "fast", "2.0"]]
    corners = (output / "corners.csv").read_text().splitlines()
    assert [row.split(",")[0:2] + row.split(",")[6:7] + row.split(",")[-3:] for row in corners[1:]] == [
        ["typ", "False", "5.0", "1", "1", "41.5"], ["slow", "False", "10.0", "1", "1", "52.0"],
        ["fast", "False", "2.0", "1", "1", "38.25"]]
    assert sorted(path.name for path in output.glob("*.png")) == sorted(
        f"{table}_{corner}.png" for table in liberty.TIMING_TABLES for corner in ("typ", "slow", "fast"))


def test_report_refuses_a_corner_of_the_other_kit(capsys):
    with pytest.raises(SystemExit):
        liberty_report.main(["--kit", SG.name, "--corners", "tt"])
    assert "corner tt is not one of typ, slow, fast of kit ihp-sg13g2" in capsys.readouterr().err


def test_report_of_a_missing_sg13g2_run_fails(tmp_path, capsys):
    assert liberty_report.main(["--kit", SG.name, "--signoff", str(tmp_path / "absent")]) == 1
    assert "reference.typ.csv" in capsys.readouterr().err


# committed sample

SAMPLE = Path(characterise.ROOT) / "doc" / "samples" / "adpole_sg13g2_buf_1_typ.lib"


def test_sg13g2_sample_names_its_command_and_its_supplies(tmp_path):
    first = SAMPLE.read_text().splitlines()[0]
    assert first == ("/* generated by python -m adpole.characterise --kit ihp-sg13g2 --corners typ --cells "
                     f"{SG_BUFFER} --jobs 1 --output doc/samples/{SAMPLE.name}")
    library = parse_liberty(SAMPLE.read_text())
    assert {str(name).strip('"'): float(value) for name, value in library.get_attributes("voltage_map")} == {
        "VDD": 1.2, "VSS": 0.0}
    cell = library.get_groups("cell", SG_BUFFER)[0]
    assert {str(group.args[0]).strip('"'): str(group["pg_type"]).strip('"') for group in cell.get_groups("pg_pin")} == {
        "VDD": "primary_power", "VSS": "primary_ground"}
    for pin in ("A", "X"):
        group = cell.get_groups("pin", pin)[0]
        assert str(group["related_power_pin"]).strip('"') == "VDD"
        assert str(group["related_ground_pin"]).strip('"') == "VSS"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {SAMPLE}\nputs [get_full_name [get_lib_cells */{SG_BUFFER}]]\n")
    assert sta.run(script, tmp_path / "sta.log").split() == [f"adpole_sg13g2_typ/{SG_BUFFER}"]
