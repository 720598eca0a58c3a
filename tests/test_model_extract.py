"""Model extraction tests."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import extract  # noqa: E402
import sweep  # noqa: E402

CASES = os.path.join(HERE, "cases")
BLOCKS = os.path.join(CASES, "model_blocks")
SCRIPT = os.path.join(HERE, "..", "model", "extract.py")


def rows(name, columns):
    return extract.read_rows(os.path.join(BLOCKS, f"{name}.txt"), columns)


def copy_blocks(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(BLOCKS, folder)
    return folder


# banks

def test_cref_unit_and_parasitic_of_a_known_bank():
    unit, parasitic = extract.cref_bank(rows("cref_bank", 3))
    assert unit == pytest.approx(25e-15, rel=1e-6)
    assert parasitic == pytest.approx(30e-15, rel=1e-4)


def test_cref_bank_with_charge_of_the_wrong_sign_fails():
    flipped = [[code, -charge, total] for code, charge, total in rows("cref_bank", 3)]
    with pytest.raises(extract.ExtractError):
        extract.cref_bank(flipped)


def test_cf_unit_and_parasitic_of_a_known_bank():
    unit, parasitic = extract.cf_bank(rows("cf_bank", 4))
    assert unit == pytest.approx(250e-15, rel=1e-6)
    assert parasitic == pytest.approx(40e-15, rel=1e-4)


def test_cf_bank_with_swapped_levels_fails():
    swapped = [[code, high, low, total] for code, low, high, total in rows("cf_bank", 4)]
    with pytest.raises(extract.ExtractError):
        extract.cf_bank(swapped)


def test_cf_bank_slip_is_not_absorbed_at_code_15():
    # bit 3 built with 7 units instead of 8
    def units(code):
        return 1 + sum((7 if bit == 3 else 2 ** bit) for bit in range(5) if code >> bit & 1)

    slipped = [[code, 0.3 * units(code) * 250e-15, -0.3 * units(code) * 250e-15, 0.0]
               for code in (0, 1, 2, 4, 8, 16, 15, 31)]
    unit, _ = extract.cf_bank(slipped)
    assert 16 * unit / (units(15) * 250e-15) - 1 > 0.03


# Cres

def test_cres_and_its_cut_capacitance_of_a_known_block_in_either_order():
    for order in (rows("cres", 4), list(reversed(rows("cres", 4)))):
        capacitance, cut = extract.cres_block(order)
        assert capacitance == pytest.approx(3e-12, rel=1e-6)
        assert cut == pytest.approx(2e-15, rel=1e-6)


def test_cres_with_swapped_bottom_plate_phases_fails():
    swapped = [[mode, level, -charge if mode else charge, total]
               for mode, level, charge, total in rows("cres", 4)]
    with pytest.raises(extract.ExtractError, match="does not move"):
        extract.cres_block(swapped)


def test_cres_left_on_n_with_mode_low_fails():
    uncut = [[mode, level, charge if mode else 3e-12 * (level - 0.9), total]
             for mode, level, charge, total in rows("cres", 4)]
    with pytest.raises(extract.ExtractError, match="not cut"):
        extract.cres_block(uncut)


def test_cres_at_one_level_fails():
    with pytest.raises(extract.ExtractError, match="two vres levels"):
        extract.cres_block([row for row in rows("cres", 4) if row[1] == 0.9])


# loop, buffer, bias and timing

def test_loop_figures_of_a_known_amplifier_in_either_order():
    core = 0.5e-12
    for order in (rows("loop", 6), list(reversed(rows("loop", 6)))):
        figures = extract.loop(order, core)
        assert figures["ota_gain"] == pytest.approx(3000, rel=1e-4)
        assert figures["loop_time"] == pytest.approx(1e-6, rel=1e-4)
        assert figures["ota_offset"] == pytest.approx(-50e-6, abs=1e-9)
        assert figures["feedback_parasitic"] == pytest.approx(4e-15, rel=1e-3)


def test_open_loop_fails():
    stuck = [[step, 0.9, 0.9, 0.9 + step, 0.9, 0.0] for step in (-0.5, 0.0, 0.5)]
    with pytest.raises(extract.ExtractError):
        extract.loop(stuck, 0.5e-12)


def test_loop_without_a_zero_step_fails():
    with pytest.raises(extract.ExtractError):
        extract.loop(rows("loop", 6)[::2], 0.5e-12)


def test_buffer_offset_and_gain():
    figures = extract.buffer(rows("buffer", 2))
    assert figures["buffer_offset"] == pytest.approx(-0.3e-3, abs=1e-8)
    assert figures["buffer_gain"] == pytest.approx(1.0005, abs=1e-6)


def test_swing_from_the_overload_runs_in_either_order():
    for order in (rows("swing", 4), list(reversed(rows("swing", 4)))):
        figures = extract.swing(order, 1.8)
        assert figures["swing_low"] == pytest.approx(0.141)
        assert figures["swing_headroom"] == pytest.approx(0.21)


def test_overload_runs_that_stay_in_the_span_fail():
    with pytest.raises(extract.ExtractError):
        extract.swing([[80, 6e-12, 0.8, 0.8], [255, 7e-13, 1.0, 1.0]], 1.8)


def test_overload_runs_of_one_sign_fail():
    with pytest.raises(extract.ExtractError):
        extract.swing([[80, 6e-12, 0.131, 0.141], [80, 6e-12, 0.131, 0.141]], 1.8)
    with pytest.raises(extract.ExtractError):
        extract.swing([[80, 6e-12, 0.131, 0.141]], 1.8)


def test_inverting_buffer_fails():
    inverted = [[level, 1.8 - level] for level, _ in rows("buffer", 2)]
    with pytest.raises(extract.ExtractError):
        extract.buffer(inverted)


def test_brownout_is_the_lowest_supply_that_holds_the_current_in_either_order():
    table = rows("bias", 2)
    assert extract.bias(table)["brownout"] == pytest.approx(1.2)
    assert extract.bias(list(reversed(table)))["brownout"] == pytest.approx(1.2)


def test_dead_bias_fails():
    with pytest.raises(extract.ExtractError):
        extract.bias([[supply, 0.0] for supply, _ in rows("bias", 2)])


def test_float_time_of_a_known_excitation():
    capacitance = extract.read_note(os.path.join(BLOCKS, "timing.txt"), "n_capacitance_f")
    figures, core = extract.timing(rows("timing", 4), capacitance)
    assert figures["float_gap"] == pytest.approx(200e-9, rel=1e-6)
    assert figures["excite_resistance"] == pytest.approx(1.2e3, rel=1e-6)
    assert core == pytest.approx(0.5e-12, rel=1e-6)


def test_timing_with_one_load_fails():
    with pytest.raises(extract.ExtractError):
        extract.timing(rows("timing", 4)[:1], 2.5e-12)


# reset and the whole folder

def test_reset_recovers_offset_and_charge():
    values = extract.parameters(BLOCKS)
    assert values["n_offset"] == pytest.approx(70e-6, rel=1e-4)
    assert values["reset_charge"] == pytest.approx(-1e-15, rel=1e-3)
    assert values["n_parasitic"] == pytest.approx(0.572e-12, rel=1e-4)


def test_reset_with_valid_low_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    text = (folder / "reset.txt").read_text().replace(" 1.8\n", " 0\n")
    (folder / "reset.txt").write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.parameters(str(folder))


def test_parameter_file_holds_every_name_once(tmp_path):
    path = tmp_path / "case.params"
    extract.write_parameters(BLOCKS, str(path), "test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by test")
    names = [line.split()[0] for line in lines if not line.startswith("#")]
    assert names == extract.NAMES


@pytest.mark.parametrize("name", ["loop.txt", "swing.txt", "cres.txt"])
def test_missing_block_run_fails(tmp_path, name):
    folder = copy_blocks(tmp_path)
    os.remove(folder / name)
    with pytest.raises(extract.ExtractError):
        extract.parameters(str(folder))


def test_garbled_block_run_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    shutil.copy(os.path.join(CASES, "model_garbled_loop.txt"), folder / "loop.txt")
    with pytest.raises(extract.ExtractError):
        extract.parameters(str(folder))


def test_missing_capacitance_note_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    text = "".join(line for line in open(folder / "timing.txt") if "n_capacitance_f" not in line)
    (folder / "timing.txt").write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.parameters(str(folder))


def test_command_exits_nonzero_without_block_runs(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(tmp_path / "out.params")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.params").exists()


# comparison

def test_compare_takes_the_largest_difference_in_either_order():
    transistors = [[0.7e-12, 1.19, 1], [2.0e-12, 0.90, 1], [3.3e-12, 0.61, 1]]
    model = [[0.7e-12, 1.1903, 1], [2.0e-12, 0.8988, 1], [3.3e-12, 0.6108, 1]]
    assert extract.compare(model, transistors)["error_mv"] == pytest.approx(1.2, rel=1e-6)
    assert extract.compare(model[::-1], transistors[::-1])["error_mv"] == pytest.approx(1.2, rel=1e-6)


def test_compare_of_a_resistive_sweep_in_either_order():
    transistors = [[50e3, 0.60, 1], [90e3, 0.90, 1], [130e3, 1.20, 1]]
    model = [[50e3, 0.6004, 1], [90e3, 0.9015, 1], [130e3, 1.1991, 1]]
    figures = extract.compare(model, transistors, "Rsen")
    assert figures["error_mv"] == pytest.approx(1.5, rel=1e-6)
    reversed_figures = extract.compare(model[::-1], transistors[::-1], "Rsen")
    assert reversed_figures["error_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["points"][0][0] == 50e3


def test_compare_refuses_other_points_or_low_valid():
    transistors = [[0.7e-12, 1.19, 1], [3.3e-12, 0.61, 1]]
    with pytest.raises(extract.ExtractError):
        extract.compare([[0.7e-12, 1.19, 1]], transistors)
    with pytest.raises(extract.ExtractError):
        extract.compare([[0.7e-12, 1.19, 1], [3.0e-12, 0.61, 1]], transistors)
    with pytest.raises(extract.ExtractError):
        extract.compare([[0.7e-12, 1.19, 1], [3.3e-12, 0.61, 0]], transistors)


# the model in Icarus against the extraction's own transfer

def test_model_follows_the_extracted_transfer(tmp_path):
    parameters = tmp_path / "case.params"
    values = extract.write_parameters(BLOCKS, str(parameters), "test")
    points = [0.7e-12, 2.0e-12, 3.3e-12]
    model = sweep.run(str(parameters), str(tmp_path / "icarus"), points)
    for (csen, vout, valid, clipped), point in zip(model, points):
        out = 0.9 + extract.transfer(values, csen=point, gs=10e-9, cp2=50e-12)
        expected = out + values["buffer_offset"] + (values["buffer_gain"] - 1) * (out - 0.9)
        assert valid == 1
        assert clipped == 0
        assert vout == pytest.approx(expected, abs=2e-6)


def test_model_follows_the_extracted_transfer_in_the_resistive_mode(tmp_path):
    parameters = tmp_path / "case.params"
    values = extract.write_parameters(BLOCKS, str(parameters), "test")
    points = [0.5, 0.9, 1.3]
    model = sweep.run(str(parameters), str(tmp_path / "icarus"), points, cref=0, cf=15, mode=1)
    for (vres, vout, valid, _), point in zip(model, points):
        out = 0.9 + extract.transfer(values, cref=0, cf=15, csen=2e-12, gs=10e-9, cp2=50e-12,
                                     mode=1, vres=point)
        expected = out + values["buffer_offset"] + (values["buffer_gain"] - 1) * (out - 0.9)
        assert valid == 1
        assert vres == pytest.approx(point)
        assert vout == pytest.approx(expected, abs=2e-6)


def test_ideal_model_gives_the_resistive_transfer(tmp_path):
    # Vout = Vref - Cres x (Vref - vres) / Cf at Cref code 0, whatever electrode is on the pads
    parameters = os.path.join(CASES, "model_ideal.params")
    points = [0.5, 0.9, 1.3]
    for electrode in (0.0, 2e-12):
        model = sweep.run(parameters, str(tmp_path / "icarus"), points, cref=0, cf=15, mode=1,
                          electrode=electrode)
        assert [row[1] for row in model] == pytest.approx([0.6, 0.9, 1.2], abs=1e-4)


def test_ideal_model_gives_the_capacitive_transfer(tmp_path):
    parameters = os.path.join(CASES, "model_ideal.params")
    model = sweep.run(parameters, str(tmp_path / "icarus"), [0.7e-12, 3.3e-12])
    assert [row[1] for row in model] == pytest.approx([1.1925, 0.6075], abs=1e-4)


def test_model_clips_a_deep_overload_of_each_sign_at_the_extracted_limits(tmp_path):
    # Csen of 6 pF at Cref 80 asks for 0 V, and Cref 255 with 0.7 pF for 2.18 V
    parameters = tmp_path / "case.params"
    values = extract.write_parameters(BLOCKS, str(parameters), "test")
    low = sweep.run(str(parameters), str(tmp_path / "low"), [6e-12])
    high = sweep.run(str(parameters), str(tmp_path / "high"), [0.7e-12], cref=255)
    assert low[0][1] == pytest.approx(0.141, abs=1e-6)
    assert high[0][1] == pytest.approx(1.59, abs=1e-6)
    assert low[0][3] == 1 and high[0][3] == 1
    assert values["swing_low"] == pytest.approx(0.141)


def test_make_model_gives_no_recovered_csen_for_a_clipped_sample(tmp_path, capsys):
    parameters = os.path.join(CASES, "model_ideal.params")
    sweep.main(["sweep.py", "--params", parameters, "--folder", str(tmp_path), "2p", "6p"])
    lines = capsys.readouterr().out.splitlines()
    assert "clipped" not in lines[-2] and lines[-2].split()[2] == "2.0000"
    assert lines[-1].split()[2] == "clipped"


def test_python_transfer_of_the_ideal_resistive_mode():
    values = {name: float(value) for name, value in
              (line.split() for line in open(os.path.join(CASES, "model_ideal.params"))
               if not line.startswith("#"))}
    for level, swing in ((0.5, -0.3), (1.3, 0.3)):
        out = extract.transfer(values, cref=0, cf=15, csen=2e-12, mode=1, vres=level)
        assert out == pytest.approx(swing, abs=1e-6)


@pytest.mark.parametrize("arguments", [
    ["--mode", "1", "--vres", "0.5 high"],
    ["--mode", "1", "--vres", "2.5"],
    ["--mode", "1"],
    ["--vres", "0.5"],
    ["--mode", "1", "--vres", "0.5", "1p", "2p"],
])
def test_sweep_refuses_a_garbled_or_misplaced_vres(tmp_path, arguments):
    parameters = os.path.join(CASES, "model_ideal.params")
    with pytest.raises(sweep.SweepError):
        sweep.main(["sweep.py", "--params", parameters, "--folder", str(tmp_path)] + arguments)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.run(os.path.join(CASES, "model_unknown_name.params"), str(tmp_path), [2e-12])
