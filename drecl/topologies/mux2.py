# ------------------------------------------------------------------------------
# mux2.py : two-input CML multiplexer, select on the lower level
# ------------------------------------------------------------------------------
from drecl.arcs import Arc
from drecl.topologies import twolevel
from drecl.topologies.twolevel import Pair, Topology

PORTS    = ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N", "VB", "VCC", "VEE"]
LEVELS   = {"A0": 1, "A0_N": 1, "A1": 1, "A1_N": 1, "S": 2, "S_N": 2, "Y": 1, "Y_N": 1}
FUNCTION = {"Y": "(S & A1) | (!S & A0)", "Y_N": "!((S & A1) | (!S & A0))"}
ARCS     = [
    Arc(("A0", "A0_N"), {"S": 0}, ("A1",)),
    Arc(("A1", "A1_N"), {"S": 1}, ("A0",)),
    Arc(("S", "S_N"), {"A0": 0, "A1": 1}),
    Arc(("S", "S_N"), {"A0": 1, "A1": 0}),
]

TOPOLOGY = Topology(
    ports=tuple(PORTS),
    levels=LEVELS,
    outputs=("Y", "Y_N"),
    upper=(
        Pair(("QA0", "QA0N"), ("A0", "A0_N"), ("Y_N", "Y"), "E0"),
        Pair(("QA1", "QA1N"), ("A1", "A1_N"), ("Y_N", "Y"), "E1"),
    ),
    lower=Pair(("QS", "QSN"), ("S", "S_N"), ("E1", "E0"), "T"),
)


def schematic(spec):
    return twolevel.schematic(spec, TOPOLOGY)


def layout(spec):
    return twolevel.layout(spec, TOPOLOGY)
