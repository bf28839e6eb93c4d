# ===========================================================================
# settling.py              Threshold settling after a DAC code change
# ===========================================================================

from pathlib import Path

import numpy as np

from homshift import filter_trim, spice, threshold
from homshift.spice import BenchError

# Code changes of the stepping stage, each (name, old code, new code)
CHANGES     = [("63_to_64", 63, 64), ("minus1_to_0", -1, 0)]

# The second stage on the same idac holds the lower threshold's code that
# training finds at typical, so its DAC carries the split it has in the lane.
# Its operating point is taken at -26, which flips b0 alone, so the one op
# analysis gives the held stage's step at its own input level. Each stage's
# code moves the other's DC output by a few uV, against a step of about 3 mV.
HELD_CODE   = -27
HELD_STEP   = -26
HELD        = "xheld"
HELD_PREFIX = "held_"

BEFORE      = 2e-9           # old code held after the operating point
AFTER       = 48e-9          # new code held, seven and a half words
# 20 ps moved the settling by 40 ps at most and the held excursion by 1.2 %,
# and took 2.5 times the CPU time
STEP_TIME   = 100e-12        # largest time step
EDGE        = 50e-12         # logic edge, 0 to 100 %
TAIL        = 1e-9           # end window checked against the DC value
# The end window must lie within this share of half a step of the new
# code's DC output, or the run is too short to call the threshold settled.
QUIET       = 0.2

# limiting_amp input estimate per side, as the threshold-stage benches
LOAD        = "40f"

# Switch pairs of a stage, each (name, gate rail, gate rail, common source).
# The sign's rails steer the fixed units on both sides.
SWITCHES    = ([("sign_p", "hs", "hsb", "kfp"), ("sign_n", "hs", "hsb", "kfn")]
               + [(f"b{bit}_{side}", f"hx{bit}", f"hxb{bit}", f"k{bit}{side}")
                  for bit in range(6, -1, -1) for side in "pn"])

# switch threshold probe
PROBE_VDS   = 0.5            # between the on switches' 0.2 and 0.8 V
PROBE_STEP  = 0.05           # source sweep increment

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

* stepping stage's bits
{drivers}

* held stage's bits
{held_drivers}

* both stages on one idac and one ib, each with its load
{stage}
{held_stage}
Clp    outp  0 {load}
Cln    outn  0 {load}
Chp    heldp 0 {load}
Chn    heldn 0 {load}

* Newton from the initial guess never converges on this deck, so gmin
* stepping starts at once, which saves up to 2.7 s an operating point.
.option noopiter

.control
set num_threads=1
set filetype=binary
op
write {name}_op.raw v(outp) v(outn) v(heldp) v(heldn)
{analysis}
write {name}.raw {vectors}
.endc
.end
"""

PROBE_DECK = """\
* hv nmos switch threshold against its source
.include {header}

* one switch of the smallest size, whose threshold is within 3 mV of the largest
Vgate   gate   0      dc {vcc}
Vsource source 0      dc 0
Vdrain  drain  source dc {vds}
Xswitch drain  gate   source 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

.control
set num_threads=1
set filetype=binary
save v(source) {vth}
dc vsource 0 {top:.4g} {step:.4g}
write {raw} v(source) {vth}
.endc
.end
"""

PROBE_VTH   = "@n.xswitch.nsg13_hv_nmos[vth]"
# ngspice writes a saved device parameter as a voltage vector
PROBE_WAVE  = f"v({PROBE_VTH})"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bit_waves(old, new, vdd):
    """Source lines of every code bit, switching from old to new at BEFORE.

    ngspice's op analysis takes each source's DC value, here the new code's
    level, and the transient starts from the PWL's old level.
    """
    first = threshold.code_levels(old, vdd)
    second = threshold.code_levels(new, vdd)
    lines = []
    for name in threshold.BITS:
        start, end = first[name], second[name]
        points = f"0 {start} {BEFORE:.4g} {start} {BEFORE + EDGE:.4g} {end}"
        lines.append(f"V{name:<6} {name}_in 0 dc {end} pwl({points})")
        lines.append(f"Xd{name:<5} {name}_in {name} vdd 0 logic_driver")
    return "\n".join(lines)


def held_bits(code, point, vdd, prefix=HELD_PREFIX):
    """Source lines of a code held through the transient, at point in the op analysis."""
    held = threshold.code_levels(code, vdd)
    stepped = threshold.code_levels(point, vdd)
    lines = []
    for name in threshold.BITS:
        net = prefix + name
        lines.append(f"V{net:<10} {net}_in 0 dc {stepped[name]} pwl(0 {held[name]})")
        lines.append(f"Xd{net:<9} {net}_in {net} vdd 0 logic_driver")
    return "\n".join(lines)


def pad_difference(old, new):
    """Pad difference halfway between the design thresholds of two codes."""
    return 0.5 * (old + new) * threshold.STEP_MV * 1e-3


def transient_vectors():
    """Vectors of the transient: outputs, code bits, switch rails and sources."""
    nets = sorted({net for _, first, second, source in SWITCHES
                   for net in (first, second, source)})
    return (["v(outp)", "v(outn)", "v(heldp)", "v(heldn)", "v(idac)"]
            + [f"v({name})" for name in threshold.BITS]
            + [threshold.inner(net) for net in nets])


def deck(env, cells, name, old, new):
    """Operating point at the new code and the transient across the change."""
    vdd = env["vdd"]
    analysis = f"tran {STEP_TIME:.4g} {BEFORE + AFTER:.4g} 0 {STEP_TIME:.4g}"
    return DECK.format(head=spice.deck_head(f"threshold settling from code {old} to {new}",
                                            env, cells),
                       iref=threshold.IREF, bias=threshold.bias_call(),
                       pad=f"{pad_difference(old, new):.6g}",
                       drivers=bit_waves(old, new, vdd),
                       held_drivers=held_bits(HELD_CODE, HELD_STEP, vdd),
                       stage=threshold.stage_call("bufp", "bufn", "outp", "outn"),
                       held_stage=threshold.stage_call("bufp", "bufn", "heldp", "heldn",
                                                       instance=HELD, prefix=HELD_PREFIX),
                       filter_pins=filter_trim.code_pins(),
                       filter_code=filter_trim.code_sources(filter_trim.NOMINAL_CODE, vdd),
                       load=LOAD, name=name, analysis=analysis,
                       vectors=" ".join(transient_vectors()))


def probe_deck(env, raw):
    """DC sweep of the switch threshold over the source's range, at this corner."""
    return PROBE_DECK.format(header=env["header"], vcc=env["vcc"], vds=PROBE_VDS,
                             vth=PROBE_VTH, top=env["vcc"], step=PROBE_STEP, raw=raw)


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


def worst(figures):
    """Largest figure of a mapping, with its name."""
    if not figures:
        raise BenchError("no figure to judge")
    name = max(figures, key=figures.get)
    return name, figures[name]


def departure(wave, reference):
    """Largest departure of a wave from its DC value, with its sign."""
    wave = np.asarray(wave, dtype=float)
    if wave.size < 2:
        raise BenchError("a departure needs a wave of two points or more")
    if not np.all(np.isfinite(wave)) or not np.isfinite(reference):
        raise BenchError("the wave or its DC value is not finite")
    offsets = wave - reference
    return float(offsets[np.argmax(np.abs(offsets))])


def excursion_steps(output, reference, step):
    """Largest departure of a held output from its DC value, in steps of its code."""
    if not np.isfinite(step) or step == 0:
        raise BenchError(f"the held stage's step of {step!r} V is not a finite nonzero value")
    return abs(departure(output, reference)) / abs(step)


def threshold_table(sources, thresholds):
    """Switch threshold against source voltage, from the probe's sweep."""
    sources = np.asarray(sources, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if sources.size < 2 or sources.size != thresholds.size:
        raise BenchError("the switch threshold needs matching source and threshold sweeps")
    if not np.all(np.isfinite(sources)) or np.any(np.diff(sources) <= 0):
        raise BenchError("the probe's source sweep does not rise")
    if not np.all(np.isfinite(thresholds)) or not np.all(thresholds > 0):
        raise BenchError("the switch threshold holds a value that is not finite and positive")
    return sources, thresholds


def both_off_time(time, first, second, source, table):
    """Longest stretch with both gates of a pair below threshold over their source."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (first, second, source)]
    if time.size < 2 or any(wave.size != time.size for wave in waves):
        raise BenchError("a switch pair needs rails and source matching the time axis")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise BenchError("a switch rail or source holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time axis does not rise")
    sources, thresholds = table
    first, second, source = waves
    if source.min() < sources[0] or source.max() > sources[-1]:
        raise BenchError(f"a switch source runs from {source.min():.3g} to {source.max():.3g} V,"
                         f" beyond the threshold sweep of {sources[0]:.3g} to {sources[-1]:.3g} V")

    # overdrive of the better-driven switch
    drive = np.maximum(first, second) - source - np.interp(source, sources, thresholds)
    off = np.concatenate(([False], drive < 0, [False])).astype(int)
    starts = np.nonzero(np.diff(off) == 1)[0]
    ends = np.nonzero(np.diff(off) == -1)[0]

    def crossing(at):
        fraction = drive[at] / (drive[at] - drive[at + 1])
        return time[at] + fraction * (time[at + 1] - time[at])

    longest = 0.0
    for start, end in zip(starts, ends):
        begin = time[0] if start == 0 else crossing(start - 1)
        finish = time[-1] if end == time.size else crossing(end - 1)
        longest = max(longest, float(finish - begin))
    return longest


def worst_pair(both_off):
    """Longest both-off time over the changes, as (change, pair, seconds)."""
    if not both_off:
        raise BenchError("no both-off time to judge")
    change = max(both_off, key=lambda name: both_off[name][1])
    return (change,) + tuple(both_off[change])


def worst_both_off(time, vectors, table):
    """Longest both-off time over every switch pair of the stage, with its pair."""
    times = {}
    for name, first, second, source in SWITCHES:
        waves = [spice.finite_vector(vectors, threshold.inner(net))
                 for net in (first, second, source)]
        times[name] = both_off_time(time, *waves, table)
    return worst(times)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def switch_threshold(env, folder):
    """Table of the hv nmos switch threshold against its source, at this corner.

    A separate probe reads the kit's own vth, because the extracted netlist
    renumbers the switches. The source sweeps 0 to vcc, which covers every
    cascode drain, and the threshold follows it through the body effect.
    """
    spice.run(probe_deck(env, "switch_threshold.raw"), folder, name="switch_threshold")
    vectors = spice.read_named(Path(folder) / "switch_threshold.raw", ["v(source)", PROBE_WAVE])
    return threshold_table(np.real(vectors["v(source)"]), np.real(vectors[PROBE_WAVE]))


def code_step(env, cells, folder):
    """Every figure of the code-step runs, by change name.

    env is the corner of spice.corner(). Its netlist must hold bias,
    rx_pad, termination, input_buffer and threshold_stage; cells lists
    further SPICE files to include (may be empty). Each change runs in its
    own deck in folder. Returns settle (seconds, with "worst"), held
    (excursion in steps), held_step (volts a code at the held output),
    both_off ((pair, seconds)) and idac (its largest departure, volts).
    """
    folder = spice.prepare(folder)
    table = switch_threshold(env, folder)
    figures = {"settle": {}, "held": {}, "held_step": {}, "both_off": {}, "idac": {}}
    for name, old, new in CHANGES:
        run = f"settle_{name}"
        spice.run(deck(env, list(cells), run, old, new), folder, name=run)

        # new code's operating point, held stage a code up
        point = spice.read_named(folder / f"{run}_op.raw",
                                 ["v(outp)", "v(outn)", "v(heldp)", "v(heldn)"])
        final = float(np.real(point["v(outp)"] - point["v(outn)"])[0])
        stepped = float(np.real(point["v(heldp)"] - point["v(heldn)"])[0])

        # transient across the change, from the held code's operating point
        vectors = spice.read_named(folder / f"{run}.raw", ["time"] + transient_vectors())
        time = spice.finite_vector(vectors, "time")
        output = np.real(vectors["v(outp)"] - vectors["v(outn)"])
        held = np.real(vectors["v(heldp)"] - vectors["v(heldn)"])
        held_step = stepped - held[0]
        bits = {bit: np.real(vectors[f"v({bit})"]) for bit in threshold.BITS}
        change = change_time(time, bits, env["vdd"])

        figures["settle"][name] = settle_time(time, output, change, final)
        figures["held"][name] = excursion_steps(held, held[0], held_step)
        figures["held_step"][name] = held_step
        figures["both_off"][name] = worst_both_off(time, vectors, table)
        idac = spice.finite_vector(vectors, "v(idac)")
        figures["idac"][name] = departure(idac, idac[0])
    figures["settle"]["worst"] = worst(figures["settle"])[1]
    return figures


def code_settling(env, cells, folder):
    """Settling of the threshold after each code change of CHANGES, in seconds.

    The runs of code_step, with the second stage held on the same idac.
    Returns one entry per change name and "worst".
    """
    return code_step(env, cells, folder)["settle"]
