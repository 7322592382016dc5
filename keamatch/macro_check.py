import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy

WORDS = 16
BITS = 16
RAW_NAME = "macro_test.raw"
REPORTED = 10

INPUTS = ["we", "re", "se"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)] + [f"k{bit}" for bit in range(BITS)]
OUTPUTS = [f"q{bit}" for bit in range(BITS)] + [f"match{row}" for row in range(WORDS)] + [f"matchb{row}" for row in range(WORDS)]
SIGNALS = ["clk", "clk_seq", "rst_n", "pass"] + INPUTS + OUTPUTS


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Operation:
    kind: str
    address: int = 0
    value: int = 0

    def __str__(self):
        return {"write": f"write {self.address} {self.value:04x}", "read": f"read {self.address}",
                "search": f"search {self.value:04x}"}.get(self.kind, self.kind)


def checkerboard(inverse, row):
    word = 0xAAAA if row % 2 else 0x5555
    return word ^ 0xFFFF if inverse else word


def address_word(row):
    nibble = row & 0xF
    return (nibble << 12) | ((~nibble & 0xF) << 8) | (nibble << 4) | (~nibble & 0xF)


def expected_pattern():
    """Two checkerboard backgrounds and an address pass, 180 operations."""
    pattern = []
    for inverse in (False, True):
        pattern += [Operation("write", row, checkerboard(inverse, row)) for row in range(WORDS)]
        pattern += [Operation("read", row) for row in range(WORDS)]
        pattern += [Operation("search", 0, word) for word in (0x5555, 0xAAAA)]
        pattern += [Operation("search", 0, word ^ 1 << bit) for word in (0x5555, 0xAAAA) for bit in range(BITS)]
    pattern += [Operation("write", row, address_word(row)) for row in range(WORDS)]
    pattern += [Operation("search", 0, address_word(row)) for row in range(WORDS)]
    pattern += [Operation("read", row) for row in range(WORDS)]
    return pattern


# raw file

def read_raw(path):
    """Signals of an ngspice binary raw file, by lower-case node name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CheckError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode("ascii", "replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    flags = re.search(r"Flags:\s*(.*)", header)
    if not (variables and points and flags) or "complex" in flags[1]:
        raise CheckError(f"{path} has no real transient header")
    count, length = int(variables[1]), int(points[1])
    names = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+\S+", header.partition("\nVariables:")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise CheckError(f"{path} lists {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * length:
        raise CheckError(f"{path} holds {len(body)} bytes of data, not {8 * count * length}")
    table = numpy.frombuffer(body, dtype="<f8").reshape(length, count)
    if not numpy.all(numpy.isfinite(table)):
        raise CheckError(f"{path} holds values that are not finite")
    signals = {}
    for index, name in names:
        name = name.lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        signals[match[1] if match else name] = table[:, int(index)]
    return signals


# waveforms

def crossings(time, wave, level):
    """Times and directions (+1 rising, -1 falling) at which wave crosses level."""
    above = wave > level
    steps = numpy.nonzero(above[1:] != above[:-1])[0]
    before, after = wave[steps], wave[steps + 1]
    times = time[steps] + (level - before) * (time[steps + 1] - time[steps]) / (after - before)
    return times, numpy.where(after > before, 1, -1)


def level_at(time, wave, when, threshold):
    return bool(numpy.interp(when, time, wave) > threshold)


def word_at(time, signals, names, when, threshold):
    return sum(level_at(time, signals[name], when, threshold) << bit for bit, name in enumerate(names))


@dataclass(frozen=True)
class Record:
    operation: Operation
    outputs: tuple
    settle_ns: float


@dataclass
class Result:
    errors: int
    operations: int
    margin_ns: float
    notes: list
    records: list


def check(signals, vdd, whole=True):
    """Every operation of the run against the pattern. A piece of the run (whole=False) is
    checked as far as it goes, without the PASS strobes and the count of operations never run."""
    missing = [name for name in ["time", *SIGNALS] if name not in signals]
    if missing:
        raise CheckError(f"the run saved no {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    time = signals["time"]
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise CheckError("the time axis is not increasing")
    threshold = vdd / 2
    pattern = expected_pattern()
    pass_cycle = len(pattern) + 1

    # clock edges after reset release
    release, direction = crossings(time, signals["rst_n"], threshold)
    if not numpy.any(direction > 0):
        raise CheckError("RST_N is never released")
    release = release[direction > 0][0]
    edges, direction = crossings(time, signals["clk"], threshold)
    falls = edges[(direction < 0) & (edges > release)]
    edges, direction = crossings(time, signals["clk_seq"], threshold)
    captures = edges[(direction > 0) & (edges > release)]
    if whole and (len(captures) <= pass_cycle or not numpy.any(falls > captures[pass_cycle - 1])):
        raise CheckError(f"the run ends before the PASS strobe at rise {pass_cycle} of the sequencer clock")

    moves = numpy.sort(numpy.concatenate([crossings(time, signals[name], threshold)[0] for name in OUTPUTS]))

    notes, failed, issued, margins, records = [], 0, [], [], []
    stored = {}
    for index, fall in enumerate(falls):
        later = captures[captures > fall]
        if not len(later):
            break
        capture = later[0]
        following = falls[index + 1] if index + 1 < len(falls) else time[-1]

        # output timing against the capturing edge
        window = moves[(moves > fall) & (moves < following)]
        late = False
        if len(window):
            margins.append(capture - window[-1])
            late = window[-1] > capture

        enables = [level_at(time, signals[name], fall, threshold) for name in ("we", "re", "se")]
        if not any(enables):
            if late:
                failed += 1
                notes.append(f"an output moved after the capture at {capture * 1e9:.3f} ns in an idle cycle")
            continue
        address = word_at(time, signals, [f"a{bit}" for bit in range(4)], fall, threshold)
        data = word_at(time, signals, [f"d{bit}" for bit in range(BITS)], fall, threshold)
        key = word_at(time, signals, [f"k{bit}" for bit in range(BITS)], fall, threshold)
        number = len(issued)
        at = f"operation {number} at {fall * 1e9:.3f} ns"
        if sum(enables) > 1:
            issued.append(Operation("several"))
            failed += 1
            notes.append(f"{at} asserts more than one of WE, RE and SE")
            continue
        kind = ("write", "read", "search")[enables.index(True)]
        operation = {"write": Operation("write", address, data), "read": Operation("read", address),
                     "search": Operation("search", 0, key)}[kind]
        issued.append(operation)

        problems, outputs = [], ()
        if number >= len(pattern) or operation != pattern[number]:
            problems.append(f"issued {operation}, expected {pattern[number] if number < len(pattern) else 'nothing'}")
        if late:
            problems.append(f"an output moved {(window[-1] - capture) * 1e9:.3f} ns after the capture")
        if kind == "write":
            stored[address] = data
        elif kind == "read":
            word = word_at(time, signals, [f"q{bit}" for bit in range(BITS)], capture, threshold)
            outputs = (word,)
            if address not in stored:
                problems.append(f"read {address} of a word that was never written")
            elif word != stored[address]:
                problems.append(f"read {address} gave {word:04x}, stored {stored[address]:04x}")
        else:
            match = word_at(time, signals, [f"match{row}" for row in range(WORDS)], capture, threshold)
            matchb = word_at(time, signals, [f"matchb{row}" for row in range(WORDS)], capture, threshold)
            outputs = (matchb, match)
            miss = sum((stored.get(row) != key) << row for row in range(WORDS))
            if matchb != miss:
                problems.append(f"search {key:04x} gave MATCHB {matchb:04x}, expected {miss:04x}")
            if match != matchb ^ 0xFFFF:
                problems.append(f"search {key:04x} gave MATCH {match:04x} with MATCHB {matchb:04x}")
        settle = (window[-1] - fall) * 1e9 if len(window) else float("nan")
        records.append(Record(operation, outputs, settle))
        if problems:
            failed += 1
            notes.append(f"{at}: " + "; ".join(problems))

    never = max(0, len(pattern) - len(issued)) if whole else 0
    if never:
        notes.append(f"{never} operations of the pattern never ran")

    # tester strobes, mid-cycle before and after the PASS rise
    wrong_pass = 0
    for cycle, wanted in ((pass_cycle - 1, False), (pass_cycle, True)) if whole else ():
        strobe = falls[falls > captures[cycle - 1]][0]
        if level_at(time, signals["pass"], strobe, threshold) != wanted:
            wrong_pass += 1
            notes.append(f"PASS is {'low' if wanted else 'high'} in cycle {cycle} at {strobe * 1e9:.3f} ns")

    if not margins:
        raise CheckError("no core output moved during the run")
    return Result(failed + never + wrong_pass, len(issued), min(margins) * 1e9, notes, records)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keamatch.macro_check")
    parser.add_argument("raw", nargs="?", help=f"raw file (default: {RAW_NAME} in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.raw
        if path is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise CheckError("name the raw file or set SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], RAW_NAME)
        vdd = arguments.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise CheckError("give --vdd or set SIGNOFF_VDD")
            vdd = float(os.environ["SIGNOFF_VDD"])
        result = check(read_raw(path), vdd)
    except CheckError as error:
        print(f"macro_check failed: {error}", file=sys.stderr)
        return 1
    for note in result.notes[:REPORTED]:
        print(note)
    if len(result.notes) > REPORTED:
        print(f"{len(result.notes) - REPORTED} more findings not shown")
    print(f"errors = {result.errors}")
    print(f"operations = {result.operations}")
    print(f"capture_margin_ns = {result.margin_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
