import re
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import make_energy_stimulus  # noqa: E402


def test_fingers_in_both_orientations():
    fingers = make_energy_stimulus.charger_fingers(CASES / "charger_row.spice", "xsense_cs")
    assert fingers == ["x0", "x1"]


def test_keys_change_eight_bits_a_search_on_average():
    stored, idle_key, keys = make_energy_stimulus.pattern()
    changes = make_energy_stimulus.key_changes(idle_key, keys)
    assert len(changes) == make_energy_stimulus.SEARCHES
    assert sum(changes) / len(changes) == 8.0
    assert all(keys[search] in stored for search in make_energy_stimulus.HITS)


def test_every_row_of_every_search_is_checked():
    stored, _, keys = make_energy_stimulus.pattern()
    lines = make_energy_stimulus.text().splitlines()
    assert sum(bool(re.match(r"\.meas tran wrong\d+_\d+ ", line)) for line in lines) == 16 * 16
    hits = [(row, search) for search, key in enumerate(keys) for row, word in enumerate(stored) if word == key]
    assert len(hits) >= len(make_energy_stimulus.HITS)
    for row, search in hits:
        assert (f".meas tran wrong{row}_{search} param='max((1-sgn(match{row}_{search}-vdd/2))/2,"
                f"(1+sgn(matchb{row}_{search}-vdd/2))/2)'") in lines
    assert (".meas tran wrong0_0 param='max((1+sgn(match0_0-vdd/2))/2,(1-sgn(matchb0_0-vdd/2))/2)'" in lines) == (
        (0, 0) not in hits)
    total = [line for line in lines if line.startswith(".meas tran wrong_decisions ")]
    assert total == [".meas tran wrong_decisions param='" + "+".join(f"wrong_search{search}" for search in range(16)) + "'"]


def test_schematic_rows_probe_the_charger_by_its_hierarchical_name():
    text = make_energy_stimulus.rows_text("schematic", make_energy_stimulus.SENSE_SCHEMATIC)
    assert "@m.xcore.xrow15.xrow.xsense.xchg.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert ".ic v(xcore.xrow0.xrow.xbit0.q)=" in text


def test_probes_and_signs_in_the_stimulus():
    text = make_energy_stimulus.rows_text("drawn", CASES / "charger_row.spice")
    assert "@m.xcore.xrow0.xrow.x0.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "@m.xcore.xrow15.xrow.x1.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert ".ic v(xcore.xrow0.xrow.xbit0_q)=" in text
    total = [line for line in text.splitlines() if line.startswith(".meas tran charger_charge param=")]
    assert total == [".meas tran charger_charge param='" + "".join(
        f"+charger_charge{row}_0+charger_charge{row}_1" for row in range(16)).lstrip("+") + "'"]


def test_row_without_charger_fails():
    with pytest.raises(ValueError, match="no device"):
        make_energy_stimulus.charger_fingers(CASES / "charger_row_missing.spice", "xsense_cs")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        make_energy_stimulus.charger_fingers(CASES / "no_such_row.spice", "xsense_cs")
