import json

import pytest

from adpole import report


def write(folder, stage, corner, figures, command="adpole run --corners tt"):
    path = folder / corner / f"{stage}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"stage": stage, "corner": corner, "command": command, "figures": figures}))


def test_table_rows_and_missing_figures(tmp_path):
    write(tmp_path, "buf1", "tt", {"document_delay_error_ratio": 0.000302, "document_order": 17.0})
    write(tmp_path, "buf1", "ss", {"document_delay_error_ratio": 0.25}, command="signoff run, bench folder x")
    rows, commands = report.read(["buf1"], ["tt", "ss"], tmp_path)
    assert commands == ["adpole run --corners tt", "signoff run, bench folder x"]
    lines = report.text(rows, commands, groups=("errors", "orders")).splitlines()
    tt = lines.index("   * - buf1")
    assert lines[tt + 1:tt + 4] == ["     - tt", "     - 0.000302", "     - not printed"]
    assert "     - 17" in lines
    assert lines[0].startswith(".. written by python -m adpole.report")


def test_missing_result_fails(tmp_path):
    write(tmp_path, "buf1", "tt", {})
    with pytest.raises(FileNotFoundError, match="buf1 at ss"):
        report.read(["buf1"], ["tt", "ss"], tmp_path)


def test_result_without_command_fails(tmp_path):
    path = tmp_path / "tt" / "buf1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"figures": {}}))
    with pytest.raises(ValueError, match="no command"):
        report.read(["buf1"], ["tt"], tmp_path)


def test_main_fails_on_garbled_result(tmp_path, capsys):
    path = tmp_path / "tt" / "buf1.json"
    path.parent.mkdir(parents=True)
    path.write_text("{figures")
    assert report.main(["--results", str(tmp_path), "--stages", "buf1", "--corners", "tt"]) == 1
    assert "report:" in capsys.readouterr().err


def test_taylor_table_holds_the_cross_term_of_conductance():
    lines = report.taylor_text()
    start = next(index for index in range(len(lines) - 2)
                 if lines[index:index + 3] == ["   * - met2", "     - +0.3", "     - +0.3"])
    assert lines[start + 3] == f"     - {-0.09 / 1.69 * 100:+.3f}"
    assert lines[start + 4] == "     - +0.000"
    assert "sha256" in lines[3]


def test_sg13g2_checks_table_has_the_half_period_and_no_kapwr_share(tmp_path):
    write(tmp_path, "sgbuf1", "typ", {"half_period_elmore_ratio": 61.5, "kapwr_charge_share": 0.25},
          command="signoff run, bench folder y")
    rows, commands = report.read(["sgbuf1"], ["typ"], tmp_path)
    lines = report.sg13g2_text(rows, commands).splitlines()
    checks = lines[lines.index("Sink load and self-checks"):]
    checks = checks[:checks.index("", 6)]
    assert "     - half period / Elmore" in checks and "     - 61.5" in checks
    assert not any("KAPWR" in line or line == "     - 0.25" for line in checks)
    assert lines[0] == "Stage figures of the sg13g2 kit"
