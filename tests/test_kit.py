import re
import shutil
from pathlib import Path

import pytest

from adpole import kit
from adpole.kit import KitError
from liberty_cuts import small_sg13g2_liberty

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
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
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
    assert [tech.layers[name].thickness for name in kit.LAYERS] == [pytest.approx(value, rel=1e-9, abs=0)
                                                                   for value in (0.35, 0.8, 0.8)]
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
        ("met3", "THICKNESS 0.8", "THICKNESS 0", "layer met3 THICKNESS value '0'"),
        ("met2", "THICKNESS 0.35", "THICKNESS -0.35", "layer met2 THICKNESS value '-0.35'"),
        ("met4", "THICKNESS 0.8", "THICKNESS inf", "layer met4 THICKNESS value 'inf'"),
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


def test_tech_missing_thickness(tmp_path):
    path, _ = edited_layer(tmp_path, "met4", "THICKNESS 0.8 ;", "")
    assert tech_error(path) == f"{path}: layer met4 has no THICKNESS"


def test_tech_garbled_thickness(tmp_path):
    path, line = edited_layer(tmp_path, "met2", "THICKNESS 0.35", "THICKNESS 0,35")
    assert tech_error(path) == f"{path}:{line}: layer met2 THICKNESS value '0,35' is not a number"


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
    with pytest.raises(KitError, match=r"^kit 'nokit' is not supported, only sky130A and ihp-sg13g2 are$"):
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
    assert list(files) == [str(TLEF), str(TT_LIBERTY), str(corner.models), str(corner.plain_netlist), str(SPINIT)]
    assert files[str(corner.models)] == kit.sha256(corner.models)
    assert files[str(SPINIT)] == kit.sha256(SPINIT)
    assert corner.init == ("set ngbehavior=hsa", "set ng_nomodcheck")


# the kit's ngspice init file

SPINIT = kit.kit_root() / "libs.tech" / "ngspice" / "spinit"


def test_spinit_of_the_kit_is_its_set_commands_in_order():
    assert kit.read_spinit(SPINIT) == ("set ngbehavior=hsa", "set ng_nomodcheck")
    assert kit.kit_init() == (SPINIT, ("set ngbehavior=hsa", "set ng_nomodcheck"))


def test_spinit_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "spinit"
    path.write_text("* mode\n\n  set ngbehavior = hsa\n*set ngbehavior=ps\nset ng_nomodcheck\n")
    assert kit.read_spinit(path) == ("set ngbehavior = hsa", "set ng_nomodcheck")


@pytest.mark.parametrize("text, line", [
    ("set ngbehavior=hsa\nsource more.spice\n", 2),
    ("set ngbehavior=hsa extra\n", 1),
    ("* mode\nset\n", 2),
])
def test_spinit_line_that_is_no_set_command_fails_naming_it(tmp_path, text, line):
    path = tmp_path / "spinit"
    path.write_text(text)
    with pytest.raises(KitError, match=rf"spinit:{line}: .* is not a set command"):
        kit.read_spinit(path)


def test_spinit_without_a_set_command_fails(tmp_path):
    path = tmp_path / "spinit"
    path.write_text("* nothing to set\n")
    with pytest.raises(KitError, match=r"spinit: holds no set command"):
        kit.read_spinit(path)


def test_corner_of_a_kit_without_its_spinit_fails_naming_it(tmp_path):
    pdk_root = fake_kit(tmp_path, hand_liberty(tmp_path).read_text())
    (tmp_path / "sky130A" / kit.SKY130.spinit).unlink()
    with pytest.raises(KitError, match=r"cannot read .*sky130A/libs\.tech/ngspice/spinit"):
        kit.load_corner("tt", ("cell_a",), pdk_root=pdk_root)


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
    path = hand_liberty(tmp_path, replace=("nom_voltage : 1.8;", "nom_voltage : : 1.8;"))
    with pytest.raises(KitError, match=r"hand\.lib:\d+: library header does not parse"):
        kit.read_liberty(path, ("cell_a",))
    path = hand_liberty(tmp_path, replace=("capacitance : 0.0021;", "capacitance : 0.00x21;"))
    with pytest.raises(KitError, match=r"hand\.lib: cell cell_a pin A capacitance value 0.00x21 is not a number"):
        kit.read_liberty(path, ("cell_a",))
    path.write_text(path.read_text()[:-12])
    with pytest.raises(KitError, match=r'hand\.lib:38: group pin \("X"\) is not closed by the end of the file$'):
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
    (root / kit.SKY130.spinit).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPINIT, root / kit.SKY130.spinit)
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


@pytest.mark.parametrize("old, new, at, message", [
    ("    }\n}\n", "    }\n}\n}\n", "}\n}\n}", "this closing brace closes no group"),
    ("    cell (\"cell_a\") {", "    cell (\"cell_a\") { {", "library (", 'group library ("hand") is not closed'),
    ('function : "(A)";', 'function : "(A);', 'function : "(A);', "string is not closed by the end of the file"),
    ('    voltage_map("VNB", 0.0);', '    /* voltage_map("VNB", 0.0);', "/*", "comment is not closed by the end of the file"),
])
def test_liberty_braces_that_do_not_balance(tmp_path, old, new, at, message):
    path = hand_liberty(tmp_path, replace=(old, new))
    text = path.read_text()
    line = text.count("\n", 0, text.index(at)) + 1 + at.count("\n")
    with pytest.raises(KitError) as caught:
        kit.read_liberty(path, ("cell_a",))
    assert str(caught.value).startswith(f"{path}:{line}: {message}")


def test_kit_liberty_cut_in_half_fails_with_its_line(tmp_path):
    lines = TT_LIBERTY.read_text().splitlines(keepends=True)
    half = len(lines) // 2
    path = tmp_path / TT_LIBERTY.name
    path.write_text("".join(lines[:half]))
    text = path.read_text()
    assert all(f'cell ("{cell}")' in text for cell in (BUF, INV))
    with pytest.raises(KitError) as caught:
        kit.read_liberty(path, (BUF, INV))
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}:")
    line = int(message[len(f"{path}:"):].split(":")[0])
    assert 1 <= line <= half and "{" in lines[line - 1]
    assert message.endswith("is not closed by the end of the file")
    kit.read_liberty(TT_LIBERTY, (BUF, INV))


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


# ihp-sg13g2

SG = kit.SG13G2
SG_ROOT = kit.kit_root(SG.name)
SG_LEF = SG_ROOT / SG.tech_lef
SG_TYP = SG_ROOT / SG.liberty_dir / SG.corner("typ").liberty
SG_BUF = "sg13g2_buf_1"
SG_INV = "sg13g2_inv_2"


def fake_sg13g2(folder, liberty=None, netlist=None, osdi=SG.osdi):
    """A copy of the sg13g2 kit's files that the reader opens, with a made-up netlist and model file."""
    root = folder / SG.name
    for name in (SG.tech_lef, SG.models, SG.plain_netlist, SG.liberty_dir + "/x", *osdi):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(SG_LEF, root / SG.tech_lef)
    (root / SG.models).write_text("* models\n.LIB mos_tt\n.ENDL mos_tt\n")
    (root / SG.plain_netlist).write_text(netlist or f".subckt {SG_BUF} X A VDD VSS\n.ends\n")
    for module in osdi:
        (root / module).write_bytes(b"made-up module")
    text = liberty or small_sg13g2_liberty(SG_TYP, folder / "small.lib").read_text()
    (root / SG.liberty_dir / SG.corner("typ").liberty).write_text(text)
    return str(folder)


def test_sg13g2_tech_values():
    tech = kit.read_tech(SG_LEF, SG.layers, SG.cuts)
    metal2, metal3, metal4 = (tech.layers[name] for name in SG.layers)
    assert metal2.rpersq == pytest.approx(0.103, rel=1e-9, abs=0)
    assert metal2.cap_area * 1e18 == pytest.approx(18.1, rel=1e-9, abs=0)
    assert metal3.cap_area * 1e18 == pytest.approx(12.0, rel=1e-9, abs=0)
    assert metal4.cap_area * 1e18 == pytest.approx(8.94, rel=1e-9, abs=0)
    assert metal2.cap_edge * 1e18 == pytest.approx(44.7, rel=1e-9, abs=0)
    assert metal4.cap_edge * 1e18 == pytest.approx(45.0, rel=1e-9, abs=0)
    assert metal3.width == pytest.approx(0.20, rel=1e-9, abs=0)
    assert metal4.thickness == pytest.approx(0.45, rel=1e-9, abs=0)
    assert tech.cuts == {"Via2": pytest.approx(20.0, rel=1e-9, abs=0), "Via3": pytest.approx(20.0, rel=1e-9, abs=0)}


def test_sg13g2_tech_layers_are_not_sky130_layers():
    with pytest.raises(KitError, match=r"sg13g2_tech\.lef: layer met2 not found"):
        kit.read_tech(SG_LEF)


def test_sg13g2_typ_reads_1p20_volt_from_operating_conditions():
    corner = kit.load_corner("typ", (SG_BUF, SG_INV), kit=SG.name)
    assert corner.library.voltage_map == {}
    assert corner.library.operating_conditions["voltage"] == 1.2
    assert [(supply.pin, supply.voltage, supply.setting) for supply in corner.supplies] == [
        ("VDD", 1.2, "rail VDD"), ("VSS", 0.0, "ground VSS")]
    assert (corner.related_power, corner.related_ground) == ("VDD", "VSS")
    assert corner.models == SG_ROOT / SG.models and corner.corner.section == "mos_tt"
    assert corner.library.pin_function == {(SG_BUF, "X"): "A", (SG_INV, "Y"): "!(A)"}


@pytest.mark.parametrize("name, voltage, section", [("slow", 1.08, "mos_ss"), ("fast", 1.32, "mos_ff")])
def test_sg13g2_other_corners_read_their_rail(name, voltage, section):
    corner = kit.load_corner(name, (SG_BUF,), kit=SG.name)
    assert corner.supplies[0].voltage == voltage
    assert corner.corner.section == section


def test_sg13g2_files_name_the_osdi_modules():
    corner = kit.load_corner("typ", (SG_BUF,), kit=SG.name)
    files = dict(corner.files())
    modules = [str(SG_ROOT / module) for module in SG.osdi]
    assert list(files)[-2:] == modules
    assert [files[module] for module in modules] == [kit.sha256(module) for module in modules]
    assert files[str(SG_LEF)] == kit.sha256(SG_LEF)
    assert corner.spinit is None and corner.init == ()


def test_liberty_without_operating_conditions_fails_with_its_name(tmp_path):
    conditions = r"^  operating_conditions \(sg13g2_stdcell_typ_1p20V_25C\) \{.*?\}\n"
    path = small_sg13g2_liberty(SG_TYP, tmp_path / "no_conditions.lib", edits=[(conditions, "")])
    with pytest.raises(KitError) as caught:
        kit.read_liberty(path, (SG_BUF,), voltage_map=False)
    assert str(caught.value) == (f"{path}: operating_conditions (sg13g2_stdcell_typ_1p20V_25C) named by "
                                 "default_operating_conditions is defined 0 times")


def test_liberty_without_operating_conditions_fails_in_the_kit_reader(tmp_path):
    edits = [(r"^  default_operating_conditions : .*?;\n", "")]
    text = small_sg13g2_liberty(SG_TYP, tmp_path / "x.lib", edits=edits).read_text()
    pdk_root = fake_sg13g2(tmp_path / "pdk", liberty=text)
    path = Path(pdk_root) / SG.name / SG.liberty_dir / SG.corner("typ").liberty
    with pytest.raises(KitError, match=rf"^{re.escape(str(path))}: library has no default_operating_conditions$"):
        kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=pdk_root)


def test_sg13g2_liberty_needs_no_voltage_map_but_sky130_does(tmp_path):
    path = small_sg13g2_liberty(SG_TYP, tmp_path / "small.lib")
    assert kit.read_liberty(path, (SG_BUF,), voltage_map=False).voltage_map == {}
    with pytest.raises(KitError, match=r"small\.lib: library has no voltage_map"):
        kit.read_liberty(path, (SG_BUF,))


def test_sg13g2_fake_kit_reads(tmp_path):
    corner = kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=fake_sg13g2(tmp_path))
    assert [supply.pin for supply in corner.supplies] == ["VDD", "VSS"]


def test_supply_pins_come_from_the_netlist(tmp_path):
    netlist = f"* cells\n.subckt {SG_BUF} X A\n+ VPWR VSS\nXN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    corner = kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=fake_sg13g2(tmp_path, netlist=netlist))
    assert [(supply.pin, supply.voltage) for supply in corner.supplies] == [("VPWR", 1.2), ("VSS", 0.0)]
    assert corner.related_power == "VPWR"


@pytest.mark.parametrize("ports, named", [
    ("X A VDD VGND", "has supply ports VDD, VGND, not one rail and one of the ground pins VSS"),
    ("X A VDD VDD2 VSS", "has supply ports VDD, VDD2, VSS, not one rail"),
    ("X A", "has supply ports none"),
    ("X A VDD", "has supply ports VDD, not one rail and one of the ground pins VSS"),
])
def test_netlist_without_one_rail_and_ground_fails(tmp_path, ports, named):
    pdk_root = fake_sg13g2(tmp_path, netlist=f".subckt {SG_BUF} {ports}\n.ends\n")
    with pytest.raises(KitError, match=re.escape(f".subckt {SG_BUF} {named}")):
        kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=pdk_root)


def test_netlist_without_the_supply_cell_fails(tmp_path):
    pdk_root = fake_sg13g2(tmp_path, netlist=".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    with pytest.raises(KitError, match=rf"sg13g2_stdcell\.spice: no \.subckt {SG_BUF}$"):
        kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=pdk_root)


@pytest.mark.parametrize("module", SG.osdi)
def test_missing_osdi_module_fails_naming_it(tmp_path, module):
    pdk_root = fake_sg13g2(tmp_path, osdi=[name for name in SG.osdi if name != module])
    missing = Path(pdk_root) / SG.name / module
    with pytest.raises(KitError, match=rf"^OSDI module {re.escape(str(missing))} not found$"):
        kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=pdk_root)


def test_operating_voltage_other_than_the_corner_fails(tmp_path):
    edits = [(r"^    voltage : 1\.2;", "    voltage : 1.25;")]
    text = small_sg13g2_liberty(SG_TYP, tmp_path / "x.lib", edits=edits).read_text()
    pdk_root = fake_sg13g2(tmp_path / "pdk", liberty=text)
    with pytest.raises(KitError, match=r"operating_conditions voltage is 1.25, corner typ needs 1.2$"):
        kit.load_corner("typ", (SG_BUF,), kit=SG.name, pdk_root=pdk_root)


def test_corner_of_the_other_kit_fails():
    with pytest.raises(KitError, match=r"^corner 'tt' is not one of typ, slow, fast of kit ihp-sg13g2$"):
        kit.load_corner("tt", (SG_BUF,), kit=SG.name)
    with pytest.raises(KitError, match=r"^corner 'typ' is not one of tt, ss, ff of kit sky130A$"):
        kit.load_corner("typ", (BUF,))


def test_nokit_fails_in_both_kit_readers():
    from adpole import liberty

    for reader in (lambda: kit.load_corner("typ", (SG_BUF,), kit="nokit"), lambda: kit.kit_root("nokit"),
                   lambda: liberty.kit_header("typ", kit_name="nokit")):
        with pytest.raises(KitError, match=r"^kit 'nokit' is not supported, only sky130A and ihp-sg13g2 are$"):
            reader()


def kit_paths(description):
    return (description.tech_lef, description.models, description.plain_netlist, description.cell_lef,
            description.liberty_dir, *description.osdi, *(corner.liberty for corner in description.corners))


def test_no_path_of_one_kit_in_the_description_of_the_other():
    for description in kit.KITS.values():
        for other in kit.KITS.values():
            if other is not description:
                assert not set(kit_paths(description)) & set(kit_paths(other))
                assert not set(description.layers + description.cuts) & set(other.layers + other.cuts)
                assert not {corner.name for corner in description.corners} & {corner.name for corner in other.corners}


@pytest.mark.parametrize("module", ["characterise", "liberty", "liberty_report", "ngspice", "synth"])
def test_kit_paths_only_in_the_kit_descriptions(module):
    source = (Path(kit.__file__).parent / f"{module}.py").read_text()
    for description in kit.KITS.values():
        for path in kit_paths(description):
            assert path not in source, (module, path)


def test_sg13g2_slow_at_125_is_not_extrapolated_and_150_is():
    assert [name for name, corner in SG.corner_table.items() if kit.extrapolated(corner)] == []
    assert SG.corner("slow").temp == 125.0
    assert kit.extrapolated(kit.Corner("hot", "mos_ss", 1.08, 150.0, "made_up.lib"))
