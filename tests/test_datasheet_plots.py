import os
import subprocess
import sys

import numpy
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import datasheet_plots as plots  # noqa: E402

SCRIPT = os.path.join(TOOLS, "datasheet_plots.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


# transfer samples

def test_transfer_samples_and_residue():
    # a 6 mV parabola about 3 pF leaves 2, -1, -2, -1, 2 % of span after the line fit
    csen, vout = plots.read_samples(case("plots_transfer_bow.txt"))
    assert csen == pytest.approx([1e-12, 2e-12, 3e-12, 4e-12, 5e-12])
    assert vout[0] == pytest.approx(1.224)
    assert plots.inl_residue(csen, vout) == pytest.approx([2, -1, -2, -1, 2], abs=1e-9)
    assert plots.worst_inl(csen, vout) == pytest.approx(2, abs=1e-9)


def test_worst_inl_in_either_order():
    # the bow of the case above less a 6 mV dip at 3 pF gives 2.2, -0.8, -2.8, -0.8, 2.2 %
    csen, vout = plots.read_samples(case("plots_transfer_bow.txt"))
    vout[2] -= 0.006
    assert plots.inl_residue(csen, vout) == pytest.approx([2.2, -0.8, -2.8, -0.8, 2.2], abs=1e-9)
    assert plots.worst_inl(csen, vout) == pytest.approx(2.8, abs=1e-9)
    assert plots.worst_inl(csen[::-1], vout[::-1]) == pytest.approx(2.8, abs=1e-9)


def test_transfer_samples_garbled():
    with pytest.raises(plots.PlotError, match="expected 3 numbers"):
        plots.read_samples(case("plots_transfer_garbled.txt"))


def test_transfer_samples_taken_while_not_valid():
    with pytest.raises(plots.PlotError, match="valid was low"):
        plots.read_samples(case("plots_transfer_not_valid.txt"))


def test_transfer_samples_missing():
    with pytest.raises(plots.PlotError, match="no file"):
        plots.read_samples(case("plots_no_such_file.txt"))


# resistive samples

def resistive_case(name):
    return os.path.join(case(name), "resistive", "tt", "spec", "resistive", "tt", "resistive_samples.txt")


def test_resistive_samples_and_figures():
    # a 3 mV bump at the middle of five points leaves -0.1, -0.1, 0.4, -0.1, -0.1 % of span
    rsen, vout = plots.read_resistive_samples(resistive_case("plots_resistive"))
    assert rsen == pytest.approx([50e3, 70e3, 90e3, 110e3, 130e3])
    assert vout[2] == pytest.approx(0.903)
    assert plots.inl_residue(rsen, vout) == pytest.approx([-0.1, -0.1, 0.4, -0.1, -0.1], abs=1e-9)
    figures = plots.resistive_figures(rsen, vout)
    assert figures["inl_pct"] == pytest.approx(0.4, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    # 3 mV at Cf / Cres = 4/3 and 10 uA is 400 Ohm, 0.5% of the 80 kOhm range
    assert figures["recovery_error_pct"] == pytest.approx(0.5, rel=1e-6)


def test_resistive_slope_in_either_order():
    rsen, vout = plots.read_resistive_samples(resistive_case("plots_resistive"))
    steeper = 0.9 + 1.2 * (vout - 0.9)
    assert plots.resistive_figures(rsen, steeper)["gain_error_pct"] == pytest.approx(20, abs=1e-6)
    assert plots.resistive_figures(rsen[::-1], steeper[::-1])["gain_error_pct"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("plots_resistive_garbled.txt", "expected 3 numbers"),
    ("plots_resistive_not_valid.txt", "valid was low"),
    ("plots_resistive_falling.txt", "must be positive and rise"),
    ("plots_no_such_resistive.txt", "no file"),
])
def test_resistive_samples_refused(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_resistive_samples(case(name))


def test_resistive_command_refuses_an_inverted_sweep(tmp_path):
    result = run_script("resistive", case("plots_resistive_inverted"), "--doc", str(tmp_path))
    assert result.returncode == 1
    assert "25% of span" in result.stderr
    assert not (tmp_path / "resistive.png").exists()


def test_resistive_command_without_a_run(tmp_path):
    result = run_script("resistive", str(tmp_path / "none"), "--doc", str(tmp_path))
    assert result.returncode == 1
    assert "no file" in result.stderr


# noise spectra

def test_noise_referred_to_the_output():
    phase1 = plots.read_spectrum(case("plots_noise_phase1"))
    phase2 = plots.read_spectrum(case("plots_noise_phase2"))
    frequency, held, amplified = plots.output_noise(phase1, phase2)
    assert frequency == pytest.approx([1e1, 1e5, 1e9])
    assert held == pytest.approx([4.5e-8] * 3)
    assert amplified == pytest.approx([2e-8] * 3)


def test_noise_input_referred_rms():
    # white densities over 1 GHz, where the CDS weight averages to one
    phase1 = plots.read_spectrum(case("plots_noise_phase1"))
    phase2 = plots.read_spectrum(case("plots_noise_phase2"))
    sigma = ((4.5e-8) ** 2 * 1e9 + (2e-8) ** 2 * 1e9) ** 0.5
    expected = sigma * 4e-12 / 0.9 * 1e15
    assert plots.input_noise_ff(phase1, phase2) == pytest.approx(expected, rel=1e-3)


def test_noise_phases_on_other_frequencies():
    phase1 = plots.read_spectrum(case("plots_noise_phase1"))
    frequency, density = plots.read_spectrum(case("plots_noise_phase2"))
    with pytest.raises(plots.PlotError, match="same frequencies"):
        plots.output_noise(phase1, (frequency * 2, density))


@pytest.mark.parametrize("name, message", [
    ("plots_noise_garbled", "not finite"),
    ("plots_noise_falling", "must be positive and rise"),
    ("plots_no_such_spectrum", "no file"),
])
def test_noise_spectrum_refused(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_spectrum(case(name))


# wake-up waveforms

def test_wakeup_waveforms_and_current_levels():
    waves = plots.read_waveforms(case("plots_wakeup.txt"))
    assert waves["time"][-1] == pytest.approx(90e-6)
    assert waves["v(valid)"][5] == pytest.approx(1.8)
    down, active = plots.current_levels(waves)
    assert down == pytest.approx(5e-4)
    assert active == pytest.approx(7)


def test_wakeup_without_valid():
    waves = plots.read_waveforms(case("plots_wakeup.txt"))
    waves["v(valid)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(plots.PlotError, match="valid never rose"):
        plots.current_levels(waves)


@pytest.mark.parametrize("name, message", [
    ("plots_wakeup_columns.txt", "expected the columns"),
    ("plots_wakeup_garbled.txt", "expected 5 numbers"),
    ("plots_no_such_wakeup.txt", "no file"),
])
def test_wakeup_waveforms_refused(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_waveforms(case(name))


# clock generator table

def test_status_table_rows():
    rows = plots.read_status_table(case("plots_clkgen/fast/spec/table.md"))
    assert len(rows) == 1
    assert rows[0]["Row"] == "clk1 falling to clk2 rising, at half supply"
    assert rows[0]["Worst"] == ""
    assert rows[0]["Status"] == "not measured"


def test_clkgen_table_text():
    text = plots.clkgen_table(case("plots_clkgen"), ["tt", "slow", "fast"])
    lines = text.splitlines()
    assert lines[0] == "Clock generator timing"
    assert f"    signoff sim benches/blocks.toml clkgen --corner slow --out {case('plots_clkgen')}/slow" in lines
    table = lines[lines.index(".. list-table::"):]
    assert table[3:] == [
        "   * - Figure", "     - Limit", "     - Unit", "     - tt", "     - slow", "     - fast",
        "   * - clk1 falling to clk2 rising, at half supply", "     - at least 50, at most 200",
        "     - ns", "     - 101.9", "     - 40.2 (missed on the schematic)", "     - none (not measured)",
        "   * - average dvdd power at 15 kHz with every output loaded", "     - at most 1", "     - uW",
        "     - 0.14291", "     - 0.12508", "     - none",
    ]
    assert text.endswith("     - none\n")


def test_clkgen_table_corner_order():
    text = plots.clkgen_table(case("plots_clkgen"), ["slow", "tt"])
    lines = text.splitlines()
    row = lines.index("   * - clk1 falling to clk2 rising, at half supply")
    assert lines[row + 3:row + 5] == ["     - 40.2 (missed on the schematic)", "     - 101.9"]


def test_clkgen_table_garbled():
    with pytest.raises(plots.PlotError, match="expected 8 columns"):
        plots.clkgen_table(case("plots_clkgen_garbled"), ["tt", "slow", "fast"])


def test_clkgen_table_command():
    result = run_script("clkgen-table", case("plots_clkgen"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == plots.clkgen_table(case("plots_clkgen"), ["tt", "slow", "fast"])
    assert "reading" in result.stderr


def test_clkgen_table_command_missing_corner():
    result = run_script("clkgen-table", case("plots_clkgen"), "tt", "nocorner")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no file" in result.stderr


def test_readers_need_no_matplotlib():
    code = f"import sys; sys.path.insert(0, {TOOLS!r}); import datasheet_plots; " \
           "assert 'matplotlib' not in sys.modules"
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0
