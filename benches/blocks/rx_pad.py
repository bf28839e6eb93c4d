#!/usr/bin/env python3
# ===========================================================================
# rx_pad.py                Pad capacitance at zero and working bias
# ===========================================================================

import frontend
from frontend import CORNERS

DECK = """* rx_pad capacitance
{header}
.param vsup={vsup} vpad={vpad}
Vcc   vcc 0 {{vsup}}
Vpad  pad 0 dc {{vpad}} ac 1
Xpad  pad vcc 0 rx_pad
.control
set num_threads=1
ac lin 3 50meg 150meg
let cpad = -imag(i(vpad)) / (2 * pi * frequency)
meas ac cpad_f find cpad at=100e6
.endc
.end
"""


def pad_capacitance(corner, vsup, vpad):
    deck = DECK.format(header=frontend.header(corner, ["rx_pad"]), vsup=vsup, vpad=vpad)
    tag = f"{corner}_{'zero' if vsup == 0 else 'bias'}"
    log = frontend.run(deck, "rx_pad", tag)
    value = frontend.spice.measures(log, ["cpad_f"])["cpad_f"]
    if value <= 0:
        raise frontend.BenchError(f"pad capacitance {value} F is not positive at {corner}")
    return value * 1e15


def main():
    frontend.emit("pad_cap_zero_bias_typical_ff", pad_capacitance("typical", 0.0, 0.0))
    for corner, setting in CORNERS.items():
        vcc = setting["vcc"]
        frontend.emit(f"pad_cap_working_{corner}_ff", pad_capacitance(corner, vcc, vcc - 1.3))


if __name__ == "__main__":
    frontend.spice.main(main)
