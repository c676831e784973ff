import json
from pathlib import Path

from adpole.kit import CORNERS

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "baselines" / "shipped.csv"
RESULTS = ROOT / "build" / "results"
METHODS = ("document", "moment")
GATES = ("delay_error_ratio", "wire_delay_error_ratio", "slew_error_ratio")


def read_shipped(path=None):
    """The committed choice of shipped method per stage."""
    path = Path(path or SHIPPED)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; write it with `adpole select`")
    choice = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line == "stage,method":
            continue
        fields = line.split(",")
        if len(fields) != 2 or fields[1] not in METHODS:
            raise ValueError(f"{path}:{number}: expected 'stage,method' with method document or moment")
        if fields[0] in choice:
            raise ValueError(f"{path}:{number}: stage {fields[0]} is named twice")
        choice[fields[0]] = fields[1]
    return choice


def read_figures(stage, corner, results=None):
    path = Path(results or RESULTS) / corner / f"{stage}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; the bench of {stage} at {corner} has not run")
    try:
        return json.loads(path.read_text())["figures"]
    except (ValueError, KeyError) as error:
        raise ValueError(f"{path} is unreadable ({type(error).__name__}: {error})") from None


def choose(figures):
    """Ship the document's method where it meets every gate at every corner, else the moment method.

    figures maps corner to a stage's bench figures. Returns the method and the document method's worst
    (ratio, corner, gate); a missing figure counts as an infinite ratio.
    """
    worst = None
    for corner, values in figures.items():
        for gate in GATES:
            value = values.get(f"document_{gate}", float("inf"))
            if worst is None or value > worst[0]:
                worst = (value, corner, gate)
    if worst is None:
        raise ValueError("no corner's figures were given")
    return ("document" if worst[0] <= 1.0 else "moment"), worst


def select(stages, corners=tuple(CORNERS), results=None):
    """The chosen method of each stage and the miss rows of the document method."""
    chosen = {}
    misses = []
    for stage in stages:
        method, (ratio, corner, gate) = choose({corner: read_figures(stage, corner, results) for corner in corners})
        chosen[stage] = method
        if method == "moment":
            misses.append(f"miss:document_method:{stage}  {gate} {ratio:.3f} of its bound at {corner}")
    return chosen, misses


def text(chosen):
    lines = ["# written by adpole select (adpole/shipped.py) from the bench results of each stage's kit corners "
             "(tt, ss and ff for sky130A, typ, slow and fast for ihp-sg13g2)", "stage,method"]
    return "\n".join(lines + [f"{stage},{method}" for stage, method in chosen.items()]) + "\n"
