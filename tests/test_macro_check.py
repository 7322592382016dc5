import numpy
import pytest

from keamatch import macro_check
from keamatch.macro_check import CheckError, Operation, check, crossings, expected_pattern, main, read_raw

VDD = 1.8
PERIOD = 5.0
STEP = 0.05
TREE = 0.3
LAUNCH = 0.5
OPEN = 0.2
RESULT = 1.5
RAMP = 0.1
RELEASE = 2.75 * PERIOD
CYCLES = 186
GOOD_MARGIN = PERIOD / 2 + TREE - RESULT


def write_raw(path, time, signals):
    names = ["time", *(f"v({name})" for name in signals)]
    lines = ["Title: synthetic macro_test", "Plotname: Transient Analysis (linearized)", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = numpy.column_stack([time, *signals.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


class Waves:
    """Digital levels with short linear ramps, sampled on a fixed grid."""

    def __init__(self, names, end):
        self.time = numpy.arange(0.0, end + STEP / 2, STEP)
        self.changes = {name: [] for name in names}

    def set(self, name, when, high):
        self.changes[name].append((when, bool(high)))

    def sample(self):
        signals = {}
        for name, changes in self.changes.items():
            points, level = [(0.0, 0.0)], False
            for when, high in sorted(changes, key=lambda change: change[0]):
                if high != level:
                    points += [(when - RAMP / 2, VDD * level), (when + RAMP / 2, VDD * high)]
                    level = high
            times, values = zip(*points, (self.time[-1] + 1, VDD * level))
            signals[name] = numpy.interp(self.time, times, values)
        return {"time": self.time * 1e-9} | signals


def run(read_flip=None, double_rail=None, slow=None, pass_rise=181, cycles=CYCLES, skip=None):
    """A good macro running the pattern, with optional faults keyed by operation number."""
    pattern = expected_pattern()
    slow = slow or {}
    waves = Waves(macro_check.SIGNALS, cycles * PERIOD)
    for cycle in range(cycles):
        waves.set("clk", cycle * PERIOD, True)
        waves.set("clk", cycle * PERIOD + PERIOD / 2, False)
        waves.set("clk_seq", cycle * PERIOD + TREE, True)
        waves.set("clk_seq", cycle * PERIOD + PERIOD / 2 + TREE, False)
    waves.set("rst_n", RELEASE, True)

    memory = {}
    slots = [operation for number, operation in enumerate(pattern) if number != skip]
    if skip is not None:
        slots.insert(skip, None)
    for number, operation in enumerate(slots):
        launch = (3 + number) * PERIOD + TREE + LAUNCH
        fall = (3 + number) * PERIOD + PERIOD / 2
        for name in ("we", "re", "se"):
            waves.set(name, launch, operation is not None and operation.kind == {"we": "write", "re": "read", "se": "search"}[name])
        if operation is None:
            continue
        for bit in range(4):
            waves.set(f"a{bit}", launch, operation.address >> bit & 1)
        for bit in range(16):
            waves.set(f"d{bit}" if operation.kind == "write" else f"k{bit}", launch, operation.value >> bit & 1)

        outputs = dict.fromkeys(macro_check.OUTPUTS, False)
        if operation.kind == "write":
            memory[operation.address] = operation.value
        elif operation.kind == "read":
            word = memory[operation.address] ^ (read_flip[1] if read_flip and read_flip[0] == number else 0)
            outputs |= {f"q{bit}": bool(word >> bit & 1) for bit in range(16)}
        else:
            for row in range(16):
                miss = memory[row] != operation.value
                outputs[f"matchb{row}"] = miss
                outputs[f"match{row}"] = not miss or double_rail == (number, row)
        for name, high in outputs.items():
            waves.set(name, fall + OPEN, False)
            waves.set(name, fall + slow.get((number, name), RESULT), high)

    for name in ("we", "re", "se"):
        waves.set(name, (3 + len(slots)) * PERIOD + TREE + LAUNCH, False)
    if pass_rise is not None:
        waves.set("pass", (2 + pass_rise) * PERIOD + TREE + LAUNCH, True)
    return waves.sample()


def operation_number(kind, index):
    return [number for number, operation in enumerate(expected_pattern()) if operation.kind == kind][index]


@pytest.fixture(scope="module")
def good():
    return run()


def test_pattern_counts():
    pattern = expected_pattern()
    assert len(pattern) == 180
    assert [sum(operation.kind == kind for operation in pattern) for kind in ("write", "read", "search")] == [48, 48, 84]
    assert pattern[0] == Operation("write", 0, 0x5555) and pattern[67] == Operation("write", 1, 0x5555)
    assert [operation.value for operation in pattern[32:36]] == [0x5555, 0xAAAA, 0x5554, 0x5557]
    assert [operation.value for operation in pattern[49:52]] == [0xD555, 0xAAAB, 0xAAA8]
    assert pattern[65] == Operation("search", 0, 0x2AAA) and pattern[131] == Operation("search", 0, 0x2AAA)
    assert pattern[132] == Operation("write", 0, 0x0F0F) and pattern[149] == Operation("search", 0, 0x1E1E)
    assert pattern[179] == Operation("read", 15)
    assert len({operation.value for operation in pattern[148:164]}) == 16


def test_first_searches_follow_idle():
    pattern = expected_pattern()
    firsts = [number for number in range(len(pattern)) if pattern[number].kind == "search"
              and (number == 0 or pattern[number - 1].kind != "search")]
    assert firsts == [32, 98, 148]
    for number in firsts:
        assert all(operation.kind != "search" for operation in pattern[number - 16:number])


def test_one_bit_neighbours_reach_every_pass_device():
    """Over both backgrounds every row meets a one-bit mismatch in every bit with the stored bit 0 and 1."""
    pattern = expected_pattern()
    seen = set()
    for background in (0, 1):
        stored = {operation.address: operation.value for operation in pattern[66 * background:66 * background + 16]}
        for operation in pattern[66 * background + 32:66 * background + 66]:
            for row, word in stored.items():
                difference = word ^ operation.value
                if difference and difference & (difference - 1) == 0:
                    bit = difference.bit_length() - 1
                    seen.add((row, bit, word >> bit & 1))
    assert len(seen) == 16 * 16 * 2


def test_crossings_known_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    times, directions = crossings(time, numpy.array([0.0, 0.0, 1.8, 1.8, 0.0]), 0.9)
    assert times == pytest.approx([1.5, 3.5])
    assert list(directions) == [1, -1]


def test_good_run(good):
    result = check(good, VDD)
    assert result.errors == 0, result.notes
    assert result.operations == 180
    assert len(result.records) == 180
    assert all(record.settle_ns == pytest.approx(RESULT, abs=STEP) for record in result.records if record.operation.kind != "write")
    assert result.margin_ns == pytest.approx(GOOD_MARGIN, abs=STEP)


def test_wrong_read_bit():
    result = check(run(read_flip=(operation_number("read", 5), 0x0008)), VDD)
    assert result.errors == 1
    assert "gave" in result.notes[0]


def test_double_rail():
    result = check(run(double_rail=(operation_number("search", 3), 6)), VDD)
    assert result.errors == 1
    assert "MATCH" in result.notes[0]


def test_missing_operation():
    result = check(run(skip=100), VDD)
    assert result.operations == 179
    assert result.errors >= 1


@pytest.mark.parametrize("pass_rise", [180, 182, None])
def test_pass_early_late_or_never(pass_rise):
    result = check(run(pass_rise=pass_rise), VDD)
    assert result.errors == 1
    assert "PASS" in result.notes[0]


def test_late_output():
    number = operation_number("search", 10)
    result = check(run(slow={(number, "matchb3"): PERIOD / 2 + TREE + 0.2}), VDD)
    assert result.margin_ns == pytest.approx(-0.2, abs=STEP)
    assert result.errors == 1


@pytest.mark.parametrize("order", [(2.0, 2.3), (2.3, 2.0)])
def test_smallest_margin_either_order(order):
    early, late = operation_number("read", 3), operation_number("search", 30)
    result = check(run(slow={(early, "q1"): order[0], (late, "matchb1"): order[1]}), VDD)
    assert result.errors == 0
    assert result.margin_ns == pytest.approx(PERIOD / 2 + TREE - 2.3, abs=STEP)


def test_main_prints_figures(tmp_path, good, capsys, monkeypatch):
    write_raw(tmp_path / "macro_test.raw", good["time"], {name: good[name] for name in macro_check.SIGNALS})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed and "operations = 180" in printed and "capture_margin_ns = 1.3" in printed


def test_raw_round_trip(tmp_path, good):
    write_raw(tmp_path / "run.raw", good["time"], {"clk": good["clk"], "pass": good["pass"]})
    signals = read_raw(tmp_path / "run.raw")
    assert numpy.array_equal(signals["clk"], good["clk"]) and numpy.array_equal(signals["time"], good["time"])


def test_missing_file(tmp_path):
    assert main([str(tmp_path / "absent.raw"), "--vdd", "1.8"]) == 1


def test_missing_signal(tmp_path, good):
    write_raw(tmp_path / "run.raw", good["time"], {name: good[name] for name in macro_check.SIGNALS if name != "matchb7"})
    assert main([str(tmp_path / "run.raw"), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("damage", ["truncated", "header"])
def test_garbled_file(tmp_path, good, damage):
    path = tmp_path / "run.raw"
    write_raw(path, good["time"], {name: good[name] for name in macro_check.SIGNALS})
    data = path.read_bytes()
    path.write_bytes(data[:-12] if damage == "truncated" else data.replace(b"No. Points", b"No. Pints"))
    assert main([str(path), "--vdd", "1.8"]) == 1


def test_run_too_short():
    with pytest.raises(CheckError, match="ends before"):
        check(run(cycles=150), VDD)


def test_piece_of_run():
    result = check(run(cycles=40), VDD, whole=False)
    assert result.errors == 0, result.notes
    assert result.operations == 36
    assert [record.outputs for record in result.records[32:34]] == [(0xAAAA, 0x5555), (0x5555, 0xAAAA)]
    assert result.records[16].outputs == (0x5555,)
