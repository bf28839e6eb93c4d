#!/usr/bin/env python3
# ===========================================================================
# stress.py                Threshold-stage HBT voltages at full input
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import headroom, spice, threshold  # noqa: E402

CODES       = [0, 127, -127]
SWING       = 0.5            # largest differential input, volts
IN_BELOW    = 0.3            # input common mode below vcc, the buffer's output
LOAD        = "40f"          # limiting_amp input estimate per side
RAMP        = 1e-6           # power-up of the supplies and input common mode
SETTLE      = 6e-6           # end of the power-up run
STEP_TIME   = 10e-9          # largest time step of the power-up run

DECK = """\
{head}
Vcc    vcc  0 dc {{vcc}} pwl(0 0 {ramp} {{vcc}})
Vdd    vdd  0 dc {{vdd}} pwl(0 0 {ramp} {{vdd}})
Vref   vref 0 dc {{vcc}} pwl(0 0 {ramp} {{vcc}})
Iref   vref iref 50u
{bias}

* differential drive at the buffer's output common mode
Vcm    incm 0 dc {incm} pwl(0 0 {ramp} {incm})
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
{runs}
.endc
.end
"""


def raw_name(code, sign):
    return f"stress_{code + 127:03d}_{'up' if sign > 0 else 'down'}.raw"


def deck(env, runs, nodesets=""):
    return DECK.format(head=spice.deck_head("threshold stage at full input", env),
                       bias=threshold.bias_call(), incm=env["vcc"] - IN_BELOW, ramp=f"{RAMP:.3g}",
                       stage=threshold.stage_call("inp", "inn", "outp", "outn"),
                       sources=threshold.code_sources(), load=LOAD, nodesets=nodesets,
                       runs="\n".join(runs))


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
        spice.run(deck(env, runs), folder, "stress_power_up")
    except spice.BenchError as error:
        print(f"power-up run failed, sweeps start cold: {str(error).splitlines()[0]}")
        return ""
    sources = ["vcc", "vdd", "vref", "incm", "vd", "inp", "inn"] + threshold.BITS
    return spice.nodesets(spice.read_raw(folder / "stress_power_up.raw"), sources)


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "stress")
    ports = ["inp", "inn", "outp", "outn"] + threshold.BITS + ["vcc", "vdd", "0", "ib", "idac"]
    devices = headroom.hbts(Path(env["netlist"]).read_text(), "threshold_stage", threshold.STAGE,
                            ports)

    # each sweep starts at zero input, where the operating point converges
    runs = []
    for code in CODES:
        runs += threshold.code_alters(code, env["vdd"])
        for sign in (1, -1):
            runs.append(f"dc vd 0 {sign * SWING} {sign * 0.01}")
            runs.append(f"write {folder / raw_name(code, sign)}")
            runs.append("destroy all")
    spice.run(deck(env, runs, power_up(env, folder)), folder, "stress")

    worst_vce, worst_vcb = {}, {}
    for code in CODES:
        for sign in (1, -1):
            vectors = spice.read_raw(folder / raw_name(code, sign))
            for device, (vce, vcb) in headroom.headroom(vectors, devices).items():
                worst_vce[device] = max(vce, worst_vce.get(device, -np.inf))
                worst_vcb[device] = max(vcb, worst_vcb.get(device, -np.inf))
    for device in worst_vce:
        name = device.split(".")[-1]
        threshold.emit(f"vce_{name}_v", worst_vce[device])
        threshold.emit(f"vcb_{name}_v", worst_vcb[device])
    threshold.emit("vce_max_v", headroom.worst(worst_vce)[1])
    threshold.emit("vcb_max_v", headroom.worst(worst_vcb)[1])


if __name__ == "__main__":
    spice.main(main)
