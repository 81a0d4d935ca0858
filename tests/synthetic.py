"""Synthetic decision-register records with a known conversion for each sample."""

import numpy as np

from dunpac.correction import (FLASH_COLUMNS, OUTPUT_COLUMNS, OUTPUT_LATENCY, STAGE_COLUMNS, STAGES,
                               overlap_add)

SUPPLY = 1.2
PERIOD = 40e-9
STEP = 0.5e-9
COLUMNS = ["time", "sum1", "clk"] + STAGE_COLUMNS + FLASH_COLUMNS + ["valid"] + OUTPUT_COLUMNS


def record_for(samples, first_instant=100e-9, extra_periods=6, outputs=None, output_delay=0.5e-9,
               valid_from=None):
    """Waveforms of sum1, the stage bits, the flash bits and D[7:0] for a list of samples.

    Each sample is (decisions, flash count). Sample n is taken at first_instant + n T, and
    stage k's register holds its decision from t_n + k T/2 + 1 ns for one clock. D holds the
    code of sample n (or outputs[n], where given) from t_n + 9 T/2 + output_delay for one
    clock, and the last code to the end. CLK rises at t_0 + T/2 + k T. VALID is high from
    valid_from (s), if given.
    """
    end = first_instant + (len(samples) + extra_periods) * PERIOD
    time = np.arange(0, end, STEP)
    record = {"time": time}

    sum1 = np.full(time.shape, SUPPLY)
    for index in range(len(samples)):
        instant = first_instant + index * PERIOD
        sum1[(time >= instant) & (time < instant + PERIOD / 2)] = 0.0
    record["sum1"] = sum1
    phase = np.mod(time - first_instant - PERIOD / 2, PERIOD)
    record["clk"] = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    for name in STAGE_COLUMNS + FLASH_COLUMNS + ["valid"] + OUTPUT_COLUMNS:
        record[name] = np.zeros(time.shape)
    if valid_from is not None:
        record["valid"][time >= valid_from] = SUPPLY

    for index, (decisions, flash) in enumerate(samples):
        instant = first_instant + index * PERIOD
        for stage in range(1, STAGES + 2):
            start = instant + stage * PERIOD / 2 + 1e-9
            window = (time >= start) & (time < start + PERIOD)
            if stage <= STAGES:
                value = decisions[stage - 1]
                record[f"b{stage}p"][window] = SUPPLY if value == 1 else 0.0
                record[f"b{stage}n"][window] = SUPPLY if value == -1 else 0.0
            else:
                for position, name in enumerate(FLASH_COLUMNS):
                    record[name][window] = SUPPLY if position < flash else 0.0

        code = overlap_add(decisions, flash) if outputs is None else outputs[index]
        start = instant + OUTPUT_LATENCY * PERIOD + output_delay
        window = (time >= start) & (time < start + PERIOD)
        if index == len(samples) - 1:
            window = time >= start
        for position, name in enumerate(OUTPUT_COLUMNS):
            record[name][window] = SUPPLY if code >> (len(OUTPUT_COLUMNS) - 1 - position) & 1 else 0.0
    return record


def write_record(record, path, columns=COLUMNS):
    """The record as ngspice's wrdata writes it with vector names and a single scale."""
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(record[name] for name in columns)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
