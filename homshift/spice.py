# ===========================================================================
# spice.py                 ngspice decks, runs and raw files
# ===========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

# Lines of an ngspice log that void a run
FATAL = re.compile(
    r"(^\s*error\b|\berror:|fatal|aborted|timestep too small"
    r"|no such vector|could not find|unknown subckt|simulation interrupted"
    r"|cannot recover|run simulation\(s\) aborted|measure .* failed)",
    re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench could not produce a measured figure."""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def signoff_env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set; run the bench through signoff")
    return value


def corner():
    """The corner that signoff passes to a command bench."""
    header = Path(signoff_env("HEADER"))
    netlist = Path(signoff_env("NETLIST"))
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"{path} is missing or empty")
    return {
        "name": signoff_env("CORNER"),
        "header": header,
        "netlist": netlist,
        "dir": Path(signoff_env("DIR")),
        "vcc": float(signoff_env("VCC")),
        "vdd": float(signoff_env("VDD")),
        "temp": float(signoff_env("TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED") or "1",
    }


def prepare(folder):
    """Make a run folder with the kit's .spiceinit, which loads the OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"{init} is missing")
    shutil.copy(init, folder / ".spiceinit")
    return folder


def run(deck_text, folder, name="deck"):
    """Run one ngspice deck in batch mode and return its log text."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {name}.log:\n"
                         + tail(log))
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if bad:
        raise BenchError(f"ngspice reported a failure on {deck}:\n" + "\n".join(bad[:10]))
    return log


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def measures(log, names):
    """Values of .meas results printed in a log; every name must be found once."""
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", re.IGNORECASE | re.MULTILINE)
        hits = pattern.findall(log)
        if not hits:
            raise BenchError(f"measure {name} found nothing")
        found[name] = float(hits[-1])
    return found


def read_raw(path):
    """Vectors of an ngspice binary raw file (real data), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:at].decode("latin-1").splitlines()
    points = variables = None
    names = []
    complex_data = False
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "flags":
            complex_data = "complex" in value
        elif key == "variables":
            for entry in header[index + 1:index + 1 + variables]:
                names.append(entry.split()[1].lower())
    if points is None or variables is None or len(names) != variables:
        raise BenchError(f"{path} has a garbled header")
    width = 2 if complex_data else 1
    body = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if body.size < points * variables * width:
        raise BenchError(f"{path} holds {body.size} values, not {points * variables * width}")
    body = body[:points * variables * width].reshape(points, variables * width)
    if complex_data:
        body = body[:, 0::2] + 1j * body[:, 1::2]
    return {name: body[:, column] for column, name in enumerate(names)}


def read_named(path, names):
    """Named vectors of one raw file; every name must be there."""
    try:
        vectors = read_raw(path)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    missing = [key for key in names if key not in vectors]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return vectors


def finite_vector(vectors, name):
    """One vector of a run, which must be there and finite."""
    if name not in vectors:
        raise BenchError(f"the run saved no vector {name}")
    values = np.real(vectors[name])
    if not np.all(np.isfinite(values)):
        raise BenchError(f"vector {name} holds a NaN or an infinity")
    return values


def nodesets(vectors, skip=()):
    """.nodeset lines that hold every node at its value at the end of a transient.

    Nets in skip (those that sources drive) and device-internal nodes are left out.
    """
    if "time" not in vectors or len(vectors["time"]) == 0:
        raise BenchError("the power-up run has no time points")
    skip = {net.lower() for net in skip}
    lines = []
    for name, wave in sorted(vectors.items()):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        net = name[2:-1]
        if net in skip or "#" in net:
            continue
        value = float(np.real(wave[-1]))
        if not np.isfinite(value):
            raise BenchError(f"the power-up run ends with {net} not finite")
        lines.append(f".nodeset v({net})={value:.6g}")
    if not lines:
        raise BenchError("the power-up run holds no node voltage")
    return "\n".join(lines) + "\n"


def deck_head(title, env, includes=()):
    """Title, corner header, cell netlist and project includes of a bench deck."""
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {Path(item).resolve()}" for item in includes]
    return "\n".join(lines) + "\n"


def main(function):
    """Run a bench's main function, turning any bench failure into exit 1."""
    try:
        function()
    except BenchError as error:
        fail(str(error))
