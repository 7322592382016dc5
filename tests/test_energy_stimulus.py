import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import make_energy_stimulus  # noqa: E402


def test_fingers_in_both_orientations():
    fingers = make_energy_stimulus.charger_fingers(CASES / "charger_row.spice")
    assert fingers == ["x0", "x1"]


def test_probes_and_signs_in_the_stimulus():
    text = make_energy_stimulus.text(CASES / "charger_row.spice")
    assert "@m.xcore.xrow0.xrow.x0.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "@m.xcore.xrow15.xrow.x1.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    total = [line for line in text.splitlines() if line.startswith(".meas tran charger_charge param=")]
    assert total == [".meas tran charger_charge param='" + "".join(
        f"+charger_charge{row}_0+charger_charge{row}_1" for row in range(16)).lstrip("+") + "'"]


def test_row_without_charger_fails():
    with pytest.raises(ValueError, match="no device"):
        make_energy_stimulus.charger_fingers(CASES / "charger_row_missing.spice")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        make_energy_stimulus.charger_fingers(CASES / "no_such_row.spice")
