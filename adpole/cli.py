import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adpole.kit import CORNERS
from adpole.stages import BUILT, SINK_CELL, SINK_PIN, STAGES

ROOT = Path(__file__).resolve().parent.parent
CORNER_NAMES = tuple(CORNERS)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def command_nets(args):
    from adpole import kit, nets

    kitcorner = kit.load_corner("tt", cells=(SINK_CELL,))
    sink_cap = kitcorner.library.pin_capacitance[(SINK_CELL, SINK_PIN)]
    for path in nets.write_cases(ROOT, kitcorner.tech, sink_cap, args.stages or None):
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def command_bench(args):
    from adpole import bench

    header, cells, run_dir, corner = bench.signoff_inputs()
    corner = args.corner or corner
    if corner is None:
        print("adpole bench: no corner given (--corner or SIGNOFF_CORNER)", file=sys.stderr)
        return 2
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    figures = bench.run_stage(args.stage, corner, header=header, cells=cells, run_dir=run_dir,
                              use_cache=not args.no_cache, speed=args.speed, options=args.options,
                              models=args.models, out=args.out)
    bench.print_figures(figures)
    return 0


def command_time(args):
    from adpole import bench

    print(f"{bench.time_deck(args.deck):.6f}")
    return 0


def run_set(stages, corners, no_cache, speed=False):
    """One `adpole bench` process a stage and corner, as many at once as there are cores."""
    jobs = [(stage, corner) for corner in corners for stage in stages]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment["ADPOLE_RUN"] = "adpole run --stages " + " ".join(stages) + " --corners " + " ".join(corners) + \
        (" --no-cache" if no_cache else "") + (" --speed" if speed else "")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        environment.pop(key, None)

    def one(job):
        stage, corner = job
        command = [sys.executable, "-m", "adpole", "bench", stage, "--corner", corner]
        if no_cache:
            command.append("--no-cache")
        if speed:
            command.append("--speed")
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        return job, done

    failed = []
    figures = {}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        for (stage, corner), done in pool.map(one, jobs):
            if done.returncode != 0:
                failed.append(f"{stage} at {corner}: exit {done.returncode}\n{done.stderr[-3000:]}")
                continue
            path = ROOT / "build" / "runs" / f"{stage}-{corner}" / "figures.json"
            figures[(stage, corner)] = json.loads(path.read_text())
    return figures, failed


def command_run(args):
    figures, failed = run_set(args.stages or list(BUILT), args.corners or ["tt"], args.no_cache, args.speed)
    for (stage, corner), values in sorted(figures.items()):
        print(f"# {stage} at {corner}")
        for name in sorted(values):
            print(f"{stage}.{corner}.{name} = {values[name]:.6g}")
    for line in failed:
        print(f"adpole run: bench failed for {line}", file=sys.stderr)
    return 1 if failed else 0


def command_select(args):
    from adpole import shipped

    stages = args.stages or list(BUILT)
    try:
        chosen, misses = shipped.select(stages, CORNER_NAMES)
    except (FileNotFoundError, ValueError) as error:
        print(f"adpole select: {error}", file=sys.stderr)
        return 1
    text = shipped.text(chosen)
    if args.check:
        committed = shipped.read_shipped() if shipped.SHIPPED.exists() else {}
        differ = {stage: (committed.get(stage), method) for stage, method in chosen.items()
                  if committed.get(stage) != method}
        if differ:
            for stage, (was, now) in differ.items():
                print(f"adpole select: {shipped.SHIPPED.name} ships {was} for {stage}, the results choose {now}",
                      file=sys.stderr)
            return 1
        print(f"{shipped.SHIPPED.relative_to(ROOT)} holds the choice of the bench results")
    else:
        shipped.SHIPPED.parent.mkdir(parents=True, exist_ok=True)
        shipped.SHIPPED.write_text(text)
        print(f"wrote {shipped.SHIPPED.relative_to(ROOT)}")
    for line in misses:
        print(line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adpole")
    commands = parser.add_subparsers(dest="command", required=True)

    nets = commands.add_parser("nets", help="write the net cases under tests/cases")
    nets.add_argument("stages", nargs="*")
    nets.set_defaults(handler=command_nets)

    bench = commands.add_parser("bench", help="play one stage back at one corner and print its figures")
    bench.add_argument("stage", choices=sorted(STAGES))
    bench.add_argument("--corner", choices=CORNER_NAMES)
    bench.add_argument("--no-cache", action="store_true")
    bench.add_argument("--speed", action="store_true", help="also time each model alone")
    bench.add_argument("--options", help="option changes, such as 'reltol=1e-2 method=trap'")
    bench.add_argument("--models", help="a copy of the kit's libs.tech/combined/sky130.lib.spice")
    bench.add_argument("--out", help="folder of the run folder and results, instead of build/runs and build/results")
    bench.set_defaults(handler=command_bench)

    timing = commands.add_parser("time", help="time one transient of a deck")
    timing.add_argument("deck")
    timing.set_defaults(handler=command_time)

    run = commands.add_parser("run", help="play stages back at corners, one process each")
    run.add_argument("--stages", nargs="*", choices=sorted(STAGES))
    run.add_argument("--corners", nargs="*", choices=CORNER_NAMES)
    run.add_argument("--no-cache", action="store_true")
    run.add_argument("--speed", action="store_true", help="also time each model alone")
    run.set_defaults(handler=command_run)

    select = commands.add_parser("select", help="choose each stage's shipped method from the bench results")
    select.add_argument("--stages", nargs="*", choices=sorted(STAGES))
    select.add_argument("--check", action="store_true", help="fail if the committed choice differs")
    select.set_defaults(handler=command_select)

    from adpole import baseline

    watch = commands.add_parser("baseline", help="record the baseline of a corner or check a run against it")
    baseline.add_arguments(watch)
    watch.set_defaults(handler=baseline.run)

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
