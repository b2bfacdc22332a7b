#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl" / "cuedrive_ctrl.sv"
BENCH = [HERE / "cuedrive_pins.sv", HERE / "cuedrive_ctrl_bench.sv"]
RESET = HERE / "cuedrive_ctrl_reset.sv"

# The highest clock, the lowest clock that the datasheet states for the supply-current recovery,
# and one between.
CLOCKS_PS = {"50 MHz": 20000, "33.3 MHz": 30000, "25 MHz": 40000}


class BenchError(Exception):
    pass


def figure(text, name, source):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source}: expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(top, sources, output, parameters=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    options = [f"-P{top}.{name}={value}" for name, value in parameters]
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, *options, "-o", str(output), *map(str, sources)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def simulate(program, log):
    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{program.name} stopped with exit code {result.returncode}:\n{tail}")
    return result.stdout


def run(folder, rtl):
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0
    for label, period in CLOCKS_PS.items():
        stem = f"bench_{period // 1000}ns"
        program = compile_bench("cuedrive_ctrl_bench", [rtl, *BENCH], folder / f"{stem}.vvp",
                                [("PERIOD_PS", period)])
        count = figure(simulate(program, folder / f"{stem}.log"), "failures", stem)
        print(f"bench at {label}: {count} failures")
        failures += count

    # The reset test does not depend on the clock rate, so it runs once.
    program = compile_bench("cuedrive_ctrl_reset", [rtl, RESET], folder / "reset.vvp")
    unknown = figure(simulate(program, folder / "reset.log"), "unknown_outputs", "reset")
    return failures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the control logic's testbench and reset test in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/rtl"),
                        help="folder for the compiled benches and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="the control logic's source")
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero when a check fails")
    args = parser.parse_args(argv)

    try:
        failures, unknown = run(Path(args.out), Path(args.rtl))
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if args.check and (failures or unknown):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
