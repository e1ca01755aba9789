import shutil
from pathlib import Path

import pytest

from ronhold.netlist import Hbt, NetlistError, find_hbts

CASE = Path(__file__).parent / "cases" / "netlist"


def test_hierarchy_is_flattened_with_ngspice_names():
    assert find_hbts(CASE / "run.sp") == [
        Hbt("xdut.xbuf.xq5", "vcc", "xdut.bufp"),
        Hbt("xdut.xbuf.xq6", "vcc", "xdut.bufn"),
        Hbt("xdut.xcore.xq1p", "vcc", "xdut.holdp"),
        Hbt("xdut.xcore.xq1n", "vcc", "xdut.holdn"),
        Hbt("xdut.xcore.xq3p", "xdut.xcore.tail", "xdut.holdp"),
        Hbt("xdut.xcore.xq3n", "xdut.xcore.tail", "xdut.holdn"),
        Hbt("xdut.xcore.xarray.xdriver", "vcc", "xdut.xcore.xarray.drive"),
        Hbt("xdut.xobp", "vcc", "outp"),
        Hbt("xspare", "vcc", "outn"),
    ]


@pytest.fixture
def case_copy(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_missing_include_in_the_run_folder_fails(case_copy):
    (case_copy / "trim.inc").unlink()
    with pytest.raises(NetlistError, match="trim.inc"):
        find_hbts(case_copy / "run.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        find_hbts(tmp_path / "run.sp")


def test_port_count_mismatch_fails(case_copy):
    cells = case_copy / "cells.spice"
    cells.write_text(cells.read_text().replace("xbuf inp inn bufp bufn vdd vss inbuf",
                                               "xbuf inp inn bufp bufn vdd inbuf"))
    with pytest.raises(NetlistError, match="xdut.xbuf has 5 nodes"):
        find_hbts(case_copy / "run.sp")


def test_unterminated_subcircuit_fails(case_copy):
    trim = case_copy / "trim.inc"
    trim.write_text(trim.read_text().replace(".ends", ""))
    with pytest.raises(NetlistError, match="no .ends"):
        find_hbts(case_copy / "run.sp")


def test_global_and_ground_nets(tmp_path):
    (tmp_path / "run.sp").write_text(
        "global nets\n"
        ".global vee\n"
        "x1 a b cell\n"
        ".subckt cell p q\n"
        "xq p q vee gnd npn13G2\n"
        "xr q p 0 gnd npn13G2\n"
        ".ends\n")
    assert find_hbts(tmp_path / "run.sp") == [Hbt("x1.xq", "a", "vee"), Hbt("x1.xr", "b", "0")]
