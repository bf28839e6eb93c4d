#!/usr/bin/env python3
# ===========================================================================
# fit_taps.py              Fits the transmitter taps behind the front end
# ===========================================================================

import os

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from homshift import filter_trim, spice
from homshift.spice import BenchError
from model import eye, transmitter

COMMAND = "python3 tools/fit_taps.py"
TAPS_FILE = ROOT / "model" / "taps.py"
RUN_FOLDER = Path("/tmp/fit_taps")
FIT_CORNER = "fast"

# The lane on transistors opened smaller sub-eyes with a pre tap of 0.18 than
# with 0.04 (27 and 17 mV against 40 and 32 mV at the limiting-amplifier
# inputs, typical), though the model behind the AC response ranks them the other
# way, so the committed fit keeps the pre tap within 0.04.
PRE_LIMIT = 0.04

# taps of the plan, fitted by least squares behind two poles at 3.6 GHz and 68 ohm
PLAN_TAPS = (-0.01, 0.62, -0.37)

# corners of the locked limits
CORNERS = {
    "typical": {"mos": "tt", "hbt": "typ", "res": "typ", "cap": "typ", "dio": "tt",
                "temp": 27,  "vcc": 3.3,   "vdd": 1.2},
    "slow":    {"mos": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "dio": "ss",
                "temp": 125, "vcc": 3.135, "vdd": 1.14},
    "fast":    {"mos": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "dio": "ff",
                "temp": -40, "vcc": 3.465, "vdd": 1.26},
    "cold":    {"mos": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "dio": "ss",
                "temp": -40, "vcc": 3.135, "vdd": 1.14},
}

# pads' termination at each corner, from the rsil corners and 3100 ppm/K
TERMINATION = {"typical": 100.0, "fast": 68.0, "slow": 149.0, "cold": 90.0}

# Pads, termination, buffer and both threshold stages at codes +45 and -45,
# from 50 ohm a side through coupling capacitors
DECK = """* front-end response
{header}
Vcc    vcc  0 {vcc}
Vdd    vdd  0 {vdd}
Vref   vref 0 {vcc}
Iref   vref iref 50u
Riref  vref iref 1g
Xbias  iref ib idac vcm vcc 0 bias

* source
Vs     vs 0 dc 0 ac 1
Es     srcp 0 vs 0 0.5
Es2    srcn 0 vs 0 -0.5
Rsp    srcp sp 50
Rsn    srcn sn 50
Ckp    sp padp 100n
Ckn    sn padn 100n

* front end
Xpadp  padp vcc 0 rx_pad
Xpadn  padn vcc 0 rx_pad
Xterm  padp padn vcm termination
Xbuf   padp padn outp outn {filter_pins} vcc 0 ib input_buffer
Xtsu   outp outn tup tun 0 0 vdd 0 vdd vdd 0 vdd vcc vdd 0 ib idac threshold_stage
Xtsl   outp outn tlp tln vdd 0 vdd 0 vdd vdd 0 vdd vcc vdd 0 ib idac threshold_stage

* ladder trim at its nominal code
{filter_code}
.control
set num_threads=1
set filetype=binary
ac dec 200 10meg 100g
write ac.raw v(outp) v(outn) v(padp) v(padn)
.endc
.end
"""


def header(corner, cells):
    """Model sections, temperature, supplies and cell includes of one corner."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    lines = [f".lib cornerMOSlv.lib mos_{setting['mos']}",
             f".lib cornerMOShv.lib mos_{setting['mos']}",
             f".lib cornerHBT.lib hbt_{setting['hbt']}",
             f".lib cornerRES.lib res_{setting['res']}",
             f".lib cornerCAP.lib cap_{setting['cap']}",
             f".lib cornerDIO.lib dio_{setting['dio']}",
             f".temp {setting['temp']}",
             f".param vcc={setting['vcc']} vdd={setting['vdd']}"]
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"cell {path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def response(corner):
    """Pads to buffer output of the transistor front end at one corner.

    The ladder sits at NOMINAL_CODE at every corner, the untrimmed ladder on
    which the committed taps were fitted, and not at each corner's trimmed code.
    """
    setting = CORNERS[corner]
    cells = ["bias", "rx_pad", "termination", "input_buffer", "threshold_stage"]
    deck = DECK.format(header=header(corner, cells), vcc=setting["vcc"],
                       vdd=setting["vdd"], filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE,
                                                            setting["vdd"]))
    folder = RUN_FOLDER / corner
    spice.run(deck, folder, "ac")
    vectors = spice.read_raw(folder / "ac.raw")
    frequency = np.real(vectors["frequency"])
    transfer = (vectors["v(outp)"] - vectors["v(outn)"]) / (vectors["v(padp)"] - vectors["v(padn)"])

    # self-heating moves the gain below 100 MHz, so the response starts there
    band = frequency >= 1e8
    return frequency[band], transfer[band]


def write_taps(taps, path=TAPS_FILE):
    text = "\n".join([
        "# ===========================================================================",
        "# taps.py                  Transmitter FFE taps, fitted behind the front end",
        "# ===========================================================================",
        f"# Generated by `{COMMAND}`; edit the fit, not this file.",
        f"# Fitted at the {FIT_CORNER} corner, where the front end's band is widest, on the",
        "# transistor front end's AC response, for the widest worst-case sub-eye,",
        f"# with the pre tap held within {PRE_LIMIT}.",
        "",
        f"TAPS = ({taps[0]:.4f}, {taps[1]:.4f}, {taps[2]:.4f})",
        "",
    ])
    path.write_text(text)


def opening_line(label, taps, result):
    return (f"{label}: taps ({taps[0]:.3f}, {taps[1]:.3f}, {taps[2]:.3f}), "
            f"alone {result['alone_v'] * 1e3:.1f} mV, with the aggressor "
            f"upper {result['upper_height_v'] * 1e3:.1f} mV {result['upper_width_ui']:.2f} UI, "
            f"lower {result['lower_height_v'] * 1e3:.1f} mV {result['lower_width_ui']:.2f} UI")


def ideal_filters():
    """The channel model behind ideal two-pole filters, pad-referred."""
    time, victim, crosstalk = eye.pulses(100.0)
    wide = transmitter.fit_taps().taps
    print(opening_line("100 ohm, no filter, least-squares taps", wide,
                       eye.openings(time, victim, crosstalk, wide)))

    time, victim, crosstalk = eye.pulses(100.0, lambda grid: eye.two_pole(grid, 4e9))
    behind = eye.fit_taps(time, victim, crosstalk)
    print(opening_line("100 ohm, two poles at 4 GHz, taps fitted there", behind,
                       eye.openings(time, victim, crosstalk, behind)))

    # the plan's taps beside those fitted here for the widest opening
    time, victim, crosstalk = eye.pulses(68.0, lambda grid: eye.two_pole(grid, 3.6e9))
    fast = eye.fit_taps(time, victim, crosstalk)
    for termination, pole in ((68.0, 3.6e9), (100.0, 3.2e9), (149.0, 2.6e9), (149.0, 2.3e9)):
        time, victim, crosstalk = eye.pulses(termination,
                                             lambda grid, pole=pole: eye.two_pole(grid, pole))
        for label, taps in (("plan's taps", PLAN_TAPS), ("taps fitted at 68 ohm and 3.6 GHz", fast)):
            print(opening_line(f"{termination:.0f} ohm, two poles at {pole / 1e9:.1f} GHz, {label}",
                               taps, eye.openings(time, victim, crosstalk, taps)))


def main():
    parser = argparse.ArgumentParser(description="fit the transmitter taps behind the front end")
    parser.add_argument("--report", action="store_true",
                        help="print the openings at every corner with the committed taps")
    parser.add_argument("--ideal", action="store_true",
                        help="print the openings behind ideal two-pole filters instead")
    options = parser.parse_args()

    if options.ideal:
        ideal_filters()
        return
    if options.report:
        from model import taps as committed
        taps = committed.TAPS
    else:
        frequency, transfer = response(FIT_CORNER)
        time, victim, crosstalk = eye.pulses(TERMINATION[FIT_CORNER],
                                             eye.measured(frequency, transfer))
        taps = eye.fit_taps(time, victim, crosstalk, pre_limit=PRE_LIMIT)
        write_taps(taps)
    for corner in CORNERS:
        frequency, transfer = response(corner)
        time, victim, crosstalk = eye.pulses(TERMINATION[corner], eye.measured(frequency, transfer))
        print(opening_line(f"{corner}, transistor front end, {TERMINATION[corner]:.0f} ohm", taps,
                           eye.openings(time, victim, crosstalk, taps)))


if __name__ == "__main__":
    spice.main(main)
