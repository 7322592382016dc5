import pytest

from keamatch import margins


def post_log(level, sml, headroom, match, wrong_case=None):
    lines = []
    for index, name in enumerate(margins.MISS_CASES):
        right = name != wrong_case
        lines.append(f"* {name}: " + ("right" if right else "wrong, matchb never crossed VDD/2"))
        if right:
            lines.append("delay_ns = 1.0")
        lines += [f"level_margin_v = {level[index]}", f"sml_margin_v = {sml[index]}", f"headroom_v = {headroom[index]}"]
        if name == "first_search":
            lines += ["* match: right", "delay_ns = 1.1", f"match_margin_v = {match}"]
    lines.append(f"wrong_decisions = {int(wrong_case is not None)}")
    return "\n".join(lines) + "\n"


def make_run(root, corner, rows, offsets, wrong_case=None):
    """rows: (level, sml, headroom, match) per sample, each of the first three a triple; offsets: mV."""
    for number, ((level, sml, headroom, match), offset) in enumerate(zip(rows, offsets), start=1):
        folder = root / "rows" / "spec" / "search_margin" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_log(level, sml, headroom, match, wrong_case if number == 1 else None))
        bits = [(number + shift) % 16 for shift in (0, 5, 11)]
        (folder / "run.log").write_text("".join(f"mismatch_bit_{name} = {bit}\n" for name, bit in zip("abc", bits)))
        folder = root / "offsets" / "spec" / "block_ml_sense" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset}\nwrong_rails = 0\n")


def steady(level, k, sml=None, headroom=None):
    """A sample whose other margins differ a little from sample to sample (k)."""
    return (level, sml or (0.3 + 0.01 * k,) * 3, headroom or (0.2 + 0.01 * k,) * 3, 0.09 + 0.001 * k)


def test_level_margin_in_sigma_has_a_known_answer(tmp_path):
    # level margins 0.09 and 0.11 V in turn: mean 0.1, sample sigma 0.010954 over six values; offsets 20.0 and
    # 20.001 mV add a negligible 0.7 uV to the joint sigma
    rows = [steady((0.09, 0.11, 0.09), 0), steady((0.11, 0.09, 0.11), 1)]
    make_run(tmp_path, "tt", rows, [20, 20.001])
    values, bits, wrong = margins.collect(tmp_path, "tt", 2)
    summary, sigma_offset = margins.summarise(values)
    assert sigma_offset == pytest.approx(0.000000707, rel=1e-3)
    assert summary["level"]["mean_v"] == pytest.approx(0.1)
    assert summary["level"]["sigmas"] == pytest.approx(0.1 / 0.010954, rel=1e-3)
    assert summary["level"]["smallest_v"] == pytest.approx(0.09)
    assert wrong == 0 and sorted(bits) == sorted([1, 6, 12, 2, 7, 13])


def test_latch_offset_adds_in_quadrature(tmp_path):
    # the row's level spread is 10.95 mV and the latch offset's 14.14 mV, so the joint sigma is 17.89 mV
    rows = [steady((0.09,) * 3, 0), steady((0.11,) * 3, 1)]
    make_run(tmp_path, "ff_hot", rows, [10, 30])
    summary, sigma_offset = margins.summarise(margins.collect(tmp_path, "ff_hot", 2)[0])
    level = summary["level"]
    assert sigma_offset == pytest.approx(0.014142, rel=1e-3)
    assert level["joint_v"] == pytest.approx(0.017889, rel=1e-3)
    assert level["sigmas"] == pytest.approx(0.1 / (0.010954 ** 2 + 0.014142 ** 2) ** 0.5, rel=1e-3)
    # the SML margin takes the offset's spread beside its own (5.48 mV); the headroom takes none
    assert summary["sml"]["added_v"] == pytest.approx(0.014142, rel=1e-3)
    assert summary["sml"]["joint_v"] == pytest.approx((0.005477 ** 2 + 0.014142 ** 2) ** 0.5, rel=1e-3)
    assert summary["headroom"]["added_v"] == 0


def test_headroom_is_counted_from_zero(tmp_path):
    rows = [steady((0.1, 0.11, 0.1), 0, headroom=(0.15, 0.25, 0.15)), steady((0.1,) * 3, 1, headroom=(0.25, 0.15, 0.25))]
    make_run(tmp_path, "fs_cold", rows, [0, 1])
    summary = margins.summarise(margins.collect(tmp_path, "fs_cold", 2)[0])[0]
    assert summary["headroom"]["sigmas"] == pytest.approx(0.2 / 0.054772, rel=1e-3)


@pytest.mark.parametrize("order", [(0.05, 0.12), (0.12, 0.05)])
def test_smallest_margin_is_found_in_either_order(tmp_path, order):
    rows = [steady((order[0], 0.1, 0.1), 0), steady((order[1], 0.1, 0.1), 1)]
    make_run(tmp_path, "tt", rows, [0, 1])
    assert margins.summarise(margins.collect(tmp_path, "tt", 2)[0])[0]["level"]["smallest_v"] == pytest.approx(0.05)


def test_a_wrong_case_counts_and_keeps_its_margins(tmp_path):
    rows = [steady((0.09, 0.11, 0.09), 0), steady((0.11, 0.09, 0.11), 1)]
    make_run(tmp_path, "tt", rows, [0, 1], wrong_case="miss_first")
    values, _, wrong = margins.collect(tmp_path, "tt", 2)
    assert wrong == 1 and len(values["level"]) == 6 and len(values["match"]) == 2


def test_a_missing_sample_fails(tmp_path):
    make_run(tmp_path, "tt", [steady((0.1, 0.12, 0.1), 0), steady((0.1,) * 3, 1)], [0, 1])
    with pytest.raises(margins.MarginError, match="lacks 1 of 3"):
        margins.collect(tmp_path, "tt", 3)
    assert margins.main([str(tmp_path), "--corner", "tt", "--samples", "3"]) == 2
    assert margins.main([str(tmp_path / "nowhere"), "--corner", "tt", "--samples", "2"]) == 2


def test_garbled_or_incomplete_logs_fail(tmp_path):
    make_run(tmp_path, "tt", [steady((0.1, 0.12, 0.1), 0), steady((0.1,) * 3, 1)], [0, 1])
    post = tmp_path / "rows" / "spec" / "search_margin" / "tt_sample_2" / "post.log"
    text = post.read_text()
    post.write_text(text.replace("level_margin_v = 0.1", "level_margin_v = 0.1.2", 1))
    with pytest.raises(margins.MarginError, match="not a number"):
        margins.collect(tmp_path, "tt", 2)
    post.write_text(text.replace("wrong_decisions = 0\n", ""))
    with pytest.raises(margins.MarginError, match="no wrong_decisions"):
        margins.collect(tmp_path, "tt", 2)
    post.write_text(text + "decision: the table lacks ml\n")
    with pytest.raises(margins.MarginError, match="unreadable line"):
        margins.collect(tmp_path, "tt", 2)
    post.write_text(text.replace("match_margin_v", "match_gap_v"))
    with pytest.raises(margins.MarginError, match="match_margin_v"):
        margins.collect(tmp_path, "tt", 2)
    post.write_text(text)
    offsets = tmp_path / "offsets" / "spec" / "block_ml_sense" / "tt_sample_1" / "run.log"
    offsets.write_text("wrong_rails = 0\n")
    with pytest.raises(margins.MarginError, match="offset_mv"):
        margins.collect(tmp_path, "tt", 2)
    offsets.write_text("offset_mv = 4\nwrong_rails = 1\n")
    with pytest.raises(margins.MarginError, match="wrong rail"):
        margins.collect(tmp_path, "tt", 2)


def test_a_run_without_spread_fails(tmp_path):
    make_run(tmp_path, "tt", [steady((0.1, 0.12, 0.1), 0), steady((0.1, 0.12, 0.1), 1)], [5, 5])
    with pytest.raises(margins.MarginError, match="latch offset are all alike"):
        margins.summarise(margins.collect(tmp_path, "tt", 2)[0])


def test_report_prints_each_margin(tmp_path):
    rows = [steady((0.09, 0.11, 0.09), 0), steady((0.11, 0.09, 0.11), 1)]
    make_run(tmp_path, "tt", rows, [10, 30])
    assert margins.main([str(tmp_path), "--corner", "tt", "--samples", "2"]) == 0
