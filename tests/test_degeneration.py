# ------------------------------------------------------------------------------
# test_degeneration.py : emitter resistors of the switching pairs
# ------------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import pytest

from drecl import devices
from drecl.spec import load_spec
from drecl.topologies import buffer, div2, latch, mux2, stage, twolevel

ROOT = Path(__file__).resolve().parent.parent


def spec_of(cell: str):
    return load_spec(ROOT / "cells" / f"{cell}.yaml")


def emitter_resistors(circuit) -> dict:
    """Each npn13G2 that reaches its pair's common emitter through an rppd, with that rppd's drawn ohms."""
    found = {}
    for device in circuit.devices:
        if device.name.startswith("XRD_"):
            width = float(dict(device.params)["w"].rstrip("u"))
            length = float(dict(device.params)["l"].rstrip("u"))
            found[device.name.removeprefix("XRD_")] = devices.rppd_resistance(width, length)
    return found


# ------------------------------------------------------------------------------
# schematics
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, generator, pairs", [
    ("drecl_buf_x1", buffer, 1),
    ("drecl_mux2_x1", mux2, 3),
    ("drecl_latch_x1", latch, 2),
])
def test_every_switching_pair_of_a_stack_has_a_hundred_ohm_emitter_resistor(cell, generator, pairs):
    circuit = generator.schematic(spec_of(cell))
    found = emitter_resistors(circuit)
    hbts = [device for device in circuit.devices if device.model == "npn13G2" and device.name in found]
    assert len(found) == 2 * pairs
    assert len(hbts) == 2 * pairs
    # 0.1 V across each resistor at its stage's specified current (1 mA, or 1.5 mA in the latch's storage stack)
    stack_ma = spec_of(cell).for_stage("storage" if cell == "drecl_latch_x1" else "logic").tail_ma
    assert all(value * stack_ma == pytest.approx(100.0, rel=0.05) for value in found.values()), found


def test_both_resistors_of_a_pair_meet_at_the_common_emitter():
    circuit = mux2.schematic(spec_of("drecl_mux2_x1"))
    ends = {device.name: device.nets[:2] for device in circuit.devices if device.name.startswith("XRD_")}
    assert ends["XRD_QA0"][1] == ends["XRD_QA0N"][1] == "E0"
    assert ends["XRD_QS"][1] == ends["XRD_QSN"][1] == "T"
    assert ends["XRD_QA0"][0] != ends["XRD_QA0N"][0]


def test_the_cross_coupled_pair_of_the_latch_keeps_its_emitters_joined():
    found = emitter_resistors(latch.schematic(spec_of("drecl_latch_x1")))
    assert set(found) == {"QD", "QDN", "QC", "QCN"}


def test_a_pair_whose_collectors_hold_the_stored_nets_is_still_degenerated():
    stored = replace(mux2.TOPOLOGY, stored=("YI_N", "YI"))
    found = emitter_resistors(twolevel.schematic(spec_of("drecl_mux2_x1"), stored))
    assert set(found) == {"QA0", "QA0N", "QA1", "QA1N", "QS", "QSN"}


# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------
# The emitter resistor widens with the tail current, so 0.1 V stays drawable at 1.5 mA and 3 mA.
@pytest.mark.parametrize("tail_ma, width_um", [(1.5, 3.0), (3.0, 6.0)])
def test_the_emitter_resistor_widens_with_the_tail_current(tail_ma, width_um):
    size = stage.sizes(spec_of("drecl_buf_x1").model_copy(update={"tail_ma": tail_ma}))
    assert size["pair_degen_w_um"] == width_um
    assert devices.rppd_resistance(width_um, size["pair_degen_l_um"]) == pytest.approx(100.0 / tail_ma, rel=0.05)


# A drop of 0.09 V would need 90 ohm at 1 mA, 10 % under the 99.6 ohm of the kit's least length at 2 um.
def test_a_resistor_that_cannot_be_drawn_to_value_is_refused(monkeypatch):
    monkeypatch.setattr(stage, "PAIR_DEGEN_DROP_V", 0.09)
    with pytest.raises(ValueError, match="comes out at"):
        stage.sizes(spec_of("drecl_buf_x1"))


def test_the_pitch_leaves_room_for_both_resistors():
    found = stage.stage_devices(spec_of("drecl_buf_x1"))
    device = found["pair"]["outline"]
    resistor = found["pair_degen"]["outline"]
    assert stage.degenerated_pitch(found) >= 2 * (device.x1 + resistor.width) + stage.RESISTOR_SPACE_UM


# ------------------------------------------------------------------------------
# output stage
# ------------------------------------------------------------------------------
# The stage keeps the stack's sense: its device on the true stack output pulls the complement output down,
# and each output has a load of its own.
@pytest.mark.parametrize("cell, generator, inner, outputs", [
    ("drecl_mux2_x1", mux2, ("YI", "YI_N"), ("Y", "Y_N")),
    ("drecl_latch_x1", latch, ("QI", "QI_N"), ("Q", "Q_N")),
])
def test_the_output_stage_keeps_the_stack_sense(cell, generator, inner, outputs):
    circuit = generator.schematic(spec_of(cell))
    nets = {device.name: device.nets for device in circuit.devices}
    assert tuple(nets["QB"][:2]) == (outputs[1], inner[0])
    assert tuple(nets["QBN"][:2]) == (outputs[0], inner[1])
    assert generator.TOPOLOGY.outputs == inner
    assert {tuple(nets[f"XRL_{net}"][:2]) for net in outputs} == {("VCC", net) for net in outputs}


# The output stage of the MUX2 and the latch joins its emitters, for the gain that restores a stored net's
# swing at high rates; the divide-by-2's stage keeps the buffer's emitter resistors.
@pytest.mark.parametrize("cell, generator, joined", [("drecl_mux2_x1", mux2, True), ("drecl_latch_x1", latch, True),
                                                     ("drecl_div2_x1", div2, False)])
def test_the_output_stage_joins_its_emitters_where_it_restores_a_stored_net(cell, generator, joined):
    circuit = generator.schematic(spec_of(cell))
    nets = {device.name: device.nets for device in circuit.devices}
    resistors = emitter_resistors(circuit)
    assert {"QB", "QBN"}.isdisjoint(resistors) == joined
    assert (nets["QB"][2] == nets["QBN"][2] == "BE") == joined
