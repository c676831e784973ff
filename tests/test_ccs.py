import math
from pathlib import Path

import numpy as np
import pytest

from adpole import ccs, liberty, measure, sta
from adpole.ccs import CcsError, Vector
from adpole.sta import StaError

PS = 1e-12
FF = 1e-15
SWING = 1.8
LOAD = 20 * FF
TAU = 40 * PS
BEGIN = 0.1e-9
LEAVES = 0.15e-9
REFERENCE = BEGIN + 10 * PS
STEP = 0.05 * PS
THRESHOLDS = {
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
UNITS = (1e-9, 1e-12, 1e-3)


def edge_waves(edge, dip=0.0, tau=TAU, stop=1.1e-9):
    """An output that is pushed dip volts past its starting rail by a half sine from BEGIN to LEAVES, then
    settles on its final rail with time constant tau, with the load current C dv/dt."""
    time = np.arange(0.0, stop, STEP)
    level = np.zeros_like(time)
    lobe = (time > BEGIN) & (time < LEAVES)
    level[lobe] = -dip * np.sin(math.pi * (time[lobe] - BEGIN) / (LEAVES - BEGIN))
    after = time >= LEAVES
    level[after] = SWING * (1 - np.exp(-(time[after] - LEAVES) / tau))
    current = LOAD * np.gradient(level, time)
    if edge == "rise":
        return time, level, current
    return time, SWING - level, -current


def extracted(edge, dip=0.0, tau=TAU, stop=1.1e-9):
    time, voltage, current = edge_waves(edge, dip, tau, stop)
    return ccs.extract(time, voltage, current, BEGIN, stop, REFERENCE, SWING, LOAD, edge, 10 * PS)


def ramp(delay_table=None, slew_table=None, charge_share=1.0, span=100 * PS, edge="rise"):
    """A vector of constant current whose rebuilt voltage is a straight ramp over span, from time 0."""
    flow = LOAD * SWING * charge_share / span
    return Vector(edge=edge, slew=10 * PS, load=LOAD, reference_time=0.0, times=[0.0, span / 2, span],
                  currents=[ccs.polarity(edge) * flow] * 3, swing=SWING)


# extraction on waveforms written by hand

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_vector_of_an_exponential_edge_by_hand(edge):
    vector = extracted(edge)

    # with no excursion the vector starts with the window, before the first current
    assert vector.excursion == 0.0 and vector.times[0] == 0.0
    assert vector.reference_time / PS == pytest.approx(10.0, rel=1e-9, abs=0)
    assert vector.times[-1] / PS == pytest.approx((LEAVES - BEGIN + TAU * math.log(1000)) / PS, rel=1e-3, abs=0)
    assert np.sign(vector.currents[len(vector.currents) // 2]) == (1 if edge == "rise" else -1)
    assert len(vector.times) <= ccs.MOST_POINTS and vector.fidelity <= ccs.FIDELITY
    delay, slew = ccs.timing(vector, THRESHOLDS)
    assert delay / PS == pytest.approx((LEAVES - REFERENCE + TAU * math.log(2)) / PS, rel=2e-3, abs=0)
    assert slew / PS == pytest.approx(TAU * math.log(4) / PS, rel=5e-3, abs=0)
    assert ccs.charge_error(vector) == pytest.approx(1e-3, rel=0.2, abs=0)
    assert ccs.monotonic(vector)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_grid_point_with_its_excursion(edge):
    # at (0.01 ns, 0.5 fF) the lpflow cells push their output 0.25 to 0.44 V past the starting rail
    vector = extracted(edge, dip=0.3)
    assert vector.excursion == pytest.approx(0.3, rel=1e-3, abs=0)
    assert vector.times[0] / PS == pytest.approx((LEAVES - BEGIN) / PS, rel=0, abs=STEP / PS)
    table_delay = LEAVES - REFERENCE + TAU * math.log(2)
    figures = ccs.check(vector, table_delay, TAU * math.log(4), THRESHOLDS)
    assert figures["misses"] == []
    assert figures["delay"] < 0.2 and figures["slew"] < 0.5 and figures["charge"] < 2e-3


def test_vector_that_starts_at_the_excursion_extreme_misses_the_delay():
    # OpenSTA rebuilds the voltage from zero at the first point, so 0.3 V left below it moves the half swing
    time, voltage, current = edge_waves("rise", dip=0.3)
    vector = extracted("rise", dip=0.3)
    extreme = BEGIN + (LEAVES - BEGIN) / 2
    inside = (time >= extreme) & (time <= BEGIN + vector.times[-1])
    early = Vector(edge="rise", slew=10 * PS, load=LOAD, reference_time=vector.reference_time,
                   times=(time[inside] - BEGIN).tolist(), currents=current[inside].tolist(), swing=SWING)
    figures = ccs.check(early, LEAVES - REFERENCE + TAU * math.log(2), TAU * math.log(4), THRESHOLDS)
    assert figures["delay"] > 1.0
    assert any("rebuilt delay" in miss for miss in figures["misses"])


def test_kick_back_near_the_rail_is_left_between_points():
    # a kick of the current against the edge, as the end of the input ramp gives a nearly settled output
    time, voltage, current = edge_waves("fall")
    kick = (time > LEAVES + 5 * TAU) & (time < LEAVES + 5 * TAU + 2 * PS)
    current[kick] = 2e-5
    vector = ccs.extract(time, voltage, current, BEGIN, 1.1e-9, REFERENCE, SWING, LOAD, "fall", 10 * PS)
    assert ccs.monotonic(vector)
    assert vector.fidelity <= ccs.FIDELITY

    # the sampling alone puts a point on the kick, where the voltage it rebuilds steps back
    inside = (time >= BEGIN + vector.times[0]) & (time <= BEGIN + vector.times[-1])
    chosen = ccs._choose(time[inside], -current[inside], SWING - voltage[inside], LOAD, SWING)
    assert not np.all(np.diff(ccs._rebuild(time[inside][chosen], -current[inside][chosen], LOAD)) >= 0)


def test_output_that_never_settles_has_no_vector():
    with pytest.raises(measure.MissingTime, match="within 0.1% of its final rail"):
        extracted("rise", tau=200 * PS, stop=1.2e-9)


def test_output_that_never_switches_has_no_vector():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(measure.MissingTime, match="half its swing"):
        ccs.extract(time, np.zeros_like(time), np.zeros_like(time), BEGIN, 1e-9, REFERENCE, SWING, LOAD, "rise", 1e-11)


def test_waveform_with_a_value_that_is_not_finite_has_no_vector():
    time, voltage, current = edge_waves("rise")
    current[len(current) // 2] = np.nan
    with pytest.raises(measure.MissingTime, match="not finite"):
        ccs.extract(time, voltage, current, BEGIN, 1.1e-9, REFERENCE, SWING, LOAD, "rise", 1e-11)


def test_sampling_holds_the_rebuilt_voltage_to_the_simulated_one():
    time, voltage, _ = edge_waves("rise", dip=0.3)
    vector = extracted("rise", dip=0.3)
    rebuilt = np.interp(time, BEGIN + np.asarray(vector.times), ccs.rebuilt(vector, forced=False))
    inside = (time >= BEGIN + vector.times[0]) & (time <= BEGIN + vector.times[-1])
    assert np.max(np.abs(rebuilt[inside] - voltage[inside])) <= ccs.FIDELITY * SWING
    assert np.max(np.abs(rebuilt[inside] - voltage[inside])) == pytest.approx(vector.fidelity * SWING, rel=0.05, abs=0)


# the checks, each just inside and just past its bound

@pytest.mark.parametrize("share, misses", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_charge_just_inside_and_past_the_bound(share, misses):
    vector = ramp(charge_share=share)
    assert ccs.charge_error(vector) == pytest.approx(abs(share - 1), rel=1e-9, abs=0)
    figures = ccs.check(vector, 50 * PS, 60 * PS, THRESHOLDS)
    assert any(miss.startswith("charge") for miss in figures["misses"]) == misses


def test_vector_cut_short_of_the_rail_fails_the_charge_check():
    vector = extracted("fall")
    level = ccs.rebuilt(vector, forced=False)
    keep = int(np.argmax(level >= 0.98 * SWING)) + 1
    cut = Vector(**{**vector.__dict__, "times": vector.times[:keep], "currents": vector.currents[:keep]})
    assert ccs.charge_error(cut) > ccs.CHARGE_BOUND
    assert ccs.charge_error(vector) < ccs.CHARGE_BOUND


def test_vector_in_the_wrong_current_unit_fails_the_charge_check():
    vector = extracted("rise")
    slipped = Vector(**{**vector.__dict__, "currents": [value * 1e3 for value in vector.currents]})
    assert any(miss.startswith("charge") for miss in ccs.check(slipped, 1.0, 1.0, THRESHOLDS)["misses"])


@pytest.mark.parametrize("name", ["delay", "slew"])
@pytest.mark.parametrize("found, ratio, above", [
    (200 * PS, 1.01, True), (200 * PS, 0.99, True), (200 * PS, 1.01, False), (200 * PS, 0.99, False),
    (50 * PS, 1.01, True), (50 * PS, 0.99, True), (50 * PS, 1.01, False), (50 * PS, 0.99, False),
])
def test_rebuilt_delay_and_slew_just_inside_and_past_the_bound(name, found, ratio, above):
    # the ramp's rebuilt delay is half its span and its slew 0.6 of it; the bound is 1% of the table's entry
    # or 1 ps, the second at 50 ps
    span = found / (0.5 if name == "delay" else 0.6)
    vector = ramp(span=span)
    delay, slew = ccs.timing(vector, THRESHOLDS)
    assert (delay if name == "delay" else slew) / PS == pytest.approx(found / PS, rel=1e-9, abs=0)
    if found * ccs.TIMING_RELATIVE > ccs.TIMING_FLOOR:
        table = found / (1 - ccs.TIMING_RELATIVE * ratio) if above else found / (1 + ccs.TIMING_RELATIVE * ratio)
    else:
        table = found + ratio * ccs.TIMING_FLOOR if above else found - ratio * ccs.TIMING_FLOOR
    assert ccs.timing_ratio(found, table) == pytest.approx(ratio, rel=1e-9, abs=0)
    other = slew if name == "delay" else delay
    figures = ccs.check(vector, *((table, other) if name == "delay" else (other, table)), THRESHOLDS)
    assert any(f"rebuilt {name}" in miss for miss in figures["misses"]) == (ratio > 1)


def test_timing_thresholds_of_the_falling_edge_are_its_own():
    vector = ramp(edge="fall")
    apart = THRESHOLDS | {"output_threshold_pct_fall": 40.0, "slew_lower_threshold_pct_fall": 10.0,
                          "slew_upper_threshold_pct_fall": 70.0}
    delay, slew = ccs.timing(vector, apart)

    # the output falls through 40% of the swing when the ramp has covered 60% of it
    assert delay / PS == pytest.approx(60.0, rel=1e-9, abs=0)
    assert slew / PS == pytest.approx(60.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("back, monotonic", [(-0.99, True), (-1.01, False)])
def test_monotonic_just_inside_and_past(back, monotonic):
    flow = LOAD * SWING / (100 * PS)
    vector = Vector(edge="rise", slew=10 * PS, load=LOAD, reference_time=0.0, times=[0.0, 10 * PS, 20 * PS, 100 * PS],
                    currents=[flow, back * flow, flow, flow], swing=SWING)
    assert ccs.monotonic(vector) == monotonic
    assert ("rebuilt voltage not monotonic" in ccs.check(vector, 1.0, 1.0, THRESHOLDS)["misses"]) != monotonic


@pytest.mark.parametrize("share, monotonic", [(1.005, False), (0.999, True)])
def test_rail_at_the_last_point_that_steps_back_is_not_monotonic(share, monotonic):
    # OpenSTA puts the last point on the rail, below a voltage that the trapezoids may have carried past it
    flow = LOAD * SWING * share / (100 * PS)
    vector = Vector(edge="fall", slew=10 * PS, load=LOAD, reference_time=0.0, times=[0.0, 99.9 * PS, 100 * PS],
                    currents=[-flow] * 3, swing=SWING)
    assert ccs.monotonic(vector) == monotonic


# worst of an arc

def grid_vectors(errors):
    return [ramp(charge_share=1 + error) for error in errors]


@pytest.mark.parametrize("order", [0, 1])
def test_arc_report_takes_the_worst_point_in_both_orders(order):
    shares = [0.002, 0.004][::1 if order == 0 else -1]
    vectors = grid_vectors(shares)
    for vector, load in zip(vectors, (20 * FF, 40 * FF)):
        vector.load = load
        vector.currents = [value * load / LOAD for value in vector.currents]
    tables = {name: np.full((1, 2), 50 * PS if name.startswith("cell") else 60 * PS)
              for name in liberty.TIMING_TABLES}
    report = ccs.check_arc("cell", "rise", vectors, [10 * PS], [20 * FF, 40 * FF], tables, THRESHOLDS)
    assert report.points == 2
    assert report.charge == pytest.approx(0.004, rel=1e-6, abs=0)
    assert report.misses == []


def test_arc_with_a_point_missing_or_twice_misses():
    tables = {name: np.full((1, 2), 50 * PS if name.startswith("cell") else 60 * PS) for name in liberty.TIMING_TABLES}
    report = ccs.check_arc("cell", "rise", [ramp()], [10 * PS], [20 * FF, 40 * FF], tables, THRESHOLDS)
    assert report.misses == ["no vector at 10 ps, 40 fF"]
    report = ccs.check_arc("cell", "rise", [ramp(), ramp()], [10 * PS], [20 * FF], tables[:1] if False else
                           {name: values[:, :1] for name, values in tables.items()}, THRESHOLDS)
    assert report.misses == ["two vectors at 10 ps, 20 fF"]


# groups as the Liberty holds them

def cell_text(edges=("rise", "fall")):
    lines = ['cell ("cell") {', "    pin (X) {", "        timing () {"]
    for edge in edges:
        vector = extracted(edge, dip=0.2)
        lines += ccs.group_lines(edge, [vector], *UNITS)
    return "\n".join(lines + ["        }", "    }", "}"])


def test_groups_read_back_as_written():
    found = ccs.read_groups(cell_text(), "cell", UNITS, SWING)
    for edge in ("rise", "fall"):
        written = extracted(edge, dip=0.2)
        (read,) = found[edge]
        assert read.slew / PS == pytest.approx(10.0, rel=1e-9, abs=0)
        assert read.load / FF == pytest.approx(20.0, rel=1e-9, abs=0)
        assert read.reference_time / PS == pytest.approx(written.reference_time / PS, rel=1e-8, abs=0)
        assert np.allclose(read.times, written.times, rtol=1e-8, atol=0)
        assert np.allclose(read.currents, written.currents, rtol=1e-6, atol=0)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("reference_time", "reference_tim", 1), "0 reference_time lines"),
    (lambda text: text.replace("index_3", "index_4", 1), "0 index_3 lines"),
    (lambda text: text.replace('values ("', 'values ("x', 1), r"values \(x.*\) is not a list of numbers"),
    (lambda text: text.replace('values ("', 'values ("1e-3, ', 1), "values on .* times, which must rise"),
    (lambda text: text.replace('index_2 ("', 'index_2 ("0.01, ', 1), "index_1 and index_2 must hold one value each"),
    (lambda text: text.replace('vector ("ccs_current")', 'vector ("other")', 1), "names template other"),
    (lambda text: text.replace("output_current_fall", "output_current_rise"), "output_current_rise is written twice"),
    (lambda text: text[:text.rindex("values")], "output_current_fall group is not closed"),
])
def test_garbled_group_fails(damage, message):
    with pytest.raises(CcsError, match=message):
        ccs.read_groups(damage(cell_text()), "cell", UNITS, SWING)


def library_cell(edges):
    tables = {name: np.full((1, 1), 1.0) for name in liberty.TIMING_TABLES}
    cell = liberty.CellModel(name="cell", inverting=False, area=1.0, index_1=[10 * PS], index_2=[20 * FF],
                             tables=tables, rise_capacitance=1 * FF, fall_capacitance=1 * FF,
                             leakage={"A": 0.0, "!A": 0.0}, settings={})
    cell.vectors = {edge: [extracted(edge)] for edge in edges}
    return cell


def test_missing_group_of_a_kept_arc_fails():
    _, misses = ccs.check_library(cell_text(("rise",)), [library_cell(("rise", "fall"))], UNITS, THRESHOLDS, SWING, {})
    assert misses[("cell", "fall")] == ["cell cell has no output_current_fall group"]


def test_group_of_an_arc_left_out_fails():
    _, misses = ccs.check_library(cell_text(), [library_cell(("rise",))], UNITS, THRESHOLDS, SWING, {})
    assert misses[("cell", "fall")] == ["cell cell holds a output_current_fall group that was left out"]


def test_library_without_the_cell_fails():
    _, misses = ccs.check_library("library (x) {\n}\n", [library_cell(("rise",))], UNITS, THRESHOLDS, SWING, {})
    assert misses[("cell", "rise")] == ["the library has no cell cell"]


# CCS calls of a timing run

CCS_RUN = """adpole timing nominal dmp_ceff_elmore
adpole arrival nominal dmp_ceff_elmore sink0/A r 0.1:0.1 f 0.2:0.2
adpole timing nominal ccs_ceff
ccs_dcalc: drv_cell ^
ccs_dcalc: drv_cell v
ccs_dcalc: drv_cell ^
adpole arrival nominal ccs_ceff sink0/A r 0.11:0.11 f 0.21:0.21
"""


def test_ccs_calls_are_counted_per_sample_and_edge():
    assert sta.ccs_calls(CCS_RUN) == {("nominal", "drv_cell", "rise"): 2, ("nominal", "drv_cell", "fall"): 1}
    arrivals = sta.parse_arrivals(CCS_RUN)
    assert arrivals[("nominal", "ccs_ceff", "sink0/A", "fall")] / PS == pytest.approx(210.0, rel=1e-9, abs=0)
    assert sta.ccs_fallbacks(arrivals, sta.ccs_calls(CCS_RUN), "drv_cell", ["nominal"], arrivals) == []


@pytest.mark.parametrize("edge", ["^", "v"])
def test_arc_that_fell_back_is_counted(edge):
    text = "\n".join(line for line in CCS_RUN.splitlines() if line != f"ccs_dcalc: drv_cell {edge}")
    found = sta.ccs_fallbacks(sta.parse_arrivals(text), sta.ccs_calls(text), "drv_cell", ["nominal"])
    assert found == [f"nominal: the {'rise' if edge == '^' else 'fall'} arc of drv_cell fell back to dmp_ceff_elmore"]


def test_sample_without_ccs_lines_counts_both_edges():
    found = sta.ccs_fallbacks({}, sta.ccs_calls(CCS_RUN), "drv_cell", ["nominal", "factorial1"])
    assert found == ["factorial1: the rise arc of drv_cell fell back to dmp_ceff_elmore",
                     "factorial1: the fall arc of drv_cell fell back to dmp_ceff_elmore"]


def test_ccs_arrivals_equal_to_dmp_are_counted():
    text = CCS_RUN.replace("r 0.11:0.11 f 0.21:0.21", "r 0.1:0.1 f 0.2:0.2")
    arrivals = sta.parse_arrivals(text)
    found = sta.ccs_fallbacks(arrivals, sta.ccs_calls(text), "drv_cell", ["nominal"], arrivals)
    assert found == ["nominal: ccs_ceff gives dmp_ceff_elmore's arrivals at every sink to every digit"]


def test_ccs_line_outside_a_ccs_timing_does_not_parse():
    text = CCS_RUN.replace("adpole timing nominal ccs_ceff\n", "")
    with pytest.raises(StaError, match="does not parse"):
        sta.parse_arrivals(text)


def test_fallback_is_printed_and_the_ccs_figure_left_out(monkeypatch):
    played = {("nominal", "n11", "rise"): 100.0}
    timings = {
        "dmp_ceff_elmore": ({("nominal", "dmp_ceff_elmore", "sink0/A", edge): 101 * PS for edge in ("rise", "fall")}, {}),
        "ccs_ceff": ({("nominal", "ccs_ceff", "sink0/A", edge): 102 * PS for edge in ("rise", "fall")},
                     {("nominal", "drv_cell", "rise"): 1}),
    }

    def timed(stage, ends, liberty, paths, run_dir, label, calculators):
        arrivals, calls = timings[calculators[0]]
        return sta.Timing(arrivals, liberty, "0" * 64, run_dir / f"{label}.log", 0.1, {}, calls)

    def compared(frame, arrivals, inverting, pins, calculators):
        return {calculators[0]: sta.Worst(2.0, "nominal")}

    monkeypatch.setattr(sta, "time_stage", timed)
    monkeypatch.setattr(sta, "compare", compared)
    stage = type("Stage", (), {"inverting": False})()
    ends = type("Ends", (), {"driver_cell": "drv_cell"})()
    lines, places = [], {}
    figures = sta._timed_figures(stage, ends, "lib", {"nominal": "x.spef"}, played, {}, Path("run"), "sta", "",
                                 lines.append, places, ("dmp_ceff_elmore", "ccs_ceff"))
    assert figures == {"sta_path_error_pct": 2.0, "ccs_fallback_arcs": 1}
    assert any("the fall arc of drv_cell fell back" in line for line in lines)


# the committed samples

SAMPLES = {"sky130_fd_sc_hd__lpflow_clkbufkapwr_1": "adpole_lpflow_clkbufkapwr_1_tt.lib",
           "sg13g2_buf_1": "adpole_sg13g2_buf_1_typ.lib"}


@pytest.mark.parametrize("cell", list(SAMPLES))
def test_sample_vectors_read_back_and_pass(cell):
    from liberty.parser import parse_liberty

    text = (Path(__file__).resolve().parent.parent / "doc" / "samples" / SAMPLES[cell]).read_text()
    library = parse_liberty(text)
    swing = max(float(value) for _, value in library.get_attributes("voltage_map"))
    assert [str(name).strip('"') for name, _ in library.get_attributes("voltage_map")].count("VDD") == 1
    timing = library.get_groups("cell", cell)[0].get_groups("pin")[1].get_groups("timing")[0]
    tables = {name: np.asarray(timing.get_groups(name)[0].get_array("values")) * 1e-9 for name in liberty.TIMING_TABLES}
    axes = [[float(word) for word in str(timing.get_groups("cell_rise")[0].get_attributes(f"index_{number}")[0])
             .strip('"[]').split(",")] for number in (1, 2)]
    groups = ccs.read_groups(ccs.cell_texts(text)[cell], cell, UNITS if "lpflow" in cell else (1e-9, 1e-12, 1e-6),
                             swing)
    for edge in ("rise", "fall"):
        report = ccs.check_arc(cell, edge, groups[edge], [value * 1e-9 for value in axes[0]],
                               [value * 1e-12 for value in axes[1]], tables, THRESHOLDS)
        assert report.points == len(axes[0]) * len(axes[1])
        assert report.misses == [] and report.monotonic
