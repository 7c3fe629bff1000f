"""Netlisting refuses a schematic with an unlabelled net."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the tail label of the primary pair's M1, and the same label moved off its pin
PINNED = "C {lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}"
MOVED = "C {lab_pin.sym} 25 335 0 1 {name=l3 lab=tail}"


def netlist(tree, cell):
    return subprocess.run(
        ["bash", str(tree / "scripts" / "netlist.sh"), str(tree / "out"), cell],
        capture_output=True, text=True,
    )


def copy_tree(tmp_path):
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts" / "netlist.sh", tmp_path / "scripts")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    return tmp_path


def test_a_labelled_schematic_netlists(tmp_path):
    tree = copy_tree(tmp_path)
    result = netlist(tree, "athring_delay_cell")
    assert result.returncode == 0, result.stderr
    assert (tree / "out" / "athring_delay_cell.spice").is_file()


def test_a_label_moved_off_its_pin_fails(tmp_path):
    tree = copy_tree(tmp_path)
    schematic = tree / "xschem" / "athring_delay_cell.sch"
    text = schematic.read_text()
    assert PINNED in text
    schematic.write_text(text.replace(PINNED, MOVED))
    result = netlist(tree, "athring_delay_cell")
    assert result.returncode != 0
    assert "unlabelled nets" in result.stderr
