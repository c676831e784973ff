import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from adpole import bench, cli, kit, nets, playback
from adpole.netlist import build
from adpole.reduce import reduce
from adpole.stages import SINK_CELL, SINK_PIN, STAGES

ROOT = Path(__file__).resolve().parent.parent
SWING = 1.8
NS = 1e-9


def library(derate=0.5):
    """Liberty header numbers with unequal rise and fall thresholds, so a swapped edge shows."""
    return SimpleNamespace(
        voltage_map={"KAPWR": SWING, "VPWR": 1.7, "VPB": 1.6},
        input_threshold_pct_rise=50.0,
        input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0,
        slew_upper_threshold_pct_rise=80.0,
        slew_lower_threshold_pct_fall=30.0,
        slew_upper_threshold_pct_fall=70.0,
        slew_derate_from_library=derate,
    )


def thresholds(derate=0.5):
    return playback.Thresholds.from_library(library(derate))


# measured times of one copy

def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_deck_windows():
    fall_start = playback.RISE_START + playback.HALF_PERIOD
    assert fall_start == pytest.approx(3.1 * NS)


def fake_deck(inverting, sinks=("s1",)):
    windows = {"rise": (0.1 * NS, 3.1 * NS), "fall": (3.1 * NS, 6.1 * NS)}
    return playback.Deck("", ["full"], list(sinks), [], 6.1 * NS, windows, inverting)


def buffer_waves(time):
    vin = ramp(time, [(0, 0), (0.1 * NS, 0), (0.2 * NS, SWING), (3.1 * NS, SWING), (3.2 * NS, 0), (6.1 * NS, 0)])
    driver = ramp(time, [(0, 0), (0.3 * NS, 0), (0.5 * NS, SWING), (3.3 * NS, SWING), (3.5 * NS, 0), (6.1 * NS, 0)])
    sink = ramp(time, [(0, 0), (0.4 * NS, 0), (0.8 * NS, SWING), (3.4 * NS, SWING), (3.8 * NS, 0), (6.1 * NS, 0)])
    return vin, driver, sink


def test_buffer_times_by_hand():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, sink = buffer_waves(time)
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": driver, "v(full_s1)": sink}
    result, missing = playback.measure_copy(vectors, fake_deck(False), thresholds(), "full")
    assert missing == []

    # input at 0.15 ns, driver at 0.4 ns, sink at 0.6 ns; 20-80% of a 0.4 ns ramp over derate 0.5
    rise = result["s1/rise"]
    assert rise["stage_delay"] == pytest.approx(0.45 * NS, rel=1e-6)
    assert rise["net_delay"] == pytest.approx(0.2 * NS, rel=1e-6)
    assert rise["slew"] == pytest.approx(0.24 * NS / 0.5, rel=1e-6)

    # 70-30% of the falling ramp
    fall = result["s1/fall"]
    assert fall["stage_delay"] == pytest.approx(0.45 * NS, rel=1e-6)
    assert fall["net_delay"] == pytest.approx(0.2 * NS, rel=1e-6)
    assert fall["slew"] == pytest.approx(0.16 * NS / 0.5, rel=1e-6)


def test_inverter_times_by_hand():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, sink = buffer_waves(time)
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": SWING - driver, "v(full_s1)": SWING - sink}
    result, missing = playback.measure_copy(vectors, fake_deck(True), thresholds(), "full")
    assert missing == []

    # a rising input gives a falling output, measured on the fall thresholds
    assert result["s1/rise"]["stage_delay"] == pytest.approx(0.45 * NS, rel=1e-6)
    assert result["s1/rise"]["slew"] == pytest.approx(0.16 * NS / 0.5, rel=1e-6)
    assert result["s1/fall"]["slew"] == pytest.approx(0.24 * NS / 0.5, rel=1e-6)


def test_buffer_read_as_inverter_is_missing():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, sink = buffer_waves(time)
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": driver, "v(full_s1)": sink}
    result, missing = playback.measure_copy(vectors, fake_deck(True), thresholds(), "full")
    assert result["s1/rise"]["stage_delay"] is None
    assert any("outside the edge's window" in line or "no falling crossing" in line for line in missing)


def test_crossing_past_window_is_missing():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, _ = buffer_waves(time)
    late = ramp(time, [(0, 0), (3.0 * NS, 0), (3.4 * NS, SWING), (6.1 * NS, SWING)])
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": driver, "v(full_s1)": late}
    result, missing = playback.measure_copy(vectors, fake_deck(False), thresholds(), "full")
    assert result["s1/rise"]["stage_delay"] is None
    assert result["s1/rise"]["slew"] is None
    assert any("rise s1:" in line and "outside the edge's window" in line for line in missing)


def test_sink_short_of_slew_level_has_no_slew():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, _ = buffer_waves(time)
    short = ramp(time, [(0, 0), (0.4 * NS, 0), (0.8 * NS, 1.0), (3.4 * NS, 1.0), (3.8 * NS, 0), (6.1 * NS, 0)])
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": driver, "v(full_s1)": short}
    result, missing = playback.measure_copy(vectors, fake_deck(False), thresholds(), "full")
    assert result["s1/rise"]["stage_delay"] is not None
    assert result["s1/rise"]["slew"] is None
    assert any("rise s1 slew" in line for line in missing)


def test_missing_vector_fails():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, _ = buffer_waves(time)
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": driver}
    with pytest.raises(KeyError):
        playback.measure_copy(vectors, fake_deck(False), thresholds(), "full")


# score over unseen samples

def times(value):
    return {"stage_delay": value, "net_delay": value, "slew": value}


def results(pairs):
    """pairs maps sample to (full, reduced) stage delay of sink s1, rising edge."""
    return {
        sample: {"full": {"s1/rise": times(full)}, "document": {"s1/rise": times(other)}}
        for sample, (full, other) in pairs.items()
    }


def test_score_picks_largest_ratio_in_both_orders():
    first = {"random1": (100e-12, 101e-12), "random2": (100e-12, 103e-12)}
    second = {"random2": (100e-12, 103e-12), "random1": (100e-12, 101e-12)}
    for pairs in (first, second):
        found = playback.score(results(pairs), "full", "document", "stage_delay")
        assert found.where == "random2 s1/rise"
        assert found.value == pytest.approx(3e-12 / 5e-12)


def test_score_leaves_out_nominal():
    pairs = {"nominal": (100e-12, 200e-12), "vertex1": (100e-12, 100.5e-12)}
    found = playback.score(results(pairs), "full", "document", "stage_delay")
    assert found.where == "vertex1 s1/rise"
    assert found.value == pytest.approx(0.5e-12 / 5e-12)


@pytest.mark.parametrize("full, other, side", [
    (None, 100e-12, "full"),
    (100e-12, None, "document"),
    (math.nan, 100e-12, "full"),
    (100e-12, math.inf, "document"),
])
def test_score_with_a_missing_time_has_no_figure(full, other, side):
    pairs = {"random1": (100e-12, 100e-12), "random2": (full, other)}
    found = playback.score(results(pairs), "full", "document", "stage_delay")
    assert found.value is None
    assert found.missing == [f"random2 s1/rise stage_delay of {side}"]


def test_score_of_nominal_only_has_no_figure():
    found = playback.score(results({"nominal": (100e-12, 100e-12)}), "full", "document", "stage_delay")
    assert found.value is None
    assert found.missing == ["no unseen sample was measured"]


# samples

def test_samples():
    drawn = playback.samples()
    assert [sample.name for sample in drawn[:2]] == ["nominal", "vertex1"]
    assert len(drawn) == 17
    assert sum(sample.unseen for sample in drawn) == 16
    assert {tuple(abs(x) for x in sample.p) for sample in drawn[1:9]} == {(0.3, 0.3, 0.3)}
    assert len({sample.p for sample in drawn[1:9]}) == 8
    assert all(abs(x) <= 0.3 for sample in drawn[9:] for x in sample.p)
    assert [sample.p for sample in playback.samples()] == [sample.p for sample in drawn]
    assert playback.samples(seed=1)[9].p != drawn[9].p


# cache key

@pytest.fixture
def keyed(tmp_path):
    model = tmp_path / "model.sp"
    model.write_text(".subckt net a b\nR1 a b 1\n.ends\n")
    deck_text = f"* deck\n.include {model}\n.end\n"
    facts = {"version": "ngspice-45", "library": "a" * 64, "spiceinit": {}}
    sample = playback.Sample("random1", (0.1, -0.2, 0.3))
    return model, deck_text, facts, sample


def test_cache_key_repeats(keyed):
    model, deck_text, facts, sample = keyed
    assert playback.cache_key(deck_text, sample, thresholds(), facts) == \
        playback.cache_key(deck_text, sample, thresholds(), dict(facts))


@pytest.mark.parametrize("name, value", [
    ("version", "ngspice-46"),
    ("library", "b" * 64),
    ("spiceinit", {"/home/user/.spiceinit": "set num_threads=4\n"}),
])
def test_cache_key_follows_the_simulator(keyed, name, value):
    model, deck_text, facts, sample = keyed
    before = playback.cache_key(deck_text, sample, thresholds(), facts)
    assert playback.cache_key(deck_text, sample, thresholds(), dict(facts, **{name: value})) != before


def test_cache_key_follows_files_sample_and_thresholds(keyed):
    model, deck_text, facts, sample = keyed
    before = playback.cache_key(deck_text, sample, thresholds(), facts)
    assert playback.cache_key(deck_text, playback.Sample("random1", (0.1, -0.2, 0.29)), thresholds(), facts) != before
    assert playback.cache_key(deck_text, sample, thresholds(derate=0.6), facts) != before
    model.write_text(".subckt net a b\nR1 a b 2\n.ends\n")
    assert playback.cache_key(deck_text, sample, thresholds(), facts) != before


def test_cache_key_of_a_missing_include_fails(keyed, tmp_path):
    _, _, facts, sample = keyed
    deck_text = f".include {tmp_path / 'gone.sp'}\n"
    with pytest.raises(FileNotFoundError, match="gone.sp"):
        playback.cache_key(deck_text, sample, thresholds(), facts)


# deck

CELLS = """* cells
.subckt sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A KAPWR VGND VNB VPB VPWR X w=1
.ends
"""


def test_cell_ports():
    assert playback.cell_ports(CELLS, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1") == \
        ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__lpflow_clkbufkapwr_16"):
        playback.cell_ports(CELLS, "sky130_fd_sc_hd__lpflow_clkbufkapwr_16")


def test_input_ramp_by_hand():
    # 0.1224740 ns between 20% and 80% at derate 0.5 is a full swing of 0.1224740 * 0.5 / 0.6 ns
    rise, fall = thresholds().ramp(library())
    assert rise == pytest.approx(0.1224740 * NS * 0.5 / 0.6)
    assert fall == pytest.approx(0.1224740 * NS * 0.5 / 0.4)


def test_deck_text(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    model = tmp_path / "full.sp"
    model.write_text(".subckt buf1_tt_full drv s1 s2\n.ends\n")
    playback.register_model("buf1_tt_full", model)
    models = {"full": ("buf1_tt_full", ["drv", "s1", "s2"])}
    made = playback.deck(STAGES["buf1"], "tt", library(), ".lib models tt", cells, models, False)
    lines = made.text.splitlines()
    assert "@" not in made.text
    assert "VKAPWR kapwr 0 1.8" in lines and "VVPWR vpwr 0 1.7" in lines and "VVPB vpb 0 1.6" in lines
    assert "Xfull_cell in kapwr vgnd vnb vpb vpwr full_drv sky130_fd_sc_hd__lpflow_clkbufkapwr_1" in lines
    assert "Xfull_net full_drv full_s1 full_s2 buf1_tt_full p_met2={p_met2} p_met3={p_met3} p_met4={p_met4}" in lines
    assert f".include {model}" in lines
    assert made.sinks == ["s1", "s2"]
    assert made.tstop == pytest.approx(6.1 * NS)


def test_deck_of_an_unknown_port_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS.replace(" X w=1", " Z w=1"))
    model = tmp_path / "full.sp"
    model.write_text("")
    playback.register_model("buf1_tt_full", model)
    models = {"full": ("buf1_tt_full", ["drv", "s1"])}
    with pytest.raises(ValueError, match="port Z"):
        playback.deck(STAGES["buf1"], "tt", library(), "", cells, models, False)


# shipped methods

def test_read_shipped(tmp_path):
    path = tmp_path / "shipped.csv"
    path.write_text("# note\nstage,method,gate\nbuf1,document,x\nbuf16,moment,y\n")
    assert playback.read_shipped(path) == {"buf1": "document", "buf16": "moment"}


def test_read_shipped_committed():
    assert set(playback.read_shipped()) == {"buf1", "buf16"}


def test_read_shipped_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="gone.csv"):
        playback.read_shipped(tmp_path / "gone.csv")
    path = tmp_path / "shipped.csv"
    path.write_text("stage,method\nbuf1,document\nbuf16 moment\n")
    with pytest.raises(ValueError, match="shipped.csv:3"):
        playback.read_shipped(path)
    path.write_text("stage,method\nbuf1,nokit\n")
    with pytest.raises(ValueError, match="shipped.csv:2"):
        playback.read_shipped(path)


# select

def figures(document):
    """document maps (stage, corner) to its three gated ratios; the moment method meets every gate."""
    result = {}
    for stage in ("buf1", "buf16"):
        for corner in cli.CORNER_NAMES:
            values = document.get((stage, corner), (0.1, 0.1, 0.1))
            row = {f"moment_{gate}": 0.01 for gate in bench.GATES}
            row.update({f"document_{gate}": value for gate, value in zip(bench.GATES, values) if value is not None})
            result[(stage, corner)] = row
    return result


def select(monkeypatch, tmp_path, document, check=False, failed=()):
    shipped = tmp_path / "shipped.csv"
    monkeypatch.setattr(playback, "SHIPPED", shipped)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli, "run_set", lambda stages, corners, no_cache: (figures(document), list(failed)))
    argv = ["select", "--stages", "buf1", "buf16"] + (["--check"] if check else [])
    return cli.main(argv), shipped


def test_select_ships_document_within_gates(monkeypatch, tmp_path, capsys):
    code, shipped = select(monkeypatch, tmp_path, {("buf16", "ff"): (1.0, 1.0, 1.0)})
    assert code == 0
    assert playback.read_shipped(shipped) == {"buf1": "document", "buf16": "document"}
    assert "miss:" not in capsys.readouterr().out


def test_select_falls_back_just_past_the_bound(monkeypatch, tmp_path, capsys):
    code, shipped = select(monkeypatch, tmp_path, {("buf16", "ss"): (0.2, 1.0001, 0.2)})
    assert code == 0
    assert playback.read_shipped(shipped) == {"buf1": "document", "buf16": "moment"}
    out = capsys.readouterr().out
    assert "miss:document_method:buf16  wire_delay_error_ratio 1.000 of its bound at ss" in out


@pytest.mark.parametrize("first, second, corner", [((1.2, 0.1, 0.1), (1.5, 0.1, 0.1), "ss"),
                                                   ((1.5, 0.1, 0.1), (1.2, 0.1, 0.1), "tt")])
def test_select_names_the_worst_corner_in_both_orders(monkeypatch, tmp_path, capsys, first, second, corner):
    code, _ = select(monkeypatch, tmp_path, {("buf1", "tt"): first, ("buf1", "ss"): second})
    assert code == 0
    assert f"miss:document_method:buf1  delay_error_ratio 1.500 of its bound at {corner}" in capsys.readouterr().out


def test_select_counts_a_missing_figure_as_a_miss(monkeypatch, tmp_path):
    code, shipped = select(monkeypatch, tmp_path, {("buf1", "ff"): (0.1, None, 0.1)})
    assert code == 0
    assert playback.read_shipped(shipped)["buf1"] == "moment"


def test_select_fails_on_a_failed_bench(monkeypatch, tmp_path):
    code, shipped = select(monkeypatch, tmp_path, {}, failed=["buf1 at ss: exit 1"])
    assert code == 1
    assert not shipped.exists()


def test_select_check(monkeypatch, tmp_path):
    code, shipped = select(monkeypatch, tmp_path, {})
    assert code == 0
    assert select(monkeypatch, tmp_path, {}, check=True)[0] == 0
    assert select(monkeypatch, tmp_path, {("buf1", "tt"): (2.0, 0.1, 0.1)}, check=True)[0] == 1
    shipped.unlink()
    assert select(monkeypatch, tmp_path, {}, check=True)[0] == 1


# model files per corner

def test_model_paths_per_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    stage = STAGES["buf1"]
    case = nets.read_case(ROOT / stage.case)
    written = {}
    for corner in ("tt", "ss"):
        kitcorner = kit.load_corner(corner, cells=(SINK_CELL,))
        netlist = build(case, kitcorner.tech, kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
        written[corner] = bench.write_models(stage, corner, netlist, reduce(netlist))
    for corner, models in written.items():
        for method, (name, _) in models.items():
            path = Path(playback.models_paths({method: (name, None)})[0])
            assert path == tmp_path / "build" / "models" / corner / "buf1" / f"{method}.sp"
            assert name == f"buf1_{corner}_{method}"
            assert f".subckt {name} " in path.read_text()
    assert set(written["tt"]) == {"full", "document", "moment"}
    for method in ("document", "moment"):
        tt = (tmp_path / "build/models/tt/buf1" / f"{method}.sp").read_text().replace("buf1_tt_", "")
        ss = (tmp_path / "build/models/ss/buf1" / f"{method}.sp").read_text().replace("buf1_ss_", "")
        assert tt != ss
