"""The LVS reference check: device lines must be M lines (the kit's deck reads Hdl21's X device lines as
empty circuits); a block's X instances of cells are fine."""
from pathlib import Path

import pytest

from kuls.signoff.lvs import check_cdl

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"


def test_cell_cdl_is_accepted():
    check_cdl(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL)


def test_hdl21_spice_with_x_device_lines_is_refused():
    # the model name sits on a '+' continuation line there
    with pytest.raises(ValueError, match="X-instance device line"):
        check_cdl(ROOT / "cells" / CELL / f"{CELL}.spice", CELL)


def test_block_instances_of_cells_are_accepted(tmp_path):
    cdl = tmp_path / "blk.cdl"
    cdl.write_text(".SUBCKT blk a y VDD VDDL VSS\nXu0 a y VDD VDDL VSS kuls_tscwls_x1\n.ENDS\n"
                   + (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text())
    check_cdl(cdl, "blk")


def test_missing_top_and_no_devices_are_refused(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT other a\nXu0 a b\n.ENDS\n")
    with pytest.raises(ValueError, match="no subckt blk"):
        check_cdl(cdl, "blk")
    with pytest.raises(ValueError, match="no M device lines"):
        check_cdl(cdl, "other")
