#!/usr/bin/env python3
# ===========================================================================
# tstage_stress.py         Threshold-stage HBT voltages at slow and cold
# ===========================================================================

import numpy as np

import frontend
from frontend import CORNERS
from homshift import threshold

STRESSED    = ["slow", "cold"]
CODES       = [0, 127, -127]
SWING       = 0.5            # largest differential input, volts
IN_BELOW    = 0.3            # input common mode below vcc, the buffer's output
LOAD        = "40f"          # limiting_amp input estimate per side

DECK = """* threshold stage stress
{header}
.lib cornerMOSlv.lib mos_{mos}
.param vdd={vdd}
Vcc    vcc  0 {vcc}
Vdd    vdd  0 {vdd}
Vref   vref 0 {vcc}
Iref   vref iref 50u
Xbias  iref ib idac vcm vcc 0 bias

* differential drive at the buffer's output common mode
Vcm    incm 0 {incm}
Vd     vd 0 dc 0
Ep     inp incm vd 0 0.5
En     inn incm vd 0 -0.5
{stage}
{sources}
Clp    outp 0 {load}
Cln    outn 0 {load}

.control
set num_threads=1
set filetype=binary
{runs}
.endc
.end
"""


def main():
    for corner in STRESSED:
        stress(corner)


def stress(corner):
    setting = CORNERS[corner]
    vcc, vdd = setting["vcc"], setting["vdd"]
    text = (frontend.ROOT / "cells" / "threshold_stage.sp").read_text()
    ports = ["inp", "inn", "outp", "outn"] + threshold.BITS + ["vcc", "vdd", "0", "ib", "idac"]
    devices = frontend.hbts(text, "threshold_stage", threshold.STAGE, ports)

    # each sweep starts at zero input, where the operating point converges
    runs = []
    for code in CODES:
        runs += threshold.code_alters(code, vdd)
        for sign in (1, -1):
            runs.append(f"dc vd 0 {sign * SWING} {sign * 0.01}")
            runs.append(f"write {raw_name(code, sign)}")
            runs.append("destroy all")
    deck = DECK.format(header=frontend.header(corner, ["bias", "threshold_stage"]),
                       mos=setting["mos"], vdd=vdd, vcc=vcc, incm=vcc - IN_BELOW,
                       stage=threshold.stage_call("inp", "inn", "outp", "outn"),
                       sources=threshold.code_sources(), load=LOAD, runs="\n".join(runs))
    frontend.run(deck, "tstage_stress", corner)
    folder = frontend.RUNS / "tstage_stress" / corner

    worst_vce, worst_vcb = {}, {}
    tail, sink = [], []
    for code in CODES:
        for sign in (1, -1):
            vectors = frontend.read_raw(folder / raw_name(code, sign))
            for device, (vce, vcb) in frontend.headroom(vectors, devices).items():
                worst_vce[device] = max(vce, worst_vce.get(device, -np.inf))
                worst_vcb[device] = max(vcb, worst_vcb.get(device, -np.inf))
            tail.append(min(np.real(vectors[threshold.inner(net)]).min() for net in threshold.TAILS))
            sink.append(min(np.real(vectors[threshold.inner(net)]).min() for net in threshold.SINKS))

    for device in worst_vce:
        name = device.split(".")[-1]
        frontend.emit(f"vce_{name}_{corner}_v", worst_vce[device])
        frontend.emit(f"vcb_{name}_{corner}_v", worst_vcb[device])
    frontend.emit(f"vce_max_{corner}_v", frontend.worst(worst_vce)[1])
    frontend.emit(f"vcb_max_{corner}_v", frontend.worst(worst_vcb)[1])
    frontend.emit(f"tail_vds_min_{corner}_v", min(tail))
    frontend.emit(f"dac_vds_min_{corner}_v", min(sink))


def raw_name(code, sign):
    return f"stress_{code + 127:03d}_{'up' if sign > 0 else 'down'}.raw"


if __name__ == "__main__":
    frontend.spice.main(main)
