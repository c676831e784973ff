import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from adpole import realise, spef
from adpole.kit import KitError
from adpole.playback import EDGES, INPUT_TRANSITION
from adpole.stages import BUILT, SINK_CELL, SINK_PIN

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "stage.tcl"
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")
CCS_CALCULATOR = "ccs_ceff"
# ccs_ceff runs on the project's Liberty alone, because the kit's has no output current vectors and it would
# hand every arc back
PROJECT_CALCULATORS = CALCULATORS + (CCS_CALCULATOR,)
SIGNOFF_CALCULATOR = "dmp_ceff_elmore"
TIMEOUT_S = 600
NS = 1e-9
PF = 1e-12
LUMPED_PORT = "out"

# "failed" is how a failed driver solve of dmp_ceff_elmore reads under the dcalc_error debug flag
_PROBLEM = re.compile(r"\b(warning|error|failed)\b", re.IGNORECASE)
_TIMING = re.compile(r"adpole timing (\S+) (\S+)")
_ARRIVAL = re.compile(
    r"adpole arrival (\S+) (\S+) (\S+) (.*)")
_VALUES = re.compile(r"r (\S+):(\S+) f (\S+):(\S+)")
_CCS_CALL = re.compile(r"ccs_dcalc: (\S+) ([\^v])")
_CCS_EDGES = {"^": "rise", "v": "fall"}


class StaError(Exception):
    pass


LIBRARY_NAMES = {"sky130A": "lpflow", "ihp-sg13g2": "sg13g2"}


def project_liberty(corner, root=ROOT, kit_name="sky130A"):
    return Path(root) / "build" / "lib" / corner / f"adpole_{LIBRARY_NAMES[kit_name]}_{corner}.lib"


def output_pin(library, cell):
    pins = [pin for (name, pin) in library.pin_function if name == cell]
    if len(pins) != 1:
        raise StaError(f"{library.path}: cell {cell} has output pins {pins or 'none'}, one is needed")
    return pins[0]


def sink_edge(edge, inverting):
    """Edge at a sink for an edge at the stage input."""
    if edge not in EDGES:
        raise StaError(f"edge {edge!r} is not rise or fall")
    return {"rise": "fall", "fall": "rise"}[edge] if inverting else edge


# design files

def verilog(top, ends):
    lines = [
        f"// stage {top}, written by adpole (adpole/sta.py)",
        f"module {top} (in);",
        "  input in;",
        f"  wire {spef.NET};",
        f"  {ends.driver_cell} {ends.driver} (.A(in), .{ends.driver_pin}({spef.NET}));",
    ]
    lines += [f"  {ends.sink_cell} {sink} (.{ends.sink_pin}({spef.NET}));" for sink in ends.sinks]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def lumped_verilog(top, ends):
    return "\n".join([
        f"// driver of stage {top} into a lumped load, written by adpole (adpole/sta.py)",
        f"module {top} (in, {LUMPED_PORT});",
        "  input in;",
        f"  output {LUMPED_PORT};",
        f"  {ends.driver_cell} {ends.driver} (.A(in), .{ends.driver_pin}({LUMPED_PORT}));",
        "endmodule",
        "",
    ])


def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


def job(liberty, verilog_path, top, pins, samples=None, loads=None, calculators=CALCULATORS):
    """The Tcl that sets the inputs of sta/stage.tcl and sources it."""
    lines = [
        f"set liberty {{{liberty}}}",
        f"set verilog {{{verilog_path}}}",
        f"set top {top}",
        f"set transition {INPUT_TRANSITION / NS!r}",
        f"set pins {{{tcl_list(pins)}}}",
        f"set calculators {{{tcl_list(calculators)}}}",
    ]
    if samples is not None:
        lines.append(f"set samples {{{tcl_list(item for pair in samples for item in pair)}}}")
    if loads is not None:
        lines.append(f"set loads {{{tcl_list(item for name, farads in loads for item in (name, repr(farads / PF)))}}}")
    lines.append(f"source {{{SCRIPT}}}")
    return "\n".join(lines) + "\n"


# running OpenSTA

def problems(text):
    """Lines of a tool log that carry a warning, an error or a failure, each after the sample and calculator
    that stage.tcl last named, where it named one."""
    found = []
    timing = ""
    for line in text.splitlines():
        named = _TIMING.fullmatch(line.strip())
        if named:
            timing = f"{named.group(1)} {named.group(2)}: "
        elif _PROBLEM.search(line):
            found.append(timing + line)
    return found


def run(script, log_path, timeout=TIMEOUT_S):
    """Run OpenSTA on a script; a non-zero exit, a time-out or any Warning or Error line raises StaError."""
    log_path = Path(log_path)
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=Path(script).parent)
    except FileNotFoundError:
        raise StaError("OpenSTA (sta) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA on {script} did not finish within {timeout} s") from None
    text = done.stdout + done.stderr
    log_path.write_text(f"# {' '.join(command)}\n{text}")
    found = problems(text)
    if done.returncode != 0 or found:
        status = f"exited with {done.returncode}" if done.returncode != 0 else "exited with 0"
        shown = "\n".join(found[:20] or text.splitlines()[-20:])
        raise StaError(f"OpenSTA on {script} {status} and printed {len(found)} warning, error or failure lines, "
                       f"log {log_path}:\n{shown}")
    return done.stdout


def ccs_calls(text) -> dict:
    """{(label, cell, edge at the output): count} of the arcs that ccs_ceff timed with its vectors, read from the
    ccs_dcalc lines that follow each `adpole timing LABEL ccs_ceff` line."""
    calls = {}
    timing = None
    for line in text.splitlines():
        named = _TIMING.fullmatch(line.strip())
        if named:
            timing = named.group(1) if named.group(2) == CCS_CALCULATOR else None
            continue
        if timing is not None and not line.startswith("adpole "):
            match = _CCS_CALL.fullmatch(line.strip())
            if match:
                key = (timing, match.group(1), _CCS_EDGES[match.group(2)])
                calls[key] = calls.get(key, 0) + 1
    return calls


def parse_arrivals(text, source="OpenSTA output"):
    """Arrivals in seconds keyed (label, calculator, pin, edge at the pin); any other line raises StaError.

    The ccs_dcalc lines after an `adpole timing LABEL ccs_ceff` line are read by ccs_calls and skipped here.
    """
    arrivals = {}
    timing = None
    for number, line in enumerate(text.splitlines(), 1):
        named = _TIMING.fullmatch(line.strip())
        if named:
            timing = named.group(2)
        if not line.strip() or named:
            continue
        if timing == CCS_CALCULATOR and not line.startswith("adpole ") and _CCS_CALL.fullmatch(line.strip()):
            continue
        match = _ARRIVAL.fullmatch(line.strip())
        if not match:
            raise StaError(f"{source}:{number}: line does not parse: {line!r}")
        label, calculator, pin, rest = match.groups()
        name = f"{label} {calculator} {pin}"
        values = _VALUES.fullmatch(rest.strip())
        if not values:
            raise StaError(f"{source}:{number}: arrival of {name} does not parse: {rest!r}")
        for edge, text_value in (("rise", values.group(2)), ("fall", values.group(4))):
            try:
                value = float(text_value)
            except ValueError:
                raise StaError(f"{source}:{number}: {edge} arrival of {name} does not parse: {text_value!r}") from None
            if not math.isfinite(value):
                raise StaError(f"{source}:{number}: {edge} arrival of {name} is {text_value}")
            key = (label, calculator, pin, edge)
            if key in arrivals:
                raise StaError(f"{source}:{number}: {edge} arrival of {name} is reported twice")
            arrivals[key] = value * NS
    return arrivals


@dataclass
class Timing:
    arrivals: dict
    liberty: Path
    liberty_sha256: str
    log: Path
    seconds: float
    spef: dict = field(default_factory=dict)
    ccs_calls: dict = field(default_factory=dict)


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _liberty(path):
    path = Path(path)
    if not path.is_file():
        raise StaError(f"no Liberty at {path}")
    return path


def stage_terminals(stage, case, library):
    return spef.terminals(case, stage.driver, output_pin(library, stage.driver), stage.sink_cell, SINK_PIN)


def write_spef(stage, corner, case, netlist, ends, samples, root=ROOT):
    """One SPEF of the full net per width sample, under build/spef/CORNER/STAGE."""
    paths = {}
    for sample in samples:
        path = spef.path_for(corner, stage.name, sample.name, root)
        note = f", stage {stage.name}, corner {corner}, sample {sample.name}"
        paths[sample.name] = spef.write(path, case, netlist, sample.p, ends, stage.name, note)
    return paths


def ccs_fallbacks(arrivals, calls, driver, samples, nldm=None):
    """The arcs of the driver that ccs_ceff did not time with its vectors, one line each: an output edge of a
    sample with no ccs_dcalc line, or a sample whose arrivals equal those of nldm, dmp_ceff_elmore's arrivals,
    to every digit, which ccs_ceff gives when it has no vectors."""
    found = []
    for sample in samples:
        for edge in EDGES:
            if calls.get((sample, driver, edge), 0) < 1:
                found.append(f"{sample}: the {edge} arc of {driver} fell back to dmp_ceff_elmore")
        if nldm is not None:
            ccs = {key[2:]: value for key, value in arrivals.items() if key[:2] == (sample, CCS_CALCULATOR)}
            dmp = {key[2:]: value for key, value in nldm.items() if key[:2] == (sample, SIGNOFF_CALCULATOR)}
            if ccs and ccs == dmp:
                found.append(f"{sample}: ccs_ceff gives dmp_ceff_elmore's arrivals at every sink to every digit")
    return found


def time_stage(stage, ends, liberty, spef_paths, run_dir, label="sta", calculators=CALCULATORS):
    """Arrival at every sink pin for both edges, each sample and each calculator, from one OpenSTA run."""
    liberty = _liberty(liberty)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog_path = run_dir / f"{stage.name}.v"
    verilog_path.write_text(verilog(stage.name, ends))
    pins = [f"{sink}/{ends.sink_pin}" for sink in ends.sinks]
    script = run_dir / f"{label}.tcl"
    script.write_text(job(liberty, verilog_path, stage.name, pins, samples=list(spef_paths.items()),
                          calculators=calculators))
    started = clock.perf_counter()
    output = run(script, run_dir / f"{label}.log")
    seconds = clock.perf_counter() - started
    arrivals = parse_arrivals(output, str(run_dir / f"{label}.log"))
    expected = [(sample, calculator, pin, edge)
                for sample in spef_paths for calculator in calculators for pin in pins for edge in EDGES]
    missing = [" ".join(key) for key in expected if key not in arrivals]
    if missing:
        raise StaError(f"OpenSTA reported no arrival for {', '.join(missing[:8])}"
                       + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return Timing(arrivals, liberty, _sha256(liberty), run_dir / f"{label}.log", seconds, dict(spef_paths),
                  ccs_calls(output))


def lumped_arrivals(stage, ends, liberty, loads, run_dir, label="lumped"):
    """Cell delay per input edge from the driver's tables into each lumped load (name, farads)."""
    liberty = _liberty(liberty)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = f"{stage.name}_lumped"
    verilog_path = run_dir / f"{top}.v"
    verilog_path.write_text(lumped_verilog(top, ends))
    pin = f"{ends.driver}/{ends.driver_pin}"
    script = run_dir / f"{label}.tcl"
    script.write_text(job(liberty, verilog_path, top, [pin], loads=loads, calculators=(SIGNOFF_CALCULATOR,)))
    output = run(script, run_dir / f"{label}.log")
    arrivals = parse_arrivals(output, str(run_dir / f"{label}.log"))
    result = {}
    for name, _ in loads:
        for edge in EDGES:
            at_pin = sink_edge(edge, stage.inverting)
            key = (name, SIGNOFF_CALCULATOR, pin, at_pin)
            if key not in arrivals:
                raise StaError(f"OpenSTA reported no {at_pin} arrival at {pin} for load {name}")
            result[(name, edge)] = arrivals[key]
    return result


# comparison with the playback

@dataclass(frozen=True)
class Worst:
    value: float
    where: str


def _worst(errors):
    if not errors:
        raise StaError("no timed path to compare")
    where = max(errors, key=lambda key: errors[key][0])
    return Worst(errors[where][0], f"{where}: {errors[where][1]}")


def sink_pins(netlist, ends):
    """OpenSTA pin of each sink, keyed by the netlist node name that the playback results use."""
    return {netlist.nodes[node]: f"{instance}/{ends.sink_pin}" for (_, node), instance in zip(netlist.sinks, ends.sinks)}


def compare(frame, arrivals, inverting, pins, calculators=CALCULATORS):
    """Worst |t_OpenSTA - t_ngspice| / t_ngspice in percent per calculator, over paths, samples and edges.

    The ngspice side is the stage delay of the full net, pins maps its sink names to OpenSTA pins. A path
    on one side and not on the other, or a time that is not finite, raises StaError with the path's name.
    """
    full = frame[frame["copy"] == "full"]
    if full.empty:
        raise StaError("the playback results hold no row of the full net")
    ngspice = {}
    for row in full.itertuples(index=False):
        if row.sink not in pins:
            raise StaError(f"the playback results name a sink {row.sink} that the stage does not have")
        key = (row.sample, pins[row.sink], row.edge)
        if key in ngspice:
            raise StaError(f"the playback results hold {row.sample} {row.sink} {row.edge} twice")
        value = row.stage_delay
        if value is None or not math.isfinite(value) or value <= 0:
            raise StaError(f"path in to {pins[row.sink]} ({row.edge} input) at {row.sample}: "
                           f"the ngspice stage delay is {value}")
        ngspice[key] = float(value)
    result = {}
    for calculator in calculators:
        errors = {}
        for (sample, pin, edge), t_ngspice in ngspice.items():
            at_sink = sink_edge(edge, inverting)
            name = f"{sample} in to {pin}, {edge} input"
            key = (sample, calculator, pin, at_sink)
            if key not in arrivals:
                raise StaError(f"OpenSTA with {calculator} reports no arrival for path {name}")
            t_sta = arrivals[key]
            if not math.isfinite(t_sta):
                raise StaError(f"OpenSTA with {calculator} gives {t_sta} for path {name}")
            errors[name] = (abs(t_sta - t_ngspice) / t_ngspice * 100.0,
                            f"OpenSTA {t_sta / 1e-12:.2f} ps, ngspice {t_ngspice / 1e-12:.2f} ps")
        played = {(sample, pin, sink_edge(edge, inverting)) for sample, pin, edge in ngspice}
        extra = sorted(f"{label} {pin} {edge} at the sink" for label, calc, pin, edge in arrivals
                       if calc == calculator and (label, pin, edge) not in played)
        if extra:
            raise StaError(f"OpenSTA with {calculator} times paths that the playback has no time for: "
                           f"{', '.join(extra[:8])}")
        result[calculator] = _worst(errors)
    return result


# the kit table at the stage's lumped load

def lumped_load(netlist, p=None):
    return netlist.wire_capacitance(p) + netlist.sink_cap * len(netlist.sinks)


def cell_error(table, ngspice):
    """Worst |t_table - t_ngspice| / t_ngspice in percent over the input edges."""
    errors = {}
    for edge in EDGES:
        if edge not in table or edge not in ngspice:
            raise StaError(f"no {edge} cell delay on the {'table' if edge not in table else 'ngspice'} side")
        errors[f"{edge} input"] = (abs(table[edge] - ngspice[edge]) / ngspice[edge] * 100.0,
                                   f"table {table[edge] / 1e-12:.2f} ps, ngspice {ngspice[edge] / 1e-12:.2f} ps")
    return _worst(errors)


def lumped_ngspice(stage_name, corner, load, run_dir, header=None, cells=None, timeout=TIMEOUT_S):
    """Cell delay per input edge of the plain driver into a lumped capacitor, from its own process."""
    run_dir = Path(run_dir)
    command = [sys.executable, "-m", "adpole.sta", "lumped", stage_name, "--corner", corner,
               "--load", repr(load), "--run-dir", str(run_dir)]
    if header:
        command += ["--header", str(header)]
    if cells:
        command += ["--cells", str(cells)]
    delays = child_json(command, f"the lumped-load ngspice run of {stage_name} at {corner}", timeout)
    return {edge: float(delays[edge]) for edge in EDGES}


def child_json(command, what, timeout, error=StaError):
    """The JSON of the last line a child process prints; a time-out, a failure or no JSON raises error."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise error(f"{what} did not finish within {timeout} s") from None
    if done.returncode != 0:
        raise error(f"{what} failed:\n{done.stderr[-3000:]}")
    try:
        return json.loads(done.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError):
        raise error(f"{what} printed no result: {done.stdout[-500:]!r}") from None


def _lumped_run(stage_name, corner, load, run_dir, header, cells):
    from adpole import kit, measure, playback
    from adpole.playback import own_header
    from adpole.ngspice import Session
    from adpole.netlist import parameter_names
    from adpole.stages import ALL_STAGES

    stage = ALL_STAGES[stage_name]
    kitcorner = kit.load_corner(corner, cells=(stage.driver, stage.sink_cell), kit=stage.kit)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    name = f"{stage.name}_{corner}_lumped"
    path = run_dir / "lumped.sp"
    path.write_text(f"* lumped load of {stage.name} at {corner}, written by adpole (adpole/sta.py)\n"
                    f".subckt {name} drv params: {realise.params(parameter_names(kitcorner.kit.layers))}\n"
                    f"Cload drv 0 {load!r}\n.ends {name}\n")
    models = {"lumped": playback.Model(name, ("drv",), path)}
    header_lines = [f".include {header}"] if header else own_header(kitcorner)
    cells = Path(cells) if cells else kitcorner.plain_netlist
    rails = {supply.pin: supply.voltage for supply in kitcorner.supplies}
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, models, rails)
    (run_dir / "lumped_stage.sp").write_text(deck.text)
    thresholds = playback.Thresholds.from_library(kitcorner.library, playback.deck_swing(stage.kit, rails))

    session = Session(run_dir, osdi=kitcorner.osdi, init=kitcorner.init)
    session.load(deck.text.splitlines())
    session.command("run")
    time = session.vector("time")
    source = session.vector("v(in)")
    output = session.vector("v(lumped_drv)")
    delays = {}
    for edge in EDGES:
        start, _ = deck.windows[edge]
        rising = edge == "rise"
        out_rising = rising != stage.inverting
        t_in = measure.crossing(time, source, thresholds.input_rise if rising else thresholds.input_fall, rising, start)
        level = thresholds.output_rise if out_rising else thresholds.output_fall
        t_out = measure.crossing(time, output, level, out_rising, start)
        delays[edge] = t_out - t_in
    session.close()
    return delays


# figures of the stage bench

def figure_name(prefix, calculator):
    return f"{prefix}sta_path_error_pct" if calculator == SIGNOFF_CALCULATOR else \
        f"{prefix}sta_path_error_{calculator}_pct"


def _timed_figures(stage, ends, liberty, spef_paths, frame, pins, run_dir, label, prefix, log, places, calculators):
    # one OpenSTA run a calculator, so that a failed solve of one leaves out its own figure only
    figures = {}
    timings = {}
    for calculator in calculators:
        name = figure_name(prefix, calculator)
        try:
            timing = time_stage(stage, ends, liberty, spef_paths, run_dir, f"{label}_{calculator}", (calculator,))
            worst = compare(frame, timing.arrivals, stage.inverting, pins, (calculator,))[calculator]
        except StaError as error:
            log(f"{label}: {name} not printed: {error}")
            continue
        timings[calculator] = timing
        log(f"{label}: OpenSTA with {calculator} read {timing.liberty} sha256 {timing.liberty_sha256}, "
            f"{len(spef_paths)} SPEF files, {timing.seconds:.2f} s, log {timing.log}")
        figures[name] = worst.value
        places[name] = worst.where
        log(f"{label}: {name} {worst.value:.3f} with {calculator} at {worst.where}")

    # an arc that ccs_ceff handed to dmp_ceff_elmore is counted, and its figure is not ccs_ceff's
    if CCS_CALCULATOR in timings:
        nldm = timings[SIGNOFF_CALCULATOR].arrivals if SIGNOFF_CALCULATOR in timings else None
        fallbacks = ccs_fallbacks(timings[CCS_CALCULATOR].arrivals, timings[CCS_CALCULATOR].ccs_calls,
                                  ends.driver_cell, list(spef_paths), nldm)
        figures[f"{prefix}ccs_fallback_arcs"] = len(fallbacks)
        log(f"{label}: {prefix}ccs_fallback_arcs {len(fallbacks)}")
        if fallbacks:
            name = figure_name(prefix, CCS_CALCULATOR)
            figures.pop(name, None)
            places.pop(name, None)
            log(f"{label}: {name} not printed, because ccs_ceff did not time with the output current vectors: "
                + "; ".join(fallbacks[:8]) + (f" and {len(fallbacks) - 8} more" if len(fallbacks) > 8 else ""))
    return figures


def stage_figures(stage, corner, case, netlist, library, frame, samples, run_dir, header=None, cells=None,
                  root=ROOT, log=print, places=None):
    """SPEF, its readback and the OpenSTA figures of one stage and corner, each left out with its reason on failure.

    library is the corner's kit Library (sink capacitance, output pin, the kit's Liberty path), frame the
    playback times of the samples. places, when given, receives where each figure's worst occurred.
    """
    figures = {}
    places = {} if places is None else places
    run_dir = Path(run_dir)
    ends = stage_terminals(stage, case, library)
    pins = sink_pins(netlist, ends)
    paths = write_spef(stage, corner, case, netlist, ends, samples, root)
    log(f"spef: {len(paths)} files under {spef.path_for(corner, stage.name, '', root).parent}")

    # readback
    try:
        value, where = spef.readback_worst(paths, netlist, samples, ends)
        figures["spef_readback_error_pct"] = value
        places["spef_readback_error_pct"] = where
        log(f"spef: spef_readback_error_pct {value:.3g} at {where}")
    except spef.SpefError as error:
        log(f"spef: spef_readback_error_pct not printed: {error}")

    # timed paths on the project's Liberty and on the kit's
    for liberty, label, prefix, calculators in ((project_liberty(corner, root, stage.kit), "sta", "",
                                                 PROJECT_CALCULATORS),
                                                (library.path, "kit_sta", "kit_", CALCULATORS)):
        try:
            liberty = _liberty(liberty)
        except StaError as error:
            log(f"{label}: {prefix}sta_path_error_pct not printed: {error}")
            continue
        figures.update(_timed_figures(stage, ends, liberty, paths, frame, pins, run_dir / label, label, prefix,
                                      log, places, calculators))

    # the kit table at the lumped load
    load = lumped_load(netlist)
    try:
        table = lumped_arrivals(stage, ends, library.path, [("lumped", load)], run_dir / "kit_cell")
        played = lumped_ngspice(stage.name, corner, load, run_dir / "kit_cell", header, cells)
        worst = cell_error({edge: table[("lumped", edge)] for edge in EDGES}, played)
        figures["kit_cell_error_pct"] = worst.value
        places["kit_cell_error_pct"] = f"{load / 1e-15:.3f} fF, {worst.where}"
        log(f"kit_cell: kit_cell_error_pct {worst.value:.3f} at {load / 1e-15:.3f} fF, {worst.where}")
    except StaError as error:
        log(f"kit_cell: kit_cell_error_pct not printed: {error}")
    return figures


# figures from a finished bench run

def bench_inputs(stage_name, corner, root=ROOT):
    """Stage, kit corner, case and netlist as the stage bench builds them."""
    from adpole import characterise, kit, nets
    from adpole.netlist import build
    from adpole.stages import ALL_STAGES

    stage = ALL_STAGES[stage_name]
    kitcorner = kit.load_corner(corner, cells=(stage.driver, stage.sink_cell), kit=stage.kit)
    case = nets.read_case(Path(root) / stage.case, stage.kit)
    sink_cap = characterise.sink_capacitance(stage.sink_cell, corner, kit_name=stage.kit)["capacitance"]
    netlist = build(case, kitcorner.tech, sink_cap)
    return stage, kitcorner, case, netlist


def figures_of_run(stage_name, corner, results, run_dir, root=ROOT):
    """stage_figures on the results.csv of a finished `adpole bench`, logged to run_dir/sta.log."""
    import pandas as pd

    from adpole.playback import kit_samples

    stage, kitcorner, case, netlist = bench_inputs(stage_name, corner, root)
    frame = pd.read_csv(results)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    with (run_dir / "sta.log").open("w") as handle:
        def log(text):
            handle.write(text + "\n")
            handle.flush()

        log(f"playback results {results}")
        places = {}
        figures = stage_figures(stage, corner, case, netlist, kitcorner.library, frame, kit_samples(stage.kit), run_dir,
                                root=root, log=log, places=places)
    (run_dir / "figures.json").write_text(json.dumps({"figures": figures, "where": places}, indent=1, sort_keys=True))
    return figures


TABLE_COLUMNS = (("sta_path_error_pct", "project, dmp_ceff_elmore"), ("sta_path_error_arnoldi_pct", "project, arnoldi"),
                 ("sta_path_error_ccs_ceff_pct", "project, ccs_ceff"),
                 ("kit_sta_path_error_pct", "kit, dmp_ceff_elmore"), ("kit_sta_path_error_arnoldi_pct", "kit, arnoldi"),
                 ("kit_cell_error_pct", "kit table at the lumped load"), ("spef_readback_error_pct", "SPEF readback"))


def _rst(header, rows):
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header, *rows]]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule])


def table(stages, corners, workers, root=ROOT):
    """figures_of_run of every stage and corner, one process each, as two RST tables: figures and worst places."""
    from concurrent.futures import ThreadPoolExecutor

    jobs = [(stage, corner) for stage in stages for corner in corners]

    def one(job):
        stage, corner = job
        command = [sys.executable, "-m", "adpole.sta", "figures", stage, "--corner", corner]
        done = subprocess.run(command, cwd=root, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        if done.returncode != 0:
            raise StaError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stderr[-2000:]}")
        return json.loads((Path(root) / "build" / "sta" / f"{stage}-{corner}" / "figures.json").read_text())

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    figure_rows = []
    place_rows = []
    for (stage, corner), result in found.items():
        values = result["figures"]
        figure_rows.append([stage, corner] + [f"{values[name]:.2f}" if name != "spef_readback_error_pct" and name in values
                                              else f"{values[name]:.1e}" if name in values else "not printed"
                                              for name, _ in TABLE_COLUMNS])
        for name, _ in TABLE_COLUMNS[:6]:
            if name in result["where"]:
                place_rows.append([stage, corner, name, result["where"][name]])
    return (_rst(["stage", "corner", *(label for _, label in TABLE_COLUMNS)], figure_rows),
            _rst(["stage", "corner", "figure", "worst at"], place_rows))


# the sink load of the two sides

def with_sink_capacitance(source, target, farads, cell=SINK_CELL, pin=SINK_PIN):
    """A copy of a Liberty whose sink pin has capacitance, rise_capacitance and fall_capacitance all at farads."""
    from adpole import kit

    source = Path(source)
    unit = kit.read_liberty(source, (cell,)).capacitive_load_unit
    text = source.read_text()
    start = re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)\s*\{', text, re.MULTILINE)
    if start is None:
        raise StaError(f"{source}: no cell {cell}")
    opening = re.compile(r'pin[ \t]*\([ \t]*"?' + re.escape(pin) + r'"?[ \t]*\)\s*\{').search(text, start.end())
    if opening is None:
        raise StaError(f"{source}: cell {cell} has no pin {pin}")
    end = kit._group_end(text, opening.end() - 1, source, f"pin {pin} of {cell}")
    body = text[opening.end():end]
    value = f"{farads / unit:.10g}"
    changed, count = re.subn(r"^(\s*(?:rise_|fall_)?capacitance\s*:\s*)[0-9.eE+-]+(\s*;)", rf"\g<1>{value}\g<2>",
                             body, flags=re.MULTILINE)
    if count != 3:
        raise StaError(f"{source}: pin {pin} of {cell} has {count} of capacitance, rise_capacitance and "
                       "fall_capacitance")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text[:opening.end()] + changed + text[end:])
    return target


def largest_change(first, second, calculator=SIGNOFF_CALCULATOR):
    """Largest |t_second - t_first| over the arrivals of one calculator, in seconds, with where it occurred."""
    keys = {key for key in first if key[1] == calculator}
    if not keys or keys != {key for key in second if key[1] == calculator}:
        raise StaError("the two runs do not time the same arrivals")
    changes = {key: abs(second[key] - first[key]) for key in keys}
    where = max(changes, key=changes.get)
    return changes[where], where


def sink_load(stage_name, corner, run_dir, root=ROOT):
    """What the sink load of OpenSTA against that of ngspice is worth on both Liberties.

    Each Liberty is timed as written and with its sink pin at the playback's sink capacitance (the kit
    Liberty's average pin capacitance) for rise and fall alike, on the SPEF of every width sample.
    """
    import pandas as pd

    from adpole.playback import samples

    stage, kitcorner, case, netlist = bench_inputs(stage_name, corner, root)
    ends = stage_terminals(stage, case, kitcorner.library)
    pins = sink_pins(netlist, ends)
    sample_list = samples()
    paths = write_spef(stage, corner, case, netlist, ends, sample_list, root)
    frame = pd.read_csv(Path(root) / "build" / "runs" / f"{stage_name}-{corner}" / "results.csv")
    run_dir = Path(run_dir)
    result = {}
    for label, liberty in (("project", project_liberty(corner, root)), ("kit", kitcorner.library.path)):
        written = time_stage(stage, ends, liberty, paths, run_dir / label, "written")
        copy = with_sink_capacitance(liberty, run_dir / label / "average.lib", netlist.sink_cap)
        matched = time_stage(stage, ends, copy, paths, run_dir / label, "matched")
        change, where = largest_change(written.arrivals, matched.arrivals)
        result[label] = {
            "change_ps": change / 1e-12,
            "change_pct": change / written.arrivals[where] * 100.0,
            "where": " ".join(where),
            "written_pct": compare(frame, written.arrivals, stage.inverting, pins)[SIGNOFF_CALCULATOR].value,
            "matched_pct": compare(frame, matched.arrivals, stage.inverting, pins)[SIGNOFF_CALCULATOR].value,
        }
    return result


FIGURES = ("spef_readback_error_pct", "sta_path_error_pct", "sta_path_error_arnoldi_pct", "kit_sta_path_error_pct",
           "kit_sta_path_error_arnoldi_pct", "kit_cell_error_pct")
RESULT_COLUMNS = ("sample", "copy", "sink", "edge", "stage_delay")


def check_figure_inputs(stage_name, corner, results, root=ROOT):
    """Refuse a stage, results file, project Liberty or SPEF folder that cannot give every figure, before any run."""
    import pandas as pd

    from adpole import kit
    from adpole.stages import ALL_STAGES

    stage = ALL_STAGES.get(stage_name)
    if stage is None:
        raise StaError(f"stage {stage_name} is not one of {', '.join(ALL_STAGES)}")
    corners = kit.describe(stage.kit).corner_table
    if corner not in corners:
        raise StaError(f"corner {corner} is not one of {', '.join(corners)} of kit {stage.kit}")
    if not results.is_file():
        raise StaError(f"no playback results at {results}; run `adpole bench {stage_name} --corner {corner}`")
    try:
        frame = pd.read_csv(results)
    except pd.errors.EmptyDataError:
        raise StaError(f"{results} is empty") from None
    except pd.errors.ParserError as error:
        raise StaError(f"{results} does not parse as CSV: {error}") from None
    missing = [column for column in RESULT_COLUMNS if column not in frame.columns]
    if missing or frame.empty:
        raise StaError(f"{results} holds no playback rows" if not missing else
                       f"{results} has no column {', '.join(missing)}")
    liberty = project_liberty(corner, root, stage.kit)
    if liberty.is_dir():
        raise StaError(f"project Liberty {liberty} is a folder, not a file")
    if not liberty.exists():
        raise StaError(f"no project Liberty at {liberty}; run `python -m adpole.characterise --kit {stage.kit} "
                       f"--corners {corner}`")
    kit.read_liberty(liberty, (stage.driver,))
    folder = spef.path_for(corner, stage.name, "x", root).parent
    for path in (folder, *folder.parents):
        if path.exists() and not path.is_dir():
            raise StaError(f"SPEF folder {folder}: {path} is a file, not a folder")
        if path == Path(root):
            break


def figures_command(args):
    name = f"{args.stage}-{args.corner}"
    results = Path(args.results or ROOT / "build" / "runs" / name / "results.csv")
    check_figure_inputs(args.stage, args.corner, results)
    run_dir = Path(args.run_dir or ROOT / "build" / "sta" / name)
    found = figures_of_run(args.stage, args.corner, results, run_dir)
    for key in sorted(found):
        print(f"{key} = {found[key]:.6g}")
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        reasons = [line for line in (run_dir / "sta.log").read_text().splitlines() if "not printed" in line]
        cause = reasons[0].partition(": ")[2] if reasons else f"{', '.join(missing)} not printed"
        raise StaError(f"{cause} (log {run_dir / 'sta.log'})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adpole.sta")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="the STA figures of a finished stage bench run")
    figures.add_argument("stage")
    figures.add_argument("--corner", required=True)
    figures.add_argument("--results", help="default build/runs/STAGE-CORNER/results.csv")
    figures.add_argument("--run-dir", help="default build/sta/STAGE-CORNER")
    load = commands.add_parser("sinkload", help="what the sink load of OpenSTA against ngspice's is worth")
    load.add_argument("--stages", nargs="*", default=list(BUILT))
    load.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"])
    load.add_argument("-j", "--jobs", type=int, default=1)
    tables = commands.add_parser("table", help="figures of every finished stage bench run, as RST tables")
    tables.add_argument("--stages", nargs="*", default=list(BUILT))
    tables.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"])
    tables.add_argument("-j", "--jobs", type=int, default=1)
    lumped = commands.add_parser("lumped", help="cell delays of a stage's driver into a lumped capacitor")
    lumped.add_argument("stage")
    lumped.add_argument("--corner", required=True)
    lumped.add_argument("--load", type=float, required=True, help="farads")
    lumped.add_argument("--run-dir", required=True)
    lumped.add_argument("--header")
    lumped.add_argument("--cells")
    args = parser.parse_args(argv)
    if args.command == "figures":
        try:
            return figures_command(args)
        except (StaError, KitError, OSError, ValueError) as error:
            print("sta: " + " | ".join(line.strip() for line in str(error).splitlines() if line.strip()),
                  file=sys.stderr)
            return 1
    if args.command == "sinkload":
        from concurrent.futures import ThreadPoolExecutor

        jobs = [(stage, corner) for stage in args.stages for corner in args.corners]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda job: sink_load(*job, ROOT / "build" / "sta" / "sinkload" / "-".join(job)),
                                  jobs))
        rows = []
        for (stage, corner), result in zip(jobs, found):
            rows.append([stage, corner] + [text for label in ("kit", "project") for text in (
                f"{result[label]['change_ps']:.2f}", f"{result[label]['change_pct']:.2f}",
                f"{result[label]['written_pct']:.2f}", f"{result[label]['matched_pct']:.2f}")])
        print(_rst(["stage", "corner", "kit change (ps)", "kit change (%)", "kit error as written (%)",
                    "kit error at the average (%)", "project change (ps)", "project change (%)",
                    "project error as written (%)", "project error at the kit's average (%)"], rows))
        for (stage, corner), result in zip(jobs, found):
            print(f"{stage} {corner}: largest change on the kit's Liberty at {result['kit']['where']}, "
                  f"on the project's at {result['project']['where']}")
        return 0
    if args.command == "table":
        try:
            figures_table, places_table = table(args.stages, args.corners, args.jobs)
        except StaError as error:
            print(f"sta: {error}", file=sys.stderr)
            return 1
        print(figures_table)
        print()
        print(places_table)
        return 0
    delays = _lumped_run(args.stage, args.corner, args.load, args.run_dir, args.header, args.cells)
    print(json.dumps(delays))
    return 0


if __name__ == "__main__":
    sys.exit(main())
