# ------------------------------------------------------------------------------
# bias.py : tail current, supply sensitivity and start-up of drecl_bias
# ------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drecl import cores, measure, spice
from drecl.bench.frame import RIPPLE_STEP_V, ROOT, Cell, Setting, tail_error
from drecl.bench.headroom import stress

# ------------------------------------------------------------------------------
# bias cell
# ------------------------------------------------------------------------------
TAIL_CELL        = "drecl_buf_x1"
FAST_RAMP_NS     = 1.0
FAST_STOP_NS     = 20.0
SLOW_RAMP_US     = 100.0
SLOW_STOP_US     = 120.0
SETTLE_BAND      = 0.01


def bias_deck(setting: Setting, supply: str, analysis: list, probes: list, control: list = None) -> str:
    """The bias cell feeding one like cell's 1 mA tail, whose supply current is measured apart."""
    tail = ROOT / "build" / "extracted" / f"{TAIL_CELL}.spice"
    if not tail.exists():
        raise spice.SimulationError(f"{tail} is missing: run signoff extract first")
    lines = [
        "* drecl_bias bench",
        setting.header,
        f".include {setting.netlist}",
        f".include {tail}",
        f"VCC VCC 0 {supply}",
        "VTAIL vcc_tail VCC 0",
        "VEE VEE 0 0",
        "VHIGH in_t VCC 0",
        "VLOW in_c VCC -0.3",
        "XDUT VB VCC VEE drecl_bias",
        f"XTAIL in_t in_c out_t out_c VB vcc_tail VEE {TAIL_CELL}",
        *analysis,
        ".control",
        "run",
        *(control or ["wrdata wave.txt v(VB) i(VTAIL) " + " ".join(f"v({node})" for node in probes)]),
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_time(time, values, after: float, band: float) -> float:
    """Time after 'after' at which the waveform last enters, and then stays in, a band around its final value."""
    time = np.asarray(time)
    values = np.asarray(values)
    final = float(values[-1])
    if final <= 0:
        raise measure.MeasureError(f"the final value {final:.4g} is not positive: the bias never started")
    outside = np.nonzero((np.abs(values - final) > band * final) & (time >= after))[0]
    if len(outside) == 0:
        return 0.0
    entered = float(time[outside[-1] + 1])

    # the final value is trusted only after a quiet tenth of the run
    if time[-1] - entered < 0.1 * (time[-1] - after):
        raise measure.MeasureError("the waveform has not settled by the end of the run")
    return entered - after


def supply_sensitivity(low: float, nominal: float, high: float, step: float) -> float:
    """Relative change of the tail over the relative change of the supply, signed."""
    if nominal <= 0:
        raise measure.MeasureError("no tail current at the nominal supply")
    return (high - low) / nominal / (2 * step)


def bias_point(setting: Setting, folder: Path, vdd: float) -> float:
    deck = bias_deck(setting, str(vdd), [".op"], [], ["let tail_a = -i(VTAIL)", "print tail_a"])
    figures = spice.run(deck, folder)
    return spice.need(figures, "tail_a")[0]


def bias_bench(name: str, setting: Setting) -> dict:
    cell = Cell(name)
    step = 0.05
    with ThreadPoolExecutor(max_workers=cores.workers(3)) as pool:
        jobs = [pool.submit(bias_point, setting, setting.folder / label, setting.vdd * factor)
                for label, factor in (("low", 1 - step), ("nominal", 1.0), ("high", 1 + step))]
        low, nominal, high = [job.result() for job in jobs]

    # start-up after a fast supply ramp
    ramp = f"pwl(0 0 100p 0 {100 + FAST_RAMP_NS * 1000:.0f}p {setting.vdd})"
    deck = bias_deck(setting, ramp, [f".tran 2p {FAST_STOP_NS}n uic"], [])
    spice.run(deck, setting.folder / "fast")
    wave = measure.read_wrdata(setting.folder / "fast" / "wave.txt", ["vb", "i_tail"])
    settle = settle_time(wave["time"] * 1e9, wave["vb"], 0.1 + FAST_RAMP_NS, SETTLE_BAND)

    # start-up from zero after a slow ramp
    ramp = f"pwl(0 0 {SLOW_RAMP_US}u {setting.vdd})"
    deck = bias_deck(setting, ramp, [f".tran 10n {SLOW_STOP_US}u uic"], [])
    spice.run(deck, setting.folder / "slow")
    wave = measure.read_wrdata(setting.folder / "slow" / "wave.txt", ["vb", "i_tail"])
    slow = settle_time(wave["time"] * 1e6, wave["vb"], SLOW_RAMP_US, SETTLE_BAND)

    return {"tail_error_pct": tail_error(nominal * 1000, 1, cell.spec.tail_ma),
            "supply_sensitivity": supply_sensitivity(low, nominal, high, step),
            "settle_ns": settle, "slow_settle_us": slow}


def bias_headroom(name: str, setting: Setting) -> dict:
    """Stress of every bias HBT over a transient at a steady supply, with a 10 mV step on it."""
    cell = Cell(name)
    terminals = cell.npn_terminals({})
    nodes = sorted({node for _, *nets in terminals for node in nets} - {"vcc", "vee"})
    step = f"pwl(0 {setting.vdd} 1n {setting.vdd} 1.02n {setting.vdd + RIPPLE_STEP_V})"
    deck = bias_deck(setting, step, [".tran 2p 4n"], nodes)
    spice.run(deck, setting.folder)
    wave = measure.read_wrdata(setting.folder / "wave.txt", ["vb", "i_tail", *nodes])
    voltages = dict(wave)
    voltages["vcc"] = np.interp(wave["time"], [0, 1e-9, 1.02e-9], [setting.vdd, setting.vdd, setting.vdd + RIPPLE_STEP_V])
    voltages["vee"] = np.zeros_like(wave["time"])
    vce, vbc = stress(terminals, voltages)
    tail = -float(wave["i_tail"][0])
    return {"vce_max_v": vce, "vbc_max_v": vbc, "tail_error_pct": tail_error(tail * 1000, 1, cell.spec.tail_ma)}

