# ===========================================================================
# eye.py                   Sub-eye openings behind the front-end filter
# ===========================================================================

import itertools
import math

import numpy as np
from scipy.special import erfcinv, log_ndtr

from model import transmitter
from model.transmitter import PRBS_PERIOD, SWING_OPEN, UNIT_INTERVAL

CLEARANCE = 3e-3          # V the threshold must keep from both levels
SPAN = 200                # UI of pulse tail folded onto the PRBS period
TARGET_BER = 1e-12


def q_factor(ber):
    """Gaussian Q at which one tail holds the given probability."""
    if not 0 < ber < 0.5:
        raise ValueError(f"a bit error rate of {ber!r} has no Q")
    return float(math.sqrt(2.0) * erfcinv(2.0 * ber))


# ---------------------------------------------------------------------------
# Front-end filter
# ---------------------------------------------------------------------------

def two_pole(frequency, pole):
    """Ideal low-pass with two real poles at the same frequency, unity at DC."""
    return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / pole) ** 2


def measured(frequency, response):
    """A simulated front-end response, normalised to its lowest frequency, as a function."""
    frequency = np.asarray(frequency, dtype=float).real
    response = np.asarray(response, dtype=complex)
    if frequency.size < 10 or frequency.size != response.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("a front-end response needs ten or more rising frequencies")
    if not np.all(np.isfinite(response)) or abs(response[0]) == 0:
        raise ValueError("the front-end response holds a zero or non-finite point")
    response = response / abs(response[0])

    def transfer(grid):
        grid = np.asarray(grid, dtype=float)
        out = np.interp(grid, frequency, response.real) + 1j * np.interp(grid, frequency,
                                                                          response.imag)
        out[grid < frequency[0]] = response[0]
        out[grid > frequency[-1]] = 0.0
        return out
    return transfer


def pulses(termination, transfer=None, pad_capacitance=transmitter.PAD_CAPACITANCE,
           unit=UNIT_INTERVAL):
    """Victim and FEXT pulse responses behind the filter, referred to the pads.

    transfer maps frequencies to the filter's response; None leaves the pads as they are.
    """
    time, victim, crosstalk = transmitter.pulse_responses(termination, pad_capacitance, unit)
    if transfer is None:
        return time, victim.copy(), crosstalk.copy()
    count = time.size
    grid = np.fft.rfftfreq(count, time[1] - time[0])
    shape = transfer(grid)
    return (time,) + tuple(np.fft.irfft(np.fft.rfft(pulse) * shape, count)
                           for pulse in (victim, crosstalk))


# ---------------------------------------------------------------------------
# Openings with the aggressor
# ---------------------------------------------------------------------------

def _periodic_samples(time, pulse, instants, symbols, unit=UNIT_INTERVAL):
    """Received samples of a periodic symbol stream at each instant: instants x PRBS period."""
    spectrum = np.fft.fft(symbols)
    rows = [transmitter.folded(time, pulse, instant, SPAN, unit) for instant in instants]
    return np.real(np.fft.ifft(spectrum[None, :] * np.fft.fft(np.array(rows), axis=1), axis=1))


def _run_width(open_mask, centre):
    """Length of the run of True around index centre in each column."""
    rows = open_mask.shape[0]
    width = np.zeros(open_mask.shape[1], dtype=int)
    for column in range(open_mask.shape[1]):
        if not open_mask[centre[column], column]:
            continue
        low = high = centre[column]
        while low > 0 and open_mask[low - 1, column]:
            low -= 1
        while high < rows - 1 and open_mask[high + 1, column]:
            high += 1
        width[column] = high - low + 1
    return width


def _streams(time, victim, crosstalk, taps, step, state, unit):
    """Both lanes through the FFE, and the victim's precoded PRBS7 sampled at every instant.

    The instants span two UI from one UI before the victim's pulse peak.
    """
    shaped = transmitter.equalised(time, victim, taps, unit) * SWING_OPEN / 2
    coupled = transmitter.equalised(time, crosstalk, taps, unit) * SWING_OPEN / 2
    coded = transmitter.precode(transmitter.prbs7(PRBS_PERIOD, state))
    symbols = 2.0 * coded - 1.0
    level = np.asarray(transmitter.duobinary(coded, previous=int(coded[-1])))
    peak = time[np.argmax(shaped)]
    instants = peak - unit + np.arange(0.0, 2 * unit, step)
    received = _periodic_samples(time, shaped, instants, symbols, unit)
    return coupled, symbols, level, instants, received


def openings(time, victim, crosstalk, taps, step=1e-12, phase_step=2e-12,
             clearance=CLEARANCE, state=0x7F, unit=UNIT_INTERVAL):
    """Worst sub-eye heights and widths over every fixed aggressor setting.

    The victim sends a precoded PRBS7, and the aggressor its own precoded PRBS7 at
    every shift, polarity and phase (phase_step apart). For each setting the height
    is the largest vertical opening over the sampling instants, and the width is
    the run of instants, around that best one, at which both levels stay clearance
    away from a threshold fixed at the best instant's mid-point. Returns a dict of
    heights (V), widths (UI) and the victim's best opening alone (V), and for
    each sub-eye the setting (shift, polarity, phase in UI) of its narrowest
    width and the best instant of the victim alone (s).
    """
    if len(taps) != 3:
        raise ValueError("the FFE has three taps")
    coupled, symbols, level, instants, received = _streams(time, victim, crosstalk, taps, step,
                                                           state, unit)
    index = np.arange(PRBS_PERIOD)
    circulant = (index[None, :] - index[:, None]) % PRBS_PERIOD

    def sub_eyes(samples):
        return dict(zip(("upper", "lower"), transmitter.sub_eyes(samples, level)))

    alone = sub_eyes(received)
    smaller = np.minimum(*[top - bottom for top, bottom in alone.values()])
    result = {"alone_v": float(min(np.max(top - bottom) for top, bottom in alone.values())),
              "centre_s": float(instants[np.argmax(smaller)])}
    worst = {name: [np.inf, np.inf, None, np.inf] for name in alone}
    for phase in np.arange(0.0, unit - phase_step / 2, phase_step):
        added = _periodic_samples(time, coupled, instants - phase, symbols, unit)[:, circulant]
        for polarity in (1, -1):
            for name, (top, bottom) in sub_eyes(received[:, None, :] + polarity * added).items():
                height = top - bottom
                best = np.argmax(height, axis=0)
                columns = np.arange(height.shape[1])
                threshold = (top[best, columns] + bottom[best, columns]) / 2
                clear = (top - threshold >= clearance) & (threshold - bottom >= clearance)
                width = _run_width(clear, best) * step / unit
                opening = height[best, columns]
                worst[name][0] = min(worst[name][0], float(opening.min()))

                # the narrowest setting, and among equal widths the lowest
                shift = int(np.lexsort((opening, width))[0])
                if (width[shift], opening[shift]) < (worst[name][1], worst[name][3]):
                    worst[name][1] = float(width[shift])
                    worst[name][3] = float(opening[shift])
                    worst[name][2] = (shift, polarity, round(float(phase / unit), 6))
    for name, (height, width, setting, _) in worst.items():
        result[f"{name}_height_v"] = height
        result[f"{name}_width_ui"] = width
        result[f"{name}_setting"] = setting
    return result


def bathtub(time, victim, crosstalk, taps, setting, noise, step=1e-12, state=0x7F,
            unit=UNIT_INTERVAL):
    """Estimated log10 error rate of each sub-eye against the sampling instant.

    The aggressor stays at one setting (shift, polarity, phase in UI). Each
    threshold is fixed at the middle of its sub-eye at the instant where that
    sub-eye is tallest, and at every instant the error rate is that of the
    worst upper and worst lower level against it, each with Gaussian noise of
    the given rms, averaged over the two. Returns the instants (s, over two UI
    from one UI before the victim's pulse peak, as openings) and the log10
    rates of both sub-eyes.
    """
    if not noise > 0:
        raise ValueError(f"the noise {noise!r} must be positive")
    shift, polarity, phase = setting
    if polarity not in (1, -1) or not 0 <= shift < PRBS_PERIOD or not 0 <= phase < 1:
        raise ValueError(f"{setting!r} is no aggressor setting (shift, polarity, phase)")
    coupled, symbols, level, instants, received = _streams(time, victim, crosstalk, taps, step,
                                                           state, unit)
    added = _periodic_samples(time, coupled, instants - phase * unit, symbols, unit)
    received = received + polarity * np.roll(added, shift, axis=1)
    result = {"instants": instants}
    for name, (top, bottom) in zip(("upper", "lower"), transmitter.sub_eyes(received, level)):
        best = int(np.argmax(top - bottom))
        threshold = (top[best] + bottom[best]) / 2
        tails = np.logaddexp(log_ndtr(-(top - threshold) / noise),
                             log_ndtr(-(threshold - bottom) / noise)) - math.log(2.0)
        result[name] = tails / math.log(10.0)
    return result


def worst_setting(result):
    """Aggressor setting (shift, polarity, phase in UI) of the narrower sub-eye."""
    side = min(("upper", "lower"), key=lambda name: result[f"{name}_width_ui"])
    return result[f"{side}_setting"]


def narrowest(result):
    """The smaller width and the smaller height of an openings result."""
    return (min(result["upper_width_ui"], result["lower_width_ui"]),
            min(result["upper_height_v"], result["lower_height_v"]))


# ---------------------------------------------------------------------------
# Tap fit for the widest opening
# ---------------------------------------------------------------------------

def fit_taps(time, victim, crosstalk, pre=(-0.04, 0.0, 0.04, 0.08, 0.12, 0.16),
             post=tuple(np.round(np.arange(-0.45, -0.239, 0.03), 3)), refine=0.01,
             pre_limit=None):
    """Pre and post taps for the widest worst-case opening, then the tallest.

    A coarse grid is searched first, then grids of refine steps around the best
    until it no longer lies on a grid's edge (five rounds at most). The main tap
    takes what is left of a unit sum of magnitudes, and no pre tap beyond
    pre_limit in magnitude is tried.
    """
    def search(pres, posts, step, phase_step):
        best = None
        for first, last in itertools.product(pres, posts):
            main = float(1.0 - abs(first) - abs(last))
            if main <= 0 or (pre_limit is not None and abs(first) > pre_limit + 1e-9):
                continue
            taps = (round(float(first), 4), round(main, 4), round(float(last), 4))
            score = narrowest(openings(time, victim, crosstalk, taps, step, phase_step))
            if best is None or score > best[0]:
                best = (score, taps)
        if best is None:
            raise ValueError("no tap set on the grid leaves a positive main tap")
        return best

    _, taps = search(pre, post, 2e-12, 5e-12)
    for _ in range(5):
        pres = np.round(taps[0] + refine * np.arange(-2, 3), 4)
        posts = np.round(taps[2] + refine * np.arange(-2, 3), 4)
        _, taps = search(pres, posts, 2e-12, 5e-12)
        inside = pres[0] < taps[0] < pres[-1] or (pre_limit is not None
                                                  and abs(taps[0]) >= pre_limit - 1e-9)
        if inside and posts[0] < taps[2] < posts[-1]:
            break
    return taps
