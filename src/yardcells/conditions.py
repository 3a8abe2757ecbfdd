"""Run conditions shared by the characteriser, the sizing runs, the block and the router: the corner table
of the limits file and the worker count."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/yardcells.limits.toml"
PROCESS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class ConditionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        if self.process not in PROCESS_SECTIONS:
            raise ConditionError(f"corner {self.name}: no model section for process {self.process}")
        return PROCESS_SECTIONS[self.process]

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"yardcells_{self.name}_{volts}V_{temp}C"


def corners(root="."):
    path = Path(root) / LIMITS
    if not path.is_file():
        raise ConditionError(f"{path}: no limits file")
    found = []
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise ConditionError(f"{path}: a corner has no {missing}") from None
    if not found:
        raise ConditionError(f"{path}: no corners")
    return found


def corner(name, root="."):
    found = {entry.name: entry for entry in corners(root)}
    if name not in found:
        raise ConditionError(f"{LIMITS}: no corner named {name}")
    return found[name]


def workers():
    """Worker processes or threads: YARDCELLS_JOBS, or else every core."""
    text = os.environ.get("YARDCELLS_JOBS")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise ConditionError(f"YARDCELLS_JOBS={text} is not a positive count")
        return int(text)
    return os.cpu_count() or 1
