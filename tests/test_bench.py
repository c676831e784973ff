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


def test_rcx_figures_by_hand():
    from adpole import kit, nets
    from adpole.netlist import build

    kitcorner = kit.load_corner("tt", cells=(), kit=kit.KIT)
    netlist = build(nets.read_case(bench.ROOT / "tests" / "cases" / "ct_buf1.net"), kitcorner.tech, 1.6e-15)
    lines = []
    thickness = bench.thickness_samples(kitcorner, lines.append)
    figures = bench.rcx_figures(netlist, thickness, lines.append)

    # the edge term goes as (1 + t)^0.222, the area term keeps its value
    for sample, relative in kit.RC_CORNER_LEFS.items():
        corner = kit.read_tech(kit.kit_root() / relative)
        for layer in kit.LAYERS:
            nominal = kitcorner.tech.layers[layer]
            t = nominal.rpersq / corner.layers[layer].rpersq - 1.0
            area = nominal.cap_area * nominal.width
            edge = 2.0 * nominal.cap_edge
            change = ((area + edge * (1.0 + t) ** 0.222) / (area + edge) - 1.0) * 100.0
            assert figures[f"{sample}_{layer}_capacitance_pct"] == pytest.approx(change, rel=1e-9, abs=0)
    assert round(figures["t_rcmin_met2_capacitance_pct"], 2) == 3.83
    assert round(figures["t_rcmax_met2_capacitance_pct"], 2) == -3.14
