#!/usr/bin/env python3
"""Figures of the ROMSI benches from the samples that a deck writes."""
import math
import os
import sys

SPAN = 0.6
VREF = 0.9
VEXC = 0.9
CREF_NOMINAL = 2e-12
CF_NOMINAL = 4e-12
CRES_NOMINAL = 3e-12
IREF_NOMINAL = 10e-6


class MeasureError(Exception):
    pass


def parse_rows(lines, path, columns, first=1):
    """Rows of numbers from text lines, skipping blanks and comments."""
    rows = []
    for number, line in enumerate(lines, first):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} numbers, got {text!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {text!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no samples")
    return rows


def read_rows(path, columns):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        path = os.path.join(folder, path)
    if not os.path.exists(path):
        raise MeasureError(f"no samples file {path}")
    with open(path) as handle:
        return parse_rows(handle, path, columns)


def fit_line(xs, ys):
    count = len(xs)
    if count < 3:
        raise MeasureError("a line fit needs at least three points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("all sweep points are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def sweep_columns(rows, name):
    """Swept values and Vout of (value, Vout, valid at the sample) rows, all valid and distinct."""
    if any(row[2] < 0.5 for row in rows):
        raise MeasureError("a sample was taken while valid was low")
    values = [row[0] for row in rows]
    if len(set(values)) != len(values):
        raise MeasureError(f"repeated {name} value")
    return values, [row[1] for row in rows]


def transfer(rows, cref=CREF_NOMINAL, cf=CF_NOMINAL):
    """INL in % of span, largest Csen recovery error in fF, gain error in %.

    Each row is (Csen, Vout, valid at the sample).
    """
    csen, vout = sweep_columns(rows, "Csen")
    slope, offset = fit_line(csen, vout)
    inl = max(abs(v - (slope * c + offset)) for c, v in zip(csen, vout)) / SPAN * 100
    recovered = [value for _, _, value in recover(rows, cref, cf)]
    error = max(abs(r - c) for r, c in zip(recovered, csen)) * 1e15
    ideal_slope = -VEXC / cf
    gain = (slope / ideal_slope - 1) * 100
    return {"inl_pct": inl, "csen_error_ff": error, "gain_error_pct": gain}


def recover(rows, cref=CREF_NOMINAL, cf=CF_NOMINAL):
    """Csen recovered from each Vout with the nominal Cref, Cf and Vref."""
    return [(row[0], row[1], cref - (row[1] - VREF) * cf / VEXC) for row in rows]


def resistive(rows, iref=IREF_NOMINAL, cres=CRES_NOMINAL, cref=0.0, cf=CF_NOMINAL):
    """INL in % of span, gain error in %, largest Rsen recovery error in % of the Rsen range, and
    the larger distance of the two end samples from their ideal Vout in % of span.

    Each row is (Rsen, Vout, valid at the sample).
    """
    rsen, vout = sweep_columns(rows, "Rsen")

    slope, offset = fit_line(rsen, vout)
    gain = (slope / (cres * iref / cf) - 1) * 100

    # measure the ends against their ideal values
    # A dead or inverted Cres path keeps a clean INL, so the ends are a figure of their own. It is
    # printed rather than raised, because a bench that stops gives the gain row no value to judge.
    ends = max(abs(vout[rsen.index(end)] - resistive_vout(end, iref, cres, cref, cf))
               for end in (min(rsen), max(rsen))) / SPAN * 100

    inl = max(abs(v - (slope * r + offset)) for r, v in zip(rsen, vout)) / SPAN * 100
    span = max(rsen) - min(rsen)
    recovered = [value for _, _, value in recover_rsen(rows, iref, cres, cref, cf)]
    error = max(abs(found - r) for found, r in zip(recovered, rsen)) / span * 100
    return {"inl_pct": inl, "gain_error_pct": gain, "recovery_error_pct": error, "end_error_pct": ends}


def resistive_vout(rsen, iref=IREF_NOMINAL, cres=CRES_NOMINAL, cref=0.0, cf=CF_NOMINAL):
    return VREF + (cref * VEXC - cres * (VREF - rsen * iref)) / cf


def recover_rsen(rows, iref=IREF_NOMINAL, cres=CRES_NOMINAL, cref=0.0, cf=CF_NOMINAL):
    """Rsen recovered from each Vout with the nominal Cres, Cref, Cf and Vref."""
    return [(row[0], row[1], (VREF - (cref * VEXC - (row[1] - VREF) * cf) / cres) / iref)
            for row in rows]


def parasitic_shift(rows):
    """Largest Vout shift against (Cp1, Cp2) = (0, 0) at the same Csen, in % of span."""
    base = {}
    for csen, cp1, cp2, vout in rows:
        if cp1 == 0 and cp2 == 0:
            base[csen] = vout
    worst = None
    for csen, cp1, cp2, vout in rows:
        if csen not in base:
            raise MeasureError(f"no (0, 0) reference for Csen {csen}")
        if cp1 == 0 and cp2 == 0:
            continue
        shift = abs(vout - base[csen]) / SPAN * 100
        worst = shift if worst is None else max(worst, shift)
    if worst is None:
        raise MeasureError("no parasitic case besides (0, 0)")
    # a macro whose output does not follow Csen would show no shift at all
    if len(base) < 2:
        raise MeasureError("the (0, 0) case needs two Csen values")
    low, high = min(base), max(base)
    slope = (base[low] - base[high]) / (high - low)
    if slope < 0.5 * VEXC / CF_NOMINAL:
        raise MeasureError(f"Vout does not follow Csen: {slope * 1e-12:.4g} V/pF")
    return {"shift_pct": worst}


def wake(rows, ideal):
    """First flagged sample against the last, in % of span, and the edge that takes it.

    Each row is (edge number counted from the edge that samples en high, Vout, valid after the edge).
    """
    flagged = [row for row in rows if row[2] > 0.5]
    if not flagged:
        raise MeasureError("valid never rose")
    first_edge, first_vout, _ = flagged[0]
    last_vout = rows[-1][1]
    if rows[-1][0] <= first_edge:
        raise MeasureError("no sample after the first flagged one")
    step = ideal - VREF
    if abs(last_vout - ideal) > 0.25 * abs(step):
        error = 1e3
    else:
        error = abs(first_vout - last_vout) / SPAN * 100
    return {"first_error_pct": error, "flag_clock": first_edge}


def cds_integral(rows, delay):
    """Integral of a noise density (V/sqrt(Hz)) weighted by 1 - cos(2 pi f delay).

    Each log-spaced cell is taken with a constant power density, so the fast ripple of the weight
    above 1/delay averages out exactly instead of being sampled.
    """
    if len(rows) < 2:
        raise MeasureError("a noise spectrum needs at least two points")
    total = 0.0
    for (f_low, d_low), (f_high, d_high) in zip(rows, rows[1:]):
        if f_high <= f_low:
            raise MeasureError("noise frequencies must rise")
        power = (d_low ** 2 + d_high ** 2) / 2
        ripple = (math.sin(2 * math.pi * f_high * delay) - math.sin(2 * math.pi * f_low * delay))
        total += power * ((f_high - f_low) - ripple / (2 * math.pi * delay))
    return total


def noise(phase1, phase2, gain, delay, cf=CF_NOMINAL):
    """Output rms noise and input-referred rms capacitance of one conversion.

    phase1 is the density of the voltage held on Ccds in phase 1, which reaches the output times the
    noise gain. phase2 is the output density in phase 2. Both carry the CDS weight 1 - cos(2 pi f Td).
    """
    variance = gain ** 2 * cds_integral(phase1, delay) + cds_integral(phase2, delay)
    sigma = math.sqrt(variance)
    return sigma, sigma * cf / VEXC * 1e15


def bank(rows, unit):
    """Fitted unit in fF, its error in %, and the worst bit weight error in %.

    Each row is (code, capacitance in F). The unit is the least-squares slope over every code, and
    bit k weighs (C(2**k) - C(0)) / unit against 2**k, so the rows must hold code 0 and each power
    of two up to the highest code.
    """
    codes = [row[0] for row in rows]
    if any(code != int(code) or code < 0 for code in codes):
        raise MeasureError("codes must be whole numbers from 0 up")
    if len(set(codes)) != len(codes):
        raise MeasureError("repeated code")
    values = {int(code): capacitance for code, capacitance in rows}
    if 0 not in values or len(values) < 2:
        raise MeasureError("the samples need code 0 and at least one other code")
    bits = int(max(values)).bit_length()
    missing = [1 << bit for bit in range(bits) if 1 << bit not in values]
    if missing:
        raise MeasureError(f"no sample at code {missing[0]}")
    mean_code = sum(values) / len(values)
    mean_value = sum(values.values()) / len(values)
    slope = (sum((code - mean_code) * (value - mean_value) for code, value in values.items())
             / sum((code - mean_code) ** 2 for code in values))
    if slope <= 0:
        raise MeasureError(f"the capacitance does not rise with the code (slope {slope:.3e} F)")
    weights = [(values[1 << bit] - values[0]) / slope / (1 << bit) for bit in range(bits)]
    return {"unit_ff": slope * 1e15,
            "unit_error_pct": (slope / unit - 1) * 100,
            "weight_error_pct": max(abs(weight - 1) for weight in weights) * 100}


def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: measure.py transfer|recover|parasitics SAMPLES, measure.py resistive SAMPLES [IREF], "
                           "measure.py bank SAMPLES UNIT, or measure.py wake IDEAL_VOUT SAMPLES...")
    kind, path = argv[1], argv[2]
    if kind == "transfer":
        figures = transfer(read_rows(path, 3))
    elif kind == "recover":
        print(f"{'Csen (pF)':>10} {'Vout (V)':>10} {'recovered (pF)':>15} {'error (fF)':>11}")
        for csen, vout, recovered in recover(read_rows(path, 3)):
            print(f"{csen * 1e12:10.4f} {vout:10.5f} {recovered * 1e12:15.4f} {(recovered - csen) * 1e15:11.2f}")
        figures = transfer(read_rows(path, 3))
    elif kind == "resistive":
        if len(argv) not in (3, 4):
            raise MeasureError("resistive needs SAMPLES and optionally IREF")
        try:
            iref = float(argv[3]) if len(argv) == 4 else IREF_NOMINAL
        except ValueError:
            raise MeasureError(f"Iref is not a number: {argv[3]!r}") from None
        if not 0 < iref < math.inf:
            raise MeasureError(f"Iref must be positive and finite, got {argv[3]}")
        figures = resistive(read_rows(path, 3), iref)
    elif kind == "parasitics":
        figures = parasitic_shift(read_rows(path, 4))
    elif kind == "wake":
        if len(argv) < 4:
            raise MeasureError("wake needs the ideal Vout and at least one samples file")
        ideal = float(argv[2])
        runs = [wake(read_rows(name, 3), ideal) for name in argv[3:]]
        figures = {name: max(run[name] for run in runs) for name in runs[0]}
    elif kind == "bank":
        if len(argv) != 4:
            raise MeasureError("bank needs SAMPLES and the nominal UNIT in F")
        try:
            unit = float(argv[3])
        except ValueError:
            raise MeasureError(f"the unit is not a number: {argv[3]!r}") from None
        if not 0 < unit < math.inf:
            raise MeasureError(f"the unit must be positive and finite, got {argv[3]}")
        figures = bank(read_rows(path, 2), unit)
    elif kind == "noise":
        if len(argv) != 9:
            raise MeasureError("noise needs DELAY GAIN PHASE1 PHASE2 GAIN_NO_CP1 PHASE1_NO_CP1 PHASE2_NO_CP1")
        delay = float(argv[2])
        _, cin = noise(read_rows(argv[4], 2), read_rows(argv[5], 2), float(argv[3]), delay)
        sigma, _ = noise(read_rows(argv[7], 2), read_rows(argv[8], 2), float(argv[6]), delay)
        figures = {"cin_rms_ff": cin, "span_over_noise_db": 20 * math.log10(SPAN / sigma)}
    else:
        raise MeasureError(f"unknown measurement {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
