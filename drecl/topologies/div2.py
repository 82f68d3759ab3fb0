# ------------------------------------------------------------------------------
# div2.py : master-slave divide-by-2 with level-2 outputs
# ------------------------------------------------------------------------------
from dataclasses import replace

from drecl import devices, route, slice as template
from drecl.arcs import Arc
from drecl.canvas import Box, Canvas
from drecl.netlist import Circuit
from drecl.slice import via
from drecl.topologies import twolevel
from drecl.topologies.stage import FOLLOWER_WIDTH_UM, Pair, follower_length, follower_schematic, stage_devices
from drecl.topologies.twolevel import Topology

PORTS    = ["CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
LEVELS   = {"CLK": 2, "CLK_N": 2, "Q": 2, "Q_N": 2}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"clocked_on": "CLK", "next_state": "IQN"}
CLOCKED  = {"clock": ("CLK", "CLK_N")}
ARCS     = []

# The clock's arcs to Q are edge arcs with no table of input charge, so the clock pins get their
# capacitance from a clock edge alone.
CHARGE_ONLY = [(("CLK", "CLK_N"), {})]

# Stored nets that hold while the clock rests low (0) and high (1), and the net whose value Q then has. With
# the clock low the slave holds and the master follows it; with the clock high only the master holds.
RESTING = {0: (("QI", "QI_N", "M", "M_N"), "QI"), 1: (("M", "M_N"), "M")}

# The master is transparent while CLK is low and takes the slave's complement; the slave is transparent
# while CLK is high, so QI toggles on each rising CLK. A buffer stage takes QI and QI_N, and followers shift
# its outputs to level 2.
MASTER = Topology(
    ports=tuple(PORTS),
    levels=LEVELS,
    outputs=("M", "M_N"),
    upper=(
        Pair(("QMD", "QMDN"), ("QI_N", "QI"), ("M_N", "M"), "ME0"),
        Pair(("QMH", "QMHN"), ("M", "M_N"), ("M_N", "M"), "ME1"),
    ),
    lower=Pair(("QMC", "QMCN"), ("CLK_N", "CLK"), ("ME0", "ME1"), "MT"),
    stored=("M", "M_N"),
)
SLAVE = Topology(
    ports=tuple(PORTS),
    levels=LEVELS,
    outputs=("QI", "QI_N"),
    upper=(
        Pair(("QSD", "QSDN"), ("M", "M_N"), ("QI_N", "QI"), "SE0"),
        Pair(("QSH", "QSHN"), ("QI", "QI_N"), ("QI_N", "QI"), "SE1"),
    ),
    lower=Pair(("QSC", "QSCN"), ("CLK", "CLK_N"), ("SE0", "SE1"), "ST"),
    stored=("QI", "QI_N"),
)
# The slave's loading edge first spends the tail current on its data pair's common emitter, so the
# slave's outputs rise together for about 10 ps and their single-ended crossings part by 3 to 5 ps. The
# buffer's pair sees only their difference.
BUFFER = twolevel.output_stage(("QI", "QI_N"), ("BQ", "BQ_N"))
FOLLOWERS = (("QFQ", "BQ", "Q"), ("QFQN", "BQ_N", "Q_N"))

# tail devices by the role of their stage
TAIL_ROLES = {"QMT": "storage", "QST": "storage", "QBT": "output"}


def schematic(spec) -> Circuit:
    circuit = Circuit(spec.name, list(PORTS), levels=dict(LEVELS))
    storage = spec.for_stage("storage")
    twolevel.add_stack(circuit, storage, MASTER, tail="QMT", degeneration="XRME", tail_emitter="MET")
    twolevel.add_stack(circuit, storage, SLAVE, tail="QST", degeneration="XRSE", tail_emitter="SET")
    twolevel.add_buffer(circuit, spec.for_stage("output"), BUFFER)
    for device, base, emitter in FOLLOWERS:
        follower_schematic(circuit, spec, device, base, emitter)
    return circuit


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
# Both latches and the buffer share the output channel, because each one's data pair takes the other's
# outputs. The tracks are a mirror image, so each true net has the same kind of neighbour as its
# complement, and every neighbour but the master's own complement moves in phase with it (M with QI_N).
# BQ and BQ_N take the outer tracks, beside nothing but the buffer's own inputs, because a load of 4 fF
# more on one of them skews Q against Q_N by about 1 ps. The pitch keeps the top track's stubs clear of
# the followers' emitter metal above it.
OUTPUT_NETS        = ["BQ", "QI", "M_N", "M", "QI_N", "BQ_N"]
OUTPUT_PITCH_UM    = 0.72

# Q and Q_N each run down a lane beside the junction of the slave and the buffer, inside the rings but
# clear of their devices, from a follower above the rings to a pull-down in the free room of the lower row.
LANE_UM            = 1.92
FOLLOWER_OFFSET_UM = 1.92
STUB_OFFSET_UM     = 1.60
VCC_GAP_UM         = 0.30
PULLDOWN_GAP_UM    = 0.80
PIN_INSET_UM       = 0.30

# a lane carries the follower's 1 mA, and Metal2 is rated 2 mA per um
LANE_WIRE_UM       = 0.60


def follower_room(output, found: dict, strip: float) -> float:
    """Width that the output stage's strip gains, so that its pair's first base stub clears the base stub of
    the follower beside it, which crosses the same tracks. The pair sits centred in its strip, which runs
    from the junction to the cell's edge, so the strip gains twice the shift. At Nx = 1 the pair's stub lies
    between the follower's lane and its stub, and nothing is gained."""
    _, upper_width, _ = twolevel.buffer_rows(output, BUFFER, found)
    first_base = ((strip - upper_width + twolevel.RING_SPACE_UM) / 2 + twolevel.ring_margin(found)
                  + found["pair"]["pins"]["B"].x0 - twolevel.BASE_CLEAR_UM)
    follower_base = LANE_UM + FOLLOWER_OFFSET_UM + STUB_OFFSET_UM
    apart = route.STUB_UM + route.STUB_SPACE_UM
    if abs(first_base - follower_base) >= apart:
        return 0.0
    return 2 * (follower_base + apart - first_base)


def layout(spec) -> Canvas:
    storage, output = spec.for_stage("storage"), spec.for_stage("output")
    found, stage_found = stage_devices(storage), stage_devices(output)
    npn_params = devices.npn13g2_params(spec.npn_nx.follower)
    pulldown_params = devices.rppd_params(FOLLOWER_WIDTH_UM, follower_length(spec))
    npn = devices.geometry("npn13G2", npn_params)
    pulldown = devices.geometry("rppd", pulldown_params)

    master_width = twolevel.stack_width(storage, MASTER, found)
    slave_width = twolevel.stack_width(storage, SLAVE, found)
    buffer_width = twolevel.buffer_width(output, BUFFER, stage_found)
    width = template.slice_width(master_width + slave_width + buffer_width)
    room = follower_room(output, stage_found, width - (width - buffer_width) / 2 - slave_width)
    if room:
        buffer_width += room
        width = template.slice_width(master_width + slave_width + buffer_width)
    canvas = Canvas(spec.name, width, template.HEIGHT_UM)
    template.rails(canvas)

    # ------------------------------------------------ latches, the master on the left, then the buffer
    boundary = (width - buffer_width) / 2
    middle = twolevel.middle_nets(MASTER, OUTPUT_NETS)
    middle += [net for net in twolevel.middle_nets(SLAVE, OUTPUT_NETS) if net not in middle]
    rows = twolevel.row_devices(spec.name, found, stage_found)
    frame = twolevel.shared_rows(canvas, rows, middle, OUTPUT_NETS, pins=list(LEVELS), output_pitch=OUTPUT_PITCH_UM)
    frame.outputs.matched.append(BUFFER.outputs)
    stacks = replace(frame, found=found)
    twolevel.draw_stack(stacks, storage, MASTER, boundary - master_width, master_width, "m", "QMT", "XRME")
    slave_tail = twolevel.draw_stack(stacks, storage, SLAVE, boundary, slave_width, "s", "QST", "XRSE")
    junction = boundary + slave_width
    buffer_lower = twolevel.draw_buffer(replace(frame, found=stage_found), output, BUFFER, junction, width - junction,
                                        "b")

    # ------------------------------------------------ emitter followers
    # free room of the lower row, from the slave's tail to the buffer's diode
    room = (slave_tail.x1 + PULLDOWN_GAP_UM, buffer_lower - PULLDOWN_GAP_UM)
    npn_y = canvas.height - template.RAIL_UM - VCC_GAP_UM - npn["outline"].y1
    pulldown_y = template.VB_TRACK.y1 + 0.20 - pulldown["outline"].y0
    bases = []
    for side, (name, base, emitter) in enumerate(FOLLOWERS):
        outward = -1 if side == 0 else 1
        lane = junction + outward * LANE_UM
        x = lane + outward * FOLLOWER_OFFSET_UM
        pulldown_x = lane - FOLLOWER_WIDTH_UM / 2
        if pulldown_x + pulldown["outline"].x0 < room[0] or pulldown_x + pulldown["outline"].x1 > room[1]:
            raise ValueError(f"{spec.name}: the pull-down of {name} does not fit between the slave and the buffer")
        canvas.place("npn13G2", npn_params, x, npn_y, name.lower())
        canvas.place("rppd", pulldown_params, pulldown_x, pulldown_y, f"r{name[1:].lower()}")

        # collector up into VCC
        collector = npn["pins"]["C"].moved(x, npn_y)
        canvas.rect("Metal1", x - 0.5, collector.y0, x + 0.5, canvas.height - template.RAIL_UM + 0.1)

        # base out to the side and down to its track
        base_pin = npn["pins"]["B"].moved(x, npn_y)
        base_x = x + outward * STUB_OFFSET_UM
        canvas.rect("Metal1", min(base_x, base_pin.x0) - 0.2, base_pin.y0, max(base_x, base_pin.x1) + 0.2,
                    base_pin.y1)
        bases.append((base, base_x, base_pin.cy))

        # emitter across to its lane and down to the pull-down head, foot to VEE
        head = pulldown["pins"]["2"].moved(pulldown_x, pulldown_y)
        foot = pulldown["pins"]["1"].moved(pulldown_x, pulldown_y)
        half = LANE_WIRE_UM / 2
        canvas.rect("Metal2", min(x, lane) - half, npn_y - half, max(x, lane) + half, npn_y + half)
        canvas.rect("Metal2", lane - half, head.cy - half, lane + half, npn_y + half)
        via(canvas, 1, lane, head.cy, pad_x=0.05, pad_y=0.05)
        canvas.rect("Metal1", lane - 0.4, template.RAIL_UM - 0.1, lane + 0.4, foot.y1)
        for channel in (frame.middle, frame.outputs):
            channel.cross(emitter, lane, head.cy, npn_y)

        # Output pin on Metal3 over the lane between the channels, where Metal3 is free. A Metal2 pin here
        # lies under the abstract's Metal3 obstruction and no router reaches it.
        low, high = frame.middle.top + PIN_INSET_UM, frame.outputs.bottom - PIN_INSET_UM
        template.grid_pin(canvas, emitter, lane, low, high, wire_width=LANE_WIRE_UM,
                          layer="Metal3")

    frame.outputs.stub_pair(*bases)
    frame.middle.finish()
    frame.outputs.finish()
    return canvas
