import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from adpole.cli import case_inputs
from adpole.nets import CaseError, Pin, Via, Wire, capacitance_per_um, generate, read_case, write_cases
from adpole.stages import STAGES

CASES = Path(__file__).resolve().parent / "cases"

SINK_CAP = 2.097e-15

TECH = SimpleNamespace(
    layers={
        "met2": SimpleNamespace(cap_area=16.9423e-18, cap_edge=37.759e-18, width=0.14, rpersq=0.125),
        "met3": SimpleNamespace(cap_area=12.3729e-18, cap_edge=40.989e-18, width=0.3, rpersq=0.047),
        "met4": SimpleNamespace(cap_area=8.41537e-18, cap_edge=36.676e-18, width=0.3, rpersq=0.047),
    },
    cuts={"via2": 3.41, "via3": 3.41},
)

GOOD = """# small net for the reader
pin s0 c sink
pin root a driver

# trunk and legs
wire a b met3 10
via b c via2
wire c d met2 5.5 0.28
pin s1 d sink
end
"""

# five lines, so an appended statement is line 6, and the end statement goes last
BASE = """# base net
pin root a driver
pin s0 c sink
wire a b met3 10
via b c via2
"""
END = "end\n"


def write(tmp_path, text, name="net.net"):
    path = tmp_path / name
    path.write_text(text)
    return path


def error_of(path):
    with pytest.raises(CaseError) as caught:
        read_case(path)
    return str(caught.value)


# reader

def test_good_case(tmp_path):
    path = write(tmp_path, GOOD)
    case = read_case(path)

    assert case.path == path
    assert case.header == "small net for the reader"
    assert case.driver == Pin("root", "a", 3)
    assert case.sinks == [Pin("s0", "c", 2), Pin("s1", "d", 9)]
    assert case.wires == [Wire("a", "b", "met3", 10.0, None, 6), Wire("c", "d", "met2", 5.5, 0.28, 8)]
    assert case.vias == [Via("b", "c", "via2", 7)]
    assert case.nodes() == ["a", "c", "b", "d"]


@pytest.mark.parametrize(
    "line, fragment",
    [
        ("net a b", "unknown statement 'net'"),
        ("wire a e met1 3", "unknown layer 'met1'"),
        ("wire a e met5 3", "unknown layer 'met5'"),
        ("via a e via1", "unknown cut 'via1'"),
        ("pin s1 e load", "unknown pin kind 'load'"),
        ("wire a e met2 abc", "length 'abc' is not a number"),
        ("wire a e met2 0", "length '0'"),
        ("wire a e met2 -2", "length '-2'"),
        ("wire a e met2 nan", "length 'nan'"),
        ("wire a e met2 inf", "length 'inf'"),
        ("wire a e met2 3 0", "width '0'"),
        ("wire a e met2 3 -0.14", "width '-0.14'"),
        ("wire a e met2 3 x", "width 'x' is not a number"),
        ("wire a e met2", "wire takes FROM TO LAYER LENGTH_UM [WIDTH_UM], found 3 fields"),
        ("wire a e met2 3 0.14 1", "wire takes FROM TO LAYER LENGTH_UM [WIDTH_UM], found 6 fields"),
        ("via a e", "via takes FROM TO CUT, found 2 fields"),
        ("via a e via2 2", "via takes FROM TO CUT, found 4 fields"),
        ("pin s1 e", "pin takes NAME NODE driver|sink, found 2 fields"),
        ("pin root2 e driver", "second driver 'root2'"),
        ("pin s0 b sink", "pin 's0' repeats the pin of line 3"),
        ("pin root b sink", "pin 'root' repeats the pin of line 2"),
        ("wire b b met3 2", "wire from node 'b' to itself"),
        ("via c c via3", "via from node 'c' to itself"),
    ],
)
def test_malformed_line(tmp_path, line, fragment):
    message = error_of(write(tmp_path, BASE + line + "\n" + END, "bad.net"))
    assert f"bad.net:6: {fragment}" in message


def test_number_just_inside_limit(tmp_path):
    case = read_case(write(tmp_path, BASE + "wire c e met2 1e-9 1e-9\n" + END))
    assert case.wires[-1].length_um == 1e-9
    assert case.wires[-1].width_um == 1e-9


def test_first_line_not_comment(tmp_path):
    message = error_of(write(tmp_path, "pin root a driver\n", "bad.net"))
    assert "bad.net:1: the first line must be a comment" in message


@pytest.mark.parametrize(
    "text, fragment",
    [
        ("", "empty case file"),
        ("# only a header\npin s0 a sink\nend\n", "no driver pin"),
        ("# only a header\npin root a driver\nend\n", "no sink pin"),
        (BASE, "no end statement, so the file may be cut short"),
        ("# only a header\n", "no end statement"),
    ],
)
def test_whole_file_faults(tmp_path, text, fragment):
    message = error_of(write(tmp_path, text, "bad.net"))
    assert message.startswith(str(tmp_path / "bad.net") + ": ")
    assert fragment in message


def test_missing_file(tmp_path):
    message = error_of(tmp_path / "absent.net")
    assert "absent.net: cannot read case file" in message


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.net"
    path.write_bytes(b"# header\n\xff\xfe pin\n")
    assert "garbled.net: cannot read case file" in error_of(path)


@pytest.mark.parametrize("first, second", [("x", "y"), ("y", "x")])
def test_unreachable_names_first_node(tmp_path, first, second):
    text = BASE + "# island\n" + f"wire {first} {second} met2 3\n" + f"pin s1 {second} sink\n" + END
    message = error_of(write(tmp_path, text, "bad.net"))
    assert message.startswith(str(tmp_path / "bad.net") + ": ")
    assert f"node '{first}', first named on line 7, cannot be reached" in message
    assert "2 unreachable nodes" in message


def test_unreachable_sink_pin(tmp_path):
    message = error_of(write(tmp_path, BASE + "pin s1 z sink\n" + END, "bad.net"))
    assert "node 'z', first named on line 6" in message


# end statement

def test_cut_inside_last_number(tmp_path):
    text = BASE + "wire c e met2 12.75\npin s1 e sink\nwire e f met2 3.25\n" + END
    assert read_case(write(tmp_path, text)).wires[-1].length_um == 3.25
    cut = text[:text.rindex("3.25") + 2]
    assert cut.endswith("wire e f met2 3.")
    message = error_of(write(tmp_path, cut, "cut.net"))
    assert message == f"{tmp_path / 'cut.net'}: no end statement, so the file may be cut short"


@pytest.mark.parametrize("after", ["pin s1 c sink", "end", "wire c e met2 3"])
def test_statement_after_end(tmp_path, after):
    text = BASE + END + "\n# trailing comment\n" + after + "\n"
    message = error_of(write(tmp_path, text, "bad.net"))
    assert message.startswith(f"{tmp_path / 'bad.net'}:9: statement '{after.split()[0]}' after the end statement "
                              "of line 6")


def test_comments_and_blanks_after_end(tmp_path):
    case = read_case(write(tmp_path, BASE + END + "\n# trailing comment\n   \n"))
    assert [sink.name for sink in case.sinks] == ["s0"]


def test_end_takes_no_fields(tmp_path):
    message = error_of(write(tmp_path, BASE + "end now\n", "bad.net"))
    assert "bad.net:6: end takes no fields, found 1 fields" in message


@pytest.mark.parametrize("path", sorted(CASES.glob("*.net")), ids=lambda path: path.name)
def test_committed_case_reads(path):
    case = read_case(path)
    assert case.sinks
    last = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")][-1]
    assert last == "end"


@pytest.mark.parametrize("name", STAGES)
def test_committed_case_is_generated(name):
    tech, sink_cap = case_inputs()
    stage = STAGES[name]
    assert (CASES.parent.parent / stage.case).read_text() == generate(stage, tech, sink_cap)


# generator

def wires_at(case):
    touching = {}
    for wire in case.wires:
        for node in (wire.node_a, wire.node_b):
            touching.setdefault(node, []).append(wire)
    return touching


def vias_at(case):
    touching = {}
    for via in case.vias:
        for node in (via.node_a, via.node_b):
            touching.setdefault(node, []).append(via)
    return touching


def other_end(element, node):
    return element.node_b if element.node_a == node else element.node_a


@pytest.mark.parametrize("name", STAGES)
def test_generated_case(tmp_path, name):
    stage = STAGES[name]
    text = generate(stage, TECH, SINK_CAP)
    case = read_case(write(tmp_path, text))
    wires = wires_at(case)
    vias = vias_at(case)

    assert case.header == f"generated by adpole nets (adpole/nets.py) for stage {name}, seed {stage.seed}"
    assert case.driver.name == "root"
    assert [sink.name for sink in case.sinks] == [f"sink{index}" for index in range(stage.sinks)]
    assert text.count(" driver\n") == 1
    assert len(case.nodes()) == len(set(case.nodes()))
    assert text.endswith("\nend\n")

    # driver through via2 then via3 to the met4 trunk
    assert case.driver.node not in wires
    (first,) = vias[case.driver.node]
    assert first.cut == "via2"
    middle = other_end(first, case.driver.node)
    assert middle not in wires
    assert sorted(via.cut for via in vias[middle]) == ["via2", "via3"]
    (second,) = [via for via in vias[middle] if via.cut == "via3"]
    (trunk,) = wires[other_end(second, middle)]
    assert trunk.layer == "met4"

    # met2 leg at every sink
    for sink in case.sinks:
        assert sink.node not in vias
        (leg,) = wires[sink.node]
        assert leg.layer == "met2"

    # wires meet only on one layer, layers change through vias
    for node, touching in wires.items():
        assert len({wire.layer for wire in touching}) == 1, node
    for via in case.vias:
        layers = {wire.layer for node in (via.node_a, via.node_b) for wire in wires.get(node, [])}
        assert layers <= {"via2": {"met2", "met3", "met4"}, "via3": {"met3", "met4"}}[via.cut]

    # total load
    wire_cap = sum(capacitance_per_um(TECH, wire.layer) * wire.length_um for wire in case.wires)
    total_ff = (wire_cap + stage.sinks * SINK_CAP) * 1e15
    assert total_ff == pytest.approx(stage.target_load_ff, rel=1e-3, abs=0)


@pytest.mark.parametrize("name", STAGES)
def test_generation_is_repeatable_and_jittered(tmp_path, name):
    stage = STAGES[name]
    text = generate(stage, TECH, SINK_CAP)
    assert generate(stage, TECH, SINK_CAP) == text

    legs = [wire.length_um for wire in read_case(write(tmp_path, text)).wires if wire.layer == "met2"]
    assert len(legs) == stage.sinks
    assert min(legs) < max(legs) <= min(legs) * 1.15 / 0.85

    reseeded = generate(dataclasses.replace(stage, seed=stage.seed + 1), TECH, SINK_CAP)
    assert reseeded.splitlines()[2:] != text.splitlines()[2:]


@pytest.mark.parametrize("sinks", [1, 6])
def test_sink_count_not_power_of_two(sinks):
    with pytest.raises(ValueError, match=f"sink count {sinks} is not a power of two"):
        generate(dataclasses.replace(STAGES["buf1"], sinks=sinks), TECH, SINK_CAP)


def test_target_load_limit():
    stage = STAGES["buf1"]
    with pytest.raises(ValueError, match="leaves no wire capacitance"):
        generate(dataclasses.replace(stage, target_load_ff=stage.sinks * SINK_CAP * 1e15), TECH, SINK_CAP)
    generate(dataclasses.replace(stage, target_load_ff=stage.sinks * SINK_CAP * 1e15 * 1.001), TECH, SINK_CAP)


@pytest.mark.parametrize("sink_cap", [0.0, -1e-15, float("nan")])
def test_bad_sink_capacitance(sink_cap):
    with pytest.raises(ValueError, match="sink capacitance"):
        generate(STAGES["buf1"], TECH, sink_cap)


def test_missing_layer():
    tech = SimpleNamespace(layers={"met3": TECH.layers["met3"], "met4": TECH.layers["met4"]}, cuts=TECH.cuts)
    with pytest.raises(ValueError, match="no layer met2"):
        generate(STAGES["buf1"], tech, SINK_CAP)


def test_write_cases(tmp_path):
    paths = write_cases(tmp_path, TECH, SINK_CAP)
    assert paths == [tmp_path / stage.case for stage in STAGES.values()]
    for stage, path in zip(STAGES.values(), paths):
        assert path.read_text() == generate(stage, TECH, SINK_CAP)

    assert write_cases(tmp_path / "one", TECH, SINK_CAP, ["inv2"]) == [tmp_path / "one" / STAGES["inv2"].case]
    with pytest.raises(ValueError, match="unknown stage 'nostage'"):
        write_cases(tmp_path, TECH, SINK_CAP, ["nostage"])


def test_write_cases_checks_every_name_first(tmp_path):
    with pytest.raises(ValueError, match="unknown stages 'foo', 'bar', expected one of buf1"):
        write_cases(tmp_path, TECH, SINK_CAP, ["buf1", "foo", "inv2", "bar"])
    assert list(tmp_path.rglob("*")) == []


def test_write_cases_generates_every_text_first(tmp_path):
    broken = dataclasses.replace(STAGES["inv2"], sinks=6)
    with pytest.raises(ValueError, match="sink count 6"):
        write_cases(tmp_path, TECH, SINK_CAP, ["buf1", broken])
    assert list(tmp_path.rglob("*")) == []
