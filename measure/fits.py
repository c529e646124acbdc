"""Parameters of the loop model, fitted from short block runs at one corner.

Each run is a project bench deck (or a shortened copy of one) on the corner's header and
netlist, so the drawn cells are simulated as extracted. A parameter that cannot be fitted
raises MeasureError, and nothing falls back to the ideal loop.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .edges import crossings
from .noise import BOLTZMANN, OSR, band_power, figures as noise_figures, read_spectra
from .post import held_samples
from .thd import signed_harmonics
from .waves import column, read_table

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("ovedsm_bootswitch", "ovedsm_bootswitch_s2", "ovedsm_ota1", "ovedsm_ota2", "ovedsm_comparator", "ovedsm_clockgen")

VCM = 0.8
# full scale and the reference, both differential
VREF = 1.0
OPERATING_POINT_MV = 5.0
# the point where an output stops swinging: its incremental gain a tenth of mid-scale
SWING_GAIN_DROP = 0.1
# No deck without mismatch gives OTA1 an offset, so the model takes none unless
# one is set. Its spread over the mismatch samples is in the datasheet.
OTA1_OFFSET_FS = 0.0

# the settle bench's slow-corner phases: phi2e is high for half a period less the
# 3.6 ns gap and the 0.5 ns early fall, and the model takes that at every corner
SETTLE_TIME = 1 / 12.288e6 / 2 - 3.6e-9 - 0.5e-9
SAMPLER_TONE_HZ = 20e3
SAMPLER_AMPLITUDE = 1.0

# capacitor groups of the p side, by instance name, and their n-side twins
CAPACITORS = {
    "cs1": ("ovedsm_int1", "Xcs1p", "Xcs1n"),
    "ci1": ("ovedsm_int1", "Xci1p", "Xci1n"),
    "cs2a": ("ovedsm_int2", "Xcs2ap", "Xcs2an"),
    "cs2b": ("ovedsm_int2", "Xcs2cp", "Xcs2cn"),
    "ci2": ("ovedsm_int2", "Xci2p", "Xci2n"),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

FAILURES = ("Error", "error:", "Timestep too small", "doAnalyses", "simulation(s) aborted",
            "singular matrix", "no such vector")


@dataclass
class Parameter:
    value: float
    unit: str
    source: str


# decks

def bench_deck(name, header, netlist, changes=None, text=None):
    """A bench deck of the project on the corner's header and netlist.

    Leaf cells come from the netlist, which carries the drawn ones extracted, and the levels
    above them from spice/. changes maps the start of a line to its replacement, and each
    must match exactly one line.
    """
    if text is None:
        path = ROOT / "benches" / f"{name}.sp"
        if not path.is_file():
            raise MeasureError(f"{path}: no such bench deck")
        text = path.read_text()
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"bench deck {name} is empty")

    changes = dict(changes or {})
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+\$ROOT/spice/(\w+)\.sp\s*$", line, re.IGNORECASE)
        if include and include.group(1) in LEAF_CELLS:
            continue
        matched = [start for start in changes if line.startswith(start)]
        if len(matched) > 1:
            raise MeasureError(f"bench deck {name}: line {line!r} matches more than one change")
        if matched:
            line = changes.pop(matched[0])
        body.append(line.replace("$ROOT", str(ROOT)))
    if changes:
        raise MeasureError(f"bench deck {name}: no line starts with {', '.join(map(repr, changes))}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def printed_values(text):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled value in {line.strip()!r}") from None
    return values


def check_log(text, where):
    for line in text.splitlines():
        failed = "failed" in line and not line.lstrip().lower().startswith(("warning", "note"))
        if failed or any(marker in line for marker in FAILURES):
            raise MeasureError(f"ngspice failed in {where} ({line.strip()})")


def run_deck(folder, name, text, wanted=()):
    """Run a deck in folder and return what it printed; every name in wanted must be there."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    check_log(output, log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log}")
    values = printed_values(output)
    missing = [key for key in wanted if key not in values]
    if missing:
        raise MeasureError(f"{log}: {', '.join(missing)} not printed")
    return values


def held_point(values, where):
    if values["op_diff_mv"] > OPERATING_POINT_MV:
        raise MeasureError(f"{where}: held operating point is {values['op_diff_mv']:.3g} mV from the clocked run, "
                           f"over {OPERATING_POINT_MV:g} mV")


# capacitors

def netlist_capacitors(paths=None):
    """Units (w, l) of each capacitor group, p side, from the integrators' netlists."""
    paths = paths or [ROOT / "spice" / "ovedsm_int1.sp", ROOT / "spice" / "ovedsm_int2.sp"]
    units = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        subcircuit = None
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                subcircuit = fields[1]
            elif fields[0].lower() == ".ends":
                subcircuit = None
            elif len(fields) >= 6 and fields[3] == MIM:
                size = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
                try:
                    unit = (float(size["w"]), float(size["l"]))
                except (KeyError, ValueError):
                    raise MeasureError(f"{path}: no w and l in {line.strip()!r}") from None
                units.setdefault((subcircuit, fields[0].lower()), unit)
    groups = {}
    for group, (subcircuit, positive, negative) in CAPACITORS.items():
        sides = []
        for prefix in (positive, negative):
            pattern = re.compile(re.escape(prefix.lower()) + r"\d*$")
            sides.append(sorted(unit for (owner, name), unit in units.items()
                                if owner == subcircuit and pattern.match(name)))
        if not sides[0]:
            raise MeasureError(f"no {positive} capacitor in {subcircuit}")
        if sides[0] != sides[1]:
            raise MeasureError(f"{group}: the {positive} and {negative} units differ")
        groups[group] = sides[0]
    return groups


def unit_deck(header, sizes):
    lines = ["mim units at the corner", f".include {header}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"Xunit{index} unit{index} 0 {MIM} w={width:g} l={length:g}",
                  f"vunit{index} unit{index} 0 dc 0 ac 1"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines += [f"let unit{index}_ff = 1e15*mag(i(vunit{index}))/(2*pi*real(frequency))",
                  f"print unit{index}_ff"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(folder, header, groups):
    """Each group's capacitance in farads, from one of each unit at the corner."""
    sizes = sorted({unit for units in groups.values() for unit in units})
    wanted = [f"unit{index}_ff" for index in range(len(sizes))]
    values = run_deck(folder, "units", unit_deck(header, sizes), wanted)
    unit_farads = {size: values[name] * 1e-15 for size, name in zip(sizes, wanted)}
    for size, farads in unit_farads.items():
        if not 1e-15 < farads < 1e-11:
            raise MeasureError(f"unit {size} measured {farads:g} F")
    return {group: sum(unit_farads[unit] for unit in units) for group, units in groups.items()}


# fits on simulated data

def ktc_noise(capacitance, temperature_c):
    """rms a sample of 4kT/C: both sides and both phases of a differential sampler."""
    if capacitance <= 0 or not -60 <= temperature_c <= 200:
        raise MeasureError("kT/C needs a positive capacitance and a temperature in range")
    return float(np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / capacitance))


def finite_gain(gain_db, sampled_over_integrating):
    """Leakage of the state and charge transfer ratio a cycle for an opamp gain in dB."""
    if not 20 <= gain_db <= 200:
        raise MeasureError(f"opamp gain {gain_db:g} dB is out of range")
    gain = 10 ** (gain_db / 20)
    return sampled_over_integrating / gain, 1 / (1 + (1 + sampled_over_integrating) / gain)


def last_exit(times, error, band):
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return times[0]
    index = outside[-1]
    if index + 1 >= times.size:
        raise MeasureError("the step never settles within the record")
    e0, e1 = abs(error[index]), abs(error[index + 1])
    return times[index] + (e0 - band) * (times[index + 1] - times[index]) / (e0 - e1)


def step_response(times, values, start, final_window=2e-9, resolution=0.1e-9, smoothing=5):
    """Slew rate and settling time constant of a step that begins at start.

    The slew rate is the steepest slope toward the final value over half-nanosecond
    stretches. The time constant is the time between the last exits from bands of 2% and
    0.2% of the step, over ln 10, which an overshoot does not upset.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 10:
        raise MeasureError("a step needs equal vectors of ten or more points")
    if not times[0] <= start < times[-1] - 10e-9:
        raise MeasureError("the step starts outside the record or too near its end")
    after = times >= start
    times, values = times[after], values[after]
    final = values[times >= times[-1] - final_window].mean()
    initial = values[0]
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"step of {step:g} is too small to fit")

    grid = np.arange(times[0], times[-1], resolution)
    slope = np.sign(step) * np.diff(np.interp(grid, times, values)) / resolution
    slope = np.convolve(slope, np.ones(smoothing) / smoothing, mode="valid")
    slew = slope.max()
    if slew <= 0:
        raise MeasureError("the record never moves toward its final value")

    error = final - values
    coarse = last_exit(times, error, 0.02 * abs(step))
    fine = last_exit(times, error, 0.002 * abs(step))
    if fine <= coarse:
        raise MeasureError("the step leaves no exponential tail to fit")
    return float(slew), float((fine - coarse) / np.log(10)), float(step)


def output_swing(vout, vin, side, vcm=VCM):
    """Differential swing from a sweep that drives the outputs apart, side being one of them.

    The limits are where the incremental gain falls to SWING_GAIN_DROP of its value at
    vcm, and the swing is twice the nearer limit's distance from vcm, since the common-mode
    loop moves the other output the opposite way.
    """
    vout, vin, side = (np.asarray(vector, dtype=float) for vector in (vout, vin, side))
    if not vout.shape == vin.shape == side.shape or vout.size < 20:
        raise MeasureError("a swing sweep needs three equal vectors of twenty or more points")
    order = np.argsort(side)
    vout, vin, side = vout[order], vin[order], side[order]
    if not side[0] < vcm < side[-1]:
        raise MeasureError("the sweep does not cross the common mode")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.abs(np.gradient(vout) / np.gradient(vin))
    middle = int(np.argmin(np.abs(side - vcm)))
    if not np.isfinite(gain[middle]) or gain[middle] < 10:
        raise MeasureError(f"incremental gain at the common mode is {gain[middle]:g}")
    low_gain = ~(gain >= SWING_GAIN_DROP * gain[middle])
    below = np.nonzero(low_gain[:middle])[0]
    above = np.nonzero(low_gain[middle:])[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach the output's limits on both sides")
    low = side[below[-1] + 1]
    high = side[middle + above[0] - 1]
    return float(2 * min(high - vcm, vcm - low)), float(low), float(high)


def sampler_polynomial(times, values, frequency=SAMPLER_TONE_HZ, amplitude=SAMPLER_AMPLITUDE):
    """Coefficients h2 and h3 of u + h2 u^2 + h3 u^3 from a sampled tone of the given amplitude."""
    second, third = signed_harmonics(times, values, frequency, 9)[:2]
    return 2 * second / amplitude, 4 * third / amplitude ** 2


def opamp_noise(frequencies, total, flicker, beta, referral):
    """rms a sample of an opamp's noise, sampled white part and in-band flicker as one white figure."""
    if not 0 < beta < 1 or referral <= 0:
        raise MeasureError("feedback factor and referral must be positive, beta under 1")
    sampled = band_power(frequencies, total, 10e3, frequencies[-1]) / OSR
    flicker_in_band = band_power(frequencies, flicker, 12.288e6 / 65536, 24e3)
    in_band = beta * referral * np.sqrt(sampled + flicker_in_band)
    return float(in_band * np.sqrt(OSR)), float(in_band)


# block runs

def run_ota1(folder, header, netlist):
    control = ["* output swing, both outputs driven apart through one hold from rail to rail",
               "set wr_singlescale", "set wr_vecnames",
               "dc vhp -1.5 1.5 25m",
               "let vout = v(outp) - v(outn)", "let vin = v(sump) - v(sumn)", "let side = v(outn)",
               "wrdata swing1.txt vout vin side"]
    text = bench_deck("ota1", header, netlist)
    text = text.replace("\n.endc\n", "\n" + "\n".join(control) + "\n.endc\n")
    values = run_deck(folder, "ota1", text, ["op_diff_mv", "dc_gain_db"])
    held_point(values, "ota1 deck")
    table = read_table(Path(folder) / "swing1.txt")
    swing = output_swing(column(table, "vout"), column(table, "vin"), column(table, "side"))
    return values["dc_gain_db"], swing


def run_ota1_noise(folder, header, netlist, temperature_c):
    values = run_deck(folder, "noise", bench_deck("noise", header, netlist), ["op_diff_mv", "beta", "cs1_pf"])
    held_point(values, "noise deck")
    frequencies, total, flicker = read_spectra(Path(folder) / "noise.txt")
    return noise_figures(frequencies, total, flicker, values["beta"], values["cs1_pf"] * 1e-12, temperature_c)


def ota1_offset():
    """OTA1's offset referred to the input, from SIGNOFF_OTA1_OFFSET_FS or the default."""
    text = os.environ.get("SIGNOFF_OTA1_OFFSET_FS")
    if text is None:
        return OTA1_OFFSET_FS, "default"
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_OTA1_OFFSET_FS={text!r} is not a number") from None
    if not abs(value) < 0.1:
        raise MeasureError(f"SIGNOFF_OTA1_OFFSET_FS={text} is no offset")
    return value, "set by --at ota1_offset_fs"


def run_settle(folder, header, netlist):
    # two warm-up cycles and a 60 ns tail give the slew rate and time constant of the
    # bench's six cycles and 210 ns to three digits, in an eighth of the time
    changes = {".param warmup=": ".param warmup=2",
               ".param tstop=": ".param tstop={tfinal+60n}",
               ".tran ": ".tran 20p {tstop} 0 0.1n"}
    run_deck(folder, "settle", bench_deck("settle", header, netlist, changes))
    path = Path(folder) / "settle.txt"
    table = read_table(path)
    times = column(table, "time", path)
    phi2 = column(table, "phi2", path)
    rises = crossings(times, phi2, 0.5 * phi2.max(), +1)
    if rises.size == 0:
        raise MeasureError(f"{path}: phi2 never rises")
    return step_response(times, column(table, "v1", path), rises[-1])


def run_ota2(folder, header, netlist):
    values = run_deck(folder, "ota2", bench_deck("ota2", header, netlist),
                      ["op_diff_mv", "dc_gain_db", "beta", "offset_mv"])
    held_point(values, "ota2 deck")
    folder = Path(folder)
    spectra = read_spectra(folder / "noise2.txt")
    table = read_table(folder / "step2.txt")
    step = step_response(column(table, "time"), column(table, "v2"), 2e-9)
    table = read_table(folder / "swing2.txt")
    swing = output_swing(column(table, "vout"), column(table, "vin"), column(table, "side"))
    return values, spectra, step, swing


def run_sampler(folder, header, netlist, vdd):
    run_deck(folder, "sampler", bench_deck("sampler", header, netlist))
    edges, values = held_samples(Path(folder), vdd)
    return sampler_polynomial(edges, values)


# all of them

def fit(folder, header, netlist, temperature_c, vdd, sampler=True, settling=True, ota1_noise=True):
    """Every parameter of the model with its source; sampler, settling and OTA1 noise may be left ideal."""
    folder = Path(folder)
    parameters = {}

    groups = netlist_capacitors()
    farads = capacitances(folder, header, groups)
    cs1, ci1, cs2a, cs2b, ci2 = (farads[name] for name in ("cs1", "ci1", "cs2a", "cs2b", "ci2"))
    counts = ", ".join(f"{name} {farads[name] * 1e12:.4g} pF of {len(groups[name])}" for name in groups)
    source = f"netlist capacitors, units measured at the corner: {counts}"
    parameters["a1"] = Parameter(cs1 / ci1, "", source)
    parameters["a3"] = Parameter(cs1 / ci1, "", "the same Cs1 over Ci1")
    parameters["a2"] = Parameter(cs2a / ci2, "", "Cs2a over Ci2")
    parameters["a4"] = Parameter(cs2b / ci2, "", "Cs2b over Ci2")

    parameters["ktc1_noise"] = Parameter(ktc_noise(cs1, temperature_c) / VREF, "fs",
                                         f"4kT/Cs1 at {temperature_c:g} C, Cs1 {cs1 * 1e12:.4g} pF")
    ktc2 = np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * (cs2a + cs2b)) / cs2a
    parameters["ktc2_noise"] = Parameter(float(ktc2) / VREF, "ref",
                                         "4kT(Cs2a + Cs2b)/Cs2a^2, referred to v1")

    gain1_db, (swing1, low1, high1) = run_ota1(folder, header, netlist)
    leak1, transfer1 = finite_gain(gain1_db, cs1 / ci1)
    parameters["leak1"] = Parameter(leak1, "", f"(Cs1/Ci1)/A, A {gain1_db:.4g} dB from the ota1 deck")
    parameters["transfer1"] = Parameter(transfer1, "", "1/(1 + (1 + Cs1/Ci1)/A)")
    parameters["swing1"] = Parameter(swing1 / VREF, "ref",
                                     f"ota1 deck sweep, gain down 20 dB at {low1:.3f} V and {high1:.3f} V")

    if ota1_noise:
        noise = run_ota1_noise(folder, header, netlist, temperature_c)
        parameters["ota1_noise"] = Parameter(noise["ota1_noise_uv"] * 1e-6 * np.sqrt(OSR) / VREF, "fs",
                                             f".noise estimate, noise deck: {noise['ota1_noise_uv']:.3g} uV "
                                             f"in band x sqrt({OSR})")

    offset, origin = ota1_offset()
    parameters["ota1_offset"] = Parameter(offset, "fs", f"{origin}, untrimmed offset is a mismatch figure "
                                          "(conversion_mismatch)")

    values, spectra, step2, (swing2, low2, high2) = run_ota2(folder, header, netlist)
    referral = (cs2a + cs2b) / cs2a
    per_sample, in_band = opamp_noise(*spectra, values["beta"], referral)
    parameters["ota2_noise"] = Parameter(per_sample / VREF, "ref",
                                         f".noise estimate, ota2 deck: {in_band * 1e6:.3g} uV in band at v1, "
                                         f"beta {values['beta']:.3f}")
    leak2, transfer2 = finite_gain(values["dc_gain_db"], (cs2a + cs2b) / ci2)
    parameters["leak2"] = Parameter(leak2, "", f"((Cs2a + Cs2b)/Ci2)/A, A {values['dc_gain_db']:.4g} dB "
                                    "from the ota2 deck")
    parameters["transfer2"] = Parameter(transfer2, "", "1/(1 + (1 + (Cs2a + Cs2b)/Ci2)/A)")
    parameters["ota2_offset"] = Parameter(-values["offset_mv"] * 1e-3 * referral / VREF, "ref",
                                          f"ota2 deck, {values['offset_mv']:.4g} mV between the summing nodes, "
                                          "referred to v1")
    parameters["swing2"] = Parameter(swing2 / VREF, "ref",
                                     f"ota2 deck sweep, gain down 20 dB at {low2:.3f} V and {high2:.3f} V")
    slew2, tau2, size2 = step2
    parameters["slew2"] = Parameter(slew2 / VREF, "ref/s", f"ota2 deck, {size2:.3g} V step on cs2a")
    parameters["tau2"] = Parameter(tau2, "s", "ota2 deck, 2% to 0.2% of the step")

    # the comparator decides on v2 after both integrators, so its offset moves only
    # the mean of v2, which the loop takes up; it is left out
    parameters["comparator_offset"] = Parameter(0.0, "ref", "left out: suppressed by the loop ahead of it")

    if settling:
        slew1, tau1, size1 = run_settle(folder, header, netlist)
        parameters["slew1"] = Parameter(slew1 / VREF, "ref/s", f"settle deck, {size1:.3g} V step of v1")
        parameters["tau1"] = Parameter(tau1, "s", "settle deck, 2% to 0.2% of the step")
        parameters["settle_time"] = Parameter(SETTLE_TIME, "s", "phi2e high at the settle deck's slow-corner gap")
    if sampler:
        h2, h3 = run_sampler(folder, header, netlist, vdd)
        parameters["h2"] = Parameter(h2, "", "sampler deck, fitted 2nd harmonic with its sign")
        parameters["h3"] = Parameter(h3, "", "sampler deck, fitted 3rd harmonic with its sign")
    return parameters
