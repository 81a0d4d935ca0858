"""Behavioural model of the pipeline: sample-and-hold, six 1.5-bit stages and the flash.

Voltages are differential, in volts. Stage k takes v_k and gives

    D_k = +1 if v_k > +Vr/4 + offset_high_k, -1 if v_k < -Vr/4 + offset_low_k, else 0
    v_(k+1) = ((1 + r_k) v_k - r_k D_k Vr) (1 - gain_error_k) - settling_k(v_(k+1))

where r_k = Cs/Cf of the stage and gain_error_k = 1 / (1 + A0 beta) of its OTA in the
amplify phase. The settling error is read from a table of (final residue, error) pairs
taken from a stage step. The flash counts the thresholds -Vr/2, 0 and +Vr/2 (each with
its offset) that the last residue exceeds, and the code is

    code = sum over k of (D_k + 1) 2^(7 - k) + flash count.

The sample-and-hold freezes the input a tracking lag of Ron(v) C after the sampling
instant, so with the input slope s the held value is v - Ron(v) C s, scaled by its own
gain error. Noise, where it is on, is a Gaussian term at the input of the sample-and-hold
and of each stage, with the rms values that the .noise estimate gives.
"""

from dataclasses import dataclass, field, replace

import numpy as np

STAGES = 6
VR = 0.5  # V, VREFP - VREFN
FLASH_THRESHOLDS = (-VR / 2, 0.0, VR / 2)
LSB = 2 * VR / 256


@dataclass
class Parameters:
    ratio: tuple = (1.0,) * STAGES  # Cs/Cf of each stage
    gain_error: tuple = (0.0,) * STAGES  # 1/(1 + A0 beta) of each stage
    offset_high: tuple = (0.0,) * STAGES  # V, trip point minus +Vr/4
    offset_low: tuple = (0.0,) * STAGES  # V, trip point minus -Vr/4
    flash_offsets: tuple = (0.0, 0.0, 0.0)  # V, trip point minus each flash threshold
    settling: tuple = ()  # ((final residue V, error V), ...), error = final - value at the deadline
    sah_gain_error: float = 0.0
    sah_resistance: tuple = ()  # ((input V, on-resistance ohm), ...) of the input switch
    sah_capacitance: float = 0.0  # F, capacitance that the input switch charges
    sah_noise: float = 0.0  # V rms at the sample-and-hold output, estimate from .noise
    stage_noise: tuple = (0.0,) * STAGES  # V rms at each stage input, estimate from .noise
    source: dict = field(default_factory=dict)  # where each value came from


def ideal():
    """Parameters of an ideal pipeline with the nominal thresholds."""
    return Parameters()


def quiet(parameters):
    """The same parameters with every noise term off, as in a transistor transient."""
    return replace(parameters, sah_noise=0.0, stage_noise=(0.0,) * STAGES)


@dataclass
class Result:
    held: np.ndarray  # V, sample-and-hold output
    decisions: np.ndarray  # (samples, 6) of -1, 0, +1, stage 1 first
    flash: np.ndarray  # 0..3
    codes: np.ndarray  # 0..255


def _interpolated(table, values):
    if not table:
        return np.zeros_like(values)
    points = np.array(sorted(table), dtype=float)
    return np.interp(values, points[:, 0], points[:, 1])


def sample_and_hold(parameters, vin, slope):
    """Held value of each sample: tracking lag of the input switch, then the gain error."""
    vin = np.asarray(vin, dtype=float)
    slope = np.zeros_like(vin) if slope is None else np.asarray(slope, dtype=float)
    if parameters.sah_resistance:
        # the switch sees each side at VCM +- v/2; the table is over the single-ended level
        resistance = _interpolated(parameters.sah_resistance, 0.55 + vin / 2)
        lag = resistance * parameters.sah_capacitance
    else:
        lag = np.zeros_like(vin)
    return (vin - lag * slope) * (1.0 - parameters.sah_gain_error)


def stage(parameters, index, vin):
    """Decision and residue of stage index (0 for stage 1)."""
    high = VR / 4 + parameters.offset_high[index]
    low = -VR / 4 + parameters.offset_low[index]
    decision = np.where(vin > high, 1, np.where(vin < low, -1, 0))
    ratio = parameters.ratio[index]
    final = ((1.0 + ratio) * vin - ratio * decision * VR) * (1.0 - parameters.gain_error[index])
    return decision, final - _interpolated(parameters.settling, final)


def flash(parameters, vin):
    """Ones count of the three flash comparators."""
    count = np.zeros(np.shape(vin), dtype=int)
    for threshold, offset in zip(FLASH_THRESHOLDS, parameters.flash_offsets):
        count += (vin > threshold + offset).astype(int)
    return count


def codes_from(decisions, flash_count):
    """Overlap-add: sum of (D_k + 1) 2^(7-k) plus the flash count."""
    weights = 2 ** (STAGES + 1 - np.arange(1, STAGES + 1))
    return ((np.asarray(decisions) + 1) @ weights + np.asarray(flash_count)).astype(int)


def convert(parameters, vin, slope=None, noise=True, seed=1):
    """Replay the pipeline on differential inputs at their sampling instants."""
    rng = np.random.default_rng(seed)
    held = sample_and_hold(parameters, vin, slope)
    if noise and parameters.sah_noise > 0:
        held = held + rng.normal(0.0, parameters.sah_noise, held.shape)

    decisions = np.zeros((held.size, STAGES), dtype=int)
    residue = held
    for index in range(STAGES):
        if noise and parameters.stage_noise[index] > 0:
            residue = residue + rng.normal(0.0, parameters.stage_noise[index], residue.shape)
        decisions[:, index], residue = stage(parameters, index, residue)
    count = flash(parameters, residue)
    return Result(held, decisions, count, codes_from(decisions, count))
