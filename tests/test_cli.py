"""Bad inputs through the command line: one line naming the file, a non-zero exit, no traceback."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "tests" / "cases" / "netlist" / "sources" / "cells"


def run(project, *args, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **environment)
    return subprocess.run([sys.executable, "-m", "yardcells", *args], cwd=project, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copyfile(ROOT / "cells" / "ya_cinv2.py", tmp_path / "cells" / "ya_cinv2.py")
    return tmp_path


def one_line(finished, *names):
    assert finished.returncode != 0
    lines = finished.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("yardcells: "), finished.stderr
    assert "Traceback" not in finished.stderr + finished.stdout
    for name in names:
        assert name in lines[0], lines[0]
    return lines[0]


def test_missing_kit(project):
    line = one_line(run(project, "layout", PDK_ROOT=str(project / "nokit")), str(project / "nokit"))
    assert "not installed" in line


def test_unknown_cell(project):
    one_line(run(project, "layout", "ya_absent_x1"), "cells/ya_absent.py:", "no such cell source")


def test_garbled_cell_source(project):
    (project / "cells" / "ya_garbled.py").write_text('import hdl21 as h\nFUNCTION = {\n    "Y": !\n')
    one_line(run(project, "layout", "ya_garbled_x1"), "cells/ya_garbled.py:2:")


def test_bare_width_read_as_metres(project):
    shutil.copyfile(SOURCES / "ya_bare.py", project / "cells" / "ya_bare.py")
    line = one_line(run(project, "layout", "ya_bare_x1"), "ya_bare_x1.spice:")
    assert "read as metres" in line


def test_unknown_device_model(project):
    text = (ROOT / "cells" / "ya_cinv2_x1.spice").read_text()
    (project / "cells" / "ya_odd_x1.spice").write_text(
        text.replace("ya_cinv2_x1", "ya_odd_x1").replace("sg13_lv_nmos", "sg13_nokit_nmos"))
    one_line(run(project, "layout", "ya_odd_x1", YARDCELLS_NETLIST="direct"), "cells/ya_odd_x1.spice:",
             "sg13_nokit_nmos")


def test_debug_prints_the_traceback(project):
    finished = run(project, "layout", "ya_absent_x1", "--debug")
    assert finished.returncode != 0
    assert "Traceback" in finished.stderr
    assert finished.stderr.strip().splitlines()[-1].startswith("yardcells: cells/ya_absent.py")
