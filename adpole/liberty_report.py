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
    parser = argparse.ArgumentParser(prog="python -m adpole.liberty_report")
    parser.add_argument("--kit", choices=list(FOLDERS), default=kit.KIT)
    parser.add_argument("--signoff", help="folder of signoff's run of the kit's configuration "
                                          "(build/signoff/lpflow or build/signoff/sg13g2)")
    parser.add_argument("--output", help="folder of the histograms and summary.csv")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
