#!/usr/bin/env python3
# ===========================================================================
# threshold.py             Pad-referred thresholds over every code
# ===========================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import filter_trim, spice, threshold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

DELTA_STEP  = 1.0 / 12       # inner sweep of -1 to 1 in 25 points
FLOOR       = 12e-3          # half window at code 0, pad volts
# Each window spans 0.5 to 1.7 times the design threshold, well past the
# step row's 1.15 to 1.5 mV.
SCALE       = 1.1
SPAN        = 0.6

DECK = """\
{head}
Vcc    vcc  0 {{vcc}}
Vdd    vdd  0 {{vdd}}
Vref   vref 0 {{vcc}}
Iref   vref iref {iref}
Xbias  iref ib idac vcm vcc 0 bias

* code and window
* One nested DC sweep runs every code, because each separate analysis pays
* for a full operating point. The bits are decoded from the outer source.
Vcode  code  0 dc 0
Vdelta delta 0 dc 0
{bits}

* pads, termination and buffer
* The floating source sets the pad difference and the termination centres it on vcm.
Bd     padp padn V = {scale} * {step}m * v(code) + v(delta) * ({floor} + {span} * {step}m * abs(v(code)))
Xpadp  padp vcc 0 rx_pad
Xpadn  padn vcc 0 rx_pad
Xterm  padp padn vcm termination
Xbuf   padp padn bufp bufn {filter_pins} vcc 0 ib input_buffer

* ladder trim at its nominal code
{filter_code}
* stage under test
{stage}

.control
set num_threads=1
set filetype=binary
dc vdelta {low} {high} {increment} vcode -127 127 1
write {raw} {vectors}
.endc
.end
"""


def bit_sources():
    """Sign and magnitude bits of the code held by vcode, at vdd levels."""
    lines = ["Bsign  sign 0 V = {vdd} * u(-0.5 - v(code))"]
    for bit in range(6, -1, -1):
        weight = 2 ** bit
        lines.append(f"Bb{bit}    b{bit}   0 V = {{vdd}} * (floor((abs(v(code)) + 0.01) / {weight})"
                     f" - 2 * floor((abs(v(code)) + 0.01) / {2 * weight}))")
    return "\n".join(lines)


def saved():
    """Vectors written for every point."""
    nets = ["v(code)", "v(padp)", "v(padn)", "v(outp)", "v(outn)"]
    nets += [threshold.inner(net) for net in threshold.COLLECTORS.values()]
    nets += [threshold.inner(net) for net in threshold.TAILS + threshold.SINKS]
    return nets


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "threshold")
    raw = folder / "threshold.raw"
    deck = DECK.format(head=spice.deck_head("threshold over every code", env),
                       iref=threshold.IREF, bits=bit_sources(), step=threshold.STEP_MV,
                       scale=SCALE, floor=FLOOR, span=SPAN, stage=threshold.stage_call("bufp", "bufn", "outp", "outn"),
                       low=-1, high=1, increment=f"{DELTA_STEP:.8f}", raw=raw,
                       filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE, env["vdd"]),
                       vectors=" ".join(saved()))
    spice.run(deck, folder, name="threshold")

    _, vectors = threshold.sweep_vectors(raw, saved())
    codes = list(threshold.CODES)
    points = round(2 / DELTA_STEP) + 1
    table = threshold.by_code(vectors, codes, points)

    thresholds = []
    common_mode = None
    followers = {side: [] for side in threshold.COLLECTORS}
    tail_vds, sink_vds = [], []
    for code in codes:
        rows = table[code]
        pad = rows["v(padp)"] - rows["v(padn)"]
        crossing = threshold.zero_crossing(pad, rows["v(outp)"] - rows["v(outn)"])
        thresholds.append(1e3 * crossing)
        if code == 0:
            middle = (rows["v(padp)"] + rows["v(padn)"]) / 2
            common_mode = threshold.value_at(pad, middle, crossing)

        # follower current as the drop over its own collector rsil, at the crossing
        for side, net in threshold.COLLECTORS.items():
            drop = env["vcc"] - rows[threshold.inner(net)]
            followers[side].append(threshold.value_at(pad, drop, crossing))

        if abs(code) == 127:
            tail_vds.append(min(rows[threshold.inner(net)].min() for net in threshold.TAILS))
            sink_vds.append(min(rows[threshold.inner(net)].min() for net in threshold.SINKS))

    thresholds = np.array(thresholds)
    threshold.emit("range_pos_mv", float(thresholds.max()))
    threshold.emit("range_neg_mv", float(-thresholds.min()))
    threshold.emit("step_mv", threshold.step_fit(codes, thresholds))
    threshold.emit("nonmonotonic_steps", threshold.nonmonotonic_steps(codes, thresholds))
    threshold.emit("offset_code0_mv", float(thresholds[codes.index(0)]))
    threshold.emit("pad_cm_below_vcc_v", env["vcc"] - common_mode)
    _, spread = threshold.worst_spread_pct(followers)
    threshold.emit("ef_current_spread_pct", spread)
    threshold.emit("tail_vds_min_v", min(tail_vds))
    threshold.emit("dac_vds_min_v", min(sink_vds))


if __name__ == "__main__":
    spice.main(main)
