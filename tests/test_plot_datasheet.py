import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_cm  # noqa: E402
import plot_common  # noqa: E402
import plot_gain  # noqa: E402
import plot_inl  # noqa: E402
import plot_noise  # noqa: E402
import plot_settle  # noqa: E402
import plot_settle_modes  # noqa: E402
import post  # noqa: E402
from post import MeasurementError  # noqa: E402

LN_2000 = math.log(2000)


# run folders

def make_run(tmp_path, name="tt", case="extracted"):
    folder = tmp_path / name
    folder.mkdir(parents=True)
    for file in ("run.sp", "cells.spice"):
        shutil.copy(CASES / case / file, folder / file)
    return folder


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + "".join(f"{name:<18}" for name in names)
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")


def test_extracted_run(tmp_path):
    run = plot_common.read_run(make_run(tmp_path, "ss_cold_temp_125"))
    assert (run.corner, run.process, run.vdd, run.temp) == ("ss_cold", "ss", 2.7, -40)
    assert run.label == "ss_cold (2.7 V, -40 C)"
    assert plot_common.netlist_label([run]) == "extracted OTA and CMFB"


def test_regrouped_run(tmp_path):
    # the project's own extraction (regrouped fingers) counts as extracted, one cell at a time
    folder = make_run(tmp_path, "tt")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("* ota, extracted by Magic", "* ota, extracted by the project"))
    assert plot_common.netlist_label([plot_common.read_run(folder)]) == "extracted OTA and CMFB"
    cells.write_text(cells.read_text().replace("* cmfb, extracted by Magic", "* cmfb"))
    assert plot_common.netlist_label([plot_common.read_run(folder)]) == "extracted OTA, schematic CMFB"


def test_mode_run_corner(tmp_path):
    run = plot_common.read_run(make_run(tmp_path, "ss_cold_cds_1_gain_4.0"))
    assert run.corner == "ss_cold"


def test_schematic_run(tmp_path):
    run = plot_common.read_run(make_run(tmp_path, "tt", "schematic"))
    assert (run.corner, run.vdd, run.temp) == ("tt", 3.3, 27)
    assert plot_common.netlist_label([run]) == "schematic"


def test_mixed_netlists_fail(tmp_path):
    runs = [plot_common.read_run(make_run(tmp_path, "tt", "schematic")),
            plot_common.read_run(make_run(tmp_path, "ff_hot", "extracted"))]
    with pytest.raises(MeasurementError):
        plot_common.netlist_label(runs)


def test_corner_names():
    runs = [plot_common.Run(None, name, "tt", 3.3, 27, ()) for name in ("tt", "ss_hot", "ff_hot")]
    assert plot_common.corner_names(runs) == "tt, ss_hot and ff_hot"
    assert plot_common.corner_names(runs[:1]) == "tt"


@pytest.mark.parametrize("file, text", [
    ("run.sp", ".lib cornerMOShv.lib mos_tt\n"),
    ("run.sp", ""),
    ("cells.spice", "* ota, extracted by Magic\n.subckt ota A B\n.ends\n"),
])
def test_run_without_corner_or_cells_fails(tmp_path, file, text):
    folder = make_run(tmp_path)
    (folder / file).write_text(text)
    with pytest.raises(MeasurementError):
        plot_common.read_run(folder)


@pytest.mark.parametrize("file", ["run.sp", "cells.spice"])
def test_run_missing_file_fails(tmp_path, file):
    folder = make_run(tmp_path)
    (folder / file).unlink()
    with pytest.raises(MeasurementError):
        plot_common.read_run(folder)


def test_run_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plot_common.read_run(tmp_path / "absent")


# settling

STEP = 0.5e-9
WINDOWS = ((746e-9, 1990e-9), (2246e-9, 3490e-9))


def settle_wave(finals, taus, stop=3.5e-6, drift=0.0):
    # a short normal phase 2 first, then one held window for each final value, each from the reset
    time = np.arange(round(stop / STEP) + 1) * STEP
    breaks, levels = [0.0], [0.0]
    for start, end in ((245e-9, 489e-9),) + WINDOWS[:len(finals)]:
        breaks += [start - 0.5e-9, start + 0.5e-9, end - 0.5e-9, end + 0.5e-9]
        levels += [0.0, 1.2, 1.2, 0.0]
    phi2 = np.interp(time, breaks, levels)

    vod = np.zeros_like(time)
    for (start, end), final, tau in zip(WINDOWS, finals, taus):
        inside = (time >= start) & (time <= end)
        elapsed = time[inside] - start
        vod[inside] = final * (1 - np.exp(-elapsed / tau)) + drift * elapsed
    return time, vod, phi2


def write_settle(folder, finals, taus, **options):
    time, vod, phi2 = settle_wave(finals, taus, **options)
    write_table(folder / "settle.dat", {"time": time, "vod": vod, "phi2": phi2})


@pytest.mark.parametrize("taus", [(13.5e-9, 18e-9), (18e-9, 13.5e-9)])
def test_settle_known_time_constants(tmp_path, taus):
    folder = make_run(tmp_path)
    write_settle(folder, (1.2, -1.2), taus)

    results = plot_settle.steps(folder)
    assert [round(final, 6) for final, *_ in results] == [1.2, -1.2]
    for (final, elapsed, error_pct, settle_time), tau in zip(results, taus):
        assert settle_time == pytest.approx(tau * LN_2000, abs=0.3e-9)


def test_settle_error_sign_and_size(tmp_path):
    folder = make_run(tmp_path)
    tau = 15e-9
    write_settle(folder, (1.2, -1.2), (tau, tau))

    (up, elapsed, up_pct, _), (down, _, down_pct, _) = plot_settle.steps(folder)
    at_tau = np.argmin(np.abs(elapsed - tau))
    assert up_pct[at_tau] == pytest.approx(-100 / math.e, rel=1e-3)
    assert down_pct[at_tau] == pytest.approx(100 / math.e, rel=1e-3)
    assert up_pct[0] == pytest.approx(-100, rel=1e-6)


@pytest.mark.parametrize("finals", [(1.1988, -1.2013), (-1.2013, 1.1988)])
def test_settle_final_value_is_the_window_end(tmp_path, finals):
    folder = make_run(tmp_path)
    write_settle(folder, finals, (12e-9, 12e-9))
    assert [final for final, *_ in plot_settle.steps(folder)] == pytest.approx(list(finals), abs=1e-7)


def test_settle_agrees_with_post(tmp_path):
    folder = make_run(tmp_path)
    write_settle(folder, (1.2, -1.2), (14e-9, 16.5e-9))

    figures = post.settle(folder)
    times = {final > 0: settle_time * 1e9 for final, _, _, settle_time in plot_settle.steps(folder)}
    assert times[True] == pytest.approx(figures["settle_up_ns"], abs=0.01)
    assert times[False] == pytest.approx(figures["settle_down_ns"], abs=0.01)


def test_settle_needs_both_polarities(tmp_path):
    folder = make_run(tmp_path)
    write_settle(folder, (1.2, 1.2), (12e-9, 12e-9))
    with pytest.raises(MeasurementError):
        plot_settle.steps(folder)


def test_settle_output_still_moving_fails(tmp_path):
    folder = make_run(tmp_path)
    write_settle(folder, (1.2, -1.2), (12e-9, 12e-9), drift=1e5)
    with pytest.raises(MeasurementError):
        plot_settle.steps(folder)


def test_settle_without_clock_fails(tmp_path):
    folder = make_run(tmp_path)
    time, vod, _ = settle_wave((1.2, -1.2), (12e-9, 12e-9))
    write_table(folder / "settle.dat", {"time": time, "vod": vod, "phi2": np.zeros_like(time)})
    with pytest.raises(MeasurementError):
        plot_settle.steps(folder)


def test_settle_garbled_or_missing_fails(tmp_path):
    folder = make_run(tmp_path)
    with pytest.raises(MeasurementError):
        plot_settle.steps(folder)
    (folder / "settle.dat").write_text(" time vod phi2\n0 0 0\n1e-9 x 1.2\n")
    with pytest.raises(MeasurementError):
        plot_settle.steps(folder)


def test_settle_plot_is_written(tmp_path):
    folder = make_run(tmp_path)
    write_settle(folder, (1.2, -1.2), (12e-9, 14e-9))
    output = tmp_path / "settle.png"
    assert plot_settle.main([str(folder), str(output)]) is None
    assert output.read_bytes()[:4] == b"\x89PNG"
    assert output.stat().st_size < plot_common.MAX_BYTES


def test_settle_command_fails_on_missing_data(tmp_path, capsys):
    folder = make_run(tmp_path)
    code = plot_common.run_main("plot_settle.py", plot_settle.main, [str(folder), str(tmp_path / "x.png")])
    assert code == 1
    assert "settle.dat" in capsys.readouterr().err


# settling in the modes

RIG_PARAMETERS = (".param gain = 2 cds = 0 gain_next = 0 cds_next = -1 t_next = 1\n"
                  ".param gain_later = {gain_next == 0 ? gain : gain_next}\n")


def make_mode_run(tmp_path, name, bench="settle", parameters=""):
    folder = make_run(tmp_path, name)
    with (folder / "run.sp").open("a") as deck:
        deck.write(RIG_PARAMETERS + parameters)
    cells = (folder / "cells.spice").read_text().splitlines(keepends=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + "".join(cells[1:]))
    return folder


def test_modes_read_from_the_deck():
    folder = CASES / "settle_sar_cds"
    assert plot_settle_modes.mode(folder) == (4, 1)
    assert plot_settle_modes.bench_name(folder) == "settle_sar"


def test_modes_rig_default_is_gain_two(tmp_path):
    folder = make_mode_run(tmp_path, "ss_cold")
    assert plot_settle_modes.mode(folder) == (2, 0)


@pytest.mark.parametrize("parameters", [
    ".param gain=3.0\n",
    ".param cds=0.5\n",
])
def test_modes_unknown_mode_fails(tmp_path, parameters):
    folder = make_mode_run(tmp_path, "ss_cold", parameters=parameters)
    with pytest.raises(MeasurementError):
        plot_settle_modes.mode(folder)


def test_modes_deck_without_gain_fails(tmp_path):
    folder = make_run(tmp_path, "ss_cold")
    (folder / "run.sp").write_text("* run at ss, 2.7 V, -40 C\n.param gain = {2}\n.param cds=0\n")
    with pytest.raises(MeasurementError):
        plot_settle_modes.mode(folder)
    (folder / "run.sp").unlink()
    with pytest.raises(MeasurementError):
        plot_settle_modes.mode(folder)


def test_modes_other_bench_fails(tmp_path):
    folder = make_mode_run(tmp_path, "ss_cold", bench="stage")
    with pytest.raises(MeasurementError):
        plot_settle_modes.bench_name(folder)
    (folder / "cells.spice").write_text("* ota, extracted by Magic\n")
    with pytest.raises(MeasurementError):
        plot_settle_modes.bench_name(folder)


def test_modes_known_settling_times(tmp_path):
    folder = make_mode_run(tmp_path, "ss_cold_gain_4.0", "settle_sar", ".param gain=4.0\n")
    write_settle(folder, (1.2, -1.2), (20e-9, 22e-9))

    mode_run = plot_settle_modes.read_mode_run(folder)
    assert (mode_run.gain, mode_run.cds, mode_run.run.corner) == (4, 0, "ss_cold")
    assert mode_run.label == "gain 4, SAR client"
    times = plot_settle_modes.settle_times(mode_run)
    assert times["up"] == pytest.approx(20e-9 * LN_2000, abs=0.3e-9)
    assert times["down"] == pytest.approx(22e-9 * LN_2000, abs=0.3e-9)


def test_modes_garbled_settle_data_fails(tmp_path):
    folder = make_mode_run(tmp_path, "ss_cold_gain_1.0", parameters=".param gain=1.0\n")
    with pytest.raises(MeasurementError):
        plot_settle_modes.read_mode_run(folder)
    (folder / "settle.dat").write_text(" time vod phi2\n0 0 0\n1e-9 0.1\n")
    with pytest.raises(MeasurementError):
        plot_settle_modes.read_mode_run(folder)


def test_modes_plot_is_written(tmp_path):
    folders = []
    for gain, tau in ((1, 9e-9), (2, 14e-9), (4, 18e-9)):
        folder = make_mode_run(tmp_path, f"ss_cold_gain_{gain}.0", parameters=f".param gain={gain}.0\n")
        write_settle(folder, (1.2, -1.2), (tau, tau))
        folders.append(str(folder))
    output = tmp_path / "settle_gains.png"
    assert plot_settle_modes.main([str(output)] + folders) is None
    assert output.read_bytes()[:4] == b"\x89PNG"
    assert output.stat().st_size < plot_common.MAX_BYTES


def test_modes_runs_at_two_corners_fail(tmp_path, capsys):
    folders = []
    for name in ("ss_cold_gain_4.0", "tt_gain_4.0"):
        folder = make_mode_run(tmp_path, name, parameters=".param gain=4.0\n")
        write_settle(folder, (1.2, -1.2), (15e-9, 15e-9))
        folders.append(str(folder))
    code = plot_common.run_main("plot_settle_modes.py", plot_settle_modes.main,
                                [str(tmp_path / "x.png")] + folders)
    assert code == 1
    assert "more than one corner" in capsys.readouterr().err


# endpoint INL

LEVELS = np.linspace(-0.6, 0.6, 17)


def write_inl(folder, vid, vod):
    write_table(folder / "inl.dat", {"vid": vid, "vod": vod})


@pytest.mark.parametrize("bow", [1.2e-3, -1.2e-3])
def test_inl_known_bow(tmp_path, bow):
    # zero at both ends, so the endpoint line is 2 vid and the centre is off by the bow
    folder = make_run(tmp_path)
    write_inl(folder, LEVELS, 2 * LEVELS + bow * (1 - (LEVELS / 0.6) ** 2))

    vid, inl_pct = plot_inl.endpoint_inl(folder)
    assert inl_pct[8] == pytest.approx(bow / 2.4 * 100, rel=1e-6)
    assert inl_pct[0] == pytest.approx(0, abs=1e-12)
    assert inl_pct[-1] == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(inl_pct)) == pytest.approx(post.inl(folder)["inl_pct"], rel=1e-9)


def test_inl_ignores_gain_and_offset(tmp_path):
    folder = make_run(tmp_path)
    write_inl(folder, LEVELS, 2.004 * LEVELS + 0.003)
    _, inl_pct = plot_inl.endpoint_inl(folder)
    assert np.max(np.abs(inl_pct)) < 1e-9


def test_inl_rows_in_any_order(tmp_path):
    folder = make_run(tmp_path)
    vod = 2 * LEVELS + 1e-3 * np.sin(np.pi * LEVELS / 0.6)
    write_inl(folder, LEVELS[::-1], vod[::-1])

    vid, inl_pct = plot_inl.endpoint_inl(folder)
    assert np.all(np.diff(vid) > 0)
    assert inl_pct[4] == pytest.approx(-1e-3 / 2.4 * 100, rel=1e-6)
    assert inl_pct[12] == pytest.approx(1e-3 / 2.4 * 100, rel=1e-6)


def test_inl_duplicate_levels_fail(tmp_path):
    folder = make_run(tmp_path)
    vid = LEVELS.copy()
    vid[3] = vid[4]
    write_inl(folder, vid, 2 * vid)
    with pytest.raises(MeasurementError):
        plot_inl.endpoint_inl(folder)


def test_inl_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plot_inl.endpoint_inl(CASES / "inl_garbled")
    with pytest.raises(MeasurementError):
        plot_inl.endpoint_inl(make_run(tmp_path))


def test_inl_plot_is_written(tmp_path):
    first, second = make_run(tmp_path, "tt"), make_run(tmp_path, "ff_hot")
    write_inl(first, LEVELS, 2 * LEVELS + 1e-4 * LEVELS**2)
    write_inl(second, LEVELS, 2 * LEVELS - 1e-4 * LEVELS**2)
    output = tmp_path / "inl.png"
    plot_inl.main([str(output), str(first), str(second)])
    assert output.read_bytes()[:4] == b"\x89PNG"


# gain against output level

def write_gain(folder, target, gain, vod=None):
    gain = np.asarray(gain, dtype=complex)
    write_table(folder / "gain_sweep.dat", {
        "target": target, "vod": target if vod is None else vod,
        "gain_re": gain.real, "gain_im": gain.imag})


def test_gain_reading(tmp_path):
    folder = make_run(tmp_path)
    target = np.array([-1.2, 0.0, 1.2])
    write_gain(folder, target, [-2000, 3000 + 4000j, -1000 + 0j])

    vod, gain_db = plot_gain.gain_sweep(folder)
    assert gain_db == pytest.approx([66.0206, 73.9794, 60.0], abs=1e-4)


@pytest.mark.parametrize("gains, expected", [
    ([-1000, -4000, -2000], (-1.2, 60.0)),
    ([-2000, -4000, -1000], (1.2, 60.0)),
])
def test_gain_lowest_in_both_orders(tmp_path, gains, expected):
    folder = make_run(tmp_path)
    write_gain(folder, np.array([-1.2, 0.0, 1.2]), gains)
    level, worst = plot_gain.lowest(*plot_gain.gain_sweep(folder))
    assert (level, round(worst, 4)) == expected


def test_gain_rows_in_any_order(tmp_path):
    folder = make_run(tmp_path)
    write_gain(folder, np.array([1.2, 0.0, -1.2]), [-1000, -4000, -2000])
    vod, gain_db = plot_gain.gain_sweep(folder)
    assert list(vod) == [-1.2, 0.0, 1.2]
    assert gain_db[0] == pytest.approx(20 * math.log10(2000))


def test_gain_output_off_its_level_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plot_gain.gain_sweep(CASES / "gain_missed")


def test_gain_of_zero_fails(tmp_path):
    folder = make_run(tmp_path)
    write_gain(folder, np.array([-1.2, 0.0, 1.2]), [-2000, 0, -2000])
    with pytest.raises(MeasurementError):
        plot_gain.gain_sweep(folder)


def test_gain_missing_column_or_file_fails(tmp_path):
    folder = make_run(tmp_path)
    with pytest.raises(MeasurementError):
        plot_gain.gain_sweep(folder)
    write_table(folder / "gain_sweep.dat", {"target": [0, 1, 2], "vod": [0, 1, 2], "gain_re": [1, 1, 1]})
    with pytest.raises(MeasurementError):
        plot_gain.gain_sweep(folder)


def test_gain_plot_is_written(tmp_path):
    folder = make_run(tmp_path)
    target = np.linspace(-1.2, 1.2, 25)
    write_gain(folder, target, -6000 * (1 - 0.2 * target**2))
    output = tmp_path / "gain.png"
    plot_gain.main([str(output), str(folder)])
    assert output.read_bytes()[:4] == b"\x89PNG"


# output common mode

def write_cm(folder, stop=2.3e-6, clock=True):
    time = np.arange(round(stop / STEP) + 1) * STEP
    phase = np.mod(time - 245e-9, 500e-9)
    phi2 = np.where(time < 245e-9, 0.0, np.interp(phase, [0, 1e-9, 244e-9, 245e-9, 500e-9], [0, 1.2, 1.2, 0, 0]))
    phi1 = 1.2 - phi2
    if not clock:
        phi2 = np.zeros_like(time)
    # 1 mV for every microsecond, so a reading in mV gives its own time in us
    write_table(folder / "cm_wave.dat", {"time": time, "voc": 1e3 * time, "vod": 0 * time,
                                         "phi1": phi1, "phi2": phi2})


def test_cm_read_200_ns_after_phase2_rises(tmp_path):
    folder = make_run(tmp_path)
    write_cm(folder)
    wave = plot_cm.common_mode(folder)

    # the rise at 2.2455 us has its SAR instant past the end of the data
    expected = np.array([445.5e-9, 945.5e-9, 1445.5e-9, 1945.5e-9])
    assert wave["instants"] == pytest.approx(expected, abs=0.01e-9)
    assert wave["sampled_mv"] == pytest.approx(expected * 1e6, abs=1e-5)
    assert wave["voc_mv"][-1] == pytest.approx(2.3)


def test_cm_without_clock_fails(tmp_path):
    folder = make_run(tmp_path)
    write_cm(folder, clock=False)
    with pytest.raises(MeasurementError):
        plot_cm.common_mode(folder)


def test_cm_garbled_or_missing_fails(tmp_path):
    folder = make_run(tmp_path)
    with pytest.raises(MeasurementError):
        plot_cm.common_mode(folder)
    (folder / "cm_wave.dat").write_text(" time voc vod phi1 phi2\n0 1e-3 0 1.2 0\n1e-9 1e-3 0 1.2\n")
    with pytest.raises(MeasurementError):
        plot_cm.common_mode(folder)


def test_cm_plot_is_written(tmp_path):
    folder = make_run(tmp_path)
    write_cm(folder)
    output = tmp_path / "cm.png"
    plot_cm.main([str(output), str(folder)])
    assert output.read_bytes()[:4] == b"\x89PNG"


# noise parts

def test_noise_parts():
    values = plot_noise.noise_parts(CASES / "noise_good")
    assert values == {"vn_phase1_uv": 300.0, "vn_phase2_uv": 400.0, "vn_uvrms": 500.0}


@pytest.mark.parametrize("case", ["noise_missing", "noise_twice", "noise_sum", "noise_nan"])
def test_noise_bad_log_fails(case):
    with pytest.raises(MeasurementError):
        plot_noise.noise_parts(CASES / case)


def test_noise_garbled_or_missing_fails(tmp_path):
    folder = make_run(tmp_path)
    with pytest.raises(MeasurementError):
        plot_noise.noise_parts(folder)
    text = (CASES / "noise_good" / "run.log").read_text().replace("4.0000000000e+02", "4.0e+0x")
    (folder / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        plot_noise.noise_parts(folder)


def test_noise_plot_is_written(tmp_path):
    output = tmp_path / "noise.png"
    plot_noise.main([str(output), str(CASES / "noise_good"), str(CASES / "noise_good")])
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_noise_command_fails_on_a_bad_log(tmp_path, capsys):
    code = plot_common.run_main("plot_noise.py", plot_noise.main,
                                [str(tmp_path / "noise.png"), str(CASES / "noise_sum")])
    assert code == 1
    assert "root sum square" in capsys.readouterr().err
