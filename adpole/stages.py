from dataclasses import dataclass


@dataclass(frozen=True)
class Stage:
    name: str
    driver: str
    sinks: int
    case: str
    target_load_ff: float
    seed: int

    @property
    def inverting(self):
        return "clkinv" in self.driver


SINK_CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
SINK_PIN = "A"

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

BUILT = tuple(STAGES)
