import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .model import STAGES, VR, Parameters

TEMPLATES = ngspice.ROOT / "benches" / "model"
COMMON_MODE = 0.55


@dataclass
class Corner:
    name: str
    supply: float
    temperature: float
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @classmethod
    def from_environment(cls, environment=None):
        """The corner and sample that signoff gives a command bench."""
        environment = os.environ if environment is None else environment
        try:
            return cls(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                       float(environment["SIGNOFF_TEMP"]), Path(environment["SIGNOFF_HEADER"]),
                       Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]),
                       environment.get("SIGNOFF_SEED", ""))
        except KeyError as error:
            raise ngspice.SimulationError(f"{error.args[0]} is not set; the bench runs under signoff") from None

    def deck(self, template, parameters=None, control=""):
        return ngspice.deck(TEMPLATES / template, self.header, self.netlist, parameters, control)


# COMPARATORS
# number, threshold (V) and model slot of each comparator of comparators.sp
COMPARATORS = [(2 * stage + 1, VR / 4, ("high", stage)) for stage in range(STAGES)]
COMPARATORS += [(2 * stage + 2, -VR / 4, ("low", stage)) for stage in range(STAGES)]
COMPARATORS += [(13 + index, threshold, ("flash", index)) for index, threshold in enumerate((-VR / 2, 0.0, VR / 2))]
EVEN_STAGE_COMPARATORS = {3, 4, 7, 8, 11, 12}  # clocked half a clock after the others
SEARCH_SPAN = 0.1  # V either side of each threshold
SEARCH_STEPS = 9  # bisections, so the trip is known to 0.2 mV


@dataclass
class Trips:
    offset_high: tuple  # V, trip minus +Vr/4, stage 1 first
    offset_low: tuple
    flash_offsets: tuple
    reference: float  # V, VREFP - VREFN at the pins with the ladder's current
    taps: tuple  # V, t5 - t3 and t6 - t2 at the operating point


def bisection(supply):
    """Control section of the joint trip search: every comparator is bisected at once."""
    numbers = [number for number, _, _ in COMPARATORS]
    lines = [".control", "set num_threads=1", "* vectors made here live in the const plot, where later lets update them"]
    for number, threshold, _ in COMPARATORS:
        lines += [f"let low{number} = {threshold - SEARCH_SPAN:.6f}", f"let high{number} = {threshold + SEARCH_SPAN:.6f}",
                  f"let level{number} = 0", f"let sidep{number} = 0", f"let siden{number} = 0"]
    lines += ["let step = 0", "save vrefp vrefn t2 t3 t5 t6", "op", "let reference = v(vrefp) - v(vrefn)",
              "let tap_quarter = v(t5) - v(t3)", "let tap_half = v(t6) - v(t2)", "print reference tap_quarter tap_half",
              "destroy $curplot", "delete all", "save " + " ".join(f"above{n}" for n in numbers)]
    lines += [f"while step < {SEARCH_STEPS}"]
    for number in numbers:
        lines += [f"  let level{number} = (low{number} + high{number})/2",
                  f"  let sidep{number} = {COMMON_MODE} + level{number}/2",
                  f"  let siden{number} = {COMMON_MODE} - level{number}/2",
                  f"  alter vinp{number} dc = $&sidep{number}",
                  f"  alter vinn{number} dc = $&siden{number}"]
    lines += ["  tran 1n 42n"]
    for number in numbers:
        read_at = "41.5n" if number in EVEN_STAGE_COMPARATORS else "21.5n"
        lines += [f"  meas tran decided{number} find v(above{number}) at={read_at}",
                  f"  if decided{number} > {supply / 2:.4f}",
                  f"    let high{number} = level{number}", "  else", f"    let low{number} = level{number}", "  end"]
    lines += ["  destroy $curplot", "  let step = step + 1", "end"]
    lines += [f"let trip{number} = (low{number} + high{number})/2" for number in numbers]
    lines += ["print " + " ".join(f"trip{number}" for number in numbers), ".endc"]
    return "\n".join(lines)


def trips_from(found):
    """Offsets of every comparator from the printed trip points."""
    reference, quarter, half = ngspice.require(found, ["reference", "tap_quarter", "tap_half"], "comparators")
    offsets = {"high": [0.0] * STAGES, "low": [0.0] * STAGES, "flash": [0.0] * 3}
    resolution = 2 * SEARCH_SPAN / 2 ** SEARCH_STEPS
    for number, threshold, (kind, index) in COMPARATORS:
        (trip,) = ngspice.require(found, [f"trip{number}"], "comparators")
        if abs(trip - threshold) > SEARCH_SPAN - resolution:
            raise ngspice.SimulationError(f"comparator {number} trips at {trip * 1e3:.1f} mV, "
                                          f"outside the search around {threshold * 1e3:.1f} mV")
        offsets[kind][index] = trip - threshold
    return Trips(tuple(offsets["high"]), tuple(offsets["low"]), tuple(offsets["flash"]), reference, (quarter, half))


def comparators(corner):
    text = corner.deck("comparators.sp", control=bisection(corner.supply))
    return trips_from(ngspice.values(ngspice.run(text, corner.folder, "comparators")))


# CLOCK LINES
EDGE = 0.2  # ns, every bench line


def pwl(levels, initial):
    """PWL text of a line that starts at initial and steps to each (time ns, level) in turn."""
    points = [(0.0, initial)]
    for time, level in levels:
        if time <= points[-1][0]:
            raise ValueError(f"line steps at {time} ns, not after {points[-1][0]} ns")
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.4g}n {level:.6g}" for time, level in points) + ")"


def pulses(spans, supply):
    """Levels of a line that is high over each (rise ns, fall ns) span; a rise at 0 starts
    the line high, and a fall of None holds it high to the end."""
    levels = []
    for rise, fall in spans:
        if rise > 0:
            levels.append((rise, supply))
        if fall is not None:
            levels.append((fall, 0.0))
    return levels


def inverted(levels, supply):
    return [(time, supply - level) for time, level in levels]


# FIRST MDAC
# (stage input V, decision) of each residue step; the last, at zero input, is also the
# operating point of the AC and noise runs
MDAC_CASES = [(-0.5, -1), (0.5, 1), (-0.375, -1), (0.375, 1), (-0.05, 0), (0.05, 0), (0.0, 0)]
MDAC_PERIOD = 60.0  # ns: 19 ns of sampling, 39 ns of amplify, so each step reaches its final value
MDAC_FIRST_AMPLIFY = 40.3  # ns, rise of phi1 for the first case
DEADLINE = 18.7  # ns from phi1 to the fall of the next stage's early phase, as at 25 MHz
FINAL = 38.4  # ns into the amplify phase, just before the early phase falls
CHANGE = 5.0  # ns, input and DAC of the first case, while the wake window holds the OTA


@dataclass
class Mdac:
    settling: tuple  # ((linear final V, linear final minus value at the deadline V), ...)
    offset: float  # V, final residue at zero input and D = 0
    ratio: float  # Cs/Cf of the bench's own array, from the final residues
    static_gain_error: float  # 1 minus the final residues' gain over 1 + Cs/Cf
    dc_gain_db: float  # OTA differential gain, loaded by the next stage
    feedback: float  # beta in the amplify phase
    gain_error: float  # 1/(1 + A0 beta)
    amplify_noise: float  # V rms sampled by the next stage, estimate from .noise


def mdac_sources(supply):
    """Clock, input and DAC sources of the residue steps, and the times to read them (ns)."""
    count = len(MDAC_CASES)
    starts = [MDAC_FIRST_AMPLIFY + MDAC_PERIOD * case for case in range(count)]
    last = starts[-1]
    phi1 = [(0.0, 19.4)] + [(start, start + 39.1) for start in starts[:-1]] + [(last, None)]
    phi1e = [(0.0, 19.0)] + [(start, start + 38.7) for start in starts[:-1]] + [(last, None)]
    phi2 = [(20.3, 39.4)] + [(start + 40.0, start + 59.1) for start in starts[:-1]]
    phi2e = [(20.3, 39.0)] + [(start + 40.0, start + 58.7) for start in starts[:-1]]
    lines = {name: pulses(spans, supply) for name, spans in
             (("phi1", phi1), ("phi1e", phi1e), ("phi2", phi2), ("phi2e", phi2e))}

    # inputs change in the amplify phase before their case, the DAC in the sampling phase
    changes = [CHANGE] + [start + CHANGE for start in starts[:-1]]
    inputs = [(time, value) for time, (value, _) in zip(changes, MDAC_CASES)]
    changes = [CHANGE] + [start + 40.0 + CHANGE for start in starts[:-1]]
    dacs = [(time, 0.25 * decision) for time, (_, decision) in zip(changes, MDAC_CASES)]
    final_input, final_decision = MDAC_CASES[-1]

    high, low = supply, 0.0
    text = [
        f"vphi1 phi1raw 0 dc {high} {pwl(lines['phi1'], high)}",
        f"vphi1b phi1braw 0 dc {low} {pwl(inverted(lines['phi1'], supply), low)}",
        f"vphi1e phi1eraw 0 dc {high} {pwl(lines['phi1e'], high)}",
        f"vphi2 phi2raw 0 dc {low} {pwl(lines['phi2'], low)}",
        f"vphi2b phi2braw 0 dc {high} {pwl(inverted(lines['phi2'], supply), high)}",
        f"vphi2e phi2eraw 0 dc {low} {pwl(lines['phi2e'], low)}",
        f"vwake wakeraw 0 dc {high} {pwl([(30.0, low)], high)}",
        f"vwakeb wakebraw 0 dc {low} {pwl([(30.0, high)], low)}",
        "vpd pdraw 0 0",
        f"vpdb pdbraw 0 {high}",
        "* input of the noise runs, which only read output noise",
        "vnoise noiseinput 0 dc 0 ac 1",
        "rnoise noiseinput 0 1k",
        f"vinp inpsource 0 dc {COMMON_MODE + final_input / 2} "
        + pwl([(time, COMMON_MODE + value / 2) for time, value in inputs], COMMON_MODE + final_input / 2),
        f"vinn innsource 0 dc {COMMON_MODE - final_input / 2} "
        + pwl([(time, COMMON_MODE - value / 2) for time, value in inputs], COMMON_MODE - final_input / 2),
        f"vdacp dacp vcm dc {0.25 * final_decision} " + pwl(dacs, 0.25 * final_decision),
        f"vdacn dacn vcm dc {-0.25 * final_decision} " + pwl([(time, -value) for time, value in dacs],
                                                            -0.25 * final_decision),
    ]
    readings = [(start + 0.1 + DEADLINE, start + 0.1 + FINAL) for start in starts]
    stop = last + FINAL + 0.6
    return "\n".join(text), readings, stop


# Largest move of the output between the transient and the AC operating point. The DC
# paths close the loop at unit gain, so the OTA's own offset moves it by as much (2.4 mV in
# a mismatch sample at slow); the bound catches an operating point that left the loop.
OP_SHIFT = 20e-3  # V


def operating_point_lines(supply, settled_at, control):
    """ota_ac's operating point: DC paths that hold the amplifier where the transient left it."""
    return [
        f"meas tran ctrl_settled find v({control}) at={settled_at}n",
        f"meas tran outp_settled find v(outp) at={settled_at}n",
        f"meas tran outn_settled find v(outn) at={settled_at}n",
        "let output_cm = (outp_settled + outn_settled)/2",
        "let out_settled = outp_settled - outn_settled",
        "alter vctrlref dc = $&ctrl_settled",
        "alter vcmset dc = $&output_cm",
        "alter voutset dc = $&out_settled",
        "alter vwake dc = 0",
        f"alter vwakeb dc = {supply}",
        "alter rsumdcp = 1",
        "alter rsumdcn = 1",
        "alter rctrldc = 1",
        "alter lsumdcp = 1e12",
        "alter lsumdcn = 1e12",
        "alter lctrldc = 1e12",
        "* Newton, gmin and source stepping all failed on this point at reltol = 1e-4 in one",
        "* mismatch sample at slow; the small-signal runs that follow need no more than 1e-3",
        "option reltol=1e-3",
        "* and in another sample at slow with the drawn S/H switch, so a transient of 2 us",
        "* with the DC paths in place is the last resort; op_shift_mv bounds where it lands",
        "optran 1 1 1 1n 2u 0",
        "op",
        "let op_shift_mv = 1e3*abs(v(outp) - v(outn) - tran1.out_settled)",
        "print op_shift_mv",
    ]


def loop_gain_lines():
    """Tian's loop gain at the OTA inputs, as in the ota_ac bench, and beta from it."""
    return [
        "delete all",
        "save v(outp) v(outn) v(gatep) v(gaten) v(sump) i(vprobep)",
        "alter @vprobep[acmag] = 1",
        "alter @vproben[acmag] = 1",
        "alter @vproben[acphase] = 180",
        "ac dec 10 10 1g",
        "alter @vprobep[acmag] = 0",
        "alter @vproben[acmag] = 0",
        "alter @iprobep[acmag] = 1",
        "alter @iproben[acmag] = 1",
        "alter @iproben[acphase] = 180",
        "ac dec 10 10 1g",
        "alter @iprobep[acmag] = 0",
        "alter @iproben[acmag] = 0",
        "let gain = (ac1.v(outp) - ac1.v(outn))/(ac1.v(gatep) - ac1.v(gaten))",
        "let vx1 = ac1.v(sump)",
        "let vy1 = ac1.v(gaten)",
        "let i1 = -ac1.i(vprobep)",
        "let v2 = ac2.v(sump)",
        "let i2 = -ac2.i(vprobep)",
        "let forward = (vx1*i2 - v2*i1)/(vy1*i2 - v2*i1)",
        "let zload = vy1/i1",
        "let zsource = -v2*(1 - forward)/i2",
        "let loop = -forward*zload/(zsource + zload)",
        "* beta is read at 1 MHz, where the feedback is capacitive and the switch leakage",
        "* that undoes it at low frequency at 85 C plays no part",
        "let beta_curve = mag(loop)/mag(gain)",
        "let feedback = beta_curve[50]",
        "let feedback_hz = real(frequency[50])",
        "let dc_gain_db = db(gain[0])",
        "print dc_gain_db feedback feedback_hz",
    ]


def op_shift(found, where):
    (shift_mv,) = ngspice.require(found, ["op_shift_mv"], where)
    if shift_mv > OP_SHIFT * 1e3:
        raise ngspice.SimulationError(f"{where}: the AC operating point lies {shift_mv:.2f} mV from the transient")


def mdac_control(supply):
    sources, readings, stop = mdac_sources(supply)
    lines = [sources, ".control", "set num_threads=1",
             "* no transient fallback for an operating point, so one that does not converge stops the run",
             "optran 1 1 1 0 1u 0"]
    lines += ["* RESIDUE STEPS", "save v(outp) v(outn) v(xdut.ctrl)", f"tran 0.1n {stop:.1f}n",
              "let residue = v(outp) - v(outn)"]
    for case, (deadline, final) in enumerate(readings, start=1):
        lines += [f"meas tran deadline{case} find residue at={deadline:.2f}n",
                  f"meas tran final{case} find residue at={final:.2f}n"]
    lines.append("print " + " ".join(f"deadline{case} final{case}" for case in range(1, len(readings) + 1)))
    lines += ["* LOOP GAIN AND AMPLIFY-PHASE NOISE", *operating_point_lines(supply, f"{readings[-1][1]:.2f}", "xdut.ctrl"),
              *loop_gain_lines()]
    lines += ["delete all", "noise v(nextsampled) vnoise dec 10 1k 100g", "let amplify_noise_uv = 1e6*onoise_total",
              "print amplify_noise_uv", ".endc"]
    return "\n".join(lines)


def mdac_from(found):
    count = len(MDAC_CASES)
    deadlines = np.array(ngspice.require(found, [f"deadline{case}" for case in range(1, count + 1)], "mdac"))
    finals = np.array(ngspice.require(found, [f"final{case}" for case in range(1, count + 1)], "mdac"))
    dc_gain_db, feedback, feedback_hz, amplify_uv = ngspice.require(
        found, ["dc_gain_db", "feedback", "feedback_hz", "amplify_noise_uv"], "mdac")
    if abs(feedback_hz - 1e6) > 1:
        raise ngspice.SimulationError(f"beta was read at {feedback_hz:.4g} Hz, not at 1 MHz")
    if not 0.05 < feedback < 1:
        raise ngspice.SimulationError(f"feedback factor {feedback:.3g} is not that of a flip-around stage")
    op_shift(found, "mdac")
    inputs = np.array([value for value, _ in MDAC_CASES])
    decisions = np.array([decision for _, decision in MDAC_CASES])
    gain_error = 1 / (1 + 10 ** (dc_gain_db / 20) * feedback)
    offset = float(finals[(inputs == 0) & (decisions == 0)][0])
    return mdac_table(inputs, decisions, finals, deadlines, gain_error, offset, dc_gain_db, feedback,
                      amplify_uv * 1e-6)


def mdac_table(inputs, decisions, finals, deadlines, gain_error, offset, dc_gain_db=0.0, feedback=0.0, noise=0.0):
    """Deadline error of each step against the stage's linear transfer.

    The final residues give the bench's own Cs/Cf r from final = a v - b D Vr + c, with
    r = b/(a - b). The table holds, against the linear final ((1 + r) v - r D Vr)(1 - g) +
    offset of the model, how far the value at the deadline falls short of it, so it holds
    the settling error and whatever static compression the OTA adds at that residue.
    """
    design = np.column_stack([inputs, -decisions * VR, np.ones_like(inputs)])
    (slope, dac, _), *_ = np.linalg.lstsq(design, finals, rcond=None)
    ratio = dac / (slope - dac)
    linear = ((1 + ratio) * inputs - ratio * decisions * VR) * (1 - gain_error) + offset
    table = tuple(sorted(zip(linear.tolist(), (linear - deadlines).tolist())))
    return Mdac(table, offset, float(ratio), float(1 - (slope - dac)), dc_gain_db, feedback, gain_error, noise)


def mdac(corner):
    text = corner.deck("mdac.sp", control=mdac_control(corner.supply))
    return mdac_from(ngspice.values(ngspice.run(text, corner.folder, "mdac")))


# SAMPLE-AND-HOLD
# (input V at the sampling instant, slope V/s) of each held sample; the slope is that of
# a -0.5 dBFS tone at 12.1 MHz through zero, and the last case is the noise operating point
SLOPE = 3.6e7
SAH_LEVELS = (-0.4, -0.2, 0.2, 0.4, 0.0)
SAH_CASES = [(level, sign * SLOPE) for level in SAH_LEVELS for sign in (1, -1)]
SAH_PERIOD = 40.0  # ns
SAH_INSTANT = 39.1  # ns, nominal fall of the first early sampling phase through half supply
SAH_HELD = 59.0  # ns, just before stage 1's early phase falls and freezes the held value
RAMP_BEFORE, RAMP_AFTER = 5.0, 1.0  # ns of ramp either side of each nominal instant


@dataclass
class Hold:
    gain: float  # held over input, slopes averaged
    offset: float  # V, held at zero input
    lags: tuple  # ((input V, lag s), ...) from the held ramps of both slopes
    departures: tuple  # ((input V, held minus the line V), ...) of the slope-averaged levels
    line_error: float  # V, largest departure
    hold_noise: float  # V rms sampled by stage 1, estimate from .noise


def sah_sources(supply):
    count = len(SAH_CASES)
    instants = [SAH_INSTANT + SAH_PERIOD * case for case in range(count)]
    sample = [(instant - 18.8, instant + 0.3) for instant in instants]
    samplee = [(instant - 18.8, instant - 0.1) for instant in instants]
    hold = [(0.0, 19.4)] + [(instant + 1.2, instant + 20.3) for instant in instants[:-1]] + [(instants[-1] + 1.2, None)]
    holde = [(0.0, 19.0)] + [(instant + 1.2, instant + 19.9) for instant in instants[:-1]] + [(instants[-1] + 1.2, None)]
    lines = {name: pulses(spans, supply) for name, spans in
             (("sample", sample), ("samplee", samplee), ("hold", hold), ("holde", holde))}

    points = []
    for instant, (level, slope) in zip(instants, SAH_CASES):
        start = level - slope * RAMP_BEFORE * 1e-9
        end = level + slope * RAMP_AFTER * 1e-9
        points += [(instant - 35.0, start), (instant - RAMP_BEFORE, start), (instant + RAMP_AFTER, end)]
    first = points[0][1]
    differential = "pwl(" + " ".join(f"{time:.4g}n {value:.6g}" for time, value in [(0.0, first)] + points[1:]) + ")"
    high, low = supply, 0.0
    text = [
        f"vsample sampleraw 0 dc {low} {pwl(lines['sample'], low)}",
        f"vsampleb samplebraw 0 dc {high} {pwl(inverted(lines['sample'], supply), high)}",
        f"vsamplee sampleeraw 0 dc {low} {pwl(lines['samplee'], low)}",
        f"vhold holdraw 0 dc {high} {pwl(lines['hold'], high)}",
        f"vholdb holdbraw 0 dc {low} {pwl(inverted(lines['hold'], supply), low)}",
        f"vholde holderaw 0 dc {high} {pwl(lines['holde'], high)}",
        f"vwake wakeraw 0 dc {high} {pwl([(30.0, low)], high)}",
        f"vwakeb wakebraw 0 dc {low} {pwl([(30.0, high)], low)}",
        "vpd pdraw 0 0",
        f"vpdb pdbraw 0 {high}",
        "* the tone is differential, so each side carries half of it",
        f"vtone tone 0 dc 0 {differential}",
        f"binp inpsource 0 v = {COMMON_MODE} + v(tone)/2",
        f"binn innsource 0 v = {COMMON_MODE} - v(tone)/2",
        "vnoise noiseinput 0 dc 0 ac 1",
        "rnoise noiseinput 0 1k",
    ]
    readings = [instant + SAH_HELD - SAH_INSTANT for instant in instants]
    return "\n".join(text), instants, readings, readings[-1] + 0.5


def sah_control(supply):
    sources, instants, readings, stop = sah_sources(supply)
    lines = [sources, ".control", "set num_threads=1", "optran 1 1 1 0 1u 0",
             "save v(sum) v(outp) v(outn) v(xsah.xota.ctrl)", f"tran 0.1n {stop:.1f}n",
             "let held = v(outp) - v(outn)"]
    for case, reading in enumerate(readings, start=1):
        lines += [f"meas tran instant{case} when v(sum)={supply / 2:.4f} fall={case}",
                  f"meas tran held{case} find held at={reading:.2f}n"]
    lines.append("print " + " ".join(f"instant{case} held{case}" for case in range(1, len(readings) + 1)))
    lines += ["* HOLD-PHASE NOISE", *operating_point_lines(supply, f"{readings[-1]:.2f}", "xsah.xota.ctrl")]
    lines += ["delete all", "noise v(nextsampled) vnoise dec 10 1k 100g", "let hold_noise_uv = 1e6*onoise_total",
              "print hold_noise_uv", ".endc"]
    return "\n".join(lines), instants


def hold_from(found, nominal):
    count = len(SAH_CASES)
    instants = ngspice.require(found, [f"instant{case}" for case in range(1, count + 1)], "sah")
    helds = ngspice.require(found, [f"held{case}" for case in range(1, count + 1)], "sah")
    (noise_uv,) = ngspice.require(found, ["hold_noise_uv"], "sah")
    op_shift(found, "sah")
    inputs = []
    for instant, expected, (level, slope) in zip(instants, nominal, SAH_CASES):
        shift = instant - expected * 1e-9
        if abs(shift) > RAMP_AFTER * 1e-9:
            raise ngspice.SimulationError(f"the sampling edge fell {shift * 1e9:.2f} ns from its ramp's centre")
        inputs.append(level + slope * shift)
    return hold_fit(SAH_CASES, inputs, helds, noise_uv * 1e-6)


def hold_fit(cases, inputs, helds, hold_noise):
    """Gain, offset and tracking lag from held samples of rising and falling ramps."""
    levels = sorted({level for level, _ in cases})
    pairs = {}
    for (level, slope), value, held in zip(cases, inputs, helds):
        pairs.setdefault(level, {})[np.sign(slope)] = (value, held, abs(slope))
    if len(levels) < 3 or any(set(pair) != {-1.0, 1.0} for pair in pairs.values()):
        raise ValueError("each level needs one rising and one falling ramp, at three levels or more")
    means = np.array([[(pairs[level][1][0] + pairs[level][-1][0]) / 2,
                       (pairs[level][1][1] + pairs[level][-1][1]) / 2] for level in levels])
    gain, offset = np.polyfit(means[:, 0], means[:, 1], 1)
    departures = means[:, 1] - (gain * means[:, 0] + offset)
    lags = []
    for level in levels:
        (rising, held_rising, slope), (falling, held_falling, _) = pairs[level][1], pairs[level][-1]
        lags.append((float(level), float((gain * (rising - falling) - (held_rising - held_falling)) / (2 * gain * slope))))
    return Hold(float(gain), float(offset), tuple(lags),
                tuple((float(level), float(departure)) for level, departure in zip(levels, departures)),
                float(np.max(np.abs(departures))), hold_noise)


def sample_and_hold(corner):
    control, instants = sah_control(corner.supply)
    text = corner.deck("sah.sp", control=control)
    return hold_from(ngspice.values(ngspice.run(text, corner.folder, "sah")), instants)


# SAMPLED NOISE AND THE SAMPLE-AND-HOLD SWITCH
SWITCH_LEVELS = tuple(round(0.30 + 0.05 * index, 2) for index in range(11))  # V, as in sampling.sp


@dataclass
class Sampling:
    sah_sampled: float  # V rms, differential, estimate from .noise
    stage_sampled: float  # V rms, differential, estimate from .noise
    switch: tuple  # ((level V, on-resistance ohm), ...) of the sample-and-hold input switch


def sampling_from(found):
    sah_uv, stage_uv = ngspice.require(found, ["sah_sampled_uv", "stage_sampled_uv"], "sampling")
    resistances = ngspice.require(found, [f"ron_{index}" for index in range(len(SWITCH_LEVELS))], "sampling")
    if min(resistances) <= 0:
        raise ngspice.SimulationError("a switch resistance is not positive")
    return Sampling(sah_uv * 1e-6, stage_uv * 1e-6, tuple(zip(SWITCH_LEVELS, resistances)))


def sampling(corner):
    text = corner.deck("sampling.sp")
    return sampling_from(ngspice.values(ngspice.run(text, corner.folder, "sampling")))


# MDAC CAPACITORS
PLATES = ("csp", "cfp", "csn", "cfn")


@dataclass
class Arrays:
    ratios: tuple  # Cs/Cf of each stage, both sides averaged, stage 1 first
    sides: tuple  # ((Cs/Cf p, Cs/Cf n), ...)
    capacitance: tuple  # ((Cs p, Cf p, Cs n, Cf n) F, ...)
    stray: float  # F, largest coupling of a plate to the other side's top plate


def arrays_from(found):
    ratios, sides, capacitance, strays = [], [], [], []
    for stage in range(1, STAGES + 1):
        own = {}
        for plate in PLATES:
            side, other = ("p", "n") if plate.endswith("p") else ("n", "p")
            main, stray = ngspice.require(found, [f"{plate}_{side}{stage}_ff", f"{plate}_{other}{stage}_ff"],
                                          "capacitors")
            if main <= 0:
                raise ngspice.SimulationError(f"stage {stage} {plate} couples nothing to its top plate")
            own[plate] = main * 1e-15
            strays.append(stray * 1e-15)
        side_ratios = (own["csp"] / own["cfp"], own["csn"] / own["cfn"])
        sides.append(side_ratios)
        ratios.append(sum(side_ratios) / 2)
        capacitance.append(tuple(own[plate] for plate in PLATES))
    return Arrays(tuple(ratios), tuple(sides), tuple(capacitance), max(strays))


def capacitors(corner):
    text = corner.deck("capacitors.sp")
    return arrays_from(ngspice.values(ngspice.run(text, corner.folder, "capacitors")))


# MODEL PARAMETERS
def ron_lag_spread(lags, switch, capacitance):
    """Spread of Ron(v) C over the levels of the held ramps, for comparison with their lags."""
    levels = np.array([level for level, _ in lags])
    points = np.array(sorted(switch))
    mean = (np.interp(COMMON_MODE + levels / 2, points[:, 0], points[:, 1])
            + np.interp(COMMON_MODE - levels / 2, points[:, 0], points[:, 1])) / 2
    return float(np.ptp(mean) * capacitance)


def parameters(trips, arrays, stage, hold, sampling, corner):
    """Model parameters from the block runs of one corner and sample."""
    sample = f" sample {corner.seed}" if corner.seed else ""
    where = f"at {corner.name}{sample}"
    return Parameters(
        ratio=arrays.ratios,
        gain_error=(stage.gain_error,) * STAGES,
        stage_offset=(stage.offset,) * STAGES,
        settling=stage.settling,
        reference=trips.reference,
        offset_high=trips.offset_high,
        offset_low=trips.offset_low,
        flash_offsets=trips.flash_offsets,
        sah_gain_error=1.0 - hold.gain,
        sah_offset=hold.offset,
        sah_lags=hold.lags,
        sah_departures=hold.departures,
        sah_noise=sampling.sah_sampled,
        stage_noise=(hold.hold_noise,) + (stage.amplify_noise,) * (STAGES - 1),
        source={
            "ratio": f"capacitors.sp, six arrays {where}",
            "gain_error": f"mdac.sp, loop gain of the first MDAC {where}",
            "stage_offset": f"mdac.sp, residue at zero input {where}",
            "settling": f"mdac.sp, residue steps {where}",
            "reference": f"comparators.sp, ladder operating point {where}",
            "offsets": f"comparators.sp, joint trip search {where}",
            "sah": f"sah.sp, held ramps and levels {where}",
            "noise": f"sampling.sp, mdac.sp and sah.sp, estimate from .noise {where}",
        })


def block_runs(corner):
    """Every block run of the model at one corner and sample, in one core's turn."""
    trips = comparators(corner)
    arrays = capacitors(corner)
    stage = mdac(corner)
    hold = sample_and_hold(corner)
    switch = sampling(corner)
    return trips, arrays, stage, hold, switch
