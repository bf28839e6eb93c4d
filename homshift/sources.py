# ===========================================================================
# sources.py               Clock and transmitter sources of bench decks
# ===========================================================================

from model.transmitter import (COMMON_MODE, SOURCE_RESISTANCE, SWING_OPEN, UNIT_INTERVAL, ffe,
                               lane_bits, precode, setting, waveform_points)


# bench clock source
CLOCK_SWING = 0.4            # V open circuit a side, 400 mVppd into 2 x 50 ohm
CLOCK_EDGE  = 25e-12 / 0.6   # linear edge whose 20 to 80 % time is 25 ps
CLOCK_REST  = 0.02           # V open circuit a side before the first edge
CLOCK_START = 0.4e-9         # first source crossing, a rising one


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.5f}" for time, value in points) + ")"


def clock_points(sign, common_mode, stop, unit=UNIT_INTERVAL):
    """One side of the 5 GHz source; crossing j lies at CLOCK_START + j UI, the first rising.

    It rests CLOCK_REST beside its common mode until half a period before the
    first crossing, so every latch has one operating point.
    """
    high, low = common_mode + sign * CLOCK_SWING, common_mode - sign * CLOCK_SWING
    rest = common_mode + sign * CLOCK_REST
    points = [(0.0, rest), (CLOCK_START - unit - CLOCK_EDGE / 4, rest),
              (CLOCK_START - unit + CLOCK_EDGE / 4, low)]
    level, crossing = low, CLOCK_START
    while crossing < stop:
        other = high if level == low else low
        points += [(crossing - CLOCK_EDGE / 2, level), (crossing + CLOCK_EDGE / 2, other)]
        level, crossing = other, crossing + unit
    return points


def pwl_text(times, values):
    pairs = [f"{t:.5e} {v:.6f}" for t, v in zip(times, values)]
    lines = []
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    return "PWL(\n" + "\n".join(lines) + ")"


def source_lines(name, node_p, node_n, reference, bits, taps, start, phase=0.0,
                 common_mode=COMMON_MODE, previous=0):
    """One lane's transmitter: per side a PWL voltage source behind 50 ohm."""
    symbols = 2.0 * precode(bits, previous).astype(float) - 1.0
    drive = ffe(symbols, taps)
    half = SWING_OPEN / 4
    begin = start + phase * UNIT_INTERVAL
    lines = []
    for side, node, sign in (("p", node_p, 1.0), ("n", node_n, -1.0)):
        times, values = waveform_points(common_mode + sign * half * drive, begin)
        inner = f"{name}_{side}_src"
        lines.append(f"V{name}_{side} {inner} {reference} {pwl_text(times, values)}")
        lines.append(f"R{name}_{side} {inner} {node} {SOURCE_RESISTANCE:g}")
    return "\n".join(lines) + "\n"


def lane_sources(seed, count, taps, start, victim_nodes, aggressor_nodes, reference="0",
                 common_mode=COMMON_MODE):
    """Victim and aggressor transmitters for a seed, as netlist text."""
    chosen = setting(seed)
    victim, aggressor = lane_bits(seed, count)
    text = source_lines("tx", *victim_nodes, reference, victim, taps, start,
                        common_mode=common_mode)
    text += source_lines("agg", *aggressor_nodes, reference, aggressor, taps, start,
                         phase=chosen.aggressor_phase, common_mode=common_mode)
    return text
