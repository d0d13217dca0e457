# ------------------------------------------------------------------------------
# test_model_blocks.py  Tests of the model bench's block-run measurements
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402
from synthetic import square  # noqa: E402

VDD = 1.2
PS = 1e-12
NS = 1e-9
T = blocks.PERIOD


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def clock_level(at):
    """Level of the CLK pin clock, rising at PIN_FIRST + k T."""
    return int(((at - blocks.PIN_FIRST) % T) < T / 2)


# ------------------------------------------------------------------------------
# Stop deck
# ------------------------------------------------------------------------------

COMPARATOR = [420 * PS, 410 * PS, 405 * PS, 400 * PS, 395 * PS]
RUN = 330 * PS
STOPPED = 210 * PS
HOLD = 260 * PS
CLEAR = 360 * PS
RELEASE = 370 * PS
ARMING = 15 * PS


def stop_deck_vectors(comparator=COMPARATOR, stopped_while_low=False):
    """Waveforms of the stop deck with known delays in every slot."""
    time = np.arange(0, blocks.FIRST_SLOT + 6 * blocks.SLOT, 1 * PS)
    positive, negative = blocks.cml_legs(VDD)
    vectors = {"time": time,
               "v(stop_p)": np.interp(time, *zip(*positive)),
               "v(stop_n)": np.interp(time, *zip(*negative)),
               "v(enable)": np.interp(time, *zip(*blocks.enable_points(VDD)))}

    latches, stoppeds, holds, freezes, releases, clears = [], [], [], [], [], []
    for slot in range(len(blocks.AMPLITUDES_MV)):
        pin = blocks.FIRST_SLOT + slot * blocks.SLOT + 1.5e-9 + 25 * PS
        latches.append(pin + comparator[slot])
    # the arming slot's stop is already high when ENABLE rises
    arm = blocks.FIRST_SLOT + 5 * blocks.SLOT + 1.2e-9 + 20 * PS
    latches.append(arm - 0.5 * NS)
    for index, latch in enumerate(latches):
        start = latch if index < 5 else arm + ARMING
        stoppeds.append(start + STOPPED)
        holds.append(start + HOLD)
        freezes.append(start + RUN)
        enable_fall = blocks.FIRST_SLOT + (index + 1) * blocks.SLOT + 20 * PS
        releases.append(enable_fall + RELEASE)
        clears.append(enable_fall + CLEAR)
    vectors["v(stop)"] = VDD * square(time, latches, [t + 0.8 * NS for t in latches])
    stopped_rises = list(stoppeds)
    if stopped_while_low:
        stopped_rises[5] = blocks.FIRST_SLOT + 5 * blocks.SLOT + 0.8e-9
    vectors["v(stopped)"] = VDD * square(time, stopped_rises, clears)
    vectors["v(hold)"] = VDD * square(time, holds, [t + 50 * PS for t in releases])
    for leaf in range(9):
        vectors[f"v(run{leaf})"] = VDD * (1 - square(time, freezes, releases))
        vectors[f"v(run_b{leaf})"] = VDD * square(time, freezes, releases)
    return vectors


def test_stop_path_known_delays():
    result = blocks.stop_path(stop_deck_vectors(), VDD)
    assert result["comparator"] == pytest.approx(COMPARATOR, abs=0.5 * PS)
    assert result["run"] == pytest.approx(RUN, abs=0.5 * PS)
    assert result["arming"] == pytest.approx(ARMING, abs=1 * PS)
    assert result["clear"] == pytest.approx(CLEAR, abs=1 * PS)


def test_walk_follows_the_amplitude_order():
    reversed_delays = list(reversed(COMPARATOR))
    result = blocks.stop_path(stop_deck_vectors(reversed_delays), VDD)
    assert result["comparator"] == pytest.approx(reversed_delays, abs=0.5 * PS)


def test_stop_path_without_a_stop_fails():
    vectors = stop_deck_vectors()
    vectors["v(stop_p)"] = np.full_like(vectors["time"], VDD - 0.1)
    with pytest.raises(blocks.MeasureError):
        blocks.stop_path(vectors, VDD)


def test_stop_taken_while_enable_low_fails():
    with pytest.raises(blocks.MeasureError):
        blocks.stop_path(stop_deck_vectors(stopped_while_low=True), VDD)


def test_stop_path_missing_vector_fails():
    vectors = stop_deck_vectors()
    del vectors["v(run_b4)"]
    with pytest.raises(blocks.MeasureError):
        blocks.stop_path(vectors, VDD)


def test_comparator_delay_interpolates():
    table = np.array(COMPARATOR)
    assert blocks.comparator_delay(table, 150) == pytest.approx(420 * PS)
    assert blocks.comparator_delay(table, 175) == pytest.approx(415 * PS)
    assert blocks.comparator_delay(table, 350) == pytest.approx(397.5 * PS)


# ------------------------------------------------------------------------------
# Settled run and restart decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("process", ["ss", "tt", "ff"])
def test_restarts_fall_on_sixteen_phases(process):
    times = blocks.checkpoints(process, 16)
    assert times[0] == pytest.approx(blocks.DELAY_END[process])
    assert np.diff(times) == pytest.approx(np.full(15, T / 16))
    assert blocks.checkpoints(process, 1) == [times[0]]


def test_clock_corners_continue_the_pulse():
    # at 4.3 ns the clock is high (it rose at 4.1 ns and falls at 4.6 ns)
    corners = blocks.clock_corners(VDD, 4.3 * NS, 5.5 * NS)
    assert corners[0] == (0.0, VDD)
    assert corners[1] == pytest.approx((0.3 * NS, VDD))
    assert corners[2] == pytest.approx((0.34 * NS, 0.0))
    assert corners[3] == pytest.approx((0.8 * NS, 0.0))
    assert corners[4] == pytest.approx((0.84 * NS, VDD))
    # half way up the rising edge at 5.12 ns
    assert blocks.clock_corners(VDD, 5.12 * NS, 6 * NS)[0] == pytest.approx((0.0, VDD / 2))
    times = [at for at, _ in blocks.clock_corners(VDD, 5.12 * NS, 6 * NS)]
    assert times == sorted(times)


def test_core_netlist_renames_all_but_the_supply():
    text = blocks.core_netlist("_3", "dc 0", "dc 0", "dc 1.2")
    assert "xline_3 clk_p_3 clk_n_3 run8_3" in text
    assert "xtree_3 stop_3 enable_3" in text
    assert " vdd 0 tdc_line" in text and "vdd_3" not in text
    assert "xld71_3 tap71_3 0 cparasitic" in text


def test_settle_deck_has_a_corner_at_every_restart():
    times = blocks.checkpoints("tt", 3)
    deck = blocks.settle_deck("h.spice", "n.spice", VDD, times, 10 * PS)
    enable = deck.split("venb enb_src 0 pwl(")[1].split(")")[0].split()
    corners = [float(enable[i]) for i in range(0, len(enable), 2)]
    for at in times:
        assert min(abs(np.array(corners) - at)) < 1e-18
    assert "save all" in deck and " uic" in deck


def settled_state():
    return {"time": np.array([0.0, 4.5 * NS, 4.6 * NS]), "v(clk)": np.array([0.0, 1.2, 0.0]),
            "v(xline.n26)": np.array([0.1, 0.2, 0.3]), "v(tap0)": np.array([0.0, 1.2, 1.2]),
            "v(xbuf.xn0.nsg13_lv_nmos#gp)": np.array([0.0, 0.5, 0.5]),
            "i(vdd)": np.array([0.0, 1e-3, 1e-3])}


def test_state_at_takes_nodes_at_a_time_point():
    state = blocks.state_at(settled_state(), 4.5 * NS)
    assert state == {"clk": 1.2, "xline.n26": 0.2, "tap0": 1.2}
    with pytest.raises(blocks.MeasureError):
        blocks.state_at(settled_state(), 4.55 * NS)
    vectors = settled_state()
    del vectors["v(xline.n26)"]
    with pytest.raises(blocks.MeasureError):
        blocks.state_at(vectors, 4.5 * NS)


def test_restart_deck_renames_the_initial_conditions():
    restarts = [{"at": 4.5 * NS, "state": {"clk": 1.2, "xline.n26": 0.2, "vdd": 1.2}},
                {"at": 4.5625 * NS, "state": {"clk": 0.3, "xline.n26": 0.25, "vdd": 1.2}}]
    deck = blocks.restart_deck("h.spice", "n.spice", VDD, "tt", restarts, 420 * PS, 10 * PS, "r0")
    assert ".ic v(clk_0)=1.2" in deck and ".ic v(xline_1.n26)=0.25" in deck
    assert "v(vdd" not in deck.split(".option")[0].split(".ic", 1)[1]
    assert " uic" not in deck and "write r0.raw" in deck
    end = blocks.RESTART_LEAD + 420 * PS + blocks.READ["tt"] + blocks.RESTART_MARGIN
    assert f"tran 1p {end:.9g} 0 1e-11" in deck
    stop = deck.split("vstp_1 stp_src_1 0 pwl(")[1].split(")")[0].split()
    assert float(stop[2]) == pytest.approx(blocks.RESTART_LEAD)
    # every vector that line_figures reads is saved
    saved = set(" ".join(line[5:] for line in deck.splitlines() if line.startswith("save ")).split())
    needed = {"v(clk_1)", "v(stop_1)", "v(hold_1)", "v(stopped_1)", "v(run8_1)", "v(run_b0_1)",
              "v(tap71_1)", "v(xline_1.p2)", "v(xline_1.n73)"}
    assert needed <= saved


# ------------------------------------------------------------------------------
# Settled line and frozen words
# ------------------------------------------------------------------------------

BIN = 35 * PS
ENTRY = 150 * PS
LEAF_SKEW = np.array([0, 0, 9, 0, 0, 0, 0, 0, 0]) * PS
PATH = blocks.STOP_BUFFER + RUN


def add_rails(vectors, time, prefix, fall_lag=0.0, shift=0.0):
    """Rails of a running uniform line of BIN from the CLK pin."""
    pin_rises = blocks.PIN_FIRST + np.arange(int(time[-1] / T) + 2) * T
    rise_delay = ENTRY + BIN * np.arange(72) + shift
    for tap in range(72):
        level = square(time, pin_rises + rise_delay[tap], pin_rises + T / 2 + rise_delay[tap] + fall_lag)
        cell = tap + 2
        if tap % 2 == 0:
            vectors[f"v({prefix}.p{cell})"], vectors[f"v({prefix}.n{cell})"] = VDD * level, VDD * (1 - level)
        else:
            vectors[f"v({prefix}.n{cell})"], vectors[f"v({prefix}.p{cell})"] = VDD * level, VDD * (1 - level)


def settled_vectors(fall_lag=0.0, end=None):
    """The settled run of a uniform line of BIN from the CLK pin."""
    end = end or blocks.DELAY_END["tt"] + 1.3 * NS
    time = np.arange(0, end, 1 * PS)
    vectors = {"time": time}
    pin_rises = blocks.PIN_FIRST + np.arange(int(end / T) + 1) * T
    vectors["v(clk)"] = VDD * square(time, pin_rises, pin_rises + T / 2)
    add_rails(vectors, time, "xline", fall_lag)
    return vectors


def restart_vectors(at, aperture, suffix="_0", run=RUN, hold_drop=None, stops=1, moved=0.0):
    """One restarted copy: the stop latch sets at STOP_BUFFER after the lead,
    leaf 2 freezes LEAF_SKEW later than the others, and each tap holds the
    clock level that reached it by its leaf's freeze plus APERTURE."""
    time = np.arange(0, blocks.RESTART_LEAD + PATH + blocks.READ["tt"] + blocks.RESTART_MARGIN, 1 * PS)
    local = time + at
    vectors = {"time": time}
    pin_rises = blocks.PIN_FIRST + np.arange(20) * T
    vectors[f"v(clk{suffix})"] = VDD * square(local, pin_rises, pin_rises + T / 2)
    add_rails(vectors, local, f"xline{suffix}", shift=moved)
    latch = at + blocks.RESTART_LEAD + blocks.STOP_BUFFER
    latches = [latch] if stops == 1 else []
    vectors[f"v(stop{suffix})"] = VDD * square(local, latches, [latch + 0.3 * NS][:len(latches)])
    vectors[f"v(stopped{suffix})"] = VDD * square(local, [latch + STOPPED], [])
    vectors[f"v(hold{suffix})"] = VDD * square(local, [latch + HOLD], [hold_drop] if hold_drop else [])
    for leaf in range(9):
        vectors[f"v(run{leaf}{suffix})"] = VDD * (1 - square(local, [latch + run + LEAF_SKEW[leaf]], []))
        vectors[f"v(run_b{leaf}{suffix})"] = VDD * square(local, [latch + run + LEAF_SKEW[leaf]], [])
    rise_delay = ENTRY + BIN * np.arange(72)
    effective = [latch + run + LEAF_SKEW[blocks.leaf_of_tap(tap)] + aperture for tap in range(72)]
    word = sum(clock_level(effective[tap] - rise_delay[tap]) << tap for tap in range(72))
    for tap in range(72):
        on = [latch + 0.3 * NS] if (word >> tap) & 1 else []
        vectors[f"v(tap{tap}{suffix})"] = VDD * square(local, on, [])
    return vectors, word


def restarts_of(count, aperture=30 * PS, **options):
    records, words = [], []
    for k, at in enumerate(blocks.checkpoints("tt", count)):
        vectors, word = restart_vectors(at, aperture, **options)
        records.append({"at": at, "amplitude": 150 + 250 * ((5 * k) % 16) / 15, "suffix": "_0",
                        "vectors": vectors})
        words.append(word)
    return records, words


def test_tap_delays_of_a_uniform_line():
    vectors = settled_vectors(fall_lag=7 * PS)
    reference = blocks.PIN_FIRST + 2 * T
    rise = blocks.tap_delays(vectors, reference, True)
    fall = blocks.tap_delays(vectors, reference + T / 2, False)
    assert rise == pytest.approx(ENTRY + BIN * np.arange(72), abs=0.2 * PS)
    assert fall - rise == pytest.approx(np.full(72, 7 * PS), abs=0.2 * PS)


def test_tap_delays_lost_edge_fails():
    vectors = settled_vectors()
    vectors["v(xline.p20)"] = vectors["v(xline.n20)"].copy()
    with pytest.raises(blocks.MeasureError):
        blocks.tap_delays(vectors, blocks.PIN_FIRST + 2 * T, True)


def test_line_figures_known_line():
    restarts, words = restarts_of(4)
    result = blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))

    # a leaf that freezes late takes its skew less the mean off its taps
    expected = ENTRY + BIN * np.arange(72)
    shift = np.array([LEAF_SKEW[blocks.leaf_of_tap(tap)] for tap in range(72)]) - np.mean(LEAF_SKEW)
    assert result["rise"] == pytest.approx(expected - shift, abs=0.3 * PS)
    assert result["fall"] == pytest.approx(expected - shift, abs=0.3 * PS)
    assert result["run"] == pytest.approx(RUN + np.mean(LEAF_SKEW), abs=0.5 * PS)
    assert result["stopped"] == pytest.approx(STOPPED, abs=0.5 * PS)
    assert result["hold"] == pytest.approx(HOLD, abs=0.5 * PS)
    assert [word["word"] for word in result["words"]] == words
    # four words at four phases place the aperture within a tenth of a bin
    assert result["aperture"] == pytest.approx(30 * PS, abs=BIN / 10)
    assert result["aperture_taps"] == 4 * 72

    for restart, word in zip(restarts, result["words"]):
        delay = blocks.comparator_delay(np.array(COMPARATOR), restart["amplitude"])
        pin = restart["at"] + blocks.RESTART_LEAD + blocks.STOP_BUFFER - delay
        assert word["set"] == pytest.approx(delay)
        assert word["phase"] == pytest.approx((pin - blocks.PIN_FIRST) % T, abs=0.5 * PS)
        assert word["unresolved"] == 0
    # the latch times step by a sixteenth of a period
    latches = [word["phase"] + word["set"] for word in result["words"]]
    assert np.diff(latches) == pytest.approx(np.full(3, T / 16), abs=0.5 * PS)


def test_line_figures_late_aperture():
    restarts, _ = restarts_of(1, aperture=110 * PS)
    result = blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))
    assert result["aperture"] == pytest.approx(110 * PS, abs=BIN / 2)


def test_word_read_after_hold_falls_fails():
    restarts, _ = restarts_of(1, hold_drop=blocks.DELAY_END["tt"] + 0.8 * NS)
    with pytest.raises(blocks.MeasureError):
        blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))


def test_restart_too_short_for_the_read_fails():
    restarts, _ = restarts_of(1)
    vectors = restarts[0]["vectors"]
    keep = vectors["time"] < blocks.RESTART_LEAD + PATH + 0.5 * NS
    restarts[0]["vectors"] = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(blocks.MeasureError):
        blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))


def test_restart_before_the_delays_are_read_fails():
    restarts, _ = restarts_of(1)
    restarts[0]["at"] = 3.0 * NS
    with pytest.raises(blocks.MeasureError):
        blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))


def test_restart_that_moves_the_edges_fails():
    restarts, _ = restarts_of(2)
    assert blocks.line_figures(settled_vectors(), restarts, VDD, "tt",
                               np.array(COMPARATOR))["restart_error"] < 0.1 * PS
    restarts, _ = restarts_of(2, moved=2 * PS)
    with pytest.raises(blocks.MeasureError):
        blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))


def test_restart_past_the_settled_run_fails():
    restarts, _ = restarts_of(1)
    settled = settled_vectors(end=restarts[0]["at"] + 10 * PS)
    with pytest.raises(blocks.MeasureError):
        blocks.line_figures(settled, restarts, VDD, "tt", np.array(COMPARATOR))


def test_missing_stop_in_a_restart_fails():
    restarts, _ = restarts_of(1, stops=0)
    with pytest.raises(blocks.MeasureError):
        blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))


def test_half_resolved_tap_is_counted_and_read_by_sign():
    restarts, words = restarts_of(1)
    vectors = restarts[0]["vectors"]
    high = next(tap for tap in range(72) if (words[0] >> tap) & 1)
    low = next(tap for tap in range(72) if not (words[0] >> tap) & 1)
    vectors[f"v(tap{high}_0)"] = np.full_like(vectors["time"], 0.45 * VDD)
    vectors[f"v(tap{low}_0)"] = np.full_like(vectors["time"], 0.55 * VDD)
    result = blocks.line_figures(settled_vectors(), restarts, VDD, "tt", np.array(COMPARATOR))
    assert result["words"][0]["unresolved"] == 2
    assert result["words"][0]["word"] == words[0] ^ (1 << high) ^ (1 << low)


# ------------------------------------------------------------------------------
# Frozen levels
# ------------------------------------------------------------------------------

def test_frozen_level_takes_the_newest_edge():
    rises = np.array([1.0, 2.0]) * NS
    falls = np.array([1.5, 2.5]) * NS
    assert blocks.frozen_level(rises, falls, 1.2 * NS) == 1
    assert blocks.frozen_level(rises, falls, 1.7 * NS) == 0
    assert blocks.frozen_level(rises, falls, 0.5 * NS) == -1
    assert blocks.frozen_level(rises, np.array([]), 1.2 * NS) == 1
    assert blocks.frozen_level(np.array([]), falls, 1.7 * NS) == 0
