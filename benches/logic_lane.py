# ===========================================================================
# logic_lane.py            cocotb jobs of the logic bench on the model
# ===========================================================================
# Runs inside the simulator. The bench passes its jobs, the block figures
# and the results file through LOGIC_JOBS, LOGIC_BLOCKS and LOGIC_RESULTS.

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
UNUSED         = range(0xA, 0x10)

START    = 0x1
MANUAL   = 0x2
LOOPBACK = 0x4

STATUS_BITS = ("done", "busy", "fail", "rail_upper", "rail_lower",
               "timeout_bracket", "timeout_centre")


def status_flags(value):
    return {name: bool(value >> index & 1) for index, name in enumerate(STATUS_BITS)}


# ---------------------------------------------------------------------------
# Lane and logic, one word a step
# ---------------------------------------------------------------------------

class Lane:
    def __init__(self, dut):
        self.dut = dut
        self.link = None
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
            clean &= self.dut.pins.value.to_unsigned() == 0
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


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------

async def training(lane, blocks, job):
    from model.link import Link

    link = Link(blocks, seed=job["seed"], swing=job["swing"], stuck=job.get("stuck"),
                monitor_phase=job["monitor_phase"])
    lane.link = link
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


async def timeout(lane, job):
    """Training with no lane behind d and a bracketing time-out shorter than bracketing."""
    lane.link = None
    lane.check_order = True
    lane.order_errors = lane.minus_zero = 0
    result = {"name": job["name"]}
    await lane.reset()
    result["bench_words"] = await lane.finish(job["limit"])
    result["status"] = status_flags(await lane.read(STATUS))
    result["order_errors"] = lane.order_errors
    result["minus_zero"] = lane.minus_zero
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
    await RisingEdge(dut.clk)
    await Timer(ALIGN_PS, unit="ps")

    lane = Lane(dut)
    results = []
    for job in jobs:
        if job["kind"] == "training":
            results.append(await training(lane, blocks, job))
        elif job["kind"] == "timeout":
            results.append(await timeout(lane, job))
        else:
            results.append(await registers(lane, job))
        results_file.write_text(json.dumps(results, indent=1))
