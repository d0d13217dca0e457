# ------------------------------------------------------------------------------
# test_model.py  Tests of the real-number model and its runner
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ["model/tb_model.sv", "model/luzem_model.sv", "model/luzem_core_model.sv",
           "rtl/luzem_control.sv", "rtl/luzem_encoder.sv", "rtl/luzem_readout.sv"]
BIN = 40.0

# A line of 40 ps per tap from tap 0 at the CLK pin, 100 ps through the
# comparator and 200 ps from the latch to the freeze, so that a stop at E0 + x
# freezes the line at E0 + x + 300 ps. delta_0 = 15/64 matches the latency
# (300 - 0 - (100 + 166 - 200) = 234 ps).
PARAMS = {
    "period_ps": "1000",
    "rise_ps": " ".join(f"{k * BIN:g}" for k in range(72)),
    "fall_ps": " ".join(f"{k * BIN:g}" for k in range(72)),
    "entry_stages": "4",
    "cell_jitter_ps": "0.078",
    "comparator_jitter_ps": "0.22",
    "walk_mv": "150 400",
    "comparator_ps": "100 100",
    "run_ps": "200",
    "stopped_ps": "100",
    "hold_ps": "300",
    "arming_ps": "50",
    "clear_ps": "200",
    "aperture_ps": "0",
    "latency_ps": "300",
    "capture_ps": "166",
    "seed": "1",
}


def word(freeze):
    """TAP word of the uniform line frozen FREEZE ps after a rising CLK edge."""
    bits = 0
    for k in range(72):
        if ((freeze - k * BIN) // 500) % 2 == 0:
            bits |= 1 << k
    return f"{bits:018x}"


def params_text(params):
    return "".join(f"{key} {value}\n" for key, value in params.items())


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "tb_model"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                           + [os.path.join(ROOT, name) for name in SOURCES],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder, binary


def run(runner, params, stops, extra=()):
    folder, binary = runner
    (folder / "case.params").write_text(params)
    (folder / "stops.txt").write_text(stops)
    out = folder / "out.txt"
    if out.exists():
        out.unlink()
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={folder / 'case.params'}",
                           f"+stops={folder / 'stops.txt'}", f"+out={out}", "+nojitter", *extra],
                          capture_output=True, text=True, timeout=120)
    lines = out.read_text().splitlines() if out.exists() else []
    return done, lines


def test_codes_of_a_uniform_line(runner):
    stops = ("1000 250\n"
             "2450 250\n"
             "5000 250\n"
             "none 250\n"
             f"1000 250 {word(775)} 575\n"
             "2450 250\n")
    done, lines = run(runner, params_text(PARAMS), stops)
    assert done.returncode == 0, done.stdout + done.stderr
    results = [line.split()[2] for line in lines]

    # freeze 1300 ps after E0: COARSE 2, FINE 8 (taps 0 to 7 passed by E0 + 1)
    # freeze 2750 ps: COARSE 3, FINE 19; freeze 5300 ps: COARSE 6, FINE 8
    # no stop: OVERFLOW word; replayed set 575 ps after the stop: freeze 1775 ps,
    # COARSE 2, FINE 20, and the next conversion as before
    assert results == ["0108", "0193", "0308", "bf80", "0114", "0193"]
    assert lines[3].split()[:2] == ["none", "250"]


@pytest.mark.parametrize("change", [
    ("rise_ps", " ".join("40" for _ in range(71))),
    ("period_ps", "1000 2000"),
    ("period_ps", "one"),
    ("comparator_ps", "100 100 100"),
    ("bogus_ps", "1"),
    ("seed", None),
])
def test_garbled_params_fail(runner, change):
    key, value = change
    params = dict(PARAMS)
    if value is None:
        del params[key]
    else:
        params[key] = value
    done, lines = run(runner, params_text(params), "1000 250\n")
    assert done.returncode != 0
    assert lines == []


def test_unparsed_line_fails(runner):
    done, _ = run(runner, params_text(PARAMS) + "???\n", "1000 250\n")
    assert done.returncode != 0


def test_missing_files_fail(runner):
    folder, binary = runner
    (folder / "case.params").write_text(params_text(PARAMS))
    (folder / "stops.txt").write_text("1000 250\n")
    for arguments in ([f"+params={folder / 'absent.params'}", f"+stops={folder / 'stops.txt'}"],
                      [f"+params={folder / 'case.params'}", f"+stops={folder / 'absent.txt'}"]):
        done = subprocess.run(["vvp", "-n", str(binary), *arguments, f"+out={folder / 'out.txt'}"],
                              capture_output=True, text=True, timeout=120)
        assert done.returncode != 0


def test_bad_stops_line_fails(runner):
    done, _ = run(runner, params_text(PARAMS), "1000 250 12\n")
    assert done.returncode != 0
