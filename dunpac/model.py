from dataclasses import dataclass, field, replace

import numpy as np

STAGES = 6
VR = 0.5  # V, VREFP - VREFN
FLASH_THRESHOLDS = (-VR / 2, 0.0, VR / 2)
LSB = 2 * VR / 256


@dataclass
class Parameters:
    # STAGES
    ratio: tuple = (1.0,) * STAGES  # Cs/Cf of each stage, stage 1 first
    gain_error: tuple = (0.0,) * STAGES  # 1/(1 + A0 beta) of each stage
    stage_offset: tuple = (0.0,) * STAGES  # V, settled residue at zero input with D = 0
    settling: tuple = ()  # ((final residue V, final minus value at the deadline V), ...)
    reference: float = VR  # V, VREFP - VREFN that the DAC applies
    # COMPARATORS
    offset_high: tuple = (0.0,) * STAGES  # V, trip point minus +Vr/4
    offset_low: tuple = (0.0,) * STAGES  # V, trip point minus -Vr/4
    flash_offsets: tuple = (0.0, 0.0, 0.0)  # V, trip point minus each flash threshold
    # SAMPLE-AND-HOLD
    sah_gain_error: float = 0.0  # 1 minus held over input
    sah_offset: float = 0.0  # V, held at zero input
    sah_lags: tuple = ()  # ((input V, tracking lag s), ...)
    sah_departures: tuple = ()  # ((input V, held minus its straight line V), ...)
    # NOISE, ESTIMATES FROM .NOISE
    sah_noise: float = 0.0  # V rms, sampled on the sample-and-hold's capacitors
    stage_noise: tuple = (0.0,) * STAGES  # V rms, sampled at each stage's input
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
    """held = (1 - g) (v - lag(v) dv/dt) + offset + departure(v), lag and departure interpolated over v."""
    vin = np.asarray(vin, dtype=float)
    slope = np.zeros_like(vin) if slope is None else np.asarray(slope, dtype=float)
    tracked = vin - _interpolated(parameters.sah_lags, vin) * slope
    return (tracked * (1.0 - parameters.sah_gain_error) + parameters.sah_offset
            + _interpolated(parameters.sah_departures, vin))


def stage(parameters, index, vin):
    """Decision and residue of stage index (0 for stage 1).

    D = +1 above +Vr/4 + offset_high, -1 below -Vr/4 + offset_low, else 0
    final = ((1 + r) v - r D Vr) (1 - gain_error) + stage_offset
    residue = final - settling(final)
    """
    high = VR / 4 + parameters.offset_high[index]
    low = -VR / 4 + parameters.offset_low[index]
    decision = np.where(vin > high, 1, np.where(vin < low, -1, 0))
    ratio = parameters.ratio[index]
    final = ((1.0 + ratio) * vin - ratio * decision * parameters.reference) * (1.0 - parameters.gain_error[index])
    final = final + parameters.stage_offset[index]
    return decision, final - _interpolated(parameters.settling, final)


def flash(parameters, vin):
    """Ones count of the three flash comparators at -Vr/2, 0, +Vr/2, each with its offset."""
    count = np.zeros(np.shape(vin), dtype=int)
    for threshold, offset in zip(FLASH_THRESHOLDS, parameters.flash_offsets):
        count += (vin > threshold + offset).astype(int)
    return count


def codes_from(decisions, flash_count):
    """Overlap-add: sum of (D_k + 1) 2^(7-k) plus the flash count."""
    weights = 2 ** (STAGES + 1 - np.arange(1, STAGES + 1))
    return ((np.asarray(decisions) + 1) @ weights + np.asarray(flash_count)).astype(int)


def convert(parameters, vin, slope=None, noise=True, seed=1):
    """Replay the pipeline on differential inputs at their sampling instants.

    With noise on, a Gaussian term is added to the held value and at each stage input.
    """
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
