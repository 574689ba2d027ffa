# Converter measurements
"""Code extraction, sine fit and end-point fit for the whole-circuit benches."""

import math
import sys

import numpy as np

FULL_SCALE_CODES = 1024
LSB_VOLTS = 2.0 / FULL_SCALE_CODES


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read a whitespace table of named numeric columns, such as an ngspice echo table."""
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty table")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def bits_to_codes(bits):
    """Turn a (conversions, 10) array of bit voltages, MSB first, into codes."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != 10:
        raise MeasurementError(f"expected 10 bits a conversion, got shape {bits.shape}")
    high = bits.max()
    if not np.isfinite(bits).all() or high <= 0:
        raise MeasurementError("bit levels are not finite and positive")
    threshold = high / 2
    weights = 2 ** np.arange(9, -1, -1)
    return ((bits > threshold).astype(int) * weights).sum(axis=1)


def sine_fit(times, codes, frequency):
    """Three-parameter least-squares sine fit at a known frequency.

    Returns the fitted codes and the residuals (code minus fit) in LSB.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times.shape != codes.shape or times.size < 4:
        raise MeasurementError("a sine fit needs at least four paired samples")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(times)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, codes, rcond=None)
    if rank < 3:
        raise MeasurementError("sample phases do not determine the sine")
    fitted = basis @ coefficients
    return fitted, codes - fitted


def endpoint_fit(levels, codes):
    """Two-point gain and offset fit through the lowest and highest level.

    Returns the residual of every level in LSB, in the order given.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 3:
        raise MeasurementError("an end-point fit needs at least three paired levels")
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    if levels[high] == levels[low]:
        raise MeasurementError("end levels are equal")
    gain = (codes[high] - codes[low]) / (levels[high] - levels[low])
    if gain <= 0:
        raise MeasurementError(f"codes fall as the input rises (gain {gain:.3g} codes/V)")
    line = codes[low] + gain * (levels - levels[low])
    return codes - line


def strobe_to_valid(t_strobe, delay):
    """Check each delay from a STROBE rise to the VALID rise after it, in seconds.

    A strobe with no VALID rise after it has a delay of zero or less, and every
    VALID rise must come before the next strobe.
    """
    t_strobe = np.asarray(t_strobe, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if t_strobe.shape != delay.shape or t_strobe.size == 0:
        raise MeasurementError("strobe times and delays must pair up")
    if np.any(np.diff(t_strobe) <= 0):
        raise MeasurementError("strobe times do not rise")
    missing = np.flatnonzero(delay <= 0)
    if missing.size:
        raise MeasurementError(f"strobe {missing[0] + 1} at {t_strobe[missing[0]]:.4g} s has no VALID rise after it")
    late = np.flatnonzero(t_strobe[:-1] + delay[:-1] >= t_strobe[1:])
    if late.size:
        raise MeasurementError(f"strobe {late[0] + 1} at {t_strobe[late[0]]:.4g} s has no VALID rise before the next strobe")
    return delay


def worst(values):
    """Largest magnitude of a set of errors."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise MeasurementError("no finite values to judge")
    return float(np.abs(values).max())


POWER_PARTS = ("switches", "dac_drivers", "comparator", "bias", "preamp", "reference", "logic", "clock")
CLOSURE_LIMIT_PCT = 1.0


def power_parts(table, parts=POWER_PARTS):
    """Average power and closure of each part over consecutive windows.

    The table gives each window's duration and each part's energy in it, one
    row a window. Returns {part: (mean power in W, closure in %)}, where the
    closure is the largest change of a part's energy from one window to the
    next, relative to the earlier window.
    """
    duration = np.asarray(table["duration"], dtype=float)
    if duration.size < 2:
        raise MeasurementError(f"power needs at least two windows, got {duration.size}")
    if np.any(duration <= 0):
        raise MeasurementError("a window has no duration")
    result = {}
    for part in parts:
        energy = np.asarray(table[part], dtype=float)
        if energy.shape != duration.shape:
            raise MeasurementError(f"{part}: {energy.size} windows, expected {duration.size}")
        if np.any(energy <= 0):
            raise MeasurementError(f"{part}: a window draws no energy")
        changes = 100 * (energy[1:] / energy[:-1] - 1)
        closure = float(changes[np.argmax(np.abs(changes))])
        result[part] = (float(energy.sum() / duration.sum()), closure)
    return result


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
