"""Command bench of the correction logic: rtl/correction.sv in Icarus under cocotb, against the model."""

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

import numpy as np

from . import model
from .correction import FLASH_COMPARATORS, STAGES

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "correction.sv"
TESTBENCH = ROOT / "benches" / "logic"
TESTS = ("reset_leaves_no_unknown", "codes_match_model")

SEED = 25
RANDOM_SAMPLES = 1600  # over and beyond full scale, shared by the parameter sets
OFFSET_SETS = 10  # the first ideal, the others with drawn offsets
RANGE = 1.25  # random inputs span +-RANGE Vr
TONE_SAMPLES = 512
TONE_CYCLES = 251  # coherent and near Nyquist
TONE_AMPLITUDE = 0.99  # of Vr


class BenchError(RuntimeError):
    """A step of the bench that did not run, or ran without result."""


@dataclasses.dataclass
class Stimulus:
    decisions: np.ndarray  # (samples, 6) of -1, 0, +1
    flash: np.ndarray  # ones count, 0..3
    codes: np.ndarray  # the model's code of each sample


def drawn(rng):
    """Ideal parameters with every comparator offset drawn within the +-Vr/4 redundancy."""
    limit = model.VR / 4
    return dataclasses.replace(model.ideal(),
                               offset_high=tuple(rng.uniform(-limit, limit, STAGES)),
                               offset_low=tuple(rng.uniform(-limit, limit, STAGES)),
                               flash_offsets=tuple(rng.uniform(-limit, limit, FLASH_COMPARATORS)))


def extremes():
    """Inputs at and around full scale, zero and the stage thresholds (V)."""
    lsb, vr = model.LSB, model.VR
    points = [0.0, lsb / 2, vr / 4, vr / 2, vr - lsb, vr - lsb / 2, vr, vr + lsb, 1.5 * vr]
    return np.array(sorted({sign * point for point in points for sign in (-1, 1)}))


def stimulus(seed=SEED):
    """Stage decisions, flash counts and codes of the model for every input segment."""
    rng = np.random.default_rng(seed)
    sets = [model.ideal()] + [drawn(rng) for _ in range(OFFSET_SETS - 1)]
    share = RANDOM_SAMPLES // OFFSET_SETS
    segments = [(parameters, rng.uniform(-RANGE * model.VR, RANGE * model.VR, share)) for parameters in sets]
    tone = TONE_AMPLITUDE * model.VR * np.sin(2 * np.pi * TONE_CYCLES * np.arange(TONE_SAMPLES) / TONE_SAMPLES)
    centres = -model.VR + (np.arange(256) + 0.5) * model.LSB
    segments += [(model.ideal(), tone), (sets[1], tone), (model.ideal(), centres), (model.ideal(), extremes())]

    results = [model.convert(parameters, vin, noise=False) for parameters, vin in segments]
    return Stimulus(np.concatenate([result.decisions for result in results]),
                    np.concatenate([result.flash for result in results]),
                    np.concatenate([result.codes for result in results]))


def missing_patterns(decisions, flash):
    """Decision pairs of neighbouring stages, and of stage 6 with the flash, that never occur."""
    missing = []
    for stage in range(STAGES - 1):
        for first in (-1, 0, 1):
            for second in (-1, 0, 1):
                if not np.any((decisions[:, stage] == first) & (decisions[:, stage + 1] == second)):
                    missing.append(f"stage {stage + 1} {first:+d}, stage {stage + 2} {second:+d}")
    for last in (-1, 0, 1):
        for count in range(FLASH_COMPARATORS + 1):
            if not np.any((decisions[:, STAGES - 1] == last) & (flash == count)):
                missing.append(f"stage {STAGES} {last:+d}, flash {count}")
    return missing


def write_stimulus(path, found, seed):
    with open(path, "w") as handle:
        json.dump({"seed": seed, "decisions": found.decisions.tolist(), "flash": found.flash.tolist(),
                   "codes": found.codes.tolist()}, handle)


def simulate(folder, stimulus_path, results_path, seed):
    """Build the RTL and run the cocotb tests in Icarus. Returns the xUnit results file."""
    from cocotb_tools.runner import get_runner

    # cocotb hands sys.path to the simulator's Python as PYTHONPATH
    sys.path.insert(0, str(TESTBENCH))
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="correction", build_dir=folder / "sim_build",
                 build_args=["-Wall"], always=True, log_file=folder / "build.log")
    return runner.test(test_module="correction_tb", hdl_toplevel="correction", build_dir=folder / "sim_build",
                       test_dir=folder, results_xml=str(folder / "results.xml"), log_file=folder / "cocotb.log",
                       seed=seed, extra_env={"CORRECTION_STIMULUS": str(stimulus_path),
                                             "CORRECTION_RESULTS": str(results_path)})


def outcome(results_xml, results_path, expected_codes):
    """The figures of a finished run, after checking that every test ran, passed and checked codes."""
    from cocotb_tools.check_results import get_results

    try:
        tests, failed = get_results(Path(results_xml))
    except (RuntimeError, ParseError) as error:
        raise BenchError(f"no readable cocotb results in {results_xml}: {error}") from error
    if tests != len(TESTS) or failed:
        raise BenchError(f"{failed} of {tests} cocotb tests failed, {len(TESTS)} expected to pass")
    try:
        with open(results_path) as handle:
            results = json.load(handle)
    except (OSError, ValueError) as error:
        raise BenchError(f"no results from the cocotb tests: {error}") from error
    for name in TESTS:
        if name not in results:
            raise BenchError(f"test {name} wrote no results")

    codes = results["codes_match_model"]
    if codes["codes_checked"] != expected_codes:
        raise BenchError(f"{codes['codes_checked']} codes checked of {expected_codes}")
    reset = results["reset_leaves_no_unknown"]
    if reset["unknowns_before_reset"] == 0:
        raise BenchError("no unknown output was seen before reset, so the reset test cannot see one")
    return {"codes_checked": codes["codes_checked"], "mismatches": codes["mismatches"],
            "reset_unknowns": reset["unknown_bits"]}


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, default=SEED)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    found = stimulus(options.seed)
    if missing := missing_patterns(found.decisions, found.flash):
        raise BenchError(f"the stimulus never gives {len(missing)} decision patterns: {missing[:4]}")
    stimulus_path, results_path = folder / "stimulus.json", folder / "results.json"
    write_stimulus(stimulus_path, found, options.seed)
    results_path.unlink(missing_ok=True)

    figures = outcome(simulate(folder, stimulus_path, results_path, options.seed), results_path, len(found.codes))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, OSError, ImportError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
