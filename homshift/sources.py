# ===========================================================================
# sources.py               Transmitter sources of the bench decks
# ===========================================================================

from model.transmitter import (COMMON_MODE, SOURCE_RESISTANCE, SWING_OPEN, UNIT_INTERVAL, ffe,
                               lane_bits, precode, setting, waveform_points)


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
