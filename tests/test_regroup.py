import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "regroup"
sys.path.insert(0, str(ROOT / "scripts"))

import regroup  # noqa: E402

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    assert match, text
    return float(match[1]) * SCALE.get(match[2], 1)


def elements(path, cell=None):
    """Device and capacitor lines of a netlist, in order: (name, nets, model, {parameter: value})."""
    found = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or words[0][0] not in "XxCc":
            continue
        plain = [word for word in words if "=" not in word]
        values = {name.lower(): value(text) for name, text in (word.split("=", 1) for word in words if "=" in word)}
        if words[0][0] in "Cc":
            found.append((words[0], words[1:3], None, {"c": value(words[3])}))
        else:
            found.append((words[0], plain[1:-1], plain[-1], values))
    return found


def run(tmp_path, ext, schematic, strips="cell.strips", spice="cell.spice", cell="cell"):
    output = tmp_path / "out.spice"
    status = regroup.main(["--cell", cell, "--ext", str(CASES / ext), "--spice", str(CASES / spice),
                           "--strips", str(CASES / strips), "--schematic", str(CASES / schematic), "-o", str(output)])
    return status, output


def devices(output):
    return {name: (nets, model, values) for name, nets, model, values in elements(output) if model}


# known answers

def test_fingers_become_the_schematic_devices(tmp_path):
    status, output = run(tmp_path, "cell.ext", "cell_schematic.spice")
    assert status == 0
    found = devices(output)
    assert list(found) == ["XM1", "XM2", "XM3", "XC1"]
    nets, model, values = found["XM1"]
    assert nets == ["OUT", "IN", "MID", "VSS"] and model == "sg13_hv_nmos"
    assert values["w"] == pytest.approx(6e-6) and values["ng"] == 3 and values["l"] == pytest.approx(0.5e-6)
    assert values["ad"] == pytest.approx(3e-12) and values["as"] == pytest.approx(6e-12)
    assert values["pd"] == pytest.approx(6e-6) and values["ps"] == pytest.approx(11e-6)
    assert values["pre_layout"] == 0
    assert "m" not in values


def test_units_merge_into_one_device(tmp_path):
    status, output = run(tmp_path, "cell.ext", "cell_schematic.spice")
    assert status == 0
    nets, _, values = devices(output)["XM2"]
    assert nets == ["MID", "BIAS", "VSS", "VSS"]
    assert values["w"] == pytest.approx(8e-6) and values["ng"] == 4 and values["l"] == pytest.approx(1e-6)
    assert values["ad"] == pytest.approx(2e-12) and values["as"] == pytest.approx(4e-12)
    assert values["pd"] == pytest.approx(6e-6) and values["ps"] == pytest.approx(10e-6)


def test_drain_and_source_follow_the_schematic(tmp_path):
    status, output = run(tmp_path, "cell.ext", "cell_schematic.spice")
    assert status == 0
    nets, model, values = devices(output)["XM3"]
    assert nets == ["OUT", "BIAS2", "VDD", "VDD"] and model == "sg13_hv_pmos"
    assert values["ad"] == pytest.approx(2e-12) and values["as"] == pytest.approx(4e-12)
    assert values["pd"] == pytest.approx(4e-6) and values["ps"] == pytest.approx(6e-6)


def test_dummies_are_dropped(tmp_path):
    status, output = run(tmp_path, "cell.ext", "cell_schematic.spice")
    assert status == 0
    found = devices(output)
    assert len(found) == 4
    assert found["XC1"][0] == ["OUT", "VSS"] and found["XC1"][2]["w"] == pytest.approx(5e-6)
    assert all(len(set(nets)) > 1 for nets, _, _ in found.values())


def test_capacitors_are_kept(tmp_path):
    status, output = run(tmp_path, "cell.ext", "cell_schematic.spice")
    assert status == 0
    capacitors = {tuple(nets): values["c"] for name, nets, model, values in elements(output) if not model}
    assert capacitors == pytest.approx({("IN", "MID"): 0.75e-15, ("IN", "OUT"): 1.25e-15, ("OUT", "VSS"): 2.5e-15})


def test_the_first_line_names_its_maker(tmp_path):
    status, output = run(tmp_path, "cell.ext", "cell_schematic.spice")
    assert status == 0
    first, second = output.read_text().splitlines()[:2]
    assert first.startswith("* cell, regrouped by scripts/regroup.py")
    assert second == ".subckt cell VDD VSS IN OUT BIAS BIAS2"


# unequal units, each way round

@pytest.mark.parametrize("ext", ["units.ext", "units_swapped.ext"])
@pytest.mark.parametrize("schematic, order", [("big_first.spice", ["XA", "XB"]), ("small_first.spice", ["XB", "XA"])])
def test_unequal_units_go_to_the_device_of_their_size(tmp_path, ext, schematic, order):
    status, output = run(tmp_path, ext, schematic, strips="units.strips", spice="units.spice", cell="units")
    assert status == 0
    found = devices(output)
    assert list(found) == order
    assert found["XA"][2]["ng"] == 4 and found["XA"][2]["w"] == pytest.approx(4e-6)
    assert found["XB"][2]["ng"] == 2 and found["XB"][2]["w"] == pytest.approx(2e-6)
    assert found["XA"][2]["ad"] == pytest.approx(2e-12) and found["XB"][2]["ad"] == pytest.approx(3e-12)


def test_equal_units_go_in_the_order_of_their_places(tmp_path):
    status, output = run(tmp_path, "equal.ext", "equal.spice", strips="units.strips", spice="units.spice", cell="units")
    assert status == 0
    found = devices(output)
    assert found["XA"][2]["ad"] == pytest.approx(1e-12)
    assert found["XB"][2]["ad"] == pytest.approx(3e-12)


# inputs that must fail

def test_a_unit_larger_than_its_device_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "cell.ext", "split_schematic.spice", strips="merged.strips")
    assert status == 1
    assert "more than XM2A, XM2B" in capsys.readouterr().err


def test_split_units_fill_split_devices(tmp_path):
    status, output = run(tmp_path, "cell.ext", "split_schematic.spice")
    assert status == 0
    found = devices(output)
    assert [found[name][2]["ng"] for name in ("XM2A", "XM2B")] == [2, 2]


def test_a_missing_input_fails(tmp_path):
    status, output = run(tmp_path, "absent.ext", "cell_schematic.spice")
    assert status == 1
    assert not output.exists()


def test_a_garbled_device_line_fails(tmp_path):
    text = (CASES / "cell.ext").read_text().replace('"OUT" 400 40000,400 "a_100_0#" 400 80000,800', '"OUT" 400')
    (tmp_path / "garbled.ext").write_text(text)
    with pytest.raises(regroup.RegroupError):
        regroup.read_ext(text)
    status = regroup.main(["--cell", "cell", "--ext", str(tmp_path / "garbled.ext"), "--spice", str(CASES / "cell.spice"),
                           "--strips", str(CASES / "cell.strips"), "--schematic", str(CASES / "cell_schematic.spice"),
                           "-o", str(tmp_path / "out.spice")])
    assert status == 1


@pytest.mark.parametrize("name, text", [("strips", "0 0 four 2\n"), ("spice", ".subckt cell_flat A\nC0 A B 2x\n.ends\n")])
def test_garbled_strips_or_capacitors_fail(tmp_path, name, text):
    given = {"strips": CASES / "cell.strips", "spice": CASES / "cell.spice"}
    given[name] = tmp_path / f"garbled.{name}"
    given[name].write_text(text)
    status = regroup.main(["--cell", "cell", "--ext", str(CASES / "cell.ext"), "--spice", str(given["spice"]),
                           "--strips", str(given["strips"]), "--schematic", str(CASES / "cell_schematic.spice"),
                           "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


def test_an_empty_extraction_fails():
    with pytest.raises(regroup.RegroupError):
        regroup.read_ext("scale 1000 1 0.5\n")
    with pytest.raises(regroup.RegroupError):
        regroup.read_ext('device msubckt sg13_hv_nmos 0 0 1 1 l=100 w=200 "VSS" "G" 200 0 "D" 200 1,1 "S" 200 1,1\n')


def test_a_schematic_with_m_fails():
    with pytest.raises(regroup.RegroupError):
        regroup.read_schematic(".subckt cell A B\nXM1 A B B B sg13_hv_nmos w=1u l=1u m=2\n.ends\n", "cell")


# the drawn cells against their schematics

def parallel_sets(path):
    sets = defaultdict(lambda: [0, 0.0, 0])
    for name, nets, model, values in elements(path):
        if not model:
            continue
        nets = [net.upper() for net in nets]
        if len(nets) == 4:
            key = model, round(values["l"] * 1e9), nets[1], nets[3], frozenset((nets[0], nets[2]))
        else:
            key = model, round(values["l"] * 1e9), nets[0], nets[1]
        sets[key][0] += 1
        sets[key][1] += values["w"]
        sets[key][2] += int(values.get("ng", 1))
    return dict(sets)


def capacitance(path):
    return sum(values["c"] for name, nets, model, values in elements(path) if not model and nets[0] != nets[1])


@pytest.mark.parametrize("cell", ["ota", "cmfb"])
def test_the_regrouped_cell_has_the_schematic_devices(cell):
    regrouped = ROOT / "build" / "regrouped" / f"{cell}.spice"
    raw = ROOT / "build" / "regrouped" / cell / f"{cell}_flat.spice"
    assert regrouped.exists() and raw.exists(), f"{regrouped} is missing; make regroup builds it"
    schematic = ROOT / "circuit" / f"{cell}.spice"

    drawn, wanted = parallel_sets(regrouped), parallel_sets(schematic)
    assert set(drawn) == set(wanted)
    for key, (count, width, fingers) in wanted.items():
        assert drawn[key][0] == count, key
        assert drawn[key][1] == pytest.approx(width, rel=1e-3), key
        assert drawn[key][2] == fingers, key

    names = [name for name, nets, model, values in elements(regrouped) if model]
    assert names == [name for name, nets, model, values in elements(schematic) if model]
    assert not re.search(r"(?i)\sm\s*=", regrouped.read_text())
    assert math.isclose(capacitance(regrouped), capacitance(raw), rel_tol=1e-5)
    assert capacitance(raw) > 0
