# ------------------------------------------------------------------------------
# test_rails.py : rail current, drop and strap pitch
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from drecl import cli, rails
from drecl.spec import load_spec

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "rails"
BLOCK = ROOT / "blocks" / "drecl_block.yaml"

# hand values of a 1.2 um rail of Metal1 (0.135 ohm/sq, 1 mA/um) under Metal2 (0.103 ohm/sq, 2 mA/um)
CONDUCTANCE  = 1.2 / 0.135 + 1.2 / 0.103      # 20.5394 per ohm, per um of length
OHM_PER_UM   = 1 / CONDUCTANCE                # 0.048687
LIMIT_MA     = 1.2 / (1.2 / 0.135 / CONDUCTANCE)   # Metal1 carries 43.3 %, so 2.7728 mA
BUFFER_MA_UM = 1.0 / 23.52                    # 0.042517 mA/um


def report(name: str, **options) -> rails.Report:
    return rails.check(CASES / name, **options)


def segment_at(found: rails.Report, net: str, start: float, end: float) -> rails.Segment:
    matches = [segment for segment in found.segments if segment.rail.net == net
               and segment.start == pytest.approx(start) and segment.end == pytest.approx(end)]
    assert len(matches) == 1, [(segment.rail.net, segment.start, segment.end) for segment in found.segments]
    return matches[0]


# ------------------------------------------------------------------------------
# figures against hand values
# ------------------------------------------------------------------------------
def test_the_limit_is_read_from_the_technology_lef():
    layers = rails.read_technology()
    assert layers["Metal1"] == ("Metal1", 0.135, 1.0)
    assert layers["Metal2"] == ("Metal2", 0.103, 2.0)


def test_one_segment_against_the_hand_calculation():
    # four buffers (4 mA over 94.08 um) between VEE straps at 33.60 and 127.68 um: 2 mA enters at each
    # strap, and the middle lifts by r I L / 8 = 0.048687 * 4 * 94.08 / 8 = 2.290 mV
    found = report("hand.def")
    segment = segment_at(found, "VEE", 33.60, 127.68)
    assert segment.current_ma == pytest.approx(2.000, rel=1e-3)
    assert segment.limit_ma == pytest.approx(2.7728, rel=1e-3)
    assert segment.limit_ma == pytest.approx(LIMIT_MA, rel=1e-6)
    assert segment.layer == "Metal1"
    assert segment.drop_mv == pytest.approx(2.290, rel=1e-3)
    assert segment.drop_x == pytest.approx(80.64)
    assert found.passed


def test_a_rail_end_is_fed_from_one_side():
    # the bias cell left of the first strap: all of its 1.385 mA at the strap, r I L / 2 = 1.133 mV at x = 0
    segment = segment_at(report("hand.def"), "VEE", 0.0, 33.60)
    assert segment.open_end == "left"
    assert segment.current_ma == pytest.approx(1.385, rel=1e-3)
    assert segment.drop_mv == pytest.approx(0.048687 * 1.385 * 33.60 / 2, rel=1e-3)
    assert segment.drop_x == pytest.approx(0.0)


def test_vee_difference_against_the_hand_calculation():
    # bias strapped at its right edge; two buffers (2 mA) fed through a 15.84 um gap bridged by the
    # 1.2 um Metal2 followpin (0.103 / 1.2 = 0.085833 ohm/um): 2 * 0.085833 * 15.84 = 2.719 mV over the
    # gap and 0.048687 * 2 * 47.04 / 2 = 2.290 mV along the buffers
    difference = report("vee_over.def").difference
    assert difference.value_mv == pytest.approx(5.009, rel=1e-3)
    assert (difference.bias, difference.tail) == ("bias", "buffer1")


def test_bias_current_from_its_resistors_by_hand():
    # M = 1.424 * 0.86 = 1.2246 V, N1 = 2.0846 V, RC 0.2431 mA, P = 2.0846 + 1060 * (0.344 - 0.2431) mA = 2.1916 V;
    # RT (3.3 - 2.1916) / 1300 = 0.8526 mA, RF (2.1916 - 0.86) / 4600 = 0.2895 mA
    assert rails.bias_supply_ma(3.3) == pytest.approx(0.8526 + 0.2431 + 0.2895, rel=1e-3)


def test_supply_current_of_each_topology():
    currents = {name: rails.supply_ma(load_spec(ROOT / "cells" / f"{name}.yaml"))
                for name in ("drecl_buf_x1", "drecl_mux2_x1", "drecl_latch_x1", "drecl_div2_x1")}
    assert currents == pytest.approx({"drecl_buf_x1": 1.0, "drecl_mux2_x1": 2.0, "drecl_latch_x1": 3.5,
                                      "drecl_div2_x1": 8.0})


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------
def test_a_segment_just_over_the_limit_fails():
    # 65.76 um of buffers beyond the only strap: 65.76 * 0.042517 = 2.796 mA against 2.773 mA
    found = report("over.def")
    assert not found.passed
    assert found.segment.current_ma == pytest.approx(65.76 * BUFFER_MA_UM, rel=1e-6)
    assert found.segment.ratio > 1
    assert len(found.violations) == 1 and "2.796 mA over its Metal1 limit" in found.violations[0]


def test_a_segment_just_under_the_limit_passes():
    # 64.80 um: 2.755 mA
    found = report("under.def")
    assert found.passed
    assert found.segment.current_ma == pytest.approx(64.80 * BUFFER_MA_UM, rel=1e-6)
    assert 0.99 < found.segment.ratio < 1


def test_vee_difference_just_over_fails_and_just_under_passes():
    over, under = report("vee_over.def"), report("vee_under.def")
    assert not over.passed and "VEE difference 5.009 mV" in over.violations[0]
    assert under.passed
    assert under.difference.value_mv == pytest.approx(2 * 0.103 / 1.2 * 15.36 + 2.290, rel=1e-3)


@pytest.mark.parametrize("name, start, end", [("over.def", 61.92, 127.68), ("over_mirrored.def", 0.0, 65.76)])
def test_the_worse_segment_is_picked_on_either_side(name, start, end):
    found = report(name)
    worst = found.segment
    assert (worst.rail.net, worst.start, worst.end) == ("VEE", pytest.approx(start), pytest.approx(end))
    assert worst.current_ma == pytest.approx(2.796, rel=1e-3)


def piece(load: float) -> rails.Piece:
    return rails.Piece(0.0, 10.0, CONDUCTANCE, LIMIT_MA, "Metal1", load)


def test_the_worse_of_two_segments_in_both_orders():
    rail = rails.Rail("VEE", 0.0, ("ROW_0",), False, [], [], [])
    light, heavy = rails.solve(rail, [piece(0.1)]), rails.solve(rail, [piece(0.2)])
    assert rails.worst_segment([light, heavy]) is heavy
    assert rails.worst_segment([heavy, light]) is heavy
    assert rails.worst_drop([light, heavy]) is heavy
    assert rails.worst_drop([heavy, light]) is heavy


# ------------------------------------------------------------------------------
# inputs that cannot be judged
# ------------------------------------------------------------------------------
def test_a_rail_with_no_strap_fails():
    found = report("no_strap.def")
    assert not found.passed
    assert any(violation.startswith("VEE ROW_0") and violation.endswith("no strap") for violation in found.violations)


@pytest.mark.parametrize("name, message", [
    ("garbled.def",        "line 14: a point has 1 values"),
    ("truncated.def",      "ends before END DESIGN"),
    ("no_specialnets.def", "no SPECIALNETS section"),
])
def test_an_unreadable_def_fails(name, message):
    with pytest.raises(rails.RailError, match=message):
        report(name)


def test_a_cell_with_no_current_stated_fails():
    with pytest.raises(rails.RailError, match="drecl_efls_x1: no supply current is stated for topology level_shifter"):
        report("unknown_current.def", cells=CASES / "cells")


def test_a_technology_without_a_limit_fails():
    with pytest.raises(rails.RailError, match="Metal2 has no positive DCCURRENTDENSITY AVERAGE"):
        report("hand.def", technology=CASES / "no_limit.lef")


def test_a_missing_cell_lef_fails(tmp_path):
    with pytest.raises(rails.RailError, match="cannot be read"):
        report("hand.def", lefs=tmp_path)


def test_exit_status_of_the_command(capsys):
    assert cli.main(["rails", str(CASES / "under.def")]) == 0
    assert "rails: pass" in capsys.readouterr().out
    assert cli.main(["rails", str(CASES / "over.def")]) == 1
    assert "rails: FAIL" in capsys.readouterr().out
    assert cli.main(["rails", str(CASES / "garbled.def")]) == 2
    assert cli.main(["rails", str(CASES / "missing.def")]) == 2


# ------------------------------------------------------------------------------
# strap pitch
# ------------------------------------------------------------------------------
def test_block_pitch_is_set_by_the_divider_current():
    # drecl_div2_x1 draws 8 mA over 154.08 um; half a pitch may carry 2.7728 mA, so the pitch is at most
    # 2 * 2.7728 / (8 / 154.08) = 106.81 um, 106.56 um on the site grid
    pitch = rails.strap_pitch(BLOCK)
    assert pitch.cell == "drecl_div2_x1"
    assert pitch.pitch_um == pytest.approx(106.56)
    assert pitch.layer == "Metal1"


def test_a_light_row_pitch_is_set_by_the_drop():
    # 1 mA over 42.24 um lifts the middle by r j p^2 / 8, so p = sqrt(40 / (0.048687 * 0.023674)) = 186.29 um
    pitch = rails.pitch_for(1 / 42.24, rails.read_technology())
    assert pitch.pitch_um == pytest.approx(186.24)
    assert pitch.drop_mv < 5.0


@pytest.mark.parametrize("density", [5 / 107.52, 1 / 42.24])
def test_one_site_more_than_the_pitch_fails(density):
    layers = rails.read_technology()
    pitch = rails.pitch_for(density, layers)
    rail = rails.Rail("VEE", 0.0, (), False, [], [], [])
    widths = {"Metal1": 1.2, "Metal2": 1.2}
    longer = rails.solve(rail, [rails._piece(0.0, pitch.pitch_um + 0.48, widths, density, layers)])
    assert longer.ratio > 1 or longer.drop_mv > 5.0


def test_pitch_of_a_cell_with_no_current_fails():
    with pytest.raises(rails.RailError, match="no supply current"):
        rails.pitch_for(0.0, rails.read_technology())


# A latch whose storage stack runs at 1.5 mA beside a 1 mA output stage draws both.
def test_supply_current_sums_the_stages(tmp_path):
    path = tmp_path / "drecl_latch_x1.yaml"
    path.write_text((ROOT / "tests" / "cases" / "spec" / "drecl_latch_x1.yaml").read_text()
                    + "stages:\n  - {role: storage, tail_ma: 1.5, nx: 2}\n  - {role: output, tail_ma: 1.0, nx: 1}\n")
    assert rails.supply_ma(load_spec(path)) == pytest.approx(2.5)
