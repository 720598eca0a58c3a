#!/usr/bin/env python3
"""ROMSI model parameter extraction."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from decks import LOOP_FEEDBACK, LOOP_LOADS, LOOP_STEP_CAPACITANCE, OUT_LEVELS  # noqa: E402

VREF = 0.9
VEXC = 0.9
BUFFER_LEVEL = 0.9
CREF_CODE = 80
CF_CODE = 15
CP1 = 10e-12
SETTLED_V = 0.5e-3
BROWNOUT_SHARE = 0.9
CUT_SHARE = 0.01

# every name that the model reads, in the order written
NAMES = ["cref_unit", "cf_unit", "cres", "feedback_parasitic", "n_parasitic", "ota_gain",
         "ota_offset", "loop_time", "n_offset", "reset_charge", "float_gap", "excite_resistance",
         "buffer_offset", "buffer_gain", "swing_low", "swing_headroom", "brownout"]


class ExtractError(Exception):
    pass


def read_rows(path, columns):
    try:
        return measure.read_rows(path, columns)
    except measure.MeasureError as error:
        raise ExtractError(str(error)) from None


def read_note(path, name):
    """The number in a line '# NAME VALUE' of a block run's output."""
    if not os.path.exists(path):
        raise ExtractError(f"no file {path}")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0] == "#" and fields[1] == name:
                try:
                    value = float(fields[2]) if len(fields) == 3 else math.nan
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise ExtractError(f"{path}: {name} is not a number: {line.strip()!r}")
                return value
    raise ExtractError(f"{path}: no {name}")


def fit_unit(weights, capacitances):
    """Least-squares unit capacitance of a bank whose codes weigh weights, through the origin."""
    total = sum(weight * weight for weight in weights)
    if total == 0:
        raise ExtractError("no code selects a unit")
    unit = sum(weight * value for weight, value in zip(weights, capacitances)) / total
    if unit <= 0:
        raise ExtractError(f"the bank's unit capacitance comes out at {unit:.4g} F")
    return unit


def by_code(rows, code, bank):
    for row in rows:
        if int(row[0]) == code:
            return row
    raise ExtractError(f"the {bank} bank run has no code {code}")


def cref_bank(rows):
    """Unit capacitance and parasitic on N at code 80 from rows (code, charge into N, ac capacitance).

    The charge is that which the virtual ground gives N when the selected bottom plates fall from
    vexc to avss.
    """
    codes = [int(row[0]) for row in rows]
    capacitances = [row[1] / VEXC for row in rows]
    unit = fit_unit(codes, capacitances)
    _, charge, total = by_code(rows, CREF_CODE, "Cref")
    return unit, total - charge / VEXC


def cf_bank(rows, low=OUT_LEVELS[0], high=OUT_LEVELS[1]):
    """Unit capacitance and parasitic on N at code 15 from rows (code, charge at out low, at out high,
    ac capacitance), the charge given into N as the bottom plates move from vref to out.
    """
    weights = [int(row[0]) + 1 for row in rows]
    capacitances = [(row[1] - row[2]) / (high - low) for row in rows]
    unit = fit_unit(weights, capacitances)
    _, charge_low, charge_high, total = by_code(rows, CF_CODE, "Cf")
    return unit, total - (charge_low - charge_high) / (high - low)


def cres_block(rows):
    """Cres, and the capacitance that it leaves on N while mode is low, from rows (mode, vres,
    charge into N, ac capacitance).

    The charge is that which the virtual ground gives N as the bottom plate moves from vres to vref,
    so it rises with vres at the slope Cres while mode is high and stays flat while mode is low.
    """
    def slope(mode):
        points = [(row[1], row[2]) for row in rows if int(row[0]) == mode]
        levels = sorted({level for level, _ in points})
        if len(levels) < 2:
            raise ExtractError(f"the Cres run needs two vres levels at mode {mode}")
        mean_level = sum(level for level, _ in points) / len(points)
        mean_charge = sum(charge for _, charge in points) / len(points)
        return (sum((level - mean_level) * (charge - mean_charge) for level, charge in points)
                / sum((level - mean_level) ** 2 for level, _ in points))

    capacitance = slope(1)
    if capacitance <= 0:
        raise ExtractError(f"Cres comes out at {capacitance:.4g} F, so its bottom plate does not "
                           "move from vres to vref")
    if abs(slope(0)) > CUT_SHARE * capacitance:
        raise ExtractError(f"Cres moves {slope(0):.4g} C/V into N with mode low, so it is not cut "
                           "from N")
    cut = [row[3] for row in rows if int(row[0]) == 0]
    return capacitance, sum(cut) / len(cut)


def loop(rows, core):
    """OTA gain from N to out in phase 2, loop time, OTA offset and the core's own feedback
    capacitance, from the charge amplifier around an ideal feedback capacitor.

    Rows are (step, N in phase 1, out in phase 1, N at the end of phase 2, out there, integral of N
    less its final value over phase 2), for a negative, a zero and a positive step. core is the
    capacitance that the core adds on N. The loop time is the integral per volt of output step, so
    that Gs times it acts as a capacitance across Cf.
    """
    steps = sorted(rows, key=lambda row: row[0])
    if len(steps) != 3 or not (steps[0][0] < 0 and steps[1][0] == 0 and steps[2][0] > 0):
        raise ExtractError("the loop run needs a negative, a zero and a positive step")
    low, zero, high = steps
    swing = high[4] - low[4]
    if swing >= 0:
        raise ExtractError("out does not fall as charge enters N, so the loop is not closed")
    shift = high[3] - low[3]
    if shift <= 0:
        raise ExtractError("N does not follow the charge step, so the OTA gain is not finite")
    gain = -swing / shift
    loop_time = -(high[5] - low[5]) / swing
    if loop_time <= 0:
        raise ExtractError(f"the loop time comes out at {loop_time:.4g} s")
    total = LOOP_LOADS + LOOP_STEP_CAPACITANCE + LOOP_FEEDBACK + core
    feedback = LOOP_STEP_CAPACITANCE * (high[0] - low[0]) / -swing - LOOP_FEEDBACK - total / gain
    return {"ota_gain": gain, "loop_time": loop_time, "ota_offset": zero[2] - VREF,
            "feedback_parasitic": feedback}


def buffer(rows):
    """Offset at 0.9 V and gain over 0.6 to 1.2 V, from rows (input, output) of a DC sweep."""
    span = [row for row in rows if 0.6 - 1e-9 <= row[0] <= 1.2 + 1e-9]
    if len(span) < 3:
        raise ExtractError("the buffer sweep does not cover 0.6 to 1.2 V")
    inputs = [row[0] for row in span]
    outputs = [row[1] for row in span]
    mean_in = sum(inputs) / len(inputs)
    mean_out = sum(outputs) / len(outputs)
    gain = (sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs))
            / sum((x - mean_in) ** 2 for x in inputs))
    if not 0.9 < gain < 1.1:
        raise ExtractError(f"the buffer gain comes out at {gain:.4g}, so it does not follow its input")
    offset = mean_out + gain * (BUFFER_LEVEL - mean_in) - BUFFER_LEVEL
    return {"buffer_offset": offset, "buffer_gain": gain}


def swing(rows, supply):
    """Lowest vout and the headroom of the highest below avdd, from the overload block runs.

    Rows are (Cref code, Csen, out, vout) at the moment the macro samples, one run that overloads
    the amplifier downwards and one upwards.
    """
    if len(rows) != 2:
        raise ExtractError(f"the overload runs give {len(rows)} rows, not one of each sign")
    low, high = sorted(row[3] for row in rows)
    if not low < VREF - 0.3 or not high > VREF + 0.3:
        raise ExtractError(f"vout at the overload runs ({low:.4g} and {high:.4g} V) does not leave "
                           "the 0.6 to 1.2 V span on both sides, so the amplifier did not overload")
    return {"swing_low": low, "swing_headroom": supply - high}


def bias(rows):
    """Brown-out level: the lowest avdd above which the OTA bias current holds 90% of its value at
    the corner's supply. Rows are (avdd, current) of a DC sweep.
    """
    rows = sorted(rows, key=lambda row: -row[0])
    nominal = abs(rows[0][1])
    if nominal == 0:
        raise ExtractError("the bias gives no current at the corner's supply")
    level = rows[0][0]
    for supply, current in rows:
        if abs(current) < BROWNOUT_SHARE * nominal:
            break
        level = supply
    return {"brownout": level}


def timing(rows, capacitance):
    """Float time of N against the load on padtop, and the capacitance of the core on N.

    Rows are (Cp2, Csen, time that Sbp opens, integral of vexc less padtop from then to the sample).
    The float time is that integral over vexc, so that Gs times vexc times it is the charge that Gs
    drains from N. It grows as the excitation switch charges Cp2 and Csen.
    """
    if len(rows) != 2 or rows[0][0] == rows[1][0]:
        raise ExtractError("the timing run needs two pad loads")
    (load_a, sensor, _, area_a), (load_b, _, _, area_b) = rows
    resistance = (area_b - area_a) / VEXC / (load_b - load_a)
    gap = area_a / VEXC - resistance * (load_a + sensor)
    if resistance <= 0 or gap <= 0:
        raise ExtractError(f"float time comes out as {gap:.4g} s plus {resistance:.4g} Ohm of load")
    return {"float_gap": gap, "excite_resistance": resistance}, capacitance - sensor


def transfer(parameters, cref=CREF_CODE, cf=CF_CODE, csen=0.0, gs=0.0, cp1=CP1, cp2=0.0, vexc=VEXC,
             mode=0, vres=VREF):
    """Output of the charge amplifier less vref at the end of phase 2, as the model has it with vexc
    equal to vref. With mode 1, padtop stays at vexc and Cres samples vres.
    """
    p = parameters
    c_reference = p["cref_unit"] * cref
    c_resistive = p["cres"] if mode else 0.0
    c_feedback = p["cf_unit"] * (cf + 1) + p["feedback_parasitic"]
    c_total = csen + c_reference + c_resistive + c_feedback + cp1 + p["n_parasitic"]
    sensor = 0.0 if mode else csen * vexc
    deficit = 0.0 if mode else vexc * (p["float_gap"] + p["excite_resistance"] * (cp2 + csen))
    charge = (c_reference * vexc - sensor - c_resistive * (VREF - vres) - p["reset_charge"]
              + gs * deficit + c_total * p["n_offset"])
    return charge / (c_feedback + c_total / p["ota_gain"] + gs * p["loop_time"])


def reset(rows, parameters):
    """Offset of N in phase 2 and charge left on N at reset, from a conversion of zero charge.

    Rows are (edge, N at the end of phase 1, vout at the end of phase 2, N there, valid) with no
    sensor and Cref code 0, and every other parameter already known.
    """
    if len(rows) < 2:
        raise ExtractError("the reset run needs two samples")
    if any(row[4] < 0.5 for row in rows):
        raise ExtractError("valid is low at a sample of the reset run")
    samples = [row[2] for row in rows]
    if max(samples) - min(samples) > SETTLED_V:
        raise ExtractError("the samples of the reset run differ, so it has not settled")
    p = parameters
    vout = sum(samples) / len(samples)
    out = BUFFER_LEVEL + (vout - p["buffer_offset"] - BUFFER_LEVEL) / p["buffer_gain"]
    swing = out - VREF
    shift = sum(row[3] - row[1] for row in rows) / len(rows)
    offset = shift + swing / p["ota_gain"]
    c_feedback = p["cf_unit"] * (CF_CODE + 1) + p["feedback_parasitic"]
    c_total = c_feedback + CP1 + p["n_parasitic"]
    charge = c_total * offset - swing * (c_feedback + c_total / p["ota_gain"])
    return {"n_offset": offset, "reset_charge": charge}


def parameters(folder):
    def rows(name, columns):
        return read_rows(os.path.join(folder, f"{name}.txt"), columns)

    result = {}
    result["cref_unit"], cref_parasitic = cref_bank(rows("cref_bank", 3))
    result["cf_unit"], cf_parasitic = cf_bank(rows("cf_bank", 4))
    result["cres"], cres_parasitic = cres_block(rows("cres", 4))
    capacitance = read_note(os.path.join(folder, "timing.txt"), "n_capacitance_f")
    figures, core = timing(rows("timing", 4), capacitance)
    result.update(figures)
    result.update(loop(rows("loop", 6), core))
    buffer_rows = rows("buffer", 2)
    result.update(buffer(buffer_rows))
    result.update(swing(rows("swing", 4), max(row[0] for row in buffer_rows)))
    result.update(bias(rows("bias", 2)))
    result["n_parasitic"] = core + cref_parasitic + cf_parasitic + cres_parasitic
    result.update(reset(rows("reset", 5), result))
    return result


def write_parameters(folder, path, command):
    values = parameters(folder)
    with open(path, "w") as handle:
        handle.write(f"# generated by {command}, do not edit\n")
        handle.write(f"# from the block runs in {folder}\n")
        for name in NAMES:
            handle.write(f"{name} {values[name]:.6e}\n")
    return values


def compare(model_rows, transistor_rows, swept="Csen"):
    """Largest |Vout of the model - Vout of the transistors| in mV over the same sweep points.

    Each row is (swept value, such as Csen or Rsen, Vout, valid at the sample).
    """
    if len(model_rows) != len(transistor_rows):
        raise ExtractError(f"{len(model_rows)} model samples against {len(transistor_rows)} "
                           "of the transistors")
    points = []
    for model, transistors in zip(model_rows, transistor_rows):
        if abs(model[0] - transistors[0]) > 1e-4 * abs(transistors[0]):
            raise ExtractError(f"{swept} {model[0]:.4g} of the model against {transistors[0]:.4g}")
        if model[2] < 0.5 or transistors[2] < 0.5:
            raise ExtractError(f"a sample at {swept} {model[0]:.4g} was taken while valid was low")
        difference = (model[1] - transistors[1]) * 1e3
        points.append((transistors[0], model[1], transistors[1], difference))
    return {"error_mv": max(abs(point[3]) for point in points), "points": points}


def main(argv):
    if len(argv) != 3:
        raise ExtractError("usage: extract.py BLOCK_RUN_FOLDER PARAMETER_FILE")
    command = " ".join(["python3 model/extract.py"] + argv[1:])
    values = write_parameters(argv[1], argv[2], command)
    for name in NAMES:
        print(f"{name:18} {values[name]:.6e}")
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ExtractError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        sys.exit(1)
