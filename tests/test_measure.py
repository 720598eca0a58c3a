import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
CSEN = [0.7e-12 + index * 2.6e-12 / 7 for index in range(8)]


def ideal_vout(csen, cf=4e-12):
    return 0.9 + (2e-12 - csen) * 0.9 / cf


def test_transfer_of_an_ideal_line():
    figures = measure.transfer([[c, ideal_vout(c), 1] for c in CSEN])
    assert figures["inl_pct"] < 1e-9
    assert figures["csen_error_ff"] < 1e-6
    assert abs(figures["gain_error_pct"]) < 1e-9


def test_transfer_bow_gives_known_inl():
    # a parabola bowed by 3 mV at the middle
    rows = []
    for c in CSEN:
        u = (c - 2e-12) / 1.3e-12
        rows.append([c, ideal_vout(c) + 3e-3 * (1 - u * u), 1])
    figures = measure.transfer(rows)
    # best fit of a parabola on eight points leaves about half the bow
    assert 0.18 < figures["inl_pct"] < 0.42


def test_transfer_gain_error_sign_and_size():
    figures = measure.transfer([[c, ideal_vout(c, cf=8e-12), 1] for c in CSEN])
    assert figures["gain_error_pct"] == pytest.approx(-50, abs=1e-6)
    figures = measure.transfer([[c, ideal_vout(c, cf=2e-12), 1] for c in CSEN])
    assert figures["gain_error_pct"] == pytest.approx(100, abs=1e-6)


def test_transfer_recovery_error_in_ff():
    rows = [[c, ideal_vout(c) - 0.9 * 10e-15 / 4e-12, 1] for c in CSEN]
    assert measure.transfer(rows)["csen_error_ff"] == pytest.approx(10, rel=1e-6)


def test_parasitic_shift_picks_the_worst_in_either_order():
    rows = [[1e-12, 0, 0, 1.125], [1e-12, 10e-12, 0, 1.1256], [1e-12, 0, 50e-12, 1.1238],
            [3e-12, 0, 0, 0.675], [3e-12, 10e-12, 50e-12, 0.6753]]
    assert measure.parasitic_shift(rows)["shift_pct"] == pytest.approx(0.2, rel=1e-6)
    assert measure.parasitic_shift(list(reversed(rows)))["shift_pct"] == pytest.approx(0.2, rel=1e-6)


def test_parasitic_shift_refuses_an_output_that_ignores_csen():
    stuck = [[1e-12, 0, 0, 0.9], [1e-12, 10e-12, 50e-12, 0.9], [3e-12, 0, 0, 0.9],
             [3e-12, 10e-12, 50e-12, 0.9]]
    with pytest.raises(measure.MeasureError):
        measure.parasitic_shift(stuck)
    inverted = [[1e-12, 0, 0, 0.675], [1e-12, 10e-12, 0, 0.675], [3e-12, 0, 0, 1.125],
                [3e-12, 10e-12, 0, 1.125]]
    with pytest.raises(measure.MeasureError):
        measure.parasitic_shift(inverted)


def test_parasitic_shift_needs_its_reference():
    with pytest.raises(measure.MeasureError):
        measure.parasitic_shift([[1e-12, 10e-12, 0, 1.0]])


def wake_rows(first, last, flag_edge=6):
    rows = []
    for edge in range(1, 15):
        vout = first if edge == flag_edge else last
        rows.append([edge, vout, 1.0 if edge >= flag_edge else 0.0])
    return rows


def test_wake_error_and_clock():
    figures = measure.wake(wake_rows(1.2036, 1.2), ideal=1.2)
    assert figures["first_error_pct"] == pytest.approx(0.6, rel=1e-6)
    assert figures["flag_clock"] == 6


def test_wake_dead_output_fails():
    figures = measure.wake(wake_rows(0.0, 0.0), ideal=1.2)
    assert figures["first_error_pct"] >= 1e3


def test_wake_without_flag_fails():
    rows = [[edge, 1.2, 0.0] for edge in range(1, 10)]
    with pytest.raises(measure.MeasureError):
        measure.wake(rows, ideal=1.2)


def write(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return str(path)


def test_wake_cli_takes_the_worst_run_in_either_order(tmp_path):
    small = write(tmp_path, "a.txt", wake_rows(1.2006, 1.2, flag_edge=4))
    large = write(tmp_path, "b.txt", wake_rows(1.203, 1.2, flag_edge=7))
    for files in ([small, large], [large, small]):
        run = subprocess.run([sys.executable, SCRIPT, "wake", "1.2"] + files, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert "first_error_pct = 0.5\n" in run.stdout
        assert "flag_clock = 7\n" in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "transfer", str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, "bad.txt", [[1e-12, "nan", 1], [2e-12, 0.8, 1], [3e-12, 0.6, 1]])
    run = subprocess.run([sys.executable, SCRIPT, "transfer", path], capture_output=True, text=True)
    assert run.returncode != 0
    path = write(tmp_path, "short.txt", [[1e-12, 1], [2e-12, 0.8, 1]])
    run = subprocess.run([sys.executable, SCRIPT, "transfer", path], capture_output=True, text=True)
    assert run.returncode != 0


def test_transfer_refuses_a_sample_without_valid():
    rows = [[c, ideal_vout(c), 1] for c in CSEN]
    rows[3][2] = 0
    with pytest.raises(measure.MeasureError):
        measure.transfer(rows)


def test_relative_path_is_read_from_the_run_folder(tmp_path, monkeypatch):
    write(tmp_path, "samples.txt", [[c, ideal_vout(c), 1] for c in CSEN])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert len(measure.read_rows("samples.txt", 3)) == 8


def spectrum(density, low=10.0, high=1e9, points_per_decade=10):
    decades = math.log10(high / low)
    count = int(round(decades * points_per_decade)) + 1
    return [[low * 10 ** (index / points_per_decade), density(low * 10 ** (index / points_per_decade))]
            for index in range(count)]


def test_white_noise_through_cds_keeps_its_power():
    flat = spectrum(lambda f: 10e-9)
    variance = measure.cds_integral(flat, 33.3e-6)
    assert variance == pytest.approx(1e-16 * (1e9 - 10), rel=1e-3)


def test_cds_removes_slow_noise():
    slow = spectrum(lambda f: 1e-6 if f < 100 else 0.0)
    weighted = measure.cds_integral(slow, 33.3e-6)
    unweighted = 1e-12 * 90
    assert weighted < 1e-3 * unweighted


def test_noise_gain_and_capacitance():
    flat = spectrum(lambda f: 10e-9, high=1e6)
    zero = spectrum(lambda f: 0.0, high=1e6)
    sigma_one, _ = measure.noise(flat, zero, 1.0, 33.3e-6)
    sigma_two, _ = measure.noise(flat, zero, 2.0, 33.3e-6)
    assert sigma_two == pytest.approx(2 * sigma_one, rel=1e-9)
    sigma_out, _ = measure.noise(zero, flat, 5.0, 33.3e-6)
    assert sigma_out == pytest.approx(sigma_one, rel=1e-9)
    # 450 uV at the output is 2 fF at Cf = 4 pF and a 0.9 V step
    target = spectrum(lambda f: 450e-6 / math.sqrt(1e6 - 10), high=1e6)
    sigma, cin = measure.noise(zero, target, 1.0, 33.3e-6)
    assert sigma == pytest.approx(450e-6, rel=5e-3)
    assert cin == pytest.approx(2.0, rel=5e-3)


def test_noise_cli(tmp_path):
    flat = spectrum(lambda f: 10e-9, high=1e6)
    louder = spectrum(lambda f: 20e-9, high=1e6)
    zero = spectrum(lambda f: 0.0, high=1e6)
    files = [write(tmp_path, name, rows) for name, rows in
             (("p1.txt", zero), ("p2.txt", louder), ("q1.txt", zero), ("q2.txt", flat))]
    run = subprocess.run([sys.executable, SCRIPT, "noise", "33.3e-6", "4.5", files[0], files[1], "2.0",
                          files[2], files[3]], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(values["cin_rms_ff"]) == pytest.approx(20e-9 * 1e3 * 4e-12 / 0.9 * 1e15, rel=5e-3)
    assert float(values["span_over_noise_db"]) == pytest.approx(20 * math.log10(0.6 / 10e-6), abs=0.05)


def test_noise_needs_rising_frequencies():
    with pytest.raises(measure.MeasureError):
        measure.cds_integral([[1e3, 1e-9], [1e2, 1e-9]], 33.3e-6)


def test_recover_inverts_the_transfer():
    rows = [[c, ideal_vout(c), 1] for c in CSEN]
    for csen, _, recovered in measure.recover(rows):
        assert recovered == pytest.approx(csen, abs=1e-18)
    # 0.1 V above the ideal Vout reads 0.444 pF low at Cf = 4 pF
    _, _, recovered = measure.recover([[1e-12, ideal_vout(1e-12) + 0.1, 1]])[0]
    assert recovered == pytest.approx(1e-12 - 0.1 * 4e-12 / 0.9, rel=1e-9)


def test_recover_cli_prints_a_table(tmp_path):
    path = write(tmp_path, "samples.txt", [[c, ideal_vout(c), 1] for c in CSEN])
    run = subprocess.run([sys.executable, SCRIPT, "recover", path], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].split()[0] == "Csen"
    assert lines[1].split()[:3] == ["0.7000", "1.19250", "0.7000"]
    assert "csen_error_ff = " in run.stdout


CASES = os.path.join(os.path.dirname(__file__), "cases")
RSEN = [50e3 + index * 80e3 / 7 for index in range(8)]


def resistive_vout(rsen, iref=10e-6, cf=4e-12):
    return 0.9 - 3e-12 * (0.9 - rsen * iref) / cf


def run_resistive(*arguments):
    return subprocess.run([sys.executable, SCRIPT, "resistive"] + list(arguments),
                          capture_output=True, text=True)


def test_resistive_ideal_line_from_a_file():
    figures = measure.resistive(measure.read_rows(os.path.join(CASES, "resistive_ideal.txt"), 3))
    assert figures["inl_pct"] < 1e-4
    assert abs(figures["gain_error_pct"]) < 1e-4
    assert figures["recovery_error_pct"] < 1e-4


def test_resistive_bow_gives_known_inl():
    # a 3 mV parabola over the sweep, whose best-fit residual is 1.714 mV at the ends
    figures = measure.resistive(measure.read_rows(os.path.join(CASES, "resistive_bow.txt"), 3))
    assert figures["inl_pct"] == pytest.approx(0.28572, rel=1e-3)
    assert abs(figures["gain_error_pct"]) < 1e-3


def test_resistive_gain_error_sign_and_size():
    steeper = [[r, 0.9 + 1.1 * (resistive_vout(r) - 0.9), 1] for r in RSEN]
    assert measure.resistive(steeper)["gain_error_pct"] == pytest.approx(10, abs=1e-6)
    flatter = [[r, 0.9 + 0.9 * (resistive_vout(r) - 0.9), 1] for r in RSEN]
    assert measure.resistive(flatter)["gain_error_pct"] == pytest.approx(-10, abs=1e-6)


def test_resistive_recovery_error_picks_the_worst_in_either_order():
    # 1.5 mV at Cf / Cres = 4/3 and Iref = 10 uA is 200 Ohm, 0.25% of the 80 kOhm range
    rows = [[r, resistive_vout(r), 1] for r in RSEN]
    rows[2][1] += 1.5e-3
    rows[5][1] -= 0.6e-3
    for order in (rows, list(reversed(rows))):
        assert measure.resistive(order)["recovery_error_pct"] == pytest.approx(0.25, rel=1e-6)


def printed(run):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines()}


def test_resistive_inverted_path_fails_gain_and_ends():
    # the inverted line has a clean INL, so only the gain and the ends give it away
    run = run_resistive(os.path.join(CASES, "resistive_inverted.txt"))
    assert run.returncode == 0
    figures = printed(run)
    assert figures["inl_pct"] < 1e-3
    assert figures["gain_error_pct"] == pytest.approx(-200, abs=1e-3)
    assert figures["end_error_pct"] == pytest.approx(100, abs=1e-3)


def test_resistive_dead_path_fails_gain_and_ends():
    # Vout stuck at vref is 0.3 V from both ends
    figures = printed(run_resistive(os.path.join(CASES, "resistive_dead.txt")))
    assert figures["gain_error_pct"] == pytest.approx(-100, abs=1e-3)
    assert figures["end_error_pct"] == pytest.approx(50, abs=1e-3)


def test_resistive_end_error_picks_the_worse_end_in_either_order():
    run = run_resistive(os.path.join(CASES, "resistive_end_off.txt"))
    assert printed(run)["end_error_pct"] > 25
    rows = [[r, resistive_vout(r), 1] for r in RSEN]
    rows[0][1] += 0.14
    rows[-1][1] -= 0.03
    for order in (rows, list(reversed(rows))):
        assert measure.resistive(order)["end_error_pct"] == pytest.approx(0.14 / 0.6 * 100, rel=1e-6)


def test_resistive_refuses_a_sample_without_valid():
    rows = [[r, resistive_vout(r), 1] for r in RSEN]
    rows[6][2] = 0
    with pytest.raises(measure.MeasureError):
        measure.resistive(rows)


def test_resistive_missing_and_garbled_files_fail(tmp_path):
    for path in (str(tmp_path / "none.txt"), os.path.join(CASES, "resistive_garbled.txt")):
        run = run_resistive(path)
        assert run.returncode != 0
        assert "=" not in run.stdout


def test_resistive_cli_at_one_microampere():
    path = os.path.join(CASES, "resistive_sweep_gain.txt")
    run = run_resistive(path, "1e-6")
    assert run.returncode == 0, run.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert values["gain_error_pct"] == pytest.approx(5, rel=1e-4)
    assert values["recovery_error_pct"] == pytest.approx(2.5, rel=1e-4)
    assert values["inl_pct"] < 1e-4
    # read at the 10 uA default, the same samples lie far from their ideal ends
    assert printed(run_resistive(path))["end_error_pct"] > 25
    assert run_resistive(path, "ten").returncode != 0
    assert run_resistive(path, "-1e-6").returncode != 0


def bank_rows(unit, bits, fixed=0.0, skew=None):
    """(code, C) rows at code 0, each power of two and the top code, with an optional bit off."""
    weights = [1 << bit for bit in range(bits)]
    if skew is not None:
        bit, factor = skew
        weights[bit] *= factor
    codes = [0] + [1 << bit for bit in range(bits)] + [(1 << bits) - 1]
    return [[code, fixed + unit * sum(w for bit, w in enumerate(weights) if code >> bit & 1)]
            for code in codes]


def test_bank_of_an_ideal_cref_bank():
    figures = measure.bank(bank_rows(25e-15, 8, fixed=3e-15), 25e-15)
    assert figures["unit_ff"] == pytest.approx(25, rel=1e-9)
    assert abs(figures["unit_error_pct"]) < 1e-9
    assert figures["weight_error_pct"] < 1e-9


def test_bank_unit_error_catches_a_factor_of_two():
    figures = measure.bank(bank_rows(50e-15, 8), 25e-15)
    assert figures["unit_error_pct"] == pytest.approx(100, rel=1e-6)
    figures = measure.bank(bank_rows(12.5e-15, 5, fixed=250e-15), 25e-15)
    assert figures["unit_error_pct"] == pytest.approx(-50, rel=1e-6)


def test_bank_weight_error_of_one_short_bit_in_either_order():
    # bit 3 of the Cf bank holds 7 units instead of 8
    rows = bank_rows(250e-15, 5, fixed=250e-15, skew=(3, 7 / 8))
    forward = measure.bank(rows, 250e-15)
    backward = measure.bank(list(reversed(rows)), 250e-15)
    assert forward == backward
    # the fitted unit falls too, so bit 3 reads about 10% short rather than 12.5%
    assert 8 < forward["weight_error_pct"] < 15


def test_bank_refuses_a_falling_or_incomplete_sweep(tmp_path):
    falling = [[code, -c] for code, c in bank_rows(25e-15, 8)]
    with pytest.raises(measure.MeasureError):
        measure.bank(falling, 25e-15)
    with pytest.raises(measure.MeasureError):
        measure.bank([row for row in bank_rows(25e-15, 8) if row[0] != 16], 25e-15)
    with pytest.raises(measure.MeasureError):
        measure.bank([[0.5, 1e-15], [1, 2e-15]], 25e-15)


def test_bank_missing_and_garbled_files_fail(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "bank", str(tmp_path / "none.txt"), "25e-15"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    path = tmp_path / "garbled.txt"
    path.write_text("0 1e-15\n1 two\n")
    run = subprocess.run([sys.executable, SCRIPT, "bank", str(path), "25e-15"], capture_output=True, text=True)
    assert run.returncode == 1
    path.write_text("".join(f"{code} {c}\n" for code, c in bank_rows(25e-15, 8)))
    run = subprocess.run([sys.executable, SCRIPT, "bank", str(path), "nokit"], capture_output=True, text=True)
    assert run.returncode == 1
    run = subprocess.run([sys.executable, SCRIPT, "bank", str(path), "25e-15"], capture_output=True, text=True)
    assert run.returncode == 0 and "unit_ff = 25" in run.stdout
