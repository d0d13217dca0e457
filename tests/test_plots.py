# ------------------------------------------------------------------------------
# test_plots.py  Tests of the datasheet plot generator
# ------------------------------------------------------------------------------

import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

TAPS = 72


def params_text(rise=None, walk="150 250 400", delays="1046 1036 1030"):
    rng = np.random.default_rng(1)
    if rise is None:
        rise = 360 + np.concatenate([[0], np.cumsum(51 + rng.normal(0, 2, TAPS - 1))])
    fall = rise + 6 + np.cumsum(rng.normal(0, 1, TAPS))
    lines = ["# synthetic line for the plot tests",
             "period_ps      1000",
             "rise_ps        " + " ".join(f"{value:.2f}" for value in rise),
             "fall_ps        " + " ".join(f"{value:.2f}" for value in fall),
             f"walk_mv        {walk}",
             f"comparator_ps  {delays}",
             "seed           1"]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, name, text, filename="model.params"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / filename).write_text(text)
    return folder


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# ------------------------------------------------------------------------------
# Good inputs
# ------------------------------------------------------------------------------

def test_parameter_file_writes_bin_and_walk_plots(tmp_path, capsys):
    folder = run_folder(tmp_path, "slow_hot", params_text())
    out = tmp_path / "out"
    out.mkdir()

    assert plots.main(["--params", str(folder), "--out", str(out)]) == 0

    for name in ("bin_slow_hot.png", "walk_slow_hot.png"):
        path = out / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000
    assert "bin_slow_hot.png" in capsys.readouterr().out


def test_density_file_writes_dnl_plot(tmp_path):
    dnl = np.random.default_rng(2).normal(0, 0.05, 40)
    rows = "".join(f"{code} {value:.4f}\n" for code, value in enumerate(dnl, 1))
    folder = run_folder(tmp_path, "typical_sample_3", "code dnl\n" + rows, "codes.dnl")

    assert plots.main(["--density", str(folder), "--out", str(tmp_path)]) == 0
    assert png_size(tmp_path / "dnl_typical_sample_3.png") == (600, 400)


# ------------------------------------------------------------------------------
# Garbled or missing inputs
# ------------------------------------------------------------------------------

GARBLED = {
    "short rise_ps": params_text().replace("rise_ps        360.00 ", "rise_ps        "),
    "word in walk_mv": params_text(walk="150 x 400"),
    "walk counts differ": params_text(delays="1046 1030"),
    "descending walk_mv": params_text(walk="400 250 150"),
    "no fall_ps": "\n".join(line for line in params_text().splitlines()
                            if not line.startswith("fall_ps")),
    "key without values": params_text() + "run_ps\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameter_file_fails(tmp_path, capsys, case):
    folder = run_folder(tmp_path, "slow_cold", GARBLED[case])

    assert plots.main(["--params", str(folder), "--out", str(tmp_path)]) != 0
    assert "model.params" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["--params", str(tmp_path / "typical"), "--out", str(tmp_path)]) != 0
    assert "no run folder" in capsys.readouterr().err


def test_folder_not_named_after_a_corner_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "nocorner", params_text())

    assert plots.main(["--params", str(folder), "--out", str(tmp_path)]) != 0
    assert "not named after a corner" in capsys.readouterr().err
