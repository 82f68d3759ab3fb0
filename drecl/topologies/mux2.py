# ------------------------------------------------------------------------------
# mux2.py : two-input CML multiplexer, select on the lower level
# ------------------------------------------------------------------------------
from drecl import route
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

# The data pairs steer the stack's loads, YI and YI_N; a one-level output stage takes them and drives Y and
# Y_N. A select edge hands the tail to a data pair whose common emitter has floated about 0.3 V high, so YI
# and YI_N rise together for several ps; the stage sees only their difference (drecl architecture,
# section 3). The stage is the latch's, the buffer's with its emitters joined. With the buffer's emitter
# resistors a copy of the extracted cell gave 0.43 ps of skew at tt against 0.54 ps, the same thermal
# shift and 0.5 ps more delay.
TOPOLOGY = Topology(
    ports=tuple(PORTS),
    levels=LEVELS,
    outputs=("YI", "YI_N"),
    upper=(
        Pair(("QA0", "QA0N"), ("A0", "A0_N"), ("YI_N", "YI"), "E0"),
        Pair(("QA1", "QA1N"), ("A1", "A1_N"), ("YI_N", "YI"), "E1"),
    ),
    lower=Pair(("QS", "QSN"), ("S", "S_N"), ("E1", "E0"), "T"),
)
BUFFER = twolevel.output_stage(("YI", "YI_N"), ("Y", "Y_N"), degenerated=False)

# tail devices by the role of their stage
TAIL_ROLES = {"QT": "logic", "QBT": "output"}

# The output channel is a mirror image: each output beside the stack's output in phase with it.
OUTPUT_NETS     = ["YI", "Y", "Y_N", "YI_N"]
OUTPUT_PITCH_UM = route.PIN_PITCH_UM


def schematic(spec):
    return twolevel.buffered_schematic(spec, TOPOLOGY, BUFFER, "logic")


def layout(spec):
    return twolevel.buffered_layout(spec, TOPOLOGY, BUFFER, OUTPUT_NETS, "logic", OUTPUT_PITCH_UM)
