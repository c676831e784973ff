import sys
from dataclasses import dataclass
from pathlib import Path

ACCURACY_CHECKS = ("spec", "arcs", "reference")
OWN_NAMES = ("unbuilt",)


@dataclass(frozen=True)
class Row:
    line: int
    name: str
    check: str
    item: str
    reason: str


def read(path):
    """Every row of a pending list as NAME:CHECK:ITEM with its reason; a row that does not parse raises ValueError."""
    rows = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"{path}:{number}: row {parts[0]} has no reason")
        fields = parts[0].split(":", 2)
        if len(fields) < 2 or not all(fields):
            raise ValueError(f"{path}:{number}: key {parts[0]} is not NAME:CHECK or NAME:CHECK:ITEM")
        rows.append(Row(number, fields[0], fields[1], fields[2] if len(fields) == 3 else "", parts[1].strip()))
    return rows


def listed_cells(rows, corner) -> dict:
    """{cell: row} of the rows NAME:liberty:CELL/CORNER/present, the cells that a library of corner leaves out."""
    found = {}
    for row in rows:
        parts = row.item.split("/")
        if row.check == "liberty" and len(parts) == 3 and parts[1] == corner and parts[2] == "present" and parts[0]:
            found[parts[0]] = row
    return found


def accuracy_rows(rows):
    return [row for row in rows if row.check in ACCURACY_CHECKS and row.name not in OWN_NAMES]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m adpole.pending PENDING", file=sys.stderr)
        return 2
    try:
        rows = read(argv[0])
    except (OSError, ValueError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    found = accuracy_rows(rows)
    for row in found:
        key = ":".join(part for part in (row.name, row.check, row.item) if part)
        print(f"pending: {argv[0]}:{row.line}: {key} is an accuracy row, which may never stand on the list")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
