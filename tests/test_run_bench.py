# ------------------------------------------------------------------------------
# test_run_bench.py  Tests of the model bench's runner
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402
import run_bench  # noqa: E402

PS = 1e-12
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


# ------------------------------------------------------------------------------
# Noise figures
# ------------------------------------------------------------------------------

NOISE_LOG = """Circuit: luzem model bench, noise estimates
comparator_noise_uv = 51.2
comparator_first_stage_jitter_estimate_ps = 0.148067
comparator_second_stage_jitter_estimate_ps = 0.45576
comparator_jitter_estimate_ps = 1.31
cell_switching_point_v = 0.61
cell_jitter_estimate_ps = 0.0454418
"""


def test_noise_figures_are_read():
    found = run_bench.read_noise(NOISE_LOG)
    assert found == {"comparator_first_stage_jitter_estimate_ps": pytest.approx(0.148067),
                     "comparator_second_stage_jitter_estimate_ps": pytest.approx(0.45576),
                     "comparator_jitter_estimate_ps": pytest.approx(1.31),
                     "cell_jitter_estimate_ps": pytest.approx(0.0454418)}


@pytest.mark.parametrize("text", [
    NOISE_LOG.replace("cell_jitter_estimate_ps = 0.0454418\n", ""),
    NOISE_LOG.replace("1.31", "nan-ish"),
    NOISE_LOG.replace("1.31", "-1.31"),
    NOISE_LOG.replace("comparator_first_stage_jitter_estimate_ps = 0.148067\n", ""),
    NOISE_LOG.replace("0.0454418", "45.4418"),
    NOISE_LOG + "cell_jitter_estimate_ps = 0.05\n",
    "",
])
def test_missing_or_garbled_noise_figures_fail(text):
    with pytest.raises(blocks.MeasureError):
        run_bench.read_noise(text)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def block_figures(hold, aperture):
    line = {"rise": (100 + 40 * np.arange(72)) * PS, "fall": (104 + 40 * np.arange(72)) * PS,
            "run": 330 * PS, "stopped": 210 * PS, "hold": hold, "aperture": aperture}
    stop = {"comparator": np.array([420, 410, 405, 400, 395]) * PS, "arming": 12 * PS,
            "clear": 360 * PS}
    noise = {"cell_jitter_estimate_ps": 0.045, "comparator_jitter_estimate_ps": 0.148}
    return line, stop, noise


def read_params(path):
    values = {}
    for line in open(path):
        if line.strip() and not line.startswith("#"):
            key, *fields = line.split()
            values[key] = [float(field) for field in fields]
    return values


def test_params_in_picoseconds(tmp_path):
    line, stop, noise = block_figures(hold=420 * PS, aperture=40 * PS)
    run_bench.write_params(tmp_path / "p", line, stop, noise, "tt", 3)
    values = read_params(tmp_path / "p")
    assert values["period_ps"] == [1000.0]
    assert values["rise_ps"][:3] == [100.0, 140.0, 180.0]
    assert values["fall_ps"][71] == pytest.approx(104 + 40 * 71)
    assert values["comparator_ps"] == [420.0, 410.0, 405.0, 400.0, 395.0]
    assert values["walk_mv"] == [150.0, 200.0, 250.0, 300.0, 400.0]
    assert values["run_ps"] == [330.0]
    assert values["aperture_ps"] == [40.0]
    assert values["hold_ps"] == [420.0]
    assert values["cell_jitter_ps"] == [0.045]
    assert values["latency_ps"] == [434.0]
    assert values["seed"] == [3.0]


def test_hold_is_never_before_the_aperture_ends(tmp_path):
    # HOLD 300 ps after the latch, the line still moving until 330 + 90 ps
    line, stop, noise = block_figures(hold=300 * PS, aperture=90 * PS)
    run_bench.write_params(tmp_path / "p", line, stop, noise, "ss", 1)
    assert read_params(tmp_path / "p")["hold_ps"] == [421.0]
    line, stop, noise = block_figures(hold=500 * PS, aperture=90 * PS)
    run_bench.write_params(tmp_path / "q", line, stop, noise, "ss", 1)
    assert read_params(tmp_path / "q")["hold_ps"] == [500.0]


# ------------------------------------------------------------------------------
# Sweep offsets
# ------------------------------------------------------------------------------

def test_sweep_offsets_span_two_periods():
    words = [{"phase": 300 * PS}, {"phase": 100 * PS}, {"phase": 100 * PS}, {"phase": 900 * PS}]
    # one period on for even stops, two for odd ones, and never within 1.25 T of E0
    assert run_bench.sweep_offsets(words) == [1300.0, 2100.0, 2100.0, 2900.0]


# ------------------------------------------------------------------------------
# Model run and environment
# ------------------------------------------------------------------------------

PARAMS = """period_ps 1000
rise_ps {line}
fall_ps {line}
entry_stages 4
cell_jitter_ps 0
comparator_jitter_ps 0
walk_mv 150 400
comparator_ps 100 100
run_ps 200
stopped_ps 100
hold_ps 300
arming_ps 50
clear_ps 200
aperture_ps 0
latency_ps 300
capture_ps 166
seed 1
""".format(line=" ".join(f"{40 * k}" for k in range(72)))


def test_run_model_converts_each_stop(tmp_path, monkeypatch):
    monkeypatch.setattr(run_bench, "ROOT", ROOT)
    (tmp_path / "model.params").write_text(PARAMS)
    rows = run_bench.run_model(str(tmp_path), "case", [(1000.0, 250.0), (2450.0, 250.0)], jitter=False)
    # freezes 1300 and 2750 ps after E0 (test_model.py works the codes out)
    assert [row[2] for row in rows] == [0x0108, 0x0193]
    assert [row[0] for row in rows] == [1000.0, 2450.0]


def test_run_model_fails_without_params(tmp_path, monkeypatch):
    monkeypatch.setattr(run_bench, "ROOT", ROOT)
    with pytest.raises(SystemExit):
        run_bench.run_model(str(tmp_path), "case", [(1000.0, 250.0)])


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as failure:
        run_bench.main()
    assert failure.value.code != 0
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    assert run_bench.environment("SIGNOFF_DIR") == "/tmp"
