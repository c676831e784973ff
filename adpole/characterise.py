import argparse
import dataclasses
import hashlib
import json
import math
import multiprocessing
import os
import re
import shlex
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from adpole import ccs, kit, liberty, measure, pending, playback

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "decks" / "arc.sp"
CACHE = ROOT / "build" / "cache"
RUNS = ROOT / "build" / "runs" / "liberty"
PENDING = ROOT / "signoff" / "pending"

DRIVERS = (
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_4",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_16",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
)
OTHERS = (
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16",
)
CELLS = DRIVERS + OTHERS
SG13G2_CELLS = tuple(f"sg13g2_{kind}_{size}" for kind in ("buf", "inv") for size in (1, 2, 4, 8, 16))

# the cells each kit's library holds, under the family name of its file
LIBRARIES = {kit.SKY130.name: ("lpflow", CELLS), kit.SG13G2.name: ("sg13g2", SG13G2_CELLS)}

SIGNAL_NODES = {"A": "a", "X": "out", "Y": "out"}
INVERTER = re.compile(r"clkinv|_inv_")

START = 0.1e-9
FIRST_SETTLE = 1e-9
SETTLE_TRIES = 8
SETTLED_SHARE = 0.005
STEPS = 1000

# gmin is lowered so that the DC leakage of both input states is the cell's own and not gmin's
OPTIONS = ".options klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 gmin=1e-15"
ANALYSIS = (".dc VIN 0 {swing} {swing}", ".tran {tstop/%d} {tstop} 0 {10*tstop/%d}" % (STEPS, STEPS))
CAPACITANCE_SLEW = playback.INPUT_TRANSITION

# the arcs check of signoff allows 5% or 2 ps between points; a center past 60% of that gains grid points,
# so that signoff's own run, with its coarser tolerances, keeps a margin
ARC_RELATIVE = 0.05
ARC_FLOOR = 2e-12
REFINE_SHARE = 0.6
ROUNDS = 4
MOST_POINTS = 16

TABLE_KEYS = liberty.TIMING_TABLES


class NotSettled(measure.MissingTime):
    pass


# settings and deck

def settings(kitcorner) -> dict:
    """Every number of the kit's Liberty and corner that the decks and their measurement use."""
    library = kitcorner.library
    used = {name: getattr(library, name) for name in liberty.THRESHOLDS + ("slew_derate_from_library",)}
    used |= {supply.setting: supply.voltage for supply in kitcorner.supplies}
    used["temperature"] = kitcorner.corner.temp
    used["section"] = kitcorner.corner.section
    used["related_power"] = kitcorner.related_power
    used["related_ground"] = kitcorner.related_ground
    return used


def sources(used) -> dict:
    """{pin: voltage source} of the supplies above 0 V, whose current the measurement integrates."""
    return {pin: f"v{pin.lower()}" for pin, value in liberty.supply_voltages(used).items() if value > 0}


def dc_vectors(used) -> tuple:
    return ("v(out)", "i(vin)", *(f"i({source})" for source in sources(used).values()))


def levels(used) -> dict:
    """Thresholds in volts; input and output swing between the related ground and power pins of A and the output."""
    voltages = liberty.supply_voltages(used)
    swing = voltages[used["related_power"]] - voltages[used["related_ground"]]
    scaled = {name: used[name] / 100 * swing for name in liberty.THRESHOLDS}
    scaled["swing"] = swing
    return scaled


def ramps(slew, used):
    """Rail-to-rail time of a straight input ramp whose slew, between the slew thresholds over derate, is slew."""
    derate = used["slew_derate_from_library"]
    rise = (used["slew_upper_threshold_pct_rise"] - used["slew_lower_threshold_pct_rise"]) / 100
    fall = (used["slew_upper_threshold_pct_fall"] - used["slew_lower_threshold_pct_fall"]) / 100
    return slew * derate / rise, slew * derate / fall


def connection(netlist_text, cell, supplies):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise kit.KitError(f"the cell netlist has no .subckt {cell}")
    nodes = SIGNAL_NODES | {pin: pin.lower() for pin in supplies}
    ports = [name for name in match.group(1).split() if "=" not in name]
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise kit.KitError(f"{cell} has ports {', '.join(unknown)} that the arc deck does not drive")
    return " ".join(nodes[port] for port in ports)


def supply_lines(used) -> str:
    """One voltage source a supply pin, named V and the pin, on the node of the pin's name in lower case."""
    return "\n".join(f"V{pin} {pin.lower()} 0 {repr(value) if value else '0'}"
                     for pin, value in liberty.supply_voltages(used).items())


def expand(cell, kitcorner, used, slew, load, half, netlist_text=None):
    """The arc deck of one grid point."""
    if netlist_text is None:
        netlist_text = kitcorner.plain_netlist.read_text()
    ramp_rise, ramp_fall = ramps(slew, used)
    tstop = START + 2 * half
    values = {
        "CELL": cell,
        "CORNER": kitcorner.corner.name,
        "OUTPUT": "Y" if inverting(cell) else "X",
        "MODELS": str(kitcorner.models),
        "SECTION": kitcorner.corner.section,
        "TEMP": f"{used['temperature']:g}",
        "CELLS": str(kitcorner.plain_netlist),
        "RAILS_FROM": kitcorner.kit.rails_from,
        "SUPPLIES": supply_lines(used),
        "SWING": repr(levels(used)["swing"]),
        "RAMP_RISE": f"{ramp_rise:.9g}",
        "RAMP_FALL": f"{ramp_fall:.9g}",
        "LOAD": f"{load:.9g}",
        "START": f"{START:.9g}",
        "HALF": f"{half:.9g}",
        "TSTOP": f"{tstop:.9g}",
        "OPTIONS": OPTIONS,
        "ANALYSIS": "\n".join(ANALYSIS),
        "CONNECTION": connection(netlist_text, cell, liberty.supply_voltages(used)),
    }
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    leftover = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if leftover:
        raise ValueError(f"{TEMPLATE}: no value for {', '.join(leftover)}")
    return text


def point_parameters(deck_text) -> dict:
    """The .param values of an expanded deck, which the session alters from point to point."""
    found = {}
    for line in deck_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value
    return found


def source_points(deck_text) -> list:
    """Time and value pairs of the input source's PWL in an expanded deck, its expressions evaluated."""
    parameters = {name: float(value) for name, value in point_parameters(deck_text).items()}
    match = re.search(r"^VIN\s+\S+\s+\S+\s+PWL\((.*)\)\s*$", deck_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the arc deck has no PWL source VIN")
    values = []
    for word in match.group(1).split():
        if word.startswith("{"):
            terms = word.strip("{}").split("+")
            values.append(sum(parameters[term] if term in parameters else float(term) for term in terms))
        else:
            values.append(float(word))
    return values


def batch_deck(text, osdi) -> str:
    """The deck as a batch run of ngspice needs it: the OSDI modules that the session loads, after the title."""
    from adpole.ngspice import osdi_control

    title, _, rest = text.partition("\n")
    return "\n".join([title, *osdi_control(osdi), rest]) if osdi else text


def inverting(cell) -> bool:
    return bool(INVERTER.search(cell))


def output_pin(library, cell) -> str:
    """The output pin that the arc deck loads, Y of an inverter and X of a buffer, as the kit's Liberty has it."""
    pin = "Y" if inverting(cell) else "X"
    if (cell, pin) not in library.pin_function:
        raise kit.KitError(f"{library.path}: cell {cell} has no output pin {pin}, which the arc deck loads")
    return pin


def analysis_lines():
    return [OPTIONS, *ANALYSIS]


# cache key by contents

def included_files(deck_text) -> dict:
    """sha256 of every file and section that the deck reads, at any depth."""
    try:
        found = playback.deck_files(deck_text, ROOT)
    except FileNotFoundError as error:
        raise kit.KitError(f"the arc deck reads a file that is missing: {error}") from None
    return {f"{path}" + (f" {section}" if section else ""): playback.file_digest(path) for path, section in found}


def measuring_source() -> dict:
    return {name: (ROOT / "adpole" / name).read_text()
            for name in ("characterise.py", "measure.py", "ngspice.py", "ccs.py")}


def cache_key(deck_text, files, used, facts) -> str:
    material = {"deck": playback._content_text(deck_text, ROOT), "files": sorted(files.values()),
                "settings": used, "analysis": analysis_lines(), "source": measuring_source(), "ngspice": facts}
    return hashlib.sha256(json.dumps(material, sort_keys=True).encode()).hexdigest()


# measurement

def edge(time, vin, vout, thresholds, begin, end, input_rising, output_rising):
    """Delay from the input's threshold crossing to the output's, and the output's slew, within [begin, end]."""
    kind = "rise" if input_rising else "fall"
    out = "rise" if output_rising else "fall"
    t_input = measure.crossing(time, vin, thresholds[f"input_threshold_pct_{kind}"], input_rising, begin)
    t_output = measure.crossing(time, vout, thresholds[f"output_threshold_pct_{out}"], output_rising, begin)
    for name, value in (("input", t_input), ("output", t_output)):
        if value > end:
            raise measure.MissingTime(f"the {name} crosses at {value:.6g} s, after the half period ends at {end:.6g} s")
    slew = measure.transition(time, vout, thresholds[f"slew_lower_threshold_pct_{out}"],
                              thresholds[f"slew_upper_threshold_pct_{out}"], output_rising, begin,
                              thresholds["slew_derate_from_library"], end)
    target = thresholds["swing"] if output_rising else 0.0
    left = abs(float(np.interp(end, time, vout)) - target)
    if left > SETTLED_SHARE * thresholds["swing"]:
        raise NotSettled(f"the output is {left:.4g} V from its rail at the end of the half period, {end:.6g} s")
    return t_output - t_input, slew


def charge(time, current, begin, end, settled) -> float:
    """Integral of current less its settled value, over [begin, end], by trapezoids on the samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError(f"time and current must be one-dimensional of one length, got {time.shape} and {current.shape}")
    if not (time[0] <= begin < end <= time[-1]):
        raise ValueError(f"the window {begin:.6g} to {end:.6g} s is not inside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    if not (np.isfinite(current).all() and math.isfinite(settled)):
        raise measure.MissingTime("the current holds a value that is not finite")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    values = np.interp(points, time, current) - settled
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def measure_point(vectors, dc, used, load, half, inverted):
    """Delays, slews, input charge over swing and supply energy of both edges of one transient.

    The settled current of each window is the DC current of the input level it ends at. The value at the
    window's end is not used, because that instant is the start of the next ramp and a sample a rounding
    error past it carries the next edge's current into the whole window.
    """
    thresholds = levels(used) | {"slew_derate_from_library": used["slew_derate_from_library"]}
    swing = thresholds["swing"]
    voltages = liberty.supply_voltages(used)
    time = vectors["time"]
    stop = START + 2 * half

    # ngspice may end its last step a rounding error short of tstop, so the fall window ends where the run does
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise measure.MissingTime(f"the run ends at {time[-1]:.9g} s, not at {stop:.9g} s")
    windows = {"rise": (START, START + half), "fall": (START + half, min(stop, float(time[-1])))}
    result = {}
    for input_edge, (begin, end) in windows.items():
        input_rising = input_edge == "rise"
        output_rising = input_rising != inverted
        out = "rise" if output_rising else "fall"
        level = 1 if input_rising else 0
        delay, slew = edge(time, vectors["v(a)"], vectors["v(out)"], thresholds, begin, end, input_rising, output_rising)
        result[f"cell_{out}"] = delay
        result[f"{out}_transition"] = slew
        result[f"{input_edge}_capacitance"] = abs(charge(time, vectors["i(vin)"], begin, end,
                                                         float(dc["i(vin)"][level]))) / swing
        energy = sum(-voltages[rail] * charge(time, vectors[f"i({source})"], begin, end,
                                              float(dc[f"i({source})"][level]))
                     for rail, source in sources(used).items())
        result[f"{out}_power"] = energy - (load * swing ** 2 if output_rising else 0.0)
    return result


def point_vectors(vectors, used, slew, load, half, inverted) -> dict:
    """{output edge: the output current vector of that edge, or the reason it is missing} of one transient."""
    thresholds = levels(used)
    found = {}
    for input_edge, begin in (("rise", START), ("fall", START + half)):
        input_rising = input_edge == "rise"
        out = "rise" if input_rising != inverted else "fall"
        try:
            reference = measure.crossing(vectors["time"], vectors["v(a)"],
                                         thresholds[f"input_threshold_pct_{input_edge}"], input_rising, begin)
            vector = ccs.extract(vectors["time"], vectors["v(out)"], vectors["i(vload)"], begin, begin + half,
                                 reference, thresholds["swing"], load, out, slew)
            found[out] = dataclasses.asdict(vector)
        except measure.MissingTime as error:
            found[out] = {"missing": str(error)}
    return found


def leakage(dc, used, inverted):
    """Power drawn from the supplies at DC with A low and with A high, checking the output level of each."""
    swing = levels(used)["swing"]
    voltages = liberty.supply_voltages(used)
    found = {}
    for index, when in enumerate(("!A", "A")):
        high = (when == "A") != inverted
        level = float(dc["v(out)"][index])
        if abs(level - (swing if high else 0.0)) > 0.1 * swing:
            raise measure.MissingTime(f"the output is at {level:.4g} V at DC with {when}, not at its {'high' if high else 'low'} rail")
        found[when] = sum(-voltages[rail] * float(dc[f"i({source})"][index]) for rail, source in sources(used).items())
    return found


# one cell at one corner, in its own process

class Runner:
    def __init__(self, cell, corner, use_cache, run_dir, log, kit_name=kit.KIT):
        self.cell, self.use_cache, self.log = cell, use_cache, log
        self.kitcorner = kit.load_corner(corner, cells=(cell,), kit=kit_name)
        self.used = settings(self.kitcorner)
        self.inverted = inverting(cell)
        output_pin(self.kitcorner.library, cell)
        self.netlist_text = self.kitcorner.plain_netlist.read_text()
        self.files = None
        self.session = None
        self.loaded = None
        self.run_dir = Path(run_dir)
        self.simulated = 0
        self.cached = 0
        self.seconds = 0.0

        from adpole.ngspice import Session

        self.session = Session(self.run_dir, osdi=self.kitcorner.osdi, init=self.kitcorner.init)
        self.facts = self.session.facts

    def deck(self, slew, load, half):
        return expand(self.cell, self.kitcorner, self.used, slew, load, half, self.netlist_text)

    def run(self, slew, load, half):
        """Measured values of one grid point, from the cache or from ngspice."""
        text = self.deck(slew, load, half)
        if self.files is None:
            self.files = included_files(text)
            for path, digest in sorted(self.files.items()):
                self.log(f"deck reads {path} sha256 {digest}")
            for path, digest in self.session.osdi.items():
                self.log(f"session loads OSDI module {path} sha256 {digest}")
            for command in self.session.init:
                self.log(f"session runs '{command}' from {self.kitcorner.spinit}")
        key = cache_key(text, self.files, self.used, self.facts)
        path = CACHE / f"{key}.json"
        if self.use_cache and path.exists():
            self.cached += 1
            return json.loads(path.read_text())

        # the first point loads the deck, which takes seconds for the models, and later points change only
        # what differs in theirs: the input source and the load are altered in place, and a new half period
        # takes alterparam and a reset
        session = self.session
        parameters = point_parameters(text)
        if self.loaded is None:
            (self.run_dir / "arc.sp").write_text(batch_deck(text, self.session.osdi))
            session.load(text.splitlines())
        elif self.loaded != parameters["half"]:
            for name, value in parameters.items():
                session.command(f"alterparam {name}={value}")
            session.command("reset")
        self.loaded = parameters["half"]
        session.command(f"alter @vin[pwl] = [ {' '.join(f'{value:.9g}' for value in source_points(text))} ]")
        session.command(f"alter cload = {parameters['load']}")
        started = clock.perf_counter()
        session.command("run")
        self.seconds += clock.perf_counter() - started
        self.simulated += 1
        names = ["time", "v(a)", "v(out)", "i(vin)", "i(vload)"] + [f"i({source})" for source in sources(self.used).values()]
        vectors = {name: session.vector(name) for name in names}
        dc = {name: session.vector(f"dc1.{name}") for name in dc_vectors(self.used)}
        session.command("destroy all")
        try:
            result = {"values": measure_point(vectors, dc, self.used, load, half, self.inverted),
                      "leakage": leakage(dc, self.used, self.inverted),
                      "vectors": point_vectors(vectors, self.used, slew, load, half, self.inverted)}
        except measure.MissingTime as error:
            result = {"missing": str(error)}
        result |= {"slew": slew, "load": load, "half": half, "deck_sha256": hashlib.sha256(text.encode()).hexdigest()}
        CACHE.mkdir(parents=True, exist_ok=True)
        playback.write_whole(path, json.dumps(result, sort_keys=True))
        return result


def settle_time(runner, slews, loads):
    """Half period that lets the slowest point of the grid settle, its vectors included, doubled from FIRST_SETTLE
    until it does."""
    slowest = max(ramps(max(slews), runner.used))
    settle = FIRST_SETTLE
    for _ in range(SETTLE_TRIES):
        # the deck writes nine digits, so the measurement's windows take the same rounded value
        half = float(f"{slowest + settle:.9g}")
        result = runner.run(max(slews), max(loads), half)
        short = [found["missing"] for found in result.get("vectors", {}).values() if "missing" in found]
        if "values" in result and not short:
            return half
        runner.log(f"half period {half:.4g} s is too short: {result.get('missing') or short[0]}")
        settle *= 2
    raise measure.MissingTime(f"the slowest point did not settle within a half period of {half:.4g} s")


def pin_capacitance(runner, kit_index_2, half) -> dict:
    """Rise and fall capacitance of input A, from one run at the stage input's transition into the kit grid's lightest load."""
    load = min(kit_index_2)
    result = runner.run(CAPACITANCE_SLEW, load, half)
    if "missing" in result:
        raise measure.MissingTime(f"pin capacitance run of {runner.cell} at slew {CAPACITANCE_SLEW * 1e12:.6g} ps, "
                                  f"load {load * 1e15:.4g} fF: {result['missing']}")
    values = result["values"]
    found = {"slew": CAPACITANCE_SLEW, "load": load, "half": half}
    for name in ("rise_capacitance", "fall_capacitance"):
        value = values[name]
        if not (math.isfinite(value) and value > 0.0):
            raise measure.MissingTime(f"pin capacitance run of {runner.cell}: {name} {value!r} F is not finite and positive")
        found[name] = value
    return found


def measure_pin(cell, corner, use_cache=True, run_root=RUNS, kit_name=kit.KIT) -> dict:
    """The pin capacitance of one cell at one corner, by the same run that its Liberty takes the figures from."""
    run_dir = Path(run_root) / corner / f"{cell}-pin"
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = []
    runner = Runner(cell, corner, use_cache, run_dir, lines.append, kit_name)
    header = liberty.read_header(runner.kitcorner.library.path, runner.kitcorner.kit)
    index_1, index_2 = liberty.read_grid(runner.kitcorner.library.path, cell, header)
    half = settle_time(runner, index_1, index_2)
    found = pin_capacitance(runner, index_2, half)
    found |= {"cell": cell, "corner": corner, "simulated": runner.simulated, "cached": runner.cached, "log": lines}
    return found


def _pin_task(cell, corner, use_cache, kit_name):
    os.environ["OMP_NUM_THREADS"] = "1"
    return measure_pin(cell, corner, use_cache, kit_name=kit_name)


_measured_pins = {}


def sink_capacitance(cell, corner, use_cache=True, kit_name=kit.KIT) -> dict:
    """measure_pin in a process of its own, because a process can hold only one libngspice session."""
    key = (cell, corner, use_cache, kit_name)
    if key not in _measured_pins:
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
            found = pool.submit(_pin_task, cell, corner, use_cache, kit_name).result()
        found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2.0
        _measured_pins[key] = found
    return dict(_measured_pins[key])


def _ratio(interpolated, measured):
    return abs(interpolated - measured) / max(ARC_RELATIVE * abs(measured), ARC_FLOOR)


def between_ratios(index_1, index_2, grid, probe):
    """{(i, j): (ratio, table)} of the bilinear table against the run at each rectangle's center."""
    found = {}
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            x = (index_1[i] + index_1[i + 1]) / 2
            y = (index_2[j] + index_2[j + 1]) / 2
            measured = probe(x, y)
            worst = (0.0, "")
            for name in TABLE_KEYS:
                table = [[grid[(a, b)][name] for b in index_2] for a in index_1]
                ratio = _ratio(liberty.bilinear(index_1, index_2, table, x, y), measured[name])
                worst = max(worst, (ratio, name))
            found[(i, j)] = worst
    return found


def axis_ratio(first, second, middle):
    """Worst ratio over the tables of the straight line between two points against the run at their middle."""
    return max(_ratio((first[name] + second[name]) / 2, middle[name]) for name in TABLE_KEYS)


def characterise_cell(cell, corner, use_cache=True, run_root=RUNS, kit_name=kit.KIT) -> dict:
    run_dir = Path(run_root) / corner / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = []
    handle = (run_dir / "cell.log").open("w")

    def log(text):
        lines.append(text)
        handle.write(text + "\n")
        handle.flush()

    started = clock.perf_counter()
    runner = Runner(cell, corner, use_cache, run_dir, log, kit_name)
    log(f"ngspice {runner.facts['version']} sha256 {runner.facts['library']}")
    header = liberty.read_header(runner.kitcorner.library.path, runner.kitcorner.kit)
    index_1, index_2 = liberty.read_grid(runner.kitcorner.library.path, cell, header)
    log(f"settings from {runner.kitcorner.library.path}: "
        + ", ".join(f"{name} {value}" for name, value in runner.used.items()))
    log(f"analysis: {' | '.join(analysis_lines())}")
    log(f"kit grid of {cell}: {len(index_1)} transitions by {len(index_2)} loads")
    kit_index_2 = list(index_2)
    half = settle_time(runner, index_1, index_2)
    log(f"half period {half:.6g} s")

    points = {}

    def probe(slew, load):
        key = (slew, load)
        if key not in points:
            result = runner.run(slew, load, half)
            if "missing" in result:
                raise measure.MissingTime(f"at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {result['missing']}")
            points[key] = result
        return points[key]["values"]

    # grid points, then centers, gaining points where a center misses
    rounds = []
    for number in range(ROUNDS + 1):
        grid = {(x, y): probe(x, y) for x in index_1 for y in index_2}
        ratios = between_ratios(index_1, index_2, grid, probe)
        (i, j), (worst, table) = max(ratios.items(), key=lambda item: item[1][0])
        where = (f"{table} between slews {index_1[i] * 1e12:.4g} and {index_1[i + 1] * 1e12:.4g} ps, "
                 f"loads {index_2[j] * 1e15:.4g} and {index_2[j + 1] * 1e15:.4g} fF")
        rounds.append({"round": number, "transitions": len(index_1), "loads": len(index_2), "worst": worst, "where": where})
        log(f"round {number}: {len(index_1)} by {len(index_2)}, worst between-point error {worst:.3f} of the bound, {where}")
        flagged = [key for key, (ratio, _) in ratios.items() if ratio > REFINE_SHARE]
        if not flagged or number == ROUNDS:
            break
        new_1, new_2 = set(), set()
        for i, j in flagged:
            x = (index_1[i] + index_1[i + 1]) / 2
            y = (index_2[j] + index_2[j + 1]) / 2
            along_1 = max(axis_ratio(grid[(index_1[i], b)], grid[(index_1[i + 1], b)], probe(x, b))
                          for b in (index_2[j], index_2[j + 1]))
            along_2 = max(axis_ratio(grid[(a, index_2[j])], grid[(a, index_2[j + 1])], probe(a, y))
                          for a in (index_1[i], index_1[i + 1]))
            if (along_1 >= along_2 or along_1 > REFINE_SHARE) and len(index_1) + len(new_1) < MOST_POINTS:
                new_1.add(x)
            if (along_2 > along_1 or along_2 > REFINE_SHARE) and len(index_2) + len(new_2) < MOST_POINTS:
                new_2.add(y)
        if not new_1 and not new_2:
            log(f"round {number}: the grid holds {MOST_POINTS} points an axis and gains no more")
            break
        index_1 = sorted(set(index_1) | new_1)
        index_2 = sorted(set(index_2) | new_2)

    # tables and pin figures
    tables = {name: [[grid[(x, y)][name] for y in index_2] for x in index_1]
              for name in TABLE_KEYS + liberty.POWER_TABLES}
    light = pin_capacitance(runner, kit_index_2, half)
    leak = points[(index_1[0], index_2[0])]["leakage"]
    vectors, missing = grid_vectors(points, index_1, index_2)
    stage_slew = runner.run(CAPACITANCE_SLEW, light["load"], half).get("vectors", {})
    log(f"A capacitance at slew {light['slew'] * 1e12:.6g} ps, load {light['load'] * 1e15:.4g} fF: "
        f"rise {light['rise_capacitance'] * 1e15:.4f} fF, fall {light['fall_capacitance'] * 1e15:.4f} fF")
    log(f"leakage: {leak['!A'] * 1e12:.4f} pW with !A, {leak['A'] * 1e12:.4f} pW with A")
    log(f"{runner.simulated} transients run in {runner.seconds:.1f} s, {runner.cached} read from the cache, "
        f"{clock.perf_counter() - started:.1f} s in all")
    handle.close()
    return {
        "cell": cell,
        "corner": corner,
        "index_1": index_1,
        "index_2": index_2,
        "tables": tables,
        "rise_capacitance": light["rise_capacitance"],
        "fall_capacitance": light["fall_capacitance"],
        "leakage": leak,
        "settings": runner.used,
        "between": rounds[-1],
        "vectors": vectors,
        "vectors_missing": missing,
        "stage_slew_excursion": {edge: found.get("excursion") for edge, found in stage_slew.items()},
        "rounds": rounds,
        "half": half,
        "facts": runner.facts,
        "simulated": runner.simulated,
        "cached": runner.cached,
        "seconds": clock.perf_counter() - started,
        "log": lines,
    }


def grid_vectors(points, index_1, index_2):
    """{edge: the vector of every grid point, row by row} of the arcs whose every point has one, and
    {edge: the first reason} of those where a point has none."""
    vectors, missing = {}, {}
    for edge in ccs.EDGES:
        found = []
        for x in index_1:
            for y in index_2:
                vector = points[(x, y)].get("vectors", {}).get(edge, {"missing": "no vector was taken"})
                if "missing" in vector:
                    missing[edge] = f"at {x * 1e12:.4g} ps, {y * 1e15:.4g} fF: {vector['missing']}"
                    break
                found.append(vector)
            if edge in missing:
                break
        else:
            vectors[edge] = found
    return vectors, missing


def _task(arguments):
    cell, corner, use_cache, kit_name = arguments
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        return characterise_cell(cell, corner, use_cache, kit_name=kit_name)
    except Exception as error:
        return {"cell": cell, "corner": corner, "failed": f"{type(error).__name__}: {error}"}


# the library of a corner

def library_name(corner, kit_name=kit.KIT):
    family, _ = LIBRARIES[kit.describe(kit_name).name]
    return f"adpole_{family}_{corner}"


def library_path(corner, kit_name=kit.KIT):
    return ROOT / "build" / "lib" / corner / f"{library_name(corner, kit_name)}.lib"


def corner_lines(corner: kit.Corner) -> list:
    lines = [f"corner {corner.name}: models section {corner.section}, {corner.vdd:g} V, {corner.temp:g} C"]
    if kit.extrapolated(corner):
        low, high = kit.TEMPERATURE_RANGE
        lines.append(f"corner {corner.name}: temperature {corner.temp:g} C lies outside {low:g} to {high:g} C, extrapolated")
    return lines


def cell_model(result, kitcorner) -> liberty.CellModel:
    cell = result["cell"]
    area = liberty.read_area(kit.kit_root(kitcorner.kit.name) / kitcorner.kit.cell_lef, cell)
    between = result["between"]
    return liberty.CellModel(
        name=cell,
        inverting=inverting(cell),
        area=area,
        index_1=result["index_1"],
        index_2=result["index_2"],
        tables={name: np.asarray(values) for name, values in result["tables"].items()},
        rise_capacitance=result["rise_capacitance"],
        fall_capacitance=result["fall_capacitance"],
        leakage=result["leakage"],
        settings=result["settings"],
        notes=[f"grid of {len(result['index_1'])} transitions by {len(result['index_2'])} loads; worst between-point "
               f"error {between['worst']:.3f} of max(5%, 2 ps), {between['where']}"],
        vectors={edge: [ccs.Vector(**vector) for vector in found] for edge, found in result.get("vectors", {}).items()},
    )


def write_corner(corner, results, command, output=None, log=print, kit_name=kit.KIT, listed=None):
    """Write the library of one corner from the cells that were measured and met the between-point bound.

    listed holds the pending rows of cells that signoff found to miss at this corner, which are left out too.
    """
    listed = listed or {}
    kitcorner = kit.load_corner(corner, cells=tuple(result["cell"] for result in results), kit=kit_name)
    header = liberty.kit_header(corner, kit_name)
    for line in corner_lines(kitcorner.corner):
        log(line)
    for path, digest in kitcorner.files():
        log(f"read {path} sha256 {digest}")
    log(f"read {header.path} header sha256 {header.sha256}")
    cell_lef = kit.kit_root(kit_name) / kitcorner.kit.cell_lef
    log(f"read {cell_lef} sha256 {kit.sha256(cell_lef)}")
    log(f"read {TEMPLATE} sha256 {hashlib.sha256(TEMPLATE.read_bytes()).hexdigest()}")
    for line in analysis_lines():
        log(f"analysis: {line}")
    written, left_out, failed = [], [], []
    files_read = set()
    for result in results:
        cell = result["cell"]
        if "failed" in result:
            failed.append(f"{cell}/{corner}: {result['failed']}")
            continue
        for line in result["log"]:
            if line.startswith("deck reads "):
                if line in files_read:
                    continue
                files_read.add(line)
            log(f"{cell}: {line}")
        if result["between"]["worst"] > 1:
            left_out.append(f"{cell}/{corner}: between-point error {result['between']['worst']:.3f} of the bound, "
                            f"{result['between']['where']}")
            continue
        if cell in listed:
            row = listed[cell]
            left_out.append(f"{cell}/{corner}: listed in signoff/pending as {row.name}:{row.check}:{row.item}, "
                            f"{row.reason}")
            continue
        written.append(cell_model(result, kitcorner))
    measured = [result for result in results if "seconds" in result]
    if measured:
        log(f"corner {corner}: characterisation took {sum(result['seconds'] for result in measured):.1f} s, "
            f"one core a cell, cells measured {len(measured)}")
    for line in left_out:
        log(f"left out {line}")
    for line in failed:
        log(f"failed {line}")
    path = Path(output) if output else library_path(corner, kit_name)
    if written:
        left_out += current_vectors(corner, kitcorner.corner, results, written, header, command, kit_name, log)
        liberty.write_library(path, library_name(corner, kit_name), kitcorner.corner, header, written, command)
        log(f"wrote {path} with {', '.join(cell.name for cell in written)}")
    else:
        log(f"no cell was written, so {path} is not written")
    return path, written, left_out, failed


def progress_line(result, count, total):
    where = f"{result['cell']} at {result['corner']}"
    if "failed" in result:
        return f"characterise: {where} failed ({count} of {total}): {result['failed']}"
    return (f"characterise: {where} done in {result['seconds']:.0f} s, {result['simulated']} transients run and "
            f"{result['cached']} read from the cache ({count} of {total})")


def current_vectors(corner, facts, results, written, header, command, kit_name, log) -> list:
    """Check the output current vectors of every arc as the library text holds them, leave out the groups of
    an arc that misses, and return those arcs as left-out lines with their errors."""
    by_cell = {result["cell"]: result for result in results if "failed" not in result}
    left_out = []
    log(f"ccs: vectors of at most {ccs.MOST_POINTS} points, sampled to {ccs.SAMPLING:.1%} of the swing and ending "
        f"within {ccs.SETTLED:.1%} of the rail, against {ccs.CHARGE_BOUND:.0%} on charge, max({ccs.TIMING_RELATIVE:.0%}, "
        f"{ccs.TIMING_FLOOR * 1e12:g} ps) on rebuilt delay and slew and {ccs.FIDELITY:.1%} of the swing on the rebuilt "
        "voltage, which must be monotonic")
    for cell in written:
        result = by_cell[cell.name]
        for edge, reason in result.get("vectors_missing", {}).items():
            left_out.append(f"ccs:{cell.name}/{corner}/{edge}: {reason}")
        stage = ", ".join(f"{edge} {value * 1e3:.2f} mV" for edge, value in
                          sorted(result.get("stage_slew_excursion", {}).items()) if value is not None)
        log(f"ccs {cell.name}/{corner}: excursion past the starting rail at the stage input's "
            f"{CAPACITANCE_SLEW * 1e12:.6g} ps into the lightest load, {stage or 'none measured'}")
    records = {(cell.name, edge): {(i, j): {"excursion": vector.excursion, "fidelity": vector.fidelity}
                                   for (i, j), vector in zip(((i, j) for i in range(len(cell.index_1))
                                                              for j in range(len(cell.index_2))), vectors)}
               for cell in written for edge, vectors in cell.vectors.items()}
    units = (header.unit("time_unit", "s"), header.capacitance_unit, header.unit("current_unit", "a"))
    settings = written[0].settings
    text = liberty.library_text(library_name(corner, kit_name), facts, header,
                                written, command)
    reports, misses = ccs.check_library(text, written, units, settings, levels(settings)["swing"], records)
    for report in reports:
        log(report.line(corner))
    for (name, edge), found in sorted(misses.items()):
        cell = next(cell for cell in written if cell.name == name)
        cell.vectors.pop(edge, None)
        shown = "; ".join(found[:3]) + (f" and {len(found) - 3} more" if len(found) > 3 else "")
        left_out.append(f"ccs:{name}/{corner}/{edge}: {shown}")

    # the text that is written must hold every vector group that was kept, each passing
    if misses:
        text = liberty.library_text(library_name(corner, kit_name), facts, header,
                                    written, command)
        _, again = ccs.check_library(text, written, units, settings, levels(settings)["swing"], records)
        if again:
            raise liberty.LibertyError(f"the vectors of {', '.join(f'{name} {edge}' for name, edge in again)} "
                                       "miss after the missed arcs were left out")
    for line in left_out:
        log(f"left out {line}")
    return left_out


def run(corners, cells, use_cache, jobs, output=None, command=None, kit_name=kit.KIT, pending_rows=()):
    command = command or "python -m adpole.characterise " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    tasks = [(cell, corner, use_cache, kit_name) for corner in corners for cell in cells]
    context = multiprocessing.get_context("spawn")
    # libngspice is not re-entrant and a session cannot be opened twice, so each task gets a fresh process
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(_task, task) for task in tasks]
        for count, future in enumerate(as_completed(futures), start=1):
            print(progress_line(future.result(), count, len(tasks)), file=sys.stderr, flush=True)
        results = [future.result() for future in futures]
    status = 0
    for corner in corners:
        log_name = f"{Path(output).stem}.log" if output else "characterise.log"
        log_path = library_path(corner, kit_name).parent / log_name
        log_path.parent.mkdir(parents=True, exist_ok=True)
        with log_path.open("w") as handle:
            def log(text, handle=handle):
                handle.write(text + "\n")
                print(text, file=sys.stderr, flush=True)

            log(f"command: {command}")
            try:
                _, _, _, failed = write_corner(corner, [result for result in results if result["corner"] == corner],
                                               command, output, log, kit_name, pending.listed_cells(pending_rows, corner))
            except (kit.KitError, liberty.LibertyError) as error:
                log(f"corner {corner}: {error}")
                status = 1
                continue
        if failed:
            status = 1
    return status


def main(argv=None):
    from adpole.cli import Once, Parser

    parser = Parser(prog="python -m adpole.characterise")
    parser.add_argument("--kit", choices=list(LIBRARIES), default=kit.KIT, action=Once)
    parser.add_argument("--corners", nargs="+", required=True, action=Once,
                        help="CI corners (tt ss ff, typ slow fast), corners by the kit's own name, or all of them")
    parser.add_argument("--cells", nargs="+", choices=[cell for _, cells in LIBRARIES.values() for cell in cells])
    parser.add_argument("--no-cache", action="store_true")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--output", help="write the library here instead of build/lib/CORNER (one corner only)")
    parser.add_argument("--pending", default=str(PENDING),
                        help="pending list whose NAME:liberty:CELL/CORNER/present rows name cells to leave out")
    args = parser.parse_args(argv)
    _, kit_cells = LIBRARIES[args.kit]
    try:
        corners = kit.corner_names(args.kit, args.corners)
    except kit.KitError as error:
        parser.error(str(error))
    cells = args.cells or list(kit_cells)
    other = [cell for cell in cells if cell not in kit_cells]
    if other:
        parser.error(f"cell {', '.join(other)} is not one of the cells characterised for kit {args.kit}")
    if args.output and len(corners) != 1:
        parser.error("--output takes exactly one corner")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        rows = pending.read(args.pending)
    except OSError as error:
        parser.error(f"cannot read the pending list {args.pending}: {error.strerror}")
    except ValueError as error:
        parser.error(str(error))
    return run(corners, cells, not args.no_cache, args.jobs, args.output, kit_name=args.kit, pending_rows=rows)


if __name__ == "__main__":
    sys.exit(main())
