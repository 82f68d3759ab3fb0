# ------------------------------------------------------------------------------
# buffer.py : one-level CML buffer
# ------------------------------------------------------------------------------
from drecl import slice as template
from drecl.arcs import Arc
from drecl.canvas import Box, Canvas
from drecl.netlist import Circuit, npn, resistor
from drecl.slice import via, wire
from drecl.topologies.stage import (DEGEN_WIDTH_UM, LOAD_WIDTH_UM, Pair, check_levels, degenerated_pitch,
                                    pair_resistors, pair_schematic, sizes, stage_devices)

PORTS  = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
LEVELS = {"A": 1, "A_N": 1, "Y": 1, "Y_N": 1}
PAIR   = Pair(("Q1", "Q2"), ("A", "A_N"), ("Y_N", "Y"), "E")

WIRE_UM = 0.30

# tail devices by the role of their stage
TAIL_ROLES = {"QT": "logic"}


# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------
def schematic(spec) -> Circuit:
    spec = spec.for_stage("logic")
    check_levels(spec.name, PORTS, LEVELS, [("pair", PAIR, 1)])
    size = sizes(spec)
    circuit = Circuit(spec.name, list(PORTS), levels=dict(LEVELS))
    nx = spec.npn_nx

    resistor(circuit, "XRL1", "rppd", "VCC", "Y_N", LOAD_WIDTH_UM, size["load_l_um"])
    resistor(circuit, "XRL2", "rppd", "VCC", "Y", LOAD_WIDTH_UM, size["load_l_um"])
    pair_schematic(circuit, PAIR, nx.pair, size)
    npn(circuit, "QD", "E", "E", "T", nx.tail)
    npn(circuit, "QT", "T", "VB", "S", nx.tail)
    resistor(circuit, "XRE", "rppd", "S", "VEE", DEGEN_WIDTH_UM, size["degen_l_um"])
    return circuit


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
PAIR_PITCH_EXTRA_UM = 0.20
RING_GAP_UM         = 0.60
ROW_GAP_UM          = 0.40
LOAD_GAP_UM         = 1.30


def layout(spec) -> Canvas:
    spec = spec.for_stage("logic")
    found = stage_devices(spec)
    pair_params, tail_params = found["pair_params"], found["tail_params"]
    load_params, degen_params = found["load_params"], found["degen_params"]
    pair, tail, load, degen = found["pair"], found["tail"], found["load"], found["degen"]

    # pair pitch from the hardening rule on TRANS, or wider for the emitter resistors
    trans = pair["trans"]
    pitch = max(trans.width + spec.hardening.pair_spacing_um + PAIR_PITCH_EXTRA_UM, degenerated_pitch(found))
    outline = pair["outline"]
    device_activ = outline.grown(-0.20)

    ring_span = pitch + 2 * (device_activ.x1 + RING_GAP_UM + template.TAP_UM)
    width = template.slice_width(ring_span + 2 * 0.5)
    canvas = Canvas(spec.name, width, template.HEIGHT_UM)
    center = width / 2
    x_left, x_right = center - pitch / 2, center + pitch / 2

    template.rails(canvas)

    # ------------------------------------------------ lower column: degeneration, tail, diode
    column = center
    degen_y = template.VB_TRACK.y1 + 0.20 - degen["outline"].y0
    canvas.place("rppd", degen_params, column - DEGEN_WIDTH_UM / 2, degen_y, "re")
    degen_bottom = degen["pins"]["1"].moved(column - DEGEN_WIDTH_UM / 2, degen_y)
    degen_top = degen["pins"]["2"].moved(column - DEGEN_WIDTH_UM / 2, degen_y)
    canvas.rect("Metal1", degen_bottom.cx - 0.4, template.RAIL_UM - 0.1, degen_bottom.cx + 0.4, degen_bottom.y1)

    tail_y = degen_y + degen["outline"].y1 + ROW_GAP_UM - tail["outline"].y0
    canvas.place("npn13G2", tail_params, column, tail_y, "qt")
    diode_y = tail_y + tail["outline"].y1 + ROW_GAP_UM - tail["outline"].y0
    canvas.place("npn13G2", tail_params, column, diode_y, "qd")

    def pin_at(geometry, name, x, y):
        return geometry["pins"][name].moved(x, y)

    # tail emitter down to the degeneration head
    tail_e = pin_at(tail, "E", column, tail_y)
    wire(canvas, "Metal2", column, tail_e.cy, column, degen_top.cy, WIRE_UM)
    via(canvas, 1, column, degen_top.cy, pad_x=0.3)

    # tail base out to the side, down to VB on Metal3
    tail_b = pin_at(tail, "B", column, tail_y)
    base_x = column - 1.9
    canvas.rect("Metal1", base_x - 0.2, tail_b.y0, tail_b.x0 + 0.1, tail_b.y1)
    via(canvas, 1, base_x, tail_b.cy, pad_y=0.0)
    wire(canvas, "Metal2", base_x, tail_b.cy, base_x, template.VB_TRACK.cy, WIRE_UM)
    via(canvas, 2, base_x, template.VB_TRACK.cy)

    # diode emitter to tail collector, landing above the tail's own ring
    diode_e = pin_at(tail, "E", column, diode_y)
    tail_c = pin_at(tail, "C", column, tail_y)
    landing_t = tail_y + tail["outline"].y1 - 0.45
    wire(canvas, "Metal2", column, diode_e.cy, column, landing_t, WIRE_UM)
    via(canvas, 1, column, landing_t, pad_x=0.05)
    canvas.rect("Metal1", column - 0.3, tail_c.y0, column + 0.3, landing_t)

    # diode collector tied to its base around the right side
    diode_c = pin_at(tail, "C", column, diode_y)
    diode_b = pin_at(tail, "B", column, diode_y)
    loop_x = column + 1.45
    canvas.rect("Metal1", diode_c.x1 - 0.1, diode_c.y0, loop_x + 0.15, diode_c.y1)
    canvas.rect("Metal1", diode_b.x1 - 0.1, diode_b.y0, loop_x + 0.15, diode_b.y1)
    canvas.rect("Metal1", loop_x - 0.15, diode_b.y0, loop_x + 0.15, diode_c.y1)

    # ------------------------------------------------ pair inside its ring
    ring_bottom = diode_y + tail["outline"].y1 + ROW_GAP_UM
    pair_y = ring_bottom + template.TAP_UM + RING_GAP_UM - device_activ.y0
    ring_top = pair_y + device_activ.y1 + RING_GAP_UM + template.TAP_UM
    ring = Box(center - ring_span / 2, ring_bottom, center + ring_span / 2, ring_top)
    template.ptap_ring(canvas, ring, "ring")
    canvas.place("npn13G2", pair_params, x_left, pair_y, "q1")
    canvas.place("npn13G2", pair_params, x_right, pair_y, "q2")

    # ring to VEE down both sides
    for x0 in (ring.x0 + 0.14, ring.x1 - template.TAP_UM + 0.14):
        canvas.rect("Metal1", x0, 0.5, x0 + template.TAP_UM - 0.28, ring.y0 + 0.5)

    # emitter resistors, and the common emitter's drop to the diode
    _, common_y = pair_resistors(canvas, found, PAIR, (x_left, x_right), pair_y)
    via(canvas, 1, center, common_y)
    landing_d = diode_y + tail["outline"].y1 - 0.45
    wire(canvas, "Metal2", center, common_y, center, landing_d, WIRE_UM)
    via(canvas, 1, center, landing_d, pad_x=0.05)
    canvas.rect("Metal1", center - 0.3, diode_c.y0, center + 0.3, landing_d)

    # mirrored collector and base wiring
    load_y = ring.y1 + LOAD_GAP_UM - load["outline"].y0
    pin_bottom = ring.y0 - 2.6
    for x, collector, base in zip((x_left, x_right), PAIR.collectors, PAIR.bases):
        c_pin = pin_at(pair, "C", x, pair_y)
        b_pin = pin_at(pair, "B", x, pair_y)
        top_land = pair_y + device_activ.y1 - 0.25
        bottom_land = pair_y + device_activ.y0 + 0.25

        canvas.rect("Metal1", x - 0.3, c_pin.y0, x + 0.3, top_land + 0.2)
        via(canvas, 1, x, top_land, pad_x=0.05)
        canvas.rect("Metal1", x - 0.3, bottom_land - 0.2, x + 0.3, b_pin.y1)
        via(canvas, 1, x, bottom_land, pad_x=0.05)

        canvas.place("rppd", load_params, x - LOAD_WIDTH_UM / 2, load_y, f"rl_{collector.lower()}")
        load_low = load["pins"]["1"].moved(x - LOAD_WIDTH_UM / 2, load_y)
        load_high = load["pins"]["2"].moved(x - LOAD_WIDTH_UM / 2, load_y)
        wire(canvas, "Metal2", x, top_land, x, load_low.cy, WIRE_UM)
        via(canvas, 1, x, load_low.cy, pad_x=0.3)
        canvas.rect("Metal1", x - 0.5, load_high.y0, x + 0.5, canvas.height - template.RAIL_UM + 0.1)
        template.grid_pin(canvas, collector, x, ring.y1 + 0.05, load_low.y0 - 0.45, wire_width=WIRE_UM)

        wire(canvas, "Metal2", x, bottom_land, x, pin_bottom, WIRE_UM)
        template.grid_pin(canvas, base, x, pin_bottom - 0.15, ring.y0 - 0.3, wire_width=WIRE_UM)

    return canvas

FUNCTION = {"Y": "A", "Y_N": "!A"}
SWITCHED = ("A", "A_N")
ARCS     = [Arc(SWITCHED)]
