import pytest

from adpole import kit, playback, rccorners
from adpole.netlist import PARAMETERS, Segment, thickness_index, width_index

RULES = """Extraction Rules for OpenRCX

Metal 3 OVER 0
DIST count 3 width 0.14
0.14 1e-04 8e-06 0.6
1.68 0 {lone} 0.6
0.28 8e-05 1e-05 0.6
END DIST

Metal 3 OVER 1
DIST count 1 width 0.14
1.68 0 9e-05 0.6
END DIST
"""


def rules(tmp_path, name, lone=4e-05, text=None):
    path = tmp_path / f"{name}.calibre"
    path.write_text(text if text is not None else RULES.format(lone=lone))
    return path


# reader

def test_lone_wire_is_the_widest_spacing_whatever_the_row_order(tmp_path):
    tables = rccorners.read_rules(rules(tmp_path, "nom"))
    assert [row.spacing for row in tables[3]] == [0.14, 1.68, 0.28]
    assert rccorners.lone_wire(tables, 3) == pytest.approx(4e-05, rel=1e-12, abs=0)
    tables[3].reverse()
    assert rccorners.lone_wire(tables, 3) == pytest.approx(4e-05, rel=1e-12, abs=0)


def test_capacitance_change_by_hand(tmp_path):
    paths = {"nom": rules(tmp_path, "nom", 4e-05), "min": rules(tmp_path, "min", 3.8e-05),
             "max": rules(tmp_path, "max", 4.3e-05)}
    changes = rccorners.capacitance_changes(paths, {"met2": 3})
    assert changes[("min", "met2")] == pytest.approx(-0.05, rel=1e-9, abs=0)
    assert changes[("max", "met2")] == pytest.approx(0.075, rel=1e-9, abs=0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(rccorners.RulesError, match="no Metal 4 OVER 0 table"):
        rccorners.lone_wire(rccorners.read_rules(rules(tmp_path, "nom")), 4)


@pytest.mark.parametrize("bad, message", [
    ("1.68 0 4e-05", "row 2 is not four numbers"),
    ("1.68 0 four 0.6", "row 2 is not four numbers"),
    ("1.68 0 nan 0.6", "row 2 is not four numbers"),
])
def test_garbled_row_fails(tmp_path, bad, message):
    text = RULES.format(lone=4e-05).replace("1.68 0 4e-05 0.6", bad, 1)
    with pytest.raises(rccorners.RulesError, match=message):
        rccorners.read_rules(rules(tmp_path, "bad", text=text))


def test_table_cut_short_fails(tmp_path):
    text = RULES.format(lone=4e-05).replace("DIST count 3", "DIST count 2", 1)
    with pytest.raises(rccorners.RulesError, match="more or fewer than 2 rows"):
        rccorners.read_rules(rules(tmp_path, "short", text=text))


def test_not_a_rules_file_fails(tmp_path):
    with pytest.raises(rccorners.RulesError, match="not an OpenRCX rules file"):
        rccorners.read_rules(rules(tmp_path, "other", text="Metal 3 OVER 0\n"))
    with pytest.raises(rccorners.RulesError, match="cannot read"):
        rccorners.read_rules(tmp_path / "missing.calibre")


def test_widest_row_with_coupling_is_no_lone_wire(tmp_path):
    text = RULES.format(lone=4e-05).replace("1.68 0 4e-05", "1.68 2e-06 4e-05", 1)
    with pytest.raises(rccorners.RulesError, match="not a lone wire"):
        rccorners.lone_wire(rccorners.read_rules(rules(tmp_path, "coupled", text=text)), 3)


def test_kit_rules_change_in_the_opposite_sense_to_thickness():
    paths = {name: kit.kit_root() / relative for name, relative in kit.RCX_RULES.items()}
    changes = rccorners.capacitance_changes(paths, kit.RCX_METALS)
    assert changes[("min", "met2")] < 0.0 < changes[("max", "met2")]
    thickness = playback.thickness_points()
    assert thickness["t_rcmin"][thickness_index("met2")] > 0.0 > thickness["t_rcmax"][thickness_index("met2")]


def test_model_change_by_hand():
    segment = Segment(0, 1, "met2", 10.0, 0.14, 0.125, 16.9423e-18, 37.759e-18)
    area = 16.9423e-18 * 0.14
    edge = 2.0 * 37.759e-18
    expected = (area + edge * 1.19 ** 0.222) / (area + edge) - 1.0
    assert rccorners.model_change(segment, 0.19) == pytest.approx(expected, rel=1e-12, abs=0)
    assert rccorners.model_change(segment, -0.14) < 0.0


# samples of six parameters

def test_factorial_holds_both_equal_corners_and_every_square_corner():
    points = playback.factorial_points()
    assert len(points) == 16 and len(set(points)) == 16
    assert (0.3,) * 6 in points and (-0.3,) * 6 in points
    for layer in ("met2", "met3", "met4"):
        square = {(p[width_index(layer)], p[thickness_index(layer)]) for p in points}
        assert square == {(a, b) for a in (-0.3, 0.3) for b in (-0.3, 0.3)}, layer
    for p in points:
        assert p[thickness_index("met3")] == pytest.approx(p[0] * p[1] * p[2] / 0.09, rel=1e-12, abs=0)
        assert p[thickness_index("met4")] == pytest.approx(p[1] * p[2] * p[3] / 0.09, rel=1e-12, abs=0)


def test_samples_of_six_parameters():
    drawn = playback.samples()
    names = [sample.name for sample in drawn]
    assert len(drawn) == 27 and len(set(names)) == 27
    assert names[0] == "nominal" and names[17:19] == ["t_rcmin", "t_rcmax"]
    assert sum(sample.unseen for sample in drawn) == 26
    assert all(len(sample.p) == len(PARAMETERS) for sample in drawn)
    random = [sample.p for sample in drawn if sample.name.startswith("random")]
    assert len(random) == 8 and all(abs(x) <= 0.3 for p in random for x in p)
    assert any(p[3] != 0.0 for p in random)
    thickness = dict((sample.name, sample.p) for sample in drawn)["t_rcmin"]
    assert thickness[:3] == (0.0, 0.0, 0.0)
    assert thickness[thickness_index("met3")] == pytest.approx(0.047 / 0.038 - 1.0, rel=1e-12, abs=0)
    assert [sample.p for sample in playback.samples()] == [sample.p for sample in drawn]


# the full net at every figure of the corner LEFs

@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_worst_times_in_both_orders(order):
    from adpole import bench

    times = {f"{order[0]}/rise": {"stage_delay": 400e-12, "net_delay": 3e-12},
             f"{order[1]}/fall": {"stage_delay": 410e-12, "net_delay": 2e-12}}
    found = bench.worst_times(times)
    assert found["stage_delay"] / 1e-12 == pytest.approx(410.0, rel=1e-12, abs=0)
    assert found["net_delay"] / 1e-12 == pytest.approx(3.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_worst_times_with_a_missing_time_fails(value):
    from adpole import bench

    with pytest.raises(ValueError, match="lacks a net_delay"):
        bench.worst_times({"s1/rise": {"stage_delay": 400e-12, "net_delay": value}}, "rcmin_lef")


def test_lef_nets_carry_every_corner_figure(tmp_path):
    from adpole import nets, realise
    from adpole.stages import STAGES

    case = nets.read_case(rccorners.ROOT / STAGES["buf1"].case)
    built = rccorners.lef_nets(case, 1.64e-15)
    assert {via.resistance for via in built["t_rcmin"].vias} == {0.5}
    assert {via.resistance for via in built["t_rcmax"].vias} == {8.0}
    text = realise.full_subcircuit(built["t_rcmax"], "x", "ct_buf1.net")
    assert any(line.startswith("Rv0 ") and line.endswith(" 8") for line in text.splitlines())
    segment = built["t_rcmax"].segments[0]
    assert segment.rpersq == {"met2": 0.145, "met3": 0.056, "met4": 0.056}[segment.layer]


def test_lef_run_of_buf1_at_tt(tmp_path):
    played = rccorners.run("buf1", "tt", 1.64e-15, tmp_path / "run")
    assert set(played) == {"rcmin_lef", "rcmax_lef"}
    for copy, times in played.items():
        assert len(times) == 8, copy
        for item in times.values():
            assert 0.0 < item["net_delay"] < item["stage_delay"] < 1e-9
    worst = {copy: max(item["net_delay"] for item in times.values()) for copy, times in played.items()}
    assert worst["rcmax_lef"] > worst["rcmin_lef"]
