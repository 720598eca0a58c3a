#!/usr/bin/env python3
"""ROMSI model sweep in Icarus."""
import argparse
import os
import subprocess
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(FOLDER, ".."))
SOURCES = [os.path.join(FOLDER, "romsi_sweep_tb.sv"), os.path.join(FOLDER, "romsi.sv"),
           os.path.join(ROOT, "rtl", "romsi_sequencer.sv")]
TRANSFER_CSEN = [0.7e-12 + index * 2.6e-12 / 7 for index in range(8)]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VREF = 0.9
VEXC = 0.9
CREF_UNIT = 25e-15
CF_UNIT = 250e-15


class SweepError(Exception):
    pass


def farads(text):
    """A capacitance written as a number with an optional SPICE suffix (1.5p)."""
    scale = SUFFIXES.get(text[-1:].lower(), 1.0)
    number = text[:-1] if text[-1:].lower() in SUFFIXES else text
    try:
        value = float(number) * scale
    except ValueError:
        raise SweepError(f"not a capacitance: {text!r}") from None
    if not 0 <= value < 1e-9:
        raise SweepError(f"Csen {text} is outside 0 to 1 nF")
    return value


def run(parameters, folder, points, cref=80, cf=15, avdd=1.8):
    """Vout of the model at each Csen point, as rows (Csen, Vout, valid at the sample)."""
    if not os.path.exists(parameters):
        raise SweepError(f"no parameter file {parameters}")
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "romsi_sweep.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program] + SOURCES,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SweepError(f"the model did not compile:\n{compiled.stderr}")
    listing = os.path.join(folder, "points.txt")
    with open(listing, "w") as handle:
        handle.write("".join(f"{point:.6e}\n" for point in points))
    command = ["vvp", "-n", program, f"+params={os.path.abspath(parameters)}", f"+points={listing}",
               f"+cref={cref}", f"+cf={cf}", f"+avdd={avdd}"]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "romsi_sweep.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["sample"] and len(fields) == 4:
            rows.append([float(fields[1]), float(fields[2]), float(fields[3])])
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or len(rows) != len(points):
        raise SweepError(f"the model run failed, see {os.path.join(folder, 'romsi_sweep.log')}")
    return rows


def recovered(vout, cref, cf):
    """Csen from Vout with the nominal bank values, as a user would take it."""
    return cref * CREF_UNIT - (vout - VREF) * (cf + 1) * CF_UNIT / VEXC


def main(argv):
    parser = argparse.ArgumentParser(description="Vout and the recovered Csen from the ROMSI model")
    parser.add_argument("csen", nargs="*", default=["2p"], help="Csen values, such as 1.5p (default 2p)")
    parser.add_argument("--cref", type=int, default=80, help="Cref code, 0 to 255 (default 80)")
    parser.add_argument("--cf", type=int, default=15, help="Cf code, 0 to 31 (default 15)")
    parser.add_argument("--avdd", type=float, default=1.8, help="analog supply in V (default 1.8)")
    parser.add_argument("--params", default=os.path.join(FOLDER, "romsi_tt.params"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model", "make"))
    options = parser.parse_args(argv[1:])
    if not 0 <= options.cref <= 255 or not 0 <= options.cf <= 31:
        raise SweepError("Cref takes codes 0 to 255 and Cf codes 0 to 31")
    points = [farads(text) for text in " ".join(options.csen).replace(",", " ").split()]

    print(f"model at Cref {options.cref}, Cf {options.cf}, avdd {options.avdd} V, "
          f"parameters {os.path.relpath(options.params)}", flush=True)
    rows = run(options.params, options.folder, points, options.cref, options.cf, options.avdd)
    print(f"{'Csen (pF)':>10} {'Vout (V)':>10} {'recovered (pF)':>15} {'valid':>6}")
    for csen, vout, valid in rows:
        print(f"{csen * 1e12:10.4f} {vout:10.5f} {recovered(vout, options.cref, options.cf) * 1e12:15.4f} "
              f"{'yes' if valid else 'no':>6}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        sys.exit(1)
