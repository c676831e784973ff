import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from adpole import kit, liberty, measure, nets, spef, sta
from adpole.ngspice import NgspiceError
from adpole.playback import EDGES, INPUT_TRANSITION, kit_samples
from adpole.stages import SG13G2_STAGES

ROOT = Path(__file__).resolve().parent.parent
STAGE = "sginv8"
CORNERS = ("typ", "fast")
PROBED = ("nominal", "factorial6")
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
SCALED_TABLE = "fall_transition"
CALCULATOR = sta.SIGNOFF_CALCULATOR
DCALC = "adpole dcalc "
REPORT = "adpole report "
END = "adpole probe end"
# the report gives loads in pF and times in ps from a Liberty in these units
UNITS = ("1ns", "1,pf")

# name, folder, tables taken from the kit's Liberty, factor on the project's fall_transition
CASES = (
    ("as written", "as_written", (), 1.0),
    ("project delay, kit transition", "kit_transition", TRANSITION_TABLES, 1.0),
    ("kit delay, project transition", "kit_delay", DELAY_TABLES, 1.0),
    ("fall_transition × 0.95", "fall_transition_0.95", (), 0.95),
    ("fall_transition × 1.05", "fall_transition_1.05", (), 1.05),
)

_FAILURE = re.compile(r"delay_calc: DMP failed - (.*) c2=\S+ rpi=\S+ c1=\S+ rd=(\S+)")
_ARC = re.compile(r"(\S+) ([v^]) -> (\S+) ([v^])")
_PI_MODEL = re.compile(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)")


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Load:
    effective: float
    total: float
    failed: bool


@dataclass(frozen=True)
class Outcome:
    solves: dict
    edges: dict
    loads: dict
    text: str


# table groups of one cell

def _group(text, pattern, start, end, source, what):
    found = list(re.compile(pattern).finditer(text, start, end))
    if len(found) != 1:
        raise ProbeError(f"{source}: {what} appears {len(found)} times, expected once")
    return found[0].start(), kit._group_end(text, found[0].end() - 1, source, what)


def table_span(text, cell, kind, source):
    """Start and end of the one table of this kind in the one timing group of the cell."""
    cell_start, cell_end = _group(text, rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', 0, len(text), source,
                                  f"cell {cell}")
    timing_start, timing_end = _group(text, r"\btiming\s*\(\s*\)\s*\{", cell_start, cell_end, source,
                                      f"the timing group of {cell}")
    return _group(text, rf'\b{kind}\s*\(\s*"?[\w.]*"?\s*\)\s*\{{', timing_start, timing_end, source,
                  f"{kind} of {cell}")


def _numbers(text, where):
    try:
        values = tuple(float(word) for word in text.replace(",", " ").split())
    except ValueError:
        raise ProbeError(f"{where} ({text.strip()!r}) is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise ProbeError(f"{where} ({text.strip()!r}) is not a list of finite numbers")
    return values


def read_table(group, where):
    indices = []
    for number in (1, 2):
        found = re.findall(rf'\bindex_{number}\s*\(\s*"([^"]*)"\s*\)\s*;', group)
        if len(found) != 1:
            raise ProbeError(f"{where} has {len(found)} index_{number} lines, expected one")
        indices.append(_numbers(found[0], f"{where} index_{number}"))
    found = re.findall(r"\bvalues\s*\((.*?)\)\s*;", group, re.DOTALL)
    if len(found) != 1:
        raise ProbeError(f"{where} has {len(found)} values attributes, expected one")
    outside = re.sub(r'"[^"]*"', "", found[0])
    if outside.replace(",", "").replace("\\", "").strip():
        raise ProbeError(f"{where} values hold {outside.strip()!r} outside their quoted rows")
    rows = tuple(_numbers(row, f"{where} values row {number}")
                 for number, row in enumerate(re.findall(r'"([^"]*)"', found[0]), 1))
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise ProbeError(f"{where} values are not {len(indices[0])} rows of {len(indices[1])}")
    return Table(indices[0], indices[1], rows)


def cell_table(text, cell, kind, source):
    start, end = table_span(text, cell, kind, source)
    return read_table(text[start:end], f"{source}: {kind} of {cell}")


def _replace(text, cell, kind, table, source):
    start, end = table_span(text, cell, kind, source)
    template = re.match(rf'{kind}\s*\(\s*"?([\w.]*)"?', text[start:end]).group(1)
    indent = start - (text.rfind("\n", 0, start) + 1)
    lines = liberty._table(kind, template, table.index_1, table.index_2, table.values, 1.0, 1.0, 1.0, indent)
    return text[:start] + "\n".join(lines).lstrip() + text[end:]


def units(text, source):
    """time_unit and capacitive_load_unit of a Liberty's header, spaces and quotes dropped."""
    first = kit.FIRST_CELL.search(text)
    if first is None:
        raise ProbeError(f"{source}: no cell group, so the header has no end")
    header = text[:first.start()]
    found = []
    for pattern, name in ((r"^\s*time_unit\s*:\s*(.*?)\s*;", "time_unit"),
                          (r"^\s*capacitive_load_unit\s*\((.*?)\)\s*;", "capacitive_load_unit")):
        values = re.findall(pattern, header, re.MULTILINE)
        if len(values) != 1:
            raise ProbeError(f"{source}: the header has {len(values)} {name} attributes, expected one")
        found.append(re.sub(r'[\s"]', "", values[0]).lower())
    return tuple(found)


def swap_tables(text, donor, cell, kinds, source, donor_source):
    """The text with the cell's tables of these kinds taken whole from donor, each with its own index points."""
    if units(text, source) != units(donor, donor_source):
        raise ProbeError(f"{donor_source} has units {units(donor, donor_source)}, {source} has {units(text, source)}")
    for kind in kinds:
        text = _replace(text, cell, kind, cell_table(donor, cell, kind, donor_source), source)
    return text


def scale_table(text, cell, kind, factor, source):
    table = cell_table(text, cell, kind, source)
    scaled = tuple(tuple(value * factor for value in row) for row in table.values)
    return _replace(text, cell, kind, Table(table.index_1, table.index_2, scaled), source)


def case_text(project, donor, swapped, factor, cell, source, donor_source):
    text = swap_tables(project, donor, cell, swapped, source, donor_source)
    return text if factor == 1.0 else scale_table(text, cell, SCALED_TABLE, factor, source)


# the OpenSTA log

def _parts(text, source):
    lines = text.splitlines()
    if END not in (line.strip() for line in lines):
        raise ProbeError(f"{source}: no line {END!r}, so OpenSTA stopped before the end of the job")
    first = next(number for number, line in enumerate(lines) if line.startswith((DCALC, END)))
    return lines[:first], lines[first:]


def failed_solves(text, samples, pins, source):
    """{sample: reasons} of every sample whose timing printed a failed solve of the calculator.

    The log must time every sample at every pin and edge, and hold no other line than its command, the job's own
    lines and failed solves.
    """
    timing, _ = _parts(text, source)
    found = {}
    sample = None
    for number, line in enumerate(timing, 1):
        stripped = line.strip()
        named = sta._TIMING.fullmatch(stripped)
        if named:
            sample = named.group(1) if named.group(2) == CALCULATOR else None
            continue
        if not stripped or (number == 1 and stripped.startswith("# ")) or stripped.startswith("adpole arrival "):
            continue
        failure = _FAILURE.fullmatch(stripped)
        if failure is None or sample is None:
            raise ProbeError(f"{source}:{number}: {stripped}")
        reasons = found.setdefault(sample, [])
        reason = f"{failure.group(1)} (rd={failure.group(2)})"
        if reason not in reasons:
            reasons.append(reason)
    try:
        arrivals = sta.parse_arrivals("\n".join(line for line in timing if line.startswith("adpole ")), source)
    except sta.StaError as error:
        raise ProbeError(str(error)) from None
    expected = {(name, CALCULATOR, pin, edge) for name in samples for pin in pins for edge in EDGES}
    missing = sorted(" ".join(key) for key in expected - set(arrivals))
    extra = sorted(" ".join(key) for key in set(arrivals) - expected)
    if missing or extra:
        raise ProbeError(f"{source}: {len(missing)} arrivals missing ({', '.join(missing[:4])}) and {len(extra)} "
                         f"not asked for ({', '.join(extra[:4])})")
    unknown = sorted(set(found) - set(samples))
    if unknown:
        raise ProbeError(f"{source}: failed solves of samples not asked for: {', '.join(unknown)}")
    return found


def effective_loads(text, samples, source):
    """{(sample, output edge): Load} from the report_dcalc part of the log, in the Liberty's capacitance unit.

    A failed solve counts for the arc whose report it falls in. The lines between a sample's SPEF and its report
    come from the timing update of both arcs and are left to failed_solves.
    """
    _, part = _parts(text, source)
    loads = {}
    sample = edge = None
    failed = False
    for line in part:
        stripped = line.strip()
        if stripped.startswith(DCALC):
            sample, edge = None, None
            continue
        if stripped.startswith(REPORT):
            sample, edge = stripped[len(REPORT):], None
            continue
        if stripped == END:
            break
        arc = _ARC.fullmatch(stripped)
        if arc and sample is not None:
            edge, failed = ("rise" if arc.group(4) == "^" else "fall"), False
            continue
        if _FAILURE.fullmatch(stripped):
            failed = failed or edge is not None
            continue
        if sta._PROBLEM.search(stripped):
            raise ProbeError(f"{source}: {stripped}")
        model = _PI_MODEL.fullmatch(stripped)
        if model:
            if edge is None:
                raise ProbeError(f"{source}: a pi model outside an arc: {stripped}")
            c2, _, c1, effective = (_numbers(value, f"{source}: {stripped}")[0] for value in model.groups())
            if (sample, edge) in loads:
                raise ProbeError(f"{source}: {sample} has two {edge} arcs")
            loads[(sample, edge)] = Load(effective, c1 + c2, failed)
            edge = None
    missing = [f"{name} {edge}" for name in samples for edge in EDGES if (name, edge) not in loads]
    if missing:
        raise ProbeError(f"{source}: report_dcalc gives no effective load for {', '.join(missing)}")
    return loads


def failed_edges(solves, loads, source):
    """{output edge: samples} whose solve failed, after checking that the report fails exactly where the timing did."""
    reported = {name for (name, _), load in loads.items() if load.failed}
    if reported != set(solves):
        raise ProbeError(f"{source}: the timing fails at {' '.join(sorted(solves)) or 'no sample'} and report_dcalc "
                         f"at {' '.join(sorted(reported)) or 'no sample'}")
    return {edge: [name for name in solves if loads[(name, edge)].failed] for edge in EDGES}


# the runs

def dcalc_job(spef_paths, ends):
    """Tcl run after stage.tcl: report_dcalc of the driver's arcs at every sample, then the end line."""
    arc = f"-from [get_pins {ends.driver}/A] -to [get_pins {ends.driver}/{ends.driver_pin}]"
    lines = [f"set reported {{{sta.tcl_list(item for pair in spef_paths.items() for item in pair)}}}",
             "foreach {name path} $reported {",
             f'    puts "{DCALC}$name"',
             "    read_spef $path",
             # the update prints the failed solves of both arcs, so it is done before the report of each arc
             "    sta::find_timing_cmd 1",
             f'    puts "{REPORT}$name"',
             f"    report_dcalc {arc} -digits 6",
             "}",
             f'puts "{END}"']
    return "\n".join(lines) + "\n"


def time_case(stage, ends, liberty_path, spef_paths, run_dir):
    """The log of one OpenSTA run over every sample, followed by report_dcalc at every sample."""
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog_path = run_dir / f"{stage.name}.v"
    verilog_path.write_text(sta.verilog(stage.name, ends))
    pins = [f"{sink}/{ends.sink_pin}" for sink in ends.sinks]
    script = run_dir / "probe.tcl"
    script.write_text(sta.job(liberty_path, verilog_path, stage.name, pins, samples=list(spef_paths.items()),
                              calculators=(CALCULATOR,))
                      + dcalc_job(spef_paths, ends))
    log = run_dir / "probe.log"
    log.unlink(missing_ok=True)

    # sta.run fails on the failed solves that are counted here, so only its other failures stop the probe
    try:
        sta.run(script, log)
    except sta.StaError as error:
        if not log.is_file() or " exited with 0 " not in str(error):
            raise
    return log.read_text(), pins


def probe(corners, root=ROOT):
    """{(case, corner): Outcome} of sginv8 over its samples."""
    stage = SG13G2_STAGES[STAGE]
    folder = Path(root) / "build" / "solve_probe"
    for corner in corners:
        project_path = sta.project_liberty(corner, root, stage.kit)
        if not project_path.is_file():
            raise ProbeError(f"no project Liberty at {project_path}; write it with python -m adpole.characterise "
                             f"--kit {stage.kit} --corners {corner}")
        if units(project_path.read_text(), project_path) != UNITS:
            raise ProbeError(f"{project_path} has units {units(project_path.read_text(), project_path)}, "
                             f"the probe reads {UNITS}")
    shutil.rmtree(folder, ignore_errors=True)
    samples = kit_samples(stage.kit)
    found = {}
    for corner in corners:
        project_path = sta.project_liberty(corner, root, stage.kit)
        _, kitcorner, case, netlist = sta.bench_inputs(STAGE, corner, root)
        ends = sta.stage_terminals(stage, case, kitcorner.library)
        spef_paths = {sample.name: spef.write(folder / corner / "spef" / f"{sample.name}.spef", case, netlist,
                                              sample.p, ends, stage.name) for sample in samples}
        project = project_path.read_text()
        donor = kitcorner.library.path.read_text()
        for name, folder_name, swapped, factor in CASES:
            run_dir = folder / corner / folder_name
            run_dir.mkdir(parents=True)
            tables = case_text(project, donor, swapped, factor, stage.driver, str(project_path),
                               str(kitcorner.library.path))
            copy = run_dir / project_path.name
            copy.write_text(tables)
            log_text, pins = time_case(stage, ends, copy, spef_paths, run_dir)
            source = str(run_dir / "probe.log")
            solves = failed_solves(log_text, spef_paths, pins, source)
            loads = effective_loads(log_text, spef_paths, source)
            found[(name, corner)] = Outcome(solves, failed_edges(solves, loads, source), loads, tables)
    return found


def falling_output(text, cell, load, source):
    """cell_fall and fall_transition at the stage's input transition and the given load, in the Liberty's units."""
    found = []
    for kind in ("cell_fall", "fall_transition"):
        table = cell_table(text, cell, kind, source)
        found.append(liberty.bilinear(table.index_1, table.index_2, table.values, INPUT_TRANSITION / 1e-9, load))
    return tuple(found)


def report(found, corners, count):
    counts = []
    listing = []
    for name, *_ in CASES:
        row = [name]
        for corner in corners:
            outcome = found[(name, corner)]
            row += [str(len(outcome.solves))] + [str(len(outcome.edges[edge])) for edge in ("fall", "rise")]
            listing.append(f"{name}, {corner}: " + (" ".join(outcome.solves) or "none")
                           + "".join(f"; {edge} {' '.join(outcome.edges[edge])}" for edge in ("fall", "rise")
                                     if outcome.edges[edge])
                           + "".join(f"; {reason}" for reason in dict.fromkeys(
                               reason for listed in outcome.solves.values() for reason in listed)))
        counts.append(row)
    header = ["case"] + [f"{corner}, {what}" for corner in corners for what in ("samples", "fall", "rise")]
    loads = []
    for name, *_ in CASES:
        for corner in corners:
            for sample in PROBED:
                load = found[(name, corner)].loads[(sample, "fall")]
                loads.append([name, corner, sample, f"{load.effective:.4f}", f"{load.total:.4f}",
                              "failed" if load.failed else "converged"])
    tables = []
    for corner in corners:
        load = found[(CASES[0][0], corner)].loads[(PROBED[0], "fall")]
        if load.failed:
            raise ProbeError(f"the solve of {PROBED[0]} fails at {corner} as written, so it gives no effective load")
        for name, *_ in CASES:
            delay, transition = falling_output(found[(name, corner)].text, SG13G2_STAGES[STAGE].driver,
                                               load.effective, f"{name} at {corner}")
            tables.append([name, corner, f"{load.effective:.4f}", f"{delay * 1e3:.2f}", f"{transition * 1e3:.2f}",
                           f"{transition / delay:.3f}"])
    return "\n".join([
        f"samples of {count} whose driver solve with {CALCULATOR} fails on {STAGE}, by output edge",
        sta._rst(header, counts), "", *listing, "",
        f"effective load of the falling output by report_dcalc (pF), input transition {INPUT_TRANSITION / 1e-9:g} ns",
        sta._rst(["case", "corner", "sample", "Ceff", "c1 + c2", "solve"], loads), "",
        f"the tables of each case at the input transition and the {PROBED[0]} effective load as written",
        sta._rst(["case", "corner", "load (pF)", "cell_fall (ps)", "fall_transition (ps)", "ratio"], tables)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/solve_probe.py")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--root", type=Path, default=ROOT)
    args = parser.parse_args(argv)
    try:
        text = report(probe(args.corners, args.root), args.corners, len(kit_samples(SG13G2_STAGES[STAGE].kit)))
    except (ProbeError, sta.StaError, kit.KitError, liberty.LibertyError, nets.CaseError, spef.SpefError,
            NgspiceError, measure.MissingTime) as error:
        print(f"solve_probe: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
