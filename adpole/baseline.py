import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from adpole import kit, playback
from adpole.netlist import PARAMETERS, assemble_exact
from adpole.stages import ALL_STAGES, built, kit_of_corner

ROOT = Path(__file__).resolve().parent.parent
BASELINES = ROOT / "baselines"
RESULTS = ROOT / "build" / "results"
REPORTS = ROOT / "build" / "reports"
WATCH = ROOT / "build" / "watch"

NETS = ("full", "shipped")
WHICH = ("earliest", "latest", "mean")
POLES = 3
ORDERS = ("document", "moment", "prima")
COLUMNS = ("item", "sink", "value", "unit", "bound")
PICOSECOND = 1e-12

# relative part and absolute floor of each bound; an item is past its bound when |delta| exceeds the larger
RULES = {
    "stage_delay": (0.005, 0.5 * PICOSECOND),
    "slew": (0.01, 0.5 * PICOSECOND),
    "pole": (0.001, 0.0),
    "order": (0.0, 0.0),
}
BOUND_TEXT = {"stage_delay": "0.5% or 0.5 ps", "slew": "1% or 0.5 ps", "pole": "0.1%", "order": "exact"}
UNITS = {"stage_delay": "s", "slew": "s", "pole": "1/s", "order": "states"}
HEADER_KEYS = ("corner", "ngspice", "spinit", "analysis", "options", "models section")


class BaselineError(Exception):
    pass


def watched_samples(kit_name=kit.KIT):
    return [sample.name for sample in playback.kit_samples(kit_name) if not sample.name.startswith("random")]


# options and analysis

@dataclass(frozen=True)
class Setting:
    kind: str
    listed: str
    low: float = 0.0
    high: float = math.inf
    words: tuple = ()
    shown: str = "g"


# every setting the watch may change, with its type and the line of ngspice's `option` listing that shows it;
# temp is left out because the deck's own .temp line overrides it, and rshunt because the listing never shows it
SETTINGS = {
    "abstol": Setting("real", "abstol"),
    "chgtol": Setting("real", "chgtol"),
    "cshunt": Setting("real", "cshunt"),
    "gmin": Setting("real", "gmin"),
    "gshunt": Setting("real", "gshunt"),
    "itl1": Setting("integer", "itl1", 1),
    "itl2": Setting("integer", "itl2", 1),
    "itl4": Setting("integer", "itl4", 1),
    "klu": Setting("flag", "matrix solver", words=(("", "KLU"),)),
    "maxord": Setting("integer", "maxorder", 1, 6),
    "method": Setting("word", "integration method", words=(("gear", "GEAR"), ("trap", "TRAPEZOIDAL"))),
    "pivrel": Setting("real", "pivrel", high=1.0),
    "pivtol": Setting("real", "pivtol"),
    "reltol": Setting("real", "reltol"),
    "trtol": Setting("real", "trtol", shown="f"),
    "vntol": Setting("real", "vntol"),
    "xmu": Setting("real", "xmu", high=0.5),
}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TSTOP = "TSTOP"


def spice_number(text):
    """The value of a SPICE number such as 1e-4, 20p or 1meg; anything else raises ValueError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def parse_options(line):
    """Settings of one .options line, each NAME=VALUE as name: value and each bare flag as name: ''."""
    words = line.split()
    if not words or words[0].lower() not in (".options", ".option", ".opt"):
        raise ValueError(f"{line!r} is not an .options line")
    settings = {}
    for word in words[1:]:
        name, sign, value = word.partition("=")
        if not name or (sign and not value):
            raise ValueError(f"option {word!r} is not NAME or NAME=VALUE")
        if name.lower() in settings:
            raise ValueError(f"option {name.lower()} is set twice in {line!r}")
        settings[name.lower()] = value
    return settings


def check_setting(name, value):
    """Refuse a setting the watch does not know or a value not of its type, naming the setting."""
    shown = f"{name}={value}" if value else name
    setting = SETTINGS.get(name)
    if setting is None:
        raise ValueError(f"option {shown}: {name} is not a setting the watch knows ({', '.join(SETTINGS)})")
    if setting.kind == "flag":
        if value:
            raise ValueError(f"option {shown}: {name} is a flag and takes no value")
        return
    if setting.kind == "word":
        if value.lower() not in dict(setting.words):
            raise ValueError(f"option {shown}: {name} is {' or '.join(word for word, _ in setting.words)}")
        return
    try:
        number = int(value) if setting.kind == "integer" else spice_number(value)
    except ValueError:
        number = None
    bounded = math.isfinite(setting.high)
    if setting.kind == "integer":
        inside = number is not None and setting.low <= number <= setting.high
        rule = f"an integer from {setting.low:g}" + (f" to {setting.high:g}" if bounded else " up")
    else:
        inside = number is not None and setting.low < number <= setting.high
        rule = "a number above 0" + (f" and at most {setting.high:g}" if bounded else "")
    if not inside:
        raise ValueError(f"option {shown}: {name} takes {rule}")


def options_line(change, base=None):
    """playback.OPTIONS with each NAME=VALUE or flag of change set, as one .options line; a setting the watch
    does not know, or a value not of its type, raises ValueError."""
    settings = parse_options(playback.OPTIONS if base is None else base)
    words = change.split()
    if words and words[0].lower() in (".options", ".option", ".opt"):
        words = words[1:]
    if not words:
        raise ValueError("the option change is empty")
    changed = parse_options(".options " + " ".join(words))
    for name, value in changed.items():
        check_setting(name, value)
    settings.update(changed)
    return ".options " + " ".join(name if value == "" else f"{name}={value}" for name, value in settings.items())


def analysis_line(text):
    """The analysis of a change such as '.tran 1p TSTOP 0 1n' as playback.ANALYSIS writes it, with {tstop}."""
    words = text.split()
    form = f".tran TSTEP {TSTOP} 0 [TMAX]"
    if len(words) not in (4, 5) or words[0].lower() != ".tran" or words[2].upper() != TSTOP:
        raise ValueError(f"analysis {text!r} is not of the form {form}")
    for label, word in zip(("TSTEP", "TMAX"), words[1:2] + words[4:]):
        try:
            value = spice_number(word)
        except ValueError:
            value = 0.0
        if value <= 0.0:
            raise ValueError(f"analysis {text!r}: {label} {word!r} is not a time above 0")
    if words[3] != "0":
        raise ValueError(f"analysis {text!r}: the start time must be 0, the bench measures from the first edge")
    return " ".join([".tran", words[1], "{tstop}", *words[3:]])


def shown_analysis(analysis):
    return analysis.replace("{tstop}", TSTOP)


def parse_listing(lines):
    """The settings in ngspice's `option` listing, keyed by the name left of '=' without its remark."""
    listed = {}
    solver = False
    for line in lines:
        text = line.removeprefix("stdout ").strip()
        if solver:
            listed["matrix solver"] = text.split()[0] if text else ""
            solver = False
        elif text == "Matrix solver:":
            solver = True
        else:
            name, sign, value = text.partition("=")
            if sign:
                listed[re.sub(r"\(.*\)", "", name).strip().lower()] = value.strip()
    if "integration method" not in listed:
        raise BaselineError("the text is not ngspice's option listing (no Integration Method line)")
    return listed


def listing_differences(line, listed):
    """One line for each setting of an .options line that ngspice's listing does not show as asked."""
    differences = []
    for name, value in parse_options(line).items():
        setting = SETTINGS.get(name)
        if setting is None:
            differences.append(f"{name} is not a setting the watch knows, so its listing cannot be read")
            continue
        if setting.kind in ("flag", "word"):
            expected = dict(setting.words).get(value.lower())
        elif setting.kind == "integer":
            expected = str(int(value))
        else:
            expected = format(spice_number(value), setting.shown)
        found = listed.get(setting.listed)
        if found is None:
            differences.append(f"{name}: ngspice's option listing has no {setting.listed} line")
        elif found != expected:
            differences.append(f"{name}: {_setting({name: value}, name)} asked, ngspice's option listing shows "
                               f"{setting.listed} = {found}")
    return differences


def option_listing(deck, init=()):
    """ngspice's `option` listing of a deck, in a session of its own."""
    from adpole.ngspice import Session

    deck = Path(deck)
    session = Session(deck.parent, init=init)
    session.load(deck.read_text().splitlines())

    # ngspice applies the .options line when an analysis starts, so the listing follows an operating point
    session.command("op")
    start = len(session.log)
    session.command("option")
    return session.log[start:]


def deck_analysis(text):
    """The .tran line of a deck with its stop time as {tstop}."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [".tran"]]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise BaselineError(f"the deck holds {len(lines)} .tran lines, not one")
    words = lines[0]
    return " ".join([words[0], words[1], "{tstop}", *words[3:]])


# facts a bench run records for the watch

def file_name(path, stage, run_dir, models=None, bench_folders=()):
    """Name of a file the deck read, the same on every machine and in every run folder.

    bench_folders hold the header and cells that a signoff bench was given, which a replay reads again.
    """
    path = Path(os.path.normpath(path))
    roots = [(f"bench/{stage}/", Path(folder)) for folder in (run_dir, *bench_folders)] + [("", ROOT / "build")]
    if models:
        models = Path(os.path.normpath(models))
        depth = len(Path(kit.MODELS).parts)
        inside = models.parts[-depth:] == Path(kit.MODELS).parts and len(models.parts) > depth
        roots.append(("", models.parents[depth - 1] if inside else models.parent))
    for name in kit.KITS:
        try:
            roots.append(("", kit.kit_root(name)))
        except kit.KitError:
            pass
    for prefix, root in roots:
        try:
            return prefix + str(path.relative_to(Path(os.path.normpath(root))))
        except ValueError:
            continue
    return str(path)


def run_facts(deck_text, section, version, shipped, stage, run_dir, models=None, bench_folders=(), init=(),
              spinit=None):
    files = {}
    for path, _ in playback.deck_files(deck_text):
        files[file_name(path, stage, run_dir, models, bench_folders)] = playback.file_digest(path)
    if spinit:
        files[file_name(spinit, stage, run_dir)] = playback.file_digest(spinit)
    return {
        "ngspice": version,
        "spinit": "; ".join(init) if init else "none",
        "analysis": playback.ANALYSIS,
        "options": playback.OPTIONS,
        "models section": section,
        "shipped": shipped,
        "files": files,
    }


def nominal_poles(netlist, model):
    """The dominant poles of the full net and of one reduced model at the nominal widths, in 1/s."""
    from adpole import poles

    nominal = (0.0,) * len(PARAMETERS)
    full = poles.dominant_poles(*assemble_exact(netlist, nominal), poles.POLES)[:POLES]
    reduced = poles.model_poles(model.G(nominal), model.C(nominal))[:POLES]
    return {"full": [float(value) for value in full], "shipped": [float(value) for value in reduced]}


# items

@dataclass
class Item:
    name: str
    quantity: str
    value: object
    sink: str = ""
    reason: str = ""

    @property
    def stage(self):
        return self.name.split("/")[0]


def bound(quantity, value):
    relative, floor = RULES[quantity]
    return max(relative * abs(value), floor)


def past(quantity, baseline, new):
    return abs(new - baseline) > bound(quantity, baseline)


def earliest(values):
    """(sink, value) of the least value, the first in sink order on a tie."""
    return _pick(values, lambda value, best: value < best)


def latest(values):
    """(sink, value) of the greatest value, the first in sink order on a tie."""
    return _pick(values, lambda value, best: value > best)


def _pick(values, better):
    if not values:
        raise ValueError("no sink to choose from")
    chosen = None
    for sink, value in values.items():
        if chosen is None or better(value, chosen[1]):
            chosen = (sink, value)
    return chosen


def stage_items(result):
    """Every watched item of one stage's results file, the unmeasured ones with value None and the reason."""
    stage = result["stage"]
    watch = result.get("watch") or {}
    shipped = watch.get("shipped")
    if not shipped:
        raise BaselineError(f"the results of {stage} name no shipped method")
    copies = {"full": "full", "shipped": shipped}
    times = {}
    for row in result["times"]:
        times.setdefault((row["copy"], row["sample"], row["edge"]), {})[row["sink"]] = row
    items = []
    for net in NETS:
        for sample in watched_samples(ALL_STAGES[stage].kit if stage in ALL_STAGES else kit.KIT):
            for edge in playback.EDGES:
                rows = times.get((copies[net], sample, edge))
                prefix = f"{stage}/{net}/{sample}/{edge}"
                if not rows:
                    for quantity in ("stage_delay", "slew"):
                        items += [Item(f"{prefix}/{quantity}/{which}", quantity, None, "",
                                       f"no {copies[net]} times of {sample} {edge}") for which in WHICH]
                    continue
                items += _edge_items(prefix, rows)
    poles = watch.get("poles")
    for net in NETS:
        values = (poles or {}).get(net) or []
        for index in range(POLES):
            name = f"{stage}/{net}/nominal/pole{index + 1}"
            if index < len(values) and isinstance(values[index], float) and math.isfinite(values[index]):
                items.append(Item(name, "pole", values[index]))
            else:
                items.append(Item(name, "pole", None, "", "no pole in the results"))
    for method in ORDERS:
        value = result["figures"].get(f"{method}_order")
        name = f"{stage}/{method}/order"
        if isinstance(value, int) and not isinstance(value, bool):
            items.append(Item(name, "order", value))
        else:
            items.append(Item(name, "order", None, "", f"no {method}_order figure"))
    return items


def _edge_items(prefix, rows):
    """Items of one net, sample and edge; an unmeasured delay leaves the sink choice, and so the picked slews,
    undecided."""
    def measured(quantity):
        values = {sink: row[quantity] for sink, row in rows.items()}
        missing = [f"{sink} {quantity}" for sink, value in values.items()
                   if not isinstance(value, float) or not math.isfinite(value)]
        return values, missing

    delays, delays_missing = measured("stage_delay")
    slews, slews_missing = measured("slew")
    chosen = {}
    if not delays_missing:
        chosen = {"earliest": earliest(delays)[0], "latest": latest(delays)[0]}
    items = []
    for quantity, values, missing in (("stage_delay", delays, delays_missing), ("slew", slews, slews_missing)):
        for which in ("earliest", "latest"):
            name = f"{prefix}/{quantity}/{which}"
            sink = chosen.get(which)
            if sink is None:
                items.append(Item(name, quantity, None, "", "unmeasured " + ", ".join(delays_missing)))
            elif f"{sink} {quantity}" in missing:
                items.append(Item(name, quantity, None, sink, f"unmeasured {sink} {quantity}"))
            else:
                items.append(Item(name, quantity, values[sink], sink))
        name = f"{prefix}/{quantity}/mean"
        if missing:
            items.append(Item(name, quantity, None, "", "unmeasured " + ", ".join(missing)))
        else:
            items.append(Item(name, quantity, math.fsum(values.values()) / len(values)))
    return items


# results of a run

def read_result(stage, corner, results=None):
    path = Path(results or RESULTS) / corner / f"{stage}.json"
    if not path.is_file():
        raise BaselineError(f"{path} does not exist; the bench of {stage} at {corner} has not run")
    try:
        result = json.loads(path.read_text())
        missing = [key for key in ("stage", "corner", "figures", "times", "watch") if key not in result]
        missing += [f"watch {key}" for key in (*HEADER_KEYS[1:], "files")
                    if key not in result.get("watch", {})]
        if missing:
            raise KeyError(", ".join(missing))
        if result["stage"] != stage or result["corner"] != corner:
            raise ValueError(f"it holds {result['stage']} at {result['corner']}")
    except (ValueError, KeyError, TypeError) as error:
        raise BaselineError(f"{path} is unreadable ({type(error).__name__}: {error}); run the bench again") from None
    return result


def run_header(results, corner):
    """The header of a run from its stages' results: shared facts, shipped method and file hashes per stage."""
    header = {"corner": corner}
    shipped = {}
    files = {}
    for result in results:
        watch = result["watch"]
        for key in HEADER_KEYS[1:]:
            if header.setdefault(key, watch[key]) != watch[key]:
                raise BaselineError(f"{result['stage']} ran with {key} {watch[key]}, another stage with {header[key]}")
        shipped[result["stage"]] = watch.get("shipped")
        for name, digest in watch["files"].items():
            files.setdefault((name, digest), []).append(result["stage"])
    header["shipped"] = shipped
    header["files"] = files
    return header


# the baseline file

def baseline_path(corner, folder=None):
    return Path(folder or BASELINES) / f"{corner}.csv"


def write_baseline(path, header, items, command):
    lines = [f"# written by {command} (adpole/baseline.py)"]
    lines += [f"# {key} {header[key]}" for key in HEADER_KEYS]
    lines += [f"# shipped {stage} {method}" for stage, method in header["shipped"].items()]
    lines += [f"# file {','.join(stages)} {name} sha256 {digest}"
              for (name, digest), stages in sorted(header["files"].items())]
    lines.append(",".join(COLUMNS))
    for item in items:
        if item.value is None:
            raise BaselineError(f"{item.name} has no value ({item.reason}); a baseline holds measured items only")
        value = str(item.value) if item.quantity == "order" else repr(float(item.value))
        lines.append(",".join((item.name, item.sink, value, UNITS[item.quantity], BOUND_TEXT[item.quantity])))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def quantity_of(name):
    parts = name.split("/")
    if len(parts) == 6 and parts[4] in ("stage_delay", "slew") and parts[5] in WHICH:
        return parts[4]
    if len(parts) == 4 and parts[3].startswith("pole") and parts[3][4:].isdigit():
        return "pole"
    if len(parts) == 3 and parts[1] in ORDERS and parts[2] == "order":
        return "order"
    raise ValueError(f"{name!r} is not an item name")


def read_baseline(path):
    """The header and items of a baseline file; a missing, garbled or incomplete file raises BaselineError."""
    path = Path(path)
    if not path.is_file():
        raise BaselineError(f"baseline {path} does not exist; write it with `adpole baseline record`")
    header = {"shipped": {}, "files": {}}
    items = {}
    columns = None
    try:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            where = f"{path}:{number}"
            if line.startswith("#"):
                if number > 1:
                    _header_line(line[1:].strip(), header, where)
                continue
            if columns is None:
                if tuple(line.split(",")) != COLUMNS:
                    raise BaselineError(f"{where}: expected the column line {','.join(COLUMNS)}")
                columns = COLUMNS
                continue
            item = _item_line(line, where)
            if item.name in items:
                raise BaselineError(f"{where}: item {item.name} is named twice")
            items[item.name] = item
    except UnicodeDecodeError as error:
        raise BaselineError(f"baseline {path} is not text ({error})") from None
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise BaselineError(f"baseline {path} has no header line of {', '.join(missing)}")
    if not items:
        raise BaselineError(f"baseline {path} holds no item")
    return header, items


def _header_line(text, header, where):
    for key in HEADER_KEYS:
        if text.startswith(key + " "):
            header[key] = text[len(key) + 1:]
            return
    words = text.split()
    if words[:1] == ["shipped"] and len(words) == 3:
        header["shipped"][words[1]] = words[2]
    elif words[:1] == ["file"] and len(words) == 5 and words[3] == "sha256":
        header["files"][(words[2], words[4])] = words[1].split(",")
    else:
        raise BaselineError(f"{where}: header line '# {text}' is not one the watch writes")


def _item_line(line, where):
    fields = line.split(",")
    if len(fields) != len(COLUMNS):
        raise BaselineError(f"{where}: expected {len(COLUMNS)} fields ({','.join(COLUMNS)}), found {len(fields)}")
    name, sink, text, unit, bound_text = fields
    try:
        quantity = quantity_of(name)
        value = int(text) if quantity == "order" else float(text)
    except ValueError as error:
        raise BaselineError(f"{where}: {error}") from None
    if quantity != "order" and not math.isfinite(value):
        raise BaselineError(f"{where}: the value of {name} is {text}")
    if unit != UNITS[quantity]:
        raise BaselineError(f"{where}: {name} is in {unit!r}, the watch keeps it in {UNITS[quantity]}")
    if bound_text != BOUND_TEXT[quantity]:
        raise BaselineError(f"{where}: the bound of {name} is {bound_text!r}, the rule is {BOUND_TEXT[quantity]!r}")
    return Item(name, quantity, value, sink)


# comparison

@dataclass
class Row:
    item: str
    quantity: str
    baseline: object
    new: object
    sink: str
    new_sink: str
    status: str
    reason: str = ""

    @property
    def delta(self):
        return None if self.baseline is None or self.new is None else self.new - self.baseline

    @property
    def bound(self):
        return None if self.baseline is None else bound(self.quantity, self.baseline)


def compare(baseline_items, new_items):
    """One row per item of either side; status within, past, unmeasured, not in the run or not in the baseline."""
    rows = []
    new = {item.name: item for item in new_items}
    for name, old in baseline_items.items():
        item = new.pop(name, None)
        if item is None:
            rows.append(Row(name, old.quantity, old.value, None, old.sink, "", "not in the run"))
        elif item.value is None:
            rows.append(Row(name, old.quantity, old.value, None, old.sink, "", "unmeasured", item.reason))
        else:
            status = "past" if past(old.quantity, old.value, item.value) else "within"
            rows.append(Row(name, old.quantity, old.value, item.value, old.sink, item.sink, status))
    for name, item in new.items():
        rows.append(Row(name, item.quantity, None, item.value, "", item.sink, "not in the baseline", item.reason))
    return rows


def header_differences(old, new, stages):
    """One line for every fact of the header that differs, restricted to the stages checked."""
    lines = []
    for key in HEADER_KEYS:
        if key == "analysis" and old[key] != new[key]:
            lines.append(f"analysis {shown_analysis(old[key])} → {shown_analysis(new[key])}")
        elif key != "options" and old[key] != new[key]:
            lines.append(f"{key} {old[key]} → {new[key]}")
    try:
        before, after = parse_options(old["options"]), parse_options(new["options"])
        for name in list(before) + [name for name in after if name not in before]:
            if before.get(name) != after.get(name):
                lines.append(f"{name} {_setting(before, name)} → {_setting(after, name)}")
    except ValueError:
        lines.append(f"options {old['options']} → {new['options']}")
    for stage in stages:
        if old["shipped"].get(stage) != new["shipped"].get(stage):
            lines.append(f"shipped method of {stage} {old['shipped'].get(stage)} → {new['shipped'].get(stage)}")
    lines += _file_differences(old["files"], new["files"], stages)
    return lines


def _setting(settings, name):
    if name not in settings:
        return "(unset)"
    return settings[name] or "(set)"


def _file_differences(old, new, stages):
    """Lines for the files read whose content differs; a file read under another path with the same sha256 is
    no change, since a run under signoff reads its own copies of the files that a plain run reads in place."""
    def per_stage(files):
        table = {}
        for (name, digest), readers in files.items():
            for stage in readers:
                if stage in stages:
                    table.setdefault(stage, {})[name] = digest
        return table

    before, after = per_stage(old), per_stage(new)
    changed, gone, added = {}, {}, {}
    for stage in stages:
        was, now = before.get(stage, {}), after.get(stage, {})
        was_left = {name: digest for name, digest in was.items() if digest not in now.values()}
        now_left = {name: digest for name, digest in now.items() if digest not in was.values()}
        for name in sorted(set(was_left) | set(now_left)):
            if name in was_left and name in now_left:
                changed.setdefault((name, was_left[name], now_left[name]), []).append(stage)
            elif name in was_left:
                gone.setdefault(name, []).append(stage)
            else:
                added.setdefault(name, []).append(stage)

    lines = []
    for name in sorted({key[0] for key in changed} | set(gone) | set(added)):
        for (changed_name, was_digest, now_digest), readers in sorted(changed.items()):
            if changed_name == name:
                lines.append(f"{name} sha256 {was_digest[:12]} → {now_digest[:12]} ({', '.join(sorted(readers))})")
        if name in gone:
            lines.append(f"{name} no longer read ({', '.join(sorted(gone[name]))})")
        if name in added:
            lines.append(f"{name} read only by the new run ({', '.join(sorted(added[name]))})")
    return lines


# report

def _shown(quantity, value):
    if value is None:
        return ""
    if quantity == "order":
        return str(value)
    if quantity == "pole":
        return f"{value:.7e}"
    return f"{value / PICOSECOND:.4f}"


def _shown_delta(row):
    delta = row.delta
    if delta is None:
        return ""
    if row.quantity == "order":
        return f"{delta:+d}"
    if row.quantity == "pole":
        return f"{delta:+.3e}"
    return f"{delta / PICOSECOND:+.4f}"


def write_report(folder, corner, rows, differences, source, baseline_file, failure=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flagged = [row for row in rows if row.status != "within"]
    text = [f"# Drift of corner {corner}", "",
            f"Baseline {baseline_file}, new values {source}.", ""]
    if failure:
        text += [f"The check could not run: {failure}", ""]
    text += ["## Header differences", ""]
    text += [f"- {line}" for line in differences] or ["None."]
    text += ["", "## Items", "",
             f"{len(rows)} items, {len(flagged)} past their bound or unmeasured. "
             "Times are in ps, poles in 1/s and orders in states.", ""]
    if flagged:
        text += ["Flagged: " + ", ".join(row.item for row in flagged), ""]
    text += ["| item | sink | baseline | new | delta | bound | status |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        sink = row.sink if row.sink == row.new_sink or not row.new_sink else f"{row.sink} → {row.new_sink}"
        status = row.status.upper() if row.status == "past" else row.status
        if row.reason:
            status += f" ({row.reason})"
        text.append(f"| {row.item} | {sink} | {_shown(row.quantity, row.baseline)} | {_shown(row.quantity, row.new)} "
                    f"| {_shown_delta(row)} | {_shown(row.quantity, row.bound)} | {status} |")
    markdown = folder / f"drift_{corner}.md"
    markdown.write_text("\n".join(text) + "\n")

    table = ["item,sink,new_sink,baseline,new,delta,bound,unit,status"]
    for row in rows:
        values = [row.baseline, row.new, row.delta, row.bound]
        shown = ["" if value is None else repr(value) for value in values]
        table.append(",".join([row.item, row.sink, row.new_sink, *shown, UNITS[row.quantity], row.status]))
    (folder / f"drift_{corner}.csv").write_text("\n".join(table) + "\n")
    return markdown


# replay under a change

def replay(stages, corner, out, options=None, models=None, use_cache=True, main_results=None, command="",
           analysis=None):
    """Play the stages again into a folder of their own; the main run's header and cells are kept unless
    the models or the corner change. Each deck must show ngspice's listing of the options and the analysis
    as asked."""
    out = Path(out)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["OMP_NUM_THREADS"] = "1"
    environment["ADPOLE_RUN"] = command
    asked_options = options_line(options) if options else playback.OPTIONS
    asked_analysis = analysis_line(analysis) if analysis else playback.ANALYSIS

    def one(stage):
        line = [sys.executable, "-m", "adpole", "baseline", "play", stage, "--corner", corner, "--out", str(out)]
        if main_results is not None:
            watch = main_results[stage]["watch"]
            given = {"--header": None if models else watch.get("header_file"), "--cells": watch.get("cells_file")}
            for flag, path in given.items():
                if path and not Path(path).is_file():
                    return stage, f"{path}, read by the main run, no longer exists"
                if path:
                    line += [flag, path]
        if options:
            line += ["--options", options]
        if analysis:
            line += ["--tran", analysis]
        if models:
            line += ["--models", str(models)]
        if not use_cache:
            line.append("--no-cache")
        done = subprocess.run(line, cwd=ROOT, env=environment, capture_output=True, text=True)
        if done.returncode != 0:
            return stage, f"exit {done.returncode}\n{done.stderr[-3000:]}"
        return stage, played_as_asked(out / "runs" / f"{stage}-{corner}" / "stage.sp", asked_options,
                                      asked_analysis, environment, corner)

    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        failures = [f"{stage}: {error}" for stage, error in pool.map(one, stages) if error]
    if failures:
        raise BaselineError("the replay failed for " + "; ".join(failures))
    return out / "results"


def played_as_asked(deck, options, analysis, environment, corner):
    """None when the deck ran the analysis asked and ngspice lists every setting of the options as asked,
    otherwise what differs."""
    played = deck_analysis(deck.read_text())
    if played != analysis:
        return f"{deck} plays {shown_analysis(played)}, not {shown_analysis(analysis)}"
    done = subprocess.run([sys.executable, "-m", "adpole", "baseline", "listing", str(deck), "--corner", corner],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        return f"ngspice's option listing of {deck} failed, exit {done.returncode}\n{done.stderr[-3000:]}"
    try:
        differences = listing_differences(options, parse_listing(done.stdout.splitlines()))
    except BaselineError as error:
        return f"the option listing of {deck}: {error}"
    return "; ".join(differences) or None


# commands

def record(corner, stages=None, results=None, folder=None, command=None):
    stages = list(stages or built(kit_of_corner(corner)))
    found = [read_result(stage, corner, results) for stage in stages]
    header = run_header(found, corner)
    items = [item for result in found for item in stage_items(result)]
    command = command or f"adpole baseline record --corner {corner}"
    return write_baseline(baseline_path(corner, folder), header, items, command)


def check(corner, stages=None, results=None, folder=None, reports=None, options=None, models=None, at=None,
          out=None, use_cache=True, command="", analysis=None):
    """Rows and header differences of a run against the baseline, with the report written; raises
    BaselineError when a change is refused, the baseline or a results file is missing or unreadable, or a
    replay fails."""
    path = baseline_path(corner, folder)
    reports = reports or REPORTS
    play = at or corner
    source = f"from {Path(results or RESULTS) / play}"
    try:
        try:
            if options:
                options_line(options)
            if analysis:
                analysis_line(analysis)
        except ValueError as error:
            raise BaselineError(str(error)) from None
        header, items = read_baseline(path)
        baseline_stages = list(dict.fromkeys(item.stage for item in items.values()))
        stages = list(stages or baseline_stages)
        absent = [stage for stage in stages if stage not in baseline_stages]
        if absent:
            raise BaselineError(f"baseline {path} holds no item of {', '.join(absent)}")
        items = {name: item for name, item in items.items() if item.stage in stages}
        if options or analysis or models or play != corner:
            main = None
            if play == corner:
                main = {stage: read_result(stage, corner, results) for stage in stages}
            out = Path(out or WATCH / corner)
            results = replay(stages, play, out, options, models, use_cache, main, command, analysis)
            source = f"played again into {out}" + (f" with options {options}" if options else "") + \
                (f" with analysis {analysis}" if analysis else "") + \
                (f" with models {models}" if models else "") + (f" at corner {play}" if play != corner else "")
        found = [read_result(stage, play, results) for stage in stages]
        new_header = run_header(found, corner)
        new_header["corner"] = play
        new_items = [item for result in found for item in stage_items(result)]
    except BaselineError as error:
        write_report(reports, corner, [], [], source, path, failure=str(error))
        raise
    rows = compare(items, new_items)
    differences = header_differences(header, new_header, stages)
    write_report(reports, corner, rows, differences, source, path)
    return rows, differences


def play(args):
    from adpole import bench

    kit_name = ALL_STAGES[args.stage].kit
    watched = watched_samples(kit_name)
    bench.run_stage(args.stage, args.corner, header=args.header, cells=args.cells, use_cache=not args.no_cache,
                    sample_list=[sample for sample in playback.kit_samples(kit_name) if sample.name in watched],
                    options=args.options, analysis=args.tran, models=args.models, out=args.out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adpole baseline")
    add_arguments(parser)
    return run(parser.parse_args(argv))


def add_arguments(parser):
    from adpole.cli import Once

    CORNERS = [name for description in kit.KITS.values() for name in description.corner_table]
    STAGES = ALL_STAGES

    actions = parser.add_subparsers(dest="action", required=True)
    recording = actions.add_parser("record", help="rewrite baselines/CORNER.csv from the bench results")
    checking = actions.add_parser("check", help="report the drift of a run against baselines/CORNER.csv")
    for sub in (recording, checking):
        sub.add_argument("--corner", required=True, choices=sorted(CORNERS), action=Once)
        sub.add_argument("--stages", nargs="*", choices=sorted(STAGES))
        sub.add_argument("--results", help="folder of CORNER/STAGE.json, default build/results")
        sub.add_argument("--baselines", help="folder of CORNER.csv, default baselines")
    checking.add_argument("--options", action=Once, help="option changes for a replay, such as 'reltol=1e-2'")
    checking.add_argument("--tran", action=Once, help="analysis line for a replay, such as '.tran 1p TSTOP 0 1n'")
    checking.add_argument("--models", action=Once, help="a copy of the kit's libs.tech/combined/sky130.lib.spice for a replay")
    checking.add_argument("--at", choices=sorted(CORNERS), action=Once, help="play the stages at this corner instead")
    checking.add_argument("--out", help="folder of the replay, default build/watch/CORNER")
    checking.add_argument("--reports", help="folder of drift_CORNER.md and .csv, default build/reports")
    checking.add_argument("--no-cache", action="store_true")

    playing = actions.add_parser("play", help="play one stage for the watch, the watched samples only")
    playing.add_argument("stage", choices=sorted(STAGES))
    playing.add_argument("--corner", required=True, choices=sorted(CORNERS), action=Once)
    playing.add_argument("--out", required=True, help="folder of the run folder and the results")
    playing.add_argument("--header", help="the header that signoff gave the main run")
    playing.add_argument("--cells", help="the cell netlist that signoff gave the main run")
    playing.add_argument("--options", action=Once, help="option changes, such as 'reltol=1e-2 method=trap'")
    playing.add_argument("--tran", action=Once, help="analysis line, such as '.tran 1p TSTOP 0 1n'")
    playing.add_argument("--models", action=Once, help="a copy of the kit's libs.tech/combined/sky130.lib.spice")
    playing.add_argument("--no-cache", action="store_true")

    listing = actions.add_parser("listing", help="print ngspice's listing of the options in force for a deck")
    listing.add_argument("deck")
    listing.add_argument("--corner", action=Once, help="the deck's corner, whose kit's init commands run first")


def run(args):
    command = "adpole baseline " + " ".join(sys.argv[2:] if sys.argv[1:2] == ["baseline"] else sys.argv[1:])
    if args.action == "record":
        try:
            path = record(args.corner, args.stages, args.results, args.baselines,
                          f"adpole baseline record --corner {args.corner}")
        except BaselineError as error:
            print(f"adpole baseline record: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
        return 0
    if args.action == "play":
        return play(args)
    if args.action == "listing":
        init = kit.kit_init(kit_of_corner(args.corner))[1] if args.corner else ()
        for line in option_listing(args.deck, init):
            print(line.removeprefix("stdout "))
        return 0
    try:
        rows, differences = check(args.corner, args.stages, args.results, args.baselines, args.reports, args.options,
                                  args.models, args.at, args.out, not args.no_cache, command, args.tran)
    except (BaselineError, ValueError) as error:
        print(f"adpole baseline check: {error}", file=sys.stderr)
        return 1
    for line in differences:
        print(f"header: {line}")
    flagged = [row for row in rows if row.status != "within"]
    for row in flagged:
        print(f"{row.status}: {row.item} baseline {row.baseline!r} new {row.new!r} bound {row.bound!r} {row.reason}")
    report = Path(args.reports or REPORTS) / f"drift_{args.corner}.md"
    print(f"{len(rows)} items, {len(flagged)} past their bound or unmeasured; report {report}")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
