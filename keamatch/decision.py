"""Match-line decisions of a search bench, read from its wrdata table.

A decision is right when the right rail crosses VDD/2 within the deadline after SEARCH crosses VDD/2
and stays above VDD/2 until SEARCH falls, and the other rail stays below 0.3 VDD until then. A rail that
rises and falls back before SEARCH falls is a decision undone, so it counts as wrong. The cases are the last SEARCH pulses of the
run, in the order given; earlier pulses only warm the row up.

The charge current is the magnitude of the sense amplifier's supply current 1 ns after the decision.
Current flowing back into the supply counts as much as current drawn.

With the compare nodes, each case also gets the margins of the sense path, read when the latch fires, which is
the first moment one of its first-stage nodes (the column latch) crosses VDD/2; by then its clocked source has
risen and both inputs carry its kick. For a mismatch that is the level margin, SML minus the copy of VMISS at
the latch's other input (vcopy), and the SML peak minus VMISS; for an all-match row the all-match margin, vcopy
minus SML, and the SML rise from SEARCH until MATCH crosses VDD/2 with VMISS minus that rise; for every case,
the replica compare node and a cell's G at SEARCH rise. Given a threshold column for a case, it also prints G
minus that threshold (the match device's, with its body effect) at the decision, or at SEARCH fall when no
rail rose.
"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy

RIGHT_RAIL = {"first_search": "matchb", "match": "match", "miss_first": "matchb", "miss_last": "matchb"}
COMPARE_NODE = {"first_search": ("g_last",), "miss_first": ("g_first",), "miss_last": ("g_last",), "match": ("g_first", "g_last")}
NEEDED = ("search", "match", "matchb", "vdd", "isa")
COMPARE_NEEDED = ("ml", "sml", "vmiss", "vcopy", "latch", "g_replica")
# a probe that reads below this throughout is not connected
PROBE_FLOOR_V = 1e-3
CHARGE_SAMPLE_S = 1e-9
OTHER_RAIL_SHARE = 0.3


class BadInput(Exception):
    """The table can't be judged: a missing file, signal or pulse, or a garbled number."""


@dataclasses.dataclass
class Case:
    name: str
    right: bool
    delay_s: float = math.nan
    charge_current_a: float = math.nan
    compare_node_v: float = math.nan
    sml_peak_v: float = math.nan
    ml_minus_sml_v: float = math.nan
    replica_v: float = math.nan
    level_margin_v: float = math.nan
    match_margin_v: float = math.nan
    sml_margin_v: float = math.nan
    match_sml_rise_v: float = math.nan
    match_sml_margin_v: float = math.nan
    headroom_v: float = math.nan
    why: str = ""


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no waveform table at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BadInput(f"{path} does not start with a header of distinct names beginning with time")
    try:
        values = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadInput(f"{path}: a value is not a number ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise BadInput(f"{path}: some rows have another number of columns than the header")
    if not numpy.all(numpy.isfinite(values)):
        raise BadInput(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise BadInput(f"{path}: time does not rise from row to row")
    return {name: values[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising):
    """Times where the wave crosses the level in the given direction, by linear interpolation."""
    above = wave >= level
    edges = numpy.flatnonzero(above[1:] & ~above[:-1]) if rising else numpy.flatnonzero(~above[1:] & above[:-1])
    share = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def at(time, wave, moment):
    return float(numpy.interp(moment, time, wave))


def peak(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    return max(float(numpy.max(wave[inside], initial=-math.inf)), at(time, wave, start), at(time, wave, stop))


def trough(time, wave, start, stop):
    """Lowest value after start, up to and including stop."""
    inside = (time > start) & (time <= stop)
    return min(float(numpy.min(wave[inside], initial=math.inf)), at(time, wave, stop))


def fired(table, rise, fall, half):
    """When the latch fires within one pulse: its first-stage nodes' first rise through VDD/2, or nan."""
    moments = [moment for moment in crossings(table["time"], table["latch"], half, True) if rise <= moment <= fall]
    return moments[0] if moments else math.nan


def margins(case, table, rise, fall, decided, fire):
    """The sense-path margins of one case, filled into it."""
    time = table["time"]
    vmiss = at(time, table["vmiss"], rise)
    gap = math.nan if math.isnan(fire) else at(time, table["sml"], fire) - at(time, table["vcopy"], fire)
    if RIGHT_RAIL[case.name] == "matchb":
        case.sml_margin_v = case.sml_peak_v - vmiss
        case.level_margin_v = gap
    else:
        case.match_margin_v = -gap
        if case.right:
            case.match_sml_rise_v = peak(time, table["sml"], rise, decided) - at(time, table["sml"], rise)
            case.match_sml_margin_v = vmiss - case.match_sml_rise_v


def pulses(table, half):
    rises = crossings(table["time"], table["search"], half, True)
    falls = crossings(table["time"], table["search"], half, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((float(rise), float(later[0])))
    return found


def judge(table, cases, deadline_s, compare_nodes=False, nodes=None, thresholds=None):
    """One Case for each name in cases, from the last len(cases) SEARCH pulses of the table.

    nodes maps a case to the column of its compare node in place of COMPARE_NODE's, and thresholds
    a case to the column of its match device's threshold; both need compare_nodes.
    """
    nodes, thresholds = nodes or {}, thresholds or {}
    if unknown := [name for name in [*cases, *nodes, *thresholds] if name not in RIGHT_RAIL]:
        raise BadInput(f"unknown case {', '.join(unknown)}; the cases are {', '.join(RIGHT_RAIL)}")
    if (nodes or thresholds) and not compare_nodes:
        raise BadInput("compare-node and threshold columns need the compare nodes")
    node_columns = {name: (nodes[name],) if name in nodes else COMPARE_NODE[name] for name in cases}
    wanted = list(NEEDED)
    if compare_nodes:
        wanted += COMPARE_NEEDED + tuple(column for name in cases for column in node_columns[name])
        wanted += tuple(thresholds[name] for name in cases if name in thresholds)
    if missing := sorted({name for name in wanted if name not in table}):
        raise BadInput(f"the table lacks {', '.join(missing)}")
    time = table["time"]
    vdd = float(numpy.median(table["vdd"]))
    if not 0.5 < vdd < 5:
        raise BadInput(f"the supply reads {vdd:g} V")
    if compare_nodes:
        for probe in ("vcopy", "latch"):
            if numpy.max(numpy.abs(table[probe])) < PROBE_FLOOR_V:
                raise BadInput(f"{probe} reads 0 V throughout, so its probe is not connected to the sense amplifier")
    found = pulses(table, vdd / 2)
    if len(found) < len(cases):
        raise BadInput(f"{len(found)} whole SEARCH pulses for {len(cases)} cases")
    results = []
    for name, (rise, fall) in zip(cases, found[len(found) - len(cases):]):
        right, other = RIGHT_RAIL[name], "matchb" if RIGHT_RAIL[name] == "match" else "match"
        case = Case(name, False)
        ups = [moment for moment in crossings(time, table[right], vdd / 2, True) if rise <= moment <= fall]
        wrong_ups = [moment for moment in crossings(time, table[other], vdd / 2, True) if rise <= moment <= fall]
        decided = min(ups[:1] + wrong_ups[:1], default=math.nan)
        other_peak = peak(time, table[other], rise, fall)
        if at(time, table[right], rise) >= vdd / 2:
            case.why = f"{right} was already high when SEARCH rose"
        elif not ups:
            case.why = f"{right} never crossed VDD/2"
        elif other_peak >= OTHER_RAIL_SHARE * vdd:
            case.why = f"{other} reached {other_peak:.3f} V"
        elif ups[0] - rise > deadline_s:
            case.why = f"{right} crossed VDD/2 {1e9 * (ups[0] - rise):.3f} ns after SEARCH, past the deadline"
        elif (low := trough(time, table[right], ups[0], fall)) < vdd / 2:
            case.why = f"{right} fell back to {low:.3f} V before SEARCH fell"
        else:
            case.right, case.delay_s = True, ups[0] - rise
            sample = ups[0] + CHARGE_SAMPLE_S
            if sample > fall:
                raise BadInput(f"SEARCH falls {1e9 * (fall - ups[0]):.3f} ns after the decision, before the charge-current sample")
            case.charge_current_a = abs(at(time, table["isa"], sample))
        if compare_nodes:
            case.compare_node_v = max(at(time, table[node], rise) for node in node_columns[name])
            if name in thresholds:
                moment = fall if math.isnan(decided) else decided
                case.headroom_v = case.compare_node_v - at(time, table[thresholds[name]], moment)
            case.replica_v = at(time, table["g_replica"], rise)
            case.sml_peak_v = peak(time, table["sml"], rise, fall)
            if not math.isnan(decided):
                case.ml_minus_sml_v = at(time, table["ml"], decided) - at(time, table["sml"], decided)
            fire = fired(table, rise, fall, vdd / 2)
            if case.right and math.isnan(fire):
                raise BadInput(f"{right} rose in case {name} but the latch probe never crossed VDD/2")
            margins(case, table, rise, fall, decided, fire)
        results.append(case)
    return results


def report(results, compare_nodes=False):
    """The bench's figure lines."""
    lines = []
    for case in results:
        lines.append(f"* {case.name}: " + ("right" if case.right else f"wrong, {case.why}"))
        if case.right:
            lines += [f"delay_ns = {1e9 * case.delay_s:.6g}", f"delay_{case.name}_ns = {1e9 * case.delay_s:.6g}",
                      f"charge_current_ua = {1e6 * case.charge_current_a:.6g}"]
        if compare_nodes:
            lines += [f"g_v = {case.compare_node_v:.6g}", f"g_{case.name}_v = {case.compare_node_v:.6g}",
                      f"sml_peak_v = {case.sml_peak_v:.6g}", f"g_replica_v = {case.replica_v:.6g}"]
            if RIGHT_RAIL[case.name] == "matchb":
                lines.append(f"replica_minus_g_v = {case.replica_v - case.compare_node_v:.6g}")
            optional = (("ml_minus_sml_v", case.ml_minus_sml_v), ("level_margin_v", case.level_margin_v),
                        ("match_margin_v", case.match_margin_v), ("sml_margin_v", case.sml_margin_v),
                        ("match_sml_rise_v", case.match_sml_rise_v), ("match_sml_margin_v", case.match_sml_margin_v),
                        ("headroom_v", case.headroom_v))
            lines += [f"{name} = {value:.6g}" for name, value in optional if not math.isnan(value)]
    lines.append(f"wrong_decisions = {sum(not case.right for case in results)}")
    return lines


def pairs(settings):
    """CASE=COLUMN settings as a dict; a setting without '=' or given twice for a case is refused."""
    found = {}
    for setting in settings:
        name, equals, column = setting.partition("=")
        if not equals or not name or not column:
            raise BadInput(f"'{setting}' is not CASE=COLUMN")
        if name in found:
            raise BadInput(f"case {name} is given twice")
        found[name] = column.lower()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keamatch.decision", description=__doc__.split("\n")[0])
    parser.add_argument("--cases", required=True, help="comma-separated case names, in the order of the last SEARCH pulses")
    parser.add_argument("--deadline-ns", type=float, required=True, help="latest decision after SEARCH that counts as right")
    parser.add_argument("--compare-nodes", action="store_true", help="also print the compare nodes and the margins of the sense path")
    parser.add_argument("--compare-node", action="append", default=[], metavar="CASE=COLUMN",
                        help="the column of a case's compare node, in place of the first or last bit's G")
    parser.add_argument("--threshold", action="append", default=[], metavar="CASE=COLUMN",
                        help="the column of the threshold of a case's match device, for G minus it")
    parser.add_argument("--table", help="the wrdata table (default: search.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        nodes, thresholds = pairs(args.compare_node), pairs(args.threshold)
    except BadInput as error:
        print(f"decision: {error}", file=sys.stderr)
        return 2
    if args.table is None and "SIGNOFF_DIR" not in os.environ:
        print("decision: give --table, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    path = args.table or Path(os.environ["SIGNOFF_DIR"], "search.txt")
    try:
        results = judge(read_table(path), args.cases.split(","), args.deadline_ns * 1e-9, args.compare_nodes,
                        nodes, thresholds)
    except BadInput as error:
        print(f"decision: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(results, args.compare_nodes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
