import argparse
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from pathlib import Path

from adpole.kit import CORNERS, KIT, KITS
from adpole.stages import ALL_STAGES, BUILT, SG13G2_STAGES, SINK_CELL, SINK_CELLS, SINK_PIN, STAGES

ROOT = Path(__file__).resolve().parent.parent
CORNER_NAMES = tuple(CORNERS)
KIT_CORNERS = tuple(name for description in KITS.values() for name in description.corner_table)


class Parser(argparse.ArgumentParser):
    """Argument errors on one line, without the usage text."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


class Once(argparse.Action):
    """An option that may be given once, since a second value would otherwise replace the first unseen."""

    def __call__(self, parser, namespace, values, option_string=None):
        # the options given are kept beside the values, since a default would look like a first value
        given = namespace.__dict__.setdefault("given_once", set())
        if self.dest in given:
            raise argparse.ArgumentError(self, "is given twice")
        given.add(self.dest)
        setattr(namespace, self.dest, values)


def input_errors():
    """The project's own error types and those its readers raise, which are reported in one line."""
    from adpole import baseline, kit, nets, ngspice, playback, poles, spef, sta, verdict

    return (kit.KitError, nets.CaseError, playback.CacheError, poles.CacheError, poles.EigenError,
            poles.DriverError, ngspice.NgspiceError, baseline.BaselineError, sta.StaError, spef.SpefError,
            verdict.ResultsError, ValueError, OSError)


def one_line(error):
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    return " | ".join(lines) or type(error).__name__


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def case_inputs(kit_name=KIT):
    """The technology and the sink capacitance that the committed cases of a kit are generated with.

    Both come from the kit's first corner, and the sink capacitance from the kit's Liberty.
    """
    from adpole import kit

    sink = SINK_CELLS[kit_name]
    kitcorner = kit.load_corner(kit.describe(kit_name).corners[0].name, cells=(sink,), kit=kit_name)
    return kitcorner.tech, kitcorner.library.pin_capacitance[(sink, SINK_PIN)]


def command_nets(args):
    from adpole import nets

    tech, sink_cap = case_inputs(args.kit)
    for path in nets.write_cases(ROOT, tech, sink_cap, args.stages or None, args.kit):
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def check_bench_inputs(stage, corner, header, cells, options, models):
    """Read every input a bench needs before it runs, so that a bad one fails before any simulation."""
    from adpole import baseline, kit, nets

    kit.load_corner(corner, cells=(stage.driver, stage.sink_cell), kit=stage.kit)
    nets.read_case(ROOT / stage.case, stage.kit)
    if options is not None:
        baseline.options_line(options)
    for what, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("--models", models)):
        if path is not None and not Path(path).is_file():
            raise FileNotFoundError(f"{what} {path} is not a file")


def command_bench(args):
    from adpole import bench

    if os.environ.get("ADPOLE_PARENT"):
        end_with_parent(int(os.environ["ADPOLE_PARENT"]))
    header, cells, run_dir, corner = bench.signoff_inputs()
    corner = args.corner or corner
    if corner is None:
        print("adpole bench: no corner given (--corner or SIGNOFF_CORNER)", file=sys.stderr)
        return 2
    stage = ALL_STAGES[args.stage]
    corners = KITS[stage.kit].corner_table
    if corner not in corners:
        given = "--corner" if args.corner else "SIGNOFF_CORNER"
        raise ValueError(f"corner {corner!r} of {given} is not one of {', '.join(corners)}")
    bench.remove_results(args.stage, corner, run_dir, args.out)
    check_bench_inputs(stage, corner, header, cells, args.options, args.models)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    figures = bench.run_stage(args.stage, corner, header=header, cells=cells, run_dir=run_dir,
                              use_cache=not args.no_cache, speed=args.speed, options=args.options,
                              models=args.models, out=args.out)
    bench.print_figures(figures)
    return 0


def command_time(args):
    from adpole import bench

    print(f"{bench.time_deck(args.deck, args.osdi, args.init):.6f}")
    return 0


# the bench command of adpole run, replaced by a stand-in in the tests of ending a run
BENCH = [sys.executable, "-m", "adpole", "bench"]
RUNNING = set()


def run_bench(command, environment):
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    RUNNING.add(process)
    try:
        out, err = process.communicate()
    finally:
        RUNNING.discard(process)
    return subprocess.CompletedProcess(command, process.returncode, out, err)


def end_benches():
    for process in list(RUNNING):
        process.terminate()
    for process in list(RUNNING):
        try:
            process.wait(timeout=10)
        except subprocess.TimeoutExpired:
            process.kill()


def stop_on_signal(number, _):
    raise SystemExit(128 + number)


def end_with_parent(parent):
    """Have the kernel end this process when the adpole run that started it ends, even by SIGKILL."""
    import ctypes
    import signal

    libc = ctypes.CDLL(None, use_errno=True)
    libc.prctl(1, signal.SIGTERM)
    # the parent may have ended before prctl took hold
    if os.getppid() != parent:
        sys.exit(128 + signal.SIGTERM)


def run_set(stages, corners, no_cache, speed=False, stream=None, jobs=None):
    """One `adpole bench` process a stage and corner, jobs of them at once (the cores this process may use).

    A line with the verdict of each stage and corner is printed as its bench finishes, and a run that is ended
    ends its benches. Returns the failed benches.
    """
    from adpole import verdict

    stream = stream or sys.stdout
    jobs = jobs or workers()
    benches = [(stage, corner) for corner in corners for stage in stages]
    environment = dict(os.environ, OMP_NUM_THREADS="1", ADPOLE_PARENT=str(os.getpid()))
    environment["ADPOLE_RUN"] = "adpole run --stages " + " ".join(stages) + " --corners " + " ".join(corners) + \
        (" --no-cache" if no_cache else "") + (" --speed" if speed else "")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        environment.pop(key, None)

    def one(bench):
        stage, corner = bench
        command = [*BENCH, stage, "--corner", corner]
        if no_cache:
            command.append("--no-cache")
        if speed:
            command.append("--speed")
        started = clock.perf_counter()
        done = run_bench(command, environment)
        return done, clock.perf_counter() - started

    failed = []
    print(f"adpole run: {len(benches)} benches, {min(jobs, len(benches))} at a time", file=stream, flush=True)
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        running = {pool.submit(one, bench): bench for bench in benches}
        for future in as_completed(running):
            stage, corner = running[future]
            done, seconds = future.result()
            if done.returncode != 0:
                last = ([line for line in done.stderr.splitlines() if line.strip()] or ["no error printed"])[-1]
                failed.append((stage, corner))
                print(f"{stage} at {corner}: FAIL, bench exit {done.returncode} after {seconds:.0f} s: {last}",
                      file=stream, flush=True)
                continue
            try:
                line = verdict.stage_line(stage, corner, verdict.judge(verdict.read_figures(stage, corner)))
            except verdict.ResultsError as error:
                failed.append((stage, corner))
                line = f"{stage} at {corner}: FAIL, {error}"
            print(f"{line} ({seconds:.0f} s)", file=stream, flush=True)
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        end_benches()
        raise
    pool.shutdown()
    return failed


def command_run(args):
    import signal

    if args.jobs is not None and args.jobs < 1:
        print("adpole run: --jobs must be at least 1", file=sys.stderr)
        return 2
    signal.signal(signal.SIGTERM, stop_on_signal)
    failed = run_set(args.stages or list(BUILT), args.corners or ["tt"], args.no_cache, args.speed, jobs=args.jobs)
    for stage, corner in failed:
        print(f"adpole run: bench of {stage} at {corner} failed, see build/runs/{stage}-{corner}/bench.log",
              file=sys.stderr)
    return 1 if failed else 0


def command_verdict(args):
    from adpole import verdict

    passed, lines = verdict.verdict(args.stages or list(BUILT), args.corner, args.results, args.plots)
    for line in lines:
        print(line)
    return 0 if passed else 1


def _rule(job):
    from adpole import poles

    stage, corners = job
    lines = []
    choice = poles.order_rule(stage, corners, lines.append)
    return choice, lines


def command_select(args):
    from adpole import shipped

    stages = args.stages or [name for name, stage in ALL_STAGES.items() if stage.kit == args.kit]
    other = [name for name in stages if ALL_STAGES[name].kit != args.kit]
    if other:
        print(f"adpole select: stage {', '.join(other)} is not of kit {args.kit}", file=sys.stderr)
        return 1
    corners = tuple(KITS[args.kit].corner_table)
    committed = shipped.read_rows() if args.check or shipped.SHIPPED.exists() else {}

    # one process a stage, since each holds its own full-net delays
    jobs = [(stage, corners) for stage in stages]
    started = clock.perf_counter()
    if args.jobs > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(max_workers=min(args.jobs, len(jobs))) as pool:
            done = list(pool.map(_rule, jobs))
    else:
        done = [_rule(job) for job in jobs]
    found = {}
    logs = ROOT / "build" / "select"
    logs.mkdir(parents=True, exist_ok=True)
    for choice, lines in done:
        lines.append(f"{choice.stage}: {choice.method} ships, document q {choice.q} r {choice.r} (order "
                     f"{choice.order}), estimate {choice.estimate:.4f} of the bound at {choice.corner} "
                     f"({choice.where}), {choice.sets} sets in {choice.seconds:.1f} s")
        (logs / f"{choice.stage}.log").write_text("\n".join(lines) + "\n")
        for line in lines:
            print(line)
        found[choice.stage] = shipped.row_of(choice)
    print(f"order rule of {len(jobs)} stages: {clock.perf_counter() - started:.1f} s on "
          f"{min(args.jobs, len(jobs))} process(es)")

    if args.check:
        changed = shipped.differences(committed, found)
        for was, now in changed:
            print(f"adpole select: {shipped.SHIPPED.name} holds {was}, the rule gives {now}", file=sys.stderr)
        if changed:
            return 1
        print(f"{shipped.SHIPPED.relative_to(ROOT)} holds the rule's rows of {', '.join(found)}")
        return 0

    # the rows of stages this selection did not judge are kept as committed
    merged = committed | found
    text = shipped.text([merged[stage] for stage in (*STAGES, *SG13G2_STAGES) if stage in merged])
    shipped.SHIPPED.parent.mkdir(parents=True, exist_ok=True)
    shipped.SHIPPED.write_text(text)
    print(f"wrote {shipped.SHIPPED.relative_to(ROOT)}")
    return 0


def main(argv=None):
    parser = Parser(prog="adpole")
    commands = parser.add_subparsers(dest="command", required=True)

    nets = commands.add_parser("nets", help="write the net cases under tests/cases")
    nets.add_argument("stages", nargs="*")
    nets.add_argument("--kit", choices=list(KITS), default=KIT, help="the kit whose stages are written")
    nets.set_defaults(handler=command_nets)

    bench = commands.add_parser("bench", help="play one stage back at one corner and print its figures")
    bench.add_argument("stage", choices=sorted(ALL_STAGES))
    bench.add_argument("--corner", choices=KIT_CORNERS, action=Once)
    bench.add_argument("--no-cache", action="store_true")
    bench.add_argument("--speed", action="store_true", help="also time each model alone")
    bench.add_argument("--options", action=Once, help="option changes, such as 'reltol=1e-2 method=trap'")
    bench.add_argument("--models", action=Once, help="a copy of the kit's libs.tech/combined/sky130.lib.spice")
    bench.add_argument("--out", help="folder of the run folder and results, instead of build/runs and build/results")
    bench.set_defaults(handler=command_bench)

    timing = commands.add_parser("time", help="time one transient of a deck")
    timing.add_argument("deck")
    timing.add_argument("--osdi", action="append", default=[], help="an OSDI module to load first")
    timing.add_argument("--init", action="append", default=[], help="a set command of the kit's spinit to run first")
    timing.set_defaults(handler=command_time)

    run = commands.add_parser("run", help="play stages back at corners, one process each")
    run.add_argument("--stages", nargs="*", choices=sorted(STAGES), action=Once)
    run.add_argument("--corners", nargs="*", choices=CORNER_NAMES, action=Once)
    run.add_argument("--no-cache", action="store_true")
    run.add_argument("--speed", action="store_true", help="also time each model alone")
    run.add_argument("--jobs", type=int, action=Once, help="benches at once, default the cores this process may use")
    run.set_defaults(handler=command_run)

    judging = commands.add_parser("verdict", help="judge the gated figures of each stage's results at one corner")
    judging.add_argument("--corner", required=True, choices=CORNER_NAMES, action=Once)
    judging.add_argument("--stages", nargs="*", choices=sorted(STAGES))
    judging.add_argument("--results", help="folder of CORNER/STAGE.json, default build/results")
    judging.add_argument("--plots", help="folder of the pole plots, default build/reports/poles")
    judging.set_defaults(handler=command_verdict)

    select = commands.add_parser("select", help="choose each stage's document orders and shipped method by the "
                                                "order rule on its training points")
    select.add_argument("--stages", nargs="*", choices=sorted(ALL_STAGES))
    select.add_argument("--kit", choices=list(KITS), default=KIT, help="the kit whose stages and corners are judged")
    select.add_argument("--check", action="store_true", help="fail if a committed row differs from the rule's")
    select.add_argument("--jobs", type=int, default=1)
    select.set_defaults(handler=command_select)

    from adpole import baseline

    watch = commands.add_parser("baseline", help="record the baseline of a corner or check a run against it")
    baseline.add_arguments(watch)
    watch.set_defaults(handler=baseline.run)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except Exception as error:
        # an error of another type is a bug and keeps its traceback
        if not isinstance(error, input_errors()):
            raise
        print(f"adpole: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
