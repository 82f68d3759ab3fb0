# ------------------------------------------------------------------------------
# test_hardening.py : hardening deck on drawn cases and cells
# ------------------------------------------------------------------------------
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from drecl import devices, hardening
from drecl.build import build_cell
from drecl.canvas import Box
from drecl.slice import TAP_UM
from drecl.spec import load_spec
from drecl.topologies import topology
from drecl.topologies.stage import Pair, pair_resistors, stage_devices

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hardening"
RULES = {"pair_spacing_um": 2.5, "storage_spacing_um": 4.0, "ring": "required", "orientation": "required"}
DRAWN = ["drecl_buf_x1", "drecl_mux2_x1", "drecl_latch_x1", "drecl_div2_x1"]

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Substrate": (40, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
}
NPN   = devices.npn13g2_params(1)

# npn13G2 at Nx = 1 about its origin: TRANS and the Metal1 strips of collector and base
TRANS     = Box(-2.45, -2.43, 2.45, 2.88)
COLLECTOR = Box(-0.925, 1.01, 0.925, 1.25)
BASE      = Box(-0.975, -1.26, 0.975, -1.02)


# ------------------------------------------------------------------------------
# drawn cases
# ------------------------------------------------------------------------------
class Sketch:
    """A case of kit device cells and drawn boxes, taking the calls that the generator makes on a canvas."""

    def __init__(self, name: str = "drecl_case"):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def place(self, pcell: str, params: dict, x: float, y: float, name: str = "", rotation: int = 0,
              mirror: bool = False):
        path = devices.device_gds(pcell, params)
        if self.layout.cell(path.stem) is None:
            self.layout.read(str(path))
        cell = self.layout.cell(path.stem)
        self.top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DCplxTrans(1, rotation, mirror, x, y)))

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(x0, y0, x1, y1))
        return Box(x0, y0, x1, y1)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path

    @classmethod
    def of(cls, canvas) -> "Sketch":
        """A generated cell, written without gdsfactory."""
        sketch = cls(canvas.name)
        for placement in canvas.devices:
            sketch.place(placement.pcell, placement.params, placement.x, placement.y)
        for layer, box in canvas.shapes:
            if layer.endswith("drawing"):
                sketch.rect(layer.removesuffix("drawing"), box.x0, box.y0, box.x1, box.y1)
        return sketch


def ring(sketch: Sketch, outer: Box, activ_gap: float = 0.0, metal_gap: float = 0.0):
    """A ptap1 ring under a Metal1 ring, as the generator draws it, but with its right side in two strips.
    The strips may leave a gap in Activ and the Metal1 over them a gap of its own."""
    side, inset = TAP_UM, 0.14
    inner = Box(outer.x0 + side, outer.y0 + side, outer.x1 - side, outer.y1 - side)
    lower = round(inner.height / 2, 2)
    split = inner.y0 + lower
    sketch.place("ptap1", devices.tap_params(outer.width, side), outer.x0, outer.y0)
    sketch.place("ptap1", devices.tap_params(outer.width, side), outer.x0, inner.y1)
    sketch.place("ptap1", devices.tap_params(side, inner.height), outer.x0, inner.y0)
    sketch.place("ptap1", devices.tap_params(side, lower), inner.x1, inner.y0)
    sketch.place("ptap1", devices.tap_params(side, round(inner.height - lower - activ_gap, 3)), inner.x1,
                 split + activ_gap)
    sketch.rect("Metal1", outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, outer.y0 + side - inset)
    sketch.rect("Metal1", outer.x0 + inset, outer.y1 - side + inset, outer.x1 - inset, outer.y1 - inset)
    sketch.rect("Metal1", outer.x0 + inset, outer.y0 + inset, outer.x0 + side - inset, outer.y1 - inset)
    sketch.rect("Metal1", outer.x1 - side + inset, outer.y0 + inset, outer.x1 - inset, split)
    sketch.rect("Metal1", outer.x1 - side + inset, split + metal_gap, outer.x1 - inset, outer.y1 - inset)


def around(left: float, right: float) -> Box:
    return Box(left - 4.8, -4.8, right + 4.8, 6.4)


def pair(sketch: Sketch, left: float, spacing: float, rotation: int = 0, mirror: bool = False, ringed=True,
         **gaps) -> float:
    """Two npn13G2 whose TRANS shapes are spacing apart, emitters joined on Metal2; returns the right device's x."""
    right = round(left + TRANS.width + spacing, 4)
    sketch.place("npn13G2", NPN, left, 0.0)
    sketch.place("npn13G2", NPN, right, 0.0, rotation=rotation, mirror=mirror)
    sketch.rect("Metal2", left + 0.5, -0.3, right - 0.5, 0.3)
    if ringed:
        ring(sketch, around(left, right), **gaps)
    return right


def storage_pair(sketch: Sketch, left: float, spacing: float) -> float:
    """A cross-coupled pair with joined emitters: each base reaches the other's collector around the top."""
    right = pair(sketch, left, spacing)
    for collector_x, base_x, level in ((left - 2.0, right + 2.0, 4.6), (right + 3.0, left - 3.0, 5.4)):
        device_x = left if collector_x < left else right
        other_x = right if device_x == left else left
        sketch.rect("Metal1", min(collector_x, device_x) - 0.2, COLLECTOR.y0, max(collector_x, device_x) + 0.2,
                    COLLECTOR.y1)
        sketch.rect("Metal1", min(base_x, other_x) - 0.2, BASE.y0, max(base_x, other_x) + 0.2, BASE.y1)
        for x, y in ((collector_x, COLLECTOR.cy), (base_x, BASE.cy)):
            sketch.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            sketch.rect("Metal2", x - 0.15, y - 0.15, x + 0.15, level + 0.15)
        sketch.rect("Metal2", min(collector_x, base_x) - 0.15, level - 0.15, max(collector_x, base_x) + 0.15,
                    level + 0.15)
    return right


def degenerated_pair(sketch: Sketch, to_substrate: bool = False):
    """The generator's pair with an emitter resistor on each device, its common node free or tied to the ring."""
    found = stage_devices(load_spec(ROOT / "cells" / "drecl_buf_x1.yaml"))
    left, right = 0.0, 13.1
    for x in (left, right):
        sketch.place("npn13G2", NPN, x, 0.0)
    centre, common_y = pair_resistors(sketch, found, Pair(("Q1", "Q2"), ("A", "A_N"), ("Y_N", "Y"), "E"),
                                      (left, right), 0.0)
    outer = around(left, right)
    ring(sketch, outer)
    if to_substrate:
        sketch.rect("Metal1", centre - 0.15, outer.y0 + 0.2, centre + 0.15, common_y)


def side_by_side(builder, spacings: list):
    def draw(sketch: Sketch):
        left = 0.0
        for spacing in spacings:
            left = builder(sketch, left, spacing) + 13.0
    return draw


def shared_ring(sketch: Sketch):
    first = pair(sketch, 0.0, 3.0, ringed=False)
    last = pair(sketch, first + 8.0, 3.0, ringed=False)
    ring(sketch, around(0.0, last))


DECK_CASES = {
    "pair_at_rule":            (lambda sketch: pair(sketch, 0.0, 2.5), {}),
    "pair_under_rule":         (lambda sketch: pair(sketch, 0.0, 2.49), {}),
    "pairs_narrow_first":      (side_by_side(pair, [2.6, 3.1]), {"pair_spacing_um": 2.8}),
    "pairs_narrow_last":       (side_by_side(pair, [3.1, 2.6]), {"pair_spacing_um": 2.8}),
    "ring_gap_in_both":        (lambda sketch: pair(sketch, 0.0, 3.0, activ_gap=0.005, metal_gap=0.005), {}),
    "ring_gap_in_activ":       (lambda sketch: pair(sketch, 0.0, 3.0, activ_gap=0.005), {}),
    "ring_gap_in_metal1":      (lambda sketch: pair(sketch, 0.0, 3.0, metal_gap=0.005), {}),
    "ring_shared":             (shared_ring, {}),
    "unringed":                (lambda sketch: pair(sketch, 0.0, 3.0, ringed=False), {}),
    "rotated_180":             (lambda sketch: pair(sketch, 0.0, 3.0, rotation=180), {}),
    "rotated_90":              (lambda sketch: pair(sketch, 0.0, 3.0, rotation=90), {}),
    "mirrored":                (lambda sketch: pair(sketch, 0.0, 3.0, mirror=True), {}),
    "storage_at_rule":         (lambda sketch: storage_pair(sketch, 0.0, 4.0), {}),
    "storage_under_rule":      (lambda sketch: storage_pair(sketch, 0.0, 3.99), {}),
    "storages_narrow_first":   (side_by_side(storage_pair, [4.1, 4.3]), {"storage_spacing_um": 4.2}),
    "storages_narrow_last":    (side_by_side(storage_pair, [4.3, 4.1]), {"storage_spacing_um": 4.2}),
    "degenerated":             (degenerated_pair, {}),
    "degenerated_to_substrate": (lambda sketch: degenerated_pair(sketch, to_substrate=True), {}),
}


def run_all(jobs: dict) -> dict:
    """Figures of each (gds, rules) job, or the error that it raised. Jobs run in parallel, because every
    start of klayout takes seconds."""
    def run(job):
        gds, rules = job
        try:
            return hardening.run_deck(gds, gds.with_suffix(".lyrdb"), **rules)[0]
        except hardening.HardeningError as error:
            return error
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        futures = {name: pool.submit(run, job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def figures_of(jobs: dict) -> dict:
    results = run_all(jobs)
    failed = [f"{name}: {result}" for name, result in results.items() if isinstance(result, Exception)]
    if failed:
        pytest.fail("\n".join(failed))
    return results


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hardening")
    jobs = {}
    for name, (builder, rules) in DECK_CASES.items():
        sketch = Sketch()
        builder(sketch)
        jobs[name] = (sketch.write(folder / f"{name}.gds"), dict(RULES, **rules))
    return figures_of(jobs)


def test_the_drawn_device_is_the_kit_pcell():
    found = devices.geometry("npn13G2", NPN)
    assert (found["trans"], found["pins"]["C"], found["pins"]["B"]) == (TRANS, COLLECTOR, BASE)


# ------------------------------------------------------------------------------
# pair spacing
# ------------------------------------------------------------------------------
def test_a_pair_at_the_spacing_rule_passes(deck):
    figures = deck["pair_at_rule"]
    assert figures["pairs_found"] == 1
    assert figures["pair_spacing_least_um"] == pytest.approx(2.5)
    assert figures["pair_spacing_violations"] == 0
    assert figures["ring_violations"] == 0
    assert figures["orientation_violations"] == 0


def test_a_pair_just_under_the_spacing_rule_fails(deck):
    assert deck["pair_under_rule"]["pair_spacing_least_um"] == pytest.approx(2.49)
    assert deck["pair_under_rule"]["pair_spacing_violations"] == 1


@pytest.mark.parametrize("name", ["pairs_narrow_first", "pairs_narrow_last"])
def test_the_least_pair_spacing_is_found_in_either_order(deck, name):
    assert deck[name]["pairs_found"] == 2
    assert deck[name]["pair_spacing_least_um"] == pytest.approx(2.6)
    assert deck[name]["pair_spacing_violations"] == 1


# ------------------------------------------------------------------------------
# rings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ring_gap_in_both", "ring_gap_in_activ", "ring_gap_in_metal1", "unringed"])
def test_a_ring_open_by_one_grid_step_or_missing_fails(deck, name):
    assert deck[name]["pairs_found"] == 1
    assert deck[name]["ring_violations"] == 1


def test_a_ring_holding_a_device_of_another_pair_fails_both(deck):
    assert deck["ring_shared"]["pairs_found"] == 2
    assert deck["ring_shared"]["ring_violations"] == 2


# ------------------------------------------------------------------------------
# orientation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["rotated_180", "rotated_90", "mirrored"])
def test_a_pair_device_turned_or_mirrored_fails(deck, name):
    assert deck[name]["pairs_found"] == 1
    assert deck[name]["orientation_violations"] == 1


# ------------------------------------------------------------------------------
# storage pairs
# ------------------------------------------------------------------------------
def test_a_storage_pair_at_the_storage_rule_passes(deck):
    figures = deck["storage_at_rule"]
    assert (figures["pairs_found"], figures["storage_pairs_found"]) == (1, 1)
    assert figures["storage_spacing_least_um"] == pytest.approx(4.0)
    assert figures["storage_spacing_violations"] == 0
    assert figures["pair_spacing_violations"] == 0


def test_a_storage_pair_just_under_the_storage_rule_fails(deck):
    assert deck["storage_under_rule"]["storage_spacing_least_um"] == pytest.approx(3.99)
    assert deck["storage_under_rule"]["storage_spacing_violations"] == 1


@pytest.mark.parametrize("name", ["storages_narrow_first", "storages_narrow_last"])
def test_the_least_storage_spacing_is_found_in_either_order(deck, name):
    assert deck[name]["storage_pairs_found"] == 2
    assert deck[name]["storage_spacing_least_um"] == pytest.approx(4.1)
    assert deck[name]["storage_spacing_violations"] == 1


# ------------------------------------------------------------------------------
# pairs through emitter resistors
# ------------------------------------------------------------------------------
def test_a_pair_is_found_through_one_emitter_resistor_each(deck):
    assert deck["degenerated"]["pairs_found"] == 1
    assert deck["degenerated"]["ring_violations"] == 0


def test_emitter_resistors_to_the_substrate_make_no_pair(deck):
    assert deck["degenerated_to_substrate"]["hbts_found"] == 2
    assert deck["degenerated_to_substrate"]["pairs_found"] == 0


# ------------------------------------------------------------------------------
# drawn cells
# ------------------------------------------------------------------------------
def cell_spec(name: str, **rules):
    spec = load_spec(ROOT / "cells" / f"{name}.yaml")
    return spec.model_copy(update={"hardening": spec.hardening.model_copy(update=rules)}) if rules else spec


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Every drawn cell, and a divide-by-2 drawn with its hold pairs 3.9 um apart, judged at the YAML's rules."""
    folder = tmp_path_factory.mktemp("cells")
    jobs = {}
    specs = {name: cell_spec(name) for name in DRAWN}
    specs["div2_hold_at_3.9"] = cell_spec("drecl_div2_x1", storage_spacing_um=3.7)
    for name, spec in specs.items():
        gds = Sketch.of(topology(spec.topology).layout(spec)).write(folder / f"{name}.gds")
        jobs[name] = (gds, RULES)
    return figures_of(jobs)


@pytest.mark.parametrize("name", DRAWN)
def test_every_drawn_cell_meets_the_rules_with_the_pairs_of_its_schematic(cells, name):
    spec = load_spec(ROOT / "cells" / f"{name}.yaml")
    pairs, storage = hardening.pairs_of(topology(spec.topology).schematic(spec))
    figures = cells[name]
    assert (figures["pairs_found"], figures["storage_pairs_found"]) == (len(pairs), len(storage))
    for rule in ("ring", "pair_spacing", "orientation", "storage_spacing"):
        assert figures[f"{rule}_violations"] == 0


def test_a_divider_with_its_hold_pairs_at_3_9_um_fails(cells):
    figures = cells["div2_hold_at_3.9"]
    assert figures["storage_pairs_found"] == 2
    assert figures["storage_spacing_least_um"] == pytest.approx(3.9)
    assert figures["storage_spacing_violations"] == 2


def test_the_buffer_pair_spacing_matches_the_generator_coordinates(tmp_path):
    # The buffer's pitch is set by its two emitter resistors, not by the rule: 2 x (3.35 um half outline
    # + 0.5 um gap + 2.4 um resistor) + 0.6 um between them is 13.1 um, less 4.9 um of TRANS, 8.2 um.
    spec = load_spec(ROOT / "cells" / "drecl_buf_x1.yaml")
    canvas = topology("buffer").layout(spec)
    placed = {placement.name: placement.x for placement in canvas.devices}
    trans = devices.geometry("npn13G2", NPN)["trans"]
    hand = (placed["q2"] + trans.x0) - (placed["q1"] + trans.x1)
    assert hand == pytest.approx(8.2)

    gds = build_cell(ROOT / "cells" / "drecl_buf_x1.yaml", tmp_path, lef=False)["gds"]
    figures, _ = hardening.run_deck(gds, tmp_path / "buf.lyrdb", 2.5, 4.0)
    assert figures["pair_spacing_least_um"] == pytest.approx(hand, abs=0.001)


# ------------------------------------------------------------------------------
# pairs counted from netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, pairs, storage", [("drecl_buf_x1", 1, 0), ("drecl_mux2_x1", 4, 0),
                                                  ("drecl_latch_x1", 4, 1), ("drecl_div2_x1", 7, 2),
                                                  ("drecl_bias", 0, 0)])
def test_pairs_are_counted_from_each_schematic(name, pairs, storage):
    spec = load_spec(ROOT / "cells" / f"{name}.yaml")
    found, stored = hardening.pairs_of(topology(spec.topology).schematic(spec))
    assert (len(found), len(stored)) == (pairs, storage)


def test_pairs_are_counted_from_an_extracted_netlist():
    circuit = hardening.extracted(CASES / "latch_extracted.spice", "drecl_latch_x1")
    pairs, storage = hardening.pairs_of(circuit)
    assert pairs == [("XQB", "XQBN"), ("XQC", "XQCN"), ("XQD", "XQDN"), ("XQH", "XQHN")]
    assert storage == [("XQH", "XQHN")]


@pytest.mark.parametrize("path, cell", [(CASES / "garbled_extracted.spice", "drecl_latch_x1"),
                                        (CASES / "latch_extracted.spice", "drecl_buf_x1")])
def test_a_garbled_or_foreign_extracted_netlist_fails(path, cell):
    with pytest.raises(hardening.HardeningError):
        hardening.extracted(path, cell)


# Found counts fewer and more than the schematic's, and a difference with the schematic or with the
# extracted netlist alone: the larger difference is the figure.
@pytest.mark.parametrize("found, netlist, unexpected", [
    ((1, 0), None, (3, 1)),
    ((6, 2), None, (2, 1)),
    ((4, 1), CASES / "latch_extracted_cut.spice", (1, 0)),
    ((3, 1), CASES / "latch_extracted_cut.spice", (1, 0)),
    ((3, 1), CASES / "latch_extracted.spice", (1, 0)),
])
def test_unexpected_pairs_take_the_larger_difference(monkeypatch, found, netlist, unexpected):
    counts = dict.fromkeys(hardening.COUNTS, 0) | {"pairs_found": found[0], "storage_pairs_found": found[1]}
    monkeypatch.setattr(hardening, "run_deck", lambda *arguments: (dict(counts), []))
    figures, _ = hardening.bench("drecl_latch_x1", netlist=netlist)
    assert (figures["pairs_expected"], figures["storage_pairs_expected"]) == (4, 1)
    assert (figures["pairs_unexpected"], figures["storage_pairs_unexpected"]) == unexpected


# ------------------------------------------------------------------------------
# inputs that cannot be read
# ------------------------------------------------------------------------------
def garbled(path: Path) -> Path:
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    return path


def readable(path: Path) -> Path:
    sketch = Sketch()
    pair(sketch, 0.0, 3.0)
    return sketch.write(path)


def truncated(path: Path) -> Path:
    whole = readable(path).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    return path


UNREADABLE = {
    "garbled_gds":          (garbled, {}, "Unexpected end-of-file"),
    "truncated_gds":        (truncated, {}, "Unexpected end-of-file"),
    "missing_gds":          (lambda path: path, {}, "does not exist"),
    "no_pair_spacing":      (readable, {"pair_spacing_um": None}, "-rd pair_spacing_um is missing"),
    "no_storage_spacing":   (readable, {"storage_spacing_um": None}, "-rd storage_spacing_um is missing"),
    "garbled_pair_spacing": (readable, {"pair_spacing_um": "2.5um"}, "is not a length in um"),
    "optional_ring":        (readable, {"ring": "optional"}, "only 'required' is known"),
    "no_orientation":       (readable, {"orientation": None}, "-rd orientation is missing"),
}


@pytest.fixture(scope="module")
def unreadable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unreadable")
    return run_all({name: (make(folder / f"{name}.gds"), dict(RULES, **rules))
                    for name, (make, rules, _) in UNREADABLE.items()})


@pytest.mark.parametrize("name", UNREADABLE)
def test_a_garbled_or_missing_gds_or_rule_value_fails(unreadable, name):
    assert isinstance(unreadable[name], hardening.HardeningError)
    assert "hardening deck failed" in str(unreadable[name])
    assert UNREADABLE[name][2] in str(unreadable[name])


def test_the_bench_prints_no_figures_without_a_rule_value(tmp_path, capsys):
    status = hardening.main(["drecl_buf_x1", "--spec", str(CASES / "drecl_buf_x1.yaml"),
                             "--gds", str(tmp_path / "none.gds")])
    captured = capsys.readouterr()
    assert status == 1
    assert "pair_spacing_um" in captured.err
    assert " = " not in captured.out


def test_the_bench_prints_no_figures_on_a_garbled_gds(tmp_path, capsys):
    status = hardening.main(["drecl_buf_x1", "--gds", str(garbled(tmp_path / "case.gds")),
                             "--report", str(tmp_path / "case.lyrdb")])
    assert status == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [("pairs_found = many", "unparsed"),
                                           ("pairs_found = 1\npairs_found = 1", "twice"),
                                           ("pairs_found = 1", "printed no")])
def test_deck_output_that_does_not_read_fails(text, message):
    with pytest.raises(hardening.HardeningError, match=message):
        hardening.parse(text, "case")
