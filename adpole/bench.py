import json
import math
import os
import subprocess
import sys
import time as clock
from pathlib import Path

from adpole import baseline, characterise, kit, nets, playback, poles, rccorners, realise, shipped, sta
from adpole.netlist import (absent_layers, build, second_order_fd_error, sensitivity_fd_error, taylor_table,
                            thickness_index, thickness_point)
from adpole.reduce import BASELINES, DOCUMENT_Q, DOCUMENT_R, METHODS, reduce
from adpole.stages import ALL_STAGES, SINK_CELLS, SINK_PIN

ROOT = playback.ROOT
# the first-order copy is a baseline of the study, played at one corner to hold the budget
FIRST_ORDER_COPY = "document"
FIRST_ORDER_CORNERS = ("tt", "typ")
# a stage's half period holds at least this many times its slowest all-minus Elmore delay
HALF_PERIOD_ELMORES = 7
GATES = shipped.GATES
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


def sink_load(corner, kitcorner, log, use_cache=True):
    """The sink pin's capacitance by the characteriser's own run, the mean of its rise and fall figures."""
    cell = SINK_CELLS[kitcorner.kit.name]
    measured = characterise.sink_capacitance(cell, corner, use_cache, kitcorner.kit.name)
    for line in measured["log"]:
        if line.startswith("deck reads "):
            log(f"sink pin run {line}")
    log(f"sink pin {cell} {SINK_PIN} at {corner}: rise {measured['rise_capacitance'] * 1e15:.6f} fF, "
        f"fall {measured['fall_capacitance'] * 1e15:.6f} fF, mean {measured['capacitance'] * 1e15:.6f} fF, "
        f"at slew {measured['slew'] * 1e12:.6g} ps into {measured['load'] * 1e15:.4g} fF "
        f"({measured['simulated']} runs, {measured['cached']} from the cache)")
    shipped_figure = kitcorner.library.pin_capacitance[(cell, SINK_PIN)]
    log(f"sink pin {cell} {SINK_PIN} in {kitcorner.library.path}: {shipped_figure * 1e15:.4f} fF, "
        f"printed for comparison only")
    return measured["capacitance"]


def prepare(stage, corner, log, use_cache=True):
    kitcorner = kit.load_corner(corner, cells=(stage.driver, stage.sink_cell), kit=stage.kit)
    for path, digest in kitcorner.files():
        log(f"read {path} sha256 {digest}")
    if kit.extrapolated(kitcorner.corner):
        log(f"corner {corner}: temperature {kitcorner.corner.temp} C lies outside -40 to 125 C, extrapolated")
    case = nets.read_case(ROOT / stage.case, stage.kit)
    log(f"read {stage.case}: {case.header}")
    sink_cap = sink_load(corner, kitcorner, log, use_cache)
    netlist = build(case, kitcorner.tech, sink_cap)
    log(f"net {stage.case}: {netlist.size} nodes, {len(netlist.segments)} segments, {len(netlist.vias)} vias, "
        f"wire capacitance {netlist.wire_capacitance() * 1e15:.3f} fF, sink capacitance {sink_cap * 1e15:.6f} fF")
    return kitcorner, netlist


def thickness_samples(kitcorner, log):
    """The thickness points of the kit's RC-corner tech LEFs, each logged per layer with the file it came from."""
    description = kitcorner.kit
    for layer in description.layers:
        log(f"nominal thickness of {layer}: {kitcorner.tech.layers[layer].thickness:g} um from {kitcorner.tech.path}")
    if not description.rc_corner_lefs:
        log(f"kit {description.name} has one tech LEF, so the stage has no thickness samples")
    found = {}
    for name, relative in description.rc_corner_lefs:
        corner = kit.read_tech(kit.kit_root(description.name) / relative, description.layers, description.cuts)
        log(f"read {corner.path} sha256 {corner.sha256}")
        found[name] = thickness_point(kitcorner.tech, corner, description.layers)
        for layer in description.layers:
            value = found[name][thickness_index(layer)]
            log(f"{name} {layer}: t = {value:+.4f} from RPERSQ {kitcorner.tech.layers[layer].rpersq:g} nominal and "
                f"{corner.layers[layer].rpersq:g} at the corner, widths, vias and dielectric nominal")
    return found


def self_checks(netlist, log, q=DOCUMENT_Q, r=DOCUMENT_R):
    figures = {"sensitivity_fd_error": sensitivity_fd_error(netlist),
               "second_order_fd_error": second_order_fd_error(netlist), "full_nodes": netlist.size}
    for layer in absent_layers(netlist):
        log(f"layer {layer} absent: the net has no {layer} wire, its sensitivities are exactly zero")
    for line in taylor_lines(taylor_table(netlist)):
        log(line)
    reduction = reduce(netlist, q=q, r=r, methods=METHODS + BASELINES)
    figures["svd_identity_residual"] = reduction.svd_identity_residual
    for name, members in reduction.groups:
        if len(members) > 1:
            log(f"svd {name}: taken once for {', '.join(members)}, whose matrices are equal or proportional")
    for triplet in reduction.triplets:
        log(f"svd {triplet.operator}: sigma {triplet.sigma:.6e}, residual {triplet.residual:.3e}")
    for name in reduction.absent:
        log(f"svd {name}: not taken, the operator is zero because its layer is absent")
    for method, reduced in reduction.models.items():
        figures[f"{method}_order"] = reduced.order
        figures[f"{method}_span_residual"] = reduced.span_residual
        figures[f"{method}_nonpassive_vertices"] = reduced.nonpassive_vertices
        figures[f"{method}_first_order_nonpassive_vertices"] = reduced.first_order_nonpassive_vertices
        log(f"{method} model: order {reduced.order}, span residual {reduced.span_residual:.3e}, "
            f"non-passive vertices {reduced.nonpassive_vertices} of {len(reduced.vertex_detail)} "
            f"(first-order copy {reduced.first_order_nonpassive_vertices})")
        for name in reduced.convex_terms:
            log(f"{method} model: the reduced {name} square term is not negative semidefinite, so no vertex "
                f"proves passivity and every vertex counts as failing")
    figures["krylov_order"] = reduction.krylov_order
    return figures, reduction


def taylor_lines(table):
    """The Taylor table of the log, one line a layer and point, errors in percent of the exact value."""
    lines = []
    for (layer, w, t), row in table.items():
        where = f"taylor {layer} w={w:+.1f} t={t:+.1f}"
        if row is None:
            lines.append(f"{where}: layer absent, no {layer} wire")
            continue
        lines.append(
            f"{where}: conductance first {row['conductance_first'] * 100:+.3f} % second "
            f"{row['conductance_second'] * 100:+.3f} %, capacitance first {row['capacitance_first'] * 100:+.3f} % "
            f"second {row['capacitance_second'] * 100:+.3f} % (edge term {row['edge_first'] * 100:+.3f} % and "
            f"{row['edge_second'] * 100:+.3f} %), resistance R0(1-p) {row['resistance_first'] * 100:+.2f} % "
            f"R0(1-p+p^2) {row['resistance_second'] * 100:+.2f} %")
    return lines


def write_models(stage, corner, netlist, reduction, root=ROOT):
    folder = Path(root) / "build" / "models" / corner / stage.name
    pins = tuple(realise.ports(netlist))
    name = f"{stage.name}_{corner}_full"
    path = realise.write(folder / "full.sp", realise.full_subcircuit(netlist, name, stage.case))
    models = {"full": playback.Model(name, pins, path)}
    first = {}
    for method, reduced in reduction.models.items():
        name = f"{stage.name}_{corner}_{method}"
        text = realise.reduced_subcircuit(reduced, netlist, name, stage.case)
        models[method] = playback.Model(name, pins, realise.write(folder / f"{method}.sp", text))
        name = f"{stage.name}_{corner}_{method}_first"
        text = realise.reduced_subcircuit(reduced, netlist, name, stage.case, taylor_order=1)
        first[method] = playback.Model(name, pins, realise.write(folder / f"{method}_first.sp", text))
    return models, first


def log_deck(deck, path, log):
    log(f"deck {path}: {playback.ANALYSIS.format(tstop=f'{deck.tstop:.3g}')}, {playback.OPTIONS}")
    for included, section in playback.deck_files(deck.text):
        part = f" section {section}" if section else ""
        log(f"deck reads {included}{part} sha256 {playback.file_digest(included)}")


def operating_point(loaded_session, deck, thresholds, facts, cache_dir, use_cache):
    """Voltages of every node that a supply port of the driver connects to, cached like a sample."""
    connections = playback.supply_nodes(deck.text, deck.driver, deck.driver_ports, deck.rails)
    nodes = sorted({node for _, _, node in connections})
    key = playback.cache_key(deck.text, playback.Sample("operating_point", ()), thresholds, facts)
    path = Path(cache_dir) / f"{key}.json"
    if use_cache and path.exists():
        try:
            voltages = json.loads(path.read_text())["voltages"]
            missing = [node for node in nodes if not isinstance(voltages.get(node), float)]
            if missing:
                raise KeyError(f"no voltage of {', '.join(missing)}")
        except (ValueError, KeyError) as error:
            raise playback.CacheError(f"cache file {path} is unreadable ({error}); delete it or run with --no-cache")
    else:
        session = loaded_session()
        session.command("op")
        voltages = {node: float(session.vector(f"v({node})")[0]) for node in nodes}
        session.command("destroy all")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"voltages": voltages}))
    return connections, voltages


def score_models(results, copies, log, places=None):
    """Error ratios of every copy against the full net; places, when given, gains where each worst occurred."""
    figures = {}
    for copy in copies:
        if copy == "full":
            continue
        for gate in GATES:
            result = playback.score(results, "full", copy, QUANTITY[gate])
            if result.value is None:
                for line in result.missing:
                    log(f"{copy} {gate} not printed: missing {line}")
                continue
            figures[f"{copy}_{gate}"] = result.value
            if places is not None:
                places[f"{copy}_{gate}"] = result.where
            log(f"{copy} {gate} {result.value:.4f} at {result.where}")
    return figures


def shipped_figures(name, figures, log):
    method = shipped.read_shipped().get(name)
    if method is None:
        log(f"{shipped.SHIPPED} names no method for {name}; the gated figures are not printed")
        return {}
    log(f"shipped model of {name}: {method}")
    chosen = {gate: figures[f"{method}_{gate}"] for gate in GATES if f"{method}_{gate}" in figures}
    chosen["span_residual"] = figures[f"{method}_span_residual"]
    chosen["nonpassive_vertices"] = figures[f"{method}_nonpassive_vertices"]
    return chosen


def run_command():
    """The command whose run printed the figures, as the figure tables name it."""
    if os.environ.get("SIGNOFF_DIR"):
        return f"signoff run, bench folder {os.environ['SIGNOFF_DIR']}"
    return os.environ.get("ADPOLE_RUN") or "adpole " + " ".join(sys.argv[1:])


def write_results(name, corner, figures, results, run_dir, watch=None, results_dir=None, root=ROOT, places=None):
    (run_dir / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    results.to_csv(run_dir / "results.csv", index=False)
    path = Path(results_dir or Path(root) / "build" / "results") / corner / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)

    # to_json rounds to ten decimal places, which is nothing left of a time in seconds
    records = [{key: None if isinstance(value, float) and math.isnan(value) else value for key, value in row.items()}
               for row in results.to_dict(orient="records")]
    path.write_text(json.dumps({"stage": name, "corner": corner, "command": run_command(), "figures": figures,
                                "places": places or {}, "watch": watch or {}, "times": records}, indent=1))
    return path


def remove_results(name, corner, run_dir=None, out=None):
    """Remove what an earlier bench of the stage and corner wrote, so a failed run leaves none of it; returns the run folder."""
    if out:
        run_dir = Path(out) / "runs" / f"{name}-{corner}"
    run_dir = Path(run_dir or ROOT / "build" / "runs" / f"{name}-{corner}").resolve()
    results_folder = Path(out) / "results" if out else ROOT / "build" / "results"
    for path in (results_folder / corner / f"{name}.json", run_dir / "figures.json", run_dir / "results.csv",
                 run_dir / "bench.log", poles.histogram_path(name, corner)):
        path.unlink(missing_ok=True)
    return run_dir


def run_stage(name, corner, header=None, cells=None, run_dir=None, use_cache=True, speed=False, sample_list=None,
              options=None, models=None, out=None, analysis=None):
    """Every figure of one stage at one corner; the keys are the bench's printed names.

    options changes playback.OPTIONS and analysis playback.ANALYSIS for this process, models names a copy of the
    kit's combined model library, and out is a folder of its own for the run folder and the results file.
    """
    run_dir = remove_results(name, corner, run_dir, out)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = Log(run_dir / "bench.log")
    try:
        return play_stage(name, corner, header, cells, run_dir, use_cache, speed, sample_list, options, models, out,
                          analysis, log)
    except BaseException as error:
        log(f"bench stopped: {type(error).__name__}: {error}")
        raise


def half_period_figure(netlist, log):
    """The half period over the slowest sink's Elmore delay at the all-minus sample."""
    delay, sink = poles.slowest_elmore(netlist)
    ratio = playback.HALF_PERIOD / delay
    log(f"half period {playback.HALF_PERIOD / 1e-9:g} ns is {ratio:.1f} times the Elmore delay of the slowest sink "
        f"at the all-minus sample, {delay / 1e-12:.3f} ps at {sink} (at least {HALF_PERIOD_ELMORES} needed)")
    if ratio < HALF_PERIOD_ELMORES:
        raise ValueError(f"the half period of {playback.HALF_PERIOD / 1e-9:g} ns is only {ratio:.4f} times the "
                         f"all-minus Elmore delay of {sink}, {delay / 1e-12:.3f} ps")
    return ratio


def play_stage(name, corner, header, cells, run_dir, use_cache, speed, sample_list, options, models, out, analysis,
               log):
    stage = ALL_STAGES[name]
    if options:
        playback.OPTIONS = baseline.options_line(options)
    if analysis:
        playback.ANALYSIS = baseline.analysis_line(analysis)
    cache_dir = ROOT / "build" / "cache"
    kitcorner, netlist = prepare(stage, corner, log, use_cache)

    # method self-checks at the committed orders
    row = shipped.stage_row(name)
    log(f"{shipped.SHIPPED}: {name} ships {row.method}, document orders q {row.q} r {row.r}, order-rule estimate "
        f"{row.estimate:.4f} at {row.corner}")
    figures, reduction = self_checks(netlist, log, row.q, row.r)
    thickness = thickness_samples(kitcorner, log)
    for label, p in thickness.items():
        for layer in kitcorner.kit.layers:
            figures[f"{label}_{layer}"] = p[thickness_index(layer)]
    figures["sink_capacitance_ff"] = netlist.sink_cap / 1e-15
    figures["kit_sink_capacitance_ff"] = kitcorner.library.pin_capacitance[(stage.sink_cell, SINK_PIN)] / 1e-15
    figures["half_period_elmore_ratio"] = half_period_figure(netlist, log)

    # deck
    if models:
        header = None
    header_lines = [f".include {header}"] if header else playback.own_header(kitcorner, models)
    cells = Path(cells) if cells else kitcorner.plain_netlist
    subcircuits, first = write_models(stage, corner, netlist, reduction)
    if corner in FIRST_ORDER_CORNERS:
        subcircuits[f"{FIRST_ORDER_COPY}_first"] = first[FIRST_ORDER_COPY]
    rails = {supply.pin: supply.voltage for supply in kitcorner.supplies}
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, subcircuits, rails)
    (run_dir / "stage.sp").write_text(deck.text)
    log_deck(deck, run_dir / "stage.sp", log)
    thresholds = playback.Thresholds.from_library(kitcorner.library, playback.deck_swing(stage.kit, rails))
    for supply in kitcorner.supplies:
        log(f"supply {supply.pin}: {supply.voltage:g} V from the {supply.setting}")

    # session
    from adpole.ngspice import Session

    session = Session(run_dir, osdi=kitcorner.osdi, init=kitcorner.init)
    facts = session.facts
    for path, digest in session.osdi.items():
        log(f"session loads OSDI module {path} sha256 {digest}")
    for command in session.init:
        log(f"session runs '{command}' from {kitcorner.spinit}")
    log(f"ngspice {session.version} from {session.library_path} sha256 {session.library_sha256}")
    loaded = []

    def loaded_session():
        if not loaded:
            session.load(deck.text.splitlines())
            loaded.append(True)
        return session

    # supplies at the operating point, where the cell's ports connect
    connections, voltages = operating_point(loaded_session, deck, thresholds, facts, cache_dir, use_cache)
    where, worst = playback.rail_error(voltages, connections, rails)
    figures["rail_error_mv"] = worst * 1e3
    for node, value in sorted(voltages.items()):
        log(f"supply node {node}: {value:.6f} V at the operating point")
    log(f"rail error {worst * 1e3:.4f} mV at {where}")

    # paired transients
    sample_list = sample_list or playback.samples(thickness=thickness)
    results, charges, timing = playback.run_samples(
        loaded_session, deck, thresholds, sample_list, facts, cache_dir, use_cache, log)
    if timing:
        log(f"paired transient of {len(deck.copies)} copies: {sum(timing) / len(timing):.2f} s per sample")
    nominal = charges[sample_list[0].name]
    charge_text = ", ".join(f"{rail} {charge * 1e15:.2f} fC" for rail, charge in nominal.items())
    if "KAPWR" in deck.sources:
        share = playback.kapwr_share(nominal)
        figures["kapwr_charge_share"] = share
        log(f"output rise at {sample_list[0].name}: supply charge {charge_text}, KAPWR share {share:.4f}")
    else:
        log(f"output rise at {sample_list[0].name}: supply charge {charge_text}, no KAPWR in a {stage.kit} deck")

    # errors of each reduced model against the full net
    places = {}
    figures.update(score_models(results, deck.copies, log, places))
    figures.update(shipped_figures(name, figures, log))
    elmore = poles.elmore_figure(netlist, results)
    if elmore.value is None:
        for line in elmore.missing:
            log(f"elmore_wire_delay_error_ratio not printed: missing {line}")
    else:
        figures["elmore_wire_delay_error_ratio"] = elmore.value
        log(f"elmore wire_delay_error_ratio {elmore.value:.4f} at {elmore.where}")

    # dominant poles of every model, with the sinks loaded as in playback
    method = shipped.read_shipped().get(name)
    if method is not None:
        figures.update(poles.stage_figures(name, corner, netlist, reduction, method, log, cache_dir, use_cache))

    # facts of the baseline header and the nominal poles the watch keeps
    given = [Path(path).parent for path in (header, cells) if path and Path(path) != kitcorner.plain_netlist]
    watch = baseline.run_facts(deck.text, kitcorner.corner.section, session.version, method, name, run_dir, models,
                               given, session.init, kitcorner.spinit)
    watch["header_file"] = str(header) if header else None
    watch["cells_file"] = str(cells)
    if method is not None:
        try:
            watch["poles"] = baseline.nominal_poles(netlist, reduction.models[method])
        except poles.EigenError as error:
            log(f"nominal poles of the watch not kept: {error}")

    # SPEF of the full net and OpenSTA against its playback, on the project's Liberty and the kit's
    session.close()
    case = nets.read_case(ROOT / stage.case, stage.kit)
    figures.update(sta.stage_figures(stage, corner, case, netlist, kitcorner.library, results, sample_list, run_dir,
                                     header, cells, log=log))

    # the full net at every figure of the RC-corner tech LEFs, and the kit's OpenRCX rules beside the thickness model
    if kitcorner.kit.rc_corner_lefs:
        figures.update(kit_corner_figures(name, corner, netlist, results, header, cells, run_dir, log))
        figures.update(rcx_figures(netlist, thickness, log))
    else:
        log(f"kit {stage.kit} has no RC-corner tech LEFs and no OpenRCX rules, so neither comparison is run")

    # speed, each model alone at the nominal widths, each in a fresh process
    if speed:
        for copy in deck.copies:
            alone = {copy: subcircuits[copy]}
            seconds = time_model(stage, corner, kitcorner, header_lines, cells, alone, run_dir / f"speed-{copy}", rails)
            figures[f"{copy}_seconds_per_sample"] = seconds
            log(f"{copy}: {seconds:.3f} s for one transient alone at the nominal widths")

    write_results(name, corner, figures, results, run_dir, watch, Path(out) / "results" if out else None,
                  places=places)
    return figures


def worst_times(times, copy=None):
    """Largest stage and net delay over the sinks and edges of one copy's times, in seconds."""
    found = {}
    for quantity in ("stage_delay", "net_delay"):
        values = [item[quantity] for item in times.values()]
        if not values or any(value is None or not math.isfinite(value) for value in values):
            raise ValueError(f"{copy or 'a copy'} lacks a {quantity} at some sink")
        found[quantity] = max(values)
    return found


def kit_corner_figures(name, corner, netlist, results, header, cells, run_dir, log):
    """Worst sink delays of the full net at every figure of each RC-corner tech LEF, beside its thickness sample.

    These are the kit's figures, vias included, and gate nothing. A run that fails leaves them out, with its cause.
    """
    try:
        played = rccorners.run(name, corner, netlist.sink_cap, run_dir / "rc_lef", header, cells)
    except rccorners.RulesError as error:
        log(f"kit RC-corner LEFs: not printed, {error}")
        return {}
    figures = {}
    full = results[results["copy"] == "full"]
    for sample, copy in rccorners.LEF_COPIES.items():
        rows = full[full["sample"] == sample]
        thickness = worst_times({f"{row.sink}/{row.edge}": {"stage_delay": row.stage_delay, "net_delay": row.net_delay}
                                 for row in rows.itertuples()}, f"full at {sample}")
        lef = worst_times(played[copy], copy)
        for quantity in ("stage_delay", "net_delay"):
            figures[f"{copy}_{quantity}_ps"] = lef[quantity] / 1e-12
            figures[f"{sample}_{quantity}_ps"] = thickness[quantity] / 1e-12
        log(f"{copy}: worst stage delay {lef['stage_delay'] / 1e-12:.3f} ps, net delay {lef['net_delay'] / 1e-12:.4f} ps "
            f"with every figure of the corner LEF, against {thickness['stage_delay'] / 1e-12:.3f} ps and "
            f"{thickness['net_delay'] / 1e-12:.4f} ps at the thickness sample {sample}")
    return figures


def rcx_figures(netlist, thickness, log):
    """The thickness model's capacitance change of each layer at each thickness sample, beside the OpenRCX rules'."""
    paths = {name: kit.kit_root() / relative for name, relative in kit.RCX_RULES.items()}
    for path in paths.values():
        log(f"read {path} sha256 {kit.sha256(path)}")
    rules = rccorners.capacitance_changes(paths, kit.RCX_METALS)
    figures = {}
    for sample, rule in (("t_rcmin", "min"), ("t_rcmax", "max")):
        for layer in kit.LAYERS:
            segment = next((item for item in netlist.segments if item.layer == layer), None)
            rule_change = rules[(rule, layer)] * 100.0
            figures[f"rcx_{rule}_{layer}_pct"] = rule_change
            if segment is None:
                log(f"openrcx {layer} {rule}: rules {rule_change:+.2f} %, the net has no {layer} wire")
                continue
            model = rccorners.model_change(segment, thickness[sample][thickness_index(layer)]) * 100.0
            figures[f"{sample}_{layer}_capacitance_pct"] = model
            log(f"openrcx {layer}: thickness model {model:+.2f} % at {sample}, lone wire of the {rule} rules "
                f"{rule_change:+.2f} % against nominal")
    return figures


def time_model(stage, corner, kitcorner, header_lines, cells, models, run_dir, rails=None):
    deck = playback.deck(stage, corner, kitcorner.library, header_lines, cells, models, rails)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "stage.sp"
    path.write_text(deck.text)
    command = [sys.executable, "-m", "adpole", "time", str(path)]
    command += [word for module in kitcorner.osdi for word in ("--osdi", str(module))]
    command += [word for line in kitcorner.init for word in ("--init", line)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"timing {path} failed:\n{done.stderr[-2000:]}")
    return float(done.stdout.split()[-1])


def time_deck(path, osdi=(), init=()):
    """Seconds of one transient of a loaded deck, the load itself not counted."""
    from adpole.ngspice import Session

    path = Path(path)
    session = Session(path.parent, osdi=osdi, init=init)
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
