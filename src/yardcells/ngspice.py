"""ngspice batch runs with the kit's models, one process and one folder each."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MOS_LIBRARY = "cornerMOSlv.lib"
TAG = "yc"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def ngspice(self):
        return self.root / KIT / "libs.tech" / "ngspice"

    @property
    def models(self):
        return self.ngspice / "models"

    def osdi(self):
        paths = [self.ngspice / "osdi" / name for name in OSDI]
        for path in paths:
            if not path.is_file():
                raise SimulationError(f"{path}: OSDI file of the kit not found")
        return paths

    def mos_library(self):
        path = self.models / MOS_LIBRARY
        if not path.is_file():
            raise SimulationError(f"{path}: model library of the kit not found")
        return path


def kit(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise SimulationError(f"{path / KIT}: kit not found")
    return Kit(path)


def init_text(found_kit):
    # the kit's own .spiceinit builds these paths from $PDK, which may name another kit
    lines = ["set num_threads=1", f"setcs sourcepath = ( {found_kit.models} )"]
    lines += [f"osdi '{path}'" for path in found_kit.osdi()]
    return "\n".join(lines) + "\n"


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


@dataclass
class Run:
    folder: Path
    lines: list
    cpu_seconds: float


def run(deck, folder, found_kit):
    """Run DECK (text) in FOLDER; return its tagged output lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("deck.sp", "stdout.txt", "stderr.txt"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init_text(found_kit))
    (folder / "deck.sp").write_text(deck)
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL, env=environment())
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    stdout = (folder / "stdout.txt").read_text(errors="replace")
    stderr = (folder / "stderr.txt").read_text(errors="replace")
    lines = parse(stdout, stderr, process.returncode, folder)
    return Run(folder, lines, usage.ru_utime + usage.ru_stime)


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse(stdout, stderr, returncode, where="ngspice"):
    """Tagged lines as lists of fields; anything doubtful is an error."""
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with status {returncode}")
    problems = [line for line in stderr.splitlines() if line.strip()]
    problems += [line for line in stdout.splitlines()
                 if re.search(r"\b(error|failed|could not|not found|aborted)\b", line, re.IGNORECASE)]
    if problems:
        raise SimulationError(f"{where}: {problems[0].strip()}")
    tagged = [line.split()[1:] for line in stdout.splitlines() if line.split()[:1] == [TAG]]
    if not tagged or tagged[-1] != ["done"]:
        raise SimulationError(f"{where}: output ends before the deck's last line")
    return tagged[:-1]


def number(text, where):
    if not _NUMBER.match(text):
        raise SimulationError(f"{where}: '{text}' is not a number")
    return float(text)
