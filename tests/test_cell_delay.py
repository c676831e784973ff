import numpy as np
import pytest

from adpole import celldelay, kit, measure
from adpole.celldelay import CellDelayError
from adpole.playback import Thresholds

PS = 1e-12
NS = 1e-9
WINDOWS = {"rise": (0.0, 6 * NS), "fall": (6 * NS, 12 * NS)}


def thresholds(input_pct=40.0, output_pct=60.0, swing=2.0):
    return Thresholds(swing=swing, input_rise=input_pct / 100 * swing, input_fall=input_pct / 100 * swing,
                      output_rise=output_pct / 100 * swing, output_fall=output_pct / 100 * swing,
                      slew_low_rise=0.4, slew_high_rise=1.6, slew_low_fall=0.4, slew_high_fall=1.6, derate=1.0)


def waves(rise_delay, fall_delay, inverting, end_level=None):
    """Input ramps of 200 ps at 0.1 and 6.1 ns, output ramps of 400 ps shifted by the given delays at 50%."""
    time = np.arange(0.0, 12 * NS + 0.5 * PS, 1 * PS)
    source = np.interp(time, [0, 0.1 * NS, 0.3 * NS, 6.1 * NS, 6.3 * NS, 12 * NS], [0, 0, 2, 2, 0, 0])
    first = 0.1 * NS + rise_delay - 0.1 * NS
    second = 6.1 * NS + fall_delay - 0.1 * NS
    high, low = (0.0, 2.0) if inverting else (2.0, 0.0)
    output = np.interp(time, [0, first, first + 0.4 * NS, second, second + 0.4 * NS, 12 * NS],
                       [low, low, high, high, low, low])
    if end_level is not None:
        output[time > 11 * NS] = end_level
    return time, source, output


def test_buffer_delays_by_hand():
    # rise: input crosses 0.8 V at 0.18 ns, output 1.2 V at 0.30 + 0.24 ns
    # fall: input crosses 0.8 V at 6.22 ns, output 1.2 V at 6.25 + 0.16 ns
    time, source, output = waves(300 * PS, 250 * PS, inverting=False)
    found = celldelay.delays(time, source, output, thresholds(), False, WINDOWS)
    assert found["cell_rise"] / PS == pytest.approx(360.0, abs=1e-6)
    assert found["cell_fall"] / PS == pytest.approx(190.0, abs=1e-6)


def test_inverter_input_rise_times_cell_fall():
    time, source, output = waves(300 * PS, 250 * PS, inverting=True)
    found = celldelay.delays(time, source, output, thresholds(50.0, 50.0), True, WINDOWS)
    assert found["cell_fall"] / PS == pytest.approx(300.0, abs=1e-6)
    assert found["cell_rise"] / PS == pytest.approx(250.0, abs=1e-6)


def test_wrong_sense_fails():
    time, source, output = waves(300 * PS, 250 * PS, inverting=True)
    with pytest.raises(measure.MissingTime):
        celldelay.delays(time, source, output, thresholds(50.0, 50.0), False, WINDOWS)


def test_output_that_has_not_settled_fails():
    time, source, output = waves(300 * PS, 250 * PS, inverting=False, end_level=0.05)
    with pytest.raises(measure.MissingTime, match="fall input: the output is at 0.05 V"):
        celldelay.delays(time, source, output, thresholds(50.0, 50.0), False, WINDOWS)


@pytest.mark.parametrize("edge, inverting, table", [("rise", False, "cell_rise"), ("fall", False, "cell_fall"),
                                                    ("rise", True, "cell_fall"), ("fall", True, "cell_rise")])
def test_output_table_of_each_edge(edge, inverting, table):
    assert celldelay.output_table(edge, inverting) == table


def test_error_by_hand():
    assert celldelay.error_pct(541.5 * PS, 489.5 * PS) == pytest.approx(52.0 / 489.5 * 100, rel=1e-12, abs=0)


# kit tables

LIBERTY = """library (small) {
  cell ("drv") {
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise ("del") {
          index_1 ("0.01, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.34");
        }
        cell_fall ("del") {
          index_1 ("0.01, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.51, 0.52, 0.53", "0.61, 0.62, 0.63", "0.71, 0.72, 0.75");
        }
      }
    }
  }
}
"""


@pytest.fixture
def liberty(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    return path


def test_table_point_nearest_in_each_axis(liberty):
    tables = celldelay.read_tables(liberty, "drv", "X")

    # 0.3 ns is nearer 0.4 than 0.1; 4 fF is nearer 10 fF than 1 fF on a log scale, not on a linear one
    point = celldelay.table_point(tables, 0.3 * NS, 4e-15, NS, 1e-12)
    assert point.transition / NS == pytest.approx(0.4, rel=1e-12, abs=0)
    assert point.load / 1e-15 == pytest.approx(10.0, rel=1e-12, abs=0)
    assert point.table["cell_rise"] / NS == pytest.approx(0.32, rel=1e-12, abs=0)
    assert point.table["cell_fall"] / NS == pytest.approx(0.72, rel=1e-12, abs=0)

    point = celldelay.table_point(tables, 0.2 * NS, 40e-15, NS, 1e-12)
    assert point.transition / NS == pytest.approx(0.1, abs=0)
    assert point.load / 1e-15 == pytest.approx(100.0, rel=1e-12, abs=0)
    assert point.table["cell_rise"] / NS == pytest.approx(0.23, rel=1e-12, abs=0)
    assert point.table["cell_fall"] / NS == pytest.approx(0.63, rel=1e-12, abs=0)


@pytest.mark.parametrize("points", [[1.0, 3.0, 10.0], [10.0, 3.0, 1.0]])
def test_nearest_in_both_orders(points):
    assert celldelay.nearest(points, 2.5) == 3.0
    assert celldelay.nearest(points, 6.0, logarithmic=True) == 10.0
    assert celldelay.nearest(points, 6.0) == 3.0


@pytest.mark.parametrize("change, message", [
    (("cell (\"drv\")", "cell (\"other\")"), "no cell drv"),
    (("0.21, 0.22, 0.23", "0.21, 0.22"), "values are not 3 rows of 3"),
    (("0.61, 0.62, 0.63", "0.61, x, 0.63"), "not a list of numbers"),
    (("related_pin : \"A\";", "related_pin : \"B\";"), "0 timing groups from A"),
])
def test_garbled_table_fails(liberty, change, message):
    liberty.write_text(LIBERTY.replace(*change))
    with pytest.raises(CellDelayError, match=message):
        celldelay.read_tables(liberty, "drv", "X")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CellDelayError, match="cannot read"):
        celldelay.read_tables(tmp_path / "absent.lib", "drv", "X")


def test_deck_ramp_meets_the_transition_between_slew_thresholds():
    cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
    kitcorner = kit.load_corner("tt", cells=(cell,))
    text = celldelay.deck_text(cell, "tt", kitcorner, kitcorner.plain_netlist, 122.474 * PS, 51.7641e-15)
    source = next(line for line in text.splitlines() if line.startswith("VIN"))
    values = [float(word) for word in source.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]

    # 20% to 80% of a 1.8 V ramp over 122.474 ps gives 204.12 ps rail to rail
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert (times[2] - times[1]) / PS == pytest.approx(204.1233, abs=1e-3)
    assert (times[4] - times[3]) / PS == pytest.approx(204.1233, abs=1e-3)
    assert "Cload out 0 5.17641e-14" in text
    assert f"Xcell in kapwr vgnd vnb vpb vpwr out {cell}" in text
