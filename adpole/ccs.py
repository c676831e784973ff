import math
import re
from dataclasses import dataclass, field

import numpy as np

from adpole import kit, measure

EDGES = ("rise", "fall")
MOST_POINTS = 40
FIDELITY = 0.005
# points are added to a fifth of the fidelity bound, so that sampling leaves the slew check most of its margin
SAMPLING = FIDELITY / 5
# the last point is sampled to half of SETTLED, so that OpenSTA's rail at the last point is never a step back
END_SHARE = 0.5
SETTLED = 0.001
CHARGE_BOUND = 0.01
TIMING_RELATIVE = 0.01
TIMING_FLOOR = 1e-12
TEMPLATE = "ccs_current"
GROUPS = {edge: f"output_current_{edge}" for edge in EDGES}


class CcsError(Exception):
    pass


@dataclass
class Vector:
    """Output current of one edge at one grid point, on the time origin of its reference_time.

    currents are positive into the load on a rising output and negative on a falling one. excursion is how far
    the output was pushed past its starting rail before the vector starts, in volts, which the vector leaves out.
    """
    edge: str
    slew: float
    load: float
    reference_time: float
    times: list
    currents: list
    swing: float
    excursion: float = 0.0
    fidelity: float = 0.0


def polarity(edge) -> int:
    """Sign of the current written for an output edge: into the load on a rise, out of it on a fall."""
    return 1 if edge == "rise" else -1


# vector of one edge from a transient

def extract(time, voltage, current, begin, end, reference, swing, load, edge, slew) -> Vector:
    """The vector of the output edge inside [begin, end], with times and reference_time counted from begin.

    The vector starts where the output last leaves its starting rail before it is half way, so that a voltage
    rebuilt from zero there is the output's own, and ends where the output comes within SETTLED of the swing
    from its final rail. Its times are the fewest of the run's own time points, up to MOST_POINTS, whose rebuilt
    voltage stays within FIDELITY of the swing of the simulated one.
    """
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is not rise or fall")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time.shape == voltage.shape == current.shape) or time.ndim != 1:
        raise ValueError(f"time, voltage and current differ in shape: {time.shape}, {voltage.shape}, {current.shape}")
    if not (load > 0 and swing > 0):
        raise ValueError(f"load {load!r} F and swing {swing!r} V must be positive")
    inside = (time >= begin) & (time <= end)
    t = time[inside]
    sign = 1 if edge == "rise" else -1
    level = voltage[inside] if sign > 0 else swing - voltage[inside]
    flow = sign * current[inside]
    if t.size < 3 or not (np.isfinite(level).all() and np.isfinite(flow).all()):
        raise measure.MissingTime(f"the {edge} window holds {t.size} points or a value that is not finite")

    # start where the output last leaves its starting rail before the half swing
    half = np.nonzero(level >= swing / 2)[0]
    if half.size == 0 or half[0] == 0:
        raise measure.MissingTime(f"the output does not cross half its swing inside the {edge} window")
    below = np.nonzero(level[:half[0]] < 0.0)[0]
    if below.size:
        k = int(below[-1])
        first = t[k] - level[k] * (t[k + 1] - t[k]) / (level[k + 1] - level[k])
        excursion = float(-np.min(level[:k + 1]))
    else:
        first, excursion = t[0], 0.0

    # end within SETTLED of the final rail
    near = np.nonzero((level >= swing * (1 - SETTLED)) & (np.arange(t.size) >= half[0]))[0]
    if near.size == 0:
        raise measure.MissingTime(f"the output does not come within {SETTLED:.1%} of its final rail inside the "
                                  f"{edge} window")
    e = int(near[0])
    target = swing * (1 - SETTLED)
    last = t[e - 1] + (target - level[e - 1]) * (t[e] - t[e - 1]) / (level[e] - level[e - 1])

    dense_time = np.concatenate([[first], t[(t > first) & (t < last)], [last]])
    dense_flow = np.interp(dense_time, t, flow)
    dense_level = np.interp(dense_time, t, level)
    if below.size:
        dense_level[0] = 0.0
    chosen = _choose(dense_time, dense_flow, dense_level, load, swing)

    # a point on a brief reversal of the current, such as the kick of the input ramp's end, is dropped
    # where it makes the rebuilt voltage step back, because OpenSTA looks times up by voltage
    while True:
        kept = _rebuild(dense_time[chosen], dense_flow[chosen], load)
        back = np.nonzero(np.diff(kept) < 0)[0]
        if not back.size:
            break
        pair = [index for index in (int(back[0]), int(back[0]) + 1) if 0 < index < len(chosen) - 1]
        if not pair:
            break
        chosen.pop(min(pair, key=lambda index: dense_flow[chosen[index]]))

    # OpenSTA puts the last point on the rail, so the vector ends where its own voltage first comes within
    # SETTLED of the rail, which keeps that point from stepping back when the trapezoids gain charge
    if kept[-1] > swing:
        chosen = chosen[:int(np.argmax(kept >= swing * (1 - SETTLED))) + 1]
        kept = kept[:len(chosen)]
    span = (dense_time >= dense_time[chosen[0]]) & (dense_time <= dense_time[chosen[-1]])
    error = float(np.max(np.abs(np.interp(dense_time[span], dense_time[chosen], kept) - dense_level[span])))
    return Vector(edge=edge, slew=slew, load=load, reference_time=reference - begin,
                  times=(dense_time[chosen] - begin).tolist(), currents=(polarity(edge) * dense_flow[chosen]).tolist(),
                  swing=swing, excursion=excursion, fidelity=error / swing)


def _rebuild(times, flow, load):
    times = np.asarray(times, dtype=float)
    flow = np.asarray(flow, dtype=float)
    steps = (flow[1:] + flow[:-1]) / 2 * np.diff(times) / load
    return np.concatenate([[0.0], np.cumsum(steps)])


def _choose(times, flow, level, load, swing):
    """Indices of the time points kept.

    The rebuilt voltage is straight between the points kept, as OpenSTA looks it up. Points are added until it
    is within SAMPLING of the swing and its last point within a share of SETTLED, or until MOST_POINTS are
    held. Each round splits the interval that adds the most error of its own, either charge that its
    straight-line current misses or the bend of the voltage between its ends, where that error is largest.
    """
    chosen = [0, times.size - 1]
    while True:
        kept = _rebuild(times[chosen], flow[chosen], load)
        errors = np.abs(np.interp(times, times[chosen], kept) - level)
        error = float(np.max(errors))
        if (error <= SAMPLING * swing and errors[-1] <= END_SHARE * SETTLED * swing) or len(chosen) >= MOST_POINTS:
            return chosen
        signed = np.interp(times, times[chosen], kept) - level
        line = np.interp(times, times[chosen], flow[chosen])
        gap = np.abs(flow - line)
        area = (gap[1:] + gap[:-1]) / 2 * np.diff(times) / load
        split, largest = None, -1.0
        for a, b in zip(chosen, chosen[1:]):
            if b - a < 2:
                continue
            charge = area[a:b].sum()
            bend = np.abs(signed[a + 1:b] - np.interp(times[a + 1:b], times[[a, b]], signed[[a, b]]))
            if max(charge, bend.max()) > largest:
                largest = max(charge, bend.max())
                split = a + 1 + int(np.argmax(gap[a + 1:b] if charge >= bend.max() else bend))
        if split is None:
            return chosen
        chosen = sorted(chosen + [split])


# checks of one vector

def rebuilt(vector: Vector, forced=True) -> np.ndarray:
    """Voltage from zero at the first time towards the final rail, by trapezoids over the load, as OpenSTA 3.1.0
    rebuilds it, with the last point set to the rail unless forced is False."""
    voltage = _rebuild(vector.times, polarity(vector.edge) * np.asarray(vector.currents, dtype=float), vector.load)
    if forced:
        voltage[-1] = vector.swing
    return voltage


def charge_error(vector: Vector) -> float:
    """Charge of the vector against the load times the swing, from the starting rail to the final one, relative."""
    expected = vector.load * vector.swing
    found = rebuilt(vector, forced=False)[-1] * vector.load
    return abs(found - expected) / expected


def timing(vector: Vector, thresholds: dict) -> tuple:
    """Delay from reference_time and slew of the rebuilt voltage, at the library's thresholds of the output edge."""
    voltage = rebuilt(vector)
    times = np.asarray(vector.times, dtype=float)
    swing = vector.swing

    def towards(percent):
        share = percent / 100
        return share * swing if vector.edge == "rise" else (1 - share) * swing

    edge = vector.edge
    crossing = measure.crossing(times, voltage, towards(thresholds[f"output_threshold_pct_{edge}"]), True, times[0])
    low, high = sorted((towards(thresholds[f"slew_lower_threshold_pct_{edge}"]),
                        towards(thresholds[f"slew_upper_threshold_pct_{edge}"])))
    slew = measure.transition(times, voltage, low, high, True, times[0], thresholds["slew_derate_from_library"])
    return crossing - vector.reference_time, slew


def timing_ratio(found, table) -> float:
    return abs(found - table) / max(TIMING_RELATIVE * abs(table), TIMING_FLOOR)


def monotonic(vector: Vector) -> bool:
    return bool(np.all(np.diff(rebuilt(vector)) >= 0.0))


def check(vector: Vector, delay, slew, thresholds) -> dict:
    """Figures of the checks against the NLDM delay and slew of the same grid point, with a line for each miss."""
    figures = {"charge": charge_error(vector), "monotonic": monotonic(vector), "fidelity": vector.fidelity}
    try:
        found_delay, found_slew = timing(vector, thresholds)
        figures["delay"] = timing_ratio(found_delay, delay)
        figures["slew"] = timing_ratio(found_slew, slew)
    except measure.MissingTime as error:
        figures["delay"] = figures["slew"] = math.inf
        figures["timing"] = str(error)
    misses = []
    if not figures["charge"] <= CHARGE_BOUND:
        misses.append(f"charge {figures['charge']:.3%} off the load times the swing, bound {CHARGE_BOUND:.0%}")
    for name in ("delay", "slew"):
        if not figures[name] <= 1.0:
            misses.append(f"rebuilt {name} {figures[name]:.3f} of max({TIMING_RELATIVE:.0%}, "
                          f"{TIMING_FLOOR * 1e12:g} ps) from the NLDM entry" + (f" ({figures['timing']})"
                                                                                 if "timing" in figures else ""))
    if not figures["monotonic"]:
        misses.append("rebuilt voltage not monotonic")
    if not vector.fidelity <= FIDELITY:
        misses.append(f"rebuilt voltage {vector.fidelity:.3%} of the swing off the simulated one in "
                      f"{len(vector.times)} points, bound {FIDELITY:.1%}")
    figures["misses"] = misses
    return figures


# Liberty groups

def _numbers(values, scale, digits):
    return ", ".join(f"{value / scale:.{digits}g}" for value in values)


def template_lines(indent=4) -> list:
    pad = " " * indent
    return [f'{pad}output_current_template ("{TEMPLATE}") {{', f"{pad}    variable_1 : input_net_transition;",
            f"{pad}    variable_2 : total_output_net_capacitance;", f"{pad}    variable_3 : time;", f"{pad}}}"]


def group_lines(edge, vectors, time_unit, capacitance_unit, current_unit, indent=16) -> list:
    """output_current_rise or output_current_fall of one arc, a vector group per grid point."""
    pad = " " * indent
    lines = [f"{pad}{GROUPS[edge]} () {{"]
    for vector in vectors:
        if vector.edge != edge:
            raise CcsError(f"a {vector.edge} vector is in the {edge} group")
        lines += [f'{pad}    vector ("{TEMPLATE}") {{',
                  f"{pad}        reference_time : {vector.reference_time / time_unit:.9g};",
                  f'{pad}        index_1 ("{vector.slew / time_unit:.10g}");',
                  f'{pad}        index_2 ("{vector.load / capacitance_unit:.10g}");',
                  f'{pad}        index_3 ("{_numbers(vector.times, time_unit, 9)}");',
                  f'{pad}        values ("{_numbers(vector.currents, current_unit, 7)}");',
                  f"{pad}    }}"]
    lines.append(f"{pad}}}")
    return lines


_GROUP = re.compile(r"\b(output_current_(?:rise|fall))\s*\(\s*\)\s*\{")
_VECTOR = re.compile(r"\bvector\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*)\}")


def _closing(text, opening, where):
    """Index of the brace that closes the group opened at text[opening]."""
    try:
        return kit._group_end(text, opening, "the library", where) - 1
    except kit.KitError as error:
        raise CcsError(str(error)) from None


def _list(body, name, where):
    found = re.findall(rf'\b{name}\s*\(\s*"([^"]*)"\s*\)\s*;', body)
    if len(found) != 1:
        raise CcsError(f"{where} has {len(found)} {name} lines, expected one")
    try:
        values = [float(word) for word in found[0].replace(",", " ").split()]
    except ValueError:
        raise CcsError(f"{where} {name} ({found[0]}) is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CcsError(f"{where} {name} ({found[0]}) is empty or not finite")
    return values


def read_groups(cell_text, cell, units, swing) -> dict:
    """{edge: [Vector]} of every output_current group of a cell's text; a garbled group raises CcsError.

    units holds the library's time, capacitance and current units in SI. excursion and fidelity are not in the
    Liberty and read 0.
    """
    time_unit, capacitance_unit, current_unit = units
    found = {}
    for match in _GROUP.finditer(cell_text):
        edge = match.group(1).rsplit("_", 1)[1]
        where = f"cell {cell} {match.group(1)}"
        if edge in found:
            raise CcsError(f"{where} is written twice")
        end = _closing(cell_text, match.end() - 1, where)
        body = cell_text[match.end():end]
        vectors = []
        for number, vector in enumerate(_VECTOR.finditer(body), 1):
            name = f"{where} vector {number}"
            if vector.group(1) != TEMPLATE:
                raise CcsError(f"{name} names template {vector.group(1)}, not {TEMPLATE}")
            text = vector.group(2)
            references = re.findall(r"\breference_time\s*:\s*([^;]*);", text)
            if len(references) != 1:
                raise CcsError(f"{name} has {len(references)} reference_time lines, expected one")
            try:
                reference = float(references[0])
            except ValueError:
                raise CcsError(f"{name} reference_time ({references[0].strip()}) is not a number") from None
            slew = _list(text, "index_1", name)
            load = _list(text, "index_2", name)
            times = _list(text, "index_3", name)
            values = _list(text, "values", name)
            if len(slew) != 1 or len(load) != 1:
                raise CcsError(f"{name} index_1 and index_2 must hold one value each")
            if len(values) != len(times) or len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
                raise CcsError(f"{name} holds {len(values)} values on {len(times)} times, which must rise")
            vectors.append(Vector(edge=edge, slew=slew[0] * time_unit, load=load[0] * capacitance_unit,
                                  reference_time=reference * time_unit,
                                  times=[value * time_unit for value in times],
                                  currents=[value * current_unit for value in values], swing=swing))
        if not vectors:
            raise CcsError(f"{where} holds no vector group")
        if body.count("{") != len(vectors):
            raise CcsError(f"{where} holds a group that is not a vector")
        found[edge] = vectors
    return found


@dataclass
class ArcReport:
    """Check figures of one arc (a cell's output edge) at one corner, worst over its grid."""
    cell: str
    edge: str
    points: int = 0
    charge: float = 0.0
    delay: float = 0.0
    slew: float = 0.0
    fidelity: float = 0.0
    monotonic: bool = True
    most_points: int = 0
    excursion: float = 0.0
    misses: list = field(default_factory=list)

    def line(self, corner) -> str:
        return (f"ccs {self.cell}/{corner} {self.edge}: {self.points} vectors, up to {self.most_points} points, "
                f"charge {self.charge:.3%}, delay {self.delay:.3f} and slew {self.slew:.3f} of the bound, "
                f"{'monotonic' if self.monotonic else 'NOT monotonic'}, fidelity {self.fidelity:.3%} of the swing, "
                f"excursion left out up to {self.excursion * 1e3:.2f} mV")


def check_arc(cell, edge, vectors, index_1, index_2, tables, thresholds, records=None) -> ArcReport:
    """Every vector of one arc against the NLDM tables of its grid, the whole grid present exactly once.

    records maps grid indices (i, j) to the excursion and fidelity that extraction found, which the Liberty
    does not carry.
    """
    report = ArcReport(cell, edge)
    delay_table = np.asarray(tables[f"cell_{edge}"], dtype=float)
    slew_table = np.asarray(tables[f"{edge}_transition"], dtype=float)
    grid = {}
    for vector in vectors:
        i = _position(index_1, vector.slew)
        j = _position(index_2, vector.load)
        if i is None or j is None:
            report.misses.append(f"vector at {vector.slew * 1e12:.4g} ps, {vector.load * 1e15:.4g} fF is off the grid")
            continue
        if (i, j) in grid:
            report.misses.append(f"two vectors at {vector.slew * 1e12:.4g} ps, {vector.load * 1e15:.4g} fF")
            continue
        grid[(i, j)] = vector
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            where = f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF"
            if (i, j) not in grid:
                report.misses.append(f"no vector at {where}")
                continue
            vector = grid[(i, j)]
            for name, value in (records or {}).get((i, j), {}).items():
                setattr(vector, name, value)
            figures = check(vector, delay_table[i, j], slew_table[i, j], thresholds)
            report.points += 1
            report.charge = max(report.charge, figures["charge"])
            report.delay = max(report.delay, figures["delay"])
            report.slew = max(report.slew, figures["slew"])
            report.fidelity = max(report.fidelity, figures["fidelity"])
            report.monotonic = report.monotonic and figures["monotonic"]
            report.most_points = max(report.most_points, len(vector.times))
            report.excursion = max(report.excursion, vector.excursion)
            report.misses += [f"{miss} at {where}" for miss in figures["misses"]]
    return report


def _position(axis, value):
    for index, point in enumerate(axis):
        if math.isclose(point, value, rel_tol=1e-6, abs_tol=0.0):
            return index
    return None


# the vectors of a written library

def cell_texts(text) -> dict:
    """{cell name: the text of its group} of a whole library."""
    found = {}
    for match in re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text, re.MULTILINE):
        found[match.group(1)] = text[match.start():_closing(text, match.end() - 1, f"cell {match.group(1)}") + 1]
    return found


def check_library(text, cells, units, thresholds, swing, records) -> tuple:
    """(reports, misses) of every arc of the cells whose vectors the library should hold.

    cells are CellModels with their NLDM tables and the edges they carry vectors for. records maps
    (cell, edge) to the extraction figures of each grid point. A cell whose text is missing, or an expected
    group that is absent or garbled, is a miss of that arc.
    """
    texts = cell_texts(text)
    reports, misses = [], {}
    for cell in cells:
        if not cell.vectors:
            continue
        try:
            if cell.name not in texts:
                raise CcsError(f"the library has no cell {cell.name}")
            groups = read_groups(texts[cell.name], cell.name, units, swing)
        except CcsError as error:
            for edge in cell.vectors:
                misses[(cell.name, edge)] = [str(error)]
            continue
        for edge in cell.vectors:
            if edge not in groups:
                misses[(cell.name, edge)] = [f"cell {cell.name} has no {GROUPS[edge]} group"]
                continue
            report = check_arc(cell.name, edge, groups[edge], cell.index_1, cell.index_2, cell.tables, thresholds,
                               records.get((cell.name, edge)))
            reports.append(report)
            if report.misses:
                misses[(cell.name, edge)] = report.misses
        for edge in groups:
            if edge not in cell.vectors:
                misses[(cell.name, edge)] = [f"cell {cell.name} holds a {GROUPS[edge]} group that was left out"]
    return reports, misses
