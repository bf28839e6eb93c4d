# ===========================================================================
# offsets.py               Comparator offsets at code zero, pads referred
# ===========================================================================

from pathlib import Path

import numpy as np

from homshift import blocks, spice, threshold
from homshift.measure import crossings
from homshift.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "lane" / "cml_flipflop.sp"]

SWEEP = 0.08                   # V either side of zero at the pads
SWEEP_STEP = 0.5e-3            # V a point, under half a code step
LATCH_SWEEP = 0.03             # V either side of zero at a latch input
LATCH_STEP = 0.1e-3
CLOCK_HELD = 0.4               # V across the clock buffer's inputs, masters transparent
AMPLIFIER_LEVEL = 0.15         # V below vcc, the limiting amplifier's output common mode
AMPLIFIER_LOAD = 100           # ohm, its rsil load, as the latch's source

# Stage outputs along each comparator path up to the latch, in path order
PATHS = {
    "upper": (("stage", "tup", "tun"), ("amplifier", "lup", "lun")),
    "lower": (("stage", "tlp", "tln"), ("amplifier", "llp", "lln")),
}

# master latches of the even flip-flops, each on its own copy of the input
LATCHES = {"upper": ("xffu.mp", "xffu.mn"), "lower": ("xffl.mp", "xffl.mn")}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def path_vectors():
    return ["v(padp)", "v(padn)", "v(ib)"] + [f"v({net})" for path in PATHS.values()
                                            for _, plus, minus in path for net in (plus, minus)]


def latch_vectors():
    return ["v(dp)", "v(dn)"] + [f"v({net})" for nets in LATCHES.values() for net in nets]


def sweeps(name, source, span, step, saves):
    """Two DC sweeps that start at zero, whose operating point solves most readily."""
    return [f"dc {source} 0 {-span} {-step}", f"write {name}_low.raw {' '.join(saves)}",
            f"dc {source} 0 {span} {step}", f"write {name}_high.raw {' '.join(saves)}"]


def path_deck(env, cells, filter_code):
    """Both comparator paths at code zero up to the limiting amplifiers, swept in pad difference."""
    head = spice.deck_head("homshift comparator offsets", dict(env, netlist=cells))
    body = blocks.supplies(env) + "* pad difference, its common mode set by the termination\n"
    body += "vd padp padn dc 0\n" + blocks.front_chain((0, 0), env["vdd"], filter_code)
    body += blocks.pin_loads()
    return head + body + blocks.control(sweeps("paths", "vd", SWEEP, SWEEP_STEP, path_vectors()))


def latch_deck(env, cells, ib):
    """The even flip-flops' master latches, transparent, swept in input difference.

    The clock buffer sees a static difference through 50 ohm a side, which
    parks its output low. With the latches on it the bias cell's operating
    point failed on mismatch samples, so ib is held at the cell's own value
    from the path run; every load of ib is a gate. Each latch is driven
    from the limiting amplifier's common mode through its load resistance.
    """
    head = spice.deck_head("homshift latch offsets", dict(env, netlist=cells), LEVELS)
    level = env["vcc"] - AMPLIFIER_LEVEL
    lines = [
        f"vvcc vcc 0 {env['vcc']}", f"vvdd vdd 0 {env['vdd']}",
        "* bias line held at the bias cell's solution",
        f"vib ib 0 dc {ib:.6f}",
        "",
        "* clock parked, masters transparent",
        f"vck ckps ckns dc {-CLOCK_HELD}",
        "rckp ckps clkp 50", "rckn ckns clkn 50",
        "xclk clkp clkn c5p c5n vcc 0 ib clock_buffer",
        "",
        "* input difference about the amplifier's output common mode",
        "vdl dl 0 dc 0",
        f"edp dp 0 vol='{level} + v(dl) / 2'",
        f"edn dn 0 vol='{level} - v(dl) / 2'",
    ]
    for side, prefix in (("upper", "u"), ("lower", "l")):
        lines += [f"r{prefix}p dp {prefix}p {AMPLIFIER_LOAD}", f"r{prefix}n dn {prefix}n {AMPLIFIER_LOAD}",
                  f"xff{prefix} {prefix}p {prefix}n c5p c5n {prefix}qp {prefix}qn vcc 0 ib cml_flipflop"]
    body = "\n".join(lines) + "\n"
    return head + body + blocks.control(sweeps("latches", "vdl", LATCH_SWEEP, LATCH_STEP,
                                               latch_vectors()))


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def joined(low, high, names):
    """One sweep from two that start at zero, the lower one reversed and its zero dropped."""
    return {name: np.concatenate([low[name][:0:-1], high[name]]) for name in names}


def zero_crossing(sweep, output):
    """Swept input at which an output passes zero, which it must do exactly once.

    The output may rise or fall with the input; a flat or doubled crossing is
    no offset.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size < 2 or sweep.size != output.size:
        raise BenchError("an offset sweep needs matching input and output vectors")
    if not np.all(np.diff(sweep) > 0):
        raise BenchError("the offset sweep's input does not rise monotonically")
    found = np.concatenate([crossings(sweep, output, 0.0, 1), crossings(sweep, output, 0.0, -1)])
    if found.size != 1:
        raise BenchError(f"the output crosses zero {found.size} times over the sweep, not once")
    return float(found[0])


def slope_at(sweep, output, at):
    """Gain of an output against the swept input at one point."""
    return float(np.interp(at, sweep, np.gradient(np.asarray(output, dtype=float),
                                                  np.asarray(sweep, dtype=float))))


def path_offsets(paths, latches):
    """Pads-referred zero of each stage output and of each latch, per comparator.

    A latch's own offset at its input is divided by the gain from the pads to
    the limiting amplifier's output at that amplifier's zero.
    """
    pads = np.real(paths["v(padp)"] - paths["v(padn)"])
    inputs = np.real(latches["v(dp)"] - latches["v(dn)"])
    result = {}
    for side, path in PATHS.items():
        result[side] = {}
        try:
            for name, plus, minus in path:
                output = np.real(paths[f"v({plus})"] - paths[f"v({minus})"])
                result[side][name] = zero_crossing(pads, output)
            gain = slope_at(pads, output, result[side]["amplifier"])
            plus, minus = LATCHES[side]
            own = zero_crossing(inputs, np.real(latches[f"v({plus})"] - latches[f"v({minus})"]))
        except BenchError as error:
            raise BenchError(f"{side}: {error}") from None
        if not abs(gain) > 1:
            raise BenchError(f"{side}: a gain of {gain:.3g} from the pads to the limiting "
                             "amplifier's output is no gain")
        result[side]["latch"] = result[side]["amplifier"] + own / gain
    return result


def held_ib(paths):
    """The bias line at balanced pads, where both sweeps start."""
    values = paths.get("v(ib)")
    if values is None or len(values) == 0 or not np.isfinite(np.real(values[0])):
        raise BenchError("the path run gave no value for ib")
    return float(np.real(values[0]))


def measure(env, cells, folder, filter_code):
    """Offsets of both comparator paths at code zero, at each stage's output and the latch."""
    folder = Path(folder)
    spice.run(path_deck(env, cells, filter_code), folder, "paths")
    low, high = (spice.read_named(folder / f"paths_{part}.raw", path_vectors())
                 for part in ("low", "high"))
    ib = held_ib(high)
    paths = joined(low, high, path_vectors())
    spice.run(latch_deck(env, cells, ib), folder, "latches")
    low, high = (spice.read_named(folder / f"latches_{part}.raw", latch_vectors())
                 for part in ("low", "high"))
    return path_offsets(paths, joined(low, high, latch_vectors()))


def balance_codes(offsets, step=threshold.STEP_MV * 1e-3):
    """Stage code of each comparator that brings its stage output nearest balance at zero pads."""
    codes = {}
    for side, found in offsets.items():
        code = round(-found["stage"] / step)
        if abs(code) > 127:
            raise BenchError(f"the {side} stage's offset of {found['stage'] * 1e3:.1f} mV is "
                             "beyond the code range")
        codes[side] = int(code)
    return codes
