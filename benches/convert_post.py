# Whole-circuit code checks
"""Pairs each DONE with its sampling instant and judges the codes.

Reads the tables that the whole-circuit decks write into their run folder:
samples.tsv (t_sample), done.tsv (t_done d9 .. d0), stimulus.tsv and
strobes.tsv (t_strobe delay), and for power, power.tsv (each window's
duration and each part's energy) and loads.tsv (t_read code done).
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BITS = [f"d{index}" for index in range(9, -1, -1)]


def reported_codes(folder):
    """Return (sampling instants, codes) of every conversion that raised DONE."""
    samples = measure.read_table(os.path.join(folder, "samples.tsv"), ["t_sample"])["t_sample"]
    done = measure.read_table(os.path.join(folder, "done.tsv"), ["t_done"] + BITS)
    codes = measure.bits_to_codes(np.column_stack([done[name] for name in BITS]))
    instants = []
    for t_done in done["t_done"]:
        earlier = samples[samples < t_done]
        if earlier.size == 0:
            raise measure.MeasurementError(f"DONE at {t_done:.4g} s has no sampling instant before it")
        instants.append(earlier.max())
    return np.array(instants), codes


def judge_strobes(folder, minimum_strobes):
    table = measure.read_table(os.path.join(folder, "strobes.tsv"), ["t_strobe", "delay"])
    delays = measure.strobe_to_valid(table["t_strobe"], table["delay"])
    if delays.size < minimum_strobes:
        raise measure.MeasurementError(f"only {delays.size} strobes, expected {minimum_strobes}")
    print(f"strobes = {delays.size}")
    print(f"strobe_to_valid_ns = {measure.worst(delays) * 1e9:.4f}")


def judge_sine(folder, minimum_conversions):
    stimulus = measure.read_table(os.path.join(folder, "stimulus.tsv"), ["frequency", "amplitude"])
    frequency = float(stimulus["frequency"][0])
    amplitude = float(stimulus["amplitude"][0])
    instants, codes = reported_codes(folder)
    if codes.size < minimum_conversions:
        raise measure.MeasurementError(f"only {codes.size} conversions raised DONE, expected {minimum_conversions}")
    fitted, residuals = measure.sine_fit(instants, codes, frequency)
    print(f"{'t_sample_us':>12} {'code':>6} {'fit':>9} {'error':>7}")
    for instant, code, fit, error in zip(instants, codes, fitted, residuals):
        print(f"{instant * 1e6:12.4f} {code:6d} {fit:9.2f} {error:7.2f}")
    span = (fitted.max() - fitted.min()) / 2 * measure.LSB_VOLTS
    print(f"fitted_amplitude_v = {span:.4f}")
    print(f"stimulus_amplitude_v = {amplitude:.4f}")
    print(f"conversions = {codes.size}")
    print(f"max_error_lsb = {measure.worst(residuals):.3f}")


def judge_levels(folder, minimum_conversions):
    windows = measure.read_table(os.path.join(folder, "stimulus.tsv"), ["t_start", "t_end", "level", "role"])
    instants, codes = reported_codes(folder)
    if codes.size < minimum_conversions:
        raise measure.MeasurementError(f"only {codes.size} conversions raised DONE, expected {minimum_conversions}")
    levels, roles = [], []
    for instant in instants:
        inside = (windows["t_start"] <= instant) & (instant < windows["t_end"])
        if inside.sum() != 1:
            raise measure.MeasurementError(f"sampling instant {instant:.4g} s lies in {inside.sum()} level windows")
        levels.append(float(windows["level"][inside][0]))
        roles.append(int(windows["role"][inside][0]))
    levels, roles = np.array(levels), np.array(roles)

    # role 0: fitted level, 1: over-range, 2: repeat of the first level
    fitted = roles == 0
    if fitted.sum() < 3:
        raise measure.MeasurementError("fewer than three fitted levels were converted")
    residuals = measure.endpoint_fit(levels[fitted], codes[fitted])
    print(f"{'level_v':>9} {'role':>4} {'code':>6}")
    for level, role, code in zip(levels, roles, codes):
        print(f"{level:9.5f} {role:4d} {code:6d}")

    over = roles == 1
    if over.sum() != 2:
        raise measure.MeasurementError(f"expected two over-range conversions, got {over.sum()}")
    expected = np.where(levels[over] > 0, 1023, 0)
    overrange_error = int(np.abs(codes[over] - expected).sum())

    repeat = np.flatnonzero(roles == 2)
    first = np.flatnonzero(fitted)
    if repeat.size != 1:
        raise measure.MeasurementError("expected one repeat of the first level")
    if abs(levels[repeat[0]] - levels[first[0]]) > 1e-6:
        raise measure.MeasurementError("the repeated level differs from the first")
    first_done_delta = abs(int(codes[first[0]]) - int(codes[repeat[0]]))

    print(f"overrange_error_codes = {overrange_error}")
    print(f"first_done_delta_lsb = {first_done_delta}")
    print(f"max_error_lsb = {measure.worst(residuals):.3f}")


def judge_power(folder):
    columns = ["duration", *measure.POWER_PARTS, "input"]
    table = measure.read_table(os.path.join(folder, "power.tsv"), columns)
    parts = measure.power_parts(table)

    # Check that DATA loaded the same code at each window with DONE high
    loads = measure.read_table(os.path.join(folder, "loads.tsv"), ["t_read", "code", "done"])
    if loads["code"].size != table["duration"].size:
        raise measure.MeasurementError(f"{loads['code'].size} DATA loads read, expected {table['duration'].size}")
    high = max(loads["done"].max(), 0.0)
    if high <= 0 or np.any(loads["done"] < high / 2):
        raise measure.MeasurementError("DONE was low after a DATA load in the windows")
    for index, code in enumerate(loads["code"], start=1):
        print(f"code_{index} = {int(code)}")

    # Print how far TE falls ahead of STROBE rising at the comparator's pins
    strobes = measure.read_table(os.path.join(folder, "strobes.tsv"), ["t_strobe", "te_lead"])
    if np.any(np.abs(strobes["te_lead"]) >= 10e-9):
        raise measure.MeasurementError("a strobe has no TE fall within 10 ns of it")
    print(f"te_strobe_gap_pins_ns = {strobes['te_lead'].max() * 1e9:.4f}")

    # Print each part's closure, and spoil the run if one has not settled
    for part, (_, closure) in parts.items():
        print(f"closure_{part}_pct = {closure:.4f}")
    unsettled = [part for part, (_, closure) in parts.items() if abs(closure) > measure.CLOSURE_LIMIT_PCT]
    if unsettled:
        raise measure.MeasurementError(
            f"charge changes by more than {measure.CLOSURE_LIMIT_PCT} % between windows: " + ", ".join(unsettled))

    # Print each part and the total
    for part, (power, _) in parts.items():
        print(f"{part}_uw = {power * 1e6:.4f}")
    input_power = table["input"].sum() / table["duration"].sum()
    print(f"input_sources_uw = {input_power * 1e6:.4f}")
    total = sum(power for power, _ in parts.values())
    print(f"total_uw = {total * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["sine", "levels", "power"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--conversions", type=int, default=0, help="least number of DONE pulses")
    parser.add_argument("--strobes", type=int, required=True, help="least number of strobes")
    arguments = parser.parse_args()
    try:
        judge_strobes(arguments.folder, arguments.strobes)
        if arguments.kind == "sine":
            judge_sine(arguments.folder, arguments.conversions)
        elif arguments.kind == "levels":
            judge_levels(arguments.folder, arguments.conversions)
        else:
            judge_power(arguments.folder)
    except (measure.MeasurementError, OSError) as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main()
