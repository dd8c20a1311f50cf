#!/usr/bin/env python3
# Icarus benches of the self-test logic

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

BENCHES = {
    "logic": {
        "top": "self_test_tb",
        "sources": ["rtl/self_test.sv", "rtl/pixel_model.sv",
                    "benches/logic/logic_case.sv", "benches/logic/self_test_tb.sv"],
        "figure": "failures",
    },
    "reset": {
        "top": "reset_tb",
        "sources": ["rtl/self_test.sv", "rtl/pixel_model.sv", "benches/logic/reset_tb.sv"],
        "figure": "unknown_outputs",
    },
}


def figure_value(output, figure):
    # Take exactly one integer line of the bench's figure
    found = re.findall(rf"^{figure} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{figure} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"{figure} is not a count: {found[0]!r}")
    return int(found[0])


def run(name, root, work):
    bench = BENCHES[name]
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"

    # Compile the RTL and the bench
    print(f"{name}: compiling {' '.join(bench['sources'])}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)]
                              + bench["sources"], cwd=root)
    if compiled.returncode != 0:
        print(f"{name}: compilation failed", flush=True)
        return 1

    # Simulate and pass the bench's report through
    print(f"{name}: simulating", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=root, capture_output=True,
                            text=True, timeout=600)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        print(f"{name}: the simulation ended with code {result.returncode}", flush=True)
        return 1
    try:
        figure_value(result.stdout, bench["figure"])
    except ValueError as error:
        print(f"{name}: {error}", flush=True)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--root", type=Path, default=ROOT, help="project to take the sources from")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or args.root / "build" / "logic")
    return run(args.bench, args.root, work)


if __name__ == "__main__":
    sys.exit(main())
