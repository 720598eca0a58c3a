#!/usr/bin/env python3
"""ROMSI model bench."""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# keep the project tree free of bytecode, since a bench writes only into its own run folder
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import extract  # noqa: E402
import sweep  # noqa: E402

ROOT = decks.ROOT
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
# a failed operating point falls back to a transient one, which can leave a bias dead
ERROR = re.compile(r"^\s*error\b|\berror:|source stepping failed|simulation interrupted|timestep too small",
                   re.IGNORECASE)
BLOCKS = ["cref_bank", "cf_bank", "cres", "loop", "swing", "buffer", "bias", "timing", "reset"]

# ngspice runs at once, each on one thread
# The sweeps take longest, so they start first, and the bench then lasts about as long as the
# transfer sweep.
WORKERS = 4

# settings of the resistive deck
# The model's vres is the pin voltage, Iref through Rsen in parallel with the 1 GOhm output
# resistance of the bench reference, which lowers it by 0.17 mV at 130 kOhm.
IREF = 10e-6
SOURCE_RESISTANCE = 1e9
RESISTIVE_CREF = 0
RESISTIVE_CF = 15
ELECTRODE = 2e-12

# deep overload of each sign, as benches/overload.sp and the swing block run take it
OVERLOADS = decks.OVERLOADS


class BenchError(Exception):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"]
                for name in ("dir", "corner", "vdd", "dvdd", "header", "netlist")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set, so signoff did not start this bench") from None


def report(text):
    print(f"model: {text}", flush=True)


def write_deck(folder, name, deck):
    """Write a deck and its folder's .spiceinit, before any run in that folder starts."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    return folder, name


def run_ngspice(folder, name):
    log = os.path.join(folder, f"{name}.log")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice run {name} failed: {detail} (see {log})")
    report(f"{name} ran in {time.monotonic() - start:.0f} s")


def run_all(runs):
    """Run written decks, WORKERS at a time in the order given, and fail on any failed run.

    Every run ends before the first failure is raised, so no ngspice outlives the bench.
    """
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(run_ngspice, folder, name) for folder, name in runs]
    for future in futures:
        future.result()


def compile_sequencer(folder):
    target = os.path.join(folder, "romsi_sequencer.vvp")
    command = ["iverilog", "-g2012", "-o", target, os.path.join(ROOT, "rtl", "romsi_sequencer.sv")]
    if subprocess.run(command).returncode != 0:
        raise BenchError("the sequencer RTL did not compile")
    return target


def block_runs(settings, folder, sequencer):
    vdd, dvdd = float(settings["vdd"]), float(settings["dvdd"])
    runs = []
    for name in BLOCKS:
        body = getattr(decks, name)(vdd, dvdd)
        deck = decks.block_deck(name, body, settings["header"], settings["netlist"], sequencer)
        runs.append(write_deck(folder, name, deck))
    return runs


def sweep_run(settings, folder, name, sequencer):
    deck = decks.sweep_deck(name, settings["header"], settings["netlist"], sequencer)
    return write_deck(os.path.join(folder, name), name, deck)


def sweep_rows(folder, name):
    return extract.read_rows(os.path.join(folder, name, f"{name}_samples.txt"), 3)


def overload_runs(settings, folder, sequencer):
    """Runs of benches/overload.sp at each entry of OVERLOADS."""
    deck = decks.sweep_deck("overload", settings["header"], settings["netlist"], sequencer)
    runs = []
    for code, csen in OVERLOADS:
        setting = deck.replace("alterparam cref_code = 80", f"alterparam cref_code = {code}")
        setting = setting.replace("alterparam csen = 6e-12", f"alterparam csen = {csen:.6e}")
        if code != 80 and setting == deck:
            raise BenchError("benches/overload.sp no longer sets cref_code and csen as the bench expects")
        runs.append(write_deck(os.path.join(folder, f"overload_{code}"), "overload", setting))
    return runs


def overload_rows(folder):
    """Transistor rows (Csen, Vout, valid) of the overload runs."""
    rows = []
    for code, _ in OVERLOADS:
        rows += extract.read_rows(os.path.join(folder, f"overload_{code}", "overload_samples.txt"), 3)
    return rows


def pin_voltage(rsen):
    return IREF * rsen * SOURCE_RESISTANCE / (rsen + SOURCE_RESISTANCE)


def main():
    settings = environment()
    folder = settings["dir"]
    corner = settings["corner"]
    report(f"corner {corner}, avdd {settings['vdd']} V, runs in {folder}")
    sequencer = compile_sequencer(folder)

    # transistor runs, the longest first
    blocks = os.path.join(folder, "blocks")
    transistors = os.path.join(folder, "transistors")
    runs = [sweep_run(settings, transistors, "transfer", sequencer),
            sweep_run(settings, transistors, "resistive", sequencer)]
    runs += overload_runs(settings, transistors, sequencer)
    runs += block_runs(settings, blocks, sequencer)
    run_all(runs)

    # parameters from the block runs
    parameters = os.path.join(folder, f"romsi_{corner}.params")
    values = extract.write_parameters(blocks, parameters, f"python3 model/bench.py at {corner}")
    for name in extract.NAMES:
        report(f"{name} {values[name]:.6e}")

    # model and transistors over the Csen sweep
    avdd = float(settings["vdd"])
    model_rows = sweep.run(parameters, os.path.join(folder, "icarus"), sweep.TRANSFER_CSEN, avdd=avdd)
    report("model swept over Csen in Icarus")
    transistor_rows = sweep_rows(transistors, "transfer")
    figures = extract.compare(model_rows, transistor_rows)
    for csen, model, transistor, difference in figures["points"]:
        report(f"Csen {csen * 1e12:.4f} pF, model {model:.5f} V, transistors {transistor:.5f} V, "
               f"difference {difference:+.3f} mV")

    # model and transistors over the Rsen sweep in the resistive mode
    levels = [pin_voltage(rsen) for rsen in sweep.RESISTIVE_RSEN]
    swept = sweep.run(parameters, os.path.join(folder, "icarus_resistive"), levels,
                      RESISTIVE_CREF, RESISTIVE_CF, avdd, mode=1, electrode=ELECTRODE)
    model_rows = [[rsen, vout, valid] for rsen, (_, vout, valid, _) in zip(sweep.RESISTIVE_RSEN, swept)]
    report("model swept over vres in Icarus")
    transistor_rows = sweep_rows(transistors, "resistive")
    resistive = extract.compare(model_rows, transistor_rows, "Rsen")
    for rsen, model, transistor, difference in resistive["points"]:
        report(f"Rsen {rsen * 1e-3:.3f} kOhm, model {model:.5f} V, transistors {transistor:.5f} V, "
               f"difference {difference:+.3f} mV")

    # model and transistors at a deep overload of each sign
    model_rows = []
    for code, csen in OVERLOADS:
        rows = sweep.run(parameters, os.path.join(folder, f"icarus_overload_{code}"), [csen], code, 15, avdd)
        if not rows[0][3]:
            raise BenchError(f"the model does not clip at Cref {code} and Csen {csen * 1e12:g} pF")
        model_rows += [row[:3] for row in rows]
    report("model run at a deep overload of each sign in Icarus")
    transistor_rows = overload_rows(transistors)
    overload = extract.compare(model_rows, transistor_rows)
    for csen, model, transistor, difference in overload["points"]:
        report(f"overload at Csen {csen * 1e12:.4f} pF, model {model:.5f} V, transistors {transistor:.5f} V, "
               f"difference {difference:+.3f} mV")

    print(f"error_mv = {figures['error_mv']:.6g}")
    print(f"resistive_error_mv = {resistive['error_mv']:.6g}")
    print(f"overload_error_mv = {overload['error_mv']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, sweep.SweepError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
