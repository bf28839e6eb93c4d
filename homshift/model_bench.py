# ===========================================================================
# model_bench.py           Model bench: block runs, eye and stretch
# ===========================================================================

import math
import resource
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr

from homshift import blocks
from homshift.spice import BenchError
from model import channel, eye, taps, transmitter
from model.eye import q_factor
from model.link import Link
from model.transmitter import UNIT_INTERVAL

STRETCH_UNIT = 80e-12          # 12.5 Gb/s
STRETCH_FEXT_DB = -20.0        # far-end crosstalk at 5 GHz in the stretch case
STRETCH_PHASE_STEP = 4e-12


def log10_error_rate(height, sigma):
    """log10 of the Gaussian tail beyond half a sub-eye height."""
    if not sigma > 0:
        raise ValueError("the noise must be positive")
    return float(log_ndtr(-(height / 2) / sigma) / math.log(10.0))


def noise_and_jitter(front, clock):
    """Front end's gain, its noise referred to the pads, and the jitter at the latch.

    The jitter combines the clock path's with the bench source's as
    uncorrelated sources.
    """
    try:
        gain = float(abs(front["response"][0]))
        noise = float(front["noise"])
        clock_jitter = float(clock["clock_jitter"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"the block figures lack the gain, noise or jitter ({error})") from None
    if not (math.isfinite(gain) and gain > 0):
        raise BenchError(f"the front end's gain {gain} is not positive")
    for name, value in (("noise", noise), ("clock jitter", clock_jitter),
                        ("source jitter", blocks.SOURCE_JITTER)):
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"the {name} {value} is not finite and non-negative")
    return gain, noise / gain, math.hypot(clock_jitter, blocks.SOURCE_JITTER)


def width_at(widths, jitter, unit, q):
    """Smaller width less the jitter's two Q-scaled tails, in UI; a closed eye gives 0."""
    return max(0.0, min(widths) - 2.0 * q * jitter / unit)


def duobinary_taps(time, pulse, unit, before=3, after=12, step=1e-12):
    """Least-squares FFE for the duobinary target at another bit rate."""
    peak = time[np.argmax(pulse)]
    target = np.zeros(before + after + 1)
    target[before] = target[before + 1] = 1.0
    best = None
    for instant in np.arange(peak - unit, peak + unit / 2, step):
        matrix = np.stack([transmitter.sampled(time, pulse, instant + shift, before, after, unit)
                           for shift in (unit, 0.0, -unit)], axis=1)
        found, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = np.linalg.norm(matrix @ found - target)
        if best is None or residual < best[0]:
            best = (residual, found)
    found = best[1] / np.sum(np.abs(best[1]))
    return tuple(round(float(tap), 4) for tap in found)


def crosstalk_scale(aim_db=STRETCH_FEXT_DB):
    network = channel.channel_network(channel.fitted_sections(),
                                      np.array([channel.AIM_FREQUENCY]))
    _, fext = channel.figures_db(network)
    return 10 ** ((aim_db - fext) / 20), fext


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def emit(name, value, form=".4f"):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    print(f"{name} = {value:{form}}", flush=True)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(env, cells, folder, train) -> dict:
    """Model figures of the corner; train runs the logic's filter trim on the replica."""
    start = cpu_seconds()
    folder = Path(folder)
    parts = blocks.measure_parts(env, cells, folder / "blocks", train)
    front, levels, clock = parts["front"], parts["threshold"], parts["clock"]
    q = q_factor(eye.TARGET_BER)

    # noise and jitter
    transfer = eye.measured(front["frequency"], front["response"])
    gain, pad_noise, jitter = noise_and_jitter(front, clock)

    # sub-eyes at the pads and at the limiting-amplifier input
    time, victim, crosstalk = eye.pulses(front["termination"], None, front["pad_capacitance"])
    pads = eye.openings(time, victim, crosstalk, taps.TAPS)
    time, victim, crosstalk = eye.pulses(front["termination"], transfer, front["pad_capacitance"])

    # At 1e-12 the threshold must clear both levels by Q times the noise at
    # every instant counted in the width, and the jitter's two Q-scaled tails
    # then come off that width.
    inside = eye.openings(time, victim, crosstalk, taps.TAPS, clearance=q * pad_noise)
    width = width_at([inside["upper_width_ui"], inside["lower_width_ui"]], jitter, UNIT_INTERVAL, q)

    # The source's rising crossing, after the start of an even symbol at the
    # transmitter, that puts the latch clock on the eye centre at the latch input
    clock_phase = (inside["centre_s"] + front["amplifier_delay"] - clock["clock_delay"]) \
        % (2 * UNIT_INTERVAL)

    # 12.5 Gb/s with the aggressor's coupling raised to -20 dB
    # The estimate takes the noise at the best instant of the worst aggressor
    # setting and leaves the jitter out, because the eye there is closed.
    scale, fext = crosstalk_scale()
    time, victim, crosstalk = eye.pulses(front["termination"], transfer, front["pad_capacitance"],
                                         STRETCH_UNIT)
    stretch_taps = duobinary_taps(time, victim, STRETCH_UNIT)
    stretch = eye.openings(time, victim, crosstalk * scale, stretch_taps,
                           phase_step=STRETCH_PHASE_STEP, clearance=0.0, unit=STRETCH_UNIT)
    stretch_height = min(stretch["upper_height_v"], stretch["lower_height_v"])

    figures = {
        "subeye_width_ui":          width,
        "subeye_width_no_jitter_ui": min(inside["upper_width_ui"], inside["lower_width_ui"]),
        "subeye_pad_upper_mv":      1e3 * pads["upper_height_v"],
        "subeye_pad_lower_mv":      1e3 * pads["lower_height_v"],
        "subeye_upper_mv":          1e3 * gain * inside["upper_height_v"],
        "subeye_lower_mv":          1e3 * gain * inside["lower_height_v"],
        "front_gain":               gain,
        "termination_ohm":          front["termination"],
        "pad_capacitance_ff":       1e15 * front["pad_capacitance"],
        "noise_mv_rms":             1e3 * front["noise"],
        "noise_pad_mv_rms":         1e3 * pad_noise,
        "jitter_ps_rms":            1e12 * jitter,
        "clock_jitter_ps_rms":      1e12 * clock["clock_jitter"],
        "source_jitter_ps_rms":     1e12 * blocks.SOURCE_JITTER,
        "clock_delay_ps":           1e12 * clock["clock_delay"],
        "data_delay_ps":            1e12 * front["data_delay"],
        "amplifier_delay_ps":       1e12 * front["amplifier_delay"],
        "clock_phase_ps":           1e12 * clock_phase,
        "step_upper_mv":            1e3 * levels["step_upper"],
        "step_lower_mv":            1e3 * levels["step_lower"],
        "offset_upper_mv":          1e3 * levels["offset_upper"],
        "offset_lower_mv":          1e3 * levels["offset_lower"],
        "amplifier_gain_db":        20 * math.log10(front["amplifier_gain"]),
        "amplifier_thermal_mv":     1e3 * parts["amplifier_thermal"],
        "stretch_log10_ber":        log10_error_rate(stretch_height, pad_noise),
        "stretch_subeye_pad_mv":    1e3 * stretch_height,
        "stretch_fext_scale":       scale,
        "latency_words":            blocks.latency_words(parts),
        "latency_cml_ns":           1e9 * parts["latency"]["cml"],
        "latency_tree_ns":          1e9 * parts["latency"]["tree"],
        "tree_order_as_logic":      float(parts["latency"]["tree_order_as_logic"]),
        "filter_code":              float(parts["filter"]["code"]),
        "filter_rail":              float(parts["filter"]["rail"]),
    }
    for name, value in figures.items():
        whole = name in ("tree_order_as_logic", "filter_code", "filter_rail")
        emit(name, value, ".0f" if whole else ".4f")
    print(f"# aggressor of the narrowest sub-eye: shift, polarity, phase = "
          f"{eye.worst_setting(inside)}; channel FEXT {fext:.2f} dB at 5 GHz; "
          f"stretch taps {stretch_taps}", flush=True)

    # the Link needs the DAC's settling, which has its own transient bench
    settle, _ = blocks.settling(env, cells, folder / "blocks")
    built = blocks.assemble(env, parts, settle, eye.worst_setting(inside))
    (folder / "blocks.json").write_text(built.to_json() + "\n")
    lane = Link(built)
    centres = lane.centre_codes()
    figures.update(settle_words=lane.settle_words,
                   centre_code_upper=centres["upper"], centre_code_lower=centres["lower"])
    figures["cpu_s"] = cpu_seconds() - start
    for name in ("settle_words", "centre_code_upper", "centre_code_lower", "cpu_s"):
        emit(name, figures[name])
    return figures
