import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from adpole import ccs, characterise, kit, liberty, measure, pending

ROOT = characterise.ROOT
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
SG_BUFFER = "sg13g2_buf_1"
SG_INVERTER = "sg13g2_inv_2"
SG = kit.SG13G2.name

# switch-level inverter under the kit cell's name and ports: pull-up 2 kohm, pull-down 1 kohm, both
# switching exactly at the input's 50% level, with 10 fF on A, 20 fF inside on Y, 10 Mohm from Y to
# VGND and 1 Gohm from VPWR to VGND
SWITCH_CELL = """\
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
.model pullup sw vt=0.9 vh=0 ron=2k roff=1e12
.model pulldown sw vt=0.9 vh=0 ron=1k roff=1e12
SUP KAPWR Y KAPWR A pullup
SDOWN Y VGND A VGND pulldown
CIN A VGND 10f
CINSIDE Y VGND 20f
RLEAK Y VGND 10meg
RRAIL VPWR VGND 1g
.ends
"""
SWITCH = {"up": 2e3, "down": 1e3, "input": 10e-15, "inside": 20e-15, "leak": 10e6, "rail": 1e9}
LOAD = 30e-15
HALF = 2e-9

CHILD = """\
import dataclasses, json, sys
from pathlib import Path
from adpole import characterise

run = Path(sys.argv[1])
run.mkdir(parents=True, exist_ok=True)
models = run / "models.spice"
models.write_text(".lib tt\\n.endl tt\\n")
cells = run / "cells.spice"
cells.write_text(sys.argv[2])
characterise.CACHE = run / "cache"
runner = characterise.Runner(sys.argv[3], "tt", False, run / "work", print)
runner.kitcorner = dataclasses.replace(runner.kitcorner, models=models, plain_netlist=cells)
runner.netlist_text = cells.read_text()
result = runner.run(float(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6]))
print("RESULT " + json.dumps(result))
"""


def run_switch_cell(tmp_path, slew, load, half, cell=SWITCH_CELL):
    """One arc run of the switch-level inverter through the project's Runner, in its own process."""
    script = tmp_path / "child.py"
    script.write_text(CHILD)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    completed = subprocess.run(
        [sys.executable, str(script), str(tmp_path / "run"), cell, INVERTER, repr(slew), repr(load), repr(half)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path, env=environment,
    )
    assert completed.returncode == 0, completed.stderr[-3000:]
    lines = [line for line in completed.stdout.splitlines() if line.startswith("RESULT ")]
    assert len(lines) == 1, completed.stdout[-3000:]
    return json.loads(lines[0][len("RESULT "):])


@pytest.fixture(scope="module")
def switch_run(tmp_path_factory):
    return run_switch_cell(tmp_path_factory.mktemp("switch"), 0.6e-12, LOAD, HALF)


# ngspice runs of a switch-level cell

def test_rc_delay_and_slew_by_hand(switch_run):
    values = switch_run["values"]
    total = LOAD + SWITCH["inside"]
    assert values["cell_fall"] * 1e12 == pytest.approx(SWITCH["down"] * total * math.log(2) * 1e12, rel=3e-3, abs=0)
    assert values["cell_rise"] * 1e12 == pytest.approx(SWITCH["up"] * total * math.log(2) * 1e12, rel=3e-3, abs=0)
    assert values["fall_transition"] * 1e12 == pytest.approx(SWITCH["down"] * total * math.log(4) * 1e12, rel=3e-3, abs=0)
    assert values["rise_transition"] * 1e12 == pytest.approx(SWITCH["up"] * total * math.log(4) * 1e12, rel=3e-3, abs=0)


def test_pin_capacitance_of_known_capacitor(switch_run):
    values = switch_run["values"]
    assert values["rise_capacitance"] * 1e15 == pytest.approx(SWITCH["input"] * 1e15, rel=0.01, abs=0)
    assert values["fall_capacitance"] * 1e15 == pytest.approx(SWITCH["input"] * 1e15, rel=0.01, abs=0)


def test_internal_energy_by_hand(switch_run):
    values = switch_run["values"]
    swing = 1.8

    # the pull-up charges the load and the inside capacitor from KAPWR, and the load's share is taken off
    assert values["rise_power"] * 1e15 == pytest.approx(SWITCH["inside"] * swing ** 2 * 1e15, rel=0.01, abs=0)
    assert abs(values["fall_power"] * 1e15) < 0.2


def test_leakage_of_both_states_by_hand(switch_run):
    swing = 1.8
    rail = swing ** 2 / SWITCH["rail"]
    high = swing ** 2 / (SWITCH["up"] + SWITCH["leak"])
    leakage = switch_run["leakage"]
    assert leakage["!A"] * 1e9 == pytest.approx((high + rail) * 1e9, rel=1e-3, abs=0)
    assert leakage["A"] * 1e9 == pytest.approx(rail * 1e9, rel=1e-2, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_current_vectors_by_hand(switch_run, edge):
    vector = ccs.Vector(**switch_run["vectors"][edge])
    resistance = SWITCH["up"] if edge == "rise" else SWITCH["down"]
    tau = resistance * (LOAD + SWITCH["inside"])

    # the current through VLOAD charges the load alone, so the rebuilt voltage over the load is the output's
    assert vector.load * 1e15 == pytest.approx(LOAD * 1e15, rel=1e-9, abs=0)
    assert ccs.charge_error(vector) < 3e-3
    assert ccs.monotonic(vector)
    delay, slew = ccs.timing(vector, characterise.settings(kit.load_corner("tt", cells=(BUFFER,))))

    # the switch closes at the input's midpoint; ngspice takes few time points on this cell, so the vector holds
    # its fidelity bound rather than its sampling target, and the bound of the delay check applies
    assert ccs.timing_ratio(delay, tau * math.log(2)) <= 1.0
    assert ccs.timing_ratio(slew, tau * math.log(4)) <= 1.0
    assert vector.fidelity <= ccs.FIDELITY
    peak = max(abs(value) for value in vector.currents)
    assert peak * 1e3 == pytest.approx(1.8 / resistance * LOAD / (LOAD + SWITCH["inside"]) * 1e3, rel=0.02, abs=0)


# the switch cell with 5 fF from A to Y, which pushes Y past its rail while A ramps
MILLER_CELL = SWITCH_CELL.replace("CIN A VGND 10f\n", "CIN A VGND 10f\nCMILLER A Y 5f\n")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_vector_leaves_out_the_miller_excursion(tmp_path_factory, edge):
    result = miller_run(tmp_path_factory)
    vector = ccs.Vector(**result["vectors"][edge])
    assert 0.05 < vector.excursion < 0.2
    figures = ccs.check(vector, result["values"][f"cell_{edge}"], result["values"][f"{edge}_transition"],
                        characterise.settings(kit.load_corner("tt", cells=(BUFFER,))))
    assert figures["misses"] == []
    assert figures["charge"] < 3e-3


_miller = {}


def miller_run(tmp_path_factory):
    if "run" not in _miller:
        _miller["run"] = run_switch_cell(tmp_path_factory.mktemp("miller"), 20e-12, LOAD, HALF, MILLER_CELL)
    return _miller["run"]


def test_unsettled_point_is_missing(tmp_path):
    # 620 fF through the 1 kohm pull-down is 4% from its rail after 2 ns
    result = run_switch_cell(tmp_path, 0.6e-12, 600e-15, HALF)
    assert "values" not in result
    assert "from its rail at the end of the half period" in result["missing"]


# measurement on waveforms written by hand

SWING = 1.8
STEP = 0.05e-12
DC_NAMES = ("v(out)", "i(vin)", "i(vkapwr)", "i(vvpwr)", "i(vvpb)")


def switch_waves(inverted, rise_tau, fall_tau, input_capacitance=10e-15, half=2e-9):
    """Input ramps of 1 ps at START and START + half, output settling exponentially from the input's midpoint.

    The input current is the backward difference, as a simulator gives it at a ramp's first corner.
    """
    start = characterise.START
    time = np.arange(0.0, start + 2 * half + STEP / 2, STEP)
    ramp = 1e-12
    vin = np.interp(time, [0, start, start + ramp, start + half, start + half + ramp, time[-1]],
                    [0, 0, SWING, SWING, 0, 0])
    first, second = start + ramp / 2, start + half + ramp / 2
    vout = np.zeros_like(time)
    high_after_first = not inverted
    tau_first = rise_tau if high_after_first else fall_tau
    tau_second = fall_tau if high_after_first else rise_tau
    before = time < first
    during = (time >= first) & (time < second)
    after = time >= second
    level_before = SWING if inverted else 0.0
    level_first = SWING - level_before
    vout[before] = level_before
    vout[during] = level_first + (level_before - level_first) * np.exp(-(time[during] - first) / tau_first)
    at_second = vout[during][-1]
    vout[after] = level_before + (at_second - level_before) * np.exp(-(time[after] - second) / tau_second)
    vectors = {
        "time": time,
        "v(a)": vin,
        "v(out)": vout,
        "i(vin)": -input_capacitance * np.diff(vin, prepend=0.0) / STEP,
        "i(vkapwr)": np.zeros_like(time),
        "i(vvpwr)": np.zeros_like(time),
        "i(vvpb)": np.zeros_like(time),
    }
    dc = {name: np.zeros(2) for name in DC_NAMES}
    return vectors, dc


@pytest.fixture(scope="module")
def used():
    return characterise.settings(kit.load_corner("tt", cells=(BUFFER,)))


@pytest.fixture(scope="module")
def sg_used():
    return characterise.settings(kit.load_corner("typ", cells=(SG_BUFFER,), kit=kit.SG13G2.name))


@pytest.mark.parametrize("inverted", [False, True])
def test_measure_point_by_hand(used, inverted):
    vectors, dc = switch_waves(inverted, rise_tau=100e-12, fall_tau=40e-12)
    values = characterise.measure_point(vectors, dc, used, 1e-15, 2e-9, inverted)
    assert values["cell_rise"] * 1e12 == pytest.approx(100 * math.log(2), rel=2e-3, abs=0)
    assert values["cell_fall"] * 1e12 == pytest.approx(40 * math.log(2), rel=2e-3, abs=0)
    assert values["rise_transition"] * 1e12 == pytest.approx(100 * math.log(4), rel=2e-3, abs=0)
    assert values["fall_transition"] * 1e12 == pytest.approx(40 * math.log(4), rel=2e-3, abs=0)
    assert values["rise_capacitance"] * 1e15 == pytest.approx(10.0, rel=1e-3, abs=0)
    assert values["fall_capacitance"] * 1e15 == pytest.approx(10.0, rel=1e-3, abs=0)


APART = {
    "input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 45.0,
    "output_threshold_pct_rise": 60.0, "output_threshold_pct_fall": 55.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
}


@pytest.mark.parametrize("inverted", [False, True])
def test_measure_point_with_thresholds_apart(used, inverted):
    vectors, dc = switch_waves(inverted, rise_tau=100e-12, fall_tau=40e-12)
    values = characterise.measure_point(vectors, dc, used | APART, 1e-15, 2e-9, inverted)

    # the output leaves its rail at the input ramp's midpoint, and the input crosses at its own threshold of the 1 ps ramp
    rising_input = 0.5 - 0.40
    falling_input = 0.5 - (1 - 0.45)
    rise_shift, fall_shift = (falling_input, rising_input) if inverted else (rising_input, falling_input)
    cell_rise = 100 * -math.log(1 - 0.60) + rise_shift
    cell_fall = 40 * -math.log(0.55) + fall_shift
    assert values["cell_rise"] * 1e12 == pytest.approx(cell_rise, rel=2e-3, abs=0)
    assert values["cell_fall"] * 1e12 == pytest.approx(cell_fall, rel=2e-3, abs=0)
    assert values["rise_transition"] * 1e12 == pytest.approx(100 * math.log(0.9 / 0.1), rel=2e-3, abs=0)
    assert values["fall_transition"] * 1e12 == pytest.approx(40 * math.log(0.8 / 0.2), rel=2e-3, abs=0)


def test_buffer_waves_read_as_inverter_are_missing(used):
    vectors, dc = switch_waves(False, rise_tau=100e-12, fall_tau=40e-12)
    with pytest.raises(measure.MissingTime):
        characterise.measure_point(vectors, dc, used, 1e-15, 2e-9, True)


def test_output_short_of_its_rail_is_not_settled(used):
    vectors, dc = switch_waves(False, rise_tau=500e-12, fall_tau=40e-12)
    with pytest.raises(characterise.NotSettled, match="from its rail"):
        characterise.measure_point(vectors, dc, used, 1e-15, 2e-9, False)


def test_run_that_stops_short_is_missing(used):
    vectors, dc = switch_waves(False, rise_tau=100e-12, fall_tau=40e-12)
    short = {name: values[:-200] for name, values in vectors.items()}
    with pytest.raises(measure.MissingTime, match="the run ends at"):
        characterise.measure_point(short, dc, used, 1e-15, 2e-9, False)


# charge

def test_charge_takes_off_the_settled_current():
    time = np.linspace(0.0, 10e-9, 1001)
    pulse = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 10e-9], [0, 0, 1e-3, 0, 0])
    found = characterise.charge(time, pulse + 2e-9, 0.5e-9, 9e-9, 2e-9)
    assert found * 1e15 == pytest.approx(1e-3 * 1e-9 * 1e15, rel=1e-9, abs=0)


def test_charge_outside_the_run_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError, match="not inside the run"):
        characterise.charge(time, np.zeros_like(time), 0.0, 1.1e-9, 0.0)


def test_charge_of_a_current_that_is_not_finite_fails():
    time = np.linspace(0.0, 1e-9, 11)
    current = np.zeros_like(time)
    current[4] = np.nan
    with pytest.raises(measure.MissingTime, match="not finite"):
        characterise.charge(time, current, 0.0, 1e-9, 0.0)


# ramps and deck

def test_ramp_of_a_slew_by_hand(used):
    rise, fall = characterise.ramps(60e-12, used)
    # 20 to 80% of the swing with a derate of 1 takes 60 ps, so the whole ramp takes 100 ps
    assert rise * 1e12 == pytest.approx(100.0, rel=1e-12, abs=0)
    assert fall * 1e12 == pytest.approx(100.0, rel=1e-12, abs=0)


def test_deck_holds_one_analysis_and_the_voltage_map():
    kitcorner = kit.load_corner("ss", cells=(INVERTER,))
    used = characterise.settings(kitcorner)
    text = characterise.expand(INVERTER, kitcorner, used, 0.1e-9, 5e-15, 3e-9)
    assert text.splitlines()[0].startswith("* adpole arc deck")
    assert characterise.OPTIONS in text.splitlines()
    for line in characterise.ANALYSIS:
        assert line in text.splitlines()
    assert "VKAPWR kapwr 0 1.6\n" in text and "VVPWR vpwr 0 1.6\n" in text and "VVPB vpb 0 1.6\n" in text
    assert ".lib " + str(kitcorner.models) + " ss" in text
    assert "XDUT a kapwr vgnd vnb vpb vpwr out " + INVERTER in text
    points = characterise.source_points(text)
    assert points[6] * 1e9 == pytest.approx(0.1 + 3.0, rel=1e-12, abs=0)
    assert (points[4] - points[2]) * 1e12 == pytest.approx(100 / 0.6, rel=1e-6, abs=0)


def test_sources_and_dc_vectors_of_both_kits(used, sg_used):
    assert characterise.sources(used) == {"KAPWR": "vkapwr", "VPWR": "vvpwr", "VPB": "vvpb"}
    assert characterise.dc_vectors(used) == DC_NAMES
    assert characterise.sources(sg_used) == {"VDD": "vvdd"}
    assert characterise.dc_vectors(sg_used) == ("v(out)", "i(vin)", "i(vvdd)")
    assert characterise.levels(sg_used)["swing"] == 1.2
    assert characterise.levels(sg_used)["output_threshold_pct_rise"] == pytest.approx(0.6, rel=1e-12, abs=0)


def test_swing_is_between_the_related_pins(used):
    # a related ground above 0 V narrows the swing, and a rail that is no related pin leaves it alone
    shifted = used | {"voltage_map VGND": 0.3, "voltage_map VPWR": 1.5}
    assert characterise.levels(shifted)["swing"] == pytest.approx(1.5, rel=1e-12, abs=0)
    assert characterise.levels(used | {"related_power": "VPWR", "voltage_map VPWR": 1.5})["swing"] == 1.5


def test_energy_sums_every_rail_above_0_volt(sg_used):
    vectors, dc = switch_waves(False, rise_tau=100e-12, fall_tau=40e-12)
    vectors = {name: values for name, values in vectors.items() if not name.startswith("i(vv")}
    vectors["i(vvdd)"] = np.zeros_like(vectors["time"])
    dc = {name: np.zeros(2) for name in characterise.dc_vectors(sg_used)}

    # a constant 1 uA drawn from VDD over both windows, less nothing settled, is 1 uA x 1.2 V x the window
    vectors["i(vvdd)"] -= 1e-6
    values = characterise.measure_point(vectors, dc, sg_used | {"rail VDD": SWING, "related_power": "VDD"}, 1e-15,
                                        2e-9, False)
    assert values["fall_power"] * 1e15 == pytest.approx(1e-6 * SWING * 2e-9 * 1e15, rel=1e-6, abs=0)


def test_cache_key_follows_deck_settings_and_analysis(used, monkeypatch):
    kitcorner = kit.load_corner("tt", cells=(BUFFER,))
    text = characterise.expand(BUFFER, kitcorner, used, 0.1e-9, 5e-15, 3e-9)
    files = characterise.included_files(text)
    facts = {"version": "ngspice-45", "library": "0" * 64, "spiceinit": ""}
    key = characterise.cache_key(text, files, used, facts)
    assert key == characterise.cache_key(text, files, used, facts)
    other = characterise.expand(BUFFER, kitcorner, used, 0.1e-9, 6e-15, 3e-9)
    assert characterise.cache_key(other, files, used, facts) != key
    assert characterise.cache_key(text, files, used | {"slew_derate_from_library": 0.5}, facts) != key
    assert characterise.cache_key(text, files, used, facts | {"version": "ngspice-44"}) != key
    with_module = facts | {"osdi": {"/made/up/psp103.osdi": "1" * 64}}
    assert characterise.cache_key(text, files, used, with_module) != key
    assert characterise.cache_key(text, files, used, facts | {"osdi": {"/made/up/psp103.osdi": "2" * 64}}) != \
        characterise.cache_key(text, files, used, with_module)
    monkeypatch.setattr(characterise, "OPTIONS", characterise.OPTIONS.replace("reltol=1e-4", "reltol=1e-3"))
    assert characterise.cache_key(text, files, used, facts) != key


def test_sg13g2_deck_feeds_vdd_from_operating_conditions():
    kitcorner = kit.load_corner("slow", cells=(SG_INVERTER,), kit=SG)
    used = characterise.settings(kitcorner)
    text = characterise.expand(SG_INVERTER, kitcorner, used, 0.1e-9, 5e-15, 3e-9)
    lines = text.splitlines()
    assert lines[0] == f"* adpole arc deck, {SG_INVERTER} at corner slow, input A into a load on Y"
    assert "* supplies from the corner's operating_conditions" in lines
    assert "VVDD vdd 0 1.08" in lines and "VVSS vss 0 0" in lines
    assert not any("kapwr" in line.lower() for line in lines)
    assert f"XDUT out a vdd vss {SG_INVERTER}" in lines
    assert f".lib {kitcorner.models} mos_ss" in lines and ".temp 125" in lines
    assert characterise.source_points(text)[5] == pytest.approx(1.08, rel=1e-12, abs=0)


def test_sky130_deck_keeps_its_supply_lines(used):
    kitcorner = kit.load_corner("tt", cells=(BUFFER,))
    lines = characterise.expand(BUFFER, kitcorner, used, 0.1e-9, 5e-15, 3e-9).splitlines()
    start = lines.index("* supplies from the corner's voltage_map")
    assert lines[start + 1:start + 6] == ["VKAPWR kapwr 0 1.8", "VVPWR vpwr 0 1.8", "VVPB vpb 0 1.8",
                                          "VVGND vgnd 0 0", "VVNB vnb 0 0"]


def test_batch_deck_loads_the_osdi_modules_after_the_title(tmp_path):
    modules = [tmp_path / "psp103.osdi", tmp_path / "psp103_nqs.osdi"]
    for module in modules:
        module.write_bytes(b"made up")
    text = "* title\n.lib models.lib mos_tt\n.end\n"
    assert characterise.batch_deck(text, {str(module): "0" for module in modules}).splitlines() == [
        "* title", ".control", f"pre_osdi {modules[0]}", f"pre_osdi {modules[1]}", ".endc", ".lib models.lib mos_tt",
        ".end"]
    assert characterise.batch_deck(text, {}) == text


def test_batch_deck_of_a_missing_module_fails(tmp_path):
    from adpole.ngspice import NgspiceError

    with pytest.raises(NgspiceError, match=rf"^OSDI module {re.escape(str(tmp_path / 'absent.osdi'))} not found$"):
        characterise.batch_deck("* title\n.end\n", {str(tmp_path / "absent.osdi"): "0"})


def test_port_the_deck_does_not_drive_fails():
    netlist = f".subckt {SG_BUFFER} X A VDD VSS VNW\n.ends\n"
    with pytest.raises(kit.KitError, match=f"{SG_BUFFER} has ports VNW that the arc deck does not drive"):
        characterise.connection(netlist, SG_BUFFER, {"VDD": 1.2, "VSS": 0.0})
    assert characterise.connection(netlist.replace(" VNW", ""), SG_BUFFER, {"VDD": 1.2, "VSS": 0.0}) == "out a vdd vss"


@pytest.mark.parametrize("cell, expected", [(SG_BUFFER, False), ("sg13g2_inv_16", True), (BUFFER, False),
                                            (INVERTER, True)])
def test_inverting_cells_of_both_kits(cell, expected):
    assert characterise.inverting(cell) is expected


def test_output_pin_is_checked_against_the_kit_liberty():
    library = kit.load_corner("typ", cells=(SG_BUFFER, SG_INVERTER), kit=SG).library
    assert characterise.output_pin(library, SG_BUFFER) == "X"
    assert characterise.output_pin(library, SG_INVERTER) == "Y"
    with pytest.raises(kit.KitError, match=rf"{re.escape(str(library.path))}: cell sg13g2_buf_4 has no output pin X"):
        characterise.output_pin(library, "sg13g2_buf_4")


def test_deck_files_are_named_with_their_digests(used):
    kitcorner = kit.load_corner("tt", cells=(BUFFER,))
    files = characterise.included_files(characterise.expand(BUFFER, kitcorner, used, 0.1e-9, 5e-15, 3e-9))
    assert str(kitcorner.plain_netlist) in files
    assert f"{kitcorner.models} tt" in files


def test_deck_of_a_missing_cell_netlist_fails(used, tmp_path):
    kitcorner = kit.load_corner("tt", cells=(BUFFER,))
    text = characterise.expand(BUFFER, kitcorner, used, 0.1e-9, 5e-15, 3e-9)
    text = text.replace(str(kitcorner.plain_netlist), str(tmp_path / "absent.spice"))
    with pytest.raises(kit.KitError, match="absent.spice"):
        characterise.included_files(text)


# between points

INDEX_1 = [1e-11, 1e-10, 1e-9]
INDEX_2 = [1e-15, 1e-14, 1e-13]


def flat_values(x, y):
    value = 20e-12 + 0.5 * x + 2e3 * y
    return {name: value for name in characterise.TABLE_KEYS}


def bent_probe(bent_table, bump):
    def probe(x, y):
        values = flat_values(x, y)
        if x > INDEX_1[1] and y > INDEX_2[1]:
            values[bent_table] *= 1 + bump
        return values
    return probe


@pytest.mark.parametrize("bent_table", ["cell_rise", "fall_transition"])
def test_between_ratios_find_the_bent_rectangle_and_table(bent_table):
    grid = {(x, y): flat_values(x, y) for x in INDEX_1 for y in INDEX_2}
    ratios = characterise.between_ratios(INDEX_1, INDEX_2, grid, bent_probe(bent_table, 0.08))
    (i, j), (ratio, table) = max(ratios.items(), key=lambda item: item[1][0])
    assert (i, j) == (1, 1)
    assert table == bent_table
    assert ratio == pytest.approx(0.08 / 1.08 / 0.05, rel=1e-9, abs=0)
    assert all(value[0] < 1e-9 for key, value in ratios.items() if key != (1, 1))


def test_between_ratio_uses_the_floor_of_2_ps():
    assert characterise._ratio(11e-12, 10e-12) == pytest.approx(0.5, rel=1e-12, abs=0)
    assert characterise._ratio(105e-12, 100e-12) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert characterise._ratio(100e-12, 105e-12) == pytest.approx(5 / 5.25, rel=1e-12, abs=0)


# library of a corner

def made_up_result(cell, worst, used):
    index_1 = [0.01e-9, 0.1e-9, 1e-9]
    index_2 = [1e-15, 10e-15]
    table = (np.add.outer(np.array(index_1), np.array(index_2) * 1e3) + 20e-12).tolist()
    tables = {name: table for name in liberty.TIMING_TABLES}
    tables |= {name: np.full((3, 2), 1e-15).tolist() for name in liberty.POWER_TABLES}
    return {"cell": cell, "corner": "tt", "index_1": index_1, "index_2": index_2, "tables": tables,
            "rise_capacitance": 1.6e-15, "fall_capacitance": 1.7e-15, "leakage": {"A": 2e-12, "!A": 3e-12},
            "settings": used, "between": {"worst": worst, "where": "cell_rise between made-up points"},
            "log": [f"{cell} made up"]}


def test_cell_past_the_between_bound_is_left_out(used, tmp_path):
    results = [made_up_result(BUFFER, 0.7, used), made_up_result(INVERTER, 1.05, used),
               {"cell": "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "corner": "tt", "failed": "MissingTime: made up"}]
    lines = []
    path, written, left_out, failed = characterise.write_corner(
        "tt", results, "test", output=tmp_path / "tt.lib", log=lines.append)
    assert [cell.name for cell in written] == [BUFFER]
    assert left_out == [f"{INVERTER}/tt: between-point error 1.050 of the bound, cell_rise between made-up points"]
    assert failed == ["sky130_fd_sc_hd__lpflow_clkbufkapwr_4/tt: MissingTime: made up"]
    text = path.read_text()
    assert BUFFER in text and INVERTER not in text
    assert any(line.startswith("corner tt: models section tt") for line in lines)
    assert not any("extrapolated" in line for line in lines)


def test_cell_listed_in_pending_is_left_out_at_its_corner_only(used, tmp_path):
    listing = tmp_path / "pending"
    listing.write_text(f"lpflow_corners:liberty:{INVERTER}/tt/present  made-up miss at tt\n"
                       f"lpflow_corners:liberty:{BUFFER}/ss/present  made-up miss at ss\n"
                       f"lpflow_corners:arcs:{BUFFER}/tt/delay  not a presence row\n")
    rows = pending.read(listing)
    assert list(pending.listed_cells(rows, "tt")) == [INVERTER]
    assert list(pending.listed_cells(rows, "ss")) == [BUFFER]
    assert pending.listed_cells(rows, "ff") == {}
    lines = []
    path, written, left_out, failed = characterise.write_corner(
        "tt", [made_up_result(BUFFER, 0.7, used), made_up_result(INVERTER, 0.7, used)], "test",
        output=tmp_path / "tt.lib", log=lines.append, listed=pending.listed_cells(rows, "tt"))
    assert [cell.name for cell in written] == [BUFFER]
    assert left_out == [f"{INVERTER}/tt: listed in signoff/pending as lpflow_corners:liberty:{INVERTER}/tt/present, "
                        "made-up miss at tt"]
    assert f"left out {left_out[0]}" in lines
    assert INVERTER not in path.read_text()


def test_command_line_refuses_a_missing_or_garbled_pending_list(tmp_path, capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--corners", "tt", "--pending", str(tmp_path / "absent")])
    assert "cannot read the pending list" in capsys.readouterr().err
    garbled = tmp_path / "pending"
    garbled.write_text("lpflow_corners-liberty  no check in the key\n")
    with pytest.raises(SystemExit):
        characterise.main(["--corners", "tt", "--pending", str(garbled)])
    assert "is not NAME:CHECK or NAME:CHECK:ITEM" in capsys.readouterr().err


def test_corner_with_no_cell_writes_no_library(used, tmp_path):
    _, written, left_out, _ = characterise.write_corner(
        "tt", [made_up_result(BUFFER, 1.5, used)], "test", output=tmp_path / "tt.lib", log=lambda line: None)
    assert written == [] and len(left_out) == 1
    assert not (tmp_path / "tt.lib").exists()


def test_command_line_refuses_unknown_corner_and_nokit_cell(capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--corners", "hot"])
    with pytest.raises(SystemExit):
        characterise.main(["--corners", "tt", "--cells", "sky130_fd_sc_hd__lpflow_clkbufkapwr_3"])


@pytest.mark.parametrize("arguments, named", [
    (["--kit", "nokit", "--corners", "typ"], "nokit"),
    (["--kit", SG, "--corners", "tt"], "corner tt is not one of typ, slow, fast of kit ihp-sg13g2"),
    (["--corners", "typ"], "corner typ is not one of tt, ss, ff of kit sky130A"),
    (["--kit", SG, "--corners", "typ", "--cells", BUFFER], f"cell {BUFFER} is not one of the cells"),
    (["--corners", "tt", "--cells", SG_BUFFER], f"cell {SG_BUFFER} is not one of the cells"),
])
def test_command_line_refuses_a_corner_or_cell_of_the_other_kit(capsys, arguments, named):
    with pytest.raises(SystemExit):
        characterise.main(arguments)
    assert named in capsys.readouterr().err


def test_library_names_of_both_kits():
    assert characterise.library_name("tt") == "adpole_lpflow_tt"
    assert characterise.library_path("typ", SG) == ROOT / "build" / "lib" / "typ" / "adpole_sg13g2_typ.lib"
    assert characterise.LIBRARIES[SG][1] == tuple(f"sg13g2_{kind}_{size}" for kind in ("buf", "inv")
                                                  for size in (1, 2, 4, 8, 16))
    with pytest.raises(kit.KitError, match="nokit"):
        characterise.library_name("typ", "nokit")


def test_sg13g2_cell_past_the_between_bound_is_left_out(sg_used, tmp_path):
    results = [made_up_result(SG_BUFFER, 0.7, sg_used), made_up_result(SG_INVERTER, 1.2, sg_used)]
    for result in results:
        result["corner"] = "typ"
    lines = []
    path, written, left_out, failed = characterise.write_corner(
        "typ", results, "test", output=tmp_path / "typ.lib", log=lines.append, kit_name=SG)
    assert [cell.name for cell in written] == [SG_BUFFER] and failed == []
    assert left_out == [f"{SG_INVERTER}/typ: between-point error 1.200 of the bound, cell_rise between made-up points"]
    text = path.read_text()
    assert 'library ("adpole_sg13g2_typ")' in text and SG_INVERTER not in text
    assert 'voltage_map ("VDD", 1.2);' in text
    assert any(line.startswith("corner typ: models section mos_tt, 1.2 V, 25 C") for line in lines)
    for name in ("psp103_nqs.osdi", "sg13g2_stdcell.lef"):
        assert any(line.startswith("read ") and line.endswith(f"sha256 {kit.sha256(Path(line.split()[1]))}")
                   for line in lines if line.split()[1].endswith(name))


def test_progress_line_of_each_finished_cell():
    done = {"cell": "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "corner": "ss", "seconds": 41.6, "simulated": 120,
            "cached": 3}
    assert characterise.progress_line(done, 2, 30) == (
        "characterise: sky130_fd_sc_hd__lpflow_clkbufkapwr_4 at ss done in 42 s, 120 transients run and 3 read from "
        "the cache (2 of 30)")
    failed = {"cell": "sg13g2_inv_8", "corner": "fast", "failed": "KitError: cut.lib:9: group cell is not closed"}
    assert characterise.progress_line(failed, 30, 30) == (
        "characterise: sg13g2_inv_8 at fast failed (30 of 30): KitError: cut.lib:9: group cell is not closed")
