import re
from pathlib import Path

import pandas as pd
import pytest

from adpole import kit, nets, playback, spef, sta
from adpole.netlist import build
from adpole.playback import Sample
from adpole.stages import SG13G2_STAGES, SINK_CELL, SINK_PIN, STAGES
from adpole.sta import StaError
from liberty_cuts import SGINV8_TYP

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def frame(rows):
    """Playback rows of the full net: (sample, sink, edge, stage delay in ps)."""
    return pd.DataFrame(
        [(sample, *(0.0,) * 6, "full", sink, edge, delay * PS, 1 * PS, 50 * PS) for sample, sink, edge, delay in rows]
        + [(sample, *(0.0,) * 6, "document", sink, edge, 1.0, 1.0, 1.0) for sample, sink, edge, _ in rows],
        columns=list(playback.COLUMNS))


PINS = {"n11": "sink0/A", "n15": "sink1/A"}


def arrivals(values, calculator="dmp_ceff_elmore"):
    return {(sample, calculator, pin, edge): value * PS for (sample, pin, edge), value in values.items()}


# worst-of selection

@pytest.mark.parametrize("slow", ["n11", "n15"])
def test_worst_path_in_both_orders(slow):
    fast = "n15" if slow == "n11" else "n11"
    played = frame([("nominal", "n11", "rise", 400.0), ("nominal", "n15", "rise", 400.0)])
    timed = arrivals({("nominal", PINS[slow], "rise"): 420.0, ("nominal", PINS[fast], "rise"): 408.0})
    worst = sta.compare(played, timed, False, PINS, calculators=("dmp_ceff_elmore",))["dmp_ceff_elmore"]
    assert worst.value == pytest.approx(5.0, rel=1e-9, abs=0)
    assert worst.where.startswith(f"nominal in to {PINS[slow]}, rise input")


@pytest.mark.parametrize("first, second", [("nominal", "vertex1"), ("vertex1", "nominal")])
def test_worst_sample_in_both_orders(first, second):
    played = frame([(first, "n11", "fall", 300.0), (second, "n11", "fall", 300.0)])
    timed = arrivals({(first, "sink0/A", "fall"): 297.0, (second, "sink0/A", "fall"): 309.0})
    worst = sta.compare(played, timed, False, PINS, calculators=("dmp_ceff_elmore",))["dmp_ceff_elmore"]
    assert worst.value == pytest.approx(3.0, rel=1e-9, abs=0)
    assert worst.where.startswith(f"{second} in to sink0/A")


def test_each_calculator_has_its_own_worst():
    played = frame([("nominal", "n11", "rise", 400.0), ("nominal", "n11", "fall", 300.0)])
    timed = arrivals({("nominal", "sink0/A", "rise"): 404.0, ("nominal", "sink0/A", "fall"): 300.0})
    timed.update(arrivals({("nominal", "sink0/A", "rise"): 400.0, ("nominal", "sink0/A", "fall"): 306.0}, "arnoldi"))
    worst = sta.compare(played, timed, False, PINS)
    assert worst["dmp_ceff_elmore"].value == pytest.approx(1.0, rel=1e-9, abs=0)
    assert "rise input" in worst["dmp_ceff_elmore"].where
    assert worst["arnoldi"].value == pytest.approx(2.0, rel=1e-9, abs=0)
    assert "fall input" in worst["arnoldi"].where


def test_inverting_stage_reads_the_other_edge_at_the_sink():
    played = frame([("nominal", "n11", "rise", 200.0), ("nominal", "n11", "fall", 300.0)])
    timed = arrivals({("nominal", "sink0/A", "fall"): 210.0, ("nominal", "sink0/A", "rise"): 300.0})
    worst = sta.compare(played, timed, True, PINS, calculators=("dmp_ceff_elmore",))["dmp_ceff_elmore"]
    assert worst.value == pytest.approx(5.0, rel=1e-9, abs=0)
    assert "rise input" in worst.where
    buffer = sta.compare(played, timed, False, PINS, calculators=("dmp_ceff_elmore",))["dmp_ceff_elmore"]
    assert buffer.value == pytest.approx(50.0, rel=1e-9, abs=0)


# missing and garbled inputs

def test_path_missing_from_opensta_fails_with_its_name():
    played = frame([("nominal", "n11", "rise", 400.0), ("nominal", "n15", "rise", 400.0)])
    timed = arrivals({("nominal", "sink0/A", "rise"): 400.0})
    with pytest.raises(StaError, match="no arrival for path nominal in to sink1/A, rise input"):
        sta.compare(played, timed, False, PINS, calculators=("dmp_ceff_elmore",))


def test_path_missing_from_playback_fails_with_its_name():
    played = frame([("nominal", "n11", "rise", 400.0)])
    timed = arrivals({("nominal", "sink0/A", "rise"): 400.0, ("vertex1", "sink0/A", "rise"): 401.0})
    with pytest.raises(StaError, match="vertex1 sink0/A rise at the sink"):
        sta.compare(played, timed, False, PINS, calculators=("dmp_ceff_elmore",))


def test_unmeasured_playback_time_fails_with_its_name():
    played = frame([("nominal", "n11", "rise", float("nan"))])
    timed = arrivals({("nominal", "sink0/A", "rise"): 400.0})
    with pytest.raises(StaError, match="path in to sink0/A \\(rise input\\) at nominal"):
        sta.compare(played, timed, False, PINS, calculators=("dmp_ceff_elmore",))


def test_unknown_sink_fails():
    played = frame([("nominal", "n99", "rise", 400.0)])
    with pytest.raises(StaError, match="sink n99"):
        sta.compare(played, {}, False, PINS)


def test_arrivals_parse():
    text = ("adpole arrival nominal arnoldi sink0/A r 0.400075734:0.400075734 f 0.279759020:0.279759020\n"
            "\n")
    parsed = sta.parse_arrivals(text)
    assert parsed[("nominal", "arnoldi", "sink0/A", "rise")] / PS == pytest.approx(400.075734, rel=1e-12, abs=0)
    assert parsed[("nominal", "arnoldi", "sink0/A", "fall")] / PS == pytest.approx(279.759020, rel=1e-12, abs=0)


def test_arrival_that_does_not_parse_fails_with_its_name():
    text = "adpole arrival vertex3 dmp_ceff_elmore sink2/A r ---:--- f 0.28:0.28\n"
    with pytest.raises(StaError, match=":1: rise arrival of vertex3 dmp_ceff_elmore sink2/A does not parse"):
        sta.parse_arrivals(text)


def test_report_line_that_does_not_parse_fails():
    text = "adpole arrival nominal arnoldi sink0/A r 0.4:0.4 f 0.28:0.28\nNo paths found.\n"
    with pytest.raises(StaError, match=":2: line does not parse: 'No paths found.'"):
        sta.parse_arrivals(text)


def test_arrival_given_twice_fails():
    line = "adpole arrival nominal arnoldi sink0/A r 0.4:0.4 f 0.28:0.28\n"
    with pytest.raises(StaError, match="reported twice"):
        sta.parse_arrivals(line + line)


# logs

def test_warning_line_in_a_captured_log_fails():
    log = ("adpole arrival nominal arnoldi sink0/A r 0.4:0.4 f 0.28:0.28\n"
           "Warning 1654: n.spef line 123, node clk:w9_2 not a pin or net:number\n")
    assert sta.problems(log) == ["Warning 1654: n.spef line 123, node clk:w9_2 not a pin or net:number"]
    assert sta.problems("Error: stage.tcl, 8 couldn't read file") != []


def test_failed_driver_solve_is_a_problem_named_by_its_sample_and_calculator():
    log = ("adpole timing nominal dmp_ceff_elmore\n"
           "adpole arrival nominal dmp_ceff_elmore sink0/A r 0.4:0.4 f 0.28:0.28\n"
           "adpole timing factorial6 dmp_ceff_elmore\n"
           "delay_calc: DMP failed - eqn eval failed: ceff < 0 c2=0.010 rpi=0.429 c1=0.470 rd=0.190\n"
           "adpole arrival factorial6 dmp_ceff_elmore sink0/A r 0.5:0.5 f 0.38:0.38\n")
    assert sta.problems(log) == ["factorial6 dmp_ceff_elmore: delay_calc: DMP failed - eqn eval failed: ceff < 0 "
                                 "c2=0.010 rpi=0.429 c1=0.470 rd=0.190"]
    clean = log.replace("delay_calc: DMP failed - eqn eval failed: ceff < 0 c2=0.010 rpi=0.429 c1=0.470 rd=0.190\n", "")
    assert sta.problems(clean) == []
    assert len(sta.parse_arrivals(clean)) == 4


def test_garbled_timing_line_does_not_parse():
    with pytest.raises(StaError, match="line does not parse: 'adpole timing factorial6'"):
        sta.parse_arrivals("adpole timing factorial6\n")


def test_clean_log_passes():
    assert sta.problems("adpole arrival nominal arnoldi sink0/A r 0.4:0.4 f 0.28:0.28\n") == []


@pytest.fixture(scope="module")
def buf1():
    stage = STAGES["buf1"]
    kitcorner = kit.load_corner("tt", cells=(stage.driver, SINK_CELL))
    case = nets.read_case(ROOT / stage.case)
    netlist = build(case, kitcorner.tech, kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)])
    return stage, kitcorner, case, netlist, sta.stage_terminals(stage, case, kitcorner.library)


def test_opensta_warning_fails_the_run(tmp_path, buf1):
    stage, kitcorner, case, netlist, ends = buf1
    path = spef.write(tmp_path / "nominal.spef", case, netlist, (0.0,) * 6, ends, "buf1")
    text = path.read_text().replace("*RES\n", "// a node OpenSTA cannot place\n999 clk:stray 0.001\n\n*RES\n")
    path.write_text(text)
    with pytest.raises(StaError, match="exited with 0 and printed 1 warning, error or failure lines(.|\n)*Warning"):
        sta.time_stage(stage, ends, kitcorner.library.path, {"nominal": path}, tmp_path / "run")


def test_missing_liberty_fails(tmp_path, buf1):
    stage, _, _, _, ends = buf1
    with pytest.raises(StaError, match="no Liberty at"):
        sta.time_stage(stage, ends, tmp_path / "absent.lib", {}, tmp_path / "run")


def test_clean_run_times_every_sink_and_rereads_each_spef(tmp_path, buf1):
    stage, kitcorner, case, netlist, ends = buf1
    samples = [Sample("nominal", (0.0,) * 6), Sample("vertex8", (0.3, 0.3, 0.3, 0.0, 0.0, 0.0)), Sample("again", (0.0,) * 6)]
    paths = {sample.name: spef.write(tmp_path / f"{sample.name}.spef", case, netlist, sample.p, ends, "buf1")
             for sample in samples}
    timing = sta.time_stage(stage, ends, kitcorner.library.path, paths, tmp_path / "run")
    assert len(timing.arrivals) == 3 * 2 * 4 * 2
    for calculator in sta.CALCULATORS:
        for edge in ("rise", "fall"):
            nominal = timing.arrivals[("nominal", calculator, "sink3/A", edge)]
            assert timing.arrivals[("again", calculator, "sink3/A", edge)] == nominal
            assert timing.arrivals[("vertex8", calculator, "sink3/A", edge)] != nominal
    assert timing.arrivals[("nominal", "arnoldi", "sink3/A", "rise")] != \
        timing.arrivals[("nominal", "dmp_ceff_elmore", "sink3/A", "rise")]


def table_block(liberty, cell, table):
    text = Path(liberty).read_text()
    start = text.index(f'cell ("{cell}")')
    return text[text.index(f"{table} (", start):]


def table_index(liberty, cell, table):
    block = table_block(liberty, cell, table)
    return [float(x) for x in re.search(r'index_2\("([^"]+)"\)', block).group(1).split(",")]


def table_value(liberty, cell, table, transition_ns, load_pf):
    """The entry of a Liberty table at one of its own index points, read from the file."""
    block = table_block(liberty, cell, table)
    index_1 = [float(x) for x in re.search(r'index_1\("([^"]+)"\)', block).group(1).split(",")]
    index_2 = [float(x) for x in re.search(r'index_2\("([^"]+)"\)', block).group(1).split(",")]
    values = re.search(r'values\(([^;]+)\);', block).group(1)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]
    return rows[index_1.index(transition_ns)][index_2.index(load_pf)]


def test_lumped_arrival_equals_the_table_at_an_index_point(tmp_path, buf1):
    stage, kitcorner, case, _, ends = buf1
    liberty = kitcorner.library.path
    load_pf = 0.0080910600
    result = sta.lumped_arrivals(stage, ends, liberty, [("point", load_pf * 1e-12)], tmp_path)
    rise = table_value(liberty, stage.driver, "cell_rise", 0.1224740, load_pf)
    fall = table_value(liberty, stage.driver, "cell_fall", 0.1224740, load_pf)
    assert rise != fall
    assert result[("point", "rise")] / 1e-9 == pytest.approx(rise, rel=1e-6, abs=0)
    assert result[("point", "fall")] / 1e-9 == pytest.approx(fall, rel=1e-6, abs=0)


def test_lumped_arrival_of_an_inverter_follows_the_input_edge(tmp_path):
    stage = STAGES["inv2"]
    kitcorner = kit.load_corner("tt", cells=(stage.driver, SINK_CELL))
    case = nets.read_case(ROOT / stage.case)
    ends = sta.stage_terminals(stage, case, kitcorner.library)
    assert ends.driver_pin == "Y"
    liberty = kitcorner.library.path
    load_pf = table_index(liberty, stage.driver, "cell_fall")[3]
    result = sta.lumped_arrivals(stage, ends, liberty, [("point", load_pf * 1e-12)], tmp_path)
    fall = table_value(liberty, stage.driver, "cell_fall", 0.1224740, load_pf)
    rise = table_value(liberty, stage.driver, "cell_rise", 0.1224740, load_pf)
    assert rise != fall
    assert result[("point", "rise")] / 1e-9 == pytest.approx(fall, rel=1e-6, abs=0)
    assert result[("point", "fall")] / 1e-9 == pytest.approx(rise, rel=1e-6, abs=0)


# kit cell error

@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_cell_error_worst_edge_in_both_orders(slow):
    fast = "fall" if slow == "rise" else "rise"
    table = {slow: 110 * PS, fast: 101 * PS}
    ngspice = {slow: 100 * PS, fast: 100 * PS}
    worst = sta.cell_error(table, ngspice)
    assert worst.value == pytest.approx(10.0, rel=1e-9, abs=0)
    assert worst.where.startswith(f"{slow} input")


def test_cell_error_without_an_edge_fails():
    with pytest.raises(StaError, match="no fall cell delay on the ngspice side"):
        sta.cell_error({"rise": 1.0, "fall": 1.0}, {"rise": 1.0})


def test_stage_verilog_names_the_case_pins(buf1):
    _, _, _, _, ends = buf1
    text = sta.verilog("buf1", ends)
    assert "sky130_fd_sc_hd__lpflow_clkbufkapwr_1 root (.A(in), .X(clk));" in text
    for index in range(4):
        assert f"sky130_fd_sc_hd__lpflow_clkbufkapwr_1 sink{index} (.A(clk));" in text


def test_lumped_load_is_wire_and_sinks(buf1):
    _, _, _, netlist, _ = buf1
    expected = netlist.wire_capacitance() + 4 * netlist.sink_cap
    assert sta.lumped_load(netlist) / 1e-15 == pytest.approx(expected / 1e-15, rel=1e-12, abs=0)


def test_stage_figures_leave_out_what_cannot_run(tmp_path, buf1):
    stage, kitcorner, case, netlist, ends = buf1
    samples = [Sample("nominal", (0.0,) * 6), Sample("vertex1", (-0.3, -0.3, -0.3, 0.0, 0.0, 0.0))]
    paths = sta.write_spef(stage, "tt", case, netlist, ends, samples, tmp_path / "first")
    first = sta.time_stage(stage, ends, kitcorner.library.path, paths, tmp_path / "first")
    pins = {pin: node for node, pin in sta.sink_pins(netlist, ends).items()}
    rows = [(sample, pins[pin], edge, first.arrivals[(sample, "dmp_ceff_elmore", pin, edge)] / PS * 1.05)
            for (sample, calculator, pin, edge) in first.arrivals if calculator == "dmp_ceff_elmore"]
    lines = []
    figures = sta.stage_figures(stage, "tt", case, netlist, kitcorner.library, frame(rows), samples,
                                tmp_path / "run", root=tmp_path, log=lines.append)
    assert "sta_path_error_pct" not in figures
    assert any("sta_path_error_pct not printed: no Liberty at" in line for line in lines)
    assert figures["kit_sta_path_error_pct"] == pytest.approx(5.0 / 1.05, rel=1e-6, abs=0)
    assert figures["spef_readback_error_pct"] < 1e-6
    assert 0.0 < figures["kit_cell_error_pct"] < 50.0
    assert (tmp_path / "build" / "spef" / "tt" / "buf1" / "vertex1.spef").is_file()


# sink load of the two sides

def test_sink_capacitance_copy_changes_the_sink_pin_alone(tmp_path, buf1):
    _, kitcorner, _, netlist, _ = buf1
    source = kitcorner.library.path
    copy = sta.with_sink_capacitance(source, tmp_path / "average.lib", netlist.sink_cap)
    before = source.read_text().splitlines()
    after = copy.read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old.strip(), new.strip()) for old, new in zip(before, after) if old != new]
    assert changed == [("capacitance : 0.0020970000;", "capacitance : 0.002097;"),
                       ("fall_capacitance : 0.0020100000;", "fall_capacitance : 0.002097;"),
                       ("rise_capacitance : 0.0021850000;", "rise_capacitance : 0.002097;")]
    library = kit.read_liberty(copy, (SINK_CELL,))
    assert library.pin_capacitance[(SINK_CELL, SINK_PIN)] / 1e-15 == pytest.approx(2.097, rel=1e-9, abs=0)


def test_sink_capacitance_copy_needs_all_three_values(tmp_path, buf1):
    _, kitcorner, _, netlist, _ = buf1
    text = kitcorner.library.path.read_text()
    start = text.index(f'cell ("{SINK_CELL}")')
    garbled = text[:start] + text[start:].replace("rise_capacitance : 0.0021850000;", "", 1)
    source = tmp_path / "garbled.lib"
    source.write_text(garbled)
    with pytest.raises(StaError, match="has 2 of capacitance, rise_capacitance and fall_capacitance"):
        sta.with_sink_capacitance(source, tmp_path / "average.lib", netlist.sink_cap)


def test_average_sink_load_moves_each_edge_its_own_way(tmp_path, buf1):
    # the kit gives the sink a rise_capacitance above its average and a fall_capacitance below it
    stage, kitcorner, case, netlist, ends = buf1
    paths = {"nominal": spef.write(tmp_path / "nominal.spef", case, netlist, (0.0,) * 6, ends, "buf1")}
    written = sta.time_stage(stage, ends, kitcorner.library.path, paths, tmp_path / "written")
    copy = sta.with_sink_capacitance(kitcorner.library.path, tmp_path / "average.lib", netlist.sink_cap)
    average = sta.time_stage(stage, ends, copy, paths, tmp_path / "average")
    key = ("nominal", "dmp_ceff_elmore", "sink0/A")
    assert average.arrivals[key + ("rise",)] < written.arrivals[key + ("rise",)]
    assert average.arrivals[key + ("fall",)] > written.arrivals[key + ("fall",)]
    change, where = sta.largest_change(written.arrivals, average.arrivals)
    assert 0.5 < change / PS < 10.0


@pytest.mark.parametrize("order", [0, 1])
def test_largest_change_in_both_orders(order):
    first = arrivals({("nominal", "sink0/A", "rise"): 400.0, ("nominal", "sink1/A", "rise"): 400.0})
    values = [403.0, 398.0]
    second = arrivals({("nominal", "sink0/A", "rise"): values[order], ("nominal", "sink1/A", "rise"): values[1 - order]})
    change, where = sta.largest_change(first, second)
    assert change / PS == pytest.approx(3.0, rel=1e-9, abs=0)
    assert where[2] == ("sink0/A" if order == 0 else "sink1/A")


def test_largest_change_needs_the_same_arrivals():
    first = arrivals({("nominal", "sink0/A", "rise"): 400.0, ("nominal", "sink1/A", "rise"): 400.0})
    second = arrivals({("nominal", "sink0/A", "rise"): 400.0})
    with pytest.raises(StaError, match="do not time the same arrivals"):
        sta.largest_change(first, second)


# a failed driver solve in a real run: sginv8 on the committed sample of the project's typ Liberty

@pytest.fixture(scope="module")
def sginv8():
    stage = SG13G2_STAGES["sginv8"]
    kitcorner = kit.load_corner("typ", cells=(stage.driver, stage.sink_cell), kit=stage.kit)
    case = nets.read_case(ROOT / stage.case, stage.kit)
    netlist = build(case, kitcorner.tech, kitcorner.library.pin_capacitance[(stage.sink_cell, SINK_PIN)])
    samples = {sample.name: sample for sample in playback.kit_samples(stage.kit)}
    return stage, case, netlist, sta.stage_terminals(stage, case, kitcorner.library), samples


def test_failed_driver_solve_fails_the_run_and_names_its_sample(tmp_path, sginv8):
    stage, case, netlist, ends, samples = sginv8
    paths = {name: spef.write(tmp_path / f"{name}.spef", case, netlist, samples[name].p, ends, stage.name)
             for name in ("nominal", "factorial6")}
    # the solve converges at the nominal sample, so the Liberty sample and the job are sound
    timing = sta.time_stage(stage, ends, SGINV8_TYP, {"nominal": paths["nominal"]}, tmp_path / "nominal")
    assert len(timing.arrivals) == 2 * 16 * 2
    with pytest.raises(StaError, match="factorial6 dmp_ceff_elmore: delay_calc: DMP failed"):
        sta.time_stage(stage, ends, SGINV8_TYP, paths, tmp_path / "both")


def test_failed_solve_leaves_out_its_own_calculator_only(tmp_path, sginv8):
    stage, case, netlist, ends, samples = sginv8
    paths = {name: spef.write(tmp_path / f"{name}.spef", case, netlist, samples[name].p, ends, stage.name)
             for name in ("nominal", "factorial6")}
    first = sta.time_stage(stage, ends, SGINV8_TYP, paths, tmp_path / "arnoldi", calculators=("arnoldi",))
    pins = {pin: node for node, pin in sta.sink_pins(netlist, ends).items()}
    rows = [(sample, pins[pin], {"rise": "fall", "fall": "rise"}[edge], value / PS * 1.05)
            for (sample, _, pin, edge), value in first.arrivals.items()]
    lines, places = [], {}
    figures = sta._timed_figures(stage, ends, SGINV8_TYP, paths, frame(rows), sta.sink_pins(netlist, ends),
                                 tmp_path / "run", "sta", "", lines.append, places, sta.CALCULATORS)
    assert list(figures) == ["sta_path_error_arnoldi_pct"]
    assert figures["sta_path_error_arnoldi_pct"] == pytest.approx(5.0 / 1.05, rel=1e-6, abs=0)
    assert any("sta_path_error_pct not printed" in line and "DMP failed" in line for line in lines)
