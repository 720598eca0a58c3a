#!/usr/bin/env python3
"""Datasheet plots and tables"""
import argparse
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

GENERATOR = "tools/datasheet_plots.py"
CORNERS = ["tt", "slow", "fast"]
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SPAN = measure.SPAN
VREF = measure.VREF
VEXC = measure.VEXC
CREF = measure.CREF_NOMINAL
CF = measure.CF_NOMINAL
CRES = measure.CRES_NOMINAL

# resistive bench conditions
IREF = 10e-6

# noise bench conditions at Cp1 = 10 pF, as its post command gives them
NOISE_GAIN = 4.5
CDS_DELAY = 33.3333e-6

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WAVEFORMS = ["time", "v(vout)", "v(valid)", "v(en)", "i(Vavdd)"]


class PlotError(Exception):
    pass


def shown(path):
    return os.path.relpath(path)


# readers

def parse_numbers(lines, path, columns, first=1):
    try:
        return numpy.array(measure.parse_rows(lines, shown(path), columns, first))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_lines(path):
    if not os.path.isfile(path):
        raise PlotError(f"no file {shown(path)}")
    with open(path) as handle:
        return handle.read().splitlines()


def read_sweep(path, kind, name):
    """Swept value and Vout (V) of a samples file, all valid, positive and rising."""
    rows = parse_numbers(read_lines(path), path, 3)
    if len(rows) < 3:
        raise PlotError(f"{shown(path)}: a {kind} sweep needs at least three samples")
    if numpy.any(rows[:, 2] < 0.5):
        raise PlotError(f"{shown(path)}: a sample was taken while valid was low")
    if rows[0, 0] <= 0 or numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{shown(path)}: {name} must be positive and rise from sample to sample")
    return rows[:, 0], rows[:, 1]


def read_samples(path):
    """Csen (F) and Vout (V) of a transfer_samples.txt."""
    return read_sweep(path, "transfer", "Csen")


def read_resistive_samples(path):
    """Rsen (Ohm) and Vout (V) of a resistive_samples.txt."""
    return read_sweep(path, "resistive", "Rsen")


def read_spectrum(path):
    """Frequency (Hz) and noise density (V/sqrt(Hz)) of a wrdata noise spectrum."""
    rows = parse_numbers(read_lines(path), path, 2)
    if len(rows) < 2:
        raise PlotError(f"{shown(path)}: a spectrum needs at least two points")
    if rows[0, 0] <= 0 or numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{shown(path)}: frequencies must be positive and rise")
    if numpy.any(rows[:, 1] < 0):
        raise PlotError(f"{shown(path)}: negative noise density")
    return rows[:, 0], rows[:, 1]


def read_waveforms(path, names=WAVEFORMS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_lines(path)
    header = lines[0].split() if lines else []
    if header != names:
        raise PlotError(f"{shown(path)}: expected the columns {' '.join(names)}, "
                        f"got {' '.join(header) or 'nothing'}")
    rows = parse_numbers(lines[1:], path, len(names), first=2)
    if len(rows) < 2 or numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{shown(path)}: time must rise over at least two points")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_status_table(path):
    """Rows of a signoff spec/table.md, each a dict keyed by the header."""
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{shown(path)}: no table rows")
    rows = []
    for number, line in enumerate(lines, 1):
        if number == 2:
            if set(line) != {"|", "-"}:
                raise PlotError(f"{shown(path)}:2: expected the separator line, got {line!r}")
            continue
        if not (line.startswith("| ") and line.endswith(" |")):
            raise PlotError(f"{shown(path)}:{number}: not a table line: {line!r}")
        fields = line[2:-2].split(" | ")
        if number == 1:
            if fields != TABLE_HEADER:
                raise PlotError(f"{shown(path)}:1: unexpected header {line!r}")
        elif len(fields) != len(TABLE_HEADER):
            raise PlotError(f"{shown(path)}:{number}: expected {len(TABLE_HEADER)} columns, got {line!r}")
        else:
            rows.append(dict(zip(TABLE_HEADER, fields)))
    names = [row["Row"] for row in rows]
    if len(set(names)) != len(names):
        raise PlotError(f"{shown(path)}: a row name is repeated")
    return rows


# figures

def inl_residue(csen, vout):
    """Vout less its best-fit line, in % of span."""
    slope, offset = numpy.polyfit(csen, vout, 1)
    return (vout - (slope * csen + offset)) / SPAN * 100


def worst_inl(csen, vout):
    return float(numpy.max(numpy.abs(inl_residue(csen, vout))))


def resistive_figures(rsen, vout, iref=IREF):
    """INL, gain error and recovery error of a resistive sweep, as the resistive bench gives them."""
    rows = [[r, v, 1.0] for r, v in zip(rsen, vout)]
    figures = measure.resistive(rows, iref)

    # refuse a dead or inverted Cres path, which the bench reports as a figure
    if figures["end_error_pct"] > 25:
        raise PlotError(f"an end sample lies {figures['end_error_pct']:.3g}% of span from its ideal, "
                        "more than 25% of span")
    return figures


def output_noise(phase1, phase2, gain=NOISE_GAIN):
    """Both phase densities referred to vout, on the frequencies they share."""
    frequency, held = phase1
    other, output = phase2
    if len(frequency) != len(other) or not numpy.allclose(frequency, other, rtol=1e-6):
        raise PlotError("the two noise phases were not simulated at the same frequencies")
    return frequency, gain * held, output


def input_noise_ff(phase1, phase2, gain=NOISE_GAIN, delay=CDS_DELAY):
    """Input-referred rms capacitance after CDS, as the noise bench computes it."""
    _, cin = measure.noise(list(zip(*phase1)), list(zip(*phase2)), gain, delay)
    return cin


def current_levels(waves):
    """Median avdd current (uA) before en rises and after valid rises."""
    current = -waves["i(Vavdd)"] * 1e6
    enabled = waves["v(en)"] > 0.9
    flagged = waves["v(valid)"] > 0.9
    if not enabled.any() or enabled[0]:
        raise PlotError("en must start low and rise")
    if not flagged.any():
        raise PlotError("valid never rose")
    down = numpy.median(current[:numpy.argmax(enabled)])
    active = numpy.median(current[numpy.argmax(flagged):])
    if active <= 0:
        raise PlotError(f"the macro draws no avdd current while converting ({active:.3g} uA)")
    return down, active


# clock generator table

def clkgen_table(runs, corners):
    """doc/clkgen.rst text from the spec/table.md of each corner run."""
    tables = []
    for corner in corners:
        path = os.path.join(runs, corner, "spec", "table.md")
        print(f"reading {shown(path)}", file=sys.stderr)
        tables.append({row["Row"]: row for row in read_status_table(path)})

    lines = [
        "Clock generator timing",
        "======================",
        "",
        "romsi_clkgen makes the two non-overlapping phases from the clock with a pair of",
        "cross-coupled NAND gates. Two long-channel inverters in each branch set both the gap",
        "and the lead of clk1a, which is taken ahead of them. The excitation phases, ground (clk1",
        "and not mode) and excite (clk2 or mode), are two gates from the same delayed phases, so",
        "their gap follows the clock gap.",
        "",
        "The table gives the figures of the schematic from benches/clkgen.sp, with 0.5 pF on",
        "clk1, clk1_b, clk2 and clk2_b, 0.1 pF on clk1a and clk1a_b, 50 fF on excite, 20 fF on",
        "excite_b and ground, and a 15 kHz clock through 2 kOhm with 20 ns edges. The mode_ground",
        "and mode_excite rows come from a second run with mode high. The limits are those of",
        "benches/blocks.toml. You can make the table again with ``make clkgen``, which runs these",
        "commands::",
        "",
    ]
    folder = os.path.normpath(runs)
    for corner in corners:
        lines.append(f"    signoff sim benches/blocks.toml clkgen --corner {corner} --out {folder}/{corner}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]

    # take the rows and their order from the first corner
    for name, row in tables[0].items():
        lines += [f"   * - {name}", f"     - {row['Limit']}", f"     - {row['Unit']}"]
        for table in tables:
            lines.append(f"     - {status_cell(table.get(name))}")
    return "\n".join(lines) + "\n"


def status_cell(row):
    if row is None:
        return "none"
    value = row["Worst"] or "none"
    if not row["Status"].startswith("met"):
        value += f" ({row['Status']})"
    return value


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed, and make plots installs it into build/venv") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path, sources):
    # Keep the metadata free of dates so that an unchanged run writes an unchanged file.
    figure.savefig(path, dpi=100, metadata={"Software": f"generated by {GENERATOR}",
                                            "Source": sources})
    plt.close(figure)
    print(f"wrote {shown(path)} ({os.path.getsize(path) / 1024:.0f} kB)")


def transfer_path(runs, corner):
    return os.path.join(runs, "transfer", corner, "spec", "transfer", corner, "transfer_samples.txt")


def noise_path(runs, name):
    return os.path.join(runs, "noise", "tt", "spec", "noise", "tt", name)


def resistive_path(runs):
    return os.path.join(runs, "resistive", "tt", "spec", "resistive", "tt", "resistive_samples.txt")


def wakeup_path(runs):
    return os.path.join(runs, "wakeup", "tt", "spec", "curve_wakeup", "tt", "curve_wakeup.txt")


def plot_transfer(runs, output):
    # read the three corners
    sweeps = {}
    for corner in CORNERS:
        path = transfer_path(runs, corner)
        print(f"reading {shown(path)}")
        sweeps[corner] = read_samples(path)

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # draw Vout and the residue of each corner
    for corner, (csen, vout) in sweeps.items():
        residue = inl_residue(csen, vout)
        inl = worst_inl(csen, vout)
        upper.plot(csen * 1e12, vout, "o-", markersize=3, color=COLORS[corner],
                   label=f"{corner}, INL {inl:.4f}%")
        lower.plot(csen * 1e12, residue, "o-", markersize=3, color=COLORS[corner])
        print(f"  {corner}: Vout {vout.min():.3f} to {vout.max():.3f} V, INL {inl:.4f}% of span")

    # add the ideal transfer with nominal banks
    every = numpy.linspace(0.7e-12, 3.3e-12, 2)
    upper.plot(every * 1e12, VREF + (CREF - every) * VEXC / CF, "--", color="black", linewidth=0.8,
               label="ideal", zorder=3)
    upper.set_ylabel("Vout (V)")
    upper.set_title("Transfer, Cref code 80 (2 pF), Cf code 15 (4 pF), drawn blocks extracted")
    upper.legend(loc="upper right")
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("INL (% of 0.6 V)")
    lower.set_xlabel("Csen (pF)")
    figure.align_ylabels()
    figure.tight_layout()

    sources = "; ".join(f"signoff sim signoff/romsi.toml transfer --corner {corner} "
                        f"--out {shown(os.path.join(runs, 'transfer', corner))}" for corner in CORNERS)
    save(plt, figure, output, sources)


def plot_noise(runs, output):
    # read both phases at Cp1 = 10 pF
    spectra = []
    for name in ("noise_phase1_10p", "noise_phase2_10p"):
        path = noise_path(runs, name)
        print(f"reading {shown(path)}")
        spectra.append(read_spectrum(path))
    frequency, held, amplified = output_noise(*spectra)
    cin = input_noise_ff(*spectra)
    print(f"  input-referred {cin:.3f} fF rms at Cp1 = 10 pF")

    # draw both densities referred to vout
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(frequency, held * 1e9, color="tab:blue",
                label=f"phase 1 (reset), held on Ccds, times noise gain {NOISE_GAIN}")
    axes.loglog(frequency, amplified * 1e9, color="tab:red", label="phase 2 (amplify), at vout")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"output density (nV/$\sqrt{\mathrm{Hz}}$)")

    # show the input-referred scale, 1 V at vout being Cf / Vexc
    scale = CF / VEXC * 1e-9 * 1e18
    right = axes.secondary_yaxis("right", functions=(lambda value: value * scale,
                                                     lambda value: value / scale))
    right.set_ylabel(r"input-referred (aF/$\sqrt{\mathrm{Hz}}$)")

    axes.set_title("Noise estimate from .noise, not a periodic noise analysis\n"
                   "tt, Csen 2 pF, Cp1 10 pF, Cp2 50 pF, drawn blocks extracted")
    axes.text(0.03, 0.05, f"with CDS over {CDS_DELAY * 1e6:.1f} us: {cin:.2f} fF rms input-referred",
              transform=axes.transAxes)
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(plt, figure, output,
         f"signoff sim signoff/romsi.toml noise --corner tt --out {shown(os.path.join(runs, 'noise', 'tt'))}")


def plot_wakeup(runs, output):
    path = wakeup_path(runs)
    print(f"reading {shown(path)}")
    waves = read_waveforms(path)
    time = waves["time"] * 1e6
    current = -waves["i(Vavdd)"] * 1e6
    down, active = current_levels(waves)
    print(f"  avdd current {down * 1e3:.2f} nA in power-down, {active:.2f} uA converting (medians), "
          f"edge spikes {current.max():.0f} and {current.min():.0f} uA")

    # draw vout, the logic and the avdd current
    plt = pyplot()
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 4.0), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 1, 2]})
    upper.plot(time, waves["v(vout)"], color="tab:blue", linewidth=0.8)
    upper.set_ylabel("vout (V)")
    upper.set_title("Wake-up from power-down, hold-off code 2, Csen 0.7 pF, tt, gear integration")
    middle.plot(time, waves["v(en)"], color="tab:gray", linewidth=0.8, label="en")
    middle.plot(time, waves["v(valid)"], color="tab:red", linewidth=0.8, label="valid")
    middle.set_ylabel("logic (V)")
    middle.legend(loc="upper left")
    lower.plot(time, current, color="tab:green", linewidth=0.6)
    lower.set_ylabel("avdd current (uA)")

    # clip the clock-edge spikes so that the bias current stays readable
    lower.set_ylim(-active, 4 * active)
    lower.text(0.01, 0.95, f"power-down {down * 1e3:.2f} nA, converting {active:.2f} uA (medians)\n"
               f"clock-edge spikes of {current.max():+.0f} and {current.min():+.0f} uA clipped",
               transform=lower.transAxes, verticalalignment="top")
    lower.set_xlabel("time (us)")
    figure.align_ylabels()
    figure.tight_layout()
    save(plt, figure, output,
         f"signoff sim benches/datasheet.toml curve_wakeup --corner tt --out {shown(os.path.join(runs, 'wakeup', 'tt'))}")


def plot_resistive(runs, output):
    path = resistive_path(runs)
    print(f"reading {shown(path)}")
    rsen, vout = read_resistive_samples(path)
    figures = resistive_figures(rsen, vout)
    print(f"  Vout {vout.min():.3f} to {vout.max():.3f} V, INL {figures['inl_pct']:.4f}% of span, "
          f"gain error {figures['gain_error_pct']:+.2f}%, recovery {figures['recovery_error_pct']:.3f}% of range")

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # draw Vout against Rsen with the ideal line
    upper.plot(rsen * 1e-3, vout, "o-", markersize=3, color=COLORS["tt"],
               label=f"tt, INL {figures['inl_pct']:.4f}%, gain error {figures['gain_error_pct']:+.2f}%")
    ends = numpy.array([rsen[0], rsen[-1]])
    upper.plot(ends * 1e-3, measure.resistive_vout(ends, IREF), "--", color="black", linewidth=0.8,
               label="ideal, Cres 3 pF", zorder=3)
    upper.set_ylabel("Vout (V)")
    upper.set_title(f"Resistive transfer, Iref {IREF * 1e6:g} uA, Cref code 0, Cf code 15 (4 pF)\n"
                    "15 kHz, 2 pF electrode on the pads, drawn blocks extracted")
    upper.legend(loc="upper left")

    # show vres on the top axis
    top = upper.secondary_xaxis("top", functions=(lambda value: value * IREF * 1e3,
                                                  lambda value: value / (IREF * 1e3)))
    top.set_xlabel("vres (V)")

    # draw the residue from the best-fit line
    lower.plot(rsen * 1e-3, inl_residue(rsen, vout), "o-", markersize=3, color=COLORS["tt"])
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("INL (% of 0.6 V)")
    lower.set_xlabel("Rsen (kOhm)")
    figure.align_ylabels()
    figure.tight_layout()
    save(plt, figure, output,
         f"signoff sim signoff/romsi.toml resistive --corner tt --out {shown(os.path.join(runs, 'resistive', 'tt'))}")


# command line

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("plots", help="write the datasheet PNGs from the plot runs")
    plots.add_argument("runs", nargs="?", default=os.path.join(ROOT, "build", "plots"))
    plots.add_argument("--doc", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    resistive = commands.add_parser("resistive", help="write only the resistive transfer PNG")
    resistive.add_argument("runs", nargs="?", default=os.path.join(ROOT, "build", "plots"))
    resistive.add_argument("--doc", default=os.path.join(ROOT, "doc"), help="folder for the PNG")
    table = commands.add_parser("clkgen-table", help="print doc/clkgen.rst from the clkgen runs")
    table.add_argument("runs")
    table.add_argument("corners", nargs="*", default=CORNERS)
    arguments = parser.parse_args(argv[1:])

    # print the table for a redirect
    if arguments.command == "clkgen-table":
        sys.stdout.write(clkgen_table(arguments.runs, arguments.corners))
        return
    if not os.path.isdir(arguments.doc):
        raise PlotError(f"no folder {shown(arguments.doc)} for the plots")
    if arguments.command == "resistive":
        plot_resistive(arguments.runs, os.path.join(arguments.doc, "resistive.png"))
        return
    # draw the four plots
    plot_transfer(arguments.runs, os.path.join(arguments.doc, "transfer.png"))
    plot_noise(arguments.runs, os.path.join(arguments.doc, "noise.png"))
    plot_wakeup(arguments.runs, os.path.join(arguments.doc, "wakeup.png"))
    plot_resistive(arguments.runs, os.path.join(arguments.doc, "resistive.png"))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, measure.MeasureError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)
