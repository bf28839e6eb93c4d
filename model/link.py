# ===========================================================================
# link.py                  Bit-by-bit lane at one corner
# ===========================================================================

import json
import math
from dataclasses import MISSING, asdict, dataclass, fields

import numpy as np

from homshift.logic_words import FILTER_CODES
from homshift.spice import BenchError
from model import eye, transmitter
from model.transmitter import PRBS_PERIOD, SWING_OPEN

WORD_BITS = 64
CODE_LIMIT = 127
SIDES = ("upper", "lower")

# Share of decisions that are 1 at each comparator, from the duobinary levels'
# probabilities of 1/4, 1/2 and 1/4, which sets how far its limiting
# amplifier's input pair runs hotter on one side
DUTY = {"upper": 0.25, "lower": 0.75}

# The monitor sampler is one CMOS flip-flop on the word clock, read by the
# logic on the next edge, so its decision reaches the logic one word after
# the bit it shows.
MONITOR_LATENCY_WORDS = 1

# The logic's word register (word_deserialiser) and counter register
# (word_counters), one word each, which the RTL adds itself. The DAC code
# registers add none, because the sequencer loads each new code on the edge
# that starts its window.
LOGIC_REGISTER_WORDS = 2


class BlockError(BenchError, ValueError):
    """A block figure is missing, garbled or out of its physical range."""


# ---------------------------------------------------------------------------
# Block figures of one corner
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    corner:              str
    unit_interval_s:     float
    taps:                tuple     # pre, main, post
    termination_ohm:     float     # differential, at the pads
    pad_capacitance_f:   float     # each pad, with the buffer's input
    frequency_hz:        tuple     # front-end response, pads to limiting-amplifier input
    response_real:       tuple
    response_imag:       tuple
    step_upper_v:        float     # pad-referred threshold per code
    offset_upper_v:      float     # pad-referred threshold at code 0
    step_lower_v:        float
    offset_lower_v:      float
    amplifier_gain:      float     # limiting amplifier, DC, V/V
    amplifier_delay_s:   float     # limiting-amplifier input to latch input
    amplifier_thermal_v: float     # its threshold's shift after its output was held high
    noise_v_rms:         float     # at the limiting-amplifier input
    clock_jitter_s_rms:  float     # clock path, from its own noise
    source_jitter_s_rms: float     # stated for the 5 GHz source
    clock_delay_s:       float     # source crossing to the latch clock crossing
    data_delay_s:        float     # pads to latch input
    settle_s:            float     # code change to threshold within half a step
    latency_words:       float     # flip-flop decision to the logic's counter
    filter_code:         int       # ladder bank code that the front-end figures were measured at
    filter_decisions:    tuple     # replica comparator at each bank code, 1 while the RC is short
    aggressor_shift:     int = 0
    aggressor_polarity:  int = 1
    aggressor_phase_ui:  float = 0.0
    victim_state:        int = 0x7F    # PRBS7 start state, which sets the victim's polarity

    def __post_init__(self):
        scalars = [item.name for item in fields(self)
                   if item.name not in ("corner", "taps", "frequency_hz", "response_real",
                                        "response_imag", "filter_decisions")]
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BlockError(f"block figure {name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise BlockError(f"block figure {name} is not finite")
        positive = ("unit_interval_s", "termination_ohm", "pad_capacitance_f", "amplifier_gain",
                    "clock_delay_s", "data_delay_s", "latency_words")
        for name in positive:
            if not getattr(self, name) > 0:
                raise BlockError(f"block figure {name} = {getattr(self, name)} must be positive")
        for name in ("noise_v_rms", "clock_jitter_s_rms", "source_jitter_s_rms", "settle_s",
                     "amplifier_delay_s"):
            if getattr(self, name) < 0:
                raise BlockError(f"block figure {name} = {getattr(self, name)} is negative")
        for name in ("step_upper_v", "step_lower_v"):
            if getattr(self, name) == 0:
                raise BlockError(f"block figure {name} is zero")
        if len(self.taps) != 3:
            raise BlockError("the FFE needs exactly three taps")
        lengths = {len(self.frequency_hz), len(self.response_real), len(self.response_imag)}
        if len(lengths) != 1:
            raise BlockError("the front-end response vectors differ in length")
        try:
            eye.measured(self.frequency_hz, np.array(self.response_real)
                         + 1j * np.array(self.response_imag))
        except ValueError as error:
            raise BlockError(f"front-end response: {error}") from error
        if self.aggressor_polarity not in (1, -1):
            raise BlockError("the aggressor polarity must be +1 or -1")
        if not 0 <= self.aggressor_shift < PRBS_PERIOD:
            raise BlockError(f"the aggressor shift must lie in 0 to {PRBS_PERIOD - 1}")
        if int(self.victim_state) != self.victim_state or not 0 < self.victim_state < 128:
            raise BlockError(f"the victim state {self.victim_state!r} is no nonzero 7-bit value")
        if len(self.filter_decisions) != FILTER_CODES or any(
                isinstance(value, bool) or value not in (0, 1) for value in self.filter_decisions):
            raise BlockError(f"the filter replica needs {FILTER_CODES} decisions of 0 or 1")
        if int(self.filter_code) != self.filter_code or not 0 <= self.filter_code < FILTER_CODES:
            raise BlockError(f"the filter code {self.filter_code!r} lies outside 0 to "
                             f"{FILTER_CODES - 1}")

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text: str) -> "Blocks":
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise BlockError(f"block figures are not valid JSON: {error}") from error
        if not isinstance(data, dict):
            raise BlockError("block figures must be a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise BlockError("block figures lack " + ", ".join(missing))
        unknown = sorted(set(data) - names)
        if unknown:
            raise BlockError("block figures hold unknown names " + ", ".join(unknown))
        for name in ("taps", "frequency_hz", "response_real", "response_imag", "filter_decisions"):
            if not isinstance(data[name], list):
                raise BlockError(f"block figure {name} must be a list")
            data[name] = tuple(data[name])
        return cls(**data)

    # derived figures
    @property
    def response(self):
        return np.array(self.response_real) + 1j * np.array(self.response_imag)

    @property
    def front_gain(self):
        """Pads to limiting-amplifier input at the lowest frequency."""
        return float(abs(self.response[0]))

    @property
    def pad_noise_v_rms(self):
        return self.noise_v_rms / self.front_gain

    @property
    def jitter_s_rms(self):
        return math.hypot(self.clock_jitter_s_rms, self.source_jitter_s_rms)

    def threshold(self, side, code):
        """Pad-referred threshold of one comparator at a code (sign-magnitude DAC).

        It holds the limiting amplifier's thermal shift at the comparator's
        share of ones, which moves the threshold towards its rarer level.
        """
        step = getattr(self, f"step_{side}_v")
        offset = getattr(self, f"offset_{side}_v")
        thermal = (2 * DUTY[side] - 1) * self.amplifier_thermal_v / self.front_gain
        return offset + thermal + step * np.asarray(code, dtype=float)


# ---------------------------------------------------------------------------
# Received samples
# ---------------------------------------------------------------------------

def periodic_values(time, pulse, instant, symbols, unit):
    """Samples of a periodic symbol stream at one instant, one per symbol of the period."""
    folded = transmitter.folded(time, pulse, instant, eye.SPAN, unit, len(symbols))
    return np.real(np.fft.ifft(np.fft.fft(symbols) * np.fft.fft(folded)))


def victim_symbols(state=0x7F):
    """Data bits, precoded symbols (+-1) and duobinary levels of one PRBS7 period."""
    data = transmitter.prbs7(PRBS_PERIOD, state)
    coded = transmitter.precode(data)
    level = np.asarray(transmitter.duobinary(coded, previous=int(coded[-1])))
    return data, 2.0 * coded - 1.0, level


def eye_centre(time, shaped, symbols, level, unit, step=1e-12):
    """Sampling instant where the smaller of the victim's two sub-eyes is tallest."""
    peak = time[np.argmax(shaped)]
    instants = peak - unit + np.arange(0.0, 2 * unit, step)
    samples = np.stack([periodic_values(time, shaped, instant, symbols, unit)
                        for instant in instants])
    (upper_top, upper_bottom), (lower_top, lower_bottom) = transmitter.sub_eyes(samples, level)
    smaller = np.minimum(upper_top - upper_bottom, lower_top - lower_bottom)
    return float(instants[np.argmax(smaller)])


def longest_run(mask):
    """First and last index of the longest run of True, the earliest of equal ones, or None."""
    best, start = None, None
    for index, value in enumerate(list(mask) + [False]):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if best is None or index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = None
    return best


def sign_magnitude(code):
    if isinstance(code, bool) or int(code) != code or not -CODE_LIMIT <= code <= CODE_LIMIT:
        raise ValueError(f"code {code!r} is outside -127 to 127")
    return int(code)


def settling_code(old, new):
    """Code the DAC shows while it settles from old to new.

    A switch that turns on settles slowly, because its level shifter pulls the
    gate up with a small current, while one that turns off is fast. Until the
    step settles only the magnitude bits common to both codes are on.
    """
    magnitude = abs(old) & abs(new)
    if magnitude and (old < 0) != (new < 0):
        magnitude = 0
    return -magnitude if new < 0 else magnitude


# ---------------------------------------------------------------------------
# Lane
# ---------------------------------------------------------------------------

class Link:
    def __init__(self, blocks: Blocks, seed: int = 1, swing: float = 1.0,
                 stuck: dict | None = None, monitor_phase: int = 0):
        if not isinstance(blocks, Blocks):
            raise TypeError("a Link is built from Blocks")
        if not 0 <= monitor_phase < WORD_BITS or int(monitor_phase) != monitor_phase:
            raise ValueError(f"monitor_phase {monitor_phase!r} is outside 0 to 63")
        stuck = dict(stuck or {})
        for side, value in stuck.items():
            if side not in SIDES or value not in (0, 1):
                raise ValueError(f"stuck holds {side!r}: {value!r}; sides are upper and lower, "
                                 "values 0 or 1")
        if not math.isfinite(swing) or swing < 0:
            raise ValueError(f"swing {swing!r} must be finite and not negative")

        self.blocks = blocks
        self.swing = float(swing)
        self.stuck = stuck
        self.monitor_phase = int(monitor_phase)
        self.random = np.random.default_rng(seed)
        unit = blocks.unit_interval_s
        self.unit = unit
        self.latency_words = float(blocks.latency_words)
        self.settle_words = blocks.settle_s / (WORD_BITS * unit)
        # latency_words runs to the logic's counter, so the bits leave the
        # model for the logic's input that much less its own two registers
        self.latency_bits = int(round((blocks.latency_words - LOGIC_REGISTER_WORDS) * WORD_BITS))
        if self.latency_bits < 0:
            raise BlockError(f"a latency of {blocks.latency_words} words is shorter than the "
                             f"logic's own {LOGIC_REGISTER_WORDS} registers")
        self.settle_bits = int(math.ceil(blocks.settle_s / unit - 1e-9))
        self.noise = blocks.pad_noise_v_rms
        self.jitter = blocks.jitter_s_rms

        # pad-referred pulses behind the front end
        transfer = eye.measured(blocks.frequency_hz, blocks.response)
        time, victim, crosstalk = eye.pulses(blocks.termination_ohm, transfer,
                                             blocks.pad_capacitance_f)
        shaped = transmitter.equalised(time, victim, blocks.taps) * SWING_OPEN / 2
        coupled = transmitter.equalised(time, crosstalk, blocks.taps) * SWING_OPEN / 2

        # one PRBS period of samples at the sampling instant, and their slopes
        self.data, symbols, self.level = victim_symbols(int(blocks.victim_state))
        self.instant = eye_centre(time, shaped, symbols, self.level, unit)
        self._pulses = (time, shaped, coupled, symbols)
        delta = 0.5e-12
        self.victim, self.aggressor = self._received(self.instant)
        later, later_aggressor = self._received(self.instant + delta)
        earlier, earlier_aggressor = self._received(self.instant - delta)
        self.victim_slope = (later - earlier) / (2 * delta)
        self.aggressor_slope = (later_aggressor - earlier_aggressor) / (2 * delta)

        # decisions made before the first word, at code 0
        self.bit = -self.latency_bits
        self.codes = {side: 0 for side in SIDES}
        self.settling = {side: (0, -self.settle_bits) for side in SIDES}
        self.history = {side: [] for side in SIDES}
        self.first_bit = self.bit
        if self.latency_bits:
            self._decide(self.latency_bits)
        self.words = 0

    def _received(self, instant):
        """Victim and aggressor samples of one PRBS period, both sampled at instant."""
        time, shaped, coupled, symbols = self._pulses
        lag = self.blocks.aggressor_phase_ui * self.unit
        victim = periodic_values(time, shaped, instant, symbols, self.unit)
        aggressor = periodic_values(time, coupled, instant - lag, symbols, self.unit)
        sign = self.blocks.aggressor_polarity
        return victim, sign * np.roll(aggressor, self.blocks.aggressor_shift)

    # -----------------------------------------------------------------------
    # Sub-eye centres
    # -----------------------------------------------------------------------

    def sub_eye_levels(self):
        """Pad-referred (top, bottom) of each sub-eye at the sampling instant, aggressor on."""
        received = self.swing * self.victim + self.aggressor
        (upper_top, upper_bottom), (lower_top, lower_bottom) = transmitter.sub_eyes(received,
                                                                                   self.level)
        return {"upper": (float(upper_top), float(upper_bottom)),
                "lower": (float(lower_top), float(lower_bottom))}

    def tallest_sub_eyes(self, step=1e-12):
        """Pad-referred (top, bottom, instant) of each sub-eye at its own tallest instant.

        Each sub-eye is scanned over one UI about the model's instant, aggressor
        on, as the lane bench takes each at its own best phase.
        """
        instants = self.instant + np.arange(-self.unit / 2, self.unit / 2, step)
        best = {}
        for instant in instants:
            victim, aggressor = self._received(instant)
            eyes = transmitter.sub_eyes(self.swing * victim + aggressor, self.level)
            for side, (top, bottom) in zip(SIDES, eyes):
                if side not in best or top - bottom > best[side][0] - best[side][1]:
                    best[side] = (float(top), float(bottom), float(instant))
        return best

    def sub_eye_heights(self):
        """Each sub-eye's height at the limiting-amplifier input, at its own tallest instant."""
        return {side: (top - bottom) * self.blocks.front_gain
                for side, (top, bottom, _) in self.tallest_sub_eyes().items()}

    def centre_codes(self) -> dict:
        centres = {}
        for side, (top, bottom) in self.sub_eye_levels().items():
            step = getattr(self.blocks, f"step_{side}_v")
            centres[side] = ((top + bottom) / 2 - self.blocks.threshold(side, 0)) / step
        return centres

    def eye_middle(self, codes, step=1e-12):
        """Sampling instant midway across both sub-eyes at the comparators' thresholds.

        A sub-eye is open at an instant where all its higher level lies above
        its comparator's threshold and all its lower level below, aggressor on.
        The middle of each one's longest open run of instants within half a UI
        of the model's own instant is taken, and one clock serves both
        comparators, so the two middles are averaged.
        """
        instants = self.instant + np.arange(-self.unit / 2, self.unit / 2, step)
        clearance = {side: [] for side in SIDES}
        for instant in instants:
            victim, aggressor = self._received(instant)
            received = self.swing * victim + aggressor
            for side, (high, low) in (("upper", (1, 0)), ("lower", (0, -1))):
                threshold = self.blocks.threshold(side, sign_magnitude(codes[side]))
                clearance[side].append(min(received[self.level == high].min() - threshold,
                                           threshold - received[self.level == low].max()))
        middles = []
        for side in SIDES:
            run = longest_run(np.array(clearance[side]) > 0)
            if run is None:
                raise BlockError(f"the {side} sub-eye is closed at code {codes[side]}")
            middles.append((instants[run[0]] + instants[run[1]]) / 2)
        return float(np.mean(middles))

    # -----------------------------------------------------------------------
    # Bit by bit
    # -----------------------------------------------------------------------

    def _thresholds(self, side, count):
        """Pad-referred threshold of each of the next count decisions."""
        old, change = self.settling[side]
        new = self.codes[side]
        index = self.bit + np.arange(count)
        codes = np.where(index < change + self.settle_bits, settling_code(old, new), new)
        return self.blocks.threshold(side, codes)

    def _decide(self, count):
        index = (self.bit + np.arange(count)) % PRBS_PERIOD
        lateness = self.random.normal(0.0, 1.0, count) * self.jitter
        noise = self.random.normal(0.0, 1.0, count) * self.noise
        value = (self.swing * (self.victim[index] + self.victim_slope[index] * lateness)
                 + self.aggressor[index] + self.aggressor_slope[index] * lateness + noise)
        for side in SIDES:
            if side in self.stuck:
                decided = np.full(count, self.stuck[side], dtype=np.uint8)
            else:
                decided = (value > self._thresholds(side, count)).astype(np.uint8)
            self.history[side].extend(decided.tolist())
        self.bit += count

    def _present(self, side, code):
        code = sign_magnitude(code)
        if code != self.codes[side]:
            self.settling[side] = (self.codes[side], self.bit)
            self.codes[side] = code

    def word(self, code_upper: int, code_lower: int) -> tuple[list[int], int, int]:
        self._present("upper", code_upper)
        self._present("lower", code_lower)
        start = self.bit
        self._decide(WORD_BITS)

        # decoded bits leave the tree latency_bits after their decision
        begin = start - self.latency_bits - self.first_bit
        upper = self.history["upper"][begin:begin + WORD_BITS]
        lower = self.history["lower"][begin:begin + WORD_BITS]
        bits = [a ^ b for a, b in zip(upper, lower)]

        # the monitor shows one bit of an earlier word
        shown = start - MONITOR_LATENCY_WORDS * WORD_BITS + self.monitor_phase - self.first_bit
        shown = max(shown, 0)
        monitor_upper = self.history["upper"][shown]
        monitor_lower = self.history["lower"][shown]
        self.words += 1
        self._trim()
        return bits, monitor_upper, monitor_lower

    def _trim(self):
        """Drop decisions that no later word can read."""
        keep = self.latency_bits + (MONITOR_LATENCY_WORDS + 1) * WORD_BITS
        surplus = len(self.history["upper"]) - keep
        if surplus > 4 * WORD_BITS:
            for side in SIDES:
                del self.history[side][:surplus]
            self.first_bit += surplus
