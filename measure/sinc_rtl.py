"""The sinc3 decimator's RTL in Icarus, fed by the model's bitstream.

Run by sign-off as a command bench (python3 -m measure.sinc_rtl) from the project root, or by hand,
when it works in build/sinc. The testbench compares every word with its own sinc3 sum of the same
bits and counts the unknown output bits from reset on.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import MeasureError, print_figures

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/ovedsm_sinc3.sv", "model/ovedsm_model.sv", "tb/ovedsm_sinc3_tb.sv"]
TOP = "ovedsm_sinc3_tb"
FIGURES = ("failures", "checked", "unknown")
FINISHED = re.compile(r"\$finish called at \d+")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


def sources():
    paths = [ROOT / name for name in SOURCES]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path.relative_to(ROOT)} is missing")
    return paths


def compile_bench(folder):
    image = folder / "sinc3.vvp"
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image)]
    result = subprocess.run(command + [str(path) for path in sources()],
                            capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}".rstrip())
    return image


def run_bench(image, folder):
    # -n turns a $stop into an end rather than an interactive prompt
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            cwd=folder)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    return result.stdout, result.stderr, result.returncode


def figures(stdout, stderr, returncode):
    """The three counts of a testbench run that reached its $finish."""
    if returncode != 0:
        reason = stderr.strip() or (stdout.strip().splitlines() or ["no output"])[-1]
        raise MeasureError(f"vvp exited with {returncode}: {reason}")
    if not FINISHED.search(stdout + stderr):
        raise MeasureError("the testbench ended before its $finish")

    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            continue
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise MeasureError(f"{name} is not a count: {line.strip()!r}")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the testbench output")
    if found["checked"] == 0:
        raise MeasureError("the testbench checked no words")
    return {name: found[name] for name in FIGURES}


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sinc")
        folder.mkdir(parents=True, exist_ok=True)
        image = compile_bench(folder)
        result = figures(*run_bench(image, folder))
    except MeasureError as error:
        print(f"measure.sinc_rtl: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
