# ------------------------------------------------------------------------------
# blocks.py  block runs that feed the model
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from mismatch_figures import (LEAF_CELLS, MeasureError, crossings, first_after,  # noqa: E402
                              first_after_or, leaf_of_tap, read_raw, tap_signal, vector)

PERIOD = 1e-9
TAPS = 72
AMPLITUDES_MV = [150, 200, 250, 300, 400]
SLOT = 3e-9
FIRST_SLOT = 2e-9

# Stop pulses of the stop deck are 0.8 ns wide, so that a slow comparator
# still sets the latch and every amplitude sees the same idle time before it.
WIDTH = 0.8e-9

# The settled run reads the tap delays from the first clock edges after 1 ns,
# which have left tap 71 by this time, and the restarts begin here.
DELAY_END = {"ss": 6.0e-9, "tt": 4.5e-9, "ff": 3.6e-9}
PIN_FIRST = 0.15e-9

SWEEP_STOPS = 16
LINE_STEP = 10e-12

# Each restarted copy gets its STOP edge this long after its restart. Copies
# in one deck share one time axis, so the clock corners of each cut the steps
# of all: four copies ran at 42 s per copy and nanosecond against 17 s alone.
RESTART_LEAD = 20e-12
COPIES = 1

# Each frozen word is read from the TAP outputs this long after the freeze,
# once the samplers have regenerated and HOLD has passed them on; at the slow
# corners the TAP outputs first move about 0.5 ns after the freeze, and a tap
# still regenerating then is read by its sign.
READ = {"ss": 1.0e-9, "tt": 0.7e-9, "ff": 0.5e-9}

# The settled run goes on this long past the last restart, and every restart
# must cross the taps within RESTART_TOLERANCE of it there, before its stop can
# reach the line. Restarted from every node with uic, the line moved its edges
# by 10 to 130 ps; through the operating point, by at most 0.25 ps.
OVERLAP = 200e-12
RESTART_TOLERANCE = 1e-12

# The sweep's stop pulses come from a kit buffer, about 90 ps from the source's
# edge to the stop latch at typical. Each restart runs RESTART_MARGIN past the
# read that these delays plan, because the freeze came 105 ps later than planned
# at slow_hot.
STOP_WIDTH = 0.3e-9
STOP_BUFFER = 90e-12
RESTART_MARGIN = 200e-12


class SimulationError(Exception):
    pass


def run_ngspice(deck, folder, name):
    """Runs one deck in batch mode; any ngspice error voids the run."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} on {name} (see {log})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return text


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# ------------------------------------------------------------------------------
# Stop path: comparator and stop tree against amplitude
# ------------------------------------------------------------------------------

def cml_legs(vdd):
    """PWL points of both stop legs: one stop a slot, then an arming slot."""
    positive, negative = [], []
    for slot, amplitude in enumerate(AMPLITUDES_MV + [250]):
        low = vdd - amplitude / 2000
        start = FIRST_SLOT + slot * SLOT
        arming = slot == len(AMPLITUDES_MV)
        rise = start + (0.4e-9 if arming else 1.5e-9)
        fall = start + 2.3e-9 if arming else rise + WIDTH
        positive += [(start, low), (rise, low), (rise + 50e-12, vdd), (fall, vdd),
                     (fall + 50e-12, low)]
        negative += [(start, vdd), (rise, vdd), (rise + 50e-12, low), (fall, low),
                     (fall + 50e-12, vdd)]
    return positive, negative


def enable_points(vdd):
    points = [(0, 0)]
    for slot in range(len(AMPLITUDES_MV) + 1):
        start = FIRST_SLOT + slot * SLOT
        high = start + (1.2e-9 if slot == len(AMPLITUDES_MV) else 0.4e-9)
        points += [(start, vdd), (start + 40e-12, 0), (high, 0), (high + 40e-12, vdd)]
    return points


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stop_path_netlist(positive, negative, enable):
    """CML stop legs and ENABLE through their drivers into the comparator and tree."""
    return f"""vstp   stp_src 0 pwl({pwl(positive)})
vstn   stn_src 0 pwl({pwl(negative)})
rstp   stp_src stop_p 50
rstn   stn_src stop_n 50
venb   enb_src 0 pwl({pwl(enable)})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_2

xcomp  stop_p stop_n ibias stop vdd 0 stop_comparator
xcstop stop 0 cparasitic C=6f
xtree  stop enable run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+      hold stopped vdd 0 stop_tree"""


def stop_deck(header, netlist, vdd):
    positive, negative = cml_legs(vdd)
    end = FIRST_SLOT + (len(AMPLITUDES_MV) + 1) * SLOT
    loads = []
    for leaf, cells in enumerate(LEAF_CELLS):
        loads.append(f"xlr{leaf} run{leaf} 0 cparasitic C={cells * 15.7 + 8:.1f}f")
        loads.append(f"xlb{leaf} run_b{leaf} 0 cparasitic C={cells * 7.5 + 8:.1f}f")
    saves = " ".join([f"v(run{leaf}) v(run_b{leaf})" for leaf in range(len(LEAF_CELLS))])
    return f"""LUZEM model bench, stop path against amplitude
{header_lines(header, netlist)}
vdd    vdd    0 {vdd}
iref   vdd    ibias 20u
rref   vdd    ibias 1meg

* CML legs through 50 ohm, 40 ps edges
{stop_path_netlist(positive, negative, enable_points(vdd))}

* RUN and RUN_B gate of the line's cells and leaf straps, as in the tree bench
{chr(10).join(loads)}
xlhold hold 0 cparasitic C=174f
xlstp  stopped 0 cparasitic C=10f
xcap   cap_q cap_qn stopped vdd vdd vdd 0 sg13g2_dfrbp_1

.option reltol=1e-3 method=trap klu
.control
set num_threads=1
set filetype=binary
save v(stop_p) v(stop_n) v(stop) v(enable) v(hold) v(stopped) {saves}
tran 2p {end:.6g} 0 5p
write stop.raw
.endc
.end
"""


def leaf_freeze(vectors, time, after, half, suffix=""):
    """Freeze time of each RUN leaf: mean of RUN falling and RUN_B rising."""
    freeze = []
    for leaf in range(len(LEAF_CELLS)):
        fall = first_after(crossings(time, vector(vectors, f"v(run{leaf}{suffix})"), half, False), after)
        rise = first_after(crossings(time, vector(vectors, f"v(run_b{leaf}{suffix})"), half, True), after)
        freeze.append((fall + rise) / 2)
    return np.array(freeze)


def stop_path(vectors, vdd):
    """Delays of the stop path, in s, from the stop deck's waveforms.

    The model takes the walk, arming and clear from here. Its latch-to-RUN,
    STOPPED and HOLD delays come from the line run, on the line's real load;
    the latch-to-RUN delay here only places the sweep's stop edges.
    """
    time = vector(vectors, "time")
    half = vdd / 2
    difference = vector(vectors, "v(stop_p)") - vector(vectors, "v(stop_n)")
    pins = crossings(time, difference, 0.0, True)
    latch_edges = crossings(time, vector(vectors, "v(stop)"), half, True)
    stopped_rises = crossings(time, vector(vectors, "v(stopped)"), half, True)
    stopped_falls = crossings(time, vector(vectors, "v(stopped)"), half, False)
    hold_rises = crossings(time, vector(vectors, "v(hold)"), half, True)
    enable_rises = crossings(time, vector(vectors, "v(enable)"), half, True)
    enable_falls = crossings(time, vector(vectors, "v(enable)"), half, False)

    comparator, run, stopped, hold = [], [], [], []
    for slot in range(len(AMPLITUDES_MV)):
        start = FIRST_SLOT + slot * SLOT + 1.4e-9
        pin = first_after(pins, start)
        if pin > start + 0.3e-9:
            raise MeasureError(f"no stop at the pins in slot {slot}")
        latch = first_after(latch_edges, pin)
        freeze = leaf_freeze(vectors, time, pin, half)
        comparator.append(latch - pin)
        run.append(np.mean(freeze) - latch)
        stopped.append(first_after(stopped_rises, pin) - latch)
        hold.append(first_after(hold_rises, pin) - latch)
        if max(stopped[-1], hold[-1], run[-1]) > 2e-9:
            raise MeasureError(f"stop path of slot {slot} is longer than 2 ns")

    # arming slot: STOP is high before ENABLE rises
    start = FIRST_SLOT + len(AMPLITUDES_MV) * SLOT
    arm = first_after(enable_rises, start + 1.1e-9)
    arming = first_after(stopped_rises, arm) - arm - np.mean(stopped)
    early = stopped_rises[(stopped_rises > start + 0.45e-9) & (stopped_rises < arm)]
    if len(early):
        raise MeasureError("STOPPED rose while ENABLE was low")

    # clear, from the second slot's ENABLE falling edge
    clear_from = first_after(enable_falls, FIRST_SLOT + SLOT - 0.1e-9)
    clear = first_after(stopped_falls, clear_from) - clear_from

    return {
        "comparator": np.array(comparator),
        "run": float(np.mean(run)),
        "arming": float(arming),
        "clear": float(clear),
    }


# ------------------------------------------------------------------------------
# Line: settled run and restarted freezes
# ------------------------------------------------------------------------------

def checkpoints(process, count):
    """Restart times a sixteenth of a period apart, once the delays can be read."""
    return [DELAY_END[process] + k * PERIOD / 16 for k in range(count)]


def clock_corners(vdd, start, end):
    """PWL corners from START to END of the bench clock, which rises at 0.1 ns
    + k T with 40 ps edges, on a time axis that begins at START."""
    corners = []
    for edge in np.arange(np.floor((start - 0.1e-9) / PERIOD) * PERIOD + 0.1e-9, end + PERIOD, PERIOD):
        corners += [(edge, 0.0), (edge + 40e-12, vdd), (edge + PERIOD / 2, vdd),
                    (edge + PERIOD / 2 + 40e-12, 0.0)]
    times, values = zip(*corners)
    inside = [(at - start, value) for at, value in corners if start < at < end + PERIOD / 2]
    return [(0.0, float(np.interp(start, times, values)))] + inside


def core_netlist(suffix, clock, stop, enable):
    """Clock driver, start converter, stop tree and extracted line with their loads.

    Every net and instance but the supply carries SUFFIX, so that copies can
    share one deck.
    """
    def n(name):
        return f"{name}{suffix}"

    runs = " ".join(n(f"run{leaf}") for leaf in reversed(range(len(LEAF_CELLS))))
    run_bs = " ".join(n(f"run_b{leaf}") for leaf in reversed(range(len(LEAF_CELLS))))
    taps = " ".join(n(f"tap{k}") for k in reversed(range(TAPS)))
    loads = "\n".join(f"{n(f'xld{k}')} {n(f'tap{k}')} 0 cparasitic C=7.5f" for k in range(TAPS))
    return f"""* clock through a kit buffer into the start converter
{n('vclk')} {n('src')} 0 {clock}
{n('rclk')} {n('src')} {n('clk_in')} 50
{n('xbuf')} {n('clk')} {n('clk_in')} vdd 0 sg13g2_buf_8
{n('xconv')} {n('clk')} {n('clk_p')} {n('clk_n')} vdd 0 start_converter
{n('xcclkp')} {n('clk_p')} 0 cparasitic C=4f
{n('xcclkn')} {n('clk_n')} 0 cparasitic C=4f

* stop tree, STOP from a kit buffer in place of the comparator output
{n('vstp')} {n('stp_src')} 0 {stop}
{n('rstp')} {n('stp_src')} {n('stp_in')} 50
{n('xstp')} {n('stop')} {n('stp_in')} vdd 0 sg13g2_buf_2
{n('xcstop')} {n('stop')} 0 cparasitic C=6f
{n('venb')} {n('enb_src')} 0 {enable}
{n('renb')} {n('enb_src')} {n('enb_in')} 50
{n('xenb')} {n('enable')} {n('enb_in')} vdd 0 sg13g2_buf_2
{n('xtree')} {n('stop')} {n('enable')} {runs}
+ {run_bs} {n('hold')} {n('stopped')} vdd 0 stop_tree
{n('xlstp')} {n('stopped')} 0 cparasitic C=10f
{n('xcap')} {n('cap_q')} {n('cap_qn')} {n('stopped')} vdd vdd vdd 0 sg13g2_dfrbp_1

{n('xline')} {n('clk_p')} {n('clk_n')} {runs}
+ {run_bs} {n('hold')}
+ {taps} vdd 0 tdc_line

* D pin and route of each TAP flip-flop
{loads}
"""


def settle_deck(header, netlist, vdd, times, step):
    """The running line from a zero start to just past the last restart time.

    ENABLE clears the stop latch at the start and then stays high with no stop.
    Its source has a corner at every restart time, so that the run has a time
    point there and the saved state needs no interpolation.
    """
    enable = [(0, 0), (0.5e-9, 0), (0.54e-9, vdd)] + [(at, vdd) for at in times]
    clock = f"pulse(0 {vdd} 0.1n 40p 40p 460p 1n)"
    return f"""LUZEM model bench, settled line
{header_lines(header, netlist)}
vdd    vdd    0 {vdd}

{core_netlist("", clock, "dc 0", f"pwl({pwl(enable)})")}
.option reltol=1e-3 method=trap klu
.control
set num_threads=1
set filetype=binary
save all
tran 1p {times[-1] + OVERLAP:.9g} 0 {step:.3g} uic
write settle.raw
.endc
.end
"""


def state_at(vectors, at):
    """Node voltages of the settled run at one of its time points, by node name.

    Nodes inside the kit's device models cannot take an initial condition and
    are left out; the restart's operating point sets them from the others.
    """
    time = vector(vectors, "time")
    index = int(np.argmin(np.abs(time - at)))
    if abs(time[index] - at) > 1e-16:
        raise MeasureError(f"the settled run has no time point at {at * 1e9:.4f} ns")
    state = {}
    for name, values in vectors.items():
        if name.startswith("v(") and "#" not in name:
            state[name[2:-1]] = float(values[index])
    if "tap0" not in state or not any(name.startswith("xline.") for name in state):
        raise MeasureError("the settled run holds no line nodes")
    return state


def restart_deck(header, netlist, vdd, process, restarts, path, step, name="restart"):
    """Copies of the core, each restarted from its own settled state and stopped.

    Each copy starts from the node voltages of the settled run at its restart
    time, through an operating point that holds every saved node, so that the
    nodes inside the device models start consistent. Its STOP edge leaves the
    source RESTART_LEAD later, and the copy runs until RESTART_MARGIN past the
    planned read. ENABLE stays high, so the line stays frozen until the end.
    """
    lead = RESTART_LEAD
    end = lead + path + READ[process] + RESTART_MARGIN
    blocks, conditions, saves = [], [], []
    for copy, restart in enumerate(restarts):
        suffix = f"_{copy}"
        stop = [(0, 0), (lead, 0), (lead + 40e-12, vdd), (lead + STOP_WIDTH, vdd),
                (lead + STOP_WIDTH + 40e-12, 0)]
        clock = f"pwl({pwl(clock_corners(vdd, restart['at'], restart['at'] + end))})"
        blocks.append(core_netlist(suffix, clock, f"pwl({pwl(stop)})", f"dc {vdd}"))
        for node, value in restart["state"].items():
            head, dot, tail = node.partition(".")
            if head in ("vdd", "0"):
                continue
            conditions.append(f".ic v({head}{suffix}{dot}{tail})={value:.9g}")
        saves.append(" ".join([f"v({node}{suffix})" for node in
                               ["clk", "stop", "hold", "stopped"]
                               + [f"run{leaf}" for leaf in range(len(LEAF_CELLS))]
                               + [f"run_b{leaf}" for leaf in range(len(LEAF_CELLS))]
                               + [f"tap{k}" for k in range(TAPS)]]
                              + [f"v(xline{suffix}.{rail}{tap + 2})" for tap in range(TAPS) for rail in "pn"]))
    body = "\n".join(blocks)
    save_lines = "\n".join(f"save {line}" for line in saves)
    return f"""LUZEM model bench, restarted freezes
{header_lines(header, netlist)}
vdd    vdd    0 {vdd}

{body}
{chr(10).join(conditions)}

.option reltol=1e-3 method=trap klu
.control
set num_threads=1
set filetype=binary
{save_lines}
tran 1p {end:.9g} 0 {step:.3g}
write {name}.raw
.endc
.end
"""


def clock_edges(vectors, vdd):
    time = vector(vectors, "time")
    clock = vector(vectors, "v(clk)")
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    if len(rises) < 3 or len(falls) < 3:
        raise MeasureError("too few clock edges at the CLK pin")
    return rises, falls


def tap_delays(vectors, reference, rising):
    """Delay from one CLK pin edge to the same clock level at every tap.

    Each tap's crossing is the first after the previous tap's, less 10 ps for
    a tap that mismatch makes faster than its neighbour.
    """
    time = vector(vectors, "time")
    delays = []
    after = reference
    for tap in range(TAPS):
        signal = tap_signal(vectors, tap)
        crossing = first_after(crossings(time, signal, 0.0, rising), after)
        if delays and crossing - reference - delays[-1] > PERIOD / 2:
            raise MeasureError(f"edge lost between taps {tap - 1} and {tap}")
        delays.append(crossing - reference)
        after = crossing - 10e-12
    return np.array(delays)


def frozen_level(rise_arrivals, fall_arrivals, at):
    """Clock level that the newest edge to arrive by AT leaves, or -1 for none."""
    rises = rise_arrivals[rise_arrivals <= at]
    falls = fall_arrivals[fall_arrivals <= at]
    if len(rises) == 0 and len(falls) == 0:
        return -1
    if len(falls) == 0:
        return 1
    if len(rises) == 0:
        return 0
    return int(rises[-1] > falls[-1])


def aperture(frozen, rise_delays, fall_delays):
    """Time after the freeze up to which the line's edges still reach the words.

    FROZEN holds, for each word, the word, its freeze time and the CLK pin's
    rising and falling edges before it. Every time from -100 to 200 ps after
    the freeze is scored by the taps, over all words, whose level it predicts
    from the running line's delays, and the middle of the best-scoring times is
    taken. Words at several phases narrow the best-scoring times to a fraction
    of a bin.
    """
    steps = np.arange(-100e-12, 200.5e-12, 1e-12)
    scores = np.zeros(len(steps), dtype=int)
    for word, freeze, rises, falls in frozen:
        for tap in range(TAPS):
            bit = (word >> tap) & 1
            rise_arrivals = rises + rise_delays[tap]
            fall_arrivals = falls + fall_delays[tap]
            for index, step in enumerate(steps):
                scores[index] += frozen_level(rise_arrivals, fall_arrivals, freeze + step) == bit
    best = steps[scores == scores.max()]
    return float(np.median(best)), int(scores.max())


def comparator_delay(comparator, amplitude):
    """Stop pins to stop latch at one amplitude, from the stop deck's table."""
    return float(np.interp(amplitude, AMPLITUDES_MV, comparator))


def restart_error(settled, vectors, suffix, at):
    """Largest distance between the tap crossings of a restart and those of the
    settled run in the OVERLAP after the restart."""
    time = vector(settled, "time")
    local = vector(vectors, "time") + at
    if time[-1] < at + OVERLAP:
        raise MeasureError(f"the settled run ends before the restart at {at * 1e9:.4f} ns can be checked")
    worst, count = 0.0, 0
    for tap in range(TAPS):
        cell = tap + 2
        before = tap_signal(settled, tap)
        positive = vector(vectors, f"v(xline{suffix}.p{cell})")
        negative = vector(vectors, f"v(xline{suffix}.n{cell})")
        after = positive - negative if tap % 2 == 0 else negative - positive
        for rising in (True, False):
            expected = crossings(time, before, 0.0, rising)
            expected = expected[(expected > at) & (expected < at + OVERLAP)]
            found = crossings(local, after, 0.0, rising)
            for crossing in expected:
                if len(found) == 0:
                    return np.inf
                worst = max(worst, float(np.min(np.abs(found - crossing))))
                count += 1
    if count == 0:
        raise MeasureError(f"no tap crossing to check the restart at {at * 1e9:.4f} ns against")
    return worst


def line_figures(settled, restarts, vdd, process, comparator):
    """Tap delays, freeze offsets of the leaves and the frozen words.

    RESTARTS holds, for each freeze, its restart time, stop amplitude, copy
    suffix and the waveforms of its restart deck. The sweep has no comparator,
    so each stop's time at the pins is its time at the stop latch less the
    comparator delay of the stop deck at its amplitude, which is also the delay
    that the model takes.
    """
    time = vector(settled, "time")
    half = vdd / 2
    rises, falls = clock_edges(settled, vdd)
    rise_reference = first_after(rises, 1.0e-9)
    fall_reference = first_after(falls, rise_reference)
    delays = {"rise": tap_delays(settled, rise_reference, True),
              "fall": tap_delays(settled, fall_reference, False)}
    if max(delays["rise"][-1], delays["fall"][-1]) + fall_reference > restarts[0]["at"]:
        raise MeasureError("the first restart comes before the delays are read")

    words, offsets, runs, stoppeds, holds, edges, errors = [], [], [], [], [], [], []
    for restart in restarts:
        vectors, suffix, at = restart["vectors"], restart["suffix"], restart["at"]
        local = vector(vectors, "time") + at
        latches = crossings(local, vector(vectors, f"v(stop{suffix})"), half, True)
        if len(latches) != 1:
            raise MeasureError(f"{len(latches)} stops reached the stop tree of copy {suffix}")
        latch = latches[0]
        freeze = leaf_freeze(vectors, local, latch, half, suffix)
        runs.append(np.mean(freeze) - latch)
        offsets.append(freeze - np.mean(freeze))
        stoppeds.append(first_after(crossings(local, vector(vectors, f"v(stopped{suffix})"), half, True),
                                    latch) - latch)
        holds.append(first_after(crossings(local, vector(vectors, f"v(hold{suffix})"), half, True),
                                 latch) - latch)

        read = np.max(freeze) + READ[process]
        if read > local[-1]:
            raise MeasureError(f"the restart at {at * 1e9:.4f} ns ends before its word can be read")
        if np.interp(read, local, vector(vectors, f"v(hold{suffix})")) < 0.9 * vdd:
            raise MeasureError(f"HOLD of copy {suffix} is not high when its word is read")
        levels = np.array([np.interp(read, local, vector(vectors, f"v(tap{k}{suffix})"))
                           for k in range(TAPS)])
        # a tap caught near balance may still be regenerating; its sign is read
        unresolved = int(np.sum((levels > 0.1 * vdd) & (levels < 0.9 * vdd)))
        word = sum(1 << k for k in range(TAPS) if levels[k] > half)

        clock = vector(vectors, f"v(clk{suffix})")
        local_rises = np.concatenate((rises[rises < at], crossings(local, clock, half, True)))
        local_falls = np.concatenate((falls[falls < at], crossings(local, clock, half, False)))
        edges.append((local_rises, local_falls))
        error = restart_error(settled, vectors, suffix, at)
        if error > RESTART_TOLERANCE:
            raise MeasureError(f"restart at {at * 1e9:.4f} ns moved an edge by {error * 1e12:.2f} ps")
        errors.append(error)
        delay = comparator_delay(comparator, restart["amplitude"])
        pin = latch - delay
        below = local_rises[local_rises <= pin]
        if len(below) == 0:
            raise MeasureError("a stop comes before the first clock edge")
        words.append({"phase": pin - below[-1], "amplitude": restart["amplitude"],
                      "word": word, "set": delay, "freeze": float(np.mean(freeze)),
                      "unresolved": unresolved})

    leaf = np.mean(offsets, axis=0)
    per_tap = np.array([leaf[leaf_of_tap(tap)] for tap in range(TAPS)])
    rise = delays["rise"] - per_tap
    fall = delays["fall"] - per_tap

    # each word against the freeze that the model gives it, the latch time
    # plus the mean latch-to-RUN delay
    frozen = [(word["word"], word["freeze"] - run + np.mean(runs), rises_before, falls_before)
              for word, run, (rises_before, falls_before) in zip(words, runs, edges)]
    late, matched = aperture(frozen, rise, fall)
    return {
        "rise": rise,
        "fall": fall,
        "aperture": late,
        "aperture_taps": matched,
        "run": float(np.mean(runs)),
        "stopped": float(np.mean(stoppeds)),
        "hold": float(np.mean(holds)),
        "words": words,
        "restart_error": max(errors),
    }
