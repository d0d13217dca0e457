#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_replay.py  Control logic replayed from its recorded pins
# ------------------------------------------------------------------------------
"""Runs luzem_control in Icarus on the pin record of a whole-circuit run.

The transistor part of the top bench ends once the last conversion has been
captured, while the encoder still needs about twenty clock cycles to give its
RESULT. The logic's own input pins, as d_cosim saw them, are therefore replayed
into the same RTL, with the clock continued past the end of the record. Over the
span of the record the replayed ENABLE and VALID edges and RESULT words must
equal those of the logic that ran in the loop.
"""

import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = [os.path.join(ROOT, "rtl", name)
       for name in ("luzem_control.sv", "luzem_encoder.sv", "luzem_readout.sv")]
TAP_COUNT = 72
EDGE_TOLERANCE_NS = 0.002
BOUNDARY_NS = 1.5


class ReplayError(Exception):
    pass


def port_map():
    ports = {"dclk": "CLK", "dreset_n": "RESET_N", "darm": "ARM", "dstopped": "STOPPED"}
    ports.update({f"dcfg{k}": f"CONFIG[{k}]" for k in range(8)})
    ports.update({f"dtap{k}": f"TAP[{k}]" for k in range(TAP_COUNT)})
    return ports


def reaching(trace, level):
    """Indices where a [(time, level), ...] trace reaches level from the other known one."""
    found = []
    before = None
    for index, (_, now) in enumerate(trace):
        if now == level and before is not None and before != level:
            found.append(index)
        if now in "01":
            before = now
    return found


def continued_clock(trace, after, until):
    """Clock edges after the last recorded one, at the recorded period, up to until."""
    rises = [trace[index][0] for index in reaching(trace, "1")]
    falls = [trace[index][0] for index in reaching(trace, "0")]
    if len(rises) < 2 or not falls:
        raise ReplayError("the clock record holds fewer than two periods")
    period = rises[-1] - rises[-2]
    if period <= 0:
        raise ReplayError("the clock record has no period")
    edges = []
    for first, level in ((rises[-1], "1"), (falls[-1], "0")):
        when = first + period
        while when <= until:
            if when > after:
                edges.append((when, level))
            when += period
    return sorted(edges)


def stimulus(traces, until):
    """Testbench text that drives every recorded input change, then the clock."""
    ports = port_map()
    missing = [name for name in ports if name not in traces]
    if missing:
        raise ReplayError(f"no trace {missing[0]}")
    events = {}
    for name, port in ports.items():
        for when, level in traces[name]:
            events.setdefault(round(when * 1e6), []).append((port, level))
    last_clock = traces["dclk"][-1][0] if traces["dclk"] else 0.0
    for when, level in continued_clock(traces["dclk"], last_clock, until):
        events.setdefault(round(when * 1e6), []).append(("CLK", level))
    lines = [
        "`timescale 1fs/1fs",
        "module replay;",
        "  logic        CLK, RESET_N, ARM, STOPPED;",
        "  logic [7:0]  CONFIG;",
        f"  logic [{TAP_COUNT - 1}:0] TAP;",
        "  wire         ENABLE, SCLK, SDO, FRAME, VALID;",
        "  wire  [15:0] RESULT;",
        "",
        "  luzem_control control (.*);",
        "",
        "  always @(ENABLE or VALID or RESULT)",
        '    $strobe("event %0t %b %b %b", $time, ENABLE, VALID, RESULT);',
        "",
        "  initial begin",
    ]
    now = 0
    for when in sorted(events):
        if when > now:
            lines.append(f"    #{when - now};")
            now = when
        for port, level in events[when]:
            lines.append(f"    {port} <= 1'b{level};")
    if round(until * 1e6) > now:
        lines.append(f"    #{round(until * 1e6) - now};")
    lines += ["    $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def parse(text):
    """[(time in ns, ENABLE, VALID, RESULT)] from the replay's output, as strings."""
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "event":
            continue
        if len(words) != 5 or not words[1].isdigit() or len(words[2]) != 1 \
                or len(words[3]) != 1 or len(words[4]) != 16 \
                or set(words[2] + words[3] + words[4]) - set("01xz"):
            raise ReplayError(f"line {number}: unread replay output {line!r}")
        records.append((int(words[1]) * 1e-6, words[2], words[3], words[4]))
    if not records:
        raise ReplayError("the replay printed no output event")
    return records


def valid_words(records):
    """[(time, RESULT)] at each VALID that rises from a known 0."""
    words = []
    for index in reaching([(when, valid) for when, _, valid, _ in records], "1"):
        when, _, _, result = records[index]
        if set(result) - set("01"):
            raise ReplayError(f"unknown RESULT bit at {when:.3f} ns")
        words.append((when, int(result, 2)))
    return words


def enable_rises(records):
    trace = [(when, enable) for when, enable, _, _ in records]
    return [trace[index][0] for index in reaching(trace, "1")]


def agree(replayed, recorded, since, until, what):
    """Two lists of (time, value) must match, edge for edge, from since to until."""
    first = [item for item in replayed if since <= item[0] < until]
    second = [item for item in recorded if since <= item[0] < until]
    if len(first) != len(second):
        raise ReplayError(f"{len(first)} replayed against {len(second)} recorded {what} "
                          f"from {since:.3f} to {until:.3f} ns")
    for (one_time, one_value), (other_time, other_value) in zip(first, second):
        if abs(one_time - other_time) > EDGE_TOLERANCE_NS or one_value != other_value:
            raise ReplayError(f"replayed {what} at {one_time:.4f} ns differs from the record "
                              f"at {other_time:.4f} ns")


def simulate(folder, traces, until):
    """Runs the replay to until and returns its output records."""
    bench = os.path.join(folder, "replay_tb.sv")
    binary = os.path.join(folder, "replay.vvp")
    with open(bench, "w") as handle:
        handle.write(stimulus(traces, until))
    if os.path.exists(binary):
        os.remove(binary)
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", binary, bench] + RTL,
                               capture_output=True, text=True)
        if build.returncode != 0 or not os.path.exists(binary):
            raise ReplayError(f"iverilog failed: {build.stderr.strip()[:400]}")
        simulation = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    except OSError as error:
        raise ReplayError(f"cannot run Icarus: {error}") from error
    if simulation.returncode != 0:
        raise ReplayError(f"vvp failed: {simulation.stderr.strip()[:400]}")
    return parse(simulation.stdout)


def results(folder, traces, recorded_words, recorded_enable, record_end, until):
    """RESULT words of the logic up to until, checked against the record.

    recorded_words holds (time, RESULT) of each rising VALID in the record and
    recorded_enable the times of each rising ENABLE there. They are compared
    from the release of reset to BOUNDARY_NS before the end of the record.
    d_cosim gives its outputs 1 ps after their cause, within the tolerance of
    the comparison.
    """
    records = simulate(folder, traces, until)
    words = valid_words(records)
    since = reset_release(traces["dreset_n"])
    checked = record_end - BOUNDARY_NS
    agree(words, recorded_words, since, checked, "VALID edges")
    agree([(when, None) for when in enable_rises(records)],
          [(when, None) for when in recorded_enable], since, checked, "ENABLE edges")
    return words


def reset_release(trace):
    """Time of the last rise of RESET_N in the record.

    d_cosim gives its outputs their reset levels only at its first input event,
    so the edges before the release of reset are not compared.
    """
    rises = reaching(trace, "1")
    if not rises:
        raise ReplayError("RESET_N never rises in the record")
    return trace[rises[-1]][0]
