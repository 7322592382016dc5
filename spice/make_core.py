"""Writes spice/keamatch_core.spice (sixteen word rows, the periphery and the phase gating), and
spice/cam_row_schematic.spice and spice/word_row_schematic.spice (the schematic cam_row and the
word_row that places it, under names of their own).

The body is written twice: keamatch_core has every supply group on VDD, and keamatch_core_groups
gives each energy group its own supply port for the search_energy bench. Instance names and paths
are the same in both.

signoff puts the extracted layout in place of every cam_row. In keamatch_core (macro_test) only
row 0 is the drawn row; rows 1 to 15 are word_row_schematic, the same row on cam_row_schematic,
so the macro test runs one extracted row among schematic rows as the search benches do, at about
two thirds of the CPU time of sixteen extracted rows. keamatch_core_groups (search_energy) has
sixteen drawn rows, because its figure is the whole array's energy.
"""

import re
import sys
from pathlib import Path

WORDS = 16
BITS = 16
TARGET = Path(__file__).with_name("keamatch_core.spice")
# the schematic twins: every cam_row and word_row in these files renamed
TWINS = {Path(__file__).with_name(f"{name}_schematic.spice"): Path(__file__).with_name(f"{name}.spice")
         for name in ("cam_row", "word_row")}

# energy groups: search-line drivers and lines, cells, sense amplifiers, charge_reference,
# clock with SEARCH gating, decoder, read precharge and write drivers, output latches with their clock
GROUPS = ("VSL", "VCELL", "VSA", "VREF", "VCLK", "VLATCH")

# wire estimates at 0.2 fF per um; cell 5.4 um by 4.6 um, sense amplifier 24 um wide
WIRE_FF_PER_UM = 0.2
ARRAY_WIDTH_UM = BITS * 5.4
ARRAY_HEIGHT_UM = WORDS * 4.6
SENSE_WIDTH_UM = 24.0


def bus(name, count=BITS):
    return " ".join(f"{name}{index}" for index in range(count))


def mos(name, drain, gate, source, kind, width, supply):
    body = supply if kind == "pfet" else "VSS"
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width:g} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def inverter(name, output, node, nwidth, pwidth, supply):
    return [mos(f"{name}p", output, node, supply, "pfet", pwidth, supply),
            mos(f"{name}n", output, node, "VSS", "nfet", nwidth, supply)]


def nand(name, output, first, second, nwidth, pwidth, supply):
    return [mos(f"{name}pa", output, first, supply, "pfet", pwidth, supply),
            mos(f"{name}pb", output, second, supply, "pfet", pwidth, supply),
            mos(f"{name}na", output, first, f"{name}_stack", "nfet", nwidth, supply),
            mos(f"{name}nb", f"{name}_stack", second, "VSS", "nfet", nwidth, supply)]


def wire(name, node, length_um):
    return f"C{name} {node} VSS {WIRE_FF_PER_UM * length_um:.4g}f"


def body(supply, drawn_rows):
    """Instances of the core with each group on supply[group]; rows not in drawn_rows are schematic."""
    sl, cell, sense, reference, clock, latch = (supply[group] for group in GROUPS)
    lines = ["* evaluate phase while clk is low"]
    lines += inverter("Mclkb", "clkb", "CLK", 1, 2, clock)

    lines += ["", "* search = se and not clk, one driver beside each row's sense amplifier",
              "* searchb runs up the sense amplifiers; each row driver sees at most 5 fF in ml_sense and 1 fF of stub"]
    lines += nand("Msrch", "searchb", "SE", "clkb", 2, 1, clock)
    lines.append(wire("searchb", "searchb", ARRAY_HEIGHT_UM))
    for row in range(WORDS):
        lines += inverter(f"Msrow{row}", f"search{row}", "searchb", 0.42, 0.84, clock)
        lines.append(wire(f"search{row}", f"search{row}", 5))

    lines += ["", "* write enable = we and not clk, into 16 write drivers"]
    lines += nand("Mwen", "wenb", "WE", "clkb", 1, 1, clock)
    lines += inverter("Mwenbuf", "wen", "wenb", 2, 4, clock)
    lines.append(wire("wen", "wen", ARRAY_WIDTH_UM))

    lines += ["", "* read bit line precharge, off only while a read evaluates, so searches leave it still"]
    lines += nand("Mpre", "preb_n", "RE", "clkb", 1, 1, clock)
    lines += inverter("Mprebuf", "preb", "preb_n", 2, 4, clock)
    lines.append(wire("preb", "preb", ARRAY_WIDTH_UM))

    lines += ["", "* one clock for all 48 output latches, along the columns and up the row ends",
              "* two stages, so the latches close well before the reset of the rails and bit lines reaches them"]
    lines += inverter("Mlck1", "latch_clkb", "CLK", 0.42, 0.84, latch)
    lines += inverter("Mlck2", "latch_clk", "latch_clkb", 1.26, 2.52, latch)
    lines.append(wire("latch_clk", "latch_clk", ARRAY_WIDTH_UM + SENSE_WIDTH_UM + ARRAY_HEIGHT_UM))

    lines += ["", "* shared references for every row", f"Xreference bias vmiss {reference} VSS charge_reference"]

    lines += ["", "* columns"]
    for bit in range(BITS):
        lines.append(f"Xsearch{bit} K{bit} sl{bit} slb{bit} {sl} VSS sl_driver")
        lines.append(f"Xwrite{bit} D{bit} wen bl{bit} blb{bit} {clock} VSS write_driver")
        lines.append(f"Xread{bit} rbl{bit} preb q_raw{bit} {clock} VSS rbl_sense")
        lines.append(f"Xqlatch{bit} q_raw{bit} latch_clk Q{bit} {latch} VSS out_latch")

    lines += ["", "* rows", f"Xdecoder {bus('A', 4)} WE RE CLK {bus('wl', WORDS)} {bus('rwl', WORDS)} {clock} VSS row_decoder"]
    columns = " ".join([bus("bl"), bus("blb"), bus("sl"), bus("slb"), bus("rbl")])
    for row in range(WORDS):
        lines.append(f"Xrow{row} wl{row} rwl{row} {columns} search{row} bias vmiss "
                     f"match_raw{row} matchb_raw{row} {sense} {cell} VSS "
                     + ("word_row" if row in drawn_rows else "word_row_schematic"))
        lines.append(f"Xmlatch{row} match_raw{row} latch_clk MATCH{row} {latch} VSS out_latch")
        lines.append(f"Xmblatch{row} matchb_raw{row} latch_clk MATCHB{row} {latch} VSS out_latch")
    return lines


def text():
    signals = ["CLK WE RE SE", bus("A", 4), bus("D"), bus("K"), bus("Q"), bus("MATCH", WORDS), bus("MATCHB", WORDS)]
    lines = ["* generated by spice/make_core.py (make core); edit the generator, not this file",
             ".include word_row.spice", ".include word_row_schematic.spice", ".include charge_reference.spice",
             ".include sl_driver.spice", ".include write_driver.spice", ".include row_decoder.spice",
             ".include rbl_sense.spice", ".include out_latch.spice", ""]

    lines += [".subckt keamatch_core " + " ".join(signals + ["VDD VSS"]), ""]
    lines += body({group: "VDD" for group in GROUPS}, drawn_rows=(0,))
    lines += ["", ".ends keamatch_core", ""]

    lines += ["* the same core with one supply port for each energy group", ""]
    lines += [".subckt keamatch_core_groups " + " ".join(signals + list(GROUPS) + ["VSS"]), ""]
    lines += body({group: group for group in GROUPS}, drawn_rows=range(WORDS))
    lines += ["", ".ends keamatch_core_groups", ""]
    return "\n".join(lines)


def schematic_twin(source):
    """source with cam_row and word_row renamed (subcircuits, instances and includes), so that
    signoff, which puts the extracted layout in place of cam_row, leaves the twin schematic."""
    text = source.read_text()
    if not re.search(r"(?m)^\.subckt (cam_row|word_row)\b", text):
        raise SystemExit(f"{source} defines neither cam_row nor word_row")
    return (f"* generated by spice/make_core.py (make core) from {source.name}; edit that file, not this one\n"
            + re.sub(r"\b(cam_row|word_row)\b", r"\1_schematic", text))


if __name__ == "__main__":
    outputs = {TARGET: text(), **{target: schematic_twin(source) for target, source in TWINS.items()}}
    if sys.argv[1:] == ["--check"]:
        stale = [str(path) for path, content in outputs.items() if not path.exists() or path.read_text() != content]
        sys.exit(f"{', '.join(stale)} differ from what {__file__} writes" if stale else 0)
    for path, content in outputs.items():
        path.write_text(content)
