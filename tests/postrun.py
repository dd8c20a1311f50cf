# Post script runner for the tests

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder, *options):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    # Keep BLAS to one thread, its start-up costs more than the script itself
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, str(script), *options],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stderr, end="")
    print(result.stdout, end="")
    return result


def figures(result, kind=float):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert re.fullmatch(r"[a-z0-9_]+", name), line
            values[name] = kind(value)
    return values


def write_raw(path, vectors, plotname="Transient Analysis"):
    """Write vectors as an ASCII ngspice raw file, the first as its scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * test case", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = f"{vectors[name][point]:.15e}"
            lines.append(f" {point}\t{value}" if index == 0 else f"\t{value}")
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
