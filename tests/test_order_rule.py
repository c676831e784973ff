import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from adpole import celldelay, cli, linear, liberty, playback, poles, reduce, shipped
from adpole.kit import SG13G2, SKY130

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "doc" / "samples"
BUF1_TT = SAMPLES / "adpole_lpflow_clkbufkapwr_1_tt.lib"
SGBUF1_TYP = SAMPLES / "adpole_sg13g2_buf_1_typ.lib"
PS = 1e-12


# training points

@pytest.mark.parametrize("kit_name", [SKY130.name, SG13G2.name])
def test_training_points_are_never_scored(kit_name):
    points = poles.training_points(kit_name)
    scored = np.array([sample.p for sample in playback.kit_samples(kit_name)])
    assert points.shape == (48 + poles.TRAINING_RANDOM, 6)
    assert len({tuple(p) for p in points}) == len(points)
    apart = np.abs(points[:, None, :] - scored[None, :, :]).max(axis=2)
    assert apart.min() > 1e-3


def test_training_vertices_are_those_the_factorial_leaves_out():
    vertices = {tuple(p) for p in poles.training_points(SKY130.name)[:48]}
    assert vertices == set(reduce.vertices()) - set(playback.factorial_points())
    draws = poles.training_points(SKY130.name)[48:]
    assert np.all(np.abs(draws) < reduce.BOX)


def test_training_point_equal_to_a_sample_fails(monkeypatch):
    planted = tuple(float(x) for x in poles.training_points(SG13G2.name)[50])
    samples = playback.kit_samples(SG13G2.name) + [playback.Sample("random9", planted)]
    monkeypatch.setattr(playback, "kit_samples", lambda kit_name: samples)
    with pytest.raises(ValueError, match="ihp-sg13g2 hold the playback sample random9"):
        poles.training_points(SG13G2.name)


# slope of a delay table in load

INDEX_1 = [0.1, 0.5, 1.5]
INDEX_2 = [1.0, 5.0, 20.0, 50.0]
TABLE = [[1.0, 3.0, 10.0, 19.0], [2.0, 5.0, 14.0, 29.0], [4.0, 9.0, 25.0, 52.0]]


@pytest.mark.parametrize("x, y, slope", [
    (0.3, 12.0, (7.0 / 15.0 + 9.0 / 15.0) / 2.0),
    (1.0, 35.0, (0.5 + 0.9) / 2.0),
    (1.0, 80.0, (0.5 + 0.9) / 2.0),
    (2.0, 35.0, 0.5 + 1.5 * 0.4),
])
def test_load_slope_by_hand(x, y, slope):
    assert poles.load_slope(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(slope, rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [(0.3, 12.0), (0.8, 2.0), (1.2, 40.0)])
def test_load_slope_is_the_bilinear_reading_differenced(x, y):
    step = 1e-3
    second = (liberty.bilinear(INDEX_1, INDEX_2, TABLE, x, y + step)
              - liberty.bilinear(INDEX_1, INDEX_2, TABLE, x, y - step)) / (2 * step)
    assert poles.load_slope(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(second, rel=1e-9, abs=0)


def test_load_slope_refuses_a_misfit_table():
    with pytest.raises(ValueError, match="does not fit"):
        poles.load_slope(INDEX_1, INDEX_2, TABLE[:2], 0.3, 12.0)


# driver resistance from the project's Liberty

def net_of(sinks, wire_farads, sink_farads):
    return SimpleNamespace(sinks=[(f"s{index}", index + 1) for index in range(sinks)], sink_cap=sink_farads,
                           wire_capacitance=lambda: wire_farads)


@pytest.mark.parametrize("stage, path, cell", [("buf1", BUF1_TT, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"),
                                               ("sgbuf1", SGBUF1_TYP, "sg13g2_buf_1")])
def test_driver_resistance_against_a_second_reading(stage, path, cell):
    net = net_of(4, 30e-15, 2.0e-15)
    resistance, line = poles.driver_resistance(stage, "tt", net, liberty=path)
    tables = celldelay.read_tables(path, cell, "X")
    slopes = []
    for name in ("cell_rise", "cell_fall"):
        table = tables[name]
        read = [liberty.bilinear(table.index_1, table.index_2, table.values, 0.122474, load) for load in
                (0.0379, 0.0381)]
        slopes.append((read[1] - read[0]) / 0.0002 * 1e-9 / 1e-12)
    assert resistance == pytest.approx(sum(slopes) / 2, rel=1e-6, abs=0)
    assert f"{resistance:.2f} ohm" in line and "38.00 fF" in line and str(path) in line


def test_driver_resistance_without_liberty_names_the_stage(tmp_path):
    with pytest.raises(poles.DriverError, match="stage inv8 has no measured driver resistance at ss"):
        poles.driver_resistance("inv8", "ss", net_of(4, 30e-15, 2e-15), root=tmp_path)


def test_driver_resistance_of_a_liberty_without_the_driver_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(BUF1_TT.read_text().replace("lpflow_clkbufkapwr_1", "lpflow_clkbufkapwr_2"))
    with pytest.raises(poles.DriverError, match="stage buf1 has no measured driver resistance at tt"):
        poles.driver_resistance("buf1", "tt", net_of(4, 30e-15, 2e-15), liberty=path)


def test_driver_resistance_of_a_falling_table_fails(tmp_path):
    # every delay entry negated, so the slope in load is negative
    text = BUF1_TT.read_text()
    flipped = re.sub(r'(cell_(?:rise|fall) \("[^"]*"\) \{.*?values \()(.*?)(\);)',
                     lambda match: match.group(1) + re.sub(r"(\d+\.\d+(?:e-?\d+)?)", r"-\1", match.group(2))
                     + match.group(3), text, flags=re.DOTALL)
    assert flipped != text
    path = tmp_path / "flipped.lib"
    path.write_text(flipped)
    with pytest.raises(poles.DriverError, match="not a positive resistance"):
        poles.driver_resistance("buf1", "tt", net_of(4, 30e-15, 2e-15), liberty=path)


# linear estimate

def test_array_pass_equals_one_point_at_a_time():
    rng = np.random.default_rng(3)
    stacks = []
    for _ in range(3):
        lower = rng.uniform(0.5, 2.0, size=(4, 4))
        G = lower @ lower.T * 1e-3
        C = np.diag(rng.uniform(5e-15, 20e-15, size=4))
        stacks.append((G, C))
    outputs = np.eye(4)[[0, 3]]
    time, waves = linear.ramp_responses([G for G, _ in stacks], [C for _, C in stacks], outputs, 300.0, 100e-12,
                                        1e-9, 0.5e-12)
    for index, (G, C) in enumerate(stacks):
        alone_time, alone = linear.ramp_response(G, C, outputs, 300.0, 100e-12, 1e-9, 0.5e-12)
        assert np.array_equal(time, alone_time)
        assert np.allclose(waves[index], alone, rtol=1e-9, atol=1e-12)


def test_array_pass_refuses_unequal_stacks():
    with pytest.raises(ValueError, match="not square matrices of one size"):
        linear.ramp_responses(np.zeros((2, 3, 3)), np.zeros((2, 3, 4)), np.eye(3), 100.0, 1e-10, 1e-9, 1e-12)


def test_ramp_into_one_capacitor_by_hand():
    # 1 kOhm into 100 fF behind a 100 ps ramp, against the closed form of a first-order lag
    tau, rise = 100e-12, 100e-12
    G = np.zeros((1, 1))
    C = np.array([[100e-15]])
    time, waves = linear.ramp_responses(G[None], C[None], np.eye(1), 1e3, rise, 1e-9, 0.1e-12)
    after = time > rise
    exact = np.where(after, 1 - tau / rise * (np.exp(-(time - rise) / tau) - np.exp(-time / tau)),
                     time / rise - tau / rise * (1 - np.exp(-time / tau)))
    assert np.max(np.abs(waves[0, 0] - exact)) < 1e-5


@pytest.fixture(scope="module")
def buf1_at_tt():
    netlist = poles.stage_net("buf1", "tt")
    points = poles.training_points(SKY130.name)[::8]
    model = reduce.reduce(netlist, q=2, r=1, methods=("document",)).models["document"]
    return netlist, points, model, poles.full_delays(netlist, points, 6000.0)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_estimate_picks_the_worst_point_in_both_orders(buf1_at_tt, first, second):
    netlist, points, model, full = buf1_at_tt
    (exact_ratio, _), _ = poles.delay_estimate(netlist, model, 6000.0, points, full)
    moved = full.copy()
    moved[first, 2] += 20 * PS
    moved[second, 0] += 30 * PS
    (ratio, where), kept = poles.delay_estimate(netlist, model, 6000.0, points, moved)
    assert kept is moved
    assert where == f"{netlist.sinks[0][0]} at training point {second + 1}"
    assert ratio > 30 * PS / max(0.05 * moved[second, 0], 2 * PS) - 2 * exact_ratio


def test_estimate_of_the_full_net_against_itself_is_zero(buf1_at_tt):
    netlist, points, model, full = buf1_at_tt
    again = poles.full_delays(netlist, points[:2], 6000.0)
    assert np.array_equal(again, full[:2])
    (ratio, _), _ = poles.delay_estimate(netlist, model, 6000.0, points, full)
    assert 0.0 <= ratio < 0.5


# the rule

def test_rule_sets_rise_in_order():
    sets = poles.rule_sets(6)
    assert len(sets) == 42 and sets[0] == (2, 1) and sets[-1] == (8, 6)
    orders = [q + 6 * r for q, r in sets]
    assert orders == sorted(orders)
    assert sets.index((2, 2)) < sets.index((8, 1))


def fake_rule(monkeypatch, estimates, corners=("tt", "ss", "ff")):
    """estimates maps (q, r, corner) to the estimate; any other set reads 0.9 everywhere."""
    tried = []
    monkeypatch.setattr(poles, "stage_net", lambda stage, corner: SimpleNamespace(corner=corner))
    monkeypatch.setattr(poles, "driver_resistance", lambda stage, corner, netlist, root: (100.0, f"driver {corner}"))
    monkeypatch.setattr(poles, "training_points", lambda kit_name: np.zeros((2, 6)))
    monkeypatch.setattr(reduce, "Reducer", lambda netlist: SimpleNamespace(groups=lambda: [0] * 6))

    def reduced(netlist, q, r, triplets, methods):
        tried.append((q, r, netlist.corner))
        return SimpleNamespace(models={"document": SimpleNamespace(q=q, r=r, corner=netlist.corner,
                                                                   order=1 + q + 6 * r)})

    def estimate(netlist, model, resistance, points, full):
        return (estimates.get((model.q, model.r, model.corner), 0.9), "s1 at training point 1"), full

    monkeypatch.setattr(reduce, "reduce", reduced)
    monkeypatch.setattr(poles, "delay_estimate", estimate)
    return tried


def test_rule_takes_the_first_set_at_half_the_bound(monkeypatch):
    tried = fake_rule(monkeypatch, {(3, 1, "tt"): 0.5, (3, 1, "ss"): 0.4, (3, 1, "ff"): 0.3, (4, 1, "tt"): 0.1})
    choice = poles.order_rule("buf4", ("tt", "ss", "ff"))
    assert (choice.method, choice.q, choice.r, choice.estimate, choice.corner) == ("document", 3, 1, 0.5, "tt")
    assert choice.sets == 2 and choice.order == 10
    assert tried[-1] == (3, 1, "ff") and (4, 1, "tt") not in tried


def test_rule_refuses_a_set_just_past_half_the_bound(monkeypatch):
    fake_rule(monkeypatch, {(2, 1, "tt"): 0.1, (2, 1, "ss"): 0.5001, (2, 1, "ff"): 0.1,
                            (3, 1, "tt"): 0.2, (3, 1, "ss"): 0.2, (3, 1, "ff"): 0.2})
    choice = poles.order_rule("buf4", ("tt", "ss", "ff"))
    assert (choice.method, choice.q, choice.r, choice.estimate) == ("document", 3, 1, 0.2)


@pytest.mark.parametrize("first, second", [(0.7, 0.8), (0.8, 0.7)])
def test_rule_names_the_worst_corner_in_both_orders(monkeypatch, first, second):
    fake_rule(monkeypatch, {(2, 1, "tt"): first, (2, 1, "ss"): second, (2, 1, "ff"): 0.1,
                            (3, 1, "tt"): 0.1, (3, 1, "ss"): 0.1, (3, 1, "ff"): 0.1})
    choice = poles.order_rule("buf4", ("tt", "ss", "ff"))
    assert choice.q == 3
    fake_rule(monkeypatch, {(q, r, corner): 0.95 for q in poles.RULE_Q for r in poles.RULE_R
                            for corner in ("tt", "ss", "ff")} | {(2, 1, "tt"): first, (2, 1, "ss"): second,
                                                                 (2, 1, "ff"): 0.1})
    choice = poles.order_rule("buf4", ("tt", "ss", "ff"))
    assert (choice.method, choice.q, choice.r, choice.estimate) == ("moment", 2, 1, 0.8)
    assert choice.corner == ("ss" if second > first else "tt")


@pytest.mark.parametrize("first, second", [(0.61, 0.62), (0.62, 0.61)])
def test_rule_without_a_passing_set_keeps_the_least_in_both_orders(monkeypatch, first, second):
    tried = fake_rule(monkeypatch, {(2, 2, corner): first for corner in ("tt", "ss", "ff")}
                      | {(8, 1, corner): second for corner in ("tt", "ss", "ff")})
    choice = poles.order_rule("buf16", ("tt", "ss", "ff"))
    assert choice.method == "moment" and choice.sets == 42 and len(tried) == 42 * 3
    assert (choice.q, choice.r) == ((2, 2) if first < second else (8, 1))
    assert choice.estimate == min(first, second)


# committed rows

def write_rows(path, *lines):
    path.write_text("\n".join(["# note", shipped.HEADER, *lines]) + "\n")
    return path


def test_rows_read_back(tmp_path):
    path = write_rows(tmp_path / "shipped.csv", "buf1,document,2,1,0.0123,ss", "buf16,moment,4,4,0.6170,tt")
    rows = shipped.read_rows(path)
    assert rows["buf16"] == shipped.Row("buf16", "moment", 4, 4, 0.617, "tt")
    assert shipped.read_shipped(path) == {"buf1": "document", "buf16": "moment"}
    assert shipped.text(rows.values()).splitlines()[2:] == ["buf1,document,2,1,0.0123,ss",
                                                            "buf16,moment,4,4,0.6170,tt"]


@pytest.mark.parametrize("body, message", [
    ("stage,method\nbuf1,document\n", "before the header line"),
    (f"{shipped.HEADER}\nbuf1,document,2,1,0.1\n", "shipped.csv:2: expected"),
    (f"{shipped.HEADER}\nbuf1,nokit,2,1,0.1,tt\n", "shipped.csv:2: expected"),
    (f"{shipped.HEADER}\nbuf1,document,2,x,0.1,tt\n", "must be integers"),
    (f"{shipped.HEADER}\nbuf1,document,0,1,0.1,tt\n", "must be positive"),
    (f"{shipped.HEADER}\nbuf1,document,2,1,nan,tt\n", "must be positive"),
    (f"{shipped.HEADER}\nbuf1,document,2,1,0.1,tt\nbuf1,moment,2,1,0.1,tt\n", "shipped.csv:3: stage buf1 is named twice"),
    ("# nothing\n", "no header line"),
])
def test_garbled_rows_fail(tmp_path, body, message):
    path = tmp_path / "shipped.csv"
    path.write_text(body)
    with pytest.raises(ValueError, match=message):
        shipped.read_rows(path)


def test_missing_rows_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="gone.csv"):
        shipped.read_rows(tmp_path / "gone.csv")
    path = write_rows(tmp_path / "shipped.csv", "buf1,document,2,1,0.0123,ss")
    with pytest.raises(ValueError, match="no row for stage inv2"):
        shipped.stage_row("inv2", path)


def test_committed_rows_cover_both_kits():
    rows = shipped.read_rows()
    assert list(rows) == ["buf1", "buf4", "buf16", "inv2", "inv8", "sgbuf1", "sgbuf4", "sgbuf16", "sginv2", "sginv8"]
    for row in rows.values():
        assert row.q in poles.RULE_Q and row.r in poles.RULE_R
        assert (row.method == "document") == (row.estimate <= poles.RULE_SHARE)


# select command

def choice(stage, method="document", q=2, r=1, estimate=0.25, corner="tt"):
    return poles.Choice(stage, method, q, r, estimate, corner, "s1 at training point 1", 1 + q + 6 * r, 1, 0.1)


def select(monkeypatch, tmp_path, choices, argv):
    monkeypatch.setattr(shipped, "SHIPPED", tmp_path / "shipped.csv")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(poles, "order_rule", lambda stage, corners, log: choices[stage])
    return cli.main(["select", *argv])


def test_select_writes_and_checks_its_rows(monkeypatch, tmp_path, capsys):
    path = write_rows(tmp_path / "shipped.csv", "sgbuf1,document,2,1,0.1000,typ")
    choices = {"buf1": choice("buf1"), "buf16": choice("buf16", "moment", 4, 4, 0.61234, "ss")}
    assert select(monkeypatch, tmp_path, choices, ["--stages", "buf1", "buf16"]) == 0
    assert path.read_text().splitlines()[1:] == [shipped.HEADER, "buf1,document,2,1,0.2500,tt",
                                                 "buf16,moment,4,4,0.6123,ss", "sgbuf1,document,2,1,0.1000,typ"]
    assert "adpole/shipped.py" in path.read_text().splitlines()[0]
    assert (tmp_path / "build" / "select" / "buf16.log").exists()
    assert select(monkeypatch, tmp_path, choices, ["--stages", "buf1", "buf16", "--check"]) == 0
    capsys.readouterr()

    choices["buf16"] = choice("buf16", "moment", 4, 4, 0.6124, "ss")
    assert select(monkeypatch, tmp_path, choices, ["--stages", "buf16", "--check"]) == 1
    assert "holds buf16,moment,4,4,0.6123,ss, the rule gives buf16,moment,4,4,0.6124,ss" in capsys.readouterr().err
    choices["buf16"] = choice("buf16", "document", 4, 3, 0.6123, "ss")
    assert select(monkeypatch, tmp_path, choices, ["--stages", "buf16", "--check"]) == 1


def test_select_check_without_rows_fails(monkeypatch, tmp_path, capsys):
    assert select(monkeypatch, tmp_path, {"buf1": choice("buf1")}, ["--stages", "buf1", "--check"]) == 1
    assert "shipped.csv does not exist" in capsys.readouterr().err


def test_select_of_the_wrong_kit_fails(monkeypatch, tmp_path, capsys):
    assert select(monkeypatch, tmp_path, {}, ["--kit", "ihp-sg13g2", "--stages", "buf1"]) == 1
    assert "not of kit ihp-sg13g2" in capsys.readouterr().err


def test_select_leaves_no_file_when_the_rule_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(shipped, "SHIPPED", tmp_path / "shipped.csv")
    monkeypatch.setattr(cli, "ROOT", tmp_path)

    def missing(stage, corners, log):
        raise poles.DriverError(f"stage {stage} has no measured driver resistance at tt")

    monkeypatch.setattr(poles, "order_rule", missing)
    assert cli.main(["select", "--stages", "inv2"]) == 1
    assert "stage inv2 has no measured driver resistance" in capsys.readouterr().err
    assert not (tmp_path / "shipped.csv").exists()


# estimate beside playback

def results_of(netlist, samples):
    """samples maps a sample name to its point and the document copy's net-delay shift at sink 0, in seconds."""
    times = []
    for name, (p, shift) in samples.items():
        for copy in ("full", "document"):
            for index, (sink, _) in enumerate(netlist.sinks):
                delay = 10e-12 + index * 1e-12 + (shift if copy == "document" and index == 0 else 0.0)
                times.append({"sample": name, **dict(zip(netlist.parameters, p)), "copy": copy, "sink": sink,
                              "edge": "rise", "stage_delay": delay + 50e-12, "net_delay": delay, "slew": 30e-12})
    return {"figures": {}, "times": times}


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_against_playback_reads_the_worst_sample_in_both_orders(tmp_path, first, second):
    import json

    netlist = poles.stage_net("buf1", "tt")
    vertex = (0.3, -0.3, 0.3, 0.3, -0.3, 0.3)
    other = (-0.3, 0.3, -0.3, 0.3, 0.3, -0.3)
    path = tmp_path / "build" / "results" / "tt" / "buf1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results_of(netlist, {"factorial1": (vertex, first * PS),
                                                    "factorial2": (other, second * PS)})))
    liberty_path = tmp_path / "build" / "lib" / "tt" / "adpole_lpflow_tt.lib"
    liberty_path.parent.mkdir(parents=True)
    liberty_path.write_text(BUF1_TT.read_text())

    found = poles.against_playback("buf1", "tt", root=tmp_path)
    worst, point = ("factorial2", other) if second > first else ("factorial1", vertex)
    assert found["sample"] == worst
    assert found["playback"] == pytest.approx(max(first, second) / 2.0, rel=1e-9, abs=0)

    row = shipped.stage_row("buf1")
    model = reduce.reduce(netlist, q=row.q, r=row.r, methods=("document",)).models["document"]
    resistance, _ = poles.driver_resistance("buf1", "tt", netlist, liberty=liberty_path)
    (estimate, _), _ = poles.delay_estimate(netlist, model, resistance, np.array([point]))
    assert found["estimate"] == pytest.approx(estimate, rel=1e-12, abs=0)


def test_against_playback_without_results_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="bench of inv2 at ss has not run"):
        poles.against_playback("inv2", "ss", root=tmp_path)
    path = tmp_path / "build" / "results" / "ss" / "inv2.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"times": [')
    with pytest.raises(ValueError, match="inv2.json is unreadable"):
        poles.against_playback("inv2", "ss", root=tmp_path)


# sweep table of doc/pole_study.rst

def sweep_cell(row):
    return f"{row['dominant_max_pct']:.4g} / {row['dominant_vertex_pct']:.4g} / {row['net_delay_ratio']:.4g}"


def test_sweep_table_row_reruns():
    lines = (ROOT / "doc" / "pole_study.rst").read_text().split("The sweep\n")[1].splitlines()
    header = next(line for line in lines if line.startswith("q "))
    stages = header.split()[3:]
    row = next(line for line in lines if line.split()[:2] == ["4", "2"])
    cells = [cell.strip() for cell in re.split(r"\s{2,}", row.strip())[3:]]
    rerun = poles.sweep("buf1", "tt", [(4, 2, 1)], liberty=BUF1_TT)[0]
    assert rerun["order"] == 17
    assert cells[stages.index("buf1")] == sweep_cell(rerun)
