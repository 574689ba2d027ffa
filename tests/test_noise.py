# Noise integration tests
import math
import os
import shutil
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
BALANCE_CASE = os.path.join(CASES, "noise_balance")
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


# devices of the comparator netlist
FLAT_GROUPS = {
    "x2": "pair", "x4": "pair", "x12": "pair", "x13": "pair",
    "x1": "preamp", "x3": "preamp", "x5": "preamp", "x6": "preamp", "x7": "preamp",
    "x8": "preamp", "x9": "preamp", "x11": "preamp", "x16": "preamp",
    "x0": "latch", "x10": "latch", "x14": "latch", "x15": "latch",
}


def test_extracted_netlist_splits_into_pair_preamplifier_and_latch():
    devices = noise_post.flatten(noise_post.read_netlist(os.path.join(BALANCE_CASE, "run.sp")), "comparator")

    # the MIM capacitor stays a device but is no transistor
    assert devices["x17"][0] == "sky130_fd_pr__cap_mim_m3_1"
    assert devices["x2"] == ("sky130_fd_pr__pfet_01v8_lvt", ("xlat_tail", "outp", "xlat_xa", "vdd"))
    assert noise_post.classify(devices) == FLAT_GROUPS


def test_schematic_netlist_is_flattened_with_instance_paths():
    devices = noise_post.flatten(noise_post.read_netlist(os.path.join(CASES, "noise_schematic.sp")), "comparator")
    assert devices["xlat.xm1"] == ("sky130_fd_pr__pfet_01v8_lvt", ("xlat.xa", "outp", "xlat.tail", "vdd"))
    assert devices["xpre.xm1"] == ("sky130_fd_pr__nfet_01v8_lvt", ("outn", "inp", "xpre.tail", "vss"))
    assert noise_post.classify(devices) == {
        "xlat.xm1": "pair", "xlat.xm2": "pair",
        "xpre.xmb": "preamp", "xpre.xmt1": "preamp", "xpre.xms": "preamp", "xpre.xm1": "preamp",
        "xpre.xm2": "preamp", "xpre.xmd1": "preamp", "xpre.xmd2": "preamp", "xpre.xmxp": "preamp",
        "xpre.xmen": "preamp",
        "xlat.xmt": "latch", "xlat.xm5": "latch", "xlat.xm6": "latch", "xmep1": "latch",
    }


def test_the_first_definition_of_a_subcircuit_stands(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt comparator A B VDD VSS\nX1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    (tmp_path / "run.sp").write_text(
        "* title\n.include /nokit/models.spice\n.include cells.spice\n"
        ".subckt comparator A B VDD VSS\nX9 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    devices = noise_post.flatten(noise_post.read_netlist(str(tmp_path / "run.sp")), "comparator")
    assert list(devices) == ["x1"]


def test_a_lone_side_of_the_pair_is_refused():
    devices = noise_post.flatten(noise_post.read_netlist(os.path.join(BALANCE_CASE, "run.sp")), "comparator")
    for path in ("x4", "x13"):
        del devices[path]
    with pytest.raises(measure.MeasurementError, match="input pair"):
        noise_post.classify(devices)


def test_a_missing_cell_is_refused():
    with pytest.raises(measure.MeasurementError):
        noise_post.flatten(noise_post.read_netlist(os.path.join(BALANCE_CASE, "run.sp")), "nocell")


def test_device_totals_leave_out_their_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xdut.x12.msky130_fd_pr__nfet_01v8",
             "onoise_r.xbias.xr1.x0.rend1",
             "onoise_r.xbias.xr1.x0.rend1_thermal"]
    assert noise_post.device_totals(names) == ["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8",
                                               "onoise.m.xdut.x12.msky130_fd_pr__nfet_01v8",
                                               "onoise_r.xbias.xr1.x0.rend1"]


def test_vectors_are_assigned_by_instance_path():
    groups = {"x1": "preamp", "x12": "latch", "xlat.xm1": "pair"}
    assigned = noise_post.assign_vectors(
        ["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8", "onoise.m.xdut.x12.msky130_fd_pr__nfet_01v8",
         "onoise.m.xdut.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt", "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"],
        groups, "xdut")
    assert list(assigned.values()) == ["preamp", "latch", "pair", "outside"]


def test_a_transistor_without_a_vector_is_refused():
    with pytest.raises(measure.MeasurementError, match="no noise vector"):
        noise_post.assign_vectors(["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8"],
                                  {"x1": "preamp", "x12": "latch"}, "xdut")


def test_a_vector_of_an_unknown_device_is_refused():
    with pytest.raises(measure.MeasurementError, match="no transistor"):
        noise_post.assign_vectors(["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8",
                                   "onoise.m.xdut.x99.msky130_fd_pr__nfet_01v8"],
                                  {"x1": "preamp"}, "xdut")


# balance-point shares
# The preamplifier's gain falls from 5 with a 30 MHz pole and the latch's own transfer is 3.
# Every source is white where it is referred, so each share is its density times the root
# of the band.
BAND = np.logspace(0, math.log10(500e6), 175)
PREAMP_GAIN = 5.0 / np.sqrt(1 + (BAND / 30e6) ** 2)
LATCH_GAIN = 3.0
PAIR_DENSITY = 10e-9
LATCH_DENSITY = 30e-9
PREAMP_DENSITY = 20e-9
OUTSIDE_DENSITY = 5e-9


def balance_columns():
    whole = PREAMP_GAIN * LATCH_GAIN
    columns = {"frequency": BAND}
    for path in ("x2", "x4", "x12", "x13"):
        columns[f"onoise.m.xdut.{path}.msky130_fd_pr__pfet_01v8_lvt"] = np.full_like(BAND, PAIR_DENSITY * LATCH_GAIN)
    for path in ("x0", "x10"):
        columns[f"onoise.m.xdut.{path}.msky130_fd_pr__nfet_01v8"] = np.full_like(BAND, LATCH_DENSITY * LATCH_GAIN)
    for path in ("x14", "x15"):
        columns[f"onoise.m.xdut.{path}.msky130_fd_pr__pfet_01v8"] = np.zeros_like(BAND)
    for path in ("x1", "x5"):
        columns[f"onoise.m.xdut.{path}.msky130_fd_pr__nfet_01v8_lvt"] = PREAMP_DENSITY * whole
    for path in ("x3", "x9", "x16"):
        columns[f"onoise.m.xdut.{path}.msky130_fd_pr__pfet_01v8_lvt"] = np.zeros_like(BAND)
    for path in ("x6", "x7", "x8"):
        columns[f"onoise.m.xdut.{path}.msky130_fd_pr__nfet_01v8"] = np.zeros_like(BAND)
    columns["onoise.m.xdut.x11.msky130_fd_pr__nfet_01v8"] = np.zeros_like(BAND)
    columns["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"] = OUTSIDE_DENSITY * whole

    # parts of one device, which must not count again
    x0 = columns["onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8"]
    columns["onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.id"] = 0.6 * x0
    columns["onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.1overf"] = 0.8 * x0
    totals = noise_post.device_totals(columns)
    output = np.sqrt(np.sum([columns[name] ** 2 for name in totals], axis=0))
    columns["onoise_spectrum"] = output
    columns["inoise_spectrum"] = output / whole
    return columns


def balance_shares(columns):
    assigned = noise_post.assign_vectors(noise_post.device_totals(columns), FLAT_GROUPS, "xdut")
    return noise_post.balance_shares(BAND, columns, assigned, PREAMP_GAIN)


def test_balance_shares_refer_the_latch_to_its_own_input():
    shares = balance_shares(balance_columns())
    root = math.sqrt(BAND[-1] - BAND[0])
    assert shares["pair"] == pytest.approx(2 * PAIR_DENSITY * root, rel=1e-6)
    assert shares["latch"] == pytest.approx(math.sqrt(2) * LATCH_DENSITY * root, rel=1e-6)
    assert shares["preamp"] == pytest.approx(math.sqrt(2) * PREAMP_DENSITY * root, rel=1e-6)
    assert shares["outside"] == pytest.approx(OUTSIDE_DENSITY * root, rel=1e-6)


def test_balance_shares_refuse_densities_that_miss_the_total():
    columns = balance_columns()
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.05
    with pytest.raises(measure.MeasurementError, match="miss the total"):
        balance_shares(columns)


def test_balance_shares_refuse_a_dead_preamplifier():
    columns = balance_columns()
    assigned = noise_post.assign_vectors(noise_post.device_totals(columns), FLAT_GROUPS, "xdut")
    with pytest.raises(measure.MeasurementError):
        noise_post.balance_shares(BAND, columns, assigned, np.zeros_like(BAND))


# post script on whole run folders
def run_post(folder):
    return subprocess.run([sys.executable, POST, "--folder", folder],
                          capture_output=True, text=True, check=False)


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def write_table(path, columns):
    names = list(columns)
    rows = "".join(" ".join(f"{columns[name][index]:.7e}" for name in names) + "\n"
                   for index in range(len(columns[names[0]])))
    path.write_text(" ".join(names) + "\n" + rows)


POINT = {"pair_gm_id": 20.0, "pair_vth_v": 0.4, "supply_v": 1.8, "ibias_ua": 0.49, "balance_ibias_ua": 0.49,
         "balance_cm_v": 1.15, "balance_outa_v": 0.77, "balance_offset_mv": 0.0}


def write_run(folder, point=POINT, columns=None):
    """A run folder whose preamplifier has a gain of 4 through te and 5 at the balance point."""
    shutil.copy(os.path.join(BALANCE_CASE, "run.sp"), folder / "run.sp")
    shutil.copy(os.path.join(BALANCE_CASE, "cells.spice"), folder / "cells.spice")
    inputs = np.full_like(FREQUENCY, 1e-8)
    write_table(folder / "preamp_noise.tsv", {
        "frequency": FREQUENCY, "inoise_spectrum": inputs,
        "onoise_spectrum": 4.0 * inputs / np.sqrt(1 + (FREQUENCY / 30e6) ** 2)})
    band_input = np.full_like(BAND, math.hypot(math.sqrt(2) * PREAMP_DENSITY, OUTSIDE_DENSITY))
    write_table(folder / "preamp_balance.tsv", {
        "frequency": BAND, "inoise_spectrum": band_input, "onoise_spectrum": band_input * PREAMP_GAIN})
    write_table(folder / "latch_balance.tsv", balance_columns() if columns is None else columns)
    names = list(point)
    (folder / "latch_noise.tsv").write_text(
        " ".join(names) + "\n" + " ".join(str(point[name]) for name in names) + "\n")


def test_post_combines_the_preamplifier_and_the_referred_latch(tmp_path):
    write_run(tmp_path)
    result = run_post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)

    # latch shares at its input, the regeneration devices divided by (gm/ID)|Vth| = 8,
    # then referred through the preamplifier's gain of 4
    root = math.sqrt(BAND[-1] - BAND[0]) * 1e3
    pair = 2 * PAIR_DENSITY * root
    rest = math.sqrt(2) * LATCH_DENSITY * root
    latch = math.sqrt(pair ** 2 + rest ** 2 / 64)
    sinc = 1e-8 / math.sqrt(2 * WINDOW) * 1e3
    own = 1e-8 * math.sqrt(math.pi * 30e6 / 2) * 1e3
    assert int(figures["pair_devices"]) == 4
    assert int(figures["preamp_devices"]) == 9
    assert float(figures["gain"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["balance_gain"]) == pytest.approx(5.0, rel=1e-3)
    assert float(figures["integration_gain"]) == pytest.approx(8.0, rel=1e-3)
    assert float(figures["latch_pair_mv_rms"]) == pytest.approx(pair, rel=1e-3)
    assert float(figures["latch_balance_mv_rms"]) == pytest.approx(math.hypot(pair, rest), rel=1e-3)
    assert float(figures["latch_mv_rms"]) == pytest.approx(latch, rel=1e-3)
    assert float(figures["latch_referred_mv_rms"]) == pytest.approx(latch / 4, rel=1e-3)
    assert float(figures["input_mv_rms"]) == pytest.approx(math.hypot(sinc, latch / 4), rel=0.02)
    assert float(figures["preamp_response_mv_rms"]) == pytest.approx(own, rel=0.02)
    assert float(figures["input_response_mv_rms"]) == pytest.approx(math.hypot(own, latch / 4), rel=0.02)
    assert float(figures["preamp_share_mv_rms"]) == pytest.approx(float(figures["preamp_band_mv_rms"]), rel=1e-3)


def test_post_fails_when_the_preamplifier_devices_disagree_with_its_own_run(tmp_path):
    # a latch device counted as the preamplifier's, here by one whose share went astray
    columns = balance_columns()
    columns["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"] = columns["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"] * 4
    totals = noise_post.device_totals(columns)
    columns["onoise_spectrum"] = np.sqrt(np.sum([columns[name] ** 2 for name in totals], axis=0))
    columns["inoise_spectrum"] = columns["onoise_spectrum"] / (PREAMP_GAIN * LATCH_GAIN)
    write_run(tmp_path, columns=columns)
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "preamplifier's devices" in result.stderr
    assert "input_mv_rms" not in result.stdout


@pytest.mark.parametrize("change", [{"balance_outa_v": 1.75}, {"balance_offset_mv": 40.0},
                                    {"balance_offset_mv": -40.0}, {"balance_ibias_ua": 40.0},
                                    {"pair_vth_v": -0.4}, {"pair_gm_id": float("nan")}])
def test_post_fails_off_the_balance_point_or_on_a_bad_pair(tmp_path, change):
    write_run(tmp_path, point=dict(POINT, **change))
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout


@pytest.mark.parametrize("garble", ["nan", "short", "column", "empty", "grid"])
def test_post_fails_on_a_garbled_balance_table(tmp_path, garble):
    write_run(tmp_path)
    path = tmp_path / "latch_balance.tsv"
    lines = path.read_text().splitlines()
    if garble == "nan":
        fields = lines[5].split()
        fields[7] = "nan"
        lines[5] = " ".join(fields)
    elif garble == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif garble == "column":
        lines[0] = lines[0].replace("onoise_spectrum", "onoise_total")
    elif garble == "empty":
        lines = lines[:1]
    else:
        lines = lines[:-1]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout


@pytest.mark.parametrize("missing", ["latch_balance.tsv", "preamp_balance.tsv", "latch_noise.tsv",
                                     "cells.spice", "run.sp"])
def test_post_fails_without_an_input(tmp_path, missing):
    write_run(tmp_path)
    os.remove(tmp_path / missing)
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout


def test_post_fails_on_a_garbled_spectrum():
    result = run_post(os.path.join(CASES, "noise_run"))
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout
