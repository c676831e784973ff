import hashlib
import itertools
import json
import math
import os
import re
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from adpole import measure
from adpole.kit import SG13G2, SKY130, describe
from adpole.netlist import PARAMETERS, WIDTHS, parameter_names, point

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "decks" / "stage.sp"
ANALYSIS = ".tran 1p {tstop} 0 2p"
OPTIONS = ".options klu method=gear reltol=1e-4"
INPUT_TRANSITION = 0.1224740e-9
RISE_START = 0.1e-9
HALF_PERIOD = 3.0e-9
SAMPLE_SEED = 20261222
RANDOM_SAMPLES = 8
BOX = 0.3
RAILS = ("KAPWR", "VPWR", "VPB", "VGND", "VNB")
SOURCES = {"KAPWR": "vkapwr", "VPWR": "vvpwr", "VPB": "vvpb"}
CELL_PORTS = {"KAPWR": "kapwr", "VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb", "A": "in"}
EDGES = ("rise", "fall")
QUANTITIES = ("stage_delay", "net_delay", "slew")
COLUMNS = ("sample", *PARAMETERS, "copy", "sink", "edge", *QUANTITIES)
SOURCE_FILES = ("measure.py", "playback.py", "ngspice.py")


@dataclass(frozen=True)
class Supplies:
    """How a kit's stage deck feeds its cells: the template, the supply ports, the sources and the port nodes."""
    template: Path
    rails: tuple
    sources: dict
    cell_ports: dict


# the sg13g2 cells have one rail and one ground, and no keep-alive supply
KIT_SUPPLIES = {
    SKY130.name: Supplies(TEMPLATE, RAILS, SOURCES, CELL_PORTS),
    SG13G2.name: Supplies(ROOT / "decks" / "stage_sg13g2.sp", ("VDD", "VSS"), {"VDD": "vvdd"},
                          {"VDD": "vdd", "VSS": "vss", "A": "in"}),
}


def columns(parameters=PARAMETERS):
    return ("sample", *parameters, "copy", "sink", "edge", *QUANTITIES)


class CacheError(Exception):
    pass


def write_whole(path, text):
    """Write a cache file under a name of this process and rename it, so an interrupt leaves no file cut short."""
    path = Path(path)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.partial")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


@dataclass(frozen=True)
class Sample:
    name: str
    p: tuple

    @property
    def unseen(self):
        return self.name != "nominal"


def factorial_points(box=BOX):
    """The sixteen points of the 2^(6-2) two-level design at +-box.

    w_met2, w_met3, w_met4 and t_met2 take every combination, and t_met3 = w_met2 w_met3 w_met4 and
    t_met4 = w_met3 w_met4 t_met2, so both all-equal corners and every corner of each layer's (w, t)
    square are among them.
    """
    points = []
    for w2, w3, w4, t2 in itertools.product((-1, 1), repeat=4):
        points.append(tuple(box * sign for sign in (w2, w3, w4, t2, w2 * w3 * w4, w3 * w4 * t2)))
    return points


def thickness_points():
    """The thickness samples of the kit's RC-corner tech LEFs, widths, vias and dielectric nominal."""
    from adpole import kit
    from adpole.netlist import thickness_point

    nominal = kit.read_tech(kit.kit_root() / kit.TECH_LEF)
    return {name: thickness_point(nominal, kit.read_tech(kit.kit_root() / relative))
            for name, relative in kit.RC_CORNER_LEFS.items()}


def samples(box=BOX, seed=SAMPLE_SEED, thickness=None):
    """The nominal point, the factorial points, the thickness samples and random points of the box."""
    thickness = thickness_points() if thickness is None else thickness
    result = [Sample("nominal", (0.0,) * len(PARAMETERS))]
    result += [Sample(f"factorial{index + 1}", p) for index, p in enumerate(factorial_points(box))]
    result += [Sample(name, point(p)) for name, p in thickness.items()]
    draws = np.random.default_rng(seed).uniform(-box, box, size=(RANDOM_SAMPLES, len(PARAMETERS)))
    result += [Sample(f"random{index + 1}", point(row)) for index, row in enumerate(draws)]
    return result


def kit_samples(kit_name=SKY130.name):
    """The samples of a kit's stages; a kit with one tech LEF has no thickness samples."""
    return samples() if describe(kit_name).rc_corner_lefs else samples(thickness={})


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
    def from_library(cls, library, swing=None):
        swing = library.voltage_map["KAPWR"] if swing is None else swing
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


@dataclass(frozen=True)
class Model:
    subcircuit: str
    ports: tuple
    path: Path


@dataclass
class Deck:
    text: str
    copies: list
    sinks: list
    tstop: float
    windows: dict
    inverting: bool
    driver: str
    driver_ports: list
    parameters: tuple = PARAMETERS
    sources: dict = field(default_factory=lambda: dict(SOURCES))
    rails: tuple = RAILS


def own_header(kitcorner, models=None):
    """Header lines of a stage deck run outside signoff, which supplies its own."""
    corner = kitcorner.corner
    return [
        f".lib {models or kitcorner.models} {corner.section}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]


def deck_swing(kit_name, rails):
    """The input swing of a kit's stage deck: KAPWR of the lpflow cells, VDD of the sg13g2 cells."""
    pin = "KAPWR" if kit_name == SKY130.name else "VDD"
    if pin not in rails:
        raise ValueError(f"no {pin} voltage for the {kit_name} deck among {', '.join(rails) or 'no supplies'}")
    return rails[pin]


def deck(stage, corner, library, header, cells, models, rails=None):
    """The stage deck with one copy of the stage for each model, all on one input source.

    rails maps each supply pin to its voltage, by default the voltage_map of the library (sky130). The
    template, the supply sources and the parameter names are those of the stage's kit.
    """
    supplies = KIT_SUPPLIES[stage.kit]
    parameters = parameter_names(describe(stage.kit).layers)
    rails = dict(library.voltage_map) if rails is None else dict(rails)
    swing = deck_swing(stage.kit, rails)
    cells_text = Path(cells).read_text()
    order = cell_ports(cells_text, stage.driver)
    thresholds = Thresholds.from_library(library, swing)
    rise, fall = thresholds.ramp(library)
    fall_start = RISE_START + HALF_PERIOD
    tstop = fall_start + HALF_PERIOD
    copy_lines = []
    save = ["v(in)"] + [f"v({supplies.cell_ports[rail]})" for rail in supplies.rails]
    save += [f"i({source})" for source in supplies.sources.values()]
    sinks = None
    for copy, model in models.items():
        if sinks is None:
            sinks = list(model.ports[1:])
        elif list(model.ports[1:]) != sinks:
            raise ValueError(f"model {model.subcircuit} has sinks {model.ports[1:]}, the other copies {sinks}")
        connection = []
        for port in order:
            if port in supplies.cell_ports:
                connection.append(supplies.cell_ports[port])
            elif port in ("X", "Y"):
                connection.append(f"{copy}_drv")
            else:
                raise ValueError(f"{stage.driver} has a port {port} the deck does not know")
        net_nodes = [f"{copy}_drv"] + [f"{copy}_{name}" for name in sinks]
        params = " ".join(f"{name}={{{name}}}" for name in parameters)
        copy_lines.append(f"* {copy}")
        copy_lines.append(f"X{copy}_cell {' '.join(connection)} {stage.driver}")
        copy_lines.append(f"X{copy}_net {' '.join(net_nodes)} {model.subcircuit} {params}")
        save += [f"v({node})" for node in net_nodes]
    header_lines = header if isinstance(header, str) else "\n".join(header)
    substitutions = {
        "STAGE": stage.name,
        "CELL": stage.driver,
        "CASE": stage.case,
        "CORNER": corner,
        "HEADER": header_lines,
        "CELLS": str(cells),
        "MODELS": "\n".join(f".include {model.path}" for model in models.values()),
        **{rail: repr(rails[rail]) for rail in supplies.sources},
        "SWING": repr(thresholds.swing),
        "RISE_START": f"{RISE_START:.9g}",
        "RISE_END": f"{RISE_START + rise:.9g}",
        "FALL_START": f"{fall_start:.9g}",
        "FALL_END": f"{fall_start + fall:.9g}",
        "COPIES": "\n".join(copy_lines),
        "SAVE": " ".join(save),
        "OPTIONS": OPTIONS,
        "ANALYSIS": ANALYSIS.format(tstop=f"{tstop:.9g}"),
    }
    text = supplies.template.read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ValueError(f"{supplies.template}: no value for {', '.join(sorted(set(leftover)))}")
    windows = {"rise": (RISE_START, fall_start), "fall": (fall_start, tstop)}
    return Deck(text, list(models), sinks, tstop, windows, stage.inverting, stage.driver, order, parameters,
                dict(supplies.sources), supplies.rails)


# files that ngspice reads

def _include(words, base):
    path = Path(words[1].strip("'\""))
    return Path(os.path.normpath(path if path.is_absolute() else base / path))


def _section(text, name, path):
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] and [w.lower() for w in line.split()[:2]] == [".lib", name.lower()]), None)
    if start is None:
        raise FileNotFoundError(f"{path} has no section .lib {name}")
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".endl":
            return "\n".join(lines[start + 1:end])
    raise FileNotFoundError(f"{path}: section .lib {name} has no .endl")


def deck_files(text, base=Path("."), found=None):
    """Every file that .include, .inc and .lib pull in at any depth, in the order ngspice reads them.

    Each entry is (path, section), with section None for an .include. A .lib with a section reads only that
    section of its file. A missing file raises FileNotFoundError naming it.
    """
    found = [] if found is None else found
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) >= 2:
            path, section = _include(words, base), None
        elif keyword == ".lib" and len(words) >= 3:
            path, section = _include(words, base), words[2]
        else:
            continue
        if not path.is_file():
            raise FileNotFoundError(f"{path}, named by '{line.strip()}', does not exist")
        if (path, section) in found:
            continue
        found.append((path, section))
        inner = path.read_text(errors="replace")
        if section is not None:
            inner = _section(inner, section, path)
        deck_files(inner, path.parent, found)
    return found


_DIGESTS = {}


def file_digest(path):
    path = Path(path)
    status = path.stat()
    stamp = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if stamp not in _DIGESTS:
        _DIGESTS[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _DIGESTS[stamp]


def _content_text(deck_text, base):
    """The deck with each path of .include and .lib replaced by its file's sha256, so keys follow contents."""
    lines = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib") and len(words) >= 2 and \
                not (words[0].lower() == ".lib" and len(words) == 2):
            words[1] = "sha256:" + file_digest(_include(words, base))
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def cache_key(deck_text, sample, thresholds, session_facts, base=Path(".")):
    """sha256 over everything that decides a sample's measured times."""
    files = [(file_digest(path), section) for path, section in deck_files(deck_text, base)]
    source = {name: (ROOT / "adpole" / name).read_text() for name in SOURCE_FILES}
    material = {
        "deck": _content_text(deck_text, base),
        "files": files,
        "sample": list(sample.p),
        "analysis": ANALYSIS,
        "options": OPTIONS,
        "thresholds": thresholds.__dict__,
        "source": source,
        "ngspice": session_facts,
    }
    return hashlib.sha256(json.dumps(material, sort_keys=True).encode()).hexdigest()


# measurement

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


def supply_charge(vectors, window, sources=None):
    """Charge each supply source delivers inside the window, in coulombs."""
    time = np.asarray(vectors["time"], dtype=float)
    start, end = window
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two time points lie in the window {start:.4g} to {end:.4g} s")
    charge = {}
    for rail, source in (SOURCES if sources is None else sources).items():
        current = np.asarray(vectors[f"i({source})"], dtype=float)[inside]
        if not np.all(np.isfinite(current)):
            raise ValueError(f"i({source}) is not finite inside the window")
        charge[rail] = float(-np.trapezoid(current, time[inside]))
    return charge


def kapwr_share(charge):
    """Share of the delivered supply charge that came from KAPWR."""
    total = sum(charge.values())
    if not total > 0.0:
        raise ValueError(f"the supplies delivered no charge: {charge}")
    return charge["KAPWR"] / total


def output_rise_window(deck):
    return deck.windows["fall" if deck.inverting else "rise"]


# supplies as the deck connects them

def supply_nodes(deck_text, cell, ports, rails=RAILS):
    """(instance, port, node) of every supply port of every instance of cell, as the deck's lines connect them."""
    found = []
    for line in deck_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[-1] != cell:
            continue
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise ValueError(f"instance {words[0]} has {len(nodes)} nodes, {cell} has ports {' '.join(ports)}")
        found += [(words[0], port, node) for port, node in zip(ports, nodes) if port in rails]
    if not found:
        raise ValueError(f"the deck has no instance of {cell}")
    return found


def rail_error(voltages, connections, voltage_map):
    """Largest |v(node) - voltage_map[port]| in volts over the connections, with where it occurred."""
    errors = {}
    for instance, port, node in connections:
        if node not in voltages:
            raise KeyError(f"no operating-point voltage of node {node} ({instance} {port})")
        if port not in voltage_map:
            raise KeyError(f"voltage_map has no {port}")
        errors[f"{instance} {port} at {node}"] = abs(voltages[node] - voltage_map[port])
    return measure.worst(errors)


# the sample loop

def read_cached(path, deck):
    """One sample's stored times; a file that does not parse or lacks a copy, sink or edge raises CacheError."""
    try:
        stored = json.loads(Path(path).read_text())
        copies = stored["copies"]
        charge = stored["supply_charge"]
        for copy in deck.copies:
            for sink in deck.sinks:
                for edge in EDGES:
                    times = copies[copy][f"{sink}/{edge}"]
                    for quantity in QUANTITIES:
                        value = times[quantity]
                        if value is not None and not isinstance(value, float):
                            raise TypeError(f"{copy} {sink}/{edge} {quantity} is {value!r}")
        for rail in deck.sources:
            if not isinstance(charge[rail], float):
                raise TypeError(f"supply charge of {rail} is {charge[rail]!r}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CacheError(f"cache file {path} is unreadable ({type(error).__name__}: {error}); "
                         "delete it or run with --no-cache") from None
    return copies, charge


def run_samples(session, deck, thresholds, sample_list, facts, cache_dir, use_cache, log):
    """Loop the samples inside one loaded session, reading each from the cache where it can.

    Returns the times as a frame of the deck's columns, the supply charge of each sample's output rise, and the
    seconds of each transient simulated.
    """
    rows = []
    charges = {}
    timing = []
    for sample in sample_list:
        key = cache_key(deck.text, sample, thresholds, facts)
        path = Path(cache_dir) / f"{key}.json"
        if use_cache and path.exists():
            copies, charge = read_cached(path, deck)
            log(f"sample {sample.name} p={sample.p}: from cache {path.name}")
        else:
            session = session() if callable(session) else session
            # ngspice keeps parameter names in lower case, and alterparam matches them exactly
            for name, value in zip(deck.parameters, sample.p):
                session.command(f"alterparam {name.lower()}={value!r}")
            session.command("reset")
            started = clock.perf_counter()
            session.command("run")
            elapsed = clock.perf_counter() - started
            timing.append(elapsed)
            names = ["time", "v(in)"] + [f"v({copy}_drv)" for copy in deck.copies]
            names += [f"v({copy}_{sink})" for copy in deck.copies for sink in deck.sinks]
            names += [f"i({source})" for source in deck.sources.values()]
            vectors = {name: session.vector(name) for name in names}
            copies = {}
            for copy in deck.copies:
                copies[copy], missing = measure_copy(vectors, deck, thresholds, copy)
                for line in missing:
                    log(f"sample {sample.name}: missing time, {line}")
            charge = supply_charge(vectors, output_rise_window(deck), deck.sources)
            session.command("destroy all")
            Path(cache_dir).mkdir(parents=True, exist_ok=True)
            write_whole(path, json.dumps({"sample": sample.name, "p": sample.p, "copies": copies,
                                          "supply_charge": charge}))
            log(f"sample {sample.name} p={sample.p}: simulated in {elapsed:.2f} s")
        charges[sample.name] = charge
        for copy, items in copies.items():
            for item, times in items.items():
                sink, edge = item.split("/")
                rows.append((sample.name, *sample.p, copy, sink, edge,
                             *(math.nan if times[q] is None else times[q] for q in QUANTITIES)))
    return pd.DataFrame(rows, columns=list(columns(deck.parameters))), charges, timing


# errors against the full net

@dataclass
class Score:
    value: float = None
    where: str = ""
    missing: list = field(default_factory=list)


def score(frame, reference, copy, quantity):
    """Largest |t_copy - t_reference| / max(5% t_reference, 2 ps) over unseen samples, sinks and edges.

    Any time of either side that is missing or not finite leaves the figure out, with the reason.
    """
    unseen = frame[frame["sample"] != "nominal"]
    keys = ["sample", "sink", "edge"]
    full = unseen[unseen["copy"] == reference].set_index(keys)[quantity]
    other = unseen[unseen["copy"] == copy].set_index(keys)[quantity]
    ratios = {}
    missing = []
    for (sample, sink, edge), value in full.items():
        where = f"{sample} {sink}/{edge}"
        theirs = other.get((sample, sink, edge), math.nan)
        if not math.isfinite(value):
            missing.append(f"{where} {quantity} of {reference}")
        elif not math.isfinite(theirs):
            missing.append(f"{where} {quantity} of {copy}")
        else:
            ratios[where] = measure.error_ratio(theirs, value)
    if missing:
        return Score(None, "", missing)
    if not ratios:
        return Score(None, "", ["no unseen sample was measured"])
    where, value = measure.worst(ratios)
    return Score(value, where, [])
