# ------------------------------------------------------------------------------
# test_upset.py : charge search, upset rule and struck latch
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from drecl import flip, spice
from drecl.bench import frame, upset

ROOT = Path(__file__).resolve().parent.parent
LATCH = ROOT / "build" / "extracted" / "drecl_latch_x1.spice"
DIVIDER = ROOT / "build" / "extracted" / "drecl_div2_x1.spice"


# ------------------------------------------------------------------------------
# the search against synthetic responses
# ------------------------------------------------------------------------------
def test_the_judged_charge_is_the_log_midpoint_of_the_range():
    assert upset.JUDGED_FC == math.sqrt(upset.LOW_END_FC * upset.HIGH_END_FC) == 50.0
    assert upset.Search().next_charge() == upset.JUDGED_FC


def test_a_net_that_always_upsets_prints_below_the_low_end():
    found = upset.search(lambda charge: True)
    assert len(found.trials) == 1 + upset.SEARCH_STEPS == 7
    assert found.trials[0][0] == 50.0
    assert min(charge for charge, _ in found.trials) > upset.LOW_END_FC
    assert found.outcome() == upset.Outcome(2.5, "<")
    assert found.outcome().text == "<2.5"


def test_a_net_that_never_upsets_prints_above_the_high_end():
    found = upset.search(lambda charge: False)
    assert len(found.trials) == 7
    assert max(charge for charge, _ in found.trials) < upset.HIGH_END_FC
    assert found.outcome() == upset.Outcome(1000.0, ">")
    assert found.outcome().text == ">1000"


@pytest.mark.parametrize("threshold", [2.7, 3.0, 49.5, 50.5, 57.2, 640.0, 950.0])
def test_the_search_lands_within_its_resolution(threshold):
    found = upset.search(lambda charge: charge >= threshold)
    assert len(found.trials) == 7
    assert not found.outcome().bound
    assert found.low < threshold <= found.high
    assert found.high / found.low == pytest.approx(400.0 ** (1 / 128))
    assert found.high / found.low < 1.048
    assert abs(found.outcome().value / threshold - 1) < 0.048
    assert found.judged_upset == (threshold <= 50.0)


# Either side of the judged charge, the search stays on the side of the judged run.
@pytest.mark.parametrize("threshold, judged_upset", [(50.1, False), (49.9, True)])
def test_a_threshold_just_either_side_of_the_judged_charge_is_searched_on_its_own_side(threshold, judged_upset):
    found = upset.search(lambda charge: charge >= threshold)
    assert found.judged_upset == judged_upset
    assert found.outcome().value == pytest.approx(threshold, rel=0.024)
    assert {charge > 50.0 for charge, _ in found.trials[1:]} == {not judged_upset}


# A net that upsets only in a window around the judged charge misses at the judged run, and the
# search then stays below it, where the larger charges that hold are never tried.
def test_a_non_monotonic_window_is_found_by_the_judged_run():
    def response(charge):
        return 40.0 <= charge <= 60.0

    found = upset.search(response)
    assert found.judged_upset
    assert found.outcome().value < 50.0
    assert not response(upset.HIGH_END_FC) and not response(upset.LOW_END_FC)


def test_an_unsettled_search_gives_no_charge():
    found = upset.Search()
    found.record(50.0, False)
    with pytest.raises(upset.measure.MeasureError):
        found.outcome()


def test_the_judged_run_alone_reads_as_a_side_of_the_judged_charge():
    assert upset.search(lambda charge: True, steps=0).outcome().text == "<50"
    assert upset.search(lambda charge: False, steps=0).outcome().text == ">50"


def test_the_pulse_peaks_as_the_hand_value():
    assert upset.peak_current(50.0) == pytest.approx(0.874e-3, rel=0.005)


# ------------------------------------------------------------------------------
# nets from their cases
# ------------------------------------------------------------------------------
def searched_as(threshold):
    return upset.search(lambda charge: threshold is not None and charge >= threshold)


def cases(*names):
    return [upset.Case(name, [], {}, 20.0, 220.0, [("q_t", "q_c")], [True]) for name in names]


# S1: a latch holding Q = 1 only reinforces Q_N under a strike, so the net's weakness shows only in
# the state that holds Q = 0.
@pytest.mark.parametrize("order", [0, 1])
def test_q_n_that_upsets_only_with_q_low_does_not_hold(order):
    names = ["Q=0 hold", "Q=1 hold"]
    thresholds = [40.0, None]
    if order:
        names.reverse()
        thresholds.reverse()
    results = {upset.Strike("Q_N", "out"): {index: searched_as(value) for index, value in enumerate(thresholds)}}
    judged = upset.judge(results, cases(*names))
    assert len(judged) == 1
    assert not judged[0].holds
    assert judged[0].case == "Q=0 hold"
    assert judged[0].least.value == pytest.approx(40.0, rel=0.04)


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_charge_of_a_net_is_taken_over_both_senses_in_either_order(order):
    senses = [("out", 300.0), ("in", 120.0)]
    if order:
        senses.reverse()
    results = {upset.Strike("e0", sense): {0: searched_as(value)} for sense, value in senses}
    judged = upset.judge(results, cases("A=1"))
    assert judged[0].holds
    assert judged[0].sense == "in"
    assert judged[0].least.value == pytest.approx(120.0, rel=0.04)


@pytest.mark.parametrize("order", [0, 1])
def test_a_net_just_under_the_judged_charge_in_one_case_and_just_over_in_another_does_not_hold(order):
    names = ["Q=0 hold", "Q=1 hold"]
    thresholds = [49.5, 50.5]
    if order:
        names.reverse()
        thresholds.reverse()
    results = {upset.Strike("Q", "out"): {index: searched_as(value) for index, value in enumerate(thresholds)}}
    judged = upset.judge(results, cases(*names))
    assert not judged[0].holds
    assert judged[0].case == "Q=0 hold"
    assert judged[0].least.value == pytest.approx(49.5, rel=0.024)


def test_a_bound_sorts_below_or_above_its_value():
    assert upset.Outcome(1.0, "<").key < upset.Outcome(1.0).key < upset.Outcome(1.0, ">").key
    assert min([upset.Outcome(1000.0, ">"), upset.Outcome(999.0)], key=lambda outcome: outcome.key).value == 999.0


def test_share_counts_nets_that_hold():
    holding = upset.NetResult("a", True, upset.Outcome(60.0), "out", "A=0")
    missing = upset.NetResult("b", False, upset.Outcome(40.0), "out", "A=0")
    assert upset.share([holding] * 9 + [missing]) == pytest.approx(90.0)
    with pytest.raises(upset.measure.MeasureError):
        upset.share([])


def test_a_net_missing_a_case_fails():
    results = {upset.Strike("Q", "out"): {0: searched_as(40.0)}}
    with pytest.raises(upset.measure.MeasureError):
        upset.judge(results, cases("Q=0 hold", "Q=1 hold"))


def test_every_miss_is_printed_and_no_line_reads_as_a_figure():
    judged = [upset.NetResult("Q", False, upset.Outcome(40.4), "out", "Q=1 D=0 hold"),
              upset.NetResult("t", True, upset.Outcome(1000.0, ">"), "out", "Q=0 D=0 hold")]
    searched = upset.Searched({}, {}, ["net_1"], 12)
    lines = upset.report_lines("drecl_latch_x1", judged, searched, cases("Q=1 D=0 hold"))
    assert "miss: Q at 40.4 fC (out, Q=1 D=0 hold)" in lines
    assert not any(line.startswith("miss: t") for line in lines)
    assert not any(spice.FIGURE.match(line) for line in lines)


# ------------------------------------------------------------------------------
# printed runs
# ------------------------------------------------------------------------------
SLOTS = [upset.Slot("out", 0)]


def run_line(slot=0, case=0, step=0, charge="50", upset_flag="0", wrong="0", short="0", marker=None):
    marker = case if marker is None else marker
    return (f"upset_run slot {slot} case {case} step {step} charge {charge} upset {upset_flag} wrong_ps {wrong} "
            f"short_ps {short} marker {marker}")


def printed(upsets, count=7, charges=None):
    """The run lines of a search against a response, with its charges replaced where given."""
    found = upset.search(upsets)
    lines = []
    for step, (charge, flag) in enumerate(found.trials[:count]):
        charge = charges.get(step, charge) if charges else charge
        lines.append(run_line(step=step, charge=f"{charge:.6g}", upset_flag=str(int(flag))))
    return "\n".join(lines)


@pytest.mark.parametrize("threshold, text", [(None, "<2.5"), (57.2, "56.2"), (2000.0, ">1000")])
def test_printed_runs_replay_as_the_search(threshold, text):
    def upsets(charge):
        return threshold is None or charge >= threshold

    runs = upset.read_runs(printed(upsets), SLOTS)
    assert len(runs[0]) == 7
    assert upset.replay(runs[0]).outcome() == upset.search(upsets).outcome()
    assert upset.replay(runs[0]).outcome().text == text


@pytest.mark.parametrize("log", [
    run_line(charge="fifty"),
    run_line(upset_flag="0.5"),
    run_line(marker=3),
    run_line(slot=4),
    run_line(case=1, marker=1),
    run_line(step=1),
    run_line(charge="nan"),
    "upset_run slot 0 case 0 step 0 charge 50 upset 0",
    run_line(short="2.5", upset_flag="0"),
    run_line() + "\ntran simulation(s) aborted",
])
def test_a_garbled_or_inconsistent_run_fails(log):
    with pytest.raises(spice.SimulationError):
        upset.read_runs(log, SLOTS)


def holds_above(charge):
    return charge >= 120.0


@pytest.mark.parametrize("log", [
    run_line(),
    printed(holds_above, count=6),
    printed(holds_above, charges={0: 49.0}),
    printed(holds_above, charges={1: 1000.0}),
    printed(lambda charge: True, charges={1: 2.5}),
    printed(holds_above, charges={4: 130.0}),
    printed(holds_above, charges={6: 118.0}),
    printed(holds_above) + "\n" + run_line(step=7, charge="120"),
])
def test_a_search_that_strays_stops_early_or_runs_on_fails(log):
    runs = upset.read_runs(log, SLOTS)
    with pytest.raises(spice.SimulationError):
        upset.replay(runs[0])


def test_a_run_cut_short_counts_as_an_upset_and_is_accounted_for():
    log = "\n".join([run_line(upset_flag="1", short="30"), "tran simulation(s) aborted"])
    runs = upset.read_runs(log, SLOTS)
    assert runs[0][0].upset and not runs[0][0].complete


# ------------------------------------------------------------------------------
# unstruck references
# ------------------------------------------------------------------------------
def unstruck(final_v: float, cross_at: float = None) -> dict:
    time = np.arange(0.0, 221.0, 1.0)
    difference = np.full_like(time, final_v)
    if cross_at is not None:
        difference = np.where(time < cross_at, -final_v, final_v)
    return {"time": time * 1e-12, "t0": 3.0 + difference, "c0": np.full_like(time, 3.0)}


@pytest.mark.parametrize("final_v, settled", [(0.11, True), (0.09, False), (-0.3, False)])
def test_an_unstruck_output_must_settle_in_its_expected_state(final_v, settled):
    case = cases("A=1")[0]
    if settled:
        assert upset.reference_signs(case, unstruck(final_v)) == [upset.Reference(1.0)]
    else:
        with pytest.raises(upset.measure.MeasureError):
            upset.reference_signs(case, unstruck(final_v))


def test_a_steady_case_whose_unstruck_output_moves_fails_and_an_edge_case_keeps_its_crossing():
    steady = cases("Q=1 CLK low")[0]
    with pytest.raises(upset.measure.MeasureError):
        upset.reference_signs(steady, unstruck(0.3, cross_at=60.5))
    edge = replace(steady, name="Q=1 CLK edge", steady=False)
    reference = upset.reference_signs(edge, unstruck(0.3, cross_at=60.5))[0]
    assert reference.sign == -1.0
    assert reference.crossings == pytest.approx((60.5,))
    assert reference.expression(20.0) == "-1 * (time ge 2.000000e-11) * (1 - 2 * (time ge 6.050000e-11))"


# ------------------------------------------------------------------------------
# the unstruck state as the struck runs' first guess
# ------------------------------------------------------------------------------
STATE = ("time c_t xdut.q xdut.xq1.t n.xdut.x0.nr1#i1 vcc#branch\n"
         "0.000000e+00 2.42 3.1 8.75 3.28 -1.2e-03\n"
         "5.000000e-13 2.42 3.1 8.75 3.28 -1.2e-03\n")


def test_the_state_keeps_nodes_and_drops_currents_and_inner_device_nodes(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(STATE)
    assert upset.read_state(path) == {"c_t": 2.42, "xdut.q": 3.1, "xdut.xq1.t": 8.75}


@pytest.mark.parametrize("text, message", [
    ("", "no point"),
    ("time c_t xdut.q\n0.0 2.42\n", "garbled state"),
    ("time c_t\n0.0 many\n", "garbled state value"),
    ("c_t time\n2.42 0.0\n", "garbled state"),
    ("time c_t\n1e-12 2.42\n", "time zero"),
    ("time vcc#branch\n0.0 1e-3\n", "names no node"),
])
def test_a_garbled_state_fails(tmp_path, text, message):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        upset.read_state(path)


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        upset.read_state(tmp_path / "state.txt")


def test_nodesets_follow_the_brought_out_net_and_leave_the_initial_conditions_alone():
    state = {"xdut.qi": 3.0, "xdut.m": 3.3, "q_t": 2.4}
    lines = upset.nodeset_lines(state, [".ic v(xdut.m)=3.3", "VCLK c_t 0 2.42"], "qi")
    assert lines == [".nodeset v(q_t)=2.4", ".nodeset v(strike)=3"]
    assert upset.nodeset_lines(state, [".ic v(xdut.qi)=3.0"], "qi") == [".nodeset v(q_t)=2.4", ".nodeset v(xdut.m)=3.3"]


# A second simulation of one latch case: the struck deck at zero charge starts from the same point with
# the unstruck state as its guess as without it, within ngspice's own tolerance (10 uV here), in far fewer
# Newton iterations.
def test_the_struck_run_starts_from_the_same_point_with_the_state_as_its_guess(latch):
    setup, setting = held(latch, "Q=1 D=0 hold")
    case = setup.cases[0]
    lines = upset.subcircuit(LATCH, setup.cell)
    _, state = upset.run_reference(setup, setting, 0)
    points = {}
    for label, guess in (("plain", None), ("guessed", state)):
        deck = upset.case_deck(setup, setting, case, 0, "Q", lines, True, guess).removesuffix(".end\n")
        deck += "\n".join([".control", upset.tran_line(case), "rusage all", "set wr_vecnames", "set wr_singlescale",
                           f"wrdata {upset.STATE_FILE} all", "echo drecl_done = 1", ".endc", ".end", ""])
        spice.run(deck, setting.folder / "guess" / label)
        log = (setting.folder / "guess" / label / "run.out").read_text()
        total = int(re.search(r"Total iterations = (\d+)", log).group(1))
        transient = int(re.search(r"Transient iterations = (\d+)", log).group(1))
        points[label] = (upset.read_state(setting.folder / "guess" / label / upset.STATE_FILE), total - transient)
    (plain, plain_iterations), (guessed, guessed_iterations) = points["plain"], points["guessed"]
    assert plain.keys() == guessed.keys()
    assert max(abs(plain[node] - guessed[node]) for node in plain) < 1e-5
    assert guessed_iterations < plain_iterations / 10, (guessed_iterations, plain_iterations)


# ------------------------------------------------------------------------------
# nets of an extracted cell
# ------------------------------------------------------------------------------
TOY = """* toy
.subckt toy A Y VB VCC VEE
X0 VCC Y VEE rppd l=2u w=2u b=0
XQ1 Y A e VEE npn13g2 nx=1
XQT e VB t VEE npn13g2 nx=1
X1 t VEE VEE rppd l=3u w=2u b=0
Cw0 Y net_1 1e-16
Rfloat0 net_1 0 1e15
.ends toy
"""


def test_every_net_but_supplies_bias_and_inputs_is_struck(tmp_path):
    path = tmp_path / "toy.spice"
    path.write_text(TOY)
    lines = upset.subcircuit(path, "toy")
    found = {(strike.net, strike.sense) for strike in upset.strikes(lines, {"VCC", "VEE", "VB", "A"})}
    assert found == {("Y", "out"), ("e", "out"), ("e", "in"), ("t", "out"), ("t", "in")}
    assert upset.floating_nets(lines) == ["net_1"]


def test_an_inner_net_is_brought_out_as_a_last_port(tmp_path):
    path = tmp_path / "toy.spice"
    path.write_text(TOY)
    lines = upset.subcircuit(path, "toy")
    name, body, extra = upset.struck_subcircuit(lines, "e")
    assert (name, extra) == ("toy_struck", "e")
    assert body[0] == ".subckt toy_struck A Y VB VCC VEE e"
    assert upset.struck_subcircuit(lines, "Y") == ("toy", [], None)
    assert upset.brought_out(".ic v(xdut.e)=1.0", "e") == ".ic v(strike)=1.0"


@pytest.mark.parametrize("text", [None, "* nothing here\n", TOY.replace(".ends toy\n", ""),
                                  TOY.replace("rppd l=3u", "cmim l=3u")])
def test_a_missing_or_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "toy.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError):
        upset.device_nets(upset.subcircuit(path, "toy"))


# ------------------------------------------------------------------------------
# the control loop's rule on synthetic outputs
# ------------------------------------------------------------------------------
def typical_setting(folder: Path, netlist: Path) -> frame.Setting:
    corner = spice.corners()["tt"]
    return frame.Setting(corner.header(), netlist, corner.vdd, folder)


# The output is read on a 0.5 ps grid, so a stretch of wrong sign is known to a grid step; 4.9 ps and
# 5.6 ps lie a step either side of the 5 ps limit.
@pytest.mark.parametrize("wrong_ps, upsets", [(4.4, False), (4.9, False), (5.6, True), (20.0, True)])
def test_the_control_loop_upsets_only_past_five_picoseconds_of_wrong_sign(tmp_path, wrong_ps, upsets):
    netlist = tmp_path / "toy.spice"
    netlist.write_text(".subckt toy Y Y_N VCC VEE\nRY Y Y_N 1e9\n.ends toy\n")
    start = 100.0
    points = [(0, 3.3), (start, 3.3), (start + 0.01, 2.9), (start + wrong_ps - 0.01, 2.9), (start + wrong_ps, 3.3)]
    case = upset.Case("toy", [f"VQT q_t 0 {upset.pwl(points)}", "VQC q_c 0 3.0"], {"Y": "q_t", "Y_N": "q_c"},
                      50.0, 250.0, [("q_t", "q_c")], [True])
    setup = upset.Setup("toy", ["Y", "Y_N", "VCC", "VEE"], [netlist], ["VCC VCC 0 {vdd}", "VEE VEE 0 0"], [case],
                        {"VCC", "VEE"})
    lines = upset.subcircuit(netlist, "toy")
    results = upset.run_net(setup, typical_setting(tmp_path, netlist), "Y", ["out"], lines, [[upset.Reference(1.0)]],
                            fixed={0: [50.0]})
    _, runs = results[upset.Strike("Y", "out")]
    assert runs[0][0].upset == upsets
    assert runs[0][0].wrong_ps == pytest.approx(wrong_ps, abs=upset.GRID_PS)


# ------------------------------------------------------------------------------
# the extracted latch and divide-by-2 at tt
# ------------------------------------------------------------------------------
def extracted_setup(folder: Path, netlist: Path, cell: str) -> tuple:
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; make builds it before the tests")
    setting = typical_setting(folder, netlist)
    return upset.cell_setup(cell, setting), setting


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    return extracted_setup(tmp_path_factory.mktemp("upset"), LATCH, "drecl_latch_x1")


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    return extracted_setup(tmp_path_factory.mktemp("upset_divider"), DIVIDER, "drecl_div2_x1")


def held(latch, *names):
    setup, setting = latch
    chosen = [case for case in setup.cases if case.name in names]
    assert [case.name for case in chosen] == list(names)
    return replace(setup, cases=chosen), setting


# R5: the stored nets, qi and qi_n behind the output stage, are struck like any inner net, and a held latch
# is judged while it holds.
def test_a_held_latch_struck_with_200_fc_on_its_stored_net_upsets(latch):
    setup, setting = held(latch, "Q=1 D=1 hold")
    searched = upset.strike_search(setup, setting, [upset.Strike("qi", "out")], fixed={0: [200.0]})
    run = searched.runs[upset.Strike("qi", "out")][0][0]
    assert run.upset and run.complete and run.wrong_ps > 100


def test_the_stored_complement_upsets_only_while_q_is_low(latch):
    setup, setting = held(latch, "Q=0 D=0 hold", "Q=1 D=0 hold")
    searched = upset.strike_search(setup, setting, [upset.Strike("qi_n", "out")], fixed={0: [120.0], 1: [120.0]})
    runs = searched.runs[upset.Strike("qi_n", "out")]
    assert runs[0][0].upset and not runs[1][0].upset


# By hand (drecl architecture, section 7.3): a held pair flips once the strike current passes its static flip
# current, found by a DC sweep of a current drawn from the high storage node, and the charge that the pulse
# carries above that current equals the node's extracted capacitance times its swing. One stored net of
# each storage cell, held, against its simulated critical charge within 20 %.
def hand_and_simulated(setup, setting, cell_name: str, net: str, complement: str, inputs: dict) -> tuple:
    cell = frame.Cell(cell_name)
    place = replace(setting, folder=setting.folder / f"flip_{net}")
    found = flip.flip_current(cell, place, net, complement, inputs, (setting.vdd, setting.vdd - 0.3))
    by_hand = flip.hand_charge(found["flip_ma"], flip.node_capacitance(setting.netlist, net), found["swing_v"])
    searched = upset.strike_search(setup, setting, [upset.Strike(net, "out")])
    least = min((found.outcome() for found in searched.searches[upset.Strike(net, "out")].values()),
                key=lambda outcome: outcome.key)
    assert not least.bound
    return by_hand, least.value


def test_the_latch_storage_net_against_the_hand_estimate(latch):
    setup, setting = held(latch, "Q=1 D=0 hold", "Q=1 D=1 hold")
    cell = frame.Cell("drecl_latch_x1")
    clock_low, clock_high = cell.drive(setting.vdd, "CLK")
    data_low, data_high = cell.drive(setting.vdd, "D")
    inputs = {"CLK": clock_low, "CLK_N": clock_high, "D": data_high, "D_N": data_low}
    by_hand, simulated = hand_and_simulated(setup, setting, "drecl_latch_x1", "qi", "qi_n", inputs)
    assert simulated == pytest.approx(by_hand, rel=0.20), (simulated, by_hand)


def test_the_divider_storage_net_against_the_hand_estimate(divider):
    setup, setting = divider
    setup = replace(setup, cases=[case for case in setup.cases if case.name == "Q=1 CLK low"])
    assert len(setup.cases) == 1
    cell = frame.Cell("drecl_div2_x1")
    clock_low, clock_high = cell.drive(setting.vdd, "CLK")
    by_hand, simulated = hand_and_simulated(setup, setting, "drecl_div2_x1", "qi", "qi_n",
                                            {"CLK": clock_low, "CLK_N": clock_high})
    assert simulated == pytest.approx(by_hand, rel=0.20), (simulated, by_hand)


# A 300 ohm load from 3.3 V against a complement held at 3.15 V: 200 fC peaks at 3.5 mA, so leaving
# the net it pulls the true output 1 V below the complement, and entering it only raises it.
def test_both_senses_of_a_net_run_in_one_process_with_opposite_currents(tmp_path):
    netlist = tmp_path / "toy.spice"
    netlist.write_text(".subckt toy Y Y_N VCC VEE\nRY VCC Y 300\nCY Y VEE 5f\n.ends toy\n")
    case = upset.Case("toy", ["VQC q_c 0 3.15"], {"Y": "q_t", "Y_N": "q_c"}, 50.0, 250.0, [("q_t", "q_c")],
                      [True])
    setup = upset.Setup("toy", ["Y", "Y_N", "VCC", "VEE"], [netlist], ["VCC VCC 0 {vdd}", "VEE VEE 0 0"], [case],
                        {"VCC", "VEE"})
    lines = upset.subcircuit(netlist, "toy")
    results = upset.run_net(setup, typical_setting(tmp_path, netlist), "Y", ["out", "in"], lines,
                            [[upset.Reference(1.0)]], fixed={0: [200.0]})
    assert results[upset.Strike("Y", "out")][1][0][0].upset
    assert not results[upset.Strike("Y", "in")][1][0][0].upset
    assert (tmp_path / "Y" / "run.out").read_text().count("upset_run") == 2


# The same toy net under the search, and under the judged run alone as at ss: ngspice's loop must
# print the charges that Search wants.
@pytest.mark.parametrize("steps", [upset.SEARCH_STEPS, 0])
def test_the_control_loop_follows_the_search_charge_by_charge(tmp_path, steps):
    netlist = tmp_path / "toy.spice"
    netlist.write_text(".subckt toy Y Y_N VCC VEE\nRY VCC Y 300\nCY Y VEE 5f\n.ends toy\n")
    case = upset.Case("toy", ["VQC q_c 0 3.15"], {"Y": "q_t", "Y_N": "q_c"}, 50.0, 250.0, [("q_t", "q_c")],
                      [True])
    setup = upset.Setup("toy", ["Y", "Y_N", "VCC", "VEE"], [netlist], ["VCC VCC 0 {vdd}", "VEE VEE 0 0"], [case],
                        {"VCC", "VEE"})
    lines = upset.subcircuit(netlist, "toy")
    results = upset.run_net(setup, typical_setting(tmp_path, netlist), "Y", ["out"], lines,
                            [[upset.Reference(1.0)]], steps)
    searches, runs = results[upset.Strike("Y", "out")]
    assert len(runs[0]) == 1 + steps
    assert runs[0][0].charge == upset.JUDGED_FC
    outcome = searches[0].outcome()
    if steps:
        assert not outcome.bound and outcome.value < upset.JUDGED_FC
    else:
        assert outcome.text == "<50"


# The latches of the bias row hold their values on their stored nets, behind the output stage; an initial
# condition on their outputs would leave each latch to settle where it will.
def test_the_bias_row_sets_each_latch_on_its_stored_nets(tmp_path):
    setup = upset.row_setup("drecl_bias", typical_setting(tmp_path, ROOT / "build" / "extracted" / "drecl_bias.spice"))
    starts = {}
    for line in setup.cases[0].lines:
        if line.startswith(".ic"):
            latch, net, voltage = re.fullmatch(r"\.ic v\(xlatch(\d+)\.([a-z_]+)\)=([0-9.]+)", line).groups()
            starts.setdefault(int(latch), {})[net] = float(voltage)
    assert sorted(starts) == list(range(len(upset.ROW_PATTERN)))
    for index, stored in enumerate(upset.ROW_PATTERN):
        assert set(starts[index]) == {"qi", "qi_n"}
        assert (starts[index]["qi"] > starts[index]["qi_n"]) == bool(stored)
