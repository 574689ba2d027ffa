# Noise integration tests
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import noise_post  # noqa: E402

POST = os.path.join(ROOT, "benches", "noise_post.py")
CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.logspace(0, 10, 201)
WINDOW = 104.1667e-9


def test_white_noise_through_the_sinc_window():
    density = 1e-8
    rms = noise_post.sinc_window_rms(FREQUENCY, np.full_like(FREQUENCY, density), WINDOW)

    # the sinc squared response has a noise bandwidth of 1 / (2 te)
    assert rms ** 2 == pytest.approx(density ** 2 / (2 * WINDOW), rel=0.02)


def test_a_longer_window_reads_less_noise():
    density = np.full_like(FREQUENCY, 1e-8)
    short = noise_post.sinc_window_rms(FREQUENCY, density, WINDOW)
    long = noise_post.sinc_window_rms(FREQUENCY, density, 4 * WINDOW)
    assert long / short == pytest.approx(0.5, rel=0.03)


def test_single_pole_output_over_its_own_bandwidth():
    density, pole, gain = 2e-8, 30e6, 5.0
    output = gain * density / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    rms = noise_post.own_response_rms(FREQUENCY, output, gain)
    assert rms ** 2 == pytest.approx(density ** 2 * math.pi * pole / 2, rel=0.02)


def test_gain_is_output_over_input_at_low_frequency():
    inputs = np.full_like(FREQUENCY, 1e-8)
    outputs = 5.0 * inputs / np.sqrt(1 + (FREQUENCY / 30e6) ** 2)
    assert noise_post.low_frequency_gain(FREQUENCY, inputs, outputs) == pytest.approx(5.0, rel=1e-3)


def test_own_response_refuses_a_zero_gain():
    with pytest.raises(measure.MeasurementError):
        noise_post.own_response_rms(FREQUENCY, np.ones_like(FREQUENCY), 0.0)


def run_post(folder):
    return subprocess.run([sys.executable, POST, "--folder", folder],
                          capture_output=True, text=True, check=False)


def write_spectra(folder, inputs, outputs):
    rows = "".join(f"{f:.7e} {i:.7e} {o:.7e}\n" for f, i, o in zip(FREQUENCY, inputs, outputs))
    (folder / "preamp_noise.tsv").write_text("frequency inoise_spectrum onoise_spectrum\n" + rows)


def test_integration_gain_is_gm_over_id_times_the_threshold():
    assert noise_post.integration_gain(20.0, 0.4) == pytest.approx(8.0)
    assert noise_post.integration_gain(12.5, 0.3) == pytest.approx(3.75)


@pytest.mark.parametrize("gm_id, threshold", [(0.0, 0.4), (-20.0, 0.4), (20.0, 0.0), (20.0, -0.4),
                                              (float("nan"), 0.4), (20.0, float("inf"))])
def test_integration_gain_refuses_a_bad_operating_point(gm_id, threshold):
    with pytest.raises(measure.MeasurementError):
        noise_post.integration_gain(gm_id, threshold)


def test_latch_noise_divides_all_but_the_input_pair():
    # 1.5 mV in all, 0.5 mV of it from the pair, gain 8: 0.25 + (2.25 - 0.25) / 64
    assert noise_post.latch_own_rms(1.5, 0.5, 8.0) == pytest.approx(math.sqrt(0.28125), rel=1e-9)

    # with no gain the balance-point figure stands, and the pair alone is never divided
    assert noise_post.latch_own_rms(1.5, 0.5, 1.0) == pytest.approx(1.5, rel=1e-9)
    assert noise_post.latch_own_rms(0.5, 0.5, 8.0) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("balance, pair, gain", [(1.5, 1.6, 8.0), (1.5, 0.0, 8.0), (1.5, 0.5, 0.0)])
def test_latch_noise_refuses_inconsistent_shares(balance, pair, gain):
    with pytest.raises(measure.MeasurementError):
        noise_post.latch_own_rms(balance, pair, gain)


LATCH_TABLE = "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id pair_vth_v\n1.5 0.5 20 0.4\n"


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_post_combines_the_preamplifier_and_the_referred_latch(tmp_path):
    inputs = np.full_like(FREQUENCY, 1e-8)
    outputs = 4.0 * inputs / np.sqrt(1 + (FREQUENCY / 30e6) ** 2)
    write_spectra(tmp_path, inputs, outputs)
    (tmp_path / "latch_noise.tsv").write_text(LATCH_TABLE)
    result = run_post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)

    # latch 0.5303 mV referred through a gain of 4
    latch = math.sqrt(0.28125)
    sinc = 1e-8 / math.sqrt(2 * WINDOW) * 1e3
    own = 1e-8 * math.sqrt(math.pi * 30e6 / 2) * 1e3
    assert float(figures["integration_gain"]) == pytest.approx(8.0, rel=1e-3)
    assert float(figures["latch_mv_rms"]) == pytest.approx(latch, rel=1e-3)
    assert float(figures["latch_referred_mv_rms"]) == pytest.approx(latch / 4, rel=1e-3)
    assert float(figures["input_mv_rms"]) == pytest.approx(math.hypot(sinc, latch / 4), rel=0.02)
    assert float(figures["preamp_response_mv_rms"]) == pytest.approx(own, rel=0.02)
    assert float(figures["input_response_mv_rms"]) == pytest.approx(math.hypot(own, latch / 4), rel=0.02)


@pytest.mark.parametrize("table", [
    "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id\n1.5 0.5 20\n",
    "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id pair_vth_v\n1.5 0.5 20 nan\n",
    "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id pair_vth_v\n1.5 0.5 20\n",
    "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id pair_vth_v\n1.5 0.5 -20 0.4\n",
    "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id pair_vth_v\n",
])
def test_post_fails_on_a_garbled_latch_table(tmp_path, table):
    write_spectra(tmp_path, np.full_like(FREQUENCY, 1e-8), np.full_like(FREQUENCY, 5e-8))
    (tmp_path / "latch_noise.tsv").write_text(table)
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout
    assert "input_response_mv_rms" not in result.stdout


def test_post_fails_on_a_garbled_spectrum():
    result = run_post(os.path.join(CASES, "noise_run"))
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout


def test_post_fails_without_the_latch_figures(tmp_path):
    write_spectra(tmp_path, np.full_like(FREQUENCY, 1e-8), np.full_like(FREQUENCY, 5e-8))
    result = run_post(str(tmp_path))
    assert result.returncode != 0
