# ------------------------------------------------------------------------------
# arcs.py : timing arcs and their sensitising states
# ------------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    """A differential input pair switching while other pairs are held: 'static' fixes them, 'sides' lets them take
    either value, and the slowest of those states is the arc's delay."""
    pair:   tuple
    static: dict = field(default_factory=dict)
    sides:  tuple = ()

    def states(self) -> list:
        states = []
        for values in itertools.product((0, 1), repeat=len(self.sides)):
            state = dict(self.static)
            state.update(zip(self.sides, values))
            states.append(state)
        return states

    def when(self) -> str:
        """The Liberty condition of the held pins, in a fixed order."""
        terms = [pin if value else f"!{pin}" for pin, value in sorted(self.static.items())]
        return " & ".join(terms)


def complement(pin: str) -> str:
    return f"{pin}_N"


def held_levels(state: dict, levels: dict, evaluate, vdd: float) -> dict:
    """Voltages of every held pin and its complement."""
    voltages = {}
    for pin, value in state.items():
        low, high = (evaluate(level, vdd) for level in levels[pin])
        voltages[pin] = high if value else low
        voltages[complement(pin)] = low if value else high
    return voltages
