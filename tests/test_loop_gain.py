"""The double-injection combination of the loop benches, on loops whose gain is known.

Each loop is an amplifier of gain A(s) = a0/(1 + s/w0) from the forward node X, through a
return resistance Rr, back to X, which a forward impedance Zf (C in parallel with R) loads.
Its true loop gain is T = A Zf/(Zf + Rr). The deck breaks the loop at X as the loop benches
break theirs, runs the voltage and the current injection, and combines them with the
loopgain function of bench/loop_gain.inc, which every loop bench includes.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "bench" / "loop_gain.inc"

# every deck that reads a loop gain, with the number of loops it combines
LOOP_DECKS = {"bench/ota_loop.sp": 1, "bench/cm_loop.sp": 2, "bench/mode_loop.sp": 1, "bench/model/ac.sp": 2}

# (a0, pole Hz, return ohm, forward F, forward ohm or None)
LIGHT = (1000.0, 100e3, 1e3, 1e-12, None)
# the return resistance comparable with the forward impedance near the crossover, and a
# resistive forward load that takes 20% off the gain at DC
HEAVY = (1000.0, 100e3, 10e3, 1e-12, 40e3)


def true_loop(f, a0, pole, r_return, c_forward, r_forward):
    s = 2j * np.pi * np.asarray(f)
    a = a0 / (1 + s / (2 * np.pi * pole))
    y_forward = s * c_forward + (0 if r_forward is None else 1 / r_forward)
    z_forward = 1 / y_forward
    return a * z_forward / (z_forward + r_return)


def true_margin(loop):
    crossover = brentq(lambda f: abs(true_loop(f, *loop)) - 1, 1e3, 1e10)
    return crossover, 180 + np.degrees(np.angle(true_loop(crossover, *loop)))


def deck(loop, include, ti_line="let ti = i(vbrk)/(1 - i(vbrk))", combine="let t = loopgain(tva, ti)"):
    a0, pole, r_return, c_forward, r_forward = loop
    # the pole: a transconductance of 1 mS into 1 Mohm and its capacitor
    c_pole = 1 / (2 * np.pi * pole * 1e6)
    forward_load = "" if r_forward is None else f"rx X 0 {r_forward:g}\n"
    return f"""known loop
cx X 0 {c_forward:g}
{forward_load}g1 N1 0 X 0 {a0 / 1e6:g}
r1 N1 0 1meg
c1 N1 0 {c_pole:.10g}
e1 YO 0 N1 0 1
rr YO Y {r_return:g}
* break: X is the forward side, Y the return side
vbrk X Y dc 0 ac 1
iinj 0 X dc 0 ac 0
.control
set num_threads=1
.include {include}
ac dec 40 1k 10g
let tv = -v(Y)/v(X)
alter @vbrk[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
{ti_line}
let tva = ac1.tv
{combine}
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_hz when tmag=1
meas ac phase_deg find tph at=fc_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
"""


def run(tmp_path, loop, include=INCLUDE, **options):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "known.sp").write_text(deck(loop, include, **options))
    result = subprocess.run([ngspice, "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    text = result.stdout + result.stderr
    margin = re.search(r"^pm_deg\s*=\s*(\S+)", text, re.M)
    data = tmp_path / "loop.dat"
    if result.returncode != 0 or margin is None or not data.exists():
        raise RuntimeError(f"the known-loop deck gave no loop gain:\n{text[-2000:]}")
    frequency, loop_gain = read_loop(data)
    return float(margin.group(1)), frequency, loop_gain


def read_loop(path):
    # wrdata writes the frequency before each vector: f, real part, f, imaginary part
    if not Path(path).read_text().strip():
        raise RuntimeError(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 4 or not np.array_equal(table[:, 0], table[:, 2]):
        raise RuntimeError(f"{path} is not a table of frequency, real and imaginary parts")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


@pytest.mark.parametrize("loop", [LIGHT, HEAVY], ids=["light", "heavy"])
def test_combination_gives_the_true_loop_gain(tmp_path, loop):
    margin, frequency, measured = run(tmp_path, loop)
    exact = true_loop(frequency, *loop)
    assert np.max(np.abs(measured / exact - 1)) < 1e-3
    assert margin == pytest.approx(true_margin(loop)[1], abs=0.05)


def test_known_margins():
    # the light loop of a known answer: its phase margin is 61.2 deg, and the heavy one's is lower
    assert true_margin(LIGHT)[1] == pytest.approx(61.23, abs=0.01)
    assert true_margin(HEAVY)[1] < true_margin(LIGHT)[1] - 10


def test_swapped_current_sign_is_caught(tmp_path):
    # the current into the forward side taken for that into the return side reads far off
    _, frequency, measured = run(tmp_path, LIGHT, ti_line="let ti = (1 - i(vbrk))/i(vbrk)")
    assert np.max(np.abs(measured / true_loop(frequency, *LIGHT) - 1)) > 0.1


def test_both_orders_of_the_runs(tmp_path):
    # Middlebrook's result is symmetric in the two ratios: tv and ti given the other way round
    # read the same loop
    _, frequency, measured = run(tmp_path, LIGHT, combine="let t = loopgain(ti, tva)")
    assert np.max(np.abs(measured / true_loop(frequency, *LIGHT) - 1)) < 1e-3


@pytest.mark.parametrize("text", ["", "1 2 3 4\n", "1 2 1 3\n2 2 3 3\n", "1 2 1 3\n2 x 2 3\n",
                                  "1 2 1\n2 3 2\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        read_loop(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises((RuntimeError, OSError)):
        read_loop(tmp_path / "absent.dat")


def test_missing_combination_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, LIGHT, include=tmp_path / "nothing.inc")


@pytest.mark.parametrize("name", sorted(LOOP_DECKS))
def test_every_loop_deck_uses_the_combination(name):
    text = (ROOT / name).read_text()
    control = text.split(".control", 1)[1]
    assert ".include $ROOT/bench/loop_gain.inc" in control
    assert len(re.findall(r"^let \w+ = loopgain\(", control, re.M)) == LOOP_DECKS[name]
    # no other combination of the two runs is left beside it
    assert not re.search(r"\(ti\d? - 1\)", control)
