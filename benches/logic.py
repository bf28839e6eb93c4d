#!/usr/bin/env python3
# ===========================================================================
# logic.py                 Training logic against the bit-by-bit model
# ===========================================================================

import os

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import json
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
for path in (BENCHES, ROOT):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from homshift import logic_words as words  # noqa: E402
from homshift import spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

SOURCES        = sorted((ROOT / "rtl").glob("*.sv")) + [BENCHES / "logic_harness.sv"]
TOP            = "logic_harness"
TEST_MODULE    = "logic_lane"

SEEDS          = range(1, 21)
MONITOR_PHASES = (0, 21, 42, 63)
NARROW_CODES   = 8          # smaller sub-eye of the narrow case, in codes, noise aside
RESET_AT       = 6000       # words after release, inside the upper threshold's centring
STUCK          = ({"upper": 0}, {"lower": 1})
TIMEOUT_WORDS  = 1000       # bracketing time-out of the time-out case, under one search
CENTRE_TIMEOUT = 400        # centring time-out of its case, under the upper threshold's scan
BRACKET_STEPS  = 16         # code changes of bracketing, eight a search
WINDOW         = 4096       # the logic's free-running window after training
LIMIT          = 60000      # words the bench waits for done or fail
TOLERANCE      = 1          # codes from the model's sub-eye centre

FILTER_CHARGE_WORDS    = 2
FILTER_DISCHARGE_WORDS = 2
FILTER_TIMEOUT         = 256
FILTER_HOLD            = 600    # words watched after a failed trim, past a bracketing step
FILTER_WATCH           = 40     # words watched after a start, past a whole trim
FILTER_MANUAL_CODE     = 5
MANUAL_FILTER          = 0x20   # FILTER bit 5
PHASE_SLACK            = 4      # words from release to a phase's count, as the bench sees them

FILTER_PARAMETERS = {"FILTER_CHARGE_WORDS": FILTER_CHARGE_WORDS,
                     "FILTER_DISCHARGE_WORDS": FILTER_DISCHARGE_WORDS,
                     "FILTER_TIMEOUT": FILTER_TIMEOUT}
FILTER_TIMING = {"charge_words": FILTER_CHARGE_WORDS, "discharge_words": FILTER_DISCHARGE_WORDS}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "logic" if folder else Path("/tmp/logic/bench")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def link_figures(blocks_path):
    """Settling and latency of a Link built from the block figures, and the skip they need.

    Every simulation builds the logic with the RTL's own SKIP_WORDS, and the
    skip that the corner needs stands beside it.
    """
    from model.link import Blocks, Link

    link = Link(Blocks.from_json(Path(blocks_path).read_text()))
    figures = words.skip_figures(link.settle_words, link.latency_words, words.rtl_skip_words())
    return dict(figures, settle_words=link.settle_words, latency_words=link.latency_words)


def narrow_swing(blocks_path, codes=NARROW_CODES):
    """Transmitter swing at which the smaller sub-eye is codes high, by bisection."""
    from model.link import Blocks, Link

    blocks = Blocks.from_json(Path(blocks_path).read_text())

    def height(swing):
        levels = Link(blocks, swing=swing).sub_eye_levels()
        return min((top - bottom) / abs(getattr(blocks, f"step_{side}_v"))
                   for side, (top, bottom) in levels.items())

    low, high = 0.0, 1.0
    if height(high) < codes:
        raise BenchError(f"the sub-eye is under {codes} codes at full swing")
    for _ in range(7):
        middle = (low + high) / 2
        if height(middle) < codes:
            low = middle
        else:
            high = middle
    return high, height(high)


def simulate(blocks_path, folder, jobs, name, parameters):
    """Runs jobs in one Icarus simulation of the logic and returns their results.

    blocks_path may be None when no job trains on the model.
    """
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog and vvp must be on PATH")
    folder = Path(folder).resolve()
    build = folder / f"{name}_build"
    jobs_file = folder / f"{name}_jobs.json"
    results_file = folder / f"{name}_results.json"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [dict(job, filter=FILTER_TIMING) for job in jobs]
    jobs_file.write_text(json.dumps(jobs, indent=1))
    results_file.unlink(missing_ok=True)
    parameters = dict(FILTER_PARAMETERS, **parameters)

    runner = get_runner("icarus")
    environment = {"LOGIC_JOBS": str(jobs_file), "LOGIC_RESULTS": str(results_file)}
    if blocks_path is not None:
        environment["LOGIC_BLOCKS"] = str(Path(blocks_path).resolve())
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, always=True,
                     parameters=parameters, timescale=("1ps", "1ps"),
                     log_file=folder / f"{name}_build.log")
        xml = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build,
                          test_dir=folder, extra_env=environment, seed=1,
                          results_xml=f"{name}_results.xml", log_file=folder / f"{name}_sim.log")
        tests, failed = get_results(Path(xml))
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the {name} simulation failed ({error}); see {folder}/{name}_*.log")
    if tests != 1 or failed:
        raise BenchError(f"the {name} simulation's test did not pass; see {folder}/{name}_sim.log")
    if not results_file.is_file():
        raise BenchError(f"the {name} simulation wrote no results")
    results = json.loads(results_file.read_text())
    if len(results) != len(jobs):
        raise BenchError(f"the {name} simulation finished {len(results)} of {len(jobs)} jobs")
    check_built_skip(results, name)
    return results


def check_built_skip(results, name):
    """Stops the bench unless every job ran on the SKIP_WORDS read from the RTL."""
    built = {result.get("skip_words") for result in results}
    if built != {words.rtl_skip_words()}:
        raise BenchError(f"the {name} simulation built SKIP_WORDS {sorted(built, key=str)}, "
                         f"not the {words.rtl_skip_words()} read from the RTL")


def training_job(name, skip, seed=1, swing=1.0, stuck=None, monitor_phase=0, reset_at=None,
                 density=False, check_order=False, filter_decisions=None,
                 filter_stuck=None, hold=None):
    """One training run; check_order compares word[63:0] with the bits sent, every word.

    The replica follows the blocks' table unless filter_decisions is given,
    and hold keeps the bench watching the codes that many words after the end.
    """
    return {"kind": "training", "name": name, "seed": seed, "swing": swing, "stuck": stuck,
            "monitor_phase": monitor_phase, "reset_at": reset_at, "density": density,
            "window": WINDOW, "skip": skip, "limit": LIMIT, "check_order": check_order,
            "filter_decisions": filter_decisions, "filter_stuck": filter_stuck, "hold": hold}


def train(blocks_json_path, folder, seed=1, swing=1.0, stuck=None, monitor_phase=0):
    """Trains the logic once on the model of the block figures and returns its result.

    The result holds the trained codes, the status flags, training_words and
    training_us from the logic's own count, the mark densities and errored
    words that the logic counts over its free-running window after training,
    the words whose word[63:0] differed from the bits sent, the model's
    sub-eye centres, the trace of both codes as [word, upper, lower] at each
    change, words counted from reset release, and the filter bank's code and
    flags from the replica's table in the blocks.
    """
    figures = link_figures(blocks_json_path)
    job = training_job("train", figures["skip_words"], seed, swing, stuck, monitor_phase,
                       density=True, check_order=True)
    result = simulate(blocks_json_path, folder, [job], "train", {})[0]
    status = result["status"]
    return {
        "done": status["done"], "fail": status["fail"],
        "rail_upper": status["rail_upper"], "rail_lower": status["rail_lower"],
        "timeout_bracket": status["timeout_bracket"], "timeout_centre": status["timeout_centre"],
        "code_upper": result["code_upper"], "code_lower": result["code_lower"],
        "centre_upper": result["centre"]["upper"], "centre_lower": result["centre"]["lower"],
        "training_words": result["training_words"],
        "training_us": words.training_us(result["training_words"]),
        "upper_density_pct": 100 * result["marks_upper"] / WINDOW,
        "lower_density_pct": 100 * result["marks_lower"] / WINDOW,
        "window_errors": result["errors"],
        "order_errors": result["order_errors"],
        "minus_zero": result["minus_zero"],
        "skip_words": figures["skip_words"],
        "skip_needed_words": figures["skip_needed_words"],
        "skip_spare_words": figures["skip_spare_words"],
        "trace": result["trace"],
        "filter_code": result["filter"]["register"]["code"],
        "filter_rail": result["filter"]["register"]["rail"],
        "filter_timeout": result["filter"]["register"]["timeout"],
    }


def train_filter(decisions, folder):
    """Runs the filter trim from reset release on a replica with these 32 decisions.

    Returns the code in use and the rail and time-out flags from the FILTER
    register, and the words from release to the edge that ends the trim.
    """
    try:
        table = words.filter_table(decisions)
    except ValueError as error:
        raise BenchError(str(error)) from None
    job = {"kind": "filter", "name": "filter", "filter_decisions": list(table),
           "limit": 2 * FILTER_TIMEOUT}
    result = simulate(None, folder, [job], "filter", {})[0]
    if result["words"] is None:
        raise BenchError(f"the filter trim did not end within {job['limit']} words")
    register = result["filter"]["register"]
    return {"code": register["code"], "rail": register["rail"], "timeout": register["timeout"],
            "words": result["words"]}


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def worst_code_error(results):
    """Largest distance in codes of a trained code from the model's sub-eye centre."""
    return max(abs(result[f"code_{side}"] - result["centre"][side])
               for result in results for side in ("upper", "lower"))


def common_misses(result):
    misses = []
    if result["order_errors"]:
        misses.append(f"{result['order_errors']} words on word[63:0] differ from those sent")
    if result["minus_zero"]:
        misses.append(f"minus zero driven on {result['minus_zero']} words")
    return misses


def trained_misses(result):
    """Reasons a training job that must succeed did not."""
    misses = common_misses(result)
    status = result["status"]
    if not status["done"] or status["fail"] or result["bench_words"] is None:
        misses.append(f"ended with done {int(status['done'])}, fail {int(status['fail'])}")
    for side in ("upper", "lower"):
        error = result[f"code_{side}"] - result["centre"][side]
        if abs(error) > TOLERANCE:
            misses.append(f"{side} code {result[f'code_{side}']} is {error:+.2f} codes "
                          f"from the centre {result['centre'][side]:.2f}")
    pins = [words.from_sign_magnitude(value) for value in result["pins"] if value != 0x80]
    if pins != [result["code_upper"], result["code_lower"]]:
        misses.append(f"code pins {result['pins']} differ from the code registers")
    if result["bench_words"] is not None and abs(result["training_words"] - result["bench_words"]) > 4:
        misses.append(f"training_words {result['training_words']} against "
                      f"{result['bench_words']} words counted by the bench")
    return misses


def failed_misses(result, rail=None, timeout=None):
    """Reasons a training job that must fail did not fail as it should."""
    misses = common_misses(result)
    status = result["status"]
    if status["done"] or not status["fail"] or result["bench_words"] is None:
        misses.append(f"ended with done {int(status['done'])}, fail {int(status['fail'])}")
    if rail is not None and not any(status[f"rail_{side}"] for side in rail):
        misses.append("no rail flag of " + " or ".join(rail))
    if timeout is not None and not status[f"timeout_{timeout}"]:
        misses.append(f"no {timeout} time-out flag")
    return misses


def centre_timeout_misses(result):
    """Reasons the centring time-out case did not fail on its time-out.

    Bracketing changes the codes once a step, so the trace's entry after its
    steps is the first centring code, and the fail must come the time-out's
    words later.
    """
    misses = failed_misses(result, timeout="centre")
    status = result["status"]
    flags = [name for name in ("rail_upper", "rail_lower", "timeout_bracket") if status[name]]
    if flags:
        misses.append(f"flags {', '.join(flags)} set as well")
    trace = result["trace"]
    if len(trace) <= BRACKET_STEPS:
        misses.append(f"the codes changed {len(trace) - 1} times, so centring never began")
    elif result["bench_words"] is not None:
        centring = result["bench_words"] - trace[BRACKET_STEPS][0]
        if abs(centring - CENTRE_TIMEOUT) > 4:
            misses.append(f"failed {centring} words into centring, not at the time-out "
                          f"of {CENTRE_TIMEOUT}")
    return misses


def trim_end(result):
    """Word after release that took the last decision of the job's first trim, or None."""
    trials = result["filter"]["trials"]
    if len(trials) < words.FILTER_BITS:
        return None
    return trials[words.FILTER_BITS - 1][0] + 1


def filter_misses(result, trims=1):
    """Reasons a job's trims did not search its table as the search does, trims times over."""
    found = result["filter"]
    table = found["table"]
    expected = words.filter_search(table)
    register = found["register"]
    misses = list(found["misses"])
    trials = [tuple(trial[1:]) for trial in found["trials"]]
    if trials != words.filter_trials(table) * trims:
        misses.append(f"trials (code, decision) {trials} differ from the search's "
                      f"{words.filter_trials(table)}, {trims} times")
    if register["code"] != expected:
        misses.append(f"filter code {register['code']}, not the search's {expected}")
    if found["pin"] != register["code"]:
        misses.append(f"filter_code pins {found['pin']} differ from the register's "
                      f"{register['code']}")
    if register["rail"] != words.filter_rail(expected):
        misses.append(f"rail flag {int(register['rail'])} at code {expected}")
    if register["timeout"] or result["status"].get("timeout_filter"):
        misses.append("filter time-out flag set")
    if register["manual"]:
        misses.append("manual filter code enabled")
    return misses


def filter_stuck_misses(result):
    """Reasons the stuck comparator's case did not fail on the trim's time-out alone."""
    misses = failed_misses(result, timeout="filter")
    status = result["status"]
    register = result["filter"]["register"]
    flags = [name for name in ("rail_upper", "rail_lower", "timeout_bracket", "timeout_centre")
             if status[name]]
    if flags:
        misses.append(f"flags {', '.join(flags)} set as well")
    if not register["timeout"]:
        misses.append("no time-out flag in FILTER")
    if result["filter"]["trials"]:
        misses.append(f"{len(result['filter']['trials'])} charges with the comparator high")
    misses += result["filter"]["misses"]
    if len(result["trace"]) != 1:
        misses.append(f"the threshold codes changed {len(result['trace']) - 1} times, "
                      "so bracketing ran")
    words_after = result["bench_words"]
    if words_after is not None and abs(words_after - FILTER_TIMEOUT) > PHASE_SLACK:
        misses.append(f"failed {result['bench_words']} words after release, not at the "
                      f"time-out of {FILTER_TIMEOUT}")
    return misses


def filter_register_misses(result):
    """Reasons the manual bank code did not behave through FILTER."""
    table = result["filter"]["table"]
    expected = words.filter_search(table)
    rail = 0x40 if words.filter_rail(expected) else 0
    manual = MANUAL_FILTER | FILTER_MANUAL_CODE
    misses = list(result["filter"]["misses"])
    if result["trim_words"] is None:
        misses.append("the trim after reset did not end")
    if result["trimmed"]["value"] != expected | rail:
        misses.append(f"FILTER read {result['trimmed']['value']:#x} after the trim, "
                      f"not {expected | rail:#x}")
    if result["manual_pin"] != FILTER_MANUAL_CODE:
        misses.append(f"manual code {FILTER_MANUAL_CODE} drove {result['manual_pin']}")
    if result["manual"]["value"] != manual | rail:
        misses.append(f"FILTER read {result['manual']['value']:#x} in manual, "
                      f"not {manual | rail:#x}")
    if result["skipped_trials"] or result["skipped_pin"] != FILTER_MANUAL_CODE:
        misses.append(f"a start in manual ran {result['skipped_trials']} trials and left code "
                      f"{result['skipped_pin']}")
    status = result["skipped_status"]
    if not status["busy"] or status["fail"] or status["timeout_filter"]:
        misses.append(f"a start in manual left busy {int(status['busy'])}, fail "
                      f"{int(status['fail'])}, filter time-out {int(status['timeout_filter'])}")
    if result["released_pin"] != expected or result["released"]["value"] != expected:
        misses.append(f"clearing the manual enable left code {result['released_pin']}, FILTER "
                      f"{result['released']['value']:#x}, not {expected:#x}")
    if result["restarted_trials"] != words.FILTER_BITS \
            or result["restarted"]["value"] != expected | rail:
        misses.append(f"a start after manual ran {result['restarted_trials']} trials to FILTER "
                      f"{result['restarted']['value']:#x}")
    return misses


def register_misses(result):
    misses = []
    if not result["busy_after_reset"]:
        misses.append("not busy after reset")
    if result["manual_pins"] != [0x85, 0x00]:
        misses.append(f"manual codes 0x85, 0x80 drove {result['manual_pins']}, not 0x85, 0x00")
    if result["manual_status"]["busy"]:
        misses.append("busy in manual mode")
    if any(result["unused"]):
        misses.append(f"unused addresses read {result['unused']}")
    if result["kept"] != [0x2, 0x85, 0x80, 0x00]:
        misses.append(f"writes to unused addresses left {result['kept']}")
    if result["zero_errors"] != WINDOW:
        misses.append(f"an all-zero word counted {result['zero_errors']} errors in {WINDOW} words")
    if result["loopback_errors"] != 0:
        misses.append(f"the generator's pattern counted {result['loopback_errors']} errors")
    if not result["restart_status"]["busy"] or result["restart_status"]["done"]:
        misses.append("start did not restart training")
    if result["minus_zero"]:
        misses.append("minus zero driven")
    return misses


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def blocks_file(folder, blocks_path):
    """The corner's block figures as JSON in the run folder, from the model's block runs."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "blocks.json"
    if blocks_path is not None:
        text = Path(blocks_path).read_text()
    else:
        from homshift.blocks import measure
        env = spice.corner()
        text = measure(env, env["netlist"], folder / "blocks", train_filter).to_json()
    target.write_text(text)
    return target


def main():
    parser = argparse.ArgumentParser(description="Training logic against the bit-by-bit model")
    parser.add_argument("--blocks", help="block figures as JSON in place of the block runs, "
                                         "while the model's runs are not at hand")
    arguments = parser.parse_args()

    folder = run_folder()
    blocks_path = blocks_file(folder, arguments.blocks)
    figures = link_figures(blocks_path)
    skip = figures["skip_words"]
    swing, narrow_codes = narrow_swing(blocks_path)
    table = list(json.loads(Path(blocks_path).read_text())["filter_decisions"])

    cases = {}
    jobs = [training_job("typical", skip, seed, density=(seed == 1), check_order=(seed == 1))
            for seed in SEEDS]
    jobs += [training_job("transmitter_off", skip, swing=0.0)]
    jobs += [training_job(f"stuck_{side}_{value}", skip, stuck={side: value})
             for stuck in STUCK for side, value in stuck.items()]
    jobs += [training_job("reset", skip, seed=3, reset_at=RESET_AT, check_order=True)]
    jobs += [training_job(f"monitor_phase_{phase}", skip, seed=4, monitor_phase=phase)
             for phase in MONITOR_PHASES]
    jobs += [training_job("narrow", skip, seed=5, swing=swing)]
    jobs += [training_job("filter_stuck", skip, seed=6, filter_stuck=1, hold=FILTER_HOLD)]
    jobs += [training_job("filter_rail", skip, seed=7, filter_decisions=[0] * words.FILTER_CODES)]
    jobs += [{"kind": "registers", "name": "registers", "window": WINDOW, "skip": skip,
              "filter_decisions": table}]
    jobs += [{"kind": "filter_registers", "name": "filter_registers", "filter_decisions": table,
              "manual_code": FILTER_MANUAL_CODE, "watch": FILTER_WATCH, "limit": LIMIT}]
    results = simulate(blocks_path, folder, jobs, "cases", {})
    timeout = simulate(blocks_path, folder, [{"kind": "timeout", "name": "timeout", "limit": LIMIT,
                                              "filter_decisions": table}],
                       "timeout", {"BRACKET_TIMEOUT": TIMEOUT_WORDS})[0]
    centre_timeout = simulate(blocks_path, folder, [training_job("timeout_centre", skip)],
                              "timeout_centre", {"CENTRE_TIMEOUT": CENTRE_TIMEOUT})[0]
    by_name = {result["name"]: result for result in results}

    # training over the noise seeds
    typical = [result for result in results if result["name"] == "typical"]
    misses = []
    for seed, result in zip(SEEDS, typical):
        misses += [f"seed {seed}: {miss}" for miss in trained_misses(result)]
    first = typical[0]
    if first["errors"] != 0:
        misses.append(f"seed 1: {first['errors']} errored words in {WINDOW} at the trained codes")
    cases["training_typical"] = misses

    cases["transmitter_off"] = failed_misses(by_name["transmitter_off"], rail=("upper", "lower"))
    for stuck in STUCK:
        for side, value in stuck.items():
            cases[f"stuck_{side}_{value}"] = failed_misses(by_name[f"stuck_{side}_{value}"], rail=(side,))

    reset = by_name["reset"]
    cases["reset_mid_training"] = trained_misses(reset)
    if not reset["reset_clean"]:
        cases["reset_mid_training"].append("done, fail or a code not cleared during reset")
    if reset["reset_state"] != {"done": 0, "fail": 0}:
        cases["reset_mid_training"].append(f"training had ended before the reset: {reset['reset_state']}")

    misses = []
    for phase in MONITOR_PHASES:
        misses += [f"phase {phase}: {miss}" for miss in trained_misses(by_name[f"monitor_phase_{phase}"])]
    cases["monitor_phase"] = misses

    cases["narrow_subeye"] = trained_misses(by_name["narrow"])
    # bracketing's time-out counts from the end of the trim
    cases["timeout"] = failed_misses(timeout, timeout="bracket")
    trimmed = trim_end(timeout)
    if trimmed is None:
        cases["timeout"].append("the trim before bracketing did not end")
    elif timeout["bench_words"] is not None \
            and abs(timeout["bench_words"] - trimmed - TIMEOUT_WORDS) > PHASE_SLACK:
        cases["timeout"].append(f"failed {timeout['bench_words'] - trimmed} words after the "
                                f"trim, not at the time-out of {TIMEOUT_WORDS}")
    cases["timeout_centre"] = centre_timeout_misses(centre_timeout)
    cases["registers"] = register_misses(by_name["registers"])

    # filter trim: every job that trains, the stuck comparator, the rail, FILTER
    misses = []
    trimmed_jobs = [result for result in results + [timeout, centre_timeout]
                    if result["name"] not in ("filter_stuck", "filter_registers", "registers")]
    for result in trimmed_jobs:
        trims = 2 if result["name"] == "reset" else 1
        misses += [f"{result['name']}: {miss}" for miss in filter_misses(result, trims)]
    misses += [f"filter_stuck: {miss}" for miss in filter_stuck_misses(by_name["filter_stuck"])]
    rail = by_name["filter_rail"]
    misses += [f"filter_rail: {miss}" for miss in trained_misses(rail)]
    misses += [f"filter_registers: {miss}"
               for miss in filter_register_misses(by_name["filter_registers"])]
    alone = train_filter(table, folder / "filter")
    if alone["code"] != words.filter_search(table) or alone["timeout"]:
        misses.append(f"train_filter: code {alone['code']}, time-out {int(alone['timeout'])} "
                      f"on the blocks' table")
    if alone["words"] != by_name["filter_registers"]["trim_words"]:
        misses.append(f"train_filter: {alone['words']} words against "
                      f"{by_name['filter_registers']['trim_words']} in the register case")
    cases["filter"] = misses

    # report
    failures = sum(len(misses) for misses in cases.values())
    for name, misses in cases.items():
        print(f"case_{name} = {len(misses)}")
        for miss in misses:
            print(f"{name}: {miss}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"training_words = {first['training_words']}")
    print(f"training_us = {words.training_us(first['training_words']):.2f}")
    print(f"code_error_max = {worst_code_error(typical):.2f}")
    print(f"upper_density_pct = {100 * first['marks_upper'] / WINDOW:.2f}")
    print(f"lower_density_pct = {100 * first['marks_lower'] / WINDOW:.2f}")
    print(f"narrow_swing = {swing:.4f}")
    print(f"narrow_subeye_codes = {narrow_codes:.2f}")
    print(f"off_words = {by_name['transmitter_off']['training_words']}")
    print(f"settle_words = {figures['settle_words']:.4f}")
    print(f"latency_words = {figures['latency_words']:.4f}")
    print(f"skip_words = {skip}")
    print(f"skip_needed_words = {figures['skip_needed_words']}")
    print(f"skip_spare_words = {figures['skip_spare_words']}")
    print(f"filter_code = {alone['code']}")
    print(f"filter_words = {alone['words']}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.main(main)
