# Measurement code tests
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "convert_post.py")


def ideal_codes(volts):
    return np.clip(np.floor(np.asarray(volts) / measure.LSB_VOLTS) + 512, 0, 1023)


# sine fit
def sine_samples(error_index=None, error_lsb=0.0):
    frequency = 87.5e3
    times = np.arange(16) * 5e-6 + 1.3e-6
    volts = 0.944 * np.sin(2 * math.pi * frequency * times + 0.3)
    codes = ideal_codes(volts)
    if error_index is not None:
        codes[error_index] += error_lsb
    return times, codes, frequency


def test_sine_fit_of_clean_codes_is_within_quantisation():
    times, codes, frequency = sine_samples()
    _, residuals = measure.sine_fit(times, codes, frequency)
    assert measure.worst(residuals) < 0.75


def test_sine_fit_finds_a_three_lsb_error():
    frequency = 87.5e3
    times = np.arange(16) * 5e-6 + 1.3e-6
    codes = 512 + 480 * np.sin(2 * math.pi * frequency * times + 0.3)
    codes[5] += 3.0
    _, residuals = measure.sine_fit(times, codes, frequency)

    # a lone error e leaves e * (1 - leverage) at its own sample
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(times)])
    leverage = (basis @ np.linalg.pinv(basis))[5, 5]
    assert residuals[5] == pytest.approx(3.0 * (1 - leverage), abs=1e-9)
    assert measure.worst(residuals) == pytest.approx(residuals[5])


def test_sine_fit_at_the_wrong_frequency_fails_the_limit():
    times, codes, frequency = sine_samples()
    _, residuals = measure.sine_fit(times, codes, frequency / 2)
    assert measure.worst(residuals) > 10


def test_sine_fit_refuses_too_few_samples():
    with pytest.raises(measure.MeasurementError):
        measure.sine_fit([0.0, 1.0], [1.0, 2.0], 1.0)


# end-point fit
LEVELS = np.array([-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875])


def test_endpoint_fit_removes_gain_and_offset():
    codes = 3.0 + 0.97 * (LEVELS / measure.LSB_VOLTS) + 512
    residuals = measure.endpoint_fit(LEVELS, codes)
    assert measure.worst(residuals) < 1e-9


def test_endpoint_fit_reports_an_inner_error_with_its_sign():
    codes = 512 + LEVELS / measure.LSB_VOLTS
    codes[3] -= 2.0
    residuals = measure.endpoint_fit(LEVELS, codes)
    assert residuals[3] == pytest.approx(-2.0)
    assert measure.worst(residuals) == pytest.approx(2.0)


def test_endpoint_fit_uses_the_extreme_levels_in_any_order():
    codes = 512 + LEVELS / measure.LSB_VOLTS
    codes[2] += 1.0
    order = np.array([7, 2, 0, 5, 3, 1, 6, 4])
    residuals = measure.endpoint_fit(LEVELS[order], codes[order])
    assert residuals[1] == pytest.approx(1.0)


def test_endpoint_fit_refuses_falling_codes():
    with pytest.raises(measure.MeasurementError):
        measure.endpoint_fit(LEVELS, 512 - LEVELS / measure.LSB_VOLTS)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert measure.worst([1.0, -3.0]) == 3.0
    assert measure.worst([-3.0, 1.0]) == 3.0
    assert measure.worst([0.5, 2.5]) == 2.5
    assert measure.worst([2.5, 0.5]) == 2.5


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")])


# bits and tables
def test_bits_are_read_msb_first():
    high, low = 1.8, 0.0
    msb = [high] + [low] * 9
    lsb = [low] * 9 + [high]
    assert list(measure.bits_to_codes([msb, lsb])) == [512, 1]


def test_bits_need_ten_columns():
    with pytest.raises(measure.MeasurementError):
        measure.bits_to_codes([[1.8] * 9])


# strobe to VALID
def test_strobe_to_valid_gives_each_delay():
    strobes = np.arange(4) * 208e-9 + 1e-6
    delays = np.array([1.8e-9, 2.5e-9, 1.9e-9, 1.7e-9])
    found = measure.strobe_to_valid(strobes, delays)
    assert found == pytest.approx(delays, abs=1e-15)
    assert measure.worst(found) == pytest.approx(2.5e-9)
    assert measure.worst(found[::-1]) == pytest.approx(2.5e-9)


def test_strobe_without_valid_fails():
    strobes = np.arange(3) * 208e-9 + 1e-6
    delays = np.full(3, 2e-9)
    delays[1] = -1 - strobes[1]
    with pytest.raises(measure.MeasurementError, match="strobe 2"):
        measure.strobe_to_valid(strobes, delays)


def test_valid_after_the_next_strobe_fails():
    # a stall that outlasts the strobe finds the next strobe's VALID
    strobes = np.arange(3) * 208e-9 + 1e-6
    delays = np.array([strobes[1] + 2e-9 - strobes[0], 3e-9, 2e-9])
    with pytest.raises(measure.MeasurementError, match="strobe 1"):
        measure.strobe_to_valid(strobes, delays)


def test_missing_column_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "done_missing_bit.tsv"), ["t_done", "d0"])


def test_garbled_value_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "done_garbled.tsv"), ["t_done", "d9"])


# post script on hand-written run folders
def run_post(kind, folder, conversions, strobes=4):
    return subprocess.run(
        [sys.executable, POST, kind, "--folder", folder, "--conversions", str(conversions),
         "--strobes", str(strobes)],
        capture_output=True, text=True, check=False)


def write_strobes(folder, delays, te_leads=None):
    strobes = np.arange(len(delays)) * 208e-9 + 4e-6
    if te_leads is None:
        rows = "".join(f"{t:.9e} {d:.6e}\n" for t, d in zip(strobes, delays))
        (folder / "strobes.tsv").write_text("t_strobe delay\n" + rows)
    else:
        rows = "".join(f"{t:.9e} {d:.6e} {g:.6e}\n" for t, d, g in zip(strobes, delays, te_leads))
        (folder / "strobes.tsv").write_text("t_strobe delay te_lead\n" + rows)


def test_levels_case_gives_known_figures():
    result = run_post("levels", os.path.join(CASES, "levels_run"), 11)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["max_error_lsb"]) == pytest.approx(2.0)
    assert int(figures["overrange_error_codes"]) == 3
    assert int(figures["first_done_delta_lsb"]) == 1
    assert float(figures["strobe_to_valid_ns"]) == pytest.approx(2.5)
    assert int(figures["strobes"]) == 4


def test_post_fails_on_too_few_strobes():
    result = run_post("levels", os.path.join(CASES, "levels_run"), 11, strobes=5)
    assert result.returncode != 0
    assert "max_error_lsb" not in result.stdout


# power
POWER_UW = {"switches": 0.3, "dac_drivers": 0.06, "comparator": 1.2, "bias": 2.2, "preamp": 1.2,
            "reference": 0.27, "logic": 4.5, "clock": 0.13}


def write_power(folder, changes_pct=None, done=1.8, loads=2, te_leads=(0.1e-9, -0.05e-9, 0.3e-9)):
    """Write two 5 us windows of the parts above, the second changed by changes_pct."""
    changes_pct = changes_pct or {}
    duration = 5e-6
    header = "t_start duration " + " ".join(POWER_UW) + " input\n"
    rows = ""
    for window in range(2):
        energies = [POWER_UW[part] * 1e-6 * duration * (1 + (changes_pct.get(part, 0) / 100 if window else 0))
                    for part in POWER_UW]
        rows += f"{11e-6 + window * duration:.6e} {duration:.6e} " + " ".join(f"{e:.6e}" for e in energies)
        rows += f" {0.02e-6 * duration:.6e}\n"
    (folder / "power.tsv").write_text(header + rows)
    reads = "".join(f"{11.3e-6 + index * duration:.6e} 753 {done}\n" for index in range(loads))
    (folder / "loads.tsv").write_text("t_read code done\n" + reads)
    write_strobes(folder, [1.9e-9, 6.1e-9, 2.0e-9], te_leads)


def test_power_parts_give_mean_power_and_signed_closure():
    table = {"duration": np.array([5e-6, 5e-6, 5e-6]),
             "logic": np.array([20e-12, 20.1e-12, 19.7e-12]),
             "clock": np.array([1e-12, 0.98e-12, 0.98e-12])}
    parts = measure.power_parts(table, ("logic", "clock"))
    assert parts["logic"][0] == pytest.approx(59.8e-12 / 15e-6)
    assert parts["logic"][1] == pytest.approx(100 * (19.7 / 20.1 - 1))
    assert parts["clock"][1] == pytest.approx(-2.0)

    # the largest change is found in either order
    reversed_table = {name: values[::-1] for name, values in table.items()}
    parts = measure.power_parts(reversed_table, ("logic", "clock"))
    assert parts["logic"][1] == pytest.approx(100 * (20.1 / 19.7 - 1))
    assert parts["clock"][1] == pytest.approx(100 * (1 / 0.98 - 1))


def test_power_parts_refuse_one_window_and_empty_parts():
    with pytest.raises(measure.MeasurementError):
        measure.power_parts({"duration": np.array([5e-6]), "logic": np.array([1e-12])}, ("logic",))
    with pytest.raises(measure.MeasurementError):
        measure.power_parts({"duration": np.array([5e-6, 5e-6]), "logic": np.array([1e-12, 0.0])}, ("logic",))


def test_power_post_counts_every_part_and_the_slowest_decision(tmp_path):
    write_power(tmp_path)
    result = run_post("power", str(tmp_path), 0, strobes=3)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["strobe_to_valid_ns"]) == pytest.approx(6.1)
    assert float(figures["logic_uw"]) == pytest.approx(4.5)
    assert float(figures["clock_uw"]) == pytest.approx(0.13)
    assert float(figures["total_uw"]) == pytest.approx(sum(POWER_UW.values()), abs=1e-3)
    assert float(figures["input_sources_uw"]) == pytest.approx(0.02)
    assert float(figures["closure_logic_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert int(figures["code_2"]) == 753
    assert float(figures["te_strobe_gap_pins_ns"]) == pytest.approx(0.3)


def test_power_post_takes_the_largest_te_lead_in_either_order(tmp_path):
    write_power(tmp_path, te_leads=(0.3e-9, 0.1e-9, -0.2e-9))
    figures = dict(line.split(" = ") for line in run_post("power", str(tmp_path), 0, strobes=3).stdout.splitlines()
                   if " = " in line)
    assert float(figures["te_strobe_gap_pins_ns"]) == pytest.approx(0.3)

    # a strobe with no TE fall near it fails
    write_power(tmp_path, te_leads=(0.1e-9, -1.0, 0.2e-9))
    result = run_post("power", str(tmp_path), 0, strobes=3)
    assert result.returncode != 0
    assert "total_uw" not in result.stdout


@pytest.mark.parametrize("part", ["reference", "clock"])
def test_power_post_spoils_a_run_that_has_not_settled(tmp_path, part):
    write_power(tmp_path, {part: -1.5, "logic": 0.5})
    result = run_post("power", str(tmp_path), 0, strobes=3)
    assert result.returncode != 0
    assert part in result.stderr
    assert "total_uw" not in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures[f"closure_{part}_pct"]) == pytest.approx(-1.5, abs=1e-3)


def test_power_post_fails_without_done_or_a_load(tmp_path):
    write_power(tmp_path, done=0.0)
    assert run_post("power", str(tmp_path), 0, strobes=3).returncode != 0
    write_power(tmp_path, loads=1)
    assert run_post("power", str(tmp_path), 0, strobes=3).returncode != 0


def test_power_post_fails_on_a_garbled_energy(tmp_path):
    write_power(tmp_path)
    text = (tmp_path / "power.tsv").read_text().splitlines()
    text[2] = text[2].replace(text[2].split()[8], "nan")
    (tmp_path / "power.tsv").write_text("\n".join(text) + "\n")
    result = run_post("power", str(tmp_path), 0, strobes=3)
    assert result.returncode != 0
    assert "total_uw" not in result.stdout


def test_sine_case_pairs_each_done_with_its_own_sample(tmp_path):
    frequency = 87.5e3
    period = 1 / 4.8e6
    sample_times = np.arange(18) * 24 * period + 13 * period
    volts = 0.944 * np.sin(2 * math.pi * frequency * sample_times)
    codes = ideal_codes(volts).astype(int)

    # conversion 0 raises no DONE, and conversion n reports in conversion n + 1
    done_times = sample_times[1:-1] + 11.5 * period
    reported = codes[1:-1]
    bits = [[1.8 * ((code >> (9 - index)) & 1) for index in range(10)] for code in reported]
    (tmp_path / "samples.tsv").write_text("t_sample\n" + "".join(f"{t:.9e}\n" for t in sample_times))
    header = "t_done " + " ".join(f"d{index}" for index in range(9, -1, -1)) + "\n"
    rows = "".join(f"{t:.9e} " + " ".join(f"{b:.2f}" for b in row) + "\n" for t, row in zip(done_times, bits))
    (tmp_path / "done.tsv").write_text(header + rows)
    (tmp_path / "stimulus.tsv").write_text(f"frequency amplitude\n{frequency} 0.944\n")
    write_strobes(tmp_path, [2e-9] * 4)
    result = run_post("sine", str(tmp_path), 16)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["max_error_lsb"]) < 0.75

    # a DONE with no sampling instant before it is refused
    early = f"{sample_times[0] / 2:.9e} " + " ".join("0.00" for _ in range(10)) + "\n"
    (tmp_path / "done.tsv").write_text(header + early + rows)
    result = run_post("sine", str(tmp_path), 16)
    assert result.returncode != 0
    assert "max_error_lsb" not in result.stdout


def test_sine_post_fails_on_too_few_conversions(tmp_path):
    (tmp_path / "samples.tsv").write_text("t_sample\n1e-6\n")
    (tmp_path / "done.tsv").write_text("t_done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0\n2e-6 1.8 0 0 0 0 0 0 0 0 0\n")
    (tmp_path / "stimulus.tsv").write_text("frequency amplitude\n87500 0.944\n")
    write_strobes(tmp_path, [2e-9] * 4)
    result = run_post("sine", str(tmp_path), 16)
    assert result.returncode != 0
    assert "max_error_lsb" not in result.stdout


def test_post_fails_on_a_missing_table(tmp_path):
    result = run_post("levels", str(tmp_path), 11)
    assert result.returncode != 0
