import functools
import hashlib
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

TEMPERATURE_RANGE = (-40.0, 125.0)
SIGNAL_PINS = ("A", "X", "Y")

PICO = 1e-12
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


@dataclass(frozen=True)
class Kit:
    """Where one kit keeps what the project reads, and how its cells are supplied.

    rails_from is "voltage_map" when the corner Liberty maps every supply pin, or "operating_conditions" when it
    has no voltage_map: the supply pins are then the ports of supply_cell in the cell netlist that are no signal
    pin, ground_pins are tied to 0 V and the others to the voltage of the Liberty's operating_conditions.
    """
    name: str
    tech_lef: str
    layers: tuple[str, ...]
    cuts: tuple[str, ...]
    models: str
    plain_netlist: str
    cell_lef: str
    liberty_dir: str
    corners: tuple[Corner, ...]
    rails_from: str
    ground_pins: tuple[str, ...]
    supply_pins: tuple[str, ...] = ()
    supply_cell: str = ""
    related_power: str = ""
    related_ground: str = ""
    osdi: tuple[str, ...] = ()
    header_groups: tuple[str, ...] = ("capacitive_load_unit",)
    pg_pins: tuple = ()
    always_on: bool = False
    power_down_function: str = ""
    rc_corner_lefs: tuple = ()
    rcx_rules: tuple = ()
    rcx_metals: tuple = ()
    corner_file: str = ""
    sections: tuple = ()
    vdd_from: str = ""
    spinit: str = ""

    @property
    def corner_table(self) -> dict[str, Corner]:
        return {corner.name: corner for corner in self.corners}

    def corner(self, name: str, pdk_root: str | None = None) -> Corner:
        """A CI corner by its short name, or a shipped corner by the kit's own name, read from its Liberty."""
        table = self.corner_table
        if name in table:
            return table[name]
        if self.corner_file:
            shipped = shipped_table(self.name, pdk_root)
            if name in shipped:
                return shipped[name]
        raise KitError(f"corner {name!r} is not one of {', '.join(table)} of kit {self.name}")


SKY130 = Kit(
    name="sky130A",
    tech_lef="libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    layers=("met2", "met3", "met4"),
    cuts=("via2", "via3"),
    models="libs.tech/combined/sky130.lib.spice",
    plain_netlist="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    cell_lef="libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    liberty_dir="libs.ref/sky130_fd_sc_hd/lib",
    corners=(
        Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
        Corner("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
        Corner("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    ),
    rails_from="voltage_map",
    supply_pins=("KAPWR", "VPWR", "VPB", "VGND", "VNB"),
    ground_pins=("VGND", "VNB"),
    related_power="KAPWR",
    related_ground="VGND",
    header_groups=("technology", "capacitive_load_unit"),
    # supply pins of the lpflow clock cells with their pg_type and bias links
    pg_pins=(
        ("KAPWR", "backup_power", ()),
        ("VGND", "primary_ground", (("related_bias_pin", "VNB"),)),
        ("VNB", "pwell", (("physical_connection", "device_layer"),)),
        ("VPB", "nwell", (("physical_connection", "device_layer"),)),
        ("VPWR", "primary_power", (("related_bias_pin", "VPB"),)),
    ),
    always_on=True,
    power_down_function="(!KAPWR+VGND)",
    # ccs_ceff and prima look the rail up as VDD, which the kit's voltage_map does not name
    vdd_from="KAPWR",
    # the RC-corner tech LEFs, read as thickness samples, and the OpenRCX rules with each layer's metal number
    rc_corner_lefs=(
        ("t_rcmin", "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef"),
        ("t_rcmax", "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef"),
    ),
    rcx_rules=(
        ("nom", "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre"),
        ("min", "libs.tech/openlane/rules.openrcx.sky130A.min.calibre"),
        ("max", "libs.tech/openlane/rules.openrcx.sky130A.max.calibre"),
    ),
    rcx_metals=(("met2", 3), ("met3", 4), ("met4", 5)),
    # a ccsnoise file adds noise models to a corner that has its own file, so it is read as a repeat and skipped
    corner_file=r"sky130_fd_sc_hd__(?P<name>(?P<process>tt|ss|ff)_(?P<temperature>n?[0-9]+)C_(?P<voltage>[0-9]+v[0-9]+))"
                r"(?P<repeat>_ccsnoise)?\.lib",
    sections=(("tt", "tt"), ("ss", "ss"), ("ff", "ff")),
    # the compatibility mode in which the kit's models are meant to be read
    spinit="libs.tech/ngspice/spinit",
)

SG13G2 = Kit(
    name="ihp-sg13g2",
    tech_lef="libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    layers=("Metal2", "Metal3", "Metal4"),
    cuts=("Via2", "Via3"),
    models="libs.tech/ngspice/models/cornerMOSlv.lib",
    plain_netlist="libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    cell_lef="libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    liberty_dir="libs.ref/sg13g2_stdcell/lib",
    corners=(
        Corner("typ", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
        Corner("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
        Corner("fast", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ),
    rails_from="operating_conditions",
    supply_cell="sg13g2_buf_1",
    ground_pins=("VSS",),
    osdi=("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi"),
    corner_file=r"sg13g2_stdcell_(?P<name>(?P<process>typ|slow|fast)_(?P<voltage>[0-9]+p[0-9]+)V_(?P<temperature>m?[0-9]+)C)\.lib",
    sections=(("typ", "mos_tt"), ("slow", "mos_ss"), ("fast", "mos_ff")),
)

KITS = {description.name: description for description in (SKY130, SG13G2)}

# the sky130 names that the stage benches read
KIT = SKY130.name
LAYERS = SKY130.layers
CUTS = SKY130.cuts
TECH_LEF = SKY130.tech_lef
LIBERTY_DIR = SKY130.liberty_dir
MODELS = SKY130.models
PLAIN_NETLIST = SKY130.plain_netlist
CORNERS = SKY130.corner_table
RC_CORNER_LEFS = dict(SKY130.rc_corner_lefs)
RCX_RULES = dict(SKY130.rcx_rules)
RCX_METALS = dict(SKY130.rcx_metals)


class KitError(Exception):
    pass


def describe(kit: str) -> Kit:
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported, only {' and '.join(KITS)} are")
    return KITS[kit]


def kit_root(kit: str = KIT, pdk_root: str | None = None) -> Path:
    describe(kit)
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, so kit {kit} cannot be found")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found: {root} is not a folder")
    return root


def _read_bytes(path) -> bytes:
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def _decode(data: bytes, path) -> str:
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise KitError(f"{path}: not UTF-8 text at byte {error.start}") from None


def sha256(path) -> str:
    return hashlib.sha256(_read_bytes(path)).hexdigest()


@functools.lru_cache(maxsize=64)
def _sha256_stamped(path: str, stamp: tuple) -> str:
    return sha256(path)


def _stamp(path: Path) -> tuple:
    try:
        status = path.stat()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    return (status.st_mtime_ns, status.st_size)


# technology LEF

@dataclass(frozen=True)
class Layer:
    name: str
    rpersq: float
    cap_area: float
    cap_edge: float
    width: float
    thickness: float


@dataclass(frozen=True)
class Tech:
    path: Path
    sha256: str
    layers: dict[str, Layer]
    cuts: dict[str, float]


def _lef_statements(lines, first, last):
    """Split lines[first:last] into ;-terminated statements of (token, line number) pairs."""
    statements = []
    current = []
    for index in range(first, last):
        for token in lines[index].split("#", 1)[0].split():
            if token != ";":
                current.append((token.removesuffix(";"), index + 1))
            if token.endswith(";") and current:
                statements.append(current)
                current = []
    if current:
        statements.append(current)
    return statements


def _lef_blocks(lines, path):
    """Map each LAYER name to the (first, last) line indices of its body."""
    blocks = {}
    index = 0
    while index < len(lines):
        tokens = lines[index].split("#", 1)[0].split()
        # a layer reference inside VIA or VIARULE ends in ';', a definition does not
        if len(tokens) == 2 and tokens[0] == "LAYER":
            name = tokens[1]
            if name in blocks:
                raise KitError(f"{path}:{index + 1}: layer {name} is defined twice")
            end = index + 1
            while end < len(lines) and lines[end].split("#", 1)[0].split() != ["END", name]:
                end += 1
            if end == len(lines):
                raise KitError(f"{path}:{index + 1}: layer {name} has no END {name}")
            blocks[name] = (index + 1, end)
            index = end
        index += 1
    return blocks


def _lef_value(statements, keys, layer, path, kind="layer"):
    """The single finite positive number of the statement that starts with keys, e.g. ("RESISTANCE", "RPERSQ")."""
    attribute = " ".join(keys)
    found = [s for s in statements if tuple(token for token, _ in s[:len(keys)]) == keys]
    if not found:
        raise KitError(f"{path}: {kind} {layer} has no {attribute}")
    if len(found) > 1:
        raise KitError(f"{path}:{found[1][0][1]}: {kind} {layer} has {attribute} more than once")
    statement = found[0]
    line = statement[0][1]
    if len(statement) != len(keys) + 1:
        raise KitError(f"{path}:{line}: {kind} {layer} {attribute} is not a single number")
    text = statement[-1][0]
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{path}:{line}: {kind} {layer} {attribute} value {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}:{line}: {kind} {layer} {attribute} value {text!r} is not finite and positive")
    return value


def _lef_units(lines, path):
    # values are read as pF and ohm, so a UNITS scale other than 1 is refused rather than applied
    start = next((i for i, line in enumerate(lines) if line.split("#", 1)[0].split() == ["UNITS"]), None)
    if start is None:
        return
    end = next((i for i in range(start, len(lines)) if lines[i].split("#", 1)[0].split() == ["END", "UNITS"]), None)
    if end is None:
        raise KitError(f"{path}:{start + 1}: UNITS has no END UNITS")
    for statement in _lef_statements(lines, start + 1, end):
        tokens = [token for token, _ in statement]
        expected = {"CAPACITANCE": "PICOFARADS", "RESISTANCE": "OHMS"}.get(tokens[0])
        if expected and tokens[1:] != [expected, "1"]:
            raise KitError(f"{path}:{statement[0][1]}: UNITS {' '.join(tokens)} is not {tokens[0]} {expected} 1")


def read_tech(path, layers: tuple[str, ...] = LAYERS, cuts: tuple[str, ...] = CUTS) -> Tech:
    path = Path(path)
    data = _read_bytes(path)
    lines = _decode(data, path).splitlines()
    _lef_units(lines, path)
    blocks = _lef_blocks(lines, path)

    def statements(name, kind):
        if name not in blocks:
            raise KitError(f"{path}: layer {name} not found")
        found = _lef_statements(lines, *blocks[name])
        types = [[token for token, _ in s] for s in found if s[0][0] == "TYPE"]
        if types != [["TYPE", kind]]:
            raise KitError(f"{path}: layer {name} TYPE is not {kind}")
        return found

    found_layers = {}
    for name in layers:
        found = statements(name, "ROUTING")
        found_layers[name] = Layer(
            name=name,
            rpersq=_lef_value(found, ("RESISTANCE", "RPERSQ"), name, path),
            cap_area=_lef_value(found, ("CAPACITANCE", "CPERSQDIST"), name, path) * PICO,
            cap_edge=_lef_value(found, ("EDGECAPACITANCE",), name, path) * PICO,
            # the SPACINGTABLE rows also start with WIDTH but sit inside the SPACINGTABLE statement
            width=_lef_value(found, ("WIDTH",), name, path),
            thickness=_lef_value(found, ("THICKNESS",), name, path),
        )

    found_cuts = {name: _lef_value(statements(name, "CUT"), ("RESISTANCE",), name, path, "cut") for name in cuts}
    return Tech(path=path, sha256=hashlib.sha256(data).hexdigest(), layers=found_layers, cuts=found_cuts)


# Liberty

@dataclass(frozen=True)
class Library:
    path: Path
    sha256: str
    time_unit: float
    capacitive_load_unit: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: dict
    voltage_map: dict[str, float]
    pin_capacitance: dict[tuple[str, str], float]
    pin_function: dict[tuple[str, str], str]


HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
)

# rules of the Liberty numbers, positive unless named here
POSITIVE = (lambda value: value > 0, "finite and positive")
NOT_NEGATIVE = (lambda value: value >= 0, "finite and not negative")
FINITE = (lambda value: True, "finite")
PERCENT = (lambda value: 0 < value < 100, "between 0 and 100")
HEADER_RULES = {name: PERCENT for name in HEADER_NUMBERS if "_pct_" in name}
HEADER_RULES["nom_temperature"] = FINITE

FIRST_CELL = re.compile(r"^[ \t]*cell[ \t]*\(", re.MULTILINE)


def _group_end(text, start, path, what):
    """Index just past the brace that closes the group opened at text[start] == '{'."""
    depth = 0
    index = start
    size = len(text)
    while index < size:
        char = text[index]
        if char == '"':
            close = text.find('"', index + 1)
            while close != -1 and text[close - 1] == "\\":
                close = text.find('"', close + 1)
            if close == -1:
                break
            index = close
        elif char == "/" and text.startswith("/*", index):
            close = text.find("*/", index + 2)
            if close == -1:
                break
            index = close + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise KitError(f"{path}: {what} group is not closed")


GROUP_TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}"]|/\*', re.DOTALL)


def _check_groups(text, path):
    """Refuse a Liberty whose braces do not balance, such as a file cut short, naming the line at fault."""
    opened = []
    for token in GROUP_TOKENS.finditer(text):
        mark = token.group()
        if mark == "{":
            opened.append(token.start())
        elif mark == "}":
            if not opened:
                line = text.count("\n", 0, token.start()) + 1
                raise KitError(f"{path}:{line}: this closing brace closes no group")
            opened.pop()
        elif mark in ('"', "/*"):
            line = text.count("\n", 0, token.start()) + 1
            what = "string" if mark == '"' else "comment"
            raise KitError(f"{path}:{line}: {what} is not closed by the end of the file")
    if opened:
        start = opened[-1]
        line = text.count("\n", 0, start) + 1
        head = text[text.rfind("\n", 0, start) + 1:start].strip() or "group"
        raise KitError(f"{path}:{line}: group {head} is not closed by the end of the file")


def _parse(text, path, first_line, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        cause = getattr(error, "e", error)
        where = f"{path}:{first_line + line}" if line is not None else f"{path}"
        raise KitError(f"{where}: {what} does not parse: {cause!r}") from None


def _single(group, name, path, where):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: {where} has no {name}")
    if len(values) > 1:
        raise KitError(f"{path}: {where} has {name} more than once")
    return values[0]


def _number(value, name, path, where, rule=POSITIVE) -> float:
    test, wording = rule
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise KitError(f"{path}: {where} {name} value {value!s} is not a number")
    if not math.isfinite(value) or not test(value):
        raise KitError(f"{path}: {where} {name} value {value!s} is not {wording}")
    return float(value)


def _text(value, name, path, where) -> str:
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value}{value.unit}"
    if isinstance(value, (str, int, float)):
        return str(value)
    raise KitError(f"{path}: {where} {name} value {value!s} is not a string")


def _scaled(text, unit, name, path):
    """Value in SI of a Liberty unit string such as "1ns" (unit "s") or "1pf" (unit "f")."""
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)" + unit + r"\s*", text.lower())
    try:
        value = float(match.group(1)) * PREFIXES[match.group(2)]
    except (AttributeError, ValueError):
        raise KitError(f"{path}: library {name} {text!r} does not parse as a number and unit") from None
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: library {name} {text!r} is not finite and positive")
    return value


def _capacitive_load_unit(library, path):
    value = _single(library, "capacitive_load_unit", path, "library")
    if not isinstance(value, list) or len(value) != 2:
        raise KitError(f"{path}: library capacitive_load_unit {value!s} is not (number, unit)")
    number = _number(value[0], "capacitive_load_unit", path, "library")
    unit = _text(value[1], "capacitive_load_unit", path, "library")
    return number * _scaled("1" + unit, "f", "capacitive_load_unit", path)


def _operating_conditions(library, path):
    name = _text(_single(library, "default_operating_conditions", path, "library"),
                 "default_operating_conditions", path, "library")
    groups = library.get_groups("operating_conditions", name)
    if len(groups) != 1:
        raise KitError(f"{path}: operating_conditions ({name}) named by default_operating_conditions "
                       f"is defined {len(groups)} times")
    where = f"operating_conditions ({name})"
    conditions = {"name": name}
    for key, rule in (("process", POSITIVE), ("voltage", POSITIVE), ("temperature", FINITE)):
        conditions[key] = _number(_single(groups[0], key, path, where), key, path, where, rule)
    return conditions


def _voltage_map(library, path, required=True):
    voltages = {}
    for value in library.get_attributes("voltage_map"):
        if not isinstance(value, list) or len(value) != 2:
            raise KitError(f"{path}: library voltage_map {value!s} is not (name, voltage)")
        name = _text(value[0], "voltage_map", path, "library")
        if name in voltages:
            raise KitError(f"{path}: library voltage_map {name} appears more than once")
        # ground nets are mapped to 0 V
        voltages[name] = _number(value[1], f"voltage_map {name}", path, "library", NOT_NEGATIVE)
    if not voltages and required:
        raise KitError(f"{path}: library has no voltage_map")
    return voltages


def _cell_pins(cell, name, scale, voltages, path):
    capacitance = {}
    function = {}
    for pg_pin in cell.get_groups("pg_pin"):
        if not pg_pin.args:
            raise KitError(f"{path}: cell {name} has a pg_pin group without a name")
        where = f"cell {name} pg_pin {_text(pg_pin.args[0], 'pg_pin', path, f'cell {name}')}"
        voltage_name = _text(_single(pg_pin, "voltage_name", path, where), "voltage_name", path, where)
        if voltage_name not in voltages:
            raise KitError(f"{path}: {where} voltage_name {voltage_name} has no voltage_map")
    for pin in cell.get_groups("pin"):
        if not pin.args:
            raise KitError(f"{path}: cell {name} has a pin group without a name")
        for pin_name in (_text(arg, "pin", path, f"cell {name}") for arg in pin.args):
            where = f"cell {name} pin {pin_name}"
            direction = _text(_single(pin, "direction", path, where), "direction", path, where)
            if direction == "input":
                value = _single(pin, "capacitance", path, where)
                capacitance[(name, pin_name)] = _number(value, "capacitance", path, where) * scale
            elif direction == "output":
                function[(name, pin_name)] = _text(_single(pin, "function", path, where), "function", path, where)
    if not capacitance and not function:
        raise KitError(f"{path}: cell {name} has no input or output pin")
    return capacitance, function


@functools.lru_cache(maxsize=32)
def _read_liberty(path: Path, cells: tuple[str, ...], stamp: tuple, voltage_map: bool) -> Library:
    data = _read_bytes(path)
    text = _decode(data, path)
    _check_groups(text, path)

    # cut out header and cells
    first = FIRST_CELL.search(text)
    header_end = first.start() if first else len(text)
    cell_texts = {}
    missing = []
    for name in cells:
        pattern = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(name) + r'"?[ \t]*\)\s*\{', re.MULTILINE)
        matches = list(pattern.finditer(text, header_end))
        if not matches:
            missing.append(name)
            continue
        if len(matches) > 1:
            raise KitError(f"{path}: cell {name} is defined {len(matches)} times")
        start = matches[0].start()
        end = _group_end(text, matches[0].end() - 1, path, f"cell {name}")
        cell_texts[name] = (text[start:end], text.count("\n", 0, start) + 1)
    if missing:
        raise KitError(f"{path}: cell {', '.join(missing)} not found")
    if first is None:
        raise KitError(f"{path}: no cell group found")

    # header
    library = _parse(text[:header_end] + "\n}\n", path, 1, "library header")
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")
    time_unit = _scaled(_text(_single(library, "time_unit", path, "library"), "time_unit", path, "library"),
                        "s", "time_unit", path)
    capacitive_load_unit = _capacitive_load_unit(library, path)
    numbers = {name: _number(_single(library, name, path, "library"), name, path, "library",
                             HEADER_RULES.get(name, POSITIVE))
               for name in HEADER_NUMBERS}
    operating_conditions = _operating_conditions(library, path)
    voltages = _voltage_map(library, path, voltage_map)

    # cells
    pin_capacitance = {}
    pin_function = {}
    for name, (cell_text, first_line) in cell_texts.items():
        cell = _parse(cell_text, path, first_line, f"cell {name}")
        capacitance, function = _cell_pins(cell, name, capacitive_load_unit, voltages, path)
        pin_capacitance.update(capacitance)
        pin_function.update(function)

    return Library(
        path=path,
        sha256=hashlib.sha256(data).hexdigest(),
        time_unit=time_unit,
        capacitive_load_unit=capacitive_load_unit,
        operating_conditions=operating_conditions,
        voltage_map=voltages,
        pin_capacitance=pin_capacitance,
        pin_function=pin_function,
        **numbers,
    )


def read_liberty(path, cells: tuple[str, ...], voltage_map: bool = True) -> Library:
    """Parse only the library header and the named cells. Results are cached per file, cell list and file stamp.

    With voltage_map False a library without voltage_map is read, as the sg13g2 kit writes them.
    """
    path = Path(path)
    library = _read_liberty(path, tuple(dict.fromkeys(cells)), _stamp(path), voltage_map)

    # hand out copies so a caller cannot alter the cached tables
    return replace(
        library,
        operating_conditions=dict(library.operating_conditions),
        voltage_map=dict(library.voltage_map),
        pin_capacitance=dict(library.pin_capacitance),
        pin_function=dict(library.pin_function),
    )


# corner

@dataclass(frozen=True)
class Supply:
    """One supply pin of the cells, at its voltage, with the name under which decks and headers record it."""
    pin: str
    voltage: float
    setting: str


@dataclass(frozen=True)
class KitCorner:
    corner: Corner
    tech: Tech
    library: Library
    models: Path
    plain_netlist: Path
    kit: Kit = SKY130
    osdi: tuple[Path, ...] = ()
    supplies: tuple[Supply, ...] = ()
    related_power: str = ""
    related_ground: str = ""
    spinit: Path | None = None
    init: tuple[str, ...] = ()

    def files(self) -> list[tuple[str, str]]:
        found = [
            (str(self.tech.path), self.tech.sha256),
            (str(self.library.path), self.library.sha256),
            (str(self.models), _sha256_stamped(str(self.models), _stamp(self.models))),
            (str(self.plain_netlist), _sha256_stamped(str(self.plain_netlist), _stamp(self.plain_netlist))),
        ]
        found += [(str(path), _sha256_stamped(str(path), _stamp(path))) for path in self.osdi]
        if self.spinit:
            found.append((str(self.spinit), _sha256_stamped(str(self.spinit), _stamp(self.spinit))))
        return found


_SET_COMMAND = re.compile(r"set\s+[A-Za-z_][A-Za-z0-9_]*(\s*=\s*\S+)?")


def read_spinit(path) -> tuple[str, ...]:
    """The set commands of a kit's ngspice init file, in order. A line that is neither a comment nor a set
    command is an error, since the session could not tell what it changes."""
    text = _decode(_read_bytes(path), path)
    commands = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not _SET_COMMAND.fullmatch(stripped):
            raise KitError(f"{path}:{number}: {stripped!r} is not a set command")
        commands.append(stripped)
    if not commands:
        raise KitError(f"{path}: holds no set command")
    return tuple(commands)


def kit_init(kit: str = KIT, pdk_root: str | None = None) -> tuple[Path | None, tuple[str, ...]]:
    """The kit's ngspice init file and its set commands, which every session of the kit runs; none for a kit
    whose set-up the project makes itself."""
    description = describe(kit)
    if not description.spinit:
        return None, ()
    spinit = kit_root(kit, pdk_root) / description.spinit
    return spinit, read_spinit(spinit)


def _check_section(models: Path, section: str):
    text = _decode(_read_bytes(models), models)
    if not re.search(r"^\.lib\s+" + re.escape(section) + r"\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise KitError(f"{models}: models section {section} not found")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of the cell's .subckt line in a SPICE netlist, continuation lines included."""
    text = _decode(_read_bytes(netlist), netlist)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise KitError(f"{netlist}: no .subckt {cell}")
    return [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


def _supplies(description: Kit, library: Library, plain_netlist: Path):
    """The supply pins with their voltages, and the related power and ground pin of the signal pins."""
    if description.rails_from == "voltage_map":
        missing = [pin for pin in description.supply_pins if pin not in library.voltage_map]
        if missing:
            raise KitError(f"{library.path}: voltage_map has no {', '.join(missing)}")
        supplies = tuple(Supply(pin, library.voltage_map[pin], f"voltage_map {pin}") for pin in description.supply_pins)
        return supplies, description.related_power, description.related_ground

    if description.rails_from != "operating_conditions":
        raise KitError(f"kit {description.name}: rails_from {description.rails_from!r} is not voltage_map or "
                       "operating_conditions")
    ports = [port for port in subckt_ports(plain_netlist, description.supply_cell) if port not in SIGNAL_PINS]
    grounds = [port for port in ports if port in description.ground_pins]
    rails = [port for port in ports if port not in description.ground_pins]
    if len(rails) != 1 or len(grounds) != 1:
        raise KitError(f"{plain_netlist}: .subckt {description.supply_cell} has supply ports "
                       f"{', '.join(ports) or 'none'}, not one rail and one of the ground pins {', '.join(description.ground_pins)}")
    voltage = library.operating_conditions["voltage"]
    supplies = (Supply(rails[0], voltage, f"rail {rails[0]}"), Supply(grounds[0], 0.0, f"ground {grounds[0]}"))
    return supplies, rails[0], grounds[0]


def load_corner(name: str, cells: tuple[str, ...], kit: str = KIT, pdk_root: str | None = None) -> KitCorner:
    description = describe(kit)
    corner = description.corner(name)
    root = kit_root(kit, pdk_root)

    models = root / description.models
    plain_netlist = root / description.plain_netlist
    if not plain_netlist.is_file():
        raise KitError(f"plain cell netlist {plain_netlist} not found")
    _check_section(models, corner.section)
    osdi = tuple(root / module for module in description.osdi)
    for path in osdi:
        if not path.is_file():
            raise KitError(f"OSDI module {path} not found")

    tech = read_tech(root / description.tech_lef, description.layers, description.cuts)
    library = read_liberty(root / description.liberty_dir / corner.liberty, cells,
                           voltage_map=description.rails_from == "voltage_map")

    # the Liberty must describe the corner it is filed under
    stated = (("nom_voltage", library.nom_voltage, corner.vdd), ("nom_temperature", library.nom_temperature, corner.temp),
              ("operating_conditions voltage", library.operating_conditions["voltage"], corner.vdd))
    for attribute, found, expected in stated:
        if abs(found - expected) > 1e-9 * max(1.0, abs(expected)):
            raise KitError(f"{library.path}: {attribute} is {found:g}, corner {name} needs {expected:g}")

    supplies, related_power, related_ground = _supplies(description, library, plain_netlist)
    spinit, init = kit_init(kit, pdk_root)
    return KitCorner(corner=corner, tech=tech, library=library, models=models, plain_netlist=plain_netlist,
                     kit=description, osdi=osdi, supplies=supplies, related_power=related_power,
                     related_ground=related_ground, spinit=spinit, init=init)


# shipped corners

def _name_number(text: str) -> float:
    """1v28 and 1p20 as 1.28 and 1.20 volts, n40 and m40 as -40 degrees."""
    sign = -1.0 if text[0] in "nm" else 1.0
    return sign * float(re.sub(r"[vp]", ".", text.lstrip("nm")))


def _liberty_header(path: Path) -> str:
    """The text of a Liberty file up to its first cell group, read in pieces to spare the cell tables."""
    first_cell = re.compile(FIRST_CELL.pattern.encode(), re.MULTILINE)
    data = b""
    try:
        with path.open("rb") as handle:
            while piece := handle.read(1 << 18):
                data += piece
                first = first_cell.search(data)
                if first:
                    return _decode(data[:first.start()], path)
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    raise KitError(f"{path}: no cell group found, so the library header has no end")


def read_corner(path, description: Kit) -> tuple[Corner, str]:
    """The corner of one kit Liberty file, with the repeat suffix of its name ('' for a plain corner file).

    The process word of the name chooses the models section, and the rail and temperature are read from the
    header, which must agree with the name.
    """
    path = Path(path)
    match = re.fullmatch(description.corner_file, path.name)
    if not match:
        raise KitError(f"{path}: the name is not a corner Liberty of kit {description.name}")
    name = match.group("name")
    sections = dict(description.sections)
    text = _liberty_header(path)
    library = _parse(text + "\n}\n", path, 1, "library header")
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")
    conditions = _operating_conditions(library, path)
    voltage = _name_number(match.group("voltage"))
    temperature = _name_number(match.group("temperature"))
    stated = (
        ("nom_voltage", _number(_single(library, "nom_voltage", path, "library"), "nom_voltage", path, "library"),
         voltage),
        ("nom_temperature", _number(_single(library, "nom_temperature", path, "library"), "nom_temperature", path,
                                    "library", FINITE), temperature),
        ("operating_conditions voltage", conditions["voltage"], voltage),
        ("operating_conditions temperature", conditions["temperature"], temperature),
    )
    for attribute, found, named in stated:
        if abs(found - named) > 1e-9 * max(1.0, abs(named)):
            raise KitError(f"{path}: {attribute} is {found:g}, the file name {path.name} says {named:g}")
    corner = Corner(name, sections[match.group("process")], voltage, temperature, path.name)
    return corner, match.groupdict().get("repeat") or ""


@functools.lru_cache(maxsize=8)
def _shipped_table(kit: str, folder: Path, stamps: tuple) -> tuple[Corner, ...]:
    description = describe(kit)
    corners = {}
    repeated = []
    for path in sorted(folder.glob("*.lib")):
        corner, repeat = read_corner(path, description)
        if repeat:
            repeated.append((path, corner))
            continue
        if corner.name in corners:
            raise KitError(f"{path}: corner {corner.name} is also read from {corners[corner.name].liberty}")
        corners[corner.name] = corner
    for path, corner in repeated:
        if corner.name not in corners:
            raise KitError(f"{path}: skipped as a repeat, but no corner file {corner.name} is listed")
    if not corners:
        raise KitError(f"{folder}: no corner Liberty of kit {kit} found")
    return tuple(corners.values())


def shipped_corners(kit: str = KIT, pdk_root: str | None = None) -> tuple[Corner, ...]:
    """Every corner that the kit ships a Liberty for, in the order of the file names."""
    folder = kit_root(kit, pdk_root) / describe(kit).liberty_dir
    return _shipped_table(kit, folder, tuple((path.name, _stamp(path)) for path in sorted(folder.glob("*.lib"))))


def shipped_table(kit: str = KIT, pdk_root: str | None = None) -> dict[str, Corner]:
    return {corner.name: corner for corner in shipped_corners(kit, pdk_root)}


def corner_names(kit: str, words, pdk_root: str | None = None) -> list[str]:
    """The corners named on a command line: CI short names or shipped names, or 'all' for every shipped corner."""
    description = describe(kit)
    words = list(words)
    if "all" in words:
        if len(words) != 1:
            raise KitError("corner all takes no other corner beside it")
        return list(shipped_table(kit, pdk_root))
    for word in words:
        if word not in description.corner_table and word not in shipped_table(kit, pdk_root):
            raise KitError(f"corner {word} is not one of {', '.join(description.corner_table)} of kit {kit}, "
                           "nor a corner of its Liberty files")
    repeated = sorted({word for word in words if words.count(word) > 1})
    if repeated:
        raise KitError(f"corner {', '.join(repeated)} is named more than once")
    return words


def extrapolated(corner: Corner) -> bool:
    low, high = TEMPERATURE_RANGE
    return not low <= corner.temp <= high
