import re
import subprocess

LIMIT = 900  # s, a hung run fails the bench


class SimulationError(RuntimeError):
    pass


def run(name, folder, done):
    """Run deck `name`.sp in `folder` in batch mode and return its log.

    The log is kept as `name`.log. A time-out, a non-zero exit, an error line or a log without
    the deck's closing line `done` is a failed run.
    """
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=LIMIT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{name}: ngspice reported an error (see {name}.log)")
    if done not in log:
        raise SimulationError(f"{name}: the deck stopped before its end (see {name}.log)")
    return log
