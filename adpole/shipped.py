import math
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "baselines" / "shipped.csv"
RESULTS = ROOT / "build" / "results"
METHODS = ("document", "moment")
GATES = ("delay_error_ratio", "wire_delay_error_ratio", "slew_error_ratio")
HEADER = "stage,method,q,r,estimate,corner"
# the committed estimate is printed to four places, so a re-run must agree to that
ESTIMATE_PLACES = 4


@dataclass(frozen=True)
class Row:
    stage: str
    method: str
    q: int
    r: int
    estimate: float
    corner: str

    def line(self):
        return f"{self.stage},{self.method},{self.q},{self.r},{self.estimate:.{ESTIMATE_PLACES}f},{self.corner}"


def read_rows(path=None):
    """The committed rows of baselines/shipped.csv by stage: shipped method, document orders and estimate."""
    path = Path(path or SHIPPED)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; write it with `adpole select`")
    rows = {}
    header = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if line == HEADER:
            header = True
            continue
        where = f"{path}:{number}"
        if not header:
            raise ValueError(f"{where}: a row comes before the header line {HEADER}")
        fields = line.split(",")
        if len(fields) != 6 or fields[1] not in METHODS:
            raise ValueError(f"{where}: expected '{HEADER}' with method document or moment")
        try:
            q, r, estimate = int(fields[2]), int(fields[3]), float(fields[4])
        except ValueError:
            raise ValueError(f"{where}: q and r must be integers and the estimate a number") from None
        if q < 1 or r < 1 or not (math.isfinite(estimate) and estimate >= 0.0):
            raise ValueError(f"{where}: q {q}, r {r} and estimate {estimate} must be positive and finite")
        if fields[0] in rows:
            raise ValueError(f"{where}: stage {fields[0]} is named twice")
        rows[fields[0]] = Row(fields[0], fields[1], q, r, estimate, fields[5])
    if not header:
        raise ValueError(f"{path}: no header line {HEADER}")
    return rows


def read_shipped(path=None):
    """The committed choice of shipped method per stage."""
    return {stage: row.method for stage, row in read_rows(path).items()}


def stage_row(stage, path=None):
    rows = read_rows(path)
    if stage not in rows:
        raise ValueError(f"{Path(path or SHIPPED)} has no row for stage {stage}; run `adpole select --stages {stage}`")
    return rows[stage]


def row_of(choice):
    return Row(choice.stage, choice.method, choice.q, choice.r, round(choice.estimate, ESTIMATE_PLACES), choice.corner)


def differences(committed, found):
    """The rows of found that the committed rows do not hold, as (committed line, found line)."""
    changed = []
    for stage, row in found.items():
        was = committed.get(stage)
        if was is None or was.line() != row.line():
            changed.append((was.line() if was else f"no row for {stage}", row.line()))
    return changed


def text(rows):
    lines = ["# written by adpole select (adpole/shipped.py) with the order rule of adpole/poles.py on the training "
             "points of each stage's kit corners (tt, ss and ff for sky130A, typ, slow and fast for ihp-sg13g2)",
             HEADER]
    return "\n".join(lines + [row.line() for row in rows]) + "\n"
