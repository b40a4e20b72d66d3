# ---------------------------------------------------------------------------
# spice.py : ngspice runs and result files for the benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice reports some faults only in its log and still exits 0
FATAL = re.compile(
    r"(?im)^\s*(?:error\b|.*\bfatal\b|.*simulation\(s\) aborted|.*timestep too small"
    r"|.*singular matrix|.*could not find a valid modelname|.*unknown subckt|.*no such vector"
    r"|.*measure .* failed|.*doAnalyses: .*)"
)

# The kit's varactor model evaluates cosh in a B-source, which overflows on a
# far Newton iterate. ngspice rejects that iterate and goes on, so the two
# lines it prints are not a failure of the run.
RECOVERED = re.compile(r"(?im)^\s*error: \S+ out of range for cosh\s*\n\s*in line b\.\S+\s*$")


def includes():
    """Model and cell includes that signoff made for this corner."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(f"{variable} is not set; run the bench through signoff")
        if not Path(path).is_file():
            raise SimulationError(f"{variable} names {path}, which does not exist")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run(deck, name, folder, timeout=None):
    """Write and run one deck in batch mode and return its log.

    A stalled transient ends in ngspice's own error, which fails the run, so
    no wall-clock limit is set by default: one would end a run that is only
    slowed by the machine's load and, in the loop bench, start it again at a
    finer step. The sign-off command's time-out bounds a run that hangs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck_path.name, "-o", log_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    text += done.stdout + done.stderr
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; see {log_path}")
    fault = FATAL.search(RECOVERED.sub("", text))
    if fault:
        raise SimulationError(f"{name}: {fault.group(0).strip()}; see {log_path}")
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise SimulationError(f"{path}: the first column does not rise")
    # ngspice writes a breakpoint twice; keep the later row
    data = data[np.append(steps > 0, True)]
    return {name: data[:, index] for index, name in enumerate(names)}


def values(text):
    """The 'name = number' lines of an ngspice log, last one wins."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\b", text):
        found[name.lower()] = float(number)
    return found
