import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole import kit, playback, poles
from adpole.netlist import PARAMETERS, assemble_exact, build
from adpole.nets import read_case
from adpole.poles import EigenError, Study, pair
from adpole.reduce import SCALE_C, SCALE_G, reduce
from adpole.stages import SINK_CELL, SINK_PIN

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tech_and_cap():
    tech = kit.read_tech(kit.kit_root() / kit.TECH_LEF)
    liberty = kit.kit_root() / kit.LIBERTY_DIR / kit.CORNERS["tt"].liberty
    return tech, kit.read_liberty(liberty, (SINK_CELL,)).pin_capacitance[(SINK_CELL, SINK_PIN)]


@pytest.fixture(scope="module")
def buf1(tech_and_cap):
    tech, sink_cap = tech_and_cap
    return build(read_case(CASES / "ct_buf1.net"), tech, sink_cap)


def ladder(resistances, capacitances):
    """Node 0 the driver pin, then one node a section, each with its capacitance to ground."""
    size = len(resistances) + 1
    G = sp.lil_matrix((size, size))
    C = sp.lil_matrix((size, size))
    for section, (resistance, capacitance) in enumerate(zip(resistances, capacitances)):
        a, b = section, section + 1
        g = 1.0 / resistance
        G[a, a] += g
        G[b, b] += g
        G[a, b] -= g
        G[b, a] -= g
        C[b, b] += capacitance
    return G.tocsr(), C.tocsr()


# pairing

@pytest.mark.parametrize("reverse", [False, True])
def test_pair_unequal_poles_in_both_orders(reverse):
    reference = [-1.0e9, -3.0e9, -1.0e10]
    candidates = [-1.01e10, -1.01e9, -3.3e9]
    if reverse:
        candidates = candidates[::-1]
    errors = pair(reference, candidates)
    assert errors == pytest.approx([0.01, 0.1, 0.01], rel=1e-9, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_pair_reference_in_both_orders(reverse):
    reference = [-1.0e9, -3.0e9, -1.0e10]
    candidates = [-1.01e10, -1.01e9, -3.3e9]
    order = [2, 1, 0] if reverse else [0, 1, 2]
    errors = pair([reference[i] for i in order], candidates)
    assert errors == pytest.approx([[0.01, 0.1, 0.01][i] for i in order], rel=1e-9, abs=0)


def test_pair_missing_pole_shows_as_error():
    # the model lacks -2e9; pairing by rank would report 1.5 and 7 on the wrong poles
    errors = pair([-1.0e9, -2.0e9, -5.0e9], [-1.0e9, -5.0e9, -4.0e10])
    assert errors[0] == 0.0
    assert errors[1] == pytest.approx(19.0, rel=1e-12, abs=0)
    assert errors[2] == 0.0


def test_pair_one_candidate_serves_one_pole():
    # matching each pole to its nearest would give both reference poles the candidate -1.05e9
    errors = pair([-1.0e9, -1.1e9], [-1.05e9, -9.0e9])
    assert errors == pytest.approx([8.0, 0.05 / 1.1], rel=1e-9, abs=0)


def test_pair_fewer_candidates_leaves_inf():
    errors = pair([-1.0e9, -2.0e9, -5.0e9], [-2.0e9])
    assert errors[1] == 0.0
    assert np.isinf(errors[0]) and np.isinf(errors[2])
    assert np.all(np.isinf(pair([-1.0e9], [])))


@pytest.mark.parametrize("reference, candidates", [
    ([], [-1.0e9]),
    ([0.0, -1.0e9], [-1.0e9, -2.0e9]),
    ([math.nan], [-1.0e9]),
    ([-1.0e9], [math.nan]),
])
def test_pair_refuses_garbled_poles(reference, candidates):
    with pytest.raises(ValueError):
        pair(reference, candidates)


# eigen solves against closed forms

def test_two_section_ladder_poles():
    R1, R2, C1, C2 = 1.0e3, 2.0e3, 10e-15, 30e-15
    G, C = ladder([R1, R2], [C1, C2])
    a = R1 * R2 * C1 * C2
    b = R1 * C1 + R1 * C2 + R2 * C2
    root = math.sqrt(b * b - 4.0 * a)
    expected = [(-b + root) / (2.0 * a), (-b - root) / (2.0 * a)]
    assert poles.dominant_poles(G, C, count=2) == pytest.approx(expected, rel=1e-10, abs=0)
    assert poles.model_poles(G.toarray(), C.toarray()) == pytest.approx(expected, rel=1e-10, abs=0)
    # near -1/(R1 C1 + (R1 + R2) C2) = -1e10, so a factor of 2 cannot pass
    assert expected[0] == pytest.approx(-1.0e10, rel=0.1, abs=0)


def test_long_ladder_poles_by_lanczos():
    sections, resistance, capacitance = 300, 25.0, 0.4e-15
    assert sections > poles.DENSE_NODES
    G, C = ladder([resistance] * sections, [capacitance] * sections)
    # open far end: eigenvalues 4 sin^2((2k - 1) pi / (2 (2N + 1))) of the tridiagonal form
    expected = [-4.0 * math.sin((2 * k - 1) * math.pi / (2 * (2 * sections + 1))) ** 2 / (resistance * capacitance)
                for k in range(1, poles.POLES + 1)]
    assert poles.dominant_poles(G, C) == pytest.approx(expected, rel=1e-9, abs=0)


def test_full_net_poles_match_dense_solve(buf1, monkeypatch):
    monkeypatch.setattr(poles, "DENSE_NODES", 0)
    lanczos = poles.dominant_poles(buf1.G0, buf1.C0)
    dense = poles.model_poles(buf1.G0.toarray(), buf1.C0.toarray())[:poles.POLES]
    assert lanczos == pytest.approx(dense, rel=1e-9, abs=0)


def test_dominant_poles_refuse_small_net():
    G, C = ladder([1.0e3, 1.0e3], [1e-15, 1e-15])
    with pytest.raises(EigenError, match="fewer than"):
        poles.dominant_poles(G, C, count=3)


def test_lanczos_failure_names_cause(monkeypatch):
    G, C = ladder([25.0] * 300, [0.4e-15] * 300)

    def refuse(*args, **kwargs):
        raise spla.ArpackNoConvergence("no convergence after 400 steps", np.array([]), np.array([]))

    monkeypatch.setattr(poles.spla, "eigsh", refuse)
    with pytest.raises(EigenError, match="ARPACK did not converge"):
        poles.dominant_poles(G, C)


def test_model_poles_refuse_indefinite_conductance():
    G = np.array([[1.0, -1.0, 0.0], [-1.0, -2.0, 0.5], [0.0, 0.5, 1.0]]) * 1e-3
    C = np.diag([0.0, 1e-15, 2e-15])
    with pytest.raises(EigenError, match="dense symmetric solve failed"):
        poles.model_poles(G, C)


# study figures

def synthetic_study(dominant, fifth, groups):
    errors = np.zeros((len(groups), poles.POLES))
    errors[:, 0] = dominant
    errors[:, 4] = fifth
    groups = np.array(groups)
    return Study("synthetic", np.zeros((len(groups), 3)), groups, np.zeros((len(groups), poles.POLES)),
                 {"document": errors})


@pytest.mark.parametrize("reverse", [False, True])
def test_study_worst_of_in_both_orders(reverse):
    groups = ["nominal", "vertex", "vertex", "random", "random", "random", "random"]
    dominant = [1e-6, 0.004, 0.002, 0.001, 0.003, 0.0005, 0.002]
    fifth = [0.0, 0.001, 0.05, 0.2, 0.01, 0.0, 0.0]
    if reverse:
        groups, dominant, fifth = groups[::-1], dominant[::-1], fifth[::-1]
    figures = synthetic_study(dominant, fifth, groups).figures()["document"]
    assert figures["dominant_max_pct"] == pytest.approx(0.3, rel=1e-12, abs=0)
    assert figures["dominant_vertex_pct"] == pytest.approx(0.4, rel=1e-12, abs=0)
    assert figures["dominant_nominal_pct"] == pytest.approx(1e-4, rel=1e-12, abs=0)
    assert figures["dominant_median_pct"] == pytest.approx(0.15, rel=1e-12, abs=0)
    assert figures["five_max_pct"] == pytest.approx(20.0, rel=1e-12, abs=0)
    assert figures["five_vertex_pct"] == pytest.approx(5.0, rel=1e-12, abs=0)


def test_study_p95_of_random_points():
    count = 101
    groups = ["nominal", "vertex"] + ["random"] * count
    dominant = [0.0, 0.5] + list(np.linspace(0.0, 0.01, count))
    figures = synthetic_study(dominant, [0.0] * len(groups), groups).figures()["document"]
    assert figures["dominant_p95_pct"] == pytest.approx(0.95, rel=1e-12, abs=0)
    assert figures["dominant_max_pct"] == pytest.approx(1.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("missing", ["nominal", "vertex", "random"])
def test_study_without_a_group_fails(missing):
    groups = [group for group in ("nominal", "vertex", "random") if group != missing]
    with pytest.raises(ValueError, match=f"no {missing} point"):
        synthetic_study([0.001] * len(groups), [0.0] * len(groups), groups).figures()


def test_study_with_a_missing_error_fails():
    study = synthetic_study([0.001, math.nan, 0.002], [0.0] * 3, ["nominal", "vertex", "random"])
    with pytest.raises(ValueError, match="missing error"):
        study.figures()


def fake_model(G, C):
    return SimpleNamespace(G=lambda p: G, C=lambda p: C)


def test_failed_model_solve_withholds_figure(buf1):
    points, groups = poles.sample_points(count=3)
    good = reduce(buf1, methods=("document",)).models["document"]
    G = np.array([[1.0, -1.0, 0.0], [-1.0, -2.0, 0.5], [0.0, 0.5, 1.0]]) * 1e-3
    broken = fake_model(G, np.diag([0.0, 1e-15, 2e-15]))
    study = poles.run_study(buf1, {"document": good, "broken": broken}, points, groups)
    figures = study.figures()
    assert "document" in figures and "broken" not in figures
    assert "broken model at point 0 (nominal" in study.failures["broken"]
    assert "dense symmetric solve failed" in study.failures["broken"]
    assert "broken_pole_dominant_max_pct" not in study.printed()


def test_failed_full_solve_withholds_every_figure(buf1, monkeypatch):
    points, groups = poles.sample_points(count=3)
    model = reduce(buf1, methods=("document",)).models["document"]
    calls = []
    original = poles.dominant_poles

    def fail_at_vertex(G, C, count=poles.POLES):
        calls.append(1)
        if len(calls) == 4:
            raise EigenError("ARPACK did not converge: planted")
        return original(G, C, count)

    monkeypatch.setattr(poles, "dominant_poles", fail_at_vertex)
    study = poles.run_study(buf1, {"document": model}, points, groups)
    assert study.figures() == {}
    assert study.failures["document"].startswith("full net at point 3 (vertex")
    assert "planted" in study.failures["document"]


# width samples

def test_sample_points():
    points, groups = poles.sample_points(count=1000)
    assert points.shape == (1065, 6)
    assert list(groups[:65]) == ["nominal"] + ["vertex"] * 64
    assert np.all(points[0] == 0.0)
    assert np.all(np.abs(points[1:65]) == 0.3)
    assert len({tuple(point) for point in points[1:65]}) == 64
    random = points[groups == "random"]
    assert random.shape == (1000, 6)
    assert np.abs(random).max() < 0.3
    assert random.min() < -0.29 and random.max() > 0.29
    again, _ = poles.sample_points(count=1000)
    assert np.array_equal(points, again)
    assert not np.array_equal(points, poles.sample_points(seed=poles.SEED + 1, count=1000)[0])


# cache

def test_cache_key_changes_with_sink_capacitance(tech_and_cap):
    tech, sink_cap = tech_and_cap
    case = read_case(CASES / "ct_buf1.net")
    keys = {}
    for label, cap in (("tt", sink_cap), ("tt again", sink_cap), ("larger", sink_cap * 1.001)):
        netlist = build(case, tech, cap)
        models = reduce(netlist, methods=("document",)).models
        keys[label] = poles.study_key(netlist, models, poles.SEED, poles.SAMPLES)
    assert keys["tt"] == keys["tt again"]
    assert keys["larger"] != keys["tt"]


def test_cache_key_changes_with_seed_and_matrices(buf1):
    models = reduce(buf1, methods=("document",)).models
    key = poles.study_key(buf1, models, poles.SEED, poles.SAMPLES)
    assert poles.study_key(buf1, models, poles.SEED + 1, poles.SAMPLES) != key
    assert poles.study_key(buf1, models, poles.SEED, poles.SAMPLES - 1) != key
    other = reduce(buf1, r=3, methods=("document",)).models
    assert poles.study_key(buf1, other, poles.SEED, poles.SAMPLES) != key


def test_cached_study_reads_back(buf1, tmp_path):
    models = reduce(buf1, methods=("document", "moment")).models
    first = poles.cached_study(buf1, models, "buf1", count=20, cache_dir=tmp_path)
    second = poles.cached_study(buf1, models, "buf1", count=20, cache_dir=tmp_path)
    assert not first.cached and second.cached
    assert len(list(tmp_path.glob("poles-*.json"))) == 1
    assert second.figures() == first.figures()
    assert np.array_equal(second.full, first.full)


@pytest.mark.parametrize("garble", ["not json", '{"full": [], "errors": {}, "failures": {}, "seconds": 1}', "short"])
def test_garbled_cache_fails(buf1, tmp_path, garble):
    models = reduce(buf1, methods=("document",)).models
    poles.cached_study(buf1, models, count=20, cache_dir=tmp_path)
    (path,) = tmp_path.glob("poles-*.json")
    if garble == "short":
        stored = json.loads(path.read_text())
        stored["errors"]["document"] = stored["errors"]["document"][:-1]
        garble = json.dumps(stored)
    path.write_text(garble)
    with pytest.raises(poles.CacheError, match="unreadable"):
        poles.cached_study(buf1, models, count=20, cache_dir=tmp_path)
    assert not poles.cached_study(buf1, models, count=20, cache_dir=tmp_path, use_cache=False).cached


# histogram

def test_histogram_is_written(buf1, tmp_path):
    models = reduce(buf1, methods=("document", "moment")).models
    study = poles.cached_study(buf1, models, "buf1 at tt", count=40, cache_dir=tmp_path)
    path = poles.write_histogram(study, tmp_path / "poles" / "buf1-tt.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# elmore

@pytest.fixture
def line(tech_and_cap, tmp_path):
    tech, sink_cap = tech_and_cap
    path = tmp_path / "line.net"
    path.write_text("# two-segment line for the Elmore test\n"
                    "pin root n1 driver\npin near n2 sink\npin far n3 sink\n"
                    "wire n1 n2 met3 8\nwire n2 n3 met2 6\nend\n")
    netlist = build(read_case(path), tech, sink_cap)

    def by_hand(p):
        def section(layer, length, width_change, thickness_change):
            data = tech.layers[layer]
            width = data.width * (1.0 + width_change)
            thick = 1.0 + thickness_change
            return (data.rpersq * length / (width * thick),
                    (data.cap_area * width + 2.0 * data.cap_edge * thick ** 0.222) * length)

        R1, C1 = section("met3", 8.0, p[1], p[4])
        R2, C2 = section("met2", 6.0, p[0], p[3])
        near_cap = C1 / 2.0 + C2 / 2.0 + sink_cap
        far_cap = C2 / 2.0 + sink_cap
        near = R1 * (near_cap + far_cap)
        return {"n2": near, "n3": near + R2 * far_cap}

    return netlist, by_hand


def test_elmore_of_two_segment_line_by_hand(line):
    netlist, by_hand = line
    p = (0.2, -0.1, 0.0, -0.25, 0.15, 0.0)
    expected = by_hand(p)
    delays = poles.elmore_delays(netlist, p)
    assert set(delays) == {"n2", "n3"}
    assert delays["n2"] * 1e12 == pytest.approx(expected["n2"] * 1e12, rel=1e-10, abs=0)
    assert delays["n3"] * 1e12 == pytest.approx(expected["n3"] * 1e12, rel=1e-10, abs=0)
    assert delays["n3"] > delays["n2"]


SAMPLES_OF_LINE = {"nominal": (0.0,) * 6, "vertex1": (0.2, -0.1, 0.0, 0.1, -0.2, 0.0),
                   "random1": (-0.3, 0.3, 0.1, 0.0, 0.0, 0.0)}


def line_frame(net_delays, copies=("full",)):
    """Rows of playback's frame for the line, net_delays[(sample, sink, edge)] in seconds."""
    rows = []
    for copy in copies:
        for (sample, sink, edge), value in net_delays.items():
            rows.append((sample, *SAMPLES_OF_LINE[sample], copy, sink, edge, 1e-10, value, 5e-11))
    return pd.DataFrame(rows, columns=list(playback.COLUMNS))


def full_line_delays():
    return {
        ("nominal", "n2", "rise"): 900e-12,
        ("nominal", "n3", "rise"): 900e-12,
        ("vertex1", "n2", "rise"): 1.0e-12,
        ("vertex1", "n3", "rise"): 1.5e-12,
        ("vertex1", "n2", "fall"): 1.0e-12,
        ("vertex1", "n3", "fall"): 1.5e-12,
        ("random1", "n2", "rise"): 100e-12,
        ("random1", "n3", "rise"): 3.0e-12,
        ("random1", "n2", "fall"): 1.0e-12,
        ("random1", "n3", "fall"): 1.5e-12,
    }


@pytest.mark.parametrize("reverse", [False, True])
def test_elmore_figure_by_hand(line, reverse):
    netlist, by_hand = line
    delays = full_line_delays()
    frame = line_frame(delays, copies=("full", "document"))
    frame.loc[frame["copy"] == "document", "net_delay"] = 500e-12
    if reverse:
        frame = frame.iloc[::-1].reset_index(drop=True)
    result = poles.elmore_figure(netlist, frame)
    assert result.missing == []

    # random1 n2/rise: 100 ps against a few fs, 5% of 100 ps is above the 2 ps floor
    elmore = by_hand(SAMPLES_OF_LINE["random1"])["n2"]
    assert elmore < 1e-13
    assert result.where == "random1 n2/rise"
    assert result.value == pytest.approx((100e-12 - elmore) / 5e-12, rel=1e-9, abs=0)


def test_elmore_figure_floor_and_definition_of_score(line):
    netlist, by_hand = line
    delays = {key: value for key, value in full_line_delays().items() if key[0] != "random1"}
    frame = line_frame(delays)
    result = poles.elmore_figure(netlist, frame)
    elmore = by_hand(SAMPLES_OF_LINE["vertex1"])["n3"]
    assert result.where in ("vertex1 n3/rise", "vertex1 n3/fall")
    assert result.value == pytest.approx((1.5e-12 - elmore) / 2e-12, rel=1e-9, abs=0)

    # the same figure as playback.score gives a copy whose net delays are the Elmore delays
    elmore_copy = frame.copy()
    elmore_copy["copy"] = "elmore"
    for index, row in elmore_copy.iterrows():
        p = tuple(row[name] for name in PARAMETERS)
        elmore_copy.loc[index, "net_delay"] = poles.elmore_delays(netlist, p)[row["sink"]]
    scored = playback.score(pd.concat([frame, elmore_copy]), "full", "elmore", "net_delay")
    assert scored.value == pytest.approx(result.value, rel=1e-12, abs=0)


def test_elmore_figure_missing_time_withholds(line):
    netlist, _ = line
    delays = full_line_delays()
    delays[("vertex1", "n3", "fall")] = math.nan
    result = poles.elmore_figure(netlist, line_frame(delays))
    assert result.value is None
    assert result.missing == ["vertex1 n3/fall net_delay of full"]


def test_elmore_figure_missing_sink_withholds(line):
    netlist, _ = line
    delays = full_line_delays()
    del delays[("random1", "n2", "fall")]
    result = poles.elmore_figure(netlist, line_frame(delays))
    assert result.value is None
    assert result.missing == ["random1 n2/fall net_delay of full"]


def test_elmore_figure_without_full_copy_withholds(line):
    netlist, _ = line
    result = poles.elmore_figure(netlist, line_frame(full_line_delays(), copies=("document",)))
    assert result.value is None
    assert "no unseen sample of full" in result.missing[0]


def test_elmore_figure_refuses_garbled_frame(line):
    netlist, _ = line
    frame = line_frame(full_line_delays())
    frame.loc[(frame["sample"] == "vertex1") & (frame["sink"] == "n3"), "w_met2"] = 0.1
    with pytest.raises(ValueError, match="vertex1 of full has 2 sets of widths"):
        poles.elmore_figure(netlist, frame)
    frame = line_frame(full_line_delays())
    frame.loc[frame["sink"] == "n3", "sink"] = "n9"
    with pytest.raises(ValueError, match="no sink n9"):
        poles.elmore_figure(netlist, frame)


# prima

def sink_moments(G, C, rows, count):
    """Moments of the sink voltages for a unit driver-pin voltage, in ps^k."""
    G = np.asarray(G.toarray() if sp.issparse(G) else G) * SCALE_G
    C = np.asarray(C.toarray() if sp.issparse(C) else C) * SCALE_C
    inner = np.linalg.inv(G[1:, 1:])
    state = np.concatenate(([1.0], -inner @ G[1:, 0]))
    moments = [rows @ state]
    for _ in range(count - 1):
        state = np.concatenate(([0.0], -inner @ (C[1:, :] @ state)))
        moments.append(rows @ state)
    return moments


def test_prima_moments_match_full_net_at_nominal(buf1):
    reduction = reduce(buf1, methods=("document", "prima"))
    prima = reduction.models["prima"]
    assert prima.order == reduction.models["document"].order
    full_rows = np.eye(buf1.size)[buf1.sink_nodes()]
    full = sink_moments(buf1.G0, buf1.C0, full_rows, 3)
    reduced = sink_moments(prima.Gr0, prima.Cr0, prima.sink_rows, 3)
    for index, (expected, found) in enumerate(zip(full, reduced)):
        assert found == pytest.approx(expected, rel=1e-9, abs=0), f"moment {index}"
    # the first moment is the Elmore delay at the sinks
    elmore = poles.elmore_delays(buf1, (0.0,) * 6)
    names = [buf1.nodes[node] for node in buf1.sink_nodes()]
    assert -reduced[1] == pytest.approx([elmore[name] * 1e12 for name in names], rel=1e-9, abs=0)


# bench figures

STUDY_COUNT = 40

@pytest.fixture(scope="module")
def buf1_reduction(buf1):
    return reduce(buf1, methods=("document", "moment", "prima"))


@pytest.mark.parametrize("shipped", ["document", "moment"])
def test_stage_figures_of_shipped_model(buf1, buf1_reduction, tmp_path, shipped):
    lines = []
    figures = poles.stage_figures("buf1", "tt", buf1, buf1_reduction, shipped, lines.append,
                                  cache_dir=tmp_path / "cache", root=tmp_path, count=STUDY_COUNT)
    study = poles.cached_study(buf1, buf1_reduction.models, count=STUDY_COUNT, cache_dir=tmp_path / "cache")
    assert study.cached
    expected = study.figures()[shipped]
    assert figures == {"pole_error_max_pct": expected["dominant_max_pct"],
                       "pole_error_vertex_pct": expected["dominant_vertex_pct"]}
    text = "\n".join(lines)
    for method in ("document", "moment", "prima"):
        assert f"{method} dominant pole error: worst" in text
        assert f"{method} worst of 5 error: worst" in text
    assert "median" in text and "95th percentile" in text
    assert (tmp_path / "build" / "reports" / "poles" / "buf1-tt.png").read_bytes()[:4] == b"\x89PNG"


def test_stage_figures_differ_by_shipped_model(buf1, buf1_reduction, tmp_path):
    document, moment = (poles.stage_figures("buf1", "tt", buf1, buf1_reduction, method, lambda line: None,
                                            cache_dir=tmp_path, root=tmp_path, count=STUDY_COUNT)
                        for method in ("document", "moment"))
    assert moment["pole_error_max_pct"] < document["pole_error_max_pct"] / 10.0
    assert moment["pole_error_vertex_pct"] < document["pole_error_vertex_pct"] / 10.0


def test_stage_figure_against_a_second_solve(buf1, buf1_reduction, tmp_path):
    study = poles.cached_study(buf1, buf1_reduction.models, cache_dir=tmp_path, count=20)
    index = 5
    p = study.points[index]
    assert study.groups[index] == "vertex"

    # nonsymmetric dense solve of the pencil, in 1/s
    def dominant(G, C):
        G = np.asarray(G.toarray() if sp.issparse(G) else G)[1:, 1:]
        C = np.asarray(C.toarray() if sp.issparse(C) else C)[1:, 1:]
        mu = np.linalg.eigvals(np.linalg.solve(G, C)).real
        return -1.0 / mu.max()

    model = buf1_reduction.models["document"]
    full = dominant(*assemble_exact(buf1, p))
    reduced = dominant(model.G(p), model.C(p))
    assert study.full[index, 0] == pytest.approx(full, rel=1e-9, abs=0)
    assert study.errors["document"][index, 0] == pytest.approx(abs(reduced - full) / abs(full), rel=1e-6, abs=0)
    assert study.errors["document"][index, 0] > 1e-4


def test_stage_figures_withheld_on_failed_solve(buf1, buf1_reduction, tmp_path, monkeypatch):
    original = poles.model_poles
    shipped_model = buf1_reduction.models["document"]

    def fail_for_document(G, C):
        if G.shape == shipped_model.Gr0.shape and np.array_equal(G, shipped_model.G((0.0,) * 6)):
            raise EigenError("dense symmetric solve failed: planted")
        return original(G, C)

    monkeypatch.setattr(poles, "model_poles", fail_for_document)
    lines = []
    figures = poles.stage_figures("buf1", "tt", buf1, buf1_reduction, "document", lines.append,
                                  cache_dir=tmp_path, root=tmp_path, count=STUDY_COUNT)
    assert figures == {}
    text = "\n".join(lines)
    assert "document pole figures withheld: document model at point 0 (nominal" in text
    assert "pole_error_max_pct and pole_error_vertex_pct not printed" in text and "planted" in text
    assert "moment dominant pole error: worst" in text


def test_stage_figures_refuse_unknown_shipped_method(buf1, buf1_reduction, tmp_path):
    with pytest.raises(ValueError, match="shipped method frozen"):
        poles.stage_figures("buf1", "tt", buf1, buf1_reduction, "frozen", lambda line: None, cache_dir=tmp_path,
                            root=tmp_path)


# order sweep

def test_parse_orders():
    assert poles.parse_orders("4/2/1") == (4, 2, 1)
    assert poles.parse_orders("4/2/3,1,1,1,1,2") == (4, 2, (3, 1, 1, 1, 1, 2))
    for text in ("4/2", "4/2/x", "4/2/1/1", ""):
        with pytest.raises(ValueError, match="not q/r/t"):
            poles.parse_orders(text)


def test_sweep_keeps_going_past_a_failed_set():
    liberty = Path(__file__).parent.parent / "doc" / "samples" / "adpole_lpflow_clkbufkapwr_1_tt.lib"
    rows = poles.sweep("buf1", "tt", [(4, 2, 1), (4, 2, (1, 1, 1)), (4, 3, 1)], count=20, liberty=liberty)
    assert [row["r"] for row in rows] == [2, 2, 3]
    assert "failed" in rows[1] and "triplets must be" in rows[1]["failed"]
    assert poles.sweep_line(rows[1]).startswith("buf1 tt 4 2 1,1,1 failed ValueError")
    first, last = rows[0], rows[2]
    assert (first["order"], last["order"]) == (17, 23)
    assert last["dominant_max_pct"] < first["dominant_max_pct"]
    assert 0.0 < first["net_delay_ratio"] < 1.0
    assert poles.sweep_line(first).split()[:6] == ["buf1", "tt", "4", "2", "1", "17"]


def test_interrupted_cache_write_leaves_no_file(buf1, tmp_path, monkeypatch):
    from test_playback import interrupted_write

    models = reduce(buf1, methods=("document",)).models
    interrupted_write(monkeypatch)
    with pytest.raises(KeyboardInterrupt):
        poles.cached_study(buf1, models, count=20, cache_dir=tmp_path)
    assert list(tmp_path.iterdir()) == []
