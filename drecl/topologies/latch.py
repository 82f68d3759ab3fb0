# ------------------------------------------------------------------------------
# latch.py : CML D-latch, clock on the lower level
# ------------------------------------------------------------------------------
from drecl import route
from drecl.arcs import Arc
from drecl.topologies import twolevel
from drecl.topologies.twolevel import Pair, Topology

PORTS    = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
LEVELS   = {"D": 1, "D_N": 1, "CLK": 2, "CLK_N": 2, "Q": 1, "Q_N": 1}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
LATCH    = {"enable": "CLK", "data_in": "D"}
CLOCKED  = {"clock": ("CLK", "CLK_N"), "data": ("D", "D_N")}
ARCS     = [Arc(("D", "D_N"), {"CLK": 1})]

# The clock's arcs to Q are edge arcs with no table of input charge, so the clock pins get their
# capacitance from a clock edge with D held high.
CHARGE_ONLY = [(("CLK", "CLK_N"), {"D": 1})]

# The data pair steers the stack's loads, QI and QI_N, while CLK is high; the cross-coupled pair holds
# them while it is low. A one-level output stage takes them and drives Q and Q_N, so a clock edge's
# common-mode step on QI and QI_N never reaches the pins (drecl architecture, section 3). The stage is
# the buffer's with its emitters joined: the storage pair's bases load QI and QI_N, whose eye at 20 GHz
# and ss opens 68 % of the swing, and the joined stage's gain restores it at Q (74 % with the buffer's
# emitter resistors, 89 % without, on copies of the extracted cell; the toggle limit asks 80 %).
TOPOLOGY = Topology(
    ports=tuple(PORTS),
    levels=LEVELS,
    outputs=("QI", "QI_N"),
    upper=(
        Pair(("QD", "QDN"), ("D", "D_N"), ("QI_N", "QI"), "E0"),
        Pair(("QH", "QHN"), ("QI", "QI_N"), ("QI_N", "QI"), "E1"),
    ),
    lower=Pair(("QC", "QCN"), ("CLK", "CLK_N"), ("E0", "E1"), "T"),
    stored=("QI", "QI_N"),
)
BUFFER = twolevel.output_stage(("QI", "QI_N"), ("Q", "Q_N"), degenerated=False)

# Nets that hold the stored value, true first; a bench picks the stored value by them
STORED = TOPOLOGY.stored

# tail devices by the role of their stage
TAIL_ROLES = {"QT": "storage", "QBT": "output"}

# The output channel is a mirror image: each output beside the stored net in phase with it.
OUTPUT_NETS     = ["QI", "Q", "Q_N", "QI_N"]
OUTPUT_PITCH_UM = route.PIN_PITCH_UM


def schematic(spec):
    return twolevel.buffered_schematic(spec, TOPOLOGY, BUFFER, "storage")


def layout(spec):
    return twolevel.buffered_layout(spec, TOPOLOGY, BUFFER, OUTPUT_NETS, "storage", OUTPUT_PITCH_UM)
