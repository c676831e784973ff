import json
import tomllib

import pytest

from adpole import kitsta
from adpole.kitsta import KitStaError

STAGES = ["buf1", "buf16"]
CORNERS = ["tt", "ff"]


def figures(values):
    """report.json figures from {(stage, corner): (path %, cell %)}."""
    result = {"spec.buf1_delay": 0.1}
    for (stage, corner), (path, cell) in values.items():
        result[f"spec.{stage}_kit_sta_{corner}"] = path
        result[f"spec.{stage}_kit_cell_{corner}"] = cell
    return result


MEASURED = {("buf1", "tt"): (8.2, 8.3), ("buf1", "ff"): (23.46, 21.0),
            ("buf16", "tt"): (3.1, 2.9), ("buf16", "ff"): (12.5, 11.75)}

LISTED = ("# open items\n"
          "unbuilt:watch:baseline   not built\n"
          "kit:sta:buf1/ff          kit_sta_path_error_pct = 23.5, kit_cell_error_pct = 21.0\n"
          "kit:sta:buf16/ff         kit_sta_path_error_pct = 12.5, kit_cell_error_pct = 11.8\n")


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return kitsta.read_pending(path)


def test_listed_rows_that_agree_pass(tmp_path):
    assert kitsta.check(figures(MEASURED), pending(tmp_path, LISTED), STAGES, CORNERS) == []


def test_stale_row_fails(tmp_path):
    measured = MEASURED | {("buf16", "ff"): (9.9, 11.8)}
    problems = kitsta.check(figures(measured), pending(tmp_path, LISTED), STAGES, CORNERS)
    assert problems == ["kit:sta:buf16/ff (line 4): listed, but kit_sta_path_error_pct = 9.9 is within 10%"]


def test_missing_row_fails(tmp_path):
    text = LISTED.replace("kit:sta:buf1/ff          kit_sta_path_error_pct = 23.5, kit_cell_error_pct = 21.0\n", "")
    problems = kitsta.check(figures(MEASURED), pending(tmp_path, text), STAGES, CORNERS)
    assert len(problems) == 1
    assert problems[0].startswith("kit:sta:buf1/ff: the kit paths miss 10% by measure")


@pytest.mark.parametrize("quote, good", [("23.5", True), ("23.4", False), ("23.46", True), ("23.45", False),
                                         ("23", True), ("24", False)])
def test_misquoted_path_error_fails(tmp_path, quote, good):
    text = LISTED.replace("kit_sta_path_error_pct = 23.5", f"kit_sta_path_error_pct = {quote}")
    problems = kitsta.check(figures(MEASURED), pending(tmp_path, text), STAGES, CORNERS)
    if good:
        assert problems == []
    else:
        assert problems == [f"kit:sta:buf1/ff (line 3): quotes kit_sta_path_error_pct = {quote}, "
                            "report.json has 23.46"]


def test_misquoted_cell_error_fails(tmp_path):
    text = LISTED.replace("kit_cell_error_pct = 11.8", "kit_cell_error_pct = 11.6")
    problems = kitsta.check(figures(MEASURED), pending(tmp_path, text), STAGES, CORNERS)
    assert problems == ["kit:sta:buf16/ff (line 4): quotes kit_cell_error_pct = 11.6, report.json has 11.75"]


@pytest.mark.parametrize("value, miss", [(10.0, False), (10.01, True)])
def test_bound_is_exclusive(tmp_path, value, miss):
    measured = MEASURED | {("buf16", "tt"): (value, 2.9)}
    problems = kitsta.check(figures(measured), pending(tmp_path, LISTED), STAGES, CORNERS)
    assert bool(problems) == miss


def test_unmeasured_figure_fails(tmp_path):
    values = figures(MEASURED)
    del values["spec.buf16_kit_cell_tt"]
    problems = kitsta.check(values, pending(tmp_path, LISTED), STAGES, CORNERS)
    assert problems == ["kit:sta:buf16/tt: report.json has no value of spec.buf16_kit_cell_tt "
                        "(kit_cell_error_pct at tt)"]


def test_row_of_an_unbuilt_stage_fails(tmp_path):
    text = LISTED + "kit:sta:inv8/ff   kit_sta_path_error_pct = 30.0, kit_cell_error_pct = 20.0\n"
    problems = kitsta.check(figures(MEASURED), pending(tmp_path, text), STAGES, CORNERS)
    assert problems == ["kit:sta:inv8/ff (line 5) names no built stage and corner"]


def test_row_without_its_quotes_fails(tmp_path):
    with pytest.raises(KitStaError, match="pending:3: kit:sta:buf1/ff must quote 'kit_cell_error_pct = VALUE'"):
        pending(tmp_path, LISTED.replace(", kit_cell_error_pct = 21.0", ""))


def test_row_listed_twice_fails(tmp_path):
    with pytest.raises(KitStaError, match="listed twice"):
        pending(tmp_path, LISTED + LISTED.splitlines()[2] + "\n")


def test_garbled_key_fails(tmp_path):
    with pytest.raises(KitStaError, match="is not kit:sta:STAGE/CORNER"):
        pending(tmp_path, "kit:sta:buf1-ff   kit_sta_path_error_pct = 1, kit_cell_error_pct = 1\n")


def test_command_on_report_files(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "PASS", "figures": figures(MEASURED)}))
    listed = tmp_path / "pending"
    listed.write_text(LISTED)
    arguments = [str(report), str(listed), "--stages", *STAGES, "--corners", *CORNERS]
    assert kitsta.main(arguments) == 0
    listed.write_text(LISTED.replace("23.5", "22.0"))
    assert kitsta.main(arguments) == 1
    assert "quotes kit_sta_path_error_pct = 22.0" in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [(None, "cannot read"), ("{not json", "not JSON"),
                                              ('{"verdict": "PASS"}', "no figures section")])
def test_unreadable_report_fails(tmp_path, content, message):
    report = tmp_path / "report.json"
    if content is not None:
        report.write_text(content)
    with pytest.raises(KitStaError, match=message):
        kitsta.read_figures(report)
    listed = tmp_path / "pending"
    listed.write_text(LISTED)
    assert kitsta.main([str(report), str(listed)]) == 1


def test_spec_rows_read_as_toml():
    rows = tomllib.loads(kitsta.spec_rows(["buf1"], ["tt", "ss"]))["spec"]
    assert [row["name"] for row in rows] == ["buf1_kit_sta_tt", "buf1_kit_cell_tt", "buf1_kit_sta_ss",
                                             "buf1_kit_cell_ss"]
    assert rows[0]["figure"] == "stage_buf1.kit_sta_path_error_pct" and rows[0]["max"] == 10
    assert rows[3]["figure"] == "stage_buf1.kit_cell_error_pct" and "max" not in rows[3]
    assert all(row["stretch"] for row in rows)
    assert [row["corners"] for row in rows] == [["tt"], ["tt"], ["ss"], ["ss"]]


def test_rows_command_prints_valid_rows(capsys):
    assert kitsta.main(["--rows", "--stages", "buf1", "--corners", "ff"]) == 0
    rows = tomllib.loads(capsys.readouterr().out)["spec"]
    assert [row["name"] for row in rows] == ["buf1_kit_sta_ff", "buf1_kit_cell_ff"]
    with pytest.raises(SystemExit):
        kitsta.main([])
