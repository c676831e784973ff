import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from adpole import spef
from adpole.playback import EDGES, INPUT_TRANSITION
from adpole.stages import SINK_CELL, SINK_PIN

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "stage.tcl"
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")
SIGNOFF_CALCULATOR = "dmp_ceff_elmore"
TIMEOUT_S = 600
NS = 1e-9
PF = 1e-12
LUMPED_PORT = "out"

_PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
_ARRIVAL = re.compile(
    r"adpole arrival (\S+) (\S+) (\S+) (.*)")
_VALUES = re.compile(r"r (\S+):(\S+) f (\S+):(\S+)")


class StaError(Exception):
    pass


def project_liberty(corner, root=ROOT):
    return Path(root) / "build" / "lib" / corner / f"adpole_lpflow_{corner}.lib"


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
    """Lines of a tool log that carry a warning or an error."""
    return [line for line in text.splitlines() if _PROBLEM.search(line)]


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
        raise StaError(f"OpenSTA on {script} {status} and printed {len(found)} warning or error lines, "
                       f"log {log_path}:\n{shown}")
    return done.stdout


def parse_arrivals(text, source="OpenSTA output"):
    """Arrivals in seconds keyed (label, calculator, pin, edge at the pin); any other line raises StaError."""
    arrivals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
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


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _liberty(path):
    path = Path(path)
    if not path.is_file():
        raise StaError(f"no Liberty at {path}")
    return path


def stage_terminals(stage, case, library):
    return spef.terminals(case, stage.driver, output_pin(library, stage.driver), SINK_CELL, SINK_PIN)


def write_spef(stage, corner, case, netlist, ends, samples, root=ROOT):
    """One SPEF of the full net per width sample, under build/spef/CORNER/STAGE."""
    paths = {}
    for sample in samples:
        path = spef.path_for(corner, stage.name, sample.name, root)
        note = f", stage {stage.name}, corner {corner}, sample {sample.name}"
        paths[sample.name] = spef.write(path, case, netlist, sample.p, ends, stage.name, note)
    return paths


def time_stage(stage, ends, liberty, spef_paths, run_dir, label="sta"):
    """Arrival at every sink pin for both edges, each sample and each calculator, from one OpenSTA run."""
    liberty = _liberty(liberty)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog_path = run_dir / f"{stage.name}.v"
    verilog_path.write_text(verilog(stage.name, ends))
    pins = [f"{sink}/{ends.sink_pin}" for sink in ends.sinks]
    script = run_dir / f"{label}.tcl"
    script.write_text(job(liberty, verilog_path, stage.name, pins, samples=list(spef_paths.items())))
    started = clock.perf_counter()
    output = run(script, run_dir / f"{label}.log")
    seconds = clock.perf_counter() - started
    arrivals = parse_arrivals(output, str(run_dir / f"{label}.log"))
    expected = [(sample, calculator, pin, edge)
                for sample in spef_paths for calculator in CALCULATORS for pin in pins for edge in EDGES]
    missing = [" ".join(key) for key in expected if key not in arrivals]
    if missing:
        raise StaError(f"OpenSTA reported no arrival for {', '.join(missing[:8])}"
                       + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return Timing(arrivals, liberty, _sha256(liberty), run_dir / f"{label}.log", seconds, dict(spef_paths))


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

def lumped_load(netlist, p=(0.0, 0.0, 0.0)):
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
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise StaError(f"the lumped-load ngspice run of {stage_name} at {corner} did not finish within {timeout} s")
    if done.returncode != 0:
        raise StaError(f"the lumped-load ngspice run of {stage_name} at {corner} failed:\n{done.stderr[-3000:]}")
    try:
        delays = json.loads(done.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError):
        raise StaError(f"the lumped-load ngspice run printed no delays: {done.stdout[-500:]!r}") from None
    return {edge: float(delays[edge]) for edge in EDGES}


def _lumped_run(stage_name, corner, load, run_dir, header, cells):
    from adpole import kit, measure, playback
    from adpole.bench import own_header
    from adpole.ngspice import Session
    from adpole.stages import STAGES

    stage = STAGES[stage_name]
    kitcorner = kit.load_corner(corner, cells=(stage.driver, SINK_CELL))
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    name = f"{stage.name}_{corner}_lumped"
    path = run_dir / "lumped.sp"
    path.write_text(f"* lumped load of {stage.name} at {corner}, written by adpole (adpole/sta.py)\n"
                    f".subckt {name} drv params: p_met2=0 p_met3=0 p_met4=0\n"
                    f"Cload drv 0 {load!r}\n.ends {name}\n")
    models = {"lumped": playback.Model(name, ("drv",), path)}
    header_lines = [f".include {header}"] if header else own_header(kitcorner)
    cells = Path(cells) if cells else kitcorner.plain_netlist
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, models)
    (run_dir / "lumped_stage.sp").write_text(deck.text)
    thresholds = playback.Thresholds.from_library(kitcorner.library)

    session = Session(run_dir)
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

def _timed_figures(stage, ends, liberty, spef_paths, frame, pins, run_dir, label, prefix, log):
    timing = time_stage(stage, ends, liberty, spef_paths, run_dir, label)
    log(f"{label}: OpenSTA read {timing.liberty} sha256 {timing.liberty_sha256}, "
        f"{len(spef_paths)} SPEF files, {timing.seconds:.2f} s, log {timing.log}")
    worst = compare(frame, timing.arrivals, stage.inverting, pins)
    figures = {}
    for calculator in CALCULATORS:
        name = f"{prefix}sta_path_error_pct" if calculator == SIGNOFF_CALCULATOR else \
            f"{prefix}sta_path_error_{calculator}_pct"
        figures[name] = worst[calculator].value
        log(f"{label}: {name} {worst[calculator].value:.3f} with {calculator} at {worst[calculator].where}")
    return figures


def stage_figures(stage, corner, case, netlist, library, frame, samples, run_dir, header=None, cells=None,
                  root=ROOT, log=print):
    """SPEF, its readback and the OpenSTA figures of one stage and corner, each left out with its reason on failure.

    library is the corner's kit Library (sink capacitance, output pin, the kit's Liberty path), frame the
    playback times of the samples.
    """
    figures = {}
    run_dir = Path(run_dir)
    ends = stage_terminals(stage, case, library)
    pins = sink_pins(netlist, ends)
    paths = write_spef(stage, corner, case, netlist, ends, samples, root)
    log(f"spef: {len(paths)} files under {spef.path_for(corner, stage.name, '', root).parent}")

    # readback
    try:
        value, where = spef.readback_worst(paths, netlist, samples, ends)
        figures["spef_readback_error_pct"] = value
        log(f"spef: spef_readback_error_pct {value:.3g} at {where}")
    except spef.SpefError as error:
        log(f"spef: spef_readback_error_pct not printed: {error}")

    # timed paths on the project's Liberty and on the kit's
    for liberty, label, prefix in ((project_liberty(corner, root), "sta", ""),
                                   (library.path, "kit_sta", "kit_")):
        try:
            figures.update(_timed_figures(stage, ends, liberty, paths, frame, pins, run_dir / label, label, prefix,
                                          log))
        except StaError as error:
            log(f"{label}: {prefix}sta_path_error_pct not printed: {error}")

    # the kit table at the lumped load
    load = lumped_load(netlist)
    try:
        table = lumped_arrivals(stage, ends, library.path, [("lumped", load)], run_dir / "kit_cell")
        played = lumped_ngspice(stage.name, corner, load, run_dir / "kit_cell", header, cells)
        worst = cell_error({edge: table[("lumped", edge)] for edge in EDGES}, played)
        figures["kit_cell_error_pct"] = worst.value
        log(f"kit_cell: kit_cell_error_pct {worst.value:.3f} at {load / 1e-15:.3f} fF, {worst.where}")
    except StaError as error:
        log(f"kit_cell: kit_cell_error_pct not printed: {error}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adpole.sta")
    commands = parser.add_subparsers(dest="command", required=True)
    lumped = commands.add_parser("lumped", help="cell delays of a stage's driver into a lumped capacitor")
    lumped.add_argument("stage")
    lumped.add_argument("--corner", required=True)
    lumped.add_argument("--load", type=float, required=True, help="farads")
    lumped.add_argument("--run-dir", required=True)
    lumped.add_argument("--header")
    lumped.add_argument("--cells")
    args = parser.parse_args(argv)
    delays = _lumped_run(args.stage, args.corner, args.load, args.run_dir, args.header, args.cells)
    print(json.dumps(delays))
    return 0


if __name__ == "__main__":
    sys.exit(main())
