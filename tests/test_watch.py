import csv
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adpole import baseline, bench, kit, nets, playback
from adpole.stages import STAGES

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12

# with the step left to error control, reltol 1e-4 -> 1e-3 moved every delay of buf1 at tt past its bound (the
# nominal mean fall delay by 9.6 bounds) and gear -> trap every fall delay (the nominal mean by 2.7 bounds); at the
# shipped analysis reltol 1e-2 moved no delay by more than 0.0022 of its bound
ERROR_CONTROLLED = ".tran 1p TSTOP 0 1n"
RELTOL_PAST = "reltol=1e-3"
METHOD_PAST = "method=trap"
OPTIONS_WITHIN = "reltol=1e-2"
# 2 mV on the delvto of the KAPWR pull-up moves the rise stage delay by up to 4.0 ps
EDITED = "parameters_fet_tt.spice"
EDIT = (".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = {0.0+", ".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = {0.002+")


# bound rule

@pytest.mark.parametrize("quantity, value_ps, bound_ps", [
    ("stage_delay", 400.0, 2.0),
    ("stage_delay", 100.0, 0.5),
    ("stage_delay", 60.0, 0.5),
    ("slew", 300.0, 3.0),
    ("slew", 50.0, 0.5),
    ("slew", 30.0, 0.5),
])
def test_bound_by_hand(quantity, value_ps, bound_ps):
    assert baseline.bound(quantity, value_ps * PS) / PS == pytest.approx(bound_ps, rel=1e-12, abs=0)


@pytest.mark.parametrize("quantity, value_ps, bound_ps", [
    ("stage_delay", 400.0, 2.0),
    ("stage_delay", 60.0, 0.5),
    ("slew", 300.0, 3.0),
    ("slew", 30.0, 0.5),
])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_just_past_each_limit_in_both_directions(quantity, value_ps, bound_ps, sign):
    value = value_ps * PS
    assert baseline.past(quantity, value, value + sign * 1.01 * bound_ps * PS)
    assert not baseline.past(quantity, value, value + sign * 0.99 * bound_ps * PS)


@pytest.mark.parametrize("value_ps, delta_ps, flagged", [
    (99.0, 0.52, True),
    (99.0, 0.49, False),
    (105.0, 0.52, False),
    (105.0, 0.53, True),
])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_crossover_of_relative_and_absolute_delay_bound(value_ps, delta_ps, flagged, sign):
    # below 100 ps the 0.5 ps floor holds, at 105 ps the bound is 0.525 ps
    value = value_ps * PS
    assert baseline.past("stage_delay", value, value + sign * delta_ps * PS) == flagged


def test_pole_and_order_bounds():
    pole = -1.0e12
    assert baseline.past("pole", pole, pole * 1.0011)
    assert baseline.past("pole", pole, pole * 0.9989)
    assert not baseline.past("pole", pole, pole * 1.0009)
    assert not baseline.past("pole", pole, pole * 0.9991)
    assert baseline.past("order", 17, 18) and baseline.past("order", 17, 16)
    assert not baseline.past("order", 17, 17)


# selections

@pytest.mark.parametrize("values, sink", [({"s1": 3.0, "s2": 1.0, "s3": 2.0}, "s2"),
                                          ({"s1": 1.0, "s2": 3.0, "s3": 2.0}, "s1")])
def test_earliest_in_both_orders(values, sink):
    assert baseline.earliest(values) == (sink, 1.0)


@pytest.mark.parametrize("values, sink", [({"s1": 3.0, "s2": 1.0, "s3": 2.0}, "s1"),
                                          ({"s1": 1.0, "s2": 3.0, "s3": 2.0}, "s2")])
def test_latest_in_both_orders(values, sink):
    assert baseline.latest(values) == (sink, 3.0)


def result(delays, slews, shipped="document", poles=None, orders=(17, 29, 17)):
    """One stage's results file with the given times of sinks s1 and s2 at every watched sample."""
    times = []
    for sample in playback.samples():
        for copy in ("full", "document", "moment", "prima"):
            for edge in playback.EDGES:
                for sink in ("s1", "s2"):
                    times.append({"sample": sample.name, "copy": copy, "sink": sink, "edge": edge,
                                  "stage_delay": delays[sink], "net_delay": 1e-12, "slew": slews[sink]})
    figures = {f"{method}_order": order for method, order in zip(baseline.ORDERS, orders)}
    watch = {"ngspice": "ngspice-45", "spinit": "set ngbehavior=hsa; set ng_nomodcheck", "analysis": playback.ANALYSIS, "options": playback.OPTIONS,
             "models section": "tt", "shipped": shipped, "files": {"libs.tech/a.spice": "0" * 64},
             "poles": poles or {"full": [-1e12, -4e12, -8e12], "shipped": [-1e12, -4e12, -8.1e12]}}
    return {"stage": "buf1", "corner": "tt", "figures": figures, "times": times, "watch": watch}


@pytest.mark.parametrize("first, second", [(400.0, 410.0), (410.0, 400.0)])
def test_items_pick_earliest_and_latest_sink_in_both_orders(first, second):
    items = {item.name: item for item in baseline.stage_items(
        result({"s1": first * PS, "s2": second * PS}, {"s1": 300.0 * PS, "s2": 320.0 * PS}))}
    early, late = ("s1", "s2") if first < second else ("s2", "s1")
    slews = {"s1": 300.0, "s2": 320.0}
    prefix = "buf1/shipped/factorial3/fall"
    assert items[f"{prefix}/stage_delay/earliest"].sink == early
    assert items[f"{prefix}/stage_delay/earliest"].value / PS == pytest.approx(400.0, rel=1e-12, abs=0)
    assert items[f"{prefix}/stage_delay/latest"].sink == late
    assert items[f"{prefix}/stage_delay/latest"].value / PS == pytest.approx(410.0, rel=1e-12, abs=0)
    assert items[f"{prefix}/stage_delay/mean"].value / PS == pytest.approx(405.0, rel=1e-12, abs=0)

    # the slew rows follow the sinks the delays picked
    assert items[f"{prefix}/slew/earliest"].value / PS == pytest.approx(slews[early], rel=1e-12, abs=0)
    assert items[f"{prefix}/slew/latest"].value / PS == pytest.approx(slews[late], rel=1e-12, abs=0)
    assert items[f"{prefix}/slew/mean"].value / PS == pytest.approx(310.0, rel=1e-12, abs=0)


def test_item_count_per_stage():
    items = baseline.stage_items(result({"s1": 400 * PS, "s2": 401 * PS}, {"s1": 300 * PS, "s2": 301 * PS}))
    counted = {}
    for item in items:
        counted[item.quantity] = counted.get(item.quantity, 0) + 1
    assert counted == {"stage_delay": 228, "slew": 228, "pole": 6, "order": 3}
    samples = {item.name.split("/")[2] for item in items if item.quantity == "stage_delay"}
    assert samples == {"nominal", *(f"factorial{index}" for index in range(1, 17)), "t_rcmin", "t_rcmax"}


def test_unmeasured_delay_leaves_the_sink_choice_undecided():
    items = {item.name: item for item in baseline.stage_items(
        result({"s1": 400 * PS, "s2": None}, {"s1": 300 * PS, "s2": 301 * PS}))}
    prefix = "buf1/full/nominal/rise"
    for name in ("stage_delay/earliest", "stage_delay/latest", "stage_delay/mean", "slew/earliest", "slew/latest"):
        assert items[f"{prefix}/{name}"].value is None and "s2 stage_delay" in items[f"{prefix}/{name}"].reason
    assert items[f"{prefix}/slew/mean"].value / PS == pytest.approx(300.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("late", ["s1", "s2"])
def test_unmeasured_slew_leaves_only_its_own_items(late):
    delays = {"s1": 400 * PS, "s2": 400 * PS}
    delays[late] = 410 * PS
    items = {item.name: item for item in baseline.stage_items(result(delays, {"s1": 300 * PS, "s2": None}))}
    prefix = "buf1/full/nominal/rise"
    for which in ("earliest", "latest", "mean"):
        assert items[f"{prefix}/stage_delay/{which}"].value is not None
    assert items[f"{prefix}/slew/mean"].value is None
    picked = {"earliest": "s2" if late == "s1" else "s1", "latest": late}
    for which, sink in picked.items():
        assert (items[f"{prefix}/slew/{which}"].value is None) == (sink == "s2")


# the baseline file

def recorded(tmp_path, **changes):
    folder = tmp_path / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / "buf1.json").write_text(json.dumps(result({"s1": 400 * PS, "s2": 410 * PS},
                                                        {"s1": 300 * PS, "s2": 320 * PS}, **changes)))
    return baseline.record("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines")


def test_record_then_check_the_same_results(tmp_path):
    path = recorded(tmp_path)
    assert path.read_text().splitlines()[0] == "# written by adpole baseline record --corner tt (adpole/baseline.py)"
    rows, differences = baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines",
                                       tmp_path / "reports")
    assert len(rows) == 465 and differences == []
    assert all(row.status == "within" and row.delta == 0 for row in rows)
    assert (tmp_path / "reports" / "drift_tt.md").is_file() and (tmp_path / "reports" / "drift_tt.csv").is_file()


def test_check_flags_by_name_and_names_the_header_change(tmp_path):
    recorded(tmp_path)
    changed = result({"s1": 400 * PS, "s2": 412.1 * PS}, {"s1": 300 * PS, "s2": 320 * PS}, orders=(18, 29, 17))
    changed["watch"]["options"] = ".options klu method=gear reltol=1e-2"
    (tmp_path / "results" / "tt" / "buf1.json").write_text(json.dumps(changed))
    rows, differences = baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines",
                                       tmp_path / "reports")
    flagged = {row.item for row in rows if row.status == "past"}
    assert "buf1/full/nominal/rise/stage_delay/latest" in flagged
    assert "buf1/document/order" in flagged
    assert "buf1/full/nominal/rise/stage_delay/earliest" not in flagged
    # 1.05 ps on a 405 ps mean is inside its 2.03 ps bound
    assert "buf1/full/nominal/rise/stage_delay/mean" not in flagged
    assert differences == ["reltol 1e-4 → 1e-2"]
    report = (tmp_path / "reports" / "drift_tt.md").read_text()
    assert "reltol 1e-4 → 1e-2" in report.split("## Items")[0]
    assert "| buf1/full/nominal/rise/stage_delay/latest | s2 | 410.0000 | 412.1000 | +2.1000 | 2.0500 | PAST |" \
        in report


def test_missing_baseline_fails(tmp_path):
    done = cli(["baseline", "check", "--corner", "tt", "--stages", "buf1", "--baselines", str(tmp_path / "none"),
                "--results", str(tmp_path), "--reports", str(tmp_path / "reports")])
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_missing_results_file_fails(tmp_path):
    recorded(tmp_path)
    (tmp_path / "results" / "tt" / "buf1.json").unlink()
    with pytest.raises(baseline.BaselineError, match="buf1.json does not exist"):
        baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines", tmp_path / "reports")
    assert "could not run" in (tmp_path / "reports" / "drift_tt.md").read_text()


def first_item(text, edit):
    lines = text.splitlines()
    index = lines.index(",".join(baseline.COLUMNS)) + 1
    lines[index] = ",".join(edit(lines[index].split(",")))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble, message", [
    (lambda text: first_item(text, lambda fields: fields[:2] + ["4.1e-1O"] + fields[3:]), "could not convert"),
    (lambda text: first_item(text, lambda fields: fields[:2] + ["nan"] + fields[3:]), "the value of"),
    (lambda text: first_item(text, lambda fields: fields[:4]), "expected 5 fields"),
    (lambda text: text.replace("0.5% or 0.5 ps", "5% or 0.5 ps", 1), "the rule is"),
    (lambda text: text.replace(",s,0.5%", ",ps,0.5%", 1), "the watch keeps it in s"),
    (lambda text: text.replace("item,sink,value,unit,bound", "item,value,unit,bound"), "column line"),
    (lambda text: text.replace("# options ", "# option ", 1), "is not one the watch writes"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("# ngspice")), "no header line"),
    (lambda text: text.split("item,sink")[0] + "item,sink,value,unit,bound\n", "holds no item"),
    (lambda text: text + text.splitlines()[-1] + "\n", "named twice"),
    (lambda text: text.replace("buf1/prima/order", "buf1/prima/ordre"), "not an item name"),
])
def test_garbled_baseline_fails(tmp_path, garble, message):
    path = recorded(tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(baseline.BaselineError, match=message):
        baseline.read_baseline(path)


def test_baseline_of_another_stage_set_fails(tmp_path):
    recorded(tmp_path)
    with pytest.raises(baseline.BaselineError, match="no item of buf4"):
        baseline.check("tt", ["buf4"], tmp_path / "results", tmp_path / "baselines", tmp_path / "reports")


def test_item_missing_from_the_run_is_flagged(tmp_path):
    path = recorded(tmp_path)
    path.write_text(path.read_text() + "buf1/full/nominal/pole4,,-2e13,1/s,0.1%\n")
    rows, _ = baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines", tmp_path / "reports")
    assert [row.item for row in rows if row.status != "within"] == ["buf1/full/nominal/pole4"]


def test_options_line():
    assert baseline.options_line("reltol=1e-2 gmin=1e-7") == ".options klu method=gear reltol=1e-2 gmin=1e-7"
    with pytest.raises(ValueError, match="not NAME or NAME=VALUE"):
        baseline.options_line("reltol=")
    assert baseline.header_differences(
        {"corner": "tt", "ngspice": "n", "spinit": "none", "analysis": "a", "options": playback.OPTIONS,
         "models section": "tt", "shipped": {}, "files": {}},
        {"corner": "tt", "ngspice": "n", "spinit": "none", "analysis": "a",
         "options": ".options method=trap reltol=1e-4 gmin=1e-6",
         "models section": "tt", "shipped": {}, "files": {}}, ["buf1"]) == \
        ["klu (set) → (unset)", "method gear → trap", "gmin (unset) → 1e-6"]


# option and analysis changes

# ngspice's `option` listing of buf1's deck at tt after an operating point, shipped settings
LISTING = """******************************
* Current simulation options *
******************************
Temperatures:
temp = 298.150000
tnom = 300.150000
Integration method summary:
Integration Method = GEAR
MaxOrder = 2
xmu = 0.5
indverbosity = 2
epsmin = 1e-28
Matrix solver:
KLU
Tolerances (absolute):
abstol      (current) = 1e-12
chgtol      (charge)  = 1e-14
vntol       (voltage) = 1e-06
pivtol      (pivot)   = 1e-13
Tolerances (relative):
reltol      (current) = 0.0001
pivrel      (pivot)   = 0.001
Iteration limits:
itl1 (DC iterations) = 100
itl2 (DC transfer curve iterations) = 50
itl4 (transient iterations) = 10
gminsteps = 1
srcsteps = 1
Truncation error correction:
trtol = 7.000000
Conductances:
gmin     (devices)  = 1e-12
diaggmin (stepping) = 0
gshunt = 0
cshunt = -1
delmin = 0
Default parameters for MOS devices
Default M: 1.000000
"""


@pytest.mark.parametrize("text, value", [
    ("1e-4", 1e-4), ("20p", 20e-12), ("1meg", 1e6), ("1m", 1e-3), ("2.5N", 2.5e-9), (".5u", 0.5e-6), ("7", 7.0),
])
def test_spice_number(text, value):
    assert baseline.spice_number(text) == pytest.approx(value, rel=1e-15, abs=0)


@pytest.mark.parametrize("text", ["", "p", "1x", "1e-4p5", "1,5", "inf", "nan"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        baseline.spice_number(text)


def test_upper_case_option_name_is_its_setting():
    assert baseline.parse_options(".OPTIONS RELTOL=1e-3 KLU") == {"reltol": "1e-3", "klu": ""}
    assert baseline.options_line("RELTOL=1e-3") == ".options klu method=gear reltol=1e-3"
    assert baseline.options_line("Method=TRAP") == ".options klu method=TRAP reltol=1e-4"


@pytest.mark.parametrize("change, named", [
    ("method=gear method=trap", "method"),
    ("method=trap method=gear", "method"),
    ("RELTOL=1e-3 reltol=1e-2", "reltol"),
    ("reltol=1e-2 RELTOL=1e-3", "reltol"),
    ("klu KLU", "klu"),
])
def test_setting_named_twice_is_refused(change, named):
    with pytest.raises(ValueError, match=rf"^option {named} is set twice in '\.options {change}'$"):
        baseline.options_line(change)


@pytest.mark.parametrize("change", ["xmu=0.5", "pivrel=1", "maxord=6", "maxord=1", "itl4=1", "reltol=20m",
                                    "method=TRAP", "klu"])
def test_options_inside_their_types_are_taken(change):
    name = change.split("=")[0]
    assert name in baseline.parse_options(baseline.options_line(change))


@pytest.mark.parametrize("change, message", [
    ("method=foo", "option method=foo: method is gear or trap"),
    ("tmax=20p", "option tmax=20p: tmax is not a setting the watch knows"),
    ("temp=100", "option temp=100: temp is not a setting"),
    ("rshunt=1e6", "option rshunt=1e6: rshunt is not a setting"),
    ("reltol=abc", "option reltol=abc: reltol takes a number above 0"),
    ("reltol=0", "option reltol=0: reltol takes a number above 0"),
    ("reltol=-1e-3", "option reltol=-1e-3: reltol takes"),
    ("xmu=0.51", "option xmu=0.51: xmu takes a number above 0 and at most 0.5"),
    ("pivrel=1.01", "option pivrel=1.01: pivrel takes a number above 0 and at most 1"),
    ("itl4=0", "option itl4=0: itl4 takes an integer from 1 up"),
    ("maxord=7", "option maxord=7: maxord takes an integer from 1 to 6"),
    ("maxord=0", "option maxord=0: maxord takes an integer from 1 to 6"),
    ("maxord=2.5", "option maxord=2.5: maxord takes an integer"),
    ("klu=1", "option klu=1: klu is a flag"),
    ("method", "option method: method is gear or trap"),
])
def test_options_outside_their_types_are_refused(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        baseline.options_line(change)


@pytest.mark.parametrize("change", ["method=foo", "tmax=20p"])
def test_option_refused_before_any_replay(tmp_path, change):
    recorded(tmp_path)
    done = cli(["baseline", "check", "--corner", "tt", "--stages", "buf1", "--results", str(tmp_path / "results"),
                "--baselines", str(tmp_path / "baselines"), "--reports", str(tmp_path / "reports"),
                "--out", str(tmp_path / "replay"), "--options", change])
    assert done.returncode == 1
    assert f"option {change}: " in done.stderr
    assert not (tmp_path / "replay").exists()
    assert f"could not run: option {change}: " in (tmp_path / "reports" / "drift_tt.md").read_text()


def test_bench_refuses_an_unknown_option(tmp_path):
    with pytest.raises(ValueError, match="option tmax=20p: tmax is not a setting"):
        bench.run_stage("buf1", "tt", options="tmax=20p", out=tmp_path)
    assert "bench stopped: ValueError: option tmax=20p" in (tmp_path / "runs" / "buf1-tt" / "bench.log").read_text()


def test_listing_of_the_shipped_options_shows_every_setting():
    listed = baseline.parse_listing(LISTING.splitlines())
    assert listed["integration method"] == "GEAR" and listed["matrix solver"] == "KLU"
    assert listed["reltol"] == "0.0001" and listed["itl4"] == "10" and listed["trtol"] == "7.000000"
    assert baseline.listing_differences(playback.OPTIONS, listed) == []
    assert baseline.listing_differences(".options trtol=7 itl4=10 gmin=1e-12 vntol=1u", listed) == []


@pytest.mark.parametrize("asked, difference", [
    (".options klu method=trap reltol=1e-4", "method: trap asked, ngspice's option listing shows "
                                              "integration method = GEAR"),
    (".options klu method=gear reltol=1e-3", "reltol: 1e-3 asked, ngspice's option listing shows reltol = 0.0001"),
    (".options klu method=gear reltol=1e-4 maxord=1", "maxord: 1 asked, ngspice's option listing shows "
                                                       "maxorder = 2"),
    (".options klu method=gear reltol=1e-4 trtol=7.5", "trtol: 7.5 asked, ngspice's option listing shows "
                                                       "trtol = 7.000000"),
])
def test_listing_that_does_not_show_the_asked_value_fails(asked, difference):
    assert baseline.listing_differences(asked, baseline.parse_listing(LISTING.splitlines())) == [difference]


def test_listing_without_a_setting_or_garbled_fails():
    lines = [line for line in LISTING.splitlines() if line not in ("Matrix solver:", "KLU")]
    assert baseline.listing_differences(playback.OPTIONS, baseline.parse_listing(lines)) == \
        ["klu: ngspice's option listing has no matrix solver line"]
    with pytest.raises(baseline.BaselineError, match="not ngspice's option listing"):
        baseline.parse_listing(LISTING.replace("Integration Method", "Integration").splitlines())
    with pytest.raises(baseline.BaselineError, match="not ngspice's option listing"):
        baseline.parse_listing([])


@pytest.mark.parametrize("text, analysis", [
    (ERROR_CONTROLLED, ".tran 1p {tstop} 0 1n"),
    (".tran 1p TSTOP 0 2p", playback.ANALYSIS),
    (".tran 0.5p tstop 0", ".tran 0.5p {tstop} 0"),
])
def test_analysis_line(text, analysis):
    assert baseline.analysis_line(text) == analysis


@pytest.mark.parametrize("text, message", [
    (".tran 1p 6n 0 1n", "not of the form"),
    (".ac dec 10 1 1g", "not of the form"),
    (".tran 1p TSTOP", "not of the form"),
    (".tran 1p TSTOP 0 1n uic", "not of the form"),
    (".tran 1p TSTOP 1n 1n", "start time must be 0"),
    (".tran 1q TSTOP 0 1n", "TSTEP '1q' is not a time above 0"),
    (".tran 1p TSTOP 0 -1n", "TMAX '-1n' is not a time above 0"),
])
def test_analysis_outside_its_form_is_refused(text, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        baseline.analysis_line(text)


def test_analysis_refused_before_any_replay(tmp_path):
    recorded(tmp_path)
    with pytest.raises(baseline.BaselineError, match="analysis '.tran 1p TSTOP 0 1q'"):
        baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines", tmp_path / "reports",
                       out=tmp_path / "replay", analysis=".tran 1p TSTOP 0 1q")
    assert not (tmp_path / "replay").exists()


def test_deck_analysis():
    deck = "* title\n.options klu\n.tran 1p 6.1e-09 0 1n\n.end\n"
    assert baseline.deck_analysis(deck) == ".tran 1p {tstop} 0 1n"
    with pytest.raises(baseline.BaselineError, match="2 .tran lines"):
        baseline.deck_analysis(deck + ".tran 1p 6.1e-09 0 2p\n")


def test_header_names_the_analysis_and_each_option():
    header = {"corner": "tt", "ngspice": "n", "spinit": "set ngbehavior=hsa", "analysis": playback.ANALYSIS,
              "options": playback.OPTIONS, "models section": "tt", "shipped": {}, "files": {}}
    changed = dict(header, analysis=baseline.analysis_line(ERROR_CONTROLLED),
                   options=baseline.options_line("method=trap reltol=1e-3"))
    assert baseline.header_differences(header, changed, ["buf1"]) == [
        "analysis .tran 1p TSTOP 0 2p → .tran 1p TSTOP 0 1n", "method gear → trap", "reltol 1e-4 → 1e-3"]


def test_header_names_a_change_of_the_kit_init():
    header = {"corner": "tt", "ngspice": "n", "spinit": "set ngbehavior=hsa; set ng_nomodcheck",
              "analysis": playback.ANALYSIS, "options": playback.OPTIONS, "models section": "tt", "shipped": {},
              "files": {}}
    assert baseline.header_differences(header, dict(header, spinit="none"), ["buf1"]) == [
        "spinit set ngbehavior=hsa; set ng_nomodcheck → none"]


def test_run_facts_hold_the_kit_init_and_its_file(tmp_path):
    spinit = kit.kit_root() / kit.SKY130.spinit
    deck = "* title\n.end\n"
    facts = baseline.run_facts(deck, "tt", "ngspice-45", "document", "buf1", tmp_path, init=kit.read_spinit(spinit),
                               spinit=spinit)
    assert facts["spinit"] == "set ngbehavior=hsa; set ng_nomodcheck"
    assert facts["files"] == {kit.SKY130.spinit: kit.sha256(spinit)}
    assert baseline.run_facts(deck, "typ", "ngspice-45", "document", "sgbuf1", tmp_path)["spinit"] == "none"


def facts_of_copy(folder, stage="buf1"):
    """The run header of a deck that reads a header and a cell file placed in folder, which includes a third."""
    deck = f"* title\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n.end\n"
    facts = baseline.run_facts(deck, "tt", "ngspice-45", "document", stage, folder / "run")
    return baseline.run_header([{"stage": stage, "watch": facts}], "tt")


def placed(folder, cells=".subckt cell a y\n.ends\n"):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".include inner.spice\n.param vdd=1.8\n")
    (folder / "inner.spice").write_text("* models\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def test_same_files_under_two_paths_are_no_change(tmp_path):
    first = facts_of_copy(placed(tmp_path / "signoff" / "bench"))
    second = facts_of_copy(placed(tmp_path / "plain" / "elsewhere"))
    assert {name for name, _ in first["files"]} != {name for name, _ in second["files"]}
    assert baseline.header_differences(first, second, ["buf1"]) == []


def test_one_edited_byte_is_named(tmp_path):
    first = placed(tmp_path / "signoff" / "bench")
    second = placed(tmp_path / "plain" / "elsewhere", cells=".subckt cell a z\n.ends\n")
    assert baseline.header_differences(facts_of_copy(first), facts_of_copy(second), ["buf1"]) == [
        f"{second / 'cells.spice'} read only by the new run (buf1)", f"{first / 'cells.spice'} no longer read (buf1)"]

    (first / "cells.spice").write_text(".subckt cell a z\n.ends\n")
    assert baseline.header_differences(facts_of_copy(first), facts_of_copy(second), ["buf1"]) == []

    (second / "inner.spice").write_text("* modelz\n")
    assert baseline.header_differences(facts_of_copy(first), facts_of_copy(second), ["buf1"]) == [
        f"{second / 'inner.spice'} read only by the new run (buf1)", f"{first / 'inner.spice'} no longer read (buf1)"]


def test_changed_content_under_one_path_is_named_with_both_digests(tmp_path):
    folder = placed(tmp_path / "bench")
    first = facts_of_copy(folder)
    (folder / "inner.spice").write_text("* modelz\n")
    second = facts_of_copy(folder)
    (line,) = baseline.header_differences(first, second, ["buf1"])
    old = {name: digest for name, digest in first["files"]}
    new = {name: digest for name, digest in second["files"]}
    name = str(folder / "inner.spice")
    assert line == f"{name} sha256 {old[name][:12]} → {new[name][:12]} (buf1)"
    assert baseline.header_differences(second, first, ["buf1"]) == [
        f"{name} sha256 {new[name][:12]} → {old[name][:12]} (buf1)"]


# a bench that stops

def test_failed_bench_leaves_no_results_for_the_check(tmp_path, monkeypatch):
    recorded(tmp_path)
    planted = tmp_path / "results" / "tt" / "buf1.json"
    run_dir = tmp_path / "runs" / "buf1-tt"
    run_dir.mkdir(parents=True)
    for name in ("figures.json", "results.csv", "bench.log"):
        (run_dir / name).write_text("from an earlier run\n")

    # one wire length of the case garbled
    case = (ROOT / STAGES["buf1"].case).read_text().splitlines()
    index = next(number for number, line in enumerate(case) if line.startswith("wire "))
    case[index] = case[index].rsplit(" ", 1)[0] + " 2O.5"
    corrupt = tmp_path / "ct_buf1.net"
    corrupt.write_text("\n".join(case) + "\n")
    monkeypatch.setitem(STAGES, "buf1", dataclasses.replace(STAGES["buf1"], case=str(corrupt)))

    with pytest.raises(nets.CaseError, match="2O.5"):
        bench.run_stage("buf1", "tt", out=tmp_path)
    assert not planted.exists()
    assert not (run_dir / "figures.json").exists() and not (run_dir / "results.csv").exists()
    log = (run_dir / "bench.log").read_text()
    assert "from an earlier run" not in log
    assert f"bench stopped: CaseError: {corrupt}" in log

    done = cli(["baseline", "check", "--corner", "tt", "--stages", "buf1", "--results", str(tmp_path / "results"),
                "--baselines", str(tmp_path / "baselines"), "--reports", str(tmp_path / "reports")])
    assert done.returncode == 1
    assert f"{planted} does not exist" in done.stderr


# buf1 played back at tt

def cli(arguments, timeout=900):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    for name in [name for name in environment if name.startswith("SIGNOFF_")]:
        environment.pop(name)
    return subprocess.run([sys.executable, "-m", "adpole", *arguments], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=timeout)


def report_rows(folder):
    with open(folder / "drift_tt.csv") as handle:
        return {row["item"]: row for row in csv.DictReader(handle)}


@pytest.fixture(scope="module")
def played(tmp_path_factory):
    """buf1 at tt played without the cache by the bench and as a replay plays it, and a baseline recorded from
    the bench run."""
    folder = tmp_path_factory.mktemp("watch")
    done = cli(["bench", "buf1", "--corner", "tt", "--no-cache", "--out", str(folder / "first")])
    assert done.returncode == 0, done.stderr[-3000:]
    done = cli(["baseline", "play", "buf1", "--corner", "tt", "--no-cache", "--out", str(folder / "second")])
    assert done.returncode == 0, done.stderr[-3000:]
    done = cli(["baseline", "record", "--corner", "tt", "--stages", "buf1", "--results",
                str(folder / "first" / "results"), "--baselines", str(folder / "baselines")])
    assert done.returncode == 0, done.stderr[-3000:]
    return folder


@pytest.fixture(scope="module")
def error_controlled(tmp_path_factory):
    """buf1 at tt played for the watch with the step left to error control, and a baseline recorded from it."""
    folder = tmp_path_factory.mktemp("error_controlled")
    done = cli(["baseline", "play", "buf1", "--corner", "tt", "--tran", ERROR_CONTROLLED, "--no-cache",
                "--out", str(folder / "first")])
    assert done.returncode == 0, done.stderr[-3000:]
    done = cli(["baseline", "record", "--corner", "tt", "--stages", "buf1", "--results",
                str(folder / "first" / "results"), "--baselines", str(folder / "baselines")])
    assert done.returncode == 0, done.stderr[-3000:]
    assert "# analysis .tran 1p {tstop} 0 1n\n" in (folder / "baselines" / "tt.csv").read_text()
    return folder


def check(folder, name, *extra):
    return cli(["baseline", "check", "--corner", "tt", "--stages", "buf1", "--baselines", str(folder / "baselines"),
                "--results", str(folder / "first" / "results"), "--reports", str(folder / name),
                "--out", str(folder / f"{name}-run"), *extra])


def header_lines(done):
    return [line for line in done.stdout.splitlines() if line.startswith("header: ")]


def test_zero_drift_of_a_replay_against_the_bench_without_cache(played):
    done = cli(["baseline", "check", "--corner", "tt", "--stages", "buf1", "--baselines",
                str(played / "baselines"), "--results", str(played / "second" / "results"),
                "--reports", str(played / "zero")])
    assert done.returncode == 0, done.stdout + done.stderr
    rows = report_rows(played / "zero")
    assert len(rows) == 465
    assert all(row["delta"] in ("0", "0.0") and row["status"] == "within" for row in rows.values())
    assert "None." in (played / "zero" / "drift_tt.md").read_text().split("## Items")[0]


@pytest.mark.parametrize("name, change, difference, items", [
    ("reltol", RELTOL_PAST, "reltol 1e-4 → 1e-3",
     ("buf1/full/nominal/fall/stage_delay/mean", "buf1/shipped/factorial16/rise/stage_delay/earliest")),
    ("method", METHOD_PAST, "method gear → trap",
     ("buf1/full/nominal/fall/stage_delay/mean", "buf1/shipped/nominal/fall/stage_delay/mean")),
])
def test_option_change_at_error_control_is_flagged_by_name(error_controlled, name, change, difference, items):
    main = error_controlled / "first" / "results" / "tt" / "buf1.json"
    before = main.read_text()
    done = check(error_controlled, name, "--tran", ERROR_CONTROLLED, "--options", change)
    assert done.returncode == 1, done.stderr[-3000:]
    assert header_lines(done) == [f"header: {difference}"]
    assert f"- {difference}\n" in (error_controlled / name / "drift_tt.md").read_text().split("## Items")[0]
    rows = report_rows(error_controlled / name)
    for item in items:
        assert rows[item]["status"] == "past", rows[item]
        assert f"past: {item} " in done.stdout
    assert all(rows[item]["status"] == "within" for item in rows if item.endswith("order") or "pole" in item)
    assert main.read_text() == before
    assert (error_controlled / f"{name}-run" / "results" / "tt" / "buf1.json").is_file()


def test_option_change_inside_every_bound_is_not_flagged(played):
    done = check(played, "options_within", "--options", OPTIONS_WITHIN)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert header_lines(done) == ["header: reltol 1e-4 → 1e-2"]
    rows = report_rows(played / "options_within")
    assert len(rows) == 465 and all(row["status"] == "within" for row in rows.values())


def test_analysis_change_is_named(played, error_controlled):
    done = cli(["baseline", "check", "--corner", "tt", "--stages", "buf1", "--baselines", str(played / "baselines"),
                "--results", str(error_controlled / "first" / "results"), "--reports", str(played / "analysis")])
    assert header_lines(done) == ["header: analysis .tran 1p TSTOP 0 2p → .tran 1p TSTOP 0 1n"]
    assert "- analysis .tran 1p TSTOP 0 2p → .tran 1p TSTOP 0 1n\n" in \
        (played / "analysis" / "drift_tt.md").read_text().split("## Items")[0]


def test_model_edit_past_a_bound_is_flagged(error_controlled, tmp_path):
    kit_root = kit.kit_root()
    copy = tmp_path / "kit"
    shutil.copytree(kit_root / "libs.tech" / "combined", copy / "libs.tech" / "combined")
    (copy / "libs.ref").mkdir()
    (copy / "libs.ref" / "sky130_fd_pr").symlink_to(kit_root / "libs.ref" / "sky130_fd_pr")
    edited = copy / "libs.tech" / "combined" / "continuous" / EDITED
    text = edited.read_text()
    assert text.count(EDIT[0]) == 1
    edited.write_text(text.replace(*EDIT))

    done = check(error_controlled, "model_edit", "--tran", ERROR_CONTROLLED, "--models", str(copy / kit.MODELS))
    assert done.returncode == 1, done.stderr[-3000:]
    header = header_lines(done)
    assert len(header) == 1 and header[0].startswith(f"header: libs.tech/combined/continuous/{EDITED} sha256 ")
    rows = report_rows(error_controlled / "model_edit")
    assert rows["buf1/full/nominal/rise/stage_delay/mean"]["status"] == "past"
    assert rows["buf1/shipped/factorial16/rise/stage_delay/earliest"]["status"] == "past"
    assert float(rows["buf1/full/nominal/rise/stage_delay/mean"]["delta"]) < 0.0


def test_garbled_results_file_fails(tmp_path):
    recorded(tmp_path)
    path = tmp_path / "results" / "tt" / "buf1.json"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(baseline.BaselineError, match="buf1.json is unreadable"):
        baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines", tmp_path / "reports")


def test_nominal_poles_against_a_dense_eigen_solve():
    import numpy as np

    from adpole import poles
    from adpole.reduce import reduce

    netlist = poles.stage_net("buf1", "tt")
    model = reduce(netlist, methods=("document",)).models["document"]
    found = baseline.nominal_poles(netlist, model)

    # eigenvalues of -G^-1 C over the free nodes, by a general dense solver
    nominal = (0.0, 0.0, 0.0)
    G = netlist.G(nominal).toarray()[1:, 1:]
    C = netlist.C(nominal).toarray()[1:, 1:]
    mu = np.sort(np.linalg.eigvals(np.linalg.solve(G, C)).real)[::-1][:3]
    for value, reference in zip(found["full"], -1.0 / mu):
        assert value / 1e9 == pytest.approx(reference / 1e9, rel=1e-9, abs=0)
    assert found["full"][0] < 0.0 and abs(found["full"][0]) < abs(found["full"][1]) < abs(found["full"][2])
    assert found["shipped"][0] / 1e9 == pytest.approx(found["full"][0] / 1e9, rel=1e-6, abs=0)


def test_replay_that_cannot_run_fails(error_controlled, tmp_path):
    done = check(error_controlled, "no_models", "--tran", ERROR_CONTROLLED, "--models",
                 str(tmp_path / "nokit" / kit.MODELS))
    assert done.returncode == 1
    assert "the replay failed for buf1" in done.stderr
    assert "could not run" in (error_controlled / "no_models" / "drift_tt.md").read_text()


def test_results_file_of_an_older_bench_fails(tmp_path):
    recorded(tmp_path)
    path = tmp_path / "results" / "tt" / "buf1.json"
    stored = json.loads(path.read_text())
    del stored["watch"]
    path.write_text(json.dumps(stored))
    with pytest.raises(baseline.BaselineError, match="KeyError: 'watch, watch ngspice"):
        baseline.check("tt", ["buf1"], tmp_path / "results", tmp_path / "baselines", tmp_path / "reports")
