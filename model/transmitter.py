# ===========================================================================
# transmitter.py           Bench transmitter with duobinary precoding and FFE
# ===========================================================================

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from model import channel

UNIT_INTERVAL = 100e-12         # s, 10 Gb/s
SWING_OPEN = 1.6                # V peak-to-peak differential, open circuit
SOURCE_RESISTANCE = 50.0        # ohm per side
EDGE_20_80 = 25e-12             # s
COMMON_MODE = 2.0               # V, open circuit, vcc - 1.3 V
TERMINATION = 100.0             # ohm differential at the pads, nominal
PAD_CAPACITANCE = 200e-15       # F per pad
PRBS_PERIOD = 127

# A raised-cosine edge spends 0.4097 of its length between 20 and 80%
EDGE_LENGTH = EDGE_20_80 / ((math.acos(-0.6) - math.acos(0.6)) / math.pi)
EDGE_POINTS = 9

# Pulse-response grid; the channel grid step sets the time window
TIME_STEP = 1e-12

# FFE fit window around the cursor, in UI
FIT_BEFORE = 3
FIT_AFTER = 12

# UI of each pulse ahead of the sampling instant that the received samples
# hold. The equalised pulse still has a precursor one UI ahead, and the
# aggressor's lag and a half-UI scan of the instant each reach one UI further.
PRECURSORS = 4


# ---------------------------------------------------------------------------
# Bit sequences
# ---------------------------------------------------------------------------


def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6], state holds the last seven bits."""
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 state {state} is not a nonzero 7-bit value")
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def precode(data, previous=0):
    """Duobinary precoder p[n] = d[n] xor p[n-1]."""
    coded = np.empty(len(data), dtype=np.uint8)
    for n, bit in enumerate(data):
        previous = int(bit) ^ previous
        coded[n] = previous
    return coded


def duobinary(coded, previous=0):
    """Received three-level symbol (p[n] + p[n-1]) - 1, in -1, 0, +1."""
    coded = np.asarray(coded, dtype=int)
    earlier = np.concatenate(([previous], coded[:-1]))
    return coded + earlier - 1


def decode(levels):
    """A middle level is a one, an outer level a zero."""
    return (np.asarray(levels) == 0).astype(np.uint8)


def ffe(symbols, taps):
    """FFE output u[n] = c0 s[n+1] + c1 s[n] + c2 s[n-1], the ends padded with their own symbol."""
    symbols = np.asarray(symbols, dtype=float)
    padded = np.concatenate(([symbols[0]], symbols, [symbols[-1]]))
    return taps[0] * padded[2:] + taps[1] * padded[1:-1] + taps[2] * padded[:-2]


# ---------------------------------------------------------------------------
# Seeded lane settings
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Setting:
    seed:            int
    state:           int     # victim PRBS7 start state
    aggressor_shift: int     # bits the aggressor PRBS7 runs ahead
    aggressor_phase: float   # UI the aggressor's edges lag the victim's


def setting(seed):
    generator = np.random.default_rng(int(seed))
    state = int(generator.integers(1, 128))
    shift = int(generator.integers(1, PRBS_PERIOD))
    phase = round(float(generator.random()), 2)
    return Setting(seed=int(seed), state=state, aggressor_shift=shift, aggressor_phase=phase)


def lane_bits(seed, count):
    """Data bits of victim and aggressor for a seed."""
    chosen = setting(seed)
    victim = prbs7(count, chosen.state)
    aggressor = prbs7(count + chosen.aggressor_shift, chosen.state)[chosen.aggressor_shift:]
    return victim, aggressor


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------


def edge_shape(count=EDGE_POINTS):
    fraction = np.linspace(0.0, 1.0, count)
    return fraction * EDGE_LENGTH, 0.5 * (1.0 - np.cos(np.pi * fraction))


def waveform_points(levels, start, unit=UNIT_INTERVAL):
    """PWL corners of a level sequence, symbol n from start + n*unit, edges centred on boundaries."""
    times = [0.0]
    values = [float(levels[0])]
    offsets, shape = edge_shape()
    for n in range(1, len(levels)):
        if levels[n] == levels[n - 1]:
            continue
        begin = start + n * unit - EDGE_LENGTH / 2
        times.extend(begin + offsets)
        values.extend(levels[n - 1] + (levels[n] - levels[n - 1]) * shape)
    end = start + len(levels) * unit
    times.append(end)
    values.append(float(levels[-1]))
    return np.array(times), np.array(values)


def waveform(levels, time, start, unit=UNIT_INTERVAL):
    """The same waveform sampled on a time grid."""
    times, values = waveform_points(levels, start, unit)
    return np.interp(time, times, values) if len(times) > 2 else np.full_like(time, values[0])


def sample_edge(time, start):
    """Exact raised-cosine step from 0 to 1 centred on start."""
    phase = np.clip((time - start + EDGE_LENGTH / 2) / EDGE_LENGTH, 0.0, 1.0)
    return 0.5 * (1.0 - np.cos(np.pi * phase))


def sent_bits(seed, count, start, cursor_time):
    """Decoded bits the receiver should see and the pad time at which each is best sampled.

    cursor_time is the delay from a symbol's start at the transmitter to its duobinary
    sample at the pads, from fit_taps. The first bit leans on the precoder's start value.
    """
    victim, _ = lane_bits(seed, count)
    coded = precode(victim)
    bits = decode(duobinary(coded))
    times = start + np.arange(count) * UNIT_INTERVAL + cursor_time
    return bits, times


# ---------------------------------------------------------------------------
# Pulse responses at the pads
# ---------------------------------------------------------------------------


def pad_load(frequency, termination=TERMINATION, pad_capacitance=PAD_CAPACITANCE):
    """Reflection of one pad: half the differential termination beside the pad capacitance."""
    admittance = 2.0 / termination + 2j * np.pi * frequency * pad_capacitance
    impedance = 1.0 / admittance
    return (impedance - channel.Z_REF) / (impedance + channel.Z_REF)


def pad_transfer(network, termination=TERMINATION, pad_capacitance=PAD_CAPACITANCE):
    """Open-circuit source voltage at vin and at ain to the voltage at vout, loaded pads."""
    frequency = network.f
    gamma = np.zeros((len(frequency), 4), dtype=complex)
    gamma[:, channel.VOUT] = pad_load(frequency, termination, pad_capacitance)
    gamma[:, channel.AOUT] = gamma[:, channel.VOUT]
    identity = np.eye(4)
    waves = np.linalg.solve(identity - network.s * gamma[:, None, :], network.s)
    # a = Vs / (2 sqrt(Z)) at a matched source, V = sqrt(Z) (a + b)
    outgoing = waves[:, channel.VOUT, :]
    scale = 0.5 * (1.0 + gamma[:, channel.VOUT])
    return scale * outgoing[:, channel.VIN], scale * outgoing[:, channel.AIN]


@lru_cache(maxsize=8)
def pulse_responses(termination=TERMINATION, pad_capacitance=PAD_CAPACITANCE,
                    unit=UNIT_INTERVAL):
    """Pad response to one unit symbol (one UI, real edges, unit open-circuit amplitude).

    Returns time, victim pulse and aggressor (FEXT) pulse, symbol starting at t = 0.
    """
    network = channel.channel_network(channel.fitted_sections())
    through, fext = pad_transfer(network, termination, pad_capacitance)
    window = 1.0 / channel.FREQUENCY_STEP
    count = int(round(window / TIME_STEP))
    time = np.arange(count) * TIME_STEP
    lead = 200e-12
    symbol = sample_edge(time, lead) - sample_edge(time, lead + unit)
    spectrum = np.fft.rfft(symbol)
    grid = np.fft.rfftfreq(count, TIME_STEP)
    inside = grid <= network.f[-1]
    responses = []
    for transfer in (through, fext):
        shaped = np.zeros_like(spectrum)
        shaped[inside] = spectrum[inside] * np.interp(grid[inside], network.f, transfer.real)
        shaped[inside] += 1j * spectrum[inside] * np.interp(grid[inside], network.f, transfer.imag)
        responses.append(np.fft.irfft(shaped, count))
    return time - lead, responses[0], responses[1]


def sampled(time, pulse, instant, before, after, unit=UNIT_INTERVAL):
    """Pulse samples at instant + k UI, k from -before to after."""
    offsets = np.arange(-before, after + 1) * unit
    return np.interp(instant + offsets, time, pulse)


def equalised(time, pulse, taps, unit=UNIT_INTERVAL):
    """Pulse after the FFE: c0 h(t + T) + c1 h(t) + c2 h(t - T)."""
    shift = int(round(unit / TIME_STEP))
    result = taps[1] * pulse
    result[:-shift] += taps[0] * pulse[shift:]
    result[shift:] += taps[2] * pulse[:-shift]
    return result


@dataclass(frozen=True)
class Fit:
    taps:        tuple    # pre, main, post; |c0| + |c1| + |c2| = 1
    cursor_time: float    # s, symbol start at the source to its duobinary sample at the pads
    residual:    float    # ISI left, relative to the target


def _duobinary_columns(time, pulse, instant):
    """Pulse samples around an instant for the pre, main and post tap, and the target."""
    target = np.zeros(FIT_BEFORE + FIT_AFTER + 1)
    target[FIT_BEFORE] = target[FIT_BEFORE + 1] = 1.0
    columns = [sampled(time, pulse, instant + shift, FIT_BEFORE, FIT_AFTER)
               for shift in (UNIT_INTERVAL, 0.0, -UNIT_INTERVAL)]
    return np.stack(columns, axis=1), target


def fit_taps(termination=TERMINATION, pad_capacitance=PAD_CAPACITANCE, step=1e-12):
    """Least-squares FFE for a duobinary target, sampling instant chosen for the least residual."""
    time, pulse, _ = pulse_responses(termination, pad_capacitance)
    peak = time[np.argmax(pulse)]
    best = None
    for instant in np.arange(peak - UNIT_INTERVAL, peak + UNIT_INTERVAL / 2, step):
        matrix, target = _duobinary_columns(time, pulse, instant)
        taps, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = np.linalg.norm(matrix @ taps - target)
        if best is None or residual < best[0]:
            best = (residual, instant, taps)
    residual, instant, taps = best
    taps = taps / np.sum(np.abs(taps))
    return Fit(taps=tuple(round(float(tap), 4) for tap in taps), cursor_time=float(instant),
               residual=float(residual))


def fixed_fit(taps, termination=TERMINATION, pad_capacitance=PAD_CAPACITANCE, step=1e-12):
    """Sampling instant at the pads for given taps, where the duobinary residual is least.

    The target's scale is free, so the residual is taken after the best gain.
    """
    time, pulse, _ = pulse_responses(termination, pad_capacitance)
    peak = time[np.argmax(pulse)]
    taps = np.asarray(taps, dtype=float)
    best = None
    for instant in np.arange(peak - UNIT_INTERVAL, peak + UNIT_INTERVAL / 2, step):
        matrix, target = _duobinary_columns(time, pulse, instant)
        shaped = matrix @ taps
        gain = float(shaped @ target) / float(target @ target)
        residual = np.linalg.norm(shaped / gain - target) if gain > 0 else np.inf
        if best is None or residual < best[0]:
            best = (residual, instant)
    return Fit(taps=tuple(float(tap) for tap in taps), cursor_time=float(best[1]),
               residual=float(best[0]))


# ---------------------------------------------------------------------------
# Duobinary levels at the pads
# ---------------------------------------------------------------------------


def crosstalk_bound(time, crosstalk, instant, span=100):
    """Peak distortion of the aggressor at its worst phase: (volts, phase in UI)."""
    worst = (0.0, 0.0)
    for phase in np.arange(0.0, 1.0, 0.01):
        samples = sampled(time, crosstalk, instant - phase * UNIT_INTERVAL, PRECURSORS, span)
        total = float(np.sum(np.abs(samples)))
        if total > worst[0]:
            worst = (total, float(phase))
    return worst


def periodic(samples, period=PRBS_PERIOD, before=0):
    """Pulse samples folded onto one PRBS period.

    The first sample is taken before UI ahead of the cursor.
    """
    folded = np.zeros(period)
    np.add.at(folded, (np.arange(len(samples)) - before) % period, samples)
    return folded


def folded(time, pulse, instant, span, unit=UNIT_INTERVAL, period=PRBS_PERIOD):
    """Pulse at instant + k UI, k from -PRECURSORS to span, folded onto one period.

    Symbol n of a periodic stream, sampled at instant + n UI, is then the
    circular convolution of the symbols with these samples.
    """
    return periodic(sampled(time, pulse, instant, PRECURSORS, span, unit), period, PRECURSORS)


def sub_eyes(received, level):
    """Upper and lower sub-eye (top, bottom) of received samples, any leading axes."""
    upper = np.min(received[..., level == 1], axis=-1), np.max(received[..., level == 0], axis=-1)
    lower = np.min(received[..., level == 0], axis=-1), np.max(received[..., level == -1], axis=-1)
    return upper, lower


def pad_levels(fit=None, termination=TERMINATION, pad_capacitance=PAD_CAPACITANCE, state=0x7F,
               span=200):
    """Duobinary levels at the pads in volts differential, from the pulse responses.

    The victim runs a precoded PRBS7 and every sample of its period is counted. With the
    aggressor, its own precoded PRBS7 is added at the shift, polarity and phase (0.01 UI
    steps) that close each sub-eye most. crosstalk_bound is the aggressor's peak
    distortion, a looser limit that no PRBS7 pair reaches. The termination is the nominal
    100 ohm differential unless given.
    """
    fit = fit_taps(termination, pad_capacitance) if fit is None else fit
    time, pulse, crosstalk = pulse_responses(termination, pad_capacitance)
    victim = equalised(time, pulse, fit.taps) * SWING_OPEN / 2
    aggressor = equalised(time, crosstalk, fit.taps) * SWING_OPEN / 2

    # victim alone, one PRBS period, circular
    coded = precode(prbs7(PRBS_PERIOD, state))
    symbols = 2.0 * coded - 1.0
    level = np.asarray(duobinary(coded, previous=int(coded[-1])))
    response = folded(time, victim, fit.cursor_time, span)
    received = np.real(np.fft.ifft(np.fft.fft(symbols) * np.fft.fft(response)))

    # aggressor at every shift, polarity and phase
    spectrum = np.fft.fft(symbols)
    phases = np.arange(0.0, 1.0, 0.01)
    coupled = np.stack([folded(time, aggressor, fit.cursor_time - phase * UNIT_INTERVAL, span)
                        for phase in phases])
    added = np.real(np.fft.ifft(spectrum[None, :] * np.fft.fft(coupled, axis=1), axis=1))
    shifted = np.stack([np.roll(added, shift, axis=1) for shift in range(PRBS_PERIOD)], axis=1)
    combined = received[None, None, None, :] + np.stack([shifted, -shifted])[:, :, :, :]

    alone = sub_eyes(received, level)
    together = sub_eyes(combined, level)
    bound, bound_phase = crosstalk_bound(time, aggressor, fit.cursor_time)

    result = {
        "outer_upper":     float(np.mean(received[level == 1])),
        "outer_lower":     float(np.mean(received[level == -1])),
        "middle":          float(np.mean(received[level == 0])),
        "crosstalk_bound": bound,
        "bound_phase":     bound_phase,
    }
    for name, (top, bottom), (tops, bottoms) in (("upper", alone[0], together[0]),
                                                 ("lower", alone[1], together[1])):
        heights = tops - bottoms
        worst = np.unravel_index(np.argmin(heights), heights.shape)
        result[f"{name}_height"] = float(top - bottom)
        result[f"{name}_centre"] = float((top + bottom) / 2)
        result[f"{name}_height_aggressor"] = float(heights[worst])
        result[f"{name}_centre_aggressor"] = float((tops[worst] + bottoms[worst]) / 2)
        result[f"{name}_worst_phase"] = float(phases[worst[1]])
        result[f"{name}_worst_shift"] = int(worst[2])
        result[f"{name}_height_bound"] = float(top - bottom - 2 * bound)
    return result
