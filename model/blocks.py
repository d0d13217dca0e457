# ------------------------------------------------------------------------------
# blocks.py  block runs that feed the model
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from mismatch_figures import (LEAF_CELLS, MeasureError, crossings, first_after,  # noqa: E402
                              leaf_of_tap, read_raw, tap_signal, vector)

PERIOD = 1e-9
TAPS = 72
AMPLITUDES_MV = [150, 200, 250, 300, 400]
SLOT = 3e-9
FIRST_SLOT = 2e-9

# Stop pulses are 0.8 ns wide in both decks, so that the comparator sees the
# same idle time before each edge and a slow comparator still sets the latch.
WIDTH = 0.8e-9

# Line settling before the delays are read, by process. The sweep's fill
# takes the delay from the CLK pin to tap 0 and the line's span on the low
# and the high side of each process, so that no edge is taken as fresh too soon.
DELAY_END = {"ss": 6.0e-9, "tt": 4.5e-9, "ff": 3.6e-9}
ENTRY = {"ss": 0.30e-9, "tt": 0.18e-9, "ff": 0.12e-9}
SPAN = {"ss": 4.0e-9, "tt": 2.6e-9, "ff": 1.8e-9}
PIN_FIRST = 0.15e-9

SWEEP_STOPS = 16

# ENABLE is held low this long to clear the stop latch and HOLD, and RUN comes
# back this long after ENABLE falls (the tree alone at slow_hot needs 0.8 ns
# of ENABLE low, and RUN returns about 0.95 ns after ENABLE falls).
CLEAR = {"ss": 0.8e-9, "tt": 0.5e-9, "ff": 0.4e-9}
RELEASE = {"ss": 1.0e-9, "tt": 0.7e-9, "ff": 0.5e-9}

# Each frozen word is read from the TAP outputs this long after the freeze,
# once the samplers have regenerated and HOLD has passed them on; at the slow
# corners the TAP outputs first move about 0.5 ns after the freeze, and a tap
# still regenerating then is read by its sign.
READ = {"ss": 1.0e-9, "tt": 0.7e-9, "ff": 0.5e-9}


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
tran 2p {end:.6g} 0 2p
write stop.raw
.endc
.end
"""


def leaf_freeze(vectors, time, after, half):
    """Freeze time of each RUN leaf: mean of RUN falling and RUN_B rising."""
    freeze = []
    for leaf in range(len(LEAF_CELLS)):
        fall = first_after(crossings(time, vector(vectors, f"v(run{leaf})"), half, False), after)
        rise = first_after(crossings(time, vector(vectors, f"v(run_b{leaf})"), half, True), after)
        freeze.append((fall + rise) / 2)
    return np.array(freeze)


def stop_path(vectors, vdd):
    """Delays of the stop path, in s, from the stop deck's waveforms.

    The model takes the walk, arming and clear from here. Its latch-to-RUN,
    STOPPED and HOLD delays come from the line run, on the line's real load;
    the latch-to-RUN delay here only places the sweep's stops before that run.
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
# Line: tap delays and the transistor stop sweep
# ------------------------------------------------------------------------------

def fill_start(freeze, process):
    """Latest release of the line that leaves fresh every edge the encoder reads.

    The encoder reads the two newest rising and the two newest falling edges
    where the line holds them, so each of those must have left the CLK pin
    after the line was released.
    """
    newest = freeze - ENTRY[process]
    oldest_held = freeze - ENTRY[process] - SPAN[process]
    count = np.floor((newest - PIN_FIRST) / (PERIOD / 2))
    launches = [PIN_FIRST + (count - k) * PERIOD / 2 for k in range(4)]
    needed = [launch for launch in launches if launch >= oldest_held]
    return min(needed) - 50e-12


def sweep_schedule(process, path, comparator):
    """Stops of the transistor sweep: pin time, amplitude, freeze and release.

    The first stop freezes the line once the delays are read. Each later one
    takes, of the 16 phases a sixteenth of a period apart not used yet, the
    one that gives the first freeze with room to read the last word, clear the
    latch and fill the line with fresh edges.
    """
    stops = []
    unused = [index / 16 * PERIOD for index in range(1, SWEEP_STOPS)]
    freeze = PIN_FIRST + np.ceil((DELAY_END[process] - PIN_FIRST) / PERIOD) * PERIOD
    for k in range(SWEEP_STOPS):
        amplitude = 150 + 250 * ((5 * k) % 16) / 15
        if k:
            earliest = stops[-1]["freeze"] + READ[process] + RELEASE[process]
            choices = []
            for phase in unused:
                candidate = PIN_FIRST + phase + np.ceil((earliest - PIN_FIRST - phase) / PERIOD) * PERIOD
                while fill_start(candidate, process) < earliest:
                    candidate += PERIOD
                choices.append((candidate, phase))
            freeze, phase = min(choices)
            unused.remove(phase)
        delay = path + float(np.interp(amplitude, AMPLITUDES_MV, comparator))
        stops.append({"pin": freeze - delay, "amplitude": amplitude, "freeze": freeze})
    return stops


def line_deck(header, netlist, vdd, process, stops):
    """Clock, start converter, extracted line, stop comparator and tree."""
    end = stops[-1]["freeze"] + READ[process]
    # ENABLE stays low until the comparator has settled from the zero start,
    # so that no false stop freezes the line before the delays are read
    enable = [(0, 0), (2.5e-9, 0), (2.54e-9, vdd)]
    positive, negative = [(0, vdd - 0.2)], [(0, vdd)]
    for stop in stops:
        pin, low = stop["pin"], vdd - stop["amplitude"] / 2000
        rest = positive[-1][1]
        positive += [(pin - 0.6e-9, rest), (pin - 0.55e-9, low), (pin, low),
                     (pin + 50e-12, vdd), (pin + WIDTH, vdd), (pin + WIDTH + 50e-12, low)]
        negative += [(pin, vdd), (pin + 50e-12, low), (pin + WIDTH, low),
                     (pin + WIDTH + 50e-12, vdd)]

    # ENABLE clears the latch once each word is read
    for stop in stops[:-1]:
        low = stop["freeze"] + READ[process]
        high = low + CLEAR[process]
        enable += [(low, vdd), (low + 40e-12, 0), (high, 0), (high + 40e-12, vdd)]
    taps = " ".join(f"tap{k}" for k in reversed(range(TAPS)))
    loads = "\n".join(f"xld{k} tap{k} 0 cparasitic C=7.5f" for k in range(TAPS))
    rails = " ".join(f"v(xline.p{cell}) v(xline.n{cell})" for cell in range(2, TAPS + 2))
    tap_saves = " ".join(f"v(tap{k})" for k in range(TAPS))
    leaves = " ".join(f"v(run{leaf}) v(run_b{leaf})" for leaf in range(len(LEAF_CELLS)))
    return f"""LUZEM model bench, tap delays and stop sweep
{header_lines(header, netlist)}
.param period = 1n
vdd    vdd    0 {vdd}
iref   vdd    ibias 20u
rref   vdd    ibias 1meg

vclk   src    0 pulse(0 {vdd} 0.1n 40p 40p {{period/2 - 40p}} {{period}})
rclk   src    clk_in 50
xbuf   clk    clk_in vdd 0 sg13g2_buf_8
xconv  clk    clk_p clk_n vdd 0 start_converter
xcclkp clk_p 0 cparasitic C=4f
xcclkn clk_n 0 cparasitic C=4f

{stop_path_netlist(positive, negative, enable)}
xlstp  stopped 0 cparasitic C=10f
xcap   cap_q cap_qn stopped vdd vdd vdd 0 sg13g2_dfrbp_1

xline  clk_p clk_n run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0 hold
+      {taps} vdd 0 tdc_line

* D pin and route of each TAP flip-flop
{loads}

.option reltol=1e-3 method=trap klu
.control
set num_threads=1
set filetype=binary
save v(clk) v(stop_p) v(stop_n) v(stop) v(enable) v(hold) v(stopped) {leaves}
save {rails}
save {tap_saves}
tran 1p {end:.6g} 0 10p uic
write line.raw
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


def aperture(word, freeze, rises, falls, rise_delays, fall_delays):
    """Time after the freeze up to which the line's edges still reach the word.

    Every time from -100 to 200 ps after the freeze is scored by the taps
    whose level it predicts from the running line's delays, and the middle of
    the best-scoring times is taken.
    """
    steps = np.arange(-100e-12, 200.5e-12, 1e-12)
    scores = np.zeros(len(steps), dtype=int)
    for tap in range(TAPS):
        bit = (word >> tap) & 1
        rise_arrivals = rises + rise_delays[tap]
        fall_arrivals = falls + fall_delays[tap]
        for index, step in enumerate(steps):
            scores[index] += frozen_level(rise_arrivals, fall_arrivals, freeze + step) == bit
    best = steps[scores == scores.max()]
    return float(np.median(best)), int(scores.max())


def line_figures(vectors, vdd, process, stops):
    """Tap delays, freeze offsets of the leaves and the frozen words of the sweep."""
    time = vector(vectors, "time")
    half = vdd / 2
    rises, falls = clock_edges(vectors, vdd)
    rise_reference = first_after(rises, 1.0e-9)
    fall_reference = first_after(falls, rise_reference)
    delays = {"rise": tap_delays(vectors, rise_reference, True),
              "fall": tap_delays(vectors, fall_reference, False)}

    difference = vector(vectors, "v(stop_p)") - vector(vectors, "v(stop_n)")
    pins = crossings(time, difference, 0.0, True)
    latch_edges = crossings(time, vector(vectors, "v(stop)"), half, True)
    stopped_rises = crossings(time, vector(vectors, "v(stopped)"), half, True)
    hold_rises = crossings(time, vector(vectors, "v(hold)"), half, True)
    if len(pins) != len(stops):
        raise MeasureError(f"{len(pins)} stops at the pins, {len(stops)} placed")

    last_tap = max(delays["rise"][-1], delays["fall"][-1]) + fall_reference
    words, offsets, runs, stoppeds, holds = [], [], [], [], []
    for stop, pin in zip(stops, pins):
        if abs(pin - stop["pin"] - 25e-12) > 20e-12:
            raise MeasureError(f"stop at {pin * 1e9:.3f} ns is not where it was placed")
        latch = first_after(latch_edges, pin)
        freeze = leaf_freeze(vectors, time, pin, half)
        if len(words) == 0 and np.min(freeze) < last_tap:
            raise MeasureError("the first stop freezes the line before the delays are read")
        runs.append(np.mean(freeze) - latch)
        offsets.append(freeze - np.mean(freeze))
        stoppeds.append(first_after(stopped_rises, pin) - latch)
        holds.append(first_after(hold_rises, pin) - latch)

        read = stop["freeze"] + READ[process] - 20e-12
        levels = np.array([np.interp(read, time, vector(vectors, f"v(tap{k})")) for k in range(TAPS)])
        # a tap caught near balance may still be regenerating; its sign is read
        unresolved = int(np.sum((levels > 0.1 * vdd) & (levels < 0.9 * vdd)))
        word = sum(1 << k for k in range(TAPS) if levels[k] > half)
        below = rises[rises <= pin]
        words.append({"phase": pin - below[-1], "amplitude": stop["amplitude"],
                      "word": word, "set": latch - pin,
                      "unresolved": unresolved})

    leaf = np.mean(offsets, axis=0)
    per_tap = np.array([leaf[leaf_of_tap(tap)] for tap in range(TAPS)])
    rise = delays["rise"] - per_tap
    fall = delays["fall"] - per_tap

    # effective freeze of the first stop, which follows the long settled run
    first_freeze = first_after(latch_edges, pins[0]) + np.mean(runs)
    late, matched = aperture(words[0]["word"], first_freeze, rises, falls, rise, fall)
    return {
        "rise": rise,
        "fall": fall,
        "aperture": late,
        "aperture_taps": matched,
        "run": float(np.mean(runs)),
        "stopped": float(np.mean(stoppeds)),
        "hold": float(np.mean(holds)),
        "words": words,
    }
