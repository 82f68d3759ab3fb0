# ------------------------------------------------------------------------------
# measure.py : crossings, levels and edges of waveforms
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path: Path, names: list) -> dict:
    """Columns of an ngspice wrdata file: time then value for every vector, in the order given."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: waveform file is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: waveform file is garbled ({error})") from error
    if table.shape[0] < 3 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and some rows, got {table.shape}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": time, **{name: table[:, 2 * index + 1] for index, name in enumerate(names)}}


def crossing(time, values, level: float, rising: bool, after: float = 0.0, before: float = None) -> float:
    """First time in [after, before] at which the waveform passes 'level' in the given sense."""
    time = np.asarray(time)
    values = np.asarray(values)
    last = len(time) - 1
    if last < 1:
        raise MeasureError("no samples: the waveform has fewer than two")

    # segments that overlap the window, including those that straddle its ends
    first = max(0, int(np.searchsorted(time, after, side="right")) - 1)
    stop = last if before is None else min(last, int(np.searchsorted(time, before, side="left")))
    if stop <= first:
        raise MeasureError(f"no samples between {after} and {before}")
    for index in range(first, stop):
        low, high = values[index], values[index + 1]
        if rising and low < level <= high or not rising and low > level >= high:
            fraction = (level - low) / (high - low)
            moment = float(time[index] + fraction * (time[index + 1] - time[index]))
            if moment < after:
                continue
            if before is not None and moment > before:
                break
            return moment
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4f} between {after} and {before}")


def crossings(time, values, level: float, after: float = 0.0) -> np.ndarray:
    """Every time after 'after' at which the waveform passes 'level', in either sense."""
    time = np.asarray(time)
    values = np.asarray(values) - level
    if len(time) < 2:
        raise MeasureError("no samples: the waveform has fewer than two")
    index = np.nonzero((values[:-1] < 0) != (values[1:] < 0))[0]
    moments = time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    return moments[moments >= after]


def level(time, values, start: float, stop: float) -> float:
    """Mean value over a settled window."""
    time = np.asarray(time)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError(f"no samples between {start} and {stop}")
    return float(np.mean(np.asarray(values)[window]))


def edge(time, values, low: float, high: float, rising: bool, after: float, lower_pct=20.0, upper_pct=80.0):
    """Mid-swing crossing and 20-80 transition of one edge between two settled levels."""
    if high - low <= 0:
        raise MeasureError(f"no swing: low {low:.4f} is not below high {high:.4f}")
    swing = high - low
    middle = crossing(time, values, low + 0.5 * swing, rising, after)
    first = low + lower_pct / 100 * swing if rising else low + upper_pct / 100 * swing
    second = low + upper_pct / 100 * swing if rising else low + lower_pct / 100 * swing
    start = crossing(time, values, first, rising, after)
    stop = crossing(time, values, second, rising, start)
    return middle, stop - start
