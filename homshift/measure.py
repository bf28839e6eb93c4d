# ===========================================================================
# measure.py               Lane measurements from simulated waveforms
# ===========================================================================

import re
from pathlib import Path

import numpy as np

from homshift.spice import BenchError


# ---------------------------------------------------------------------------
# Decisions at the converter outputs
# ---------------------------------------------------------------------------

def crossings(time, signal, threshold, direction):
    """Interpolated times where signal crosses threshold, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - threshold
    if time.size < 2 or time.size != signal.size:
        raise BenchError("crossings need matching time and signal vectors of two points or more")
    if direction not in (1, -1):
        raise BenchError(f"direction must be +1 or -1, not {direction}")
    before, after = signal[:-1], signal[1:]
    if direction > 0:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[hits] / (before[hits] - after[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def sample(time, signal, instants):
    """Signal values at given instants, by linear interpolation inside the run."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise BenchError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def words(time, outputs, clock, vdd, start):
    """Bits of each output at the falling edges of the converted clock after start."""
    edges = crossings(time, clock, vdd / 2, -1)
    edges = edges[edges > start]
    if edges.size == 0:
        raise BenchError("the converted clock has no falling edge after the start time")
    return np.array([sample(time, output, edges) > vdd / 2 for output in outputs],
                    dtype=np.uint8)


# ---------------------------------------------------------------------------
# Lane order and bit comparison
# ---------------------------------------------------------------------------

def lane_order(received, sent, max_latency):
    """Bit offset of each lane that best matches the sent stream.

    received holds one row of bits per lane, one column per word. Lane k of word j
    is taken as sent bit lanes * j + offset[k]. Returns the offsets and the
    mismatches of each lane at its offset.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.ndim != 2 or received.shape[1] == 0:
        raise BenchError("received bits must be a non-empty lanes x words array")
    lanes, count = received.shape
    offsets, misses = [], []
    for row in received:
        scores = []
        for offset in range(max_latency):
            picks = lanes * np.arange(count) + offset
            if picks[-1] >= sent.size:
                break
            scores.append(int(np.count_nonzero(sent[picks] != row)))
        if not scores:
            raise BenchError("the sent stream is too short for the received words")
        best = int(np.argmin(scores))
        offsets.append(best)
        misses.append(scores[best])
    return np.array(offsets), np.array(misses)


def compare(received, sent, max_latency, first_bit=0, order=None):
    """Errors and bits of the lane after one search for its order.

    The offsets of the lanes must be a run of consecutive bits, as the divider
    reset fixes them; any other set is a wrong lane order, and the bits of every
    lane that falls outside the run count as errors. Where order is given, lane k
    must carry bit order[k] of each run, and every lane that does not counts as
    wrong throughout. Words that carry a bit sent before first_bit (the
    transmitter's start-up) are left out of the count.
    """
    received = np.asarray(received, dtype=np.uint8)
    offsets, _ = lane_order(received, sent, max_latency)
    lanes, count = received.shape
    if order is not None and sorted(order) != list(range(lanes)):
        raise BenchError(f"the lane order {list(order)} is no arrangement of {lanes} lanes")
    base = int(offsets.min())
    first_word = max(0, -(-(first_bit - base) // lanes))
    if first_word >= count:
        raise BenchError("no word is left after the transmitter's start-up")
    words_kept = np.arange(first_word, count)
    expected = set(range(base, base + lanes))
    consistent = set(offsets.tolist()) == expected
    in_order = order is None or all(offset == base + position
                                    for offset, position in zip(offsets, order))
    errors, seen = 0, set()
    for lane, offset in enumerate(offsets):
        picks = lanes * words_kept + offset
        wrong = int(np.count_nonzero(sent[picks] != received[lane, words_kept]))
        if not consistent and (offset in seen or offset not in expected):
            wrong = words_kept.size
        if order is not None and offset != base + order[lane]:
            wrong = words_kept.size
        seen.add(int(offset))
        errors += wrong
    return {"errors": errors, "bits": lanes * words_kept.size, "offsets": offsets.tolist(),
            "consistent": consistent, "in_order": in_order}


# ---------------------------------------------------------------------------
# Eyes and clock phase
# ---------------------------------------------------------------------------

def sub_eye(time, signal, symbols, first, unit, upper, phases=100):
    """Vertical opening of one sub-eye of a shifted duobinary signal.

    symbols are the duobinary levels 0, 1, 2 in order; symbol n is centred near
    first + n * unit. For the upper sub-eye the opening lies between the samples of
    level 2 and level 1, for the lower one between level 1 and level 0. The best
    phase over one unit is taken, and the opening may be negative.
    """
    return sub_eye_levels(time, signal, symbols, first, unit, upper, phases)["height"]


def sub_eye_levels(time, signal, symbols, first, unit, upper, phases=100):
    """Opening, centre and phase of one sub-eye at its best phase, as sub_eye takes them.

    The centre is the mid-point between the lowest sample of the higher level and
    the highest sample of the lower level, in the signal's own units; a comparator
    whose threshold sits at the signal's zero is centred when it is zero. The
    phase is the best sampling time's offset from first, in seconds.

    The opening peaks in a corner, where two patterns' traces cross, so the
    phases are 1 ps apart at 10 Gb/s. At 2.5 ps a linear lane of the model's
    pulses (slow block figures of a model bench run, schematic, seed 5) read
    1.45 mV less of a 25.7 mV sub-eye.
    """
    symbols = np.asarray(symbols)
    if symbols.size < 8:
        raise BenchError("a sub-eye needs eight symbols or more")
    if not set(np.unique(symbols)) <= {0, 1, 2}:
        raise BenchError("duobinary symbols must be 0, 1 or 2")
    high, low = (2, 1) if upper else (1, 0)
    if not (np.any(symbols == high) and np.any(symbols == low)):
        raise BenchError("the symbols hold no pair of levels for this sub-eye")
    best = None
    for shift in (np.arange(phases) / phases - 0.5) * unit:
        instants = first + shift + unit * np.arange(symbols.size)
        inside = (instants >= time[0]) & (instants <= time[-1])
        values = np.interp(instants[inside], time, signal)
        picked = symbols[inside]
        if not (np.any(picked == high) and np.any(picked == low)):
            continue
        top, bottom = values[picked == high].min(), values[picked == low].max()
        if best is None or top - bottom > best["height"]:
            best = {"height": float(top - bottom), "centre": float((top + bottom) / 2),
                    "phase": float(shift)}
    if best is None:
        raise BenchError("no sampling phase saw both levels of the sub-eye")
    return best


def symbol_alignment(time, signal, symbols, start, unit, threshold_level, search, steps=8):
    """Time of symbol 0 at a comparator's input, from the sign of the waveform.

    The comparator decides symbol >= threshold_level (2 for the upper one, 1 for
    the lower). Candidate times are start + k * unit / steps for k below search;
    the middle of the longest run of candidates whose decisions match the
    symbols best is returned.
    """
    symbols = np.asarray(symbols)
    wanted = symbols >= threshold_level
    scores = []
    for step in range(search):
        instants = start + step * unit / steps + unit * np.arange(symbols.size)
        if instants[-1] > time[-1]:
            break
        decided = np.interp(instants, time, signal) > 0
        scores.append(int(np.count_nonzero(decided == wanted)))
    if not scores:
        raise BenchError("the waveform is too short to align the symbols")

    # middle of the longest run of best steps, so the time sits mid-eye
    scores = np.array(scores)
    best = np.flatnonzero(scores == scores.max())
    runs = np.split(best, np.flatnonzero(np.diff(best) > 1) + 1)
    longest = max(runs, key=len)
    middle = (longest[0] + longest[-1]) / 2
    return start + middle * unit / steps, int(scores.max())


def level_alignment(time, signal, symbols, start, unit, search, steps=8):
    """Time of symbol 0 in a linear copy of the received signal, by correlation.

    Candidate times are start + k * unit / steps for k below search. The middle
    of the longest run of candidates whose samples correlate best with the
    symbols' levels is returned with that correlation. Unlike symbol_alignment
    it needs no threshold inside the eye, only a signal that rises with the level.
    """
    symbols = np.asarray(symbols, dtype=float)
    if symbols.size < 8 or np.ptp(symbols) == 0:
        raise BenchError("alignment needs eight symbols or more of two levels or more")
    scores = []
    for step in range(search):
        instants = start + step * unit / steps + unit * np.arange(symbols.size)
        if instants[-1] > time[-1]:
            break
        values = np.interp(instants, time, signal)
        scores.append(float(np.corrcoef(values, symbols)[0, 1]) if np.ptp(values) > 0 else -1.0)
    scores = np.array(scores)
    if scores.size == 0 or scores.max() <= -1.0:
        raise BenchError("the waveform is too short or flat to align the symbols")
    best = np.flatnonzero(scores >= scores.max() - 1e-9)
    runs = np.split(best, np.flatnonzero(np.diff(best) > 1) + 1)
    longest = max(runs, key=len)
    middle = (longest[0] + longest[-1]) / 2
    return start + middle * unit / steps, float(scores.max())


def phase(times, unit):
    """Circular mean of event times modulo one unit, in [0, unit)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise BenchError("no event to take a phase from")
    angle = 2 * np.pi * times / unit
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean % (2 * np.pi)) * unit / (2 * np.pi)


def wrap(value, unit):
    """Value folded into [-unit/2, unit/2)."""
    return (value + unit / 2) % unit - unit / 2


def clock_offset(data_crossings, clock_crossings, unit):
    """Offset of the clock crossings from the eye centre, in units (signed)."""
    centre = phase(data_crossings, unit) + unit / 2
    return wrap(phase(clock_crossings, unit) - centre, unit) / unit


def smaller_sub_eye(eyes):
    """Height of the smaller of the upper and lower sub-eyes; a closed one is negative."""
    heights = []
    for name in ("upper", "lower"):
        height = float(eyes.get(name, {}).get("height", np.nan))
        if not np.isfinite(height):
            raise BenchError(f"the {name} sub-eye has no measured height")
        heights.append(height)
    return min(heights)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise BenchError("no value to pick a worst from")
    return max(values, key=abs)


def agreement_pct(model, transistors):
    """Worst relative difference of the model's sub-eye heights from the transistors', in percent.

    Both map each sub-eye to its height at the limiting-amplifier input. The
    transistors' height is the reference, so a closed transistor sub-eye
    gives no figure.
    """
    if set(model) != set(transistors) or not transistors:
        raise BenchError(f"sub-eyes {sorted(model)} of the model and {sorted(transistors)} "
                         "of the transistors differ")
    differences = []
    for name, reference in transistors.items():
        if not (np.isfinite(reference) and np.isfinite(model[name])):
            raise BenchError(f"the {name} sub-eye height is not a number")
        if reference <= 0:
            raise BenchError(f"the transistors' {name} sub-eye is closed ({reference * 1e3:.2f} mV)")
        differences.append(abs(model[name] - reference) / reference * 100)
    return max(differences)


# ---------------------------------------------------------------------------
# Devices and supplies
# ---------------------------------------------------------------------------

def average_power(time, current, voltage, start, stop):
    """Average power delivered by a supply whose source current is given (ngspice sign)."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError("the power window holds fewer than two points")
    # ngspice gives a source's current flowing into its positive node
    return -voltage * np.trapezoid(np.asarray(current)[inside], time[inside]) / (
        time[inside][-1] - time[inside][0])


def energy_per_bit_pj(powers, unit):
    """Energy per bit in pJ of the supplies' powers in watts, one bit a unit."""
    powers = [float(power) for power in powers]
    if not powers or not all(np.isfinite(power) and power >= 0 for power in powers):
        raise BenchError(f"the supply powers {powers} are not all finite and non-negative")
    if not unit > 0:
        raise BenchError(f"the bit time {unit} is not positive")
    return sum(powers) * unit * 1e12


def largest_difference(vectors, pairs, start):
    """Largest v(first) - v(second) over all pairs and all times after start."""
    if not pairs:
        raise BenchError("no device to scan")
    time = vectors.get("time")
    if time is None:
        raise BenchError("the raw file has no time vector")
    inside = time >= start
    peak, where = -np.inf, None
    for name, (first, second) in pairs.items():
        for node in (first, second):
            if node != "0" and node not in vectors:
                raise BenchError(f"node {node} of {name} was not saved")
        a = vectors[first][inside] if first != "0" else 0.0
        b = vectors[second][inside] if second != "0" else 0.0
        value = float(np.max(a - b))
        if value > peak:
            peak, where = value, name
    return peak, where


def largest_current_per_unit(vectors, currents, units, start):
    """Largest collector current per emitter unit over all devices and all times after start.

    currents maps each device to the name of its saved collector current and
    units to its number of emitter units. Returns the current in amperes and
    the device.
    """
    if not currents:
        raise BenchError("no device to scan")
    if set(currents) != set(units):
        raise BenchError("the devices with currents and with unit counts differ")
    time = vectors.get("time")
    if time is None:
        raise BenchError("the raw file has no time vector")
    inside = np.asarray(time) >= start
    if not inside.any():
        raise BenchError("the run holds no point after the start")
    peak, where = -np.inf, None
    for name, vector in currents.items():
        if vector not in vectors:
            raise BenchError(f"the collector current of {name} was not saved")
        count = units[name]
        if not count >= 1:
            raise BenchError(f"{name} has {count!r} emitter units")
        current = np.abs(np.real(np.asarray(vectors[vector])[inside]))
        if not np.all(np.isfinite(current)):
            raise BenchError(f"the collector current of {name} is not finite")

        # ngspice saves a device parameter of a device that does not exist as
        # zeros, and a real device always carries some leakage.
        if not np.any(current):
            raise BenchError(f"the collector current of {name} is exactly zero throughout, "
                             "so its name matches no device")
        value = float(np.max(current)) / count
        if value > peak:
            peak, where = value, name
    return peak, where
