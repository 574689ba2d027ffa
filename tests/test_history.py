# History bisection tests
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "history.sp")
STUB = os.path.join(ROOT, "tests", "cases", "comparator_stub.sp")

# kit models at the typical corner, in the order the kit's own library loads them
# The seed is fixed so that every reset draws the same mismatch.
MODELS = """
.option seed=1
.param MC_MM_SWITCH={mismatch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.temp 27
.param vdd=1.8
"""


def run_history(tmp_path, offset, shift, stuck=0, mismatch=0, valid_delay=1e-9, novalid=0):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must name the process kits"
    kit = os.path.join(pdk, "sky130A", "libs.tech", "combined")

    # write the stand-in with its settings
    stub = open(STUB).read().replace(
        "params: offset=0 shift=0 stuck=0 valid_delay=1n novalid=0",
        f"params: offset={offset} shift={shift} stuck={stuck} valid_delay={valid_delay} novalid={novalid}")
    (tmp_path / "comparator_stub.sp").write_text(stub)

    # take the bench as it is, with the stand-in in place of the comparator
    lines = open(DECK).read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include ../cells/comparator.sp"):
            line = ".include comparator_stub.sp"
        line = line.replace("../cells/", os.path.join(ROOT, "cells") + "/")
        body.append(line.replace("$PDK_ROOT", pdk))
    deck = "\n".join([lines[0], MODELS.format(kit=kit, mismatch=mismatch)] + body) + "\n"
    (tmp_path / "history.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "history.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=900)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_bisection_finds_the_set_trip_points_and_shift(tmp_path):
    result, figures = run_history(tmp_path, offset=1.3e-3, shift=0.4e-3, valid_delay=2.5e-9)
    assert result.returncode == 0, result.stderr[-2000:]
    resolution = figures["resolution_mv"]
    assert figures["failed_checks"] == 0

    # the stand-in's bridges add about 60 ps, and its events fall on 0.1 ns steps
    assert figures["strobe_to_valid_ns"] == pytest.approx(2.56, abs=0.1)
    assert figures["trip_after_pos_mv"] == pytest.approx(1.5, abs=2 * resolution)
    assert figures["trip_after_neg_mv"] == pytest.approx(1.1, abs=2 * resolution)
    assert figures["shift_mv"] == pytest.approx(0.4, abs=2 * resolution)
    assert figures["shift_te_high_mv"] == pytest.approx(0.4, abs=2 * resolution)


def test_a_stuck_decision_spoils_every_figure(tmp_path):
    result, figures = run_history(tmp_path, offset=0, shift=0, stuck=1)
    assert figures["failed_checks"] > 0
    assert figures["shift_mv"] > 0.5
    assert figures["shift_skew_mv"] > 0.5
    assert figures["strobe_to_valid_ns"] > 5


def test_a_missing_valid_spoils_every_figure(tmp_path):
    result, figures = run_history(tmp_path, offset=0.3e-3, shift=0, mismatch=1, novalid=1)
    assert figures["failed_checks"] > 0
    assert figures["shift_mv"] > 0.5
    assert figures["strobe_to_valid_ns"] > 5
    assert any("VALID did not rise" in line for line in result.stdout.splitlines())


def test_a_mismatch_sample_runs_the_nominal_case_alone(tmp_path):
    result, figures = run_history(tmp_path, offset=-0.7e-3, shift=0.2e-3, mismatch=1)
    assert result.returncode == 0, result.stderr[-2000:]
    resolution = figures["resolution_mv"]
    assert figures["failed_checks"] == 0
    assert figures["shift_mv"] == pytest.approx(0.2, abs=2 * resolution)

    # the sample's own switch mismatch moves both trip points alike, by about 20 uV
    assert figures["trip_after_pos_mv"] == pytest.approx(-0.6, abs=0.05)
    assert "shift_te_high_mv" not in figures
    assert "shift_skew_mv" not in figures
    steps = [line for line in result.stdout.splitlines() if line.startswith("history: ")]
    assert len(steps) == 26
    assert all(" nominal " in line for line in steps)
