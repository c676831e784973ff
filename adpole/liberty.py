import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from adpole import ccs, kit

LEF = kit.SKY130.cell_lef

SIMPLE = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "default_operating_conditions",
    *kit.HEADER_NUMBERS,
)
COMPLEX = ("technology", "capacitive_load_unit")
THRESHOLDS = tuple(name for name in kit.HEADER_NUMBERS if name.endswith(("_rise", "_fall")))

# supply settings of the decks: a pin's voltage from the voltage_map, or a rail or ground pin of a kit whose
# Liberty has none
SUPPLY_KINDS = ("voltage_map", "rail", "ground")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(Exception):
    pass


# kit header

@dataclass
class Header:
    path: Path
    sha256: str
    simple: dict
    complex: dict
    voltage_map: list
    operating_conditions: str
    operating_conditions_body: list
    description: kit.Kit = kit.SKY130

    def number(self, name) -> float:
        text = self.simple[name].strip('"')
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.path}: {name} value {text!r} is not a number") from None

    def unit(self, name, suffix) -> float:
        """SI value of a unit such as time_unit "1ns" (suffix s) or leakage_power_unit "1nW" (suffix w)."""
        text = self.simple[name].strip('"').lower()
        match = re.fullmatch(r"([0-9.]+)\s*([fpnum]?)" + suffix, text)
        if not match:
            raise LibertyError(f"{self.path}: {name} {text!r} is not a number and a unit of {suffix}")
        return float(match.group(1)) * kit.PREFIXES[match.group(2)]

    @property
    def capacitance_unit(self) -> float:
        match = re.fullmatch(r'\s*([0-9.eE+-]+)\s*,\s*"?([fpnum]?)f"?\s*', self.complex["capacitive_load_unit"].lower())
        if not match:
            raise LibertyError(f"{self.path}: capacitive_load_unit ({self.complex['capacitive_load_unit']}) "
                               "is not (number, unit)")
        return float(match.group(1)) * kit.PREFIXES[match.group(2)]

    @property
    def voltages(self) -> dict:
        found = {}
        for arguments in self.voltage_map:
            name, _, value = arguments.partition(",")
            try:
                found[name.strip().strip('"')] = float(value)
            except ValueError:
                raise LibertyError(f"{self.path}: voltage_map ({arguments}) is not (name, voltage)") from None
        return found

    @property
    def temperature(self) -> float:
        return _condition(self, "temperature")

    @property
    def voltage(self) -> float:
        return _condition(self, "voltage")


def _condition(header, name):
    values = [line for line in header.operating_conditions_body if re.match(rf"{name}\s*:", line)]
    if len(values) != 1:
        raise LibertyError(f"{header.path}: operating_conditions ({header.operating_conditions}) "
                           f"has {len(values)} {name} attributes, expected one")
    text = values[0].split(":", 1)[1].strip().rstrip(";").strip()
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{header.path}: operating_conditions {name} {text!r} is not a number") from None


def _header_text(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"cannot read kit Liberty {path}: {error.strerror}") from None
    text = data.decode("utf-8", errors="replace")
    first = kit.FIRST_CELL.search(text)
    if first is None:
        raise LibertyError(f"{path}: no cell group found, so the header has no end")
    return text[:first.start()], hashlib.sha256(data).hexdigest()


def read_header(path, description: kit.Kit = kit.SKY130) -> Header:
    """The header statements that the written library repeats, as raw text of the kit's Liberty.

    The kit's description says which of technology and voltage_map the header holds, and one that is missing or
    present against it is an error.
    """
    path = Path(path)
    text, digest = _header_text(path)
    simple = {}
    for name in SIMPLE:
        found = re.findall(rf"^\s*{name}\s*:\s*(.*?)\s*;\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise LibertyError(f"{path}: library header has {len(found)} {name} attributes, expected one")
        simple[name] = found[0]
    complex_values = {}
    for name in COMPLEX:
        found = re.findall(rf"^\s*{name}\s*\((.*?)\)\s*;\s*$", text, re.MULTILINE)
        expected = 1 if name in description.header_groups else 0
        if len(found) != expected:
            raise LibertyError(f"{path}: library header has {len(found)} {name} attributes, kit {description.name} "
                               f"expects {'one' if expected else 'none'}")
        if found:
            complex_values[name] = found[0]
    voltage_map = re.findall(r"^\s*voltage_map\s*\((.*?)\)\s*;\s*$", text, re.MULTILINE)
    if description.rails_from == "voltage_map" and not voltage_map:
        raise LibertyError(f"{path}: library header has no voltage_map")
    if description.rails_from != "voltage_map" and voltage_map:
        raise LibertyError(f"{path}: library header has {len(voltage_map)} voltage_map attributes, kit "
                           f"{description.name} expects none and takes its rail from operating_conditions")

    # operating conditions named by default_operating_conditions
    name = simple["default_operating_conditions"].strip('"')
    opening = list(re.finditer(rf'^\s*operating_conditions\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.MULTILINE))
    if len(opening) != 1:
        raise LibertyError(f"{path}: operating_conditions ({name}) is defined {len(opening)} times, expected once")
    close = text.find("}", opening[0].end())
    if close == -1 or "{" in text[opening[0].end():close]:
        raise LibertyError(f"{path}: operating_conditions ({name}) is not a closed group of attributes")
    body = [line.strip() for line in text[opening[0].end():close].splitlines() if line.strip()]

    header = Header(path, digest, simple, complex_values, voltage_map, name, body, description)
    for key in description.supply_pins if description.rails_from == "voltage_map" else ():
        if key not in header.voltages:
            raise LibertyError(f"{path}: voltage_map has no {key}")
    for key in ("process", "voltage", "temperature"):
        _condition(header, key)
    return header


def kit_header(corner, kit_name=kit.KIT, pdk_root=None) -> Header:
    """The header of the kit's Liberty of a corner."""
    description = kit.describe(kit_name)
    found = description.corner(corner)
    return read_header(kit.kit_root(kit_name, pdk_root) / description.liberty_dir / found.liberty, description)


def supply_voltages(used) -> dict:
    """{pin: volts} of every supply pin that the decks feed, in deck order."""
    found = {}
    for key, value in used.items():
        kind, _, pin = key.partition(" ")
        if kind in SUPPLY_KINDS and pin:
            found[pin] = value
    return found


def _supply_roles(used) -> dict:
    return {key.partition(" ")[2]: key.partition(" ")[0] for key in used if key.partition(" ")[0] in SUPPLY_KINDS}


def match_header(header: Header, used: dict) -> None:
    """Raise when a setting the decks used differs from what the header says, naming both."""
    description = header.description
    expected = {name: header.number(name) for name in THRESHOLDS + ("slew_derate_from_library",)}
    wrong = []
    if description.rails_from == "voltage_map":
        expected |= {f"voltage_map {name}": header.voltages[name] for name in description.supply_pins}
        related = {"related_power": description.related_power, "related_ground": description.related_ground}
    else:
        # the rail pins are at the operating_conditions voltage, the ground pins at 0 V
        roles = _supply_roles(used)
        expected |= {f"{role} {pin}": header.voltage if role == "rail" else 0.0
                     for pin, role in roles.items() if role in ("rail", "ground")}
        related = {}
        for name, role in (("related_power", "rail"), ("related_ground", "ground")):
            if roles.get(used.get(name)) != role:
                wrong.append(f"{name}: the decks used {used.get(name)!r}, which is not a {role} pin of theirs")
        if not any(role == "rail" for role in roles.values()) or not any(role == "ground" for role in roles.values()):
            wrong.append("supplies: the decks record no rail pin and ground pin")
    for name, said in related.items():
        if used.get(name) != said:
            wrong.append(f"{name}: the decks used {used.get(name)!r}, kit {description.name} has {said!r}")
    for key in used:
        if key.partition(" ")[0] in SUPPLY_KINDS and key not in expected:
            wrong.append(f"{key}: the decks used {used[key]:g}, the header of {header.path} has no value for it")
    expected["temperature"] = header.number("nom_temperature")
    expected["operating_conditions temperature"] = header.temperature
    for name, said in expected.items():
        key = "temperature" if name.startswith("operating_conditions") else name
        if key not in used:
            wrong.append(f"{name}: the decks record no value, the header says {said:g}")
        elif not math.isclose(used[key], said, rel_tol=1e-9, abs_tol=1e-12):
            wrong.append(f"{name}: the decks used {used[key]:g}, the header of {header.path} says {said:g}")
    if wrong:
        raise LibertyError("the header does not match the characterisation:\n  " + "\n  ".join(wrong))


# kit grid and area

def _cell_text(text, cell, path):
    pattern = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', re.MULTILINE)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise LibertyError(f"{path}: cell {cell} is defined {len(found)} times, expected once")
    depth = 0
    for index in range(found[0].end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[found[0].start():index + 1]
    raise LibertyError(f"{path}: cell {cell} group is not closed")


def _index(group_text, number, where):
    found = re.findall(rf'index_{number}\s*\(\s*"([^"]*)"\s*\)', group_text)
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} index_{number} lines, expected one")
    try:
        values = [float(word) for word in found[0].replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where} index_{number} ({found[0]}) is not a list of numbers") from None
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise LibertyError(f"{where} index_{number} ({found[0]}) is not a rising list of positive numbers")
    return values


def read_grid(path, cell, header: Header | None = None):
    """index_1 (s) and index_2 (F) of the cell's delay and transition tables in the kit's Liberty."""
    path = Path(path)
    header = header or read_header(path)
    text = path.read_text(errors="replace")
    body = _cell_text(text, cell, path)
    grids = set()
    for name in TIMING_TABLES:
        tables = re.findall(rf"\b{name}\s*\(\s*\"?\w*\"?\s*\)\s*\{{([^}}]*)\}}", body)
        if len(tables) != 1:
            raise LibertyError(f"{path}: cell {cell} has {len(tables)} {name} tables, expected one")
        where = f"{path}: cell {cell} {name}"
        grids.add((tuple(_index(tables[0], 1, where)), tuple(_index(tables[0], 2, where))))
    if len(grids) != 1:
        raise LibertyError(f"{path}: the delay and transition tables of {cell} do not share one grid")
    first, second = grids.pop()
    time_unit = header.unit("time_unit", "s")
    capacitance_unit = header.capacitance_unit
    return [value * time_unit for value in first], [value * capacitance_unit for value in second]


def read_area(path, cell) -> float:
    """Area in square microns from SIZE W BY H of the cell's MACRO in the kit's LEF."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read LEF {path}: {error.strerror}") from None
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise LibertyError(f"{path}: MACRO {cell} not found")
    size = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if len(size) != 1:
        raise LibertyError(f"{path}: MACRO {cell} has {len(size)} SIZE statements, expected one")
    return float(size[0][0]) * float(size[0][1])


# writer

@dataclass
class CellModel:
    name: str
    inverting: bool
    area: float
    index_1: list
    index_2: list
    tables: dict
    rise_capacitance: float
    fall_capacitance: float
    leakage: dict
    settings: dict
    notes: list = field(default_factory=list)
    vectors: dict = field(default_factory=dict)

    @property
    def output(self):
        return "Y" if self.inverting else "X"


def check_cell(cell: CellModel) -> None:
    """Shape and sign of every value that goes into the library."""
    for axis in ("index_1", "index_2"):
        values = getattr(cell, axis)
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise LibertyError(f"{cell.name}: {axis} ({values!r}) is not a list of numbers") from None
        if (values.ndim != 1 or values.size < 2 or not np.isfinite(values).all() or (values <= 0).any()
                or (np.diff(values) <= 0).any()):
            raise LibertyError(f"{cell.name}: {axis} ({values.tolist()}) is not a rising list of two or more "
                               "positive numbers")
    shape = (len(cell.index_1), len(cell.index_2))
    for name in TIMING_TABLES + POWER_TABLES:
        if name not in cell.tables:
            raise LibertyError(f"{cell.name}: no {name} table")
        values = np.asarray(cell.tables[name], dtype=float)
        if values.shape != shape:
            raise LibertyError(f"{cell.name}: {name} has shape {values.shape}, the grid is {shape}")
        if not np.isfinite(values).all():
            raise LibertyError(f"{cell.name}: {name} holds a value that is missing or not finite")
        if name.endswith("transition") and (values <= 0).any():
            raise LibertyError(f"{cell.name}: {name} holds a transition of zero or less")
    for name in ("rise_capacitance", "fall_capacitance"):
        value = getattr(cell, name)
        if not (value is not None and math.isfinite(value) and value > 0):
            raise LibertyError(f"{cell.name}: {name} is {value}, it must be a positive number")
    for when in ("A", "!A"):
        value = cell.leakage.get(when)
        if not (value is not None and math.isfinite(value) and value >= 0):
            raise LibertyError(f"{cell.name}: leakage when {when} is {value}, it must not be negative or missing")
    if not (math.isfinite(cell.area) and cell.area > 0):
        raise LibertyError(f"{cell.name}: area {cell.area} is not positive")


def _number(value, scale):
    return f"{value / scale:.10g}"


def _numbers(values, scale):
    return ", ".join(_number(value, scale) for value in values)


def _exact(value, scale):
    return f"{value / scale:.17g}"


def default_max_transition(cells: list) -> float:
    """The smallest of the cells' largest index_1, in seconds, so that no cell is timed past its own grid."""
    if not cells:
        raise LibertyError("no cell to take default_max_transition from")
    return min(float(cell.index_1[-1]) for cell in cells)


def _table(kind, template, index_1, index_2, values, time_unit, capacitance_unit, scale, indent):
    pad = " " * indent
    rows = [f'"{_numbers(row, scale)}"' for row in np.asarray(values, dtype=float)]
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}    index_1 ("{_numbers(index_1, time_unit)}");',
             f'{pad}    index_2 ("{_numbers(index_2, capacitance_unit)}");',
             f"{pad}    values ({rows[0]}" + "".join(f", \\\n{pad}            {row}" for row in rows[1:]) + ");",
             f"{pad}}}"]
    return lines


def supply_plan(header: Header, cells: list):
    """The voltage_map entries, pg_pins and related pins that the library writes, from the cells' decks.

    A kit whose Liberty has a voltage_map gives its own entries and the pg_pins of its description. Otherwise the
    library maps each supply pin of the decks to its voltage, and the rail pin is primary_power and the ground pin
    primary_ground.
    """
    if not cells:
        raise LibertyError("no cell to take the supply pins from")
    plans = {(tuple(supply_voltages(cell.settings).items()), cell.settings.get("related_power"),
              cell.settings.get("related_ground")) for cell in cells}
    if len(plans) != 1:
        raise LibertyError(f"the cells were characterised with {len(plans)} different supply settings, not one")
    supplies, related_power, related_ground = plans.pop()
    description = header.description
    if description.rails_from == "voltage_map":
        voltage_map = list(header.voltage_map)
        if description.vdd_from:
            voltage_map.append(f'"VDD", {header.voltages[description.vdd_from]:.10f}')
        return voltage_map, description.pg_pins, related_power, related_ground
    roles = _supply_roles(cells[0].settings)
    voltage_map = [f'"{pin}", {value:.10g}' for pin, value in supplies]
    pg_pins = tuple((pin, "primary_power" if roles[pin] == "rail" else "primary_ground", ()) for pin, _ in supplies)
    return voltage_map, pg_pins, related_power, related_ground


def library_text(name, corner: kit.Corner, header: Header, cells: list, command: str, notes=()) -> str:
    """The whole library, header statements as the kit's Liberty has them."""
    for cell in cells:
        check_cell(cell)
        match_header(header, cell.settings)
    description = header.description
    voltage_map, pg_pins, related_power, related_ground = supply_plan(header, cells)
    time_unit = header.unit("time_unit", "s")
    capacitance_unit = header.capacitance_unit
    voltage_unit = header.unit("voltage_unit", "v")
    current_unit = header.unit("current_unit", "a")
    leakage_unit = header.unit("leakage_power_unit", "w")
    energy_unit = capacitance_unit * voltage_unit ** 2

    comment = [f"generated by {command}",
               f"corner {corner.name}: models section {corner.section}, {corner.temp:g} C, header statements from "
               f"{header.path} (sha256 {header.sha256})"]
    if kit.extrapolated(corner):
        low, high = kit.TEMPERATURE_RANGE
        comment.append(f"extrapolated: temperature {corner.temp:g} C lies outside {low:g} to {high:g} C")
    comment += list(notes)
    lines = ["/* " + comment[0]] + [f"   {line}" for line in comment[1:]]
    lines[-1] += " */"

    lines.append(f'library ("{name}") {{')
    if "technology" in header.complex:
        lines.append(f"    technology ({header.complex['technology']});")
    lines.append(f"    delay_model : {header.simple['delay_model']};")
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f"    {key} : {header.simple[key]};")
    lines.append(f"    capacitive_load_unit ({header.complex['capacitive_load_unit']});")
    for key in kit.HEADER_NUMBERS:
        lines.append(f"    {key} : {header.simple[key]};")
    lines.append(f"    default_max_transition : {_number(default_max_transition(cells), time_unit)};")
    lines.append(f"    default_operating_conditions : {header.simple['default_operating_conditions']};")
    lines.append(f'    operating_conditions ("{header.operating_conditions}") {{')
    lines += [f"        {line}" for line in header.operating_conditions_body]
    lines.append("    }")
    lines += [f"    voltage_map ({arguments});" for arguments in voltage_map]

    # one template of each grid shape, the indices given in every table
    shapes = sorted({(len(cell.index_1), len(cell.index_2)) for cell in cells})
    for rows, columns in shapes:
        for kind, prefix in (("lu_table_template", "delay"), ("power_lut_template", "energy")):
            lines += [f'    {kind} ("{prefix}_{rows}x{columns}") {{',
                      '        variable_1 : input_net_transition;' if prefix == "delay" else
                      '        variable_1 : input_transition_time;',
                      '        variable_2 : total_output_net_capacitance;',
                      f'        index_1 ("{", ".join(str(k + 1) for k in range(rows))}");',
                      f'        index_2 ("{", ".join(str(k + 1) for k in range(columns))}");',
                      "    }"]
    if any(cell.vectors for cell in cells):
        lines += ccs.template_lines()

    for cell in cells:
        shape = f"{len(cell.index_1)}x{len(cell.index_2)}"
        leakage = {when: cell.leakage[when] / leakage_unit for when in ("A", "!A")}
        lines += ["", f'    cell ("{cell.name}") {{']
        lines += [f"        /* {note} */" for note in cell.notes]
        lines.append(f"        area : {cell.area:.10g};")
        if description.always_on:
            lines.append('        always_on : "true";')
        lines.append(f"        cell_leakage_power : {(leakage['A'] + leakage['!A']) / 2:.7g};")
        for when in ("A", "!A"):
            lines += ["        leakage_power () {", f'            when : "{when}";',
                      f"            value : {leakage[when]:.7g};", "        }"]
        for pin, pg_type, links in pg_pins:
            lines += [f'        pg_pin ("{pin}") {{', f'            voltage_name : "{pin}";',
                      f'            pg_type : "{pg_type}";']
            lines += [f'            {attribute} : "{value}";' for attribute, value in links]
            lines.append("        }")

        # limits at the edge of the characterised grid
        max_transition = _number(cell.index_1[-1], time_unit)
        max_capacitance = _number(cell.index_2[-1], capacitance_unit)
        mean = (cell.rise_capacitance + cell.fall_capacitance) / 2
        lines += ['        pin ("A") {', '            direction : "input";',
                  f"            capacitance : {_exact(mean, capacitance_unit)};",
                  f"            rise_capacitance : {_exact(cell.rise_capacitance, capacitance_unit)};",
                  f"            fall_capacitance : {_exact(cell.fall_capacitance, capacitance_unit)};",
                  f"            max_transition : {max_transition};",
                  f'            related_power_pin : "{related_power}";',
                  f'            related_ground_pin : "{related_ground}";', "        }"]
        function = "(!A)" if cell.inverting else "(A)"
        lines += [f'        pin ("{cell.output}") {{', '            direction : "output";',
                  f'            function : "{function}";']
        if description.power_down_function:
            lines.append(f'            power_down_function : "{description.power_down_function}";')
        lines += [f"            max_capacitance : {max_capacitance};",
                  f"            max_transition : {max_transition};",
                  f'            related_power_pin : "{related_power}";',
                  f'            related_ground_pin : "{related_ground}";',
                  "            timing () {", '                related_pin : "A";',
                  f'                timing_sense : {"negative_unate" if cell.inverting else "positive_unate"};',
                  "                timing_type : combinational;"]
        for kind in TIMING_TABLES:
            lines += _table(kind, f"delay_{shape}", cell.index_1, cell.index_2, cell.tables[kind],
                            time_unit, capacitance_unit, time_unit, 16)
        for edge in ccs.EDGES:
            if edge in cell.vectors:
                lines += ccs.group_lines(edge, cell.vectors[edge], time_unit, capacitance_unit, current_unit)
        lines += ["            }", "            internal_power () {", '                related_pin : "A";']
        for kind in POWER_TABLES:
            lines += _table(kind, f"energy_{shape}", cell.index_1, cell.index_2, cell.tables[kind],
                            time_unit, capacitance_unit, energy_unit, 16)
        lines += ["            }", "        }", "    }"]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, name, corner, header, cells, command, notes=()) -> Path:
    text = library_text(name, corner, header, cells, command, notes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".lib.partial")
    temporary.write_text(text)
    temporary.replace(path)
    return path


# interpolation, as the arcs check of signoff reads a table between points

def bilinear(index_1, index_2, values, x, y) -> float:
    """Linear along each axis on the interval holding the point, extended past the ends."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size) or index_1.size < 2 or index_2.size < 2:
        raise ValueError(f"a table of shape {values.shape} does not fit indices of {index_1.size} and {index_2.size}")
    i = min(max(int(np.searchsorted(index_1, x)) - 1, 0), index_1.size - 2)
    j = min(max(int(np.searchsorted(index_2, y)) - 1, 0), index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = values[i, j] + (values[i + 1, j] - values[i, j]) * u
    high = values[i, j + 1] + (values[i + 1, j + 1] - values[i, j + 1]) * u
    return float(low + (high - low) * v)
