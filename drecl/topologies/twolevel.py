# ------------------------------------------------------------------------------
# twolevel.py : series-gated cells with two upper pairs
# ------------------------------------------------------------------------------
from dataclasses import dataclass, replace

from drecl import slice as template
from drecl.canvas import Box, Canvas
from drecl.netlist import Circuit, npn, resistor
from drecl.route import PIN_PITCH_UM, TRACK_PITCH_UM, Channel
from drecl.slice import via, wire
from drecl.topologies.stage import (DEGEN_WIDTH_UM, LOAD_WIDTH_UM, MODEL, Pair, check_levels, degenerated_pitch,
                                    pair_resistors, pair_schematic, sizes, stage_devices)

RING_GAP_UM         = 0.60
RING_SPACE_UM       = 0.50
STUB_OFFSET_UM      = 1.60
TAIL_BASE_OFFSET_UM = 1.90

# A stub lands this far beyond its terminal's strip, the offsets above less the half-widths of the Nx = 1
# strips, so a device of more emitters keeps its stubs clear of its own emitter metal.
COLLECTOR_CLEAR_UM  = STUB_OFFSET_UM - 0.925
BASE_CLEAR_UM       = STUB_OFFSET_UM - 0.975
TAIL_BASE_CLEAR_UM  = TAIL_BASE_OFFSET_UM - 0.975
ROW_GAP_UM          = 0.40

# true and complement outputs on tracks far apart, so that their coupling stays small
OUTPUT_PITCH_UM = 3 * template.ROW_UNIT_UM


@dataclass(frozen=True)
class Buffer:
    """A one-level stage inside a two-level cell: its pair, a diode down to the tail, and the tail. A stage
    that is not degenerated joins its pair's emitters."""
    pair:           Pair
    outputs:        tuple
    diode:          str
    tail:           str
    degeneration:   str
    tail_collector: str
    tail_emitter:   str
    degenerated:    bool = True


def output_stage(inputs: tuple, outputs: tuple, degenerated: bool = True) -> Buffer:
    """The one-level output stage of a two-level cell: its pair takes the stack's outputs and drives the
    cell's, in phase. Every cell names the stage's devices and inner nets alike."""
    return Buffer(
        pair=Pair(("QB", "QBN"), inputs, (outputs[1], outputs[0]), "BE"),
        outputs=outputs,
        diode="QBD",
        tail="QBT",
        degeneration="XRBE",
        tail_collector="BT",
        tail_emitter="BS",
        degenerated=degenerated,
    )


@dataclass(frozen=True)
class Topology:
    ports:   tuple
    levels:  dict
    outputs: tuple
    upper:   tuple
    lower:   Pair
    stored:  tuple = ()


# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------
def schematic(spec, topology: Topology) -> Circuit:
    circuit = Circuit(spec.name, list(topology.ports), levels=dict(topology.levels))
    add_stack(circuit, spec, topology)
    return circuit


def buffered_schematic(spec, topology: Topology, buffer: Buffer, role: str) -> Circuit:
    """One stack, at the drive of the stage of the given role, whose outputs feed a one-level output stage at
    the output stage's drive, which drives the cell's outputs."""
    circuit = Circuit(spec.name, list(topology.ports), levels=dict(topology.levels))
    add_stack(circuit, spec.for_stage(role), topology)
    add_buffer(circuit, spec.for_stage("output"), buffer)
    return circuit


def add_stack(circuit: Circuit, spec, topology: Topology, tail: str = "QT", degeneration: str = "XRE",
              tail_emitter: str = "ET"):
    """Loads, pairs, tail and its emitter resistor of one stack; a cell with two stacks names its second tail."""
    stack = [("upper pair", pair, 1) for pair in topology.upper] + [("lower pair", topology.lower, 2)]
    check_levels(spec.name, topology.ports, topology.levels, stack)
    size = sizes(spec)
    true_out, complement_out = topology.outputs
    resistor(circuit, f"XRL_{true_out}", MODEL, "VCC", true_out, LOAD_WIDTH_UM, size["load_l_um"])
    resistor(circuit, f"XRL_{complement_out}", MODEL, "VCC", complement_out, LOAD_WIDTH_UM,
             size["load_l_um"])
    # A cross-coupled pair keeps its emitters joined, because an emitter resistor there about halves
    # the charge that flips a held latch.
    for pair in (*topology.upper, topology.lower):
        pair_schematic(circuit, pair, spec.npn_nx.pair, size, degenerated=not cross_coupled(pair, topology.stored))
    npn(circuit, tail, topology.lower.emitter, "VB", tail_emitter, spec.npn_nx.tail)
    resistor(circuit, degeneration, MODEL, tail_emitter, "VEE", DEGEN_WIDTH_UM, size["degen_l_um"])


def add_buffer(circuit: Circuit, spec, buffer: Buffer):
    """Loads, degenerated pair, diode and tail of a one-level stage, as in the library's buffer."""
    size = sizes(spec)
    true_out, complement_out = buffer.outputs
    resistor(circuit, f"XRL_{true_out}", MODEL, "VCC", true_out, LOAD_WIDTH_UM, size["load_l_um"])
    resistor(circuit, f"XRL_{complement_out}", MODEL, "VCC", complement_out, LOAD_WIDTH_UM, size["load_l_um"])
    pair_schematic(circuit, buffer.pair, spec.npn_nx.pair, size, degenerated=buffer.degenerated)
    npn(circuit, buffer.diode, buffer.pair.emitter, buffer.pair.emitter, buffer.tail_collector, spec.npn_nx.tail)
    npn(circuit, buffer.tail, buffer.tail_collector, "VB", buffer.tail_emitter, spec.npn_nx.tail)
    resistor(circuit, buffer.degeneration, MODEL, buffer.tail_emitter, "VEE", DEGEN_WIDTH_UM, size["degen_l_um"])


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
def storing(pair: Pair, stored: tuple) -> bool:
    """Whether the pair's collectors hold both stored nets, so the storage spacing applies."""
    return bool(stored) and set(pair.collectors) == set(stored)


def cross_coupled(pair: Pair, stored: tuple) -> bool:
    """Whether the pair holds the stored nets by itself, each base on the other device's collector."""
    return storing(pair, stored) and set(pair.bases) == set(stored)


def pair_pitch(spec, pair: Pair, found: dict, stored: tuple, joined: bool = None) -> float:
    """Device pitch from the pair rule, or the storage rule where the collectors hold both stored nets, and
    never under the room that the emitter resistors take. A pair's emitters are joined where it holds the
    stored nets by itself, unless the caller says otherwise."""
    spacing = spec.hardening.pair_spacing_um
    if storing(pair, stored):
        spacing = max(spacing, spec.hardening.storage_spacing_um)
    pitch = found["pair"]["trans"].width + spacing + 0.2
    joined = cross_coupled(pair, stored) if joined is None else joined
    return pitch if joined else max(pitch, degenerated_pitch(found))


@dataclass
class Frame:
    """Rows and channels that every stack of one cell shares."""
    canvas:  Canvas
    found:   dict
    middle:  Channel
    outputs: Channel
    degen_y: float
    tail_y:  float
    upper_y: float
    load_y:  float


def ring_margin(found: dict) -> float:
    """Distance from a pair device's centre to the outer edge of its ring."""
    activ = found["pair"]["outline"].grown(-0.20)
    return activ.x1 + RING_GAP_UM + template.TAP_UM


def row_widths(spec, topology: Topology, found: dict) -> tuple:
    """Device pitches of the upper pairs and the lower pair, and the widths of the upper and lower rows."""
    margin = ring_margin(found)
    pitches = [pair_pitch(spec, pair, found, topology.stored) for pair in topology.upper]
    lower_pitch = pair_pitch(spec, topology.lower, found, topology.stored)
    spans = [pitch + 2 * margin for pitch in pitches]
    lower_span = lower_pitch + 2 * margin
    upper_width = sum(spans) + RING_SPACE_UM
    lower_width = lower_span + RING_SPACE_UM + 2 * found["tail"]["outline"].x1 + 0.8
    return pitches, lower_pitch, upper_width, lower_width


def stack_width(spec, topology: Topology, found: dict) -> float:
    """Width of one stack: its wider row and a margin to either side."""
    _, _, upper_width, lower_width = row_widths(spec, topology, found)
    return max(upper_width, lower_width) + 1.0


def middle_nets(topology: Topology, above: tuple) -> list:
    """Nets of the middle channel. A base on a net of the channel above reaches that channel instead."""
    nets = [*topology.lower.collectors, *topology.lower.bases]
    for pair in topology.upper:
        nets += [net for net in pair.bases if net not in nets and net not in above]
    return nets


def shared_rows(canvas: Canvas, found: dict, middle: list, outputs: list, pins: list,
                output_pitch: float = OUTPUT_PITCH_UM) -> Frame:
    """Rows from the VB track up, the middle channel over the lower row and the output channel over the
    upper row. A channel net named in pins is drawn as a Metal3 pin."""
    activ = found["pair"]["outline"].grown(-0.20)
    tail, load, degen = found["tail"], found["load"], found["degen"]

    degen_bottom = template.VB_TRACK.y1 + 0.20
    degen_y = degen_bottom - degen["outline"].y0
    tail_y = degen_y + degen["outline"].y1 + ROW_GAP_UM - tail["outline"].y0
    lower_top = tail_y + activ.y1 + RING_GAP_UM + template.TAP_UM
    middle_pins = [net for net in middle if net in pins]
    middle_channel = Channel(canvas, lower_top + 0.3, middle, pins=middle_pins,
                             pitch=PIN_PITCH_UM if middle_pins else TRACK_PITCH_UM)

    upper_ring_y0 = middle_channel.top + 0.3
    upper_y = upper_ring_y0 + template.TAP_UM + RING_GAP_UM - activ.y0
    upper_top = upper_y + activ.y1 + RING_GAP_UM + template.TAP_UM
    output_channel = Channel(canvas, upper_top + 0.3, outputs, pins=[net for net in outputs if net in pins],
                             pitch=output_pitch)
    load_y = output_channel.top + 0.6 - load["outline"].y0
    if load_y + load["outline"].y1 > canvas.height - template.RAIL_UM - 0.3:
        raise ValueError(f"{canvas.name}: the stack does not fit the slice height")
    return Frame(canvas, found, middle_channel, output_channel, degen_y, tail_y, upper_y, load_y)


def layout(spec, topology: Topology) -> Canvas:
    found = stage_devices(spec)
    width = template.slice_width(stack_width(spec, topology, found))
    canvas = Canvas(spec.name, width, template.HEIGHT_UM)
    template.rails(canvas)

    frame = shared_rows(canvas, found, middle_nets(topology, topology.outputs), list(topology.outputs),
                        pins=list(topology.levels))
    draw_stack(frame, spec, topology, 0.0, width)
    frame.middle.finish()
    frame.outputs.finish()
    return canvas


def buffered_layout(spec, topology: Topology, buffer: Buffer, output_nets: list, role: str,
                    output_pitch: float = OUTPUT_PITCH_UM) -> Canvas:
    """The stack on the left and its output stage on the right, each with the devices of its own drive,
    sharing the rows and both channels. The output channel holds the stack's outputs and the stage's, in the
    order given."""
    stack_spec, stage_spec = spec.for_stage(role), spec.for_stage("output")
    stack_found, stage_found = stage_devices(stack_spec), stage_devices(stage_spec)
    stack = stack_width(stack_spec, topology, stack_found)
    width = template.slice_width(stack + buffer_width(stage_spec, buffer, stage_found))
    canvas = Canvas(spec.name, width, template.HEIGHT_UM)
    template.rails(canvas)

    frame = shared_rows(canvas, row_devices(spec.name, stack_found, stage_found), middle_nets(topology, output_nets),
                        output_nets, pins=list(topology.levels), output_pitch=output_pitch)
    frame.outputs.matched += [topology.outputs, buffer.outputs]
    draw_stack(replace(frame, found=stack_found), stack_spec, topology, 0.0, stack)
    draw_buffer(replace(frame, found=stage_found), stage_spec, buffer, stack, width - stack, "b")
    frame.middle.finish()
    frame.outputs.finish()
    return canvas


def row_devices(cell: str, *founds: dict) -> dict:
    """The devices that set the shared rows of stages of different drives: each stage's pairs and tails
    must span the same height, and the rows make room for the tallest degeneration and load."""
    first = founds[0]
    for found in founds[1:]:
        for device in ("pair", "tail"):
            if (found[device]["outline"].y0, found[device]["outline"].y1) != \
                    (first[device]["outline"].y0, first[device]["outline"].y1):
                raise ValueError(f"{cell}: the stages' {device} devices differ in height, so they cannot share rows")
    rows = dict(first)
    for device in ("degen", "load"):
        rows[device] = max((found[device] for found in founds), key=lambda shape: shape["outline"].y1)
    return rows


def place_pair(frame: Frame, spec, pair: Pair, ring_left: float, pitch: float, y: float, ring_name: str,
               stored: tuple = (), joined: bool = None) -> tuple:
    """A ringed pair with its emitter resistors, or with joined emitters where it holds the stored nets or
    the caller asks for them. Returns the ring, the pair's centre, both device xs, the common emitter's y and
    its layer."""
    canvas, found = frame.canvas, frame.found
    device = found["pair"]
    activ = device["outline"].grown(-0.20)
    margin = ring_margin(found)
    ring = Box(ring_left, y + activ.y0 - RING_GAP_UM - template.TAP_UM, ring_left + pitch + 2 * margin,
               y + activ.y1 + RING_GAP_UM + template.TAP_UM)
    template.ptap_ring(canvas, ring, f"ring_{ring_name}")
    centre = ring_left + margin + pitch / 2
    xs = (centre - pitch / 2, centre + pitch / 2)
    for name, x in zip(pair.devices, xs):
        canvas.place("npn13G2", found["pair_params"], x, y, name.lower())
    if cross_coupled(pair, stored) if joined is None else joined:
        emitters = [device["pins"]["E"].moved(x, y) for x in xs]
        canvas.rect("Metal2", emitters[0].x1 - 0.1, y - 0.3, emitters[1].x0 + 0.1, y + 0.3)
        return ring, centre, xs, y, "Metal2"
    _, common_y = pair_resistors(canvas, found, pair, xs, y)
    return ring, centre, xs, common_y, "Metal1"


def extend_terminals(frame: Frame, x: float, y: float, collector_side: int) -> tuple:
    """Collector strip out to one side and base strip out to the other, for stubs clear of the emitter."""
    canvas, device = frame.canvas, frame.found["pair"]
    c_pin = device["pins"]["C"].moved(x, y)
    b_pin = device["pins"]["B"].moved(x, y)
    c_x = c_pin.x1 + COLLECTOR_CLEAR_UM if collector_side > 0 else c_pin.x0 - COLLECTOR_CLEAR_UM
    b_x = b_pin.x0 - BASE_CLEAR_UM if collector_side > 0 else b_pin.x1 + BASE_CLEAR_UM
    canvas.rect("Metal1", min(c_x, c_pin.x0) - 0.2, c_pin.y0, max(c_x, c_pin.x1) + 0.2, c_pin.y1)
    canvas.rect("Metal1", min(b_x, b_pin.x0) - 0.2, b_pin.y0, max(b_x, b_pin.x1) + 0.2, b_pin.y1)
    return c_x, c_pin.cy, b_x, b_pin.cy


def wire_tail(frame: Frame, tail_x: float, tail_y: float):
    """The tail's emitter down to its degeneration, whose foot joins VEE, and its base down to VB."""
    canvas, tail, degen = frame.canvas, frame.found["tail"], frame.found["degen"]
    tail_e = tail["pins"]["E"].moved(tail_x, tail_y)
    degen_top = degen["pins"]["2"].moved(tail_x - DEGEN_WIDTH_UM / 2, frame.degen_y)
    degen_low = degen["pins"]["1"].moved(tail_x - DEGEN_WIDTH_UM / 2, frame.degen_y)
    wire(canvas, "Metal2", tail_x, tail_e.cy, tail_x, degen_top.cy, 0.30)
    via(canvas, 1, tail_x, degen_top.cy, pad_x=0.3)
    canvas.rect("Metal1", degen_low.cx - 0.4, template.RAIL_UM - 0.1, degen_low.cx + 0.4, degen_low.y1)
    tail_b = tail["pins"]["B"].moved(tail_x, tail_y)
    base_x = tail_b.x1 + TAIL_BASE_CLEAR_UM
    canvas.rect("Metal1", tail_b.x1 - 0.1, tail_b.y0, base_x + 0.2, tail_b.y1)
    via(canvas, 1, base_x, tail_b.cy)
    wire(canvas, "Metal2", base_x, tail_b.cy, base_x, template.VB_TRACK.cy, 0.30)
    via(canvas, 2, base_x, template.VB_TRACK.cy)


def draw_stack(frame: Frame, spec, topology: Topology, left: float, width: float, label: str = "",
               tail_name: str = "QT", degeneration: str = "XRE") -> Box:
    """Ringed pairs, tail, degeneration and loads of one stack, centred in the strip of the given width
    from left and wired to the shared channels. Rings take label as a prefix of their names. Returns the
    tail's outline."""
    canvas, found, middle, outputs = frame.canvas, frame.found, frame.middle, frame.outputs
    params, tail_params = found["pair_params"], found["tail_params"]
    load_params, degen_params = found["load_params"], found["degen_params"]
    device, tail, load = found["pair"], found["tail"], found["load"]

    activ = device["outline"].grown(-0.20)
    margin = ring_margin(found)
    pitches, lower_pitch, upper_width, lower_width = row_widths(spec, topology, found)
    degen_y, tail_y, upper_y, load_y = frame.degen_y, frame.tail_y, frame.upper_y, frame.load_y
    lower_y = tail_y

    # ------------------------------------------------ upper pairs
    upper_left = left + (width - upper_width) / 2
    upper_rings = []
    for index, (pair, pitch) in enumerate(zip(topology.upper, pitches)):
        ring, centre, xs, common_y, common_layer = place_pair(frame, spec, pair, upper_left, pitch, upper_y,
                                                              f"{label}u{index}", topology.stored)
        upper_rings.append(ring)
        middle.stub(pair.emitter, centre, common_y, common_layer)
        # A pair whose bases rise to the output channel, as a storage pair's do, turns its collectors
        # inward, so its base stubs rise outside the emitter bar.
        inward = all(base in outputs.nets for base in pair.bases)
        for side, (x, base, collector) in enumerate(zip(xs, pair.bases, pair.collectors)):
            outward = -1 if side == 0 else 1
            c_x, c_y, b_x, b_y = extend_terminals(frame, x, upper_y, -outward if inward else outward)
            outputs.stub(collector, c_x, c_y)
            (outputs if base in outputs.nets else middle).stub(base, b_x, b_y)
        upper_left += pitch + 2 * margin + RING_SPACE_UM

    # ------------------------------------------------ lower pair and tail
    lower_left = left + (width - lower_width) / 2
    ring, centre, xs, common_y, _ = place_pair(frame, spec, topology.lower, lower_left, lower_pitch, lower_y,
                                               f"{label}l", topology.stored)
    tail_x = ring.x1 + RING_SPACE_UM + tail["outline"].x1 + 0.3
    canvas.place("npn13G2", tail_params, tail_x, tail_y, tail_name.lower())
    canvas.place("rppd", degen_params, tail_x - DEGEN_WIDTH_UM / 2, degen_y, degeneration[1:].lower())

    # lower pair: collectors inward and up, bases outward and up, emitters to the tail
    for side, (x, base, collector) in enumerate(zip(xs, topology.lower.bases, topology.lower.collectors)):
        c_x, c_y, b_x, b_y = extend_terminals(frame, x, lower_y, 1 if side == 0 else -1)

        # a collector stub that would crowd the same net's stub from the upper row joins it instead
        shared = middle.shared(collector, c_x, c_y)
        if shared is not None:
            strip = device["pins"]["C"].moved(x, lower_y)
            canvas.rect("Metal1", min(c_x, shared) - 0.2, strip.y0, max(c_x, shared) + 0.2, strip.y1)
            c_x = shared
        middle.stub(collector, c_x, c_y)
        middle.stub(base, b_x, b_y)

    # common emitter of the lower pair under the devices and up into the tail collector, on Metal2
    tail_c = tail["pins"]["C"].moved(tail_x, tail_y)
    run_y = lower_y + activ.y0 + 0.25
    land_x = tail_x - STUB_OFFSET_UM
    via(canvas, 1, centre, common_y)
    canvas.rect("Metal2", centre - 0.15, run_y - 0.15, centre + 0.15, common_y)
    canvas.rect("Metal2", centre - 0.15, run_y - 0.15, land_x + 0.15, run_y + 0.15)
    canvas.rect("Metal2", land_x - 0.15, run_y - 0.15, land_x + 0.15, tail_c.cy)
    canvas.rect("Metal1", land_x - 0.2, tail_c.y0, tail_c.x1, tail_c.y1)
    via(canvas, 1, land_x, tail_c.cy)

    wire_tail(frame, tail_x, tail_y)

    # ------------------------------------------------ loads on the outputs
    for index, net in enumerate(topology.outputs):
        x = left + width / 2 + (index - 0.5) * (LOAD_WIDTH_UM + 3.0)
        step = -0.2 if index == 0 else 0.2
        while not outputs.free(net, x, load_y):
            x += step
        canvas.place("rppd", load_params, x - LOAD_WIDTH_UM / 2, load_y, f"rl_{net.lower()}")
        low = load["pins"]["1"].moved(x - LOAD_WIDTH_UM / 2, load_y)
        high = load["pins"]["2"].moved(x - LOAD_WIDTH_UM / 2, load_y)
        outputs.stub(net, x, low.cy)
        canvas.rect("Metal1", x - 0.5, high.y0, x + 0.5, canvas.height - template.RAIL_UM + 0.1)

    # ------------------------------------------------ rings to VEE down the outer sides
    for x0 in (upper_rings[0].x0 + 0.14, upper_rings[-1].x1 - template.TAP_UM + 0.14):
        canvas.rect("Metal1", x0, 0.5, x0 + template.TAP_UM - 0.28, upper_rings[0].y0 + 0.5)
    canvas.rect("Metal1", ring.x0 + 0.14, 0.5, ring.x0 + template.TAP_UM - 0.14, ring.y0 + 0.5)
    return tail["outline"].moved(tail_x, tail_y)


# ------------------------------------------------------------------------------
# one-level stage inside the shared rows
# ------------------------------------------------------------------------------
# diode and tail side by side in the lower row, the degeneration under the tail, and room on either side
# for a follower's pull-down and lane
DIODE_GAP_UM     = 1.00
DIODE_LOOP_UM    = 1.45
LOWER_MARGIN_UM  = 2.10


def buffer_rows(spec, buffer: Buffer, found: dict) -> tuple:
    """Device pitch of the buffer's pair, and the widths of its upper and lower rows."""
    # a stage with joined emitters keeps the pitch of the degenerated one, which leaves its collector and
    # base stubs room to reach the output channel
    pitch = pair_pitch(spec, buffer.pair, found, ())
    upper_width = pitch + 2 * ring_margin(found) + RING_SPACE_UM
    tail = found["tail"]["outline"]
    lower_width = 2 * tail.width + DIODE_GAP_UM + 2 * LOWER_MARGIN_UM + RING_SPACE_UM
    return pitch, upper_width, lower_width


def buffer_width(spec, buffer: Buffer, found: dict) -> float:
    _, upper_width, lower_width = buffer_rows(spec, buffer, found)
    return max(upper_width, lower_width) + 1.0


def draw_buffer(frame: Frame, spec, buffer: Buffer, left: float, width: float, label: str = "") -> float:
    """The buffer's ringed pair in the upper row with its inputs and outputs on the output channel, the diode
    and tail in the lower row, and its loads, centred in the strip of the given width from left. Returns the
    left end of the lower row's metal."""
    canvas, found, middle, outputs = frame.canvas, frame.found, frame.middle, frame.outputs
    tail, load = found["tail"], found["load"]
    pitch, upper_width, _ = buffer_rows(spec, buffer, found)
    pair = buffer.pair

    # ------------------------------------------------ pair, collectors inward as both terminals rise
    ring_left = left + (width - upper_width + RING_SPACE_UM) / 2
    ring, centre, xs, common_y, common_layer = place_pair(frame, spec, pair, ring_left, pitch, frame.upper_y,
                                                          f"{label}u0", joined=not buffer.degenerated)
    collectors, bases = [], []
    for side, (x, base, collector) in enumerate(zip(xs, pair.bases, pair.collectors)):
        outward = -1 if side == 0 else 1
        c_x, c_y, b_x, b_y = extend_terminals(frame, x, frame.upper_y, -outward)
        collectors.append((collector, c_x, c_y))
        bases.append((base, b_x, b_y))
    outputs.stub_pair(*collectors)
    outputs.stub_pair(*bases)

    # ------------------------------------------------ diode and tail
    diode_x = centre - (tail["outline"].width + DIODE_GAP_UM) / 2
    tail_x = centre + (tail["outline"].width + DIODE_GAP_UM) / 2
    y = frame.tail_y
    canvas.place("npn13G2", found["tail_params"], diode_x, y, buffer.diode.lower())
    canvas.place("npn13G2", found["tail_params"], tail_x, y, buffer.tail.lower())
    canvas.place("rppd", found["degen_params"], tail_x - DEGEN_WIDTH_UM / 2, frame.degen_y,
                 buffer.degeneration[1:].lower())

    # diode collector tied to its base on the left, and straight up to the pair's common emitter on
    # Metal2 between the diode and the tail, across the middle channel
    diode_c = tail["pins"]["C"].moved(diode_x, y)
    diode_b = tail["pins"]["B"].moved(diode_x, y)
    loop_x = diode_x - DIODE_LOOP_UM
    canvas.rect("Metal1", loop_x - 0.15, diode_c.y0, centre + 0.2, diode_c.y1)
    canvas.rect("Metal1", loop_x - 0.15, diode_b.y0, diode_b.x0 + 0.1, diode_b.y1)
    canvas.rect("Metal1", loop_x - 0.15, diode_b.y0, loop_x + 0.15, diode_c.y1)
    if common_layer == "Metal1":
        via(canvas, 1, centre, common_y)
    canvas.rect("Metal2", centre - 0.15, diode_c.cy, centre + 0.15, common_y)
    via(canvas, 1, centre, diode_c.cy)
    middle.cross(pair.emitter, centre, diode_c.cy, common_y)

    # diode emitter across to the tail collector on Metal2
    diode_e = tail["pins"]["E"].moved(diode_x, y)
    tail_c = tail["pins"]["C"].moved(tail_x, y)
    land_x = tail_x - STUB_OFFSET_UM
    canvas.rect("Metal2", diode_e.x1 - 0.1, y - 0.15, land_x + 0.15, y + 0.15)
    canvas.rect("Metal2", land_x - 0.15, y - 0.15, land_x + 0.15, tail_c.cy)
    canvas.rect("Metal1", land_x - 0.2, tail_c.y0, tail_c.x1, tail_c.y1)
    via(canvas, 1, land_x, tail_c.cy)

    wire_tail(frame, tail_x, y)

    # ------------------------------------------------ loads on the outputs
    ends = []
    for index, net in enumerate(buffer.outputs):
        x = centre + (index - 0.5) * (LOAD_WIDTH_UM + 3.0)
        canvas.place("rppd", found["load_params"], x - LOAD_WIDTH_UM / 2, frame.load_y, f"rl_{net.lower()}")
        low = load["pins"]["1"].moved(x - LOAD_WIDTH_UM / 2, frame.load_y)
        high = load["pins"]["2"].moved(x - LOAD_WIDTH_UM / 2, frame.load_y)
        ends.append((net, x, low.cy))
        canvas.rect("Metal1", x - 0.5, high.y0, x + 0.5, canvas.height - template.RAIL_UM + 0.1)
    outputs.stub_pair(*ends)

    # ------------------------------------------------ ring to VEE down the right side
    # The left side stays open for the output lanes of a cell that puts its followers beside the buffer.
    x0 = ring.x1 - template.TAP_UM + 0.14
    canvas.rect("Metal1", x0, 0.5, x0 + template.TAP_UM - 0.28, ring.y0 + 0.5)
    return loop_x - 0.15
