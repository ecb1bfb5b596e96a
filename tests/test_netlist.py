# ==============================================================================
# test_netlist.py  Tests of the cell netlists' device set
# ==============================================================================

from pathlib import Path

import pytest

from cuetau.netlist import NetlistError, check_cell, instance_lines

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "netlists"


@pytest.mark.parametrize("cell", sorted((ROOT / "spice").glob("*.spice")), ids=lambda path: path.name)
def test_cells_use_the_specified_devices(cell):
    assert check_cell(cell) == []


def test_cells_are_there():
    assert len(list((ROOT / "spice").glob("*.spice"))) == 8


def test_wrong_device_is_found():
    problems = check_cell(CASES / "wrong_device.spice")
    assert len(problems) == 1
    assert "XMO uses sky130_fd_pr__pfet_01v8_lvt" in problems[0]


def test_missing_junctions_are_found_across_continuations():
    problems = check_cell(CASES / "no_junctions.spice")
    assert len(problems) == 1
    assert "XMO has no ad as ps" in problems[0]


def test_dangling_continuation_fails():
    with pytest.raises(NetlistError):
        instance_lines("+ w=1 l=1\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        check_cell(tmp_path / "absent.spice")
