# ===========================================================================
# logic_words.py           Lane order, DAC and bank codes, bench figures
# ===========================================================================

import math
import re
from pathlib import Path

from homshift.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
LOGIC_RTL = ROOT / "rtl" / "homshift_logic.sv"

WORD_BITS = 64
LINES = 32
CODE_LIMIT = 127
WORD_NS = 6.4


# ---------------------------------------------------------------------------
# Lane order
# ---------------------------------------------------------------------------

def reversed_line(line):
    """Word position of the first half-word on line d[line]: its five bits reversed."""
    if isinstance(line, bool) or int(line) != line or not 0 <= line < LINES:
        raise ValueError(f"line {line!r} is outside 0 to 31")
    return int(f"{int(line):05b}"[::-1], 2)


POSITION = tuple(reversed_line(line) for line in range(LINES))

# word positions on d[31:0] from the top line down, second half-word first
LINES_DOWN = tuple(position + LINES for position in reversed(POSITION)) + tuple(reversed(POSITION))


def checked_bits(bits):
    bits = list(bits)
    if len(bits) != WORD_BITS or not set(bits) <= {0, 1}:
        raise ValueError("a word is 64 bits of 0 or 1")
    return bits


def halves(bits):
    """d[31:0] in the first half of the word clock period, then in the second, as one value
    with the second half-word above the first, for 64 bits in time order."""
    bits = checked_bits(bits)
    return int("".join("1" if bits[position] else "0" for position in LINES_DOWN), 2)


def word_value(bits):
    """The logic's word[63:0] for 64 bits in time order: bit k is the k-th bit sent."""
    bits = checked_bits(bits)
    return int("".join("1" if bit else "0" for bit in reversed(bits)), 2)


# ---------------------------------------------------------------------------
# DAC codes
# ---------------------------------------------------------------------------

def to_sign_magnitude(code):
    """code[7] is the sign (1 negative), code[6:0] the magnitude; zero is always plus."""
    if isinstance(code, bool) or int(code) != code or not -CODE_LIMIT <= code <= CODE_LIMIT:
        raise ValueError(f"code {code!r} is outside -127 to 127")
    code = int(code)
    return (0x80 | -code) if code < 0 else code


def from_sign_magnitude(value):
    """Signed code of a DAC word; minus zero is refused, because the logic must never drive it."""
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= 0xFF:
        raise ValueError(f"DAC word {value!r} is not eight bits")
    if value == 0x80:
        raise ValueError("DAC word 0x80 is minus zero")
    magnitude = value & 0x7F
    return -magnitude if value & 0x80 else magnitude


def skip_words(settle_words, latency_words):
    """Words skipped after a code change: settling plus latency, rounded up, plus one."""
    for name, value in (("settle_words", settle_words), ("latency_words", latency_words)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value!r} must be a finite figure, not negative")
    return math.ceil(settle_words + latency_words - 1e-9) + 1


def training_us(words):
    return words * WORD_NS / 1000


# ---------------------------------------------------------------------------
# Skip after a code change
# ---------------------------------------------------------------------------

SKIP_PARAMETER = re.compile(r"\bparameter\s+(?:int\s+)?SKIP_WORDS\b\s*(=\s*([^,;)\s]*))?")


def declared_skip_words(text):
    """SKIP_WORDS of homshift_logic's source text: one declaration with a whole default."""
    found = SKIP_PARAMETER.findall(text)
    if len(found) != 1:
        raise BenchError(f"the logic declares SKIP_WORDS {len(found)} times, not once")
    value = found[0][1]
    if not re.fullmatch(r"[1-9][0-9]*", value):
        raise BenchError(f"the logic's SKIP_WORDS default {value!r} is not a whole number of words")
    return int(value)


def rtl_skip_words(path=LOGIC_RTL):
    """Words that the chip skips after a code change, read from the logic's RTL."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the logic's RTL cannot be read for SKIP_WORDS ({error})") from None
    return declared_skip_words(text)


def skip_figures(settle_words, latency_words, default):
    """The corner's needed skip against the RTL's default; a negative spare is a shortfall."""
    if isinstance(default, bool) or not isinstance(default, int) or default < 1:
        raise ValueError(f"the default skip {default!r} is not a whole number of words")
    needed = skip_words(settle_words, latency_words)
    return {"skip_words": default, "skip_needed_words": needed,
            "skip_spare_words": default - needed}


# ---------------------------------------------------------------------------
# Filter trim
# ---------------------------------------------------------------------------

FILTER_CODES = 32
FILTER_BITS = 5


def filter_table(decisions):
    """The replica's 32 decisions as a tuple of ints, one per bank code."""
    try:
        table = tuple(decisions)
    except TypeError:
        raise ValueError(f"filter decisions {decisions!r} are not a sequence") from None
    if len(table) != FILTER_CODES or any(isinstance(value, bool) or value not in (0, 1)
                                         for value in table):
        raise ValueError(f"the filter replica needs {FILTER_CODES} decisions of 0 or 1")
    return tuple(int(value) for value in table)


def filter_trials(decisions):
    """(code, decision) of each trial of the logic's search, MSB first from code 16."""
    table = filter_table(decisions)
    code, trials = 0, []
    for bit in reversed(range(FILTER_BITS)):
        trial = code | 1 << bit
        trials.append((trial, table[trial]))
        if table[trial]:
            code = trial
    return trials


def filter_search(decisions):
    """Bank code that the search ends on: the largest code decided 1 on a monotonic table."""
    code, decision = filter_trials(decisions)[-1]
    return code if decision else code & ~1


def filter_rail(code):
    return code in (0, FILTER_CODES - 1)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """name = number lines of a tool's output; each name must appear exactly once as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed more than once")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing) + " in the output")
    return found
