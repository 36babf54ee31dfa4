import os
import re
import subprocess
from pathlib import Path

from .design import DesignError


class SimulationError(DesignError):
    pass


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

# lines that void a run; a failed .meas is judged by the caller
ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|could not find a valid modelname|Unable to open input file|"
    r"^Undefined parameter|singular matrix|[Nn]o convergence|unknown subckt",
    re.M,
)


def run(deck, run_dir, timeout=600):
    """Run one deck in batch mode, alone in its folder, on one thread. Returns the log text."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / "deck.sp"
    deck_path.write_text(deck)
    log = run_dir / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(run_dir))
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s in {run_dir}") from error
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {run_dir}: {reason}")
    return text


VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def printed(text):
    """Every "name = number" line of a log."""
    return {name: float(value) for name, value in VALUE.findall(text)}
