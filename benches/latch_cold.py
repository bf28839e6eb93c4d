#!/usr/bin/env python3
# ===========================================================================
# latch_cold.py            CML latch headroom and HBT voltages
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import measure, netlist, spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
START = 0.5e-9               # first clock edge
CYCLES = 12                  # running clock before it stops
PARK = 3e-9                  # clock held high, then low, so idle nodes drift fully
EDGE = 25e-12 / 0.6          # full ramp of a 25 ps 20-80 % edge
SWING = 0.3                  # D-level swing of the bench sources

DECK = """{head}
.temp {temp}
.option rshunt=1e12 gmin=1e-10
Vcc    vcc   0 {vcc}
Vref   vref  0 {vcc}
Iref   vref  iref 50u
Xbias  iref ib idac vcm vref 0 bias
* With the latches on its lines the bandgap's operating point fails under
* gmin and source stepping, so its nodes are held at the bias cell's own
* solution through the transient's initial point.
{held}

* C-level clock from a follower like the clock buffer's, 2.5 mA at Nx=4
* behind a 10 ohm rsil ballast
Vckp   sckp  0 {clock_plus}
Vckn   sckn  0 {clock_minus}
Xfp    vcc sckp bckp 0 npn13G2 Nx=4
Xfn    vcc sckn bckn 0 npn13G2 Nx=4
Xbp    bckp ckp 0 rsil w=6u l=8.6u
Xbn    bckn ckn 0 rsil w=6u l=8.6u
Xtp    ckp ib 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=50
Xtn    ckn ib 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=50

* data: bench source, a transparent driver latch, the latch under test, its load
Vdp    sdp   0 {data_plus}
Vdn    sdn   0 {data_minus}
Rdp    sdp   dp 200
Rdn    sdn   dn 200
Vtp    tp    0 {open_high}
Vtn    tn    0 {open_low}
Xdrive dp dn tp tn ddp ddn vcc 0 ib cml_latch
Xdut   ddp ddn ckp ckn qp qn vcc 0 ib cml_latch
Xload  qp qn ckn ckp lp ln vcc 0 ib cml_latch

.control
set num_threads=1
set filetype=binary
tran 1p {stop}
write latch_cold.raw
.endc
.end
"""


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def square(high, low, start, period, cycles, park):
    """Clock from high/low levels: cycles at period, then parked high, then low."""
    points = [(0.0, low)]
    for cycle in range(cycles):
        rise = start + cycle * period
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
                   (rise + period / 2 - EDGE / 2, high), (rise + period / 2 + EDGE / 2, low)]
    rise = start + cycles * period
    points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
               (rise + park - EDGE / 2, high), (rise + park + EDGE / 2, low),
               (rise + 2 * park, low)]
    return points


BIAS_DECK = """{head}
.temp {temp}
Vcc    vcc   0 {vcc}
Iref   vcc   iref 50u
Xbias  iref ib idac vcm vcc 0 bias
.control
set num_threads=1
set filetype=binary
op
write bias.raw all
.endc
.end
"""


def bias_solution(env, folder):
    """Node voltages of the bias cell alone, which draws no DC current into its lines' gates."""
    deck = BIAS_DECK.format(head=spice.deck_head("bias cell alone", env), temp=env["temp"],
                            vcc=env["vcc"])
    spice.run(deck, folder, "bias")
    values = {name[2:-1]: float(np.real(vector[0]))
              for name, vector in spice.read_raw(Path(folder) / "bias.raw").items()
              if name.startswith("v(") and "#" not in name}
    wanted = {name: value for name, value in values.items()
              if name.startswith("xbias.") or name in ("ib", "idac", "vcm", "iref")}
    if not {"ib", "idac", "vcm"} <= set(wanted):
        raise BenchError("the bias cell's run gave no ib, idac or vcm")
    return wanted


def build(env, held):
    vcc = env["vcc"]
    stop = START + CYCLES * PERIOD + 2 * PARK
    high, low = vcc, vcc - SWING
    clock = square(high, low, START, PERIOD, CYCLES, PARK)
    # data change every clock period, mid-way between rising edges, and keep
    # changing while the clock is parked so both idle states are visited
    data = square(high, low, START + PERIOD / 2, 2 * PERIOD, int(stop / (2 * PERIOD)), PARK / 2)
    mirror = [(t, 2 * vcc - SWING - v) for t, v in data]
    clock_minus = [(t, 2 * vcc - SWING - v) for t, v in clock]
    return DECK.format(head=spice.deck_head("cml_latch headroom at the corner", env),
                       temp=env["temp"], vcc=vcc, stop=stop,
                       held="\n".join(f".ic v({node})={value:.5f}"
                                       for node, value in sorted(held.items())),
                       clock_plus=pwl(clock), clock_minus=pwl(clock_minus),
                       data_plus=pwl(data), data_minus=pwl(mirror),
                       open_high=vcc - 0.9, open_low=vcc - 1.2)


def latch_devices(env):
    """HBTs and tails of the three cml_latch instances, with deck node names."""
    library = netlist.read([env["netlist"]])
    if "cml_latch" not in library:
        raise BenchError("the netlist has no cml_latch")
    connections = {
        "xdrive": ["dp", "dn", "tp", "tn", "ddp", "ddn", "vcc", "0", "ib"],
        "xdut": ["ddp", "ddn", "ckp", "ckn", "qp", "qn", "vcc", "0", "ib"],
        "xload": ["qp", "qn", "ckn", "ckp", "lp", "ln", "vcc", "0", "ib"],
    }
    hbts, tails = {}, {}
    for instance, nodes in connections.items():
        hbts.update(netlist.devices(library, "cml_latch", instance, nodes, "npn13g2"))
        tails.update(netlist.devices(library, "cml_latch", instance, nodes, "sg13_hv_nmos"))
    if not hbts or not tails:
        raise BenchError("the cml_latch holds no npn13G2 or no sg13_hv_nmos tail")
    return hbts, tails


def voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})"
    if key not in vectors:
        raise BenchError(f"node {node} was not saved")
    return vectors[key]


def clock_pair(hbts, ports):
    """HBTs of the latch under test whose base is a clock input."""
    found = {name: nodes for name, nodes in hbts.items()
             if name.startswith("xdut.") and nodes[1] in ports}
    if len(found) != 2:
        raise BenchError(f"expected two clock-pair HBTs in xdut, found {len(found)}")
    return found


def figures(vectors, hbts, tails, start):
    time = vectors["time"]
    inside = time >= start
    if inside.sum() < 10:
        raise BenchError("too few points after the start time")

    def peak(nodes, kind):
        collector, base, emitter = (voltage(vectors, node) for node in nodes[:3])
        value = collector - emitter if kind == "vce" else base - collector
        return float(np.max(np.broadcast_to(value, time.shape)[inside]))

    vce = {name: peak(nodes, "vce") for name, nodes in hbts.items()}
    vbc = {name: peak(nodes, "vbc") for name, nodes in clock_pair(hbts, ("ckp", "ckn")).items()}
    vds = {}
    for name, nodes in tails.items():
        if name.startswith("xdut."):
            drain, source = voltage(vectors, nodes[0]), voltage(vectors, nodes[2])
            vds[name] = float(np.min(np.broadcast_to(drain - source, time.shape)[inside]))
    if not vds:
        raise BenchError("no tail found in the latch under test")
    return {
        "tail_vds_min_v": (min(vds.values()), min(vds, key=vds.get)),
        "vbc_max_v": (max(vbc.values()), max(vbc, key=vbc.get)),
        "vce_max_v": (max(vce.values()), max(vce, key=vce.get)),
    }


def main():
    env = spice.corner()
    hbts, tails = latch_devices(env)
    folder = Path(env["dir"]) / "latch_cold"
    deck = build(env, bias_solution(env, folder))
    spice.run(deck, folder, "latch_cold")
    vectors = spice.read_raw(folder / "latch_cold.raw")
    output = voltage(vectors, "qp") - voltage(vectors, "qn")
    if measure.crossings(vectors["time"], output, 0.0, +1).size < 3:
        raise BenchError("the latch under test did not toggle, so its swings were not exercised")
    for name, (value, where) in figures(vectors, hbts, tails, START).items():
        print(f"# {name} in {where}")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    spice.main(main)
