#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_tdc_line.py  Writes spice/tdc_line.sp, the 75-cell line netlist
# ------------------------------------------------------------------------------

import sys

CELLS = 75
TAPS = 72
FIRST_TAP_CELL = 2
# RUN0 to RUN2 feed nine cells each, RUN3 to RUN8 eight
SEGMENT_SIZES = [9, 9, 9, 8, 8, 8, 8, 8, 8]


def segment_of(cell):
    start = 0
    for index, size in enumerate(SEGMENT_SIZES):
        if cell < start + size:
            return index
        start += size
    raise ValueError(cell)


def wrap(prefix, names, width=100):
    lines, line = [], prefix
    for name in names:
        if len(line) + len(name) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + name
    lines.append(line)
    return "\n".join(lines)


def netlist():
    runs = [f"RUN{k}" for k in range(8, -1, -1)]
    run_bs = [f"RUN_B{k}" for k in range(8, -1, -1)]
    taps = [f"TAP{k}" for k in range(TAPS - 1, -1, -1)]
    out = []
    rule = "* " + "-" * 78
    out += [rule, "* tdc_line.sp  75-cell delay line with tap samplers and buffers", rule, "",
            "* Written by spice/make_tdc_line.py; edit that script, not this file.", ""]
    out.append(wrap(".subckt tdc_line", ["CLK_P", "CLK_N"] + runs + run_bs + ["HOLD"] + taps + ["VDD", "VSS"]))
    out += ["", rule, "* Segment rails", rule, "",
            "* One header and footer pair for each RUN leaf, shared by its cells.", ""]
    for segment in range(len(SEGMENT_SIZES)):
        out.append(f"xgate{segment:<3} vh{segment} vl{segment} RUN{segment} RUN_B{segment} VDD VSS segment_gate")
    out += ["", rule, "* Cells", rule, "",
            "* Cells 0 and 1 are lead dummies, cells 2 to 73 carry taps 0 to 71 and cell 74",
            "* is the tail dummy. The rails are twisted between cells, so each rail is one",
            "* inverter chain. Every cell is its own instance for mismatch.", ""]
    for cell in range(CELLS):
        inputs = "CLK_P CLK_N" if cell == 0 else f"n{cell - 1} p{cell - 1}"
        segment = segment_of(cell)
        out.append(f"xcell{cell:<3} {inputs} p{cell} n{cell} RUN{segment} RUN_B{segment} VDD VSS "
                   f"sp{cell} sn{cell} vh{segment} vl{segment} delay_cell")
    out += ["", rule, "* Tap buffers", rule, "",
            "* Tap k reads SAMPLE_P of cell k + 2 for even k and SAMPLE_N for odd k, so every",
            "* TAP bit is the clock level at stop. The other output gets an equal buffer whose",
            "* output is unused, so that both sampler outputs carry the same load.", ""]
    for tap in range(TAPS):
        cell = tap + FIRST_TAP_CELL
        read, other = (f"sp{cell}", f"sn{cell}") if tap % 2 == 0 else (f"sn{cell}", f"sp{cell}")
        out.append(f"xtap{tap:<3} {read:<5} HOLD TAP{tap:<3} VDD VSS tap_buffer")
        out.append(f"xbal{tap:<3} {other:<5} HOLD bal{tap:<4} VDD VSS tap_buffer")
    out += ["", rule, "* Wire loads, estimated until drawn", rule, "",
            "* Straps run over a segment at a 6 um cell pitch, 54 um of Metal2 at about",
            "* 0.15 fF/um, so 8 fF each. The rail between two cells and the branch to the",
            "* sampler are in the 1 fF that each cell carries on each rail.", ""]
    for segment in range(len(SEGMENT_SIZES)):
        out.append(f"xwr{segment:<3} RUN{segment}   VSS cparasitic C=8f")
        out.append(f"xwrb{segment:<2} RUN_B{segment} VSS cparasitic C=8f")
    out += ["", ".ends tdc_line", ""]
    return "\n".join(out)


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "spice/tdc_line.sp"
    with open(path, "w") as handle:
        handle.write(netlist())
