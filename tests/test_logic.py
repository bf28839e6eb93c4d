# ===========================================================================
# test_logic.py            Training logic: synthesis, lane order, figures
# ===========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import logic_lane  # noqa: E402
from homshift import logic_words as words  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
           / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_DLATCHSR*"


# ---------------------------------------------------------------------------
# Synthesis on the kit's standard cells
# ---------------------------------------------------------------------------

def test_logic_synthesises_without_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    assert RTL, "no RTL under rtl/"
    sources = " ".join(str(path) for path in RTL)

    # check -assert catches the combinational loop that read_slang makes of
    # an incomplete always_comb, where another front end would infer a latch
    script = (f"read_liberty -lib {LIBERTY}; read_slang {sources} --top homshift_logic; "
              f"synth -top homshift_logic -flatten; check -assert; "
              f"select -assert-none {LATCHES}; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; check -assert; "
              f"select -assert-none t:sg13g2_dl* t:$_*; "
              f"tee -o {tmp_path / 'cells.txt'} stat -liberty {LIBERTY}")
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    cells = (tmp_path / "cells.txt").read_text()
    assert "sg13g2_dfrbpq_1" in cells
    assert "sg13g2_dl" not in cells


@pytest.mark.parametrize("port, width", [("code_upper", 8), ("code_lower", 8),
                                         ("filter_code", 5)])
def test_dac_pins_come_straight_from_flip_flops(tmp_path, port, width):
    # a gate between the register and a DAC pin can glitch the pin when a code changes
    assert shutil.which("yosys"), "yosys is not on PATH"
    sources = " ".join(str(path) for path in RTL)
    drivers = f"o:{port} %ci2 w:* %d"
    script = (f"read_slang {sources} --top homshift_logic; synth -top homshift_logic -flatten; "
              f"select -assert-count {width} {drivers}; "
              f"select -assert-none {drivers} t:$_DFF* %d")
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


# ---------------------------------------------------------------------------
# Lane order
# ---------------------------------------------------------------------------

def test_line_positions_are_bit_reversed():
    assert [words.reversed_line(line) for line in (0, 1, 2, 3, 16, 30, 31)] == [0, 16, 8, 24, 1, 15, 31]
    assert sorted(words.POSITION) == list(range(32))
    for line in (-1, 32, 1.5, True):
        with pytest.raises(ValueError):
            words.reversed_line(line)


def test_halves_put_each_position_on_its_line():
    # bit 1 is sent second, so it rides in the first half-word on d[16]
    bits = [0] * 64
    bits[1] = 1
    assert words.halves(bits) == 1 << 16
    bits = [0] * 64
    bits[33] = 1
    assert words.halves(bits) == 1 << (32 + 16)
    assert words.halves([0, 1] * 32) == 0xFFFF0000FFFF0000
    assert words.word_value([0, 1] * 32) == 0xAAAAAAAAAAAAAAAA
    assert words.word_value([1] + [0] * 63) == 1


def test_garbled_words_are_refused():
    for bits in ([0] * 63, [0] * 65, [2] + [0] * 63, [0.5] * 64, ["1"] * 64):
        with pytest.raises(ValueError):
            words.halves(bits)
        with pytest.raises(ValueError):
            words.word_value(bits)


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_sign_magnitude_known_words():
    assert words.to_sign_magnitude(5) == 0x05
    assert words.to_sign_magnitude(-5) == 0x85
    assert words.to_sign_magnitude(-127) == 0xFF
    assert words.to_sign_magnitude(0) == 0x00
    assert words.from_sign_magnitude(0x85) == -5
    assert words.from_sign_magnitude(0x05) == 5
    for code in range(-127, 128):
        assert words.from_sign_magnitude(words.to_sign_magnitude(code)) == code


def test_minus_zero_and_range_are_refused():
    with pytest.raises(ValueError):
        words.from_sign_magnitude(0x80)
    for value in (-1, 0x100, 1.5, None):
        with pytest.raises((ValueError, TypeError)):
            words.from_sign_magnitude(value)
    for code in (128, -128, 2.5):
        with pytest.raises(ValueError):
            words.to_sign_magnitude(code)


def test_skip_is_settling_and_latency_rounded_up_plus_one():
    assert words.skip_words(0.78125, 3.5) == 6
    assert words.skip_words(0.5, 3.5) == 5
    assert words.skip_words(4.7, 3.5) == 10
    for figures in ((-0.1, 3.5), (0.5, float("nan")), (None, 3.5)):
        with pytest.raises(ValueError):
            words.skip_words(*figures)


def test_training_time_in_microseconds():
    assert words.training_us(10000) == pytest.approx(64.0)


# ---------------------------------------------------------------------------
# The RTL's skip
# ---------------------------------------------------------------------------

def test_skip_default_is_read_from_a_declaration():
    assert words.declared_skip_words("module m #(\n    parameter int SKIP_WORDS = 6,\n") == 6
    assert words.declared_skip_words("parameter SKIP_WORDS=12) (") == 12
    assert words.declared_skip_words("// SKIP_WORDS is counted\nparameter int SKIP_WORDS = 9;") == 9


@pytest.mark.parametrize("text", [
    "",
    "parameter int BRACKET_WORDS = 256,",
    "parameter int SKIP_WORDS,",
    "parameter int SKIP_WORDS = 6.5,",
    "parameter int SKIP_WORDS = 0,",
    "parameter int SKIP_WORDS = -1,",
    "parameter int SKIP_WORDS = 4'd6,",
    "parameter int SKIP_WORDS = SETTLE + 2,",
    "parameter int SKIP_WORDS = 6,\n// parameter int SKIP_WORDS = 9,",
])
def test_garbled_skip_declarations_fail(text):
    with pytest.raises(BenchError):
        words.declared_skip_words(text)


def test_skip_default_of_the_logic_rtl(tmp_path):
    assert words.rtl_skip_words() >= 1
    with pytest.raises(BenchError):
        words.rtl_skip_words(tmp_path / "missing.sv")


def test_no_bench_sets_skip_words():
    # the chip is built with the RTL's default, so every bench must be as well
    for path in sorted((ROOT / "benches").glob("*.sv")) + [SEQUENCER_TB]:
        text = path.read_text()
        assert "parameter int SKIP_WORDS" not in text and ".SKIP_WORDS" not in text, path.name
    for path in sorted((ROOT / "benches").glob("*.py")) + sorted((ROOT / "homshift").glob("*.py")):
        assert "\"SKIP_WORDS\"" not in path.read_text(), path.name


def test_a_build_with_another_skip_fails():
    default = words.rtl_skip_words()
    logic.check_built_skip([{"skip_words": default}] * 2, "cases")
    for built in ([default + 1], [default, default - 1], [None], [default, None]):
        with pytest.raises(BenchError, match="SKIP_WORDS"):
            logic.check_built_skip([{"skip_words": value} for value in built], "cases")
    with pytest.raises(BenchError):
        logic.check_built_skip([{}], "cases")


def test_skip_spare_known_answers():
    assert words.skip_figures(0.78125, 3.5, 6) == {"skip_words": 6, "skip_needed_words": 6,
                                                  "skip_spare_words": 0}
    assert words.skip_figures(0.5, 2.0, 6)["skip_spare_words"] == 2
    # 26.7 ns of settling and 3.08 words of latency at slow
    assert words.skip_figures(26.7 / 6.4, 3.08, 6)["skip_needed_words"] == 9
    assert words.skip_figures(26.7 / 6.4, 3.08, 6)["skip_spare_words"] == -3
    assert words.skip_figures(17.3 / 6.4, 3.06, 7)["skip_spare_words"] == 0


@pytest.mark.parametrize("default", [0, -6, 6.0, "6", True, None])
def test_garbled_default_skip_fails(default):
    with pytest.raises(ValueError):
        words.skip_figures(0.78125, 3.5, default)


def test_garbled_settling_fails_the_spare():
    for figures in ((float("nan"), 3.5), (0.5, -1.0), (None, 3.5)):
        with pytest.raises(ValueError):
            words.skip_figures(*figures, 6)


# ---------------------------------------------------------------------------
# Filter search
# ---------------------------------------------------------------------------

SHORT_TO_14 = [1] * 15 + [0] * 17


def test_filter_search_known_answer():
    assert words.filter_trials(SHORT_TO_14) == [(16, 0), (8, 1), (12, 1), (14, 1), (15, 0)]
    assert words.filter_search(SHORT_TO_14) == 14
    assert words.filter_search([1] * 16 + [0] * 16) == 15
    assert words.filter_search([1] * 17 + [0] * 15) == 16


def test_filter_search_over_every_edge_and_reversed():
    for last in range(words.FILTER_CODES):
        assert words.filter_search([1] * (last + 1) + [0] * (31 - last)) == last
    # a replica with its decision inverted runs to the top rail
    assert words.filter_search([0] * 14 + [1] * 18) == 31


def test_filter_search_rails():
    assert words.filter_search([0] * 32) == 0
    assert words.filter_search([1] + [0] * 31) == 0
    assert words.filter_search([1] * 32) == 31
    assert [words.filter_rail(code) for code in (0, 1, 30, 31)] == [True, False, False, True]


def test_filter_search_on_a_non_monotonic_table():
    # short at 0 to 5 and again at 20 alone: the search never sees 20
    table = [1] * 6 + [0] * 26
    table[20] = 1
    assert words.filter_trials(table) == [(16, 0), (8, 0), (4, 1), (6, 0), (5, 1)]
    assert words.filter_search(table) == 5
    # a 0 at 16 inside a run of ones hides everything above it
    table = [1] * 32
    table[16] = 0
    assert words.filter_search(table) == 15


@pytest.mark.parametrize("decisions", [[1] * 31, [1] * 33, [2] + [0] * 31, [True] + [0] * 31,
                                       [0.5] * 32, ["1"] * 32, None, 14])
def test_garbled_filter_tables_are_refused(decisions):
    with pytest.raises(ValueError):
        words.filter_table(decisions)
    with pytest.raises(ValueError):
        words.filter_search(decisions)


@pytest.mark.parametrize("decisions", [[1] * 31, [0, 1, 2] + [0] * 29, None])
def test_train_filter_refuses_a_garbled_table(tmp_path, decisions):
    with pytest.raises(BenchError):
        logic.train_filter(decisions, tmp_path)


# ---------------------------------------------------------------------------
# Filter replica of the bench
# ---------------------------------------------------------------------------

def replica_outputs(levels, decisions=SHORT_TO_14, stuck=None):
    """Comparator outputs for (filter_run, filter_code) after each edge."""
    replica = logic_lane.Replica(decisions, 2, 2, stuck)
    outputs = [replica.strobe(word, run, code) for word, (run, code) in enumerate(levels)]
    return outputs, replica


# two trials by the contract: rise, high through the edge that reads the
# decision, code change a word after the fall
TWO_TRIALS = [(0, 16), (0, 16), (1, 16), (1, 16), (1, 16), (0, 16), (0, 8), (1, 8), (1, 8), (1, 8),
              (0, 8), (0, 12)]


def test_replica_decides_at_the_strobe_two_words_after_the_rise():
    outputs, replica = replica_outputs(TWO_TRIALS)
    assert outputs == [0, 0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 0]
    assert replica.trials == [[4, 16, 0], [9, 8, 1]]
    assert replica.misses == []


def test_replica_reads_an_early_or_late_strobe_as_the_wrong_decision():
    long_charge = [(0, 8), (0, 8), (1, 8), (1, 8), (1, 8), (1, 8), (0, 8)]
    outputs, replica = replica_outputs(long_charge, decisions=[0] * 32)
    assert outputs == [0, 0, 0, 0, 0, 1, 1]
    assert replica.misses == ["word 6: filter_run high for 4 words"]
    short_charge = [(0, 8), (0, 8), (1, 8), (0, 8), (0, 8)]
    outputs, replica = replica_outputs(short_charge, decisions=[1] * 32)
    assert outputs == [0, 0, 0, 0, 0]
    assert replica.misses == ["word 3: filter_run high for 1 words"]
    # the fall on the reading edge, as the contract had it before
    early_fall = [(0, 8), (0, 8), (1, 8), (1, 8), (0, 8), (0, 8)]
    outputs, replica = replica_outputs(early_fall, decisions=[1] * 32)
    assert outputs == [0, 0, 0, 0, 1, 0]
    assert replica.misses == ["word 4: filter_run high for 2 words"]


def test_replica_flags_a_breach_of_the_contract():
    # the strobe on the reading edge saw three words of charge, so it still reads 1
    _, replica = replica_outputs([(0, 16), (0, 16), (1, 16), (1, 16), (1, 16), (0, 16), (1, 16)])
    assert replica.misses == ["word 6: charge after 1 low words",
                              "word 6: charge with the comparator still high"]
    _, replica = replica_outputs([(0, 16), (0, 16), (1, 16), (1, 8)])
    assert replica.misses == ["word 3: code 16 to 8 with filter_run high"]
    # a rise on the edge that reads the decision of 1
    _, replica = replica_outputs([(0, 8), (0, 8), (1, 8), (1, 8), (1, 8), (0, 8), (1, 8)])
    assert replica.misses == ["word 6: charge after 1 low words",
                              "word 6: charge with the comparator still high"]


def test_stuck_replica_holds_its_level():
    outputs, replica = replica_outputs([(0, 16)] * 4, stuck=1)
    assert outputs == [1, 1, 1, 1]
    assert replica.trials == []


def test_replica_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        logic_lane.Replica([1] * 31, 2, 2)


def trimmed(decisions=SHORT_TO_14, code=None, trials=None, pin=None, rail=None, **flags):
    code = words.filter_search(decisions) if code is None else code
    trials = words.filter_trials(decisions) if trials is None else trials
    register = {"code": code, "manual": False, "timeout": False,
                "rail": words.filter_rail(code) if rail is None else rail}
    register.update(flags)
    return {"status": {"timeout_filter": register["timeout"]},
            "filter": {"table": list(decisions), "register": register, "misses": [],
                       "pin": code if pin is None else pin,
                       "trials": [[7 + 5 * index, trial, decision]
                                  for index, (trial, decision) in enumerate(trials)]}}


def test_filter_code_of_a_job_known_answer():
    assert logic.filter_misses(trimmed()) == []
    assert logic.filter_misses(trimmed([0] * 32)) == []
    assert logic.trim_end(trimmed()) == 28
    assert logic.filter_misses(trimmed(code=15)) == ["filter code 15, not the search's 14"]
    assert logic.filter_misses(trimmed(pin=15)) == \
        ["filter_code pins 15 differ from the register's 14"]
    assert logic.filter_misses(trimmed(rail=True)) == ["rail flag 1 at code 14"]
    assert logic.filter_misses(trimmed([0] * 32, rail=False)) == ["rail flag 0 at code 0"]
    assert logic.filter_misses(trimmed(timeout=True)) == ["filter time-out flag set"]
    assert logic.filter_misses(trimmed(manual=True)) == ["manual filter code enabled"]


def test_filter_trials_must_follow_the_search():
    # LSB first reaches 14 as well, but by other trials
    lsb_first = [(1, 1), (3, 1), (7, 1), (15, 0), (31, 0)]
    assert len(logic.filter_misses(trimmed(trials=lsb_first))) == 1
    result = trimmed()
    assert len(logic.filter_misses(result, trims=2)) == 1
    result["filter"]["trials"] *= 2
    assert logic.filter_misses(result, trims=2) == []
    assert logic.trim_end(trimmed(trials=[])) is None


def test_filter_time_out_case_checks_its_word():
    result = trained(done=False, fail=True, bench_words=logic.FILTER_TIMEOUT + 4,
                     trace=[[0, 0, 0]], filter={"register": {"timeout": True}, "trials": [],
                                                "misses": []})
    result["status"]["timeout_filter"] = True
    assert logic.filter_stuck_misses(result) == []
    for words_after in (logic.FILTER_TIMEOUT + 5, logic.FILTER_TIMEOUT - 5):
        assert len(logic.filter_stuck_misses(dict(result, bench_words=words_after))) == 1
    assert logic.filter_stuck_misses(dict(result, trace=[[0, 0, 0], [300, 64, -64]])) == \
        ["the threshold codes changed 1 times, so bracketing ran"]
    result["status"]["timeout_filter"] = False
    assert logic.filter_stuck_misses(result) == ["no filter time-out flag"]


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def test_figures_are_read_once_each():
    text = "note\nunknown_outputs = 3\nunknown_during_reset = 0\n"
    assert words.figures(text, ("unknown_outputs", "unknown_during_reset")) == {
        "unknown_outputs": 3.0, "unknown_during_reset": 0.0}


@pytest.mark.parametrize("text", ["", "unknown_outputs =\n", "unknown_outputs = x\n",
                                  "unknown_outputs = 1\nunknown_outputs = 0\n",
                                  "unknown_output = 0\n"])
def test_missing_or_garbled_figures_raise(text):
    with pytest.raises(BenchError):
        words.figures(text, ("unknown_outputs",))


# ---------------------------------------------------------------------------
# Bench checks
# ---------------------------------------------------------------------------

def trained(code_upper=29, code_lower=-30, done=True, fail=False, **changes):
    result = {
        "name": "typical", "centre": {"upper": 28.95, "lower": -29.66},
        "status": {"done": done, "busy": False, "fail": fail, "rail_upper": False,
                   "rail_lower": False, "timeout_bracket": False, "timeout_centre": False},
        "code_upper": code_upper, "code_lower": code_lower,
        "pins": [words.to_sign_magnitude(code_upper), words.to_sign_magnitude(code_lower)],
        "training_words": 8610, "bench_words": 8613, "order_errors": 0, "minus_zero": 0,
    }
    result.update(changes)
    return result


def test_trained_codes_within_one_pass():
    assert logic.trained_misses(trained()) == []


@pytest.mark.parametrize("codes", [(31, -30), (29, -32), (27, -30), (29, -28), (-29, -30)])
def test_codes_more_than_one_off_fail(codes):
    assert len(logic.trained_misses(trained(*codes))) == 1


def test_worst_code_error_in_both_orders():
    upper_worse = [trained(30, -30), trained(29, -29)]
    lower_worse = [trained(29, -31), trained(30, -30)]
    assert logic.worst_code_error(upper_worse) == pytest.approx(1.05)
    assert logic.worst_code_error(lower_worse) == pytest.approx(1.34)
    assert logic.worst_code_error(list(reversed(lower_worse))) == pytest.approx(1.34)


def test_failures_of_a_training_that_must_succeed():
    assert logic.trained_misses(trained(done=False, fail=True))
    assert logic.trained_misses(trained(order_errors=2))
    assert logic.trained_misses(trained(minus_zero=1))
    assert logic.trained_misses(trained(training_words=4000))
    assert logic.trained_misses(trained(pins=[0x1D, 0x9F]))


def test_a_failing_case_needs_fail_and_its_flag():
    off = trained(done=False, fail=True)
    assert logic.failed_misses(off) == []
    assert logic.failed_misses(off, rail=("upper", "lower")) == ["no rail flag of upper or lower"]
    off["status"]["rail_lower"] = True
    assert logic.failed_misses(off, rail=("upper", "lower")) == []
    assert logic.failed_misses(off, rail=("upper",)) == ["no rail flag of upper"]
    assert logic.failed_misses(trained(), rail=("upper",))
    assert logic.failed_misses(off, timeout="bracket") == ["no bracket time-out flag"]


CENTRING = 4211


def centring_timed_out(fail_word=CENTRING + logic.CENTRE_TIMEOUT + 1, **flags):
    bracketing = [[0, 0, 0]] + [[263 * step + 3, 64 >> step % 8, -(64 >> step % 8)]
                                for step in range(1, 16)]
    trace = bracketing + [[CENTRING, 30, -30], [CENTRING + 71, 31, -30], [CENTRING + 142, 32, -30]]
    result = trained(done=False, fail=True, bench_words=fail_word, trace=trace)
    result["status"]["timeout_centre"] = True
    result["status"].update(flags)
    return result


def test_centring_time_out_case_known_answer():
    assert logic.centre_timeout_misses(centring_timed_out()) == []
    assert logic.centre_timeout_misses(centring_timed_out(timeout_centre=False)) == \
        ["no centre time-out flag"]
    assert logic.centre_timeout_misses(centring_timed_out(fail=False)) == \
        ["ended with done 0, fail 0"]
    assert logic.centre_timeout_misses(centring_timed_out(rail_upper=True)) == \
        ["flags rail_upper set as well"]
    assert logic.centre_timeout_misses(centring_timed_out(timeout_bracket=True)) == \
        ["flags timeout_bracket set as well"]


def test_centring_time_out_case_checks_its_word():
    timeout = logic.CENTRE_TIMEOUT
    assert logic.centre_timeout_misses(centring_timed_out(fail_word=CENTRING + timeout + 4)) == []
    assert logic.centre_timeout_misses(centring_timed_out(fail_word=CENTRING + timeout + 5))
    assert logic.centre_timeout_misses(centring_timed_out(fail_word=CENTRING + timeout - 5))
    short = centring_timed_out()
    short["trace"] = short["trace"][:16]
    assert logic.centre_timeout_misses(short) == ["the codes changed 15 times, so centring never began"]
    missing = centring_timed_out()
    missing["bench_words"] = None
    assert logic.centre_timeout_misses(missing)


# ---------------------------------------------------------------------------
# Sequencer on set clean ranges
# ---------------------------------------------------------------------------

SEQUENCER_TB = ROOT / "tests" / "cases" / "sequencer_tb.sv"


def sequencer(folder, centre_timeout=None, **settings):
    """Result flags and codes of the training sequencer alone, its counters modelled."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = ["iverilog", "-g2012", "-o", "sequencer.vvp", "-s", "sequencer_tb"]
    if centre_timeout is not None:
        build.append(f"-Psequencer_tb.CENTRE_TIMEOUT={centre_timeout}")
    build += [str(ROOT / "rtl" / "training_sequencer.sv"), str(SEQUENCER_TB)]
    result = subprocess.run(build, cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    run = ["vvp", "-n", "sequencer.vvp"] + [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(run, cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("result ")]
    assert len(lines) == 1, result.stdout
    return {name: int(value) for name, value in
            (field.split("=") for field in lines[0].split()[1:])}


def ranges(upper, lower, **settings):
    return dict(upper_low=upper[0], upper_high=upper[1], lower_low=lower[0], lower_high=lower[1],
                upper_start=sum(upper) // 2, lower_start=sum(lower) // 2, **settings)


# clean ranges of both thresholds and the centres, rounded to the nearest
# code with a tie away from zero
CENTRES = [
    ((10, 20), (-20, -10), 15, -15),
    ((10, 21), (-21, -10), 16, -16),
    ((11, 20), (-20, -11), 16, -16),
    ((-3, 2), (-60, -40), -1, -50),
    ((-2, 3), (-41, -10), 1, -26),
    ((40, 75), (-4, 3), 58, -1),
    ((40, 74), (-3, 3), 57, 0),
]


@pytest.mark.parametrize("upper, lower, centre_upper, centre_lower", CENTRES)
def test_centre_rounds_to_the_nearest_code(tmp_path, upper, lower, centre_upper, centre_lower):
    found = sequencer(tmp_path, **ranges(upper, lower))
    assert (found["done"], found["fail"]) == (1, 0)
    assert (found["code_upper"], found["code_lower"]) == (centre_upper, centre_lower)


@pytest.mark.parametrize("side, code, z, centres", [
    (0, 25, 0, (17, -20)),      # X above the start: the upper edge
    (0, 25, 1, (17, -20)),      # Z as X
    (0, 13, 0, (22, -20)),      # X below the start: the lower edge
    (1, -25, 0, (20, -17)),     # X on the lower threshold's scan
])
def test_unknown_error_count_is_an_error(tmp_path, side, code, z, centres):
    found = sequencer(tmp_path, **ranges((10, 30), (-30, -10), unknown_side=side,
                                         unknown_code=code, unknown_z=z))
    assert (found["done"], found["fail"]) == (1, 0)
    assert (found["code_upper"], found["code_lower"]) == centres


def test_centring_time_out_fails_with_its_flag(tmp_path):
    found = sequencer(tmp_path, centre_timeout=40, **ranges((10, 30), (-30, -10)))
    assert (found["done"], found["fail"], found["timeout_centre"]) == (0, 1, 1)
    assert (found["timeout_bracket"], found["rail_upper"], found["rail_lower"]) == (0, 0, 0)


def test_sequencer_bench_refuses_missing_settings(tmp_path):
    with pytest.raises(AssertionError):
        sequencer(tmp_path, upper_low=10, upper_high=20)
