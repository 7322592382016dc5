import math

import numpy
import pytest

from keamatch import decision

VDD = 1.8
STEP = 1e-12
RESET = 4e-9
EVALUATE = 8e-9


def ramp(time, start, level, width=50e-12):
    return numpy.clip((time - start) / width, 0, 1) * level


def waveforms(*cases, vdd=VDD):
    """Synthetic runs: one warm-up pulse, then one pulse for each case (match delay, matchb delay, current after)."""
    period = RESET + EVALUATE
    time = numpy.arange(0, period * (len(cases) + 1) + RESET, STEP)
    names = ("search", "match", "matchb", "isa", "ml", "sml", "g_first", "g_last", "latch")
    table = {name: numpy.zeros_like(time) for name in names}
    table["time"], table["vdd"] = time, numpy.full_like(time, vdd)
    table["vmiss"], table["vcopy"] = numpy.full_like(time, 0.25), numpy.full_like(time, 0.25)
    table["g_replica"] = numpy.full_like(time, 0.95)
    for index, case in enumerate(((None, None, 5e-6),) + cases):
        match_at, matchb_at, current = case[:3]
        rise = index * period + RESET
        fall = rise + EVALUATE
        inside = (time >= rise) & (time < fall)
        table["search"] += ramp(time, rise - 25e-12, vdd) - ramp(time, fall - 25e-12, vdd)
        for rail, moment in (("match", match_at), ("matchb", matchb_at)):
            if moment is not None:
                table[rail] += numpy.where(inside, ramp(time, rise + moment - 25e-12, vdd), 0)
        table["isa"] += numpy.where(inside, 40e-6, 0)
        decided = min([moment for moment in (match_at, matchb_at) if moment is not None], default=EVALUATE)
        table["isa"][(time >= rise + decided + 0.5e-9) & inside] = current
        # the latch's first stage crosses VDD/2 0.2 ns before the decision
        table["latch"] += numpy.where(inside, ramp(time, rise + max(decided - 0.2e-9, 0.1e-9) - 25e-12, vdd), 0)
        table["ml"] += numpy.where(inside, numpy.clip((time - rise) / 2e-9, 0, 1) * 1.2, 0)
        table["sml"] += numpy.where(inside, numpy.clip((time - rise) / 2e-9, 0, 1) * 0.4, 0)
        settled = (time >= rise - 1e-9) & (time < fall)
        table["g_first"] += numpy.where(settled, 0.9 + 0.01 * index, 0)
        table["g_last"] += numpy.where(settled, 0.8 + 0.01 * index, 0)
    return table


def figures(lines):
    found = {}
    for line in lines:
        if "=" in line and not line.startswith("*"):
            name, value = (part.strip() for part in line.split("="))
            found.setdefault(name, []).append(float(value))
    return found


CASES = ["match", "miss_first", "miss_last"]


def test_right_decisions_give_delays_and_current():
    table = waveforms((1.0e-9, None, 0.3e-6), (None, 1.5e-9, 0.2e-6), (None, 2.0e-9, 0.1e-6))
    results = decision.judge(table, CASES, 3.6e-9, compare_nodes=True)
    assert [case.right for case in results] == [True, True, True]
    found = figures(decision.report(results, compare_nodes=True))
    assert found["delay_ns"] == pytest.approx([1.0, 1.5, 2.0], abs=0.005)
    assert found["delay_match_ns"] == pytest.approx([1.0], abs=0.005)
    assert found["delay_miss_first_ns"] == pytest.approx([1.5], abs=0.005)
    assert found["delay_miss_last_ns"] == pytest.approx([2.0], abs=0.005)
    assert found["charge_current_ua"] == pytest.approx([0.3, 0.2, 0.1], rel=0.01)
    assert found["wrong_decisions"] == [0]
    assert found["sml_peak_v"] == pytest.approx([0.4] * 3, abs=0.001)
    assert found["g_v"][1] == pytest.approx(0.92) and found["g_v"][2] == pytest.approx(0.83)


def test_sense_margins_have_known_answers():
    # sml rises 0.2 V/ns, vmiss and vcopy 0.25 V, replica 0.95 V; the latch fires 0.2 ns before each decision
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 0.5e-9, 0))
    results = decision.judge(table, CASES, 3.6e-9, compare_nodes=True)
    match, first, last = results
    assert match.match_sml_rise_v == pytest.approx(0.2, abs=0.005)
    assert match.match_sml_margin_v == pytest.approx(0.05, abs=0.005)
    assert match.match_margin_v == pytest.approx(0.25 - 0.16, abs=0.005)
    assert math.isnan(match.level_margin_v) and math.isnan(first.match_sml_rise_v) and math.isnan(first.match_margin_v)
    assert first.level_margin_v == pytest.approx(0.26 - 0.25, abs=0.005)
    assert last.level_margin_v == pytest.approx(0.06 - 0.25, abs=0.005)
    assert first.sml_margin_v == pytest.approx(0.15, abs=0.001)
    found = figures(decision.report(results, compare_nodes=True))
    assert found["g_replica_v"] == pytest.approx([0.95] * 3)
    assert found["replica_minus_g_v"] == pytest.approx([0.95 - 0.92, 0.95 - 0.83])
    assert found["level_margin_v"] == pytest.approx([0.01, -0.19], abs=0.005)
    assert found["match_margin_v"] == pytest.approx([0.09], abs=0.005)
    assert found["match_sml_margin_v"] == pytest.approx([0.05], abs=0.005)


def test_margins_are_read_against_the_copy_not_vmiss():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    table["vcopy"] = table["vcopy"] + 0.03
    match, first, _ = decision.judge(table, CASES, 3.6e-9, compare_nodes=True)
    assert match.match_margin_v == pytest.approx(0.09 + 0.03, abs=0.005)
    assert first.level_margin_v == pytest.approx(0.01 - 0.03, abs=0.005)
    assert first.sml_margin_v == pytest.approx(0.15, abs=0.001)


def test_margins_are_taken_when_the_latch_fires():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    early = decision.judge(table, CASES, 3.6e-9, compare_nodes=True)[1].level_margin_v
    rise = 2 * (RESET + EVALUATE) + RESET
    inside = (table["time"] >= rise) & (table["time"] < rise + EVALUATE)
    table["latch"][inside] = ramp(table["time"][inside], rise + 0.8e-9 - 25e-12, VDD)
    late = decision.judge(table, CASES, 3.6e-9, compare_nodes=True)[1].level_margin_v
    assert early == pytest.approx(0.01, abs=0.005) and late == pytest.approx(0.16 - 0.25, abs=0.005)


def test_unconnected_probes_fail():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    table["vcopy"] = numpy.zeros_like(table["time"])
    with pytest.raises(decision.BadInput, match="vcopy reads 0 V"):
        decision.judge(table, CASES, 3.6e-9, compare_nodes=True)
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    table["latch"] = numpy.zeros_like(table["time"])
    with pytest.raises(decision.BadInput, match="latch reads 0 V"):
        decision.judge(table, CASES, 3.6e-9, compare_nodes=True)
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    table["latch"] = numpy.minimum(table["latch"], 0.4 * VDD)
    with pytest.raises(decision.BadInput, match="never crossed VDD/2"):
        decision.judge(table, CASES, 3.6e-9, compare_nodes=True)
    assert len(decision.judge(table, CASES, 3.6e-9)) == 3


def test_match_compare_node_is_the_higher_in_either_order():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    assert decision.judge(table, CASES, 3.6e-9, compare_nodes=True)[0].compare_node_v == pytest.approx(0.91)
    table["g_first"], table["g_last"] = table["g_last"], table["g_first"]
    assert decision.judge(table, CASES, 3.6e-9, compare_nodes=True)[0].compare_node_v == pytest.approx(0.91)


def test_first_search_is_judged_as_a_mismatch():
    table = waveforms((None, 1.2e-9, 0), (1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    results = decision.judge(table, ["first_search"] + CASES, 3.6e-9, compare_nodes=True)
    assert [case.right for case in results] == [True] * 4
    assert results[0].delay_s == pytest.approx(1.2e-9, abs=5e-12)
    assert not decision.judge(table, ["match"] + CASES, 3.6e-9)[0].right


def test_each_case_prints_its_own_compare_node():
    table = waveforms((None, 1.2e-9, 0), (1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 1.5e-9, 0))
    found = figures(decision.report(decision.judge(table, ["first_search"] + CASES, 3.6e-9, compare_nodes=True), compare_nodes=True))
    assert found["g_first_search_v"] == [pytest.approx(0.81)]
    assert found["g_match_v"] == [pytest.approx(0.92)]
    assert found["g_miss_first_v"] == [pytest.approx(0.93)]
    assert found["g_miss_last_v"] == [pytest.approx(0.84)]


def test_missing_threshold_fails_only_with_compare_nodes():
    table = waveforms((1e-9, None, 0), (None, 1e-9, 0), (None, 1e-9, 0))
    del table["vmiss"]
    assert len(decision.judge(table, CASES, 3.6e-9)) == 3
    with pytest.raises(decision.BadInput, match="vmiss"):
        decision.judge(table, CASES, 3.6e-9, compare_nodes=True)


def test_current_flowing_back_counts_by_its_magnitude():
    results = decision.judge(waveforms((1e-9, None, -0.3e-6), (None, 1e-9, 0.2e-6), (None, 1e-9, -0.8e-6)), CASES, 3.6e-9)
    assert [case.charge_current_a * 1e6 for case in results] == pytest.approx([0.3, 0.2, 0.8], rel=0.01)


def test_unequal_delays_in_both_orders_land_on_their_cases():
    early_first = decision.judge(waveforms((1e-9, None, 0), (None, 1.2e-9, 0), (None, 2.4e-9, 0)), CASES, 3.6e-9)
    early_last = decision.judge(waveforms((1e-9, None, 0), (None, 2.4e-9, 0), (None, 1.2e-9, 0)), CASES, 3.6e-9)
    assert [round(case.delay_s * 1e9, 2) for case in early_first] == [1.0, 1.2, 2.4]
    assert [round(case.delay_s * 1e9, 2) for case in early_last] == [1.0, 2.4, 1.2]


def test_ml_minus_sml_is_taken_at_the_decision():
    results = decision.judge(waveforms((1e-9, None, 0), (None, 1e-9, 0), (None, 1e-9, 0)), CASES, 3.6e-9, compare_nodes=True)
    assert results[0].ml_minus_sml_v == pytest.approx(0.8 * 0.5, abs=0.01)


def test_wrong_rail_only_is_wrong():
    results = decision.judge(waveforms((None, 1e-9, 0), (None, 1e-9, 0), (None, 1e-9, 0)), CASES, 3.6e-9)
    assert [case.right for case in results] == [False, True, True]
    assert "delay_match_ns" not in figures(decision.report(results))
    assert figures(decision.report(results))["wrong_decisions"] == [1]


def test_wrong_rail_first_then_right_is_wrong():
    results = decision.judge(waveforms((1.5e-9, 1e-9, 0), (None, 1e-9, 0), (None, 1e-9, 0)), CASES, 3.6e-9)
    assert not results[0].right


def test_right_then_wrong_is_wrong():
    results = decision.judge(waveforms((1e-9, None, 0), (3e-9, 1e-9, 0), (None, 1e-9, 0)), CASES, 3.6e-9)
    assert [case.right for case in results] == [True, False, True]


def test_rail_that_falls_back_is_wrong():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 2.0e-9, 0))
    rise = 3 * (RESET + EVALUATE) + RESET
    table["matchb"] -= numpy.where(table["time"] >= rise + 3.0e-9, ramp(table["time"], rise + 3.0e-9, VDD), 0)
    table["matchb"] = numpy.clip(table["matchb"], 0, None)
    results = decision.judge(table, CASES, 3.6e-9)
    assert [case.right for case in results] == [True, True, False]
    assert "fell back" in results[2].why


def test_rail_that_dips_to_just_above_half_is_right():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 2.0e-9, 0))
    rise = 3 * (RESET + EVALUATE) + RESET
    dip = (table["time"] >= rise + 3.0e-9) & (table["time"] < rise + 3.2e-9)
    table["matchb"][dip] = 0.52 * VDD
    assert [case.right for case in decision.judge(table, CASES, 3.6e-9)] == [True, True, True]
    table["matchb"][dip] = 0.48 * VDD
    assert [case.right for case in decision.judge(table, CASES, 3.6e-9)] == [True, True, False]


def test_neither_rail_is_wrong():
    results = decision.judge(waveforms((1e-9, None, 0), (None, None, 0), (None, 1e-9, 0)), CASES, 3.6e-9)
    assert [case.right for case in results] == [True, False, True]
    assert "never crossed" in results[1].why


def test_late_decision_is_wrong():
    results = decision.judge(waveforms((4.0e-9, None, 0), (None, 1e-9, 0), (None, 3.5e-9, 0)), CASES, 3.6e-9)
    assert [case.right for case in results] == [False, True, True]


def test_supply_scales_the_thresholds():
    # a rail at 0.6 V is below 0.3 VDD at 2.2 V but not at 1.8 V
    table = waveforms((1e-9, None, 0), (None, 1e-9, 0), (None, 1e-9, 0), vdd=2.2)
    table["matchb"] = numpy.minimum(table["matchb"] + 0.6 * (table["search"] > 1.1), 2.2)
    assert decision.judge(table, CASES, 3.6e-9)[0].right
    table = waveforms((1e-9, None, 0), (None, 1e-9, 0), (None, 1e-9, 0))
    table["matchb"] = table["matchb"] + 0.6 * (table["search"] > 0.9)
    assert not decision.judge(table, CASES, 3.6e-9)[0].right


def test_short_evaluate_phase_fails():
    table = waveforms((1e-9, None, 0), (None, 1e-9, 0), (None, 7.5e-9, 0))
    with pytest.raises(decision.BadInput, match="charge-current sample"):
        decision.judge(table, CASES, 8e-9)


def test_too_few_pulses_fail():
    with pytest.raises(decision.BadInput, match="pulses"):
        decision.judge(waveforms((1e-9, None, 0)), CASES + ["match", "match"], 3.6e-9)


def test_missing_signal_fails():
    table = waveforms((1e-9, None, 0), (None, 1e-9, 0), (None, 1e-9, 0))
    del table["matchb"]
    with pytest.raises(decision.BadInput, match="matchb"):
        decision.judge(table, CASES, 3.6e-9)


def write(path, table):
    names = ["time"] + [name for name in table if name != "time"]
    rows = numpy.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row) for row in rows) + "\n")


def test_table_round_trip_and_main(tmp_path, capsys):
    table = waveforms((1e-9, None, 0.3e-6), (None, 1.5e-9, 0.2e-6), (None, 2e-9, 0.1e-6))
    table = {name: values[::20] for name, values in table.items()}
    write(tmp_path / "search.txt", table)
    assert decision.main(["--cases", "match,miss_first,miss_last", "--deadline-ns", "3.6", "--table", str(tmp_path / "search.txt")]) == 0
    found = figures(capsys.readouterr().out.splitlines())
    assert found["delay_ns"] == pytest.approx([1.0, 1.5, 2.0], abs=0.03)


def test_missing_file_fails(tmp_path):
    assert decision.main(["--cases", "match", "--deadline-ns", "3.6", "--table", str(tmp_path / "none.txt")]) == 2


def test_garbled_file_fails(tmp_path):
    (tmp_path / "search.txt").write_text("time search match\n0 0 0\n1e-9 nan? 0\n2e-9 0 0\n")
    with pytest.raises(decision.BadInput):
        decision.read_table(tmp_path / "search.txt")
    (tmp_path / "short.txt").write_text("time search match\n0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(decision.BadInput):
        decision.read_table(tmp_path / "short.txt")
    (tmp_path / "back.txt").write_text("time search\n0 0\n2e-9 0\n1e-9 0\n")
    with pytest.raises(decision.BadInput):
        decision.read_table(tmp_path / "back.txt")


def test_compare_node_and_threshold_columns_are_used():
    # g_a holds 1.1 V at SEARCH rise; the threshold steps from 0.5 to 0.7 V at 3 ns into the search
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 4.0e-9, 0))
    time = table["time"]
    table["g_a"] = numpy.full_like(time, 1.1)
    period = RESET + EVALUATE
    table["vth_a"] = numpy.full_like(time, 0.5)
    for index in range(4):
        table["vth_a"][(time >= index * period + RESET + 3e-9) & (time < (index + 1) * period)] = 0.7
    results = decision.judge(table, CASES, 6e-9, compare_nodes=True, nodes={"miss_first": "g_a", "miss_last": "g_a"},
                             thresholds={"miss_first": "vth_a", "miss_last": "vth_a"})
    match, first, last = results
    assert first.compare_node_v == pytest.approx(1.1) and last.compare_node_v == pytest.approx(1.1)
    # decided 1.5 ns into its search (before the step) and 4.0 ns into it (after the step)
    assert first.headroom_v == pytest.approx(0.6, abs=1e-6)
    assert last.headroom_v == pytest.approx(0.4, abs=1e-6)
    assert math.isnan(match.headroom_v)
    assert figures(decision.report(results, compare_nodes=True))["headroom_v"] == pytest.approx([0.6, 0.4], abs=1e-6)


def test_threshold_of_an_undecided_case_is_read_at_search_fall():
    table = waveforms((1.0e-9, None, 0), (None, None, 0), (None, 2.0e-9, 0))
    # the threshold rises 10 mV/ns, so the moment it is read shows; miss_first's search falls at 36 ns
    table["vth_a"] = 0.1 + 1e7 * table["time"]
    table["g_a"] = numpy.full_like(table["time"], 1.0)
    results = decision.judge(table, CASES, 3.6e-9, compare_nodes=True, nodes={"miss_first": "g_a"},
                             thresholds={"miss_first": "vth_a"})
    assert not results[1].right and results[1].headroom_v == pytest.approx(1.0 - 0.46, abs=2e-3)


def test_compare_node_settings_are_checked():
    table = waveforms((1.0e-9, None, 0), (None, 1.5e-9, 0), (None, 2.0e-9, 0))
    with pytest.raises(decision.BadInput, match="lacks g_a"):
        decision.judge(table, CASES, 3.6e-9, compare_nodes=True, nodes={"miss_first": "g_a"})
    with pytest.raises(decision.BadInput, match="unknown case"):
        decision.judge(table, CASES, 3.6e-9, compare_nodes=True, nodes={"miss_middle": "g_first"})
    with pytest.raises(decision.BadInput, match="need the compare nodes"):
        decision.judge(table, CASES, 3.6e-9, thresholds={"miss_first": "g_first"})
    with pytest.raises(decision.BadInput, match="not CASE=COLUMN"):
        decision.pairs(["miss_first"])
    with pytest.raises(decision.BadInput, match="given twice"):
        decision.pairs(["miss_first=g_a", "miss_first=g_b"])
    assert decision.main(["--cases", "match", "--deadline-ns", "3.6", "--compare-nodes", "--threshold", "match",
                          "--table", "nowhere.txt"]) == 2
