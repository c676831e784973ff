import pytest

from adpole import kit, synth
from adpole.synth import SynthError

BUFFER_1 = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
BUFFER_4 = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
INVERTER_2 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

# areas made up for the test, unequal so that a swapped count shows in the total
AREAS = {BUFFER_1: 3.5, BUFFER_4: 7.25, INVERTER_2: 5.125}


def cell(name, area, output, function):
    return (f'  cell ("{name}") {{\n'
            f'    area : {area};\n'
            f'    pin ("A") {{ direction : input; capacitance : 0.002; }}\n'
            f'    pin ("{output}") {{ direction : output; function : "{function}"; }}\n'
            f'  }}\n')


def liberty(tmp_path, areas=AREAS, cells=None):
    cells = cells or list(areas)
    body = "".join(cell(name, areas[name], "Y" if "clkinv" in name else "X", "!A" if "clkinv" in name else "A")
                   for name in cells)
    path = tmp_path / "made_up.lib"
    path.write_text('library ("made_up") {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
                    + body + "}\n")
    return path


def test_maps_with_a_made_up_library(tmp_path):
    mapping = synth.run(liberty(tmp_path), tmp_path / "run")
    assert {name: count for name, (count, _) in mapping.counts.items()} == {BUFFER_1: 8, BUFFER_4: 8, INVERTER_2: 7}
    assert mapping.chip_area == pytest.approx(8 * 3.5 + 8 * 7.25 + 7 * 5.125, rel=1e-9, abs=0)


def test_maps_with_the_kit_library(tmp_path):
    path = kit.kit_root() / kit.LIBERTY_DIR / kit.CORNERS["tt"].liberty
    mapping = synth.run(path, tmp_path / "run")
    areas = synth.liberty_areas(path, [BUFFER_1, BUFFER_4, INVERTER_2])
    assert len(set(areas.values())) == 3
    assert mapping.chip_area == pytest.approx(8 * areas[BUFFER_1] + 8 * areas[BUFFER_4] + 7 * areas[INVERTER_2],
                                              rel=1e-6, abs=0)


def test_library_without_the_inverter_fails(tmp_path):
    with pytest.raises(SynthError, match="exited with 1"):
        synth.run(liberty(tmp_path, cells=[BUFFER_1, BUFFER_4]), tmp_path / "run")


def test_missing_library_fails(tmp_path):
    with pytest.raises(SynthError, match="no Liberty at"):
        synth.run(tmp_path / "absent.lib", tmp_path / "run")


STAT = """
11. Printing statistics.

=== clock_tree ===

       30   125.12 cells
        8   30.029   sky130_fd_sc_hd__lpflow_clkbufkapwr_1
        8   60.058   sky130_fd_sc_hd__lpflow_clkbufkapwr_4
        7   35.034   sky130_fd_sc_hd__lpflow_clkinvkapwr_2

   Chip area for module '\\clock_tree': 125.120000
"""


def test_warning_line_in_a_captured_log_fails():
    log = "read_liberty done\nWarning: Found unsupported expression 'A&' in pin attribute of cell x.\n" + STAT
    assert synth.problems(log) == ["Warning: Found unsupported expression 'A&' in pin attribute of cell x."]
    with pytest.raises(SynthError, match="1 lines of warning"):
        synth.check_log(log, "made_up.lib", "yosys.log")


def test_unknown_area_line_fails():
    assert synth.problems("   Area for cell type $scopeinfo is unknown!\n") != []


def test_clean_log_passes():
    assert synth.problems(STAT) == []


def test_stat_section_is_read():
    counts, chip = synth.read_stat(STAT)
    assert counts[INVERTER_2] == (7, 35.034)
    assert chip == 125.12


def test_log_without_statistics_fails():
    with pytest.raises(SynthError, match="no statistics section"):
        synth.read_stat("Executing CLKBUFMAP pass\n")


def test_area_that_differs_from_the_library_fails(tmp_path):
    path = liberty(tmp_path, areas={BUFFER_1: 3.7536, BUFFER_4: 7.5072, INVERTER_2: 5.0048})
    altered = STAT.replace("125.120000", "125.130000")
    with pytest.raises(SynthError, match="chip area of 125.13"):
        synth.check_log(altered, path, "yosys.log")
    synth.check_log(STAT, path, "yosys.log")


def test_liberty_area_ignores_nested_groups(tmp_path):
    path = tmp_path / "nested.lib"
    path.write_text('library ("nested") {\n  cell ("a") {\n    pin ("A") { area : 9.0; }\n    area : 2.5;\n  }\n}\n')
    assert synth.liberty_areas(path, ["a"]) == {"a": 2.5}
    with pytest.raises(SynthError, match="cell b is defined 0 times"):
        synth.liberty_areas(path, ["b"])


def test_command_fails_on_a_corner_without_its_library(tmp_path, capsys):
    assert synth.main(["--corners", "tt", "--liberty", str(tmp_path / "absent.lib")]) == 1
    assert "synth: tt: no Liberty at" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        synth.main(["--corners", "tt", "ss", "--liberty", str(tmp_path / "absent.lib")])


# sg13g2

SG_AREAS = {"sg13g2_buf_1": 7.25, "sg13g2_buf_4": 9.125, "sg13g2_inv_2": 5.5}
SG_DESIGN = synth.DESIGNS[kit.SG13G2.name]


def sg13g2_liberty(tmp_path, areas=SG_AREAS):
    body = "".join(cell(name, area, "Y" if "_inv_" in name else "X", "!A" if "_inv_" in name else "A")
                   for name, area in areas.items())
    path = tmp_path / "made_up_sg13g2.lib"
    path.write_text('library ("made_up") {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n' + body + "}\n")
    return path


def test_sg13g2_design_names_only_sg13g2_cells():
    text = SG_DESIGN.verilog.read_text()
    assert "sky130" not in text
    assert text.count("sg13g2_buf_1 sink") == 8


def test_maps_the_sg13g2_design_with_a_made_up_library(tmp_path):
    mapping = synth.run(sg13g2_liberty(tmp_path), tmp_path / "run", design=SG_DESIGN)
    assert {name: count for name, (count, _) in mapping.counts.items()} == {
        "sg13g2_buf_1": 8, "sg13g2_buf_4": 8, "sg13g2_inv_2": 7}
    assert mapping.chip_area == pytest.approx(8 * 7.25 + 8 * 9.125 + 7 * 5.5, rel=1e-9, abs=0)


def test_sky130_library_fails_the_sg13g2_design(tmp_path):
    with pytest.raises(SynthError, match="exited with 1"):
        synth.run(liberty(tmp_path), tmp_path / "run", design=SG_DESIGN)


def test_command_refuses_a_corner_of_the_other_kit(tmp_path, capsys):
    with pytest.raises(SystemExit):
        synth.main(["--kit", "ihp-sg13g2", "--corners", "tt"])
    assert "corner tt is not one of typ, slow, fast of kit ihp-sg13g2" in capsys.readouterr().err
    assert synth.main(["--kit", "ihp-sg13g2", "--corners", "typ", "--liberty", str(tmp_path / "absent.lib")]) == 1
    assert "synth: typ: no Liberty at" in capsys.readouterr().err
