#!/usr/bin/env python3
# ===========================================================================
# limiting_amp.py          Limiting amplifier gain, bandwidth, levels, VCE
# ===========================================================================

import numpy as np

import frontend
from frontend import CORNERS

# two flip-flop data inputs of 15 fF per side
LOAD = "30f"

# widest differential input swept, beyond the threshold stage's output
SWEEP = 0.6

DECK = """* limiting amplifier
{header}
Vcc    vcc  0 {{vcc}}
Vcca   vcca 0 {{vcc}}
Vref   vref 0 {{vcc}}
Iref   vref iref 50u
* 1 Gohm beside the reference source: without it the first operating-point
* iteration of the diode-connected reference is singular
Riref  vref iref 1g
Xbias  iref ib idac vcm vcc 0 bias

* differential drive at the threshold stage's output common mode
Vicm   icm 0 {{vcc - 0.2}}
Vd     vd 0 dc 0 ac 1
Ep     inp icm vd 0 0.5
En     inn icm vd 0 -0.5
Xla    inp inn outp outn vcca 0 ib limiting_amp
Clp    outp 0 {load}
Cln    outn 0 {load}

.control
set num_threads=1
set filetype=binary
op
let ila = -i(vcca)
let outcm = {vcc} - (v(outp) + v(outn)) / 2
let vtail1 = v(xla.ne1)
let vtail2 = v(xla.ne2)
print ila outcm vtail1 vtail2
ac dec 40 10meg 100g
write ac.raw v(outp) v(outn)
* two half sweeps from zero, where the operating point converges
dc vd 0 {sweep} 0.005
write dcp.raw
dc vd 0 -{sweep} -0.005
write dcn.raw
.endc
.end
"""


def main():
    cells = ["bias", "limiting_amp"]
    text = (frontend.ROOT / "cells" / "limiting_amp.sp").read_text()
    devices = frontend.hbts(text, "limiting_amp", "xla",
                            ["inp", "inn", "outp", "outn", "vcca", "0", "ib"])
    for corner, setting in CORNERS.items():
        vcc = setting["vcc"]
        deck = DECK.format(header=frontend.header(corner, cells), vcc=vcc, load=LOAD,
                           sweep=SWEEP)
        log = frontend.run(deck, "limiting_amp", corner)
        figures = frontend.spice.measures(log, ["ila", "outcm", "vtail1", "vtail2"])
        folder = frontend.RUNS / "limiting_amp" / corner
        frontend.emit(f"la_supply_{corner}_ma", 1e3 * figures["ila"])
        frontend.emit(f"la_out_cm_below_vcc_{corner}_v", figures["outcm"])
        frontend.emit(f"la_tail_drain_min_{corner}_v", min(figures["vtail1"], figures["vtail2"]))

        ac = frontend.read_raw(folder / "ac.raw")
        response = ac["v(outp)"] - ac["v(outn)"]
        corner_hz, peaking = frontend.bandwidth(np.real(ac["frequency"]), response)
        gain = float(np.abs(response[0]))
        frontend.emit(f"la_gain_{corner}_db", 20 * np.log10(gain))
        frontend.emit(f"la_bw_{corner}_ghz", corner_hz / 1e9)
        frontend.emit(f"la_peaking_{corner}_db", peaking)

        dc = frontend.joined_sweep(frontend.read_raw(folder / "dcp.raw"),
                                  frontend.read_raw(folder / "dcn.raw"))
        vin = np.real(dc["v(v-sweep)"]) if "v(v-sweep)" in dc else np.real(dc["v-sweep"])
        outp = np.real(dc["v(outp)"])
        high = frontend.value_at(vin, outp, SWEEP)
        low = frontend.value_at(vin, outp, -SWEEP)
        frontend.emit(f"la_out_high_below_vcc_{corner}_v", vcc - high)
        frontend.emit(f"la_out_low_below_vcc_{corner}_v", vcc - low)
        frontend.emit(f"la_swing_single_{corner}_v", high - low)

        table = frontend.headroom(dc, devices)
        for device, (vce, vcb) in table.items():
            frontend.emit(f"la_vce_{device}_{corner}_v", vce)
            frontend.emit(f"la_vcb_{device}_{corner}_v", vcb)
        device, vce = frontend.worst({key: value[0] for key, value in table.items()})
        frontend.emit(f"la_vce_max_{corner}_v", vce)


if __name__ == "__main__":
    frontend.spice.main(main)
