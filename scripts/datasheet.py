#!/usr/bin/env python3
# Datasheet tables and plots
import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys

CORNERS = ["tt", "slow_cold", "fast_hot"]
HOT = [corner + "_temp_85" for corner in CORNERS]
SAMPLE_RATE = 4.8e6 / 24
LSB_MV = 2000.0 / 1024
GENERATOR = "scripts/datasheet.py"

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$")


class Missing(Exception):
    pass


# Parsing
def number(text, where):
    if not NUMBER.match(text):
        raise Missing(f"{where}: '{text.strip()}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Missing(f"{where}: '{text.strip()}' is not finite")
    return value


class Logs:
    """The name = value lines of one run folder's logs (a command bench writes command.log)."""

    def __init__(self, folder):
        self.folder = folder
        self.lines = {}
        found = False
        for name in ("run.log", "post.log", "command.log"):
            path = os.path.join(folder, name)
            if not os.path.isfile(path):
                continue
            found = True
            with open(path, errors="replace") as handle:
                for line_number, line in enumerate(handle, 1):
                    match = FIGURE_LINE.match(line)
                    if match:
                        where = f"{path}:{line_number}"
                        self.lines.setdefault(match.group(1), []).append((where, match.group(2)))
        if not found:
            raise Missing(f"{folder}: no run.log, post.log or command.log")

    def get(self, name):
        lines = self.lines.get(name)
        if not lines:
            raise Missing(f"{self.folder}: no figure {name}")
        if len(lines) > 1:
            raise Missing(f"{self.folder}: figure {name} is printed {len(lines)} times")
        where, text = lines[0]
        return number(text, f"{where}: {name}")


def read_tsv(path, header):
    if not os.path.isfile(path):
        raise Missing(f"{path}: missing")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != header:
        raise Missing(f"{path}: header is not '{' '.join(header)}'")
    rows = []
    for index, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise Missing(f"{path}:{index}: {len(fields)} fields, expected {len(header)}")
        rows.append([number(field, f"{path}:{index}") for field in fields])
    if len(rows) < 2:
        raise Missing(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def read_json(path):
    if not os.path.isfile(path):
        raise Missing(f"{path}: missing")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise Missing(f"{path}: {error}")


def read_param(path, name):
    if not os.path.isfile(path):
        raise Missing(f"{path}: missing")
    pattern = re.compile(rf"\.param\s+{name}\s*=\s*(\S+)", re.IGNORECASE)
    with open(path, errors="replace") as handle:
        values = [match.group(1) for match in map(pattern.match, handle) if match]
    if len(set(values)) != 1:
        raise Missing(f"{path}: .param {name} is set {len(values)} times to {sorted(set(values))}")
    return number(values[0], f"{path}: {name}")


# Run identity
def git(folder, *args):
    result = subprocess.run(["git", "-C", folder, *args], capture_output=True)
    if result.returncode:
        raise Missing(f"git {' '.join(args)} in {folder}: {result.stderr.decode().strip()}")
    return result.stdout


def check_commit(run, reports):
    """Name the commit of the run's checkout, after checking its inputs against it."""
    top = git(run, "rev-parse", "--show-toplevel").decode().strip()
    commit = git(run, "rev-parse", "HEAD").decode().strip()
    checked = 0
    for report in reports:
        for path, digest in report.get("inputs", {}).items():
            path = os.path.normpath(path)
            listed = git(top, "ls-tree", "--name-only", commit, "--", path).decode().strip()
            if not listed:
                continue
            blob = git(top, "show", f"{commit}:{path}")
            if hashlib.sha256(blob).hexdigest() != digest:
                raise Missing(f"{path} of the run differs from commit {commit[:7]}")
            checked += 1
    if not checked:
        raise Missing(f"no input of the run is tracked at commit {commit[:7]}")
    print(f"run matches commit {commit[:7]} in {checked} tracked inputs")
    return commit[:7]


# Figure rows
class Run:
    def __init__(self, run, commit, with_model):
        self.spec = os.path.join(run, "goldcrest", "spec")
        self.report = read_json(os.path.join(run, "goldcrest", "report.json"))
        self.core = read_json(os.path.join(run, "comparator", "report.json"))
        for name, report in (("goldcrest", self.report), ("comparator", self.core)):
            if "verdict" not in report or not isinstance(report.get("figures"), dict):
                raise Missing(f"{run}/{name}/report.json: no verdict or figures")
        self.commit = commit or check_commit(run, [self.report, self.core])
        self.with_model = with_model
        self.logs = {}
        netlists = os.path.join(run, "goldcrest", "netlists")
        if os.path.isfile(os.path.join(netlists, "comparator.spice")):
            self.core_source = "extracted core"
        elif os.path.isfile(os.path.join(netlists, "comparator.schematic.spice")):
            self.core_source = "schematic"
        else:
            raise Missing(f"{netlists}: no comparator netlist")

    def name(self):
        return (f"signoff runs of signoff/goldcrest.toml ({self.report['verdict']}) and "
                f"signoff/comparator.toml ({self.core['verdict']}) on commit {self.commit}")

    def header(self):
        return f"Generated by {GENERATOR} from the {self.name()}. Do not edit."

    def figure(self, bench, folder, name):
        path = os.path.join(self.spec, bench, folder)
        if path not in self.logs:
            self.logs[path] = Logs(path)
        return self.logs[path].get(name)

    def corners(self, bench, name, folders=CORNERS):
        return [self.figure(bench, folder, name) for folder in folders]


def fmt(value, digits=3):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)}f}"
    return text


def spread(values):
    """Min, typical (tt) and max of one figure at tt, slow_cold and fast_hot."""
    if len(values) == 1:
        return ["", fmt(values[0]), ""]
    return [fmt(min(values)), fmt(values[0]), fmt(max(values))]


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


HEADER = ["Parameter", "Min", "Typ", "Max", "Unit", "Conditions", "Source"]


def transistor_table(run):
    core = run.core_source
    load = "schematic, core as load" if core == "extracted core" else "schematic"
    rows = [
        ("Code error against a sine fit", run.corners("sine", "max_error_lsb", ["tt"]),
         "LSB", "-0.5 dBFS, 87.5 kHz, 16 conversions, tt", core),
        ("DC level error after an end-point fit", run.corners("levels", "max_error_lsb"),
         "LSB", "eight levels at ±1/8 to ±7/8 of full scale", core),
        ("Input reach of the DAC", run.corners("dac", "reach_v"), "V", "differential", load),
        ("Slowest decision, STROBE to VALID", run.corners("levels", "strobe_to_valid_ns"),
         "ns", "levels run", core),
        ("Comparator input noise, sinc window", run.corners("noise", "input_mv_rms"),
         "mV rms", ".noise estimate", core),
        ("Comparator input noise, preamplifier response", run.corners("noise", "input_response_mv_rms"),
         "mV rms", ".noise estimate", core),
        ("History shift", run.corners("history", "shift_mv"),
         "mV", "±100 mV preceding trial, bisection", core),
        ("History shift, TE early", run.corners("history", "shift_skew_mv"),
         "mV", "TE falls 0.5 ns before STROBE", core),
        ("Preamplifier off current", run.corners("preamp_off", "current_na", HOT),
         "nA", "85 C, outside te", core),
        ("Bias current", run.corners("bias", "ibias_ua"), "uA", "IBIAS", "schematic"),
        ("Bias start-up time", run.corners("startup", "t90_us"),
         "us", "90 % of final current after a 1 us supply ramp", load),
        ("Sampling switch resistance", run.corners("bootstrap", "ron_max_ohm"),
         "ohm", "input 0.4 V to 1.4 V", load),
    ]
    area = run.core.get("figures", {}).get("comparator.area_um2")
    if area is None:
        raise Missing("comparator/report.json: no figure comparator.area_um2")
    body = [[label, *spread(values), unit, conditions, source] for label, values, unit, conditions, source in rows]
    body.append(["Comparator core area", "", fmt(float(area)), "", "um²", "bounding box, signoff/comparator.toml",
                 "drawn layout"])
    return list_table(f"Transistor figures, {run.name()}", HEADER, body, [26, 8, 8, 8, 8, 26, 16])


def power_figures(run):
    names = ["switches_uw", "dac_drivers_uw", "comparator_uw", "bias_uw", "preamp_uw",
             "reference_uw", "logic_uw", "clock_uw", "total_uw"]
    power = {name: run.figure("power", "tt", name) for name in names}
    power["analog_uw"] = power["switches_uw"] + power["dac_drivers_uw"] + power["comparator_uw"]
    parts = (power["analog_uw"] + power["bias_uw"] + power["preamp_uw"] + power["reference_uw"] + power["logic_uw"]
             + power["clock_uw"])
    if abs(parts - power["total_uw"]) > 1e-3 * power["total_uw"]:
        raise Missing(f"power/tt: shares add to {parts:.4g} uW, total_uw is {power['total_uw']:.4g} uW")
    return power


def power_table(run, power):
    core = run.core_source
    rows = [
        ("Analog: switches, DAC drivers, latch", power["analog_uw"], "uW", "VDD"),
        ("Bias", power["bias_uw"], "uW", "VDD"),
        ("Preamplifier", power["preamp_uw"], "uW", "VDDP"),
        ("Reference", power["reference_uw"], "uW", "VREF"),
        ("Logic with its clock tree and buffers", power["logic_uw"], "uW", "VDD, routed netlist"),
        ("CLK input", power["clock_uw"], "uW", "charge into the CLK pin"),
        ("Total", power["total_uw"], "uW", "200 kS/s, two steady conversions"),
        ("Energy per conversion", power["total_uw"] / SAMPLE_RATE * 1e6, "pJ", "total / 200 kS/s"),
    ]
    body = [[label, "", fmt(value), "", unit, conditions, core] for label, value, unit, conditions in rows]
    return list_table(f"Power at tt (1.8 V, 27 C), {run.name()}", HEADER, body, [26, 8, 8, 8, 8, 26, 16])


def integration_table(run, power):
    vref = read_param(os.path.join(run.spec, "power", "tt", "run.sp"), "vref")
    current_ua = power["reference_uw"] / vref
    charge_pc = current_ua / SAMPLE_RATE * 1e6
    capacitor_nf = charge_pc / (LSB_MV / 4)
    ron = run.corners("bootstrap", "ron_max_ohm")
    rows = [
        ["VREF mean current", fmt(current_ua), "uA", f"reference power / {fmt(vref)} V, tt"],
        ["VREF charge per conversion", fmt(charge_pc), "pC", "mean current / 200 kS/s, tt"],
        ["Capacitance that holds one conversion's charge to 0.25 LSB", fmt(capacitor_nf), "nF",
         "charge / 0.49 mV, estimate"],
        ["Worst sampling switch resistance", fmt(max(ron)), "ohm", "tt, slow_cold and fast_hot"],
    ]
    return list_table(f"Integration figures, {run.name()}", ["Parameter", "Value", "Unit", "Conditions"],
                      rows, [40, 10, 8, 42])


MODEL_ROWS = [
    ("SNDR", "sndr_db", "dB", "-0.5 dBFS near-Nyquist sine, worst of the seeds"),
    ("ENOB", "enob_bits", "bit", "from SNDR"),
    ("SFDR", "sfdr_db", "dB", "-0.5 dBFS near-Nyquist sine"),
    ("INL, largest magnitude", "inl_lsb", "LSB", "end-point"),
    ("DNL, largest magnitude", "dnl_lsb", "LSB", ""),
    ("Input reach", "reach_v", "V", "differential"),
    ("Offset, raw", "offset_mv", "mV", "no trim, no fit"),
    ("Gain error, raw", "gain_error_pct", "%", "no trim, no fit"),
    ("Comparator noise used", "comparator_noise_mv", "mV rms", "larger of the two .noise estimates"),
    ("kT/C noise", "ktc_noise_mv", "mV rms", "both sides"),
    ("History offset of the model", "history_model_mv", "mV", "fitted tau and C"),
    ("Agreement with the transistors", "agree_lsb", "LSB", "eight DC levels"),
]


def model_table(run, power):
    body = []
    for label, name, unit, conditions in MODEL_ROWS:
        body.append([label, *spread(run.corners("model", name)), unit, conditions, "model"])
    enob = run.figure("model", "tt", "enob_bits")
    walden = power["total_uw"] * 1e-6 / (2 ** enob * SAMPLE_RATE) * 1e15
    body.append(["Walden figure of merit", "", fmt(walden), "", "fJ/step",
                 "P / (2^ENOB fs), tt power and ENOB", f"model and {run.core_source}"])
    return list_table(f"Model figures, {run.name()}", HEADER, body, [26, 8, 8, 8, 8, 26, 16])


# Plots
def model_data(run):
    folder = os.path.join(run.spec, "model")
    data = {"spectrum": read_tsv(os.path.join(folder, "tt", "spectrum.tsv"), ["frequency_hz", "power_dbfs"]),
            "linearity": read_tsv(os.path.join(folder, "tt", "linearity.tsv"), ["code", "dnl_lsb", "inl_lsb"])}
    for corner in CORNERS:
        data[corner] = read_tsv(os.path.join(folder, corner, "levels.tsv"),
                                ["level_v", "transistor_code", "model_code"])
    return data


def plots(run, data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = {}

    # Draw the spectrum
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    frequency, power = data["spectrum"]
    # Leave out the DC bin, which the model empties before its FFT
    axes.plot([f / 1e3 for f in frequency[1:]], power[1:], linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model spectrum at tt, SNDR {fmt(run.figure('model', 'tt', 'sndr_db'))} dB, "
                   f"SFDR {fmt(run.figure('model', 'tt', 'sfdr_db'))} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figures["spectrum.png"] = figure

    # Draw DNL and INL against code
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    code, dnl, inl = data["linearity"]
    top.plot(code, dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(code, inl, linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Model linearity at tt", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figures["linearity.png"] = figure

    # Draw the eight levels on transistors and in the model
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for index, (corner, marker) in enumerate(zip(CORNERS, "os^")):
        level, transistor, model = data[corner]
        ideal = [(v + 1.0) * 1000 / LSB_MV - 0.5 for v in level]
        color = f"C{index}"
        top.plot(level, [t - i for t, i in zip(transistor, ideal)], marker, color=color, fillstyle="none",
                 label=f"transistors, {corner}")
        top.plot(level, [m - i for m, i in zip(model, ideal)], marker + "--", color=color, markersize=3,
                 label=f"model, {corner}")
        bottom.plot(level, [m - t for m, t in zip(model, transistor)], marker + "-", color=color)
    top.set_ylabel("code - ideal")
    bottom.set_ylabel("model - transistors")
    bottom.set_xlabel("differential input (V)")
    top.set_title("Transfer at the eight DC levels, before any fit", fontsize=9)
    top.legend(fontsize=6, ncol=3)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figures["transfer.png"] = figure
    return figures


# Output
def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a sign-off run.")
    parser.add_argument("--run", default="build/signoff", help="sign-off run folder")
    parser.add_argument("--out", default="doc/datasheet", help="output folder")
    parser.add_argument("--commit", help="name the run's commit instead of checking it with git")
    parser.add_argument("--without-model", action="store_true",
                        help="write only the files that need no model bench")
    args = parser.parse_args()

    try:
        # Gather every figure before writing anything
        print(f"reading {args.run}")
        run = Run(args.run, args.commit, not args.without_model)
        power = power_figures(run)
        texts = {
            "transistors.rst": transistor_table(run),
            "power.rst": power_table(run, power),
            "integration.rst": integration_table(run, power),
        }
        figures = {}
        if run.with_model:
            texts["model.rst"] = model_table(run, power)
            figures = plots(run, model_data(run))
    except Missing as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    # Write tables and plots
    os.makedirs(args.out, exist_ok=True)
    for name, text in texts.items():
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write(f".. {run.header()}\n\n{text}")
        print(f"wrote {os.path.join(args.out, name)}")
    for name, figure in figures.items():
        path = os.path.join(args.out, name)
        figure.savefig(path, metadata={"Software": GENERATOR, "Description": run.header()})
        size = os.path.getsize(path)
        print(f"wrote {path}, {size // 1024} kB")
        if size > 100 * 1024:
            print(f"datasheet: error: {path} is {size // 1024} kB, over 100 kB", file=sys.stderr)
            return 1
    if not run.with_model:
        print("skipped model.rst, spectrum.png, linearity.png and transfer.png (--without-model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
