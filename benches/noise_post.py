# Comparator noise integration
"""Integrates the comparator's .noise spectra into input-referred rms figures.

Reads from the run folder:
  preamp_noise.tsv    frequency, inoise_spectrum, onoise_spectrum (V/sqrt(Hz)), latch in reset
  preamp_balance.tsv  the same at the latch's balance point, output OUTP - OUTN
  latch_balance.tsv   every vector of the balance-point run at the StrongARM outputs
  latch_noise.tsv     the latch input pair's gm/ID and |Vth|, and the balance operating point
  run.sp              the deck as run, with the netlists that it includes from the run folder
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

WINDOW_S = 1 / 4.8e6 / 2
RAILS = {"vdd", "vss", "0", "gnd"}
GLOBAL_NETS = {"0", "gnd"}
SUM_TOLERANCE = 0.01
PREAMP_TOLERANCE = 0.05
BIAS_TOLERANCE = 0.01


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


def read_spectra(path):
    table = measure.read_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency = table["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{path}: the noise spectrum needs ten or more rising frequencies")
    if np.any(table["inoise_spectrum"] <= 0) or np.any(table["onoise_spectrum"] <= 0):
        raise measure.MeasurementError(f"{path}: a noise density is zero or negative")
    return frequency, table["inoise_spectrum"], table["onoise_spectrum"]


def read_all_vectors(path):
    """Read a wrdata table of every vector in a plot, as a dictionary of columns."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise measure.MeasurementError(f"{path}: no rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise measure.MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise measure.MeasurementError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise measure.MeasurementError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), table[:, index])
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise measure.MeasurementError(f"{path}: missing column {name}")
    return columns


def device_totals(names):
    """Names of the per-device noise vectors, without their parts (flicker, channel, resistances).

    A part is named after its device with a dot or underscore and a suffix, such as
    onoise.m.x1.msky130_fd_pr__nfet_01v8.id or onoise_r.x2.rend1_thermal.
    """
    sources = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(sources)
    totals = []
    for name in sources:
        parent = any(name[:cut] in known for cut in range(len(name)) if name[cut] in "._")
        if not parent:
            totals.append(name)
    return totals


def read_netlist(path):
    """Subcircuit definitions of a deck and of the netlists that it includes by relative path.

    Returns {name: (ports, instance lines)}. As in ngspice, the first definition of a name
    stands. Kit models are included by absolute path and are not read, so kit devices stay leaves.
    """
    subcircuits = {}

    def read(file_path, depth):
        if depth > 8:
            raise measure.MeasurementError(f"{file_path}: includes nest too deeply")
        with open(file_path) as handle:
            raw = handle.read().splitlines()
        lines = []
        for line in raw[1:] if depth == 0 else raw:
            line = re.split(r"\s\$|;", line)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".include" and current is None:
                target = tokens[1].strip("'\"")
                if not os.path.isabs(target):
                    read(os.path.join(os.path.dirname(file_path), target), depth + 1)
            elif keyword == ".subckt":
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
                current = (tokens[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise measure.MeasurementError(f"{file_path}: .ends without .subckt")
                subcircuits.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None and keyword[0] in "xm":
                current[2].append(tokens)

    read(path, 0)
    return subcircuits


def flatten(subcircuits, cell):
    """Kit devices of a cell as {path: (model, nets)}, with nets named from the cell's top.

    A path is the chain of instance names below the cell, such as x5 or xlat.xm1.
    """
    if cell not in subcircuits:
        raise measure.MeasurementError(f"no subcircuit {cell} in the netlist")
    devices = {}

    def walk(name, prefix, connections, depth):
        if depth > 8:
            raise measure.MeasurementError(f"subcircuit {name} nests too deeply")
        ports, instances = subcircuits[name]
        for tokens in instances:
            plain = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
            if len(plain) < 2:
                raise measure.MeasurementError(f"instance {tokens[0]} in {name} has no connections")
            model = plain[-1].lower()
            nets = []
            for net in plain[:-1]:
                net = net.lower()
                if net in connections:
                    nets.append(connections[net])
                elif net in GLOBAL_NETS:
                    nets.append(net)
                else:
                    nets.append(prefix + net)
            path = prefix + tokens[0].lower()
            if model in subcircuits and not model.startswith("sky130_fd_pr__"):
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(nets):
                    raise measure.MeasurementError(f"instance {tokens[0]} of {model} has {len(nets)} nets, expected {len(child_ports)}")
                walk(model, path + ".", dict(zip(child_ports, nets)), depth + 1)
            else:
                devices[path] = (model, tuple(nets))

    top_ports = subcircuits[cell][0]
    walk(cell, "", {port: port for port in top_ports}, 0)
    return devices


def classify(devices):
    """Split a comparator's transistors into the latch input pair, the preamplifier and the rest.

    The latch input pair has its gates on OUTP or OUTN and its channel on neither of them
    nor on VDDP. The preamplifier is every transistor whose channel joins VDDP without passing
    a VDD or VSS rail, and the bias diode on IBIAS. Nets are the comparator's own and its labels.
    """
    transistors = {path: nets for path, (model, nets) in devices.items() if "fet" in model}
    for path, nets in transistors.items():
        if len(nets) != 4:
            raise measure.MeasurementError(f"transistor {path} has {len(nets)} terminals")
    groups = {}
    for path, (drain, gate, source, _) in transistors.items():
        channel = {drain, source}
        if gate in ("outp", "outn") and not channel & {"outp", "outn", "vddp"} and drain != source:
            groups[path] = "pair"

    # preamplifier by channel connection from VDDP
    reached = {"vddp"}
    stop = RAILS | {"vddp"}
    frontier = ["vddp"]
    while frontier:
        net = frontier.pop()
        for path, (drain, _, source, _) in transistors.items():
            if path in groups or net not in (drain, source):
                continue
            groups[path] = "preamp"
            for other in (drain, source):
                if other not in reached and other not in stop:
                    reached.add(other)
                    frontier.append(other)
    for path, (drain, _, source, _) in transistors.items():
        if path not in groups and "ibias" in (drain, source):
            groups[path] = "preamp"
    for path in transistors:
        groups.setdefault(path, "latch")

    pair_gates = [transistors[path][1] for path, group in groups.items() if group == "pair"]
    if not pair_gates or pair_gates.count("outp") != pair_gates.count("outn"):
        raise measure.MeasurementError(
            f"latch input pair not found on OUTP and OUTN ({pair_gates.count('outp')} and {pair_gates.count('outn')} devices)")
    if "preamp" not in groups.values():
        raise measure.MeasurementError("no preamplifier transistor joins VDDP")
    return groups


def assign_vectors(totals, groups, instance):
    """Map each per-device noise vector to its group; vectors of other instances are outside."""
    marker = f".{instance.lower()}."
    assigned = {}
    found = set()
    for name in totals:
        if marker not in name:
            assigned[name] = "outside"
            continue
        parts = name.split(marker, 1)[1].split(".")
        path = next((".".join(parts[:cut]) for cut in range(1, len(parts)) if ".".join(parts[:cut]) in groups), None)
        if path is None:
            raise measure.MeasurementError(f"noise source {name} is no transistor of the netlist")
        assigned[name] = groups[path]
        found.add(path)
    missing = sorted(set(groups) - found)
    if missing:
        raise measure.MeasurementError(f"no noise vector for {len(missing)} transistors, such as {missing[0]}")
    return assigned


def balance_shares(frequency, columns, assigned, preamp_gain):
    """Integrated shares of each group at the latch's balance point, in V rms.

    The latch's groups are referred to its own input, OUTP - OUTN, by the transfer from there
    to the StrongARM outputs, which is the whole transfer divided by the preamplifier's gain
    at each frequency. The preamplifier and outside groups are referred to the comparator input.
    """
    total_in = columns["inoise_spectrum"]
    total_out = columns["onoise_spectrum"]
    if np.any(total_in <= 0) or np.any(total_out <= 0):
        raise measure.MeasurementError("a balance-point noise density is zero or negative")
    if np.any(preamp_gain <= 0):
        raise measure.MeasurementError("the preamplifier gain at the balance point is zero or negative")
    squares = {name: columns[name] ** 2 for name in assigned}
    if any(np.any(values < 0) for values in squares.values()):
        raise measure.MeasurementError("a device noise density is negative")
    summed = np.sum(list(squares.values()), axis=0)
    error = float(np.max(np.abs(summed / total_out ** 2 - 1)))
    if error > SUM_TOLERANCE:
        raise measure.MeasurementError(f"device densities miss the total by up to {error:.1%}")
    whole = total_out / total_in
    latch = preamp_gain / whole
    shares = {}
    for group in ("pair", "latch", "preamp", "outside"):
        density = np.sum([values for name, values in squares.items() if assigned[name] == group], axis=0)
        if group in ("pair", "latch"):
            referred = density * latch ** 2
        else:
            referred = density / whole ** 2
        shares[group] = math.sqrt(trapezoid(np.broadcast_to(referred, frequency.shape), frequency))
    return shares


def read_operating_point(path):
    table = measure.read_table(path, ["pair_gm_id", "pair_vth_v", "supply_v", "ibias_ua",
                                      "balance_ibias_ua", "balance_outa_v", "balance_offset_mv"])
    point = {name: float(values[0]) for name, values in table.items()}
    supply = point["supply_v"]
    if not (point["ibias_ua"] > 0 and abs(point["balance_ibias_ua"] / point["ibias_ua"] - 1) < BIAS_TOLERANCE):
        raise measure.MeasurementError(
            f"the bias moved from {point['ibias_ua']:.4g} uA to {point['balance_ibias_ua']:.4g} uA at the balance point")
    if not (0.1 * supply < point["balance_outa_v"] < 0.9 * supply) or abs(point["balance_offset_mv"]) > 10:
        raise measure.MeasurementError(
            f"the latch is not at its balance point (OUTA {point['balance_outa_v']:.3g} V, "
            f"OUTB - OUTA {point['balance_offset_mv']:.3g} mV)")
    return point


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", type=float, default=WINDOW_S, help="te window in seconds")
    parser.add_argument("--instance", default="xdut", help="comparator instance in the deck")
    parser.add_argument("--cell", default="comparator")
    arguments = parser.parse_args()
    folder = arguments.folder
    try:
        frequency, input_density, output_density = read_spectra(os.path.join(folder, "preamp_noise.tsv"))
        gain = low_frequency_gain(frequency, input_density, output_density)
        preamp_sinc = sinc_window_rms(frequency, input_density, arguments.window) * 1e3
        preamp_own = own_response_rms(frequency, output_density, gain) * 1e3

        # latch share at the balance point, from the devices of the netlist as run
        point = read_operating_point(os.path.join(folder, "latch_noise.tsv"))
        devices = flatten(read_netlist(os.path.join(folder, "run.sp")), arguments.cell)
        groups = classify(devices)
        band, band_in, band_out = read_spectra(os.path.join(folder, "preamp_balance.tsv"))
        columns = read_all_vectors(os.path.join(folder, "latch_balance.tsv"))
        if columns["frequency"].shape != band.shape or not np.allclose(columns["frequency"], band, rtol=1e-6):
            raise measure.MeasurementError("the balance-point runs have different frequencies")
        assigned = assign_vectors(device_totals(columns), groups, arguments.instance)
        shares = balance_shares(band, columns, assigned, band_out / band_in)
        preamp_share = math.hypot(shares["preamp"], shares["outside"]) * 1e3
        preamp_band = math.sqrt(trapezoid(band_in ** 2, band)) * 1e3
        if abs(preamp_share / preamp_band - 1) > PREAMP_TOLERANCE:
            raise measure.MeasurementError(
                f"the preamplifier's devices give {preamp_share:.4g} mV rms at the balance point, "
                f"its own run {preamp_band:.4g} mV rms")

        pair = shares["pair"] * 1e3
        balance = math.hypot(shares["pair"], shares["latch"]) * 1e3
        latch_gain = integration_gain(point["pair_gm_id"], point["pair_vth_v"])
        latch_own = latch_own_rms(balance, pair, latch_gain)
        latch_referred = latch_own / gain
        total = math.hypot(preamp_sinc, latch_referred)
        total_own = math.hypot(preamp_own, latch_referred)
    except (measure.MeasurementError, OSError) as error:
        measure.fail(str(error))

    # The specification's estimate, then the preamplifier through its own response
    counts = {group: sum(1 for value in groups.values() if value == group) for group in ("pair", "preamp", "latch")}
    print(f"pair_devices = {counts['pair']}")
    print(f"preamp_devices = {counts['preamp']}")
    print(f"latch_devices = {counts['latch']}")
    print(f"gain = {gain:.4f}")
    print(f"balance_gain = {band_out[0] / band_in[0]:.4f}")
    print(f"preamp_sinc_mv_rms = {preamp_sinc:.4f}")
    print(f"preamp_band_mv_rms = {preamp_band:.4f}")
    print(f"preamp_share_mv_rms = {preamp_share:.4f}")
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
