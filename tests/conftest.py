import importlib
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# GARBLED TRANSIENT RECORDS
# Every single-vector transient reader must refuse these.
GARBLED_TRAN = [
    "missing.dat",
    "empty.dat",
    "tran1_header_only.dat",
    "tran1_no_names.dat",
    "tran1_text.dat",
    "tran1_nan.dat",
    "tran1_columns.dat",
    "tran1_extra_column.dat",
    "tran2_two_scales.dat",
]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hush import wrdata  # noqa: E402


class Outcome:
    def __init__(self, code, stdout, stderr):
        self.code = code
        self.stdout = stdout
        self.stderr = stderr
        self.figures = {}
        for line in stdout.splitlines():
            name, _, value = line.partition(" = ")
            self.figures[name] = float(value)


def case(name):
    return str(CASES / name)


@pytest.fixture
def cli(capsys):
    """Run a module's command line in this process, as `python3 -m hush.NAME` would."""

    def call(module, *arguments):
        entry = importlib.import_module(f"hush.{module}")
        try:
            code = wrdata.run(f"hush.{module}", entry.main, [str(item) for item in arguments])
        except SystemExit as stop:
            code = stop.code
        captured = capsys.readouterr()
        return Outcome(code, captured.out, captured.err)

    return call


def shell(module, *arguments):
    """Run `python3 -m hush.NAME` in a child process from the project's root."""
    done = subprocess.run([sys.executable, "-m", f"hush.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return Outcome(done.returncode, done.stdout, done.stderr)
