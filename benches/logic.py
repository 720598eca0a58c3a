#!/usr/bin/env python3
"""ROMSI sequencer benches in Icarus"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["model/romsi.sv", "rtl/romsi_sequencer.sv"]
PARAMETERS = "model/romsi_tt.params"
BENCHES = [
    ("benches/romsi_logic_tb.sv", "romsi_logic_tb", ["failures", "checks"]),
    ("benches/romsi_reset_tb.sv", "romsi_reset_tb", ["unknowns"]),
]


class LogicError(Exception):
    pass


def summary(text, names):
    """The count printed as 'name = N' for each name, exactly once each."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    failed = len(re.findall(r"^logic: FAIL ", text, re.MULTILINE))
    if "failures" in counts and failed != counts["failures"]:
        raise LogicError(f"{failed} FAIL lines against failures = {counts['failures']}")
    return counts


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    parameters = os.path.join(ROOT, PARAMETERS)
    if not os.path.exists(parameters):
        raise LogicError(f"no model parameters {parameters}")

    figures = {}
    for bench, top, names in BENCHES:
        # compile the model, the sequencer and the bench
        print(f"logic: compiling {bench}", flush=True)
        image = os.path.join(folder, top + ".vvp")
        sources = [os.path.join(ROOT, name) for name in SOURCES + [bench]]
        run(["iverilog", "-g2012", "-s", top, "-o", image] + sources, folder)

        # run it and read its counts
        print(f"logic: running {top}", flush=True)
        text = run(["vvp", "-n", image, f"+params={parameters}"], folder)
        with open(os.path.join(folder, top + ".log"), "w") as handle:
            handle.write(text)
        for line in text.splitlines():
            if line.startswith(("logic: FAIL", "reset: unknown")):
                print(line)
        figures.update(summary(text, names))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
