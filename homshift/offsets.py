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
CLOCK_HELD = 0.4               # V across the clock buffer's inputs, masters transparent

# Stage outputs along each comparator path, in path order. The master
# latches of the even flip-flops track while the clock is parked low.
PATHS = {
    "upper": (("stage", "tup", "tun"), ("amplifier", "lup", "lun"),
              ("latch", "xffue.mp", "xffue.mn")),
    "lower": (("stage", "tlp", "tln"), ("amplifier", "llp", "lln"),
              ("latch", "xffle.mp", "xffle.mn")),
}


def deck(env, cells, filter_code):
    """Both comparator paths at code zero, swept in pad difference at DC.

    The clock buffer sees a static difference through 50 ohm a side, which
    parks its output low, so each even flip-flop's master latch is
    transparent and its output follows its input pair with its mismatch.
    """
    head = spice.deck_head("homshift comparator offsets", dict(env, netlist=cells), LEVELS)
    body = blocks.supplies(env) + "\n".join([
        "* pad difference, its common mode set by the termination",
        "vd padp padn dc 0",
        blocks.front_chain((0, 0), env["vdd"], filter_code).rstrip(),
        "",
        "* clock parked, masters transparent",
        f"vck ckps ckns dc {-CLOCK_HELD}",
        "rckp ckps clkp 50",
        "rckn ckns clkn 50",
        "xclk  clkp clkn c5p c5n vcc 0 ib clock_buffer",
        "xffue lup lun c5p c5n uep uen vcc 0 ib cml_flipflop",
        "xffle llp lln c5p c5n lep len vcc 0 ib cml_flipflop",
        "",
        "* A mismatch sample's first point failed in the bandgap's HBT without a",
        "* shunt on every node; 1 Tohm moves no offset by a measurable amount.",
        ".option rshunt=1e12",
        "",
    ])
    saves = " ".join(f"v({net})" for path in PATHS.values() for _, plus, minus in path
                     for net in (plus, minus))
    return head + body + blocks.control([
        f"dc vd {-SWEEP} {SWEEP} {SWEEP_STEP}",
        f"write offsets.raw v(padp) v(padn) {saves}",
    ])


def zero_crossing(pads, output):
    """Pad difference at which an output passes zero, which it must do exactly once.

    The output may rise or fall with the pads; a flat or doubled crossing is
    no offset.
    """
    pads = np.asarray(pads, dtype=float)
    output = np.asarray(output, dtype=float)
    if pads.size < 2 or pads.size != output.size:
        raise BenchError("an offset sweep needs matching pad and output vectors")
    if not np.all(np.diff(pads) > 0):
        raise BenchError("the offset sweep's pad difference does not rise monotonically")
    found = np.concatenate([crossings(pads, output, 0.0, 1), crossings(pads, output, 0.0, -1)])
    if found.size != 1:
        raise BenchError(f"the output crosses zero {found.size} times over the sweep, not once")
    return float(found[0])


def path_offsets(vectors):
    """Pads-referred zero of each stage output, per comparator."""
    pads = np.real(vectors["v(padp)"] - vectors["v(padn)"])
    result = {}
    for side, path in PATHS.items():
        result[side] = {}
        for name, plus, minus in path:
            output = np.real(vectors[f"v({plus})"] - vectors[f"v({minus})"])
            try:
                result[side][name] = zero_crossing(pads, output)
            except BenchError as error:
                raise BenchError(f"{side} {name}: {error}") from None
    return result


def measure(env, cells, folder, filter_code):
    """Offsets of both comparator paths at code zero, at each stage's output."""
    spice.run(deck(env, cells, filter_code), folder, "offsets")
    names = ["v(padp)", "v(padn)"] + [f"v({net})" for path in PATHS.values()
                                      for _, plus, minus in path for net in (plus, minus)]
    return path_offsets(spice.read_named(Path(folder) / "offsets.raw", names))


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
