import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from adpole import kit
from adpole.stages import SINK_CELL

ROOT = Path(__file__).resolve().parent.parent
TOP = "clock_tree"
TIMEOUT_S = 300


@dataclass(frozen=True)
class Design:
    """The clock design of one kit and the cells it is mapped onto, each as (cell, output, input)."""
    verilog: Path
    buffer: tuple
    inverter: tuple
    sink: str


DESIGNS = {
    kit.SKY130.name: Design(ROOT / "tests" / "cases" / "clock_tree.v",
                            ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "X", "A"),
                            ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "Y", "A"), SINK_CELL),
    kit.SG13G2.name: Design(ROOT / "tests" / "cases" / "clock_tree_sg13g2.v",
                            ("sg13g2_buf_4", "X", "A"), ("sg13g2_inv_2", "Y", "A"), "sg13g2_buf_1"),
}
DESIGN = DESIGNS[kit.KIT].verilog
BUFFER = DESIGNS[kit.KIT].buffer
INVERTER = DESIGNS[kit.KIT].inverter

_PROBLEM = re.compile(r"\b(warning|error)\b|\bunknown\b", re.IGNORECASE)
_CELL_LINE = re.compile(r"\s*(\d+)\s+([0-9.]+)\s+(?:-\s+)?(\S+)\s*")
_CHIP_AREA = re.compile(r"\s*Chip area for module '\\?(\S+)': ([0-9.]+)\s*")


class SynthError(Exception):
    pass


def inverter_map(design=DESIGNS[kit.KIT]):
    cell, output, data = design.inverter
    return "\n".join([
        f"// $_NOT_ onto {cell}, written by adpole (adpole/synth.py)",
        "module \\$_NOT_ (input A, output Y);",
        f"  {cell} _TECHMAP_REPLACE_ (.{data}(A), .{output}(Y));",
        "endmodule",
        "",
    ])


def script(liberty, design, map_file, mapped):
    buffer, buffer_out, buffer_in = design.buffer
    inverter, _, inverter_in = design.inverter
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog {design.verilog}",
        f"hierarchy -check -top {TOP}",
        "proc",
        "flatten -noscopeinfo",
        "simplemap",
        f"techmap -map {map_file}",
        # clkbufmap buffers every net that reaches a clkbuf_sink port, so the inverter inputs are marked
        # too and each level of the tree gets its own buffer
        f"setattr -set clkbuf_sink 1 ={inverter}/w:{inverter_in} ={design.sink}/w:A",
        f"clkbufmap -buf {buffer} {buffer_out}:{buffer_in}",
        "opt_clean",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {mapped}",
        "",
    ])


def problems(text):
    """Lines of a Yosys log that warn, report an error or name a cell of unknown area."""
    return [line for line in text.splitlines() if _PROBLEM.search(line)]


def read_stat(text):
    """Cell counts and areas of the last `stat -liberty` section, and the chip area it reports."""
    start = text.rfind("Printing statistics.")
    if start < 0:
        raise SynthError("the Yosys log has no statistics section")
    counts = {}
    chip = None
    for line in text[start:].splitlines():
        match = _CELL_LINE.fullmatch(line)
        if match and match.group(3) != "cells":
            counts[match.group(3)] = (int(match.group(1)), float(match.group(2)))
            continue
        match = _CHIP_AREA.fullmatch(line)
        if match and match.group(1) == TOP:
            chip = float(match.group(2))
    if chip is None:
        raise SynthError(f"the Yosys statistics give no chip area for {TOP}")
    if not counts:
        raise SynthError("the Yosys statistics list no cell with an area")
    return counts, chip


def liberty_areas(path, cells):
    """The area attribute of each named cell, read from the Liberty file itself."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SynthError(f"{path}: cannot read: {error.strerror}") from None
    areas = {}
    for cell in cells:
        pattern = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)\s*\{', re.MULTILINE)
        matches = list(pattern.finditer(text))
        if len(matches) != 1:
            raise SynthError(f"{path}: cell {cell} is defined {len(matches)} times")
        end = kit._group_end(text, matches[0].end() - 1, path, f"cell {cell}")
        body = text[matches[0].end():end]
        # only the cell's own area, not one inside a pin or timing group
        depth_zero = re.sub(r"\{[^{}]*\}", "", body)
        while re.search(r"\{[^{}]*\}", depth_zero):
            depth_zero = re.sub(r"\{[^{}]*\}", "", depth_zero)
        found = re.findall(r"^\s*area\s*:\s*([0-9.eE+-]+)\s*;", depth_zero, re.MULTILINE)
        if len(found) != 1:
            raise SynthError(f"{path}: cell {cell} has {len(found)} area attributes")
        areas[cell] = float(found[0])
    return areas


@dataclass
class Mapping:
    liberty: Path
    counts: dict
    chip_area: float
    expected_area: float
    log: Path


def run(liberty, run_dir, timeout=TIMEOUT_S, design=DESIGNS[kit.KIT]):
    """Map the clock tree with one Liberty; any warning, unknown area or area mismatch raises SynthError."""
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise SynthError(f"no Liberty at {liberty}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    map_file = run_dir / "inverter_map.v"
    map_file.write_text(inverter_map(design))
    script_path = run_dir / "map.ys"
    script_path.write_text(script(liberty, design, map_file, run_dir / f"{TOP}_mapped.v"))
    log_path = run_dir / "yosys.log"
    command = ["yosys", "-l", str(log_path), "-s", str(script_path)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=run_dir)
    except FileNotFoundError:
        raise SynthError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SynthError(f"yosys on {script_path} did not finish within {timeout} s") from None
    text = log_path.read_text() if log_path.exists() else ""
    text += done.stderr
    if done.returncode != 0:
        raise SynthError(f"yosys on {script_path} exited with {done.returncode}, log {log_path}:\n"
                         + "\n".join(text.splitlines()[-15:]))
    return check_log(text, liberty, log_path, design)


def check_log(text, liberty, log_path, design=DESIGNS[kit.KIT]):
    found = problems(text)
    if found:
        raise SynthError(f"yosys printed {len(found)} lines of warning, error or unknown area, log {log_path}:\n"
                         + "\n".join(found[:20]))
    counts, chip = read_stat(text)
    expected_cells = {design.buffer[0], design.inverter[0], design.sink}
    if set(counts) != expected_cells:
        raise SynthError(f"the mapped design holds {', '.join(sorted(counts))}, "
                         f"expected {', '.join(sorted(expected_cells))}")
    areas = liberty_areas(liberty, sorted(counts))
    expected = sum(count * areas[cell] for cell, (count, _) in counts.items())
    for cell, (count, area) in counts.items():
        if abs(area - count * areas[cell]) > 1e-3 * max(1.0, count * areas[cell]):
            raise SynthError(f"yosys gives {cell} an area of {area} for {count} cells, "
                             f"{liberty} gives {count * areas[cell]:.6g}")
    if abs(chip - expected) > 1e-6 * expected:
        raise SynthError(f"yosys reports a chip area of {chip}, the cell areas of {liberty} add up to {expected:.6f}")
    return Mapping(liberty, counts, chip, expected, log_path)


def main(argv=None):
    from adpole.characterise import library_path

    parser = argparse.ArgumentParser(prog="python -m adpole.synth",
                                     description="map the kit's clock design with each corner's written Liberty")
    parser.add_argument("--kit", choices=list(DESIGNS), default=kit.KIT)
    parser.add_argument("--corners", nargs="+",
                        help="CI corners (the default), corners by the kit's own name, or all of them")
    parser.add_argument("--liberty", help="another Liberty to map with, instead of the corner's written one")
    args = parser.parse_args(argv)
    try:
        corners = kit.corner_names(args.kit, args.corners or kit.describe(args.kit).corner_table)
    except kit.KitError as error:
        parser.error(str(error))
    if args.liberty and len(corners) != 1:
        parser.error("--liberty needs exactly one corner")
    design = DESIGNS[args.kit]
    failed = 0
    for corner in corners:
        liberty = Path(args.liberty) if args.liberty else library_path(corner, args.kit)
        try:
            mapping = run(liberty, ROOT / "build" / "runs" / f"synth-{corner}", design=design)
        except SynthError as error:
            print(f"synth: {corner}: {error}", file=sys.stderr)
            failed += 1
            continue
        for cell, (count, area) in sorted(mapping.counts.items()):
            print(f"synth: {corner}: {count} {cell}, {area:.4f} um2")
        print(f"synth: {corner}: {TOP} mapped with {mapping.liberty}, chip area {mapping.chip_area:.6f} um2 "
              f"equals the Liberty's {mapping.expected_area:.6f} um2")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
