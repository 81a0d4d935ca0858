import argparse
import csv
import sys

import numpy as np

from . import blocks, model, ngspice, spectrum

RATE = 25e6
SAMPLES = 4096
CYCLES = 2047  # coherent and near Nyquist
LEVEL_DBFS = -0.5
NOISE_SEED = 7
# cycles in SAMPLES of about ten frequencies up to Nyquist, all odd so all coherent
SWEEP_CYCLES = (205, 409, 615, 819, 1025, 1229, 1433, 1639, 1843, 2047)
HISTOGRAM_SAMPLES = 2 ** 18
HISTOGRAM_CYCLES = 10007  # prime, so every sample falls at its own phase
HISTOGRAM_LEVEL = 1.1  # of full scale, so both end codes are hit with offsets of tens of mV


def tone_sndr(parameters, cycles, noise, samples=SAMPLES, level_dbfs=LEVEL_DBFS):
    """SNDR of the model's codes for a coherent tone at the given level."""
    amplitude = model.VR * 10 ** (level_dbfs / 20)
    _, values, slopes = spectrum.coherent(samples, cycles, RATE, amplitude)
    result = model.convert(parameters, values, slopes, noise=noise, seed=NOISE_SEED)
    return spectrum.sndr_db(result.codes, cycles)


def linearity(parameters):
    """DNL and INL of the model from a sine histogram, noise included."""
    _, values, slopes = spectrum.coherent(HISTOGRAM_SAMPLES, HISTOGRAM_CYCLES, RATE, HISTOGRAM_LEVEL * model.VR)
    result = model.convert(parameters, values, slopes, noise=True, seed=NOISE_SEED)
    return spectrum.sine_histogram(result.codes, 8)


def input_noise(parameters):
    """Noise estimate referred to the input: each stage's term over the gain ahead of it."""
    terms = [parameters.sah_noise] + [noise / 2 ** index for index, noise in enumerate(parameters.stage_noise)]
    return float(np.sqrt(np.sum(np.square(terms))))


def figures(parameters, runs):
    """The parameters and the block figures behind them as 'name = value' lines."""
    _, arrays, stage, hold, sampling = runs
    lines = []
    for index in range(model.STAGES):
        lines += [f"ratio_stage{index + 1} = {parameters.ratio[index]:.6f}",
                  f"offset_high_stage{index + 1}_mv = {parameters.offset_high[index] * 1e3:.2f}",
                  f"offset_low_stage{index + 1}_mv = {parameters.offset_low[index] * 1e3:.2f}"]
    for index, offset in enumerate(parameters.flash_offsets, start=1):
        lines.append(f"offset_flash{index}_mv = {offset * 1e3:.2f}")
    lines += [f"gain_error_pct = {parameters.gain_error[0] * 100:.4f}",
              f"stage_offset_mv = {parameters.stage_offset[0] * 1e3:.4f}",
              f"reference_v = {parameters.reference:.5f}"]
    for final, error in parameters.settling:
        residue = round(final * 20) * 50  # mV, the step's nominal residue
        lines.append(f"settling_mv_at_{'m' if residue < 0 else 'p'}{abs(residue)}mv = {error * 1e3:.4f}")
    lags = dict(parameters.sah_lags)
    sampled = sum(arrays.capacitance[0][:2])
    lines += [f"cs_p_stage1_ff = {arrays.capacitance[0][0] * 1e15:.2f}",
              f"cf_p_stage1_ff = {arrays.capacitance[0][1] * 1e15:.2f}",
              f"cs_n_stage1_ff = {arrays.capacitance[0][2] * 1e15:.2f}",
              f"cf_n_stage1_ff = {arrays.capacitance[0][3] * 1e15:.2f}",
              f"stray_ff = {arrays.stray * 1e15:.3f}",
              f"mdac_bench_ratio = {stage.ratio:.6f}",
              f"mdac_static_gain_error_pct = {stage.static_gain_error * 100:.4f}",
              f"ota_dc_gain_db = {stage.dc_gain_db:.2f}",
              f"feedback = {stage.feedback:.4f}",
              f"sah_gain_error_pct = {parameters.sah_gain_error * 100:.4f}",
              f"sah_offset_mv = {parameters.sah_offset * 1e3:.4f}",
              f"sah_line_error_mv = {hold.line_error * 1e3:.4f}",
              f"sah_lag_ps = {lags[0.0] * 1e12:.2f}",
              f"sah_lag_spread_ps = {np.ptp(list(lags.values())) * 1e12:.2f}",
              f"sah_ron_c_spread_ps = {blocks.ron_lag_spread(hold.lags, sampling.switch, sampled) * 1e12:.2f}",
              f"sah_switch_spread_ohm = {np.ptp([ohm for _, ohm in sampling.switch]):.1f}",
              f"sah_noise_estimate_uv = {parameters.sah_noise * 1e6:.1f}",
              f"stage_kt_c_estimate_uv = {sampling.stage_sampled * 1e6:.1f}"]
    for index, noise in enumerate(parameters.stage_noise, start=1):
        lines.append(f"stage{index}_noise_estimate_uv = {noise * 1e6:.1f}")
    lines.append(f"input_noise_estimate_uv = {input_noise(parameters) * 1e6:.1f}")
    return lines


def write_curves(parameters, folder):
    """SNDR against input frequency and the histogram's DNL and INL, as CSV files."""
    with open(folder / "sndr_frequency.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_mhz", "cycles", "sndr_db", "sndr_quiet_db"])
        for cycles in SWEEP_CYCLES:
            writer.writerow([f"{cycles * RATE / SAMPLES / 1e6:.4f}", cycles,
                             f"{tone_sndr(parameters, cycles, True):.3f}", f"{tone_sndr(parameters, cycles, False):.3f}"])
    _, dnl, inl = linearity(parameters)
    with open(folder / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code in range(1, 255):
            writer.writerow([code, f"{dnl[code - 1]:.4f}", f"{inl[code - 1]:.4f}"])
    return dnl, inl


def main(argv=None):
    argparse.ArgumentParser(description="model SNDR from block runs at this corner and sample").parse_args(argv)
    corner = blocks.Corner.from_environment()
    runs = blocks.block_runs(corner)
    parameters = blocks.parameters(*runs, corner)

    sndr = tone_sndr(parameters, CYCLES, True)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_quiet_db = {tone_sndr(parameters, CYCLES, False):.3f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    for line in figures(parameters, runs):
        print(line)
    dnl, inl = write_curves(parameters, corner.folder)
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.3f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.3f}")
    print(f"missing_codes = {int(np.sum(dnl <= -0.9))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
