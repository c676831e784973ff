from collections import ChainMap
from dataclasses import dataclass

from adpole.kit import SG13G2, SKY130


@dataclass(frozen=True)
class Stage:
    name: str
    driver: str
    sinks: int
    case: str
    target_load_ff: float
    seed: int
    kit: str = SKY130.name

    @property
    def inverting(self):
        return "clkinv" in self.driver or "_inv_" in self.driver

    @property
    def sink_cell(self):
        return SINK_CELLS[self.kit]


SINK_CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
SINK_PIN = "A"
SINK_CELLS = {SKY130.name: SINK_CELL, SG13G2.name: "sg13g2_buf_1"}

STAGES = {
    stage.name: stage
    for stage in (
        Stage("buf1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", 4, "tests/cases/ct_buf1.net", 40.0, 101),
        Stage("buf4", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", 8, "tests/cases/ct_buf4.net", 170.0, 104),
        Stage("buf16", "sky130_fd_sc_hd__lpflow_clkbufkapwr_16", 32, "tests/cases/ct_buf16.net", 580.0, 116),
        Stage("inv2", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", 4, "tests/cases/ct_inv2.net", 130.0, 202),
        Stage("inv8", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", 16, "tests/cases/ct_inv8.net", 470.0, 208),
    )
}

# the sg13g2 stages take the sky130 loads, so no net's Elmore delay crowds the half period
SG13G2_STAGES = {
    stage.name: stage
    for stage in (
        Stage("sgbuf1", "sg13g2_buf_1", 4, "tests/cases/sg_buf1.net", 40.0, 301, SG13G2.name),
        Stage("sgbuf4", "sg13g2_buf_4", 8, "tests/cases/sg_buf4.net", 170.0, 304, SG13G2.name),
        Stage("sgbuf16", "sg13g2_buf_16", 32, "tests/cases/sg_buf16.net", 580.0, 316, SG13G2.name),
        Stage("sginv2", "sg13g2_inv_2", 4, "tests/cases/sg_inv2.net", 130.0, 402, SG13G2.name),
        Stage("sginv8", "sg13g2_inv_8", 16, "tests/cases/sg_inv8.net", 470.0, 408, SG13G2.name),
    )
}

# a view of both tables, so a stage replaced in one of them is seen through it
ALL_STAGES = ChainMap(STAGES, SG13G2_STAGES)

# a stage whose timed paths OpenSTA cannot measure stays in the table, so `adpole bench` still runs it, and is
# left out of sign-off, baselines, reports and the shipped table; signoff/pending lists it as miss:stage:NAME
LEFT_OUT = ("sginv8",)


def built(kit_name):
    """The stage names of one kit that are signed off, in the order of the stage table."""
    return tuple(name for name, stage in ALL_STAGES.items() if stage.kit == kit_name and name not in LEFT_OUT)


BUILT = built(SKY130.name)
SG13G2_BUILT = built(SG13G2.name)


def kit_of_corner(corner):
    """The kit whose corner table holds the corner name; the two kits share no corner name."""
    from adpole.kit import KITS

    found = [name for name, description in KITS.items() if corner in description.corner_table]
    if len(found) != 1:
        raise ValueError(f"corner {corner!r} is not a corner of {' or '.join(KITS)}")
    return found[0]
