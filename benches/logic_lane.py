# ===========================================================================
# logic_lane.py            cocotb jobs of the logic bench on the model
# ===========================================================================
# Runs inside the simulator. The bench passes its jobs, the block figures
# and the results file through LOGIC_JOBS, LOGIC_BLOCKS and LOGIC_RESULTS.
# LOGIC_BLOCKS may be absent when no job trains on the model.

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import logic_words as words  # noqa: E402

WORD_PS       = 6400
ALIGN_PS      = 500     # the bench acts half a nanosecond after each rising edge
RESET_WORDS   = 3
RELEASE_WORDS = 4       # reset synchroniser and word register refilled

# ---------------------------------------------------------------------------
# Register map
# ---------------------------------------------------------------------------

CONTROL        = 0x0
MANUAL_UPPER   = 0x1
MANUAL_LOWER   = 0x2
STATUS         = 0x3
CODE_UPPER     = 0x4
CODE_LOWER     = 0x5
ERRORS         = 0x6
MARKS_UPPER    = 0x7
MARKS_LOWER    = 0x8
TRAINING_WORDS = 0x9
FILTER         = 0xA
UNUSED         = range(0xB, 0x10)

START    = 0x1
MANUAL   = 0x2
LOOPBACK = 0x4

MANUAL_FILTER = 0x20

STATUS_BITS = ("done", "busy", "fail", "rail_upper", "rail_lower",
               "timeout_bracket", "timeout_centre", "timeout_filter")


def status_flags(value):
    return {name: bool(value >> index & 1) for index, name in enumerate(STATUS_BITS)}


def filter_register(value):
    return {"code": value & 0x1F, "manual": bool(value >> 5 & 1), "rail": bool(value >> 6 & 1),
            "timeout": bool(value >> 7 & 1), "value": value}


# ---------------------------------------------------------------------------
# Filter replica
# ---------------------------------------------------------------------------

class Replica:
    """The RC replica's comparator, strobed on every rising edge of the word clock.

    A strobe exactly charge_words after filter_run rose gives the table's
    decision at the code in use, and one with filter_run low for a whole word
    gives 0. A strobe earlier in the charge gives 0 and a later one 1, as an
    RC still charging would, so a logic that reads the wrong strobe ends on
    the wrong code. filter_run must stay high through the edge that reads the
    decision, one word more. The bench calls strobe a little after each edge,
    which is when the comparator's output changes.
    """

    def __init__(self, decisions, charge_words, discharge_words, stuck=None):
        self.table = words.filter_table(decisions)
        self.charge_words = charge_words
        self.discharge_words = discharge_words
        self.stuck = stuck
        self.run = 0
        self.code = None
        self.high = 0
        self.low = 0
        self.output = 0
        self.trials = []
        self.misses = []

    def strobe(self, word, run, code):
        """Comparator output after the edge of this word, from filter_run and the code before it."""
        if self.run:
            self.high, self.low = self.high + 1, 0
        else:
            self.high, self.low = 0, self.low + 1

        charged = self.run and self.high == self.charge_words
        if self.stuck is not None:
            output = self.stuck
        elif charged:
            output = self.table[self.code]
        else:
            output = int(self.run and self.high > self.charge_words)
        if charged:
            self.trials.append([word, self.code, output])

        # contract of the logic side
        if run and not self.run:
            if self.low < self.discharge_words:
                self.misses.append(f"word {word}: charge after {self.low} low words")
            if self.output:
                self.misses.append(f"word {word}: charge with the comparator still high")
        if self.run and not run and self.high != self.charge_words + 1:
            self.misses.append(f"word {word}: filter_run high for {self.high} words")
        if self.code is not None and code != self.code and (run or self.run):
            self.misses.append(f"word {word}: code {self.code} to {code} with filter_run high")

        self.run, self.code, self.output = run, code, output
        return output


# ---------------------------------------------------------------------------
# Lane and logic, one word a step
# ---------------------------------------------------------------------------

class Lane:
    def __init__(self, dut):
        self.dut = dut
        self.link = None
        self.replica = None
        self.words = 0
        self.released = None
        self.previous = None
        self.pins = 0
        self.tick = Timer(WORD_PS, unit="ps")
        self.check_order = True
        self.order_errors = 0
        self.minus_zero = 0
        self.trace = []

    @property
    def done(self):
        return bool(self.pins >> 17 & 1)

    @property
    def fail(self):
        return bool(self.pins >> 16 & 1)

    @property
    def filter_code(self):
        return self.pins >> 18 & 0x1F

    @property
    def filter_run(self):
        return self.pins >> 23 & 1

    def codes(self):
        codes = []
        for value in (self.pins >> 8 & 0xFF, self.pins & 0xFF):
            if value == 0x80:
                self.minus_zero += 1
                value = 0
            codes.append(words.from_sign_magnitude(value))
        return codes

    def running(self):
        return self.released is not None and self.words - self.released >= RELEASE_WORDS

    async def step(self):
        dut = self.dut
        self.pins = dut.pins.value.to_unsigned()
        upper, lower = self.codes()
        if self.released is not None and (not self.trace or self.trace[-1][1:] != [upper, lower]):
            self.trace.append([self.words - self.released, upper, lower])
        if self.check_order and self.running() and dut.word.value.to_unsigned() != self.previous:
            self.order_errors += 1
        if self.replica is not None:
            word = self.words - self.released if self.released is not None else None
            dut.filter_high.value = self.replica.strobe(word, self.filter_run, self.filter_code)

        if self.link is None:
            bits, monitor_upper, monitor_lower = [0] * words.WORD_BITS, 0, 0
        else:
            bits, monitor_upper, monitor_lower = self.link.word(upper, lower)
        dut.drive.value = (int(monitor_lower) << 65 | int(monitor_upper) << 64
                           | words.halves(bits))
        if self.check_order:
            self.previous = words.word_value(bits)

        await self.tick
        self.words += 1

    async def steps(self, count):
        for _ in range(count):
            await self.step()

    async def reset(self, count=RESET_WORDS):
        self.dut.rst_n.value = 0
        self.released = None
        clean = True
        for _ in range(count):
            await self.step()
            clean &= self.dut.pins.value.to_unsigned() & 0x83FFFF == 0
        self.dut.rst_n.value = 1
        self.released = self.words
        return clean

    async def read(self, address):
        self.dut.addr.value = address
        self.dut.write.value = 0
        await self.step()
        return self.dut.rdata.value.to_unsigned()

    async def write(self, address, value):
        self.dut.addr.value = address
        self.dut.wdata.value = value
        self.dut.write.value = 1
        await self.step()
        self.dut.write.value = 0

    async def finish(self, limit):
        """Words until done or fail, at most limit after the last release."""
        while True:
            await self.step()
            if self.done or self.fail:
                return self.words - self.released - 1
            if self.words - self.released >= limit:
                return None

    async def trimmed(self, limit):
        """Words from the last release to the edge that takes the search's last decision.

        That edge follows the strobe of the fifth trial. A time-out ends the
        trim with fail instead, and None is returned for either after limit.
        """
        first = len(self.replica.trials)
        while len(self.replica.trials) < first + words.FILTER_BITS:
            await self.step()
            if self.fail:
                return None
            if self.words - self.released >= limit:
                return None
        await self.step()
        return self.replica.trials[-1][0] + 1

    def attach(self, job):
        """A fresh replica on the job's table, its comparator stuck if the job says so."""
        timing = job["filter"]
        self.replica = Replica(job["filter_decisions"], timing["charge_words"],
                               timing["discharge_words"], job.get("filter_stuck"))

    def filter_result(self):
        return {"pin": self.filter_code, "trials": self.replica.trials,
                "misses": self.replica.misses, "table": list(self.replica.table)}


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------

async def training(lane, blocks, job):
    from model.link import Link

    link = Link(blocks, seed=job["seed"], swing=job["swing"], stuck=job.get("stuck"),
                monitor_phase=job["monitor_phase"])
    lane.link = link
    if job.get("filter_decisions") is None:
        job = dict(job, filter_decisions=blocks.filter_decisions)
    lane.attach(job)
    lane.check_order = job["check_order"]
    lane.order_errors = lane.minus_zero = 0
    result = {"name": job["name"], "centre": link.centre_codes()}

    await lane.reset()
    lane.trace = []
    if job.get("reset_at") is not None:
        await lane.steps(job["reset_at"])
        result["reset_state"] = {"done": int(lane.done), "fail": int(lane.fail)}
        result["reset_clean"] = await lane.reset()

    bench_words = await lane.finish(job["limit"])
    result["bench_words"] = bench_words
    result["done_pin"] = int(lane.done)
    result["fail_pin"] = int(lane.fail)
    result["pins"] = [lane.pins >> 8 & 0xFF, lane.pins & 0xFF]
    result["trace"] = lane.trace

    result["status"] = status_flags(await lane.read(STATUS))
    result["code_upper"] = words.from_sign_magnitude(await lane.read(CODE_UPPER))
    result["code_lower"] = words.from_sign_magnitude(await lane.read(CODE_LOWER))
    result["training_words"] = await lane.read(TRAINING_WORDS)
    result["filter"] = dict(lane.filter_result(), register=filter_register(await lane.read(FILTER)))

    # a failed trim must leave the thresholds where reset put them
    if job.get("hold"):
        await lane.steps(job["hold"])
        result["trace"] = lane.trace

    # one whole window of the free-running counters at the final codes
    if job.get("density"):
        await lane.steps(job["window"] + job["skip"] + 4)
        result["marks_upper"] = await lane.read(MARKS_UPPER)
        result["marks_lower"] = await lane.read(MARKS_LOWER)
        result["errors"] = await lane.read(ERRORS)

    result["order_errors"] = lane.order_errors
    result["minus_zero"] = lane.minus_zero
    result["words"] = lane.words
    return result


async def registers(lane, job):
    """Register port, manual codes and the checker's loopback, with no lane behind d."""
    lane.link = None
    lane.attach(job)
    lane.check_order = True
    lane.order_errors = lane.minus_zero = 0
    result = {"name": job["name"]}
    await lane.reset()
    await lane.steps(2)
    result["busy_after_reset"] = status_flags(await lane.read(STATUS))["busy"]

    await lane.write(MANUAL_UPPER, 0x85)
    await lane.write(MANUAL_LOWER, 0x80)
    await lane.write(CONTROL, MANUAL)
    await lane.steps(3)
    result["manual_pins"] = [lane.pins >> 8 & 0xFF, lane.pins & 0xFF]
    result["manual_status"] = status_flags(await lane.read(STATUS))

    for address in UNUSED:
        await lane.write(address, 0xFFFF)
    result["unused"] = [await lane.read(address) for address in UNUSED]
    result["kept"] = [await lane.read(CONTROL), await lane.read(MANUAL_UPPER),
                      await lane.read(MANUAL_LOWER), await lane.read(CODE_LOWER)]

    # an all-zero word is an error every word; the generator's pattern never is
    await lane.steps(job["window"] + job["skip"] + 4)
    result["zero_errors"] = await lane.read(ERRORS)
    await lane.write(CONTROL, MANUAL | LOOPBACK)
    await lane.steps(2 * (job["window"] + job["skip"]) + 4)
    result["loopback_errors"] = await lane.read(ERRORS)

    await lane.write(CONTROL, START)
    await lane.steps(2)
    result["restart_status"] = status_flags(await lane.read(STATUS))
    result["minus_zero"] = lane.minus_zero
    return result


async def without_lane(lane, job, check_order):
    """Reset with no lane behind d and a fresh replica on the job's table."""
    lane.link = None
    lane.attach(job)
    lane.check_order = check_order
    await lane.reset()


async def timeout(lane, job):
    """Training with no lane behind d and a bracketing time-out shorter than bracketing."""
    lane.order_errors = lane.minus_zero = 0
    await without_lane(lane, job, check_order=True)
    result = {"name": job["name"]}
    result["bench_words"] = await lane.finish(job["limit"])
    result["status"] = status_flags(await lane.read(STATUS))
    result["filter"] = dict(lane.filter_result(), register=filter_register(await lane.read(FILTER)))
    result["order_errors"] = lane.order_errors
    result["minus_zero"] = lane.minus_zero
    return result


async def filter_trim(lane, job):
    """The trim alone from reset release, with no lane behind d."""
    await without_lane(lane, job, check_order=False)
    result = {"name": job["name"]}
    result["words"] = await lane.trimmed(job["limit"])
    result["fail_pin"] = int(lane.fail)
    if result["words"] is None and lane.fail:
        result["words"] = lane.words - lane.released - 1
    result["filter"] = dict(lane.filter_result(), register=filter_register(await lane.read(FILTER)))
    result["status"] = status_flags(await lane.read(STATUS))
    return result


async def filter_registers(lane, job):
    """Manual bank code through FILTER, and the search it skips."""
    await without_lane(lane, job, check_order=False)
    result = {"name": job["name"]}
    result["trim_words"] = await lane.trimmed(job["limit"])
    result["trimmed"] = filter_register(await lane.read(FILTER))

    # Bits above the manual enable are not stored. The bank code's register
    # puts a manual code on the pins one word after its write.
    code = job["manual_code"]
    await lane.write(FILTER, 0xFFC0 | MANUAL_FILTER | code)
    await lane.steps(2)
    result["manual_pin"] = lane.filter_code
    result["manual"] = filter_register(await lane.read(FILTER))

    # a start with the manual code enabled skips the search
    trials = len(lane.replica.trials)
    await lane.write(CONTROL, START)
    await lane.steps(job["watch"])
    result["skipped_trials"] = len(lane.replica.trials) - trials
    result["skipped_pin"] = lane.filter_code
    result["skipped_status"] = status_flags(await lane.read(STATUS))

    # the trained code returns once the manual enable is cleared
    await lane.write(FILTER, code)
    await lane.steps(2)
    result["released_pin"] = lane.filter_code
    result["released"] = filter_register(await lane.read(FILTER))

    # and a start runs the search again
    trials = len(lane.replica.trials)
    await lane.write(CONTROL, START)
    await lane.steps(job["watch"])
    result["restarted_trials"] = len(lane.replica.trials) - trials
    result["restarted"] = filter_register(await lane.read(FILTER))
    result["filter"] = lane.filter_result()
    return result


@cocotb.test()
async def logic_jobs(dut):
    jobs = json.loads(Path(os.environ["LOGIC_JOBS"]).read_text())
    results_file = Path(os.environ["LOGIC_RESULTS"])
    blocks = None
    if any(job["kind"] == "training" for job in jobs):
        from model.link import Blocks
        blocks = Blocks.from_json(Path(os.environ["LOGIC_BLOCKS"]).read_text())

    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.write.value = 0
    dut.drive.value = 0
    dut.filter_high.value = 0
    await RisingEdge(dut.clk)
    await Timer(ALIGN_PS, unit="ps")

    lane = Lane(dut)
    built = int(dut.dut.SKIP_WORDS.value)
    kinds = {"timeout": timeout, "registers": registers, "filter": filter_trim,
             "filter_registers": filter_registers}
    results = []
    for job in jobs:
        if job["kind"] == "training":
            results.append(await training(lane, blocks, job))
        else:
            results.append(await kinds[job["kind"]](lane, job))
        results[-1]["skip_words"] = built
        results_file.write_text(json.dumps(results, indent=1))
