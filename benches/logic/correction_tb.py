import json
import os
import random

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

PERIOD = 40000  # ps
# A decision register changes about 2.5 ns after the logic's clock edge in the transistor
# record at tt; the range leaves room for the slow corner.
SETTLE = (500, 6000)  # ps
STAGE_PINS = [(f"b{stage}p", f"b{stage}n") for stage in range(1, 7)]
FLASH_PINS = ["f1", "f2", "f3"]
DATA_PINS = [pin for pair in STAGE_PINS for pin in pair] + FLASH_PINS

# REGISTER GROUPS
# (stage, samples it lags the group's first stage) for the registers that change after
# each clock edge; the flash (stage 7) changes with stage 1
AFTER_RISE = [(1, 0), (3, 1), (5, 2), (7, 3)]
AFTER_FALL = [(2, 0), (4, 1), (6, 2)]
OUTPUT_CLOCKS = 4  # rising edges from the one after sampling to the output register's


def record(name, results):
    path = os.environ["CORRECTION_RESULTS"]
    try:
        with open(path) as handle:
            found = json.load(handle)
    except FileNotFoundError:
        found = {}
    found[name] = results
    with open(path, "w") as handle:
        json.dump(found, handle)


def unknown_bits(value):
    return sum(1 for bit in value.binstr if bit not in "01")


class Pipeline:
    """Stage bits of each sample, as the decision registers hold them."""

    def __init__(self, stimulus):
        self.decisions = stimulus["decisions"]
        self.flash = stimulus["flash"]
        self.codes = stimulus["codes"]

    def levels(self, stage, sample):
        inside = 0 <= sample < len(self.codes)
        if stage == 7:
            count = self.flash[sample] if inside else 0
            return {pin: int(count > position) for position, pin in enumerate(FLASH_PINS)}
        value = self.decisions[sample][stage - 1] if inside else 0
        positive, negative = STAGE_PINS[stage - 1]
        return {positive: int(value == 1), negative: int(value == -1)}


async def drive_after_edge(dut, pipeline, group, sample, rng):
    """Change each register of the group a little after the edge; returns the time taken (ps)."""
    changes = sorted((rng.randint(*SETTLE), stage, lag) for stage, lag in group)
    elapsed = 0
    for delay, stage, lag in changes:
        if delay > elapsed:
            await Timer(delay - elapsed, unit="ps")
            elapsed = delay
        for pin, level in pipeline.levels(stage, sample - lag).items():
            getattr(dut, pin).value = level
    return elapsed


async def half_clock(dut, level, count):
    dut.clk.value = level
    await Timer(PERIOD // 2, unit="ps")
    return count + unknown_bits(dut.d.value)


@cocotb.test()
async def reset_leaves_no_unknown(dut):
    """Reset asserted with the clock stopped and running, every data input unknown."""
    for pin in DATA_PINS:
        getattr(dut, pin).value = Logic("X")
    dut.clk.value = 0
    dut.rst.value = 0
    await Timer(PERIOD, unit="ps")

    # CLOCK STOPPED
    unknown, checks = 0, 0
    dut.rst.value = 1
    await Timer(1000, unit="ps")
    unknown += unknown_bits(dut.d.value)
    await Timer(2 * PERIOD, unit="ps")
    unknown += unknown_bits(dut.d.value)
    checks += 2

    # CLOCK RUNNING, RESET HELD
    for _ in range(4):
        unknown = await half_clock(dut, 1, unknown)
        unknown = await half_clock(dut, 0, unknown)
        checks += 2

    # RELEASED WITH UNKNOWN INPUTS
    # every register fills with X, which the next reset must clear
    dut.rst.value = 0
    for _ in range(6):
        await half_clock(dut, 1, 0)
        await half_clock(dut, 0, 0)
    before = unknown_bits(dut.d.value)

    # ASSERTED WHILE THE CLOCK RUNS
    dut.clk.value = 1
    await Timer(PERIOD // 4, unit="ps")
    dut.rst.value = 1
    await Timer(1000, unit="ps")
    unknown += unknown_bits(dut.d.value)
    await Timer(PERIOD // 4 - 1000, unit="ps")
    checks += 1
    for _ in range(3):
        unknown = await half_clock(dut, 0, unknown)
        unknown = await half_clock(dut, 1, unknown)
        checks += 2

    # CLOCK STOPPED AGAIN
    dut.clk.value = 0
    await Timer(2 * PERIOD, unit="ps")
    unknown += unknown_bits(dut.d.value)
    checks += 1

    dut._log.info("%d unknown output bits in %d checks after reset, %d before", unknown, checks, before)
    record("reset_leaves_no_unknown", {"unknown_bits": unknown, "checks": checks, "unknowns_before_reset": before})


@cocotb.test()
async def codes_match_model(dut):
    """Each code on d against the model's code of the same sample."""
    with open(os.environ["CORRECTION_STIMULUS"]) as handle:
        stimulus = json.load(handle)
    pipeline = Pipeline(stimulus)
    rng = random.Random(stimulus["seed"])
    samples = len(pipeline.codes)

    # power-down: clock stopped, reset held, registers low
    dut.clk.value = 0
    dut.rst.value = 1
    for pin in DATA_PINS:
        getattr(dut, pin).value = 0
    await Timer(3 * PERIOD, unit="ps")
    dut.rst.value = 0
    await Timer(PERIOD // 2, unit="ps")

    # Loop k holds the rising edge before sample k and the falling edge that takes it.
    checked, mismatched, examples = 0, 0, []
    for edge in range(samples + OUTPUT_CLOCKS + 1):
        dut.clk.value = 1
        elapsed = await drive_after_edge(dut, pipeline, AFTER_RISE, edge - 1, rng)
        await Timer(PERIOD // 4 - elapsed, unit="ps")
        sample = edge - 1 - OUTPUT_CLOCKS
        if 0 <= sample < samples:
            value = dut.d.value
            expected = pipeline.codes[sample]
            checked += 1
            if not value.is_resolvable or value.to_unsigned() != expected:
                mismatched += 1
                if len(examples) < 10:
                    examples.append({"sample": sample, "expected": expected, "read": value.binstr})
        await Timer(PERIOD // 4, unit="ps")

        dut.clk.value = 0
        elapsed = await drive_after_edge(dut, pipeline, AFTER_FALL, edge - 1, rng)
        await Timer(PERIOD // 2 - elapsed, unit="ps")

    dut._log.info("%d of %d codes differ from the model", mismatched, checked)
    record("codes_match_model", {"codes_checked": checked, "mismatches": mismatched, "examples": examples})
