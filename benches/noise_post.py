# Comparator noise integration
"""Integrates the comparator's .noise spectra into input-referred rms figures.

Reads preamp_noise.tsv (frequency, inoise_spectrum, onoise_spectrum in V/sqrt(Hz))
and latch_noise.tsv (the latch's balance-point noise, its input pair's share, and the
pair's gm/ID and threshold) from the run folder.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

WINDOW_S = 1 / 4.8e6 / 2


def trapezoid(values, frequency):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def sinc_window_rms(frequency, input_density, window_s):
    """Input noise seen through the te window's sinc response, in V rms."""
    x = math.pi * frequency * window_s
    response = np.sinc(x / math.pi) ** 2
    return math.sqrt(trapezoid(input_density ** 2 * response, frequency))


def own_response_rms(frequency, output_density, gain):
    """Output noise over its own bandwidth, referred to the input by the gain, in V rms."""
    if gain <= 0:
        raise measure.MeasurementError(f"gain must be positive, got {gain:.3g}")
    return math.sqrt(trapezoid(output_density ** 2, frequency)) / gain


def integration_gain(gm_id, threshold):
    """Gain of the latch's integration phase, (gm/ID) |Vth| of its input pair."""
    if not (math.isfinite(gm_id) and gm_id > 0):
        raise measure.MeasurementError(f"input pair gm/ID must be positive, got {gm_id:.3g}")
    if not (math.isfinite(threshold) and threshold > 0):
        raise measure.MeasurementError(f"input pair |Vth| must be positive, got {threshold:.3g}")
    return gm_id * threshold


def latch_own_rms(balance, pair, gain):
    """Latch input noise with every device but the input pair divided by the integration gain.

    At the balance point the regeneration devices count as if they sat at the input. During
    integration they act only after the input pair has amplified the signal by the
    integration gain, while the input pair keeps its own share.
    """
    if not (0 < pair <= balance):
        raise measure.MeasurementError(
            f"input pair share {pair:.3g} must be positive and within the total {balance:.3g}")
    if gain <= 0:
        raise measure.MeasurementError(f"integration gain must be positive, got {gain:.3g}")
    return math.sqrt(pair ** 2 + (balance ** 2 - pair ** 2) / gain ** 2)


def low_frequency_gain(frequency, input_density, output_density, at_hz=1e3):
    index = int(np.argmin(np.abs(frequency - at_hz)))
    return float(output_density[index] / input_density[index])


def read_spectra(folder):
    table = measure.read_table(os.path.join(folder, "preamp_noise.tsv"),
                               ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency = table["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("the noise spectrum needs ten or more rising frequencies")
    if np.any(table["inoise_spectrum"] <= 0) or np.any(table["onoise_spectrum"] <= 0):
        raise measure.MeasurementError("a noise density is zero or negative")
    return frequency, table["inoise_spectrum"], table["onoise_spectrum"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", type=float, default=WINDOW_S, help="te window in seconds")
    arguments = parser.parse_args()
    try:
        frequency, input_density, output_density = read_spectra(arguments.folder)
        latch = measure.read_table(os.path.join(arguments.folder, "latch_noise.tsv"),
                                   ["latch_balance_mv_rms", "latch_pair_mv_rms",
                                    "pair_gm_id", "pair_vth_v"])
        gain = low_frequency_gain(frequency, input_density, output_density)
        preamp_sinc = sinc_window_rms(frequency, input_density, arguments.window) * 1e3
        preamp_own = own_response_rms(frequency, output_density, gain) * 1e3
        balance = float(latch["latch_balance_mv_rms"][0])
        pair = float(latch["latch_pair_mv_rms"][0])
        latch_gain = integration_gain(float(latch["pair_gm_id"][0]), float(latch["pair_vth_v"][0]))
        latch_own = latch_own_rms(balance, pair, latch_gain)
        latch_referred = latch_own / gain
        total = math.hypot(preamp_sinc, latch_referred)
        total_own = math.hypot(preamp_own, latch_referred)
    except (measure.MeasurementError, OSError) as error:
        measure.fail(str(error))

    # The specification's estimate, then the preamplifier through its own response
    print(f"gain = {gain:.4f}")
    print(f"preamp_sinc_mv_rms = {preamp_sinc:.4f}")
    print(f"integration_gain = {latch_gain:.4f}")
    print(f"latch_balance_mv_rms = {balance:.4f}")
    print(f"latch_pair_mv_rms = {pair:.4f}")
    print(f"latch_mv_rms = {latch_own:.4f}")
    print(f"latch_referred_mv_rms = {latch_referred:.4f}")
    print(f"input_mv_rms = {total:.4f}")
    print(f"preamp_response_mv_rms = {preamp_own:.4f}")
    print(f"input_response_mv_rms = {total_own:.4f}")

if __name__ == "__main__":
    main()
