import dataclasses
import re
from pathlib import Path

import pytest

from adpole import characterise, kit, liberty, liberty_report
from adpole.kit import KitError

SKY = kit.SKY130
SG = kit.SG13G2
BUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"

SKY130_CORNERS = [
    ("ff_100C_1v65", "ff", 1.65, 100.0),
    ("ff_100C_1v95", "ff", 1.95, 100.0),
    ("ff_n40C_1v56", "ff", 1.56, -40.0),
    ("ff_n40C_1v65", "ff", 1.65, -40.0),
    ("ff_n40C_1v76", "ff", 1.76, -40.0),
    ("ff_n40C_1v95", "ff", 1.95, -40.0),
    ("ss_100C_1v40", "ss", 1.40, 100.0),
    ("ss_100C_1v60", "ss", 1.60, 100.0),
    ("ss_n40C_1v28", "ss", 1.28, -40.0),
    ("ss_n40C_1v35", "ss", 1.35, -40.0),
    ("ss_n40C_1v40", "ss", 1.40, -40.0),
    ("ss_n40C_1v44", "ss", 1.44, -40.0),
    ("ss_n40C_1v60", "ss", 1.60, -40.0),
    ("ss_n40C_1v76", "ss", 1.76, -40.0),
    ("tt_025C_1v80", "tt", 1.80, 25.0),
    ("tt_100C_1v80", "tt", 1.80, 100.0),
]
SG13G2_CORNERS = [
    ("fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
    ("fast_1p65V_m40C", "mos_ff", 1.65, -40.0),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    ("slow_1p35V_125C", "mos_ss", 1.35, 125.0),
    ("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    ("typ_1p50V_25C", "mos_tt", 1.50, 25.0),
]
CI_FILES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95",
            "typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


def rows(corners):
    return [(corner.name, corner.section, round(corner.vdd * 1000), corner.temp) for corner in corners]


def expected(table):
    return [(name, section, round(vdd * 1000), temp) for name, section, vdd, temp in table]


# the installed kits

def test_the_22_shipped_corners_of_both_kits():
    sky = kit.shipped_corners(SKY.name)
    sg = kit.shipped_corners(SG.name)
    assert rows(sky) == expected(SKY130_CORNERS)
    assert rows(sg) == expected(SG13G2_CORNERS)
    assert [corner.liberty for corner in sky] == [f"sky130_fd_sc_hd__{name}.lib" for name, *_ in SKY130_CORNERS]
    assert [corner.liberty for corner in sg] == [f"sg13g2_stdcell_{name}.lib" for name, *_ in SG13G2_CORNERS]
    assert len(sky) + len(sg) == 22
    assert [corner.name for corner in sky + sg if kit.extrapolated(corner)] == []


def test_ci_corners_name_the_same_files_as_their_shipped_rows():
    for description in (SKY, SG):
        shipped = kit.shipped_table(description.name)
        for short, corner in description.corner_table.items():
            twin = shipped[CI_FILES[short]]
            assert (corner.section, corner.vdd, corner.temp, corner.liberty) == (
                twin.section, twin.vdd, twin.temp, twin.liberty), short


def test_a_shipped_corner_is_found_by_name_and_loaded():
    assert SKY.corner("ss_n40C_1v28").section == "ss"
    assert SG.corner("slow_1p35V_125C").section == "mos_ss"
    loaded = kit.load_corner("ss_100C_1v40", (BUF,))
    assert loaded.library.path.name == "sky130_fd_sc_hd__ss_100C_1v40.lib"
    assert {supply.pin: supply.voltage for supply in loaded.supplies}["KAPWR"] == pytest.approx(1.40, rel=1e-12, abs=0)
    with pytest.raises(KitError, match=r"^corner 'ss_n40C_1v28' is not one of typ, slow, fast of kit ihp-sg13g2$"):
        SG.corner("ss_n40C_1v28")


def test_each_corner_takes_its_own_kit_grid():
    folder = kit.kit_root() / SKY.liberty_dir
    slow, _ = liberty.read_grid(folder / SKY.corner("ss_100C_1v40").liberty, BUF,
                                liberty.read_header(folder / SKY.corner("ss_100C_1v40").liberty))
    typical, _ = liberty.read_grid(folder / SKY.corner("tt").liberty, BUF,
                                   liberty.read_header(folder / SKY.corner("tt").liberty))
    assert slow[-1] * 1e9 == pytest.approx(10.0, rel=1e-9, abs=0)
    assert typical[-1] * 1e9 == pytest.approx(1.5, rel=1e-9, abs=0)


def test_corner_names_on_a_command_line():
    assert kit.corner_names(SKY.name, ["all"]) == [name for name, *_ in SKY130_CORNERS]
    assert kit.corner_names(SG.name, ["all"]) == [name for name, *_ in SG13G2_CORNERS]
    assert kit.corner_names(SKY.name, ["tt", "tt_100C_1v80"]) == ["tt", "tt_100C_1v80"]
    with pytest.raises(KitError, match=r"^corner all takes no other corner beside it$"):
        kit.corner_names(SKY.name, ["all", "tt"])
    with pytest.raises(KitError, match=r"^corner tt_100C_1v80 is named more than once$"):
        kit.corner_names(SKY.name, ["tt_100C_1v80", "tt", "tt_100C_1v80"])
    with pytest.raises(KitError, match=r"^corner typ_1p20V_25C is not one of tt, ss, ff of kit sky130A, nor a corner"):
        kit.corner_names(SKY.name, ["typ_1p20V_25C"])
    with pytest.raises(KitError, match=r"^kit 'nokit' is not supported"):
        kit.corner_names("nokit", ["all"])


@pytest.mark.parametrize("module", ["characterise", "liberty_report", "synth"])
def test_commands_refuse_a_corner_of_the_other_kit(module, capsys):
    main = __import__(f"adpole.{module}", fromlist=["main"]).main
    with pytest.raises(SystemExit):
        main(["--kit", SG.name, "--corners", "tt_025C_1v80"])
    assert "corner tt_025C_1v80 is not one of typ, slow, fast of kit ihp-sg13g2" in capsys.readouterr().err


# copies of kit headers

def header_copy(source, folder, name, changes=()):
    """A kit Liberty cut after its header and closed by one empty cell, with regular-expression edits."""
    text = source.read_text(errors="replace")
    header = text[:kit.FIRST_CELL.search(text).start()]
    for pattern, replacement in changes:
        header, count = re.subn(pattern, replacement, header, flags=re.MULTILINE)
        assert count, pattern
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + 'cell ("made_up") {\n}\n}\n')
    return path


def kit_folder(tmp_path, description=SKY):
    return tmp_path / description.name / description.liberty_dir


TT = kit.kit_root() / SKY.liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"
TYP = kit.kit_root(SG.name) / SG.liberty_dir / "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_header_copy_reads_as_its_corner(tmp_path):
    path = header_copy(TT, tmp_path, TT.name)
    corner, repeat = kit.read_corner(path, SKY)
    assert (corner.name, corner.section, corner.vdd, corner.temp, repeat) == ("tt_025C_1v80", "tt", 1.8, 25.0, "")


@pytest.mark.parametrize("pattern, replacement, said", [
    (r"^(\s*nom_voltage : )1\.80+;", r"\g<1>1.6000000000;", "nom_voltage is 1.6, the file name "
                                                             "sky130_fd_sc_hd__tt_025C_1v80.lib says 1.8"),
    (r"^(\s*nom_temperature : )25\.0+;", r"\g<1>26.000000000;", "nom_temperature is 26, the file name "
                                                                "sky130_fd_sc_hd__tt_025C_1v80.lib says 25"),
    (r"^(\s*voltage : )1\.80+;", r"\g<1>1.7500000000;", "operating_conditions voltage is 1.75, the file name "
                                                        "sky130_fd_sc_hd__tt_025C_1v80.lib says 1.8"),
    (r"^(\s*temperature : )25\.0+;", r"\g<1>-40.000000000;", "operating_conditions temperature is -40, the file "
                                                             "name sky130_fd_sc_hd__tt_025C_1v80.lib says 25"),
])
def test_header_that_disagrees_with_its_name_fails_naming_both(tmp_path, pattern, replacement, said):
    path = header_copy(TT, tmp_path, TT.name, [(pattern, replacement)])
    with pytest.raises(KitError, match=re.escape(said)):
        kit.read_corner(path, SKY)


def test_voltage_just_past_the_name_fails_and_the_rounding_of_the_name_passes(tmp_path):
    path = header_copy(TT, tmp_path / "past", TT.name, [(r"^(\s*nom_voltage : )1\.80+;", r"\g<1>1.8000001;")])
    with pytest.raises(KitError, match=r"nom_voltage is 1.8, the file name"):
        kit.read_corner(path, SKY)
    path = header_copy(TT, tmp_path / "same", TT.name, [(r"^(\s*nom_voltage : )1\.80+;", r"\g<1>1.8;")])
    assert kit.read_corner(path, SKY)[0].vdd == 1.8


def test_sg13g2_header_that_disagrees_with_its_name_fails(tmp_path):
    path = header_copy(TYP, tmp_path, TYP.name, [(r"^(\s*nom_voltage : )1\.2;", r"\g<1>1.5;")])
    with pytest.raises(KitError, match=r"nom_voltage is 1.5, the file name sg13g2_stdcell_typ_1p20V_25C.lib says 1.2"):
        kit.read_corner(path, SG)


def test_made_up_150C_header_is_flagged_extrapolated(tmp_path):
    folder = kit_folder(tmp_path)
    header_copy(TT, folder, TT.name)
    header_copy(TT, folder, "sky130_fd_sc_hd__tt_150C_1v80.lib", [
        (r"^(\s*nom_temperature : )25\.0+;", r"\g<1>150.00000000;"),
        (r"^(\s*temperature : )25\.0+;", r"\g<1>150.00000000;"),
    ])
    table = kit.shipped_table(SKY.name, str(tmp_path))
    hot = table["tt_150C_1v80"]
    assert (hot.section, hot.vdd, hot.temp) == ("tt", 1.8, 150.0)
    assert [name for name, corner in table.items() if kit.extrapolated(corner)] == ["tt_150C_1v80"]
    assert any("150 C lies outside -40 to 125 C, extrapolated" in line for line in characterise.corner_lines(hot))
    assert not any("extrapolated" in line for line in characterise.corner_lines(table["tt_025C_1v80"]))


def test_a_repeat_is_skipped_only_beside_its_corner(tmp_path):
    folder = kit_folder(tmp_path)
    header_copy(TT, folder, "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib")
    with pytest.raises(KitError, match=r"_ccsnoise.lib: skipped as a repeat, but no corner file tt_025C_1v80"):
        kit.shipped_corners(SKY.name, str(tmp_path))
    header_copy(TT, folder, TT.name)
    assert [corner.name for corner in kit.shipped_corners(SKY.name, str(tmp_path))] == ["tt_025C_1v80"]


@pytest.mark.parametrize("name, said", [
    ("sky130_fd_sc_hd__xx_025C_1v80.lib", "the name is not a corner Liberty of kit sky130A"),
    ("sky130_fd_sc_hd__tt_025C_1v80_noise.lib", "the name is not a corner Liberty of kit sky130A"),
    ("sg13g2_stdcell_typ_1p20V_25C.lib", "the name is not a corner Liberty of kit sky130A"),
])
def test_a_file_of_no_corner_name_fails(tmp_path, name, said):
    header_copy(TT, kit_folder(tmp_path), name)
    with pytest.raises(KitError, match=re.escape(f"{name}: {said}")):
        kit.shipped_corners(SKY.name, str(tmp_path))


def test_missing_and_garbled_corner_files_fail(tmp_path):
    folder = kit_folder(tmp_path)
    folder.mkdir(parents=True)
    with pytest.raises(KitError, match=r"no corner Liberty of kit sky130A found"):
        kit.shipped_corners(SKY.name, str(tmp_path))
    (folder / TT.name).write_text('library ("cut") {\n    nom_voltage : 1.8;\n')
    with pytest.raises(KitError, match=r"no cell group found"):
        kit.shipped_corners(SKY.name, str(tmp_path))
    header_copy(TT, folder, TT.name, [(r"^(\s*nom_voltage : )1\.80+;", r"\g<1>high;")])
    with pytest.raises(KitError, match=r"nom_voltage value high is not a number"):
        kit.shipped_corners(SKY.name, str(tmp_path))
    header_copy(TT, folder, TT.name, [(r"^\s*nom_temperature : .*\n", "")])
    with pytest.raises(KitError, match=r"library has no nom_temperature"):
        kit.shipped_corners(SKY.name, str(tmp_path))


# the report of every corner

def corner_log(folder, corner, seconds="812.4", measured=10, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "characterise.log"
    log.write_text(f"command: test\ncorner {corner}: characterisation took {seconds} s, one core a cell, "
                   f"cells measured {measured}\n{extra}")
    library = folder / "library.lib"
    library.write_text('library ("made_up") {\n    cell ("cell_a") {\n    }\n    cell (cell_b) {\n    }\n}\n')
    return library, log


def test_characterisation_reads_cells_and_time(tmp_path):
    library, log = corner_log(tmp_path, "tt_100C_1v80")
    found = liberty_report.characterisation(library, log)
    assert found == {"cells_written": 2, "cells_measured": 10, "characterisation_s": 812.4}


@pytest.mark.parametrize("damage, message", [
    ("no log", "cannot read"),
    ("no time", "holds 0 lines of characterisation time"),
    ("two times", "holds 2 lines of characterisation time"),
    ("garbled time", "holds 0 lines of characterisation time"),
    ("no cell", "holds no cell"),
    ("no library", "cannot read"),
])
def test_characterisation_of_a_damaged_corner_fails(tmp_path, damage, message):
    library, log = corner_log(tmp_path, "tt_100C_1v80")
    if damage == "no log":
        log.unlink()
    elif damage == "no time":
        log.write_text("command: test\n")
    elif damage == "two times":
        corner_log(tmp_path, "tt_100C_1v80", extra=log.read_text().splitlines()[1] + "\n")
    elif damage == "garbled time":
        corner_log(tmp_path, "tt_100C_1v80", seconds="8x2")
    elif damage == "no cell":
        library.write_text('library ("made_up") {\n}\n')
    else:
        library.unlink()
    with pytest.raises(liberty_report.ReportError, match=message):
        liberty_report.characterisation(library, log)


CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
OTHER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def made_up_reference(order):
    errors = {"cell_rise": [-30.0, 10.0, 20.0, -5.0], "cell_fall": [1.0, -2.0, 3.0],
              "rise_transition": [40.0, -50.0], "fall_transition": [-7.0]}
    return [(CELL if index % 2 else OTHER, table, str(index), error)
            for table, values in errors.items() for index, error in enumerate(values[::order])]


@pytest.mark.parametrize("order", [1, -1])
def test_corner_summary_by_hand_in_both_orders(order):
    reference = {"tt": made_up_reference(order)}
    arcs = [(CELL, "tt", "cell_rise", f"{CELL}/tt/delay/A-X/rise", 4.0, 0.8),
            (OTHER, "tt", "fall_transition", f"{OTHER}/tt/slew/A-Y/fall/between at slew 10 ps, load 2 fF", -6.0, 0.9),
            (CELL, "ss", "cell_fall", f"{CELL}/ss/delay/A-X/fall", 9.0, 1.8)][::order]
    written = {"tt": {"cells_written": 2, "cells_measured": 2, "characterisation_s": 12.0}}
    rows = liberty_report.corner_summary(reference, arcs, ["tt"], written, SKY)
    assert len(rows) == 1
    row = rows[0]
    assert [row[f"{table}_median_pct"] for table in liberty.TIMING_TABLES] == [15.0, 2.0, 45.0, 7.0]
    assert row["median_pct"] == 8.5
    assert (row["arc_worst_ratio"], row["arc_worst_pct"]) == (0.9, -6.0)
    assert row["arc_worst_item"] == f"{OTHER} slew/A-Y/fall/between at slew 10 ps, load 2 fF"
    assert row["extrapolated"] is False
    text = liberty_report.corner_table(rows, "python -m adpole.liberty_report --corners tt")
    assert text.startswith(".. generated by python -m adpole.liberty_report --corners tt\n")
    assert "     - 15.0\n     - 2.0\n     - 45.0\n     - 7.0\n     - 8.5\n     - 0.90\n     - 2 of 2\n     - 12\n" in text


def test_corner_summary_flags_a_made_up_150C_corner():
    hot = kit.Corner("tt_150C_1v80", "tt", 1.8, 150.0, "sky130_fd_sc_hd__tt_150C_1v80.lib")
    description = dataclasses.replace(SKY, corners=(hot,))
    reference = {hot.name: made_up_reference(1)}
    arcs = [(CELL, hot.name, "cell_rise", f"{CELL}/{hot.name}/delay/A-X/rise", 4.0, 0.8)]
    written = {hot.name: {"cells_written": 2, "cells_measured": 2, "characterisation_s": 12.0}}
    rows = liberty_report.corner_summary(reference, arcs, [hot.name], written, description)
    assert rows[0]["extrapolated"] is True
    assert "   * - tt_150C_1v80 (extrapolated)\n" in liberty_report.corner_table(rows, "test")


@pytest.mark.parametrize("missing, message", [
    ("fall_transition", "the reference table of tt has no fall_transition row"),
    ("arcs", "the arcs check holds no delay or slew item at tt"),
])
def test_corner_summary_without_a_table_or_arcs_fails(missing, message):
    reference = {"tt": [row for row in made_up_reference(1) if row[1] != missing]}
    arcs = [] if missing == "arcs" else [(CELL, "tt", "cell_rise", f"{CELL}/tt/delay/A-X/rise", 4.0, 0.8)]
    written = {"tt": {"cells_written": 2, "cells_measured": 2, "characterisation_s": 12.0}}
    with pytest.raises(liberty_report.ReportError, match=message):
        liberty_report.corner_summary(reference, arcs, ["tt"], written, SKY)
