# ------------------------------------------------------------------------------
# route.py : channel wiring on Metal2 stubs and Metal3 tracks
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from drecl import kit
from drecl.canvas import Box, Canvas
from drecl.slice import PITCH_UM, ROW_UNIT_UM, via

STUB_UM        = 0.30
TRACK_UM       = 0.40
TRACK_PITCH_UM = 0.80
PIN_PITCH_UM   = 2 * ROW_UNIT_UM
STUB_SPACE_UM  = 0.21 + 0.20
PIN_REACH_UM   = 0.50

# Metal2 least area is 0.144 um2 (M2.d), so a stub whose terminal lies almost on its track is lengthened
STUB_LENGTH_UM = 0.50


@dataclass
class Stub:
    net: str
    x:   float
    y0:  float
    y1:  float


@dataclass
class Channel:
    """Horizontal Metal3 tracks, one a net, reached by vertical Metal2 stubs from above and below."""

    canvas: Canvas
    bottom: float
    nets:   list
    pins:   list = field(default_factory=list)
    pitch:  float = TRACK_PITCH_UM
    stubs:  list = field(default_factory=list)
    matched: list = field(default_factory=list)

    def __post_init__(self):
        # a channel with pins keeps its tracks on the router's Metal3 grid, so that the pins are reached in
        # either flip; the first track moves to the nearest row unit
        if not self.pins:
            return
        units = self.pitch / ROW_UNIT_UM
        if abs(units - round(units)) > 1e-6:
            raise ValueError(f"{self.canvas.name}: a channel with pins needs a pitch on the {ROW_UNIT_UM} um row "
                             f"unit, not {self.pitch} um")
        first = round((self.bottom + self.pitch / 2) / ROW_UNIT_UM) * ROW_UNIT_UM
        self.bottom = round(first - self.pitch / 2, 4)

    @property
    def top(self) -> float:
        return self.bottom + len(self.nets) * self.pitch

    def track_y(self, net: str) -> float:
        if net not in self.nets:
            raise KeyError(f"{self.canvas.name}: net {net} has no track")
        return self.bottom + (self.nets.index(net) + 0.5) * self.pitch

    def stub(self, net: str, x: float, y: float, layer: str = "Metal1"):
        """A stub from a terminal at (x, y) on Metal1 or Metal2 to the net's track."""
        track = self.track_y(net)
        if layer == "Metal1":
            via(self.canvas, 1, x, y)
        elif layer != "Metal2":
            raise ValueError(f"{self.canvas.name}: a stub starts on Metal1 or Metal2, not {layer}")
        half = STUB_UM / 2
        extra = max(0.0, STUB_LENGTH_UM - abs(y - track) - STUB_UM) / 2
        self.canvas.rect("Metal2", x - half, min(y, track) - half - extra, x + half, max(y, track) + half + extra)
        via(self.canvas, 2, x, track)
        self.stubs.append(Stub(net, x, min(y, track), max(y, track)))

    def rail_stub(self, net: str, x: float, rail_y: float, rail_layer: str):
        """A stub from a rail: Metal2 straps join directly, the Metal3 bias rail through a via."""
        track = self.track_y(net)
        half = STUB_UM / 2
        self.canvas.rect("Metal2", x - half, min(rail_y, track) - half, x + half, max(rail_y, track) + half)
        via(self.canvas, 2, x, track)
        if rail_layer == "Metal3":
            via(self.canvas, 2, x, rail_y)
        self.stubs.append(Stub(net, x, min(rail_y, track), max(rail_y, track)))

    def stub_pair(self, first: tuple, second: tuple):
        """Stubs of a true net and its complement, each (net, x, y) from the same side of the channel. The
        stub to the nearer track runs on, unconnected, to the farther one, so both carry the same length of
        Metal2 across the same tracks."""
        self.stub(*first)
        self.stub(*second)
        (near_net, near_x, _), (far_net, _, _) = sorted(
            (first, second), key=lambda end: abs(self.track_y(end[0]) - end[2]))
        start, end = self.track_y(near_net), self.track_y(far_net)
        half = STUB_UM / 2
        self.canvas.rect("Metal2", near_x - half, min(start, end) - half, near_x + half, max(start, end) + half)
        self.stubs.append(Stub(near_net, near_x, min(start, end), max(start, end)))

    def cross(self, net: str, x: float, y0: float, y1: float):
        """Record a Metal2 wire that the caller draws across the channel, so finish keeps every stub clear of it."""
        self.stubs.append(Stub(net, x, min(y0, y1), max(y0, y1)))

    def shared(self, net: str, x: float, y: float):
        """The x of a stub of the same net that a new stub at x would crowd, so the two can share it."""
        track = self.track_y(net)
        candidate = Stub(net, x, min(y, track), max(y, track))
        for stub in self.stubs:
            if stub.net == net and _meet(candidate, stub):
                return stub.x
        return None

    def free(self, net: str, x: float, y: float) -> bool:
        """Whether a stub of net from y to its track at x would clear every stub already drawn."""
        track = self.track_y(net)
        candidate = Stub(net, x, min(y, track), max(y, track))
        return not any(_meet(candidate, stub) for stub in self.stubs)

    def finish(self):
        """Draw each track across its stubs, after checking that no two stubs of other nets touch."""
        for index, first in enumerate(self.stubs):
            for second in self.stubs[index + 1:]:
                if _meet(first, second):
                    raise ValueError(f"{self.canvas.name}: stubs of {first.net} and {second.net} meet near x = {first.x}")
        half = TRACK_UM / 2
        partner = {first: second for pair in self.matched for first, second in (pair, pair[::-1])}
        for net in self.nets:
            xs = [stub.x for stub in self.stubs if stub.net == net]
            if len(xs) < (1 if net in self.pins else 2):
                raise ValueError(f"{self.canvas.name}: net {net} has {len(xs)} stub(s) on its track")
            # a matched true and complement track span the same length
            xs += [stub.x for stub in self.stubs if stub.net == partner.get(net)]
            y = self.track_y(net)
            reach = PIN_REACH_UM if net in self.pins else 0.25
            track = Box(min(xs) - reach, y - half, max(xs) + reach, y + half)
            if net in self.pins:
                self.canvas.pin(net, "Metal3", on_pitch(track, self.canvas.width))
            else:
                self.canvas.box("Metal3", track)


def on_pitch(track: Box, width: float) -> Box:
    """A track lengthened at one end so that its centre lies on the Metal2 pitch. Its ends first move out to
    the pin grid, so that the pin, snapped to that grid, keeps the centre."""
    grid = kit.PIN_GRID_UM
    track = Box(round(math.floor(track.x0 / grid + 1e-6) * grid, 4), track.y0,
                round(math.ceil(track.x1 / grid - 1e-6) * grid, 4), track.y1)
    centre = round(track.cx / PITCH_UM) * PITCH_UM
    if centre >= track.cx:
        track = Box(track.x0, track.y0, 2 * centre - track.x0, track.y1)
    else:
        track = Box(2 * centre - track.x1, track.y0, track.x1, track.y1)
    if track.x0 < 0 or track.x1 > width:
        raise ValueError(f"a pin track centred on x = {centre:.2f} um leaves the cell")
    return track


def _meet(first: Stub, second: Stub) -> bool:
    if first.net == second.net and abs(first.x - second.x) < 1e-6:
        return False
    apart = abs(first.x - second.x) >= STUB_UM + STUB_SPACE_UM
    clear = first.y1 + 0.5 < second.y0 or second.y1 + 0.5 < first.y0
    return not (apart or clear)
