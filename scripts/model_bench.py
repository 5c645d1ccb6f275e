#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ota", "bias", "cmfb", "sampler", "testmux", "lshift", "lshift_static", "control")
MODEL = ROOT / "model" / "anafold_model.sv"
DECKS = ROOT / "bench" / "model"

SWING = 1.2
STEP_GAINS = (2, 1, 4)
SERVO_TOLERANCE = 0.01
SAMPLE_DELAY = 200e-9
STEP_EDGE = 745.5e-9
EDGE_TOLERANCE = 5e-9
THD_WARMUP = 10
THD_PERIODS = 4
THD_SAMPLES = 80
THD_HARMONICS = range(2, 10)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_LINE = re.compile(r"^sample\s+(\d+)\s+(\S+)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
END_LINE = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
PARAMETER_NAME = re.compile(r"^[A-Za-z_]\w*$")

DC_FIGURES = (
    "vod_mid", "vod_high", "vod_low", "offset_mid", "input_high", "input_low", "voc_offset",
    "slew_pos", "slew_neg", "rmux_06", "rmux_12", "rmux_18",
)
AC_FIGURES = (
    "gain_db", "gain_high_db", "gain_low_db", "ugf_hz", "gbw_hz", "cload_f", "cgate_f",
    "cs_f", "cf_f", "ca_f", "cx_f", "cfeed_f", "cfeed_high_f", "cfeed_low_f", "rheld_ohm", "rcross_ohm",
    "cm_fc1_hz", "cm_fc2_hz",
)
PHASE_FIGURES = (
    "phi1_fall", "p1_fall", "phi2_rise", "p2_rise", "phi2_fall", "p2_fall", "phi1_rise", "p1_rise",
    "hold_rise", "hold_p1_fall", "hold_p2_rise", "hold_fall", "hold_p2_fall", "hold_p1_rise",
)


class BenchError(Exception):
    pass


# decks

def fill_deck(text, header, netlist, root=ROOT, cells=CELLS):
    # as signoff does for a deck: the cells come from $SIGNOFF_NETLIST, so the deck's own
    # copies are dropped, and the project's bench includes are inlined with $ROOT resolved
    lines = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            lines.append(line)
            continue
        path = match.group(1)
        path = path.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
        if path.startswith("$ROOT/"):
            relative = path[len("$ROOT/"):]
            cell = re.fullmatch(r"circuit/(\w+)\.spice", relative)
            if cell and cell.group(1) in cells:
                continue
            if relative.startswith("bench/"):
                try:
                    included = (Path(root) / relative).read_text()
                except OSError as error:
                    raise BenchError(f"{relative}: cannot read ({error})") from None
                lines.append(fill_deck(included, header, netlist, root, cells).rstrip("\n"))
                continue
            path = str(Path(root) / relative)
        if "$" in path:
            raise BenchError(f"include '{match.group(1)}' names an unknown variable")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def set_parameters(text, values):
    # as signoff does for a row's deck parameters: a .param line ahead of the deck's .end,
    # which overrides the deck's own value, as ngspice takes the last definition
    for name, value in values.items():
        if not PARAMETER_NAME.match(name):
            raise BenchError(f"'{name}' is not a deck parameter name")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BenchError(f"deck parameter {name} = {value!r} is not a finite number")
    lines = text.splitlines()
    ends = [number for number, line in enumerate(lines) if END_LINE.match(line)]
    if not ends:
        raise BenchError("the deck has no .end line")
    if not values:
        return text
    line = ".param " + " ".join(f"{name} = {value:.10g}" for name, value in values.items())
    lines.insert(ends[-1], line)
    return "\n".join(lines) + "\n"


# simulator output

def read_figures(text, names, source):
    for line in text.splitlines():
        if line.lstrip().startswith("Error") or "failed!" in line:
            raise BenchError(f"{source}: {line.strip()}")
        # ngspice falls back to a transient when every operating-point method fails, and the
        # result can be a wrong state
        if "Transient op started" in line:
            raise BenchError(f"{source}: the operating point did not converge")

    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: '{name}' is not a number ({match.group(2)})") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: '{name}' is not finite")
        # ngspice prints the measures of a netlist twice in batch mode
        if name in values and values[name] != value:
            raise BenchError(f"{source}: '{name}' is given twice with different values")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return values


def read_wave(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path.name}: cannot read ({error})") from None
    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise BenchError(f"{path.name}: empty file")
    header = [field.lower() for field in lines[0]]
    for column in ("time", "vod", "voc", "phi2"):
        if header.count(column) != 1:
            raise BenchError(f"{path.name}: needs one column '{column}' (has {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{path.name}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name}: line {number} holds a value that is not a number") from None
    if len(rows) < 2:
        raise BenchError(f"{path.name}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    wave = {column: data[:, header.index(column)] for column in ("time", "vod", "voc", "phi2")}
    if np.any(np.diff(wave["time"]) <= 0):
        raise BenchError(f"{path.name}: time does not increase")
    return wave


def read_samples(text, count):
    samples = {}
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            raise BenchError(f"model THD run: garbled line '{line.strip()}'")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"model THD run: sample {index} is not a number") from None
        if not math.isfinite(value) or index in samples:
            raise BenchError(f"model THD run: sample {index} is not finite or repeated")
        samples[index] = value
    if sorted(samples) != list(range(count)):
        raise BenchError(f"model THD run: {len(samples)} samples, {count} expected in order from 0")
    return np.array([samples[index] for index in range(count)])


# measurements

def pick(wave, edge, delay=SAMPLE_DELAY, tolerance=EDGE_TOLERANCE):
    time, phi2 = wave["time"], wave["phi2"]
    low, high = phi2.min(), phi2.max()
    if high - low <= 0:
        raise BenchError("phi2 never changes")
    level = (low + high) / 2

    above = phi2 >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    crossings = [time[i] + (time[i + 1] - time[i]) * (level - phi2[i]) / (phi2[i + 1] - phi2[i]) for i in rises]
    near = [t for t in crossings if abs(t - edge) <= tolerance]
    if not near:
        raise BenchError(f"no rising phi2 edge within {tolerance * 1e9:g} ns of {edge * 1e9:g} ns")
    start = min(near, key=lambda t: abs(t - edge))

    instant = start + delay
    if instant > time[-1]:
        raise BenchError(f"the data ends at {time[-1] * 1e9:g} ns, before the instant {instant * 1e9:g} ns")
    if any(start < time[i] < instant for i in falls):
        raise BenchError(f"phi2 falls between its edge at {start * 1e9:g} ns and the instant")
    return {
        "instant": instant,
        "vod": float(np.interp(instant, time, wave["vod"])),
        "voc": float(np.interp(instant, time, wave["voc"])),
    }


def harmonic_bin(harmonic, periods, count):
    position = (harmonic * periods) % count
    return min(position, count - position)


def thd(samples, periods, harmonics=THD_HARMONICS):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    bins = [harmonic_bin(harmonic, periods, count) for harmonic in (1, *harmonics)]
    if len(set(bins)) != len(bins) or 0 in bins:
        raise BenchError(f"{count} samples over {periods} periods cannot separate harmonics "
                         f"{harmonics[0]} to {harmonics[-1]}")

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise BenchError("no fundamental in the record")
    parts = {harmonic: 10 * math.log10(max(spectrum[b], 1e-300) / fundamental)
             for harmonic, b in zip(harmonics, bins[1:])}
    total = 10 * math.log10(sum(spectrum[b] for b in bins[1:]) / fundamental)
    return total, parts


# model parameters from the block runs

def model_parameters(blocks, phases):
    # a servo that missed its target leaves an operating point that no figure can be read from
    for name, target in (("vod_mid", 0.0), ("vod_high", SWING), ("vod_low", -SWING)):
        if abs(blocks[name] - target) > SERVO_TOLERANCE:
            raise BenchError(f"{name} = {blocks[name]:g} V, the open-loop copy missed {target:g} V")

    ns = 1e9
    slew = (abs(blocks["slew_pos"]) + abs(blocks["slew_neg"])) / 2
    # the open-loop copy at zero target is the OTA in unity feedback, so its output sits at the
    # offset less the offset over the gain; XP less XN at that output, plus what holds the output
    offset = blocks["offset_mid"] + blocks["vod_mid"] / 10 ** (blocks["gain_db"] / 20)
    input_node = blocks["cx_f"] + blocks["cgate_f"]

    # charge per output volt from 0 to the full swing, for a feedback capacitance that grows
    # with the square of the output
    ends = (blocks["cfeed_high_f"] + blocks["cfeed_low_f"]) / 2
    feedback = blocks["cfeed_f"] + (ends - blocks["cfeed_f"]) / 3

    parameters = {
        "GAIN_DB": blocks["gain_db"],
        "GAIN_HIGH_DB": blocks["gain_high_db"],
        "GAIN_LOW_DB": blocks["gain_low_db"],
        "SWING_V": SWING,
        "HOLD_HIGH_V": -blocks["input_high"],
        "HOLD_LOW_V": -blocks["input_low"],
        "GBW_HZ": blocks["gbw_hz"],
        "LOAD_F": blocks["cload_f"],
        "SLEW_A": slew,
        "INPUT_OFFSET_V": offset,
        "CS_F": blocks["cs_f"],
        "CF_F": feedback,
        "CP_F": input_node - blocks["cs_f"] - feedback,
        "CA_F": blocks["ca_f"],
        "CB_F": blocks["cf_f"] - blocks["ca_f"],
        "CM_FC1_HZ": blocks["cm_fc1_hz"],
        "CM_FC2_HZ": blocks["cm_fc2_hz"],
        "CM_OFFSET_V": blocks["voc_offset"],
        "P1_RISE_NS": (phases["p1_rise"] - phases["phi1_rise"]) * ns,
        "P1_FALL_NS": (phases["p1_fall"] - phases["phi1_fall"]) * ns,
        "P2_RISE_NS": (phases["p2_rise"] - phases["phi2_rise"]) * ns,
        "P2_FALL_NS": (phases["p2_fall"] - phases["phi2_fall"]) * ns,
        "HOLD_ON_NS": (phases["hold_p1_fall"] - phases["hold_rise"]) * ns,
        "HOLD_OFF_NS": (phases["hold_p2_fall"] - phases["hold_fall"]) * ns,
        "GAP_12_NS": (phases["hold_p2_rise"] - phases["hold_p1_fall"]) * ns,
        "GAP_21_NS": (phases["hold_p1_rise"] - phases["hold_p2_fall"]) * ns,
        "R_MUX_OHM": blocks["rmux_12"],
        "R_HELD_OHM": blocks["rheld_ohm"],
        "R_CROSS_OHM": blocks["rcross_ohm"],
    }
    for name, value in parameters.items():
        if name not in ("CM_OFFSET_V", "HOLD_LOW_V", "INPUT_OFFSET_V") and not value > 0:
            raise BenchError(f"model parameter {name} = {value:g} is not positive")
    if parameters["HOLD_LOW_V"] >= 0:
        raise BenchError(f"HOLD_LOW_V = {parameters['HOLD_LOW_V']:g} V is not negative")
    if parameters["LOAD_F"] <= parameters["CF_F"]:
        raise BenchError("the open-loop load is not larger than the feedback capacitance")
    swing = np.linspace(-SWING, SWING, 241)
    if np.any(inverse_gain(parameters, swing) <= 0):
        raise BenchError("the gain curve through the open-loop figures has a pole inside the swing")
    return parameters


def gain_terms(parameters):
    # as the localparams of anafold_model
    a0 = 10 ** (parameters["GAIN_DB"] / 20)
    a_high = 10 ** (parameters["GAIN_HIGH_DB"] / 20)
    a_low = 10 ** (parameters["GAIN_LOW_DB"] / 20)
    s = parameters["SWING_V"]
    gain_split = 1 / a_high - 1 / a_low
    gain_bow = (1 / a_high + 1 / a_low) / 2 - 1 / a0
    hold_split = parameters["HOLD_HIGH_V"] + parameters["HOLD_LOW_V"]
    hold_bow = (parameters["HOLD_HIGH_V"] - parameters["HOLD_LOW_V"]) / 2 - s / a0
    k3 = (s * gain_split - 2 * hold_split) / s**4
    k1 = gain_split / (2 * s) - k3 * s**2
    k4 = (5 * gain_bow - 15 * hold_bow / s) / (2 * s**4)
    k2 = (gain_bow - k4 * s**4) / s**2
    return 1 / a0, k1, k2, k3, k4


def inverse_gain(parameters, vod):
    terms = gain_terms(parameters)
    return sum(term * np.asarray(vod) ** power for power, term in enumerate(terms))


def hold_input(parameters, vod):
    terms = gain_terms(parameters)
    return sum(term * vod ** (power + 1) / (power + 1) for power, term in enumerate(terms))


def parameter_figures(blocks, parameters):
    gm = 2 * math.pi * parameters["GBW_HZ"] * parameters["LOAD_F"]
    return {
        "gain_db": parameters["GAIN_DB"],
        "gain_high_db": parameters["GAIN_HIGH_DB"],
        "gain_low_db": parameters["GAIN_LOW_DB"],
        "gbw_mhz": parameters["GBW_HZ"] / 1e6,
        "ugf_mhz": blocks["ugf_hz"] / 1e6,
        "load_pf": parameters["LOAD_F"] * 1e12,
        "gm_ms": gm * 1e3,
        "slew_ua": parameters["SLEW_A"] * 1e6,
        "vos_uv": parameters["INPUT_OFFSET_V"] * 1e6,
        "cs_pf": parameters["CS_F"] * 1e12,
        "cf_pf": blocks["cf_f"] * 1e12,
        "cfeed_pf": parameters["CF_F"] * 1e12,
        "cfeed_mid_pf": blocks["cfeed_f"] * 1e12,
        "cp_pf": parameters["CP_F"] * 1e12,
        "ca_pf": parameters["CA_F"] * 1e12,
        "cb_pf": parameters["CB_F"] * 1e12,
        "cown_ff": (parameters["CF_F"] - parameters["CA_F"] - parameters["CB_F"]) * 1e15,
        "ratio": parameters["CS_F"] / parameters["CF_F"],
        "hold_high_uv": parameters["HOLD_HIGH_V"] * 1e6,
        "hold_low_uv": parameters["HOLD_LOW_V"] * 1e6,
        "cm_fc1_mhz": parameters["CM_FC1_HZ"] / 1e6,
        "cm_fc2_mhz": parameters["CM_FC2_HZ"] / 1e6,
        "voc_offset_mv": parameters["CM_OFFSET_V"] * 1e3,
        "p1_rise_ns": parameters["P1_RISE_NS"],
        "p1_fall_ns": parameters["P1_FALL_NS"],
        "p2_rise_ns": parameters["P2_RISE_NS"],
        "p2_fall_ns": parameters["P2_FALL_NS"],
        "hold_on_ns": parameters["HOLD_ON_NS"],
        "hold_off_ns": parameters["HOLD_OFF_NS"],
        "gap12_ns": parameters["GAP_12_NS"],
        "gap21_ns": parameters["GAP_21_NS"],
        "rmux_ohm": parameters["R_MUX_OHM"],
        "rmux_low_ohm": blocks["rmux_06"],
        "rmux_high_ohm": blocks["rmux_18"],
        "rheld_ohm": parameters["R_HELD_OHM"],
        "rcross_ohm": parameters["R_CROSS_OHM"],
    }


# runs

def run(command, folder, log, source):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{source}: cannot start {command[0]} ({error})") from None
    output = result.stdout + result.stderr
    (Path(folder) / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{source}: {command[0]} exited with {result.returncode}, see {log}")
    return output


def simulate(name, folder, header, netlist, figures, values=None, run_name=None):
    # values: deck parameters; run_name names the run's deck and log when a deck runs more than once
    run_name = run_name or name
    deck = Path(folder) / f"{run_name}.sp"
    text = fill_deck((DECKS / f"{name}.sp").read_text(), header, netlist)
    deck.write_text(set_parameters(text, values or {}))
    output = run(["ngspice", "-b", deck.name], folder, f"{run_name}.log", f"{run_name}.sp")
    return read_figures(output, figures, f"{run_name}.sp")


def run_model(testbench, folder, parameters, options=(), testbench_folder=DECKS, run_name=None):
    folder = Path(folder)
    run_name = run_name or testbench
    lines = [f"    .{name}({value:.10g})" for name, value in parameters.items()]
    (folder / "parameters.svh").write_text(",\n".join(lines) + "\n")
    binary = f"{run_name}.vvp"
    source = Path(testbench_folder) / f"{testbench}.sv"
    run(["iverilog", "-g2012", "-I", str(folder), *options, "-o", binary, str(MODEL), str(source)],
        folder, f"{run_name}.build.log", run_name)
    return run(["vvp", "-n", binary], folder, f"{run_name}.log", run_name)


def step_at_gain(gain, folder, header, netlist, parameters):
    # the full-scale step on the transistors and on the model, each wave kept under its gain
    folder = Path(folder)
    try:
        simulate("step", folder, header, netlist, (), {"gain": gain}, f"step_gain{gain}")
        (folder / "step.dat").replace(folder / f"step_gain{gain}.dat")
        stage = pick(read_wave(folder / f"step_gain{gain}.dat"), STEP_EDGE)
        run_model("step_tb", folder, parameters, (f"-Pmodel_step_tb.GAIN={gain}",),
                  run_name=f"step_tb_gain{gain}")
        (folder / "model_step.dat").replace(folder / f"model_step_gain{gain}.dat")
        model = pick(read_wave(folder / f"model_step_gain{gain}.dat"), STEP_EDGE)
    except (BenchError, OSError) as error:
        raise BenchError(f"step at a gain of {gain}: {error}") from None
    return stage, model


def step_figures(steps):
    # steps: the transistor and model picks of each gain; the gain of two keeps the figures'
    # first names, the others carry their gain
    figures = {}
    for gain, (stage, model) in steps.items():
        suffix = "" if gain == 2 else f"_gain{gain}"
        figures[f"vod_error{suffix}_mv"] = abs(model["vod"] - stage["vod"]) * 1e3
        figures[f"vod_model{suffix}_v"] = model["vod"]
        figures[f"vod_transistor{suffix}_v"] = stage["vod"]
        figures[f"voc_model{suffix}_v"] = model["voc"]
        figures[f"voc_transistor{suffix}_v"] = stage["voc"]
    return figures


def format_figure(value):
    return f"{value:.6g}"


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not folder or not header or not netlist:
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} does not exist")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        stale = ["step.dat", "model_step.dat"]
        stale += [f"{name}_gain{gain}.dat" for gain in STEP_GAINS for name in ("step", "model_step")]
        for name in stale:
            (folder / name).unlink(missing_ok=True)

        # block runs
        blocks = simulate("dc", folder, header, netlist, DC_FIGURES)
        blocks.update(simulate("ac", folder, header, netlist, AC_FIGURES))
        phases = simulate("phases", folder, header, netlist, PHASE_FIGURES)
        parameters = model_parameters(blocks, phases)

        # the step on the transistors and on the model at each gain
        steps = {gain: step_at_gain(gain, folder, header, netlist, parameters) for gain in STEP_GAINS}

        # sine through the model alone
        output = run_model("thd_tb", folder, parameters,
                           (f"-Pmodel_thd_tb.SAMPLES={THD_SAMPLES}", f"-Pmodel_thd_tb.WARMUP={THD_WARMUP}"))
        total, parts = thd(read_samples(output, THD_SAMPLES), THD_PERIODS)
    except BenchError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    figures = {
        **step_figures(steps),
        "thd_dbc": total,
        "hd2_dbc": parts[2],
        "hd3_dbc": parts[3],
        **parameter_figures(blocks, parameters),
    }
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
