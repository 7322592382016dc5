"""The plan's sense-path margins in sigma, from a mismatch run of search_margin and block_ml_sense at one corner.

Each search_margin sample is one row with the kit's mismatch on every device of the row, the reference, the
drivers and the other fifteen sense amplifiers, searched with a one-bit mismatch after idle, all-match and two
more one-bit mismatches, in bits set by the sample's seed. Its post script prints, case by case, the level
margin (SML minus the latch's copy of VMISS when the latch fires), the all-match margin (the copy minus SML
then), the SML peak minus VMISS and G minus the match device's threshold minus SML at the decision (the
headroom). block_ml_sense gives each sample's latch offset.

The margins are read at the latch's inputs, so the latch's own offset is not in the row's draw; its sigma from
block_ml_sense at the same corner is added in quadrature to each margin that it decides.

    level margin in sigma   mean / sqrt(sigma_level^2 + sigma_offset^2)   at least 6
    match margin in sigma   mean / sqrt(sigma_match^2 + sigma_offset^2)   at least 6
    SML margin in sigma     mean / sqrt(sigma_sml^2 + sigma_offset^2)     at least 6
    headroom in sigma       mean / sigma_headroom                         at least 6
    latch offset            its sigma                                     at most 12 mV
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$")
CASE = re.compile(r"^\* (\w+): (right|wrong)")
MISS_CASES = ("first_search", "miss_first", "miss_last")
SIGMA_BARS = {"level": 6.0, "match": 6.0, "sml": 6.0, "headroom": 6.0}
OFFSET_BAR_MV = 12.0


class MarginError(Exception):
    """The run can't be summarised: a missing or failed sample, a missing figure or a garbled line."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MarginError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MarginError(f"{where}: {text} is not finite")
    return value


def read_cases(path):
    """The post script's figures, case by case, and its wrong_decisions."""
    if not path.is_file():
        raise MarginError(f"no {path}")
    cases, current, wrong = {}, None, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line:
            continue
        if match := CASE.match(line):
            current = cases.setdefault(match[1], {"right": match[2] == "right"})
        elif match := FIGURE.match(line):
            if match[1] == "wrong_decisions":
                wrong = number(match[2], path)
            elif current is None:
                raise MarginError(f"{path}: figure {match[1]} before any case")
            else:
                current[match[1]] = number(match[2], path)
        else:
            raise MarginError(f"{path}: unreadable line '{line}'")
    if wrong is None:
        raise MarginError(f"{path} prints no wrong_decisions")
    return cases, int(wrong)


def read_figures(path, names):
    if not path.is_file():
        raise MarginError(f"no {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if (match := FIGURE.match(line.strip())) and match[1] in names:
            found[match[1]] = number(match[2], path)
    if missing := [name for name in names if name not in found]:
        raise MarginError(f"{path} prints no {', '.join(missing)}")
    return found


def sample_folders(root, bench, corner, samples):
    folders = {}
    for folder in (root / "spec" / bench).glob(f"{corner}_sample_*"):
        folders[int(folder.name.rsplit("_", 1)[1])] = folder
    if missing := sorted(set(range(1, samples + 1)) - set(folders)):
        raise MarginError(f"{bench} at {corner} lacks {len(missing)} of {samples} samples, the first {missing[0]}")
    return [folders[index] for index in range(1, samples + 1)]


def collect(root, corner, samples):
    """Per-sample values of every margin, and the bits each mismatch case used."""
    values = {name: [] for name in ("level", "match", "sml", "headroom", "offset")}
    bits, wrong = [], 0
    for folder in sample_folders(root / "rows", "search_margin", corner, samples):
        cases, sample_wrong = read_cases(folder / "post.log")
        wrong += sample_wrong
        chosen = read_figures(folder / "run.log", ("mismatch_bit_a", "mismatch_bit_b", "mismatch_bit_c"))
        bits += [int(chosen[name]) for name in ("mismatch_bit_a", "mismatch_bit_b", "mismatch_bit_c")]
        for name in (*MISS_CASES, "match"):
            if name not in cases:
                raise MarginError(f"{folder / 'post.log'} has no case {name}")
        for name in MISS_CASES:
            case = cases[name]
            for key, field in (("sml", "sml_margin_v"), ("headroom", "headroom_v"), ("level", "level_margin_v")):
                if field not in case:
                    raise MarginError(f"{folder / 'post.log'}: case {name} prints no {field}")
                values[key].append(case[field])
        if "match_margin_v" not in cases["match"]:
            raise MarginError(f"{folder / 'post.log'}: case match prints no match_margin_v")
        values["match"].append(cases["match"]["match_margin_v"])
    for folder in sample_folders(root / "offsets", "block_ml_sense", corner, samples):
        offsets = read_figures(folder / "run.log", ("offset_mv", "wrong_rails"))
        if offsets["wrong_rails"] != 0:
            raise MarginError(f"{folder / 'run.log'}: the offset bench raised the wrong rail")
        values["offset"].append(offsets["offset_mv"] * 1e-3)
    return {name: numpy.array(array) for name, array in values.items()}, bits, wrong


def spread(values, name):
    if len(values) < 2:
        raise MarginError(f"fewer than two values of {name}, so no sigma")
    sigma = float(numpy.std(values, ddof=1))
    if sigma == 0:
        raise MarginError(f"the {len(values)} values of {name} are all alike, so the run drew no mismatch")
    return float(numpy.mean(values)), sigma


def summarise(values):
    """Each margin's mean, sigmas and size in sigma, and the latch offset's sigma."""
    sigma_offset = spread(values["offset"], "the latch offset")[1]
    rows = {}
    for name, added in (("level", sigma_offset), ("match", sigma_offset), ("sml", sigma_offset), ("headroom", 0.0)):
        mean, sigma = spread(values[name], f"the {name} margin")
        joint = math.hypot(sigma, added)
        rows[name] = {"mean_v": mean, "sigma_v": sigma, "added_v": added, "joint_v": joint, "sigmas": mean / joint,
                      "smallest_v": float(numpy.min(values[name]))}
    return rows, sigma_offset


def report(corner, samples, rows, sigma_offset, bits, wrong, counts):
    lines = [f"margins at {corner}, {samples} samples; {counts['level']} level margins of one-bit mismatches, "
             f"mismatched bits {min(bits)} to {max(bits)}, each bit {min(bits.count(b) for b in range(16))} "
             f"to {max(bits.count(b) for b in range(16))} times",
             f"{'margin':<10} {'mean V':>9} {'sigma V':>9} {'added V':>9} {'joint V':>9} {'in sigma':>9} {'bar':>5} "
             f"{'smallest V':>11}"]
    for name, row in rows.items():
        verdict = "met" if row["sigmas"] >= SIGMA_BARS[name] else "NOT met"
        lines.append(f"{name:<10} {row['mean_v']:>9.4f} {row['sigma_v']:>9.4f} {row['added_v']:>9.4f} "
                     f"{row['joint_v']:>9.4f} {row['sigmas']:>9.2f} {SIGMA_BARS[name]:>5g} {row['smallest_v']:>11.4f}  {verdict}")
    verdict = "met" if 1e3 * sigma_offset <= OFFSET_BAR_MV else "NOT met"
    lines.append(f"latch offset, one sigma: {1e3 * sigma_offset:.2f} mV (at most {OFFSET_BAR_MV:g})  {verdict}")
    lines.append(f"wrong decisions: {wrong}")
    lines += [f"{name}_margin_sigmas = {row['sigmas']:.4g}" for name, row in rows.items()]
    lines += [f"offset_sigma_mv = {1e3 * sigma_offset:.4g}", f"wrong_decisions = {wrong}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keamatch.margins", description=__doc__.split("\n")[0])
    parser.add_argument("root", help="the folder that holds the signoff sim folders rows (search_margin) and offsets (block_ml_sense)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=300)
    args = parser.parse_args(argv)
    try:
        values, bits, wrong = collect(Path(args.root), args.corner, args.samples)
        rows, sigma_offset = summarise(values)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    counts = {name: len(array) for name, array in values.items()}
    print("\n".join(report(args.corner, args.samples, rows, sigma_offset, bits, wrong, counts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
