# ===========================================================================
# threshold.py             Threshold-stage decks and measurements
# ===========================================================================

import numpy as np

from homshift import spice
from homshift.spice import BenchError

CODES       = range(-127, 128)
STEP_MV     = 1.32           # design step at the pads
IREF        = "50u"
STAGE       = "xstage"
BITS        = ["sign", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]

# Inner nets of threshold_stage read by the benches
COLLECTORS  = {"p": "cfp", "n": "cfn"}
TAILS       = ["dp", "dn"]
SINKS       = [f"s{bit}{side}" for side in "pn" for bit in range(7)] + ["sfp", "sfn"]


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def code_levels(code, vdd):
    """Static levels of sign and b6..b0 for a code, by source name."""
    if not -127 <= code <= 127 or int(code) != code:
        raise BenchError(f"code {code} is outside -127 to 127")
    magnitude = abs(int(code))
    levels = {"sign": vdd if code < 0 else 0.0}
    for bit in range(7):
        levels[f"b{bit}"] = vdd if (magnitude >> bit) & 1 else 0.0
    return levels


def stage_call(inp, inn, outp, outn, vcc="vcc", vdd="vdd", vss="0", ib="ib", idac="idac",
               instance=STAGE, prefix=""):
    """Instance line of the stage with its code nets named after the bits, behind prefix."""
    return (f"X{instance[1:]} {inp} {inn} {outp} {outn} "
            + " ".join(prefix + name for name in BITS)
            + f" {vcc} {vdd} {vss} {ib} {idac} threshold_stage")


def bias_call(iref="iref", vcc="vcc", vss="0"):
    """Instance line of the bias cell with its lines on the benches' own net names."""
    return f"Xbias  {iref} ib idac vcm {vcc} {vss} bias"


def code_sources():
    return "\n".join(f"V{name:<6} {name:<5} 0 dc 0" for name in BITS)


def code_alters(code, vdd):
    return [f"alter v{name} dc={level}" for name, level in code_levels(code, vdd).items()]


def inner(net):
    return f"v({STAGE}.{net})"


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def sweep_vectors(path, names):
    """Sweep input and the named vectors of one DC raw file."""
    try:
        vectors = spice.read_raw(path)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if "v(v-sweep)" in vectors:
        sweep = vectors["v(v-sweep)"]
    elif "v-sweep" in vectors:
        sweep = vectors["v-sweep"]
    else:
        raise BenchError(f"{path} holds no sweep vector")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return np.real(sweep), {name: np.real(vectors[name]) for name in names}


def ac_vectors(path, names):
    """Frequency and the named complex vectors of one AC raw file."""
    try:
        vectors = spice.read_raw(path)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    missing = [name for name in ["frequency"] + names if name not in vectors]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return np.real(vectors["frequency"]), {name: vectors[name] for name in names}


def zero_crossing(x, y):
    """Input at which y crosses zero, by linear interpolation; exactly one crossing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise BenchError("a zero crossing needs matching sweeps of two points or more")
    if not np.all(np.isfinite(y)):
        raise BenchError("the swept output holds a value that is not finite")
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(sign == 0)[0]
    if changes.size + zeros.size == 0:
        raise BenchError(f"the output does not cross zero between {x[0]:.4g} and {x[-1]:.4g}")
    if changes.size > 1 or zeros.size > 1 or (changes.size and zeros.size):
        raise BenchError("the output crosses zero more than once in the sweep")
    if zeros.size:
        return float(x[zeros[0]])
    at = changes[0]
    return float(x[at] - y[at] * (x[at + 1] - x[at]) / (y[at + 1] - y[at]))


def value_at(x, y, point):
    """Linear interpolation of a sweep at a point inside it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    if not x[order][0] <= point <= x[order][-1]:
        raise BenchError(f"{point:.4g} lies outside the sweep {x.min():.4g} to {x.max():.4g}")
    return float(np.interp(point, x[order], y[order]))


def linear_crossing(x, y, tolerance):
    """Zero crossing of a short window whose points must lie on one line.

    The crossing between the two points that bracket it is compared with
    that of a least-squares line through every point of the window."""
    crossing = zero_crossing(x, y)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3:
        raise BenchError("a straightness check needs three points or more")
    slope, offset = np.polyfit(x, y, 1)
    if slope == 0:
        raise BenchError("the output does not move over the window")
    departure = -offset / slope - crossing
    if abs(departure) > tolerance:
        raise BenchError(f"the window about {1e3 * crossing:.4f} mV is not straight: its fitted"
                         f" line crosses {1e6 * departure:.2f} uV away")
    return crossing


# ---------------------------------------------------------------------------
# Code walk in one transient
# ---------------------------------------------------------------------------

def settles(codes, vdd, waits):
    """Settle before each code's first read, the longest wait of the bits that change."""
    missing = [name for name in BITS if name not in waits]
    if missing:
        raise BenchError(f"no settle for {', '.join(missing)}")
    if len(codes) < 1:
        raise BenchError("a walk needs a code")
    levels = [code_levels(code, vdd) for code in codes]
    found = [max(waits.values())]
    for before, after in zip(levels, levels[1:]):
        changed = [waits[name] for name in BITS if before[name] != after[name]]
        if not changed:
            raise BenchError("a code repeats in the walk")
        found.append(max(changed))
    return np.array(found)


def walk_starts(settle, hold):
    """Start time of each code in a walk."""
    settle = np.asarray(settle, dtype=float)
    if settle.size < 1 or not np.all(settle > 0) or not hold > 0:
        raise BenchError("a walk needs a code, a settle and a hold")
    return np.concatenate(([0.0], np.cumsum(settle + 2 * hold)[:-1]))


def edge_fits(edge, settle, hold):
    if not 0 < edge < min(np.min(settle), hold):
        raise BenchError(f"an edge of {edge:.4g} s does not fit inside every settle and hold")


def walk_times(settle, hold):
    """Read times of a walk, three a code: after the settle and after each hold."""
    starts = walk_starts(settle, hold) + np.asarray(settle, dtype=float)
    return np.column_stack([starts, starts + hold, starts + 2 * hold])


def bit_waves(codes, vdd, settle, hold, edge):
    """PWL points of sign and b6..b0, by source name, changing at each code's start."""
    starts = walk_starts(settle, hold)
    if len(codes) != starts.size:
        raise BenchError("a walk needs one settle a code")
    edge_fits(edge, settle, hold)
    levels = [code_levels(code, vdd) for code in codes]
    waves = {name: [(0.0, levels[0][name])] for name in BITS}
    for index in range(1, len(codes)):
        for name in BITS:
            if levels[index][name] != levels[index - 1][name]:
                waves[name] += [(starts[index], levels[index - 1][name]),
                                (starts[index] + edge, levels[index][name])]
    return waves


def pad_wave(centres, window, settle, hold, edge):
    """PWL points of the pad difference, three points a code about its centre."""
    starts = walk_starts(settle, hold)
    if len(centres) != starts.size:
        raise BenchError("a walk needs one settle a code")
    edge_fits(edge, settle, hold)
    points = []
    for index, (start, wait) in enumerate(zip(starts, settle)):
        offsets = [(start, -window, wait), (start + wait, 0.0, hold),
                   (start + wait + hold, window, hold)]
        for at, (time, offset, length) in enumerate(offsets):
            level = centres[index] + offset
            points.append((time + edge if index or at else 0.0, level))
            points.append((time + length, level))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def tran_vectors(path, names):
    """Time and the named vectors of one transient raw file."""
    try:
        vectors = spice.read_raw(path)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    missing = [name for name in ["time"] + list(names) if name not in vectors]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    time = np.real(vectors["time"])
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise BenchError(f"{path} has a time vector that does not rise")
    return time, {name: np.real(vectors[name]) for name in names}


def samples(time, values, reads, tolerance=1e-15):
    """Values at the read times, each of which must be a simulated time point."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    reads = np.asarray(reads, dtype=float)
    if time.size != values.size:
        raise BenchError("a transient vector does not match its time vector")
    at = np.searchsorted(time, reads.ravel() - tolerance)
    if np.any(at >= time.size):
        raise BenchError(f"the run ends at {time[-1]:.4g} s, before the last read")
    missed = np.abs(time[at] - reads.ravel()) > tolerance
    if np.any(missed):
        raise BenchError(f"no time point at {reads.ravel()[missed][0]:.6g} s")
    found = values[at]
    if not np.all(np.isfinite(found)):
        raise BenchError("a read value is not finite")
    return found.reshape(reads.shape)


# ---------------------------------------------------------------------------
# Figures over the codes
# ---------------------------------------------------------------------------

def step_fit(codes, thresholds):
    """Least-squares slope of threshold against code."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size < 2 or codes.size != thresholds.size:
        raise BenchError("the step fit needs matching codes and thresholds, two or more")
    if np.ptp(codes) == 0:
        raise BenchError("the step fit needs more than one distinct code")
    return float(np.polyfit(codes, thresholds, 1)[0])


def nonmonotonic_steps(codes, thresholds):
    """Steps between neighbouring codes, in code order, whose threshold does not rise."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size < 2 or codes.size != thresholds.size:
        raise BenchError("the monotonic count needs matching codes and thresholds, two or more")
    order = np.argsort(codes, kind="stable")
    if np.any(np.diff(codes[order]) == 0):
        raise BenchError("a code appears twice")
    return int(np.sum(np.diff(thresholds[order]) <= 0))


def spread_pct(currents):
    """(largest - least) / mean of one follower's current over the codes, in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2:
        raise BenchError("a spread needs two values or more")
    mean = currents.mean()
    if not np.isfinite(mean) or mean <= 0:
        raise BenchError("a follower's current is not positive")
    return float(100.0 * np.ptp(currents) / mean)


def worst_spread_pct(followers):
    """Worse spread of several followers, with the follower that sets it."""
    if not followers:
        raise BenchError("no follower current to judge")
    spreads = {name: spread_pct(values) for name, values in followers.items()}
    name = max(spreads, key=spreads.get)
    return name, spreads[name]


def bandwidth(frequency, response):
    """-3 dB frequency against the first point; the response must fall through it."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise BenchError("a bandwidth needs matching frequency and response vectors")
    if not magnitude[0] > 0:
        raise BenchError("a bandwidth needs a nonzero low-frequency gain")
    limit = magnitude[0] / np.sqrt(2.0)
    above = np.nonzero(magnitude >= limit)[0]
    last = above[-1]
    if last == magnitude.size - 1:
        raise BenchError(f"the response stays within 3 dB up to {frequency[-1]:.3g} Hz")
    fraction = (magnitude[last] - limit) / (magnitude[last] - magnitude[last + 1])
    logs = np.log10(frequency[last:last + 2])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def band_db(frequency, response, low, high):
    """Gain in dB on the sweep's points from low to high, both ends included.

    An end that falls between two points is interpolated in dB against
    log frequency; the sweep must reach both ends."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or frequency.size != magnitude.size:
        raise BenchError("a band needs matching frequency and response vectors")
    if not low < high:
        raise BenchError("a band needs its low end below its high end")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] > 0:
        raise BenchError("the frequencies must be positive and rising")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BenchError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not"
                         f" cover {low:.4g} to {high:.4g} Hz")
    if not np.all(np.isfinite(magnitude)) or not np.all(magnitude > 0):
        raise BenchError("the response holds a zero or a value that is not finite")
    logs = np.log10(frequency)
    db = 20 * np.log10(magnitude)
    inside = (frequency > low * (1 + 1e-9)) & (frequency < high * (1 - 1e-9))
    points = np.concatenate(([np.log10(low)], logs[inside], [np.log10(high)]))
    return 10 ** points, np.interp(points, logs, db)


def flatness_db(frequency, responses, low=100e6, high=5e9):
    """Largest departure of any response's gain from its own gain at low, over low to high, in dB."""
    if not responses:
        raise BenchError("no response to judge")
    worst = 0.0
    for response in responses:
        _, db = band_db(frequency, response, low, high)
        worst = max(worst, float(np.max(np.abs(db - db[0]))))
    return worst


def code_spread_db(frequency, responses, low=100e6, high=5e9):
    """Largest spread in dB between the responses at any frequency from low to high."""
    if len(responses) < 2:
        raise BenchError("a spread between codes needs two responses or more")
    table = np.array([band_db(frequency, response, low, high)[1] for response in responses])
    return float(np.max(np.ptp(table, axis=0)))


def spread_of(values):
    """(largest - least) / least, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not values.min() > 0:
        raise BenchError("a spread needs two positive values or more")
    return float(100.0 * np.ptp(values) / values.min())


def emit(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def by_code(vectors, codes, points):
    """Split the vectors of a nested sweep (inner window, outer code) into one table per code."""
    if "v(code)" not in vectors:
        raise BenchError("the nested sweep lacks v(code)")
    size = len(codes) * points
    for name, values in vectors.items():
        if len(values) != size:
            raise BenchError(f"{name} holds {len(values)} points, not {len(codes)} x {points}")
    table = {}
    for index, code in enumerate(codes):
        rows = slice(index * points, (index + 1) * points)
        held = np.asarray(vectors["v(code)"][rows], dtype=float)
        if np.any(np.abs(held - code) > 1e-6):
            raise BenchError(f"points {rows.start} to {rows.stop - 1} do not all hold code {code}")
        table[code] = {name: np.asarray(values[rows], dtype=float) for name, values in vectors.items()}
    return table
