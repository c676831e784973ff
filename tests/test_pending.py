import pytest

from adpole import pending

ROOT = pending.Path(__file__).resolve().parent.parent


def listed(tmp_path, body):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + body)
    return path


@pytest.mark.parametrize("key", [
    "stages:spec", "stages:spec:buf16_delay", "stages:spec:buf16_*", "stages-base:spec:*",
    "lpflow:arcs:sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "lpflow:reference", "*:reference:tt",
])
def test_accuracy_rows_fail(tmp_path, capsys, key):
    path = listed(tmp_path, f"unbuilt:stage:buf4   not played back yet\n{key}   missed by 3%\n")
    assert pending.main([str(path)]) == 1
    assert f"pending:3: {key} is an accuracy row" in capsys.readouterr().out


@pytest.mark.parametrize("key", [
    "unbuilt:spec:buf4_delay", "miss:document_method:buf16", "kit:sta:buf1/ff",
    "lpflow:liberty:sky130_fd_sc_hd__lpflow_clkbufkapwr_1/ss/present", "stages:faults",
])
def test_other_rows_pass(tmp_path, key):
    assert pending.main([str(listed(tmp_path, f"{key}   a reason\n"))]) == 0


@pytest.mark.parametrize("body, says", [
    ("stages:spec\n", "has no reason"),
    ("stages   a reason\n", "is not NAME:CHECK"),
    ("stages::buf1   a reason\n", "is not NAME:CHECK"),
])
def test_garbled_rows_fail(tmp_path, capsys, body, says):
    assert pending.main([str(listed(tmp_path, body))]) == 1
    assert says in capsys.readouterr().err


def test_missing_list_fails(tmp_path, capsys):
    assert pending.main([str(tmp_path / "gone")]) == 1
    assert "gone" in capsys.readouterr().err


def test_committed_list_passes():
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


@pytest.mark.parametrize("comment", ["   # stages:spec:buf16_delay   missed by 3%", "\t# an indented note"])
def test_indented_comment_is_no_row(tmp_path, comment):
    path = listed(tmp_path, f"miss:document_method:buf16   a reason\n{comment}\n")
    assert [(row.line, row.name) for row in pending.read(path)] == [(2, "miss")]
    assert pending.main([str(path)]) == 0
