import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

from adpole import kit, liberty, measure

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff" / "lpflow"
REPORTS = ROOT / "build" / "reports" / "liberty"
LIBRARIES = ROOT / "build" / "lib"

# signoff's run folder of each kit's configuration, and the folder of its report
FOLDERS = {
    kit.SKY130.name: (SIGNOFF, REPORTS),
    kit.SG13G2.name: (ROOT / "build" / "signoff" / "sg13g2", ROOT / "build" / "reports" / "liberty_sg13g2"),
}

# arcs items name delays and slews by edge; Liberty names the tables by the output's edge
ARC_TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
              ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
KIT_RANGE = 100


class ReportError(Exception):
    pass


def reference_errors(path) -> list:
    """(cell, table, index, error in percent) of every row of signoff's reference table of one corner."""
    path = Path(path)
    try:
        handle = path.open(newline="")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    found = []
    with handle:
        reader = csv.DictReader(handle)
        wanted = {"cell", "table", "index", "own_ps", "kit_ps"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise ReportError(f"{path}: the header is not {', '.join(sorted(wanted))}")
        for number, row in enumerate(reader, start=2):
            try:
                own, reference = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
            if row["table"] not in liberty.TIMING_TABLES:
                raise ReportError(f"{path}:{number}: table {row['table']!r} is not a delay or slew table")
            # a delay is negative where a slow input meets a light load, so the error is taken over |kit_ps|
            if not (math.isfinite(own) and math.isfinite(reference) and reference != 0):
                raise ReportError(f"{path}:{number}: own_ps {own} or kit_ps {reference} is not a finite number, "
                                  "or kit_ps is zero")
            found.append((row["cell"], row["table"], row["index"], (own - reference) / abs(reference) * 100))
    if not found:
        raise ReportError(f"{path} holds no row")
    return found


def arc_errors(report_path) -> list:
    """(cell, corner, table, item, error in percent, share of max(5%, 2 ps)) of every delay and slew item."""
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
        items = report["checks"]["arcs"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read the arcs items of {report_path}: {type(error).__name__} {error}") from None
    found = []
    for item in items:
        parts = item["name"].split("/")
        if len(parts) < 5 or parts[2] not in ("delay", "slew"):
            continue
        cell, corner, kind, _, edge = parts[:5]
        if (kind, edge) not in ARC_TABLES:
            raise ReportError(f"{report_path}: arcs item {item['name']} has no edge rise or fall")
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise ReportError(f"{report_path}: arcs item {item['name']} has no table_ps and ngspice_ps")
        table = float(item["table_ps"])
        measured = item["ngspice_ps"]
        measured = [float(value) for value in (measured if isinstance(measured, list) else [measured])]
        if not measured or not all(math.isfinite(value) and value != 0 for value in measured + [table]):
            raise ReportError(f"{report_path}: arcs item {item['name']} holds a time that is zero or not finite")
        ratio, error = max((measure.error_ratio(table * 1e-12, value * 1e-12), (table - value) / abs(value) * 100)
                           for value in measured)
        point = re.search(r"at (slew [0-9.e+-]+ ps).*?(load [0-9.e+-]+ fF)", item.get("text", ""))
        where = item["name"] + (f" at {point.group(1)}, {point.group(2)}" if point else "")
        found.append((cell, corner, ARC_TABLES[(kind, edge)], where, error, ratio))
    if not found:
        raise ReportError(f"{report_path}: the arcs check holds no delay or slew item")
    return found


def summary(reference, arcs, corners) -> list:
    """One row a cell and corner: reference median and worst arc error, with where each occurred."""
    rows = []
    for corner in corners:
        cells = sorted({cell for cell, *_ in reference[corner]} | {cell for cell, where, *_ in arcs if where == corner})
        for cell in cells:
            errors = [abs(error) for name, _, _, error in reference[corner] if name == cell]
            own = [(ratio, error, item) for name, where, _, item, error, ratio in arcs if name == cell and where == corner]
            if not errors or not own:
                raise ReportError(f"{cell} at {corner} has {len(errors)} reference rows and {len(own)} arcs items")
            ratio, error, item = max(own)
            rows.append({"cell": cell, "corner": corner, "reference_median_pct": statistics.median(errors),
                         "reference_entries": len(errors), "arc_worst_ratio": ratio, "arc_worst_pct": error,
                         "arc_worst_item": item.split("/", 2)[2], "arc_items": len(own)})
    return rows


CHARACTERISATION_TIME = re.compile(r"^corner (\S+): characterisation took ([0-9.]+) s, one core a cell, "
                                   r"cells measured ([0-9]+)$", re.MULTILINE)
WRITTEN_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.MULTILINE)


def characterisation(library, log) -> dict:
    """Cells written to a corner's library and the characterisation time that its log records."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {log}: {error.strerror}") from None
    times = CHARACTERISATION_TIME.findall(text)
    if len(times) != 1:
        raise ReportError(f"{log} holds {len(times)} lines of characterisation time, expected one")
    try:
        cells = WRITTEN_CELL.findall(Path(library).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {library}: {error.strerror}") from None
    if not cells:
        raise ReportError(f"{library} holds no cell")
    _, seconds, measured = times[0]
    return {"cells_written": len(cells), "cells_measured": int(measured), "characterisation_s": float(seconds)}


def corner_summary(reference, arcs, corners, written, description) -> list:
    """One row a corner: the median against the kit per table, the worst arc as a share of its bound, cells and time."""
    rows = []
    for corner in corners:
        row = {"corner": corner, "extrapolated": kit.extrapolated(description.corner(corner))}
        for table in liberty.TIMING_TABLES:
            errors = [abs(error) for _, name, _, error in reference[corner] if name == table]
            if not errors:
                raise ReportError(f"the reference table of {corner} has no {table} row")
            row[f"{table}_median_pct"] = statistics.median(errors)
        row["median_pct"] = statistics.median(abs(error) for *_, error in reference[corner])
        own = [(ratio, error, f"{cell} {item.split('/', 2)[2]}")
               for cell, where, _, item, error, ratio in arcs if where == corner]
        if not own:
            raise ReportError(f"the arcs check holds no delay or slew item at {corner}")
        row["arc_worst_ratio"], row["arc_worst_pct"], row["arc_worst_item"] = max(own)
        rows.append(row | written[corner])
    return rows


def corner_table(rows, command) -> str:
    """The corner rows as a reStructuredText list-table."""
    heads = ["corner", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "all tables",
             "worst arc (share of bound)", "cells written", "characterisation (s)"]
    lines = [f".. generated by {command}", "", ".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if index == 0 else ' '} - {head}" for index, head in enumerate(heads)]
    for row in rows:
        cells = [row["corner"] + (" (extrapolated)" if row["extrapolated"] else "")]
        cells += [f"{row[f'{table}_median_pct']:.1f}" for table in liberty.TIMING_TABLES]
        cells += [f"{row['median_pct']:.1f}", f"{row['arc_worst_ratio']:.2f}",
                  f"{row['cells_written']} of {row['cells_measured']}", f"{row['characterisation_s']:.0f}"]
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def draw(reference, arcs, corners, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        for table in liberty.TIMING_TABLES:
            against_kit = [error for _, name, _, error in reference[corner] if name == table]
            against_ngspice = [error for _, where, name, _, error, _ in arcs if where == corner and name == table]
            figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4))
            # a delay near zero (slow input, light load) gives errors of thousands of percent, which are
            # counted in the title rather than drawn
            outside = sum(1 for error in against_kit if abs(error) > KIT_RANGE)
            left.hist(against_kit, bins=50, range=(-KIT_RANGE, KIT_RANGE), color="tab:blue")
            left.set_xlabel("own table against the kit's table (%)")
            left.set_ylabel("entries")
            left.set_title(f"{table} at {corner}, {len(against_kit)} entries, {outside} past ±{KIT_RANGE}%")
            right.hist(against_ngspice, bins=20, color="tab:orange")
            right.axvline(-5, color="grey", linestyle="--")
            right.axvline(5, color="grey", linestyle="--")
            right.set_xlabel("own table against signoff's ngspice run (%)")
            right.set_ylabel("arcs items")
            right.set_title(f"{table} at {corner}, {len(against_ngspice)} items")
            figure.tight_layout()
            path = folder / f"{table}_{corner}.png"
            figure.savefig(path, dpi=100)
            pyplot.close(figure)
            written.append(path)
    return written


def main(argv=None):
    from adpole.characterise import library_name

    command = "python -m adpole.liberty_report " + " ".join(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m adpole.liberty_report")
    parser.add_argument("--kit", choices=list(FOLDERS), default=kit.KIT)
    parser.add_argument("--signoff", help="folder of signoff's run of the kit's configuration "
                                          "(build/signoff/lpflow or build/signoff/sg13g2)")
    parser.add_argument("--output", help="folder of the histograms and summary.csv")
    parser.add_argument("--libraries", help="folder of the written libraries and their logs, by corner (build/lib)")
    parser.add_argument("--corners", nargs="+",
                        help="CI corners (the default), corners by the kit's own name, or all of them")
    args = parser.parse_args(argv)
    try:
        corners = kit.corner_names(args.kit, args.corners or kit.describe(args.kit).corner_table)
    except kit.KitError as error:
        parser.error(str(error))
    signoff = Path(args.signoff) if args.signoff else FOLDERS[args.kit][0]
    try:
        reference = {corner: reference_errors(signoff / "models" / f"reference.{corner}.csv") for corner in corners}
        arcs = arc_errors(signoff / "report.json")
        rows = summary(reference, arcs, corners)
        libraries = Path(args.libraries) if args.libraries else LIBRARIES
        written = {corner: characterisation(libraries / corner / f"{library_name(corner, args.kit)}.lib",
                                            libraries / corner / "characterise.log")
                   for corner in corners}
        by_corner = corner_summary(reference, arcs, corners, written, kit.describe(args.kit))
    except ReportError as error:
        print(f"liberty_report: {error}", file=sys.stderr)
        return 1
    output = Path(args.output) if args.output else FOLDERS[args.kit][1]
    for path in draw(reference, arcs, corners, output):
        print(f"wrote {path}")
    with (output / "summary.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'cell':40} {'corner':6} {'kit median %':>12} {'arc worst':>9} {'%':>6}  where")
    for row in rows:
        print(f"{row['cell']:40} {row['corner']:6} {row['reference_median_pct']:12.1f} {row['arc_worst_ratio']:9.2f} "
              f"{row['arc_worst_pct']:6.2f}  {row['arc_worst_item']}")

    # one row a corner
    with (output / "corners.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(by_corner[0]))
        writer.writeheader()
        writer.writerows(by_corner)
    (output / "corners.rst").write_text(corner_table(by_corner, command))
    for row in by_corner:
        flag = ", extrapolated" if row["extrapolated"] else ""
        print(f"corner {row['corner']}{flag}: kit median {row['median_pct']:.1f}%, worst arc {row['arc_worst_ratio']:.2f} "
              f"of its bound ({row['arc_worst_item']}), {row['cells_written']} of {row['cells_measured']} cells written, "
              f"{row['characterisation_s']:.0f} s of characterisation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
