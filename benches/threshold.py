#!/usr/bin/env python3
# ===========================================================================
# threshold.py             Pad-referred thresholds over every code
# ===========================================================================

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import filter_trim, spice, threshold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

# ---------------------------------------------------------------------------
# Survey
# ---------------------------------------------------------------------------

# Five codes on wide windows, for the cubic that centres every code's window,
# for the tail and DAC drains at full code, and for a DC check of the
# follower currents. Each window spans 0.5 to 1.7 times the design threshold,
# well past the step row's 1.15 to 1.5 mV.
SURVEY      = [-127, -64, 0, 64, 127]
DELTA_STEP  = 1.0 / 12       # inner sweep of -1 to 1 in 25 points
FLOOR       = 12e-3          # half window at code 0, pad volts
SCALE       = 1.1
SPAN        = 0.6

# ---------------------------------------------------------------------------
# Every code
# ---------------------------------------------------------------------------

# Three points 1 mV apart about the survey cubic, which misses by 0.12 mV at
# most. The output bends by under 1 uV over the window.
WINDOW      = 1e-3           # point spacing, pad volts
STRAIGHT    = 2e-6           # fitted-line departure allowed, pad volts

# A transient walks the codes, because each code change in a DC sweep is a
# new operating point that Newton does not reach from the last code's and
# ngspice solves from zero by gmin stepping. A code change kicks the DAC
# cascode bias, and the output comes back to 1 uV of pad more slowly the
# higher the bit and more slowly at slow than at cold. Each 1 mV pad step
# leaves a tail of about 2 uV and 100 ns at slow, which shifts every code's
# three points alike.
SETTLE      = {"b0": 70e-9, "b1": 70e-9, "b2": 120e-9, "b3": 120e-9,
               "b4": 200e-9, "b5": 200e-9, "b6": 200e-9, "sign": 200e-9}
HOLD        = 25e-9          # second and third points
EDGE        = 100e-12        # bit edges
PAD_EDGE    = 1e-9           # pad steps
LARGEST     = 4e-9           # time step cap

# An 8 ns step cap leaves the thermal tail unsettled at the reads and moved
# every crossing by 1.8 uV. KLU factors the extracted stage's matrix in a
# tenth of the default solver's time, and trtol=30 drops an eighth of the
# time points and moved no crossing of 21 codes at cold by more than
# 0.01 uV. The survey keeps the default solver, whose gmin stepping ran
# faster than KLU's. The walk's first operating point failed at fast and
# cold under KLU, and at fast under the default solver too. With a 1 Gohm
# shunt on every node KLU finds it in 2 s at every corner. The shunt moved
# the range by 0.05 mV and the step by 0.0004 mV at slow.
WALK_OPTIONS = ".option method=gear klu trtol=30 rshunt=1e9"

# The DC survey's code change is still hard. Skipping gmin stepping's first
# 100 iterations from the old solution and giving up on a sweep point after
# 12 cut 27 % of the iterations over eleven codes at cold.
OPTIONS     = ".option noopiter itl2=12"

DECK = """\
{head}
Vcc    vcc  0 {{vcc}}
Vdd    vdd  0 {{vdd}}
Vref   vref 0 {{vcc}}
Iref   vref iref {iref}
Xbias  iref ib idac vcm vcc 0 bias

* code and window
* One nested DC sweep runs the codes, because each separate analysis pays
* for a full operating point. The bits are decoded from the outer source.
Vindex index 0 dc 0
Vdelta delta 0 dc 0
Bcode  code  0 V = {code}
{bits}

* pads, termination and buffer
* The floating source sets the pad difference and the termination centres it on vcm.
Bd     padp padn V = {pad}
Xpadp  padp vcc 0 rx_pad
Xpadn  padn vcc 0 rx_pad
Xterm  padp padn vcm termination
Xbuf   padp padn bufp bufn {filter_pins} vcc 0 ib input_buffer

* ladder trim at its nominal code
{filter_code}
* stage under test
{stage}

{options}
.control
set num_threads=1
set filetype=binary
dc vdelta {low} {high} {increment} vindex 0 {last} 1
write {raw} {vectors}
.endc
.end
"""


WALK = """\
{head}
Vcc    vcc  0 {{vcc}}
Vdd    vdd  0 {{vdd}}
Vref   vref 0 {{vcc}}
Iref   vref iref {iref}
Xbias  iref ib idac vcm vcc 0 bias

* code bits
{bits}

* pads, termination and buffer
* The floating source sets the pad difference and the termination centres it on vcm.
Vd     padp padn {pad}
Xpadp  padp vcc 0 rx_pad
Xpadn  padn vcc 0 rx_pad
Xterm  padp padn vcm termination
Xbuf   padp padn bufp bufn {filter_pins} vcc 0 ib input_buffer

* ladder trim at its nominal code
{filter_code}
* stage under test
{stage}

{options}
.control
set num_threads=1
set filetype=binary
tran {edge} {stop} 0 {largest}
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


def walked():
    """Vectors read at every point of the walk."""
    nets = ["v(padp)", "v(padn)", "v(outp)", "v(outn)"]
    return nets + [threshold.inner(net) for net in threshold.COLLECTORS.values()]


def saved(extra=()):
    """Vectors written for every point of a DC sweep."""
    return ["v(code)"] + walked() + list(extra)


def sweep(env, folder, name, code, pad, low, high, increment, codes, vectors):
    """One nested sweep, window inside and code outside; a table per code."""
    raw = folder / f"{name}.raw"
    deck = DECK.format(head=spice.deck_head(f"threshold {name}", env), iref=threshold.IREF,
                       code=code, bits=bit_sources(), pad=pad,
                       stage=threshold.stage_call("bufp", "bufn", "outp", "outn"),
                       filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE, env["vdd"]),
                       options=OPTIONS, low=low, high=high, increment=increment,
                       last=len(codes) - 1, raw=raw, vectors=" ".join(vectors))
    spice.run(deck, folder, name=name)
    _, found = threshold.sweep_vectors(raw, vectors)
    return threshold.by_code(found, codes, round((high - low) / float(increment)) + 1)


def walk(env, folder, name, codes, centres, vectors, waits=SETTLE, hold=HOLD, largest=LARGEST):
    """One transient over the codes; the read points of each, by code."""
    raw = folder / f"{name}.raw"
    settle = threshold.settles(codes, env["vdd"], waits)
    waves = threshold.bit_waves(codes, env["vdd"], settle, hold, EDGE)
    bits = "\n".join(f"V{bit:<6}{bit:<5}0 {threshold.pwl(points)}" for bit, points in waves.items())
    pad = threshold.pwl(threshold.pad_wave(centres, WINDOW, settle, hold, PAD_EDGE))
    reads = threshold.walk_times(settle, hold)
    deck = WALK.format(head=spice.deck_head(f"threshold {name}", env), iref=threshold.IREF,
                       bits=bits, pad=pad,
                       stage=threshold.stage_call("bufp", "bufn", "outp", "outn"),
                       filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE, env["vdd"]),
                       options=WALK_OPTIONS,
                       edge=f"{EDGE:.6g}", stop=f"{reads[-1, -1]:.12g}", largest=f"{largest:.6g}",
                       raw=raw, vectors=" ".join(vectors))
    spice.run(deck, folder, name=name)
    time, found = threshold.tran_vectors(raw, vectors)
    return {code: {net: threshold.samples(time, values, reads[index])
                   for net, values in found.items()}
            for index, code in enumerate(codes)}


def pad_difference(rows):
    return rows["v(padp)"] - rows["v(padn)"]


def output(rows):
    return rows["v(outp)"] - rows["v(outn)"]


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "threshold")

    # survey, with the tail and DAC drains at full code and the follower currents
    heads = [threshold.inner(net) for net in threshold.TAILS + threshold.SINKS]
    step = threshold.STEP_MV * 1e-3
    table = sweep(env, folder, "survey",
                  code="pwl(v(index), " + ", ".join(f"{i},{c}" for i, c in enumerate(SURVEY)) + ")",
                  pad=f"{SCALE * step:.9g} * v(code) + v(delta) * ({FLOOR} + {SPAN * step:.9g} * abs(v(code)))",
                  low=-1, high=1, increment=f"{DELTA_STEP:.8f}", codes=SURVEY, vectors=saved(heads))
    found = []
    followers = {side: [] for side in threshold.COLLECTORS}
    for code in SURVEY:
        rows = table[code]
        pad = pad_difference(rows)
        crossing = threshold.zero_crossing(pad, output(rows))
        found.append(1e3 * crossing)

        # follower current as the drop over its own collector rsil, at the crossing
        for side, net in threshold.COLLECTORS.items():
            drop = env["vcc"] - rows[threshold.inner(net)]
            followers[side].append(threshold.value_at(pad, drop, crossing))

    coefficients = 1e-3 * np.polyfit(SURVEY, found, 3)
    tail_vds = min(table[code][net].min() for code in (-127, 127)
                   for net in heads[:len(threshold.TAILS)])
    sink_vds = min(table[code][net].min() for code in (-127, 127)
                   for net in heads[len(threshold.TAILS):])

    # every code about its expected threshold, in one transient
    codes = list(threshold.CODES)
    centres = np.polyval(coefficients, codes)
    table = walk(env, folder, "codes", codes, centres, walked())

    # The follower's collector drop creeps 1 to 3 uV for about 50 ns after a
    # pad step, so the spread over every code reads up to 0.001 % above the
    # DC points; the larger of the two is printed.
    thresholds = []
    common_mode = None
    walked_followers = {side: [] for side in threshold.COLLECTORS}
    for code in codes:
        rows = table[code]
        pad = pad_difference(rows)
        crossing = threshold.linear_crossing(pad, output(rows), STRAIGHT)
        thresholds.append(1e3 * crossing)
        for side, net in threshold.COLLECTORS.items():
            drop = env["vcc"] - rows[threshold.inner(net)]
            walked_followers[side].append(threshold.value_at(pad, drop, crossing))
        if code == 0:
            middle = (rows["v(padp)"] + rows["v(padn)"]) / 2
            common_mode = threshold.value_at(pad, middle, crossing)

    thresholds = np.array(thresholds)
    threshold.emit("range_pos_mv", float(thresholds.max()))
    threshold.emit("range_neg_mv", float(-thresholds.min()))
    threshold.emit("step_mv", threshold.step_fit(codes, thresholds))
    threshold.emit("nonmonotonic_steps", threshold.nonmonotonic_steps(codes, thresholds))
    threshold.emit("offset_code0_mv", float(thresholds[codes.index(0)]))
    threshold.emit("pad_cm_below_vcc_v", env["vcc"] - common_mode)
    _, spread_dc = threshold.worst_spread_pct(followers)
    _, spread_walked = threshold.worst_spread_pct(walked_followers)
    threshold.emit("ef_current_spread_dc_pct", spread_dc)
    threshold.emit("ef_current_spread_walked_pct", spread_walked)
    threshold.emit("ef_current_spread_pct", max(spread_dc, spread_walked))
    threshold.emit("tail_vds_min_v", tail_vds)
    threshold.emit("dac_vds_min_v", sink_vds)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    threshold.emit("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    spice.main(main)
