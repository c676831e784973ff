import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from adpole import kit, measure, playback
from adpole.stages import STAGES

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "celldelay"
NETLISTS = ("plain", "extracted")
TABLES = ("cell_rise", "cell_fall")
HALF_PERIOD = 6.0e-9
START = 0.1e-9
SETTLED_SHARE = 0.01
TIMEOUT_S = 600
NS = 1e-9
PF = 1e-12

EXTRACT_CONFIG = """kind = "models"
kit = "sky130hd"

[library]
cells = [{cells}]
parasitics = "rc"
"""


class CellDelayError(Exception):
    pass


def drivers():
    return {stage.driver: stage for stage in STAGES.values()}


def output_table(edge, inverting):
    """Kit table that times an input edge: the output's own edge names it."""
    if edge not in playback.EDGES:
        raise CellDelayError(f"edge {edge!r} is not rise or fall")
    output_rising = (edge == "rise") != inverting
    return "cell_rise" if output_rising else "cell_fall"


# kit tables

@dataclass(frozen=True)
class Table:
    index_1: list
    index_2: list
    values: list


def _words(value):
    """Plain strings of a parsed attribute value, a quoted string or a list of them."""
    items = value if isinstance(value, list) else [value]
    return [getattr(item, "value", item) if not isinstance(item, (int, float)) else str(item) for item in items]


def _floats(value, what):
    text = ",".join(str(word) for word in _words(value))
    try:
        values = [float(item) for item in text.replace("\\", "").split(",")]
    except ValueError:
        raise CellDelayError(f"{what} {text!r} is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CellDelayError(f"{what} {text!r} is not a list of finite numbers")
    return values


def read_tables(path, cell, output, related="A", names=TABLES):
    """The named tables of the arc related → output, cell_rise and cell_fall by default, in the Liberty's own units."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellDelayError(f"{path}: cannot read: {error.strerror}") from None
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise CellDelayError(f"{path}: no cell {cell}")
    end = kit._group_end(text, text.index("{", start), path, f"cell {cell}")
    try:
        group = parse_liberty(text[start:end])
    except Exception as error:
        raise CellDelayError(f"{path}: cell {cell} does not parse: {error}") from None
    pins = [pin for pin in group.get_groups("pin") if _words(pin.args) == [output]]
    if len(pins) != 1:
        raise CellDelayError(f"{path}: cell {cell} has {len(pins)} pins named {output}")
    arcs = [timing for timing in pins[0].get_groups("timing")
            if [word for value in timing.get_attributes("related_pin") for word in _words(value)] == [related]]
    if len(arcs) != 1:
        raise CellDelayError(f"{path}: cell {cell} pin {output} has {len(arcs)} timing groups from {related}")
    tables = {}
    for name in names:
        found = arcs[0].get_groups(name)
        if len(found) != 1:
            raise CellDelayError(f"{path}: cell {cell} pin {output} has {len(found)} {name} tables")
        where = f"{path}: {cell} {name}"
        index_1 = _floats(found[0].get_attributes("index_1")[0], f"{where} index_1")
        index_2 = _floats(found[0].get_attributes("index_2")[0], f"{where} index_2")
        values = found[0].get_attributes("values")
        if len(values) != 1:
            raise CellDelayError(f"{where}: {len(values)} values attributes")
        rows = [_floats(row, f"{where} values") for row in _words(values[0])]
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise CellDelayError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
        tables[name] = Table(index_1, index_2, rows)
    return tables


def nearest(points, value, logarithmic=False):
    """The point nearest value, on a log scale if asked; a tie goes to the smaller point."""
    if not points:
        raise CellDelayError("no index points to choose from")
    if logarithmic:
        return min(sorted(points), key=lambda point: abs(math.log(point / value)))
    return min(sorted(points), key=lambda point: abs(point - value))


@dataclass(frozen=True)
class Point:
    transition: float
    load: float
    table: dict


def table_point(tables, transition, load, time_unit, load_unit):
    """The index point nearest transition (linear) and load (log), both tables read there, in seconds and farads."""
    first = tables[TABLES[0]]
    for name in TABLES[1:]:
        if tables[name].index_1 != first.index_1 or tables[name].index_2 != first.index_2:
            raise CellDelayError(f"{name} is not on the grid of {TABLES[0]}")
    index_1 = nearest(first.index_1, transition / time_unit)
    index_2 = nearest(first.index_2, load / load_unit, logarithmic=True)
    row = first.index_1.index(index_1)
    column = first.index_2.index(index_2)
    values = {name: tables[name].values[row][column] * time_unit for name in TABLES}
    return Point(index_1 * time_unit, index_2 * load_unit, values)


# deck and measurement

def extracted_netlist(cell, folder=FOLDER):
    return Path(folder) / "extracted" / f"{cell}.spice"


def deck_text(cell, corner, kitcorner, netlist, transition, load):
    library = kitcorner.library
    thresholds = playback.Thresholds.from_library(library)
    rise = (library.slew_upper_threshold_pct_rise - library.slew_lower_threshold_pct_rise) / 100
    fall = (library.slew_upper_threshold_pct_fall - library.slew_lower_threshold_pct_fall) / 100
    ramp_rise = transition * thresholds.derate / rise
    ramp_fall = transition * thresholds.derate / fall
    ports = playback.cell_ports(Path(netlist).read_text(), cell)
    nodes = {**playback.CELL_PORTS, "X": "out", "Y": "out"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise CellDelayError(f"{netlist}: {cell} has ports {', '.join(unknown)} that the deck does not drive")
    fall_start = START + HALF_PERIOD
    tstop = fall_start + HALF_PERIOD
    return "\n".join([
        f"* adpole cell delay, {cell} at {corner} into {load / PF:.9g} pF",
        f".lib {kitcorner.models} {kitcorner.corner.section}",
        f".temp {kitcorner.corner.temp}",
        f".include {netlist}",
        f"VKAPWR kapwr 0 {library.voltage_map['KAPWR']!r}",
        f"VVPWR vpwr 0 {library.voltage_map['VPWR']!r}",
        f"VVPB vpb 0 {library.voltage_map['VPB']!r}",
        "VVGND vgnd 0 0",
        "VVNB vnb 0 0",
        f"VIN in 0 PWL(0 0 {START:.9g} 0 {START + ramp_rise:.9g} {thresholds.swing!r} "
        f"{fall_start:.9g} {thresholds.swing!r} {fall_start + ramp_fall:.9g} 0)",
        f"Xcell {' '.join(nodes[port] for port in ports)} {cell}",
        f"Cload out 0 {load!r}",
        ".save v(in) v(out)",
        playback.OPTIONS,
        playback.ANALYSIS.format(tstop=f"{tstop:.9g}"),
        ".end",
        "",
    ])


def delays(time, source, output, thresholds, inverting, windows):
    """Delay of each kit table (cell_rise, cell_fall) from the input's crossing to the output's, in seconds.

    The output must have settled within SETTLED_SHARE of the swing at the end of each edge's window.
    """
    result = {}
    for edge in playback.EDGES:
        start, end = windows[edge]
        input_rising = edge == "rise"
        output_rising = input_rising != inverting
        t_in = measure.crossing(time, source, thresholds.input_rise if input_rising else thresholds.input_fall,
                                input_rising, start)
        level = thresholds.output_rise if output_rising else thresholds.output_fall
        t_out = measure.crossing(time, output, level, output_rising, start)
        if not t_out <= end:
            raise measure.MissingTime(f"{edge} input: the output crosses at {t_out:.6g} s, past the window's end")
        settled = thresholds.swing if output_rising else 0.0
        last = max(index for index, value in enumerate(time) if value <= end)
        if abs(output[last] - settled) > SETTLED_SHARE * thresholds.swing:
            raise measure.MissingTime(f"{edge} input: the output is at {output[last]:.4g} V at {time[last]:.6g} s, "
                                      f"not within {SETTLED_SHARE:.0%} of {settled:g} V")
        result[output_table(edge, inverting)] = t_out - t_in
    return result


def simulate(cell, corner, netlist_kind, transition, load, run_dir, folder=FOLDER):
    """One transient of a driver into a capacitor, in this process's own libngspice session."""
    from adpole.ngspice import Session

    kitcorner = kit.load_corner(corner, cells=(cell,))
    netlist = kitcorner.plain_netlist if netlist_kind == "plain" else extracted_netlist(cell, folder)
    if not Path(netlist).is_file():
        raise CellDelayError(f"no {netlist_kind} netlist of {cell} at {netlist}")
    text = deck_text(cell, corner, kitcorner, netlist, transition, load)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "cell.sp").write_text(text)
    session = Session(run_dir, init=kitcorner.init)
    session.load(text.splitlines())
    session.command("run")
    thresholds = playback.Thresholds.from_library(kitcorner.library)
    windows = {"rise": (START, START + HALF_PERIOD), "fall": (START + HALF_PERIOD, START + 2 * HALF_PERIOD)}
    result = delays(session.vector("time"), session.vector("v(in)"), session.vector("v(out)"), thresholds,
                    drivers()[cell].inverting, windows)
    session.close()
    return result


# the table of every driver and corner

def extract(cells, folder=FOLDER, timeout=TIMEOUT_S):
    """RC extraction of the cells by signoff, from a configuration of their own under folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(cells=", ".join(f'"{cell}"' for cell in cells)))
    command = ["signoff", "extract", str(config), "-j", "1", "--out", str(folder / "signoff"),
               "--to", str(folder / "extracted")]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CellDelayError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CellDelayError(f"signoff extract did not finish within {timeout} s") from None
    if done.returncode != 0:
        raise CellDelayError(f"{' '.join(command)} exited with {done.returncode}:\n{(done.stdout + done.stderr)[-2000:]}")
    missing = [cell for cell in cells if not extracted_netlist(cell, folder).is_file()]
    if missing:
        raise CellDelayError(f"signoff extract wrote no netlist of {', '.join(missing)}")
    return command


def _measure_in_process(job, folder):
    cell, corner, netlist_kind, point = job
    run_dir = Path(folder) / "runs" / f"{cell}-{corner}-{netlist_kind}"
    command = [sys.executable, "-m", "adpole.celldelay", "point", cell, corner, netlist_kind,
               "--transition", repr(point.transition), "--load", repr(point.load), "--folder", str(folder),
               "--run-dir", str(run_dir)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CellDelayError(f"{cell} at {corner} ({netlist_kind}) did not finish within {TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise CellDelayError(f"{cell} at {corner} ({netlist_kind}) failed:\n{done.stderr[-2000:]}")
    try:
        return json.loads(done.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError):
        raise CellDelayError(f"{cell} at {corner} ({netlist_kind}) printed no delays: {done.stdout[-300:]!r}") from None


def error_pct(measured, table):
    return (measured - table) / table * 100.0


def measure_all(corners, cells, folder=FOLDER, workers=1):
    """One row per cell, corner and table: the kit's value and each netlist's ngspice delay."""
    points = {}
    jobs = []
    for corner in corners:
        for cell in cells:
            stage = drivers()[cell]
            kitcorner = kit.load_corner(corner, cells=(cell,))
            output = "Y" if stage.inverting else "X"
            tables = read_tables(kitcorner.library.path, cell, output)
            point = table_point(tables, playback.INPUT_TRANSITION, stage.target_load_ff * 1e-15,
                                kitcorner.library.time_unit, kitcorner.library.capacitive_load_unit)
            points[(cell, corner)] = point
            jobs += [(cell, corner, netlist_kind, point) for netlist_kind in NETLISTS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        measured = dict(zip(((cell, corner, kind) for cell, corner, kind, _ in jobs),
                            pool.map(lambda job: _measure_in_process(job, folder), jobs)))
    rows = []
    for (cell, corner), point in points.items():
        for table in TABLES:
            row = {"cell": cell, "corner": corner, "table": table, "transition_ps": point.transition / 1e-12,
                   "load_ff": point.load / 1e-15, "kit_ps": point.table[table] / 1e-12}
            for kind in NETLISTS:
                value = measured[(cell, corner, kind)][table]
                row[f"{kind}_ps"] = value / 1e-12
                row[f"{kind}_error_pct"] = error_pct(value, point.table[table])
            rows.append(row)
    return rows


def rst_table(rows):
    header = ("cell", "corner", "table", "transition (ps)", "load (fF)", "kit (ps)", "plain (ps)", "plain (%)",
              "extracted (ps)", "extracted (%)")
    lines = [[row["cell"].replace("sky130_fd_sc_hd__", ""), row["corner"], row["table"],
              f"{row['transition_ps']:.2f}", f"{row['load_ff']:.2f}", f"{row['kit_ps']:.1f}",
              f"{row['plain_ps']:.1f}", f"{row['plain_error_pct']:+.1f}", f"{row['extracted_ps']:.1f}",
              f"{row['extracted_error_pct']:+.1f}"] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header, *lines]]
    return "\n".join([rule, body[0], rule, *body[1:], rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adpole.celldelay",
                                     description="each driver at one point of the kit's table, plain and RC-extracted")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="extract the drivers, measure them and print the table")
    table.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    table.add_argument("--cells", nargs="*", default=list(drivers()))
    table.add_argument("--folder", default=str(FOLDER))
    table.add_argument("-j", "--jobs", type=int, default=1)
    point = commands.add_parser("point", help="one driver, corner and netlist in this process")
    point.add_argument("cell")
    point.add_argument("corner")
    point.add_argument("netlist", choices=NETLISTS)
    point.add_argument("--transition", type=float, required=True, help="seconds")
    point.add_argument("--load", type=float, required=True, help="farads")
    point.add_argument("--folder", default=str(FOLDER))
    point.add_argument("--run-dir", required=True)
    args = parser.parse_args(argv)

    if args.command == "point":
        result = simulate(args.cell, args.corner, args.netlist, args.transition, args.load, args.run_dir,
                          args.folder)
        print(json.dumps(result))
        return 0

    folder = Path(args.folder).resolve()
    try:
        command = extract(args.cells, folder)
        rows = measure_all(args.corners, args.cells, folder, args.jobs)
    except (CellDelayError, kit.KitError) as error:
        print(f"celldelay: {error}", file=sys.stderr)
        return 1
    (folder / "cell_delay.json").write_text(json.dumps(rows, indent=1))
    print(f"extraction: {' '.join(command)}")
    print(f"analysis: {playback.ANALYSIS.format(tstop=f'{START + 2 * HALF_PERIOD:.9g}')}, {playback.OPTIONS}")
    print(rst_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
