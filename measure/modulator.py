"""The whole modulator from a supply ramp, converting a DC input, and the model beside it.

Run by sign-off as a command bench (python3 -m measure.modulator) from the project root. It writes
the deck into SIGNOFF_DIR, runs ngspice with no operating point, and prints the figures of the
256-cycle window. SIGNOFF_INPUT_FS, when set (signoff sim ... --at input_fs=0.5), replaces the DC
input level.

The bench holds rst_n low until RELEASE, so the loop integrates nothing while the opamps come up.
Start-up ends when the common modes are within 20 mV of vcm, every integrator output is back
inside its range, and no run of equal bits is longer than the window's longest.

The model's parameters are then fitted from block runs at the same corner (measure.fits, in
SIGNOFF_DIR/model), never from this run's bits, and the model converts the same input over the
same 256 cycles after a lead-in from reset. difference_fs compares the two DC estimates. A
mismatch sample (SIGNOFF_SEED set) fits no model and prints no difference_fs, because no row
judges the agreement on samples and the fits cost about 70 s a sample. Three
terms whose runs cost more than they can move a DC estimate are left out of the model here:
- the sampler's residual nonlinearity, whose fit needs the two-minute sampler run. At a DC input
  it only shifts the level by h2 u^2 + h3 u^3, under 3e-5 of full scale even for a sampler at the
  THD row's limit.
- OTA1's .noise estimate (kT/C stays in). Its 60 to 70 uV a sample moves a 256-cycle estimate by
  a few microvolts of full scale.
- slewing and settling. A step left 36 ns to settle with a time constant under 5 ns keeps an
  error under 1e-3 of itself, much of it common to a1 and a3, which cancels at DC.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, environment, print_figures
from .edges import crossings, sample
from .fits import fit
from .loop import (average_power, bits_from_levels, dc_estimate, fit_integrator, ideal_bits,
                   in_long_runs, longest_run, outside_range, repeat_period, settled_after,
                   worst_deviation)
from .model import run_model
from .waves import column, read_table

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/ovedsm_int1.sp", "spice/ovedsm_int2.sp", "spice/ovedsm_modulator.sp"]
SAVED = ["clk", "bit", "vdd", "vrefp", "vrefn", "vcm", "vcmi", "ibias1", "ibias2",
         "xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "vvdd#branch", "vvrefp#branch",
         "vvrefn#branch", "vvcm#branch", "vvcmi#branch", "vclk#branch"]

CLOCK_HZ = 12.288e6
PERIOD = 1 / CLOCK_HZ
RAMP = 1e-6
# rst_n rises a microsecond after the ramp, when both opamps are biased at the
# slow corners, and the window opens well after the loop has settled
RELEASE = 2e-6
WINDOW_START = 3.5e-6
WINDOW_CYCLES = 256
EDGE = 200e-12
A1 = 0.2

# start-up must end this long before the window opens
SETTLED_LEAD = 0.5e-6

# no tight step cap: every corner of the clock pwl is a breakpoint, so each edge
# gets short steps from truncation error alone, and 2 ns only bounds the quiet
# stretches. a 0.25 ns cap cost about 410 steps a cycle against about 150.
STEP = 1e-9
MAX_STEP = 2e-9

VCM = 0.8
VCMI = 0.4
VREFP = 1.3
VREFN = 0.3
BIAS = 10e-6
CM_TOLERANCE = 0.02
# An opamp output within this of a rail has its cascode and current source both
# in triode, so the opamp has lost its gain. Start-up waits until every output
# is clear of that band.
RAIL_MARGIN = 0.1
# A run of equal bits counts as start-up when it is longer than the ideal loop
# makes from rest at the same input or its negative, by a quarter and at least
# two cycles. From rest the ideal loop's first bit is -1, so the two signs start
# from mirrored states and between them cover runs that other starting states
# give. At 0.9 of full scale the ideal loop holds one bit for 28 cycles.
IDEAL_CYCLES = 4096
RUN_MARGIN = 1.25

# the ideal loop at 0.4725 repeats with no period over the window, and 256 x =
# 120.96 sits next to an odd count of ones, so V1 must end about one a1 step
# from where it began and the estimate leans on a1. exactly 0.5 holds the loop
# on or near short limit cycles, which bring V1 back to its start and leave the
# int1 fit a handful of distinct states.
INPUT_FS = 0.4725
LONGEST_CYCLE = 128

# cycles of the model from reset before its window, far beyond its settling
MODEL_LEAD = 1024


def sources():
    """Fixed bench sources: name, pin, level, series resistance."""
    return [
        ("vrefp", "vrefp", VREFP, 10),
        ("vrefn", "vrefn", VREFN, 10),
        ("vcm", "vcm", VCM, 10),
        ("vcmi", "vcmi", VCMI, 10),
    ]


def input_pwl(side, input_fs, steps=()):
    """Input of one side ramping with the supply, then stepping to each (time, level) in turn."""
    sign = 1 if side == "p" else -1
    level = VCM + sign * input_fs * (VREFP - VREFN) / 2
    points = [(0.0, 0.0), (RAMP, level)]
    for time, step_fs in steps:
        if time <= points[-1][0]:
            raise MeasureError("input steps must come after the ramp and in order")
        points.append((time, level))
        level = VCM + sign * step_fs * (VREFP - VREFN) / 2
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def input_level(default=INPUT_FS, lowest=-1.0):
    """DC input in units of full scale from SIGNOFF_INPUT_FS, above lowest and below 1, else default."""
    text = os.environ.get("SIGNOFF_INPUT_FS")
    if text is None:
        return default
    try:
        level = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_INPUT_FS={text!r} is not a number") from None
    if not lowest < level < 1:
        raise MeasureError(f"SIGNOFF_INPUT_FS={text} must lie between {lowest:g} and 1 of full scale")
    return level


def ramp(level):
    return f"pwl(0 0 {RAMP:.6g} {level:.6g})"


def clock_pwl(vdd, stop):
    """Bench clock with 200 ps edges whose high level follows the supply ramp."""
    points = [(0.0, 0.0)]
    start = 0.25 * PERIOD
    cycles = int(np.ceil((stop - start) / PERIOD)) + 1
    for k in range(cycles):
        rise = start + k * PERIOD
        fall = rise + PERIOD / 2
        for time, high in ((rise, False), (rise + EDGE, True), (fall, True), (fall + EDGE, False)):
            level = vdd * min(1.0, time / RAMP) if high else 0.0
            points.append((time, level))
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def stimulus(vdd, stop, input_fs, steps=()):
    """Supply ramp, references, input, bias, clock and reset, with the modulator as xdut."""
    lines = [
        "* supply and references ramp together",
        f"vvdd vdd 0 {ramp(vdd)}",
    ]
    for name, pin, level, resistance in sources():
        lines.append(f"v{name} {name}_source 0 {ramp(level)}")
        lines.append(f"r{name} {name}_source {pin} {resistance}")
    for side in ("p", "n"):
        lines.append(f"vvin{side} vin{side}_source 0 {input_pwl(side, input_fs, steps)}")
        lines.append(f"rvin{side} vin{side}_source vin{side} 100")
    lines += [
        f"ibias1 0 ibias1 {ramp(BIAS)}",
        f"ibias2 0 ibias2 {ramp(BIAS)}",
        f"vclk clk_source 0 {clock_pwl(vdd, stop)}",
        "rclk clk_source clk 50",
        f"vrst rst_source 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vdd:.6g})",
        "rrst rst_source rst_n 50",
        "",
        "xdut vinp vinn vrefp vrefn vcm vcmi ibias1 ibias2 clk rst_n bit bitb vdd 0 ovedsm_modulator",
    ]
    return lines


def zeroed_junctions():
    """Control lines that zero the series resistance of the switches' well junctions.

    The kit's pw2dn model gives about 1e-11 ohm with the area in um^2, which stalls the time step.
    """
    return ["foreach model xdut.xint1wellp xdut.xint1welln xdut.xint2.xwellp xdut.xint2.xwelln",
            "  altermod $model:diodeint rs=0",
            "end"]


def transient(stop):
    return f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic"


def control(saved, stop):
    """Start of the control block of a deck on this stimulus, up to its transient."""
    if not saved:
        raise MeasureError("a deck must save at least one vector")
    return [
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        *zeroed_junctions(),
        transient(stop),
    ]


def write_deck(folder, header, netlist, vdd, stop, input_fs, steps=()):
    lines = [
        "* ovedsm modulator from a supply ramp",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [""] + stimulus(vdd, stop, input_fs, steps)
    lines += [""] + control(SAVED, stop)
    lines += [
        "rusage all",
        "let v1p = v(xdut.v1p)",
        "let v1n = v(xdut.v1n)",
        "let v2p = v(xdut.v2p)",
        "let v2n = v(xdut.v2n)",
        "let clock = v(clk)",
        "let level = v(bit)",
        "let supply = v(vdd)",
        "let i_vdd = -i(vvdd)",
        "let i_vrefp = -i(vvrefp)",
        "let i_vrefn = -i(vvrefn)",
        "let i_vcm = -i(vvcm)",
        "let i_vcmi = -i(vvcmi)",
        "let i_clk = -i(vclk)",
        "let p_bias = v(ibias1) * 10u + v(ibias2) * 10u",
        "let p_pins = supply * i_vdd + v(vrefp) * i_vrefp + v(vrefn) * i_vrefn + v(vcm) * i_vcm"
        " + v(vcmi) * i_vcmi + clock * i_clk",
        "wrdata modulator.txt v1p v1n v2p v2n clock level supply i_vrefp i_vrefn p_pins p_bias",
        ".endc",
        ".end",
    ]
    path = folder / "modulator.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, folder):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses", "simulation(s) aborted"):
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise MeasureError(f"ngspice failed ({line.strip()}); see {log}")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log}")


class Record:
    """Phase ends after the supply ramp, with every output at each end and the bit at each end of phi1."""

    def __init__(self, table, vdd, path):
        self.path = path
        self.times = column(table, "time", path)
        clock = column(table, "clock", path)
        falls = crossings(self.times, clock, vdd / 2, -1)
        rises = crossings(self.times, clock, vdd / 2, +1)
        self.falls = falls[(falls > RAMP) & (falls < self.times[-1])]
        ends = np.sort(np.concatenate([falls, rises]))
        self.ends = ends[(ends > RAMP) & (ends < self.times[-1])]
        self.outputs = {name: sample(self.times, column(table, name, path), self.ends)
                        for name in ("v1p", "v1n", "v2p", "v2n")}
        self.bits = bits_from_levels(sample(self.times, column(table, "level", path), self.falls), vdd / 2)
        self.table = table
        self.vdd = vdd

    def window(self, start, cycles):
        """Indices into falls of the cycles + 1 ends of phi1 from start on."""
        first = np.searchsorted(self.falls, start)
        if self.falls.size - first < cycles + 1:
            raise MeasureError(f"{self.path}: {self.falls.size - first} cycles after {start * 1e6:.3g} us, "
                               f"need {cycles + 1}")
        return np.arange(first, first + cycles + 1)

    def states(self, indices):
        """V1 and V2 at the given ends of phi1, differential, in units of the reference."""
        at = self.falls[indices]
        v1 = sample(self.times, column(self.table, "v1p", self.path) - column(self.table, "v1n", self.path), at)
        v2 = sample(self.times, column(self.table, "v2p", self.path) - column(self.table, "v2n", self.path), at)
        return v1 / (VREFP - VREFN), v2 / (VREFP - VREFN)

    def settled(self, indices):
        """Phase ends that lie inside a window."""
        return (self.ends >= self.falls[indices[0]]) & (self.ends <= self.falls[indices[-1]])

    def startup(self, indices, input_fs):
        """Ends of start-up by the common modes, the integrator outputs and the bits.

        Every output must be clear of the rails by RAIL_MARGIN, and the longest run of
        equal bits allowed is the ideal loop's at the input. Nothing after the window counts.
        """
        ends = self.ends <= self.falls[indices[-1]]
        out = {name: values[ends] for name, values in self.outputs.items()}
        cm1 = (out["v1p"] + out["v1n"]) / 2
        cm2 = (out["v2p"] + out["v2n"]) / 2
        outside = outside_range(list(out.values()), RAIL_MARGIN, self.vdd - RAIL_MARGIN)
        ideal = max(longest_run(ideal_bits(level, IDEAL_CYCLES)) for level in (input_fs, -input_fs))
        longest = max(int(np.ceil(RUN_MARGIN * ideal)), ideal + 2)
        cycles = indices[-1] + 1
        return {
            "states": settled_after(self.ends[ends], outside, "integrator outputs"),
            "bits": settled_after(self.falls[:cycles], in_long_runs(self.bits[:cycles], longest), "bits"),
            "common_modes": settled_after(self.ends[ends], (np.abs(cm1 - VCM) > CM_TOLERANCE)
                                          | (np.abs(cm2 - VCM) > CM_TOLERANCE), "common modes"),
        }

    def conversion(self, indices, input_fs):
        """DC estimate of a window against its input, and the window's loop figures."""
        v1, v2 = self.states(indices)
        bits = self.bits[indices]
        cycles = indices.size - 1
        estimate = dc_estimate(bits[:cycles], v1[0], v1[cycles], A1)
        return bits, v1, v2, {
            "mean": bits[:cycles].mean(),
            "estimate": estimate,
            "error_fs": abs(estimate - input_fs),
            "v1_peak": np.abs(v1).max(),
            "v2_peak": np.abs(v2).max(),
        }

    def output_ranges(self, indices):
        """Lowest and highest level of each output at the window's phase ends, in volts."""
        settled = self.settled(indices)
        result = {}
        for name in ("v1p", "v1n", "v2p", "v2n"):
            result[f"{name}_low"] = self.outputs[name][settled].min()
            result[f"{name}_high"] = self.outputs[name][settled].max()
        return result


def startup_figures(record, indices, input_fs, path, before_window=True):
    """Start-up figures, the latest of the three criteria being startup_us.

    With before_window, a start-up that ends less than SETTLED_LEAD before the window fails.

    A mismatch sample can hold a common mode off vcm by more than the start-up
    tolerance for good. The conversion is differential and still measured then, but
    start-up is left unprinted, so that its row fails wherever it is judged.
    """
    try:
        ends = record.startup(indices, input_fs)
    except MeasureError as error:
        print(f"measure.modulator: {path}: {error}, so startup_us is not printed", file=sys.stderr)
        return {}
    startup = max(ends.values())
    window_start = record.falls[indices[0]]
    if before_window and startup > window_start - SETTLED_LEAD:
        raise MeasureError(f"{path}: start-up ends at {startup * 1e6:.3g} us, too close to the "
                           f"window at {window_start * 1e6:.3g} us")
    result = {"startup_us": startup * 1e6}
    result.update({f"startup_{name}_us": time * 1e6 for name, time in ends.items()})
    return result


def figures(table, vdd, path, input_fs=INPUT_FS):
    record = Record(table, vdd, path)
    window = record.window(WINDOW_START, WINDOW_CYCLES)
    bits, v1, v2, result = record.conversion(window, input_fs)
    result["limit_cycle"] = repeat_period(bits[:WINDOW_CYCLES], LONGEST_CYCLE)
    result.update(startup_figures(record, window, input_fs, path))

    settled = record.settled(window)
    out = record.outputs
    result["cm1_offset_mv"] = 1e3 * worst_deviation(((out["v1p"] + out["v1n"]) / 2)[settled], VCM)
    result["cm2_offset_mv"] = 1e3 * worst_deviation(((out["v2p"] + out["v2n"]) / 2)[settled], VCM)
    result.update(record.output_ranges(window))

    times = record.times
    pins = column(table, "p_pins", path) + column(table, "p_bias", path)
    result["power_mw"] = average_power(times, pins, np.ones_like(pins), record.falls[window[0]],
                                       record.falls[window[-1]]) * 1e3

    during = times <= RAMP
    result["ref_peak_ma"] = 1e3 * max(np.abs(column(table, "i_vrefp", path)[during]).max(),
                                      np.abs(column(table, "i_vrefn", path)[during]).max())

    # integrator coefficients as built, from the loop's own cycles
    (a3,), leak1, _, residual1 = fit_integrator(v1, [-bits])
    (a2, a4), leak2, _, residual2 = fit_integrator(v2, [v1, -bits])
    result.update({
        "int1_a3": a3, "int1_leak": leak1, "int1_residual": residual1,
        "int2_a2": a2, "int2_a4": a4, "int2_leak": leak2, "int2_residual": residual2,
    })
    return result


def model_figures(folder, parameters, input_fs, estimate):
    """The model's estimate over the window, its difference from the transistors' and its fitted integrators.

    The integrators are fitted on a second run without the noise terms, because the
    transistors make no noise in a transient run and a noisy fit over 256 cycles would
    bury a leakage of a few 1e-4.
    """
    values = {name: parameter.value for name, parameter in parameters.items()}
    bits, v1, v2 = run_model(folder, values, WINDOW_CYCLES, lead=MODEL_LEAD, dc=input_fs)
    model_estimate = dc_estimate(bits[:WINDOW_CYCLES], v1[0], v1[WINDOW_CYCLES], A1)

    quiet = {name: 0.0 if name.endswith("_noise") else value for name, value in values.items()}
    bits, v1, v2 = run_model(folder, quiet, WINDOW_CYCLES, lead=MODEL_LEAD, dc=input_fs)
    (a3,), leak1, _, _ = fit_integrator(v1, [-bits])
    (a2, a4), leak2, _, _ = fit_integrator(v2, [v1, -bits])
    return {
        "model_estimate": model_estimate,
        "difference_fs": abs(model_estimate - estimate),
        "model_int1_a3": a3, "model_int1_leak": leak1,
        "model_int2_a2": a2, "model_int2_a4": a4, "model_int2_leak": leak2,
        "model_leak1": values["leak1"], "model_leak2": values["leak2"],
        "model_ota1_offset": values["ota1_offset"],
    }


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        input_fs = input_level()
        stop = WINDOW_START + (WINDOW_CYCLES + 2) * PERIOD
        deck = write_deck(folder, header, netlist, vdd, stop, input_fs)
        run_ngspice(deck, folder)
        path = folder / "modulator.txt"
        result = figures(read_table(path), vdd, path, input_fs)

        if os.environ.get("SIGNOFF_SEED"):
            print("measure.modulator: mismatch sample, so the model is not fitted and difference_fs "
                  "is not printed", file=sys.stderr)
        else:
            blocks = folder / "model"
            blocks.mkdir(exist_ok=True)
            parameters = fit(blocks, header, netlist, temperature, vdd,
                             sampler=False, settling=False, ota1_noise=False)
            result.update(model_figures(blocks, parameters, input_fs, result["estimate"]))
    except (MeasureError, ValueError) as error:
        print(f"measure.modulator: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
