# ===========================================================================
# filter_trim.py           Ladder trim: replica decisions and band
# ===========================================================================

import math
from pathlib import Path

import numpy as np

from homshift import spice
from homshift.logic_words import FILTER_BITS as BITS
from homshift.logic_words import FILTER_CODES as CODES
from homshift.measure import sample
from homshift.spice import BenchError

CHARGE_WORDS    = 2
DISCHARGE_WORDS = 2
WORD_PERIOD     = 6.4e-9
NOMINAL_CODE    = 14           # the typical corner's trained code

# logic sources of the decision run
LOGIC_DELAY = 0.3e-9           # flop clock-to-output and wire after a word-clock edge
EDGE        = 100e-12          # 0 to 100 % edge of clock, run and code
SOURCE      = 300              # ohm behind each logic source
FIRST_EDGE  = 2e-9             # first rising edge of the word clock
LEAD_WORDS  = 2                # discharged words ahead of the first charge
CLEAN       = 0.2              # share of vdd from a rail that still reads as a level
TIME_STEP   = 100e-12          # largest time step; 20 ps moved the ramp at the strobes by 0.04 mV
LOAD_NMOS   = "0.5u"           # logic input on high
LOAD_PMOS   = "1u"
REPLICA     = "xrep"

# band is read against the gain at LOW_BAND, because self-heating moves it below
LOW_BAND        = 1e8
AMPLIFIER_INPUT = "40f"        # limiting-amplifier input per side, as the stage benches


# ---------------------------------------------------------------------------
# Code pins
# ---------------------------------------------------------------------------

def code_bits(code):
    """Levels 0 or 1 of f4..f0 for a code, MSB first."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise BenchError(f"filter code {code!r} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def code_pins(prefix="f"):
    return " ".join(f"{prefix}{bit}" for bit in range(BITS - 1, -1, -1))


def code_sources(code, vdd, prefix="f"):
    pins = code_pins(prefix).split()
    return "".join(f"v{pin} {pin} 0 dc {vdd * level:g}\n"
                   for pin, level in zip(pins, code_bits(code)))


# ---------------------------------------------------------------------------
# Decision run
# ---------------------------------------------------------------------------

def edge(index):
    """Rising word-clock edge index at the clock source, its 50 % point."""
    return FIRST_EDGE + index * WORD_PERIOD


def charge_edge(code_index):
    """Edge that starts a code's charge: run stays high through the read, one word more."""
    return LEAD_WORDS + code_index * (CHARGE_WORDS + 1 + DISCHARGE_WORDS)


def schedule():
    """Instants of the decision run, one row per code in the order of the run.

    Each row holds the charge start (run rises), its end, the read of high,
    the strobe before the charge that must see the replica discharged, and the
    edge at which the logic expects high = 0 before the charge.
    """
    rows = []
    for index in range(CODES):
        start = charge_edge(index)
        rows.append({
            "code": index,
            "rise": edge(start) + LOGIC_DELAY,
            "fall": edge(start + CHARGE_WORDS + 1) + LOGIC_DELAY,
            "read": edge(start + CHARGE_WORDS + 1),
            "discharged": edge(start - 1),
            "low_before": edge(start),
            "code_change": edge(start - 1) + LOGIC_DELAY,
        })
    return rows


def stop_time():
    return edge(charge_edge(CODES)) + WORD_PERIOD / 2


def steps(changes, vdd, initial):
    """PWL points of a logic level that moves at the given (instant, level) changes.

    Each edge is linear over EDGE and centred on its instant.
    """
    points = [(0.0, vdd * initial)]
    level = initial
    for instant, new in changes:
        if new == level:
            continue
        points += [(instant - EDGE / 2, vdd * level), (instant + EDGE / 2, vdd * new)]
        level = new
    return points


def clock_changes():
    changes = []
    for index in range(charge_edge(CODES) + 1):
        changes += [(edge(index), 1), (edge(index) + WORD_PERIOD / 2, 0)]
    return changes


def source(name, node, points):
    pairs = " ".join(f"{time:.5e} {value:.4f}" for time, value in points)
    return f"v{name} {node}s 0 pwl({pairs})\nr{name} {node}s {node} {SOURCE}\n"


def decision_deck(env, cells):
    vdd = env["vdd"]
    rows = schedule()
    run = [change for row in rows for change in ((row["rise"], 1), (row["fall"], 0))]
    text = spice.deck_head("homshift filter replica decisions", dict(env, netlist=cells))
    text += f"vvdd vdd 0 {vdd}\n\n* word clock, run and code from the logic through {SOURCE} ohm\n"
    text += source("clk", "clk", steps(clock_changes(), vdd, 0))
    text += source("run", "run", steps(run, vdd, 0))
    first = code_bits(rows[0]["code"])
    for position, pin in enumerate(code_pins().split()):
        changes = [(row["code_change"], code_bits(row["code"])[position]) for row in rows[1:]]
        text += source(pin, pin, steps(changes, vdd, first[position]))
    text += "\n".join([
        "",
        f"{REPLICA} run clk {code_pins()} high vdd 0 filter_replica",
        "",
        "* high drives one logic input",
        f"xnload sampled high 0 0 sg13_lv_nmos w={LOAD_NMOS} l=0.13u ng=1 m=1",
        f"xpload sampled high vdd vdd sg13_lv_pmos w={LOAD_PMOS} l=0.13u ng=1 m=1",
        "",
        ".control", "set num_threads=1", "set filetype=binary",
        f"tran 10p {stop_time():.5e} 0 {TIME_STEP:.3e}",
        f"write decisions.raw v(high) v(run) v({REPLICA}.ramp) v({REPLICA}.ref)",
        "quit", ".endc", ".end", ""])
    return text


def logic_level(value, vdd, what):
    if not math.isfinite(value):
        raise BenchError(f"{what} is not a finite voltage")
    if value < CLEAN * vdd:
        return 0
    if value > (1 - CLEAN) * vdd:
        return 1
    raise BenchError(f"{what} reads {value:.3f} V, not a logic level of a {vdd:g} V supply")


def read_decisions(time, high, ramp, reference, vdd):
    """Decisions by code from the run's waveforms, with the discharge checked before each charge."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the decision run's time axis is empty or does not rise")
    waves = [np.asarray(wave, dtype=float) for wave in (high, ramp, reference)]
    if any(wave.shape != time.shape for wave in waves):
        raise BenchError("the decision run's vectors do not match its time axis")
    high, ramp, reference = waves
    found = [None] * CODES
    for row in schedule():
        code = row["code"]
        left = sample(time, ramp, [row["discharged"]])[0]
        limit = sample(time, reference, [row["discharged"]])[0]
        if not left < limit:
            raise BenchError(f"the replica holds {left:.3f} V at the strobe before the charge of "
                             f"code {code}, not below the {limit:.3f} V threshold")
        before = logic_level(sample(time, high, [row["low_before"]])[0], vdd,
                             f"high before the charge of code {code}")
        if before != 0:
            raise BenchError(f"high is still 1 before the charge of code {code}")
        found[code] = logic_level(sample(time, high, [row["read"]])[0], vdd,
                                  f"high at the read of code {code}")
    return found


def decisions(env, cells, folder):
    """Replica decision at every code, one charge each, on the logic's timing."""
    folder = Path(folder)
    spice.run(decision_deck(env, cells), folder, "decisions")
    vectors = spice.read_named(folder / "decisions.raw",
                               ["time", "v(high)", f"v({REPLICA}.ramp)", f"v({REPLICA}.ref)"])
    return read_decisions(np.real(vectors["time"]), np.real(vectors["v(high)"]),
                          np.real(vectors[f"v({REPLICA}.ramp)"]),
                          np.real(vectors[f"v({REPLICA}.ref)"]), env["vdd"])


# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

def minus_3db(frequency, gain, reference=None):
    """Frequency where |gain| first falls 3 dB below its value at reference.

    reference is a frequency inside the sweep, or None for the lowest one.
    The crossing is interpolated in dB over log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if frequency.ndim != 1 or frequency.size < 2 or gain.shape != frequency.shape:
        raise BenchError("the -3 dB point needs matching frequency and gain vectors")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise BenchError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies must be positive and rising")
    decibels = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    logs = np.log10(frequency)
    if reference is None:
        reference = frequency[0]
    if not frequency[0] <= reference <= frequency[-1]:
        raise BenchError(f"the reference {reference:.4g} Hz lies outside the sweep")
    level = np.interp(np.log10(reference), logs, decibels)
    if not np.abs(gain).max() > 0:
        raise BenchError("the response holds no gain")
    target = level - 10 * np.log10(2)
    after = np.nonzero((frequency > reference) & (decibels < target))[0]
    if after.size == 0:
        raise BenchError(f"the gain never falls 3 dB below its {reference:.4g} Hz value")
    at = after[0]
    fraction = (decibels[at - 1] - target) / (decibels[at - 1] - decibels[at])
    return float(10 ** (logs[at - 1] + fraction * (logs[at] - logs[at - 1])))


def band_deck(env, cells, code):
    # blocks imports this module for the code pins, so it is imported here
    from homshift import blocks
    head = spice.deck_head("homshift ladder band", dict(env, netlist=cells))
    body = blocks.supplies(env) + "* pad difference, its common mode set by the termination\n"
    body += "vd padp padn dc 0 ac 1\n"
    body += blocks.stage_chain(blocks.BALANCED, env["vdd"], code)
    body += "".join(f"c{net} {net} 0 {AMPLIFIER_INPUT}\n" for net in ("tup", "tun", "tlp", "tln"))
    return head + body + blocks.control([
        "op", "ac dec 50 10meg 100g", "write band.raw v(padp) v(padn) v(bufp) v(bufn)"])


def band(env, cells, folder, code):
    """-3 dB frequency of the pads to the buffer output, both threshold stages on it."""
    folder = Path(folder)
    spice.run(band_deck(env, cells, code), folder, "band")
    vectors = spice.read_named(folder / "band.raw",
                               ["frequency", "v(padp)", "v(padn)", "v(bufp)", "v(bufn)"])
    gain = (vectors["v(bufp)"] - vectors["v(bufn)"]) / (vectors["v(padp)"] - vectors["v(padn)"])
    return minus_3db(np.real(vectors["frequency"]), gain, LOW_BAND)
