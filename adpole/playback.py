import hashlib
import json
import math
import re
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from adpole import measure
from adpole.netlist import PARAMETERS
from adpole.realise import ports

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "decks" / "stage.sp"
ANALYSIS = ".tran 1p TSTOP 0 2p"
OPTIONS = ".options klu method=gear reltol=1e-4"
INPUT_TRANSITION = 0.1224740e-9
RISE_START = 0.1e-9
HALF_PERIOD = 3.0e-9
SAMPLE_SEED = 20261222
RANDOM_SAMPLES = 8
RAILS = ("KAPWR", "VPWR", "VPB", "VGND", "VNB")
CELL_PORTS = {"KAPWR": "kapwr", "VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb", "A": "in"}
EDGES = ("rise", "fall")
QUANTITIES = ("stage_delay", "net_delay", "slew")


@dataclass(frozen=True)
class Sample:
    name: str
    p: tuple

    @property
    def unseen(self):
        return self.name != "nominal"


def samples(box=0.3, seed=SAMPLE_SEED):
    from adpole.reduce import vertices

    result = [Sample("nominal", (0.0, 0.0, 0.0))]
    result += [Sample(f"vertex{index + 1}", p) for index, p in enumerate(vertices(box))]
    draws = np.random.default_rng(seed).uniform(-box, box, size=(RANDOM_SAMPLES, len(PARAMETERS)))
    result += [Sample(f"random{index + 1}", tuple(float(x) for x in row)) for index, row in enumerate(draws)]
    return result


def cell_ports(cells_text, cell):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", cells_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"the cell netlist has no .subckt {cell}")
    return [name for name in match.group(1).split() if "=" not in name]


@dataclass
class Thresholds:
    swing: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_low_rise: float
    slew_high_rise: float
    slew_low_fall: float
    slew_high_fall: float
    derate: float

    @classmethod
    def from_library(cls, library):
        swing = library.voltage_map["KAPWR"]
        return cls(
            swing=swing,
            input_rise=library.input_threshold_pct_rise / 100 * swing,
            input_fall=library.input_threshold_pct_fall / 100 * swing,
            output_rise=library.output_threshold_pct_rise / 100 * swing,
            output_fall=library.output_threshold_pct_fall / 100 * swing,
            slew_low_rise=library.slew_lower_threshold_pct_rise / 100 * swing,
            slew_high_rise=library.slew_upper_threshold_pct_rise / 100 * swing,
            slew_low_fall=library.slew_lower_threshold_pct_fall / 100 * swing,
            slew_high_fall=library.slew_upper_threshold_pct_fall / 100 * swing,
            derate=library.slew_derate_from_library,
        )

    def ramp(self, library):
        rise = (library.slew_upper_threshold_pct_rise - library.slew_lower_threshold_pct_rise) / 100
        fall = (library.slew_upper_threshold_pct_fall - library.slew_lower_threshold_pct_fall) / 100
        return INPUT_TRANSITION * self.derate / rise, INPUT_TRANSITION * self.derate / fall


@dataclass
class Deck:
    text: str
    copies: list
    sinks: list
    includes: list
    tstop: float
    windows: dict
    inverting: bool


def deck(stage, corner, library, header, cells, models, inverting):
    """The stage deck with one copy of the stage for each model file, all on one input source."""
    cells_text = Path(cells).read_text()
    order = cell_ports(cells_text, stage.driver)
    thresholds = Thresholds.from_library(library)
    rise, fall = thresholds.ramp(library)
    fall_start = RISE_START + HALF_PERIOD
    tstop = fall_start + HALF_PERIOD
    copies = list(models)
    copy_lines = []
    save = ["v(in)"] + [f"v({CELL_PORTS[rail]})" for rail in RAILS]
    sinks = None
    for copy, (subcircuit, netlist_ports) in models.items():
        if sinks is None:
            sinks = netlist_ports[1:]
        connection = []
        for port in order:
            if port in CELL_PORTS:
                connection.append(CELL_PORTS[port])
            elif port in ("X", "Y"):
                connection.append(f"{copy}_drv")
            else:
                raise ValueError(f"{stage.driver} has a port {port} the deck does not know")
        net_nodes = [f"{copy}_drv"] + [f"{copy}_{name}" for name in netlist_ports[1:]]
        params = " ".join(f"p_{layer}={{p_{layer}}}" for layer in PARAMETERS)
        copy_lines.append(f"* {copy}")
        copy_lines.append(f"X{copy}_cell {' '.join(connection)} {stage.driver}")
        copy_lines.append(f"X{copy}_net {' '.join(net_nodes)} {subcircuit} {params}")
        save += [f"v({node})" for node in net_nodes]
    header_lines = header if isinstance(header, str) else "\n".join(header)
    substitutions = {
        "STAGE": stage.name,
        "CELL": stage.driver,
        "CASE": stage.case,
        "CORNER": corner,
        "HEADER": header_lines,
        "CELLS": str(cells),
        "MODELS": "\n".join(f".include {path}" for path in models_paths(models)),
        "KAPWR": repr(library.voltage_map["KAPWR"]),
        "VPWR": repr(library.voltage_map["VPWR"]),
        "VPB": repr(library.voltage_map["VPB"]),
        "SWING": repr(thresholds.swing),
        "RISE_START": f"{RISE_START:.9g}",
        "RISE_END": f"{RISE_START + rise:.9g}",
        "FALL_START": f"{fall_start:.9g}",
        "FALL_END": f"{fall_start + fall:.9g}",
        "COPIES": "\n".join(copy_lines),
        "SAVE": " ".join(save),
        "TSTOP": f"{tstop:.9g}",
    }
    text = TEMPLATE.read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ValueError(f"{TEMPLATE}: no value for {', '.join(sorted(set(leftover)))}")
    includes = [Path(cells)] + [Path(path) for path in models_paths(models)]
    windows = {"rise": (RISE_START, fall_start), "fall": (fall_start, tstop)}
    return Deck(text, copies, sinks, includes, tstop, windows, inverting)


_MODEL_PATHS = {}


def models_paths(models):
    return [_MODEL_PATHS[subcircuit] for subcircuit, _ in models.values()]


def register_model(subcircuit, path):
    _MODEL_PATHS[subcircuit] = str(path)


def included_files(text, base=None):
    """Files named by .include and .lib lines, one level down into each."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".lib", ".inc"):
            path = Path(words[1].strip("'\""))
            if base is not None and not path.is_absolute():
                path = base / path
            found.append(path)
    return found


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_key(deck_text, sample, thresholds, session_facts):
    """sha256 over everything that decides a sample's measured times."""
    files = {}
    for path in included_files(deck_text):
        if not path.exists():
            raise FileNotFoundError(f"the deck includes {path}, which does not exist")
        files[str(path)] = file_digest(path)
        for inner in included_files(path.read_text(errors="replace"), base=path.parent):
            if inner.exists():
                files[str(inner)] = file_digest(inner)
    source = {name: (ROOT / "adpole" / name).read_text() for name in ("measure.py", "playback.py")}
    material = {
        "deck": deck_text,
        "files": files,
        "sample": list(sample.p),
        "analysis": ANALYSIS,
        "options": OPTIONS,
        "thresholds": thresholds.__dict__,
        "source": source,
        "ngspice": session_facts,
    }
    return hashlib.sha256(json.dumps(material, sort_keys=True).encode()).hexdigest()


def measure_copy(vectors, deck, thresholds, copy):
    """Stage delay, net delay and sink slew of every sink and edge of one copy; None where unmeasurable."""
    time = vectors["time"]
    result = {}
    missing = []
    for edge in EDGES:
        start, end = deck.windows[edge]
        input_rising = edge == "rise"
        output_rising = input_rising != deck.inverting
        input_level = thresholds.input_rise if input_rising else thresholds.input_fall
        output_level = thresholds.output_rise if output_rising else thresholds.output_fall
        low, high = (
            (thresholds.slew_low_rise, thresholds.slew_high_rise)
            if output_rising else (thresholds.slew_low_fall, thresholds.slew_high_fall)
        )

        def timed(what, action):
            try:
                value = action()
            except measure.MissingTime as error:
                missing.append(f"{copy} {edge} {what}: {error}")
                return None
            if not (start <= value <= end):
                missing.append(f"{copy} {edge} {what}: crossing at {value:.4g} s lies outside the edge's window")
                return None
            return value

        t_input = timed("input", lambda: measure.crossing(time, vectors["v(in)"], input_level, input_rising, start))
        t_driver = timed("driver", lambda: measure.crossing(
            time, vectors[f"v({copy}_drv)"], output_level, output_rising, start))
        for sink in deck.sinks:
            wave = vectors[f"v({copy}_{sink})"]
            t_sink = timed(sink, lambda: measure.crossing(time, wave, output_level, output_rising, start))
            try:
                slew = measure.transition(time, wave, low, high, output_rising, start, thresholds.derate, end)
            except measure.MissingTime as error:
                missing.append(f"{copy} {edge} {sink} slew: {error}")
                slew = None
            result[f"{sink}/{edge}"] = {
                "stage_delay": None if t_sink is None or t_input is None else t_sink - t_input,
                "net_delay": None if t_sink is None or t_driver is None else t_sink - t_driver,
                "slew": slew,
            }
    return result, missing


@dataclass
class Score:
    value: float = None
    where: str = ""
    missing: list = field(default_factory=list)


def score(results, reference, copy, quantity):
    """Largest |t_copy - t_reference| / max(5% t_reference, 2 ps) over unseen samples, sinks and edges.

    Any time of either side that is missing or not finite leaves the figure out, with the reason.
    """
    ratios = {}
    missing = []
    for sample, by_copy in results.items():
        if sample == "nominal":
            continue
        for item, times in by_copy[reference].items():
            full = times[quantity]
            other = by_copy[copy][item][quantity]
            if full is None or other is None or not math.isfinite(full) or not math.isfinite(other):
                side = reference if full is None or not math.isfinite(full or 0.0) else copy
                missing.append(f"{sample} {item} {quantity} of {side}")
                continue
            ratios[f"{sample} {item}"] = measure.error_ratio(other, full)
    if missing:
        return Score(None, "", missing)
    if not ratios:
        return Score(None, "", ["no unseen sample was measured"])
    where, value = measure.worst(ratios)
    return Score(value, where, [])


def run_samples(session, deck, thresholds, sample_list, facts, cache_dir, use_cache, log):
    """Loop the samples inside one loaded session, reading each from the cache where it can."""
    results = {}
    timing = []
    for sample in sample_list:
        key = cache_key(deck.text, sample, thresholds, facts)
        path = Path(cache_dir) / f"{key}.json"
        if use_cache and path.exists():
            stored = json.loads(path.read_text())
            results[sample.name] = stored["copies"]
            log(f"sample {sample.name} p={sample.p}: from cache {path.name}")
            continue
        session = session() if callable(session) else session
        for layer, value in zip(PARAMETERS, sample.p):
            session.command(f"alterparam p_{layer}={value!r}")
        session.command("reset")
        started = clock.perf_counter()
        session.command("run")
        elapsed = clock.perf_counter() - started
        timing.append(elapsed)
        names = ["time", "v(in)"] + [f"v({copy}_drv)" for copy in deck.copies]
        names += [f"v({copy}_{sink})" for copy in deck.copies for sink in deck.sinks]
        vectors = {name: session.vector(name) for name in names}
        copies = {}
        for copy in deck.copies:
            copies[copy], missing = measure_copy(vectors, deck, thresholds, copy)
            for line in missing:
                log(f"sample {sample.name}: missing time, {line}")
        session.command("destroy all")
        results[sample.name] = copies
        Path(cache_dir).mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"sample": sample.name, "p": sample.p, "copies": copies}))
        log(f"sample {sample.name} p={sample.p}: simulated in {elapsed:.2f} s")
    return results, timing


def sample_ports(netlist):
    return ports(netlist)


SHIPPED = ROOT / "baselines" / "shipped.csv"


def read_shipped(path=SHIPPED):
    """The committed choice of shipped method per stage."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; write it with `adpole select`")
    choice = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line.startswith("stage,"):
            continue
        fields = line.split(",")
        if len(fields) < 2 or fields[1] not in ("document", "moment"):
            raise ValueError(f"{path}:{number}: expected 'stage,method,...' with method document or moment")
        choice[fields[0]] = fields[1]
    return choice
