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
PROBLEM = re.compile(r"\b(error|failed|could not|not found|aborted)\b", re.IGNORECASE)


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


class Session:
    """One ngspice process in pipe mode, which takes its commands one batch at a time, so that a search can
    choose each run from the result of the last while the models load once."""

    def __init__(self, deck, folder, found_kit):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in ("deck.sp", "commands.txt", "stdout.txt", "stderr.txt"):
            (self.folder / old).unlink(missing_ok=True)
        (self.folder / ".spiceinit").write_text(init_text(found_kit))
        (self.folder / "deck.sp").write_text(deck)
        self.runs = 0
        self.cpu_seconds = 0.0
        self._log = open(self.folder / "commands.txt", "w")
        self._out = open(self.folder / "stdout.txt", "w")
        self._err = open(self.folder / "stderr.txt", "w+")
        self._process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=self._err, text=True,
                                         env=environment())

    def ask(self, *commands):
        """Send COMMANDS and return the tagged lines that they print; anything doubtful is an error."""
        for command in commands:
            if command.split()[:1] in (["tran"], ["op"]):
                self.runs += 1
        text = "\n".join(commands + (f'echo "{TAG} done"',)) + "\n"
        self._log.write(text)
        try:
            self._process.stdin.write(text)
            self._process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice stopped taking commands")
        lines = []
        while True:
            line = self._process.stdout.readline()
            if not line:
                self._fail("ngspice stopped before the end of its commands")
            self._out.write(line)
            if line.split() == [TAG, "done"]:
                break
            lines.append(line.rstrip("\n"))
        self._check(lines)
        return tagged(lines)

    def _check(self, lines):
        self._err.flush()
        self._err.seek(0)
        problem = first_problem(lines, self._err.read())
        if problem:
            self._fail(problem)

    def _fail(self, message):
        self.close(quietly=True)
        raise SimulationError(f"{self.folder}: {message}")

    def close(self, quietly=False):
        if self._process.returncode is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            _, status, usage = os.wait4(self._process.pid, 0)
            self._process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu_seconds = usage.ru_utime + usage.ru_stime
            self._process.stdout.close()
            for stream in (self._log, self._out, self._err):
                stream.close()
            if self._process.returncode != 0 and not quietly:
                raise SimulationError(f"{self.folder}: ngspice exited with status {self._process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(quietly=kind is not None)


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse(stdout, stderr, returncode, where="ngspice"):
    """Tagged lines as lists of fields; anything doubtful is an error."""
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with status {returncode}")
    problem = first_problem(stdout.splitlines(), stderr)
    if problem:
        raise SimulationError(f"{where}: {problem}")
    fields = tagged(stdout.splitlines())
    if not fields or fields[-1] != ["done"]:
        raise SimulationError(f"{where}: output ends before the deck's last line")
    return fields[:-1]


def first_problem(lines, stderr):
    """The first doubtful line: any line on standard error, then an output line that names a problem."""
    problems = [line for line in stderr.splitlines() if line.strip()]
    problems += [line for line in lines if PROBLEM.search(line)]
    return problems[0].strip() if problems else None


def tagged(lines):
    """The fields after the tag of each tagged line."""
    return [line.split()[1:] for line in lines if line.split()[:1] == [TAG]]


def number(text, where):
    if not _NUMBER.match(text):
        raise SimulationError(f"{where}: '{text}' is not a number")
    return float(text)
