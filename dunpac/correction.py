"""Delay alignment and overlap-add of the stage decisions into 8-bit codes.

Stage k of six resolves sample n half a clock after stage k - 1 and registers its decision
at the DAC deadline of its amplify phase. Its register then holds until the same deadline a
clock later, so the decision of sample n is read a quarter clock after stage k's own
latching instant, t_n + k T/2 + T/4, where t_n is the instant the sample-and-hold samples.
The flash latches at t_n + 7 T/2.

This is the reference for the correction logic, whose output register puts the code of
sample n on D[7:0] at the rising clock edge t_n + 9 T/2. D is read a quarter clock later.
"""

from dataclasses import dataclass

import numpy as np

from .records import RecordError, falling_edges, logic_level, value_at

STAGES = 6
FLASH_COMPARATORS = 3
OUTPUT_BITS = 8
OUTPUT_LATENCY = 4.5  # clocks from the sampling instant to the output register's edge
OUTPUT_READ = OUTPUT_LATENCY + 0.25  # clocks from the sampling instant to reading D
STAGE_COLUMNS = [f"b{stage}{side}" for stage in range(1, STAGES + 1) for side in ("p", "n")]
FLASH_COLUMNS = [f"f{index}" for index in range(1, FLASH_COMPARATORS + 1)]
OUTPUT_COLUMNS = [f"d{bit}" for bit in range(OUTPUT_BITS - 1, -1, -1)]  # d7 first


@dataclass
class Conversion:
    sampled_at: float  # s, falling edge of the sample-and-hold's early phase
    decisions: tuple  # stage decisions D in {-1, 0, +1}, stage 1 first
    flash: int  # flash thermometer count, 0..3
    code: int


def decision(positive, negative):
    """Stage decision from its two register bits."""
    if positive and negative:
        raise RecordError("a stage register holds both +1 and -1")
    return 1 if positive else -1 if negative else 0


def overlap_add(decisions, flash):
    """D = sum of (D_k + 1) 2^(7-k) over the six stages, plus the flash count."""
    if len(decisions) != STAGES:
        raise ValueError(f"expected {STAGES} stage decisions, got {len(decisions)}")
    if not 0 <= flash <= FLASH_COMPARATORS:
        raise ValueError(f"flash count {flash} out of range")
    code = flash
    for stage, value in enumerate(decisions, start=1):
        if value not in (-1, 0, 1):
            raise ValueError(f"stage {stage} decision {value} is not -1, 0 or +1")
        code += (value + 1) << (STAGES + 1 - stage)
    return code


def align(record, supply, period, first_sample, last_sample):
    """Conversions of every sample taken between first_sample and last_sample (s).

    record holds time, sum1 (the sample-and-hold's early phase), the twelve stage bits and
    the three flash bits, as read by records.read_record.
    """
    instants = falling_edges(record["time"], record["sum1"], supply / 2)
    instants = instants[(instants >= first_sample) & (instants <= last_sample)]
    if len(instants) == 0:
        raise RecordError("no sampling instant lies in the window")

    conversions = []
    for instant in instants:
        decisions = []
        for stage in range(1, STAGES + 1):
            read_at = instant + stage * period / 2 + period / 4
            bits = [logic_level(value_at(record["time"], record[f"b{stage}{side}"], read_at), supply)
                    for side in ("p", "n")]
            decisions.append(decision(*bits))
        read_at = instant + (STAGES + 1) * period / 2 + period / 4
        flash_bits = [logic_level(value_at(record["time"], record[name], read_at), supply)
                      for name in FLASH_COLUMNS]
        # ones count, so a bubble from an unresolved comparator costs one LSB at most
        count = sum(flash_bits)
        conversions.append(Conversion(float(instant), tuple(decisions), count,
                                      overlap_add(decisions, count)))
    return conversions


def output_read_at(instant, period):
    """Instant at which D[7:0] holds the code of the sample taken at instant."""
    return instant + OUTPUT_READ * period


def code_at(record, supply, instant):
    """The code on D[7:0] at one instant."""
    bits = [logic_level(value_at(record["time"], record[name], instant), supply) for name in OUTPUT_COLUMNS]
    return sum(bit << (OUTPUT_BITS - 1 - position) for position, bit in enumerate(bits))


def read_outputs(record, supply, period, instants):
    """Codes on D[7:0] of the samples taken at the given instants."""
    return [code_at(record, supply, output_read_at(instant, period)) for instant in instants]


def mismatches(codes, reference):
    """Number of codes that differ from the reference of the same sample."""
    if len(codes) != len(reference):
        raise ValueError(f"{len(codes)} codes against {len(reference)} reference codes")
    return sum(1 for code, expected in zip(codes, reference) if code != expected)


def reversals(codes):
    """Number of codes that fall below their predecessor."""
    codes = np.asarray(codes)
    if codes.size < 2:
        raise ValueError("a ramp needs at least two codes")
    return int(np.sum(np.diff(codes) < 0))


def span(codes):
    """Last code minus first."""
    if len(codes) < 2:
        raise ValueError("a ramp needs at least two codes")
    return int(codes[-1]) - int(codes[0])
