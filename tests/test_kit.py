import re
import shutil

import pytest

from adpole import kit
from adpole.kit import KitError

TLEF = kit.kit_root() / kit.TECH_LEF
TT_LIBERTY = kit.kit_root() / kit.LIBERTY_DIR / kit.CORNERS["tt"].liberty
BUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

HEADER = """library ("hand") {
    time_unit : "TIME";
    capacitive_load_unit(1.0, "LOAD");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    voltage_map("KAPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
"""

CELL = """    cell ("CELL") {
        pg_pin ("KAPWR") {
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0021;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
"""


def hand_liberty(tmp_path, cells=("cell_a",), time="1ns", load="pf", drop=None, replace=None):
    text = HEADER.replace("TIME", time).replace("LOAD", load)
    text += "".join(CELL.replace("CELL", cell) for cell in cells) + "}\n"
    if drop:
        text = "".join(line for line in text.splitlines(keepends=True) if drop not in line)
    if replace:
        text = text.replace(*replace)
    path = tmp_path / "hand.lib"
    path.write_text(text)
    return path


def edited_tlef(tmp_path, edit):
    path = tmp_path / "edited.tlef"
    path.write_text(edit(TLEF.read_text()))
    return path


def edited_layer(tmp_path, layer, old, new):
    """A copy of the LEF with old replaced by new inside LAYER layer only, and the line number of the edit."""
    lines = TLEF.read_text().splitlines(keepends=True)
    first = lines.index(f"LAYER {layer}\n")
    last = lines.index(f"END {layer}\n", first)
    (number,) = [index for index in range(first, last) if old in lines[index]]
    lines[number] = lines[number].replace(old, new)
    path = tmp_path / "edited.tlef"
    path.write_text("".join(lines))
    return path, number + 1


def tech_error(path):
    with pytest.raises(KitError) as caught:
        kit.read_tech(path)
    return str(caught.value)


def test_tech_values():
    tech = kit.read_tech(TLEF)
    met2 = tech.layers["met2"]
    assert met2.rpersq == pytest.approx(0.125, rel=1e-9, abs=0)
    assert met2.cap_area == pytest.approx(16.9423e-18, rel=1e-9, abs=0)
    assert met2.cap_edge == pytest.approx(37.759e-18, rel=1e-9, abs=0)
    assert met2.width == pytest.approx(0.14, rel=1e-9, abs=0)
    assert tech.layers["met3"].cap_area == pytest.approx(12.3729e-18, rel=1e-9, abs=0)
    assert tech.layers["met4"].width == pytest.approx(0.3, rel=1e-9, abs=0)
    assert tech.cuts["via2"] == pytest.approx(3.41, rel=1e-9, abs=0)
    assert tech.cuts["via3"] == pytest.approx(3.41, rel=1e-9, abs=0)
    assert tech.sha256 == kit.sha256(TLEF)


def test_tech_missing_layer(tmp_path):
    path = edited_tlef(tmp_path, lambda text: re.sub(r"\nLAYER met3\n.*?\nEND met3\n", "\n", text, flags=re.S))
    with pytest.raises(KitError, match=r"edited\.tlef.*layer met3 not found"):
        kit.read_tech(path)


def test_tech_missing_attribute(tmp_path):
    path = edited_tlef(tmp_path, lambda text: text.replace("  EDGECAPACITANCE 36.676E-6 ;\n", ""))
    with pytest.raises(KitError, match=r"edited\.tlef.*layer met4 has no EDGECAPACITANCE"):
        kit.read_tech(path)


def test_tech_garbled_number(tmp_path):
    path = edited_tlef(tmp_path, lambda text: text.replace("CPERSQDIST 16.9423E-6", "CPERSQDIST 16.94x23E-6"))
    line = path.read_text().splitlines().index("  CAPACITANCE CPERSQDIST 16.94x23E-6 ;") + 1
    with pytest.raises(KitError, match=rf"edited\.tlef:{line}: layer met2 CAPACITANCE CPERSQDIST value '16.94x23E-6'"):
        kit.read_tech(path)


@pytest.mark.parametrize(
    "layer, old, new, named",
    [
        ("met3", "RPERSQ 0.047", "RPERSQ -0.047", "layer met3 RESISTANCE RPERSQ value '-0.047'"),
        ("met2", "CPERSQDIST 16.9423E-6", "CPERSQDIST 0", "layer met2 CAPACITANCE CPERSQDIST value '0'"),
        ("met4", "CPERSQDIST 8.41537E-6", "CPERSQDIST -0.0", "layer met4 CAPACITANCE CPERSQDIST value '-0.0'"),
        ("met4", "EDGECAPACITANCE 36.676E-6", "EDGECAPACITANCE -36.676E-6",
         "layer met4 EDGECAPACITANCE value '-36.676E-6'"),
        ("met2", "WIDTH 0.14 ;", "WIDTH nan ;", "layer met2 WIDTH value 'nan'"),
        ("met3", "RPERSQ 0.047", "RPERSQ inf", "layer met3 RESISTANCE RPERSQ value 'inf'"),
        ("met2", "RPERSQ 0.125", "RPERSQ 1e999", "layer met2 RESISTANCE RPERSQ value '1e999'"),
        ("via3", "RESISTANCE 3.41", "RESISTANCE 0", "cut via3 RESISTANCE value '0'"),
        ("via2", "RESISTANCE 3.41", "RESISTANCE -3.41", "cut via2 RESISTANCE value '-3.41'"),
    ],
)
def test_tech_figure_not_positive(tmp_path, layer, old, new, named):
    path, line = edited_layer(tmp_path, layer, old, new)
    assert tech_error(path) == f"{path}:{line}: {named} is not finite and positive"


def test_tech_figure_just_positive(tmp_path):
    path, _ = edited_layer(tmp_path, "met3", "RPERSQ 0.047", "RPERSQ 1e-300")
    assert kit.read_tech(path).layers["met3"].rpersq == 1e-300


def test_tech_missing_rpersq(tmp_path):
    path, _ = edited_layer(tmp_path, "met3", "RESISTANCE RPERSQ 0.047 ;", "")
    assert tech_error(path) == f"{path}: layer met3 has no RESISTANCE RPERSQ"


def test_tech_missing_via_resistance(tmp_path):
    path, _ = edited_layer(tmp_path, "via2", "RESISTANCE 3.41 ;", "")
    assert tech_error(path) == f"{path}: cut via2 has no RESISTANCE"


def test_tech_garbled_via_resistance(tmp_path):
    path, line = edited_layer(tmp_path, "via3", "RESISTANCE 3.41", "RESISTANCE 3.4.1")
    assert tech_error(path) == f"{path}:{line}: cut via3 RESISTANCE value '3.4.1' is not a number"


def test_tech_unit_scale(tmp_path):
    path = edited_tlef(tmp_path, lambda text: text.replace("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 1000 ;"))
    with pytest.raises(KitError, match=r"UNITS CAPACITANCE PICOFARADS 1000"):
        kit.read_tech(path)


def test_tech_missing_file(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "absent.tlef"))):
        kit.read_tech(tmp_path / "absent.tlef")


def test_kit_root(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "sky130A"))):
        kit.kit_root(pdk_root=str(tmp_path))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_wrong_kit_name():
    with pytest.raises(KitError, match=r"^kit 'nokit' is not supported, only sky130A is$"):
        kit.load_corner("tt", (BUF,), kit="nokit")


def test_unknown_corner():
    with pytest.raises(KitError, match="xx"):
        kit.load_corner("xx", (BUF,))


@pytest.fixture(scope="module")
def tt_library():
    return kit.read_liberty(TT_LIBERTY, (BUF, INV))


def test_liberty_tt(tt_library):
    library = tt_library
    assert library.time_unit == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert library.capacitive_load_unit == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert library.input_threshold_pct_rise == library.output_threshold_pct_fall == 50.0
    assert library.slew_lower_threshold_pct_rise == library.slew_lower_threshold_pct_fall == 20.0
    assert library.slew_upper_threshold_pct_rise == library.slew_upper_threshold_pct_fall == 80.0
    assert library.slew_derate_from_library == 1.0
    assert library.voltage_map["KAPWR"] == pytest.approx(1.8, rel=1e-6, abs=0)
    assert library.pin_capacitance[(BUF, "A")] == pytest.approx(2.097e-15, rel=1e-9, abs=0)
    assert library.pin_function[(BUF, "X")] == "(A)"
    assert library.pin_function[(INV, "Y")] == "(!A)"
    assert library.operating_conditions["temperature"] == 25.0
    assert library.operating_conditions["name"] == "tt_025C_1v80"


def test_load_corner_tt(tt_library):
    corner = kit.load_corner("tt", (BUF, INV))
    assert corner.library.pin_capacitance == tt_library.pin_capacitance
    files = dict(corner.files())
    assert list(files) == [str(TLEF), str(TT_LIBERTY), str(corner.models), str(corner.plain_netlist)]
    assert files[str(corner.models)] == kit.sha256(corner.models)


def test_liberty_units(tmp_path):
    library = kit.read_liberty(hand_liberty(tmp_path, time="10ps", load="ff"), ("cell_a",))
    assert library.time_unit == pytest.approx(1e-11, rel=1e-12, abs=0)
    assert library.pin_capacitance[("cell_a", "A")] == pytest.approx(2.1e-18, rel=1e-9, abs=0)


def test_liberty_missing_attribute(tmp_path):
    path = hand_liberty(tmp_path, drop="slew_derate_from_library")
    with pytest.raises(KitError, match=r"hand\.lib.*slew_derate_from_library"):
        kit.read_liberty(path, ("cell_a",))


@pytest.mark.parametrize(
    "old, new, named",
    [
        ("capacitance : 0.0021;", "capacitance : 0.0;",
         "cell cell_a pin A capacitance value 0.0 is not finite and positive"),
        ("capacitance : 0.0021;", "capacitance : -0.0021;",
         "cell cell_a pin A capacitance value -0.0021 is not finite and positive"),
        ("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.0;",
         "library slew_derate_from_library value 0.0 is not finite and positive"),
        ("nom_voltage : 1.8;", "nom_voltage : -1.8;", "library nom_voltage value -1.8 is not finite and positive"),
        ("nom_process : 1.0;", "nom_process : 0;", "library nom_process value 0 is not finite and positive"),
        ("slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_rise : 100.0;",
         "library slew_upper_threshold_pct_rise value 100.0 is not between 0 and 100"),
        ("input_threshold_pct_fall : 50.0;", "input_threshold_pct_fall : 0.0;",
         "library input_threshold_pct_fall value 0.0 is not between 0 and 100"),
        ('voltage_map("VGND", 0.0);', 'voltage_map("VGND", -0.1);',
         "library voltage_map VGND value -0.1 is not finite and not negative"),
        ("{\n        voltage : 1.8;", "{\n        voltage : 0.0;",
         "operating_conditions (tt_025C_1v80) voltage value 0.0 is not finite and positive"),
        ('capacitive_load_unit(1.0, "pf")', 'capacitive_load_unit(-1.0, "pf")',
         "library capacitive_load_unit value -1.0 is not finite and positive"),
    ],
)
def test_liberty_figure_not_positive(tmp_path, old, new, named):
    path = hand_liberty(tmp_path, replace=(old, new))
    with pytest.raises(KitError) as caught:
        kit.read_liberty(path, ("cell_a",))
    assert str(caught.value) == f"{path}: {named}"


def test_liberty_time_unit_not_positive(tmp_path):
    path = hand_liberty(tmp_path, time="0ns")
    with pytest.raises(KitError, match=r"hand\.lib: library time_unit '0ns' is not finite and positive"):
        kit.read_liberty(path, ("cell_a",))


def test_liberty_figures_just_inside(tmp_path):
    path = hand_liberty(tmp_path, replace=("temperature : 25.0;", "temperature : -40.0;"))
    path.write_text(path.read_text().replace("capacitance : 0.0021;", "capacitance : 1e-9;")
                    .replace("slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_rise : 99.9;"))
    library = kit.read_liberty(path, ("cell_a",))
    assert library.operating_conditions["temperature"] == -40.0
    assert library.voltage_map["VGND"] == 0.0
    assert library.pin_capacitance[("cell_a", "A")] == pytest.approx(1e-21, rel=1e-12, abs=0)
    assert library.slew_upper_threshold_pct_rise == 99.9


def test_liberty_missing_cell(tmp_path):
    path = hand_liberty(tmp_path, cells=("cell_a", "cell_ab"))
    with pytest.raises(KitError, match=r"hand\.lib: cell cell_b not found"):
        kit.read_liberty(path, ("cell_a", "cell_b"))


def test_liberty_missing_voltage_map(tmp_path):
    path = hand_liberty(tmp_path, drop='voltage_map("KAPWR"')
    with pytest.raises(KitError, match=r"hand\.lib: cell cell_a pg_pin KAPWR voltage_name KAPWR"):
        kit.read_liberty(path, ("cell_a",))


def test_liberty_garbled(tmp_path):
    path = hand_liberty(tmp_path, replace=("nom_voltage : 1.8;", "nom_voltage : 1.8 {{;"))
    with pytest.raises(KitError, match=r"hand\.lib:\d+: library header does not parse"):
        kit.read_liberty(path, ("cell_a",))
    path = hand_liberty(tmp_path, replace=("capacitance : 0.0021;", "capacitance : 0.00x21;"))
    with pytest.raises(KitError, match=r"hand\.lib: cell cell_a pin A capacitance value 0.00x21 is not a number"):
        kit.read_liberty(path, ("cell_a",))
    path.write_text(path.read_text()[:-12])
    with pytest.raises(KitError, match=r"hand\.lib: cell cell_a group is not closed"):
        kit.read_liberty(path, ("cell_a",))
    path = hand_liberty(tmp_path, time="1 nss")
    with pytest.raises(KitError, match=r"hand\.lib: library time_unit '1 nss' does not parse"):
        kit.read_liberty(path, ("cell_a",))


def fake_kit(folder, liberty):
    root = folder / "sky130A"
    for name in (kit.TECH_LEF, kit.MODELS, kit.PLAIN_NETLIST, kit.LIBERTY_DIR + "/x"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(TLEF, root / kit.TECH_LEF)
    (root / kit.MODELS).write_text("* models\n.lib tt\n.endl tt\n")
    (root / kit.PLAIN_NETLIST).write_text("* cells\n")
    for corner in ("tt", "ss"):
        (root / kit.LIBERTY_DIR / kit.CORNERS[corner].liberty).write_text(liberty)
    return str(folder)


def test_load_corner_checks(tmp_path):
    text = hand_liberty(tmp_path).read_text()
    pdk_root = fake_kit(tmp_path / "good", text)
    assert kit.load_corner("tt", ("cell_a",), pdk_root=pdk_root).corner.vdd == 1.80
    with pytest.raises(KitError, match=r"models section ss not found"):
        kit.load_corner("ss", ("cell_a",), pdk_root=pdk_root)

    pdk_root = fake_kit(tmp_path / "low", text.replace("nom_voltage : 1.8;", "nom_voltage : 1.6;"))
    with pytest.raises(KitError, match=r"nom_voltage is 1.6, corner tt needs 1.8"):
        kit.load_corner("tt", ("cell_a",), pdk_root=pdk_root)

    pdk_root = fake_kit(tmp_path / "warm", text.replace("nom_temperature : 25.0;", "nom_temperature : 26.0;"))
    with pytest.raises(KitError, match=r"nom_temperature is 26, corner tt needs 25"):
        kit.load_corner("tt", ("cell_a",), pdk_root=pdk_root)


def test_liberty_missing_file(tmp_path):
    with pytest.raises(KitError, match=r"cannot read .*gone\.lib"):
        kit.read_liberty(tmp_path / "gone.lib", ("cell_a",))


def test_extrapolated():
    def at(temp):
        return kit.Corner("t", "tt", 1.8, temp, "x.lib")

    assert kit.extrapolated(at(126.0))
    assert kit.extrapolated(at(-41.0))
    assert not kit.extrapolated(at(125.0))
    assert not kit.extrapolated(at(-40.0))
    assert [name for name, corner in kit.CORNERS.items() if kit.extrapolated(corner)] == []
