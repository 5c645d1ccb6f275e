import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch_only"
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_only  # noqa: E402


def load_script():
    return mismatch_only


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if "mm_ok=0" in line and not line.startswith("+")} | {
        previous.split()[0]
        for previous, line in zip(text.splitlines(), text.splitlines()[1:])
        if line.startswith("+") and "mm_ok=0" in line
    }


def test_other_blocks_lose_their_mismatch(tmp_path):
    script = load_script()
    assert script.main([str(CASES), str(tmp_path), "pair"]) == 0
    pair = (tmp_path / "pair.spice").read_text()
    load = (tmp_path / "load.spice").read_text()
    assert "mm_ok" not in pair
    assert switched_off(load) == {"XM3", "XM4", "XR1"}


def test_the_other_block_the_other_way_round(tmp_path):
    script = load_script()
    assert script.main([str(CASES), str(tmp_path), "load"]) == 0
    assert switched_off((tmp_path / "pair.spice").read_text()) == {"XM1", "XM2", "XC1"}
    assert "mm_ok" not in (tmp_path / "load.spice").read_text()


def test_named_devices_keep_theirs_alone(tmp_path):
    script = load_script()
    assert script.main([str(CASES), str(tmp_path), "pair", "XM2"]) == 0
    assert switched_off((tmp_path / "pair.spice").read_text()) == {"XM1", "XC1"}


def test_comment_stays_behind_the_parameter(tmp_path):
    script = load_script()
    script.main([str(CASES), str(tmp_path), "load"])
    text = (tmp_path / "pair.spice").read_text()
    assert "ng=3 mm_ok=0 ; input unit" in text
    assert re.search(r"^\+ l=0\.5u ng=3 mm_ok=0$", text, re.MULTILINE)
    load = (tmp_path / "load.spice").read_text()
    assert "XCW OUTP VSS cparasitic c=10f\n" in load


def test_unknown_block_fails(tmp_path, capsys):
    script = load_script()
    assert script.main([str(CASES), str(tmp_path), "nokit"]) == 1
    assert "no kit device" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    script = load_script()
    assert script.main([str(tmp_path / "missing"), str(tmp_path / "out"), "pair"]) == 1
    assert "no .spice files" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (".subckt pair A B\nXM1 A B B B sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "inside .subckt"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    script = load_script()
    source = tmp_path / "source"
    source.mkdir()
    (source / "bad.spice").write_text(text)
    assert script.main([str(source), str(tmp_path / "out"), "pair"]) == 1
    assert message in capsys.readouterr().err


def test_binary_file_fails(tmp_path, capsys):
    script = load_script()
    source = tmp_path / "source"
    source.mkdir()
    (source / "bad.spice").write_bytes(b"\xff\xfe\x00garbage")
    assert script.main([str(source), str(tmp_path / "out"), "pair"]) == 1
    assert "bad.spice" in capsys.readouterr().err
