#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# demo_report.py  Whole-circuit run at typical against its rows
# ------------------------------------------------------------------------------

import os
import re
import sys
import tomllib

LIMITS = "signoff/luzem.limits.toml"
CONFIG = "signoff/luzem.toml"
BENCH = "top"
CORNER = "typical"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def rows(paths):
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench = spec["figure"].partition(".")[0]
                corners = spec.get("corners")
                if bench == BENCH and (corners is None or CORNER in corners) and not spec.get("stretch"):
                    found.append(spec)
    return found


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def verdict(spec, value):
    low, high = spec.get("min"), spec.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    bound = f"at most {high:g}" if high is not None else f"at least {low:g}"
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return f"{spec['name']}: {value:g}{unit} against {bound}{unit}: {'met' if met else 'missed'}"


def main(folder):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "post.log")) as handle:
            post = handle.read()
    except OSError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    lines = post.splitlines()
    conversions = [line for line in lines if re.match(r"conversion \d+: stop", line)]
    if not conversions:
        print(f"demo: no conversions in {folder}/post.log", file=sys.stderr)
        return 1
    print("Stops are offsets from E0 at the CLK source; intervals are (COARSE - 1) T + (FINE - 0.5) bin.")
    for line in lines:
        if line.startswith("fixed offset"):
            print(line)
    for line in conversions:
        print(line)
    found = figures(deck)
    found.update(figures(post))
    missing = False
    print()
    for spec in rows([LIMITS, CONFIG]):
        name = spec["figure"].partition(".")[2]
        if name not in found:
            print(f"{spec['name']}: no figure {name}")
            missing = True
            continue
        print(verdict(spec, found[name]))
    print(f"run folder: {folder}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
