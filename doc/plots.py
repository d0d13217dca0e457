#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  generates the datasheet's plots from run folders
# ------------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "luzem.limits.toml")
TAPS   = 72

# 600 x 400 pixels
SIZE_INCHES = (6.0, 4.0)
DPI         = 100

KEY    = re.compile(r"[a-z][a-z0-9_]*")
FOLDER = re.compile(r"(?P<corner>[a-z][a-z0-9_]*?)(?:_sample_(?P<sample>[0-9]+))?")


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def corner_names():
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners from {LIMITS}: {error}")
    names = [corner.get("name") for corner in limits.get("corner", [])]
    if not names or None in names:
        raise InputError(f"{LIMITS} names no corners")
    return names


def run_label(folder, corners):
    """Corner (and sample) of a run folder, from its name as signoff lays it out."""
    name = os.path.basename(os.path.normpath(folder))
    match = FOLDER.fullmatch(name)
    if not match or match["corner"] not in corners:
        raise InputError(f"run folder {folder} is not named after a corner "
                         f"({', '.join(corners)}), with or without _sample_N")
    if match["sample"]:
        return f"{match['corner']}, sample {int(match['sample'])}"
    return match["corner"]


def input_file(folder, pattern):
    if not os.path.isdir(folder):
        raise InputError(f"no run folder {folder}")
    found = sorted(glob.glob(os.path.join(folder, pattern)))
    if len(found) != 1:
        raise InputError(f"run folder {folder} holds {len(found)} files {pattern}, not one")
    return found[0]


def read_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}")
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield number, fields


def numbers(path, number, fields):
    try:
        values = np.array([float(field) for field in fields])
    except ValueError:
        raise InputError(f"{path}, line {number}: not a number in {' '.join(fields)}")
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}, line {number}: value not finite")
    return values


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def read_params(path):
    params = {}
    for number, fields in read_lines(path):
        key = fields[0]
        if not KEY.fullmatch(key) or len(fields) < 2:
            raise InputError(f"{path}, line {number}: cannot parse {' '.join(fields)}")
        if key in params:
            raise InputError(f"{path}, line {number}: {key} given twice")
        params[key] = numbers(path, number, fields[1:])
    return params


def param(params, path, key, count=None):
    if key not in params:
        raise InputError(f"{path} has no {key}")
    values = params[key]
    if count is not None and len(values) != count:
        raise InputError(f"{path}: {key} holds {len(values)} values, not {count}")
    return values


def line_delays(params, path):
    return param(params, path, "rise_ps", TAPS), param(params, path, "fall_ps", TAPS)


def walk_table(params, path):
    amplitude = param(params, path, "walk_mv")
    delay = param(params, path, "comparator_ps", len(amplitude))
    if len(amplitude) < 2 or np.any(np.diff(amplitude) <= 0):
        raise InputError(f"{path}: walk_mv must hold two or more ascending amplitudes")
    return amplitude, delay


# ------------------------------------------------------------------------------
# Code-density file
# ------------------------------------------------------------------------------

def read_density(path):
    rows = []
    for number, fields in read_lines(path):
        if not rows and fields == ["code", "dnl"]:
            continue
        if len(fields) != 2:
            raise InputError(f"{path}, line {number}: expected code and dnl, found {' '.join(fields)}")
        code, dnl = numbers(path, number, fields)
        if code != int(code):
            raise InputError(f"{path}, line {number}: code {fields[0]} is not a whole number")
        rows.append((int(code), dnl))
    if len(rows) < 2:
        raise InputError(f"{path} holds {len(rows)} codes, fewer than two")
    codes, dnl = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(codes) <= 0):
        raise InputError(f"{path}: codes are not in ascending order")
    return codes, dnl


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def plot_bins(rise, fall, label, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for delays, edge, style in ((rise, "rising", "-"), (fall, "falling", "--")):
        bins = np.diff(delays)
        axes.step(np.arange(len(bins)), bins, style, where="mid", linewidth=1,
                  label=f"{edge} edge, mean {bins.mean():.2f} ps")
    axes.set_xlabel("Tap k (bin k lies between taps k and k + 1)")
    axes.set_ylabel("Bin (ps)")
    axes.set_title(f"Bin against tap, {label}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def plot_walk(amplitude, delay, label, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(amplitude, delay, "o-", markersize=4, linewidth=1,
              label=f"spread {np.ptp(delay):.1f} ps over {amplitude[0]:g} to {amplitude[-1]:g} mV")
    axes.set_xlabel("Stop amplitude, differential (mV)")
    axes.set_ylabel("Comparator delay (ps)")
    axes.set_title(f"Comparator delay against amplitude, {label}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def plot_density(codes, dnl, label, path):
    inl = np.cumsum(dnl)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    upper.step(codes, dnl, where="mid", linewidth=1)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Code-density DNL and INL, {label}")
    lower.plot(codes, inl, linewidth=1)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code (INL as the running sum of DNL)")
    for axes, values in ((upper, dnl), (lower, inl)):
        axes.grid(True, linewidth=0.3)
        axes.text(0.99, 0.95, f"largest {np.max(np.abs(values)):.3f} LSB", transform=axes.transAxes,
                  ha="right", va="top", fontsize=8)
    return save(figure, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="plots.py",
        description="Datasheet plots from run folders: bin against tap and comparator walk from the "
                    "folder's one *.params file, code-density DNL and INL from its one *.dnl file. "
                    "Each folder is named after its corner, as signoff names run folders.")
    parser.add_argument("--params", nargs="+", default=[], metavar="RUN",
                        help="run folders of the model bench with a parameter file")
    parser.add_argument("--density", nargs="+", default=[], metavar="RUN",
                        help="run folders with a code-density file of lines 'code dnl'")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)),
                        help="folder for the PNG files (default: doc/)")
    options = parser.parse_args(argv)
    if not options.params and not options.density:
        parser.error("give run folders with --params or --density")
    return options


def main(argv=None):
    options = arguments(argv)
    written = []
    try:
        corners = corner_names()
        if not os.path.isdir(options.out):
            raise InputError(f"no output folder {options.out}")

        # read every input before writing anything
        jobs = []
        for folder in options.params:
            label = run_label(folder, corners)
            path = input_file(folder, "*.params")
            params = read_params(path)
            rise, fall = line_delays(params, path)
            amplitude, delay = walk_table(params, path)
            name = os.path.basename(os.path.normpath(folder))
            jobs.append((plot_bins, (rise, fall, label), f"bin_{name}.png"))
            jobs.append((plot_walk, (amplitude, delay, label), f"walk_{name}.png"))
        for folder in options.density:
            label = run_label(folder, corners)
            codes, dnl = read_density(input_file(folder, "*.dnl"))
            name = os.path.basename(os.path.normpath(folder))
            jobs.append((plot_density, (codes, dnl, label), f"dnl_{name}.png"))

        names = [name for _, _, name in jobs]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise InputError(f"two run folders would both write {', '.join(repeated)}")

        for plot, data, name in jobs:
            written.append(plot(*data, os.path.join(options.out, name)))
    except InputError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
