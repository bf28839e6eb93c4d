# ===========================================================================
# channel_ac.py            AC run of the channel's SPICE view
# ===========================================================================

import re
from pathlib import Path

from homshift import spice
from homshift.spice import BenchError
from model.channel import FIT_MAX, PORTS

AC_STEP = 25e6

def check_file(path):
    """A SPICE view that ngspice could load, or a BenchError that says why not."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run python3 tools/make_channel.py")
    text = path.read_text(errors="replace")
    if not re.search(r"^\.subckt\s+channel\s+vin\s+vout\s+ain\s+aout\s+ref\s*$", text,
                     re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{path} holds no subcircuit 'channel vin vout ain aout ref'")
    if not re.search(r"^\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{path} has no .ends; the file is cut short")

    # ngspice reads a garbled number such as 1.0e+x as 1.0 without a word
    fields = {"g": 5, "r": 3, "c": 3, "f": 4}
    for index, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0].lower() not in fields:
            continue
        count = fields[words[0][0].lower()]
        if len(words) != count + 1 or not re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", words[-1]):
            raise BenchError(f"{path} line {index} is garbled: {line.strip()}")
    return path


def lane_instances(name, driven):
    """P and N instances of the channel with every free end on 50 ohm."""
    lines = []
    for side in ("p", "n"):
        nodes = {port: f"{name}_{port}_{side}" for port in PORTS}
        lines.append(f"X{name}_{side} {nodes['vin']} {nodes['vout']} {nodes['ain']} "
                     f"{nodes['aout']} 0 channel")
        for port in PORTS:
            if port == driven:
                lines.append(f"R{name}_{port}_{side} {name}_src_{side} {nodes[port]} 50")
            else:
                lines.append(f"R{name}_{port}_{side} {nodes[port]} 0 50")
    return lines


def spice_ac(path, folder):
    """Differential through and FEXT of the SPICE view from an ngspice AC run."""
    path = check_file(path)
    points = int(round(FIT_MAX / AC_STEP))
    lines = ["* channel ac", f".include {Path(path).resolve()}", ""]
    for name, driven in (("thr", "vin"), ("ext", "ain")):
        lines.append(f"V{name}_p {name}_src_p 0 DC 0 AC 0.5")
        lines.append(f"V{name}_n {name}_src_n 0 DC 0 AC 0.5 180")
        lines += lane_instances(name, driven)
    # KLU, because the fitted core's controlled sources make a large sparse matrix
    lines += ["", ".control", "set num_threads=1", "option klu",
              f"ac lin {points} {AC_STEP:.6g} {FIT_MAX:.6g}",
              "let through = 2 * (v(thr_vout_p) - v(thr_vout_n))",
              "let fext = 2 * (v(ext_vout_p) - v(ext_vout_n))",
              "write ac.raw through fext",
              ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "ac")
    vectors = spice.read_raw(Path(folder) / "ac.raw")
    for name in ("frequency", "through", "fext"):
        if name not in vectors:
            raise BenchError(f"ac.raw holds no vector {name}")
    frequency = vectors["frequency"].real
    if len(frequency) != points or abs(frequency[-1] - FIT_MAX) > 1.0:
        raise BenchError(f"ac.raw holds {len(frequency)} points, not {points}")
    return frequency, vectors["through"], vectors["fext"]
