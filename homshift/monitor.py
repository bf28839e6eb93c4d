# ===========================================================================
# monitor.py               Monitor sampler decks and decisions
# ===========================================================================

from pathlib import Path

import numpy as np

from homshift import netlist, sources, spice
from homshift.measure import crossings
from homshift.spice import BenchError
from model.transmitter import UNIT_INTERVAL, prbs7

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "lane" / "cml_flipflop.sp"]

HELD         = 2 * UNIT_INTERVAL   # a half-rate decision is held one 5 GHz period
WORD         = 64 * UNIT_INTERVAL  # word clock period, 156.25 MHz
PHASES       = 16
PHASE_STEP   = WORD / PHASES + HELD / PHASES  # 412.5 ps
EDGES        = 2                   # sampling edges of each copy, a word apart
PER_BUFFER   = 4                   # flip-flops on each clock buffer, 12 latch clocks as in the lane

# sampling instant and its window
SAMPLER_DELAY = 35e-12             # from the ck pin's crossing to the end of tracking
AMBIGUITY     = 20e-12             # held-output crossings this close to the instant
READ_AFTER    = 0.6e-9             # q is read this long after the falling edge that launches it
PARK_AFTER    = 0.3e-9             # clock and streams stop this long after the last sampling edge
RESOLVED      = 0.2                # q within this share of vdd of a rail at the read

# bench sources
FIRST_EDGE    = 0.6e-9             # first rising edge of the word clock
WORD_EDGE     = 50e-12 / 0.6       # linear edge whose 20 to 80 % time is 50 ps
WORD_SOURCE   = 500.0              # ohm behind the word clock
STREAM_EDGE   = 30e-12 / 0.6
STREAM_SWING  = 0.06               # V open circuit a side at the limiting-amplifier input
STREAM_SOURCE = 100.0              # ohm a side, the threshold stage's output
STREAM_BELOW  = 0.2                # common mode below vcc, as the threshold stage's output
LOGIC_LOAD    = "5f"               # logic input and wire on q
STEP          = 1e-12
MAX_STEP      = 10e-12             # at 20 ps a fast-corner run stopped on a time step too small
IREF          = 50e-6
AC_FREQUENCY  = 5e9


# ---------------------------------------------------------------------------
# Phases and sources
# ---------------------------------------------------------------------------

def phase(copy):
    """Word-clock phase of a copy, and how it is placed in the run.

    Copy k sits k x PHASE_STEP into the word. Its word clock moves by the part
    of that within one held decision, and its stream starts the rest later,
    so the phase against both the 5 GHz clock and the bits is the same while
    every copy samples near the start of the run.
    """
    if not 0 <= copy < PHASES or int(copy) != copy:
        raise BenchError(f"copy {copy!r} is outside 0 to {PHASES - 1}")
    offset = copy * PHASE_STEP
    decisions = int(np.floor(offset / HELD + 1e-9))
    return {"offset": offset, "edge": offset - decisions * HELD, "stream_shift": decisions}


def word_clock_points(first_rise, vdd, stop):
    """Word clock that starts low, rises at first_rise and then every word."""
    points = [(0.0, 0.0)]
    level, edge = 0.0, first_rise
    while edge < stop:
        other = vdd if level == 0.0 else 0.0
        points += [(edge - WORD_EDGE / 2, level), (edge + WORD_EDGE / 2, other)]
        level, edge = other, edge + WORD / 2
    return points


def stream_points(bits, common_mode, sign, stop):
    """One side of a 5 Gb/s NRZ stream that rests at a one through the operating point.

    Bit n starts on the 5 GHz source's falling crossing half a period before
    its rising crossing n, which the flip-flop samples, so every copy has the
    same operating point.
    """
    high = common_mode + sign * STREAM_SWING
    points, level = [(0.0, high)], high
    change = sources.CLOCK_START - HELD / 2
    for bit in bits:
        if change > stop:
            break
        new = common_mode + sign * STREAM_SWING * (2 * int(bit) - 1)
        if new != level:
            points += [(change - STREAM_EDGE / 2, level), (change + STREAM_EDGE / 2, new)]
            level = new
        change += HELD
    return points


def plan():
    """Every copy's rising and falling word-clock edges, when the sources stop, and the end."""
    copies = []
    for copy in range(PHASES):
        first = FIRST_EDGE + phase(copy)["edge"]
        rises = first + WORD * np.arange(EDGES)
        copies.append({"rises": rises, "falls": rises + WORD / 2})
    stop = max(item["falls"][-1] for item in copies) + READ_AFTER + 0.2e-9
    park = max(item["rises"][-1] for item in copies) + PARK_AFTER
    return {"copies": copies, "stop": stop, "park": park}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bias_deck(env):
    """Bias cell and one clock buffer alone, for the operating point that the bench holds."""
    return spice.deck_head("monitor bench bias", env) + "\n".join([
        f"vvcc vcc 0 {env['vcc']}",
        f"iref vcc iref {IREF}",
        "rref vcc iref 1g",
        "xbias iref ib idac vcm vcc 0 bias",
        "xclk clkp clkn c5p c5n vcc 0 ib clock_buffer",
        ".control", "set num_threads=1", "set filetype=binary", "op", "write bias.raw all",
        "quit", ".endc", ".end", ""])


def bias_solution(env, folder):
    """The bias cell's node voltages and the clock buffer's input common mode."""
    spice.run(bias_deck(env), folder, "bias")
    values = {name[2:-1]: float(np.real(vector[0]))
              for name, vector in spice.read_raw(Path(folder) / "bias.raw").items()
              if name.startswith("v(") and "#" not in name}
    held = {name: value for name, value in values.items()
            if name.startswith("xbias.") or name in ("ib", "idac", "vcm", "iref")}
    if not {"ib", "idac", "vcm"} <= set(held) or "clkp" not in values:
        raise BenchError("the bias run gave no ib, idac, vcm or clock common mode")
    return held, values["clkp"]


def copy_lines(copy, env, stream, times):
    """Stream, limiting amplifier, flip-flop, its lane load and the sampler of one copy."""
    vcc, vdd = env["vcc"], env["vdd"]
    group = copy // PER_BUFFER
    placed = phase(copy)
    bits = stream[placed["stream_shift"]:]
    common_mode = vcc - STREAM_BELOW
    clock = word_clock_points(FIRST_EDGE + placed["edge"], vdd, times["stop"])
    side = {sign: sources.pwl(stream_points(bits, common_mode, sign, times["park"]))
            for sign in (+1, -1)}
    return ["", f"* copy {copy}, {placed['offset'] * 1e12:.1f} ps into the word",
            f"vdp{copy} dps{copy} 0 {side[+1]}",
            f"vdn{copy} dns{copy} 0 {side[-1]}",
            f"rdp{copy} dps{copy} dp{copy} {STREAM_SOURCE:g}",
            f"rdn{copy} dns{copy} dn{copy} {STREAM_SOURCE:g}",
            f"xla{copy} dp{copy} dn{copy} ap{copy} an{copy} vcc 0 ib limiting_amp",
            f"xff{copy} ap{copy} an{copy} c5p{group} c5n{group} qp{copy} qn{copy} "
            "vcc 0 ib cml_flipflop",
            "* the even flip-flop's next stage in the lane, its alignment latch",
            f"xal{copy} qp{copy} qn{copy} c5n{group} c5p{group} lp{copy} ln{copy} "
            "vcc 0 ib cml_latch",
            f"vwk{copy} wks{copy} 0 {sources.pwl(clock)}",
            f"rwk{copy} wks{copy} wk{copy} {WORD_SOURCE:g}",
            f"xmon{copy} qp{copy} qn{copy} wk{copy} m{copy} vccm vddm 0 ib monitor_sampler",
            f"cm{copy} m{copy} 0 {LOGIC_LOAD}"]


def common_lines(env, clock_common_mode, group, park):
    vcc, vdd = env["vcc"], env["vdd"]
    return ["* supplies, the samplers' own so that their current is read alone",
            f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}",
            f"vvccm vccm 0 {vcc}", f"vvddm vddm 0 {vdd}",
            f"iref vcc iref {IREF}", "rref vcc iref 1g",
            "xbias iref ib idac vcm vcc 0 bias", "",
            "* 5 GHz clock, 50 ohm into the clock buffer at its own common mode",
            "* The clock and the streams stop after the last sampling edge, which ends",
            "* the run sooner, because a decision reaches q half a word after its edge.",
            "* Every first decision is held through a whole word of toggling input.",
            f"vckp ckps 0 {sources.pwl(sources.clock_points(+1, clock_common_mode, park))}",
            f"vckn ckns 0 {sources.pwl(sources.clock_points(-1, clock_common_mode, park))}",
            f"rckp ckps ckp{group} 50", f"rckn ckns ckn{group} 50",
            f"xclk{group} ckp{group} ckn{group} c5p{group} c5n{group} vcc 0 ib clock_buffer"]


def held_lines(held):
    """The bias cell's nodes, held at its own solution through the initial point.

    Its operating point does not solve with the latches on its lines.
    """
    return [".options klu rshunt=1e12"] + [f".ic v({node})={value:.5f}"
                                           for node, value in sorted(held.items())]


def group_copies(group):
    if not 0 <= group < PHASES // PER_BUFFER:
        raise BenchError(f"clock buffer {group} is outside 0 to {PHASES // PER_BUFFER - 1}")
    return range(group * PER_BUFFER, (group + 1) * PER_BUFFER)


def deck(env, held, clock_common_mode, group, probes=(), seed=1):
    """One clock buffer's flip-flops, each read by one sampler on its own phase.

    The four buffers run as four decks. Together their operating points
    solve far sooner than one deck of all sixteen copies, which took gmin
    stepping at the slow corner.
    """
    times = plan()
    stream = prbs7(int(times["stop"] / HELD) + 2 * PHASES + 8, state=1 + (int(seed) - 1) % 127)
    lines = [spice.deck_head(f"monitor bench: clock buffer {group}, flip-flops read by "
                             "monitor samplers", env, LEVELS).rstrip(), ""]
    lines += common_lines(env, clock_common_mode, group, times["park"])
    copies = group_copies(group)
    for copy in copies:
        lines += copy_lines(copy, env, stream, times)

    saves = ["i(vvccm)", "i(vvddm)"] + [f"v({probe})" for probe in probes]
    for copy in copies:
        saves += [f"v(qp{copy})", f"v(qn{copy})", f"v(wk{copy})", f"v(m{copy})"]
    lines += [""] + held_lines(held)
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"save {' '.join(saves)}",
              f"tran {STEP:.3g} {times['stop']:.4e} 0 {MAX_STEP:.3g}",
              "write monitor.raw", "rusage totiter traniter tranpoints trantime",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sampler_nets(cells):
    """Inner nets of the monitor_sampler subcircuit, which guide the input run."""
    library = netlist.read([cells])
    if "monitor_sampler" not in library:
        raise BenchError("the netlist has no monitor_sampler")
    cell = library["monitor_sampler"]
    ports = set(cell["ports"])
    nets = {node for _, nodes, _ in cell["instances"] for node in nodes} - ports - {"0"}
    if not nets:
        raise BenchError("the monitor_sampler has no inner net")
    return sorted(nets)


def input_deck(env, held, solution):
    """The sampler alone with its input at the flip-flop's held levels, ck low and ck high.

    dp carries the AC source in both copies, so each one's input current
    gives its input capacitance while tracking and while holding. The ib line
    is held at the bias cell's own solution, and the first sampler of the
    main run, at its initial point, guides both operating points.
    """
    vcc, vdd = env["vcc"], env["vdd"]
    high, low = solution["high"], solution["low"]
    lines = [spice.deck_head("monitor sampler input", env).rstrip(),
             f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}", f"vib ib 0 {held['ib']:.5f}"]
    for name, level in (("track", 0.0), ("hold", vdd)):
        lines += [f"vp{name} p{name} 0 dc {high:.5f} ac 1",
                  f"vn{name} n{name} 0 dc {low:.5f}",
                  f"vk{name} k{name} 0 dc {level}",
                  f"x{name} p{name} n{name} k{name} q{name} vcc vdd 0 ib monitor_sampler"]
        lines += [f".nodeset v(x{name}.{node})={value:.5f}"
                  for node, value in sorted(solution["nets"].items())]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"ac lin 1 {AC_FREQUENCY:.3e} {AC_FREQUENCY:.3e}",
              "write input.raw i(vptrack) i(vphold)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def input_capacitance(vectors):
    """Capacitance at dp, track and hold, from the AC current of a 1 V source."""
    result = {}
    for name in ("track", "hold"):
        key = f"i(vp{name})"
        if key not in vectors or "frequency" not in vectors:
            raise BenchError(f"the input run saved no {key}")
        frequency = float(np.real(vectors["frequency"][0]))
        # the source's current flows out of its plus node, into the pin
        current = -complex(vectors[key][0])
        capacitance = current.imag / (2 * np.pi * frequency)
        if not np.isfinite(capacitance) or capacitance <= 0:
            raise BenchError(f"the {name} input reads {capacitance!r} F, which is no load")
        result[name] = float(capacitance)
    return result


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

def held_bits(time, held, instants, window=AMBIGUITY):
    """The flip-flop's held bit at each instant, and whether that instant is ambiguous.

    held is the flip-flop's differential output (qp - qn). An instant is
    ambiguous when the held output crosses zero within window of it, because
    the decision there may be either bit.
    """
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.size != held.size or not np.all(np.isfinite(held)):
        raise BenchError("the held output is missing, garbled or not finite")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise BenchError("a sampling instant lies outside the run")
    changes = np.sort(np.concatenate([crossings(time, held, 0.0, 1),
                                      crossings(time, held, 0.0, -1)]))
    bits = (np.interp(instants, time, held) > 0).astype(np.uint8)
    ambiguous = np.array([bool(np.any(np.abs(changes - instant) <= window))
                          for instant in instants], dtype=bool)
    return bits, ambiguous


def sampler_decisions(time, clock, q, vdd, stop=None):
    """Every decision of one sampler: its instant, the bit read from q and its faults.

    A rising crossing of the word clock at the pin, moved on by SAMPLER_DELAY,
    is the sampling instant. Its decision is q READ_AFTER the next falling
    crossing, which launches it. It is unresolved when q lies within RESOLVED
    x vdd of the middle there, and not held when q crosses vdd / 2 before the
    next rising crossing (or the run's end), where the logic reads it.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    q = np.asarray(q, dtype=float)
    if time.size < 2 or not (time.size == clock.size == q.size):
        raise BenchError("the word clock or q is missing or garbled")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(q))):
        raise BenchError("the word clock or q is not finite")
    stop = time[-1] if stop is None else stop
    rises = crossings(time, clock, vdd / 2, 1)
    falls = crossings(time, clock, vdd / 2, -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            continue
        read = later[0] + READ_AFTER
        if read > stop:
            continue
        following = rises[rises > rise]
        until = following[0] if following.size else stop
        level = float(np.interp(read, time, q))
        window = (time >= read) & (time <= until)
        side = q[window] > vdd / 2
        found.append({"instant": rise + SAMPLER_DELAY, "launch": float(later[0]),
                      "read": read, "bit": int(level > vdd / 2),
                      "resolved": abs(level - vdd / 2) >= (0.5 - RESOLVED) * vdd,
                      "held": bool(side.size == 0 or np.all(side == side[0]))})
    if not found:
        raise BenchError("the word clock gave no sampling edge whose decision was read")
    return found


def compare(time, held, decided):
    """Counts of one sampler's decisions against the flip-flop's held bit.

    A decision inside the window of a held-output crossing is counted as
    ambiguous and compared with nothing. Every other one is compared, and
    differs when its bit is not the held bit or when q was unresolved at the
    read or not held until the next edge.
    """
    instants = [item["instant"] for item in decided]
    bits, ambiguous = held_bits(time, held, instants)
    counts = {"differing": 0, "decisions": 0, "ambiguous": 0, "unresolved": 0, "not_held": 0}
    for item, bit, unclear in zip(decided, bits, ambiguous):
        faulty = not item["resolved"] or not item["held"]
        counts["unresolved"] += int(not item["resolved"])
        counts["not_held"] += int(not item["held"])
        if unclear and not faulty:
            counts["ambiguous"] += 1
            continue
        counts["decisions"] += 1
        counts["differing"] += int(faulty or item["bit"] != bit)
    return counts


def flip_flop_density(time, clock, held, start, unit, centre, symbols, first_bit, level):
    """Share of ones among a flip-flop's decisions, and among the symbols that it decided.

    The flip-flop decides on each rising crossing of clock after start, and
    its output is read one unit later. Each decision belongs to the symbol
    whose eye centre at the latch input (centre for symbol first_bit) lies
    nearest its edge, and that symbol counts as a one when it is level or
    above.
    """
    time = np.asarray(time, dtype=float)
    symbols = np.asarray(symbols)
    if time.size < 2 or not (time.size == np.size(clock) == np.size(held)):
        raise BenchError("the clock or the held output is missing or garbled")
    edges = crossings(time, clock, 0.0, 1)
    edges = edges[(edges > start) & (edges + unit <= time[-1])]
    index = first_bit + np.round((edges - centre) / unit).astype(int)
    keep = (index >= 0) & (index < symbols.size)
    if not np.any(keep):
        raise BenchError("no flip-flop decision falls on a sent symbol")
    decided = np.interp(edges[keep] + unit, time, held) > 0
    sent = symbols[index[keep]] >= level
    return {"decisions": int(decided.size), "density": float(np.mean(decided)),
            "sent_density": float(np.mean(sent))}


def clock_to_q(time, q, decided, vdd):
    """Largest delay from a launching edge to q's crossing, over the decisions that changed q."""
    changes = np.sort(np.concatenate([crossings(time, q, vdd / 2, 1),
                                      crossings(time, q, vdd / 2, -1)]))
    delays = []
    for item in decided:
        inside = changes[(changes > item["launch"]) & (changes <= item["read"])]
        if inside.size:
            delays.append(inside[0] - item["launch"])
    return max(delays) if delays else None


def average_current(time, current, start, stop):
    """Mean current drawn from a source over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("too few points to average a supply current")
    span = time[inside][-1] - time[inside][0]
    return -float(np.trapezoid(current[inside], time[inside]) / span)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

vector = spice.finite_vector


def run(env, folder, seed=1):
    """Every figure of the monitor bench at one corner."""
    folder = Path(folder)
    held, clock_common_mode = bias_solution(env, folder)
    nets = sampler_nets(env["netlist"])
    times = plan()
    vdd = env["vdd"]
    totals = {"differing": 0, "decisions": 0, "ambiguous": 0, "unresolved": 0, "not_held": 0}
    delays, vcc_current, vdd_current = [], 0.0, 0.0
    for group in range(PHASES // PER_BUFFER):
        probes = [f"xmon0.{net}" for net in nets] if group == 0 else []
        name = f"monitor{group}"
        spice.run(deck(env, held, clock_common_mode, group, probes, seed), folder, name)
        raw = folder / f"{name}.raw"
        (folder / "monitor.raw").rename(raw)
        vectors = spice.read_raw(raw)
        time = vector(vectors, "time")
        if time[-1] < times["stop"] * 0.999:
            raise BenchError(f"run {name} stopped at {time[-1] * 1e9:.2f} ns")
        if group == 0:
            first = {"nets": {net: float(vector(vectors, f"v(xmon0.{net})")[0]) for net in nets},
                     "high": float(max(vector(vectors, "v(qp0)")[0], vector(vectors, "v(qn0)")[0])),
                     "low": float(min(vector(vectors, "v(qp0)")[0], vector(vectors, "v(qn0)")[0]))}

        for copy in group_copies(group):
            q = vector(vectors, f"v(m{copy})")
            decided = sampler_decisions(time, vector(vectors, f"v(wk{copy})"), q, vdd)
            if len(decided) != EDGES:
                raise BenchError(f"copy {copy} made {len(decided)} decisions, not {EDGES}")
            counts = compare(time, vector(vectors, f"v(qp{copy})")
                             - vector(vectors, f"v(qn{copy})"), decided)
            for key in totals:
                totals[key] += counts[key]
            delay = clock_to_q(time, q, decided, vdd)
            if delay is not None:
                delays.append(delay)
        window = (FIRST_EDGE, FIRST_EDGE + WORD)
        vcc_current += average_current(time, vector(vectors, "i(vvccm)"), *window)
        vdd_current += average_current(time, vector(vectors, "i(vvddm)"), *window)
    if not delays:
        raise BenchError("no sampler's q changed, so no clock-to-q was measured")

    spice.run(input_deck(env, held, first), folder, "input")
    capacitance = input_capacitance(spice.read_raw(folder / "input.raw"))
    return dict(totals, clock_to_q_s=max(delays), vcc_current_a=vcc_current / PHASES,
                vdd_current_a=vdd_current / PHASES, input_track_f=capacitance["track"],
                input_hold_f=capacitance["hold"])
