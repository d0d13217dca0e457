#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_bench.py  model bench: block runs, then the model
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import figures  # noqa: E402

ROOT = os.getcwd()
MODEL_SOURCES = ["model/luzem_core_model.sv", "model/luzem_model.sv", "model/tb_model.sv",
                 "rtl/luzem_control.sv", "rtl/luzem_encoder.sv", "rtl/luzem_readout.sv"]

# Counter latency after the CLK pin and STOPPED tree delay, both from the kit's
# Liberty of the process (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C), as
# in the whole-circuit bench, since the logic has no layout of its own here.
LIBERTY_PS = {"tt": (434, 209), "ss": (668, 314), "ff": (291, 146)}

# stages an edge passes before tap 0: the start converter and two lead cells
ENTRY_STAGES = 4

RECORD_STOPS = 10000
DELTA_0 = 15


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; the model bench runs under signoff")
    return value


# ------------------------------------------------------------------------------
# Noise estimates at the corner
# ------------------------------------------------------------------------------

NOISE_FIGURES = ("comparator_first_stage_jitter_estimate_ps", "comparator_second_stage_jitter_estimate_ps",
                 "comparator_jitter_estimate_ps", "cell_jitter_estimate_ps")


def read_noise(text, names=NOISE_FIGURES):
    """Figures printed by the noise deck as 'name = value', each in 0 to 10 ps."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\S+)", text, re.M)
        if len(matches) != 1:
            raise blocks.MeasureError(f"the noise deck printed {name} {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise blocks.MeasureError(f"{name} = {matches[0]} is not a number")
        if not 0 < found[name] < 10:
            raise blocks.MeasureError(f"{name} = {found[name]} is out of range")
    return found


def noise_estimates(header, netlist, folder):
    """Comparator and cell jitter from the noise deck, which says they are estimates.

    The model takes the comparator figure at the mirror output, which holds the
    three stages before the output inverters.
    """
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        body = handle.read().split("\n", 1)[1].replace("$ROOT", ROOT)
    deck = "LUZEM model bench, noise estimates\n" + blocks.header_lines(header, netlist) + body
    return read_noise(blocks.run_ngspice(deck, folder, "noise"))


# ------------------------------------------------------------------------------
# Line: settled run, then copies restarted from it and frozen
# ------------------------------------------------------------------------------

def line_run(header, netlist, vdd, process, stop, count, folder):
    """Tap delays from one settled run, and COUNT freezes restarted from it.

    Restart k begins k sixteenths of a period after the first, so that the
    freezes fall on 16 phases of the clock.
    """
    times = blocks.checkpoints(process, count)
    blocks.run_ngspice(blocks.settle_deck(header, netlist, vdd, times, blocks.LINE_STEP), folder, "settle")
    settled = blocks.read_raw(os.path.join(folder, "settle.raw"))
    path = blocks.STOP_BUFFER + stop["run"]
    restarts = []
    for first in range(0, count, blocks.COPIES):
        group = [{"at": at, "state": blocks.state_at(settled, at), "suffix": f"_{copy}",
                  "amplitude": 150 + 250 * ((5 * (first + copy)) % 16) / 15}
                 for copy, at in enumerate(times[first:first + blocks.COPIES])]
        name = f"restart{first // blocks.COPIES}"
        deck = blocks.restart_deck(header, netlist, vdd, process, group, path, blocks.LINE_STEP, name)
        blocks.run_ngspice(deck, folder, name)
        vectors = blocks.read_raw(os.path.join(folder, f"{name}.raw"))
        for restart in group:
            del restart["state"]
            restart["vectors"] = vectors
        restarts += group
    line = blocks.line_figures(settled, restarts, vdd, process, stop["comparator"])

    # the raw files are kept for a run that fails; the settled run's, about
    # 60 MB with every node, would take the build past the size that signoff
    # copies whole for its fault checks
    for name in ["settle"] + [f"restart{index}" for index in range(len(range(0, count, blocks.COPIES)))]:
        os.remove(os.path.join(folder, f"{name}.raw"))
    return line


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def write_params(path, line, stop, noise, process, seed):
    latency, capture = LIBERTY_PS[process]
    ps = 1e12
    lines = [
        "# written by model/run_bench.py from the block runs of this folder",
        f"period_ps {blocks.PERIOD * ps:.3f}",
        "rise_ps " + " ".join(f"{value * ps:.3f}" for value in line["rise"]),
        "fall_ps " + " ".join(f"{value * ps:.3f}" for value in line["fall"]),
        f"entry_stages {ENTRY_STAGES}",
        "# jitter figures are .noise estimates (noise deck at this corner)",
        f"cell_jitter_ps {noise['cell_jitter_estimate_ps']:.5f}",
        f"comparator_jitter_ps {noise['comparator_jitter_estimate_ps']:.5f}",
        "walk_mv " + " ".join(str(value) for value in blocks.AMPLITUDES_MV),
        "comparator_ps " + " ".join(f"{value * ps:.3f}" for value in stop["comparator"]),
        f"run_ps {line['run'] * ps:.3f}",
        f"stopped_ps {line['stopped'] * ps:.3f}",
        "# TAP is read no earlier than the line's last edge has reached it",
        f"hold_ps {max(line['hold'], line['run'] + line['aperture'] + 1e-12) * ps:.3f}",
        f"arming_ps {stop['arming'] * ps:.3f}",
        f"clear_ps {stop['clear'] * ps:.3f}",
        "# edges still reach the taps this long after RUN crosses mid-rail (first stop)",
        f"aperture_ps {line['aperture'] * ps:.3f}",
        f"latency_ps {latency}",
        f"capture_ps {capture}",
        f"seed {seed}",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, name, stops, jitter=True):
    """Runs tb_model on one stops file; returns its rows."""
    build = os.path.join(folder, "tb_model.vvp")
    if not os.path.exists(build):
        sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
        result = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", build] + sources,
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(build):
            raise SystemExit(f"the model does not build:\n{result.stdout}{result.stderr}")
    stops_path = os.path.join(folder, f"{name}.stops")
    out_path = os.path.join(folder, f"{name}.out")
    with open(stops_path, "w") as handle:
        for stop in stops:
            handle.write(" ".join(str(field) for field in stop) + "\n")
    if os.path.exists(out_path):
        os.remove(out_path)
    arguments = ["vvp", "-n", build, f"+params={os.path.join(folder, 'model.params')}",
                 f"+stops={stops_path}", f"+out={out_path}", f"+delta={DELTA_0}"]
    if not jitter:
        arguments.append("+nojitter")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(arguments, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SystemExit(f"the model run {name} failed with {status} (see {name}.log)")
    return figures.read_results(out_path, len(stops))


def sweep_offsets(words):
    """Offsets after E0 for the transistor words, across two periods clear of NEAR_START."""
    period = blocks.PERIOD * 1e12
    offsets = []
    for index, word in enumerate(words):
        offset = word["phase"] * 1e12 + period * (1 + index % 2)
        if offset < 1.25 * period:
            offset += period
        offsets.append(round(offset, 3))
    return offsets


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    process = environment("SIGNOFF_PROCESS")
    vdd = float(environment("SIGNOFF_VDD"))
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    sample = bool(seed_text)
    seed = int(seed_text) if sample else 1
    if process not in LIBERTY_PS:
        raise SystemExit(f"no Liberty figures for process {process}")

    try:
        blocks.run_ngspice(blocks.stop_deck(header, netlist, vdd), folder, "stop")
        stop = blocks.stop_path(blocks.read_raw(os.path.join(folder, "stop.raw")), vdd)
        noise = noise_estimates(header, netlist, folder)

        # A mismatch sample needs only its delays and one stop for its freeze
        # offsets; the nominal run adds the sweep for the agreement.
        line = line_run(header, netlist, vdd, process, stop, 1 if sample else blocks.SWEEP_STOPS, folder)
    except (blocks.SimulationError, blocks.MeasureError) as error:
        raise SystemExit(f"block run failed: {error}")

    write_params(os.path.join(folder, "model.params"), line, stop, noise, process, seed)
    period = blocks.PERIOD * 1e12
    mean_bin = (line["rise"][-1] - line["rise"][0]) / (blocks.TAPS - 1) * 1e12
    print(f"mean_bin_ps = {mean_bin:.3f}")
    print(f"aperture {line['aperture'] * 1e12:.1f} ps after the freeze, {line['aperture_taps']} of "
          f"{blocks.TAPS * len(line['words'])} taps placed")
    print(f"restart_error_ps = {line['restart_error'] * 1e12:.3f}")
    print(f"walk_ps = {(np.max(stop['comparator']) - np.min(stop['comparator'])) * 1e12:.3f}")
    print(f"cell_jitter_estimate_ps = {noise['cell_jitter_estimate_ps']:.4f}")
    for name in NOISE_FIGURES[:2]:
        print(f"{name} = {noise[name]:.4f}")
    print(f"comparator_jitter_estimate_ps = {noise['comparator_jitter_estimate_ps']:.4f}")

    generator = np.random.default_rng(1000 + seed)
    try:
        # One record of random stops, amplitudes and jitter serves the
        # precision and the code density of FINE.
        offsets = generator.uniform(1.25 * period, 9.25 * period, RECORD_STOPS)
        amplitudes = generator.uniform(150, 400, RECORD_STOPS)
        record = [(round(offset, 3), round(amplitude, 2)) for offset, amplitude in zip(offsets, amplitudes)]
        rows = run_model(folder, "record", record)
        precision_ps, fitted_bin = figures.precision(rows, period)
        print(f"precision_ps = {precision_ps:.3f}")
        print(f"calibrated_bin_ps = {fitted_bin:.3f}")
        dnl, inl, steps = figures.code_density(rows)
        print(f"dnl_lsb = {dnl:.3f}")
        print(f"inl_lsb = {inl:.3f}")
        with open(os.path.join(folder, "model.dnl"), "w") as handle:
            handle.write("# code-density DNL of FINE, written by model/run_bench.py\ncode dnl\n")
            first = min(figures.decode(row[2])["fine"] for row in rows if not figures.flagged(row[2])) + 1
            for index, value in enumerate(steps):
                handle.write(f"{first + index} {value:.4f}\n")

        if not sample:
            words = line["words"]
            offsets = sweep_offsets(words)
            model_record = [(offset, round(word["amplitude"], 2)) for offset, word in zip(offsets, words)]
            transistor_record = [(offset, round(word["amplitude"], 2), f"{word['word']:018x}",
                                  round(word["set"] * 1e12, 3)) for offset, word in zip(offsets, words)]
            model_rows = run_model(folder, "sweep_model", model_record, jitter=False)
            transistor_rows = run_model(folder, "sweep_transistor", transistor_record, jitter=False)
            taps_per_period = period / mean_bin
            for model, transistor, word in zip(model_rows, transistor_rows, words):
                difference = figures.code_distance(model[2], transistor[2], taps_per_period)
                print(f"sweep offset {model[0]:.1f} ps amplitude {model[1]:.0f} mV "
                      f"model {model[2]:04x} transistor {transistor[2]:04x} "
                      f"difference {difference:+.0f} LSB taps still resolving {word['unresolved']}")
            print(f"agreement_lsb = {figures.agreement(model_rows, transistor_rows, taps_per_period):.3f}")
    except figures.RecordError as error:
        raise SystemExit(f"model record failed: {error}")


if __name__ == "__main__":
    main()
