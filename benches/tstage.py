#!/usr/bin/env python3
# ===========================================================================
# tstage.py                Threshold-stage bandwidth over the codes
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import filter_trim, spice, threshold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

# Thresholds are swept at every eighth code and both ends, and interpolated
# between them for the AC runs. A code's AC costs a fresh operating point of
# about 1.7 s, its DC sweep 41 points more.
SWEPT       = [-127] + list(range(-120, 121, 8)) + [127]
CODES       = list(range(-127, 128))
# The flatness rows judge these codes at slow and fast. Only slow, where the
# bandwidth rows are judged, runs every code; the other corners run these five
# with their own DC thresholds, to keep CPU low.
FLAT_CODES  = [-127, -64, 0, 64, 127]
FULL_CORNER = "slow"
# band of the flatness rows and the reference point of each code's gain
BAND        = (100e6, 5e9)
FLOOR       = 8e-3           # half window at code 0, buffer-input volts
POINTS      = 41
# Each window spans 0.5 to 1.7 times the design threshold, well past the
# step row's 1.15 to 1.5 mV.
LOW, HIGH   = 0.5, 1.7

# limiting_amp input estimate: Nx=4 pair at 1.5 mA a side, undegenerated,
# Cbe 20 fF plus Cbc 4 fF times a first-stage gain of 3, plus 4 fF of wire
LOAD        = "40f"

DECK = """\
{head}
Vcc    vcc  0 {{vcc}}
Vdd    vdd  0 {{vdd}}
Vref   vref 0 {{vcc}}
Iref   vref iref {iref}
Xbias  iref ib idac vcm vcc 0 bias

* differential drive about vcm
Vd     vd 0 dc 0 ac 1
Ep     inp vcm vd 0 0.5
En     inn vcm vd 0 -0.5
Xbuf   inp inn bufp bufn {filter_pins} vcc 0 ib input_buffer

* ladder trim at its nominal code
{filter_code}
* stage under test and its load
{stage}
{sources}
Clp    outp 0 {load}
Cln    outn 0 {load}

* The bias cell's operating point at the fast corner fails from a cold
* start, on a NaN in an HBT temperature, unless every node has a path to
* ground. 1 Tohm moves no threshold or gain.
.options rshunt=1e12

.control
set num_threads=1
set filetype=binary
{runs}
.endc
.end
"""


def deck(env, runs):
    return DECK.format(head=spice.deck_head("threshold stage AC over the codes", env),
                       iref=threshold.IREF,
                       stage=threshold.stage_call("bufp", "bufn", "outp", "outn"),
                       sources=threshold.code_sources(), load=LOAD, runs=runs,
                       filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE, env["vdd"]))


def window(code):
    """Sweep (start, stop, step) of the buffer input around a code's expected threshold."""
    ends = [factor * code * threshold.STEP_MV * 1e-3 for factor in (LOW, HIGH)]
    start, stop = min(ends) - FLOOR, max(ends) + FLOOR
    return start, stop, (stop - start) / (POINTS - 1)


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "tstage")
    full = env["name"] == FULL_CORNER
    swept_codes = SWEPT if full else FLAT_CODES
    codes = CODES if full else FLAT_CODES

    # thresholds at the buffer input
    lines = []
    for code in swept_codes:
        start, stop, step = window(code)
        lines += threshold.code_alters(code, env["vdd"])
        lines.append(f"dc vd {start:.5f} {stop:.5f} {step:.6f}")
        lines.append(f"write {folder / f'dc_{code + 127:03d}.raw'} v(outp) v(outn)")
        lines.append("destroy all")
    spice.run(deck(env, "\n".join(lines)), folder, name="tstage_dc")
    swept = []
    for code in swept_codes:
        sweep, vectors = threshold.sweep_vectors(folder / f"dc_{code + 127:03d}.raw",
                                                 ["v(outp)", "v(outn)"])
        swept.append(threshold.zero_crossing(sweep, vectors["v(outp)"] - vectors["v(outn)"]))
    balance = dict(zip(codes, np.interp(codes, swept_codes, swept)))

    # AC at each code's threshold, stage output over stage input
    lines = []
    for code in codes:
        lines += threshold.code_alters(code, env["vdd"])
        lines.append(f"alter vd dc={balance[code]:.7f}")
        lines.append("ac dec 40 100meg 200g")
        lines.append(f"write {folder / f'ac_{code + 127:03d}.raw'} v(outp) v(outn) v(bufp) v(bufn)")
        lines.append("destroy all")
    spice.run(deck(env, "\n".join(lines)), folder, name="tstage_ac")
    corners = []
    flat = {}
    grid = None
    for code in codes:
        frequency, vectors = threshold.ac_vectors(folder / f"ac_{code + 127:03d}.raw",
                                                  ["v(outp)", "v(outn)", "v(bufp)", "v(bufn)"])
        response = (vectors["v(outp)"] - vectors["v(outn)"]) / (vectors["v(bufp)"] - vectors["v(bufn)"])
        corners.append(threshold.bandwidth(frequency, response))
        if code in FLAT_CODES:
            if grid is not None and not np.array_equal(grid, frequency):
                raise BenchError(f"code {code}'s AC run has another frequency grid")
            grid = frequency
            flat[code] = response
        if code == 0:
            threshold.emit("gain_code0", float(np.abs(response[0])))

    # gain flatness and its spread over the five codes
    missing = [code for code in FLAT_CODES if code not in flat]
    if missing:
        raise BenchError(f"no AC response at codes {missing}")
    responses = [flat[code] for code in FLAT_CODES]
    for code in FLAT_CODES:
        _, db = threshold.band_db(grid, flat[code], *BAND)
        name = f"m{-code}" if code < 0 else f"{code}"
        threshold.emit(f"peak_db_code{name}", float(db.max() - db[0]))
        threshold.emit(f"dip_db_code{name}", float(db.min() - db[0]))
    threshold.emit("flat_dev_db", threshold.flatness_db(grid, responses, *BAND))
    threshold.emit("code_spread_db", threshold.code_spread_db(grid, responses, *BAND))

    # bandwidth over every code, where every code runs
    if full:
        threshold.emit("bw_min_ghz", min(corners) / 1e9)
        threshold.emit("bw_max_ghz", max(corners) / 1e9)
        threshold.emit("bw_spread_pct", threshold.spread_of(corners))
    else:
        threshold.emit("bw_min_five_codes_ghz", min(corners) / 1e9)
    threshold.emit("codes_simulated", len(codes))


if __name__ == "__main__":
    spice.main(main)
