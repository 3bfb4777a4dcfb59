"""Slices that the characteriser knows."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    sides: tuple
    kind: str = "combinational"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    supplies: dict
    arcs: tuple = ()
    power: str = "VPWR"
    ground: str = "VGND"
    nwell: str = "VPB"
    pwell: str = "VNB"
    latch: dict = field(default_factory=dict)
    store: str = ""
    leakage_states: tuple = ()
    cap_states: dict = field(default_factory=dict)
    state_pins: tuple = ()
    standby: dict = field(default_factory=dict)
    hidden: dict = field(default_factory=dict)

    @property
    def characterised(self):
        """A slice with a function is characterised; taps and fillers only get a model."""
        return bool(self.outputs)

    @property
    def stored(self):
        """The output that shows the latch's store, which the state dicts name."""
        return self.state_pins[0] if self.state_pins else ""


# every combination of a few pins, in binary order
def states(pins):
    return tuple({pin: (number >> (len(pins) - 1 - place)) & 1 for place, pin in enumerate(pins)}
                 for number in range(2 ** len(pins)))


RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# S to Y is one arc over both side states, the slower taken at each point, because an
# SDF COND is read by vvp and applied to none of its delays.
MUX2_TG = Cell(
    name="mux2_tg",
    inputs=("A0", "A1", "S"),
    outputs={"Y": "(A0&!S) | (A1&S)"},
    supplies=RAILS,
    arcs=(
        Arc("A0", "Y", "positive_unate", ({"S": 0, "A1": 0}, {"S": 0, "A1": 1})),
        Arc("A1", "Y", "positive_unate", ({"S": 1, "A0": 0}, {"S": 1, "A0": 1})),
        Arc("S", "Y", "non_unate", ({"A0": 0, "A1": 1}, {"A0": 1, "A1": 0})),
    ),
    leakage_states=states(("A0", "A1", "S")),
    hidden={"S": ({"A0": 0, "A1": 0}, {"A0": 1, "A1": 1})},
    cap_states={
        "A0": states(("A1", "S")),
        "A1": states(("A0", "S")),
        "S": states(("A0", "A1")),
    },
)

# Q is the store node x through two inverters, so Q = x.
CFG_LATCH_1 = Cell(
    name="cfg_latch_1",
    inputs=("D", "WE"),
    outputs={"Q": "IQ", "Q_N": "IQ_N"},
    supplies=dict(RAILS, gcfg="0"),
    ground="gcfg",
    arcs=(
        Arc("D", "Q", "positive_unate", ({"WE": 1},)),
        Arc("D", "Q_N", "negative_unate", ({"WE": 1},)),
        Arc("WE", "Q", "non_unate", ({},), kind="rising_edge"),
        Arc("WE", "Q_N", "non_unate", ({},), kind="rising_edge"),
    ),
    latch={"data_in": "D", "enable": "WE"},
    store="x",
    state_pins=("Q",),
    standby={"WE": 0},
    hidden={"WE": ({"D": 0, "Q": 0}, {"D": 1, "Q": 1})},
    leakage_states=(
        {"D": 0, "WE": 0, "Q": 0}, {"D": 0, "WE": 0, "Q": 1},
        {"D": 1, "WE": 0, "Q": 0}, {"D": 1, "WE": 0, "Q": 1},
        {"D": 0, "WE": 1, "Q": 0}, {"D": 1, "WE": 1, "Q": 1},
    ),
    cap_states={
        "D": ({"WE": 1}, {"WE": 0, "Q": 0}, {"WE": 0, "Q": 1}),
        "WE": ({"D": 0, "Q": 0}, {"D": 1, "Q": 1}, {"D": 1, "Q": 0}, {"D": 0, "Q": 1}),
    },
)

# taps and fillers: supplies only, no function
TAP_1 = Cell(name="tap_1", inputs=(), outputs={}, supplies={"VPWR": "vdd", "VGND": "0"})
TAP_CFG_1 = Cell(name="tap_cfg_1", inputs=(), outputs={},
                 supplies={"VPWR": "vdd", "VGND": "0", "gcfg": "0"}, ground="gcfg")
FILLERS = tuple(Cell(name=f"fill_{width}", inputs=(), outputs={}, supplies={"VPWR": "vdd", "VGND": "0"})
                for width in (2, 3, 4))

CELLS = {cell.name: cell for cell in (CFG_LATCH_1, MUX2_TG, TAP_1, TAP_CFG_1, *FILLERS)}
