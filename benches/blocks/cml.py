# ===========================================================================
# cml.py                   Shared pieces of the CML block benches
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from homshift import measure, netlist, spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

RUNS = Path("/tmp/cml")

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

CORNERS = {
    "typical": dict(mos="mos_tt", hbt="hbt_typ", res="res_typ", cap="cap_typ", dio="dio_tt",
                    temp=27, vcc=3.3, vdd=1.2),
    "slow":    dict(mos="mos_ss", hbt="hbt_wcs", res="res_wcs", cap="cap_wcs", dio="dio_ss",
                    temp=125, vcc=3.135, vdd=1.14),
    "fast":    dict(mos="mos_ff", hbt="hbt_bcs", res="res_bcs", cap="cap_bcs", dio="dio_ff",
                    temp=-40, vcc=3.465, vdd=1.26),
    "cold":    dict(mos="mos_ss", hbt="hbt_wcs", res="res_wcs", cap="cap_wcs", dio="dio_ss",
                    temp=-40, vcc=3.135, vdd=1.14),
}

CELL_FILES = ["cells/bias.sp", "cells/cml_latch.sp", "cells/cml_xor.sp", "cells/clock_buffer.sp",
              "cells/cml_divider.sp", "lane/cml_flipflop.sp", "lane/cml_demux.sp"]

# The operating point of many latches on a balanced clock fails without a
# shunt to ground on every node and a small gmin.
OPTIONS = ".option rshunt=1e12 gmin=1e-10"

# Reference device of the bias cell, fed directly. The bias cell's common-mode
# follower left the operating point of the larger decks unsolved.
BIAS = """Vref   vref  0 {vcc}
Iref   vref  iref 50u
Xmref  iref iref 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Rib    iref  ib 1k
Cib    ib    0 2p"""

SOURCE_OHMS = 200            # Thevenin resistance of a 1.5 mA CML output
CLOCK_OHMS = 50              # bench clock source, per side
CLOCK_AMPLITUDE = 0.4        # open-circuit volts per side, 400 mVppd into 2 x 50 ohm
EDGE = 25e-12 / 0.6          # full linear ramp of a 25 ps 20-80 % edge


def header(corner):
    """Kit sections, corner, options and the project's CML files."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    setting = CORNERS[corner]
    models = Path("/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models}/cornerMOSlv.lib {setting['mos']}",
             f".lib {models}/cornerMOShv.lib {setting['mos']}",
             f".lib {models}/cornerHBT.lib {setting['hbt']}",
             f".lib {models}/cornerRES.lib {setting['res']}",
             f".lib {models}/cornerCAP.lib {setting['cap']}",
             f".lib {models}/cornerDIO.lib {setting['dio']}",
             f".temp {setting['temp']}",
             f".param vcc={setting['vcc']} vdd={setting['vdd']}",
             OPTIONS]
    lines += [f".include {ROOT / name}" for name in CELL_FILES]
    return "\n".join(lines)


def run(deck, bench, corner, name="deck"):
    """Run a deck in /tmp/cml/<bench>/<corner> and return the folder and log."""
    folder = RUNS / bench / corner
    log = spice.run(deck, folder, name)
    return folder, log


def emit(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def pwl(points):
    """PWL text of (time, value) pairs."""
    return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def bit_points(bits, unit, high, low, start, edge=EDGE):
    """Piecewise-linear NRZ levels, transitions centred on start + k * unit."""
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise BenchError("bit_points needs a non-empty list of 0 and 1")
    if edge >= unit:
        raise BenchError("the edge is longer than the unit interval")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = start + index * unit
            points += [(centre - edge / 2, level[bits[index - 1]]), (centre + edge / 2, level[bits[index]])]
    points.append((start + len(bits) * unit + unit, level[bits[-1]]))
    return points


def clock_points(frequency, cycles, amplitude, start, edge=EDGE):
    """Square clock about zero whose rising crossings fall at start + k / frequency.

    It rests at zero until a quarter period before start, so a coupling
    capacitor charged at the operating point sees no average offset.
    """
    period = 1 / frequency
    if edge >= period / 2:
        raise BenchError("the edge is longer than half the clock period")
    points = [(0.0, 0.0), (start - period / 2 - edge / 4, 0.0),
              (start - period / 2 + edge / 4, -amplitude)]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        points += [(rise - edge / 2, -amplitude), (rise + edge / 2, amplitude),
                   (fall - edge / 2, amplitude), (fall + edge / 2, -amplitude)]
    return points


def clock_source(frequency, cycles, start, nodes=("clkp", "clkn")):
    """50 ohm differential bench source coupled into the clock buffer inputs."""
    plus = pwl(clock_points(frequency, cycles, CLOCK_AMPLITUDE, start))
    minus = pwl([(t, -v) for t, v in clock_points(frequency, cycles, CLOCK_AMPLITUDE, start)])
    return "\n".join([
        f"Vclkp  srcp 0 {plus}",
        f"Vclkn  srcn 0 {minus}",
        f"Rclkp  srcp sp {CLOCK_OHMS}",
        f"Rclkn  srcn sn {CLOCK_OHMS}",
        f"Cclkp  sp {nodes[0]} 10p",
        f"Cclkn  sn {nodes[1]} 10p",
    ])


def data_source(name, bits, unit, vcc, start, nodes, swing=0.3, centre=None):
    """D-level data behind the Thevenin resistance of a CML output."""
    centre = vcc - swing / 2 if centre is None else centre
    high, low = centre + swing / 2, centre - swing / 2
    plus = pwl(bit_points(bits, unit, high, low, start))
    minus = pwl(bit_points(bits, unit, low, high, start))
    return "\n".join([
        f"V{name}p s{name}p 0 {plus}",
        f"V{name}n s{name}n 0 {minus}",
        f"R{name}p s{name}p {nodes[0]} {SOURCE_OHMS}",
        f"R{name}n s{name}n {nodes[1]} {SOURCE_OHMS}",
    ])


def toggle_source(name, first, transitions, vcc, nodes, swing=0.3, centre=None):
    """D-level data that starts at bit first and toggles at each listed time.

    A small swing starts from the full 0.3 V for the operating point, because
    latches holding a near-balanced input leave it unsolved.
    """
    centre = vcc - swing / 2 if centre is None else centre
    level = {1: centre + swing / 2, 0: centre - swing / 2}
    full = {1: vcc, 0: vcc - 0.3}
    transitions = sorted(transitions)
    if first not in (0, 1) or any(t <= 4 * EDGE for t in transitions):
        raise BenchError("toggle_source needs a first bit of 0 or 1 and transitions after four edges")
    points = {"p": [(0.0, full[first]), (EDGE, full[first]), (2 * EDGE, level[first])],
              "n": [(0.0, full[1 - first]), (EDGE, full[1 - first]), (2 * EDGE, level[1 - first])]}
    bit = first
    for instant in transitions:
        for side, sign in (("p", bit), ("n", 1 - bit)):
            points[side] += [(instant - EDGE / 2, level[sign]), (instant + EDGE / 2, level[1 - sign])]
        bit = 1 - bit
    lines = []
    for side, node in zip(("p", "n"), nodes):
        lines += [f"V{name}{side} s{name}{side} 0 {pwl(points[side])}",
                  f"R{name}{side} s{name}{side} {node} {SOURCE_OHMS}"]
    return "\n".join(lines)


def prbs7(count, state=0x5A):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def differential(vectors, plus, minus):
    for node in (plus, minus):
        if node not in vectors:
            raise BenchError(f"node {node} was not saved")
    return vectors[plus] - vectors[minus]


def edges(time, signal, direction, after=0.0, count=None):
    """Zero crossings of a differential signal after a time, checked for number."""
    found = measure.crossings(time, signal, 0.0, direction)
    found = found[found > after]
    if count is not None and found.size < count:
        raise BenchError(f"found {found.size} crossings after {after:.3e} s, expected {count}")
    return found


def delays(causes, effects, limit):
    """For each cause, the delay to the first effect after it within limit."""
    causes, effects = np.asarray(causes), np.asarray(effects)
    result = []
    for cause in causes:
        later = effects[(effects > cause) & (effects < cause + limit)]
        if later.size == 0:
            raise BenchError(f"no effect within {limit:.3e} s of the event at {cause:.4e} s")
        result.append(later[0] - cause)
    return np.array(result)


def since_last(causes, effects, limit):
    """For each effect, the delay from the latest cause before it within limit."""
    causes, effects = np.asarray(causes), np.asarray(effects)
    if effects.size == 0:
        raise BenchError("no effect to measure")
    result = []
    for effect in effects:
        earlier = causes[(causes < effect) & (causes > effect - limit)]
        if earlier.size == 0:
            raise BenchError(f"no cause within {limit:.3e} s before the event at {effect:.4e} s")
        result.append(effect - earlier[-1])
    return np.array(result)


def sampled_bits(time, signal, instants):
    """Signs of a differential signal at instants, as 0/1."""
    return (measure.sample(time, signal, instants) > 0).astype(int)


def deck_devices(deck, kind="npn13g2"):
    """Every device of a kind below the top-level instances of a deck, with its nodes."""
    library = netlist.read([ROOT / name for name in CELL_FILES])
    top = netlist.subcircuits(".subckt bench\n" + deck.split(".control")[0] + "\n.ends\n")
    found = {}
    for name, nodes, child in top["bench"]["instances"]:
        if child == kind:
            found[name] = nodes
        elif child in library:
            found.update(netlist.devices(library, child, name, nodes, kind))
    if not found:
        raise BenchError(f"the deck holds no {kind}")
    return found


def hbt_terminals(deck):
    """Every npn13G2 of a deck, as (collector, base, emitter) nodes."""
    return {name: nodes[:3] for name, nodes in deck_devices(deck).items()}


def node_vector(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})"
    if key not in vectors:
        key = node
    if key not in vectors:
        raise BenchError(f"node {node} was not saved")
    return vectors[key]


def largest(vectors, devices, pick, start):
    """Largest value of pick(collector, base, emitter) over devices after start."""
    time = vectors["time"]
    inside = time >= start
    if inside.sum() < 2:
        raise BenchError("fewer than two points after the start time")
    peak, where = -np.inf, None
    for name, (collector, base, emitter) in devices.items():
        value = pick(node_vector(vectors, collector), node_vector(vectors, base),
                     node_vector(vectors, emitter))
        value = np.broadcast_to(value, time.shape)[inside]
        if np.max(value) > peak:
            peak, where = float(np.max(value)), name
    return peak, where


def vce(c, b, e):
    return c - e


def vbc(c, b, e):
    return b - c


def supply_current(vectors, source, start):
    """Mean current drawn from a supply source after start (positive into the circuit)."""
    key = f"i({source})"
    if key not in vectors:
        raise BenchError(f"current of {source} was not saved")
    time = vectors["time"]
    inside = time >= start
    if inside.sum() < 2:
        raise BenchError("fewer than two points after the start time")
    return -np.trapezoid(vectors[key][inside], time[inside]) / (time[inside][-1] - time[inside][0])
