#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "failures": ("gt_cal_tb", "tb/gt_cal_tb.sv"),
    "unknown_outputs": ("gt_cal_reset_tb", "tb/gt_cal_reset_tb.sv"),
}


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The one integer printed as 'name = N'; anything else is an error."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def run(command, what):
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return done.stdout


def bench(name, rtl, build):
    top, source = BENCHES[name]
    image = build / f"{top}.vvp"
    build.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(rtl / "gt_cal.sv"), str(ROOT / source)], f"compiling {top}")
    output = run(["vvp", "-n", str(image)], f"simulating {top}")
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return figure(output, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of gt_cal")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder holding gt_cal.sv")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl")
    args = parser.parse_args(argv)
    try:
        results = {name: bench(name, args.rtl.resolve(), args.build.resolve()) for name in BENCHES}
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
