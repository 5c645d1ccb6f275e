import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules"
TOLERANCE = 0.005


def load_cases():
    for path in sorted(CASES.glob("*.json")):
        group = json.loads(path.read_text())
        for case in group["cases"]:
            yield pytest.param(group["check"], case, id=f"{path.stem}-{case['name']}")


def build(cells, path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*map(int, layer.split("/")))
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths, check="all", netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths), "--check", check],
                            capture_output=True, text=True, timeout=60, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("check, case", list(load_cases()))
def test_case(tmp_path, check, case):
    cells = case.get("cells", {"top": case.get("shapes", {})})
    result, figures = run(build(cells, tmp_path / "case.gds"), check=check)

    if "error" in case:
        assert result.returncode != 0
        assert case["error"] in result.stderr
        assert not figures
        return

    assert result.returncode == 0, result.stderr
    for name, value in case.get("expect", {}).items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), name
    for name, value in case.get("at_least", {}).items():
        assert figures[name] >= value, name
    for name in case.get("absent", []):
        assert name not in figures
    assert case.get("says", "") in result.stderr


@pytest.mark.parametrize("far_first", [False, True])
def test_figures_of_several_files(tmp_path, far_first):
    near = {"1/0": [[0, 0, 2, 2], [19, 0, 21, 2]], "14/0": [[19, 0, 21, 2]],
            "8/0": [[0, 10, 0.31, 15], [0.52, 10, 0.72, 15]]}
    far = {"1/0": [[0, 0, 2, 2], [21, 0, 23, 2]], "14/0": [[21, 0, 23, 2]],
           "10/0": [[0, 10, 0.40, 15], [0.63, 10, 0.83, 15]]}
    paths = [build({"ota": near}, tmp_path / "ota.gds"), build({"cmfb": far}, tmp_path / "cmfb.gds")]
    result, figures = run(*(paths[::-1] if far_first else paths))

    assert result.returncode == 0, result.stderr
    assert figures["ota_tie_distance_um"] == pytest.approx(19, abs=TOLERANCE)
    assert figures["cmfb_tie_distance_um"] == pytest.approx(21, abs=TOLERANCE)
    assert figures["tie_distance_um"] == pytest.approx(21, abs=TOLERANCE)
    assert figures["wide_space_violations"] == 2
    assert "M1.e ota: metal1 at (0.415, 12.500) um" in result.stderr
    assert "M2.e cmfb: metal2" in result.stderr


def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not figures


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(7, 250, 3)) * 20)
    result, figures = run(path)
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr
    assert not figures


def test_truncated_gds(tmp_path):
    path = build({"top": {"1/0": [[0, 0, 2, 2]]}}, tmp_path / "whole.gds")
    path.write_bytes(path.read_bytes()[:60])
    result, figures = run(path)
    assert result.returncode != 0
    assert "unreadable GDS" in result.stderr
    assert not figures


@pytest.mark.parametrize("subcircuit, passes", [("OTA", True), ("cmfb", False)])
def test_bench_netlist(tmp_path, subcircuit, passes):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} a b\nr1 a b 1k\n.ends\n")
    path = build({"ota": {"8/0": [[0, 0, 0.31, 5], [0.52, 0, 0.72, 5]]}}, tmp_path / "ota.gds")
    result, figures = run(path, check="wide", netlist=netlist)
    assert (result.returncode == 0) == passes, result.stderr
    assert bool(figures) == passes
