import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from keamatch import macro_check

CONFIG = "signoff/keamatch.toml"
REFERENCE = {"relative_tolerance": "1e-4", "device_bypass": "0"}
SETTINGS = ("chosen", "reference")

# a piece of each long bench that holds every kind of operation it has
PIECES = {"macro_test": {"cycles": "40", "period_ns": "8"}}

COST_LINES = {"cpu_s": "Transient analysis time", "iterations": "Transient iterations", "points": "Transient timepoints"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


class ToleranceError(Exception):
    pass


@dataclass
class Run:
    label: str
    folder: Path
    log: str
    cost: dict


@dataclass
class Difference:
    name: str
    chosen: str
    reference: str
    agrees: bool


def transient_cost(log):
    """CPU seconds, Newton iterations and time points of the transient, from ngspice's rusage lines."""
    cost = {}
    for key, label in COST_LINES.items():
        found = re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise ToleranceError(f"the log has no '{label}' line, so the transient did not finish")
        cost[key] = float(found[-1])
    return cost


def printed_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def compare_figures(chosen, reference, relative):
    differences = []
    for name in sorted(set(chosen) | set(reference)):
        if name not in chosen or name not in reference:
            raise ToleranceError(f"figure {name} is printed by one run only")
        a, b = chosen[name], reference[name]
        agrees = math.isclose(a, b, rel_tol=relative, abs_tol=0.0) or a == b
        differences.append(Difference(name, f"{a:g}", f"{b:g}", agrees))
    return differences


def compare_records(chosen, reference, time_ns):
    """Operation by operation: the same operation and outputs, and the last output move within time_ns."""
    if not chosen or len(chosen) != len(reference):
        raise ToleranceError(f"the runs decoded {len(chosen)} and {len(reference)} operations")
    differences = []
    worst = {}
    for number, (a, b) in enumerate(zip(chosen, reference)):
        if a.operation != b.operation or a.outputs != b.outputs:
            differences.append(Difference(f"operation {number}", f"{a.operation} {a.outputs}",
                                          f"{b.operation} {b.outputs}", False))
        kind = a.operation.kind
        if math.isnan(a.settle_ns) != math.isnan(b.settle_ns):
            differences.append(Difference(f"operation {number} settling", f"{a.settle_ns}", f"{b.settle_ns}", False))
            continue
        if not math.isnan(a.settle_ns):
            step = abs(a.settle_ns - b.settle_ns)
            if kind not in worst or step > worst[kind][0]:
                worst[kind] = (step, number, a.settle_ns, b.settle_ns)
    first = next((number for number, record in enumerate(chosen) if record.operation.kind == "search"), None)
    if first is not None and not math.isnan(chosen[first].settle_ns) and not math.isnan(reference[first].settle_ns):
        a, b = chosen[first].settle_ns, reference[first].settle_ns
        differences.append(Difference(f"first search settling (operation {first})", f"{a:.4f} ns", f"{b:.4f} ns",
                                      abs(a - b) <= time_ns))
    for kind, (step, number, a, b) in sorted(worst.items()):
        differences.append(Difference(f"{kind} settling, largest change (operation {number})",
                                      f"{a:.4f} ns", f"{b:.4f} ns", step <= time_ns))
    return differences


def compare_macro_test(runs, vdd, time_ns):
    results = []
    for run in runs:
        signals = macro_check.read_raw(run.folder / macro_check.RAW_NAME)
        try:
            results.append(macro_check.check(signals, vdd, whole=False))
        except macro_check.CheckError as error:
            raise ToleranceError(f"{run.label} run: {error}") from None
    chosen, reference = results
    differences = compare_records(chosen.records, reference.records, time_ns)
    differences.append(Difference("errors", str(chosen.errors), str(reference.errors), chosen.errors == reference.errors))
    differences.append(Difference("operations", str(chosen.operations), str(reference.operations),
                                  chosen.operations == reference.operations))
    differences.append(Difference("capture_margin_ns", f"{chosen.margin_ns:.4f}", f"{reference.margin_ns:.4f}",
                                  abs(chosen.margin_ns - reference.margin_ns) <= time_ns))
    return differences


def run_folder(out, bench):
    folders = sorted((out / "spec" / bench).glob("*/"))
    if len(folders) != 1:
        raise ToleranceError(f"expected one run folder under {out / 'spec' / bench}, found {len(folders)}")
    return folders[0]


def start(bench, corner, label, parameters, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for name, value in parameters.items():
        command += ["--at", f"{name}={value}"]
    print(" ".join(command), flush=True)
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(label, process, out, bench):
    # the bench's own post script may refuse a piece of a run, so the exit status alone decides nothing
    if process is not None:
        output, _ = process.communicate()
        (out / "signoff.log").write_text(output)
    folder = run_folder(out, bench)
    log_path = folder / "run.log"
    if not log_path.exists():
        raise ToleranceError(f"{label} run wrote no {log_path}")
    log = log_path.read_text(errors="replace")
    return Run(label, folder, log, transient_cost(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keamatch.tolerance")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/tolerance")
    parser.add_argument("--time-ps", type=float, default=20.0, help="largest accepted change of a settling time")
    parser.add_argument("--relative", type=float, default=0.01, help="largest accepted relative change of a figure")
    parser.add_argument("--try", dest="trial", action="append", default=[], metavar="NAME=VALUE",
                        help="run the chosen side with this setting in place of the deck's")
    parser.add_argument("--keep-reference", action="store_true",
                        help="reuse a finished reference run of the same bench and corner")
    arguments = parser.parse_args(argv)
    bench = arguments.bench

    try:
        deck = Path("benches") / f"{bench}.sp"
        if not deck.exists():
            raise ToleranceError(f"no deck {deck}")
        text = deck.read_text()
        for name in REFERENCE:
            if not re.search(rf"(?im)^\.param\b.*\b{name}\s*=", text):
                raise ToleranceError(f"{deck} sets no .param {name}, so its settings cannot be switched")
        if "rusage" not in text:
            raise ToleranceError(f"{deck} prints no rusage lines")

        trial = dict(setting.split("=", 1) for setting in arguments.trial)
        if any(name not in REFERENCE for name in trial):
            raise ToleranceError(f"--try takes only {', '.join(REFERENCE)}")
        piece = PIECES.get(bench, {})
        processes = {}
        for label in SETTINGS:
            out = Path(arguments.out) / bench / arguments.corner / label
            if label == "reference" and arguments.keep_reference:
                processes[label] = (None, out)
                continue
            parameters = piece | (REFERENCE if label == "reference" else trial)
            processes[label] = (start(bench, arguments.corner, label, parameters, out), out)
        runs = [finish(label, process, out, bench) for label, (process, out) in processes.items()]

        if bench == "macro_test":
            vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (runs[0].folder / "run.sp").read_text())[1])
            differences = compare_macro_test(runs, vdd, arguments.time_ps * 1e-3)
        else:
            differences = compare_figures(printed_figures(runs[0].log), printed_figures(runs[1].log), arguments.relative)
        if not differences:
            raise ToleranceError("the runs printed nothing to compare")
    except (ToleranceError, macro_check.CheckError, OSError) as error:
        print(f"tolerance failed: {error}", file=sys.stderr)
        return 1

    piece_text = ", ".join(f"{name} {value}" for name, value in piece.items()) or "whole run"
    chosen_text = ", ".join(f"{name} {value}" for name, value in trial.items()) or "the deck's settings"
    print(f"\n{bench} at {arguments.corner} ({piece_text}): {chosen_text} against reltol 1e-4 without bypass\n")
    print(f"{'':<48} {'chosen':>24} {'reference':>24}")
    for run_name, key, form in (("transient CPU-s", "cpu_s", "{:.1f}"), ("Newton iterations", "iterations", "{:.0f}"),
                                ("time points", "points", "{:.0f}")):
        print(f"{run_name:<48} {form.format(runs[0].cost[key]):>24} {form.format(runs[1].cost[key]):>24}")
    for run in runs:
        run.cost["per_point"] = run.cost["iterations"] / run.cost["points"]
    print(f"{'iterations per time point':<48} {runs[0].cost['per_point']:>24.2f} {runs[1].cost['per_point']:>24.2f}")
    if "cycles" in piece:
        cycles = float(piece["cycles"])
        print(f"{'transient CPU-s per simulated cycle':<48} {runs[0].cost['cpu_s'] / cycles:>24.2f} "
              f"{runs[1].cost['cpu_s'] / cycles:>24.2f}")
    print()
    for difference in differences:
        mark = "same" if difference.agrees else "DIFFERS"
        print(f"{difference.name:<48} {difference.chosen:>24} {difference.reference:>24}  {mark}")
    disagreements = sum(not difference.agrees for difference in differences)
    print(f"\n{len(differences) - disagreements} agree, {disagreements} differ "
          f"(settling within {arguments.time_ps:g} ps, figures within {arguments.relative:.0%})")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main())
