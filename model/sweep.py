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
RESISTIVE_RSEN = [50e3 + index * 80e3 / 7 for index in range(8)]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VREF = 0.9
VEXC = 0.9
CREF_UNIT = 25e-15
CF_UNIT = 250e-15
CRES = 3e-12
ELECTRODE = 2e-12


class SweepError(Exception):
    pass


def number(text, quantity, low, high):
    """A value written as a number with an optional SPICE suffix (1.5p, 500m), inside [low, high)."""
    scale = SUFFIXES.get(text[-1:].lower(), 1.0)
    digits = text[:-1] if text[-1:].lower() in SUFFIXES else text
    try:
        value = float(digits) * scale
    except ValueError:
        raise SweepError(f"not a {quantity}: {text!r}") from None
    if not low <= value < high:
        raise SweepError(f"{quantity} {text} is outside {low:g} to {high:g}")
    return value


def farads(text):
    return number(text, "capacitance", 0.0, 1e-9)


def volts(text):
    return number(text, "vres", 0.0, 2.0)


def run(parameters, folder, points, cref=80, cf=15, avdd=1.8, mode=0, electrode=ELECTRODE):
    """Vout of the model at each point, as rows (point, Vout, valid at the sample, clipped).

    The points are Csen values, or vres values with mode 1, where electrode is the Csen left on the
    pads.
    """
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
               f"+cref={cref}", f"+cf={cf}", f"+avdd={avdd}", f"+mode={mode}", f"+csen={electrode:.6e}"]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "romsi_sweep.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["sample"] and len(fields) == 5:
            rows.append([float(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])])
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or len(rows) != len(points):
        raise SweepError(f"the model run failed, see {os.path.join(folder, 'romsi_sweep.log')}")
    return rows


def recovered(vout, cref, cf):
    """Csen from Vout with the nominal bank values, as a user would take it."""
    return cref * CREF_UNIT - (vout - VREF) * (cf + 1) * CF_UNIT / VEXC


def recovered_vres(vout, cref, cf):
    """vres from Vout in the resistive mode with the nominal Cres and bank values."""
    return VREF - (cref * CREF_UNIT * VEXC - (vout - VREF) * (cf + 1) * CF_UNIT) / CRES


def main(argv):
    parser = argparse.ArgumentParser(description="Vout and the recovered input from the ROMSI model")
    parser.add_argument("csen", nargs="*", help="Csen values, such as 1.5p (default 2p), or with "
                        "--mode 1 the one electrode left on the pads")
    parser.add_argument("--mode", type=int, choices=(0, 1), default=0,
                        help="0 for the capacitive mode, 1 for the resistive mode (default 0)")
    parser.add_argument("--vres", help="vres values in V for --mode 1, such as '0.5 1.3'")
    parser.add_argument("--cref", type=int, default=80, help="Cref code, 0 to 255 (default 80)")
    parser.add_argument("--cf", type=int, default=15, help="Cf code, 0 to 31 (default 15)")
    parser.add_argument("--avdd", type=float, default=1.8, help="analog supply in V (default 1.8)")
    parser.add_argument("--params", default=os.path.join(FOLDER, "romsi_tt.params"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model", "make"))
    options = parser.parse_args(argv[1:])
    if not 0 <= options.cref <= 255 or not 0 <= options.cf <= 31:
        raise SweepError("Cref takes codes 0 to 255 and Cf codes 0 to 31")
    capacitances = [farads(text) for text in " ".join(options.csen).replace(",", " ").split()]

    # pick the swept input
    if options.mode:
        if options.vres is None:
            raise SweepError("the resistive mode needs --vres values")
        if len(capacitances) > 1:
            raise SweepError("the resistive mode takes one electrode capacitance, not a sweep")
        electrode = capacitances[0] if capacitances else ELECTRODE
        points = [volts(text) for text in options.vres.replace(",", " ").split()]
        if not points:
            raise SweepError("no vres value given")
    else:
        if options.vres is not None:
            raise SweepError("vres applies only to the resistive mode, --mode 1")
        electrode = ELECTRODE
        points = capacitances or [ELECTRODE]

    setting = f"electrode {electrode * 1e12:g} pF, " if options.mode else ""
    print(f"model in mode {options.mode} at Cref {options.cref}, Cf {options.cf}, {setting}"
          f"avdd {options.avdd} V, parameters {os.path.relpath(options.params)}", flush=True)
    rows = run(options.params, options.folder, points, options.cref, options.cf, options.avdd,
               options.mode, electrode)

    # print the transfer and the input that a user recovers from it
    # A clipped sample gives no recovered input, because Vout no longer follows it.
    if options.mode:
        print(f"{'vres (V)':>10} {'Vout (V)':>10} {'recovered (V)':>14} {'valid':>6}")
        for vres, vout, valid, clipped in rows:
            level = "clipped" if clipped else f"{recovered_vres(vout, options.cref, options.cf):.4f}"
            print(f"{vres:10.4f} {vout:10.5f} {level:>14} {'yes' if valid else 'no':>6}")
    else:
        print(f"{'Csen (pF)':>10} {'Vout (V)':>10} {'recovered (pF)':>15} {'valid':>6}")
        for csen, vout, valid, clipped in rows:
            capacitance = "clipped" if clipped else f"{recovered(vout, options.cref, options.cf) * 1e12:.4f}"
            print(f"{csen * 1e12:10.4f} {vout:10.5f} {capacitance:>15} {'yes' if valid else 'no':>6}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        sys.exit(1)
