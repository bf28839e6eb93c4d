# ===========================================================================
# frontend.py              Shared corners and decks of the block benches
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from homshift import spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

RUNS = Path("/tmp/frontend")

# Corners of the locked limits
CORNERS = {
    "typical": {"mos": "tt", "hbt": "typ", "res": "typ", "cap": "typ", "dio": "tt",
                "temp": 27, "vcc": 3.3, "vdd": 1.2},
    "slow":    {"mos": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "dio": "ss",
                "temp": 125, "vcc": 3.135, "vdd": 1.14},
    "fast":    {"mos": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "dio": "ff",
                "temp": -40, "vcc": 3.465, "vdd": 1.26},
    "cold":    {"mos": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "dio": "ss",
                "temp": -40, "vcc": 3.135, "vdd": 1.14},
}


def header(corner, cells):
    """Model sections, temperature, supply and cell includes of one corner."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    lines = [
        f".lib cornerMOSlv.lib mos_{setting['mos']}",
        f".lib cornerMOShv.lib mos_{setting['mos']}",
        f".lib cornerHBT.lib hbt_{setting['hbt']}",
        f".lib cornerRES.lib res_{setting['res']}",
        f".lib cornerCAP.lib cap_{setting['cap']}",
        f".lib cornerDIO.lib dio_{setting['dio']}",
        f".temp {setting['temp']}",
        f".param vcc={setting['vcc']} vdd={setting['vdd']}",
    ]
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"cell {path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def subckt_body(text, name):
    """Port names and device lines of one .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports = None
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word.lower() for word in words[2:]]
            continue
        if ports is not None:
            if words[0].lower() == ".ends":
                return ports, body
            body.append(words)
    raise BenchError(f"subckt {name} not found or not closed")


def hbts(text, name, instance, connections):
    """Each npn13G2 of a subckt as (device, collector, base, emitter) bench node names."""
    ports, body = subckt_body(text, name)
    if len(connections) != len(ports):
        raise BenchError(f"{name} has {len(ports)} ports, the bench gives {len(connections)}")
    mapping = dict(zip(ports, [node.lower() for node in connections]))

    def node(local):
        local = local.lower()
        return mapping.get(local, f"{instance}.{local}".lower())

    found = []
    for words in body:
        if words[0][0].lower() == "x" and len(words) > 5 and words[5].lower() == "npn13g2":
            found.append((words[0].lower(), node(words[1]), node(words[2]), node(words[3])))
    if not found:
        raise BenchError(f"{name} holds no npn13G2")
    return found


def worst(values):
    """Largest value of a mapping and its key; an empty mapping is an error."""
    if not values:
        raise BenchError("nothing to take the worst of")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def compression(gain, vin, vout):
    """Shortfall of a large-signal output against the small-signal gain, in percent."""
    if gain == 0 or vin == 0:
        raise BenchError("compression needs a nonzero gain and input")
    return 100.0 * (1.0 - vout / (gain * vin))


def run(deck, bench, corner):
    """Run a deck in the bench's own folder for one corner."""
    return spice.run(deck, RUNS / bench / corner, name=bench)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def bandwidth(frequency, response):
    """-3 dB frequency against the first point, after any peaking, and the peak in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise BenchError("bandwidth needs matching frequency and response vectors")
    if magnitude[0] <= 0:
        raise BenchError("bandwidth needs a nonzero low-frequency gain")
    limit = magnitude[0] / np.sqrt(2.0)
    above = np.nonzero(magnitude >= limit)[0]
    last = above[-1]
    if last == magnitude.size - 1:
        raise BenchError(f"response stays within 3 dB up to {frequency[-1]:.3g} Hz")
    fraction = (magnitude[last] - limit) / (magnitude[last] - magnitude[last + 1])
    logs = np.log10(frequency[last:last + 2])
    corner = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    peaking = 20 * np.log10(magnitude.max() / magnitude[0])
    return corner, peaking


def slope_at_zero(vin, vout, span=0.01):
    """Small-signal gain of a DC transfer by a line fit within +-span of zero input."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    near = np.abs(vin) <= span
    if near.sum() < 3:
        raise BenchError(f"fewer than 3 sweep points within {span} V of zero")
    return np.polyfit(vin[near], vout[near], 1)[0]


def value_at(x, y, point):
    """Linear interpolation of a sweep at one point inside its range."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    if not x[order][0] <= point <= x[order][-1]:
        raise BenchError(f"{point} lies outside the sweep {x.min()} to {x.max()}")
    return float(np.interp(point, x[order], y[order]))


def read_raw(path):
    return spice.read_raw(path)


def headroom(vectors, devices, select=None):
    """Largest VCE and VCB of each HBT over the selected points of a sweep."""
    table = {}
    for device, collector, base, emitter in devices:
        voltages = []
        for node in (collector, base, emitter):
            key = f"v({node})"
            if node == "0":
                voltages.append(0.0)
            elif key in vectors:
                voltages.append(np.real(vectors[key]))
            elif node in vectors:
                voltages.append(np.real(vectors[node]))
            else:
                raise BenchError(f"node {node} of {device} is not in the raw file")
        vc, vb, ve = (np.broadcast_to(value, np.shape(voltages[0]) or (1,)) for value in voltages)
        mask = np.ones(vc.shape, dtype=bool) if select is None else np.asarray(select)
        if not mask.any():
            raise BenchError("no sweep point selected for the headroom check")
        table[device] = (float((vc - ve)[mask].max()), float((vc - vb)[mask].max()))
    return table


def joined_sweep(positive, negative):
    """One DC sweep from two half sweeps that both start at zero input."""
    if set(positive) != set(negative):
        raise BenchError("the two half sweeps hold different vectors")
    joined = {}
    for name in positive:
        joined[name] = np.concatenate([negative[name][:0:-1], positive[name]])
    return joined
