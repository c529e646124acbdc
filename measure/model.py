"""The loop model in Icarus on the corner's fitted parameters, and the SNDR of its bitstream.

Run by sign-off as a command bench (python3 -m measure.model) from the project root. It fits
every parameter from block runs at the corner (measure.fits), runs 65536 samples of a -6 dBFS
tone with each of eight fixed noise seeds, and prints sndr_db, the SNDR of their mean noise power,
with the lowest and highest record beside it and each parameter as figures. A table of the
parameters with their sources goes to stderr. The parameters and the first seed's spectrum stay in
SIGNOFF_DIR for make model.
"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, environment, print_figures
from .fits import Parameter, fit
from .spectrum import coherent_cycles, power_spectrum, sndr_db, sndr_db_of_power

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ovedsm_model.sv"

CLOCK_HZ = 12.288e6
RECORD = 65536
BAND_BINS = 128
TONE_HZ = 5e3
AMPLITUDE = 0.5
LEAD = 1024
SEED = 1
# one record's in-band noise power scatters by about 20% under the window, so
# sndr_db is taken from the mean noise power of eight fixed seeds
SEEDS = 8
TIMEOUT_S = 600


def testbench(parameters, record, lead, dc, amplitude, cycles, seed):
    overrides = [f".{name}({value:.12e})" for name, value in parameters.items()]
    overrides.append(f".seed({int(seed)})")
    return f"""module ovedsm_model_run;
    logic clk = 1'b0;
    real u = 0.0;
    logic y;
    real v1;
    real v2;
    integer n;
    integer file;

    ovedsm_model #(
        {(","+chr(10)+"        ").join(overrides)}
    ) dut (.clk(clk), .u(u), .y(y), .v1(v1), .v2(v2));

    initial begin
        file = $fopen("model.txt", "w");
        for (n = 0; n < {lead + record + 1}; n = n + 1) begin
            u = {dc:.12e} + {amplitude:.12e} * $sin(2.0 * {math.pi:.17g} * {cycles} * n / {record}.0);
            #40 clk = 1'b1;
            #1 if (n >= {lead}) $fwrite(file, "%b %.12e %.12e\\n", y, v1, v2);
            #39 clk = 1'b0;
        end
        $fclose(file);
        $finish;
    end
endmodule
"""


def read_run(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the model wrote no record")
    rows = path.read_text().splitlines()
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} samples, expected {count}")
    bits, v1, v2 = np.empty(count), np.empty(count), np.empty(count)
    for index, row in enumerate(rows):
        fields = row.split()
        if len(fields) != 3 or fields[0] not in ("0", "1"):
            raise MeasureError(f"{path}:{index + 1}: garbled sample {row!r}")
        try:
            v1[index], v2[index] = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{index + 1}: garbled sample {row!r}") from None
        bits[index] = 1.0 if fields[0] == "1" else -1.0
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))):
        raise MeasureError(f"{path}: non-finite integrator states")
    return bits, v1, v2


def run_model(folder, parameters, record, lead=LEAD, dc=0.0, amplitude=0.0, cycles=0, seed=SEED):
    """Bits and states of record + 1 cycles after lead cycles from reset."""
    folder = Path(folder)
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL}: no such model")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
    bench = folder / "ovedsm_model_run.sv"
    bench.write_text(testbench(parameters, record, lead, dc, amplitude, cycles, seed))
    (folder / "model.txt").unlink(missing_ok=True)
    log = folder / "model.log"
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-o", "model.vvp", bench.name, str(MODEL)],
                        ["vvp", "-n", "model.vvp"]):
            try:
                result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
            except FileNotFoundError:
                raise MeasureError(f"{command[0]} is not installed") from None
            if result.returncode != 0:
                raise MeasureError(f"{command[0]} exited with {result.returncode}; see {log}")
    return read_run(folder / "model.txt", record + 1)


def tone_sndr(folder, parameters, amplitude=AMPLITUDE, seed=SEED):
    """SNDR of a coherent tone of the given amplitude, with the record's spectrum."""
    cycles = coherent_cycles(RECORD, CLOCK_HZ, TONE_HZ)
    bits, v1, v2 = run_model(folder, parameters, RECORD, amplitude=amplitude, cycles=cycles, seed=seed)
    bits = bits[:RECORD]
    return sndr_db(bits, cycles, BAND_BINS), cycles, power_spectrum(bits), v1, v2


def mean_sndr(values):
    """SNDR of the mean noise power of several records of the same tone."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite SNDR to average")
    return float(-10 * np.log10(np.mean(10 ** (-values / 10))))


def parameter_table(parameters):
    width = max(len(name) for name in parameters)
    lines = [f"{'parameter':<{width}}  {'value':>12}  {'unit':<5}  source"]
    for name, parameter in parameters.items():
        lines.append(f"{name:<{width}}  {parameter.value:>12.5g}  {parameter.unit:<5}  {parameter.source}")
    return "\n".join(lines)


def read_parameters(folder):
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no parameters (run the model bench first)")
    try:
        record = json.loads(path.read_text())
        return {name: Parameter(float(entry["value"]), entry["unit"], entry["source"])
                for name, entry in record.items()}
    except (ValueError, KeyError, TypeError, AttributeError):
        raise MeasureError(f"{path}: garbled parameters") from None


def report(folder, picture):
    """Parameter table and SNDR of a finished model run, and its spectrum as a picture."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    parameters = read_parameters(folder)
    path = folder / "spectrum.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no spectrum")
    fields = path.read_text().splitlines()[0].split()
    try:
        cycles, record, band = int(fields[2]), int(fields[4]), int(fields[6])
        power = np.loadtxt(path)
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: garbled spectrum") from None
    sndr = sndr_db_of_power(power, cycles, band)
    print(parameter_table(parameters))
    print(f"first seed's sndr = {sndr:.2f} dB (sndr_db above is the mean of {SEEDS} seeds)")

    # the tone's peak bin reads its own level in dBFS
    scale = power[cycles] / AMPLITUDE ** 2
    bins = np.arange(1, power.size)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(bins * CLOCK_HZ / record, 10 * np.log10(power[1:] / scale + 1e-30), linewidth=0.5)
    axes.axvline(band * CLOCK_HZ / record, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS, Kaiser window")
    axes.set_ylim(-200, 0)
    axes.set_title(f"model, {folder.name}, seed {SEED}: SNDR {sndr:.1f} dB in 24 kHz", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"spectrum: {picture}")


def levels(folder, low_dbfs=-80, high_dbfs=0, step_db=5):
    """SNDR against the tone's level, on a finished run's parameters."""
    values = {name: parameter.value for name, parameter in read_parameters(folder).items()}
    rows = []
    for level in range(low_dbfs, high_dbfs + 1, step_db):
        sndr, *_ = tone_sndr(folder, values, amplitude=10 ** (level / 20))
        rows.append((level, sndr))
        print(f"{level:4d} dBFS  {sndr:6.1f} dB", flush=True)
    return rows


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))
        parameters = fit(folder, header, netlist, temperature, vdd)
        values = {name: parameter.value for name, parameter in parameters.items()}
        sndr, cycles, spectrum, v1, v2 = tone_sndr(folder, values)
        spread = [sndr] + [tone_sndr(folder, values, seed=seed)[0] for seed in range(SEED + 1, SEED + SEEDS)]
        record = {name: {"value": parameter.value, "unit": parameter.unit, "source": parameter.source}
                  for name, parameter in parameters.items()}
        (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
        np.savetxt(folder / "spectrum.txt", spectrum, header=f"cycles {cycles} record {RECORD} band {BAND_BINS}")
    except (MeasureError, ValueError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    print(parameter_table(parameters), file=sys.stderr)
    figures = {"sndr_db": mean_sndr(spread), "sndr_lowest_db": min(spread), "sndr_highest_db": max(spread),
               "sndr_first_db": sndr, "tone_hz": cycles * CLOCK_HZ / RECORD,
               "v1_peak": np.abs(v1).max(), "v2_peak": np.abs(v2).max()}
    figures.update(values)
    print_figures(figures)
    return 0


def command(arguments):
    """make model: report DIR PICTURE, or levels DIR."""
    try:
        if len(arguments) == 3 and arguments[0] == "report":
            report(arguments[1], arguments[2])
        elif len(arguments) == 2 and arguments[0] == "levels":
            levels(arguments[1])
        else:
            print("usage: python3 -m measure.model [report DIR PICTURE | levels DIR]", file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(command(sys.argv[1:]) if len(sys.argv) > 1 else main())
