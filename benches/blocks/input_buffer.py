#!/usr/bin/env python3
# ===========================================================================
# input_buffer.py          Input buffer gain, bandwidth, linearity, VCE
# ===========================================================================

import sys

import numpy as np

import frontend
from frontend import CORNERS

# two threshold-stage inputs of 40 fF per side, for --capload
LOAD = "80f"

# the lane's two comparators, upper at code +45 and lower at code -45
# (sign, b6..b0)
CODES = {"upper": "0 0 1 0 1 1 0 1", "lower": "1 0 1 0 1 1 0 1"}


def loads(outp, outn, tag, capload):
    """Two threshold stages on one buffer output, or their 40 fF each side."""
    if capload:
        return f"Cl{tag}p {outp} 0 {LOAD}\nCl{tag}n {outn} 0 {LOAD}\n"
    lines = []
    for name, code in CODES.items():
        bits = " ".join("vdd" if bit == "1" else "0" for bit in code.split())
        lines.append(f"Xts{tag}{name} {outp} {outn} ts{tag}{name}p ts{tag}{name}n {bits} "
                     "vcc vdd 0 ib idac threshold_stage")
    return "\n".join(lines) + "\n"

DECK = """* input buffer
{header}
Vcc    vcc  0 {{vcc}}
Vdd    vdd  0 {{vdd}}
Vccb   vccb 0 {{vcc}}
Vref   vref 0 {{vcc}}
Iref   vref iref 50u
* 1 Gohm beside the reference source: without it the first operating-point
* iteration of the diode-connected reference is singular
Riref  vref iref 1g
Xbias  iref ib idac vcm vcc 0 bias

* differential drive about vcm
Vd     vd 0 dc 0 ac 1
Ep     inp vcm vd 0 0.5
En     inn vcm vd 0 -0.5
Xbuf   inp inn outp outn vccb 0 ib input_buffer
{load}
* the same chain from a 50 ohm source through pads and termination
Vs     vs 0 dc 0 ac 1
Es     srcp 0 vs 0 0.5
Es2    srcn 0 vs 0 -0.5
Rsp    srcp sp 50
Rsn    srcn sn 50
Ckp    sp padp 100n
Ckn    sn padn 100n
Xpadp  padp vcc 0 rx_pad
Xpadn  padn vcc 0 rx_pad
Xterm  padp padn vcm termination
Xbuf2  padp padn out2p out2n vcc 0 ib input_buffer
{load2}
.control
set num_threads=1
set filetype=binary
op
let ibuf = -i(vccb)
let outcm = {vcc} - (v(outp) + v(outn)) / 2
let vtail = v(xbuf.ntail)
let vcas = {vcc} - v(xbuf.ncas)
print ibuf outcm vtail vcas
ac dec 40 10meg 400g
write ac.raw v(outp) v(outn) v(out2p) v(out2n)
* two half sweeps from zero, where the operating point converges
dc vd 0 0.6 0.005
write dcp.raw
dc vd 0 -0.6 -0.005
write dcn.raw
.endc
.end
"""


def main():
    capload = "--capload" in sys.argv[1:]
    unknown = [word for word in sys.argv[1:] if word != "--capload"]
    if unknown:
        raise frontend.BenchError(f"unknown arguments {unknown}; the only option is --capload")
    cells = ["bias", "rx_pad", "termination", "input_buffer"]
    if not capload:
        cells.append("threshold_stage")
    bench = "input_buffer_capload" if capload else "input_buffer"
    text = (frontend.ROOT / "cells" / "input_buffer.sp").read_text()
    devices = frontend.hbts(text, "input_buffer", "xbuf",
                            ["inp", "inn", "outp", "outn", "vccb", "0", "ib"])
    for corner, setting in CORNERS.items():
        vcc = setting["vcc"]
        deck = DECK.format(header=frontend.header(corner, cells), vcc=vcc, vdd=setting["vdd"],
                           load=loads("outp", "outn", "a", capload),
                           load2=loads("out2p", "out2n", "b", capload))
        log = frontend.run(deck, bench, corner)
        figures = frontend.spice.measures(log, ["ibuf", "outcm", "vtail", "vcas"])
        folder = frontend.RUNS / bench / corner
        frontend.emit(f"buffer_supply_{corner}_ma", 1e3 * figures["ibuf"])
        frontend.emit(f"buffer_out_cm_below_vcc_{corner}_v", figures["outcm"])
        frontend.emit(f"buffer_tail_drain_{corner}_v", figures["vtail"])
        frontend.emit(f"buffer_cascode_base_below_vcc_{corner}_v", figures["vcas"])

        # self-heating moves the gain by 8 % below 100 MHz, so the band is
        # referred to 1 GHz
        ac = frontend.read_raw(folder / "ac.raw")
        frequency = np.real(ac["frequency"])
        band = frequency >= 1e9
        response = ac["v(outp)"] - ac["v(outn)"]
        frontend.emit(f"buffer_gain_10mhz_{corner}", float(np.abs(response[0])))
        response = response[band]
        corner_hz, peaking = frontend.bandwidth(frequency[band], response)
        frontend.emit(f"buffer_gain_{corner}", float(np.abs(response[0])))
        frontend.emit(f"buffer_bw_{corner}_ghz", corner_hz / 1e9)
        frontend.emit(f"buffer_peaking_{corner}_db", peaking)
        padded = (ac["v(out2p)"] - ac["v(out2n)"])[band]
        corner_hz, peaking = frontend.bandwidth(frequency[band], padded)
        frontend.emit(f"pads_to_buffer_gain_{corner}", float(np.abs(padded[0])))
        frontend.emit(f"pads_to_buffer_bw_{corner}_ghz", corner_hz / 1e9)
        frontend.emit(f"pads_to_buffer_peaking_{corner}_db", peaking)

        dc = frontend.joined_sweep(frontend.read_raw(folder / "dcp.raw"),
                                  frontend.read_raw(folder / "dcn.raw"))
        vin = np.real(dc["v(v-sweep)"]) if "v(v-sweep)" in dc else np.real(dc["v-sweep"])
        vout = np.real(dc["v(outp)"] - dc["v(outn)"])
        gain = frontend.slope_at_zero(vin, vout)
        frontend.emit(f"buffer_dc_gain_{corner}", gain)
        for sign, label in ((1, "pos"), (-1, "neg")):
            out = frontend.value_at(vin, vout, sign * 0.135)
            frontend.emit(f"buffer_out_at_135mv_{label}_{corner}_mv", 1e3 * out)
            frontend.emit(f"buffer_compression_135mv_{label}_{corner}_pct",
                          frontend.compression(gain, sign * 0.135, out))

        for limit in (0.135, 0.5):
            table = frontend.headroom(dc, devices, np.abs(vin) <= limit + 1e-9)
            tag = f"{int(round(limit * 1e3))}mv_{corner}"
            for device, (vce, vcb) in table.items():
                frontend.emit(f"buffer_vce_{device}_{tag}_v", vce)
                frontend.emit(f"buffer_vcb_{device}_{tag}_v", vcb)
            device, vce = frontend.worst({key: value[0] for key, value in table.items()})
            frontend.emit(f"buffer_vce_max_{tag}_v", vce)


if __name__ == "__main__":
    frontend.spice.main(main)
