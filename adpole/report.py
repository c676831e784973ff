import argparse
import json
import math
import sys
from pathlib import Path

from adpole.kit import KIT, KITS, SG13G2
from adpole.shipped import RESULTS
from adpole.stages import built

COLUMNS = {
    "errors": [
        ("document delay", "document_delay_error_ratio"),
        ("document net delay", "document_wire_delay_error_ratio"),
        ("document slew", "document_slew_error_ratio"),
        ("moment delay", "moment_delay_error_ratio"),
        ("moment net delay", "moment_wire_delay_error_ratio"),
        ("moment slew", "moment_slew_error_ratio"),
    ],
    "first_order": [
        ("first-order delay", "document_first_delay_error_ratio"),
        ("first-order net delay", "document_first_wire_delay_error_ratio"),
        ("first-order slew", "document_first_slew_error_ratio"),
        ("second-order net delay", "document_wire_delay_error_ratio"),
    ],
    "places": [
        ("document net delay at", "document_wire_delay_error_ratio at"),
        ("moment net delay at", "moment_wire_delay_error_ratio at"),
        ("first-order net delay at", "document_first_wire_delay_error_ratio at"),
        ("document delay at", "document_delay_error_ratio at"),
        ("document slew at", "document_slew_error_ratio at"),
    ],
    "baselines": [
        ("PRIMA delay", "prima_delay_error_ratio"),
        ("PRIMA net delay", "prima_wire_delay_error_ratio"),
        ("PRIMA slew", "prima_slew_error_ratio"),
        ("Elmore net delay", "elmore_wire_delay_error_ratio"),
    ],
    "poles": [
        ("pole tail %", "pole_error_max_pct"),
        ("pole vertex %", "pole_error_vertex_pct"),
    ],
    "timing": [
        ("STA path % (project)", "sta_path_error_pct"),
        ("STA path % arnoldi", "sta_path_error_arnoldi_pct"),
        ("STA path % (kit)", "kit_sta_path_error_pct"),
        ("kit cell %", "kit_cell_error_pct"),
        ("SPEF readback %", "spef_readback_error_pct"),
    ],
    "checks": [
        ("sink fF", "sink_capacitance_ff"),
        ("kit's sink fF", "kit_sink_capacitance_ff"),
        ("rails mV", "rail_error_mv"),
        ("KAPWR share", "kapwr_charge_share"),
        ("SVD identity", "svd_identity_residual"),
        ("span", "span_residual"),
        ("sensitivity", "sensitivity_fd_error"),
        ("second order", "second_order_fd_error"),
        ("non-passive vertices", "nonpassive_vertices"),
        ("first-order copy, non-passive vertices", "document_first_order_nonpassive_vertices"),
    ],
    "kit_corners": [
        ("t_rcmin net ps", "t_rcmin_net_delay_ps"),
        ("min LEF net ps", "rcmin_lef_net_delay_ps"),
        ("t_rcmax net ps", "t_rcmax_net_delay_ps"),
        ("max LEF net ps", "rcmax_lef_net_delay_ps"),
        ("t_rcmin stage ps", "t_rcmin_stage_delay_ps"),
        ("min LEF stage ps", "rcmin_lef_stage_delay_ps"),
        ("t_rcmax stage ps", "t_rcmax_stage_delay_ps"),
        ("max LEF stage ps", "rcmax_lef_stage_delay_ps"),
    ],
    "openrcx": [
        ("met2 t_rcmin %", "t_rcmin_met2_capacitance_pct"),
        ("met2 min rules %", "rcx_min_met2_pct"),
        ("met2 t_rcmax %", "t_rcmax_met2_capacitance_pct"),
        ("met2 max rules %", "rcx_max_met2_pct"),
        ("met3 t_rcmin %", "t_rcmin_met3_capacitance_pct"),
        ("met3 min rules %", "rcx_min_met3_pct"),
        ("met3 t_rcmax %", "t_rcmax_met3_capacitance_pct"),
        ("met3 max rules %", "rcx_max_met3_pct"),
        ("met4 t_rcmin %", "t_rcmin_met4_capacitance_pct"),
        ("met4 min rules %", "rcx_min_met4_pct"),
        ("met4 t_rcmax %", "t_rcmax_met4_capacitance_pct"),
        ("met4 max rules %", "rcx_max_met4_pct"),
    ],
    "thickness": [
        ("t_rcmin met2", "t_rcmin_met2"),
        ("t_rcmin met3", "t_rcmin_met3"),
        ("t_rcmin met4", "t_rcmin_met4"),
        ("t_rcmax met2", "t_rcmax_met2"),
        ("t_rcmax met3", "t_rcmax_met3"),
        ("t_rcmax met4", "t_rcmax_met4"),
    ],
    "orders": [
        ("full nodes", "full_nodes"),
        ("document order", "document_order"),
        ("moment order", "moment_order"),
        ("PRIMA order", "prima_order"),
        ("full s", "full_seconds_per_sample"),
        ("document s", "document_seconds_per_sample"),
        ("moment s", "moment_seconds_per_sample"),
    ],
}

TITLES = {
    "errors": "Error ratios of the reduced models",
    "baselines": "Baselines",
    "poles": "Dominant-pole errors of the shipped model",
    "timing": "SPEF and OpenSTA",
    "checks": "Sink load and self-checks",
    "thickness": "Thickness points of the RC-corner tech LEFs",
    "first_order": "First-order copy of the document model (played at tt only)",
    "places": "Where the worst errors occurred (sample, sink node and edge)",
    "kit_corners": "Worst sink delays at the thickness samples and at every figure of the RC-corner LEFs",
    "openrcx": "Capacitance change of the thickness model against the OpenRCX rules",
    "orders": "Orders and time",
}


# the sg13g2 kit has one tech LEF and no keep-alive supply, so its tables leave out the thickness and KAPWR groups
SG13G2_GROUPS = ("errors", "first_order", "places", "baselines", "poles", "timing", "checks", "orders")
SG13G2_TITLES = {**TITLES, "first_order": "First-order copy of the document model (played at typ only)"}
SG13G2_COLUMNS = {**COLUMNS, "checks": [column for column in COLUMNS["checks"] if column[1] != "kapwr_charge_share"]
                  + [("half period / Elmore", "half_period_elmore_ratio")]}


def number(value):
    if value is None:
        return "not printed"
    if isinstance(value, str):
        return value
    if isinstance(value, int) or (isinstance(value, float) and value.is_integer() and abs(value) < 1e6):
        return str(int(value))
    if not math.isfinite(value):
        return str(value)
    return f"{value:.3g}"


def read(stages, corners, results):
    rows = []
    commands = set()
    for stage in stages:
        for corner in corners:
            path = Path(results) / corner / f"{stage}.json"
            if not path.exists():
                raise FileNotFoundError(f"{path} does not exist; the bench of {stage} at {corner} has not run")
            data = json.loads(path.read_text())
            if "figures" not in data or "command" not in data:
                raise ValueError(f"{path} holds no figures or no command")
            commands.add(data["command"])
            where = {f"{key} at": value for key, value in data.get("places", {}).items()}
            rows.append((stage, corner, {**data["figures"], **where}))
    return rows, sorted(commands)


def table(title, columns, rows):
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    heads = ["stage", "corner"] + [head for head, _ in columns]
    lines.append(f"   * - {heads[0]}")
    lines += [f"     - {head}" for head in heads[1:]]
    for stage, corner, figures in rows:
        lines.append(f"   * - {stage}")
        lines.append(f"     - {corner}")
        lines += [f"     - {number(figures.get(key))}" for _, key in columns]
    return lines + [""]


def text(rows, commands, groups=tuple(COLUMNS)):
    lines = [
        ".. written by python -m adpole.report from build/results; do not edit by hand",
        "",
        "Stage figures",
        "=============",
        "",
        "The tables hold the figures of every stage and corner as the stage benches printed them in the runs "
        "named below, on this machine (ngspice-45, one thread a run). Each error ratio is the worst over the "
        "26 unseen samples of the six parameters (the sixteen factorial points, t_rcmin, t_rcmax and eight "
        "random points), every sink and both edges, as a share of max(5%, 2 ps), so a ratio of 1 is the bound. "
        "The gated figures (delay, net delay, slew) are those of each stage's shipped model in "
        "baselines/shipped.csv. A figure that a bench did not print is shown as not printed.",
    ]
    return "\n".join(lines + runs_and_tables(rows, commands, groups, TITLES, COLUMNS, KIT))


def runs_and_tables(rows, commands, groups, titles, columns, kit_name):
    """The list of runs, the tables of the groups and the kit's Taylor table, below a kit's introduction."""
    lines = ["", "Runs:", ""] + [f"- ``{command}``" for command in commands] + [""]
    for group in groups:
        lines += table(titles[group], columns[group], rows)
    return lines + taylor_text(kit_name=kit_name)


def sg13g2_text(rows, commands):
    """The section of the sg13g2 stages, which follows the sky130 text in doc/figures.rst."""
    lines = [
        "Stage figures of the sg13g2 kit",
        "===============================",
        "",
        "The tables hold the figures of the sg13g2 stages, with the drivers and sinks of the IHP SG13G2 kit "
        "(sg13g2_buf_1 sinks, PSP models through OSDI), in the runs named below. The kit has one tech LEF, so a stage "
        "plays back 25 samples and its error ratios are the worst over the 24 unseen ones (the sixteen factorial "
        "points and eight random points), every sink and both edges, as a share of max(5%, 2 ps). The deck feeds "
        "VDD from the rail of the corner's operating_conditions and ties VSS to 0 V, so no KAPWR share is printed. "
        "The last column of the self-checks is the half period over the all-minus Elmore delay of the slowest sink, "
        "which must be at least 7.",
    ]
    return "\n".join(lines + runs_and_tables(rows, commands, SG13G2_GROUPS, SG13G2_TITLES, SG13G2_COLUMNS, SG13G2.name))


TAYLOR_CASE = "tests/cases/ct_buf16.net"
TAYLOR_CASES = {KIT: TAYLOR_CASE, SG13G2.name: "tests/cases/sg_buf16.net"}
TAYLOR_KINDS = (
    ("conductance", "conductance"),
    ("capacitance", "capacitance"),
    ("edge term", "edge"),
    ("resistance", "resistance"),
)


def taylor_text(value=0.3, kit_name=KIT):
    """The Taylor table of one segment of each layer of the kit's buf16 net, from the kit's nominal tech LEF."""
    from adpole import kit, nets
    from adpole.netlist import build, taylor_table

    description = kit.describe(kit_name)
    case = TAYLOR_CASES[kit_name]
    tech = kit.read_tech(kit.kit_root(kit_name) / description.tech_lef, description.layers, description.cuts)
    rows = taylor_table(build(nets.read_case(kit.Path(__file__).resolve().parent.parent / case, kit_name), tech, 0.0),
                        value)
    title = "Taylor table" if kit_name == KIT else "Taylor table of the sg13g2 kit"
    lines = [title, "-" * len(title), "",
             f"Errors of the first-order and second-order Taylor models against the exact elements of one segment of "
             f"each layer of {case}, in percent of the exact value, at w and t of ±{value:g} and at the corners "
             f"of each layer's (w, t) square. Resistance is written as R0 (1 − p) and R0 (1 − p + p²) along an axis "
             f"and as its own first- and second-order Taylor forms at a corner. The table reads {tech.path} "
             f"(sha256 {tech.sha256[:12]}…).", "",
             ".. list-table::", "   :header-rows: 1", ""]
    heads = ["layer", "w", "t"] + [f"{label} {order}" for label, _ in TAYLOR_KINDS for order in ("first", "second")]
    lines.append(f"   * - {heads[0]}")
    lines += [f"     - {head}" for head in heads[1:]]
    for (layer, w, t), row in rows.items():
        lines += [f"   * - {layer}", f"     - {w:+.1f}", f"     - {t:+.1f}"]
        if row is None:
            lines += ["     - absent"] * (len(heads) - 3)
            continue
        for _, key in TAYLOR_KINDS:
            for order in ("first", "second"):
                lines.append(f"     - {row[f'{key}_{order}'] * 100:+.3f}")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adpole.report", description="tables of the bench figures")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--kit", choices=list(KITS), help="one kit's tables alone; by default both kits' in turn")
    parser.add_argument("--stages", nargs="*")
    parser.add_argument("--corners", nargs="*")
    args = parser.parse_args(argv)
    kits = [args.kit] if args.kit else list(KITS) if args.stages is None and args.corners is None else [KIT]
    parts = []
    for kit_name in kits:
        stages = args.stages if args.stages is not None else list(built(kit_name))
        corners = args.corners if args.corners is not None else list(KITS[kit_name].corner_table)
        try:
            rows, commands = read(stages, corners, args.results)
        except (OSError, ValueError) as error:
            print(f"report: {error}", file=sys.stderr)
            return 1
        parts.append(text(rows, commands) if kit_name == KIT else sg13g2_text(rows, commands))
    print("\n\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
