import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "results"
POLE_PLOTS = ROOT / "build" / "reports" / "poles"


@dataclass(frozen=True)
class Gate:
    name: str
    figure: str
    bound: float
    unit: str


# gated figures and their bounds, the same at every stage
GATES = (
    Gate("delay", "delay_error_ratio", 1.0, "of bound"),
    Gate("wire_delay", "wire_delay_error_ratio", 1.0, "of bound"),
    Gate("slew", "slew_error_ratio", 1.0, "of bound"),
    Gate("passive", "nonpassive_vertices", 0, "vertices"),
    Gate("sensitivity", "sensitivity_fd_error", 1e-6, ""),
    Gate("svd_identity", "svd_identity_residual", 1e-8, ""),
    Gate("span", "span_residual", 1e-8, ""),
    Gate("rails", "rail_error_mv", 1.0, "mV"),
    Gate("sta", "sta_path_error_pct", 10.0, "%"),
    Gate("spef_readback", "spef_readback_error_pct", 0.1, "%"),
)


class ResultsError(Exception):
    pass


@dataclass(frozen=True)
class Judgement:
    gate: Gate
    passed: bool
    text: str


def results_path(stage, corner, results=None):
    return Path(results or RESULTS) / corner / f"{stage}.json"


def plot_path(stage, corner, plots=None):
    return Path(plots or POLE_PLOTS) / f"{stage}-{corner}.png"


def read_figures(stage, corner, results=None):
    path = results_path(stage, corner, results)
    name = shortened(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResultsError(f"{name} is missing, so the bench of {stage} at {corner} did not run or failed") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"{name}: cannot read results ({error})") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ResultsError(f"{name}: results are not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
        raise ResultsError(f"{name}: results hold no figures table")
    if (data.get("stage"), data.get("corner")) != (stage, corner):
        raise ResultsError(f"{name}: results are of stage {data.get('stage')!r} at corner {data.get('corner')!r}, "
                           f"not {stage} at {corner}")
    return data["figures"]


def shown(value, bound):
    """The value with enough digits that it never reads as the bound unless it equals it."""
    for digits in range(3, 18):
        text = f"{value:.{digits}g}"
        if value == bound or float(text) != bound:
            return text
    return repr(value)


def judge(figures):
    judgements = []
    for gate in GATES:
        unit = f" {gate.unit}" if gate.unit else ""
        value = figures.get(gate.figure)
        if gate.figure not in figures:
            judgements.append(Judgement(gate, False, f"{gate.name} missing"))
        elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            judgements.append(Judgement(gate, False, f"{gate.name} {value!r} is not a number"))
        elif value <= gate.bound:
            judgements.append(Judgement(gate, True, f"{gate.name} {shown(value, gate.bound)} <= {gate.bound:g}{unit}"))
        else:
            judgements.append(Judgement(gate, False, f"{gate.name} {shown(value, gate.bound)} > {gate.bound:g}{unit}"))
    return judgements


def stage_line(stage, corner, judgements):
    passed = all(judgement.passed for judgement in judgements)
    return f"{stage} at {corner}: {'pass' if passed else 'FAIL'}, " + ", ".join(j.text for j in judgements)


def shortened(path):
    path = Path(path)
    return os.path.relpath(path) if path.is_absolute() and path.is_relative_to(Path.cwd()) else str(path)


def verdict(stages, corner, results=None, plots=None):
    """Whether every stage passed, and the lines to print: one a stage, the paths of the results and pole plots,
    and the count of stages that pass."""
    lines = []
    passing = 0
    for stage in stages:
        try:
            judgements = judge(read_figures(stage, corner, results))
        except ResultsError as error:
            lines.append(f"{stage} at {corner}: FAIL, {error}")
            continue
        lines.append(stage_line(stage, corner, judgements))
        passing += all(judgement.passed for judgement in judgements)

    # paths of what exists, and the stages without a pole plot
    found = [stage for stage in stages if results_path(stage, corner, results).exists()]
    lines.append("results: " + (" ".join(shortened(results_path(stage, corner, results)) for stage in found) or "none"))

    # a plot is an earlier run's where its stage has no results
    drawn = {stage: plot_path(stage, corner, plots) for stage in found}
    plotted = [shortened(path) for path in drawn.values() if path.exists()]
    absent = [stage for stage in stages if stage not in drawn or not drawn[stage].exists()]
    missing = f" (none of {' '.join(absent)})" if absent and plotted else ""
    lines.append("pole plots: " + (" ".join(plotted) or "none") + missing)
    passed = passing == len(stages)
    lines.append(f"verdict at {corner}: {'pass' if passed else 'FAIL'}, {passing} of {len(stages)} stages pass")
    return passed, lines
