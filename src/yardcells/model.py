"""Netlist model shared by every stage."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    fingers: int = 1
    block: str = ""
    model: str = ""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "signal"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    critical: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    path: str = "direct"
    flip_flop: dict = field(default_factory=dict)   # state -> {"clocked_on": pin, "next_state": expression}

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name}: no port {name}")

    @property
    def port_names(self):
        return [port.name for port in self.ports]

    def supply(self, use):
        names = [port.name for port in self.ports if port.use == use]
        if len(names) != 1:
            raise ValueError(f"{self.name}: expected one {use} port, found {names}")
        return names[0]

    def nets(self):
        found = set()
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found
