# ------------------------------------------------------------------------------
# netlist.py : schematic circuits and their CDL
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    nets:   tuple
    params: tuple = ()

    def line(self) -> str:
        text = " ".join(f"{key}={value}" for key, value in self.params)
        return f"{self.name} {' '.join(self.nets)} {self.model} {text}".rstrip()


@dataclass
class Circuit:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)
    levels:  dict = field(default_factory=dict)

    def add(self, name: str, model: str, nets, **params) -> Device:
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} given twice")
        device = Device(name, model, tuple(nets), tuple(params.items()))
        self.devices.append(device)
        return device

    def nets(self) -> set:
        return {net for device in self.devices for net in device.nets}

    def cdl(self, source: str) -> str:
        lines = [
            f"* {self.name} : schematic written from {source}",
            f".SUBCKT {self.name} {' '.join(self.ports)}",
        ]
        lines += [device.line() for device in self.devices]
        lines += [f".ENDS {self.name}", ""]
        return "\n".join(lines)


def npn(circuit: Circuit, name: str, collector: str, base: str, emitter: str, nx: int, substrate: str = "VEE"):
    """A Q element with Nx last: the form that both Magic with netgen and the kit's KLayout LVS match."""
    from drecl import kit

    if not name.startswith("Q"):
        raise ValueError(f"{circuit.name}: npn13G2 {name} must be a Q element")
    kit.check_nx(nx, f"{circuit.name}.{name}")
    return circuit.add(name, "npn13G2", (collector, base, emitter, substrate),
                       le=f"{kit.NPN_EMITTER_LENGTH_UM}u", we=f"{kit.NPN_EMITTER_WIDTH_UM}u", Nx=nx)


def resistor(circuit: Circuit, name: str, model: str, plus: str, minus: str, width_um: float,
             length_um: float, substrate: str = "VEE"):
    if not name.startswith("X"):
        raise ValueError(f"{circuit.name}: {model} {name} must be an X element")
    return circuit.add(name, model, (plus, minus, substrate), w=f"{width_um:g}u", l=f"{length_um:g}u", b=0)
