#!/usr/bin/env python3
# ===========================================================================
# stress.py                Threshold-stage HBT voltages at full input
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import headroom, netlist, spice, threshold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

CODES       = [0, 127, -127]
SWING       = 0.5            # largest differential input, volts
STEP        = 1e-3           # sweep step, volts
IN_BELOW    = 0.3            # input common mode below vcc, the buffer's output
LOAD        = "40f"          # limiting_amp input estimate per side
RAMP        = 1e-6           # power-up of the supplies and input common mode
SETTLE      = 6e-6           # end of the power-up run
STEP_TIME   = 10e-9          # largest time step of the power-up run

DECK = """\
{head}
Vcc    vcc  0 dc {{vcc}}{ramp_vcc}
Vdd    vdd  0 dc {{vdd}}{ramp_vdd}
Vref   vref 0 dc {{vcc}}{ramp_vcc}
Iref   vref iref 50u
{bias}

* differential drive at the buffer's output common mode
Vcm    incm 0 dc {incm}{ramp_incm}
Vd     vd 0 dc 0
Ep     inp incm vd 0 0.5
En     inn incm vd 0 -0.5
{stage}
{sources}
Clp    outp 0 {load}
Cln    outn 0 {load}
{nodesets}
.control
set num_threads=1
set filetype=binary
{save}
{runs}
.endc
.end
"""


def raw_name(code, sign):
    return f"stress_{code + 127:03d}_{'up' if sign > 0 else 'down'}.raw"


def deck(env, runs, nodesets="", save="", ramp=False):
    """The stage deck; with ramp, the supplies and input common mode rise from zero.

    Only the power-up run ramps. When a sweep point fails, ngspice's last
    fallback is a transient from time zero, which took a ramped deck's
    sources at their zero start and returned the unpowered circuit as a
    converged point.
    """
    incm = env["vcc"] - IN_BELOW
    rise = (lambda level: f" pwl(0 0 {RAMP:.3g} {level})") if ramp else (lambda level: "")
    return DECK.format(head=spice.deck_head("threshold stage at full input", env),
                       bias=threshold.bias_call(), incm=incm, ramp_vcc=rise("{vcc}"),
                       ramp_vdd=rise("{vdd}"), ramp_incm=rise(incm),
                       stage=threshold.stage_call("inp", "inn", "outp", "outn"),
                       sources=threshold.code_sources(), load=LOAD, nodesets=nodesets, save=save,
                       runs="\n".join(runs))


def powered(vectors, vcc, tolerance=1e-3):
    """Stops the bench unless every sweep point holds vcc and the swept input difference."""
    for name in ("v(vcc)", "v(inp)", "v(inn)"):
        if name not in vectors:
            raise BenchError(f"the sweep lacks {name}")
    sweep = vectors.get("v(v-sweep)", vectors.get("v-sweep"))
    if sweep is None:
        raise BenchError("the sweep lacks its sweep vector")
    supply = np.real(np.asarray(vectors["v(vcc)"]))
    difference = np.real(np.asarray(vectors["v(inp)"]) - np.asarray(vectors["v(inn)"]))
    sweep = np.real(np.asarray(sweep))
    if not supply.size or supply.size != sweep.size or difference.size != sweep.size:
        raise BenchError("the sweep's vectors are empty or of unequal length")
    off = (np.abs(supply - vcc) > tolerance) | (np.abs(difference - sweep) > tolerance)
    wrong = np.nonzero(off)[0]
    if wrong.size:
        at = wrong[0]
        raise BenchError(f"{wrong.size} sweep points are off their supply or input, the first at "
                         f"{sweep[at]:+.4f} V with vcc {supply[at]:.4f} V and an input of "
                         f"{difference[at]:+.4f} V")


def power_up(env, folder):
    """Nodesets from the end of a power-up run at code 0, or none if that run fails.

    The deck's operating point failed from a cold start at the crossed
    corners, because the first iteration leaves a NaN in an HBT temperature
    that no stepping clears. The power-up run itself stops at -40 C with the
    slow devices, where the cold start converges.
    """
    runs = [f"tran {STEP_TIME:.3g} {SETTLE:.3g} 0 {STEP_TIME:.3g} uic",
            f"write {folder / 'stress_power_up.raw'} all"]
    try:
        spice.run(deck(env, runs, ramp=True), folder, "stress_power_up")
    except spice.BenchError as error:
        print(f"power-up run failed, sweeps start cold: {str(error).splitlines()[0]}")
        return ""
    sources = ["vcc", "vdd", "vref", "incm", "vd", "inp", "inn"] + threshold.BITS
    return spice.nodesets(spice.read_raw(folder / "stress_power_up.raw"), sources)


def emitter_units(text):
    """Nx of each npn13G2 of the stage, by device name; Nx=1 where none is given."""
    library = netlist.subcircuits(text)
    found = netlist.units(library, "threshold_stage", threshold.STAGE, "npn13g2")
    if not found:
        raise BenchError("threshold_stage holds no npn13G2")
    return {path.split(".")[-1]: count for path, count in found.items()}


def collector_vector(device):
    """Saved name of a stage HBT's collector current (the kit's VBIC inside its
    subckt) and the name that ngspice writes it under."""
    name = f"@q.{threshold.STAGE}.{device.split('.')[-1]}.qnpn13g2[ic]"
    return name, f"i({name})"


def per_unit_ma(current, nx):
    """Largest collector current over a sweep, in mA per emitter unit."""
    current = np.real(np.asarray(current, dtype=float))
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise BenchError("a collector current is missing or not finite")
    if not nx >= 1:
        raise BenchError(f"an HBT with Nx={nx} has no emitter unit")
    return float(1e3 * current.max() / nx)


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "stress")
    ports = ["inp", "inn", "outp", "outn"] + threshold.BITS + ["vcc", "vdd", "0", "ib", "idac"]
    text = Path(env["netlist"]).read_text()
    devices = headroom.hbts(text, "threshold_stage", threshold.STAGE, ports)
    units = emitter_units(text)
    currents = {device: collector_vector(device) for device, *_ in devices}
    save = "save all " + " ".join(name for name, _ in currents.values())

    # Each sweep starts at zero input, where the operating point converges.
    # At ff, -40 C, high supplies and wcs passives a 10 mV step lost the
    # second point, and the fallback from junction guesses failed, while
    # 1 mV steps converge throughout.
    runs = []
    for code in CODES:
        runs += threshold.code_alters(code, env["vdd"])
        for sign in (1, -1):
            runs.append(f"dc vd 0 {sign * SWING} {sign * STEP}")
            runs.append(f"write {folder / raw_name(code, sign)}")
            runs.append("destroy all")
    spice.run(deck(env, runs, power_up(env, folder), save), folder, "stress")

    worst_vce, worst_vcb, worst_ic = {}, {}, {}
    for code in CODES:
        for sign in (1, -1):
            vectors = spice.read_named(folder / raw_name(code, sign),
                                       [written for _, written in currents.values()])
            powered(vectors, env["vcc"])
            for device, (vce, vcb) in headroom.headroom(vectors, devices).items():
                worst_vce[device] = max(vce, worst_vce.get(device, -np.inf))
                worst_vcb[device] = max(vcb, worst_vcb.get(device, -np.inf))
            for device, (_, written) in currents.items():
                per_unit = per_unit_ma(vectors[written], units[device.split(".")[-1]])
                worst_ic[device] = max(per_unit, worst_ic.get(device, -np.inf))
    for device in worst_vce:
        name = device.split(".")[-1]
        threshold.emit(f"vce_{name}_v", worst_vce[device])
        threshold.emit(f"vcb_{name}_v", worst_vcb[device])
    for device, value in worst_ic.items():
        threshold.emit(f"ic_{device.split('.')[-1]}_ma_per_unit", value)
    threshold.emit("vce_max_v", headroom.worst(worst_vce)[1])
    threshold.emit("vcb_max_v", headroom.worst(worst_vcb)[1])
    threshold.emit("ic_per_unit_max_ma", headroom.worst(worst_ic)[1])


if __name__ == "__main__":
    spice.main(main)
