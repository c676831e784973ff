import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adpole import kit, spef
from adpole.netlist import build
from adpole.nets import read_case
from adpole.playback import Sample
from adpole.spef import SpefError

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"

# met2 and met3 of sky130_fd_sc_hd__nom.tlef, and the via2 cut
MET2 = {"width": 0.14, "rpersq": 0.125, "cap_area": 16.9423e-18, "cap_edge": 37.759e-18}
MET3 = {"width": 0.3, "rpersq": 0.047, "cap_area": 12.3729e-18, "cap_edge": 40.989e-18}
VIA2 = 3.41


@pytest.fixture(scope="module")
def tech():
    return kit.read_tech(kit.kit_root() / kit.TECH_LEF)


def case_file(tmp_path, statements, sinks=("s",)):
    path = tmp_path / "net.net"
    pins = "".join(f"pin {name} n{10 + index} sink\n" for index, name in enumerate(sinks))
    path.write_text("# test net\npin root n1 driver\n" + pins + statements + "\nend\n")
    return read_case(path)


def ends_of(case):
    return spef.terminals(case, CELL, "X", CELL, "A")


def section(text, name):
    lines = text.splitlines()
    start = lines.index(name) + 1
    body = []
    for line in lines[start:]:
        if not line or line.startswith("*"):
            break
        if not line.startswith("//"):
            body.append(line.split())
    return body


# writer against the LEF values

def test_one_segment_by_hand(tmp_path, tech):
    case = case_file(tmp_path, "wire n1 n10 met2 8")
    netlist = build(case, tech, 2e-15)
    p = (0.3, -0.2, 0.1, -0.25, 0.2, 0.1)
    text = spef.text(case, netlist, p, ends_of(case), "one")

    width = MET2["width"] * 1.3
    resistance = MET2["rpersq"] * 8.0 / (width * 0.75)
    half_pf = (MET2["cap_area"] * width + 2.0 * MET2["cap_edge"] * 0.75 ** 0.222) * 8.0 / 2.0 / 1e-12

    res = section(text, "*RES")
    cap = section(text, "*CAP")
    assert [row[:3] for row in res] == [["1", "root:X", "s:A"]]
    assert float(res[0][3]) == pytest.approx(resistance, rel=1e-10, abs=0)
    assert [row[:2] for row in cap] == [["1", "root:X"], ["2", "s:A"]]
    assert float(cap[0][2]) == pytest.approx(half_pf, rel=1e-10, abs=0)
    assert float(cap[1][2]) == pytest.approx(half_pf, rel=1e-10, abs=0)
    assert "*C_UNIT 1 PF" in text and "*R_UNIT 1 OHM" in text and "*T_UNIT 1 NS" in text
    total = float(next(line for line in text.splitlines() if line.startswith("*D_NET")).split()[2])
    assert total == pytest.approx(2 * half_pf, rel=1e-10, abs=0)


def test_lines_name_the_case_line(tmp_path, tech):
    case = case_file(tmp_path, "via n1 n2 via2\nwire n2 n10 met3 25")
    netlist = build(case, tech, 2e-15)
    text = spef.text(case, netlist, (0.0,) * 6, ends_of(case), "traced")
    assert f"// wire n2 n10 met3 25, {case.path}:5" in text
    assert f"// via n1 n2 via2, {case.path}:4" in text


def test_node_names_keep_case_numbers(tmp_path, tech):
    case = case_file(tmp_path, "via n1 n2 via2\nwire n2 n7 met3 25\nwire n7 n10 met2 4")
    netlist = build(case, tech, 2e-15)
    names = spef.node_names(netlist, ends_of(case))
    by_case = dict(zip(netlist.nodes, names))
    assert by_case["n1"] == "root:X"
    assert by_case["n10"] == "s:A"
    assert by_case["n2"] == "clk:2"
    assert by_case["n7"] == "clk:7"
    inner = [name for node, name in by_case.items() if node.startswith("w")]
    assert sorted(inner) == ["clk:11", "clk:12"]


# two sinks read back

def test_two_sink_net_reads_back_to_its_totals(tmp_path, tech):
    case = case_file(tmp_path, "via n1 n2 via2\nwire n2 n3 met3 12\nwire n3 n10 met2 6\nwire n3 n11 met3 5",
                     sinks=("left", "right"))
    netlist = build(case, tech, 2e-15)
    p = (-0.25, 0.2, 0.0, 0.1, -0.2, 0.0)
    path = spef.write(tmp_path / "two.spef", case, netlist, p, ends_of(case), "two")
    net = spef.read(path).nets["clk"]

    met2_width = MET2["width"] * 0.75
    met3_width = MET3["width"] * 1.2
    met2_thick, met3_thick = 1.1, 0.8
    wire_cap = ((MET3["cap_area"] * met3_width + 2 * MET3["cap_edge"] * met3_thick ** 0.222) * 17.0
                + (MET2["cap_area"] * met2_width + 2 * MET2["cap_edge"] * met2_thick ** 0.222) * 6.0)
    met2_width *= met2_thick
    met3_width *= met3_thick
    trunk = VIA2 + MET3["rpersq"] * 12.0 / met3_width
    assert net.total / 1e-15 == pytest.approx(wire_cap / 1e-15, rel=1e-9, abs=0)
    assert sum(value for _, value in net.caps) / 1e-15 == pytest.approx(wire_cap / 1e-15, rel=1e-9, abs=0)
    assert net.pins == {"root:X": "O", "left:A": "I", "right:A": "I"}

    resistance = spef._effective_resistance(net.resistors, "root:X", ["left:A", "right:A"])
    assert resistance["left:A"] == pytest.approx(trunk + MET2["rpersq"] * 6.0 / met2_width, rel=1e-9, abs=0)
    assert resistance["right:A"] == pytest.approx(trunk + MET3["rpersq"] * 5.0 / met3_width, rel=1e-9, abs=0)
    value, where = spef.readback_error(path, netlist, p, ends_of(case))
    assert value < 1e-9, where


def two_sink_spef(tmp_path, tech):
    case = case_file(tmp_path, "via n1 n2 via2\nwire n2 n3 met3 12\nwire n3 n10 met2 6\nwire n3 n11 met2 6",
                     sinks=("left", "right"))
    netlist = build(case, tech, 2e-15)
    path = spef.write(tmp_path / "two.spef", case, netlist, (0.0,) * 6, ends_of(case), "two")
    return case, netlist, path


def scale_resistor(path, node, factor):
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.split()[2:3] == [node] and len(line.split()) == 4)
    words = lines[index].split()
    words[3] = repr(float(words[3]) * factor)
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("changed, other", [("left:A", "right:A"), ("right:A", "left:A")])
def test_readback_names_the_worse_sink_in_both_orders(tmp_path, tech, changed, other):
    case, netlist, path = two_sink_spef(tmp_path, tech)
    scale_resistor(path, changed, 1.004)
    scale_resistor(path, other, 1.002)
    value, where = spef.readback_error(path, netlist, (0.0,) * 6, ends_of(case))
    assert where.endswith(f"to {changed}")
    assert 1e-3 < value < 4e-3


@pytest.mark.parametrize("factor, past", [(1.0011, True), (1.0009, False), (0.9989, True)])
def test_readback_of_the_total_either_side_of_the_bound(tmp_path, tech, factor, past):
    case, netlist, path = two_sink_spef(tmp_path, tech)
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("*D_NET"))
    lines[index] = f"*D_NET clk {float(lines[index].split()[2]) * factor!r}"
    path.write_text("\n".join(lines) + "\n")
    value, where = spef.readback_error(path, netlist, (0.0,) * 6, ends_of(case))
    assert where == "two.spef total capacitance"
    assert (value > 1e-3) == past


def test_readback_catches_a_capacitance_in_the_wrong_unit(tmp_path, tech):
    case, netlist, path = two_sink_spef(tmp_path, tech)
    lines = path.read_text().splitlines()
    first = lines.index("*CAP") + 2
    words = lines[first].split()
    lines[first] = f"{words[0]} {words[1]} {float(words[2]) * 1000!r}"
    path.write_text("\n".join(lines) + "\n")
    value, where = spef.readback_error(path, netlist, (0.0,) * 6, ends_of(case))
    assert value > 1.0
    assert "sum of *CAP" in where


def test_readback_worst_over_samples(tmp_path, tech):
    case, netlist, _ = two_sink_spef(tmp_path, tech)
    samples = [Sample("nominal", (0.0,) * 6), Sample("vertex1", (0.3, 0.3, 0.3, 0.0, 0.0, 0.0))]
    paths = {sample.name: spef.write(tmp_path / f"{sample.name}.spef", case, netlist, sample.p, ends_of(case), "two")
             for sample in samples}
    scale_resistor(paths["vertex1"], "right:A", 1.01)
    value, where = spef.readback_worst(paths, netlist, samples, ends_of(case))
    assert where.startswith("vertex1.spef") and value > 0.1


# reader failures, each with file and line

def test_reader_fails_on_a_missing_file(tmp_path):
    path = tmp_path / "absent.spef"
    with pytest.raises(SpefError, match=f"{path}: cannot read"):
        spef.read(path)


def test_reader_fails_on_a_garbled_res_line(tmp_path, tech):
    _, _, path = two_sink_spef(tmp_path, tech)
    lines = path.read_text().splitlines()
    number = lines.index("*RES") + 3
    lines[number - 1] = lines[number - 1].rsplit(" ", 1)[0] + " 1.2x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpefError, match=f"{path}:{number}: resistance '1.2x' is not a number"):
        spef.read(path)


def test_reader_fails_on_a_short_res_line(tmp_path, tech):
    _, _, path = two_sink_spef(tmp_path, tech)
    lines = path.read_text().splitlines()
    number = lines.index("*RES") + 3
    lines[number - 1] = " ".join(lines[number - 1].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpefError, match=f"{path}:{number}: \\*RES line"):
        spef.read(path)


def test_reader_fails_on_an_unknown_unit(tmp_path, tech):
    _, _, path = two_sink_spef(tmp_path, tech)
    lines = path.read_text().splitlines()
    number = lines.index("*C_UNIT 1 PF") + 1
    lines[number - 1] = "*C_UNIT 1 QF"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpefError, match=f"{path}:{number}: \\*C_UNIT unit QF"):
        spef.read(path)


def test_reader_takes_the_declared_unit(tmp_path, tech):
    case, netlist, path = two_sink_spef(tmp_path, tech)
    text = path.read_text()
    lines = text.splitlines()
    scaled = []
    in_cap = False
    for line in lines:
        words = line.split()
        if line == "*CAP":
            in_cap = True
        elif line == "*RES":
            in_cap = False
        if line.startswith("*C_UNIT"):
            line = "*C_UNIT 1 FF"
        elif line.startswith("*D_NET"):
            line = f"*D_NET clk {float(words[2]) * 1000!r}"
        elif in_cap and len(words) == 3:
            line = f"{words[0]} {words[1]} {float(words[2]) * 1000!r}"
        scaled.append(line)
    path.write_text("\n".join(scaled) + "\n")
    value, where = spef.readback_error(path, netlist, (0.0,) * 6, ends_of(case))
    assert value < 1e-9, where


def test_reader_fails_on_a_net_without_end(tmp_path, tech):
    _, _, path = two_sink_spef(tmp_path, tech)
    path.write_text(path.read_text().replace("*END\n", ""))
    with pytest.raises(SpefError, match=f"{path}: net clk from line \\d+ has no \\*END"):
        spef.read(path)


# the unit fault

def test_met3_unit_fault_inflates_met3_alone(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "adpole", copy / "adpole")
    shutil.copytree(ROOT / "tests" / "cases", copy / "tests" / "cases")
    patch = ROOT / "tests" / "faults" / "spef_met3_units.patch"
    assert patch.read_text().startswith("A deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    program = (
        "from adpole import kit, nets, spef\n"
        "from adpole.netlist import build\n"
        "from adpole.stages import SINK_CELL, SINK_PIN\n"
        "k = kit.load_corner('tt', cells=(SINK_CELL,))\n"
        "case = nets.read_case('tests/cases/ct_buf1.net')\n"
        "n = build(case, k.tech, k.library.pin_capacitance[(SINK_CELL, SINK_PIN)])\n"
        "ends = spef.terminals(case, SINK_CELL, 'X', SINK_CELL, SINK_PIN)\n"
        "spef.write('buf1.spef', case, n, (0.0,) * 6, ends, 'buf1')\n"
        "met3 = sum(s.capacitance() for s in n.segments if s.layer == 'met3')\n"
        "print(spef.read('buf1.spef').nets['clk'].total, n.wire_capacitance(), met3)\n"
    )
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-c", program], cwd=copy, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    written, wire, met3 = (float(word) for word in done.stdout.split())
    assert met3 > 0
    assert written / 1e-15 == pytest.approx((wire + 999.0 * met3) / 1e-15, rel=1e-9, abs=0)
