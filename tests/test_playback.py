import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from adpole import bench, kit, nets, playback, shipped
from adpole.netlist import build
from adpole.reduce import reduce
from adpole.stages import SG13G2_STAGES, SINK_CELL, SINK_PIN, STAGES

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
    assert fall_start == pytest.approx(3.1 * NS, rel=1e-6, abs=0)


def fake_deck(inverting, sinks=("s1",)):
    windows = {"rise": (0.1 * NS, 3.1 * NS), "fall": (3.1 * NS, 6.1 * NS)}
    return playback.Deck("", ["full"], list(sinks), 6.1 * NS, windows, inverting, "cell", [])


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
    assert rise["stage_delay"] == pytest.approx(0.45 * NS, rel=1e-6, abs=0)
    assert rise["net_delay"] == pytest.approx(0.2 * NS, rel=1e-6, abs=0)
    assert rise["slew"] == pytest.approx(0.24 * NS / 0.5, rel=1e-6, abs=0)

    # 70-30% of the falling ramp
    fall = result["s1/fall"]
    assert fall["stage_delay"] == pytest.approx(0.45 * NS, rel=1e-6, abs=0)
    assert fall["net_delay"] == pytest.approx(0.2 * NS, rel=1e-6, abs=0)
    assert fall["slew"] == pytest.approx(0.16 * NS / 0.5, rel=1e-6, abs=0)


def test_inverter_times_by_hand():
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, sink = buffer_waves(time)
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": SWING - driver, "v(full_s1)": SWING - sink}
    result, missing = playback.measure_copy(vectors, fake_deck(True), thresholds(), "full")
    assert missing == []

    # a rising input gives a falling output, measured on the fall thresholds
    assert result["s1/rise"]["stage_delay"] == pytest.approx(0.45 * NS, rel=1e-6, abs=0)
    assert result["s1/rise"]["slew"] == pytest.approx(0.16 * NS / 0.5, rel=1e-6, abs=0)
    assert result["s1/fall"]["slew"] == pytest.approx(0.24 * NS / 0.5, rel=1e-6, abs=0)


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
    """pairs maps sample to (full, reduced) times of sink s1, rising edge, as the bench's frame holds them."""
    rows = []
    for sample, (full, other) in pairs.items():
        for copy, value in (("full", full), ("document", other)):
            value = math.nan if value is None else value
            rows.append((sample, *(0.0,) * 6, copy, "s1", "rise", value, value, value))
    return pd.DataFrame(rows, columns=list(playback.COLUMNS))


def test_score_picks_largest_ratio_in_both_orders():
    first = {"random1": (100e-12, 101e-12), "random2": (100e-12, 103e-12)}
    second = {"random2": (100e-12, 103e-12), "random1": (100e-12, 101e-12)}
    for pairs in (first, second):
        found = playback.score(results(pairs), "full", "document", "stage_delay")
        assert found.where == "random2 s1/rise"
        assert found.value == pytest.approx(3e-12 / 5e-12, rel=1e-6, abs=0)


def test_score_leaves_out_nominal():
    pairs = {"nominal": (100e-12, 200e-12), "vertex1": (100e-12, 100.5e-12)}
    found = playback.score(results(pairs), "full", "document", "stage_delay")
    assert found.where == "vertex1 s1/rise"
    assert found.value == pytest.approx(0.5e-12 / 5e-12, rel=1e-6, abs=0)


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

def test_samples_unseen_and_fixed():
    drawn = playback.samples()
    assert [sample.name for sample in drawn[:2]] == ["nominal", "factorial1"]
    assert sum(sample.unseen for sample in drawn) == len(drawn) - 1
    assert playback.samples(seed=1)[-1].p != drawn[-1].p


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
    assert rise == pytest.approx(0.1224740 * NS * 0.5 / 0.6, rel=1e-6, abs=0)
    assert fall == pytest.approx(0.1224740 * NS * 0.5 / 0.4, rel=1e-6, abs=0)


def models_in(tmp_path, ports=("drv", "s1", "s2")):
    model = tmp_path / "full.sp"
    model.write_text(f".subckt buf1_tt_full {' '.join(ports)}\n.ends\n")
    return model, {"full": playback.Model("buf1_tt_full", ports, model)}


def test_deck_text(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    model, models = models_in(tmp_path)
    made = playback.deck(STAGES["buf1"], "tt", library(), ".lib models tt", cells, models)
    lines = made.text.splitlines()
    assert "@" not in made.text
    assert "VKAPWR kapwr 0 1.8" in lines and "VVPWR vpwr 0 1.7" in lines and "VVPB vpb 0 1.6" in lines
    assert "Xfull_cell in kapwr vgnd vnb vpb vpwr full_drv sky130_fd_sc_hd__lpflow_clkbufkapwr_1" in lines
    assert ("Xfull_net full_drv full_s1 full_s2 buf1_tt_full w_met2={w_met2} w_met3={w_met3} w_met4={w_met4} "
            "t_met2={t_met2} t_met3={t_met3} t_met4={t_met4}") in lines
    assert f".include {model}" in lines
    assert playback.OPTIONS in lines
    assert ".tran 1p 6.1e-09 0 2p" in lines
    assert made.sinks == ["s1", "s2"]
    assert made.tstop == pytest.approx(6.1 * NS, rel=1e-6, abs=0)


def test_deck_of_an_unknown_port_fails(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS.replace(" X w=1", " Z w=1"))
    _, models = models_in(tmp_path)
    with pytest.raises(ValueError, match="port Z"):
        playback.deck(STAGES["buf1"], "tt", library(), "", cells, models)


def test_options_reach_deck_key_and_log(tmp_path, monkeypatch, keyed):
    _, _, facts, sample = keyed
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    _, models = models_in(tmp_path)
    logged = []

    def state():
        made = playback.deck(STAGES["buf1"], "tt", library(), "", cells, models)
        logged.clear()
        bench.log_deck(made, tmp_path / "stage.sp", logged.append)
        return made.text, playback.cache_key(made.text, sample, thresholds(), facts), logged[0]

    before = state()
    monkeypatch.setattr(playback, "OPTIONS", ".options klu method=trap reltol=1e-4")
    after = state()
    assert ".options klu method=trap reltol=1e-4" in after[0] and "method=trap" not in before[0]
    assert after[1] != before[1]
    assert "method=trap" in after[2] and "method=gear" in before[2]


# files at any depth

def nested(tmp_path):
    """A deck that reaches a model card three includes down, through a .lib section."""
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "top.spice").write_text(
        ".lib tt\n.include corners/tt.spice\n.endl tt\n.lib ss\n.include corners/ss.spice\n.endl ss\n")
    (tmp_path / "lib" / "corners").mkdir()
    (tmp_path / "lib" / "corners" / "tt.spice").write_text('.include "../cards/nfet.spice"\n')
    (tmp_path / "lib" / "corners" / "ss.spice").write_text("* ss\n")
    (tmp_path / "lib" / "cards").mkdir()
    card = tmp_path / "lib" / "cards" / "nfet.spice"
    card.write_text(".model nfet nmos vth0=0.45\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path / 'lib' / 'top.spice'} tt\n.temp 25\n")
    return f"* deck\n.include {header}\n.end\n", card


def test_deck_files_follow_every_depth_and_only_the_section(tmp_path):
    text, card = nested(tmp_path)
    found = [(path.name, section) for path, section in playback.deck_files(text)]
    assert found == [("header.spice", None), ("top.spice", "tt"), ("tt.spice", None), ("nfet.spice", None)]


def test_cache_key_follows_a_third_level_include(tmp_path, keyed):
    _, _, facts, sample = keyed
    text, card = nested(tmp_path)
    before = playback.cache_key(text, sample, thresholds(), facts)
    card.write_text(".model nfet nmos vth0=0.46\n")
    assert playback.cache_key(text, sample, thresholds(), facts) != before


def test_cache_key_follows_contents_not_paths(tmp_path, keyed):
    _, _, facts, sample = keyed
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "header.spice").write_text(".temp 25\n")
    key = [playback.cache_key(f".include {tmp_path / folder / 'header.spice'}\n", sample, thresholds(), facts)
           for folder in ("one", "two")]
    assert key[0] == key[1]
    (tmp_path / "two" / "header.spice").write_text(".temp 26\n")
    assert playback.cache_key(f".include {tmp_path / 'two' / 'header.spice'}\n", sample, thresholds(), facts) != key[0]


def test_deck_files_name_a_missing_section(tmp_path):
    text, _ = nested(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(header.read_text().replace("top.spice tt", "top.spice ff"))
    with pytest.raises(FileNotFoundError, match="section .lib ff"):
        playback.deck_files(text)
    header.write_text(f".include {tmp_path / 'gone.spice'}\n")
    with pytest.raises(FileNotFoundError, match="gone.spice"):
        playback.deck_files(text)


# supplies

DECK_SUPPLIES = """* deck
Xfull_cell in kapwr vgnd vnb vpb vpwr full_drv sky130_fd_sc_hd__lpflow_clkbufkapwr_1
Xdoc_cell in vpwr vgnd vnb vpb vpwr doc_drv sky130_fd_sc_hd__lpflow_clkbufkapwr_1
Xfull_net full_drv full_s1 buf1_tt_full
"""
PORTS = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_supply_nodes_as_written():
    found = playback.supply_nodes(DECK_SUPPLIES, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", PORTS)
    assert ("Xfull_cell", "KAPWR", "kapwr") in found
    assert ("Xdoc_cell", "KAPWR", "vpwr") in found
    assert len(found) == 10
    with pytest.raises(ValueError, match="no instance"):
        playback.supply_nodes(DECK_SUPPLIES, "sky130_fd_sc_hd__lpflow_clkbufkapwr_16", PORTS)
    with pytest.raises(ValueError, match="has 7 nodes"):
        playback.supply_nodes(DECK_SUPPLIES, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", PORTS[:-1])


def test_rail_error_picks_the_worst_in_both_orders():
    voltage_map = {"KAPWR": 1.8, "VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    low_kapwr = {"kapwr": 1.3, "vpwr": 1.79, "vpb": 1.8, "vgnd": 0.0, "vnb": 0.002}
    connections = playback.supply_nodes(DECK_SUPPLIES, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", PORTS)
    for order in (connections, connections[::-1]):
        where, worst = playback.rail_error(low_kapwr, order, voltage_map)
        assert where == "Xfull_cell KAPWR at kapwr"
        assert worst * 1e3 == pytest.approx(500.0, rel=1e-9, abs=0)
    low_vnb = dict(low_kapwr, kapwr=1.8)
    for order in (connections, connections[::-1]):
        where, worst = playback.rail_error(low_vnb, order, voltage_map)
        assert worst * 1e3 == pytest.approx(10.0, rel=1e-9, abs=0)
        assert "VPWR at vpwr" in where


def test_rail_error_without_a_node_fails():
    connections = [("Xfull_cell", "KAPWR", "kapwr")]
    with pytest.raises(KeyError, match="kapwr"):
        playback.rail_error({}, connections, {"KAPWR": 1.8})
    with pytest.raises(KeyError, match="KAPWR"):
        playback.rail_error({"kapwr": 1.8}, connections, {})


def test_supply_charge_by_hand():
    time = np.linspace(0.0, 2 * NS, 201)
    vectors = {"time": time, "i(vkapwr)": np.where(time < NS, -2e-3, 0.0), "i(vvpwr)": np.full(201, -1e-6),
               "i(vvpb)": np.zeros(201)}
    charge = playback.supply_charge(vectors, (0.0, 2 * NS))
    assert charge["KAPWR"] * 1e15 == pytest.approx(2e-3 * 0.995 * NS * 1e15, rel=1e-9, abs=0)
    assert charge["VPWR"] * 1e15 == pytest.approx(2e-6 * NS * 1e15, rel=1e-9, abs=0)
    assert playback.kapwr_share(charge) == pytest.approx(1.99e-3 / (1.99e-3 + 2e-6), rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="no charge"):
        playback.kapwr_share({"KAPWR": 0.0, "VPWR": 0.0, "VPB": 0.0})


# shipped methods

def test_read_shipped_committed():
    assert set(shipped.read_shipped()) == set(STAGES) | set(SG13G2_STAGES)


# model files per corner

def test_model_paths_per_corner(tmp_path):
    stage = STAGES["buf1"]
    case = nets.read_case(ROOT / stage.case)
    written = {}
    for corner in ("tt", "ss"):
        kitcorner = kit.load_corner(corner, cells=(SINK_CELL,))
        netlist = build(case, kitcorner.tech, kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
        written[corner] = bench.write_models(stage, corner, netlist, reduce(netlist), root=tmp_path)
    for corner, (models, first) in written.items():
        for method, model in models.items():
            assert model.path == tmp_path / "build" / "models" / corner / "buf1" / f"{method}.sp"
            assert model.subcircuit == f"buf1_{corner}_{method}"
            assert f".subckt {model.subcircuit} " in model.path.read_text()
        for method, model in first.items():
            assert model.path == tmp_path / "build" / "models" / corner / "buf1" / f"{method}_first.sp"
            assert model.subcircuit == f"buf1_{corner}_{method}_first"
            assert "Taylor terms of order 1" in model.path.read_text()


# thresholds that all differ

def library_apart():
    """Input, output and slew thresholds that all differ, so reading one for another moves a time."""
    return SimpleNamespace(
        voltage_map={"KAPWR": SWING, "VPWR": SWING, "VPB": SWING},
        input_threshold_pct_rise=40.0,
        input_threshold_pct_fall=45.0,
        output_threshold_pct_rise=60.0,
        output_threshold_pct_fall=55.0,
        slew_lower_threshold_pct_rise=10.0,
        slew_upper_threshold_pct_rise=90.0,
        slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0,
    )


@pytest.mark.parametrize("inverting", [False, True])
def test_thresholds_apart_by_hand(inverting):
    time = np.linspace(0, 6.1 * NS, 6101)
    vin, driver, sink = buffer_waves(time)
    if inverting:
        driver, sink = SWING - driver, SWING - sink
    vectors = {"time": time, "v(in)": vin, "v(full_drv)": driver, "v(full_s1)": sink}
    found, missing = playback.measure_copy(vectors, fake_deck(inverting), playback.Thresholds.from_library(
        library_apart()), "full")
    assert missing == []

    # input ramps over 0.1 ns, driver over 0.2 ns, sink over 0.4 ns, each edge starting at the times below
    input_at = {"rise": 0.1 + 0.40 * 0.1, "fall": 3.1 + (1 - 0.45) * 0.1}
    for edge, start_driver, start_sink in (("rise", 0.3, 0.4), ("fall", 3.3, 3.4)):
        output_rising = (edge == "rise") != inverting
        level = 0.60 if output_rising else 0.55
        low, high = (0.10, 0.90) if output_rising else (0.20, 0.80)
        share = level if output_rising else 1 - level
        sink_at = start_sink + share * 0.4
        driver_at = start_driver + share * 0.2
        times = found[f"s1/{edge}"]
        assert times["stage_delay"] / NS == pytest.approx(sink_at - input_at[edge], rel=1e-6, abs=0)
        assert times["net_delay"] / NS == pytest.approx(sink_at - driver_at, rel=1e-6, abs=0)
        assert times["slew"] / NS == pytest.approx((high - low) * 0.4, rel=1e-6, abs=0)


# the sample loop

class FakeSession:
    """Answers every vector of a paired transient, with each copy's driver pin and sink later by offsets of its own."""

    def __init__(self, offsets, driver_offsets=None):
        self.offsets = offsets
        self.driver_offsets = driver_offsets or {}
        self.commands = []
        self.runs = 0

    def command(self, text):
        self.commands.append(text)
        if text == "run":
            self.runs += 1

    def vector(self, name):
        time = np.linspace(0, 6.1 * NS, 6101)
        vin, driver, sink = buffer_waves(time)
        if name == "time":
            return time
        if name == "v(in)":
            return vin
        if name.startswith("i("):
            return np.interp(time, [0.0, 1 * NS, 2 * NS, 3 * NS], [0.0, 0.0, -2e-4, 0.0])
        copy, node = name[2:-1].split("_", 1)
        if node == "drv":
            return np.interp(time - self.driver_offsets.get(copy, 0.0) * NS, time, driver)
        return np.interp(time - self.offsets[copy] * NS, time, sink)


def loop(tmp_path, offsets, sample_list, use_cache=False, driver_offsets=None):
    made = playback.Deck("* deck", list(offsets), ["s1"], 6.1 * NS,
                         {"rise": (0.1 * NS, 3.1 * NS), "fall": (3.1 * NS, 6.1 * NS)}, False, "cell", [])
    session = FakeSession(offsets, driver_offsets)
    facts = {"version": "ngspice-45", "library": "a" * 64, "spiceinit": ""}
    frame, charges, timing = playback.run_samples(session, made, thresholds(), sample_list, facts, tmp_path,
                                                  use_cache, lambda text: None)
    return frame, charges, session


def test_each_copy_is_measured_on_its_own_waves(tmp_path):
    sample_list = playback.samples()[:3]
    unseen = sample_list[1].name
    for offsets in ({"full": 0.0, "document": 0.01}, {"document": 0.01, "full": 0.0}):
        frame, _, session = loop(tmp_path, offsets, sample_list, driver_offsets={"document": 0.004})
        assert session.runs == 3
        assert session.commands[:7] == ["alterparam w_met2=0.0", "alterparam w_met3=0.0", "alterparam w_met4=0.0",
                                         "alterparam t_met2=0.0", "alterparam t_met3=0.0", "alterparam t_met4=0.0",
                                         "reset"]
        delays = frame.set_index(["sample", "copy", "sink", "edge"])["stage_delay"]
        assert (delays[unseen, "document", "s1", "rise"] - delays[unseen, "full", "s1", "rise"]) / NS == \
            pytest.approx(0.01, rel=1e-6, abs=0)
        net = frame.set_index(["sample", "copy", "sink", "edge"])["net_delay"]
        assert (net[unseen, "document", "s1", "fall"] - net[unseen, "full", "s1", "fall"]) / NS == \
            pytest.approx(0.006, rel=1e-6, abs=0)
        found = playback.score(frame, "full", "document", "stage_delay")
        assert found.value == pytest.approx(0.01 / (0.05 * 0.45), rel=1e-6, abs=0)
        assert playback.score(frame, "document", "full", "stage_delay").value > 0


def test_sample_loop_reads_back_its_cache(tmp_path):
    sample_list = playback.samples()[:2]
    first, charges, _ = loop(tmp_path, {"full": 0.0, "document": 0.02}, sample_list)
    again, charges_again, session = loop(tmp_path, {"full": 0.0, "document": 0.02}, sample_list, use_cache=True)
    assert session.runs == 0
    pd.testing.assert_frame_equal(first, again)
    assert charges == charges_again
    assert charges["nominal"]["KAPWR"] * 1e15 == pytest.approx(200.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble", [
    lambda text: text[:-5],
    lambda text: text.replace('"slew"', '"slow"'),
    lambda text: text.replace('"supply_charge"', '"charge"'),
    lambda text: "",
])
def test_garbled_cache_file_fails(tmp_path, garble):
    sample_list = playback.samples()[:1]
    loop(tmp_path, {"full": 0.0, "document": 0.02}, sample_list)
    (path,) = tmp_path.glob("*.json")
    path.write_text(garble(path.read_text()))
    with pytest.raises(playback.CacheError, match=path.name):
        loop(tmp_path, {"full": 0.0, "document": 0.02}, sample_list, use_cache=True)


def interrupted_write(monkeypatch):
    """Path.write_text that writes half its text and is then interrupted."""
    def half(path, text, *args, **kwargs):
        with open(path, "w") as handle:
            handle.write(text[:len(text) // 2])
        raise KeyboardInterrupt

    monkeypatch.setattr(Path, "write_text", half)


def test_interrupted_cache_write_leaves_no_file(tmp_path, monkeypatch):
    interrupted_write(monkeypatch)
    with pytest.raises(KeyboardInterrupt):
        loop(tmp_path, {"full": 0.0, "document": 0.02}, playback.samples()[:1])
    assert list(tmp_path.iterdir()) == []

    target = tmp_path / "whole.json"
    with pytest.raises(KeyboardInterrupt):
        playback.write_whole(target, "{}")
    assert list(tmp_path.iterdir()) == []
    monkeypatch.undo()
    playback.write_whole(target, '{"a": 1}')
    assert [path.name for path in tmp_path.iterdir()] == ["whole.json"]
    assert target.read_text() == '{"a": 1}'
