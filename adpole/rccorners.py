import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from adpole import kit

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 600
LEF_COPIES = {"t_rcmin": "rcmin_lef", "t_rcmax": "rcmax_lef"}


class RulesError(Exception):
    pass


# the kit's OpenRCX rules

@dataclass(frozen=True)
class Row:
    spacing: float
    coupling: float
    total: float
    resistance: float


def read_rules(path):
    """The OVER 0 tables of an OpenRCX rules file, {metal number: [Row, ...]} in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RulesError(f"{path}: cannot read: {error.strerror}") from None
    if not lines or not lines[0].startswith("Extraction Rules for OpenRCX"):
        raise RulesError(f"{path}: not an OpenRCX rules file (first line {lines[0] if lines else ''!r})")
    tables = {}
    number = 0
    while number < len(lines):
        match = re.fullmatch(r"Metal (\d+) OVER 0", lines[number].strip())
        number += 1
        if not match:
            continue
        metal = int(match.group(1))
        header = re.fullmatch(r"DIST count (\d+) width (\S+)", lines[number].strip()) if number < len(lines) else None
        if header is None:
            raise RulesError(f"{path}:{number + 1}: Metal {metal} OVER 0 has no DIST line")
        count = int(header.group(1))
        rows = []
        for offset in range(1, count + 1):
            where = number + offset
            words = lines[where].split() if where < len(lines) else []
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            if len(values) != 4 or not all(math.isfinite(value) for value in values):
                raise RulesError(f"{path}:{where + 1}: Metal {metal} OVER 0 row {offset} is not four numbers")
            rows.append(Row(*values))
        end = number + count + 1
        if end >= len(lines) or lines[end].strip() != "END DIST":
            raise RulesError(f"{path}:{end + 1}: Metal {metal} OVER 0 holds more or fewer than {count} rows")
        tables[metal] = rows
        number = end + 1
    if not tables:
        raise RulesError(f"{path}: no OVER 0 table")
    return tables


def lone_wire(tables, metal, path="the rules"):
    """Total capacitance per length of a wire of one metal over the substrate at the table's widest spacing."""
    if metal not in tables:
        raise RulesError(f"{path}: no Metal {metal} OVER 0 table")
    row = max(tables[metal], key=lambda item: item.spacing)
    if row.coupling != 0.0 or not row.total > 0.0:
        raise RulesError(f"{path}: Metal {metal} OVER 0 at its widest spacing {row.spacing:g} has coupling "
                         f"{row.coupling:g} and total {row.total:g}, not a lone wire")
    return row.total


def capacitance_changes(rules_paths, layers):
    """Relative change of the lone-wire capacitance of each layer between the nominal rules and each corner's."""
    nominal = read_rules(rules_paths["nom"])
    changes = {}
    for name in ("min", "max"):
        corner = read_rules(rules_paths[name])
        for layer, metal in layers.items():
            base = lone_wire(nominal, metal, rules_paths["nom"])
            changes[(name, layer)] = lone_wire(corner, metal, rules_paths[name]) / base - 1.0
    return changes


def model_change(segment, t):
    """Relative change of one segment's capacitance when its layer's thickness changes by t, width nominal."""
    return segment.capacitance(0.0, t) / segment.capacitance() - 1.0


# the full net at every figure of the kit's RC-corner tech LEFs

def lef_nets(case, sink_cap):
    """The full net built from each RC-corner tech LEF, vias included, keyed by thickness sample name."""
    from adpole.netlist import build

    return {name: build(case, kit.read_tech(kit.kit_root() / relative), sink_cap)
            for name, relative in kit.RC_CORNER_LEFS.items()}


def run(stage_name, corner, sink_cap, run_dir, header=None, cells=None, timeout=TIMEOUT_S):
    """Times of the full net at each RC-corner tech LEF behind the stage's cell at nominal parameters, from its own process."""
    command = [sys.executable, "-m", "adpole.rccorners", stage_name, "--corner", corner, "--sink-cap", repr(sink_cap),
               "--run-dir", str(run_dir)]
    if header:
        command += ["--header", str(header)]
    if cells:
        command += ["--cells", str(cells)]
    from adpole.sta import child_json

    return child_json(command, f"the RC-corner LEF run of {stage_name} at {corner}", timeout, RulesError)


def _run(stage_name, corner, sink_cap, run_dir, header, cells):
    from adpole import nets, playback, realise
    from adpole.ngspice import Session
    from adpole.stages import SINK_CELL, STAGES

    stage = STAGES[stage_name]
    kitcorner = kit.load_corner(corner, cells=(stage.driver, SINK_CELL))
    case = nets.read_case(ROOT / stage.case)
    run_dir = Path(run_dir).resolve()
    models = {}
    for name, netlist in lef_nets(case, sink_cap).items():
        copy = LEF_COPIES[name]
        subcircuit = f"{stage.name}_{corner}_{copy}"
        path = realise.write(run_dir / f"{copy}.sp", realise.full_subcircuit(netlist, subcircuit, stage.case))
        models[copy] = playback.Model(subcircuit, tuple(realise.ports(netlist)), path)
    header_lines = [f".include {header}"] if header else playback.own_header(kitcorner)
    cells = Path(cells) if cells else kitcorner.plain_netlist
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, models)
    (run_dir / "stage.sp").write_text(deck.text)
    thresholds = playback.Thresholds.from_library(kitcorner.library)
    session = Session(run_dir, init=kitcorner.init)
    session.load(deck.text.splitlines())
    session.command("run")
    names = ["time", "v(in)"] + [f"v({copy}_drv)" for copy in deck.copies]
    names += [f"v({copy}_{sink})" for copy in deck.copies for sink in deck.sinks]
    vectors = {name: session.vector(name) for name in names}
    found = {}
    for copy in deck.copies:
        found[copy], missing = playback.measure_copy(vectors, deck, thresholds, copy)
        if missing:
            raise RulesError(f"{copy}: missing times, {'; '.join(missing)}")
    session.close()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adpole.rccorners")
    parser.add_argument("stage")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--sink-cap", type=float, required=True, help="farads")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--header")
    parser.add_argument("--cells")
    args = parser.parse_args(argv)
    Path(args.run_dir).mkdir(parents=True, exist_ok=True)
    found = _run(args.stage, args.corner, args.sink_cap, args.run_dir, args.header, args.cells)
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
