"""The whole modulator from a supply ramp, converting a DC input, and the model beside it.

Run by sign-off as a command bench (python3 -m measure.modulator) from the project root. It writes
the deck into SIGNOFF_DIR, runs ngspice with no operating point, and prints the figures of the
256-cycle window. SIGNOFF_INPUT_FS, when set (signoff sim ... --at input_fs=0.5), replaces the DC
input level.

The model's parameters are then fitted from block runs at the same corner (measure.fits, in
SIGNOFF_DIR/model), never from this run's bits, and the model converts the same input over the
same 256 cycles after a lead-in from reset. difference_fs compares the two DC estimates. Three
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
from .loop import (average_power, bits_from_levels, dc_estimate, fit_integrator, repeat_period,
                   startup_time, worst_deviation)
from .model import run_model
from .waves import column, read_table

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/ovedsm_int1.sp", "spice/ovedsm_int2.sp", "spice/ovedsm_modulator.sp"]

CLOCK_HZ = 12.288e6
PERIOD = 1 / CLOCK_HZ
RAMP = 1e-6
# the window opens after the longest start-up the startup row allows, and then some
WINDOW_START = 4.5e-6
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

# the ideal loop at 0.4725 repeats with no period over the window, and 256 x =
# 120.96 sits next to an odd count of ones, so V1 must end about one a1 step
# from where it began and the estimate leans on a1. exactly 0.5 holds the loop
# on or near short limit cycles, which bring V1 back to its start and leave the
# int1 fit a handful of distinct states.
INPUT_FS = 0.4725
LONGEST_CYCLE = 128

# cycles of the model from reset before its window, far beyond its settling
MODEL_LEAD = 1024


def sources(input_fs):
    """Bench sources: name, pin, level, series resistance."""
    return [
        ("vrefp", "vrefp", VREFP, 10),
        ("vrefn", "vrefn", VREFN, 10),
        ("vcm", "vcm", VCM, 10),
        ("vcmi", "vcmi", VCMI, 10),
        ("vinp", "vinp", VCM + input_fs * (VREFP - VREFN) / 2, 100),
        ("vinn", "vinn", VCM - input_fs * (VREFP - VREFN) / 2, 100),
    ]


def input_level():
    text = os.environ.get("SIGNOFF_INPUT_FS")
    if text is None:
        return INPUT_FS
    try:
        level = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_INPUT_FS={text!r} is not a number") from None
    if not -1 < level < 1:
        raise MeasureError(f"SIGNOFF_INPUT_FS={text} lies outside full scale")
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


def stimulus(vdd, stop, input_fs):
    """Supply ramp, references, input, bias and clock, with the modulator as xdut."""
    lines = [
        "* supply and references ramp together",
        f"vvdd vdd 0 {ramp(vdd)}",
    ]
    for name, pin, level, resistance in sources(input_fs):
        lines.append(f"v{name} {name}_source 0 {ramp(level)}")
        lines.append(f"r{name} {name}_source {pin} {resistance}")
    lines += [
        f"ibias1 0 ibias1 {ramp(BIAS)}",
        f"ibias2 0 ibias2 {ramp(BIAS)}",
        f"vclk clk_source 0 {clock_pwl(vdd, stop)}",
        "rclk clk_source clk 50",
        "",
        "xdut vinp vinn vrefp vrefn vcm vcmi ibias1 ibias2 clk bit bitb vdd 0 ovedsm_modulator",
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


def write_deck(folder, header, netlist, vdd, stop, input_fs):
    lines = [
        "* ovedsm modulator from a supply ramp",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [""] + stimulus(vdd, stop, input_fs)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clk bit vdd vrefp vrefn vcm vcmi ibias1 ibias2 xdut.v1p xdut.v1n xdut.v2p xdut.v2n "
        "vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch vvcmi#branch vclk#branch",
        *zeroed_junctions(),
        transient(stop),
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


def figures(table, vdd, path, input_fs=INPUT_FS):
    times = column(table, "time", path)
    clock = column(table, "clock", path)
    falls = crossings(times, clock, vdd / 2, -1)
    falls = falls[falls > RAMP]
    rises = crossings(times, clock, vdd / 2, +1)
    rises = rises[rises > RAMP]

    # ends of phi1, where V1, V2 and the bit are read
    window = falls[falls >= WINDOW_START]
    if window.size < WINDOW_CYCLES + 1:
        raise MeasureError(f"{path}: {window.size} cycles after the window opens, need {WINDOW_CYCLES + 1}")
    window = window[:WINDOW_CYCLES + 1]
    v1 = sample(times, column(table, "v1p", path) - column(table, "v1n", path), window) / (VREFP - VREFN)
    v2 = sample(times, column(table, "v2p", path) - column(table, "v2n", path), window) / (VREFP - VREFN)
    bits = bits_from_levels(sample(times, column(table, "level", path), window), vdd / 2)

    estimate = dc_estimate(bits[:WINDOW_CYCLES], v1[0], v1[WINDOW_CYCLES], A1)
    result = {
        "mean": bits[:WINDOW_CYCLES].mean(),
        "estimate": estimate,
        "error_fs": abs(estimate - input_fs),
        "limit_cycle": repeat_period(bits[:WINDOW_CYCLES], LONGEST_CYCLE),
    }

    # settled common modes at the end of every phase
    ends = np.sort(np.concatenate([falls, rises]))
    ends = ends[ends < times[-1]]
    cm1 = sample(times, (column(table, "v1p", path) + column(table, "v1n", path)) / 2, ends)
    cm2 = sample(times, (column(table, "v2p", path) + column(table, "v2n", path)) / 2, ends)
    # A mismatch sample can hold a common mode off vcm by more than the start-up
    # tolerance for good. The conversion is differential and still measured then,
    # but start-up is left unprinted, so that its row fails wherever it is judged.
    try:
        startup = startup_time(ends, [cm1, cm2], VCM, CM_TOLERANCE)
    except MeasureError as error:
        print(f"measure.modulator: {path}: {error}, so startup_us is not printed", file=sys.stderr)
    else:
        if startup > WINDOW_START - SETTLED_LEAD:
            raise MeasureError(f"{path}: start-up ends at {startup * 1e6:.3g} us, too close to the "
                               f"window at {WINDOW_START * 1e6:.3g} us")
        result["startup_us"] = startup * 1e6
    settled = ends >= window[0]
    result["cm1_offset_mv"] = 1e3 * (worst_deviation(cm1[settled], VCM))
    result["cm2_offset_mv"] = 1e3 * (worst_deviation(cm2[settled], VCM))

    pins = column(table, "p_pins", path) + column(table, "p_bias", path)
    result["power_mw"] = average_power(times, pins, np.ones_like(pins), window[0], window[-1]) * 1e3

    during = times <= RAMP
    result["ref_peak_ma"] = 1e3 * max(np.abs(column(table, "i_vrefp", path)[during]).max(),
                                      np.abs(column(table, "i_vrefn", path)[during]).max())

    # integrator coefficients as built, from the loop's own cycles
    (a3,), leak1, _, residual1 = fit_integrator(v1, [-bits])
    (a2, a4), leak2, _, residual2 = fit_integrator(v2, [v1, -bits])
    result.update({
        "int1_a3": a3, "int1_leak": leak1, "int1_residual": residual1,
        "int2_a2": a2, "int2_a4": a4, "int2_leak": leak2, "int2_residual": residual2,
        "v1_peak": np.abs(v1).max(), "v2_peak": np.abs(v2).max(),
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
