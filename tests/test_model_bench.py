import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# simulator output

# block runs of the tt corner with the modes (offset_mid, ca_f); phases.sp has not changed since
DC_LOG = "dc_modes.log"
AC_LOG = "ac_modes.log"


def test_block_figures_of_the_tt_run():
    dc = model_bench.read_figures(case(DC_LOG), model_bench.DC_FIGURES, "dc.sp")
    ac = model_bench.read_figures(case(AC_LOG), model_bench.AC_FIGURES, "ac.sp")
    phases = model_bench.read_figures(case("phases.log"), model_bench.PHASE_FIGURES, "phases.sp")
    assert dc["slew_neg"] == pytest.approx(-7.70027e-05)
    assert dc["input_high"] == pytest.approx(-0.000225911)
    assert dc["offset_mid"] == pytest.approx(1.86402e-11)
    assert ac["gain_high_db"] == pytest.approx(72.6920)
    assert ac["cfeed_f"] == pytest.approx(1.002176e-12, rel=1e-6)
    assert ac["ca_f"] == pytest.approx(7.515427e-13)
    assert phases["hold_p1_rise"] == pytest.approx(1.35586e-07)


@pytest.mark.parametrize("name, names, message", [
    ("ac_failed.log", model_bench.AC_FIGURES, "failed"),
    ("dc_garbled.log", model_bench.DC_FIGURES, "voc_offset"),
    ("phases_missing.log", model_bench.PHASE_FIGURES, "hold_p2_rise"),
    ("phases_twice.log", model_bench.PHASE_FIGURES, "hold_p1_rise"),
    ("dc_no_op.log", model_bench.DC_FIGURES, "did not converge"),
])
def test_bad_simulator_output_raises(name, names, message):
    with pytest.raises(BenchError, match=message):
        model_bench.read_figures(case(name), names, name)


def test_error_line_raises():
    text = case(DC_LOG) + "Error: vector xmid.outp not found\n"
    with pytest.raises(BenchError, match="Error"):
        model_bench.read_figures(text, model_bench.DC_FIGURES, "dc.sp")


# waveforms and picking

def write_wave(path, time, vod, voc, phi2):
    lines = [" time vod voc phi2"]
    lines += [f" {t:.10e} {a:.10e} {b:.10e} {c:.10e}" for t, a, b, c in zip(time, vod, voc, phi2)]
    Path(path).write_text("\n".join(lines) + "\n")


def step_wave(edges, stop=960e-9, fall=None, step=0.5e-9, level=1.2):
    # phi2 rises at each edge over 1 ns; vod is a ramp of 1 V/us, so every instant has its own value
    time = np.arange(0, stop + step / 2, step)
    breaks, levels = [0.0], [0.0]
    for edge in edges:
        breaks += [edge - 0.5e-9, edge + 0.5e-9]
        levels += [0.0, level]
        if fall is not None:
            breaks += [fall - 0.5e-9, fall + 0.5e-9]
            levels += [level, 0.0]
    phi2 = np.interp(time, breaks + [stop], levels + [levels[-1]])
    return {"time": time, "vod": time * 1e6, "voc": 1.2 + time * 1e3, "phi2": phi2}


def test_pick_200ns_after_the_chosen_edge(tmp_path):
    wave = step_wave([245.5e-9, 745.5e-9])
    write_wave(tmp_path / "step.dat", **wave)
    read = model_bench.read_wave(tmp_path / "step.dat")

    late = model_bench.pick(read, 745.5e-9)
    assert late["instant"] == pytest.approx(945.5e-9, abs=1e-12)
    assert late["vod"] == pytest.approx(0.9455, abs=1e-6)
    assert late["voc"] == pytest.approx(1.2 + 945.5e-6, abs=1e-9)

    # the other edge of the same data gives its own instant
    early = model_bench.pick(read, 245.5e-9)
    assert early["vod"] == pytest.approx(0.4455, abs=1e-6)


def test_pick_falling_edge_fails():
    wave = step_wave([745.5e-9])
    wave["phi2"] = 1.2 - wave["phi2"]
    with pytest.raises(BenchError, match="no rising"):
        model_bench.pick(wave, 745.5e-9)


def test_pick_phase_ending_before_the_instant_fails():
    with pytest.raises(BenchError, match="falls"):
        model_bench.pick(step_wave([745.5e-9], fall=900e-9), 745.5e-9)


def test_pick_data_ending_early_fails():
    with pytest.raises(BenchError, match="ends"):
        model_bench.pick(step_wave([745.5e-9], stop=940e-9), 745.5e-9)


def test_pick_flat_clock_fails():
    wave = step_wave([745.5e-9])
    wave["phi2"] = np.zeros_like(wave["phi2"])
    with pytest.raises(BenchError, match="never"):
        model_bench.pick(wave, 745.5e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vod voc\n 0 1 2\n 1 1 2\n", "phi2"),
    (" time vod voc phi2\n 0 1 2 0\n 1 1 x 0\n", "not a number"),
    (" time vod voc phi2\n 0 1 2 0\n 1 1 2\n", "fields"),
    (" time vod voc phi2\n 1 1 2 0\n 0 1 2 0\n", "increase"),
])
def test_garbled_wave_raises(tmp_path, text, message):
    (tmp_path / "step.dat").write_text(text)
    with pytest.raises(BenchError, match=message):
        model_bench.read_wave(tmp_path / "step.dat")


def test_missing_wave_raises(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.read_wave(tmp_path / "step.dat")


# THD

def sine_record(harmonics_dbc, periods=4, count=80, amplitude=1.2):
    n = np.arange(count)
    samples = amplitude * np.sin(2 * np.pi * periods * n / count + 0.3) + 0.01
    for harmonic, dbc in harmonics_dbc.items():
        samples += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * harmonic * periods * n / count + 0.7 * harmonic)
    return samples


@pytest.mark.parametrize("harmonics", [{2: -80.0, 3: -74.0}, {2: -74.0, 3: -80.0}, {3: -90.0, 7: -85.0}])
def test_thd_of_known_harmonics(harmonics):
    total, parts = model_bench.thd(sine_record(harmonics), 4)
    expected = 10 * math.log10(sum(10 ** (dbc / 10) for dbc in harmonics.values()))
    assert total == pytest.approx(expected, abs=0.01)
    for harmonic, dbc in harmonics.items():
        assert parts[harmonic] == pytest.approx(dbc, abs=0.01)


def test_thd_record_that_cannot_separate_harmonics_fails():
    with pytest.raises(BenchError, match="cannot separate"):
        model_bench.thd(sine_record({3: -80.0}, periods=4, count=20), 4)


def test_samples_of_the_model_run():
    text = "VCD info\n" + "".join(f"sample {index} {0.1 * index:.9e}\n" for index in range(5))
    assert model_bench.read_samples(text, 5) == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])


@pytest.mark.parametrize("text", [
    "".join(f"sample {index} 1.0\n" for index in range(4)),
    "".join(f"sample {index} 1.0\n" for index in (0, 1, 2, 2, 4)),
    "".join(f"sample {index} 1.0\n" for index in range(4)) + "sample 4 nan\n",
    "".join(f"sample {index} 1.0\n" for index in range(4)) + "sample 4 1.0e+0x\n",
    "".join(f"sample {index} 1.0\n" for index in range(4)) + "sample four 1.0\n",
])
def test_garbled_samples_raise(text):
    with pytest.raises(BenchError):
        model_bench.read_samples(text, 5)


# parameters

def tt_figures():
    blocks = model_bench.read_figures(case(DC_LOG), model_bench.DC_FIGURES, "dc.sp")
    blocks.update(model_bench.read_figures(case(AC_LOG), model_bench.AC_FIGURES, "ac.sp"))
    phases = model_bench.read_figures(case("phases.log"), model_bench.PHASE_FIGURES, "phases.sp")
    return blocks, phases


def test_parameters_from_the_block_runs():
    blocks, phases = tt_figures()
    parameters = model_bench.model_parameters(blocks, phases)
    feedback = blocks["cfeed_f"] + ((blocks["cfeed_high_f"] + blocks["cfeed_low_f"]) / 2 - blocks["cfeed_f"]) / 3
    assert blocks["cfeed_high_f"] > blocks["cfeed_f"]
    assert parameters["CF_F"] == pytest.approx(feedback, rel=1e-12)
    assert parameters["CP_F"] == pytest.approx(blocks["cx_f"] + blocks["cgate_f"] - blocks["cs_f"] - feedback)
    assert parameters["HOLD_HIGH_V"] == pytest.approx(0.000225911)
    assert parameters["HOLD_LOW_V"] == pytest.approx(-0.000225911)
    assert parameters["SLEW_A"] == pytest.approx(7.70027e-05)
    assert parameters["P1_FALL_NS"] == pytest.approx(22.3479 - 20.5011)
    assert parameters["P2_RISE_NS"] == pytest.approx(28.7482 - 25.5012)
    assert parameters["HOLD_ON_NS"] == pytest.approx(101.882 - 100.501)
    assert parameters["GAP_12_NS"] == pytest.approx(108.260 - 101.882)
    assert parameters["GAP_21_NS"] == pytest.approx(135.586 - 132.628)
    assert parameters["R_MUX_OHM"] == pytest.approx(114.19)

    figures = model_bench.parameter_figures(blocks, parameters)
    assert figures["gm_ms"] == pytest.approx(2 * math.pi * blocks["gbw_hz"] * blocks["cload_f"] * 1e3)
    assert figures["ratio"] == pytest.approx(blocks["cs_f"] / feedback)


def test_group_capacitances_and_offset():
    blocks, phases = tt_figures()
    blocks.update(cf_f=1.0e-12, ca_f=0.76e-12, offset_mid=50e-6, vod_mid=6e-3, gain_db=80.0)
    parameters = model_bench.model_parameters(blocks, phases)
    # group A alone at a gain of four, group B the rest of the gain-two feedback
    assert parameters["CA_F"] == pytest.approx(0.76e-12, rel=1e-12)
    assert parameters["CB_F"] == pytest.approx(0.24e-12, rel=1e-9)
    # XP less XN at the unity-feedback output, plus the input that holds that output (1/10000)
    assert parameters["INPUT_OFFSET_V"] == pytest.approx(50.6e-6, rel=1e-9)
    blocks["offset_mid"] = -50e-6
    assert model_bench.model_parameters(blocks, phases)["INPUT_OFFSET_V"] == pytest.approx(-49.4e-6, rel=1e-9)

    figures = model_bench.parameter_figures(blocks, parameters)
    assert figures["ca_pf"] == pytest.approx(0.76)
    assert figures["cb_pf"] == pytest.approx(0.24)
    assert figures["vos_uv"] == pytest.approx(50.6)
    assert figures["cown_ff"] == pytest.approx((parameters["CF_F"] - 1.0e-12) * 1e15)


def test_slew_current_is_the_mean_of_both_directions():
    blocks, phases = tt_figures()
    blocks["slew_pos"], blocks["slew_neg"] = 50e-6, -70e-6
    assert model_bench.model_parameters(blocks, phases)["SLEW_A"] == pytest.approx(60e-6)
    blocks["slew_pos"], blocks["slew_neg"] = 70e-6, -50e-6
    assert model_bench.model_parameters(blocks, phases)["SLEW_A"] == pytest.approx(60e-6)


@pytest.mark.parametrize("name, value, message", [
    ("vod_high", 1.1, "missed"),
    ("vod_mid", 0.05, "missed"),
    ("cs_f", -1e-12, "not positive"),
    ("ca_f", 1.1e-12, "CB_F"),
    ("ca_f", -1e-13, "CA_F"),
    ("cfeed_f", 4e-12, "CP_F"),
])
def test_impossible_block_figures_fail(name, value, message):
    blocks, phases = tt_figures()
    blocks[name] = value
    with pytest.raises(BenchError, match=message):
        model_bench.model_parameters(blocks, phases)


def test_phase_delays_keep_their_order():
    blocks, phases = tt_figures()
    phases["p2_rise"], phases["phi2_rise"] = phases["phi2_rise"], phases["p2_rise"]
    with pytest.raises(BenchError, match="P2_RISE_NS"):
        model_bench.model_parameters(blocks, phases)


@pytest.mark.parametrize("high_db, low_db, high_v, low_v", [
    (54.0, 60.0, 0.9e-3, -0.8e-3),
    (60.0, 54.0, 0.8e-3, -0.9e-3),
])
def test_gain_curve_meets_the_open_loop_figures(high_db, low_db, high_v, low_v):
    parameters = {"GAIN_DB": 66.0, "GAIN_HIGH_DB": high_db, "GAIN_LOW_DB": low_db, "SWING_V": 1.2,
                  "HOLD_HIGH_V": high_v, "HOLD_LOW_V": low_v}
    delta = 1e-4
    for vod, gain_db in ((1.2, high_db), (-1.2, low_db), (0.0, 66.0)):
        slope = (model_bench.hold_input(parameters, vod + delta)
                 - model_bench.hold_input(parameters, vod - delta)) / (2 * delta)
        assert slope == pytest.approx(10 ** (-gain_db / 20), rel=1e-6)
        assert model_bench.inverse_gain(parameters, vod) == pytest.approx(10 ** (-gain_db / 20), rel=1e-9)
    assert model_bench.hold_input(parameters, 1.2) == pytest.approx(high_v, rel=1e-9)
    assert model_bench.hold_input(parameters, -1.2) == pytest.approx(low_v, rel=1e-9)
    assert model_bench.hold_input(parameters, 0.0) == 0.0


def test_gain_curve_with_a_pole_inside_the_swing_fails():
    blocks, phases = tt_figures()
    blocks["input_high"], blocks["input_low"] = -2e-5, 2e-5
    with pytest.raises(BenchError, match="pole"):
        model_bench.model_parameters(blocks, phases)


# decks

def test_deck_takes_cells_from_the_netlist(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "part.inc").write_text(".include $ROOT/circuit/ota.spice\nr1 a 0 1k\n")
    text = (".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $ROOT/circuit/anafold.spice\n"
            ".include $ROOT/circuit/sampler.spice\n.include $ROOT/bench/part.inc\n")
    deck = model_bench.fill_deck(text, "/h/header.spice", "/n/cells.spice", tmp_path)
    assert deck.splitlines() == [
        ".include /h/header.spice",
        ".include /n/cells.spice",
        f".include {tmp_path}/circuit/anafold.spice",
        "r1 a 0 1k",
    ]


def test_deck_parameter_goes_ahead_of_the_end():
    text = "title\n.param gain = 2\nr1 a 0 {gain}\n.control\nrun\n.endc\n.end\n"
    assert model_bench.set_parameters(text, {"gain": 4}).splitlines() == [
        "title", ".param gain = 2", "r1 a 0 {gain}", ".control", "run", ".endc", ".param gain = 4", ".end"]
    assert model_bench.set_parameters(text, {}) == text


@pytest.mark.parametrize("text, values, message", [
    ("title\nr1 a 0 1k\n", {"gain": 4}, "no .end"),
    ("title\nr1 a 0 1k\n.endc\n", {"gain": 4}, "no .end"),
    ("title\n.end\n", {"gain": "4"}, "not a finite number"),
    ("title\n.end\n", {"gain": float("nan")}, "not a finite number"),
    ("title\n.end\n", {"gain 4": 1}, "not a deck parameter name"),
])
def test_bad_deck_parameters_fail(text, values, message):
    with pytest.raises(BenchError, match=message):
        model_bench.set_parameters(text, values)


def test_ngspice_takes_the_last_parameter(tmp_path):
    # rig.inc defines gain, and values derived from it, ahead of the line that the bench adds
    text = (".param gain = 2 gain_next = 0\n.param later = {gain_next == 0 ? gain : gain_next}\n"
            "v1 a 0 {1.2 + 1.2/gain}\nv2 b 0 {later}\nr1 a 0 1k\nr2 b 0 1k\n"
            ".control\nop\necho \"vref = $&v(a)\"\necho \"later = $&v(b)\"\n.endc\n.end\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("deck parameter\n" + model_bench.set_parameters(text, {"gain": 4}))
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    figures = model_bench.read_figures(output, ("vref", "later"), "deck.sp")
    assert figures == {"vref": pytest.approx(1.5), "later": pytest.approx(4.0)}


def test_deck_with_an_unknown_variable_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown"):
        model_bench.fill_deck(".include $HOME/x.spice\n", "h", "n", tmp_path)


def test_step_deck_has_the_settle_stimulus():
    def sources(path):
        text = path.read_text().replace("\n+", "")
        return sorted(line for line in text.splitlines() if line.split()[:1]
                      and line.split()[0] in ("vinp", "vinn", "vphi1", "vphi2"))
    assert sources(ROOT / "bench" / "model" / "step.sp") == sources(ROOT / "bench" / "settle.sp")


# the whole command

def fake_tool(folder, name, body):
    path = Path(folder) / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tools


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "must be set" in capsys.readouterr().err


def test_main_fails_when_ngspice_fails(signoff_env, capsys):
    fake_tool(signoff_env, "ngspice", "echo 'Error: no convergence'; exit 1")
    assert model_bench.main() == 1
    assert "exited with 1" in capsys.readouterr().err


def test_main_fails_on_garbled_ngspice_output(signoff_env, capsys):
    fake_tool(signoff_env, "ngspice", "echo 'gain_db = 7.5e+0x'; exit 0")
    assert model_bench.main() == 1
    assert "no value" in capsys.readouterr().err


def test_main_fails_when_icarus_fails(signoff_env, tmp_path, capsys):
    write_wave(tmp_path / "step.dat", **step_wave([245.5e-9, 745.5e-9]))
    logs = {"dc.sp": CASES / DC_LOG, "ac.sp": CASES / AC_LOG, "phases.sp": CASES / "phases.log"}
    body = "\n".join(f'[ "$2" = "{deck}" ] && cat {log} && exit 0' for deck, log in logs.items())
    fake_tool(signoff_env, "ngspice", f'{body}\ncp {tmp_path / "step.dat"} step.dat')
    fake_tool(signoff_env, "iverilog", "exit 2")
    assert model_bench.main() == 1
    assert "iverilog exited with 2" in capsys.readouterr().err


def test_main_names_the_gain_of_a_bad_step(signoff_env, tmp_path, capsys):
    # the transistor step at a gain of two has no phase-2 edge where the bench reads it
    write_wave(tmp_path / "step.dat", **step_wave([245.5e-9]))
    logs = {"dc.sp": CASES / DC_LOG, "ac.sp": CASES / AC_LOG, "phases.sp": CASES / "phases.log"}
    body = "\n".join(f'[ "$2" = "{deck}" ] && cat {log} && exit 0' for deck, log in logs.items())
    fake_tool(signoff_env, "ngspice", f'{body}\ncp {tmp_path / "step.dat"} step.dat')
    assert model_bench.main() == 1
    assert "step at a gain of 2: no rising phi2 edge" in capsys.readouterr().err


def test_step_figures_of_each_gain():
    steps = {
        2: ({"vod": 1.1990, "voc": 1.204}, {"vod": 1.1995, "voc": 1.201}),
        1: ({"vod": 1.1997, "voc": 1.203}, {"vod": 1.1996, "voc": 1.202}),
        4: ({"vod": -1.1980, "voc": 1.205}, {"vod": -1.1968, "voc": 1.200}),
    }
    figures = model_bench.step_figures(steps)
    assert figures["vod_error_mv"] == pytest.approx(0.5)
    assert figures["vod_model_v"] == 1.1995
    assert figures["vod_transistor_v"] == 1.1990
    assert figures["voc_transistor_v"] == 1.204
    assert figures["vod_error_gain1_mv"] == pytest.approx(0.1)
    assert figures["vod_transistor_gain1_v"] == 1.1997
    assert figures["vod_error_gain4_mv"] == pytest.approx(1.2)
    assert figures["voc_model_gain4_v"] == 1.200
    assert len(figures) == 15


# the model itself, in Icarus

def test_model_settles_to_its_charge_equations(tmp_path):
    blocks, phases = tt_figures()
    parameters = model_bench.model_parameters(blocks, phases)
    model_bench.run_model("step_tb", tmp_path, parameters)
    model = model_bench.pick(model_bench.read_wave(tmp_path / "model_step.dat"), model_bench.STEP_EDGE)

    # vod = (Cs/Cf) vid - (C_X/Cf) hold(vod), solved by iteration
    cs, cf, cp = parameters["CS_F"], parameters["CF_F"], parameters["CP_F"]
    vod = 1.2
    for _ in range(20):
        vod = cs / cf * 0.6 - (cs + cf + cp) / cf * model_bench.hold_input(parameters, vod)
    assert model["vod"] == pytest.approx(vod, abs=2e-6)
    assert model["voc"] == pytest.approx(1.2 + parameters["CM_OFFSET_V"], abs=1e-6)


def test_model_test_path_reads_each_output_on_the_pin(tmp_path):
    blocks, phases = tt_figures()
    parameters = model_bench.model_parameters(blocks, phases)
    output = model_bench.run_model("testpath_tb", tmp_path, parameters, testbench_folder=CASES)
    readings = {line.split()[1]: [float(value) for value in line.split()[2:]]
                for line in output.splitlines() if line.startswith("reading")}

    # CFG 10 held: OUTP near VCMO + 0.6 V and OUTN near VCMO - 0.6 V, each read through
    # the held output resistance, the mux gate and the 1 Mohm of the pin
    cs, cf, cp = parameters["CS_F"], parameters["CF_F"], parameters["CP_F"]
    vod = 1.2
    for _ in range(20):
        vod = cs / cf * 0.6 - (cs + cf + cp) / cf * model_bench.hold_input(parameters, vod)
    voc = 1.2 + parameters["CM_OFFSET_V"]
    path = parameters["R_HELD_OHM"] + parameters["R_MUX_OHM"]
    for name, level, own, other in (("outp", voc + vod / 2, 1, 2), ("outn", voc - vod / 2, 2, 1)):
        tout, *outputs = readings[name]
        current = level / (path + 1e6)
        assert tout == pytest.approx(level * 1e6 / (path + 1e6), abs=20e-6)
        assert outputs[own - 1] == pytest.approx(level - parameters["R_HELD_OHM"] * current, abs=20e-6)
        other_level = voc - vod / 2 if name == "outp" else voc + vod / 2
        assert outputs[other - 1] == pytest.approx(other_level - parameters["R_CROSS_OHM"] * current, abs=20e-6)

    # HOLD released: the stage samples the reference again and the pin floats
    _, outp, outn = readings["free"]
    assert outp - outn == pytest.approx(vod, abs=20e-6)


# the modes in Icarus: the settled output of each gain, and the offset with and without CDS

def settled_vod(parameters, gain, vid, cds=False):
    # charge on XP from phase 1 against phase 2, the OTA at rest, groups as in the README's table
    ca, cb, cc = parameters["CA_F"], parameters["CB_F"], parameters["CS_F"]
    own = parameters["CF_F"] - ca - cb
    cx = ca + cb + cc + own + parameters["CP_F"]
    sampled = {2: cc, 4: ca + cb + cc, 1: ca + cb + cc}[gain]
    feedback = own + {2: ca + cb, 4: ca, 1: ca + cb + cc}[gain]
    offset = parameters.get("INPUT_OFFSET_V", 0.0)

    # with CDS the top plates follow the output, which the OTA holds at its offset
    top = 0.0
    if cds:
        for _ in range(50):
            top = offset - model_bench.hold_input(parameters, top)
    charge_x = (cx - own) * top - sampled * vid
    vod = 0.0
    for _ in range(50):
        vod = (cx * (offset - model_bench.hold_input(parameters, vod)) - charge_x) / feedback
    return vod


def run_modes(tmp_path, parameters, samples=4, **values):
    options = [f"-Pmodel_modes_tb.{name}={value}" for name, value in values.items()]
    options.append(f"-Pmodel_modes_tb.SAMPLES={samples}")
    output = model_bench.run_model("modes_tb", tmp_path, parameters, options, testbench_folder=CASES)
    return model_bench.read_samples(output, samples)


@pytest.mark.parametrize("pins, gain", [(0, 2), (1, 4), (2, 1), (3, 2)])
def test_model_gains_follow_their_groups(tmp_path, pins, gain):
    blocks, phases = tt_figures()
    parameters = model_bench.model_parameters(blocks, phases)
    vid = -1.2 / gain
    samples = run_modes(tmp_path, parameters, GAIN_PINS=pins, VID=vid)
    assert samples == pytest.approx(settled_vod(parameters, gain, vid), abs=5e-6)
    assert samples[-1] == pytest.approx(-1.2, abs=2e-3)


@pytest.mark.parametrize("pins, gain", [(0, 2), (1, 4), (2, 1)])
def test_model_offset_cancels_with_cds(tmp_path, pins, gain):
    blocks, phases = tt_figures()
    parameters = {**model_bench.model_parameters(blocks, phases), "INPUT_OFFSET_V": 2e-3}
    # inputs at VCMO through CFG 01
    plain = run_modes(tmp_path, parameters, GAIN_PINS=pins, CFG_PINS=1)
    cancelled = run_modes(tmp_path, parameters, GAIN_PINS=pins, CFG_PINS=1, CDS_PIN=1)
    assert plain == pytest.approx(settled_vod(parameters, gain, 0.0), abs=1e-7)
    assert cancelled[1:] == pytest.approx(settled_vod(parameters, gain, 0.0, cds=True), abs=1e-8)

    # the noise gain times the offset without CDS, about Vos / A with it
    noise_gain = (parameters["CS_F"] + parameters["CF_F"] + parameters["CP_F"]) / (
        parameters["CF_F"] - parameters["CB_F"] * (gain == 4) + parameters["CS_F"] * (gain == 1))
    assert plain[-1] == pytest.approx(noise_gain * 2e-3, rel=2e-3)
    assert abs(cancelled[-1]) < 2e-6


def test_model_mode_is_taken_for_whole_cycles(tmp_path):
    blocks, phases = tt_figures()
    parameters = model_bench.model_parameters(blocks, phases)
    # GAIN 00 to 01 100 ns into the phase 2 of sample 1, with +0.3 V in: that sample stays at
    # a gain of two and the next is at four
    samples = run_modes(tmp_path, parameters, GAIN_PINS=0, NEXT_GAIN=1, CHANGE=1, VID=0.3)
    two, four = settled_vod(parameters, 2, 0.3), settled_vod(parameters, 4, 0.3)
    assert samples == pytest.approx([two, two, four, four], abs=5e-6)
