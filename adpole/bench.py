import json
import os
import subprocess
import sys
import time as clock
from pathlib import Path

from adpole import kit, nets, playback, realise
from adpole.netlist import PARAMETERS, build, sensitivity_fd_error, taylor_errors
from adpole.reduce import METHODS, reduce
from adpole.stages import SINK_CELL, SINK_PIN, STAGES

ROOT = playback.ROOT
GATES = ("delay_error_ratio", "wire_delay_error_ratio", "slew_error_ratio")
QUANTITY = dict(zip(GATES, playback.QUANTITIES))


class Log:
    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = self.path.open("w")

    def __call__(self, text):
        self.handle.write(text + "\n")
        self.handle.flush()
        print(text, file=sys.stderr, flush=True)


def own_header(kitcorner):
    corner = kitcorner.corner
    return [
        f".lib {kitcorner.models} {corner.section}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]


def extracted_cell(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; run `signoff extract signoff/stages.toml` first")
    return path


def prepare(stage, corner, log):
    kitcorner = kit.load_corner(corner, cells=(stage.driver, SINK_CELL))
    for path, digest in kitcorner.files():
        log(f"read {path} sha256 {digest}")
    if kit.extrapolated(kitcorner.corner):
        log(f"corner {corner}: temperature {kitcorner.corner.temp} C lies outside -40 to 125 C, extrapolated")
    case = nets.read_case(ROOT / stage.case)
    log(f"read {stage.case}: {case.header}")
    sink_cap = kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)]
    netlist = build(case, kitcorner.tech, sink_cap)
    log(f"net {stage.case}: {netlist.size} nodes, {len(netlist.segments)} segments, {len(netlist.vias)} vias, "
        f"wire capacitance {netlist.wire_capacitance() * 1e15:.3f} fF, sink capacitance {sink_cap * 1e15:.4f} fF")
    return kitcorner, netlist


def write_models(stage, corner, netlist, reduction):
    folder = ROOT / "build" / "models" / corner / stage.name
    models = {}
    pins = ["drv"] + [pin for pin, _ in netlist.sinks]
    name = f"{stage.name}_{corner}_full"
    path = realise.write(folder / "full.sp", realise.full_subcircuit(netlist, name, stage.case))
    playback.register_model(name, path)
    models["full"] = (name, pins)
    for method, reduced in reduction.models.items():
        name = f"{stage.name}_{corner}_{method}"
        path = realise.write(folder / f"{method}.sp", realise.reduced_subcircuit(reduced, netlist, name, stage.case))
        playback.register_model(name, path)
        models[method] = (name, pins)
    return models


def run_stage(name, corner, header=None, cells=None, run_dir=None, use_cache=True, speed=False):
    """Every figure of one stage at one corner; the keys are the bench's printed names."""
    stage = STAGES[name]
    run_dir = Path(run_dir or ROOT / "build" / "runs" / f"{name}-{corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    log = Log(run_dir / "bench.log")
    kitcorner, netlist = prepare(stage, corner, log)
    figures = {}

    # method self-checks
    figures["sensitivity_fd_error"] = sensitivity_fd_error(netlist)
    for (layer, value), (conductance, resistance) in taylor_errors(netlist).items():
        log(f"taylor {layer} p={value:+.1f}: conductance form {conductance * 100:+.2e} %, "
            f"resistance form R0(1-p) {resistance * 100:+.2f} %")
    reduction = reduce(netlist)
    figures["svd_identity_residual"] = reduction.svd_identity_residual
    for triplet in reduction.triplets:
        log(f"svd {triplet.operator}: sigma {triplet.sigma:.6e}, residual {triplet.residual:.3e}")
    for method, reduced in reduction.models.items():
        figures[f"{method}_order"] = reduced.order
        figures[f"{method}_span_residual"] = reduced.span_residual
        figures[f"{method}_nonpassive_vertices"] = reduced.nonpassive_vertices
        log(f"{method} model: order {reduced.order}, span residual {reduced.span_residual:.3e}, "
            f"non-passive vertices {reduced.nonpassive_vertices}")
    figures["krylov_order"] = reduction.krylov_order
    figures["full_nodes"] = netlist.size

    # deck
    models = write_models(stage, corner, netlist, reduction)
    header_lines = [f".include {header}"] if header else own_header(kitcorner)
    cells = Path(cells) if cells else extracted_cell(stage.driver)
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, models, stage.inverting)
    (run_dir / "stage.sp").write_text(deck.text)
    thresholds = playback.Thresholds.from_library(kitcorner.library)
    log(f"deck {run_dir / 'stage.sp'}: {playback.ANALYSIS.replace('TSTOP', f'{deck.tstop:.3g}')}, {playback.OPTIONS}")

    # session
    from adpole.ngspice import Session

    session = Session(run_dir)
    facts = {"version": session.version, "library": session.library_sha256, "spiceinit": session.spiceinit}
    log(f"ngspice {session.version} from {session.library_path} sha256 {session.library_sha256}")
    loaded = []

    def loaded_session():
        if not loaded:
            session.load(deck.text.splitlines())
            loaded.append(True)
        return session

    rails = rails_error(loaded_session, deck, thresholds, kitcorner.library, facts, run_dir, use_cache, log)
    if rails is not None:
        figures["rail_error_mv"] = rails
    sample_list = playback.samples()
    results, timing = playback.run_samples(
        loaded_session, deck, thresholds, sample_list, facts, ROOT / "build" / "cache", use_cache, log)
    if timing:
        log(f"paired transient of {len(deck.copies)} copies: {sum(timing) / len(timing):.2f} s per sample")

    # errors of each reduced model against the full net
    for method in METHODS:
        for gate in GATES:
            result = playback.score(results, "full", method, QUANTITY[gate])
            if result.value is None:
                for line in result.missing:
                    log(f"{method} {gate} not printed: missing {line}")
                continue
            figures[f"{method}_{gate}"] = result.value
            log(f"{method} {gate} {result.value:.4f} at {result.where}")

    # shipped model
    shipped = playback.read_shipped().get(name)
    if shipped is None:
        log(f"{playback.SHIPPED} names no method for {name}; the gated figures are not printed")
    else:
        log(f"shipped model of {name}: {shipped}")
        for gate in GATES:
            if f"{shipped}_{gate}" in figures:
                figures[gate] = figures[f"{shipped}_{gate}"]
        figures["span_residual"] = figures[f"{shipped}_span_residual"]
        figures["nonpassive_vertices"] = figures[f"{shipped}_nonpassive_vertices"]

    # speed, each model alone at the nominal widths, each in a fresh process
    session.close()
    if speed:
        for copy in deck.copies:
            alone = {copy: models[copy]}
            seconds = time_model(stage, corner, kitcorner, header_lines, cells, alone, run_dir / f"speed-{copy}")
            figures[f"{copy}_seconds_per_sample"] = seconds
            log(f"{copy}: {seconds:.3f} s for one transient alone at the nominal widths")

    (run_dir / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    (run_dir / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    return figures


def rails_error(loaded_session, deck, thresholds, library, facts, run_dir, use_cache, log):
    sample = playback.Sample("operating_point", ())
    key = playback.cache_key(deck.text, sample, thresholds, facts)
    path = ROOT / "build" / "cache" / f"{key}.json"
    if use_cache and path.exists():
        voltages = json.loads(path.read_text())["rails"]
    else:
        session = loaded_session()
        session.command("op")
        voltages = {rail: float(session.vector(f"v({rail.lower()})")[0]) for rail in playback.RAILS}
        session.command("destroy all")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"rails": voltages}))
    worst = 0.0
    for rail, value in voltages.items():
        target = library.voltage_map[rail]
        log(f"rail {rail}: {value:.6f} V at the operating point, voltage_map {target} V")
        worst = max(worst, abs(value - target) * 1e3)
    return worst


def time_model(stage, corner, kitcorner, header_lines, cells, models, run_dir):
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, models, stage.inverting)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "stage.sp"
    path.write_text(deck.text)
    done = subprocess.run([sys.executable, "-m", "adpole", "time", str(path)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"timing {path} failed:\n{done.stderr[-2000:]}")
    return float(done.stdout.split()[-1])


def time_deck(path):
    """Seconds of one transient of a loaded deck, the load itself not counted."""
    from adpole.ngspice import Session

    path = Path(path)
    session = Session(path.parent)
    session.load(path.read_text().splitlines())
    started = clock.perf_counter()
    session.command("run")
    seconds = clock.perf_counter() - started
    session.close()
    return seconds


def print_figures(figures, stream=sys.stdout):
    for name in sorted(figures):
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=stream)


def signoff_inputs():
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    run_dir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    return header, cells, run_dir, corner
