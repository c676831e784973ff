import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from adpole.kit import CORNERS, KIT, KITS
from adpole.stages import built

BOUND_PCT = 10.0
PREFIX = "kit:sta:"
PATH_FIGURE = "kit_sta_path_error_pct"
CELL_FIGURE = "kit_cell_error_pct"
_KEY = re.compile(r"kit:sta:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)")
_QUOTE = r"{name}\s*=\s*([-+0-9.eE]+)"


class KitStaError(Exception):
    pass


def spec_name(stage, corner, kind):
    """Name of the stretch spec row that carries one stage's kit figure at one corner into report.json."""
    return f"{stage}_kit_{kind}_{corner}"


def spec_rows(stages, corners=tuple(CORNERS)):
    """The [[spec]] rows, one a stage, corner and figure, whose values report.json keeps per corner.

    python -m adpole.kitsta --rows prints them for signoff/stages.toml.
    """
    about = {"sta": "worst timed-path error on the kit's Liberty with dmp_ceff_elmore, reported beside the project's",
             "cell": "the kit's cell table against a plain-cell ngspice run into the stage's lumped load"}
    rows = []
    for stage in stages:
        for corner in corners:
            for kind, figure, bound in (("sta", PATH_FIGURE, f"max = {BOUND_PCT:g}\n"), ("cell", CELL_FIGURE, "")):
                rows.append(
                    f'[[spec]]\nname = "{spec_name(stage, corner, kind)}"\nfigure = "stage_{stage}.{figure}"\n'
                    f'{bound}unit = "%"\nstretch = true\ncorners = ["{corner}"]\n'
                    f'reason = "the kit\'s Liberty is judged per corner and listed as kit:sta rows"\n'
                    f'about = "{about[kind]}"\n')
    return "\n".join(rows)


@dataclass(frozen=True)
class Row:
    stage: str
    corner: str
    path_pct: str
    cell_pct: str
    line: int


def read_pending(path):
    """The kit:sta rows of a pending list, keyed (stage, corner); a row that does not read raises KitStaError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitStaError(f"{path}: cannot read: {error.strerror}") from None
    rows = {}
    for number, line in enumerate(lines, 1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#") or not words[0].startswith(PREFIX):
            continue
        match = _KEY.fullmatch(words[0])
        if not match:
            raise KitStaError(f"{path}:{number}: key {words[0]} is not kit:sta:STAGE/CORNER")
        reason = words[1] if len(words) > 1 else ""
        quotes = {}
        for name in (PATH_FIGURE, CELL_FIGURE):
            found = re.findall(_QUOTE.format(name=name), reason)
            if len(found) != 1:
                raise KitStaError(f"{path}:{number}: {words[0]} must quote '{name} = VALUE' once")
            try:
                float(found[0])
            except ValueError:
                raise KitStaError(f"{path}:{number}: {words[0]} quotes {name} = {found[0]}, not a number") from None
            quotes[name] = found[0]
        key = match.groups()
        if key in rows:
            raise KitStaError(f"{path}:{number}: {words[0]} is listed twice")
        rows[key] = Row(*key, quotes[PATH_FIGURE], quotes[CELL_FIGURE], number)
    return rows


def read_figures(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise KitStaError(f"{path}: cannot read: {error.strerror}") from None
    except ValueError as error:
        raise KitStaError(f"{path}: not JSON: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise KitStaError(f"{path}: no figures section")
    return figures


def quote_matches(quoted, figure):
    """True when the quoted text is the figure rounded to the quote's own decimals."""
    value = float(quoted)
    decimals = len(quoted.split(".")[1]) if "." in quoted and "e" not in quoted.lower() else 0
    return abs(value - figure) <= 0.5 * 10.0 ** -decimals * (1 + 1e-9)


def check(figures, rows, stages, corners, elsewhere=frozenset()):
    """Every problem of the kit:sta rows against the figures, one line each; an empty list passes.

    elsewhere holds the (stage, corner) keys of the other kit's stages, whose rows another report judges.
    """
    problems = []
    for key in sorted(set(rows) - {(stage, corner) for stage in stages for corner in corners} - set(elsewhere)):
        problems.append(f"kit:sta:{key[0]}/{key[1]} (line {rows[key].line}) names no built stage and corner")
    for stage in stages:
        for corner in corners:
            key = f"kit:sta:{stage}/{corner}"
            values = {}
            for kind, figure in (("sta", PATH_FIGURE), ("cell", CELL_FIGURE)):
                name = f"spec.{spec_name(stage, corner, kind)}"
                value = figures.get(name)
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                    problems.append(f"{key}: report.json has no value of {name} ({figure} at {corner})")
                    continue
                values[figure] = float(value)
            row = rows.get((stage, corner))
            if PATH_FIGURE not in values:
                continue
            missed = values[PATH_FIGURE] > BOUND_PCT
            if missed and row is None:
                problems.append(f"{key}: the kit paths miss {BOUND_PCT:g}% by measure "
                                f"({PATH_FIGURE} = {values[PATH_FIGURE]:g}) and the row is not listed")
            elif not missed and row is not None:
                problems.append(f"{key} (line {row.line}): listed, but {PATH_FIGURE} = {values[PATH_FIGURE]:g} "
                                f"is within {BOUND_PCT:g}%")
            elif row is not None:
                for figure, quoted in ((PATH_FIGURE, row.path_pct), (CELL_FIGURE, row.cell_pct)):
                    if figure in values and not quote_matches(quoted, values[figure]):
                        problems.append(f"{key} (line {row.line}): quotes {figure} = {quoted}, "
                                        f"report.json has {values[figure]:g}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adpole.kitsta",
                                     description="check the kit:sta rows of a pending list against report.json")
    parser.add_argument("report", nargs="?")
    parser.add_argument("pending", nargs="?")
    parser.add_argument("--kit", choices=list(KITS), default=KIT, help="the kit whose stages the report holds")
    parser.add_argument("--stages", nargs="*")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--rows", action="store_true", help="print the stretch rows that carry the kit figures")
    args = parser.parse_args(argv)
    args.stages = list(built(args.kit)) if args.stages is None else args.stages
    args.corners = list(KITS[args.kit].corner_table) if args.corners is None else args.corners
    elsewhere = {(stage, corner) for name, description in KITS.items() if name != args.kit
                 for stage in built(name) for corner in description.corner_table}
    if args.rows:
        print(spec_rows(args.stages, args.corners), end="")
        return 0
    if args.report is None or args.pending is None:
        parser.error("the report and the pending list are both needed")
    try:
        figures = read_figures(args.report)
        rows = read_pending(args.pending)
    except KitStaError as error:
        print(f"kitsta: {error}", file=sys.stderr)
        return 1
    problems = check(figures, rows, args.stages, args.corners, elsewhere)
    for line in problems:
        print(f"kitsta: {line}", file=sys.stderr)
    if problems:
        print(f"kitsta: FAIL, {len(problems)} problems with the kit:sta rows of {args.pending}")
        return 1
    print(f"kitsta: pass, {len(rows)} kit:sta rows of {args.pending} agree with {args.report} "
          f"over {len(args.stages)} stages and {len(args.corners)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
