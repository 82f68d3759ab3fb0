# ------------------------------------------------------------------------------
# test_spec.py : cell specification loader refusals and limits
# ------------------------------------------------------------------------------
from pathlib import Path

import pydantic
import pytest

from drecl import kit
from drecl.spec import CellSpec, SpecError, load_spec

CASES = Path(__file__).parent / "cases" / "spec"
BASE  = CASES / "drecl_buf_x1.yaml"


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def variant(tmp_path: Path, old: str, new: str, name: str = "drecl_buf_x1") -> Path:
    text = BASE.read_text()
    assert old in text
    path = tmp_path / f"{name}.yaml"
    path.write_text(text.replace(old, new))
    return path


def refused(path: Path, *parts: str) -> str:
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: ")
    for part in parts:
        assert part in message
    return message


# ------------------------------------------------------------------------------
# valid cells
# ------------------------------------------------------------------------------
def test_valid_buffer_reads_back():
    spec = load_spec(BASE)

    assert isinstance(spec, CellSpec)
    assert spec.name == "drecl_buf_x1"
    assert spec.topology == "buffer"
    assert spec.supply_v == 3.3
    assert spec.stack_levels == 1
    assert spec.tail_ma == 1.0
    assert spec.load.resistor == "rppd"
    assert spec.load.swing_mv == 300
    assert spec.emitter_follower.enabled is False
    assert spec.emitter_follower.current_ma == 1.0
    assert (spec.npn_nx.tail, spec.npn_nx.pair, spec.npn_nx.follower) == (1, 1, 1)
    assert spec.hardening.ring == "required"
    assert spec.hardening.pair_spacing_um == kit.PAIR_SPACING_MIN_UM
    assert spec.hardening.storage_spacing_um == kit.STORAGE_SPACING_MIN_UM
    assert spec.hardening.orientation == "required"


def test_spec_is_frozen():
    spec = load_spec(BASE)
    with pytest.raises(pydantic.ValidationError):
        spec.tail_ma = 2.0


def test_path_given_as_string():
    assert load_spec(str(BASE)).name == "drecl_buf_x1"


def test_whole_number_accepted_for_number(tmp_path):
    spec = load_spec(variant(tmp_path, "tail_ma: 1.0", "tail_ma: 2"))
    assert spec.tail_ma == 2.0


@pytest.mark.parametrize("topology, levels", [("mux2", 2), ("dff", 2), ("termination", 0), ("bias", 1)])
def test_topology_with_matching_levels(tmp_path, topology, levels):
    path = variant(tmp_path, "topology: buffer\nsupply_v: 3.3\nstack_levels: 1",
                   f"topology: {topology}\nsupply_v: 3.3\nstack_levels: {levels}")
    assert load_spec(path).stack_levels == levels


# ------------------------------------------------------------------------------
# keys
# ------------------------------------------------------------------------------
def test_unknown_key_top_level(tmp_path):
    path = variant(tmp_path, "tail_ma: 1.0", "tail_ma: 1.0\nfoo: 1")
    refused(path, "foo: unknown key", "allowed keys are", "tail_ma", "hardening")


def test_unknown_key_nested(tmp_path):
    path = variant(tmp_path, "  swing_mv: 300", "  swing_mv: 300\n  swing_v: 0.3")
    refused(path, "load.swing_v: unknown key", "allowed keys are resistor, swing_mv")


def test_missing_key_top_level(tmp_path):
    path = variant(tmp_path, "tail_ma: 1.0\n", "")
    refused(path, "missing key tail_ma")


def test_missing_key_nested(tmp_path):
    path = variant(tmp_path, "  pair_spacing_um: 2.5\n", "")
    refused(path, "hardening: missing key pair_spacing_um")


def test_key_given_twice():
    path = CASES / "drecl_dup_key.yaml"
    refused(path, "tail_ma: key given twice (lines 8 and 24)")


def test_nested_key_given_twice(tmp_path):
    path = variant(tmp_path, "  pair: 1\n", "  pair: 1\n  pair: 2\n")
    refused(path, "npn_nx.pair: key given twice (lines 17 and 18)")


# ------------------------------------------------------------------------------
# Nx
# ------------------------------------------------------------------------------
def test_yes_for_nx():
    path = CASES / "drecl_yes_nx.yaml"
    refused(path, "npn_nx.tail", "whole number from 1 to 10", "got yes (a YAML boolean)")


def test_fraction_for_nx(tmp_path):
    path = variant(tmp_path, "  follower: 1", "  follower: 2.0")
    refused(path, "npn_nx.follower", "whole number from 1 to 10", "got 2.0")


@pytest.mark.parametrize("slot", ["tail", "pair", "follower"])
@pytest.mark.parametrize("nx", [kit.NX_MIN, kit.NX_MAX])
def test_nx_at_limits_accepted(tmp_path, slot, nx):
    spec = load_spec(variant(tmp_path, f"  {slot}: 1", f"  {slot}: {nx}"))
    assert getattr(spec.npn_nx, slot) == nx


@pytest.mark.parametrize("slot", ["tail", "pair", "follower"])
@pytest.mark.parametrize("nx", [kit.NX_MIN - 1, kit.NX_MAX + 1])
def test_nx_outside_limits_refused(tmp_path, slot, nx):
    path = variant(tmp_path, f"  {slot}: 1", f"  {slot}: {nx}")
    refused(path, f"npn_nx.{slot}: {nx} is outside the allowed range 1 to 10")


# ------------------------------------------------------------------------------
# units
# ------------------------------------------------------------------------------
def test_string_with_unit(tmp_path):
    path = variant(tmp_path, "tail_ma: 1.0", "tail_ma: 1 mA")
    refused(path, "tail_ma: expected a number in mA", "0.25 to 4.0", "got '1 mA'")


def test_swing_in_volts(tmp_path):
    path = variant(tmp_path, "swing_mv: 300", "swing_mv: 0.3")
    refused(path, "load.swing_mv: 0.3 is outside the allowed range 150 to 450 (mV)")


def test_tail_in_microamps(tmp_path):
    path = variant(tmp_path, "tail_ma: 1.0", "tail_ma: 1000")
    refused(path, "tail_ma: 1000 is outside the allowed range 0.25 to 4.0 (mA)")


def test_boolean_for_number(tmp_path):
    path = variant(tmp_path, "supply_v: 3.3", "supply_v: true")
    refused(path, "supply_v: expected a number in V", "3.135 to 3.465", "(a YAML boolean)")


# ------------------------------------------------------------------------------
# numeric limits
# ------------------------------------------------------------------------------
NUMBERS = [
    # key                            base    inside   outside  range
    ("supply_v",                     "3.3",  "3.135", "3.134", "3.135 to 3.465 (V)"),
    ("supply_v",                     "3.3",  "3.465", "3.466", "3.135 to 3.465 (V)"),
    ("tail_ma",                      "1.0",  "0.25",  "0.24",  "0.25 to 4.0 (mA)"),
    ("tail_ma",                      "1.0",  "4.0",   "4.01",  "0.25 to 4.0 (mA)"),
    ("load.swing_mv",                "300",  "150",   "149.9", "150 to 450 (mV)"),
    ("load.swing_mv",                "300",  "450",   "450.1", "150 to 450 (mV)"),
    ("emitter_follower.current_ma",  "1.0",  "0.25",  "0.24",  "0.25 to 4.0 (mA)"),
    ("emitter_follower.current_ma",  "1.0",  "4.0",   "4.01",  "0.25 to 4.0 (mA)"),
    ("hardening.pair_spacing_um",    "2.5",  "2.5",   "2.49",  "2.5 to 20 (um)"),
    ("hardening.pair_spacing_um",    "2.5",  "20",    "20.01", "2.5 to 20 (um)"),
    ("hardening.storage_spacing_um", "4.0",  "4.0",   "3.99",  "4.0 to 40 (um)"),
    ("hardening.storage_spacing_um", "4.0",  "40",    "40.01", "4.0 to 40 (um)"),
]


@pytest.mark.parametrize("key, base, inside, outside, allowed", NUMBERS)
def test_number_inside_limit_accepted(tmp_path, key, base, inside, outside, allowed):
    leaf = key.split(".")[-1]
    load_spec(variant(tmp_path, f"{leaf}: {base}", f"{leaf}: {inside}"))


@pytest.mark.parametrize("key, base, inside, outside, allowed", NUMBERS)
def test_number_outside_limit_refused(tmp_path, key, base, inside, outside, allowed):
    leaf = key.split(".")[-1]
    path = variant(tmp_path, f"{leaf}: {base}", f"{leaf}: {outside}")
    refused(path, f"{key}: {outside} is outside the allowed range {allowed}")


@pytest.mark.parametrize("levels", [-1, 3])
def test_stack_levels_outside_limit(tmp_path, levels):
    path = variant(tmp_path, "stack_levels: 1", f"stack_levels: {levels}")
    refused(path, f"stack_levels: {levels} is outside the allowed range 0 to 2")


# ------------------------------------------------------------------------------
# choices and cross checks
# ------------------------------------------------------------------------------
def test_topology_disagrees_with_levels(tmp_path):
    path = variant(tmp_path, "stack_levels: 1", "stack_levels: 2")
    refused(path, "stack_levels: 2 disagrees with topology buffer, which needs 1")


def test_unknown_topology(tmp_path):
    path = variant(tmp_path, "topology: buffer", "topology: mux")
    refused(path, "topology: expected one of buffer, mux2,", "edge", "got 'mux'")


def test_unknown_resistor(tmp_path):
    path = variant(tmp_path, "resistor: rppd", "resistor: rhigh")
    refused(path, "load.resistor: expected one of rppd, rsil", "got 'rhigh'")


def test_ring_not_required(tmp_path):
    path = variant(tmp_path, "ring: required", "ring: optional")
    refused(path, "hardening.ring: expected required", "got 'optional'")


def test_name_differs_from_stem(tmp_path):
    path = variant(tmp_path, "name: drecl_buf_x1", "name: drecl_buf_x2")
    refused(path, "name: 'drecl_buf_x2'", "stem 'drecl_buf_x1'")


def test_name_outside_pattern(tmp_path):
    path = variant(tmp_path, "name: drecl_buf_x1", "name: Drecl_Buf", name="Drecl_Buf")
    refused(path, "name: expected a name matching ^drecl_[a-z0-9_]+$", "got 'Drecl_Buf'")


def test_section_not_a_mapping(tmp_path):
    path = variant(tmp_path, "load:\n  resistor: rppd\n  swing_mv: 300", "load: 300")
    refused(path, "load: expected a mapping with keys resistor, swing_mv", "got 300")


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def test_garbled_yaml():
    path = CASES / "drecl_garbled.yaml"
    refused(path, "not valid YAML at line 7", "flow mapping")


def test_top_level_not_a_mapping(tmp_path):
    path = tmp_path / "drecl_list.yaml"
    path.write_text("- name\n- topology\n")
    refused(path, "top level is a list", "expected a mapping with keys name, topology")


@pytest.mark.parametrize("text", ["", "# comments only\n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "drecl_empty.yaml"
    path.write_text(text)
    refused(path, "file is empty", "expected a mapping with keys name, topology")


def test_missing_file(tmp_path):
    refused(tmp_path / "drecl_none.yaml", "file not found")


# ------------------------------------------------------------------------------
# stages of their own drive
# ------------------------------------------------------------------------------
LATCH = CASES / "drecl_latch_x1.yaml"
STAGES = """stages:
  - {role: storage, tail_ma: 1.5, nx: 2}
  - {role: output, tail_ma: 1.0, nx: 1}
"""


def latch_with(tmp_path: Path, stages: str) -> Path:
    path = tmp_path / "drecl_latch_x1.yaml"
    path.write_text(LATCH.read_text() + stages)
    return path


def test_a_stage_list_gives_each_stage_its_own_drive(tmp_path):
    spec = load_spec(latch_with(tmp_path, STAGES))
    assert (spec.stage("storage").tail_ma, spec.stage("storage").nx) == (1.5, 2)
    storage, output = spec.for_stage("storage"), spec.for_stage("output")
    assert (storage.tail_ma, storage.npn_nx.pair, storage.npn_nx.tail) == (1.5, 2, 2)
    assert (output.tail_ma, output.npn_nx.pair, output.npn_nx.tail) == (1.0, 1, 1)
    assert storage.npn_nx.follower == spec.npn_nx.follower


def test_without_a_stage_list_every_stage_runs_at_the_cell_drive():
    spec = load_spec(LATCH)
    assert spec.stages is None
    assert spec.for_stage("storage") == spec
    assert (spec.stage("output").tail_ma, spec.stage("output").nx) == (spec.tail_ma, spec.npn_nx.pair)


def test_a_role_the_topology_lacks_is_refused():
    with pytest.raises(SpecError, match="has no logic stage"):
        load_spec(LATCH).stage("logic")


@pytest.mark.parametrize("stages, parts", [
    (STAGES.replace("storage", "memory"), ("stages.0.role", "expected one of logic, storage, output", "'memory'")),
    (STAGES.replace("nx: 2", "nx: 11"), ("stages.0.nx: 11 is outside the allowed range 1 to 10",)),
    (STAGES.replace("nx: 2", "nx: 0"), ("stages.0.nx: 0 is outside the allowed range 1 to 10",)),
    (STAGES.replace("tail_ma: 1.5", "tail_ma: 4.1"), ("stages.0.tail_ma: 4.1 is outside the allowed range 0.25 to 4.0",)),
    ("stages:\n  - {role: output, tail_ma: 1.0, nx: 1}\n  - {role: storage, tail_ma: 1.5, nx: 2}\n",
     ("stages: roles output, storage disagree with topology latch, which needs storage, output",)),
    ("stages:\n  - {role: storage, tail_ma: 1.5, nx: 2}\n",
     ("stages: roles storage disagree with topology latch, which needs storage, output",)),
    (STAGES.replace("nx: 2}", "nx: 2, drive: 2}"), ("stages.0.drive: unknown key; allowed keys are role, tail_ma, nx",)),
    ("stages: 3\n", ("stages: expected a list of stages",)),
])
def test_a_wrong_stage_list_is_refused_with_one_line(tmp_path, stages, parts):
    refused(latch_with(tmp_path, stages), *parts)


@pytest.mark.parametrize("nx", [kit.NX_MIN, kit.NX_MAX])
def test_a_stage_nx_at_the_limits_is_accepted(tmp_path, nx):
    spec = load_spec(latch_with(tmp_path, STAGES.replace("nx: 2", f"nx: {nx}")))
    assert spec.stage("storage").nx == nx
