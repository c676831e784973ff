import json
import sys
from pathlib import Path

import numpy as np

from adpole import bench, measure, playback
from adpole.ngspice import Session
from adpole.stages import STAGES


def stage_deck(folder, corner, wiring=None):
    """buf1's stage deck as the bench expands it, with the full copy only, and its nominal times."""
    stage = STAGES["buf1"]
    log = bench.Log(folder / "bench.log")
    kitcorner, netlist = bench.prepare(stage, corner, log)
    _, reduction = bench.self_checks(netlist, log)
    models = {"full": bench.write_models(stage, corner, netlist, reduction, root=folder)[0]["full"]}
    deck = playback.deck(stage, corner, kitcorner.library, playback.own_header(kitcorner), kitcorner.plain_netlist,
                         models)
    if wiring:
        deck.text = deck.text.replace(*wiring)
    thresholds = playback.Thresholds.from_library(kitcorner.library)
    session = Session(folder / "run", init=kitcorner.init)
    session.load(deck.text.splitlines())
    frame, charges, _ = playback.run_samples(session, deck, thresholds, playback.samples()[:1], session.facts,
                                             folder / "cache", False, log)
    return kitcorner, netlist, frame, charges["nominal"]


def reference_deck(folder, corner):
    """The same cell and input, with the net written from G0 and C0 and simulated on a finer step."""
    stage = STAGES["buf1"]
    kitcorner, netlist = bench.prepare(stage, corner, bench.Log(folder / "reference.log"))
    library = kitcorner.library
    thresholds = playback.Thresholds.from_library(library)
    rise, fall = thresholds.ramp(library)
    swing = thresholds.swing
    fall_start = playback.RISE_START + playback.HALF_PERIOD
    G = netlist.G0.tocoo()
    lines = [f"* second simulation of {stage.name} at {corner}", *playback.own_header(kitcorner),
             f".include {kitcorner.plain_netlist}",
             f"VKAPWR kapwr 0 {library.voltage_map['KAPWR']}", f"VVPWR vpwr 0 {library.voltage_map['VPWR']}",
             f"VVPB vpb 0 {library.voltage_map['VPB']}",
             f"VIN in 0 PWL(0 0 {playback.RISE_START} 0 {playback.RISE_START + rise} {swing} "
             f"{fall_start} {swing} {fall_start + fall} 0)",
             f"Xcell in kapwr 0 0 vpb vpwr n0 {stage.driver}"]
    for number, (i, j, value) in enumerate(zip(G.row, G.col, G.data)):
        if i < j and value != 0.0:
            lines.append(f"R{number} n{i} n{j} {-1.0 / float(value):.17g}")
    for node, value in enumerate(netlist.C0.diagonal()):
        if value != 0.0:
            lines.append(f"C{node} n{node} 0 {float(value):.17g}")
    lines += [".options klu", f".tran 0.5p {fall_start + playback.HALF_PERIOD} 0 0.5p", ".end"]
    session = Session(folder / "reference", init=kitcorner.init)
    session.load(lines)
    session.command("run")
    time = session.vector("time")
    vin = session.vector("v(in)")
    delays = {}
    for edge, start, rising in (("rise", playback.RISE_START, True), ("fall", fall_start, False)):
        level_in = thresholds.input_rise if rising else thresholds.input_fall
        level_out = thresholds.output_rise if rising else thresholds.output_fall
        t_in = measure.crossing(time, vin, level_in, rising, start)
        for pin, node in netlist.sinks:
            wave = session.vector(f"v(n{node})")
            delays[f"{netlist.nodes[node]}/{edge}"] = measure.crossing(time, wave, level_out, rising, start) - t_in
    return delays


if __name__ == "__main__":
    what, folder, corner = sys.argv[1], Path(sys.argv[2]), sys.argv[3]
    if what == "reference":
        print(json.dumps(reference_deck(folder, corner)))
    else:
        wiring = ("Xfull_cell in kapwr", "Xfull_cell in vpwr") if what == "miswired" else None
        _, _, frame, charge = stage_deck(folder, corner, wiring)
        delays = {f"{row.sink}/{row.edge}": row.stage_delay for row in frame.itertuples()}
        print(json.dumps({"delays": delays, "share": playback.kapwr_share(charge)}))
