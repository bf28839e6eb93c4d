# ===========================================================================
# settling.py              Threshold settling after a DAC code change
# ===========================================================================

from pathlib import Path

import numpy as np

from homshift import filter_trim, spice, threshold
from homshift.spice import BenchError

# Code changes measured, each (name, old code, new code)
CHANGES     = [("63_to_64", 63, 64), ("minus1_to_0", -1, 0)]

BEFORE      = 2e-9           # old code held after the operating point
AFTER       = 48e-9          # new code held, seven and a half words
STEP_TIME   = 20e-12         # largest time step
EDGE        = 50e-12         # logic edge, 0 to 100 %
TAIL        = 1e-9           # end window checked against the DC value
# The end window must lie within this share of half a step of the new
# code's DC output, or the run is too short to call the threshold settled.
QUIET       = 0.2

# limiting_amp input estimate per side, as the threshold-stage benches
LOAD        = "40f"

DECK = """\
{head}
Vcc    vcc  0 {{vcc}}
Vdd    vdd  0 {{vdd}}
Vref   vref 0 {{vcc}}
Iref   vref iref {iref}
Riref  vref iref 1g
{bias}

* pads held at a DC difference halfway between the two codes
Vpad   padp padn dc {pad}
Xpadp  padp vcc 0 rx_pad
Xpadn  padn vcc 0 rx_pad
Xterm  padp padn vcm termination
Xbuf   padp padn bufp bufn {filter_pins} vcc 0 ib input_buffer

* ladder trim at its nominal code
{filter_code}
* code bits from lv buffers, as the logic's output drivers
.subckt logic_driver a y vdd vss
Xn1    m  a  vss vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xp1    m  a  vdd vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xn2    y  m  vss vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xp2    y  m  vdd vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends logic_driver
{drivers}

* stage under test and its load
{stage}
Clp    outp 0 {load}
Cln    outn 0 {load}

.control
set num_threads=1
set filetype=binary
{analysis}
write {raw} {vectors}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bit_waves(old, new, vdd, held=False):
    """Source lines of every code bit, switching from old to new at BEFORE.

    With held set, every bit sits at the new code's level from the start.
    """
    first = threshold.code_levels(old, vdd)
    second = threshold.code_levels(new, vdd)
    lines = []
    for name in threshold.BITS:
        start, end = first[name], second[name]
        if held:
            lines.append(f"V{name:<6} {name}_in 0 dc {end}")
        else:
            points = f"0 {start} {BEFORE:.4g} {start} {BEFORE + EDGE:.4g} {end}"
            lines.append(f"V{name:<6} {name}_in 0 pwl({points})")
        lines.append(f"Xd{name:<5} {name}_in {name} vdd 0 logic_driver")
    return "\n".join(lines)


def pad_difference(old, new):
    """Pad difference halfway between the design thresholds of two codes."""
    return 0.5 * (old + new) * threshold.STEP_MV * 1e-3


def deck(env, cells, old, new, raw, held=False):
    """Transient across the change, or with held set the new code's operating point."""
    vectors = ["v(outp)", "v(outn)"] + [f"v({name})" for name in threshold.BITS]
    if held:
        analysis = "op"
    else:
        analysis = f"tran {STEP_TIME:.4g} {BEFORE + AFTER:.4g} 0 {STEP_TIME:.4g}"
    return DECK.format(head=spice.deck_head(f"threshold settling from code {old} to {new}",
                                            env, cells),
                       iref=threshold.IREF, bias=threshold.bias_call(),
                       pad=f"{pad_difference(old, new):.6g}",
                       drivers=bit_waves(old, new, env["vdd"], held),
                       stage=threshold.stage_call("bufp", "bufn", "outp", "outn"),
                       filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE, env["vdd"]),
                       load=LOAD, analysis=analysis, raw=raw, vectors=" ".join(vectors))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def change_time(time, bits, vdd):
    """First crossing of vdd / 2 by any code bit; at least one bit must switch."""
    time = np.asarray(time, dtype=float)
    crossings = []
    for name, wave in bits.items():
        wave = np.asarray(wave, dtype=float)
        if wave.size != time.size:
            raise BenchError(f"bit {name} holds {wave.size} points, the time axis {time.size}")
        above = wave > vdd / 2
        flips = np.nonzero(above[1:] != above[:-1])[0]
        if flips.size:
            at = flips[0]
            fraction = (vdd / 2 - wave[at]) / (wave[at + 1] - wave[at])
            crossings.append(time[at] + fraction * (time[at + 1] - time[at]))
    if not crossings:
        raise BenchError("no code bit switches in the run")
    return float(min(crossings))


def settle_time(time, output, change, final):
    """Time from the change until the output stays within half of its step.

    The step runs from the output just before the change to final, the new
    code's DC output.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 3 or time.size != output.size:
        raise BenchError("settling needs matching time and output vectors")
    if not np.all(np.isfinite(output)):
        raise BenchError("the output holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time axis does not rise")
    if not time[0] < change < time[-1] - TAIL:
        raise BenchError(f"the change at {change:.4g} s leaves no settled end in the run")

    if not np.isfinite(final):
        raise BenchError("the new code's DC output is not finite")
    before = np.nonzero(time <= change)[0]
    initial = output[before[-1]]
    half = abs(final - initial) / 2
    if not half > 0:
        raise BenchError("the output does not move with the code")
    end = time >= time[-1] - TAIL
    distance = np.max(np.abs(output[end] - final))
    if distance > QUIET * half:
        raise BenchError(f"the output is still moving at the end of the run, {1e3 * distance:.3g} mV"
                         f" from the new code's DC value against half a step of {1e3 * half:.3g} mV")

    after = time > change
    outside = np.nonzero(after & (np.abs(output - final) > half))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise BenchError("the output never comes within half a step")
    # interpolate the last crossing of the half-step band
    edge = final + np.sign(output[last] - final) * half
    fraction = (edge - output[last]) / (output[last + 1] - output[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - change)


def worst(times):
    """Largest settling time of a mapping, by name."""
    if not times:
        raise BenchError("no settling time to judge")
    name = max(times, key=times.get)
    return name, times[name]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def code_settling(env, cells, folder):
    """Settling of the threshold after each code change of CHANGES, in seconds.

    env is the corner of spice.corner(). Its netlist must hold bias,
    rx_pad, termination, input_buffer and threshold_stage; cells lists
    further SPICE files to include (may be empty). Each change runs in its
    own transient in folder. Returns one entry per change name and "worst".
    """
    folder = Path(folder)
    times = {}
    for name, old, new in CHANGES:
        # new code's operating point
        raw = f"settle_{name}_op.raw"
        spice.run(deck(env, list(cells), old, new, raw, held=True), folder,
                  name=f"settle_{name}_op")
        vectors = spice.read_named(folder / raw, ["v(outp)", "v(outn)"])
        final = float(np.real(vectors["v(outp)"] - vectors["v(outn)"])[0])

        # transient across the change
        raw = f"settle_{name}.raw"
        spice.run(deck(env, list(cells), old, new, raw), folder, name=f"settle_{name}")
        wanted = ["time", "v(outp)", "v(outn)"] + [f"v({bit})" for bit in threshold.BITS]
        vectors = spice.read_named(folder / raw, wanted)
        time = np.real(vectors["time"])
        output = np.real(vectors["v(outp)"] - vectors["v(outn)"])
        bits = {bit: np.real(vectors[f"v({bit})"]) for bit in threshold.BITS}
        change = change_time(time, bits, env["vdd"])
        times[name] = settle_time(time, output, change, final)
    times["worst"] = worst(times)[1]
    return times
