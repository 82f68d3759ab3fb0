# ------------------------------------------------------------------------------
# test_layout.py : device wrapper, slice template and buffer views
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from drecl import devices, kit, slice as template
from drecl.build import build_cell

ROOT = Path(__file__).resolve().parent.parent
BUFFER = ROOT / "cells" / "drecl_buf_x1.yaml"


CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.yaml"))


@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    return build_cell(ROOT / "cells" / f"{request.param}.yaml", out)


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def on_grid(value_um: float, grid_um: float) -> bool:
    return abs(value_um / grid_um - round(value_um / grid_um)) < 1e-6


# ------------------------------------------------------------------------------
# device wrapper
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("nx", [1, 2])
def test_every_emitter_window_is_the_fixed_npn13g2_emitter(tmp_path, nx):
    gds = devices.device_gds("npn13G2", devices.npn13g2_params(nx), tmp_path)
    windows = devices.emitter_windows(gds)
    assert len(windows) == nx
    for box in windows:
        assert box.width() == pytest.approx(kit.NPN_EMITTER_WIDTH_UM, abs=1e-4)
        assert box.height() == pytest.approx(kit.NPN_EMITTER_LENGTH_UM, abs=1e-4)


def test_finger_pitch_of_two_fingers_is_measured_from_gds(tmp_path):
    gds = devices.device_gds("npn13G2", devices.npn13g2_params(2), tmp_path)
    assert devices.finger_pitch(gds) == pytest.approx(kit.FINGER_PITCH_UM, abs=1e-4)


def test_finger_pitch_needs_two_windows(tmp_path):
    gds = devices.device_gds("npn13G2", devices.npn13g2_params(1), tmp_path)
    with pytest.raises(ValueError, match="a pitch needs two"):
        devices.finger_pitch(gds)


@pytest.mark.parametrize("nx", [0, 11, True, 2.0])
def test_wrapper_refuses_nx_outside_the_kit_range(tmp_path, nx):
    with pytest.raises(ValueError, match="Nx"):
        devices.device_gds("npn13G2", {"Nx": nx, "le": "0.9u", "we": "0.07u"}, tmp_path)


@pytest.mark.parametrize("nx", [1, 10])
def test_wrapper_accepts_nx_at_the_kit_limits(nx):
    assert devices.npn13g2_params(nx)["Nx"] == nx


def test_wrapper_refuses_a_device_it_does_not_place(tmp_path):
    with pytest.raises(ValueError, match="nokit_npn"):
        devices.device_gds("nokit_npn", {}, tmp_path)


# ------------------------------------------------------------------------------
# buffer views
# ------------------------------------------------------------------------------
PIN_LAYERS = [(8, 2), (10, 2), (30, 2), (50, 2)]


def test_port_shapes_lie_on_the_port_and_kit_grids(built):
    layout, top = read(built["gds"])
    count = 0
    for layer, datatype in PIN_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            box = shape.dbbox()
            for value in (box.left, box.right, box.bottom, box.top):
                assert on_grid(value, kit.PORT_GRID_UM) and on_grid(value, kit.KIT_GRID_UM), (layer, box)
            count += 1
    assert count >= 3


def test_every_cell_is_a_row_cell_of_the_slice_height_and_a_whole_number_of_sites(built):
    layout, top = read(built["gds"])
    outline = top.dbbox_per_layer(layout.find_layer(189, 4))
    assert outline.height() == pytest.approx(template.HEIGHT_UM, abs=1e-6)
    assert on_grid(template.HEIGHT_UM, template.ROW_UNIT_UM)
    assert on_grid(outline.width(), template.PITCH_UM)
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", built["lef"].read_text())
    assert float(size.group(1)) == pytest.approx(outline.width(), abs=1e-6)
    assert float(size.group(2)) == pytest.approx(template.HEIGHT_UM, abs=1e-6)
    text = built["lef"].read_text()
    assert "CLASS CORE ;" in text and "SITE drecl_site ;" in text and "SYMMETRY X Y ;" in text


def test_vb_shares_no_shape_with_a_supply_rail(built):
    layout, top = read(built["gds"])
    connectivity = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    stack = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]
    regions = [connectivity.make_layer(layout.layer(*layer), f"l{layer[0]}") for layer in stack]
    labels = {layer: connectivity.make_text_layer(layout.layer(layer, 2), f"t{layer}") for layer in (8, 10, 30)}
    for region in regions:
        connectivity.connect(region)
    for lower, cut, upper in zip(regions[0::2], regions[1::2], regions[2::2]):
        connectivity.connect(lower, cut)
        connectivity.connect(cut, upper)
    for layer, text in labels.items():
        connectivity.connect(regions[stack.index((layer, 0))], text)
    connectivity.extract_netlist()
    nets = {}
    for circuit in connectivity.netlist().each_circuit_top_down():
        for net in circuit.each_net():
            nets[net.name] = net
        break
    for name in ("VB", "VCC", "VEE"):
        assert name in nets, sorted(nets)
    assert len({id(nets[name]) for name in ("VB", "VCC", "VEE")}) == 3

    # no overlap on any layer between VB's shapes and a rail's
    vb_shapes = {}
    for layer, region in zip(stack, regions):
        vb_shapes[layer] = connectivity.shapes_of_net(nets["VB"], region, True)
        for rail in ("VCC", "VEE"):
            rail_shapes = connectivity.shapes_of_net(nets[rail], region, True)
            assert (vb_shapes[layer] & rail_shapes).is_empty(), (layer, rail)
    assert not vb_shapes[(30, 0)].is_empty()


def test_schematic_is_written_from_the_specification(tmp_path):
    text = build_cell(BUFFER, tmp_path, lef=False)["cdl"].read_text()
    assert "schematic written from" in text
    assert text.count("npn13G2 le=0.9u we=0.07u Nx=1") == 4
    assert "QD E E T VEE npn13G2" in text


# ------------------------------------------------------------------------------
# command line refusals
# ------------------------------------------------------------------------------
def run_drecl(*arguments):
    return subprocess.run([sys.executable, "-m", "drecl", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_a_refused_specification_writes_nothing(tmp_path):
    spec = tmp_path / "drecl_buf_x1.yaml"
    spec.write_text(BUFFER.read_text().replace("pair: 1", "pair: 11"))
    out = tmp_path / "out"
    result = run_drecl("build", "--out", str(out), str(BUFFER), str(spec))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert str(spec) in lines[0] and "npn_nx.pair" in lines[0] and "1 to 10" in lines[0]
    assert not out.exists()


def test_a_missing_specification_is_refused(tmp_path):
    result = run_drecl("check", str(tmp_path / "drecl_nokit_x1.yaml"))
    assert result.returncode == 2
    assert "file not found" in result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_a_load_resistor_with_no_generator_is_refused(tmp_path, cell):
    from drecl.spec import load_spec
    from drecl.topologies import topology

    spec_path = tmp_path / f"{cell}.yaml"
    spec_path.write_text((ROOT / "cells" / f"{cell}.yaml").read_text().replace("resistor: rppd", "resistor: rsil"))
    spec = load_spec(spec_path)
    with pytest.raises(ValueError, match="rsil has no generator yet"):
        topology(spec.topology).schematic(spec)


def test_the_kit_library_loads_in_parallel_builds():
    """The kit preprocesses its PCell code into one fixed temporary file, so builds that start together
    must not remove each other's copy."""
    command = [sys.executable, "-c", "from drecl import devices; devices.library(); print('loaded')"]
    runs = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for _ in range(6)]
    outputs = [run.communicate()[0] for run in runs]
    assert [run.returncode for run in runs] == [0] * 6, "\n".join(outputs)
