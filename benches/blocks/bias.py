#!/usr/bin/env python3
# ===========================================================================
# bias.py                  Bias lines, reference and pad common mode
# ===========================================================================

import frontend
from frontend import CORNERS

# test sinks on ib at three drain voltages, each 10u x 1u as a 50 uA tail,
# and one DAC unit on idac
DECK = """* bias block
{header}
Vcc   vcc  0 {{vcc}}
Vref  vref 0 {{vcc}}
Iref  vref iref 50u
* 1 Gohm beside the reference source: without it the first operating-point
* iteration of the diode-connected reference is singular
Riref vref iref 1g
Xbias iref ib idac vcm vcc 0 bias
Vd1   d1 0 0.5
Vd2   d2 0 1.0
Vd3   d3 0 2.0
Xm1   d1 ib 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Xm2   d2 ib 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Xm3   d3 ib 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Vdu   du 0 1.0
Xmu   du idac 0 0 sg13_hv_nmos w=3.14u l=1u ng=1 m=1
Iprobe 0 vcm dc 0 ac 1
.control
set num_threads=1
set filetype=binary
op
write op.raw
let vib = v(ib)
let vcmv = v(vcm)
let vcmerr = v(vcm) - ({vcc} - 1.3)
let icc = -i(vcc)
let isink1 = -i(vd1)
let isink2 = -i(vd2)
let isink3 = -i(vd3)
let vrefv = v(xbias.vref)
let iunit = -i(vdu)
print vib vcmv vcmerr icc isink1 isink2 isink3 vrefv iunit
ac dec 10 10meg 10g
let zmag = mag(v(vcm))
meas ac z100m find zmag at=100e6
meas ac z1g find zmag at=1e9
meas ac z5g find zmag at=5e9
meas ac zmax max zmag from=10e6 to=5e9
.endc
.end
"""

NAMES = ["vib", "vcmv", "vcmerr", "icc", "isink1", "isink2", "isink3", "vrefv", "iunit"]


def main():
    text = (frontend.ROOT / "cells" / "bias.sp").read_text()
    devices = frontend.hbts(text, "bias", "xbias", ["iref", "ib", "idac", "vcm", "vcc", "0"])
    for corner, setting in CORNERS.items():
        deck = DECK.format(header=frontend.header(corner, ["bias"]), vcc=setting["vcc"])
        log = frontend.run(deck, "bias", corner)
        figures = frontend.spice.measures(log, NAMES + ["z100m", "z1g", "z5g", "zmax"])
        frontend.emit(f"ib_{corner}_v", figures["vib"])
        frontend.emit(f"vcm_{corner}_v", figures["vcmv"])
        frontend.emit(f"vcm_offset_{corner}_mv", 1e3 * figures["vcmerr"])
        frontend.emit(f"bias_supply_{corner}_ma", 1e3 * figures["icc"])
        # ib scales with 1 / rsil, so the drain error is taken against the 1 V sink
        frontend.emit(f"vref_{corner}_v", figures["vrefv"])
        frontend.emit(f"ib_sink_{corner}_ua", 1e6 * figures["isink2"])
        frontend.emit(f"dac_unit_{corner}_ua", 1e6 * figures["iunit"])
        for index, vds in ((1, "0v5"), (3, "2v0")):
            error = 100.0 * (figures[f"isink{index}"] / figures["isink2"] - 1.0)
            frontend.emit(f"mirror_error_vds{vds}_{corner}_pct", error)
        table = frontend.headroom(frontend.read_raw(frontend.RUNS / "bias" / corner / "op.raw"),
                                  devices)
        for device, (vce, vcb) in table.items():
            frontend.emit(f"bias_vce_{device}_{corner}_v", vce)
            frontend.emit(f"bias_vcb_{device}_{corner}_v", vcb)
        for name in ["z100m", "z1g", "z5g", "zmax"]:
            frontend.emit(f"vcm_{name}_{corner}_ohm", figures[name])


if __name__ == "__main__":
    frontend.spice.main(main)
