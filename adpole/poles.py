import argparse
import hashlib
import json
import math
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from adpole.netlist import PARAMETERS, assemble_exact
from adpole.playback import write_whole
from adpole.reduce import BOX, SCALE_C, SCALE_G, vertices
from adpole.shipped import Row

ROOT = Path(__file__).resolve().parent.parent
POLES = 5
SAMPLES = 1000
SEED = 20261207
STUDY_METHODS = ("document", "moment", "prima")
EIGEN_RESIDUAL = 1e-8
# below this many free nodes one dense solve is faster than Lanczos
DENSE_NODES = 200
# a reduced mu this far below the largest is a pole at infinity, not a pole of the model
INFINITE = 1e-12
PICOSECOND = 1e-12
REFERENCE_TAIL_PCT = 0.12
REFERENCE_VERTEX_PCT = 0.3
STATISTICS = ("max", "vertex", "median", "p95", "nominal")

ESTIMATE_RISE = 100e-12
ESTIMATE_STOP = 3e-9
ESTIMATE_STEP = 0.5e-12

# order rule of the document method
TRAINING_SEED = 20261223
TRAINING_RANDOM = 16
RULE_Q = tuple(range(2, 9))
RULE_R = tuple(range(1, 7))
RULE_SHARE = 0.5


class EigenError(Exception):
    pass


# eigen solves

def _internal(G, C):
    """The driver pin held: the blocks over every node but node 0, in kOhm and fF."""
    if sp.issparse(G):
        return sp.csc_matrix(G[1:, 1:] * SCALE_G), sp.csc_matrix(C[1:, 1:] * SCALE_C)
    G = np.asarray(G, dtype=float)
    C = np.asarray(C, dtype=float)
    return G[1:, 1:] * SCALE_G, C[1:, 1:] * SCALE_C


def _poles_of(mu):
    return -1.0 / (np.asarray(mu) * PICOSECOND)


def dominant_poles(G, C, count=POLES):
    """The count poles of smallest magnitude of a full net, in 1/s, the dominant first.

    They are -1/mu for the largest mu of C x = mu G x, found by Lanczos in G's inner product.
    Each returned pair is checked by its residual, so a solve that stops short raises EigenError.
    """
    G_internal, C_internal = _internal(G, C)
    size = G_internal.shape[0]
    if size < count:
        raise EigenError(f"the net has {size} free nodes, fewer than the {count} poles asked for")
    if size <= max(2 * count + 1, DENSE_NODES):
        return _dense_poles(G_internal.toarray(), C_internal.toarray(), count)
    try:
        mu, vectors = spla.eigsh(C_internal, k=count, M=G_internal, which="LA", v0=np.ones(size), tol=0)
    except spla.ArpackNoConvergence as error:
        raise EigenError(f"ARPACK did not converge: {error}") from None
    except (spla.ArpackError, RuntimeError, ValueError) as error:
        raise EigenError(f"ARPACK failed: {error}") from None
    order = np.argsort(mu)[::-1]
    mu, vectors = mu[order], vectors[:, order]
    _check(mu, "ARPACK")
    for value, vector in zip(mu, vectors.T):
        stiffness = G_internal @ vector
        residual = np.linalg.norm(C_internal @ vector - value * stiffness) / (value * np.linalg.norm(stiffness))
        if not residual < EIGEN_RESIDUAL:
            raise EigenError(f"ARPACK returned mu {value:.6g} ps with residual {residual:.3g}")
    return _poles_of(mu)


def _dense_poles(G_internal, C_internal, count):
    try:
        mu = scipy.linalg.eigh(C_internal, G_internal, eigvals_only=True)
    except (np.linalg.LinAlgError, ValueError) as error:
        raise EigenError(f"dense symmetric solve failed: {error}") from None
    mu = np.sort(mu)[::-1][:count]
    _check(mu, "the dense symmetric solve")
    return _poles_of(mu)


def _check(mu, solver):
    if not np.all(np.isfinite(mu)):
        raise EigenError(f"{solver} returned a non-finite eigenvalue")
    if not mu[-1] > 0.0:
        raise EigenError(f"{solver} returned mu {mu[-1]:.6g} ps, not a pole of a passive net")


def model_poles(G, C):
    """Every finite pole of a dense reduced model in 1/s, the dominant first."""
    G_internal, C_internal = _internal(G, C)
    if not (np.all(np.isfinite(G_internal)) and np.all(np.isfinite(C_internal))):
        raise EigenError("the reduced matrices hold a non-finite entry")
    try:
        mu = scipy.linalg.eigh((C_internal + C_internal.T) / 2.0, (G_internal + G_internal.T) / 2.0,
                               eigvals_only=True)
    except (np.linalg.LinAlgError, ValueError) as error:
        raise EigenError(f"dense symmetric solve failed: {error}") from None
    if not np.all(np.isfinite(mu)):
        raise EigenError("the dense symmetric solve returned a non-finite eigenvalue")
    largest = np.abs(mu).max() if mu.size else 0.0
    if not largest > 0.0:
        raise EigenError("the reduced model has no finite pole")
    mu = mu[np.abs(mu) > INFINITE * largest]
    return _poles_of(mu[np.argsort(-np.abs(mu))])


# pairing

def pair(reference, candidates):
    """Relative error of each reference pole against the candidate paired with it.

    The closest remaining pair, by relative error, is paired first and each candidate serves one
    reference pole. Every pairing of least total error on the real line keeps the poles in rank
    order, so a pole the candidates lack would shift the pairing onto its neighbours; here it is
    paired with a far candidate and shows as an error. A reference pole left over when there are
    fewer candidates gets inf.
    """
    reference = np.asarray(reference, dtype=float)
    candidates = np.asarray(candidates, dtype=float)
    if reference.size == 0 or np.any(reference == 0.0) or not np.all(np.isfinite(reference)):
        raise ValueError(f"reference poles must be finite and nonzero, got {reference}")
    if not np.all(np.isfinite(candidates)):
        raise ValueError(f"candidate poles must be finite, got {candidates}")
    errors = np.full(reference.size, np.inf)
    cost = np.abs(candidates[None, :] - reference[:, None]) / np.abs(reference)[:, None]
    for _ in range(min(reference.size, candidates.size)):
        row, column = np.unravel_index(np.argmin(cost), cost.shape)
        errors[row] = cost[row, column]
        cost[row, :] = np.inf
        cost[:, column] = np.inf
    return errors


# width samples

def sample_points(seed=SEED, count=SAMPLES, box=BOX):
    """The nominal point, the vertices of the box and count uniform draws from it, with their group."""
    points = [(0.0,) * len(PARAMETERS)] + vertices(box)
    groups = ["nominal"] + ["vertex"] * (len(points) - 1)
    draws = np.random.default_rng(seed).uniform(-box, box, size=(count, len(PARAMETERS)))
    points += [tuple(float(x) for x in row) for row in draws]
    groups += ["random"] * count
    return np.array(points), np.array(groups)


# study

@dataclass
class Study:
    label: str
    points: np.ndarray
    groups: np.ndarray
    full: np.ndarray
    errors: dict
    failures: dict = field(default_factory=dict)
    seconds: float = 0.0
    key: str = ""
    cached: bool = False

    def figures(self):
        """Per model, the dominant pole's error and the worst of the five, in percent.

        max, median and p95 are over the random points, vertex is the worst vertex. A model whose
        eigen solve failed at any point gets no figures; its cause is in failures.
        """
        result = {}
        for method, errors in self.errors.items():
            if method in self.failures:
                continue
            result[method] = {}
            for name, column in (("dominant", errors[:, 0]), ("five", errors.max(axis=1))):
                random = self.group(column, "random") * 100.0
                values = {
                    "max": float(random.max()),
                    "vertex": float(self.group(column, "vertex").max() * 100.0),
                    "median": float(np.median(random)),
                    "p95": float(np.percentile(random, 95)),
                    "nominal": float(self.group(column, "nominal").max() * 100.0),
                }
                for statistic in STATISTICS:
                    result[method][f"{name}_{statistic}_pct"] = values[statistic]
        return result

    def group(self, column, name):
        values = column[self.groups == name]
        if values.size == 0:
            raise ValueError(f"the pole study of {self.label} has no {name} point")
        if np.any(np.isnan(values)):
            raise ValueError(f"the pole study of {self.label} holds a missing error at a {name} point")
        return values

    def printed(self):
        """Flat `name = value` figures for a bench log, one per model and statistic."""
        lines = {}
        for method, values in self.figures().items():
            for name, value in values.items():
                lines[f"{method}_pole_{name}"] = value
        return lines


def full_poles(netlist, points, groups):
    """The dominant poles of the full net at every point; EigenError names the point that failed."""
    result = np.full((len(points), POLES), np.nan)
    for index, p in enumerate(points):
        try:
            result[index] = dominant_poles(*assemble_exact(netlist, p))
        except EigenError as error:
            raise EigenError(f"full net at {_where(groups, index, p)}: {error}") from None
    return result


def model_errors(method, model, points, groups, full):
    errors = np.full((len(points), POLES), np.nan)
    for index, p in enumerate(points):
        try:
            errors[index] = pair(full[index], model_poles(model.G(p), model.C(p)))
        except EigenError as error:
            raise EigenError(f"{method} model at {_where(groups, index, p)}: {error}") from None
    return errors


def run_study(netlist, models, points, groups, label=""):
    """Pole errors of every model at every point against the full net."""
    started = clock.perf_counter()
    errors = {method: np.full((len(points), POLES), np.nan) for method in models}
    try:
        full = full_poles(netlist, points, groups)
    except EigenError as error:
        full = np.full((len(points), POLES), np.nan)
        return Study(label, points, groups, full, errors, {method: str(error) for method in models},
                     clock.perf_counter() - started)
    failures = {}
    for method, model in models.items():
        try:
            errors[method] = model_errors(method, model, points, groups, full)
        except EigenError as error:
            failures[method] = str(error)
    return Study(label, points, groups, full, errors, failures, clock.perf_counter() - started)


def _where(groups, index, p):
    return f"point {index} ({groups[index]}, p = {', '.join(f'{x:+.4f}' for x in p)})"


# cache

def _digest_matrix(digest, matrix):
    if sp.issparse(matrix):
        matrix = sp.csr_matrix(matrix)
        matrix.sum_duplicates()
        matrix.sort_indices()
        parts = (np.array(matrix.shape), matrix.indptr, matrix.indices, matrix.data)
    else:
        matrix = np.ascontiguousarray(matrix, dtype=float)
        parts = (np.array(matrix.shape), matrix)
    for part in parts:
        digest.update(np.ascontiguousarray(part).tobytes())


def study_key(netlist, models, seed, count, box=BOX):
    digest = hashlib.sha256()
    material = {
        "sink_cap": repr(float(netlist.sink_cap)),
        "sinks": netlist.sink_nodes(),
        "seed": seed,
        "count": count,
        "box": box,
        "poles": POLES,
        "eigen_residual": EIGEN_RESIDUAL,
        "dense_nodes": DENSE_NODES,
        "infinite": INFINITE,
        "methods": sorted(models),
        "source": (Path(__file__).read_text()),
    }
    digest.update(json.dumps(material, sort_keys=True).encode())
    for matrix in [netlist.G0, *netlist.Gk, netlist.C0, *netlist.Ck]:
        _digest_matrix(digest, matrix)
    for i, j, matrix in [*netlist.G2, *netlist.C2]:
        digest.update(f"{i} {j}".encode())
        _digest_matrix(digest, matrix)
    for method in sorted(models):
        model = models[method]
        for matrix in [model.Gr0, *model.Grk, model.Cr0, *model.Crk]:
            _digest_matrix(digest, matrix)
        for i, j, matrix in [*model.Gr2, *model.Cr2]:
            digest.update(f"{i} {j}".encode())
            _digest_matrix(digest, matrix)
    return digest.hexdigest()


class CacheError(Exception):
    pass


def read_cached(path, models, count):
    """The full net's poles, the errors, the failures and the seconds of a stored study."""
    try:
        stored = json.loads(Path(path).read_text())
        full = np.array(stored["full"], dtype=float)
        errors = {method: np.array(stored["errors"][method], dtype=float) for method in models}
        failures = {method: str(cause) for method, cause in stored["failures"].items()}
        seconds = float(stored["seconds"])
        for name, array in [("full", full), *errors.items()]:
            if array.shape != (count, POLES):
                raise ValueError(f"{name} holds shape {array.shape}, not ({count}, {POLES})")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CacheError(f"cache file {path} is unreadable ({type(error).__name__}: {error}); "
                         "delete it or run with --no-cache") from None
    return full, errors, failures, seconds


def cached_study(netlist, models, label="", seed=SEED, count=SAMPLES, cache_dir=None, use_cache=True):
    cache_dir = Path(cache_dir or ROOT / "build" / "cache")
    key = study_key(netlist, models, seed, count)
    path = cache_dir / f"poles-{key}.json"
    points, groups = sample_points(seed, count)
    if use_cache and path.exists():
        return Study(label, points, groups, *read_cached(path, models, len(points)), key, cached=True)
    study = run_study(netlist, models, points, groups, label)
    study.key = key
    cache_dir.mkdir(parents=True, exist_ok=True)
    stored = {
        "label": label,
        "full": study.full.tolist(),
        "errors": {method: values.tolist() for method, values in study.errors.items()},
        "failures": study.failures,
        "seconds": study.seconds,
    }
    write_whole(path, json.dumps(stored))
    return study


def stage_net(stage_name, corner):
    from adpole import characterise, kit, nets
    from adpole.netlist import build
    from adpole.stages import ALL_STAGES

    stage = ALL_STAGES[stage_name]
    kitcorner = kit.load_corner(corner, cells=(stage.sink_cell,), kit=stage.kit)
    sink_cap = characterise.sink_capacitance(stage.sink_cell, corner, kit_name=stage.kit)["capacitance"]
    return build(nets.read_case(ROOT / stage.case, stage.kit), kitcorner.tech, sink_cap)


def stage_study(stage_name, corner, seed=SEED, count=SAMPLES, cache_dir=None, use_cache=True, **orders):
    """The pole study of one stage at one corner, every model, cached on the net, models and seed.

    Without orders the document model takes the stage's committed orders, as its bench does.
    """
    from adpole import shipped
    from adpole.reduce import reduce

    started = clock.perf_counter()
    if not orders:
        row = shipped.stage_row(stage_name)
        orders = {"q": row.q, "r": row.r}
    netlist = stage_net(stage_name, corner)
    reduction = reduce(netlist, methods=STUDY_METHODS, **orders)
    study = cached_study(netlist, reduction.models, f"{stage_name} at {corner}", seed, count, cache_dir, use_cache)
    study.orders = {method: model.order for method, model in reduction.models.items()}
    study.wall = clock.perf_counter() - started
    return study


# histogram

def write_histogram(study, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = study.figures()
    random = study.groups == "random"
    vertex = study.groups == "vertex"
    # log bins from the smallest error drawn, because the moment model sits decades below the others
    drawn = [study.errors[method][:, 0] * 100.0 for method in figures]
    positive = np.concatenate([values[values > 0.0] for values in drawn] + [np.array([REFERENCE_TAIL_PCT])])
    floor = max(positive.min(), 1e-9)
    bins = np.logspace(np.log10(floor) - 0.1, np.log10(positive.max()) + 0.1, 60)

    figure, axis = plt.subplots(figsize=(8, 4.5))
    colours = {"document": "tab:blue", "moment": "tab:green", "prima": "tab:red"}
    for method in figures:
        values = np.clip(study.errors[method][:, 0] * 100.0, floor, None)
        axis.hist(values[random], bins=bins, histtype="step", linewidth=1.5, color=colours.get(method),
                  label=f"{method}, worst {figures[method]['dominant_max_pct']:.3g} %")
        axis.plot(values[vertex], np.full(vertex.sum(), 0.5), "v", color=colours.get(method), markersize=7,
                  label=f"{method} vertices, worst {figures[method]['dominant_vertex_pct']:.3g} %")
    axis.axvline(REFERENCE_TAIL_PCT, color="black", linestyle="--", label=f"{REFERENCE_TAIL_PCT} % (1000 random)")
    axis.axvline(REFERENCE_VERTEX_PCT, color="black", linestyle=":", label=f"{REFERENCE_VERTEX_PCT} % (vertices)")
    axis.set_xscale("log")
    axis.set_xlabel("dominant-pole error (%)")
    axis.set_ylabel(f"width samples of {int(random.sum())}")
    axis.set_title(f"{study.label}: dominant pole, driver pin held, sinks loaded")
    axis.legend(fontsize=7, loc="upper left")
    for method, cause in study.failures.items():
        axis.text(0.99, 0.95, f"{method}: no figure, {cause}", transform=axis.transAxes, ha="right", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def histogram_path(stage_name, corner, root=ROOT):
    return Path(root) / "build" / "reports" / "poles" / f"{stage_name}-{corner}.png"


# bench figures

def stage_figures(stage_name, corner, netlist, reduction, shipped_method, log, cache_dir=None, use_cache=True,
                  root=ROOT, seed=SEED, count=SAMPLES):
    """The shipped model's dominant-pole tail and vertex worst, with every model's figures in the log.

    A failed eigen solve of the shipped model, or of the full net, leaves both figures out.
    """
    if shipped_method not in reduction.models:
        raise ValueError(f"the shipped method {shipped_method} of {stage_name} is not among the reduced models "
                         f"{', '.join(reduction.models)}")
    study = cached_study(netlist, reduction.models, f"{stage_name} at {corner}", seed, count, cache_dir, use_cache)
    source = "from cache" if study.cached else f"in {study.seconds:.1f} s"
    log(f"pole study {study.label}: {POLES} dominant poles at {len(study.points)} points, seed {seed}, box "
        f"{BOX:+.2f}, Lanczos above {DENSE_NODES} free nodes to residual {EIGEN_RESIDUAL:g}, {source}, "
        f"key {study.key[:16]}")
    figures = study.figures()
    for method in reduction.models:
        if method in study.failures:
            log(f"{method} pole figures withheld: {study.failures[method]}")
            continue
        values = figures[method]
        for name, title in (("dominant", "dominant pole"), ("five", f"worst of {POLES}")):
            log(f"{method} {title} error: worst {values[f'{name}_max_pct']:.4g} %, median "
                f"{values[f'{name}_median_pct']:.4g} %, 95th percentile {values[f'{name}_p95_pct']:.4g} % over "
                f"{count} points, vertices {values[f'{name}_vertex_pct']:.4g} %, nominal "
                f"{values[f'{name}_nominal_pct']:.4g} %")
    path = write_histogram(study, histogram_path(stage_name, corner, root))
    log(f"pole histogram {path}")
    if shipped_method in study.failures:
        log(f"pole_error_max_pct and pole_error_vertex_pct not printed: {study.failures[shipped_method]}")
        return {}
    return {
        "pole_error_max_pct": figures[shipped_method]["dominant_max_pct"],
        "pole_error_vertex_pct": figures[shipped_method]["dominant_vertex_pct"],
    }


# elmore

def elmore_delays(netlist, p):
    """First moment from the driver pin to each sink port at the point p, in seconds, the driver pin held."""
    G, C = (sp.csc_matrix(matrix) for matrix in assemble_exact(netlist, p))
    lu = spla.splu(sp.csc_matrix(G[1:, 1:] * SCALE_G))
    dc = -lu.solve(G[1:, 0].toarray().ravel() * SCALE_G)
    first = lu.solve((C[1:, 1:] @ dc + C[1:, 0].toarray().ravel()) * SCALE_C)
    if not np.all(np.isfinite(first)):
        raise ValueError(f"the Elmore solve gave a non-finite moment at p = {tuple(p)}")
    return {netlist.nodes[node]: float(first[node - 1]) * PICOSECOND for node in netlist.sink_nodes()}


def slowest_elmore(netlist, box=BOX):
    """The largest Elmore delay of any sink at the all-minus point of the box, in seconds, with its sink."""
    delays = elmore_delays(netlist, (-box,) * len(PARAMETERS))
    sink = max(delays, key=delays.get)
    return delays[sink], sink


def elmore_figure(netlist, frame, reference="full"):
    """Worst |t_Elmore - t_net| / max(5% t_net, 2 ps) over the unseen samples, sinks and edges.

    t_net is the reference copy's measured net delay (driver pin to sink) of each edge, as in
    playback.score, and t_Elmore is the first moment at the sample's own widths, the same for both
    edges. A sink or time missing on either side leaves the figure out, with the reason.
    """
    from adpole import measure, playback

    columns = list(netlist.parameters)
    unseen = frame[(frame["sample"] != "nominal") & (frame["copy"] == reference)]
    sinks = {netlist.nodes[node] for node in netlist.sink_nodes()}
    ratios = {}
    missing = []
    for sample, rows in unseen.groupby("sample", sort=False):
        widths = rows[columns].drop_duplicates()
        if len(widths) != 1:
            raise ValueError(f"sample {sample} of {reference} has {len(widths)} sets of widths")
        delays = elmore_delays(netlist, tuple(float(x) for x in widths.iloc[0]))
        for edge in sorted(set(rows["edge"])):
            measured = dict(zip(rows[rows["edge"] == edge]["sink"], rows[rows["edge"] == edge]["net_delay"]))
            for sink in sorted(sinks - set(measured)):
                missing.append(f"{sample} {sink}/{edge} net_delay of {reference}")
            for sink, value in measured.items():
                where = f"{sample} {sink}/{edge}"
                if sink not in delays:
                    raise ValueError(f"{where}: the net has no sink {sink}")
                if not np.isfinite(value):
                    missing.append(f"{where} net_delay of {reference}")
                else:
                    ratios[where] = measure.error_ratio(delays[sink], float(value))
    if missing:
        return playback.Score(None, "", missing)
    if not ratios:
        return playback.Score(None, "", [f"no unseen sample of {reference} was measured"])
    where, value = measure.worst(ratios)
    return playback.Score(value, where, [])


# order sweep of the document's method

def parse_orders(text):
    """q/r/t, with t one count for every operator or six counts joined by commas."""
    try:
        q, r, triplets = text.split("/")
        counts = tuple(int(count) for count in triplets.split(","))
        return int(q), int(r), counts[0] if len(counts) == 1 else counts
    except ValueError:
        raise ValueError(f"orders {text!r} are not q/r/t, for example 4/2/1 or 4/2/3,1,1,1,1,1") from None


def training_points(kit_name, box=BOX):
    """The vertices that the factorial design leaves out and draws of the rule's own seed.

    A point that equals a playback sample of the kit is an error, so the rule never reads a scored point.
    """
    from adpole import playback

    factorial = set(playback.factorial_points(box))
    chosen = [p for p in vertices(box) if p not in factorial]
    draws = np.random.default_rng(TRAINING_SEED).uniform(-box, box, size=(TRAINING_RANDOM, len(PARAMETERS)))
    chosen += [tuple(float(x) for x in row) for row in draws]
    scored = {tuple(sample.p): sample.name for sample in playback.kit_samples(kit_name)}
    shared = [scored[p] for p in chosen if p in scored]
    if shared:
        raise ValueError(f"the training points of kit {kit_name} hold the playback sample {', '.join(shared)}")
    return np.array(chosen)


def load_slope(index_1, index_2, values, x, y):
    """Slope in index_2 of a table read bilinearly at (x, y), over the interval of index_2 that holds y."""
    from adpole import liberty

    index_2 = np.asarray(index_2, dtype=float)
    if index_2.size < 2:
        raise ValueError(f"a table of {index_2.size} loads has no slope in load")
    j = min(max(int(np.searchsorted(index_2, y)) - 1, 0), index_2.size - 2)
    low, high = (liberty.bilinear(index_1, index_2, values, x, load) for load in index_2[j:j + 2])
    return float((high - low) / (index_2[j + 1] - index_2[j]))


class DriverError(Exception):
    pass


def driver_resistance(stage_name, corner, netlist, root=ROOT, liberty=None):
    """The slope of the driver's delay in load, the mean of cell_rise and cell_fall, in ohms.

    It is read from the project's own Liberty of the corner, or the file liberty, at the stage's input
    transition and at the net's nominal load, wire and sinks. Returns the resistance and a line for the log.
    """
    from adpole import celldelay, kit, playback, sta
    from adpole.stages import ALL_STAGES

    stage = ALL_STAGES[stage_name]
    path = Path(liberty) if liberty else sta.project_liberty(corner, root, stage.kit)
    if not path.is_file():
        raise DriverError(f"stage {stage_name} has no measured driver resistance at {corner}: {path} does not exist "
                          f"(python -m adpole.characterise --kit {stage.kit} --corners {corner})")
    try:
        library = kit.read_liberty(path, (stage.driver,), voltage_map=False)
        tables = celldelay.read_tables(path, stage.driver, sta.output_pin(library, stage.driver))
    except (kit.KitError, celldelay.CellDelayError, sta.StaError) as error:
        raise DriverError(f"stage {stage_name} has no measured driver resistance at {corner}: {error}") from None
    load = netlist.wire_capacitance() + len(netlist.sinks) * netlist.sink_cap
    transition = playback.INPUT_TRANSITION / library.time_unit
    slopes = {}
    for name, table in tables.items():
        slope = load_slope(table.index_1, table.index_2, table.values, transition, load / library.capacitive_load_unit)
        slopes[name] = slope * library.time_unit / library.capacitive_load_unit
    resistance = sum(slopes.values()) / len(slopes)
    if not (math.isfinite(resistance) and resistance > 0.0):
        raise DriverError(f"stage {stage_name} at {corner}: the delay slope of {stage.driver} in {path} is "
                          f"{resistance:.6g} ohm, not a positive resistance")
    line = (f"driver {stage.driver} of {stage_name} at {corner}: {resistance:.2f} ohm, the mean slope of "
            + " and ".join(f"{name} {value:.2f}" for name, value in slopes.items())
            + f" in load at {playback.INPUT_TRANSITION * 1e9:.7f} ns and {load * 1e15:.2f} fF, from {path}")
    return resistance, line


def _crossings(time, waves):
    from adpole import measure

    return np.array([measure.crossing(time, wave, 0.5, True, 0.0) for wave in waves])


def full_delays(netlist, points, resistance):
    """Net delay of every sink of the full net at every point by the linear driver, (points, sinks) in seconds."""
    from adpole import linear

    rows = [0] + netlist.sink_nodes()
    pick = sp.csr_matrix((np.ones(len(rows)), (range(len(rows)), rows)), shape=(len(rows), netlist.size))
    delays = np.zeros((len(points), len(rows) - 1))
    for index, p in enumerate(points):
        time, waves = linear.ramp_response(*assemble_exact(netlist, tuple(p)), pick, resistance, ESTIMATE_RISE,
                                           ESTIMATE_STOP, ESTIMATE_STEP)
        crossed = _crossings(time, waves)
        delays[index] = crossed[1:] - crossed[0]
    return delays


def delay_estimate(netlist, model, resistance, points, full=None, label="training point"):
    """Worst net-delay error ratio of a model over points against the full net, by a linear driver.

    The driver is a resistor behind a 0 to 1 V ramp, so the figure estimates, and does not replace,
    the playback behind the cell. Every point of the model is run in one array pass, and full holds the
    full net's delays when they are known already. Returns the ratio, where it occurred, and full.
    """
    from adpole import linear, measure

    if full is None:
        full = full_delays(netlist, points, resistance)
    names = [name for name, _ in netlist.sinks]
    readout = np.vstack([model.V[0], model.sink_rows])
    Gs = np.stack([model.G(tuple(p)) for p in points])
    Cs = np.stack([model.C(tuple(p)) for p in points])
    time, waves = linear.ramp_responses(Gs, Cs, readout, resistance, ESTIMATE_RISE, ESTIMATE_STOP, ESTIMATE_STEP)
    worst = (-1.0, None)
    for index, observed in enumerate(waves):
        crossed = _crossings(time, observed)
        for name, reduced, exact in zip(names, crossed[1:] - crossed[0], full[index]):
            ratio = measure.error_ratio(reduced, exact)
            if ratio > worst[0]:
                worst = (ratio, f"{name} at {label} {index + 1}")
    return worst, full


def against_playback(stage_name, corner, results=None, root=ROOT):
    """The estimate at the committed orders beside playback, at the sample of the document copy's worst net delay.

    It reads a scored sample to show how closely the estimate follows playback, and chooses nothing.
    """
    import pandas as pd

    from adpole import playback, shipped
    from adpole.reduce import reduce

    path = Path(results or Path(root) / "build" / "results") / corner / f"{stage_name}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; the bench of {stage_name} at {corner} has not run")
    try:
        frame = pd.DataFrame(json.loads(path.read_text())["times"])
        found = playback.score(frame, "full", "document", "net_delay")
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path} is unreadable ({type(error).__name__}: {error})") from None
    if found.value is None:
        raise ValueError(f"{path}: the document copy's net delay is not scored ({found.missing[0]})")
    sample = found.where.split()[0]
    netlist = stage_net(stage_name, corner)
    values = frame[frame["sample"] == sample][list(netlist.parameters)].drop_duplicates()
    row = shipped.stage_row(stage_name)
    model = reduce(netlist, q=row.q, r=row.r, methods=("document",)).models["document"]
    resistance, _ = driver_resistance(stage_name, corner, netlist, root)
    (estimate, where), _ = delay_estimate(netlist, model, resistance, values.to_numpy(dtype=float), label=sample)
    return {"stage": stage_name, "corner": corner, "q": row.q, "r": row.r, "sample": sample,
            "playback": found.value, "playback_where": found.where, "estimate": estimate, "estimate_where": where}


def rule_sets(operators):
    """Every (q, r) of the rule at rank one, by increasing nominal model order 1 + q + r operators, then q."""
    return sorted(((q, r) for q in RULE_Q for r in RULE_R), key=lambda pair: (pair[0] + pair[1] * operators, pair[0]))


@dataclass(frozen=True)
class Choice(Row):
    where: str = ""
    order: int = 0
    sets: int = 0
    seconds: float = 0.0


def order_rule(stage_name, corners, log=None, root=ROOT):
    """The first set of the rule whose estimate is at most RULE_SHARE of the bound at every corner.

    The document model ships at that set, and where none passes the moment model ships and the set of
    least estimate is kept, so the document copy is still played back at it.
    """
    from adpole.reduce import Reducer, reduce
    from adpole.stages import ALL_STAGES

    log = log or (lambda line: None)
    started = clock.perf_counter()
    points = training_points(ALL_STAGES[stage_name].kit)
    nets = {}
    for corner in corners:
        netlist = stage_net(stage_name, corner)
        resistance, line = driver_resistance(stage_name, corner, netlist, root)
        log(line)
        nets[corner] = [netlist, resistance, None]
    operators = len(Reducer(nets[corners[0]][0]).groups())
    log(f"{stage_name}: {len(points)} training points, {operators} distinct operators, sets by 1 + q + {operators} r")

    best = None
    tried = 0
    for q, r in rule_sets(operators):
        tried += 1
        worst = (-1.0, "", "", 0)
        for corner in corners:
            netlist, resistance, full = nets[corner]
            model = reduce(netlist, q=q, r=r, triplets=1, methods=("document",)).models["document"]
            (ratio, where), nets[corner][2] = delay_estimate(netlist, model, resistance, points, full)
            if ratio > worst[0]:
                worst = (ratio, corner, where, model.order)
        log(f"{stage_name} q {q} r {r}: order {worst[3]}, estimate {worst[0]:.4f} of the bound at {worst[1]} "
            f"({worst[2]})")
        choice = Choice(stage_name, "document", q, r, worst[0], worst[1], worst[2], worst[3], tried, 0.0)
        if worst[0] <= RULE_SHARE:
            best = choice
            break
        if best is None or choice.estimate < best.estimate:
            best = choice
    else:
        best = replace(best, method="moment")
    return replace(best, sets=tried, seconds=clock.perf_counter() - started)


def sweep(stage_name, corner, orders, seed=SEED, count=SAMPLES, emit=None, liberty=None):
    """Dominant-pole tails and the net-delay estimate on the training points of the document model at each set.

    A set whose reduction fails gives a row with its cause, so one set cannot stop the sweep.
    """
    from adpole.reduce import reduce
    from adpole.stages import ALL_STAGES

    netlist = stage_net(stage_name, corner)
    resistance, _ = driver_resistance(stage_name, corner, netlist, liberty=liberty)
    training = training_points(ALL_STAGES[stage_name].kit)
    points, groups = sample_points(seed, count)
    full = full_poles(netlist, points, groups)
    delays = None
    rows = []
    for q, r, triplets in orders:
        row = {"stage": stage_name, "corner": corner, "q": q, "r": r, "triplets": triplets}
        try:
            model = reduce(netlist, q=q, r=r, triplets=triplets, methods=("document",)).models["document"]
        except (ValueError, spla.ArpackNoConvergence, spla.ArpackError) as error:
            row["failed"] = f"{type(error).__name__}: {error}"
        else:
            study = Study(f"{stage_name} at {corner}", points, groups, full,
                          {"document": model_errors("document", model, points, groups, full)})
            (ratio, where), delays = delay_estimate(netlist, model, resistance, training, delays)
            row.update({"order": model.order, "nonpassive_vertices": model.nonpassive_vertices,
                        "net_delay_ratio": ratio, "net_delay_where": where, **study.figures()["document"]})
        rows.append(row)
        if emit is not None:
            emit(row)
    return rows


def _sweep_one(job):
    stage_name, corner, orders = job
    return sweep(stage_name, corner, orders)


SWEEP_COLUMNS = ("stage", "corner", "q", "r", "triplets", "order", "dominant_max_pct", "dominant_vertex_pct",
                 "dominant_p95_pct", "five_max_pct", "net_delay_ratio", "nonpassive_vertices")


def sweep_line(row):
    triplets = row["triplets"] if np.isscalar(row["triplets"]) else ",".join(map(str, row["triplets"]))
    head = f"{row['stage']} {row['corner']} {row['q']} {row['r']} {triplets}"
    if "failed" in row:
        return f"{head} failed {row['failed']}"
    return head + "".join(f" {row[name]:.4g}" if isinstance(row[name], float) else f" {row[name]}"
                          for name in SWEEP_COLUMNS[5:])


# command

def _one(job):
    stage_name, corner, use_cache, histogram = job
    study = stage_study(stage_name, corner, use_cache=use_cache)
    written = write_histogram(study, histogram_path(stage_name, corner)) if histogram else None
    return stage_name, corner, study, written


def report(study, stream=sys.stdout):
    print(f"# {study.label}: orders {study.orders}, {len(study.points)} points, seed {SEED}, "
          f"{'cached' if study.cached else f'{study.seconds:.1f} s'}, key {study.key[:12]}", file=stream)
    figures = study.figures()
    for method in study.errors:
        if method in study.failures:
            print(f"{method}: pole figures withheld, {study.failures[method]}", file=stream)
            continue
        values = figures[method]
        print(f"{method:9s}" + "".join(
            f" {name}_{statistic} {values[f'{name}_{statistic}_pct']:.4g} %"
            for name in ("dominant", "five") for statistic in STATISTICS), file=stream)


def main(argv=None):
    from adpole.kit import KITS, KitError, kit_root
    from adpole.stages import ALL_STAGES, STAGES

    parser = argparse.ArgumentParser(prog="python -m adpole.poles",
                                     description="dominant-pole errors of every model over the width box")
    parser.add_argument("--stages", nargs="+", choices=sorted(ALL_STAGES), default=sorted(STAGES))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"],
                        choices=[name for description in KITS.values() for name in description.corner_table])
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--no-cache", action="store_true")
    parser.add_argument("--no-histogram", action="store_true")
    parser.add_argument("--sweep", nargs="+", metavar="Q/R/T",
                        help="sweep the document method's orders instead, for example 4/2/1 4/4/1")
    parser.add_argument("--against", action="store_true",
                        help="print the estimate beside playback at each stage's worst net-delay sample instead")
    args = parser.parse_args(argv)
    try:
        for kit_name in dict.fromkeys(ALL_STAGES[stage].kit for stage in args.stages):
            kit_root(kit_name)
        if args.sweep:
            return sweep_command(args)
        if args.against:
            return against_command(args)
        return study_command(args)
    except (KitError, CacheError, EigenError, OSError, ValueError) as error:
        print("poles: " + " | ".join(line.strip() for line in str(error).splitlines() if line.strip()),
              file=sys.stderr)
        return 1


def against_command(args):
    print("stage corner q r sample playback estimate estimate/playback")
    for corner in args.corners:
        for stage_name in args.stages:
            found = against_playback(stage_name, corner)
            print(f"{stage_name} {corner} {found['q']} {found['r']} {found['sample']} {found['playback']:.4f} "
                  f"{found['estimate']:.4f} {found['estimate'] / found['playback']:.3f}")
    return 0


def study_command(args):
    jobs = [(stage, corner, not args.no_cache, not args.no_histogram) for corner in args.corners
            for stage in args.stages]
    started = clock.perf_counter()
    failed = False
    if args.jobs > 1:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(_one, jobs))
    else:
        done = [_one(job) for job in jobs]
    for stage_name, corner, study, written in done:
        report(study)
        print(f"{study.label}: {study.wall:.1f} s with the reduction", file=sys.stdout)
        if written is not None:
            print(f"wrote {written.relative_to(ROOT)}")
        failed = failed or bool(study.failures)
    print(f"pole study of {len(jobs)} stage and corner pairs: {clock.perf_counter() - started:.1f} s "
          f"on {min(args.jobs, len(jobs))} process(es)")
    return 1 if failed else 0


def sweep_command(args):
    orders = [parse_orders(text) for text in args.sweep]
    jobs = [(stage, corner, orders) for corner in args.corners for stage in args.stages]
    started = clock.perf_counter()
    print(" ".join(SWEEP_COLUMNS), flush=True)
    failed = 0
    if args.jobs > 1:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for rows in pool.map(_sweep_one, jobs):
                for row in rows:
                    print(sweep_line(row), flush=True)
                failed += sum("failed" in row for row in rows)
    else:
        for stage_name, corner, _ in jobs:
            rows = sweep(stage_name, corner, orders, emit=lambda row: print(sweep_line(row), flush=True))
            failed += sum("failed" in row for row in rows)
    print(f"sweep of {len(orders)} order sets over {len(jobs)} stage and corner pairs: "
          f"{clock.perf_counter() - started:.1f} s on {min(args.jobs, len(jobs))} process(es), "
          f"{failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
