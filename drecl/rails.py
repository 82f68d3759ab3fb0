# ------------------------------------------------------------------------------
# rails.py : supply rail current and drop of a placed block
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from drecl import kit, slice as template
from drecl.spec import SpecError, load_spec
from drecl.topologies import bias, topology

ROOT       = Path(__file__).resolve().parent.parent
CELLS      = ROOT / "cells"
CELL_LEFS  = ROOT / "lef"
TECHNOLOGY = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

RAIL_LAYERS  = ("Metal1", "Metal2")
STRAP_LAYER  = "Metal4"
RAIL_UM      = template.RAIL_UM
SITE_UM      = template.PITCH_UM
VEE_LIMIT_MV = 5.0
EPSILON_UM   = 1e-6

# rounding that must not move the reported worst point along a flat stretch
RATIO_NOISE   = 1e-9
DROP_NOISE_MV = 1e-9


class RailError(SpecError):
    pass


# ------------------------------------------------------------------------------
# supply current of each cell
# ------------------------------------------------------------------------------
# tail stages and emitter followers of each topology with tails
STAGES = {
    #  topology  tails  followers
    "buffer":  (1,     0),
    "mux2":    (2,     0),
    "latch":   (2,     0),
    "div2":    (3,     2),
}

# Every Vbe of the bias stack is taken at 0.86 V, as the stack runs near 0.3 mA. The result,
# 1.385 mA at 3.3 V, is within 1 % of the extracted cell's operating point at tt.
BIAS_VBE_V = 0.86


def bias_supply_ma(supply_v: float) -> float:
    """Supply current of the bias cell by hand from its resistors: RT into the stack top P, RC into N1,
    and the follower's current through RF."""
    ohm = {name: values[2] for name, values in bias.RESISTORS.items()}
    bottom   = (1 + ohm["XRA2"] / ohm["XRB2"]) * BIAS_VBE_V
    middle   = bottom + BIAS_VBE_V
    injected = (supply_v - middle) / ohm["XRC"]
    top      = middle + ohm["XRA1"] * (BIAS_VBE_V / ohm["XRB1"] - injected)
    vb       = top - BIAS_VBE_V
    return 1000 * ((supply_v - top) / ohm["XRT"] + injected + vb / ohm["XRF"])


def supply_ma(spec) -> float:
    if spec.topology == "bias":
        return bias_supply_ma(spec.supply_v)
    if spec.topology not in STAGES:
        raise RailError(f"{spec.name}: no supply current is stated for topology {spec.topology}")
    tails, followers = STAGES[spec.topology]
    roles = topology(spec.topology).TAIL_ROLES
    if len(roles) != tails:
        raise RailError(f"{spec.name}: {len(roles)} tails by role against {tails} stated for topology {spec.topology}")
    return sum(spec.stage(role).tail_ma for role in roles.values()) + followers * spec.emitter_follower.current_ma


class Cell(NamedTuple):
    name:       str
    width:      float
    height:     float
    current_ma: float
    tail:       bool
    bias:       bool


def cell_size(path: Path, name: str) -> tuple:
    try:
        text = path.read_text()
    except OSError as error:
        raise RailError(f"{path}: cannot be read: {error.strerror or error}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise RailError(f"{path}: no SIZE of macro {name}")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise RailError(f"{path}: SIZE of {name} is not a number: {size.group(0).strip()}") from None
    if width <= 0 or height <= 2 * RAIL_UM:
        raise RailError(f"{path}: SIZE of {name} is {width} by {height} um")
    return width, height


def load_cell(name: str, cells: Path = CELLS, lefs: Path = CELL_LEFS) -> Cell:
    spec = load_spec(Path(cells) / f"{name}.yaml")
    current = supply_ma(spec)
    width, height = cell_size(Path(lefs) / f"{name}.lef", name)
    tails = STAGES.get(spec.topology, (0, 0))[0]
    return Cell(name, width, height, current, tails > 0, spec.topology == "bias")


# ------------------------------------------------------------------------------
# technology
# ------------------------------------------------------------------------------
class Layer(NamedTuple):
    name:             str
    ohm_per_square:   float
    limit_ma_per_um:  float


def read_technology(path: Path = TECHNOLOGY) -> dict:
    """Sheet resistance and average DC current limit of the rail layers from the technology LEF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"{path}: cannot be read: {error.strerror or error}") from None
    text = re.sub(r"#.*", "", text)
    layers = {}
    for name in RAIL_LAYERS:
        block = re.search(rf"^\s*LAYER\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.MULTILINE | re.DOTALL)
        if not block:
            raise RailError(f"{path}: no LAYER {name}")
        values = []
        for statement in ("RESISTANCE RPERSQ", "DCCURRENTDENSITY AVERAGE"):
            pattern = r"\s+".join(statement.split())
            found = re.search(rf"^\s*{pattern}\s+(\S+)\s*;", block.group(1), re.MULTILINE)
            try:
                value = float(found.group(1)) if found else math.nan
            except ValueError:
                value = math.nan
            if not value > 0:
                raise RailError(f"{path}: LAYER {name} has no positive {statement}")
            values.append(value)
        layers[name] = Layer(name, *values)
    return layers


# ------------------------------------------------------------------------------
# DEF reading
# ------------------------------------------------------------------------------
ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
FLIPPED      = ("S", "FS")
UPRIGHT      = ("N", "FN")
STATEMENTS   = ("VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY",
                "HISTORY", "TRACKS", "GCELLGRID")
SECTIONS     = ("PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTMASKSHIFT",
                "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "NETS", "SCANCHAINS", "GROUPS",
                "BEGINEXT")
WIRING       = ("ROUTED", "FIXED", "COVER", "SHIELD")


class Row(NamedTuple):
    name:        str
    x:           float
    y:           float
    orientation: str
    end:         float


class Component(NamedTuple):
    name:        str
    cell:        str
    x:           float
    y:           float
    orientation: str


class Wire(NamedTuple):
    net:    str
    layer:  str
    width:  float
    start:  tuple
    end:    tuple


@dataclass
class Placement:
    path:       str
    units:      float = 0.0
    die:        tuple = ()
    rows:       list = field(default_factory=list)
    components: list = field(default_factory=list)
    wires:      list = field(default_factory=list)


class _Cursor:
    def __init__(self, path: Path):
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise RailError(f"{path}: cannot be read: {getattr(error, 'strerror', None) or error}") from None
        self.path = str(path)
        self.items = [(token, number) for number, line in enumerate(text.splitlines(), 1)
                      for token in re.findall(r'"[^"]*"|[()]|[^\s()]+', line.split("#", 1)[0])]
        self.index = 0

    def fail(self, message: str) -> RailError:
        at = self.items[min(self.index, len(self.items) - 1)][1] if self.items else 0
        return RailError(f"{self.path}: line {at}: {message}")

    def peek(self, ahead: int = 0):
        place = self.index + ahead
        return self.items[place][0] if place < len(self.items) else None

    def take(self) -> str:
        if self.index >= len(self.items):
            raise RailError(f"{self.path}: ends before END DESIGN")
        self.index += 1
        return self.items[self.index - 1][0]

    def expect(self, word: str):
        token = self.take()
        if token != word:
            self.index -= 1
            raise self.fail(f"expected {word}, got {token}")

    def number(self, what: str) -> float:
        token = self.take()
        try:
            return float(int(token))
        except ValueError:
            self.index -= 1
            raise self.fail(f"{what}: expected a whole number, got {token}") from None

    def point(self, previous=None) -> tuple:
        self.expect("(")
        values = []
        while self.peek() != ")":
            token = self.take()
            if token == "*" and previous is not None and len(values) < 2:
                values.append(previous[len(values)])
            else:
                self.index -= 1
                values.append(self.number("point"))
        self.take()
        if len(values) not in (2, 3):
            raise self.fail(f"a point has {len(values)} values")
        return values[0], values[1]

    def statement_end(self):
        while self.take() != ";":
            pass

    def option_end(self):
        """Skip one '+' option up to the next option or the end of the statement."""
        while self.peek() not in ("+", ";"):
            self.take()


def read_def(path) -> Placement:
    cursor = _Cursor(path)
    placement = Placement(str(path))
    found = set()
    while True:
        token = cursor.take()
        if token == "END":
            word = cursor.take()
            if word != "DESIGN":
                raise cursor.fail(f"END {word} outside its section")
            break
        found.add(token)
        if token == "UNITS":
            for word in ("DISTANCE", "MICRONS"):
                cursor.expect(word)
            placement.units = cursor.number("UNITS")
            cursor.expect(";")
        elif token == "DIEAREA":
            points = [cursor.point()]
            while cursor.peek() == "(":
                points.append(cursor.point())
            cursor.expect(";")
            if len(points) < 2:
                raise cursor.fail("DIEAREA needs two points")
            xs, ys = [x for x, _ in points], [y for _, y in points]
            placement.die = (min(xs), min(ys), max(xs), max(ys))
        elif token == "ROW":
            placement.rows.append(_row(cursor))
        elif token == "COMPONENTS":
            placement.components = _section(cursor, token, _component)
        elif token == "SPECIALNETS":
            for wires in _section(cursor, token, _special_net):
                placement.wires.extend(wires)
        elif token in SECTIONS:
            while not (cursor.take() == "END" and cursor.peek() == token):
                pass
            cursor.take()
        elif token in STATEMENTS:
            cursor.statement_end()
        else:
            raise cursor.fail(f"unknown statement {token}")

    if cursor.index != len(cursor.items):
        raise cursor.fail("text after END DESIGN")
    for needed in ("UNITS", "DIEAREA", "ROW", "COMPONENTS", "SPECIALNETS"):
        if needed not in found:
            raise RailError(f"{path}: no {needed} section")
    return _in_microns(placement)


def _section(cursor: _Cursor, name: str, reader) -> list:
    count = cursor.number(f"{name} count")
    cursor.expect(";")
    items = []
    while cursor.peek() == "-":
        cursor.take()
        items.append(reader(cursor))
    cursor.expect("END")
    cursor.expect(name)
    if len(items) != count:
        raise cursor.fail(f"{name} declares {count:.0f} entries and holds {len(items)}")
    return items


def _row(cursor: _Cursor) -> tuple:
    name, site = cursor.take(), cursor.take()
    x, y = cursor.number("ROW x"), cursor.number("ROW y")
    orientation = cursor.take()
    if orientation not in ORIENTATIONS:
        raise cursor.fail(f"ROW {name}: orientation {orientation}")
    count, step = 1.0, 0.0
    if cursor.peek() == "DO":
        cursor.take()
        count = cursor.number("ROW DO")
        cursor.expect("BY")
        if cursor.number("ROW BY") != 1:
            raise cursor.fail(f"ROW {name}: a row must be one site high")
        if cursor.peek() == "STEP":
            cursor.take()
            step = cursor.number("ROW STEP")
            cursor.number("ROW STEP")
    cursor.statement_end()
    return (name, site, x, y, orientation, count, step)


def _component(cursor: _Cursor) -> tuple:
    name, cell = cursor.take(), cursor.take()
    place = None
    while cursor.peek() == "+":
        cursor.take()
        keyword = cursor.take()
        if keyword in ("PLACED", "FIXED", "COVER"):
            x, y = cursor.point()
            orientation = cursor.take()
            if orientation not in ORIENTATIONS:
                raise cursor.fail(f"component {name}: orientation {orientation}")
            place = (x, y, orientation)
        cursor.option_end()
    cursor.expect(";")
    if place is None:
        raise cursor.fail(f"component {name} is not placed")
    return (name, cell, *place)


def _special_net(cursor: _Cursor) -> list:
    net = cursor.take()
    wires = []
    while cursor.peek() not in ("+", ";"):
        if cursor.take() == "(":
            while cursor.take() != ")":
                pass
    while cursor.peek() == "+":
        cursor.take()
        keyword = cursor.take()
        if keyword in WIRING:
            if keyword == "SHIELD":
                cursor.take()
            _wiring(cursor, net, wires)
        else:
            cursor.option_end()
    cursor.expect(";")
    return wires


def _wiring(cursor: _Cursor, net: str, wires: list):
    while True:
        layer = cursor.take()
        width = cursor.number(f"{net} {layer} width")
        previous = None
        while True:
            token = cursor.peek()
            if token == "+" and cursor.peek(1) in ("SHAPE", "STYLE", "MASK"):
                cursor.take(), cursor.take(), cursor.take()
            elif token in ("+", ";"):
                return
            elif token == "NEW":
                cursor.take()
                break
            elif token == "(":
                point = cursor.point(previous)
                if previous is not None and width > 0:
                    wires.append((net, layer, width, previous, point))
                previous = point
            elif previous is None:
                raise cursor.fail(f"{net}: {token} before the first point of a {layer} wire")
            else:
                # a via at the last point, with its orientation or array
                cursor.take()
                if cursor.peek() in ORIENTATIONS:
                    cursor.take()
                if cursor.peek() == "DO":
                    for word in ("DO", "", "BY", "", "STEP", "", ""):
                        if word:
                            cursor.expect(word)
                        else:
                            cursor.number("via array")


def _in_microns(placement: Placement) -> Placement:
    if not placement.units > 0:
        raise RailError(f"{placement.path}: UNITS DISTANCE MICRONS must be positive")
    scale = placement.units

    def um(value: float) -> float:
        return round(value / scale, 6)

    placement.die = tuple(um(value) for value in placement.die)
    placement.rows = [Row(name, um(x), um(y), orientation, um(x + count * step) if step else um(x) + SITE_UM)
                      for name, site, x, y, orientation, count, step in placement.rows
                      if site == "drecl_site"]
    placement.components = [Component(name, cell, um(x), um(y), orientation)
                            for name, cell, x, y, orientation in placement.components]
    placement.wires = [Wire(net, layer, um(width), (um(start[0]), um(start[1])), (um(end[0]), um(end[1])))
                       for net, layer, width, start, end in placement.wires]
    if not placement.rows:
        raise RailError(f"{placement.path}: no ROW of site drecl_site")
    return placement


# ------------------------------------------------------------------------------
# rails
# ------------------------------------------------------------------------------
class Placed(NamedTuple):
    name:  str
    cell:  Cell
    row:   str
    start: float
    end:   float


class Piece(NamedTuple):
    """A stretch of rail with one metal cross-section and one load per um."""
    start:       float
    end:         float
    conductance: float
    limit_ma:    float
    layer:       str
    load:        float


@dataclass
class Rail:
    net:    str
    y:      float
    rows:   tuple
    shared: bool
    cells:  list
    pieces: list
    straps: list

    @property
    def label(self) -> str:
        return f"{self.net} {'/'.join(self.rows)}"


def _row_of(component: Component, cell: Cell, rows: list, path: str) -> Row:
    for row in rows:
        if (abs(row.y - component.y) < EPSILON_UM and row.x - EPSILON_UM <= component.x
                and component.x + cell.width <= row.end + EPSILON_UM):
            return row
    raise RailError(f"{path}: component {component.name} at ({component.x}, {component.y}) lies in no row")


def place_cells(placement: Placement, library: dict) -> list:
    """Each component with its row and span; refuses overlaps and orientations that disagree with
    the row."""
    placed = []
    for component in placement.components:
        cell = library[component.cell]
        row = _row_of(component, cell, placement.rows, placement.path)
        flipped = component.orientation in FLIPPED
        if component.orientation not in FLIPPED + UPRIGHT or flipped != (row.orientation in FLIPPED):
            raise RailError(f"{placement.path}: component {component.name} is placed {component.orientation} "
                            f"in row {row.name} of orientation {row.orientation}")
        x0, y0, x1, y1 = placement.die
        if not (x0 <= component.x and component.x + cell.width <= x1 + EPSILON_UM
                and y0 <= component.y and component.y + cell.height <= y1 + EPSILON_UM):
            raise RailError(f"{placement.path}: component {component.name} lies outside DIEAREA")
        placed.append(Placed(component.name, cell, row.name, component.x, component.x + cell.width))

    by_row = {}
    for item in placed:
        by_row.setdefault(item.row, []).append(item)
    for items in by_row.values():
        items.sort(key=lambda item: item.start)
        for left, right in zip(items, items[1:]):
            if right.start < left.end - EPSILON_UM:
                raise RailError(f"{placement.path}: components {left.name} and {right.name} overlap")
    return placed


def _union(intervals: list) -> float:
    total, reach = 0.0, -math.inf
    for low, high in sorted(intervals):
        if high > reach:
            total += high - max(low, reach)
            reach = high
    return total


def build_rails(placement: Placement, library: dict, technology: dict) -> list:
    """One rail for each supply edge of the rows. A shared edge carries both rows' rails; horizontal
    Metal1 and Metal2 wires of the net in SPECIALNETS (followpins) count where they overlap the rail."""
    placed = place_cells(placement, library)
    sides = {}
    for item, component in zip(placed, placement.components):
        bottom, top = component.y, component.y + item.cell.height
        lower, upper = ("VCC", "VEE") if component.orientation in FLIPPED else ("VEE", "VCC")
        for net, edge, band in ((lower, bottom, (bottom, bottom + RAIL_UM)), (upper, top, (top - RAIL_UM, top))):
            key = round(edge, 4)
            known = sides.setdefault(key, {"net": net, "bands": {}})
            if known["net"] != net:
                raise RailError(f"{placement.path}: VCC and VEE rails meet at y = {edge:.2f} um")
            known["bands"].setdefault(band, []).append(item)

    rails = []
    for y, side in sorted(sides.items()):
        net, bands = side["net"], side["bands"]
        low, high = min(band[0] for band in bands), max(band[1] for band in bands)
        cells = [item for band in bands.values() for item in band]
        rows = tuple(row.name for row in placement.rows if row.name in {item.row for item in cells})
        wires = {layer: [(min(wire.start[0], wire.end[0]), max(wire.start[0], wire.end[0]),
                          max(low, wire.start[1] - wire.width / 2), min(high, wire.start[1] + wire.width / 2))
                         for wire in placement.wires
                         if wire.net == net and wire.layer == layer and abs(wire.start[1] - wire.end[1]) < EPSILON_UM
                         and wire.start[1] - wire.width / 2 < high and wire.start[1] + wire.width / 2 > low]
                 for layer in RAIL_LAYERS}
        straps = sorted({wire.start[0] for wire in placement.wires
                         if wire.net == net and wire.layer == STRAP_LAYER
                         and abs(wire.start[0] - wire.end[0]) < EPSILON_UM
                         and min(wire.start[1], wire.end[1]) < high and max(wire.start[1], wire.end[1]) > low})
        edges = {item.start for item in cells} | {item.end for item in cells} | set(straps)
        edges |= {value for layer in RAIL_LAYERS for wire in wires[layer] for value in wire[:2]}
        edges = sorted(edges)

        pieces = []
        for start, end in zip(edges, edges[1:]):
            if end - start < EPSILON_UM:
                continue
            middle = (start + end) / 2
            widths = {}
            for layer in RAIL_LAYERS:
                spans = [band for band, items in bands.items()
                         if any(item.start < middle < item.end for item in items)]
                spans += [(y0, y1) for x0, x1, y0, y1 in wires[layer] if x0 < middle < x1]
                widths[layer] = _union(spans)
            load = sum(item.cell.current_ma / item.cell.width for item in cells if item.start < middle < item.end)
            pieces.append(_piece(start, end, widths, load, technology))
        rails.append(Rail(net, y, rows, len(bands) > 1, cells, pieces, straps))
    return rails


def _piece(start: float, end: float, widths: dict, load: float, technology: dict) -> Piece:
    """Each layer takes its share w / R of the current, so a layer meets its limit J w at
    I = J R g, where g is the rail's conductance per um."""
    conductance = sum(widths[name] / technology[name].ohm_per_square for name in widths)
    limits = {name: technology[name].limit_ma_per_um * technology[name].ohm_per_square * conductance
              for name in widths if widths[name] > EPSILON_UM}
    layer = min(limits, key=limits.get) if limits else ""
    return Piece(start, end, conductance, limits.get(layer, 0.0), layer, load)


# ------------------------------------------------------------------------------
# segments
# ------------------------------------------------------------------------------
# Each cell draws its supply current evenly along its width. A strap holds the rail at its centre
# line, which ignores the 1.6 um of its via array and so errs on the long side.
@dataclass
class Segment:
    """Current and drop along one stretch of rail between two straps, or beyond the last strap.
    Current is positive along +x; drop is the rail's distance from the strap potential (VCC
    below it, VEE above it)."""
    rail:       Rail
    start:      float
    end:        float
    open_end:   str
    states:     list = field(default_factory=list)
    current_ma: float = 0.0
    limit_ma:   float = math.inf
    layer:      str = ""
    current_x:  float = 0.0
    drop_mv:    float = 0.0
    drop_x:     float = 0.0

    @property
    def ratio(self) -> float:
        return self.current_ma / self.limit_ma

    def drop_range(self, start: float, end: float):
        """Least and greatest drop over [start, end], or None when the span misses the segment."""
        values = []
        for piece, current, drop in self.states:
            low, high = max(start, piece.start), min(end, piece.end)
            if low > high + EPSILON_UM:
                continue
            resistance = 1 / piece.conductance
            offsets = [low - piece.start, high - piece.start]
            if piece.load > 0 and low - piece.start < current / piece.load < high - piece.start:
                offsets.append(current / piece.load)
            values += [drop + resistance * (current * t - piece.load * t * t / 2) for t in offsets]
        return (min(values), max(values)) if values else None


def solve(rail: Rail, pieces: list, open_end: str = "") -> Segment:
    """Pieces in order from left to right; open_end is 'left' or 'right' for a rail end fed from one
    strap, or empty when a strap feeds each end."""
    load = resistance = moment = 0.0
    for piece in pieces:
        length = piece.end - piece.start
        moment += (load * length + piece.load * length * length / 2) / piece.conductance
        resistance += length / piece.conductance
        load += piece.load * length
    if open_end == "left":
        current, drop = 0.0, moment
    elif open_end == "right":
        current, drop = load, 0.0
    else:
        current, drop = moment / resistance, 0.0

    segment = Segment(rail, pieces[0].start, pieces[-1].end, open_end, limit_ma=pieces[0].limit_ma,
                      layer=pieces[0].layer, current_x=pieces[0].start)
    for piece in pieces:
        length = piece.end - piece.start
        resistance = 1 / piece.conductance
        segment.states.append((piece, current, drop))
        after = current - piece.load * length
        for x, value in ((piece.start, current), (piece.end, after)):
            if abs(value) / piece.limit_ma > segment.ratio + RATIO_NOISE:
                segment.current_ma, segment.limit_ma, segment.layer, segment.current_x = (
                    abs(value), piece.limit_ma, piece.layer, x)
        peaks = [(0.0, drop), (length, drop + resistance * (current * length - piece.load * length ** 2 / 2))]
        if piece.load > 0 and 0 < current / piece.load < length:
            t = current / piece.load
            peaks.append((t, drop + resistance * (current * t - piece.load * t * t / 2)))
        for t, value in peaks:
            if value > segment.drop_mv + DROP_NOISE_MV:
                segment.drop_mv, segment.drop_x = value, piece.start + t
        current, drop = after, peaks[1][1]
    return segment


def segments_of(rail: Rail) -> tuple:
    """The segments of each stretch of connected metal, and the stretches that carry load but reach
    no strap."""
    islands, island = [], []
    for piece in rail.pieces:
        if piece.conductance <= 0 or (island and piece.start > island[-1].end + EPSILON_UM):
            if island:
                islands.append(island)
            island = []
        if piece.conductance > 0:
            island.append(piece)
    if island:
        islands.append(island)

    segments, unfed = [], []
    for pieces in islands:
        start, end = pieces[0].start, pieces[-1].end
        straps = [x for x in rail.straps if start - EPSILON_UM <= x <= end + EPSILON_UM]
        if not straps:
            if any(piece.load > 0 for piece in pieces):
                unfed.append((start, end))
            continue
        bounds = [start] + straps + [end]
        for index, (low, high) in enumerate(zip(bounds, bounds[1:])):
            part = [piece for piece in pieces if piece.start >= low - EPSILON_UM and piece.end <= high + EPSILON_UM]
            if high - low < EPSILON_UM or not part:
                continue
            open_end = "left" if index == 0 else "right" if index == len(bounds) - 2 else ""
            segments.append(solve(rail, part, open_end))
    return segments, unfed


def worst_segment(segments: list):
    """The segment nearest its limit; on a tie the first."""
    worst = None
    for segment in segments:
        if worst is None or segment.ratio > worst.ratio:
            worst = segment
    return worst


def worst_drop(segments: list):
    worst = None
    for segment in segments:
        if worst is None or segment.drop_mv > worst.drop_mv:
            worst = segment
    return worst


# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------
class Difference(NamedTuple):
    value_mv: float
    tail:     str
    bias:     str


@dataclass
class Report:
    path:       str
    rails:      list
    segments:   list
    cells:      list
    violations: list
    segment:    Segment | None
    drop:       Segment | None
    difference: Difference | None

    @property
    def passed(self) -> bool:
        return not self.violations


def vee_difference(cells: list, ranges: dict) -> Difference | None:
    """Greatest VEE difference between a bias cell and a cell with a tail, over every point of
    both cells' spans."""
    worst = None
    biases = [item for item in cells if item.cell.bias and item.name in ranges]
    tails = [item for item in cells if item.cell.tail and item.name in ranges]
    for tail in tails:
        for source in biases:
            (tail_low, tail_high), (bias_low, bias_high) = ranges[tail.name], ranges[source.name]
            value = max(tail_high - bias_low, bias_high - tail_low)
            if worst is None or value > worst.value_mv:
                worst = Difference(value, tail.name, source.name)
    return worst


def check(path, cells: Path = CELLS, lefs: Path = CELL_LEFS, technology: Path = TECHNOLOGY) -> Report:
    layers = read_technology(technology)
    placement = read_def(path)
    library = {}
    for component in placement.components:
        if component.cell not in library:
            library[component.cell] = load_cell(component.cell, cells, lefs)
    if not any(cell.bias for cell in library.values()):
        raise RailError(f"{path}: no bias cell, so the VEE difference cannot be judged")
    if not any(cell.tail for cell in library.values()):
        raise RailError(f"{path}: no cell with a tail, so the VEE difference cannot be judged")

    rails = build_rails(placement, library, layers)
    segments, violations, ranges = [], [], {}
    for rail in rails:
        found, unfed = segments_of(rail)
        segments += found
        for start, end in unfed:
            violations.append(f"{rail.label} at y {rail.y:.2f} um, x {start:.2f} to {end:.2f} um: no strap")
        for segment in found:
            if segment.ratio > 1:
                violations.append(f"{rail.label} x {segment.start:.2f} to {segment.end:.2f} um carries "
                                  f"{segment.current_ma:.3f} mA over its {segment.layer} limit "
                                  f"{segment.limit_ma:.3f} mA")
        if rail.net == "VEE":
            for item in rail.cells:
                spans = [segment.drop_range(item.start, item.end) for segment in found]
                spans = [span for span in spans if span]
                if spans:
                    ranges[item.name] = (min(low for low, _ in spans), max(high for _, high in spans))

    cells_placed = [item for rail in rails if rail.net == "VEE" for item in rail.cells]
    difference = vee_difference(cells_placed, ranges)
    if difference and difference.value_mv > VEE_LIMIT_MV:
        violations.append(f"VEE difference {difference.value_mv:.3f} mV between {difference.bias} and "
                          f"{difference.tail} over {VEE_LIMIT_MV:.1f} mV")
    return Report(str(path), rails, segments, cells_placed, violations, worst_segment(segments),
                  worst_drop(segments), difference)


def describe(report: Report) -> str:
    current = sum(item.cell.current_ma for item in report.cells)
    lines = [f"{report.path}: {len(report.rails)} rails, {len(report.segments)} segments, "
             f"{len(report.cells)} cells drawing {current:.2f} mA"]
    segment, drop, difference = report.segment, report.drop, report.difference
    if segment:
        lines.append(f"worst segment   {segment.rail.label} x {segment.start:.2f} to {segment.end:.2f} um: "
                     f"{segment.current_ma:.3f} mA, limit {segment.limit_ma:.3f} mA ({segment.layer}), "
                     f"{100 * segment.ratio:.0f} %")
    if drop:
        lines.append(f"worst drop      {drop.rail.label} at x {drop.drop_x:.2f} um: {drop.drop_mv:.3f} mV")
    if difference:
        lines.append(f"VEE difference  {difference.bias} to {difference.tail}: {difference.value_mv:.3f} mV, "
                     f"limit {VEE_LIMIT_MV:.1f} mV")
    lines += [f"violation       {violation}" for violation in report.violations]
    lines.append("rails: " + ("pass" if report.passed else "FAIL"))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# strap pitch
# ------------------------------------------------------------------------------
MAX_SITES = 100000


class Pitch(NamedTuple):
    pitch_um:   float
    cell:       str
    density:    float
    current_ma: float
    limit_ma:   float
    layer:      str
    drop_mv:    float


def pitch_for(density: float, technology: dict, cell: str = "") -> Pitch:
    """Largest strap pitch on the site grid that keeps a lone rail, loaded evenly with density mA/um
    and fed at both ends, under the kit's limit and under 5 mV of drop. A rail end of half the pitch
    fed from one strap carries the same current and drop, and a shared rail carries twice the current
    on twice the metal."""
    if not density > 0:
        raise RailError(f"{cell or 'the cells'}: no supply current, so no strap pitch follows from it")
    widths = {name: RAIL_UM for name in RAIL_LAYERS}
    rail = Rail("VEE", 0.0, (), False, [], [], [])

    def judged(sites: int) -> Segment:
        piece = _piece(0.0, sites * SITE_UM, widths, density, technology)
        return solve(rail, [piece])

    sites = 0
    while sites < MAX_SITES:
        trial = judged(sites + 1)
        if trial.ratio > 1 or trial.drop_mv > VEE_LIMIT_MV:
            break
        sites += 1
    if sites == 0:
        raise RailError(f"{cell}: a rail one site long is already over its limit")
    best = judged(sites)
    return Pitch(round(sites * SITE_UM, 4), cell, density, best.current_ma, best.limit_ma, best.layer, best.drop_mv)


def strap_pitch(block_path, cells: Path = CELLS, lefs: Path = CELL_LEFS, technology: Path = TECHNOLOGY) -> Pitch:
    from drecl import block

    names = block.cells_used(block.load_block(block_path))
    library = [load_cell(name, cells, lefs) for name in names]
    densest = max(library, key=lambda cell: cell.current_ma / cell.width)
    return pitch_for(densest.current_ma / densest.width, read_technology(technology), densest.name)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def command(targets: list, cells: Path = CELLS, lefs: Path = CELL_LEFS, technology: Path = TECHNOLOGY) -> int:
    import sys

    try:
        if targets[0] == "pitch":
            if len(targets) != 2:
                print("rails pitch: expected one block YAML", file=sys.stderr)
                return 2
            pitch = strap_pitch(targets[1], cells, lefs, technology)
            print(f"{pitch.pitch_um:.2f}")
            print(f"{targets[1]}: strap pitch {pitch.pitch_um:.2f} um for {pitch.cell} at {pitch.density:.5f} mA/um: "
                  f"{pitch.current_ma:.3f} mA against {pitch.limit_ma:.3f} mA ({pitch.layer}), "
                  f"drop {pitch.drop_mv:.3f} mV; a row end reaches at most {pitch.pitch_um / 2:.2f} um past "
                  f"its last strap", file=sys.stderr)
            return 0
        if len(targets) != 1:
            print("rails: expected one DEF file, or: pitch BLOCK", file=sys.stderr)
            return 2
        report = check(targets[0], cells, lefs, technology)
    except SpecError as error:
        print(error, file=sys.stderr)
        return 2
    print(describe(report))
    return 0 if report.passed else 1
