import pytest

from adpole import bench, shipped

FIGURES = {
    "document_delay_error_ratio": 0.30, "document_wire_delay_error_ratio": 0.60, "document_slew_error_ratio": 0.05,
    "document_span_residual": 1e-15, "document_nonpassive_vertices": 0,
    "moment_delay_error_ratio": 0.01, "moment_wire_delay_error_ratio": 0.02, "moment_slew_error_ratio": 0.004,
    "moment_span_residual": 2e-15, "moment_nonpassive_vertices": 1,
}


@pytest.mark.parametrize("method", ["document", "moment"])
def test_gated_figures_are_the_shipped_method(monkeypatch, method):
    monkeypatch.setattr(shipped, "read_shipped", lambda: {"buf16": method})
    chosen = bench.shipped_figures("buf16", FIGURES, lambda text: None)
    assert chosen == {
        "delay_error_ratio": FIGURES[f"{method}_delay_error_ratio"],
        "wire_delay_error_ratio": FIGURES[f"{method}_wire_delay_error_ratio"],
        "slew_error_ratio": FIGURES[f"{method}_slew_error_ratio"],
        "span_residual": FIGURES[f"{method}_span_residual"],
        "nonpassive_vertices": FIGURES[f"{method}_nonpassive_vertices"],
    }


def test_no_shipped_method_prints_no_gated_figure(monkeypatch):
    lines = []
    monkeypatch.setattr(shipped, "read_shipped", lambda: {"buf1": "document"})
    assert bench.shipped_figures("buf16", FIGURES, lines.append) == {}
    assert "names no method for buf16" in lines[0]
